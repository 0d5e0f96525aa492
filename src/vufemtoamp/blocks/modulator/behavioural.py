"""Behavioural model of the first-order charge-balancing modulator (numpy).

State: the integrator output vo (V).  Each clock k:
  1. phi1: the comparator decides bit = vo + offset + noise < threshold;
  2. the input charges Cint through the whole period: vo -= (Iin - Ifloor) T / Cint
     (+ the input's shot noise, 2qI);
  3. phi2: on a 1 the packet is removed: vo += q_packet(vo) / Cint, where
     q_packet = Cref*Vref + q_extra + q_slope*Iin - Cref*(vo - vo_q)/A_ota: q_extra is
     the fixed charge of injection and of p's parasitics, q_slope the packet's growth
     with the input (both measured at transistor level, q_slope from conversions at two
     or more currents: the virtual ground lags the input's ramp by (Iin/Cint)/w_u, p's
     wiring to vo, the references' settling -- issue 32), and the last term the virtual
     ground's error through the OTA's finite gain.
The model runs a vector of input currents at once (one loop over clocks).

Parameters come from the transistor-level benches at each corner (floor, packet,
threshold, OTA gain) and from schematic Cint/Cref until the layout is extracted.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

Q_E = 1.602176634e-19
CHUNK = 4096            # clocks of noise drawn at once


@dataclass(frozen=True)
class LoopParams:
    cint_f: float = 200e-15
    cref_f: float = 100e-15
    vref_v: float = 0.3
    fclk_hz: float = 100e3
    q_extra_c: float = 0.0        # fixed extra charge per packet (injection, parasitics)
    i_floor_a: float = 0.0        # node leakage leaving iin (+ = discharges the input)
    a_ota: float = np.inf         # OTA DC gain (virtual-ground error = dvo / A)
    threshold_v: float = 0.7      # comparator threshold on vo, offset and kickback included
    cmp_noise_v: float = 0.0      # comparator input noise, rms per decision
    # p's coupling to vo (layout): while p floats/joins iin in phi2 the input moves vo by
    # Iin*T/2/Cint, and that share of vo's step rides into the packet: an input-dependent
    # packet, i.e. a nonlinearity (its fixed share is in q_extra_c)
    c_p_vo_f: float = 0.0
    shot_noise: bool = True       # input current's own 2qI
    # the packet's growth per ampere of input, C/A = s (issue 32): measured as the slope of
    # the packet against the input over transistor-level conversions at two or more
    # currents (conversion.loop_params); Cref x the virtual ground's lag R = 1/(Cint w_u)
    # for the OTA alone.  0: a packet that does not move with the input.
    q_slope_s: float = 0.0

    @property
    def q_nominal_c(self) -> float:
        return self.cref_f * self.vref_v

    @property
    def full_scale_a(self) -> float:
        return self.q_nominal_c * self.fclk_hz

    def packet_c(self, iin_a):
        """The packet at a constant input (the model's mean packet: no vo term)."""
        return self.q_nominal_c + self.q_extra_c + self.q_slope_s * np.asarray(iin_a)

    @property
    def full_scale_fit_a(self) -> float:
        """The input the packet balances every clock: FS = packet(FS) x fclk."""
        return (self.q_nominal_c + self.q_extra_c) * self.fclk_hz / (1 - self.q_slope_s * self.fclk_hz)


@dataclass(frozen=True)
class Run:
    iin_a: np.ndarray
    cycles: int
    counts: np.ndarray
    vo_end_v: np.ndarray
    over_range: np.ndarray

    def reading_a(self, p: LoopParams) -> np.ndarray:
        """Uncalibrated reading from the count alone, nominal packet."""
        return self.counts / self.cycles * p.full_scale_a


def simulate(p: LoopParams, iin_a, cycles: int, vo0_v: float | None = None,
             seed: int = 1, bits: bool = False):
    """Counts of `cycles` clocks for each input current (vectorised over currents)."""
    iin = np.atleast_1d(np.asarray(iin_a, dtype=float))
    rng = np.random.default_rng(seed)
    T = 1 / p.fclk_hz
    vo_q = p.threshold_v
    vo = np.full(iin.shape, vo_q if vo0_v is None else vo0_v)
    counts = np.zeros(iin.shape, dtype=np.int64)
    dv_in = (iin - p.i_floor_a) * T / p.cint_f
    sig_in = np.sqrt(Q_E * np.abs(iin) / T) * T / p.cint_f if p.shot_noise else 0 * iin
    gain_term = 0.0 if np.isinf(p.a_ota) else p.cref_f / p.a_ota
    trace = np.zeros((cycles, iin.size), dtype=bool) if bits else None
    q_vo = p.c_p_vo_f * dv_in / 2                       # half a period of input on vo
    q_in = p.q_slope_s * iin                            # the packet's measured growth
    q0 = (p.q_nominal_c + p.q_extra_c + q_vo + q_in + gain_term * vo_q) / (1 + gain_term / p.cint_f)
    kq = gain_term / (1 + gain_term / p.cint_f)
    # noise drawn a block of clocks at a time (the per-clock loop is the cost)
    for k0 in range(0, cycles, CHUNK):
        m = min(CHUNK, cycles - k0)
        thr = p.threshold_v - (rng.standard_normal((m, iin.size)) * p.cmp_noise_v
                               if p.cmp_noise_v else np.zeros((m, iin.size)))
        step = dv_in + (rng.standard_normal((m, iin.size)) * sig_in if p.shot_noise
                        else np.zeros((m, iin.size)))
        for j in range(m):
            b = vo < thr[j]
            vo = vo - step[j]
            # packet settles with the integrator at its new level: solve q for vo_after
            # vo_after = vo + q/Cint,  q = Q0 - gain_term*(vo_after - vo_q)
            vo = vo + b * ((q0 - kq * vo) / p.cint_f)
            counts += b
            if bits:
                trace[k0 + j] = b
    # over-range, the datasheet's rule: a packet every clock bar at most one (the count
    # saturates above full scale; blocks/tile/overrange.py)
    over = counts >= cycles - 1
    run = Run(iin, cycles, counts, vo, over)
    return (run, trace) if bits else run


@dataclass(frozen=True)
class Calibrated:
    """Readings after the spec's procedure (see calibrate())."""
    err: np.ndarray           # (reading - Iin)/Iin per input current
    gain: float               # A per nominal-packet ampere, from the one-point calibration
    offset_a: float           # the zero-input reading, in calibrated amperes
    count_zero: int           # its count over n_zero clocks
    n_zero: int
    n_cal: int
    cycles: int
    over_range: np.ndarray | None = None   # per input: the count saturated (no reading)


def calibrate(p: LoopParams, iin_a, cycles: int, i_cal_a: float, n_zero: int | None = None,
              n_cal: int | None = None, i_pedestal_a: float = 0.0, seed: int = 1) -> Calibrated:
    """The spec row's procedure (blocks/modulator/spec.toml, nonlinearity): each reading is a count.

    1. zero-input conversion (n_zero clocks): its reading r0 is the offset (the floor);
    2. one-point gain: a conversion of the known i_cal_a (a splitter tap) over n_cal
       clocks, gain = i_cal / (r_cal - r0);
    3. every input: reading = gain * (r - r0), error in fraction of reading.
    Each conversion carries its own quantisation and noise (its own seed).

    A count cannot go below zero: a floor that leaves the node (i_floor_a > 0) reads
    as count 0 at zero input, so that offset is NOT removed.  Since issue 17 the floor
    is G*Vos, a few fA of either sign at 85 C (below one count of a 2^17-clock
    conversion, 22.9 fA), so what is not removed is <= 0.2 % of a 10 pA reading and
    the row is held with it.  i_pedestal_a is the remedy kept for comparison: a constant current
    added to the zero-input conversion and every reading, so the zero-input count is
    positive and carries the floor with it; its value drops out of the difference.  (On
    the tile a low splitter tap is not a clean pedestal above ~50 C: the calibration
    mirror's own leakage, tile_bench.run_cal_path.)  The
    splitter's taps are one-hot, so the calibration conversion runs its own tap with no
    pedestal: gain = i_cal / (r_cal - r_zero) with r_zero the plain zero-input reading
    (count 0 when the floor leaves: the gain then carries floor/i_cal, 3e-4 at 85 C).
    """
    iin = np.asarray(iin_a, dtype=float)
    n_zero, n_cal = n_zero or cycles, n_cal or cycles
    # conversions of equal length run as one vector (each element has its own noise)
    want = {"zero": (0.0, n_zero), "cal": (i_cal_a, n_cal)}
    if i_pedestal_a:
        want["ped"] = (i_pedestal_a, n_zero)
    by_n: dict[int, list] = {}
    for k, (i, n) in want.items():
        by_n.setdefault(n, []).append((k, i))
    by_n.setdefault(cycles, []).append(("in", iin + i_pedestal_a))
    read, count, over = {}, {}, {}
    for n, items in by_n.items():
        cur = np.concatenate([np.atleast_1d(i) for _, i in items])
        run = simulate(p, cur, n, seed=seed + n)
        r, c, at = run.reading_a(p), run.counts, 0
        for k, i in items:
            m = np.atleast_1d(i).size
            read[k] = r[at:at + m]
            count[k] = int(c[at])
            over[k] = run.over_range[at:at + m]
            at += m
    gain = i_cal_a / (read["cal"][0] - read["zero"][0])
    r0 = read["ped" if i_pedestal_a else "zero"][0]
    count0 = count["ped" if i_pedestal_a else "zero"]
    err = gain * (read["in"] - r0) / iin - 1
    return Calibrated(err, float(gain), float(gain * r0 - i_pedestal_a), count0, n_zero, n_cal,
                      cycles, over["in"])


def calibrated_error(p: LoopParams, iin_a, cycles: int, i_cal_a: float,
                     seed: int = 1, **kw) -> tuple[np.ndarray, float]:
    """Error in fraction of reading after the zero-input offset and one-point gain."""
    c = calibrate(p, iin_a, cycles, i_cal_a, seed=seed, **kw)
    return c.err, c.gain


def with_corner(p: LoopParams, **kw) -> LoopParams:
    return replace(p, **kw)


# --- extracted capacitors ------------------------------------------------------------
# One reader of an extraction's capacitors for every bench and model:
# signoff.mimcaps.caps (the schematic's CINT/CREF groups found by their neighbourhood).


def params_from_extraction(netlist: Path, block, base: LoopParams) -> tuple[LoopParams, dict]:
    """`base` (the schematic transistor-level fit) with the layout's capacitors
    (signoff.mimcaps.caps of `block`'s extracted `netlist`): Cint =
    MIM + iin-vo wiring; Cref = MIM; the packet node p's wiring adds, per packet, its
    dc-net share c_p_fixed*Vref and its vo share c_p_vo*(Vref - Q/Cint) to q_extra_c
    (p swings Vnsh -> V(iin) while vo steps up by the packet), and c_p_vo_f carries the
    input-dependent part.  Caps on p to switching nets are left out (injection, not
    charge balance).  Returns the parameters and the extracted capacitors."""
    from ...signoff.mimcaps import caps
    c = caps(netlist, block)
    cint = c["cint_mim_f"] + c["c_int_wiring_f"]
    q = base.cref_f * base.vref_v
    q_extra = (base.q_extra_c + c["c_p_fixed_f"] * base.vref_v
               + c["c_p_vo_f"] * (base.vref_v - q / cint))
    return replace(base, cint_f=cint, cref_f=c["cref_mim_f"], q_extra_c=q_extra,
                   c_p_vo_f=c["c_p_vo_f"]), c
