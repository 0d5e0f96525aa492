"""Benches of the modulator: transients (bitstream, count, inferred current), leakage
floor (op per device + ramp), full scale, power and noise (the paper's Sec. 7 method).

The decks are the modulator_*.sp files beside this module; this file renders them,
runs them through the runner and reduces their output.  `vufemtoamp bench modulator`
runs everything; `vufemtoamp bench tile` runs the transients of the brief's command.
"""
from __future__ import annotations

import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal

from .. import behavioural, results, tech
from ..behavioural import LoopParams
from ..results import BenchResult, Figure
from ..sim import runner
from ..units import fmt_eng
from .modulator import Modulator

HERE = Path(__file__).parent
DECK = {k: HERE / f"modulator_{k}.sp" for k in
        ("tran", "floor", "ramp", "noise_ac", "noise_tran", "post_floor", "post_tran")}

# Switching transients: gmin stays at 1e-18 (nothing may mask a femtoamp), the
# tolerances are relaxed so a clock edge costs tens rather than hundreds of steps
# (checked: vo agrees with reltol 1e-4 to 0.4 mV, a fixed offset that does not build up).
TRAN_OPTS = runner.SimOptions(reltol=1e-3, abstol=1e-15, chgtol=1e-17)
# Static and quiet analyses (floor op, ramp, noise) keep the strict defaults.
STATIC_OPTS = runner.SimOptions()

Q_E = 1.602176634e-19
T_RESET_CYCLES = 2     # bench integrator reset held for the first two clocks
SKIP_CYCLES = 1        # one settling clock after the reset before counting


@dataclass(frozen=True)
class Bias:
    """The bench sources on the block's bias pins (the tile's ShiftGen/Extractor later)."""
    vdd_v: float = tech.VDD_V
    vnsh_v: float = 0.4        # 0.0 plants the fault 'Vnsh shorted to ground'
    ibias_a: float = 25e-9

    def vrefp_v(self, mod: Modulator) -> float:
        # the reference level sits Vref above the nominal shift, not above a faulted vnsh
        return mod.shift_v + mod.vref_v


def _common(mod: Modulator, bias: Bias, netlist: str | None = None) -> dict:
    """netlist: the DUT's subcircuit text or an .include line (default: the schematic)."""
    return dict(netlist=netlist or mod.spice(), cell=mod.cell, vdd=bias.vdd_v, vnsh=bias.vnsh_v,
                vrefp=bias.vrefp_v(mod), ibias=bias.ibias_a)


def _job(name: str, deck: str, corner: str, temp_c: float, opts: runner.SimOptions,
         **values) -> runner.Job:
    vals = runner.common_values(corner, temp_c, opts) | {k: str(v) for k, v in values.items()}
    return runner.Job(name, runner.render(DECK[deck], **vals), corner, temp_c)


def _run(jobs: list[runner.Job], root: Path, label: str) -> list[runner.SimResult]:
    return runner.run_checked(jobs, root, label=label)


def work_dir(sub: str) -> Path:
    return results.build_dir() / "sim" / sub


# --- 1. transients -----------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    """One transistor-level conversion of a constant input current over `cycles` clocks."""
    iin_a: float
    cycles: int
    corner: str
    temp_c: float
    bits: str                 # '0'/'1' per clock
    count: int
    i_count_a: float          # count/N * Cref*Vref*fclk (nominal packet)
    i_residue_a: float        # count plus the integrator residue: (count*Q - Cint*dvo)/(N*T)
    over_range: bool
    vo_start_v: float
    vo_end_v: float
    viin_min_v: float
    viin_max_v: float
    ivdd_a: float
    vo_dec_v: tuple = field(default=(), repr=False)   # vo at each decision (start of phi1)
    viin_dec_v: tuple = field(default=(), repr=False) # iin at the same instants

    @property
    def err_count(self) -> float:
        return self.i_count_a / self.iin_a - 1

    @property
    def err_residue(self) -> float:
        return self.i_residue_a / self.iin_a - 1


def tran_job(mod: Modulator, iin_a: float, cycles: int, corner: str = "tt",
             temp_c: float = 27.0, bias: Bias = Bias(), name: str | None = None,
             deck: str = "tran", netlist: str | None = None) -> runner.Job:
    T = 1 / mod.fclk_hz
    treset = T_RESET_CYCLES * T
    # clk low in the first half of each period (phi1: compare), high in the second (phi2)
    return _job(name or f"tran_{iin_a:.3g}A_{corner}_{temp_c:g}C", deck, corner, temp_c,
                TRAN_OPTS, **_common(mod, bias, netlist), iin=iin_a, cycles=cycles,
                tstart_hi=T / 2, thigh=T / 2 - 5e-9, tper=T, treset=treset,
                treset_off=treset + 1e-9, tstep=T / 100, tmax=T / 50,
                t0=treset + (SKIP_CYCLES + 0.02) * T, tstop=treset + (SKIP_CYCLES + cycles) * T + 0.1 * T)


def conversion(mod: Modulator, r: runner.SimResult, iin_a: float, cycles: int) -> Conversion:
    T = 1 / mod.fclk_hz
    d = r.wrdata("tran.dat")
    t, vbit, vo, vx = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    k0 = T_RESET_CYCLES + SKIP_CYCLES
    ks = np.arange(k0, k0 + cycles)
    # the bit is decided at the start of phi1 and read in the middle of phi2
    bits = np.interp(ks * T + 0.75 * T, t, vbit) > 0.6
    # vo just before the next phi1, after the packet (if any) has settled
    vo0, vo1 = np.interp([k0 * T - 0.05 * T, (k0 + cycles) * T - 0.05 * T], t, vo)
    q = mod.cref.c_f * mod.vref_v
    n1 = int(bits.sum())
    i_count = n1 / cycles * q * mod.fclk_hz
    i_res = (n1 * q - mod.cint.c_f * (vo1 - vo0)) / (cycles * T)
    # over-range: a packet every clock (the first may fall on the reset level) and the
    # integrator still falling
    over = n1 >= cycles - 1 and vo1 < vo0
    tdec = ks * T - 0.02 * T
    return Conversion(iin_a, cycles, r.job.corner, r.job.temp_c,
                      "".join("1" if b else "0" for b in bits), n1, i_count, i_res, over,
                      float(vo0), float(vo1), r.measures.get("viin_min", np.nan),
                      r.measures.get("viin_max", np.nan), -r.measures.get("ivdd", np.nan),
                      tuple(np.interp(tdec, t, vo)), tuple(np.interp(tdec, t, vx)))


def run_transients(mod: Modulator, currents: list[float], cycles: int,
                   corners: list[str], temps: list[float], root: Path,
                   bias: Bias = Bias()) -> list[Conversion]:
    pts = [(c, t, i) for c in corners for t in temps for i in currents]
    res = _run([tran_job(mod, i, cycles, c, t, bias) for c, t, i in pts], root, "tran")
    return [conversion(mod, r, i, cycles) for r, (_, _, i) in zip(res, pts)]


def conversion_table(conv: list[Conversion]) -> str:
    hdr = (f"{'corner':6} {'T/C':>5} {'Iin':>9} {'N':>5} {'count':>6} {'I(count)':>10} "
           f"{'err':>8} {'I(count+res)':>12} {'err':>8}  iin swing          note")
    out = [hdr, "-" * len(hdr)]
    for c in conv:
        note = "OVER-RANGE (> full scale)" if c.over_range else ""
        ec = "-" if c.over_range else f"{100 * c.err_count:+.2f}%"
        er = "-" if c.over_range else f"{100 * c.err_residue:+.2f}%"
        ir = "-" if c.over_range else fmt_eng(c.i_residue_a, "A")
        out.append(f"{c.corner:6} {c.temp_c:5g} {fmt_eng(c.iin_a, 'A'):>9} {c.cycles:5d} "
                   f"{c.count:6d} {fmt_eng(c.i_count_a, 'A'):>10} {ec:>8} {ir:>12} {er:>8}  "
                   f"{c.viin_min_v:.3f}..{c.viin_max_v:.3f} V  {note}")
    return "\n".join(out)


# --- behavioural model from the transistor level ------------------------------------

def loop_params(mod: Modulator, conv: list[Conversion], i_floor_a: float = 0.0,
                a_ota: float = np.inf, cmp_noise_v: float = 1e-3) -> LoopParams:
    """The model's parameters measured on transistor-level conversions at one corner.

    Packet: (input charge - floor + residue)/count, weighted over the runs.  Threshold:
    midpoint of the vo bracket between decisions of 1 and of 0 (comparator offset and
    kickback included).  OTA gain and floor: from the floor bench's op/dc at that corner
    (the transient's relaxed reltol cannot resolve a sub-mV virtual-ground error).
    Comparator noise: not simulated; 1 mV rms, a kT/C estimate for its ~2 fF nodes.
    """
    T = 1 / mod.fclk_hz
    ok = [c for c in conv if not c.over_range and c.count >= 3]
    if not ok:
        raise ValueError("no conversion with >= 3 packets to measure the packet on")
    q_in = sum((c.iin_a - i_floor_a) * c.cycles * T + mod.cint.c_f * (c.vo_end_v - c.vo_start_v)
               for c in ok)
    q_eff = q_in / sum(c.count for c in ok)
    vo1 = [v for c in conv if not c.over_range for v, b in zip(c.vo_dec_v, c.bits) if b == "1"]
    vo0 = [v for c in conv if not c.over_range for v, b in zip(c.vo_dec_v, c.bits) if b == "0"]
    thr = 0.5 * (max(vo1) + min(vo0)) if vo1 and vo0 else mod.shift_v + mod.vref_v
    return LoopParams(cint_f=mod.cint.c_f, cref_f=mod.cref.c_f, vref_v=mod.vref_v,
                      fclk_hz=mod.fclk_hz, q_extra_c=q_eff - mod.cref.c_f * mod.vref_v,
                      i_floor_a=i_floor_a, a_ota=a_ota, threshold_v=thr, cmp_noise_v=cmp_noise_v)


def model_agreement(p: LoopParams, conv: list[Conversion]) -> list[dict]:
    """The model run from each transient's start state: counts side by side."""
    out = []
    for c in conv:
        run = behavioural.simulate(p, [c.iin_a], c.cycles, vo0_v=c.vo_start_v, seed=7)
        out.append(dict(iin_a=c.iin_a, cycles=c.cycles, count_tran=c.count,
                        count_model=int(run.counts[0]), over_tran=c.over_range,
                        over_model=bool(run.over_range[0])))
    return out


# --- 2. leakage floor -----------------------------------------------------------

@dataclass(frozen=True)
class Floor:
    corner: str
    temp_c: float
    i_net_a: float                 # net current the held node delivers (+ = out of iin)
    per_device_a: dict = field(default_factory=dict)
    i_ramp_a: float | None = None  # from the input-open ramp, when run
    a_ota: float = float("nan")    # OTA DC gain where vo crosses the threshold region

    @property
    def value_a(self) -> float:
        return abs(self.i_net_a)


def floor_jobs(mod: Modulator, corners: list[str], temps: list[float],
               bias: Bias = Bias(), tag: str = "") -> list[runner.Job]:
    v = bias.vrefp_v(mod)
    sj = ""
    if mod.sign_junction:
        # + = leaving iin: the p+ junctions' bulk currents (into the device's bulk)
        m = f"@m.xdut.xsj.msky130_fd_pr__{mod.sign_junction.model}"
        sj = f"let sj_jn = {m}[ibd] + {m}[ibs]\necho \"@@ sj_junction $&sj_jn\""
    return [_job(f"floor{tag}_{c}_{t:g}C", "floor", c, t, STATIC_OPTS, **_common(mod, bias),
                 vlo=v - 2e-3, vhi=v + 2e-3, sj_meas=sj)
            for c in corners for t in temps]


def ramp_jobs(mod: Modulator, corners: list[str], temps: list[float], tstop_s: float,
              bias: Bias = Bias(), tag: str = "") -> list[runner.Job]:
    treset = 20e-6
    return [_job(f"ramp{tag}_{c}_{t:g}C", "ramp", c, t, STATIC_OPTS, **_common(mod, bias),
                 treset=treset, treset_off=treset + 1e-9, t1=treset + 0.1 * tstop_s,
                 tstop=tstop_s, tstep=tstop_s / 200, tmax=tstop_s / 200)
            for c in corners for t in temps]


def run_floor(mod: Modulator, corners: list[str], temps: list[float], root: Path,
              bias: Bias = Bias(), ramp_s: float | None = None, tag: str = "") -> list[Floor]:
    jobs = floor_jobs(mod, corners, temps, bias, tag)
    if ramp_s:
        jobs += ramp_jobs(mod, corners, temps, ramp_s, bias, tag)
    res = {r.job.name: r for r in _run(jobs, root, "floor")}
    out = []
    for c in corners:
        for t in temps:
            rf = res[f"floor{tag}_{c}_{t:g}C"]
            m = rf.measures
            g = rf.wrdata("gain.dat")
            # gain at vo nearest the comparator's level (Vnsh + Vref)
            a_ota = float(g[np.argmin(np.abs(g[:, 1] - bias.vrefp_v(mod))), 3])
            # Viin's branch current is + into the source's + terminal: the node's
            # leakage that leaves iin through the devices is supplied by Viin.
            i_net = -m["itot"]
            per = {"S2 channel": m["s2_channel"], "S2 drain junction": m["s2_junction"],
                   "S2 GIDL": m["s2_gidl"], "OTA input gate": m["ota_gate"],
                   "Cint (MIM)": 0.0}
            if "sj_junction" in m:
                per["SJ junctions"] = m["sj_junction"]
            i_ramp = None
            if ramp_s:
                rm = res[f"ramp{tag}_{c}_{t:g}C"].measures
                dt = ramp_s - (20e-6 + 0.1 * ramp_s)
                # vo rises when current leaves iin: I_out = Cint*dvo/dt
                i_ramp = mod.cint.c_f * (rm["vo2"] - rm["vo1"]) / dt
            out.append(Floor(c, t, i_net, per, i_ramp, a_ota))
    return out


def floor_table(fl: list[Floor]) -> str:
    devs = list(fl[0].per_device_a)
    hdr = f"{'corner':6} {'T/C':>5} {'net (op)':>10} {'ramp':>10}  " + "  ".join(f"{d:>17}" for d in devs)
    out = [hdr, "-" * len(hdr)]
    for f in fl:
        ramp = "-" if f.i_ramp_a is None else fmt_eng(f.i_ramp_a, "A")
        out.append(f"{f.corner:6} {f.temp_c:5g} {fmt_eng(f.i_net_a, 'A'):>10} {ramp:>10}  "
                   + "  ".join(f"{fmt_eng(f.per_device_a[d], 'A'):>17}" for d in devs))
    out.append("sign: + = current leaving iin (the node discharges; reads as a negative offset)")
    return "\n".join(out)


# --- 3. full scale -----------------------------------------------------------------

def run_full_scale(mod: Modulator, corners: list[str], cycles: int, root: Path,
                   temp_c: float = 27.0) -> list[dict]:
    """Effective packet from a conversion at 90% of nominal full scale (count + residue),
    then the saturation confirmed on both sides: 0.97*FS does not saturate, 1.03*FS does."""
    fs_nom = mod.full_scale_a
    est = run_transients(mod, [0.9 * fs_nom], cycles, corners, [temp_c], root / "est")
    T = 1 / mod.fclk_hz
    out = []
    jobs = []
    for c in est:
        q_eff = (c.iin_a * cycles * T + mod.cint.c_f * (c.vo_end_v - c.vo_start_v)) / c.count
        fs = q_eff * mod.fclk_hz
        out.append(dict(corner=c.corner, temp_c=temp_c, fs_a=fs, q_eff_c=q_eff))
        for k in (0.97, 1.03):
            jobs.append(tran_job(mod, k * fs, cycles, c.corner, temp_c,
                                 name=f"fs{k:g}_{c.corner}"))
    conf = {r.job.name: conversion(mod, r, 0.0, cycles) for r in _run(jobs, root / "conf", "fs")}
    for o in out:
        lo, hi = conf[f"fs0.97_{o['corner']}"], conf[f"fs1.03_{o['corner']}"]
        o["count_below"], o["count_above"] = lo.count, hi.count
        # over-range as in conversion(): the first decision may fall on the reset level
        o["confirmed"] = lo.count < cycles - 1 and hi.count >= cycles - 1 and hi.vo_end_v < hi.vo_start_v
    return out


# --- 4. noise ------------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    iin_a: float
    si_noise_a2hz: float      # input-referred white level from .noise
    si_shot_a2hz: float       # 2qI
    slope_db_dec: float       # fitted slope of the detrended ramp's PSD
    level_ratio_db: float     # measured / (sigma_I/(2 pi f Cint))^2 with sigma_I from .noise
    band_hz: tuple[float, float]
    f_hz: list = field(default_factory=list, repr=False)
    psd_v2hz: list = field(default_factory=list, repr=False)


def run_noise(mod: Modulator, iin_a: float, tstop_s: float, root: Path, corner: str = "tt",
              temp_c: float = 27.0, seed: int = 5, band_hz=(200.0, 10e3),
              white_hz=(10.0, 300.0), nt: float = 5e-6) -> Noise:
    """.noise on the static case -> white input-referred density (read over white_hz,
    below where the OTA's voltage noise on the input capacitance takes over); a
    trnoise source of that density drives the ramp; Welch of the detrended ramp."""
    j_ac = _job(f"noise_ac_{corner}", "noise_ac", corner, temp_c, STATIC_OPTS,
                **_common(mod, Bias()), iin=iin_a, rdc=0.1 / iin_a, ppd=10,
                fstart=10, fstop=1e6)
    (r_ac,) = _run([j_ac], root, "noise")
    d = r_ac.wrdata("noise.dat")
    f_ac, in_ac = d[:, 0], d[:, 1]
    sel = (f_ac >= white_hz[0]) & (f_ac <= white_hz[1])
    si = float(np.median(in_ac[sel] ** 2))           # A^2/Hz, white part
    na = np.sqrt(si / (2 * nt))                       # trnoise rms for that density
    treset = 20e-6
    j_tr = _job(f"noise_tran_{corner}", "noise_tran", corner, temp_c, STATIC_OPTS,
                **_common(mod, Bias()), iin=iin_a, na=f"{na:.6g}", nt=nt, rndseed=seed,
                treset=treset, treset_off=treset + 1e-9, tstop=tstop_s, tmax=nt)
    (r_tr,) = _run([j_tr], root, "noise")
    w = r_tr.wrdata("noise_tran.dat")
    t, vo = w[:, 0], w[:, 1]
    keep = t > treset + 50e-6
    vo = vo[keep]
    fs = 1 / nt
    # detrended ramp -> Welch (linear detrend per segment, as the paper fits lines)
    f, p = signal.welch(vo, fs=fs, nperseg=min(len(vo), 2048), detrend="linear")
    b = (f >= band_hz[0]) & (f <= band_hz[1])
    slope = np.polyfit(np.log10(f[b]), 10 * np.log10(p[b]), 1)[0]
    si_shot = 2 * Q_E * iin_a
    # level against the density the trnoise source was given (from .noise)
    theory = si / (2 * np.pi * f[b] * mod.cint.c_f) ** 2
    # ratio of means (a mean of dB would be biased low by the estimator's spread)
    ratio_db = float(10 * np.log10(np.mean(p[b] / theory)))
    return Noise(iin_a, si, si_shot, float(slope), ratio_db, tuple(band_hz),
                 f.tolist(), p.tolist())


def plot_noise(mod: Modulator, n: Noise, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, p = np.array(n.f_hz[1:]), np.array(n.psd_v2hz[1:])
    fig, ax = plt.subplots(figsize=(5, 3.5))
    ax.loglog(f, np.sqrt(p), label="detrended vo ramp (Welch)")
    ax.loglog(f, np.sqrt(n.si_shot_a2hz) / (2 * np.pi * f * mod.cint.c_f), "k--",
              label=r"$\sqrt{2qI}/(2\pi f C_{int})$")
    ax.loglog(f, np.sqrt(n.si_noise_a2hz) / (2 * np.pi * f * mod.cint.c_f), "r:",
              label=r"$\sigma_I$(.noise)$/(2\pi f C_{int})$")
    ax.axvspan(*n.band_hz, color="0.9")
    ax.set_xlabel("f (Hz)"), ax.set_ylabel("V/√Hz")
    ax.set_title(f"Iin {fmt_eng(n.iin_a, 'A')}: slope {n.slope_db_dec:.1f} dB/dec", fontsize=9)
    ax.legend(fontsize=7), ax.grid(True, which="both", lw=0.3)
    results.save_plot(fig, path)


# --- plots ---------------------------------------------------------------------------

def plot_conversions(mod: Modulator, conv: list[Conversion], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(len(conv), 1, figsize=(6, 1.1 * len(conv) + 0.6), sharex=True,
                           squeeze=False)
    for a, c in zip(ax[:, 0], conv):
        a.step(np.arange(c.cycles), [int(b) for b in c.bits], where="post", lw=0.8)
        a.set_ylim(-0.2, 1.2), a.set_yticks([0, 1])
        tag = "over-range" if c.over_range else f"count {c.count}"
        a.set_ylabel(fmt_eng(c.iin_a, "A"), fontsize=7)
        a.set_title(f"{c.corner} {c.temp_c:g} C  {tag}", fontsize=7, loc="right", pad=1)
    ax[-1, 0].set_xlabel("clock")
    results.save_plot(fig, path)


def plot_nonlinearity(curves: dict[str, tuple], path: Path) -> None:
    """One line per corner/temperature (the spec procedure), colour by corner, style by
    temperature; the +/-0.5 % limit in red."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    colours = {}
    styles = {"-20": ":", "27": "-", "85": "--"}
    for label, (i, e) in curves.items():
        corner, temp = label.split()[0], label.split()[1]
        c = colours.setdefault(corner, f"C{len(colours)}")
        ax.semilogx(i, 100 * np.asarray(e), styles.get(temp, "-"), color=c, lw=0.8,
                    label=label)
    ax.axhline(0.5, color="r", lw=0.6), ax.axhline(-0.5, color="r", lw=0.6)
    ax.set_ylim(-0.6, 0.6)
    ax.set_xlabel("input current (A)"), ax.set_ylabel("error (% of reading)")
    ax.legend(fontsize=6, ncol=1, loc="center left", bbox_to_anchor=(1.01, 0.5))
    ax.grid(True, which="both", lw=0.3)
    results.save_plot(fig, path)


# --- the CLI benches ----------------------------------------------------------------

BRIEF_CURRENTS = [10e-12, 100e-12, 1e-9, 4e-9]
I_CAL_A = 1e-9            # one-point calibration current (a splitter tap: IREF/10^w)
I_POWER_A = 1e-9          # input while the modulator's supply current is averaged
# Nonlinearity: N = 2^17 clocks (1.31 s) per conversion: 1 count = FS/N = 23 fA, 0.23% of
# 10 pA.  The zero-input and calibration conversions are as long as the readings: their
# own quantisation (+/-1 count) and noise enter every reading's error.
N_CONV = 1 << 17
I_PEDESTAL_A = 10e-12     # a low splitter tap (cal = 1) left on while reading (see calibrate())


I_TOP_A = 2.9e-9          # top of the nonlinearity sweep (the row says "to 3 nA")


def span_top_a(p: LoopParams) -> float:
    return min(I_TOP_A, 0.97 * (p.q_nominal_c + p.q_extra_c) * p.fclk_hz)


def nonlinearity(p: LoopParams, short: bool = False) -> dict:
    """The spec row's procedure on the behavioural loop, as written (strict zero input)
    and with a pedestal, over 10 pA up to the range's top (>= 10 points per decade in the
    full form).  The top is 2.9 nA, or 97 % of this corner's own full scale (the packet
    fitted at transistor level) where that is lower: the full-scale row allows 2.7..3.3 nA,
    and above its full scale a modulator saturates rather than bends (fs -20 C: 2.83 nA,
    S2's channel still settling at the end of phi2 shortens the packet by 5 %)."""
    i = np.logspace(np.log10(10e-12), np.log10(span_top_a(p)), 12 if short else 31)
    kw = dict(n_zero=N_CONV, n_cal=N_CONV)
    return dict(i_a=i,
                strict=behavioural.calibrate(p, i, N_CONV, I_CAL_A, **kw),
                pedestal=behavioural.calibrate(p, i, N_CONV, I_CAL_A, i_pedestal_a=I_PEDESTAL_A,
                                               **kw))


def _cal_dict(c: behavioural.Calibrated) -> dict:
    d = asdict(c)
    d["err"] = c.err.tolist()
    return d


def nonlinearity_figure(mod: Modulator, nl: dict, corner: str, temp_c: float) -> Figure:
    """The row's figure: the spec procedure as written (plain zero-input offset; the
    floor-sign junction SJ makes the floor flow into iin so the count carries it).  The
    pedestal variant (a low tap left on) is reported beside it."""
    c = nl["strict"]
    worst = 100 * float(np.max(np.abs(c.err)))
    ped = 100 * float(np.max(np.abs(nl["pedestal"].err)))
    T = 1 / mod.fclk_hz
    return Figure("nonlinearity", worst, "%", corner, temp_c,
                  note=f"behavioural loop, spec procedure: zero-input conversion {c.n_zero} clocks "
                       f"({c.n_zero * T:.2f} s, count {c.count_zero}, offset "
                       f"{fmt_eng(c.offset_a, 'A')}), one-point gain at {fmt_eng(I_CAL_A, 'A')} "
                       f"({c.n_cal} clocks), readings {c.cycles} clocks, {len(nl['i_a'])} points "
                       f"10 pA..{fmt_eng(float(nl['i_a'][-1]), 'A')}; with a {fmt_eng(I_PEDESTAL_A, 'A')} pedestal: {ped:.3f}%")


def nonlinearity_line(nl: dict) -> str:
    s, q = nl["strict"], nl["pedestal"]
    return (f"nonlinearity (spec procedure): worst {100 * np.max(np.abs(s.err)):.3f}% "
            f"(zero-input count {s.count_zero}/{s.n_zero}, offset {fmt_eng(s.offset_a, 'A')}, "
            f"gain {s.gain:.4f});  with {fmt_eng(I_PEDESTAL_A, 'A')} pedestal: worst "
            f"{100 * np.max(np.abs(q.err)):.3f}% (zero-input count {q.count_zero}, offset "
            f"{fmt_eng(q.offset_a, 'A')})")


def power_table(pw: list[dict]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'modulator power':>16}  (data: not the tile's power row)"]
    out += [f"{r['corner']:6} {r['temp_c']:5g} {fmt_eng(r['power_w'], 'W'):>16}" for r in pw]
    return "\n".join(out)


def plot_power(pw: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.5, 2.8))
    lab = [f"{r['corner']} {r['temp_c']:g}C" for r in pw]
    ax.bar(lab, [1e9 * r["power_w"] for r in pw])
    ax.set_ylabel("modulator power (nW)")
    ax.set_title(f"Modulator only, VDD 1.2 V, Iin {fmt_eng(I_POWER_A, 'A')}", fontsize=8)
    ax.tick_params(labelsize=7), ax.grid(True, axis="y", lw=0.3)
    results.save_plot(fig, path)


def bench_modulator(corners=None, temps=None, short=False, iin=None, cycles=None) -> int:
    """Every modulator bench: transients, floor (op + ramp), full scale, power,
    behavioural model fit and nonlinearity, noise.  Short form: tt/ss/ff, fewer clocks."""
    mod = Modulator()
    corners = corners or (["tt", "ss", "ff"] if short else list(tech.CORNERS))
    temps = temps or ([27.0, 85.0] if short else [-20.0, 27.0, 85.0])
    cycles = cycles or (64 if short else 256)
    root = work_dir("modulator")
    figs: list[Figure] = []
    data: dict = {}

    # floor, per corner and temperature (op + ramp), and the OTA gain
    floors = run_floor(mod, corners, temps, root / "floor", ramp_s=0.02 if short else 0.1)
    print(floor_table(floors))
    for f in floors:
        figs.append(Figure("leakage_floor", f.value_a, "A", f.corner, f.temp_c,
                           note=f"op at iin = V(vrefp), all switches off; ramp "
                                f"{fmt_eng(f.i_ramp_a or float('nan'), 'A')}"))
    data["floor"] = [asdict(f) for f in floors]

    # transients per corner and temperature (model fit) and the power at 1 nA
    conv = run_transients(mod, iin or BRIEF_CURRENTS + [2.5e-9], cycles, corners, temps,
                          root / "tran")
    print(conversion_table(conv))
    plot_conversions(mod, [c for c in conv if c.corner == corners[0] and c.temp_c == temps[0]],
                     results.build_dir() / "plots" / "modulator_bitstreams.png")
    data["conversions"] = [asdict(c) for c in conv]
    # The modulator's own supply power is data, not the 'power' row (the whole tile's,
    # written by the tile bench); the tile's power-by-block split carries it there.
    pw = [dict(corner=c.corner, temp_c=c.temp_c, power_w=mod_power_w(c), iin_a=c.iin_a,
               cycles=c.cycles) for c in conv if abs(c.iin_a - I_POWER_A) < 1e-15]
    data["power"] = dict(rows=pw, note=f"modulator only, vdd pin incl. the {fmt_eng(Bias().ibias_a, 'A')} "
                                       f"OTA bias branch, average over the counted clocks at "
                                       f"Iin {fmt_eng(I_POWER_A, 'A')}; not the tile's total")
    print(power_table(pw))
    plot_power(pw, results.build_dir() / "plots" / "modulator_power.png")

    # behavioural model per corner and temperature: fit, agreement, nonlinearity by the
    # spec row's procedure (zero-input offset, one-point gain at a splitter tap)
    curves, agreement = {}, {}
    for corner in corners:
        for temp in temps:
            fl = next(f for f in floors if f.corner == corner and f.temp_c == temp)
            cc = [c for c in conv if c.corner == corner and c.temp_c == temp]
            p = loop_params(mod, cc, fl.i_net_a, fl.a_ota)
            agr = model_agreement(p, cc)
            nl = nonlinearity(p, short)
            key = f"{corner} {temp:g} C"
            agreement[key] = agr
            curves[key] = (nl["i_a"], nl["strict"].err)
            figs.append(nonlinearity_figure(mod, nl, corner, temp))
            if temp != 27.0:   # 27 C: the saturation bench below measures it directly
                figs.append(Figure("full_scale", (p.q_nominal_c + p.q_extra_c) * p.fclk_hz,
                                   "A", corner, temp,
                                   note="packet fitted to this corner's transistor-level "
                                        "conversions (behavioural model)"))
            rec = dict(params=asdict(p), **{k: _cal_dict(v) for k, v in nl.items() if k != "i_a"},
                       i=nl["i_a"].tolist())
            data.setdefault("nonlinearity", {})[key] = rec
            if temp == 27.0:   # the tile's model reads model[corner] (27 C fit)
                data.setdefault("model", {})[corner] = dict(
                    params=asdict(p), gain=nl["strict"].gain, err=nl["strict"].err.tolist(),
                    i=nl["i_a"].tolist())
            print(f"model {key}: packet +{p.q_extra_c * 1e15:.3f} fC over Cref*Vref, threshold "
                  f"{p.threshold_v:.4f} V, A_ota {p.a_ota:.0f}, floor {fmt_eng(p.i_floor_a, 'A')}")
            print("   " + nonlinearity_line(nl))
            for a in agr:
                print(f"   {fmt_eng(a['iin_a'], 'A'):>8}: transistor {a['count_tran']:4d}  model "
                      f"{a['count_model']:4d}  over-range {a['over_tran']}/{a['over_model']}")
    data["agreement"] = agreement
    plot_nonlinearity(curves, results.build_dir() / "plots" / "modulator_nonlinearity.png")

    # full scale across corners
    fs = run_full_scale(mod, corners, 32 if short else 128, root / "fs")
    for o in fs:
        print(f"full scale {o['corner']}: {fmt_eng(o['fs_a'], 'A')}  (0.97 FS count "
              f"{o['count_below']}, 1.03 FS count {o['count_above']}: "
              f"{'saturates between' if o['confirmed'] else 'NOT confirmed'})")
        figs.append(Figure("full_scale", o["fs_a"], "A", o["corner"], o["temp_c"],
                           note="packet from a 0.9*FS conversion (count + residue); "
                                + ("saturation confirmed between 0.97 and 1.03 FS"
                                   if o["confirmed"] else "saturation NOT confirmed")))
    data["full_scale"] = fs

    # noise, the paper's method
    n = run_noise(mod, 1e-12, 0.03 if short else 0.06, root / "noise")
    plot_noise(mod, n, results.build_dir() / "plots" / "modulator_noise.png")
    print(f"noise at {fmt_eng(n.iin_a, 'A')}: .noise {np.sqrt(n.si_noise_a2hz):.3g} A/rtHz "
          f"(2qI: {np.sqrt(n.si_shot_a2hz):.3g}); ramp PSD slope {n.slope_db_dec:.1f} dB/dec "
          f"over {n.band_hz[0]:g}..{n.band_hz[1]:g} Hz; level vs sigma_I/(2 pi f Cint) "
          f"{n.level_ratio_db:+.2f} dB")
    data["noise"] = {k: v for k, v in asdict(n).items() if k not in ("f_hz", "psd_v2hz")}

    BenchResult("modulator", figs, STATIC_OPTS.record(),
                dict(corners=corners, temps=temps, cycles=cycles, tran_sim_options=TRAN_OPTS.record(),
                     bias="bench sources: vnsh 0.4 V, vrefp 0.7 V, ibias 25 nA"),
                data).write()
    return 0


# --- sign-off: the post-layout hook (docs/INTERFACES.md) ------------------------------

POST_CORNERS = ("tt", "ss", "ff")
POST_CYCLES = 32          # short conversions: the count at 1 nA and the packet near FS


def post_layout(netlist: Path, view: str, out: Path, corners: tuple = POST_CORNERS,
                transients: bool = True) -> BenchResult:
    """Re-simulate the modulator from `netlist` (schematic "pre" or extraction "post"):
    the floor op at tt/ss/ff 27 C, a 1 nA conversion and the packet (full scale) from a
    0.9*FS conversion (count + residue) at tt 27 C, and the behavioural nonlinearity
    (spec procedure) with the loop fitted on these two conversions.  On "post", the
    extracted Cint/Cref (behavioural.caps_from_extraction) go into the data and into the
    model: Cint, and p's coupling to vo as the input-dependent packet.
    corners/transients: a lighter form (the test: floor op at tt only)."""
    from ..signoff.extract import View
    mod, bias, v = Modulator(), Bias(), View(view, netlist)
    inc = v.include()
    vr = bias.vrefp_v(mod)
    jobs = [_job(f"floor_{view}_{c}", "post_floor", c, 27.0, STATIC_OPTS,
                 **_common(mod, bias, inc), vlo=vr - 2e-3, vhi=vr + 2e-3) for c in corners]
    currents = {"i1n": 1e-9, "fs": 0.9 * mod.full_scale_a} if transients else {}
    jobs += [tran_job(mod, i, POST_CYCLES, name=f"tran_{view}_{k}", deck="post_tran",
                      netlist=inc) for k, i in currents.items()]
    res = {r.job.name: r for r in _run(jobs, Path(out), f"modulator {view}")}
    figs, floors = [], {}
    for c in corners:
        r = res[f"floor_{view}_{c}"]
        g = r.wrdata("gain.dat")
        a_ota = float(g[np.argmin(np.abs(g[:, 1] - vr)), 3])
        floors[c] = dict(i_net_a=-r.measures["itot"], a_ota=a_ota,
                         ivdd_a=-r.measures["ivdd"])
        figs.append(Figure("leakage_floor", abs(floors[c]["i_net_a"]), "A", c, 27.0,
                           note="op at iin = V(vrefp), clk low (all switches on iin off)"))
    conv = {k: conversion(mod, res[f"tran_{view}_{k}"], i, POST_CYCLES)
            for k, i in currents.items()}
    data = dict(view=view, netlist=str(netlist), floors=floors,
                conversions={k: asdict(c) for k, c in conv.items()})
    caps = behavioural.caps_from_extraction(Path(netlist)) if view == "post" else None
    data["extracted_caps"] = caps
    if conv:
        T = 1 / mod.fclk_hz
        fs = conv["fs"]
        q_eff = (fs.iin_a * POST_CYCLES * T + mod.cint.c_f * (fs.vo_end_v - fs.vo_start_v)) / fs.count
        data["q_eff_c"] = q_eff
        figs.append(Figure("full_scale", q_eff * mod.fclk_hz, "A", "tt", 27.0,
                           note=f"packet from a {POST_CYCLES}-clock 0.9*FS conversion "
                                f"(count + residue, schematic Cint); saturation not re-confirmed"))
        p = loop_params(mod, list(conv.values()), floors["tt"]["i_net_a"], floors["tt"]["a_ota"])
        if caps:
            # the fit's packet holds p's vo share at the fit currents: keep its fixed part
            cint = caps["cint_mim_f"] + caps["c_int_wiring_f"]
            i_fit = np.mean(list(currents.values()))
            p = behavioural.with_corner(
                p, cint_f=cint, c_p_vo_f=caps["c_p_vo_f"],
                q_extra_c=p.q_extra_c - caps["c_p_vo_f"] * i_fit * T / 2 / cint)
        nl = nonlinearity(p, short=True)
        figs.append(nonlinearity_figure(mod, nl, "tt", 27.0))
        data["model"] = dict(params=asdict(p), **{k: _cal_dict(x) for k, x in nl.items()
                                                 if k != "i_a"}, i=nl["i_a"].tolist())
    return BenchResult(f"modulator_{view}", v.label(figs), STATIC_OPTS.record(),
                       dict(view=view, cycles=POST_CYCLES, corners=list(corners),
                            tran_sim_options=TRAN_OPTS.record(),
                            bias="bench sources: vnsh 0.4 V, vrefp 0.7 V, ibias 25 nA"), data)


def mod_power_w(c: Conversion, vdd_v: float = tech.VDD_V) -> float:
    return vdd_v * c.ivdd_a
