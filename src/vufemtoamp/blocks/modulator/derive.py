"""Hand analysis of this block's spec rows (first milestone), written as code."""
from __future__ import annotations

import math

from ... import tech
from ...spec.derive import EG_EV, K_B, Q, model_param
from ...units import fmt_eng


def leakage_floor() -> tuple[float, list[str]]:
    jss = model_param("nlowvt_model", "jss")        # A/m^2
    jsws = model_param("nlowvt_model", "jsws")      # A/m
    ad, pd = tech.SD_EXT_UM * 1.0, 2 * (tech.SD_EXT_UM + 1.0)  # one W = 1 um drain
    i1 = jss * ad * 1e-12 + jsws * pd * 1e-6
    n_junctions = 8   # input, feedback and reset switches, comparator input: <= 8 drains
    floor = n_junctions * i1
    njs = model_param("nlowvt_model", "njs")
    xtis = model_param("nlowvt_model", "xtis")
    t1, t2 = 300.15, 358.15
    # BSIM4 diode: Is(T) ~ exp(Eg/(njs k) (1/T1 - 1/T2)) (T2/T1)^(xtis/njs)
    hot = math.exp(EG_EV / (njs * K_B / Q) * (1 / t1 - 1 / t2)) * (t2 / t1) ** (xtis / njs)
    return floor, [
        f"kit junction saturation current (nfet_01v8_lvt): jss = {jss:g} A/m^2, jsws = {jsws:g} A/m",
        f"one W = 1 um drain (ad {ad:.2f} um^2, pd {pd:.2f} um): {fmt_eng(i1, 'A')} at 27 C",
        f"the switches are cut off by source shifting, so channel leakage is far below this;",
        f"{n_junctions} junctions on the node: {fmt_eng(floor, 'A')} against 100 fA",
        f"at 85 C (njs {njs:g}, xtis {xtis:g}) the junction current grows ~x{hot:.0f}: {fmt_eng(floor * hot, 'A')}, reported"
        " (the brief holds the row at 27 C)",
    ]




def _pjunction_g(temp_c: float) -> tuple[float, float, float, float]:
    """S2A's p+ drain on iin (Modulator().s2_iin): (area um^2, perimeter um, Is at
    temp_c, small-signal G = Is/(njs phi_t) at zero bias) from the kit's plowvt_model."""
    from .block import Modulator
    j = Modulator().s2_iin.junctions()
    jss, jsws = model_param("plowvt_model", "jss"), model_param("plowvt_model", "jsws")
    njs, xtis = model_param("plowvt_model", "njs"), model_param("plowvt_model", "xtis")
    t1, t2 = 300.15, temp_c + 273.15
    scale = math.exp(EG_EV / (njs * K_B / Q) * (1 / t1 - 1 / t2)) * (t2 / t1) ** (xtis / njs)
    i_s = (jss * j.ad_um2 * 1e-12 + jsws * j.pd_um * 1e-6) * scale
    return j.ad_um2, j.pd_um, i_s, i_s / (njs * K_B * t2 / Q)


# OTA offset budget: sigma(Vos) of the 8/8 pair with 2.3/18.4 loads, 1.44 mV measured in
# the issue-17 offset study (`mc modulator`, tt_mm 85 C, 40 runs seed 11; docs/design/
# issue17_offset_study.md; the 8/4 pair with 1/8 loads read 2.57 .. 2.75 mV)
SIGMA_VOS_V = 1.44e-3
# S2A's off channel at Vds ~ 0, L = 2 um: slope minus the junction's, fs 85 C, from the
# same study's switch sweep (1.93 - 1.19 fA/mV)
G_CHANNEL_85C = 0.74e-12


def leakage_floor_85c() -> tuple[float, list[str]]:
    ad, pd, i_s, g = _pjunction_g(85.0)
    _, _, i_s27, g27 = _pjunction_g(27.0)
    vos = 3 * SIGMA_VOS_V
    floor = (g + G_CHANNEL_85C) * vos
    return floor, [
        f"the only junction on iin is S2A's p+ drain (ad {ad:.4f} um^2, pd {pd:.2f} um) in the "
        "nwell at vrefp: its bias is Vos = V(iin) - V(vrefp), not 0.3 or 0.5 V",
        f"Is = jss*ad + jsws*pd: {fmt_eng(i_s27, 'A')} at 27 C, {fmt_eng(i_s, 'A')} at 85 C; "
        f"for |Vos| << phi_t, I = Is*Vos/(njs*phi_t): G = {g27 * 1e12:.4f} fA/mV at 27 C, "
        f"{g * 1e12:.2f} fA/mV at 85 C",
        f"S2A's channel (L = 2 um, m2 parked at vrefp) adds <= {G_CHANNEL_85C * 1e12:.2f} fA/mV "
        "(fs 85 C); the OTA gate and the MIM plate carry none in the kit models",
        f"|Vos| <= 3 sigma = {vos * 1e3:.1f} mV (8/8 pair, 2.3/18.4 loads): floor <= "
        f"{fmt_eng(floor, 'A')} against 20 fA; at 27 C {fmt_eng(g27 * vos, 'A')}",
        "the nwell-to-substrate junctions (row well, guard ring) leak into vrefp, not iin",
    ]


def nonlinearity() -> tuple[float, list[str]]:
    """The quantisation bound at 10 pA at tt and at the R/C extremes (the MIMs at each
    corner, tech.mim_c_f); the estimate is the worst corner's."""
    from .block import Modulator
    mod = Modulator()
    vref, fclk = mod.vref_v, mod.fclk_hz
    n = 2 ** 17
    i_lo, i_top, dv = 10e-12, 2.9e-9, 0.05
    out, lines = {}, []
    for c in (tech.typical_corner(), *tech.rc_extremes()):
        # the silicon's packet capacitance: the drawn MIM at the corner plus p's wiring
        # (not a MIM: it does not move); S2A's channel charge adds a gain the one-point
        # calibration removes
        cref = mod.cref.c_at(c) + mod.cref_wiring_f
        cint = mod.cint.c_at(c)
        fs = cref * vref * fclk
        top = min(i_top, 0.97 * fs)
        # residual charge on Cint at the end of a conversion: one packet + the swing
        q_res = cref * vref + cint * dv
        out[c] = q_res * fclk / n / i_lo * 100
        lines.append(f"{c}: Cref {cref * 1e15:.1f} fF (MIM {mod.cref.c_at(c) * 1e15:.1f} + "
                     f"wiring {mod.cref_wiring_f * 1e15:.0f}), Cint {cint * 1e15:.1f} fF, FS "
                     f"{fmt_eng(fs, 'A')}: range 10 pA..{fmt_eng(top, 'A')}"
                     + (" (97 % of its own FS)" if top < i_top else "")
                     + f"; residue at 10 pA {out[c]:.3f} % of reading")
    tt = tech.typical_corner()
    worst = max(out, key=out.get)
    # the packet's growth with the input (issue 32): the virtual ground lags the input's
    # ramp Iin/Cint by (Iin/Cint)/w_u, w_u = gm1/Cc; each packet Cref*(V(iin) - Vnsh)
    # carries that lag.  gm1 in weak inversion, I_D/(n phi_t), each side of the pair at
    # half the tail (2 sink units of sink_w/tail_w x ibias).
    from ...spec.derive import phi_t as _phi_t
    phi_t = _phi_t(27.0)
    n_slope = 1.3
    # the tail MT: ota_sink_units[0] units of W = w x nf against MB's one tail unit
    w_tail = mod.ota_sink_units[0] * mod.ota_sink.w * mod.ota_sink.nf
    i_side = w_tail / (mod.ota_tail.w * mod.ota_tail.nf) * mod.ibias_a / 2
    gm1 = i_side / (n_slope * phi_t)
    cc = mod.ccomp.c_f
    lag = cc / (mod.cint.c_f * gm1)                # V per A of input
    i_cal = 1e-9
    grow = lag / vref                              # relative packet growth per A
    at_top = 100 * grow * (i_top - i_cal)
    at_low = out[worst] + 100 * grow * (i_cal - i_lo)
    est = max(at_top, at_low)
    return est, [
        f"count-based first-order loop: I = count/N * FS, FS = Cref*Vref*fclk; N = 2^17 "
        f"({n / fclk:.2f} s); residual charge <= Cref*Vref + Cint*{dv:g} V",
        *lines,
        "R/C corners: the range ends at 97 % of the corner's own full scale where that is "
        "below 2.9 nA (ll; above it the count saturates, the full_scale row's band); the "
        "residue's share of full scale, Cint*Vswing/(N*Cref*Vref), is a ratio of MIMs of one "
        "array and does not move, but at 10 pA its share of the reading moves with Cref "
        f"(x{out[tech.rc_extremes()[0]] / out[tt]:.3f} at {tech.rc_extremes()[0]}, "
        f"x{out[tech.rc_extremes()[1]] / out[tt]:.3f} at {tech.rc_extremes()[1]}): worst {worst}",
        "the floor (< 100 fA) is an offset removed with the zero-input count; the gain by the "
        "one-point splitter calibration (S2A's channel charge, +1.47 fC per packet at tt "
        "and +1.42 fC at ll in the bench's fit: +5.4 % of tt's drawn packet, +6.2 % of ll's smaller one); what remains is injection that "
        "varies with the integrator level (< 0.1 % at tt, x1/Cref: < 0.12 % at ll)",
        f"the packet grows with the input (issue 32): the virtual ground lags the ramp "
        f"Iin/Cint by (Iin/Cint)/w_u, w_u = gm1/Cc; gm1 = I_D/(n phi_t) with I_D = "
        f"{i_side / mod.ibias_a:g} x {fmt_eng(mod.ibias_a, 'A')} per side, n = "
        f"{n_slope:g}: {gm1 * 1e6:.2f} uS, Cc {cc * 1e15:.0f} fF, Cint {mod.cint.c_f * 1e15:.0f} fF: "
        f"{lag * 1e-9 * 1e3:.3f} mV per nA, the packet +{100 * grow * 1e-9:.3f} % per nA; after "
        f"the one-point calibration at 1 nA the reading at {fmt_eng(i_top, 'A')} is "
        f"-{at_top:.3f} %, at 10 pA +{100 * grow * (i_cal - i_lo):.3f} % on top of the residue "
        "(weak inversion is the best case: the pair at 100 nA is near moderate inversion, and "
        "the tile's own references add their settling: measured on the whole tile, "
        "bench tile's packet line)",
        f"estimate: the larger of the top ({at_top:.3f} %) and 10 pA "
        f"({at_low:.3f} %) against 0.5 %",
    ]
