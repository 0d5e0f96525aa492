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




def nonlinearity() -> tuple[float, list[str]]:
    cint, cref, vref, fclk = 200e-15, 100e-15, 0.3, 100e3
    fs = cref * vref * fclk
    n = 2 ** 17
    i_lo = 10e-12
    # residual charge on Cint at the end of a conversion is at most one packet + swing
    q_res = cref * vref + cint * 0.05
    err = q_res * fclk / n / i_lo * 100
    return err, [
        f"count-based first-order loop: I = count/N * FS; FS = {fmt_eng(fs, 'A')}",
        f"residual charge <= Cref*Vref + Cint*dV: quantisation at {fmt_eng(i_lo, 'A')} with N = 2^17"
        f" ({n / fclk:.2f} s) is {err:.3f} % of reading",
        "the floor (< 100 fA) is an offset removed with the zero-input count; the gain by the "
        "one-point splitter calibration; what remains is injection that varies with the "
        "integrator level (< 0.1 %)",
    ]
