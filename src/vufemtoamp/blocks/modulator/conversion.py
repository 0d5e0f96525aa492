"""Transistor-level conversions: transient jobs, the count and residue of each, the
behavioural model's parameters fitted to them and its count agreement, full scale by
saturation, and the bitstream plot."""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ... import results
from ...sim import runner
from ...units import fmt_eng
from . import behavioural
from .behavioural import LoopParams
from .block import Modulator
from .common import (SAMPLE_AT, SETTLE_CYCLES, SKIP_CYCLES, T_RESET_CYCLES, TRAN_OPTS, Bias,
                     _common, _job, _run, conversion_times, reset_times)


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
    i_residue_a: float        # count plus the integrator residue: (count*Q - Cint*dvo)/(N*T),
                              # Q nominal, Cint the MIM at the run's corner
    over_range: bool
    vo_start_v: float
    vo_end_v: float
    viin_min_v: float
    viin_max_v: float
    ivdd_a: float
    vo_dec_v: tuple = field(default=(), repr=False)   # vo at each decision (start of phi1)
    viin_dec_v: tuple = field(default=(), repr=False) # iin at the same instants
    viin_start_v: float = float("nan")   # iin at vo_start_v's and vo_end_v's instants: the
    viin_end_v: float = float("nan")     # charge on Cint is Cint*(V(iin) - V(vo))
    # V(vo) - V(iin) from one sampling instant (SAMPLE_AT) to the next, per counted clock:
    # in a clock without a packet it moves by -Iin*T/Cint (the integrating capacitance as
    # the circuit shows it: idle_dv())
    dv_clock_v: tuple = field(default=(), repr=False)

    def idle_dv(self) -> list[float]:
        """V(vo) - V(iin) steps of the clocks without a packet."""
        return [d for d, b in zip(self.dv_clock_v, self.bits) if b == "0"]

    def packet_c(self, cint_f: float, fclk_hz: float, i_floor_a: float = 0.0) -> float:
        """The mean packet of this conversion by charge balance: (input charge - floor +
        the charge Cint gave up) / count, with Cint's charge Cint*(V(iin) - V(vo)) at
        both ends of the counted clocks (issue 32: the packet per current, not one number
        pooled over currents)."""
        if self.count == 0:
            raise ValueError(f"{self.iin_a:g} A, {self.corner} {self.temp_c:g} C: no packet in "
                             f"{self.cycles} clocks, so no packet to measure")
        d_in = (self.viin_end_v - self.viin_start_v) if self.viin_start_v == self.viin_start_v else 0.0
        return ((self.iin_a - i_floor_a) * self.cycles / fclk_hz
                + cint_f * ((self.vo_end_v - self.vo_start_v) - d_in)) / self.count

    @property
    def err_count(self) -> float:
        return self.i_count_a / self.iin_a - 1

    @property
    def err_residue(self) -> float:
        return self.i_residue_a / self.iin_a - 1


def tran_job(mod: Modulator, iin_a: float, cycles: int, corner: str = "tt",
             temp_c: float = 27.0, bias: Bias = Bias(), name: str | None = None,
             deck: str = "tran", netlist: str | None = None,
             skip: int = SKIP_CYCLES) -> runner.Job:
    """skip: clocks after the reset before the count (SETTLE_CYCLES where the packet is
    measured); the job carries it (tag "skip") for conversion()."""
    T = 1 / mod.fclk_hz
    # clk low in the first half of each period (phi1: compare), high in the second (phi2)
    j = _job(name or f"tran_{iin_a:.3g}A_{corner}_{temp_c:g}C", deck, corner, temp_c,
             TRAN_OPTS, **_common(mod, bias, netlist), iin=iin_a, cycles=cycles,
             tstart_hi=T / 2, thigh=T / 2 - 5e-9, tper=T, treset=reset_times(T)[0],
             treset_off=reset_times(T)[1], tstep=T / 100, tmax=T / 50,
             **conversion_times(T, cycles, skip))
    return replace(j, tags=j.tags + (("skip", str(skip)),))


def conversion(mod: Modulator, r: runner.SimResult, iin_a: float, cycles: int) -> Conversion:
    T = 1 / mod.fclk_hz
    d = r.wrdata("tran.dat")
    t, vbit, vo, vx = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    k0 = T_RESET_CYCLES + int(r.job.tag.get("skip", SKIP_CYCLES))
    ks = np.arange(k0, k0 + cycles)
    # the bit is decided at the start of phi1 and read in the middle of phi2
    bits = np.interp(ks * T + 0.75 * T, t, vbit) > 0.6
    # vo and V(iin) at the end of phi1 (SAMPLE_AT): every counted packet's S2 has opened
    # and split its channel charge, none after the window has begun (common.SAMPLE_AT)
    ends = [(k0 + SAMPLE_AT) * T, (k0 + cycles + SAMPLE_AT) * T]
    vo0, vo1 = np.interp(ends, t, vo)
    vi0, vi1 = np.interp(ends, t, vx)
    samples = (np.arange(k0, k0 + cycles + 1) + SAMPLE_AT) * T
    dv_clock = np.diff(np.interp(samples, t, vo) - np.interp(samples, t, vx))
    q = mod.cref.c_f * mod.vref_v
    n1 = int(bits.sum())
    i_count = n1 / cycles * q * mod.fclk_hz
    i_res = (n1 * q - mod.cint.c_at(r.job.corner) * ((vo1 - vo0) - (vi1 - vi0))) / (cycles * T)
    # over-range, the datasheet's rule (and the behavioural model's): a packet every clock
    # bar at most one -- the first may fall on the reset level
    over = n1 >= cycles - 1
    tdec = ks * T - 0.02 * T
    return Conversion(iin_a, cycles, r.job.corner, r.job.temp_c,
                      "".join("1" if b else "0" for b in bits), n1, i_count, i_res, over,
                      float(vo0), float(vo1), r.measures.get("viin_min", np.nan),
                      r.measures.get("viin_max", np.nan), -r.measures.get("ivdd", np.nan),
                      tuple(np.interp(tdec, t, vo)), tuple(np.interp(tdec, t, vx)),
                      float(vi0), float(vi1), tuple(float(x) for x in dv_clock))


def run_transients(mod: Modulator, currents: list[float], cycles: int,
                   corners: list[str], temps: list[float], root: Path,
                   bias: Bias = Bias()) -> list[Conversion]:
    return run_points(mod, [(c, t, i) for c in corners for t in temps for i in currents],
                      cycles, root, bias)


def run_points(mod: Modulator, pts: list[tuple[str, float, float]], cycles: int, root: Path,
               bias: Bias = Bias()) -> list[Conversion]:
    """Conversions at (corner, temperature, current) points, one run of jobs."""
    res = _run([tran_job(mod, i, cycles, c, t, bias, skip=SETTLE_CYCLES) for c, t, i in pts],
               root, "tran")
    return [conversion(mod, r, i, cycles) for r, (_, _, i) in zip(res, pts)]


def near_fs_a(mod: Modulator, corner: str, k: float = 0.9) -> float:
    """k times the corner's drawn-MIM full scale, Cref(corner)*Vref*fclk: below the
    schematic's packet at that corner (S2A's channel charge adds 3.7 .. 7.6 %)."""
    return k * mod.cref.c_at(corner) * mod.vref_v * mod.fclk_hz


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

def integrating_c(conv: list[Conversion], fclk_hz: float, i_floor_a: float = 0.0) -> float | None:
    """The integrating capacitance as the conversions show it: in a clock without a packet
    the input charge (Iin - floor) T moves V(vo) - V(iin) by -(Iin - floor) T / C.  It is
    the MIM and its iin-vo wiring, and every node that follows vo with a capacitance to
    iin: on the C-extracted tile 187.1 fF against the MIMs' 179.7 and the extraction's
    iin-vo 185.8 (tt 27 C) -- and the packet line moved 0.035 %/nA per 1.3 fF of it.
    None without an idle clock."""
    q = sum((c.iin_a - i_floor_a) / fclk_hz * len(c.idle_dv()) for c in conv)
    dv = sum(sum(c.idle_dv()) for c in conv)
    return -q / dv if dv < 0 and q > 0 else None


def packet_line(mod: Modulator, conv: list[Conversion], i_floor_a: float = 0.0,
                cint_f: float | None = None) -> tuple[float, float, list[tuple[float, float, int]]]:
    """The packet against the input at one corner (issue 32): each conversion's own mean
    packet by charge balance (Conversion.packet_c) with the integrating capacitance the
    conversions' own idle clocks show (integrating_c; without idle clocks cint_f, else
    the MIM at the corner), and the line q(I) = q0 + s*I through them, least squares
    weighted by each count.  Returns (q0, s, [(Iin, packet, count), ...]).  Conversions
    over range or with fewer than 3 packets carry no packet; a line needs two distinct
    currents -- one current, or one number pooled over several, cannot see a packet that
    grows with the input."""
    (corner,) = {c.corner for c in conv}
    cint = integrating_c(conv, mod.fclk_hz, i_floor_a) or cint_f or mod.cint.c_at(corner)
    ok = [c for c in conv if not c.over_range and c.count >= 3]
    pts = [(c.iin_a, c.packet_c(cint, mod.fclk_hz, i_floor_a), c.count) for c in ok]
    if len({round(i * 1e15) for i, _, _ in pts}) < 2:
        raise ValueError("the packet line needs conversions with >= 3 packets at two or more "
                         f"currents; got {[(i, n) for i, _, n in pts]}")
    i, q, w = (np.array(x, dtype=float) for x in zip(*pts))
    s, q0 = np.polyfit(i * 1e9, q * 1e15, 1, w=np.sqrt(w))      # in nA and fC: well scaled
    return float(q0) * 1e-15, float(s) * 1e-6, pts


def loop_params(mod: Modulator, conv: list[Conversion], i_floor_a: float = 0.0,
                a_ota: float = np.inf, cmp_noise_v: float = 1e-3,
                cint_f: float | None = None) -> LoopParams:
    """The model's parameters measured on transistor-level conversions at one corner.

    Cint: the integrating capacitance the conversions' idle clocks show (integrating_c:
    the MIM at the corner on the schematic, with its wiring on an extraction), else
    cint_f, else the MIM at the corner.  Cref: the MIM at the corner (Mim.c_at: the R/C
    corners move them), so q_extra_c is what the packet carries beyond Cref(corner)*Vref.
    Packet: a line in the input (packet_line: each conversion's own packet by charge
    balance, at two or more currents): q_extra_c its value at zero input less
    Cref*Vref, q_slope_s its slope.  Threshold:
    midpoint of the vo bracket between decisions of 1 and of 0 (comparator offset and
    kickback included).  OTA gain and floor: from the floor bench's op/dc at that corner
    (the transient's relaxed reltol cannot resolve a sub-mV virtual-ground error).
    Comparator noise: not simulated; 1 mV rms, a kT/C estimate for its ~2 fF nodes.
    """
    (corner,) = {c.corner for c in conv}
    cint = integrating_c(conv, mod.fclk_hz, i_floor_a) or cint_f or mod.cint.c_at(corner)
    cref = mod.cref.c_at(corner)
    q0, slope, _ = packet_line(mod, conv, i_floor_a, cint_f)
    vo1 = [v for c in conv if not c.over_range for v, b in zip(c.vo_dec_v, c.bits) if b == "1"]
    vo0 = [v for c in conv if not c.over_range for v, b in zip(c.vo_dec_v, c.bits) if b == "0"]
    thr = 0.5 * (max(vo1) + min(vo0)) if vo1 and vo0 else mod.shift_v + mod.vref_v
    return LoopParams(cint_f=cint, cref_f=cref, vref_v=mod.vref_v,
                      fclk_hz=mod.fclk_hz, q_extra_c=q0 - cref * mod.vref_v, q_slope_s=slope,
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


# --- full scale ---------------------------------------------------------------------

def run_full_scale(mod: Modulator, corners: list[str], cycles: int, root: Path,
                   temp_c: float = 27.0) -> list[dict]:
    """Effective packet from a conversion at 90% of the corner's drawn-MIM full scale
    (count + residue; near_fs_a), then the saturation confirmed on both sides: 0.97*FS
    does not saturate, 1.03*FS does."""
    est = run_points(mod, [(c, temp_c, near_fs_a(mod, c)) for c in corners], cycles,
                     root / "est")
    T = 1 / mod.fclk_hz
    out = []
    jobs = []
    for c in est:
        cint = mod.cint.c_at(c.corner)
        q_eff = c.packet_c(cint, mod.fclk_hz)
        fs = q_eff * mod.fclk_hz
        out.append(dict(corner=c.corner, temp_c=temp_c, fs_a=fs, q_eff_c=q_eff))
        for k in (0.97, 1.03):
            jobs.append(tran_job(mod, k * fs, cycles, c.corner, temp_c,
                                 name=f"fs{k:g}_{c.corner}", skip=SETTLE_CYCLES))
    conf = {r.job.name: conversion(mod, r, 0.0, cycles) for r in _run(jobs, root / "conf", "fs")}
    for o in out:
        lo, hi = conf[f"fs0.97_{o['corner']}"], conf[f"fs1.03_{o['corner']}"]
        o["count_below"], o["count_above"] = lo.count, hi.count
        # over-range as in conversion(): the first decision may fall on the reset level
        o["confirmed"] = lo.count < cycles - 1 and hi.count >= cycles - 1 and hi.vo_end_v < hi.vo_start_v
    return out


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
