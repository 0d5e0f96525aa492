"""Hand analysis of this block's spec rows (first milestone), written as code."""
from __future__ import annotations

import math

from ...spec.derive import global_param, phi_t


W_UM, L_UM, RATIO, N_SLOPE = 1.0, 4.0, 10, 1.3   # the unit, the step, weak-inversion n


def _mismatch() -> tuple[float, float, float, float]:
    """(A_Vt in mV*um, sigma_Vt of one unit in mV, sigma_I/I of one unit, sigma of the step
    ratio): the kit's sw_mm_vth0 on the unit, weak inversion dI/I = dVt/(n phi_t); the step
    ratio (Ma + Mb-equivalent)/Mf with Mf 1 unit and Ma 9 units in parallel."""
    avt_mv_um = global_param("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt") * 1e3  # mV*um
    sig_vt = avt_mv_um / math.sqrt(W_UM * L_UM)    # mV, one unit
    sig_i = sig_vt / (N_SLOPE * phi_t(27) * 1e3)
    return avt_mv_um, sig_vt, sig_i, math.sqrt(sig_i ** 2 + sig_i ** 2 / (RATIO - 1))


def step_ratio_sigma() -> float:
    """The step ratio's relative sigma by hand (the number splitter_ratio prints)."""
    return _mismatch()[3]


def splitter_ratio() -> tuple[float, list[str]]:
    avt_mv_um, sig_vt, sig_i, sig_ratio = _mismatch()
    w, l, ratio = W_UM, L_UM, RATIO
    k = 0.25 / sig_ratio
    return float(ratio), [
        f"unit counts: Mf = 1, Ma = {ratio - 1} units -> nominal step ratio {ratio}",
        f"kit mismatch: sw_mm_vth0 (nfet_01v8_lvt) = {avt_mv_um:.3f} mV*um; unit W/L = {w}/{l} -> "
        f"sigma_Vt = {sig_vt:.2f} mV",
        f"weak inversion: sigma_I/I = sigma_Vt/(n phi_t) = {100 * sig_i:.1f} %;"
        f" step ratio sigma = {100 * sig_ratio:.1f} %",
        f"+/-25 % is {k:.1f} sigma: holds while the tap current stays above 10x the floor",
    ]
