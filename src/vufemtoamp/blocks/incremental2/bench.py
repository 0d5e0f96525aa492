"""`vufemtoamp bench incremental2`: whole conversions at transistor level (reset included),
the behavioural loop fitted to them and its agreement with them, the decimator's Verilog
on their bitstreams, the integrators' swings, power, full scale, the nonlinearity and
the conversion clocks from the behavioural loop, and the first-order/second-order
speed-up plot.  `mc incremental2`: the capacitor ratios' Monte Carlo on the behavioural
loop.  `post_layout`: the signoff hook."""
from __future__ import annotations

from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from ... import results, tech
from ...results import BenchResult, Figure
from ...units import fmt_eng
from ..modulator.common import TRAN_OPTS
from . import behavioural, hdl
from .block import Incremental2
from .conversion import Bias, Conversion, mim_scale, run_points, run_transients, supply_ops

I_CAL_A = 1e-9                 # one-point calibration (a splitter tap)
I_POWER_A = 1e-9
I_TOP_A = 2.5e-9               # the top point at the typical MIM: 0.88 of full scale
CURRENTS = [0.0, 10e-12, 100e-12, 1e-9, I_TOP_A]
# short form (make tile, <= 3 min on two cores): every corner at the fit's three currents
# (1 nA the power), and at tt also zero, 100 pA, over range and the K trim's conversion;
# the corners: tt, two FET extremes and the two R/C extremes (ll, hh: the MIM low, high)
SHORT_CURRENTS = [10e-12, 1e-9, I_TOP_A]
SHORT_TT_EXTRA = [0.0, 100e-12]
OVER_A = 3.5e-9                # above full scale: over-range
SHORT_CYCLES = 24
LONG_CYCLES = 128
M_SWEEP = (256, 512, 1024, 2048, 4096)
M_SWEEP_SHORT = (512, 1024, 2048)
SEEDS = (1, 2, 3)
SHORT_CORNERS = ["tt", "ss", "ff"]


def short_corners() -> list[str]:
    """tt ss ff and the kit's two R/C extremes (tech.rc_extremes(): ll hh)."""
    return SHORT_CORNERS + [c for c in tech.rc_extremes() if c not in SHORT_CORNERS]


def at_corner(i_a: float, blk: Incremental2, corner: str) -> float:
    """The top point moves with the corner's MIM (the full scale Cref*Vref*fclk does):
    2.5 nA at the FET corners, 2.14 nA at ll/hl (2.5 nA is above ll's full scale, 2.43 nA),
    2.90 nA at hh/lh -- the same share of full scale.  Other currents as they are."""
    s = mim_scale(blk, corner)
    return float(f"{i_a * s:.3g}") if i_a == I_TOP_A and abs(s - 1) > 1e-9 else i_a


def work_dir(sub: str) -> Path:
    return results.build_dir() / "sim" / sub


# --- the model from the transients ---------------------------------------------

def in_range(convs: list[Conversion]) -> list[Conversion]:
    return [c for c in convs if c.iin_a < OVER_A]


def fit(blk: Incremental2, convs: list[Conversion], bias: Bias = Bias()) -> behavioural.LoopParams:
    fit_on = [c for c in convs if 0 < c.iin_a < OVER_A]
    return behavioural.fit(fit_on, blk, bias.vrefp_v(blk))


def agreement(p: behavioural.LoopParams, convs: list[Conversion]) -> list[dict]:
    """The model run from each transient's own state at the first decision: outputs side by
    side (the decimator's counts)."""
    out = []
    for c in convs:
        r = behavioural.simulate(p, [c.iin_a], c.cycles, vo1_0=c.vo1_dec_v[0], vo2_0=c.vo2_dec_v[0],
                                 kcal=c.kcal)
        out.append(dict(iin_a=c.iin_a, cycles=c.cycles, d_tran=c.d, d_model=int(r.d[0]),
                        diff=(int(r.d[0]) - c.d) / 2 ** p.k_frac))
    return out


def nonlinearity(p: behavioural.LoopParams, m: int, seed: int = 1, fs_a: float | None = None,
                 scale: float = 1.0) -> dict:
    """The spec procedure on the loop p: >= 10 points/decade from 10 pA to 97 % of its full
    scale (at most 2.9 nA x scale, the corner's MIM over tt's: the sweep's top moves with
    the corner's packets)."""
    fs = fs_a or p.full_scale_a
    i = behavioural.sweep_currents(min(fs, scale * 2.9e-9 / 0.97), 10)
    cal = behavioural.calibrate(replace(p, noise=True), i, m, I_CAL_A, seed=seed)
    return dict(i_a=i, err=cal.err, d_zero=cal.d_zero, gain_a=cal.gain_a, k_q=cal.k_q)


def clocks_needed(p: behavioural.LoopParams, limit_pct: float = 0.5,
                  sweep: tuple = M_SWEEP, scale: float = 1.0) -> tuple[int, dict]:
    """The smallest M of the sweep whose worst error over every point and seed is within
    the limit (the sweep's largest + 1 when none is)."""
    worst = {}
    for m in sweep:
        worst[m] = max(float(np.max(np.abs(nonlinearity(p, m, s, scale=scale)["err"])))
                       for s in SEEDS) * 100
    ok = [m for m in sweep if worst[m] <= limit_pct]
    return (ok[0] if ok else sweep[-1] + 1), worst


# --- the first order beside it -------------------------------------------------

def speedup(p: behavioural.LoopParams, currents=(10e-12, 100e-12, 1e-9), seeds=(1,),
            band: int = 9) -> dict:
    """Error after the spec procedure versus conversion time, first order (the modulator's
    behavioural loop with this packet, Cint and comparator) and second order, in one run:
    at each current the worst over `band` inputs within +/-10 % of it (one input alone can
    sit on a lucky count) and over the seeds."""
    from ..modulator import behavioural as fo
    T = 1 / p.fclk_hz
    q_nom = p.cref_f * 0.3
    p1 = fo.LoopParams(cint_f=p.cint1_f, cref_f=p.cref_f, vref_v=0.3, fclk_hz=p.fclk_hz,
                       q_extra_c=p.q1_c - q_nom, threshold_v=p.th1_v, cmp_noise_v=1e-3)
    nb = len(currents)
    i = np.concatenate([c * np.linspace(0.9, 1.1, band) for c in currents])
    out = {"i_a": list(currents), "band": band, "first": {}, "second": {}}

    def worst(errs):
        e = np.max(np.abs(np.array(errs)), axis=0).reshape(nb, band)
        return [float(x) for x in e.max(axis=1)]
    for n in [2 ** k for k in range(8, 18)]:
        errs = worst([fo.calibrate(p1, i, n, I_CAL_A, seed=s).err for s in seeds])
        out["first"][n] = dict(t_s=n * T, err=errs, worst=max(errs))
    for m in [2 ** k for k in range(5, 13)]:
        errs = worst([behavioural.calibrate(replace(p, noise=True), i, m, I_CAL_A, seed=s).err
                      for s in seeds])
        out["second"][m] = dict(t_s=m * T, err=errs, worst=max(errs))
    return out


def plot_speedup(sp: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for j, i in enumerate(sp["i_a"]):
        for kind, ls in (("first", "--"), ("second", "-")):
            d = sp[kind]
            t = [v["t_s"] for v in d.values()]
            e = [100 * max(v["err"][j], 1e-5) for v in d.values()]
            ax.loglog(t, e, ls, marker="o", ms=3, color=f"C{j}",
                      label=f"{'1st' if kind == 'first' else '2nd'} order, {fmt_eng(i, 'A')}")
    ax.axhline(0.5, color="k", lw=0.8)
    ax.set_xlabel("conversion time (s) at 100 kHz")
    ax.set_ylabel("|error| after calibration (% of reading)")
    ax.set_title("First-order count vs incremental 2nd order (behavioural; worst over +/-10 % "
                 "of each current)", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    results.save_plot(fig, path)


def plot_nonlinearity(curves: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for k, (i, e) in curves.items():
        ax.semilogx(i, 100 * np.asarray(e), marker=".", lw=0.8, label=k)
    for s in (-0.5, 0.5):
        ax.axhline(s, color="k", lw=0.8)
    ax.set_xlabel("input current (A)")
    ax.set_ylabel("error (% of reading)")
    ax.set_title("Incremental 2nd order, M = 1024: error after one-point calibration", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    results.save_plot(fig, path)


def plot_bitstreams(convs: list[Conversion], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(len(convs), 1, figsize=(6, 0.9 * len(convs) + 0.6), sharex=True,
                           squeeze=False)
    for a, c in zip(ax[:, 0], convs):
        a.step(np.arange(c.cycles), [int(b) for b in c.bits1], where="post", lw=0.8, label="bit1")
        a.step(np.arange(c.cycles), [int(b) - 1.5 for b in c.bits2], where="post", lw=0.8,
               label="bit2")
        a.set_yticks([])
        a.set_ylabel(fmt_eng(c.iin_a, "A"), fontsize=7)
        a.set_title(f"{c.corner} {c.temp_c:g} C  D = {c.d}", fontsize=7, loc="right", pad=1)
    ax[-1, 0].set_xlabel("clock")
    results.save_plot(fig, path)


# --- figures ---------------------------------------------------------------------

def swing_figures(convs: list[Conversion], vrefp_v: float, view: str = "pre") -> list[Figure]:
    figs = []
    by = {}
    for c in in_range(convs):
        by.setdefault((c.corner, c.temp_c), []).append(c)
    for (corner, t), cc in by.items():
        w = max(cc, key=lambda c: c.swing_v(vrefp_v))
        s1 = max(max(abs(c.vo1_min_v - vrefp_v), abs(c.vo1_max_v - vrefp_v)) for c in cc)
        s2 = max(max(abs(c.vo2_min_v - vrefp_v), abs(c.vo2_max_v - vrefp_v)) for c in cc)
        figs.append(Figure("inc2_swing", w.swing_v(vrefp_v), "V", corner, t, view=view,
                           note=f"vo1 {1e3 * s1:.0f} mV, vo2 {1e3 * s2:.0f} mV "
                                f"(worst at {fmt_eng(w.iin_a, 'A')})"))
    return figs


def hdl_check(convs: list[Conversion], k_q: int, frac: int, work: Path) -> dict:
    """The Verilog decimator on the transients' bitstreams: bit-exact with decimator.py."""
    pairs = [(c.bits1, c.bits2, c.kcal_bits) for c in convs]
    by_m: dict[int, list[int]] = {}
    for j, c in enumerate(convs):
        by_m.setdefault(c.cycles, []).append(j)
    v_out = [0] * len(convs)
    for m, idx in by_m.items():
        got = hdl.run_verilog([pairs[j] for j in idx], k_q, frac, work / f"m{m}")
        for j, g in zip(idx, got):
            v_out[j] = g
    py = hdl.python_outputs(pairs, k_q, frac)
    return dict(verilog=v_out, python=py, tran=[c.d for c in convs],
                equal=v_out == py == [c.d for c in convs])


def bench(corners=None, temps=None, short=False, iin=None, cycles=None) -> int:
    blk, bias = Incremental2(), Bias()
    vr = bias.vrefp_v(blk)
    corners = corners or (short_corners() if short else list(tech.corners()))
    temps = temps or ([27.0] if short else [-20.0, 27.0, 85.0])
    cycles = cycles or (SHORT_CYCLES if short else LONG_CYCLES)
    currents = iin or CURRENTS
    root = work_dir("incremental2")
    figs: list[Figure] = []
    data: dict = {}
    rc = 0

    main = SHORT_CURRENTS if short and not iin else currents
    pts = [(at_corner(i, blk, c), c, t, None) for c in corners for t in temps for i in main]
    if short and not iin:
        pts += [(i, "tt", 27.0, None) for i in SHORT_TT_EXTRA]
    # over range, and the K trim's forced-packet conversion (zero input, kcal in clock 0)
    pts += [(OVER_A, "tt", 27.0, None), (0.0, "tt", 27.0, 0)]
    conv = run_points(blk, pts, cycles, root / "tran")
    data["conversions"] = [asdict(c) for c in conv]
    print(f"{'corner':6} {'T':>4} {'Iin':>9} {'D':>6} {'vo1 range':>15} {'vo2 range':>15} {'P':>9}")
    for c in conv:
        print(f"{c.corner:6} {c.temp_c:4g} {fmt_eng(c.iin_a, 'A'):>9} {c.d:6d} "
              f"{c.vo1_min_v:.3f}..{c.vo1_max_v:.3f} {c.vo2_min_v:.3f}..{c.vo2_max_v:.3f} "
              f"{fmt_eng(1.2 * c.ivdd_a, 'W'):>9}")
    over = [c for c in conv if c.iin_a >= OVER_A]
    for c in over:
        ok = c.bits1[1:] == "1" * (c.cycles - 1)
        print(f"over-range {fmt_eng(c.iin_a, 'A')}: bit1 = 1 on every clock after the first: {ok}")
        data["over_range"] = dict(iin_a=c.iin_a, saturated=ok)
        if not ok:
            rc = 1
    plot_bitstreams([c for c in conv if c.corner == corners[0] and c.temp_c == temps[0]],
                    results.build_dir() / "plots" / "inc2_bitstreams.png")

    figs += swing_figures(conv, vr)
    for c in conv:
        if abs(c.iin_a - I_POWER_A) < 1e-15:
            figs.append(Figure("inc2_power", 1.2 * c.ivdd_a, "W", c.corner, c.temp_c,
                               note=f"VDD x I(VDD) over a {fmt_eng(c.iin_a, 'A')} conversion, "
                                    "ibias source included"))
    # the power's second opinion (issue 50): the block held static in reset (op.sp)
    data["power_op"] = supply_ops(blk, [(c.iin_a, c.corner, c.temp_c) for c in conv
                                        if abs(c.iin_a - I_POWER_A) < 1e-15], root / "op", bias)

    # the decimator's Verilog on every transient's bitstreams
    h = hdl_check([c for c in conv], blk.k_q, blk.k_frac_bits, root / "hdl")
    data["hdl"] = h
    print(f"decimator: Verilog = Python = transient D on {len(h['tran'])} bitstreams: {h['equal']}")
    if not h["equal"]:
        rc = 1
    # K trim at transistor level: zero input with and without the forced packet
    z = next((c for c in conv if c.iin_a == 0 and c.kcal is None and c.corner == "tt"
              and c.temp_c == 27.0), None)
    f = next((c for c in conv if c.kcal == 0), None)
    if z and f:
        k_tr = blk.k_q / (1 + (z.d - f.d) / (2 ** blk.k_frac_bits * cycles)) / 2 ** blk.k_frac_bits
        data["k_trim_transistor"] = dict(k=k_tr, c2_zero=z.bits2.count("1"),
                                         c2_forced=f.bits2.count("1"), cycles=cycles,
                                         zero_fired=z.bits1.count("1"))
        print(f"K trim at transistor level (M = {cycles}, one count of C2 = {blk.k_digital ** 2 / cycles:.2f}"
              f" in K): K = {k_tr:.3f}; comparator 1 fired {z.bits1.count('1')} times at zero input")

    # the behavioural loop per corner and temperature
    curves, agree, models = {}, {}, {}
    for corner in corners:
        for t in temps:
            cc = [c for c in conv if c.corner == corner and c.temp_c == t and c.iin_a < OVER_A
                  and c.kcal is None]
            if len([c for c in cc if c.iin_a > 0]) < 2:
                continue
            p = fit(blk, cc, bias)
            key = f"{corner} {t:g} C"
            models[key] = asdict(p)
            a = agreement(p, cc)
            agree[key] = a
            worst_d = max(abs(x["diff"]) for x in a)
            print(f"model {key}: Q1 {p.q1_c * 1e15:.3f} fC (+ Cref x {fmt_eng(p.r_lag_ohm, 'Ohm')} x I), "
                  f"Q2 {p.q2_c * 1e15:.3f} fC, Cs2 {p.cs2_f * 1e15:.2f} fF, Vx {p.vx_v:.4f} V, "
                  f"th {p.th1_v:.4f}/{p.th2_v:.4f} V; D model - transistor: "
                  + ", ".join(f"{fmt_eng(x['iin_a'], 'A')} {x['diff']:+g}" for x in a)
                  + f"; analog b/a {p.k_analog:.3f} (decimator K {p.k_q / 2 ** p.k_frac:g})")
            fs = p.q1_c * p.fclk_hz
            figs.append(Figure("inc2_full_scale", fs, "A", corner, t,
                               note="packet 1 fitted to this corner's conversions x fclk"))
            if t == 27.0:
                sc = mim_scale(blk, corner)
                nl = nonlinearity(p, blk.m_clocks, scale=sc)
                worst = float(np.max(np.abs(nl["err"]))) * 100
                curves[key] = (nl["i_a"], nl["err"])
                figs.append(Figure("inc2_nonlinearity", worst, "%", corner, t,
                                   note=f"M = {blk.m_clocks}, behavioural loop fitted here, "
                                        f"{len(nl['i_a'])} points, seed 1, K trimmed, cal "
                                        f"{fmt_eng(I_CAL_A, 'A')}"))
                m_need, by_m = clocks_needed(p, sweep=M_SWEEP_SHORT if short else M_SWEEP,
                                             scale=sc)
                figs.append(Figure("inc2_clocks", float(m_need), "", corner, t,
                                   note="worst over 3 seeds: " + ", ".join(
                                       f"M {m} {e:.2f}%" for m, e in by_m.items())))
                models[key]["k_trim_model"] = nl["k_q"] / 2 ** blk.k_frac_bits
                print(f"   K trim (model, M = {blk.m_clocks}) {nl['k_q'] / 2 ** blk.k_frac_bits:.4f}; "
                      f"nonlinearity M = {blk.m_clocks}: {worst:.3f} %; clocks needed {m_need} "
                      f"({', '.join(f'{m}: {e:.2f}%' for m, e in by_m.items())})")
                models[key]["nonlinearity"] = dict(i=nl["i_a"].tolist(), err=nl["err"].tolist())
                models[key]["clocks"] = dict(needed=m_need, worst_pct=by_m)
    data["model"] = models
    data["agreement"] = agree
    data["agreement_lsb"] = blk.k_digital
    plot_nonlinearity(curves, results.build_dir() / "plots" / "inc2_nonlinearity.png")

    # speed-up against the first order, one run (tt 27 C model)
    key = f"{corners[0]} {temps[0]:g} C"
    if key in models:
        p = behavioural.LoopParams(**{k: v for k, v in models[key].items()
                                      if k in behavioural.LoopParams.__dataclass_fields__})
        sp = speedup(p)
        data["speedup"] = sp
        plot_speedup(sp, results.build_dir() / "plots" / "inc2_speedup.png")
        for j, i in enumerate(sp["i_a"]):
            n1 = next((n for n, v in sp["first"].items() if v["err"][j] <= 0.005), None)
            m2 = next((m for m, v in sp["second"].items() if v["err"][j] <= 0.005), None)
            print(f"speed-up at {fmt_eng(i, 'A')}: first order {n1} clocks, second order {m2} clocks"
                  + (f" ({n1 / m2:.0f}x)" if n1 and m2 else ""))

    # area of the drawn block
    from ...layout.blockgen import area_um2
    a = area_um2(blk.layout()) * 1e-6
    figs.append(Figure("inc2_area", a, "mm2", corner="-", temp_c=None,
                       note="bounding box of the generated GDS"))
    print(f"area {a:.5f} mm2")

    BenchResult("incremental2", figs, TRAN_OPTS.record(),
                dict(corners=corners, temps=temps, cycles=cycles,
                     bias=f"bench sources: vnsh {bias.vnsh_v} V, vrefp {vr} V, ibias "
                          f"{fmt_eng(bias.ibias_a, 'A')}"), data).write()
    return rc


# --- Monte Carlo of the capacitor ratios -------------------------------------------

# the kit's MIM mismatch (cap_mim_m3_1: 2.8 % x (C)/sqrt(w*l) per instance, um): per unit
MIM_MISMATCH_PCT_UM = 2.8
SHORT_RUNS = 20


def mim_sigma(blk: Incremental2) -> float:
    from ... import tech as _t
    u = blk.cref
    return 0.01 * MIM_MISMATCH_PCT_UM / np.sqrt((u.w + _t.MIM_DW_UM) * (u.l + _t.MIM_DW_UM))


def mc(runs: int = 40, seed: int = 11, short: bool = False) -> int:
    """Each run draws every MIM unit of Cint1, Cref, Cs2, Cr2, Cint2 from the kit's
    mismatch (per-unit sigma) and runs the spec procedure at M = 1024 on the behavioural
    loop with the nominal packet's extras (the tt 27 C fit of `bench incremental2` when it
    has run, else the drawn values), the decimator's K fixed at the drawn 4."""
    runs = min(runs, SHORT_RUNS) if short else runs
    blk = Incremental2()
    base = _base_params(blk)
    sig = mim_sigma(blk)
    rng = np.random.default_rng(seed)
    worst = []
    for _ in range(runs):
        def draw(n):
            return float(np.sum(1 + sig * rng.standard_normal(n)) / n)
        g1, gr, gs, g2r, gi2 = (draw(blk.cint1_units), draw(blk.cref.m), draw(blk.cs2_units),
                               draw(blk.cr2_units), draw(blk.cint2_units))
        p = replace(base, cint1_f=base.cint1_f * g1, q1_c=base.q1_c * gr, cref_f=base.cref_f * gr,
                    cs2_f=base.cs2_f * gs, q2_c=base.q2_c * g2r, cint2_f=base.cint2_f * gi2)
        nl = nonlinearity(p, blk.m_clocks)
        worst.append(float(np.max(np.abs(nl["err"]))) * 100)
    w = np.array(worst)
    stats = dict(runs=runs, seed=seed, sigma_unit=sig, worst_pct=float(w.max()),
                 mean_pct=float(w.mean()), over_limit=int(np.sum(w > 0.5)),
                 all_pct=w.tolist())
    print(f"mc incremental2: {runs} runs seed {seed}, MIM unit sigma {100 * sig:.2f} %: worst "
          f"{w.max():.3f} %, mean {w.mean():.3f} %, {stats['over_limit']} over 0.5 %")
    BenchResult("incremental2_mc", [], {}, dict(runs=runs, seed=seed), dict(mc=stats)).write()
    return 0


def mc_summary(doc: dict) -> str:
    s = doc.get("data", {}).get("mc", {})
    if not s:
        return ""
    return (f"Incremental 2nd order, capacitor ratios (kit MIM mismatch, {s['runs']} runs, seed "
            f"{s['seed']}): nonlinearity at M = 1024 worst {s['worst_pct']:.3f} %, "
            f"{s['over_limit']} runs over 0.5 %")


def _base_params(blk: Incremental2) -> behavioural.LoopParams:
    for d in results.load_all():
        if d.get("bench") == "incremental2":
            m = d.get("data", {}).get("model", {}).get("tt 27 C")
            if m:
                return behavioural.LoopParams(**{k: v for k, v in m.items()
                                                 if k in behavioural.LoopParams.__dataclass_fields__})
    q = blk.cref.c_f * blk.vref_v * 1.05
    return behavioural.LoopParams(q1_c=q, q2_c=q, cint1_f=blk.cint1.c_f, cint2_f=blk.cint2.c_f,
                                  cs2_f=blk.cs2.c_f, k_q=blk.k_q, k_frac=blk.k_frac_bits,
                                  cref_f=blk.cref.c_f)


# --- post-layout hook ---------------------------------------------------------------

# the CLI's sign-off: four currents of 48 clocks (the fit on the extraction needs them:
# with three of 24 clocks its r_lag and Cs2 moved with the fit's run length and the
# nonlinearity read 0.4 .. 5.5 %); the short form: the 10 pA swing
POST_CURRENTS = (10e-12, 100e-12, 1e-9, 2.5e-9)
POST_CYCLES = 48
POST_SHORT_CURRENTS = (10e-12,)
# the full scale at the R/C extremes (ll reads low, hh high): packet 1 fitted to two
# conversions, 1 nA and the corner's top point (at_corner), in the same runner call
RC_CURRENTS = (I_POWER_A, I_TOP_A)


def post_layout(netlist: Path, view: str, out: Path, corners: tuple = ("tt",),
                cycles: int = POST_CYCLES, currents: tuple = POST_CURRENTS,
                rc_corners: tuple = (), rc_views: tuple = ("pre", "post")) -> BenchResult:
    """Conversions from `netlist` (schematic "pre" or extraction "post") at 27 C: at
    `corners` the swing, and with two or more currents the full scale and the
    nonlinearity (behavioural loop fitted to them, K trimmed as in the bench); at
    `rc_corners` (views in rc_views) the full scale and the swing of RC_CURRENTS
    conversions (the top point moved with the corner's MIM)."""
    from ...signoff.extract import View
    blk, bias = Incremental2(), Bias()
    v = View(view, netlist)
    inc = v.include()
    rc_here = [c for c in rc_corners if c not in corners] if view in rc_views else []
    pts = [(i, c, 27.0, None) for c in corners for i in currents]
    pts += [(at_corner(i, blk, c), c, 27.0, None) for c in rc_here for i in RC_CURRENTS]
    conv = run_points(blk, pts, cycles, Path(out), netlist=inc, label=f"inc2 {view}")
    figs = swing_figures(conv, bias.vrefp_v(blk), view)
    data = {"conversions": [asdict(c) for c in conv]}
    for corner in list(corners) + rc_here:
        cc = [c for c in conv if c.corner == corner]
        if len([c for c in cc if 0 < c.iin_a < OVER_A]) < 2:
            continue
        p = fit(blk, cc, bias)
        figs.append(Figure("inc2_full_scale", p.q1_c * p.fclk_hz, "A", corner, 27.0, view=view,
                           note="" if corner in corners else
                           f"R/C extreme: packet 1 fitted to {len(cc)} conversions of "
                           f"{cycles} clocks"))
        data[f"model {corner}"] = asdict(p) | dict(k_analog=p.k_analog)
        if corner in rc_here:
            continue
        nl = nonlinearity(p, blk.m_clocks)
        figs.append(Figure("inc2_nonlinearity", float(np.max(np.abs(nl["err"]))) * 100, "%",
                           corner, 27.0, view=view, note=f"M = {blk.m_clocks}"))
        data[f"model {corner}"]["k_trim"] = nl["k_q"] / 2 ** blk.k_frac_bits
    return BenchResult(f"incremental2_{view}", figs, TRAN_OPTS.record(),
                       v.conditions() | dict(rc_corners=list(rc_here)), data)


def packet_growth(convs: list[Conversion], blk: Incremental2, i_lo: float = 1e-9,
                  i_hi: float = 2.5e-9) -> float:
    """Packet 1's relative growth from i_lo to i_hi, each from its conversion's charge
    balance (input charge + Cint1 x vo1's change) over its packets: OTA1's lag (and p's
    coupling to vo1) as one number, free of the behavioural fit."""
    def q(i):
        c = next(c for c in convs if c.iin_a == i and c.kcal is None)
        charge, n = charge_balance(i, c.cycles, c.bits1, c.vo1_dec_v, blk.cint1.c_f,
                                   blk.fclk_hz)
        return charge / n
    return q(i_hi) / q(i_lo) - 1


def charge_balance(iin_a: float, cycles: int, bits1, vo1_dec_v, cint1_f: float,
                   fclk_hz: float) -> tuple[float, int]:
    """One conversion's charge balance on integrator 1: (the input's charge over clocks
    0..M-2 plus Cint1 x vo1's change between the first and last decisions, the packets
    comparator 1 counted in those clocks).  Their ratio is packet 1, free of the fit."""
    charge = iin_a * (cycles - 1) / fclk_hz + cint1_f * (vo1_dec_v[-1] - vo1_dec_v[0])
    return charge, int(sum(int(b) for b in bits1[:-1]))
