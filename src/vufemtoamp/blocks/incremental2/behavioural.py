"""Behavioural model of the incremental cascade (numpy), clock by clock, at the phase level
of the circuit (block.py):

  decision (phi1's start):  d1 = vo1 < th1 (+ noise),   d2 = vo2 < th2 (+ noise)
  clock:   vo1 -= (Iin - Ifloor) T / Cint1 (+ the input's 2qI);   on d1: vo1 += Q1/Cint1
           vo2 -= Cs2 (vo1_end - Vx) / Cint2;                      on d2: vo2 += Q2/Cint2
  with vo1_end vo1 at phi2's end (after packet 1).  Q1, Q2 carry their packet's kT/C
  noise (sqrt(2 k T C) per packet: the precharge and the transfer), Cs2's transfer its own.

The parameters come from the transistor-level conversions at each corner (fit()): the
packets and Cs2 by least squares on the integrators' steps at every clock, the
thresholds from the decisions' brackets, the reset levels as read.  A vector of input
currents runs at once.  The decimated output is decimator.decimate_many (the Verilog's
arithmetic).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from . import decimator

Q_E = 1.602176634e-19
CHUNK = 16             # clocks per charge-balance equation of the fit
K_B = 1.380649e-23


@dataclass(frozen=True)
class LoopParams:
    q1_c: float = 28.4e-15          # stage-1 packet (Cref*Vref + channel charge + wiring)
    q2_c: float = 28.4e-15          # stage-2 packet
    cint1_f: float = 179.7e-15
    cint2_f: float = 179.7e-15
    cs2_f: float = 44.9e-15
    vx_v: float = 0.4               # the level Cs2's driven plate starts each clock from
    # the virtual ground's lag behind the input's ramp: V(iin) sits I*r_lag_ohm above its
    # rest level (r = Cc/(Cint1*gm1): OTA1's finite gain-bandwidth), so packet 1 is
    # Q1 + Cref*I*r: a gain that grows with the input, the block's main nonlinearity
    r_lag_ohm: float = 0.0
    # stage 2's charge per clock moves with vo2 (OTA2's finite gain), C/V
    g2_f: float = 0.0
    th1_v: float = 0.7              # comparator thresholds on vo1, vo2 (offsets included)
    th2_v: float = 0.7
    vo1_reset_v: float = 0.7        # the integrators' levels as the reset opens (its
    vo2_reset_v: float = 0.7        # switches' injection included)
    fclk_hz: float = 100e3
    k_q: int = 256                  # the decimator's weight K in fixed point ...
    k_frac: int = 6                 # ... K = k_q / 2^k_frac
    i_floor_a: float = 0.0          # leakage leaving iin (+)
    cref_f: float = 89.9e-15        # for the packets' kT/C
    cmp_noise_v: float = 0.0        # comparator input noise, rms per decision
    temp_c: float = 27.0
    noise: bool = False             # shot noise of Iin, kT/C of the packets and of Cs2

    @property
    def full_scale_a(self) -> float:
        return self.q1_c * self.fclk_hz

    @property
    def k_analog(self) -> float:
        """b/a of the loop: (Q2/Q1) / (Cs2/Cint1); the decimator's K should equal it."""
        return self.q2_c / self.q1_c * self.cint1_f / self.cs2_f


@dataclass(frozen=True)
class Run:
    iin_a: np.ndarray
    cycles: int
    bits1: np.ndarray            # (cycles, n)
    bits2: np.ndarray
    d: np.ndarray                # decimated outputs
    vo1_range: tuple[np.ndarray, np.ndarray]   # per input: min, max of vo1 at the clock points
    vo2_range: tuple[np.ndarray, np.ndarray]


def simulate(p: LoopParams, iin_a, cycles: int, seed: int = 1, vo1_0=None, vo2_0=None,
             kcal: int | None = None) -> Run:
    """vo1_0, vo2_0: the levels just before the first decision (a transient's own start);
    default the reset levels and a quarter clock of input.  kcal: the clock in which
    packet 1 is forced (pin kcal, the K trim; bits1 still shows the decisions, the
    decimator counts bit1 | kcal)."""
    iin = np.atleast_1d(np.asarray(iin_a, dtype=float))
    n = iin.size
    rng = np.random.default_rng(seed)
    T = 1 / p.fclk_hz
    kt = K_B * (p.temp_c + 273.15)
    vo1 = np.full(n, p.vo1_reset_v)
    vo2 = np.full(n, p.vo2_reset_v)
    # the reset opens a quarter clock before the first decision: a quarter of the input
    vo1 = vo1 - 0.25 * (iin - p.i_floor_a) * T / p.cint1_f
    # ... which Cs2, on vo1 and iin2 from the reset's opening to phi2's end, carries over
    vo2 = vo2 + p.cs2_f * 0.25 * (iin - p.i_floor_a) * T / p.cint1_f / p.cint2_f
    if vo1_0 is not None:
        vo1 = np.broadcast_to(np.asarray(vo1_0, dtype=float), (n,)).copy()
    if vo2_0 is not None:
        vo2 = np.broadcast_to(np.asarray(vo2_0, dtype=float), (n,)).copy()
    b1 = np.zeros((cycles, n), dtype=np.int8)
    b2 = np.zeros((cycles, n), dtype=np.int8)
    lo1, hi1, lo2, hi2 = vo1.copy(), vo1.copy(), vo2.copy(), vo2.copy()
    sig_in = np.sqrt(Q_E * np.abs(iin) * T) if p.noise else np.zeros(n)
    sig_q1 = np.sqrt(2 * kt * p.cref_f) if p.noise else 0.0
    sig_q2 = np.sqrt(2 * kt * p.cref_f * p.q2_c / p.q1_c) if p.noise else 0.0
    sig_s2 = np.sqrt(2 * kt * p.cs2_f) if p.noise else 0.0
    for k in range(cycles):
        cn = (rng.standard_normal((2, n)) * p.cmp_noise_v) if p.cmp_noise_v else np.zeros((2, n))
        d1 = vo1 + cn[0] < p.th1_v
        d2 = vo2 + cn[1] < p.th2_v
        b1[k], b2[k] = d1, d2
        if p.noise:
            w = rng.standard_normal((4, n))
            q_in = (iin - p.i_floor_a) * T + sig_in * w[0]
            q1 = p.q1_c + p.cref_f * p.r_lag_ohm * iin + sig_q1 * w[1]
            q2 = p.q2_c + sig_q2 * w[2]
            qs = sig_s2 * w[3]
        else:
            q_in, q1, q2, qs = ((iin - p.i_floor_a) * T, p.q1_c + p.cref_f * p.r_lag_ohm * iin,
                                p.q2_c, 0.0)
        f1 = np.ones_like(d1) if k == kcal else d1
        vo1 = vo1 - q_in / p.cint1_f + f1 * q1 / p.cint1_f
        # vo2' = vo2 - (Cs2 (vo1 - Vx) + qs - d2 Q2 + g2 (vo2' - th2)) / Cint2, solved for vo2'
        vo2 = ((vo2 - (p.cs2_f * (vo1 - p.vx_v) + qs - d2 * q2 - p.g2_f * p.th2_v) / p.cint2_f)
               / (1 + p.g2_f / p.cint2_f))
        lo1, hi1 = np.minimum(lo1, vo1), np.maximum(hi1, vo1)
        lo2, hi2 = np.minimum(lo2, vo2), np.maximum(hi2, vo2)
    kc = None
    if kcal is not None:
        kc = np.zeros((n, cycles), dtype=np.int8)
        kc[:, kcal] = 1
    d = decimator.decimate_many(b1.T, b2.T, p.k_q, p.k_frac, kc)
    return Run(iin, cycles, b1, b2, d, (lo1, hi1), (lo2, hi2))


# --- the spec procedure -----------------------------------------------------------

def k_trim(p: LoopParams, cycles: int, pairs: int = 4, seed: int = 101) -> int:
    """The decimator's K from the block itself (pin kcal), no reference: zero-input
    conversions without (A) and with (B) one forced packet 1 in clock j.  The decimator
    counts the forced packet (bit1 | kcal): at zero input S2'_B = W = M - j (the forced
    packet's weight), S2'_A = 0, and each conversion's S2' = K_analog*C2 - M*g0/a + x2/a,
    so C2_B - C2_A = W/K_analog (within x2's window) and
        D_A - D_B = K_Q*(C2_B - C2_A) - 2^F*W  ->  K_Q' = K_Q / (1 + (D_A - D_B)/(2^F*W))
    averaged over `pairs` pairs (each its own noise).  Comparator 1 is drawn with ~20 mV
    of offset against '1' so that at zero input it never fires (block.py).  If comparator 1 decided '1' in
    clock j itself (an offset at zero input) the forced packet adds nothing: j moves on.
    Returns the trimmed K_Q."""
    ks = []
    for n in range(pairs):
        for j in range(4):
            a = simulate(p, [0.0], cycles, seed=seed + 2 * n)
            b = simulate(p, [0.0], cycles, seed=seed + 2 * n + 1, kcal=j)
            if not b.bits1[j, 0]:
                break
        w = cycles - j
        ks.append(p.k_q / (1 + (int(a.d[0]) - int(b.d[0])) / (2 ** p.k_frac * w)))
    return int(round(float(np.mean(ks))))


@dataclass(frozen=True)
class Calibrated:
    err: np.ndarray          # (reading - Iin)/Iin per input
    gain_a: float            # amperes per count
    k_q: int                 # the decimator's K (fixed point) the readings used
    d_zero: int              # the zero-input conversion's output
    d_cal: int
    cycles: int


def calibrate(p: LoopParams, iin_a, cycles: int, i_cal_a: float, seed: int = 1,
              trim_k: bool = True) -> Calibrated:
    """The K trim (k_trim: zero-input conversions, no reference needed), then a zero-input
    conversion (offset D0), one conversion of the known i_cal_a (a splitter tap: the gain),
    then every input: reading = gain*(D - D0).  Each conversion its own noise (its own
    seed).  trim_k False: the decimator keeps p.k_q (the drawn K)."""
    iin = np.asarray(iin_a, dtype=float)
    if trim_k:
        p = replace(p, k_q=k_trim(p, cycles, seed=seed + 104729))
    ref = simulate(p, [0.0, i_cal_a], cycles, seed=seed + 7919)
    d0, dc = int(ref.d[0]), int(ref.d[1])
    gain = i_cal_a / (dc - d0)
    run = simulate(p, iin, cycles, seed=seed)
    err = gain * (run.d - d0) / iin - 1
    return Calibrated(err, gain, p.k_q, d0, dc, cycles)


def sweep_currents(fs_a: float, per_decade: int = 10, lo_a: float = 10e-12,
                   top: float = 0.97) -> np.ndarray:
    """>= per_decade points per decade from lo_a to top*FS (the spec row's points)."""
    n = int(np.ceil(per_decade * np.log10(top * fs_a / lo_a))) + 1
    return np.geomspace(lo_a, top * fs_a, n)


def with_caps(p: LoopParams, **kw) -> LoopParams:
    return replace(p, **kw)


# --- fit to transistor-level conversions -----------------------------------------

def fit(convs, blk, vrefp_v: float, i_floor_a: float = 0.0, cmp_noise_v: float = 1e-3) -> LoopParams:
    """The model's parameters from transistor-level conversions at one corner
    (conversion.Conversion): over each run of CHUNK clocks,
    Cint1*dvo1 = -Iin*T*n + (Q1 + Cref*r_lag*Iin)*sum(d1) and
    Cint2*dvo2 = -Cs2*sum(vo1_end - Vx) + Q2*sum(d2) - g2*sum(vo2 - vrefp), least squares
    over every run of every conversion (Cint1, Cint2 the drawn MIMs at the conversions'
    corner: the kit's model of the drawn units, conversion.Caps); thresholds the
    midpoint of the decisions' brackets; the reset levels from each conversion's first
    decision (a quarter clock of input after the reset opened, the reset switches'
    injection included)."""
    from .conversion import Caps
    corners = {c.corner for c in convs}
    if len(corners) != 1:
        raise ValueError(f"fit: conversions of one corner expected, got {sorted(corners)}")
    caps = Caps.at(blk, corners.pop())
    T = 1 / blk.fclk_hz
    c1, c2 = caps.cint1_f, caps.cint2_f
    a1, y1, a2, y2 = [], [], [], []
    v1_on, v1_off, v2_on, v2_off = [], [], [], []
    for c in convs:
        b1 = np.array([int(x) for x in c.bits1])
        b2 = np.array([int(x) for x in c.bits2])
        v1 = np.array(c.vo1_dec_v)
        v2 = np.array(c.vo2_dec_v)
        ve = np.array(c.vo1_end_v)
        # charge balance over runs of CHUNK clocks (the sums telescope: a sample's own
        # settling error enters only at the runs' ends, not once per clock)
        for j0 in range(0, len(b1) - 1, CHUNK):
            j1 = min(j0 + CHUNK, len(b1) - 1)
            ks = np.arange(j0, j1)
            a1.append([b1[ks].sum(), b1[ks].sum() * c.iin_a])
            y1.append(c1 * (v1[j1] - v1[j0]) + c.iin_a * T * (j1 - j0))
            a2.append([-ve[ks].sum(), float(j1 - j0), b2[ks].sum(), -(v2[ks + 1] - vrefp_v).sum()])
            y2.append(c2 * (v2[j1] - v2[j0]))
        v1_on += list(v1[b1 == 1]); v1_off += list(v1[b1 == 0])
        v2_on += list(v2[b2 == 1]); v2_off += list(v2[b2 == 0])
    (q1, q1_per_a), *_ = np.linalg.lstsq(np.array(a1, float), np.array(y1), rcond=None)
    (cs2, cs2vx, q2, g2), *_ = np.linalg.lstsq(np.array(a2, float), np.array(y2), rcond=None)

    def th(on, off, default):
        return 0.5 * (max(on) + min(off)) if on and off else default
    th2 = th(v2_on, v2_off, vrefp_v)
    # the g2 term is referred to vrefp in the fit and to th2 in the model: move the constant
    cs2vx = cs2vx - g2 * (th2 - vrefp_v)
    return LoopParams(q1_c=float(q1), q2_c=float(q2), cint1_f=c1, cint2_f=c2, cs2_f=float(cs2),
                      vx_v=float(cs2vx / cs2), r_lag_ohm=float(q1_per_a / caps.cref_f),
                      g2_f=float(g2), th1_v=th(v1_on, v1_off, vrefp_v),
                      th2_v=th2,
                      vo1_reset_v=float(np.median([c.vo1_dec_v[0] + 0.25 * c.iin_a * T / c1
                                                   for c in convs])),
                      vo2_reset_v=float(np.median([c.vo2_dec_v[0] for c in convs])),
                      fclk_hz=blk.fclk_hz, k_q=blk.k_q, k_frac=blk.k_frac_bits, i_floor_a=i_floor_a,
                      cref_f=caps.cref_f, cmp_noise_v=cmp_noise_v,
                      temp_c=convs[0].temp_c if convs else 27.0)
