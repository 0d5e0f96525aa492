"""`vufemtoamp bench lpf` and `vufemtoamp mc lpf`: decks step.sp and sine.sp.

Why transients and not .ac.  An .ac analysis linearises the op, and at a sub-pA op the
small-signal conductances (pS) sit within a few decades of gmin and of the solver's
abstol: the answer depends on them, not on the filter.  The paper measured by observing
sinusoids too (Sec. 6).  Here the cut-off comes from the step response: Iin steps from Ib
to 1.2 Ib (small signal: the log-domain filter is linear in current anyway) and Io is fit
by a + b*exp(-(t - t0)/tau) from t0 to t0 + 7 tau; f3dB = 1/(2*pi*tau).  One deck per
(corner, temperature, Ib) also measures, on separate probe devices, the loop device's
source slope n_s at Id = Ib and the leakage of one drawn junction (the held-tap rule).

Figures (spec rows in spec.toml):
  lpf_cutoff_ratio  f3dB*2*pi*n_s*Ut*C/Ib at every Ib >= 10x the I3-path leakage
  lpf_dc_gain       Io/Iin at the op (Iin = Ib1 = Ib2 = Ib), same Ib
  lpf_fc_brief      f3dB at Ib = 22.4 fA
  lpf_lowest_ib     the lowest Ib of the sweep whose ratio is in 1 +/- 25 % with every
                    larger Ib in band too (sweeps of >= 3 currents)

Corners.  The short form runs tt ss ff and the kit's R/C extremes ll hh (tech.rc_extremes())
at 27 C; the long form tt ss ff and every R/C corner (ll hh lh hl, tech.rc_corners()) at
-20/27/85 C.  The R/C corners move C_LPF's MIM only (tt FETs; the filter has no resistor):
the held ratio keeps the designed C_LPF in its theory (a capacitor off its value must read
off), so it moves as C_design/C_corner.  Beside it, as data, the ratio with the corner's
own C (`ratio_own_c`: the drawn MIM at the corner's model value, tech.mim_c_f, plus the
wiring the design counts, c_lpf_f - c_drawn_f, which the kit's corners do not move): if the
loop obeys tau = n_s*Ut*C/Ib with the silicon's C, it equals tt's ratio at every R/C corner.
Large signal (data section): sine at 50 % and 90 % modulation, f = f3dB/2 (theory), output
amplitude over the input's against the small-signal |H|, and THD (harmonics 2..5).

Second opinion (issue 50): after the step, step.sp runs a second transient from the same
op, Iin at Ib plus two small sines (f1 = the theory's cut-off, f1/4); small_sine reads the
cut-off from their amplitude ratio and the DC gain from Io's mean (data rows: fc_sine_hz,
ratio_sine, gain_sine), which tests/test_second_opinion_lpf.py holds the figures to.

Faults are planted by tests/test_lpf.py on copies, not by a switch here: "Ib2 opened" is
the rendered step deck with the ibc sink carrying Ib1 only (the DC gain runs away), the
half-area C_LPF a copy of the block's netlist fed through `subckt` (the cut-off reads fast).
"""
from __future__ import annotations

import math
import string
import sys
from pathlib import Path

import numpy as np

from ... import results, tech
from ...results import BenchResult, Figure
from ...sim import runner
from ...spec.derive import phi_t
from ...units import fmt_eng
from . import derive
from .block import LogLpf

DECK = Path(__file__).with_name("step.sp")
PROBE = Path(__file__).with_name("probe.sp")
SINE = Path(__file__).with_name("sine.sp")
VDD_V, VNSH_V, VPSH_V, VOUT_V = tech.VDD_V, 0.4, 0.8, 1.0
STEP = 1.2
IB_BRIEF_A = derive.IB_BRIEF_A
IB_FULL = (1e-12, 316e-15, 100e-15, 31.6e-15, 22.4e-15, 14.1e-15, 10e-15, 7.1e-15, 5e-15,
           3.5e-15, 2.5e-15)
IB_SHORT = (1e-12, 22.4e-15, 14.1e-15)
# the FET corners of both forms; the R/C corners come from the kit (short_corners())
SHORT_CORNERS, SHORT_TEMPS = ["tt", "ss", "ff"], [27.0]
BAND = (1 - derive.TRACK_TOL, 1 + derive.TRACK_TOL)
MODULATIONS = (0.5, 0.9)
SINE_IB_A = 1e-12
# max time step tau/STEPS_PER_TAU: at tau/60 the fitted tau of the 1 pA step came out 2.6 %
# long against tau/240 (tt 27 C, schematic); tau/200 is within 0.3 % of tau/240
STEPS_PER_TAU = 200
# the step fit's even time grid (fit_step): 2000 points over 6.5 tau, ~tau/300 apart
FIT_POINTS = 2000
N_S_NOMINAL = 1.05           # only to place the bench's time window (derive: 1.035..1.059)
# the second opinion in step.sp (issue 50): two small sines (SINE2_M of Ib each), at the
# theory's cut-off f1 and at f2 = f1/SINE2_LOW, for SINE2_PERIODS periods of f2 (the last
# two analysed), SINE2_STEPS steps per period of f1
SINE2_M, SINE2_LOW, SINE2_PERIODS, SINE2_STEPS = 0.1, 4, 3, 200
PARALLEL = 2                 # the machine's rule: at most two ngspice jobs at once
# the paper's measured points (Sec. 6): Ib inferred by the saw-tooth method, f3dB
PAPER_POINTS = ((3.51e-15, 0.5), (6.25e-15, 0.7), (9.53e-15, 1.0), (77.8e-15, 3.5),
                (1.24e-12, 50.0))


def short_corners() -> list[str]:
    """The short form's corners: tt ss ff and the kit's R/C extremes (ll hh)."""
    return SHORT_CORNERS + [c for c in tech.rc_extremes() if c not in SHORT_CORNERS]


def long_corners() -> list[str]:
    """The long form's corners: tt ss ff and every R/C corner of the kit (ll hh lh hl)."""
    return SHORT_CORNERS + [c for c in tech.rc_corners() if c not in SHORT_CORNERS]


def is_rc(corner: str) -> bool:
    return corner in tech.rc_corners()


def c_mim_f(b: LogLpf, corner: str) -> float:
    """The drawn C_LPF MIM (all its units) at the corner's own model value."""
    return b.clpf().c_at(corner)


def c_corner_f(b: LogLpf, corner: str) -> float:
    """The capacitor node's C at a corner: the design C_LPF with the drawn MIM taken at the
    corner's model value (the wiring share, c_lpf_f - c_drawn_f, does not move with the
    kit's corners).  c_lpf_f itself at tt and at the FET corners (nominal capacitors)."""
    return b.c_lpf_f - b.c_drawn_f + c_mim_f(b, corner)


def own_c(rows: list[dict], b: LogLpf) -> list[dict]:
    """Adds to rows of the kit's corners (Monte Carlo rows are left alone): c_mim_f,
    c_corner_f, ratio_own_c (the cut-off over theory with the corner's own C), c_eff_f
    (the C the fitted step sees, Ib/(2*pi*f3dB*n_s*Ut) = c_lpf_f/ratio) and c_rest_f
    (c_eff_f less the MIM: the node's capacitance the corner does not move -- wiring, MOS
    capacitors, junctions -- the same at every R/C corner if tau = n_s*Ut*C/Ib holds; at
    Ib near the leakage it also carries the leakage's speed-up)."""
    for r in rows:
        if r["corner"] in tech.corners():
            c = c_corner_f(b, r["corner"])
            r["c_mim_f"], r["c_corner_f"] = c_mim_f(b, r["corner"]), c
            if "ratio" in r:
                r["ratio_own_c"] = r["ratio"] * c / b.c_lpf_f
                ok = r["ratio"] == r["ratio"]
                r["c_eff_f"] = b.c_lpf_f / r["ratio"] if ok else float("nan")
                r["c_rest_f"] = r["c_eff_f"] - r["c_mim_f"]
    return rows


def _tau_guess(ib: float, temp_c: float, c_f: float) -> float:
    return N_S_NOMINAL * phi_t(temp_c) * c_f / ib


def _fragment(tag: str) -> str:
    """probe.sp's lines between *<tag> and *</tag> (spliced into step.sp)."""
    text = PROBE.read_text()
    return text.split(f"*<{tag}>\n", 1)[1].split(f"*</{tag}>", 1)[0]


def _vals(b: LogLpf, ib: float, temp_c: float, dotran: int = 1,
          subckt: str | None = None, cell: str | None = None, merged: bool = False,
          two_sines: int = 1) -> dict:
    """Template values of step.sp (and probe.sp); merged: step.sp carries the probe too;
    subckt/cell: a netlist other than b.spice() (an extraction, or a test's copy); two_sines:
    the second opinion's two-sine transient after the step (with dotran only)."""
    # the window from the design C (c_lpf_f): parse() fits from the same t0
    tau = _tau_guess(ib, temp_c, b.c_lpf_f)
    t0 = 0.5 * tau
    u = b.unit
    j = u.junctions()
    v = dict(subckt=subckt or b.spice(), cell=cell or b.cell, vdd=VDD_V, vnsh=VNSH_V,
             vpsh=VPSH_V, vout=VOUT_V, ib=f"{ib:.6g}", step=STEP,
             t0=f"{t0:.6g}", trise=f"{tau / 1000:.6g}", tstep=f"{tau / STEPS_PER_TAU:.6g}",
             tmax=f"{t0 + 7 * tau:.6g}", dotran=dotran, model=u.subckt, w=u.w, l=u.l,
             ad=j.ad_um2, pdj=j.pd_um)
    fs = 1 / (2 * math.pi * tau)
    v |= dict(dosine=int(bool(dotran and two_sines)), fsine1=f"{fs:.6g}",
              fsine2=f"{fs / SINE2_LOW:.6g}", samp=f"{SINE2_M * ib:.6g}",
              sstep=f"{1 / (fs * SINE2_STEPS):.6g}",
              smax=f"{SINE2_PERIODS * SINE2_LOW / fs:.6g}")
    for tag in ("net", "op", "sweep"):
        v[f"probe_{tag}"] = (string.Template(_fragment(tag)).substitute(
            {k: str(x) for k, x in v.items()}) if merged else "")
    return v


def jobs(b: LogLpf, corners, temps, ibs, dotran: int = 1,
         name: str = "lpf", **kw) -> list[runner.Job]:
    """The step deck per (Ib, corner, T), named <name>_i<k>_<corner>_<T>C, and one probe
    per (corner, T), named <name>_p_<corner>_<T>C (its sweeps serve every Ib).  With one
    Ib the probe rides in the step deck (one ngspice load of the kit's library, ~7 s,
    instead of two)."""
    merged = len(ibs) == 1
    out = []
    for k, ib in enumerate(ibs):
        for t in temps:
            out += runner.grid_jobs(f"{name}_i{k}", DECK, corners, [t],
                                    **_vals(b, ib, t, dotran, merged=merged, **kw))
    if not merged:
        for t in temps:
            out += runner.grid_jobs(f"{name}_p", PROBE, corners, [t],
                                    **_vals(b, ibs[0], t, dotran, **kw))
    return out


def fit_step(t: np.ndarray, io: np.ndarray, t0: float, tau0: float) -> tuple[float, float]:
    """(tau, rms residual / step size) of a + b*exp(-(t - t0)/tau) fit from t0 on, by least
    squares over time: on FIT_POINTS points evenly spaced from t0 to the run's end (both
    included), Io read off the solver's points by linear interpolation (they are <=
    tau/STEPS_PER_TAU apart).

    Not on the solver's own points: where ngspice puts them follows the netlist's element
    order, not the circuit, and a step that is not one exponential (the extraction's: rms
    2.4..2.7 % of the step) fits a tau that moves with their density.  The same C
    extraction of the LPF (the same elements in the three orders three Magic runs wrote),
    1 pA, tt 27 C: raw-point fits tau/tau0 1.1293 (77,027 points: the solver kept steps of
    ~tau0/13,000), 1.1683 and 1.1729 (~1,520 points, crowded at the edge), i.e. post
    cut-off ratios 0.876 / 0.846 / 0.843; on the even grid 1.13128..1.13129 in all three
    (the waveforms agree to 6e-5 of the step)."""
    from scipy.optimize import curve_fit
    if not t[0] <= t0 < t[-1]:
        return float("nan"), float("inf")
    g = np.linspace(t0, t[-1], FIT_POINTS)
    y = np.interp(g, t, io)
    i0 = y[0]
    f = lambda x, a, b, tau: a + b * np.exp(-(x - t0) / tau)
    try:
        p, _ = curve_fit(f, g, y, p0=(y[-1], i0 - y[-1], tau0), maxfev=4000)
    except (RuntimeError, ValueError):
        return float("nan"), float("inf")
    step = abs(p[1]) or 1e-30
    res = y - f(g, *p)
    return float(p[2]), float(np.sqrt(np.mean(res ** 2)) / step)


def small_sine(t: np.ndarray, io: np.ndarray, f1: float, f2: float, ib: float) -> dict:
    """The second opinion's two sines (step.sp, dosine): Io over the last two periods of
    f2 on an even grid, projected on sin and cos of each input tone.  A first-order low
    pass's |H(f2)|^2/|H(f1)|^2 = (1 + (f1/fc)^2)/(1 + (f2/fc)^2) gives its cut-off from
    the amplitudes alone (no DC gain in it); each tone's phase is kept (an output that is
    not in phase with its input at f2, e.g. inverted, makes the cut-off nan); the mean of
    Io over Ib is the DC gain."""
    g = np.linspace(t[-1] - 2 / f2, t[-1], 4096, endpoint=False)
    y = np.interp(g, t, io)
    tone = {}
    for k, f in ((1, f1), (2, f2)):
        w = 2 * math.pi * f * g
        b, c = 2 * np.mean(y * np.sin(w)), 2 * np.mean(y * np.cos(w))
        tone[k] = (math.hypot(b, c) / (SINE2_M * ib), math.degrees(math.atan2(c, b)))
    (h1, p1), (h2, p2) = tone[1], tone[2]
    r2 = (h1 / h2) ** 2
    lag_ok = -90 < p1 < 0 and -90 < p2 < 0
    fc = (math.sqrt((r2 * f1 ** 2 - f2 ** 2) / (1 - r2))
          if lag_ok and (f2 / f1) ** 2 < r2 < 1 else float("nan"))
    return {"fsine1_hz": f1, "fsine2_hz": f2, "h1_sine": h1, "h2_sine": h2,
            "phase1_deg": p1, "phase2_deg": p2, "fc_sine_hz": fc,
            "gain_sine": float(np.mean(y)) / ib}


def parse(r: runner.SimResult, p: runner.SimResult | None, ib: float, c_f: float,
          dotran: int = 1) -> dict:
    """One step run r and its probe p (None: the DC gain alone, nothing held)."""
    for x in (r, p):
        if x is not None and not x.ok:
            raise RuntimeError(f"{x.job.name}: {x.error} (see {x.workdir}/ngspice.log)")
    m, temp = r.measures | (p.measures if p else {"ijunc": float("nan")}), r.job.temp_c
    ut = phi_t(temp)
    ng, ns = slopes(p, ib, ut) if p else (float("nan"), float("nan"))
    row = {"corner": r.job.corner, "temp_c": temp, "ib_a": ib, "io0_a": m["io0"],
           "gain": m["io0"] / ib, "n_g": ng, "n_s": ns, "ijunc_a": m["ijunc"],
           "v_ibc": m["vibc"], "v_iin": m["viin"], "v_ib1": m["vib1"], "seed": r.job.seed}
    row["leak_a"] = derive.path_junctions()["tau"] * m["ijunc"]
    row["held"] = bool(ib >= derive.FLOOR_FACTOR * row["leak_a"])
    if dotran:
        d = r.wrdata("step.txt")
        t, io = d[:, 0], d[:, 1]
        tau0 = _tau_guess(ib, temp, c_f)
        tau, rms = fit_step(t, io, 0.5 * tau0, tau0)
        fc = 1 / (2 * math.pi * tau) if tau == tau and tau > 0 else float("nan")
        row |= {"tau_s": tau, "fit_rms": rms, "fc_hz": fc,
                "fc_theory_hz": ib / (2 * math.pi * ns * ut * c_f),
                "fit_ok": bool(rms < 0.05 and fc == fc)}
        row["ratio"] = fc / row["fc_theory_hz"] if row["fit_ok"] else float("nan")
        if "fsine1" in m:         # the second opinion: the sines' cut-off over the theory
            d = r.wrdata("sine.txt")
            row |= small_sine(d[:, 0], d[:, 1], m["fsine1"], m["fsine2"], ib)
            row["ratio_sine"] = row["fc_sine_hz"] / row["fc_theory_hz"]
        k = max(1, len(t) // 300)
        row["wave"] = [t[::k].tolist(), io[::k].tolist()]
    return row


def slopes(p: runner.SimResult, ib: float, ut: float) -> tuple[float, float]:
    """(n_g, n_s) at Id = ib from the probe's two gate sweeps (source 0.40 / 0.42 V)."""
    out = []
    for f in ("sweep0.txt", "sweep1.txt"):
        d = p.wrdata(f)
        # less the current at the lowest gate voltage (0.2 V: the channel is off): the
        # model still puts ~10 fA of drain-body diode current on a device drawn with
        # ad = pd = 0, which would otherwise flatten the slopes below ~100 fA
        ch = np.abs(d[:, 1]) - abs(d[0, 1])
        vg, li = d[:, 0], np.log(np.maximum(ch, 1e-30))
        vb = float(np.interp(math.log(ib), li, vg))       # monotonic in weak inversion
        k = int(np.searchsorted(vg, vb))
        k = min(max(k, 2), len(vg) - 3)
        slope = (li[k + 2] - li[k - 2]) / (vg[k + 2] - vg[k - 2])
        out.append((vb, slope))
    (v0, s0), (v1, _) = out
    ng = 1 / (ut * s0)
    return ng, ng * 0.02 / (v1 - v0)


def lowest_tracking(rows: list[dict]) -> float:
    """Lowest Ib whose ratio is in band with every larger Ib in band too (nan if the
    largest is already out)."""
    low = float("nan")
    for r in sorted(rows, key=lambda r: -r["ib_a"]):
        if not (r.get("fit_ok") and BAND[0] <= r["ratio"] <= BAND[1]):
            break
        low = r["ib_a"]
    return low


def measure(b: LogLpf, corners, temps, ibs, workdir: Path, dotran: int = 1,
            **kw) -> list[dict]:
    js = jobs(b, corners, temps, ibs, dotran, **kw)
    res = runner.run(js, workdir, parallel=PARALLEL, label="lpf")
    # theory with the designed C_LPF (c_lpf_f): a capacitor drawn wrong must read wrong;
    # beside it, as data, the ratio with the corner's own C (own_c)
    return own_c(pair(res, ibs, b.c_lpf_f, dotran), b)


def pair(res: list[runner.SimResult], ibs, c_f: float, dotran: int = 1,
         probe: runner.SimResult | None = None, probed: bool = True) -> list[dict]:
    """Step runs (<x>_i<k>_<corner>_<T>C) with the probe of their corner and temperature
    (<x>_p_<corner>_<T>C), or with `probe` for all (Monte Carlo); probed=False: none."""
    by = {r.job.name: r for r in res}
    out = []
    for r in res:
        head, _, rest = r.job.name.partition("_i")
        if not rest or not rest[0].isdigit():
            continue
        k, _, tail = rest.partition("_")
        # the probe of its corner and temperature, or its own sweeps (merged, one Ib)
        p = (probe or by.get(f"{head}_p_{tail}", r)) if probed else None
        out.append(parse(r, p, ibs[int(k)], c_f, dotran))
    return out


def figures(rows: list[dict], view: str = "pre") -> list[Figure]:
    figs = []
    for r in rows:
        note = f"Ib {fmt_eng(r['ib_a'], 'A')}"
        if r["held"]:
            figs.append(Figure("lpf_dc_gain", r["gain"], "", r["corner"], r["temp_c"],
                               view=view, note=note))
            if r.get("fit_ok"):
                figs.append(Figure("lpf_cutoff_ratio", r["ratio"], "", r["corner"],
                                   r["temp_c"], view=view, note=note))
        if abs(r["ib_a"] - IB_BRIEF_A) < 1e-18 and r.get("fit_ok"):
            figs.append(Figure("lpf_fc_brief", r["fc_hz"], "Hz", r["corner"], r["temp_c"],
                               view=view, note=note))
    groups: dict[tuple, list[dict]] = {}
    for r in rows:
        groups.setdefault((r["corner"], r["temp_c"]), []).append(r)
    for (c, t), rs in groups.items():
        if len(rs) >= 3 and "ratio" in rs[0]:
            low = lowest_tracking(rs)
            if low == low:
                bottom = min(x["ib_a"] for x in rs)
                figs.append(Figure("lpf_lowest_ib", low, "A", c, t, view=view,
                                   note=f"of {len(rs)} currents down to "
                                        f"{fmt_eng(bottom, 'A')}"
                                        + (" (the sweep's bottom: a bound)"
                                           if low == bottom else "")))
    return figs


# --- large signal -------------------------------------------------------------------

def sine_jobs(b: LogLpf, corners, temps, fc_hz: dict) -> list[runner.Job]:
    out = []
    for k, m in enumerate(MODULATIONS):
        for c in corners:
            for t in temps:
                f = fc_hz[(c, t)] / 2
                per = 1 / f
                vals = _vals(b, SINE_IB_A, t) | dict(m=m, f=f"{f:.6g}", tstep=f"{per / 200:.6g}",
                                                    tmax=f"{8 * per:.6g}")
                out += runner.grid_jobs(f"lpf_sine{k}", SINE, [c], [t], **vals)
    return out


def analyse_sine(t: np.ndarray, io: np.ndarray, f: float, ib: float, m: float) -> dict:
    """Last four periods on a uniform grid: fundamental amplitude (over the input's m*Ib),
    phase-free; THD over harmonics 2..5."""
    per = 1 / f
    n = 256
    g = np.linspace(t[-1] - 4 * per, t[-1], 4 * n, endpoint=False)
    y = np.interp(g, t, io)
    sp = np.abs(np.fft.rfft(y - y.mean())) * 2 / len(y)
    a = [sp[4 * h] for h in range(1, 6)]
    return {"m": m, "f_hz": f, "amp_a": float(a[0]), "gain": float(a[0] / (m * ib)),
            "thd": float(math.sqrt(sum(x * x for x in a[1:])) / a[0]),
            "mean_a": float(y.mean()), "wave": [(g - g[0])[::8].tolist(), y[::8].tolist()]}


def large_signal(b: LogLpf, corners, temps, steps: list[dict], workdir: Path) -> list[dict]:
    fc = {}
    for c in corners:
        for t in temps:
            fc[(c, t)] = SINE_IB_A / (2 * math.pi * N_S_NOMINAL * phi_t(t) * b.c_lpf_f)
    meas = {(r["corner"], r["temp_c"]): r for r in steps
            if abs(r["ib_a"] - SINE_IB_A) < 1e-18 and r.get("fit_ok")}
    js = sine_jobs(b, corners, temps, fc)
    out = []
    for j, r in zip(js, runner.run(js, workdir, parallel=PARALLEL, label="lpf sine")):
        if not r.ok:
            raise RuntimeError(f"{r.job.name}: {r.error} (see {r.workdir}/ngspice.log)")
        m = MODULATIONS[int(j.name.split("sine")[1].split("_")[0])]
        f = fc[(j.corner, j.temp_c)] / 2
        d = r.wrdata("sine.txt")
        a = analyse_sine(d[:, 0], d[:, 1], f, SINE_IB_A, m)
        st = meas.get((j.corner, j.temp_c))
        a["h_small"] = (1 / math.sqrt(1 + (f / st["fc_hz"]) ** 2)) if st else float("nan")
        a |= {"corner": j.corner, "temp_c": j.temp_c, "ib_a": SINE_IB_A}
        out.append(a)
    return out


# --- tables, plots ------------------------------------------------------------------

def table(rows: list[dict]) -> str:
    lines = [f"{'corner':6}{'T/C':>5} {'Ib':>9} {'gain':>7} {'f3dB':>9} {'theory':>9} "
             f"{'ratio':>6} {'r(Ck)':>6} {'n_s':>6} {'leak':>9} {'held':>5} {'v(iin)':>7} "
             f"{'v(ibc)':>7}"]
    for r in rows:
        lines.append(f"{r['corner']:6}{r['temp_c']:5g} {fmt_eng(r['ib_a'], 'A'):>9} "
                     f"{r['gain']:7.3f} {r.get('fc_hz', float('nan')):9.4g} "
                     f"{r.get('fc_theory_hz', float('nan')):9.4g} "
                     f"{r.get('ratio', float('nan')):6.3f} "
                     f"{r.get('ratio_own_c', float('nan')):6.3f} {r['n_s']:6.3f} "
                     f"{fmt_eng(r['leak_a'], 'A'):>9} {'yes' if r['held'] else 'no':>5} "
                     f"{r['v_iin']:7.3f} {r['v_ibc']:7.3f}")
    return "\n".join(lines)


def rc_lines(rows: list[dict], c_design_f: float) -> list[str]:
    """One line per R/C-corner row with a fit: the held ratio (design C) beside the ratio
    with the corner's own C, and the tt ratio at the same Ib and temperature."""
    tt = {(r["ib_a"], r["temp_c"]): r for r in rows if r["corner"] == "tt" and r.get("fit_ok")}
    out = []
    for r in rows:
        if not (is_rc(r["corner"]) and r.get("fit_ok") and "c_corner_f" in r):
            continue
        ref = tt.get((r["ib_a"], r["temp_c"]))
        out.append(f"R/C corner {r['corner']} {r['temp_c']:g} C, Ib {fmt_eng(r['ib_a'], 'A')}: "
                   f"cut-off over theory {r['ratio']:.3f} with the design C "
                   f"({fmt_eng(c_design_f, 'F')}), {r['ratio_own_c']:.3f} with the corner's C "
                   f"({fmt_eng(r['c_corner_f'], 'F')}: MIM {fmt_eng(r['c_mim_f'], 'F')})"
                   + (f"; tt {ref['ratio']:.3f}" if ref else "")
                   + f"; the step sees {r['c_eff_f'] * 1e15:.1f} fF = MIM + "
                     f"{r['c_rest_f'] * 1e15:.1f} fF"
                   + (f" (tt: + {ref['c_rest_f'] * 1e15:.1f} fF)" if ref and "c_rest_f" in ref
                      else ""))
    return out


def cutoff_series(rows: list[dict]) -> dict[tuple[str, float], list[dict]]:
    """The plot's cut-off series: fitted rows by (corner, temperature), Ib ascending, the
    FET corners first, then the R/C corners (drawn with square markers)."""
    groups: dict[tuple, list] = {}
    for r in rows:
        if r.get("fit_ok"):
            groups.setdefault((r["corner"], r["temp_c"]), []).append(r)
    order = lambda k: (is_rc(k[0]), tech.corners().index(k[0]) if k[0] in tech.corners()
                       else 99, k[1])
    return {k: sorted(groups[k], key=lambda r: r["ib_a"]) for k in sorted(groups, key=order)}


def plot(rows: list[dict], sines: list[dict], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 4, figsize=(16, 3.6), dpi=80)
    ax = axs[0]
    ib = np.logspace(-15.5, -11.8, 50)
    c = rows[0]["fc_theory_hz"] * rows[0]["ib_a"] if rows and "fc_theory_hz" in rows[0] else None
    ut_c = phi_t(27.0) * 100e-15
    ax.loglog(ib, ib / (2 * math.pi * N_S_NOMINAL * ut_c), "k-", lw=0.8,
              label=r"$I_b/(2\pi n_s \phi_t C)$, $n_s$ = 1.05")
    ax.loglog(ib, ib / (2 * math.pi * 1.37 * 0.026 * 1e-13), "k--", lw=0.8,
              label="brief: n = 1.37, 26 mV")
    ax.loglog(*zip(*PAPER_POINTS), "ks", ms=4, mfc="none", label="paper, measured")
    series = cutoff_series(rows)
    color = {k: f"C{i % 10}" for i, k in enumerate(series)}
    for (cn, t), rs in series.items():
        rc = is_rc(cn)
        ax.loglog([r["ib_a"] for r in rs], [r["fc_hz"] for r in rs], "s--" if rc else "o-",
                  ms=3, lw=0.8, color=color[(cn, t)],
                  label=f"{cn} {t:g} C" + (" (R/C)" if rc else ""))
    ax.set_xlabel("Ib (A)")
    ax.set_ylabel("f3dB (Hz), step fit")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=5)
    # cut-off over theory: held (design C, filled) and, at the R/C corners, with the
    # corner's own C (open): the physics against the capacitor's spread
    ax = axs[3]
    ax.axhspan(*BAND, color="g", alpha=0.08, label="row: 1 +/- 25 %")
    for (cn, t), rs in series.items():
        ib_a = [r["ib_a"] for r in rs]
        ax.semilogx(ib_a, [r["ratio"] for r in rs], "s--" if is_rc(cn) else "o-", ms=3,
                    lw=0.8, color=color[(cn, t)], label=f"{cn} {t:g} C, design C")
        if is_rc(cn) and all("ratio_own_c" in r for r in rs):
            ax.semilogx(ib_a, [r["ratio_own_c"] for r in rs], "s:", ms=4, mfc="none",
                        lw=0.8, color=color[(cn, t)], label=f"{cn} {t:g} C, its own C")
    ax.set_xlabel("Ib (A)")
    ax.set_ylabel("cut-off over theory")
    ax.set_title("R/C corners: design C (held) and own C", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=5)
    ax = axs[1]
    for k, r in enumerate(rows):
        if r.get("fit_ok") and r["corner"] == "tt" and r["temp_c"] == 27.0:
            t, io = map(np.asarray, r["wave"])
            tau = r["tau_s"]
            i0 = r["io0_a"]
            ax.plot((t - t[0]) / tau, (io - i0) / ((STEP - 1) * r["ib_a"]), lw=0.8,
                    label=fmt_eng(r["ib_a"], "A"))
    ax.set_xlabel("t / tau (fit)")
    ax.set_ylabel("(Io - Io(0)) / 0.2 Ib")
    ax.set_title("step responses, tt 27 C", fontsize=9)
    ax.grid(True, lw=0.3)
    if ax.get_legend_handles_labels()[0]:
        ax.legend(fontsize=6)
    ax = axs[2]
    for s in sines:
        if s["corner"] == "tt" and s["temp_c"] == 27.0:
            t, y = map(np.asarray, s["wave"])
            ax.plot(t * s["f_hz"], y / s["ib_a"], lw=0.8,
                    label=f"m = {s['m']:.0%}: gain {s['gain']:.3f}, THD {100 * s['thd']:.2f} %")
    ax.set_xlabel("periods (f = f3dB/2)")
    ax.set_ylabel("Io / Ib")
    ax.set_title("large signal, Ib = 1 pA, tt 27 C", fontsize=9)
    ax.grid(True, lw=0.3)
    if ax.get_legend_handles_labels()[0]:
        ax.legend(fontsize=6)
    results.save_plot(fig, path)
    return path


# --- the bench -----------------------------------------------------------------------

def bench(corners=None, temps=None, short: bool = False, lpf: LogLpf | None = None,
          out: Path | None = None, ibs=None, sine: bool = True,
          **_) -> int:
    b = lpf or LogLpf()
    corners = corners or (short_corners() if short else long_corners())
    temps = temps or (SHORT_TEMPS if short else [-20.0, 27.0, 85.0])
    ibs = tuple(ibs or (IB_SHORT if short else IB_FULL))
    build = results.build_dir()
    rows = measure(b, corners, temps, ibs, build / "sim" / "lpf")
    figs = figures(rows)
    # the short form's sines at the FET corners only (data, CI time); the long form's at
    # every corner
    sc = [c for c in corners if not (short and is_rc(c))]
    sines = large_signal(b, sc, [t for t in temps if t == 27.0] or temps[:1], rows,
                         build / "sim" / "lpf_sine") if sine and SINE_IB_A in ibs and sc else []
    data = {"rows": [{k: v for k, v in r.items() if k != "wave"} for r in rows],
            "waves": [{"corner": r["corner"], "temp_c": r["temp_c"], "ib_a": r["ib_a"],
                       "wave": r["wave"]} for r in rows if "wave" in r],
            "large_signal": [{k: v for k, v in s.items() if k != "wave"} for s in sines],
            "paper_points": PAPER_POINTS}
    res = BenchResult("lpf", figs, runner.SimOptions().record(),
                      {"vdd_v": VDD_V, "vnsh_v": VNSH_V, "vpsh_v": VPSH_V, "vout_v": VOUT_V,
                       "cell": b.cell, "c_lpf_f": b.c_lpf_f, "c_drawn_f": b.c_drawn_f,
                       "c_corner_f": {c: c_corner_f(b, c) for c in corners},
                       "c_mim_f": {c: c_mim_f(b, c) for c in corners},
                       "corners": list(corners), "temps_c": list(temps),
                       "step": STEP, "short": short,
                       "ibs_a": list(ibs),
                       "floor_factor": derive.FLOOR_FACTOR}, data)
    path = res.write(out)
    print(f"log-domain LPF ({b.cell}, C = {fmt_eng(b.c_drawn_f, 'F')})")
    print(table(rows))
    for s in sines:
        print(f"large signal {s['corner']} {s['temp_c']:g} C, Ib {fmt_eng(s['ib_a'], 'A')}, "
              f"m = {s['m']:.0%}, f = {s['f_hz']:.4g} Hz: Io amplitude "
              f"{fmt_eng(s['amp_a'], 'A')} = {s['gain']:.3f} x m*Ib (small-signal |H| "
              f"{s['h_small']:.3f}), THD {100 * s['thd']:.2f} %")
    for f in figs:
        if f.row == "lpf_lowest_ib":
            print(f"lowest tracking Ib {f.corner} {f.temp_c:g} C: {fmt_eng(f.value, 'A')}")
    for line in rc_lines(rows, b.c_lpf_f):
        print(line)
    png = plot(rows, sines, build / "plots" / "lpf_cutoff.png")
    print(f"wrote {path} and {png}")
    return 0


# --- Monte Carlo ---------------------------------------------------------------------

MC_IB_A = 1e-12


def mc_rows(b: LogLpf, runs: int, seed: int, workdir: Path) -> list[dict]:
    v = _vals(b, MC_IB_A, 27.0, two_sines=0)
    js = runner.mc_jobs("lpf_i0", DECK, runs, seed, **v)
    # the theory's n_s from the nominal device (tt, 27 C); mismatch moves the loop
    js += runner.grid_jobs("lpf_p", PROBE, ["tt"], [27.0], **v)
    res = runner.run(js, workdir, parallel=PARALLEL, label="lpf mc")
    return pair(res[:-1], (MC_IB_A,), b.c_lpf_f, probe=res[-1])


def mc(runs: int = 40, seed: int = 11, short: bool = False, lpf: LogLpf | None = None,
       out: Path | None = None) -> int:
    b = lpf or LogLpf()
    runs = min(runs, 4) if short else runs
    rows = mc_rows(b, runs, seed, results.build_dir() / "sim" / "lpf_mc")
    g = np.array([r["gain"] for r in rows])
    q = np.array([r["ratio"] for r in rows])
    sd = lambda x: float(np.std(x, ddof=1)) if len(x) > 1 else 0.0
    stats = {"gain_mean": float(g.mean()), "gain_sigma": sd(g),
             "ratio_mean": float(np.nanmean(q)), "ratio_sigma": sd(q[q == q]),
             "gain_yield": float(np.mean((g >= BAND[0]) & (g <= BAND[1]))),
             "ratio_yield": float(np.mean((q >= BAND[0]) & (q <= BAND[1])))}
    res = BenchResult("lpf_mc", [], runner.SimOptions(seed=seed).record(),
                      {"runs": runs, "seed": seed, "section": "tt_mm", "temp_c": 27.0,
                       "ib_a": MC_IB_A, "cell": b.cell},
                      {"stats": stats, "gains": g.tolist(), "ratios": q.tolist()})
    path = res.write(out)
    print(f"LPF Monte Carlo, {runs} runs, seed {seed} (tt_mm, 27 C, Ib = Iin = 1 pA)")
    print(f"DC gain Io/Iin   mean {stats['gain_mean']:.4f} sigma {stats['gain_sigma']:.4f} "
          f"(in 1 +/- 25 %: {100 * stats['gain_yield']:.0f} %)")
    print(f"cut-off / theory mean {stats['ratio_mean']:.4f} sigma {stats['ratio_sigma']:.4f} "
          f"(in 1 +/- 25 %: {100 * stats['ratio_yield']:.0f} %)")
    _hist(g, q, results.build_dir() / "plots" / "lpf_mc.png")
    print(f"wrote {path}", file=sys.stderr)
    return 0


def _hist(g: np.ndarray, q: np.ndarray, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    axs[0].hist(g, bins=12, histtype="step")
    axs[0].set_title("DC gain Io/Iin, tt_mm 27 C, 1 pA", fontsize=9)
    axs[1].hist(q[q == q], bins=12, histtype="step")
    axs[1].set_title("cut-off over theory", fontsize=9)
    for ax in axs:
        ax.axvspan(*BAND, color="g", alpha=0.08)
    results.save_plot(fig, path)


def mc_summary(doc: dict) -> str:
    c, s = doc["conditions"], doc["data"]["stats"]
    return (f"LPF at Ib = {fmt_eng(c['ib_a'], 'A')}, {c['runs']} runs seed {c['seed']} "
            f"({c['section']}): DC gain {s['gain_mean']:.3f} +/- {s['gain_sigma']:.3f}, "
            f"cut-off over theory {s['ratio_mean']:.3f} +/- {s['ratio_sigma']:.3f}")


# --- sign-off hook -------------------------------------------------------------------

POST_CORNERS, POST_TEMPS, POST_IBS = ["tt", "ss", "ff"], [27.0], (1e-12,)
# the cut-off row's worst R/C point: hh reads low, ll reads high -- both (None: the kit's
# R/C extremes, tech.rc_extremes(), read when the hook runs)
POST_RC: list[str] | None = None


def post_corners() -> list[str]:
    rc = list(tech.rc_extremes()) if POST_RC is None else list(POST_RC)
    return list(POST_CORNERS) + [c for c in rc if c not in POST_CORNERS]


def post_layout(netlist: Path, view: str, out: Path) -> BenchResult:
    """Sign-off hook: the step bench at 1 pA, 27 C, at tt ss ff and the R/C extremes
    ll hh (the cut-off row's worst R/C points), on the schematic ("pre") or the C
    extraction ("post"); lpf_cutoff_ratio and lpf_dc_gain figures, and the ratio with the
    corner's own C as data."""
    from ...signoff.extract import View
    v = View(view, netlist)
    b = LogLpf()
    cell = [l.split()[1] for l in Path(netlist).read_text().splitlines()
            if l.lower().startswith(".subckt")][-1]
    corners = post_corners()
    rows = measure(b, corners, POST_TEMPS, POST_IBS, Path(out) / "sim",
                   subckt=v.include(), cell=cell)
    from ...layout.blockgen import area_um2
    figs = v.label(figures(rows, view)
                   + [Figure("lpf_area", area_um2(b.layout()) / 1e6, "mm2", corner="-",
                             temp_c=None, view=view, note="bounding box of the block GDS")])
    return BenchResult(f"lpf_{view}", figs, runner.SimOptions().record(),
                       v.conditions() | {"cell": cell,
                        "vout_v": VOUT_V, "ibs_a": list(POST_IBS), "corners": corners,
                        "c_corner_f": {c: c_corner_f(b, c) for c in corners}},
                       {"rows": [{k: x for k, x in r.items() if k != "wave"} for r in rows]})
