"""Hand analysis of this block's spec rows (first milestone), written as code."""
from __future__ import annotations

from functools import cache
from pathlib import Path

from ... import results, tech
from ...spec.derive import model_param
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


def cal_path_gain() -> tuple[float, list[str]]:
    """Systematic gain of the clamped, drain-swapped calibration mirror."""
    vsd_diff = 0.15            # V: MC1 drain at ~V(vpsh), MC2 at ~V(vrefp): 0.6..0.78 V from vdd
    dibl_per_v = 0.01          # relative current per V of Vds, L = 20 um LVT PMOS in saturation
    leak_a, tap_a = 2e-12, 1e-9    # off legs and switches on sout/co at 85 C vs the 1 nA tap
    sigma_mm = 0.10            # 0.42/20 um PMOS pair in weak inversion, kit mismatch
    err = vsd_diff * dibl_per_v + leak_a / tap_a
    return 1 + err, [
        f"Vsd difference {vsd_diff} V x DIBL {dibl_per_v}/V (L = 20 um): {100 * vsd_diff * dibl_per_v:.2f} %",
        f"leakage on sout/co at 85 C ~{leak_a * 1e12:.0f} pA over a {tap_a * 1e9:.0f} nA tap: {100 * leak_a / tap_a:.2f} %",
        f"mirror mismatch ~{100 * sigma_mm:.0f} % sigma: the geometric mean of the two swap states cancels it (g x 1/g); an arithmetic mean would keep ~eps^2/2 = {100 * sigma_mm ** 2 / 2:.2f} % on average, more in the tail",
        f"systematic estimate {1 + err:.4f} against 1.000 +/- 1 %",
    ]


SWITCH_DECK = Path(__file__).with_name("switch_vth.sp")
EPS_OX_F_PER_M = 3.9 * 8.8541878128e-12


@cache
def switch_vth() -> dict[tuple[str, float], dict[str, float]]:
    """The kit model's threshold of S2A, S2B and S1 in their on state at every FET corner
    and -20/27/85 C (switch_vth.sp; the R/C corners use the typical FETs)."""
    from ...sim import runner
    from .block import Tile
    mod = Tile().blocks()["modulator"]
    p = mod.shift_v + mod.vref_v
    vals = dict(vrefp=p, vnsh=mod.shift_v, vdd=tech.VDD_V)
    for k, m in (("s2a", mod.s2_iin), ("s2b", mod.s2_p), ("s1", mod.switch)):
        vals |= {f"{k}_model": m.subckt, f"{k}_w": m.w, f"{k}_l": m.l}
    jobs = runner.grid_jobs("switch_vth", SWITCH_DECK, list(tech.fet_corners()),
                            list(tech.TEMPS_C), **vals)
    res = runner.run_checked(jobs, results.build_dir() / "sim" / "tile_derive", parallel=2,
                             progress=False, label="tile derive")
    return {(r.job.corner, r.job.temp_c): r.measures for r in res}


def packet_parts(corner: str, temp_c: float) -> dict[str, float]:
    """The packet Q = Cref(corner)*Vref + Q_sw by hand, in coulombs.

    Cref: the drawn MIM at the corner from the kit's ca and dw (tech.mim_c_f).  Vref: the
    tap ratio of the poly string times VDD (a ratio: the string's sheet cancels).  Q_sw:
    the switches' channel charge that leaves with the packet instead of returning to iin:
    while S2 is on its holes came from iin (the OTA supplies the node); when it opens,
    S2A's splits between iin and m2 (half lost: SP parks m2 at vrefp), S2B's between m2
    and p (all lost: S1 resets p), and S1's electrons left on p as it opens (half) are
    made good from iin at the next packet.  Channel charge Cox*W*L*(|Vgs| - |Vth|), Cox
    from the kit's toxe, Vth from the kit model at the switch's own levels
    (switch_vth.sp) at the corner's FETs."""
    from .block import Tile
    mod = Tile().blocks()["modulator"]
    fet = corner if corner in tech.fet_corners() else tech.typical_corner()
    vth = switch_vth()[(fet, temp_c)]
    vgs = {"s2a": mod.shift_v + mod.vref_v, "s2b": mod.shift_v + mod.vref_v,
           "s1": tech.VDD_V - mod.shift_v}
    cox = {"s2a": EPS_OX_F_PER_M / model_param("plowvt_model", "toxe") * 1e-12,
           "s2b": EPS_OX_F_PER_M / model_param("plowvt_model", "toxe") * 1e-12,
           "s1": EPS_OX_F_PER_M / model_param("nlowvt_model", "toxe") * 1e-12}
    dev = {"s2a": mod.s2_iin, "s2b": mod.s2_p, "s1": mod.switch}
    q = {k: cox[k] * dev[k].w * dev[k].l * (vgs[k] - abs(vth[f"vth_{k}"])) for k in dev}
    lost = {"s2a": 0.5, "s2b": 1.0, "s1": 0.5}
    return {"cref_f": mod.cref.c_at(corner), "vref_v": mod.vref_v,
            "q_sw_c": sum(lost[k] * q[k] for k in dev), "fclk_hz": mod.fclk_hz,
            **{f"q_{k}_c": q[k] for k in dev}, **{f"vth_{k}": vth[f"vth_{k}"] for k in dev}}


def full_scale_at(corner: str, temp_c: float) -> float:
    """The schematic's full scale by hand, (Cref(corner)*Vref + Q_sw)*fclk."""
    p = packet_parts(corner, temp_c)
    return (p["cref_f"] * p["vref_v"] + p["q_sw_c"]) * p["fclk_hz"]


def full_scale() -> tuple[float, list[str]]:
    """At every corner of the kit and -20/27/85 C; the estimate returned is the point
    furthest outside (or nearest to) the band: the R/C corners move the MIM."""
    from .block import Tile
    mod = Tile().blocks()["modulator"]
    from ... import spec
    row = {r.id: r for r in spec.load()}["full_scale"]
    lo, hi = row.min, row.max
    pts = {(c, t): full_scale_at(c, t) for c in tech.corners() for t in tech.TEMPS_C}
    worst = min(pts, key=lambda k: min(pts[k] - lo, hi - pts[k]))
    p27 = packet_parts("tt", 27.0)
    lines = [
        f"design: Cref*Vref*fclk = {fmt_eng(mod.cref_f, 'F')} * {mod.vref_v} V * "
        f"{fmt_eng(mod.fclk_hz, 'Hz')} = {fmt_eng(mod.full_scale_a, 'A')}; the MIM is drawn "
        f"{fmt_eng(mod.cref_wiring_f, 'F')} under it for p's wiring, so the schematic's "
        "packet is the drawn MIM plus the switches' charge",
        f"drawn Cref {mod.cref.m} x {mod.cref.w} um: " + ", ".join(
            f"{c} {mod.cref.c_at(c) * 1e15:.2f} fF" for c in (tech.typical_corner(),
                                                              *tech.rc_corners())) +
        " (kit parameters_cap_{nom,low,high}: ca x (w + dw)(l + dw))",
        f"switches' charge at tt 27 C: S2A {p27['q_s2a_c'] * 1e15:.2f} fC (half lost), S2B "
        f"{p27['q_s2b_c'] * 1e15:.2f} fC, S1 {p27['q_s1_c'] * 1e15:.2f} fC (half): Q_sw "
        f"{p27['q_sw_c'] * 1e15:.2f} fC = {100 * p27['q_sw_c'] / (p27['cref_f'] * p27['vref_v']):.1f} % "
        f"of the MIM's packet (Vth S2A {p27['vth_s2a']:.3f} V falls with temperature: more charge hot)",
        "schematic full scale (Cref(corner)*Vref + Q_sw)*fclk, -20 / 27 / 85 C:",
    ]
    for c in tech.corners():
        lines.append(f"  {c}: " + " / ".join(f"{pts[(c, t)] * 1e9:.3f}" for t in tech.TEMPS_C)
                     + " nA")
    lines += [
        f"the extreme: {worst[0]} {worst[1]:g} C at {fmt_eng(pts[worst], 'A')}: no single "
        "nominal Cref holds 3 nA +/- 10 % against the MIM's -14.5 %/+16 % -- a trim does "
        "(issue 27); post-layout p's wiring (~10 fF) adds ~+7 %",
    ]
    return pts[worst], lines


def end_to_end_error() -> tuple[float, list[str]]:
    """The user's error: quantisation/offset of the loop plus the path's gain error."""
    nl = 0.3          # % at 10 pA with 2^17 clocks (the nonlinearity row's analysis)
    path = 0.3        # % systematic path gain error (cal_path_gain's analysis, 85 C)
    est = nl + path
    return est, [f"loop: {nl} % of reading at 10 pA (2^17 clocks, zero-input offset removed)",
                 f"calibration path: the meter reads the tap, iin receives it x gain: {path} %",
                 f"sum {est} % against 1 %"]
