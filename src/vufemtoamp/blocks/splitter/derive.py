"""Hand analysis of this block's spec rows (first milestone), written as code."""
from __future__ import annotations

import math

from ...spec.derive import global_param, phi_t


def splitter_ratio() -> tuple[float, list[str]]:
    avt_mv_um = global_param("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt") * 1e3  # mV*um
    w, l, ratio = 1.0, 4.0, 10
    sig_vt = avt_mv_um / math.sqrt(w * l)          # mV, one unit
    n, phit = 1.3, phi_t(27) * 1e3
    sig_i = sig_vt / (n * phit)                    # weak inversion dI/I = dVt/(n phi_t)
    # step ratio = (Ma + Mb-equivalent)/Mf with Mf 1 unit and Ma 9 units in parallel
    sig_ratio = math.sqrt(sig_i ** 2 + sig_i ** 2 / (ratio - 1))
    k = 0.25 / sig_ratio
    return float(ratio), [
        f"unit counts: Mf = 1, Ma = {ratio - 1} units -> nominal step ratio {ratio}",
        f"kit mismatch: sw_mm_vth0 (nfet_01v8_lvt) = {avt_mv_um:.3f} mV*um; unit W/L = {w}/{l} -> "
        f"sigma_Vt = {sig_vt:.2f} mV",
        f"weak inversion: sigma_I/I = sigma_Vt/(n phi_t) = {100 * sig_i:.1f} %;"
        f" step ratio sigma = {100 * sig_ratio:.1f} %",
        f"+/-25 % is {k:.1f} sigma: holds while the tap current stays above 10x the floor",
    ]
