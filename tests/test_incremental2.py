"""Incremental second-order modulator (issue 14): the netlist and the shared cells, the
decimator (Python model = Verilog under Icarus, bit for bit, on transistor-level
bitstreams), whole conversions with the behavioural loop's agreement, the swings, the
rows from the hand analysis, the sign-off and the half-Cint2 fault; the kit's R/C corners
(issue 21) from make tile's own short forms."""
import sys
from pathlib import Path

import numpy as np
import pytest

from vufemtoamp import check, registry, spec
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.incremental2 import Incremental2, bench, behavioural, decimator, derive, hdl
from vufemtoamp.blocks.incremental2.conversion import Bias, run_points
from vufemtoamp.blocks.modulator import Modulator
from vufemtoamp.cells import packet
from vufemtoamp.results import Figure

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402

BLK = Incremental2()
CYCLES = 24
SIGNOFF_CURRENTS = (1e-9, 2.5e-9)   # the sign-off's post conversions, good and damaged alike


def _verdict(row_id, figs):
    row = next(r for r in spec.load() if r.id == row_id)
    return check.judge(row, [("incremental2", f.__dict__, {}) for f in figs])


def test_netlist_rules_and_the_modulators_input_stage():
    net = BLK.spice()
    assert ideal_elements(net) == []
    mos = [l for l in device_lines(net) if "fet_" in l]
    assert len(mos) > 120 and all(all(k in l for k in ("ad=", "as=", "pd=", "ps=")) for l in mos)
    # on the femtoampere node: the packet's S2A, the reset's RA (both p+ in the nwell at
    # vrefp, L = 2 um), the OTA gate and Cint1
    on_iin = [l.split()[0] for l in device_lines(net) if " iin " in f" {l} "]
    assert sorted(on_iin) == sorted(BLK.iin_devices)
    assert "\nXRA iin rstb mr1 vrefp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 " in net
    assert "\nXRP mr1 rst vrefp vrefp " in net
    # cells/packet.py with no prefix draws the modulator's own packet lines, in order
    m = Modulator()
    mod_lines = m.spice().splitlines()
    cell = packet.packet("iin", "q", m.cref, m.switch, m.s2_iin, m.s2_p, m.park)
    at = [mod_lines.index(l) for l in cell]
    # FB and SPN (NAND2: 4 devices each), S1, S2A, S2B, SP, CREF (2 units)
    assert at == sorted(at) and len(cell) == 4 + 1 + 2 + 4 + 1 + 2
    # stage 2 is the same circuit under its prefix; in the block both are gated by the
    # reset's run latch (FB a NAND3)
    for a, b in zip(cell, packet.packet("iin2", "q2", BLK.cr2, m.switch, m.s2_iin, m.s2_p,
                                        m.park, prefix="P2")):
        assert a.split()[0].replace("X", "XP2", 1) == b.split()[0]
        assert a.split()[5:] == b.split()[5:]
    assert "\nXFB_NC FB_m2 run vss vss " in net and "\nXP2FB_NC P2FB_m2 run vss vss " in net
    assert BLK.k_digital == 4 and BLK.k_q == 256 and BLK.cint2.m == 4


def test_decimator_python_equals_verilog(tmp_path):
    """Random bitstreams at three lengths: the Verilog's D equals decimator.py's, and
    decimator.py equals the closed form sum_k sum_{j<=k} d1[j] - K sum d2."""
    rng = np.random.default_rng(5)
    for m in (16, 64, 1024):
        convs = []
        for p1, p2 in ((0.0, 0.0), (1.0, 0.0), (0.0, 1.0), (0.3, 0.6), (0.97, 0.2)):
            b1 = (rng.random(m) < p1).astype(int)
            b2 = (rng.random(m) < p2).astype(int)
            convs.append(("".join(map(str, b1)), "".join(map(str, b2))))
            assert decimator.decimate(b1, b2, 256, 6) == 64 * int(np.cumsum(b1).sum() - 4 * b2.sum())
            # a trimmed K in fixed point: K = 4.25
            assert decimator.decimate(b1, b2, 272, 6) == int(64 * np.cumsum(b1).sum() - 272 * b2.sum())
        v = hdl.run_verilog(convs, 256, 6, tmp_path / f"m{m}")
        assert v == hdl.python_outputs(convs, 256, 6), m
        assert hdl.run_verilog(convs, 269, 6, tmp_path / f"t{m}") == hdl.python_outputs(convs, 269, 6)
    # a wrong K in the hardware is seen
    assert hdl.run_verilog(convs[3:4], 192, 6, tmp_path / "k3") != hdl.python_outputs(convs[3:4], 256, 6)


@pytest.fixture(scope="module")
def conversions(tmp_path_factory):
    root = tmp_path_factory.mktemp("inc2")
    pts = [(i, "tt", 27.0, None) for i in (0.0, 10e-12, 1e-9, 2.5e-9, bench.OVER_A)]
    conv = run_points(BLK, pts + [(0.0, "tt", 27.0, 0)], CYCLES, root)
    return conv, root


def test_conversions_model_agreement_and_verilog(conversions):
    """Whole transistor-level conversions (reset included, M = 64): the Verilog decimator
    reads every bitstream bit for bit as decimator.py; the behavioural loop fitted to them
    agrees within one quantisation step (K counts: x2[M]/a's window) at every point; the
    over-range input saturates stage 1."""
    conv, root = conversions
    h = bench.hdl_check(conv, BLK.k_q, BLK.k_frac_bits, root / "hdl")
    assert h["equal"], h
    inr = bench.in_range(conv)
    p = bench.fit(BLK, [c for c in inr if c.kcal is None])
    for a in bench.agreement(p, inr):
        assert abs(a["diff"]) <= BLK.k_digital, a
    # the outputs rise with the input (D = S2 - K*C2: offset, then gain)
    d = [c.d for c in inr if c.kcal is None]
    assert d == sorted(d) and d[-1] - d[0] > 64 * 0.7 * CYCLES * (CYCLES + 1) / 2 * 2.5e-9 / BLK.full_scale_a
    over = [c for c in conv if c.iin_a >= bench.OVER_A][0]
    assert over.bits1[1:] == "1" * (CYCLES - 1)
    # packet 1: the drawn MIM's Cref*Vref plus S2A's channel charge (+3..8 %, a gain)
    q_nom = BLK.cref.c_f * BLK.vref_v
    assert 1.02 * q_nom < p.q1_c < 1.10 * q_nom, p
    # OTA1's lag behind the ramp: positive, near the hand analysis (374 kOhm)
    assert 1e5 < p.r_lag_ohm < 1.2e6, p
    fs = p.q1_c * p.fclk_hz
    assert _row("inc2_full_scale").passes(fs), fs
    # the row moves with the MIM (hold tt+2extremes+rc): tt and the FET corners alone do
    # not cover it; with ll and hh beside them the same figure does
    v = _verdict("inc2_full_scale", [Figure("inc2_full_scale", fs, "A", c)
                                     for c in ("tt", "ss", "ff")])
    assert v.status == "FAIL" and "coverage" in v.why and "ll,hh" in v.why, v.why
    assert _verdict("inc2_full_scale", [Figure("inc2_full_scale", fs, "A", c)
                                        for c in ("tt", "ss", "ff", "ll", "hh")]).status == "PASS"


def test_k_trim_at_transistor_level(conversions):
    """The K trim on the block itself: at zero input comparator 1 never fires (its drawn
    offset), so the forced packet (pin kcal, clock 0) is an extra one: stage 2 counts
    M/K more and the decimator (bit1 | kcal) reads the same zero; K from the pair lies
    within one count of C2 (M/K = 6 here) of the loop's fitted b/a."""
    conv, _ = conversions
    z = next(c for c in conv if c.iin_a == 0 and c.kcal is None)
    f = next(c for c in conv if c.kcal == 0)
    assert z.bits1 == "0" * CYCLES and f.bits1 == "0" * CYCLES, (z.bits1, f.bits1)
    c2z, c2f = z.bits2.count("1"), f.bits2.count("1")
    p = bench.fit(BLK, [c for c in bench.in_range(conv) if c.kcal is None])
    assert abs((c2f - c2z) - CYCLES / p.k_analog) <= 1.5, (c2z, c2f, p.k_analog)
    k = BLK.k_q / (1 + (z.d - f.d) / (2 ** BLK.k_frac_bits * CYCLES)) / 2 ** BLK.k_frac_bits
    assert abs(k - p.k_analog) < p.k_analog ** 2 / CYCLES * 1.5, (k, p.k_analog)
    # the model's trim on the fitted loop at M = 1024 finds the loop's b/a within 2 %
    from dataclasses import replace
    for dk in (-0.05, 0.0, 0.05):
        pp = replace(p, q2_c=p.q2_c * (1 + dk))
        assert behavioural.k_trim(pp, 1024) / 64 == pytest.approx(pp.k_analog, rel=0.02), dk


def test_swings_power_and_the_half_capacitor_model(conversions):
    """Both integrators' swings inside the row at every input 0..FS (transistor level);
    power under 1 uW; the behavioural loop with Cint2 at half its units doubles vo2's
    excursion over 256 clocks (the planted fault's mechanism; on the damaged layout's
    extraction, 24 clocks at 1 nA and 2.5 nA, it grows 1.36x and stays under the row: LVS
    is what catches that fault, test_signoff_guard_and_the_half_cint2_fault)."""
    conv, _ = conversions
    vr = Bias().vrefp_v(BLK)
    figs = bench.swing_figures([c for c in conv if c.kcal is None], vr)
    assert len(figs) == 1 and 0.1 < figs[0].value < 0.35, figs
    for c in bench.in_range(conv):
        assert 0.3 < c.vo1_min_v and c.vo1_max_v < 1.05 and 0.3 < c.vo2_min_v and c.vo2_max_v < 1.05, c
        if c.iin_a == 1e-9:
            assert 0.3e-6 < 1.2 * c.ivdd_a < 1e-6, c
    p = bench.fit(BLK, [c for c in bench.in_range(conv) if c.kcal is None])
    i = [10e-12, 1e-9, 2.5e-9]
    good = behavioural.simulate(p, i, 256)
    half = behavioural.simulate(behavioural.with_caps(p, cint2_f=p.cint2_f / 2), i, 256)
    e_good = max(np.max(np.abs(np.r_[good.vo2_range] - p.th2_v)), 1e-6)
    e_half = np.max(np.abs(np.r_[half.vo2_range] - p.th2_v))
    assert e_half == pytest.approx(2 * e_good, rel=0.05)
    # the decimated output does not see it (the comparator reads vo2's sign)
    assert np.array_equal(good.d, half.d)


def test_rows_hand_analysis_and_nonlinearity(conversions):
    """Every release-3 row has its hand analysis; the spec procedure on the fitted loop
    at M = 1024 holds the nonlinearity row at tt (noise on, seed 1)."""
    rows = {r.id: r for r in spec.load() if r.id.startswith("inc2_")}
    e = registry.get("incremental2")
    assert set(rows) == set(e.derive) == {"inc2_clocks", "inc2_nonlinearity", "inc2_full_scale",
                                          "inc2_power", "inc2_swing", "inc2_area"}
    for rid, f in e.derive.items():
        v, lines = f()
        assert np.isfinite(v) and len(lines) >= 2, rid
    # the hand analysis: the cascade's quantisation at M = 1024 is K/2 counts; a single
    # loop's state at 10 pA is > 20x larger
    q = derive.quantisation_a(1024, 4, 3e-9)
    assert q == pytest.approx(11.4e-15, rel=0.01)
    assert derive.single_loop_state(10e-12 / 3e-9, 1024) * 3e-9 / (1024 * 1025 / 2) > 20 * q
    conv, _ = conversions
    p = bench.fit(BLK, [c for c in bench.in_range(conv) if c.kcal is None])
    nl = bench.nonlinearity(p, BLK.m_clocks)
    worst = float(np.max(np.abs(nl["err"]))) * 100
    assert len(nl["i_a"]) >= 25 and nl["i_a"][0] == pytest.approx(10e-12)
    assert 0.01 < worst < 0.5, worst


@pytest.fixture(scope="module")
def signed(tmp_path_factory, conversions):
    """The short sign-off: DRC on every checker, LVS, C and R+C extraction, and the post
    hook's 24-clock conversions at 1 nA and 2.5 nA on the C extraction (the schematic's
    are the `conversions` fixture's: the same subcircuit); the guard ring and the wells."""
    from dataclasses import asdict
    from pathlib import Path
    from vufemtoamp.blocks.modulator.signoff import guard_rows
    from vufemtoamp.results import BenchResult
    from vufemtoamp.signoff import flow
    from vufemtoamp.signoff.extract import View
    root = tmp_path_factory.mktemp("inc2_signoff")
    pre, post = {}, {}
    conv = [c for c in conversions[0] if c.iin_a in SIGNOFF_CURRENTS]

    def hook(netlist, view, out):
        if view == "pre":
            # the schematic's conversions (the fixture's), recorded as the schematic's
            r = BenchResult("incremental2_pre", bench.swing_figures(conv, 0.7, "pre"),
                            conditions=View("pre", netlist).conditions(),
                            data={"conversions": [asdict(c) for c in conv]})
        else:
            r = bench.post_layout(netlist, view, out, currents=SIGNOFF_CURRENTS, cycles=CYCLES)
        (pre if view == "pre" else post)["r"] = r
        return r
    rep = flow.signoff(BLK, root / "good", hook=hook, name="incremental2", write_results=False)
    rep.rows += guard_rows(Path(rep.files["gds"]), BLK)
    return rep, pre["r"], post["r"], root


def _half_cint2_rows(clean: Path, out: Path) -> list:
    """Cint2 drawn at half its units: half of its capm plates (the unit's size, one plate
    on vo2, the other side unlabelled: iin2) and their via3 removed from a copy of the
    GDS; then LVS against the unchanged netlist, and the C extraction's conversions held
    against the rows as the good block's are (the post view only)."""
    from vufemtoamp.signoff import extract, flow, lvs
    out.mkdir(parents=True, exist_ok=True)
    side = round(BLK.cint2.w * 1000)
    groups: dict = {}
    for pl in plant.mim_plates(clean, BLK.cell):
        if pl.box[2] - pl.box[0] == side and pl.labels == ("vo2",):
            groups.setdefault((pl.top, pl.bottom), []).append(pl)
    (cint2,) = groups.values()
    assert len(cint2) == BLK.cint2_units, groups
    gds = plant.remove_plates(clean, BLK.cell, cint2[: BLK.cint2_units // 2], out / "half.gds")
    rows = flow.lvs_rows(lvs.run_lvs(gds, BLK.cell, BLK.spice(), BLK.pins, out / "lvs"))
    ext = extract.run_magic(gds, BLK.cell, out / "extract_c", "c")
    net = extract.bench_netlist(ext, BLK.pins, allow_shorts=True)
    post = bench.post_layout(net, "post", out / "post", currents=SIGNOFF_CURRENTS, cycles=CYCLES)
    return rows + flow.netlist_rows(None, post, None, net) + flow.post_rows(None, post), post


def _conversions(result) -> list:
    """The conversions a BenchResult recorded in its data (lists back to tuples)."""
    from vufemtoamp.blocks.incremental2.conversion import Conversion
    return [Conversion(**{k: tuple(v) if isinstance(v, list) else v for k, v in c.items()})
            for c in result.data["conversions"]]


def _vo2_excursion_v(result) -> float:
    """vo2's largest distance from V(vrefp) over a result's in-range conversions (the
    swing row's figure is the larger of vo1's and vo2's: vo1 does not see Cint2)."""
    vr = Bias().vrefp_v(BLK)
    return max(max(abs(c.vo2_min_v - vr), abs(c.vo2_max_v - vr))
               for c in bench.in_range(_conversions(result)))


def test_signoff_guard_and_the_half_cint2_fault(signed):
    """DRC zero on every checker, LVS unique with properties, pins and junctions, both
    extractions, the guard ring and the wells on vrefp, and the post-layout swing and full
    scale inside their rows (the nonlinearity on the extraction is open: the next test).
    The planted fault, Cint2 drawn at half its units (two of its four plates removed from
    a copy of the signed GDS), fails LVS (2 devices short, their property errors).  The
    swing row does not catch it: on the damaged copy's extraction vo2 swings 294 mV
    against 217 mV on the good block's, at the same points (1 nA and 2.5 nA, 24 clocks),
    under the row's 350 mV (measured 2026-12-21; the row's figure, the larger of vo1's and
    vo2's, 0.294 V against 0.276 V; the generator-drawn fault of issue 14 read 396 mV, but
    it redrew the whole layout and moved vo1 too)."""
    rep, _, post, root = signed
    rows = {r.check: r for r in rep.rows}
    for k in ("DRC klayout_mr", "DRC klayout_fe", "DRC magic", "DRC own", "LVS netgen",
              "LVS properties", "LVS pins", "LVS devices", "LVS ad/as/pd/ps", "extract C",
              "extract R+C", "guard ring iin/vrefp", "well potential iin/vrefp"):
        assert rows[k].status == "PASS", rep.table()
    for rid in ("inc2_swing", "inc2_full_scale"):
        r = [r for r in rep.rows if r.check.startswith(f"post {rid}")]
        assert len(r) == 1 and r[0].status == "PASS", rep.table()
    bad_rows, bad_post = _half_cint2_rows(Path(rep.files["gds"]), root / "half")
    bad = {r.check: r for r in bad_rows}
    good_n = int(rows["LVS devices"].figure.split()[0])
    assert bad["LVS devices"].status == "FAIL", bad
    assert bad["LVS devices"].figure == f"{good_n - BLK.cint2_units // 2} drawn", bad
    assert bad["LVS properties"].status == "FAIL", bad
    swing = [r for k, r in bad.items() if k.startswith("post inc2_swing")]
    assert len(swing) == 1, bad
    e_good, e_bad = _vo2_excursion_v(post), _vo2_excursion_v(bad_post)
    assert e_bad > 1.2 * e_good, (swing, e_good, e_bad)


def test_packet_growth_schematic(signed):
    """OTA1's lag on the schematic: packet 1 grows by < 0.4 % from 1 nA to 2.5 nA (the
    bow it implies at 0.97 FS after calibration at 1 nA stays under 0.5 %)."""
    _, pre, _, _ = signed
    conv = _conversions(pre)
    g = bench.packet_growth(conv, BLK)
    assert 0 < g < 0.004, g


@pytest.mark.xfail(strict=True, reason="open: inc2_post_nonlinearity (spec/open.toml)")
def test_packet_growth_extracted(signed):
    """The same on the C extraction (open: 0.7 % measured, the nonlinearity row 0.99 %)."""
    _, _, post, _ = signed
    conv = _conversions(post)
    g = bench.packet_growth(conv, BLK)
    assert g > 0, g                       # measured: the lag grows the packet
    assert g < 0.004, g


@pytest.mark.xfail(strict=True, reason="open: inc2_area (spec/open.toml)")
def test_area_goal():
    """The issue's area goal, 0.008 mm^2, on the drawn block (open: 0.0172 mm^2)."""
    from vufemtoamp.layout.blockgen import area_um2
    a = area_um2(BLK.layout()) * 1e-6
    assert a > 0.004                      # a real layout was measured
    row = next(r for r in spec.load() if r.id == "inc2_area")
    assert row.passes(a), a


def _full_m():
    import json
    from pathlib import Path
    return json.loads((Path(__file__).parent / "cases" / "inc2_fullm_tt27.json").read_text())


def test_full_m_bitstreams_verilog_bit_exact(tmp_path):
    """The decimator's Verilog on two whole M = 1024 transistor-level conversions (tests/
    cases/inc2_fullm_tt27.json, 10 pA and 1 nA at tt 27 C): bit for bit decimator.py and
    the D stored with them; the 1 nA output is 1 nA's share of full scale within 1 %."""
    doc = _full_m()
    convs = [(c["bits1"], c["bits2"]) for c in doc["conversions"]]
    v = hdl.run_verilog(convs, BLK.k_q, BLK.k_frac_bits, tmp_path)
    assert v == hdl.python_outputs(convs, BLK.k_q, BLK.k_frac_bits) == [c["d"] for c in doc["conversions"]]
    lo, hi = doc["conversions"]
    p = behavioural.LoopParams(**doc["model_tt27"])
    u = (hi["d"] - lo["d"]) / 64 / decimator.denominator(1024)
    assert u == pytest.approx((hi["iin_a"] - lo["iin_a"]) / (p.q1_c * p.fclk_hz), rel=0.01)


@pytest.mark.xfail(strict=True, reason="open: inc2_fullm_agreement (spec/open.toml)")
def test_full_m_model_agreement():
    """The behavioural loop fitted on 24-clock conversions, run from each whole conversion's
    start state at M = 1024: within one quantisation step (K counts) of the transistor
    level (open: 10 pA +3, 1 nA -337 counts, 0.18 % of the reading: a gain the fit of short
    conversions does not pin down to the 20 ppm one count is at 1 nA)."""
    doc = _full_m()
    p = behavioural.LoopParams(**doc["model_tt27"])
    for c in doc["conversions"]:
        r = behavioural.simulate(p, [c["iin_a"]], c["cycles"], vo1_0=c["vo1_start_v"],
                                 vo2_0=c["vo2_start_v"])
        assert abs(int(r.d[0]) - c["d"]) / 64 <= BLK.k_digital, (c["iin_a"], int(r.d[0]), c["d"])


@pytest.mark.xfail(strict=True, reason="open: inc2_fullm_swing (spec/open.toml)")
def test_full_m_swing():
    """Both integrators inside the swing row over whole M = 1024 conversions (open: at
    10 pA comparator 1's latch set in phi2 at clock 648, an extra packet put vo1 at
    0.97 V and stage 2 at the edge of its range: vo2 0.305..1.016 V)."""
    row = next(r for r in spec.load() if r.id == "inc2_swing")
    for c in _full_m()["conversions"]:
        sw = max(abs(c[k] - 0.7) for k in ("vo1_min_v", "vo1_max_v", "vo2_min_v", "vo2_max_v"))
        assert sw > 0.1
        assert row.passes(sw), (c["iin_a"], sw)


@pytest.mark.xfail(strict=True, reason="open: inc2_clocks_3sigma (spec/open.toml)")
def test_clocks_hand_analysis_within_the_goal():
    """The clocks row by hand analysis at 3 sigma of the noise (the input's shot noise and
    the packets' kT/C over M/fclk, plus the quantisation): M <= 1024 at 10 pA.  It reads
    2048 (0.58 % at 3 sigma at M = 1024), where the spec procedure's three seeds read
    512/1024/1024 at tt/ss/ff: the goal is met by the procedure, not at 3 sigma."""
    from vufemtoamp.blocks.incremental2 import derive
    from vufemtoamp import spec
    row = next(r for r in spec.load() if r.id == "inc2_clocks")
    m, _ = derive.inc2_clocks()
    assert row.passes(m), m


# --- the kit's R/C corners (issue 21) --------------------------------------------------

def _row(rid):
    return next(r for r in spec.load() if r.id == rid)


def test_rc_corners_scale_the_caps_and_the_top_point():
    """The short form's corners are tt ss ff and the kit's R/C extremes; every MIM of the
    block moves with the kit's unit at the corner (1 at the FET corners, 38.41/44.94 at
    ll, 52.13/44.94 at hh) and the fit uses that corner's Cint1/Cint2; the top point moves
    with it and stays below the corner's full scale (2.5 nA is above ll's)."""
    from vufemtoamp import tech
    from vufemtoamp.blocks.incremental2.conversion import Caps, mim_scale
    assert bench.short_corners() == ["tt", "ss", "ff", "ll", "hh"]
    assert mim_scale(BLK, "ll") == pytest.approx(38.41 / 44.94, rel=2e-3)
    assert mim_scale(BLK, "hh") == pytest.approx(52.13 / 44.94, rel=2e-3)
    for c in tech.fet_corners():
        assert mim_scale(BLK, c) == 1.0 and bench.at_corner(2.5e-9, BLK, c) == 2.5e-9
    assert bench.at_corner(2.5e-9, BLK, "ll") == 2.14e-9 == bench.at_corner(2.5e-9, BLK, "hl")
    assert bench.at_corner(2.5e-9, BLK, "hh") == 2.9e-9 == bench.at_corner(2.5e-9, BLK, "lh")
    assert bench.at_corner(1e-9, BLK, "ll") == 1e-9
    for c in tech.rc_corners():
        assert bench.at_corner(2.5e-9, BLK, c) < 0.9 * derive.full_scale_at(c), c
    assert 2.5e-9 > derive.full_scale_at("ll")
    tt, ll = Caps.at(BLK, "tt"), Caps.at(BLK, "ll")
    assert tt.cint1_f == pytest.approx(BLK.cint1.c_f) and tt.cref_f == pytest.approx(BLK.cref.c_f)
    assert ll.cint1_f / tt.cint1_f == pytest.approx(mim_scale(BLK, "ll"))
    assert ll.cs2_f / ll.cint1_f == pytest.approx(BLK.cs2_units / BLK.cint1_units)


def test_full_scale_hand_analysis_at_the_rc_corners():
    """derive.inc2_full_scale: the drawn Cref at each R/C corner (the kit's MIM), the same
    Vref and injection share as at tt -- so the hand figure's ratio to tt is the kit's MIM
    ratio exactly; each stated against the transistor-level figure within 2 %.  The
    estimate is the worst corner (ll, outside the band), and the open list names the row,
    which is what lets `spec --derive` print OUTSIDE for it."""
    from vufemtoamp.blocks.incremental2.conversion import mim_scale
    from vufemtoamp.spec import open as open_list
    v, lines = derive.inc2_full_scale()
    for c in ("ll", "hh"):
        assert derive.full_scale_at(c) / derive.full_scale_at("tt") == pytest.approx(
            mim_scale(BLK, c), rel=1e-9)
        line = next(l for l in lines if l.strip().startswith(f"{c}:"))
        assert "transistor level" in line, line
        pct = float(line.split("the hand figure ")[1].split(" %")[0])
        assert abs(pct) < 2 and pct == pytest.approx(
            100 * (derive.full_scale_at(c) / derive.MEASURED_FS_A[c] - 1), abs=0.06), line
    assert derive.full_scale_at("tt") == pytest.approx(derive.MEASURED_FS_A["tt"], rel=1e-9)
    assert v == derive.full_scale_at("ll") and not _row("inc2_full_scale").passes(v)
    assert "inc2_full_scale" in {e.row for e in open_list.load()}


# make tile's own short forms (tests/cases/characterized.py): the R/C points are read from
# the run CI makes anyway, not simulated again here (tests/cases is on the path, above)
import characterized  # noqa: E402


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return characterized.get(tmp_path_factory)


def _figs(doc, view=None):
    return {(f["row"], f["corner"]): f["value"] for f in doc["figures"]
            if f.get("temp_c") == 27.0 and (view is None or f.get("view") == view)}


@pytest.mark.xdist_group("make_tile")
def test_rc_extremes_measured_by_the_short_forms(made):
    """`bench incremental2 --short` measures the four rows that move with the MIM at ll
    and hh (the top point moved); the full scale follows the kit's MIM, not tt: its ratio
    to tt lies between 1 and the MIM ratio (the packet's channel charge does not scale)
    and within 1.5 % of the MIM ratio; the hand analysis' transistor-level numbers are
    these.  The nonlinearity and the swing hold their rows there.  `signoff incremental2
    --short` fits the full scale on the C extraction at ll and hh: the packet node's
    wiring adds 0.15 .. 0.4 nA to each."""
    from vufemtoamp.blocks.incremental2.conversion import mim_scale
    doc = made.result("incremental2")
    pre = _figs(doc)
    for rid in ("inc2_clocks", "inc2_nonlinearity", "inc2_full_scale", "inc2_swing"):
        for c in ("tt", "ss", "ff", "ll", "hh"):
            assert (rid, c) in pre, (rid, c)
    conv = doc["data"]["conversions"]
    assert {c["iin_a"] for c in conv if c["corner"] == "ll"} == {10e-12, 1e-9, 2.14e-9}
    assert {c["iin_a"] for c in conv if c["corner"] == "hh"} == {10e-12, 1e-9, 2.9e-9}
    fs = {c: pre[("inc2_full_scale", c)] for c in ("tt", "ll", "hh")}
    s_ll, s_hh = mim_scale(BLK, "ll"), mim_scale(BLK, "hh")
    r_ll, r_hh = fs["ll"] / fs["tt"], fs["hh"] / fs["tt"]
    assert s_ll < r_ll < 0.9 and abs(r_ll / s_ll - 1) < 0.015, r_ll
    assert 1.1 < r_hh < s_hh and abs(r_hh / s_hh - 1) < 0.015, r_hh
    for c, v in fs.items():
        assert v == pytest.approx(derive.MEASURED_FS_A[c], rel=0.005), (c, v)
    for c in ("ll", "hh"):
        assert _row("inc2_nonlinearity").passes(pre[("inc2_nonlinearity", c)]), c
        assert 0.1 < pre[("inc2_swing", c)] and _row("inc2_swing").passes(pre[("inc2_swing", c)]), c
    post = _figs(made.result("incremental2_post"), "post")
    for c in ("ll", "hh"):
        assert 0.15e-9 < post[("inc2_full_scale", c)] - fs[c] < 0.4e-9, (c, post)
        assert post[("inc2_full_scale", c)] == pytest.approx(derive.MEASURED_POST_FS_A[c], rel=0.005)
        assert _row("inc2_swing").passes(post[("inc2_swing", c)]), (c, post)


@pytest.mark.xdist_group("make_tile")
@pytest.mark.xfail(strict=True, reason="open: inc2_rc_full_scale_ll (spec/open.toml)")
def test_rc_full_scale_ll_inside_the_row(made):
    """The full scale at ll (schematic) inside 2.7 .. 3.3 nA (open: 2.439 nA)."""
    v = _figs(made.result("incremental2"))[("inc2_full_scale", "ll")]
    assert 2e-9 < v < 4e-9                # a packet was fitted
    assert _row("inc2_full_scale").passes(v), v


@pytest.mark.xdist_group("make_tile")
@pytest.mark.xfail(strict=True, reason="open: inc2_rc_post_full_scale_hh (spec/open.toml)")
def test_rc_post_full_scale_hh_inside_the_row(made):
    """The full scale at hh on the C extraction inside 2.7 .. 3.3 nA (open: 3.516 nA)."""
    v = _figs(made.result("incremental2_post"), "post")[("inc2_full_scale", "hh")]
    assert 2e-9 < v < 4.5e-9
    assert _row("inc2_full_scale").passes(v), v


@pytest.mark.xdist_group("make_tile")
@pytest.mark.xfail(strict=True, reason="open: inc2_rc_clocks_hh (spec/open.toml)")
def test_rc_clocks_hh_within_the_goal(made):
    """The conversion clocks at hh (spec procedure, three seeds) within M <= 1024 (open:
    2048, 0.54 % at M = 1024)."""
    v = _figs(made.result("incremental2"))[("inc2_clocks", "hh")]
    assert v in bench.M_SWEEP_SHORT or v == bench.M_SWEEP_SHORT[-1] + 1
    assert _row("inc2_clocks").passes(v), v
