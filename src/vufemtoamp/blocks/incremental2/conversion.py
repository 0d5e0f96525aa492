"""Transistor-level conversions of the incremental modulator: the transient job (tran.sp),
the two bitstreams, the integrators' swings and the decimated output of each."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ... import tech
from ...sim import runner
from ..modulator.common import TRAN_OPTS
from . import decimator
from .block import Incremental2

HERE = Path(__file__).parent
T_RESET_CYCLES = 2      # rst held for the first two clocks
RESET_EARLY = 0.25      # ... and opened a quarter clock before the first counted decision


def mim_scale(blk: Incremental2, corner: str) -> float:
    """One drawn MIM unit (Cref's 4.59 um square) at `corner` over the same unit at the
    typical corner, from the kit's model (tech.mim_c_f: area capacitance and edge growth
    of the corner's capacitor set): 1 at the FET corners, 38.41/44.94 at ll/hl,
    52.13/44.94 at hh/lh.  Every capacitor of the block is a multiple of this unit except
    the Miller caps (their own 4.85 um units)."""
    u = blk.cref
    return tech.mim_c_f(u.w, u.l, corner) / tech.mim_c_f(u.w, u.l, tech.typical_corner())


@dataclass(frozen=True)
class Caps:
    """The block's MIM capacitors at one corner (the kit's model of the drawn units)."""
    cref_f: float
    cint1_f: float
    cint2_f: float
    cs2_f: float
    cr2_f: float

    @classmethod
    def at(cls, blk: Incremental2, corner: str = "tt") -> "Caps":
        u = blk.cref
        unit = tech.mim_c_f(u.w, u.l, corner)
        return cls(u.m * unit, blk.cint1_units * unit, blk.cint2_units * unit,
                   blk.cs2_units * unit, blk.cr2_units * unit)


@dataclass(frozen=True)
class Bias:
    """The bench sources on the block's bias pins."""
    vdd_v: float = tech.VDD_V
    vnsh_v: float = 0.4
    ibias_a: float = 100e-9

    def vrefp_v(self, blk: Incremental2) -> float:
        return blk.shift_v + blk.vref_v


@dataclass(frozen=True)
class Conversion:
    iin_a: float
    cycles: int
    corner: str
    temp_c: float
    bits1: str
    bits2: str
    d: int                    # the decimated output D = S2*2^F - K_Q*C2 (decimator.py)
    vo1_min_v: float
    vo1_max_v: float
    vo2_min_v: float
    vo2_max_v: float
    viin_min_v: float
    viin_max_v: float
    ivdd_a: float
    vo1_dec_v: tuple = field(default=(), repr=False)   # vo1 at each decision
    vo2_dec_v: tuple = field(default=(), repr=False)
    vo1_end_v: tuple = field(default=(), repr=False)   # vo1 at each phi2's end
    vo1_reset_v: float = float("nan")                  # vo1 and vo2 while reset
    vo2_reset_v: float = float("nan")
    kcal: int | None = None                            # the clock packet 1 was forced in

    @property
    def kcal_bits(self) -> str:
        return "".join("1" if k == self.kcal else "0" for k in range(self.cycles))

    def swing_v(self, vrefp_v: float) -> float:
        """The larger excursion of either integrator output from V(vrefp)."""
        return max(abs(self.vo1_min_v - vrefp_v), abs(self.vo1_max_v - vrefp_v),
                   abs(self.vo2_min_v - vrefp_v), abs(self.vo2_max_v - vrefp_v))


def times(blk: Incremental2, cycles: int) -> dict:
    T = 1 / blk.fclk_hz
    t_off = (T_RESET_CYCLES - RESET_EARLY) * T
    return dict(T=T, treset=t_off, treset_off=t_off + 1e-9, t0=T_RESET_CYCLES * T,
                tstop=(T_RESET_CYCLES + cycles) * T)


def tran_job(blk: Incremental2, iin_a: float, cycles: int, corner: str = "tt",
             temp_c: float = 27.0, bias: Bias = Bias(), name: str | None = None,
             netlist: str | None = None, mismatch: bool = False,
             seed: int | None = None, kcal: int | None = None) -> runner.Job:
    """kcal: the counted clock in which pin kcal forces packet 1 (None: never)."""
    tm = times(blk, cycles)
    T = tm["T"]
    opts = TRAN_OPTS if seed is None else runner.SimOptions(
        TRAN_OPTS.gmin, TRAN_OPTS.abstol, TRAN_OPTS.reltol, TRAN_OPTS.vntol, TRAN_OPTS.chgtol, seed)
    vals = runner.common_values(corner, temp_c, opts, mismatch) | dict(
        netlist=netlist or blk.spice(), cell=blk.cell, vdd=bias.vdd_v, vnsh=bias.vnsh_v,
        vrefp=bias.vrefp_v(blk), ibias=bias.ibias_a, iin=iin_a, tstart_hi=T / 2,
        thigh=T / 2 - 5e-9, tper=T, treset=tm["treset"], treset_off=tm["treset_off"],
        tstep=T / 100, tmax=T / 50, t0=tm["t0"], tstop=tm["tstop"], cycles=cycles,
        kcal_v=0.0 if kcal is None else bias.vdd_v, tkcal_on=tm["t0"] + ((kcal or 0) + 0.1) * T,
        tkcal_on1=tm["t0"] + ((kcal or 0) + 0.1) * T + 1e-9,
        tkcal_off=tm["t0"] + ((kcal or 0) + 1.1) * T,
        tkcal_off1=tm["t0"] + ((kcal or 0) + 1.1) * T + 1e-9)
    vals = {k: str(v) for k, v in vals.items()}
    return runner.Job(name or f"inc2_{iin_a:.4g}A_{corner}_{temp_c:g}C{'' if kcal is None else f'_kcal{kcal}'}", runner.render(
        HERE / "tran.sp", **vals), corner, temp_c, seed)


def conversion(blk: Incremental2, r: runner.SimResult, iin_a: float, cycles: int,
               kcal: int | None = None) -> Conversion:
    tm = times(blk, cycles)
    T = tm["T"]
    d = r.wrdata("tran.dat")
    t, b1, b2, vo1, vo2 = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    ks = np.arange(T_RESET_CYCLES, T_RESET_CYCLES + cycles)
    # decided at phi1's start (clk's fall, kT), valid through phi2: read at 0.75 T
    bits1 = np.interp(ks * T + 0.75 * T, t, b1) > 0.6
    bits2 = np.interp(ks * T + 0.75 * T, t, b2) > 0.6
    tdec = ks * T - 0.02 * T
    kc = np.zeros(cycles, dtype=int)
    if kcal is not None:
        kc[kcal] = 1
    dout = decimator.decimate(bits1.astype(int), bits2.astype(int), blk.k_q, blk.k_frac_bits,
                              kcal=kc)
    tr = 0.5 * T
    return Conversion(iin_a, cycles, r.job.corner, r.job.temp_c,
                      "".join("1" if b else "0" for b in bits1),
                      "".join("1" if b else "0" for b in bits2), int(dout),
                      r.measures.get("vo1_min", np.nan), r.measures.get("vo1_max", np.nan),
                      r.measures.get("vo2_min", np.nan), r.measures.get("vo2_max", np.nan),
                      r.measures.get("viin_min", np.nan), r.measures.get("viin_max", np.nan),
                      -r.measures.get("ivdd", np.nan),
                      tuple(np.interp(tdec, t, vo1)), tuple(np.interp(tdec, t, vo2)),
                      tuple(np.interp(ks * T + 0.98 * T, t, vo1)),
                      float(np.interp(tr, t, vo1)), float(np.interp(tr, t, vo2)), kcal)


def run_transients(blk: Incremental2, currents: list[float], cycles: int,
                   corners: list[str], temps: list[float], root: Path,
                   bias: Bias = Bias(), netlist: str | None = None,
                   label: str = "inc2", kcal: int | None = None) -> list[Conversion]:
    pts = [(c, t, i) for c in corners for t in temps for i in currents]
    jobs = [tran_job(blk, i, cycles, c, t, bias, netlist=netlist, kcal=kcal) for c, t, i in pts]
    res = runner.run_checked(jobs, root, label=label)
    return [conversion(blk, r, i, cycles, kcal) for r, (_, _, i) in zip(res, pts)]


def run_points(blk: Incremental2, pts: list[tuple], cycles: int, root: Path,
               bias: Bias = Bias(), netlist: str | None = None,
               label: str = "inc2") -> list[Conversion]:
    """Conversions at (iin, corner, temp, kcal) points, every job in one runner call (the
    cores stay busy)."""
    jobs = [tran_job(blk, i, cycles, c, t, bias, netlist=netlist, kcal=k) for i, c, t, k in pts]
    res = runner.run_checked(jobs, root, label=label)
    return [conversion(blk, r, i, cycles, k) for r, (i, _, _, k) in zip(res, pts)]


def supply_ops(blk: Incremental2, pts: list[tuple], root: Path, bias: Bias = Bias(),
               netlist: str | None = None) -> list[dict]:
    """VDD x I(VDD) of the block held static in reset (op.sp: rst and the clock high, the
    comparators' latches set) at (iin, corner, temp) points: the static power,
    inc2_power's second opinion (issue 50: no clock, against a conversion's average)."""
    jobs = []
    for i, c, t in pts:
        vals = runner.common_values(c, t, TRAN_OPTS) | dict(
            netlist=netlist or blk.spice(), cell=blk.cell, vdd=bias.vdd_v, vnsh=bias.vnsh_v,
            vrefp=bias.vrefp_v(blk), ibias=bias.ibias_a, iin=i)
        deck = runner.render(HERE / "op.sp", **{k: str(v) for k, v in vals.items()})
        jobs.append(runner.Job(f"inc2_op_{i:.4g}A_{c}_{t:g}C", deck, c, t))
    res = runner.run_checked(jobs, root, label="inc2 op")
    return [dict(iin_a=i, corner=c, temp_c=t, op_w=-bias.vdd_v * r.measures["ivdd"])
            for r, (i, c, t) in zip(res, pts)]
