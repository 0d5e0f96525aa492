"""Modulator (issue 5): netlist rules, leakage floor and its fault, short transients
with the behavioural model's agreement, and the paper's noise method (short forms)."""
import sys
from pathlib import Path

import numpy as np
import pytest

from vufemtoamp import check, gen, registry, spec
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.modulator import bench as mb
from vufemtoamp.blocks.tile import bench as tb
from vufemtoamp.blocks.modulator import Modulator, from_params
from vufemtoamp.params import TileParams
from vufemtoamp.results import Figure

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402

MOD = Modulator()
FLOOR_LIMIT_A = 100e-15


def test_netlist_is_transistors_and_mims_only():
    net = MOD.spice()
    assert ideal_elements(net) == []
    mos = [l for l in device_lines(net) if "fet_" in l]
    assert len(mos) > 60 and all(all(k in l for k in ("ad=", "as=", "pd=", "ps=")) for l in mos)
    # every device on the integrator node is the one switch, the OTA gate and Cint
    on_iin = [l.split()[0] for l in device_lines(net) if " iin " in f" {l} "]
    assert sorted(on_iin) == sorted(MOD.iin_devices)
    assert MOD.pins == ("vdd", "vss", "vnsh", "vrefp", "ibias", "clk", "iin", "vo", "bit")


def test_factory_and_registry():
    p = TileParams(cint_f=300e-15, cref_f=50e-15)
    m = from_params(p)
    assert (m.cint_f, m.cref_f) == (300e-15, 50e-15)
    assert registry.get("modulator").factory is from_params
    assert registry.get("modulator").bench is mb.bench
    assert registry.get("tile").bench is tb.bench
    assert registry.get("modulator").post_layout is mb.post_layout
    # the layout draws the integrator node inside an n+ tap ring in an nwell ring on
    # vrefp (issue 17), Cint/Cref as one pair, S2's middle node m2 and p in the zone
    h = MOD.layout_hints()
    assert h.guard == ("iin", "vrefp") and h.guard_kind == "ntap"
    assert ("CINT", "CREF") in h.mim_pairs and {"p", "m2"} <= set(h.zone_nets)
    # S2's T-switch: S2A on iin and S2B/SP in the nwell on vrefp; no floor-sign junction
    net = MOD.spice()
    assert "\nXS2A iin g2b m2 vrefp " in net and "\nXSP m2 spg vrefp vrefp " in net
    assert "XSJ " not in net


def _floor_verdict(floors, row_id="leakage_floor"):
    row = next(r for r in spec.load() if r.id == row_id)
    figs = [("modulator", Figure(row_id, f.value_a, "A", f.corner, f.temp_c).__dict__, {})
            for f in floors]
    return check.judge(row, figs)


FLOOR_85_LIMIT_A = 20e-15


def test_floor_rows_guarded_input_and_well_fault_fails(tmp_path):
    """Issue 17: both floor rows PASS at tt/ss/ff (the op at the OTA's own level), the
    85 C ramp agrees with the op; the planted fault -- S2's nwell (the guard's well) on
    vss instead of vrefp -- FAILS the 85 C row (and the 27 C one).  The fault is planted
    on a copy of the emitted netlist (issue 39): the body of S2A, S2B and SP moved from
    vrefp to vss, run on the floor bench's own jobs (floor_jobs' netlist)."""
    from vufemtoamp.blocks.modulator.floor import floor_jobs, floor_of
    from vufemtoamp.sim import runner
    good = mb.run_floor(MOD, ["tt", "ss", "ff"], [27.0, 85.0], tmp_path)
    (ramp,) = mb.run_floor(MOD, ["tt"], [85.0], tmp_path, ramp_s=0.02, tag="r")
    bad = MOD.spice()
    for inst in ("XS2A", "XS2B", "XSP"):
        bad = plant.set_node(bad, inst, 3, "vss")           # the body: S2's nwell
    jobs = floor_jobs(MOD, ["tt", "ss", "ff"], [85.0], tag="vss", netlist=bad)
    fault = [floor_of(r, MOD) for r in runner.run_checked(jobs, tmp_path, label="floor vss")]
    for f in good:
        # the floor is G*Vos: S2A (drain junction + channel) is the whole of it, of Vos's sign
        s2a = f.per_device_a["S2A drain junction"] + f.per_device_a["S2A channel"]
        assert f.i_net_a == pytest.approx(s2a, rel=0.02, abs=0.5e-18), f
        assert abs(f.vos_v) < 5e-3 and f.a_ota > 300, f
        if f.temp_c == 85.0:
            assert 0 < f.i_net_a * np.sign(f.vos_v) < FLOOR_85_LIMIT_A, f
            # the wells' junctions load vrefp (pA), never iin
            assert f.on_vrefp_a and min(f.on_vrefp_a.values()) > -1e-15, f
            assert f.i_vrefp_a > 100 * abs(f.i_net_a), f
        else:
            assert abs(f.i_net_a) < 0.01 * FLOOR_LIMIT_A, f
    # the input-open ramp agrees with the op's node current at 85 C
    tt85 = next(f for f in good if (f.corner, f.temp_c) == ("tt", 85.0))
    assert ramp.i_ramp_a == pytest.approx(tt85.i_net_a, rel=0.1), ramp
    assert _floor_verdict([f for f in good if f.temp_c == 27.0]).status == "PASS"
    assert _floor_verdict([f for f in good if f.temp_c == 85.0], "leakage_floor_85c").status == "PASS"
    # fault: the well on vss forward-biases S2A's p+ drain (0.7 V): the 85 C row fails
    v = _floor_verdict(fault, "leakage_floor_85c")
    assert v.status == "FAIL" and "out of limit" in v.why, v
    assert all(f.per_device_a["S2A drain junction"] > 1e-9 for f in fault), fault


def test_ota_offset_and_loop_margin(tmp_path):
    """Issue 17's offset study: M5 at the loads' current density takes the OTA's
    systematic offset at fs 85 C (+2.9 mV with M5 2 x 1/2) to a few tenths of a mV, and
    the second stage's 6 units keep the integrator loop's phase margin (8..10 deg before;
    at M5 2 x 0.5/4 the loop had none and the fs 27 C input-open ramp rang, -378 fA
    against an op of +0.5 aA)."""
    from vufemtoamp.blocks.modulator.stability import run_loop
    assert MOD.ota_stage2_units == 6 and MOD.ota_second.l == 4.0
    (fs85,) = mb.run_floor(MOD, ["fs"], [85.0], tmp_path, tag="fs")
    assert abs(fs85.vos_v) < 1e-3, fs85          # +0.53 mV measured (was +2.94)
    (fs27,) = mb.run_floor(MOD, ["fs"], [27.0], tmp_path, ramp_s=0.02, tag="fs27")
    # the ramp (the loop running free for 20 ms) reads the op's aA: no ringing
    assert abs(fs27.i_ramp_a - fs27.i_net_a) < 0.1e-15, fs27
    for lp in run_loop(MOD, [("fs", 27.0), ("fs", 85.0)], tmp_path / "loop"):
        assert lp.cint_f == pytest.approx(MOD.cint.c_f, rel=0.05), lp
        assert 20.0 < lp.pm_deg < 90.0 and lp.peak_db < 8.0, lp
        assert 100e3 < lp.fu_hz < 2e6, lp


def test_vnsh_short_fails_the_packet(tmp_path):
    """The brief's fault 'Vnsh shorted to ground': the floor no longer sees vnsh (S2's
    middle node is parked at vrefp), but the packet becomes Cref*V(vrefp), 2.3x: a
    0.9 FS input reads ~0.4 FS and the modulator's full-scale figure leaves its band."""
    from vufemtoamp.blocks.modulator.post import BLOCK_LIMITS
    i = 0.9 * MOD.full_scale_a
    (c,) = mb.run_transients(MOD, [i], 16, ["tt"], [27.0], tmp_path, bias=mb.Bias(vnsh_v=0.0))
    T = 1 / MOD.fclk_hz
    q = (i * c.cycles * T + MOD.cint.c_f * (c.vo_end_v - c.vo_start_v)) / max(c.count, 1)
    fs = q * MOD.fclk_hz
    assert fs > BLOCK_LIMITS["modulator_full_scale"]["max"] * 1.5, (fs, c)
    assert c.count < 0.6 * c.cycles, c


def test_transients_model_agreement_and_procedure(tmp_path):
    # the brief's currents and one near full scale: the packet line (issue 32) needs two
    # currents with >= 3 packets each (10 pA and 100 pA carry 0..2 in 64 clocks)
    conversions = mb.run_transients(MOD, mb.BRIEF_CURRENTS + [mb.near_fs_a(MOD, "tt")], 64,
                                    ["tt"], [27.0], tmp_path)
    c = {x.iin_a: x for x in conversions}
    # the schematic's packet: the drawn MIM (no wiring on p) plus S2A's channel charge,
    # +3.7..7.6 % (issue 17's long-channel switch): between fs and 1.1 fs
    fs = MOD.full_scale_drawn_a
    for i in (10e-12, 100e-12, 1e-9):
        x = c[i]
        assert not x.over_range
        # the count is the input's share of full scale within one count (and quantisation)
        assert i / (1.1 * fs) * x.cycles - 1.5 <= x.count <= i / fs * x.cycles + 1.5, x
        # count plus the integrator residue (nominal packet Cref*Vref): within the packet's
        # gain error, +5.2 % at tt 27 C since issue 17 (S2A's L = 2 um channel charge,
        # 1.55 fC measured by the fit below; a gain the one-point calibration removes).
        # Each counted packet carries that error whole: at 10 pA (0 or 1 packet in 64
        # clocks) it is ~20 % of the input charge when the one packet falls inside the
        # window.  Whether it does depends on the first decision off the reset level, which
        # sits Vos above the threshold: with the OTA's systematic +0.7 mV (before the
        # offset study) no packet came in the window (10.31 pA read), at +0.15 mV one does
        # (count 1, 8.02 pA read; 10.3 pA with the fitted packet).  So the bound at 10 pA
        # holds the count's share with the packet's own bound (8 %, asserted below).
        q_nom = MOD.cref.c_f * MOD.vref_v
        tol = (0.08 * i + 0.08 * x.count * q_nom / (x.cycles / MOD.fclk_hz) if i < 50e-12
               else 0.07 * i)
        assert abs(x.i_residue_a - i) <= tol, x
        # input node: held near V(vrefp); packets dip it briefly, never below Vnsh
        assert 0.4 < x.viin_min_v and x.viin_max_v < 0.75
    assert c[4e-9].over_range and c[4e-9].count >= 63
    # the model from these conversions and the tt floor op (no ramp)
    (tt,) = mb.run_floor(MOD, ["tt"], [27.0], tmp_path / "floor")
    p = mb.loop_params(MOD, conversions, tt.i_net_a, tt.a_ota)
    # packet within 8% of Cref*Vref (S2A's channel charge: +5.2 %), threshold near V(vrefp)
    assert abs(p.q_extra_c) < 0.08 * MOD.cref.c_f * MOD.vref_v
    assert abs(p.threshold_v - 0.7) < 0.1
    for a in mb.model_agreement(p, conversions):
        assert abs(a["count_model"] - a["count_tran"]) <= 1, a
        assert a["over_model"] == a["over_tran"], a
    # the spec procedure on this loop: zero-input count, one-point gain, the row's limit;
    # the floor (aA at 27 C, G*Vos) is below one count over the conversion
    nl = mb.nonlinearity(p, short=True)
    # (0, or the one start-up decision on the reset level)
    assert nl["strict"].count_zero <= 1 and nl["pedestal"].count_zero > 100
    f = mb.nonlinearity_figure(MOD, nl, "tt", 27.0)
    # the block alone on ideal references: its own figure, not the row's (the row is the
    # whole tile's, bench tile; issue 32), held in its sign-off to the row's limit
    assert f.row == "modulator_nonlinearity" and 0 < f.value < 0.5, f
    from vufemtoamp.blocks.modulator.post import BLOCK_LIMITS
    assert BLOCK_LIMITS["modulator_nonlinearity"]["max"] == \
        next(r for r in spec.load() if r.id == "nonlinearity").max


def test_noise_paper_method(tmp_path):
    n = mb.run_noise(MOD, 1e-12, 0.03, tmp_path)
    # integrated white current noise: -20 dB/dec within 3 dB/dec
    assert n.slope_db_dec == pytest.approx(-20.0, abs=3.0), n.slope_db_dec
    # level: the trnoise density from .noise, integrated on Cint, within 2 dB
    assert abs(n.level_ratio_db) < 2.0, n.level_ratio_db
    # .noise's input-referred white level is of the order of 2qI (sky130's weak-inversion
    # channel noise model gives less than full shot noise: reported, bounded here)
    assert 0.05 < n.si_noise_a2hz / n.si_shot_a2hz < 2.0


def test_signoff_drc_lvs_guard_and_post_floor(tmp_path):
    """Short sign-off: DRC on every checker, LVS, extraction, the guard ring, and the
    post-layout floor op at tt 85 C (the CLI's sign-off adds ss/ff, 27 C, the ramps and
    the transients); the guard ring and the wells proven on vrefp, and the planted
    fault (the wells' net vrefp shorted to vss, on a copy of the GDS) failing the well
    check."""
    from functools import partial
    from pathlib import Path
    from vufemtoamp.blocks.modulator.signoff import guard_rows
    from vufemtoamp.layout.guard import well_potential_check
    from vufemtoamp.signoff import flow
    hook = partial(mb.post_layout, corners=("tt",), temps=(85.0,), transients=False,
                   ramp=False)
    rep = flow.signoff(MOD, tmp_path, hook=hook, name="modulator", write_results=False)
    rep.rows += guard_rows(Path(rep.files["gds"]), MOD)
    assert rep.passed, rep.table()
    checks = [r.check for r in rep.rows]
    assert {"DRC klayout_mr", "DRC magic", "LVS netgen", "LVS properties", "LVS unit sizes",
            "LVS pins", "guard ring iin/vrefp", "well potential iin/vrefp"} <= set(checks)
    assert any(c.startswith("post leakage_floor_85c tt") for c in checks), checks
    # the planted fault, on a copy of the signed-off GDS (issue 39): a met1 bridge from
    # vrefp to vss (plant.short_nets) puts the wells' taps on vss too; the clean GDS passes
    gds = Path(rep.files["gds"])
    assert well_potential_check(gds, MOD.cell, "iin", "vrefp").ok
    bad = plant.short_nets(gds, MOD.cell, "vrefp", "vss", tmp_path / "vss.gds")
    w = well_potential_check(bad, MOD.cell, "iin", "vrefp")
    assert not w.ok and "vss" in w.why, w


# --- the kit's R/C corners (issue 21) ------------------------------------------------

def test_rc_corners_floor_op_unmoved_and_loop_margin(tmp_path):
    """Why the short form runs no R/C floor and what it runs instead: the floor op at ll
    and hh is tt's (DC: FETs as tt, no resistor in the block, the MIMs carry none), and
    the integrator loop (Cc and Cint are MIMs) keeps its margin at ll and hh with Cint
    read at the corner's MIM value (the kit's ll/hh sections are really applied)."""
    from vufemtoamp import tech
    from vufemtoamp.blocks.modulator.stability import run_loop
    plan = mb.short_points()
    assert plan["floor"] == ["tt", "ss", "ff"] and plan["rc"] == list(tech.rc_extremes())
    assert {"ll", "hh"} <= set(plan["loop"]) and {"ll", "hh"} <= set(plan["conversions"])
    fl = {f.corner: f for f in mb.run_floor(MOD, ["tt", "ll", "hh"], [27.0], tmp_path)}
    for c in ("ll", "hh"):
        assert fl[c].i_net_a == pytest.approx(fl["tt"].i_net_a, rel=1e-3, abs=1e-21), fl[c]
        assert fl[c].a_ota == pytest.approx(fl["tt"].a_ota, rel=1e-3), fl[c]
        assert fl[c].vos_v == pytest.approx(fl["tt"].vos_v, abs=1e-6), fl[c]
    loops = {lp.corner: lp for lp in run_loop(MOD, [("ll", 27.0), ("hh", 27.0)], tmp_path / "loop")}
    for c, lp in loops.items():
        # 153.6 / 208.5 fF: the MIM at the corner, not tt's 179.7 fF
        assert lp.cint_f == pytest.approx(MOD.cint.c_at(c), rel=0.02), lp
        assert 25.0 < lp.pm_deg < 90.0 and lp.peak_db < 8.0, lp    # 31.7 / 32.1 deg measured
    assert loops["ll"].fu_hz > loops["hh"].fu_hz                    # smaller Cc and Cint


def test_rc_corners_packet_and_nonlinearity(tmp_path):
    """The short form's R/C points (ll, hh 27 C: 1 nA and 0.9 of the corner's drawn-MIM
    full scale, 32 clocks, bench.rc_currents): the fitted packet moves with the kit's MIM
    (unit 38.41 / 52.13 fF against 44.94 fF at tt; S2A's channel charge does not move,
    so within a few %), the model agrees with the transistor count, and the nonlinearity
    row (spec procedure, range to 97 % of ll's own full scale) holds at both."""
    from vufemtoamp import tech
    unit = {c: tech.mim_c_f(4.59, 4.59, c) for c in ("tt", "ll", "hh")}
    assert unit["ll"] == pytest.approx(38.41e-15, rel=1e-3) and unit["hh"] == pytest.approx(52.13e-15, rel=1e-3)
    pts = [(c, 27.0, i) for c in ("tt", "ll", "hh") for i in mb.rc_currents(MOD, c)]
    conv = mb.run_points(MOD, pts, 32, tmp_path)
    p, figs = {}, []
    for c in ("tt", "ll", "hh"):
        cc = [x for x in conv if x.corner == c]
        assert all(not x.over_range and x.count >= 3 for x in cc), cc
        p[c] = mb.loop_params(MOD, cc)
        # the loop's Cint is the idle clocks' (the conversions' own), the drawn MIM at the
        # corner within 0.02 % (179.764 against 179.741 fF at tt; pytest's hidden 1e-12
        # absolute tolerance had passed any two capacitances, issue 50); Cref is the drawn
        assert p[c].cint_f == pytest.approx(MOD.cint.c_at(c), rel=1e-3)
        assert p[c].cref_f == pytest.approx(MOD.cref.c_at(c), rel=1e-9)
        for a in mb.model_agreement(p[c], cc):
            assert abs(a["count_model"] - a["count_tran"]) <= 1 and not a["over_model"], (c, a)
        nl = mb.nonlinearity(p[c], short=True)
        figs.append(mb.nonlinearity_figure(MOD, nl, c, 27.0, row="nonlinearity"))
        assert 0 < figs[-1].value < 0.5, figs[-1]           # tt 0.073, ll 0.166, hh 0.070 %
    q = {c: x.q_nominal_c + x.q_extra_c for c, x in p.items()}
    # 0.8605 / 1.1524 measured against the MIM's 0.8547 / 1.1600
    for c in ("ll", "hh"):
        assert q[c] / q["tt"] == pytest.approx(unit[c] / unit["tt"], rel=0.03), (c, q)
        # the extra over Cref(corner)*Vref is S2A's channel charge, as at tt (1.42/1.47/1.48 fC)
        assert p[c].q_extra_c == pytest.approx(p["tt"].q_extra_c, rel=0.15), (c, p[c])
    # ll's full scale (2.45 nA) is below 2.9 nA: its range ends at 97 % of it.  The full
    # scale is the packet at full scale (the line q0 + s*I at I = FS, issue 32): within a
    # few tenths of a % of the intercept's q0*fclk (the packet grows ~0.1 %/nA)
    fs_ll = p["ll"].full_scale_fit_a
    assert fs_ll == pytest.approx(q["ll"] * MOD.fclk_hz, rel=0.005) and 2.2e-9 < fs_ll < 2.6e-9
    assert mb.span_top_a(p["ll"]) == pytest.approx(0.97 * fs_ll) and mb.span_top_a(p["hh"]) == 2.9e-9
    # the row, with these figures and FET extremes beside them: PASS; without ll/hh: FAIL
    row = next(r for r in spec.load() if r.id == "nonlinearity")
    fet = [Figure("nonlinearity", 0.1, "%", c, 27.0) for c in ("ss", "ff")]
    held = [("modulator", f.__dict__, {}) for f in figs + fet]
    assert check.judge(row, held).status == "PASS"
    v = check.judge(row, [h for h in held if h[1]["corner"] not in ("ll", "hh")])
    assert v.status == "FAIL" and "ll" in v.why, v


def test_rc_extracted_caps_and_hand_analysis():
    """The post-layout hook's caps at ll: the extraction's MIMs at the corner's model
    value, its wiring unmoved (tests/cases/modulator_extracted_caps.spice); the hand
    analysis names the R/C corners (the range to 97 % of ll's own full scale) and stays
    inside the row."""
    from pathlib import Path
    from types import SimpleNamespace
    from vufemtoamp import tech
    from vufemtoamp.blocks.modulator import derive
    from vufemtoamp.blocks.modulator.post import POST_RC
    from vufemtoamp.signoff.mimcaps import caps
    cases = Path(__file__).with_name("cases")
    net = cases / "modulator_extracted_caps.spice"
    sch = SimpleNamespace(cell="vfa_modulator", pins=Modulator().pins,
                          spice=lambda: (cases / "modulator_extracted_caps_schematic.spice").read_text())
    tt, ll = caps(net, sch), caps(net, sch, "ll")
    assert ll["cint_mim_f"] == pytest.approx(2 * tech.mim_c_f(4.85, 4.85, "ll"))
    assert ll["cref_mim_f"] == pytest.approx(tech.mim_c_f(4.85, 4.85, "ll"))
    assert ll["cint_mim_f"] / tt["cint_mim_f"] == pytest.approx(0.855, abs=0.01)
    for k in ("c_int_wiring_f", "c_p_fixed_f", "c_p_vo_f", "c_iin_f"):
        assert ll[k] == tt[k], k
    assert POST_RC == ("ll",)
    est, why = derive.nonlinearity()
    text = "\n".join(why)
    assert 0 < est < 0.5
    assert any(l.startswith("ll:") and "97 % of its own FS" in l for l in why), text
    assert any(l.startswith("hh:") for l in why) and "Cint*Vswing/(N*Cref*Vref)" in text
