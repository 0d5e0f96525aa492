"""Hand analysis of the incremental modulator's rows (release 3, issue 14), as code.

Every function returns (value, lines); `vufemtoamp spec --derive` prints them.  Numbers
are from the block's drawn values (block.py) and the kit (Cox from the MIM, kT, q); the
few transistor-level numbers they use are named where they are used.
"""
from __future__ import annotations

import math

import numpy as np

from ...spec.derive import K_B, Q
from ...units import fmt_eng

FCLK = 100e3
I_LO = 10e-12
LIMIT = 0.005                # 0.5 % of reading
FIRST_ORDER_CLOCKS = 2 ** 17
T_K = 300.15


def _blk():
    from .block import Incremental2
    return Incremental2()


def quantisation_a(m: int, k: int, fs_a: float) -> float:
    """Peak quantisation error of one M-clock conversion: x2[M]/a sits inside one stage-2
    packet, K counts, of which the zero-input offset removes the mean: +/- K/2 counts of
    M(M+1)/2 + M/4 per full scale."""
    return 0.5 * k / (m * (m + 1) / 2 + m / 4) * fs_a


def noise_rms_a(m: int, i_a: float, fs_a: float, cref_f: float) -> float:
    """Thermal noise of one conversion at i_a: the input's shot noise and the packets'
    kT/C, both weighted by the cascade's triangle (sum w^2 * M / (sum w)^2 = 4/3)."""
    t = m / FCLK
    shot = math.sqrt(4 / 3 * Q * i_a / t)
    n_packets = i_a / fs_a * m
    ktc = math.sqrt(4 / 3 * n_packets * 2 * K_B * T_K * cref_f) / t
    return math.hypot(shot, ktc)


def single_loop_state(u: float, m: int, a: float = 0.5, b: float = 1.0) -> float:
    """The largest |x2|/a at the end of M clocks of a single second-order loop (CIFB,
    unipolar DAC, x2 += a*x1 - b*d, bit on x2 > 0) around input u: the quantisation of
    a single-loop incremental conversion in counts (the design study that chose the
    cascade; ideal loop, 50 inputs within 1 % of u)."""
    worst = 0.0
    for uu in np.linspace(u * 0.99, u * 1.01, 50):
        x1, x2 = uu / 4, 0.0
        for _ in range(m):
            d = 1.0 if x2 > 0 else 0.0
            xs = x1 + uu / 2
            x1 += uu - d
            x2 += a * xs - b * d
        worst = max(worst, abs(x2) / a)
    return worst


def inc2_clocks() -> tuple[float, list[str]]:
    blk = _blk()
    k, fs, cref = blk.k_digital, blk.full_scale_a, blk.cref_f
    lines = [f"cascade of two first-order loops, K = b/a = {k}; FS = Cref*Vref*fclk = "
             f"{fmt_eng(fs, 'A')}; per M: quantisation (+/-K/2 counts), 3 sigma thermal noise "
             f"at 10 pA (shot 2qI and the packets' kT/C, triangle-weighted)"]
    chosen = None
    for m in (256, 512, 1024, 2048, 4096):
        qa = quantisation_a(m, k, fs)
        na = noise_rms_a(m, I_LO, fs, cref)
        tot = (qa + 3 * na) / I_LO
        lines.append(f"  M = {m:5d} ({m / FCLK * 1e3:6.2f} ms): quantisation {fmt_eng(qa, 'A')} "
                     f"({100 * qa / I_LO:.3f} %), noise {fmt_eng(na, 'A')} rms ({100 * na / I_LO:.3f} %): "
                     f"{100 * tot:.2f} % at 3 sigma")
        if chosen is None and tot <= LIMIT:
            chosen = m
    chosen = chosen or 4096
    su = single_loop_state(I_LO / fs, 1024)
    lines += [f"the smallest power of two within 0.5 % at 10 pA: M = {chosen} "
              f"({FIRST_ORDER_CLOCKS // chosen}x fewer clocks than the first order's 2^17)",
              f"the issue's 2*FS/M^2 (CoI, one loop) at M = 1024: {fmt_eng(2 * fs / 1024 ** 2, 'A')};"
              f" here K/2 = {k / 2:g} counts: {fmt_eng(quantisation_a(1024, k, fs), 'A')}",
              f"why not one loop: at u = {I_LO / fs:.4f} (10 pA) a single second-order loop's "
              f"end state reaches |x2|/a = {su:.0f} counts at M = 1024 "
              f"({fmt_eng(su / (1024 * 1025 / 2) * fs, 'A')}, {100 * su / (1024 * 1025 / 2) * fs / I_LO:.1f} % "
              "of 10 pA): the edge of a one-bit loop's range",
              "the input's own shot noise over 10 ms is most of the budget: 0.14 % rms at 10 pA; "
              "the goal M <= 1024 sits at 3 sigma of it"]
    return float(chosen), lines


def inc2_nonlinearity() -> tuple[float, list[str]]:
    blk = _blk()
    k, fs = blk.k_digital, blk.full_scale_a
    m = blk.m_clocks
    # OTA1's lag behind the input's ramp: V(iin) rises by I*Cc/(Cint1*gm1); gm1 in weak
    # inversion I_D/(n*phi_t), I_D = half of OTA1's tail
    n_sub, phit = 1.3, K_B * T_K / Q
    i_tail = 2 * blk.ibias_a * blk.ota1_units / (blk.ota1_units + 1)
    gm1 = i_tail / 2 / (n_sub * phit)
    r_lag = blk.cc_f / (blk.cint1.c_f * gm1)
    gamma = r_lag / blk.vref_v          # relative packet growth per ampere
    i_cal = 1e-9
    bow_lo = gamma * (i_cal - I_LO)
    bow_hi = gamma * (0.97 * fs - i_cal)
    qa = quantisation_a(m, k, fs) / I_LO
    na = noise_rms_a(m, I_LO, fs, blk.cref_f) / I_LO
    worst = max(bow_lo + qa + 2 * na, bow_hi)
    return 100 * worst, [
        f"M = {m}: quantisation +/-{100 * qa:.3f} %, noise {100 * na:.3f} % rms at 10 pA "
        "(the worst of ~27 points is about 2 sigma)",
        f"OTA1's lag: V(iin) = Vrest + I*Cc/(Cint1*gm1) = I x {fmt_eng(r_lag, 'Ohm')} (gm1 "
        f"{fmt_eng(gm1, 'S')} at {fmt_eng(i_tail, 'A')} tail); packet 1 grows by I*r/Vref: "
        f"{100 * gamma * fs:.2f} % at FS",
        f"after one-point calibration at {fmt_eng(i_cal, 'A')}: {100 * bow_lo:+.2f} % at 10 pA, "
        f"{-100 * bow_hi:+.2f} % at 0.97 FS",
        "the offset (M*g0/a, the floor) is the zero-input conversion's; the capacitor ratio K "
        "enters as dK/M of full scale (Monte Carlo: mc incremental2)",
        f"estimate: {100 * worst:.2f} % against 0.5 %",
    ]


# The transistor-level full scale (packet 1 fitted x fclk, 27 C) the hand analysis is held
# against: `vufemtoamp bench incremental2 --short` (schematic, 24-clock conversions) and
# `vufemtoamp signoff incremental2 --short` (C extraction, 1 nA and the corner's top point);
# tests/test_incremental2.py holds these numbers to what make tile measures.
MEASURED_FS_A = {"tt": 2.8335e-9, "ll": 2.4386e-9, "hh": 3.2582e-9}
MEASURED_POST_FS_A = {"ll": 2.7066e-9, "hh": 3.5158e-9}


def full_scale_at(corner: str, share: float | None = None) -> float:
    """The full scale at a corner by hand: the drawn Cref (its MIM units at the kit's
    model of that corner, tech.mim_c_f) x Vref x fclk x (1 + S2A's channel charge as the
    share of the packet measured at tt)."""
    from ... import tech
    blk = _blk()
    u = blk.cref
    share = injection_share() if share is None else share
    return u.m * tech.mim_c_f(u.w, u.l, corner) * blk.vref_v * blk.fclk_hz * (1 + share)


def injection_share() -> float:
    """S2A's channel charge over the drawn Cref*Vref at tt, from the transistor-level
    packet (MEASURED_FS_A['tt']): ~5 %."""
    from ... import tech
    blk = _blk()
    u = blk.cref
    q_drawn = u.m * tech.mim_c_f(u.w, u.l, "tt") * blk.vref_v
    return MEASURED_FS_A["tt"] / blk.fclk_hz / q_drawn - 1


def inc2_full_scale() -> tuple[float, list[str]]:
    from ... import spec, tech
    blk = _blk()
    fs = blk.full_scale_a
    u = blk.cref
    share = injection_share()
    row = next(r for r in spec.load() if r.id == "inc2_full_scale")
    lines = [f"Cref*Vref*fclk = {fmt_eng(blk.cref_f, 'F')} x {blk.vref_v} V x "
             f"{fmt_eng(blk.fclk_hz, 'Hz')} = {fmt_eng(fs, 'A')} (the modulator's packet: "
             "the drawn MIM is cref_wiring_f under it; S2A's channel adds ~+5 %, a gain)",
             "above it the first stage's count saturates (d1 = 1 every clock): over-range",
             f"per corner: the drawn Cref ({u.m} units of {u.w:g} um, the kit's cap_mim_m3_1 "
             f"at that corner: tech.mim_c_f) x {blk.vref_v} V x {fmt_eng(blk.fclk_hz, 'Hz')} "
             f"x (1 + {100 * share:.2f} %: S2A's channel charge as its share at tt, transistor "
             "level); the schematic (no wiring on p)"]
    est = {}
    for c in (tech.typical_corner(),) + tech.rc_extremes():
        unit = tech.mim_c_f(u.w, u.l, c)
        est[c] = full_scale_at(c, share)
        meas = MEASURED_FS_A.get(c)
        lines.append(f"  {c}: unit {unit * 1e15:.2f} fF ({unit / tech.mim_c_f(u.w, u.l, 'tt'):.4f}"
                     f" of tt): {est[c] * 1e9:.3f} nA"
                     + ("" if not meas else " (the share's source)" if c == "tt" else
                        f"; transistor level {meas * 1e9:.3f} nA, the hand figure "
                        f"{100 * (est[c] / meas - 1):+.1f} % from it")
                     + ("" if row.passes(est[c]) else f": outside {row.limit_text()}"))
    # the residue: the channel charge is a charge, not a share
    q_inj = {c: MEASURED_FS_A[c] / blk.fclk_hz - u.m * tech.mim_c_f(u.w, u.l, c) * blk.vref_v
             for c in MEASURED_FS_A}
    lines.append("the residue: S2A's channel charge stays a charge (transistor level "
                 + ", ".join(f"{c} {q * 1e15:.2f} fC" for c, q in q_inj.items())
                 + "), it does not scale with the MIM as a share does")
    wiring = {c: MEASURED_POST_FS_A[c] - MEASURED_FS_A[c] for c in MEASURED_POST_FS_A}
    lines.append("post-layout the packet node's wiring (not a MIM: it does not move) adds "
                 + ", ".join(f"{fmt_eng(w, 'A')} at {c}" for c, w in wiring.items())
                 + " (C extraction: " + ", ".join(f"{c} {fmt_eng(v, 'A')}" for c, v in
                                                  MEASURED_POST_FS_A.items()) + ")")
    worst = min(est, key=lambda c: row.margin(est[c]))
    lines.append(f"the row holds every corner: the estimate is the worst, {worst} "
                 f"({fmt_eng(est[worst], 'A')}); the MIM's +/-15 % moves the full scale past "
                 "the band's +/-10 % (spec/open.toml)")
    return est[worst], lines


def inc2_power() -> tuple[float, list[str]]:
    blk = _blk()
    i_static = 5 * blk.ibias_a       # the pin, both OTAs' tails (2x) and second stages (2x)
    c_sw = 60 * 2e-15                 # switched gate and wiring per clock, both stages
    p_dyn = c_sw * 1.2 ** 2 * blk.fclk_hz
    p = 1.2 * i_static + p_dyn
    return p, [f"static: ibias {fmt_eng(blk.ibias_a, 'A')} into two diodes (OTA1 {blk.ota1_units} "
               f"units : OTA2 1), each OTA's tail and second stage at twice its diode: "
               f"5 x ibias = {fmt_eng(i_static, 'A')}, {fmt_eng(1.2 * i_static, 'W')}",
               f"dynamic: ~60 switched nodes of ~2 fF at 1.2 V, 100 kHz: {fmt_eng(p_dyn, 'W')}",
               f"total {fmt_eng(p, 'W')} against 1 uW"]


def inc2_area() -> tuple[float, list[str]]:
    blk = _blk()
    from ...layout.blockgen import area_um2
    from ..modulator.block import Modulator
    mod_um2 = area_um2(Modulator().layout())
    n_units = (blk.cint1_units + blk.cref.m + blk.cs2_units + blk.cr2_units + blk.cint2_units)
    mim_um2 = n_units * 26.0 + 2 * blk.ccomp.m * 30.0
    est = 2 * mod_um2 * 1e-6
    return est, [f"MIM: {n_units} units of 45 fF (~26 um^2 with spacing) and 2 x {blk.ccomp.m} "
                 f"Miller units: {mim_um2:.0f} um^2",
                 f"the first-order modulator drawn by the same generator: {mod_um2:.0f} um^2; two "
                 f"stages: ~{est:.4f} mm^2 against the issue's 0.008 mm^2 (the goal needs a "
                 "denser drawing than the generator's rows and channels give)"]


def inc2_swing() -> tuple[float, list[str]]:
    blk = _blk()
    q = blk.cref.c_f * blk.vref_v * 1.05
    v1 = q / blk.cint1.c_f
    q2 = blk.cr2.c_f * blk.vref_v * 1.05
    v2 = q2 / blk.cint2.c_f
    lo_in = blk.cs2.c_f * (0.7 - v1 - 0.4) / q2
    hi_in = blk.cs2.c_f * (0.7 + v1 - 0.4) / q2
    sw = max(v1, v2) * 1.5
    return sw, [f"stage 1: x1 in (-1, 1] packets at the decisions: vo1 = V(vrefp) -/+ Q/Cint1 = "
                f"+/-{1e3 * v1:.0f} mV", f"stage 2: input Cs2*(vo1 - Vnsh) = {lo_in:.2f} .. "
                f"{hi_in:.2f} of its packet (inside 0..1 for every x1: stable), x2 within one "
                f"packet: vo2 +/-{1e3 * v2:.0f} mV",
                "with the packets' and Cs2's transients (~x1.5): "
                f"{1e3 * sw:.0f} mV; the Miller OTA keeps its output devices in saturation "
                "to ~0.15 V from either rail: 0.35 V above V(vrefp) = 0.7 V",
                "Cint2 at half its units doubles this bound on vo2's excursion: "
                f"{2e3 * v2 * 1.5:.0f} mV (a bound: on the extraction at 1 nA and 2.5 nA, "
                "24 clocks, vo2 grows 1.36x, under the row)"]
