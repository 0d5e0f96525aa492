"""Hand analysis of this block's spec rows (first milestone), written as code."""
from __future__ import annotations


def extractor_spread() -> tuple[float, list[str]]:
    """The extractor outputs I_S = 2 n mu Cox phi_t^2 W/L: V_T cancels by construction."""
    t_lo, t_hi = -20.0, 85.0
    # mobility ~ T^-1.5, phi_t^2 ~ T^2  ->  I_S ~ T^0.5
    temp = ((t_hi + 273.15) / (t_lo + 273.15)) ** 0.5
    mu_corner = 1.10 / 0.90     # +/-10 % mobility between ff and ss (kit corner files)
    cox_corner = 1.03 / 0.97    # +/-3 % oxide thickness
    n_var = 1.04                # slope factor moves a few % with doping corner
    est = temp * mu_corner * cox_corner * n_var
    return est, [
        "I_S = 2 n mu Cox phi_t^2 W/L; the extractor cancels V_T, so only mu, Cox, n, T move it.",
        f"temperature -20..85 C: mu ~ T^-1.5, phi_t^2 ~ T^2 -> T^0.5: x{temp:.3f}",
        f"corners: mobility +/-10 % x{mu_corner:.3f}, Cox +/-3 % x{cox_corner:.3f}, n x{n_var:.2f}",
        f"worst-case product max/min = {est:.2f} (the paper measured just under 2)",
    ]
