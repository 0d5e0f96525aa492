"""Hand analysis of the filter's spec rows (release 2, first milestone), written as code.

Kit numbers come from the kit by simulation (`probe.sp`: the slope factors of the loop
device at the bias, and the leakage of one drawn junction) or from the model files
(mismatch; the MIM's capacitance per corner, tech.mim_c_f), never from retyped constants.
`vufemtoamp spec --derive` prints them.

R/C corners (ll hh lh hl): the kit moves the MIM (area capacitance and edge growth) with
the FETs at tt; the filter has no resistor.  The three rows that move with C (cut-off
ratio, cut-off at 22.4 fA, lowest tracking Ib) are estimated for the silicon at tt and at
the R/C extremes, with the node's C = the drawn MIM at the corner's model value + the
wiring the design counts (c_lpf_f - c_drawn_f, which the kit does not move); the estimate
returned is the worst of the three (the row's margin).
"""
from __future__ import annotations

import math
from functools import cache
from pathlib import Path

from ... import results, tech
from ...spec.derive import global_param, phi_t
from .block import LogLpf

DECK = Path(__file__).with_name("probe.sp")
CORNERS = ("tt", "ss", "ff")
TEMPS = (-20.0, 27.0, 85.0)
IB_BRIEF_A = 22.4e-15          # brief: n = 1.37, phi_t = 26 mV, C = 0.1 pF -> 1 Hz
N_BRIEF = 1.37
TRACK_TOL = 0.25               # the cut-off row's band: "tracks" = within it
FLOOR_FACTOR = 10.0            # a tap is held when Ib >= 10 x the node's leakage
PAPER_AREA_UM2 = 12 * 24.35
COX_F_PER_UM2 = 8.4e-15        # LVT gate oxide ~4.1 nm (toxe of the kit model)


@cache
def kit(ibias: float = 1e-12) -> dict[tuple[str, float], dict]:
    """Slope factors n_g, n_s of the loop device at Id = ibias, and the leakage of one
    drawn junction of it at 0.5 V, for tt/ss/ff x -20/27/85 C (ngspice, runner)."""
    from ...sim import runner
    from .bench import slopes
    u = LogLpf().unit
    j = u.junctions()
    jobs = runner.grid_jobs("lpf_probe", DECK, list(CORNERS), list(TEMPS), model=u.subckt,
                            w=u.w, l=u.l, ad=j.ad_um2, pdj=j.pd_um)
    out = {}
    for r in runner.run_checked(jobs, results.build_dir() / "sim" / "lpf_derive",
                                parallel=2, progress=False, label="lpf derive"):
        ng, ns = slopes(r, ibias, phi_t(r.job.temp_c))
        out[(r.job.corner, r.job.temp_c)] = {"n_g": ng, "n_s": ns,
                                             "ijunc": r.measures["ijunc"]}
    return out


def path_junctions() -> dict[str, int]:
    """Drawn n+ junctions (drain/source terminals) on each sub-pA path, from the netlist:
    the I3 path (capacitor node ibc, and Ib1's path ib1 -> n2), the input path (iin -> n1)
    and the output path (n4 -> iout)."""
    nets = {"ibc": 0, "ib1": 0, "n2": 0, "iin": 0, "n1": 0, "n4": 0, "iout": 0}
    for line in LogLpf().spice().splitlines():
        p = line.split()
        if not p or not p[0].startswith("XM") or "fet" not in line:
            continue
        d, s = p[1], p[3]
        for n in (d, s):
            if n in nets:
                nets[n] += 1
    return {"tau": nets["ibc"] + nets["ib1"] + nets["n2"], "in": nets["iin"] + nets["n1"],
            "out": nets["n4"] + nets["iout"]}


def _ut_c() -> float:
    return phi_t(27.0) * LogLpf().c_lpf_f          # the silicon: drawn MIM + wiring


def _n27() -> tuple[float, float, float, float]:
    k = kit()
    ns = [k[(c, 27.0)]["n_s"] for c in CORNERS]
    ng = [k[(c, 27.0)]["n_g"] for c in CORNERS]
    return min(ns), max(ns), min(ng), max(ng)


def _c_mos_eff() -> float:
    """The two MOS capacitors (input and Ib1 nodes) as capacitance on the C_LPF node:
    each adds a pole at C_mos*n_g*Ut/Ib, a step's time constant grows by their sum."""
    b = LogLpf()
    c_mos = COX_F_PER_UM2 * b.mos_cap.w * b.mos_cap.l
    _, ns, _, ng = _n27()
    return 2 * c_mos * ng / ns


def _parasitic_factor(c_f: float | None = None) -> float:
    """tau(C alone)/tau(with the MOS-capacitor poles) for a node C (default c_lpf_f)."""
    return 1.0 / (1.0 + _c_mos_eff() / (c_f or LogLpf().c_lpf_f))


# --- R/C corners ------------------------------------------------------------------

def rc_points() -> tuple[str, ...]:
    """tt and the kit's R/C extremes (ll hh), where the C rows are estimated."""
    return (tech.typical_corner(),) + tuple(tech.rc_extremes())


def c_mim_f(corner: str) -> float:
    """The drawn C_LPF MIM (all units) at the corner's model value (tech.mim_c_f)."""
    from .bench import c_mim_f as of_block
    return of_block(LogLpf(), corner)


def c_node_f(corner: str, schematic: bool = False) -> float:
    """The capacitor node's C at a corner: the MIM at the corner's value plus, in silicon,
    the wiring the design counts (c_lpf_f - c_drawn_f: 16 fF, extraction); the schematic
    carries the MIM alone."""
    b = LogLpf()
    return c_mim_f(corner) + (0.0 if schematic else b.c_lpf_f - b.c_drawn_f)


def _rc_lines() -> list[str]:
    b = LogLpf()
    m, tt = b.clpf(), tech.typical_corner()
    secs = tech.kit_sections()
    fets = ", ".join(sorted({secs[c].fet for c in tech.rc_corners()}))
    kit = lambda c: (f"sw_cap_mim_ca {tech.corner_param(c, 'sw_cap_mim_ca') * 1e15:.3f} "
                     f"fF/um^2, dw {tech.corner_param(c, 'sw_cap_mim_dw') * 1e9:.0f} nm")
    out = [f"R/C corners (the kit's sky130.lib.spice; FETs {fets} at "
           f"{' '.join(tech.rc_corners())}, so n_s and the leakage are tt's): the drawn "
           f"MIM ({m.m} x {m.w} x {m.l} um) is {c_mim_f(tt) * 1e15:.1f} fF at {tt} ({kit(tt)})"]
    for c in tech.rc_extremes():
        k_sil = c_node_f(c) / c_node_f(tt)
        k_sch = (c_node_f(c, True) + _c_mos_eff()) / (c_node_f(tt, True) + _c_mos_eff())
        out.append(f"  {c}: {kit(c)} -> MIM "
                   f"{c_mim_f(c) * 1e15:.1f} fF ({c_mim_f(c) / c_mim_f(tt):.3f} x {tt}); "
                   f"silicon C {c_node_f(c) * 1e15:.1f} fF, C_corner/C_design {k_sil:.3f}: "
                   f"the held ratio (design C in its theory) x{1 / k_sil:.3f}; the "
                   f"schematic (MIM alone, + the MOS capacitors) x{1 / k_sch:.3f}")
    return out


def _worst(row_id: str, est: dict[str, float]) -> tuple[str, float]:
    from ...spec import load
    row = next(r for r in load(Path(__file__).with_name("spec.toml")) if r.id == row_id)
    c = min(est, key=lambda k: row.margin(est[k]))
    return c, est[c]


def _leak27() -> float:
    return max(v["ijunc"] for (c, t), v in kit().items() if t == 27.0)


def lpf_cutoff_ratio() -> tuple[float, list[str]]:
    k = kit()
    lines = ["n of nfet_01v8_lvt 0.42/20 at Id = 1 pA, source on 0.4 V (probe.sp):"]
    for c in CORNERS:
        lines.append(f"  {c}: " + ", ".join(f"{t:g} C n_g {k[(c, t)]['n_g']:.3f} n_s "
                                             f"{k[(c, t)]['n_s']:.3f}" for t in TEMPS))
    ns_lo, ns_hi, ng_lo, ng_hi = _n27()
    pf = _parasitic_factor()
    leak = path_junctions()["tau"] * _leak27()
    lines += [
        f"gate slope n_g {ng_lo:.2f}..{ng_hi:.2f} at 27 C against the brief's 1.37; the "
        f"capacitor sits on the loop's source node, so tau = n_s*Ut*C/Ib with n_s "
        f"{ns_lo:.3f}..{ns_hi:.3f}",
        f"two MOS capacitors (input and Ib1 nodes) slow a step: factor {pf:.3f}",
        f"leakage on the I3 path (ibc, ib1, n2: {path_junctions()['tau']} junctions) "
        f"{leak:.3g} A at 27 C adds to Ib in 1/tau: +{100 / FLOOR_FACTOR:.0f} % at the "
        f"lowest held tap (Ib = {FLOOR_FACTOR:g} x leakage)",
        f"cut-off over theory expected {pf:.2f}..{pf * (1 + 1 / FLOOR_FACTOR):.2f}: inside "
        f"1 +/- {TRACK_TOL:.0%}",
    ]
    lines += _rc_lines()
    c_d = LogLpf().c_lpf_f
    est = {c: c_d / (c_node_f(c) + _c_mos_eff()) * (1 + 0.5 / FLOOR_FACTOR)
           for c in rc_points()}
    worst, val = _worst("lpf_cutoff_ratio", est)
    lines.append("silicon estimate (theory on the design C, leakage at mid-band): "
                 + ", ".join(f"{c} {v:.3f}" for c, v in est.items()) + f"; worst {worst}")
    return val, lines


def lpf_fc_brief() -> tuple[float, list[str]]:
    ns = kit()[("tt", 27.0)]["n_s"]
    leak = path_junctions()["tau"] * _leak27()
    f_theory = IB_BRIEF_A / (2 * math.pi * ns * _ut_c())
    f_est = (IB_BRIEF_A + leak) / (2 * math.pi * ns * _ut_c()) * _parasitic_factor()
    ib_1hz = 2 * math.pi * ns * _ut_c()
    lines = [f"brief: tau = n*phi_t*C/Ib, n = {N_BRIEF}, phi_t = 26 mV, C = 0.1 pF -> 1 Hz "
             f"at Ib = {IB_BRIEF_A:g} A (tap 6 of the splitter at IREF = 22.4 nA)",
             f"this loop: n_s = {ns:.3f} (tt 27 C) -> {f_theory:.3f} Hz at {IB_BRIEF_A:g} A; "
             f"with the I3-path leakage {leak:.2g} A and the MOS-capacitor poles "
             f"{f_est:.3f} Hz",
             f"1 Hz needs Ib = 2*pi*n_s*Ut*C = {ib_1hz:.3g} A (IREF = {ib_1hz * 1e6:.3g} A at "
             f"tap 6)"]
    ut = phi_t(27.0)
    est = {c: (IB_BRIEF_A + leak) / (2 * math.pi * ns * ut * (c_node_f(c) + _c_mos_eff()))
           for c in rc_points()}
    worst, val = _worst("lpf_fc_brief", est)
    lines.append("with the MIM at the R/C corners (silicon C, " + ", ".join(
        f"{c} {c_node_f(c) * 1e15:.1f} fF" for c in rc_points()) + "): "
        + ", ".join(f"{c} {v:.3f} Hz" for c, v in est.items()) + f"; worst {worst}")
    return val, lines


def ib_mismatch_sigma() -> float:
    """sigma of Ib1/Ib2 when each is one copy of the tap through the brief's gate-shifted
    PMOS mirror (unit W/L = 1/4, sw_mm_vth0 of pfet_01v8_lvt): two output devices and
    the shared input, so the ratio carries two outputs' mismatch."""
    avt = global_param("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt") * 1e3
    sig_vt = avt / math.sqrt(1.0 * 4.0)
    ng = _n27()[3]
    return math.sqrt(2) * sig_vt / (ng * phi_t(27.0) * 1e3)


def lpf_dc_gain() -> tuple[float, list[str]]:
    avt = global_param("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt") * 1e3
    u = LogLpf().unit
    sig_vt = avt / math.sqrt(u.w * u.l)
    ng = _n27()[3]
    sig_dev = sig_vt / (ng * phi_t(27.0) * 1e3)
    sig_loop = 2 * sig_dev
    pj = path_junctions()
    leak = _leak27()
    ib = FLOOR_FACTOR * pj["tau"] * leak
    gain = ((ib - pj["in"] * leak) * (ib - (pj["tau"] - 2) * leak)
            / (ib * (ib + pj["tau"] * leak)) + pj["out"] * leak / ib)
    sm = ib_mismatch_sigma()
    return gain, [
        "Io = Iin*Ib1/Ib2 at DC (Eq. 14 with dV/dt = 0): the gain is Ib1/Ib2 times the "
        "loop's Is4*Is3/(Is1*Is2)",
        f"loop mismatch: sw_mm_vth0 (nfet lvt) {avt:.2f} mV*um on {u.w}/{u.l} um -> "
        f"{sig_vt:.2f} mV, {100 * sig_dev:.1f} % per device; four devices: "
        f"{100 * sig_loop:.1f} % sigma",
        f"Ib1/Ib2 from two gate-shifted PMOS mirror copies (1/4 um units): "
        f"{100 * sm:.1f} % sigma, a DC gain error of the same size (Monte Carlo of the "
        f"bench holds the loop part; the copies are the tile's)",
        f"leakage ({leak:.2g} A per junction, 27 C): input path {pj['in']}, I3 path "
        f"{pj['tau']}, output {pj['out']} junctions -> gain {gain:.3f} at the lowest "
        f"held Ib ({ib:.2g} A)",
        f"limit 1 +/- 25 %: {0.25 / sig_loop:.1f} sigma of the loop's own mismatch; the "
        f"copies need W*L >= {4.0 * (sm / 0.05) ** 2:.0f} um^2 per PMOS unit for 5 % sigma "
        f"(the tile's Ib distribution, REPORT.md)",
    ]


def lpf_lowest_ib() -> tuple[float, list[str]]:
    pj = path_junctions()
    lines = []
    pf = _parasitic_factor()
    for t in TEMPS:
        leak = max(v["ijunc"] for (c, tt), v in kit().items() if tt == t)
        lines.append(f"{t:g} C: {leak:.3g} A per junction, I3 path {pj['tau']} junctions "
                     f"{pj['tau'] * leak:.3g} A -> lowest tracking Ib "
                     f"{pj['tau'] * leak / ((1 + TRACK_TOL) / pf - 1):.3g} A")
    leak = pj["tau"] * _leak27()
    pf = _parasitic_factor()
    est = leak / ((1 + TRACK_TOL) / pf - 1)
    lines += ["1/tau = (Ib + I_leak)/(n_s*Ut*C), times the MOS-capacitor factor pf: the "
              "cut-off leaves the band when pf*(1 + I_leak/Ib) = 1.25, at "
              "Ib = I_leak/(1.25/pf - 1)",
              f"estimate {est:.3g} A at 27 C (pf {pf:.3f}); the paper's 3.5 fA needs the "
              f"path below {3.5e-15 * (1.25 / pf - 1):.2g} A, about two minimal junctions "
              f"of this kit (the I3 path has {pj['tau']})"]
    # at an R/C corner the ratio starts from C_design/(C_corner + C_mos) instead of pf: a
    # C low (ll) leaves less of the band to the leakage
    c_d = LogLpf().c_lpf_f
    k = {c: c_d / (c_node_f(c) + _c_mos_eff()) for c in rc_points()}
    ests = {c: (leak / ((1 + TRACK_TOL) / v - 1) if v < 1 + TRACK_TOL else float("inf"))
            for c, v in k.items()}
    worst, val = _worst("lpf_lowest_ib", ests)
    lines.append("with the MIM at the R/C corners (silicon C): the ratio before leakage "
                 + ", ".join(f"{c} {v:.3f}" for c, v in k.items()) + " -> lowest tracking Ib "
                 + ", ".join(f"{c} {v:.3g} A" for c, v in ests.items()) + f"; worst {worst}")
    return val, lines


def lpf_area() -> tuple[float, list[str]]:
    from ...layout.blockgen import area_um2
    b = LogLpf()
    a = area_um2(b.layout())
    m = b.clpf()
    mim_um2 = m.m * (m.w + 2 * 0.14) * (m.l + 2 * 0.14)
    return a * 1e-6, [
        f"generated layout (blockgen, guard rings included): {a:.0f} um^2; the paper: "
        f"{PAPER_AREA_UM2:.0f} um^2 (12 x 24.35 um, 0.35 um CMOS)",
        f"the MIM alone: {m.m} x {m.w} x {m.l} um capm at "
        f"{tech.MIM_CA_F_PER_UM2 * 1e15:.0f} fF/um^2 = {mim_um2:.0f} um^2 with its met3 "
        f"enclosure; the n+ guard ring at vnsh and the p+ ring around it "
        f"(~{2 * 1.5:.0f} um each side) and four 20 um loop devices set the rest",
    ]
