"""Hand analysis of this block's spec rows (first milestone), written as code."""
from __future__ import annotations

from ... import tech
from ...units import fmt_eng


def power() -> tuple[float, list[str]]:
    vdd = tech.VDD_V
    iref = 100e-9
    extractor = 4 * iref
    followers = 2 * 0.2e-6
    splitter = iref
    mirrors = 2 * 10e-9
    dyn_c = 20 * 50e-15
    digital = dyn_c * vdd * 100e3      # C*V*f current
    comparator_static = 0.2e-6
    total_i = extractor + followers + splitter + mirrors + digital + comparator_static
    p = total_i * vdd
    return p, [
        f"extractor 4 branches x IREF {fmt_eng(iref, 'A')}: {fmt_eng(extractor * vdd, 'W')}",
        f"Vnsh/Vpsh followers 2 x 0.2 uA: {fmt_eng(followers * vdd, 'W')}",
        f"splitter IREF: {fmt_eng(splitter * vdd, 'W')}; mirrors {fmt_eng(mirrors * vdd, 'W')}",
        f"clocking and comparator: {fmt_eng(digital * vdd, 'W')} dynamic + "
        f"{fmt_eng(comparator_static * vdd, 'W')} static",
        f"total ~{fmt_eng(p, 'W')} at 1.2 V against 5 uW",
    ]


def area() -> tuple[float, list[str]]:
    c_tot = 300e-15
    mim_um2 = c_tot / tech.MIM_CA_F_PER_UM2 * 2.5   # unit caps with spacing
    devices_um2 = 150 * 20
    total_mm2 = (mim_um2 + devices_um2) * 3 / 1e6
    return total_mm2, [
        f"MIM Cint + Cref = 300 fF at 2 fF/um^2, with spacing: {mim_um2:.0f} um^2",
        f"~150 devices at ~20 um^2 with taps: {devices_um2} um^2",
        f"routing and guard rings x3: {total_mm2:.4f} mm^2 against 0.02 mm^2",
    ]
