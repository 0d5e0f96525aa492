"""`make tile` on the tile the user gets (issue 16 item 1, issue 11): the short
characterization and the sign-off run once (tests/cases/characterized.py, what the
Makefile's `tile` target runs) and every test here reads what they measured.

Held here, on that one run:
  * every spec row measured and PASS (the open list's rows excepted, which must FAIL),
    the datasheet with no row "not measured" and no plot "not generated yet", a progress
    line per stage with the time left;
  * the sign-off: layout checks, DRC on every checker, LVS, both extractions and the
    post-layout rows (floor, power, full scale at tt 27 C on the C extraction);
  * whole-tile conversions (1 nA in; the splitter tap through the calibration path),
    power split by block, the calibration path's gain/floor/leakage at every point, the
    full scale at tt and the extremes, over range and recovery, and the end-to-end
    accuracy -- with a planted path error that the same check catches.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

from vufemtoamp import check, spec, tech
from vufemtoamp.blocks.tile import accuracy
from vufemtoamp.blocks.tile.block import Tile
from vufemtoamp.spec import open as open_list

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402

pytestmark = pytest.mark.xdist_group("make_tile")
TILE = Tile()
ROWS = {r.id: r for r in spec.load()}
# the kit's R/C corners (issue 21): where the full scale leaves its row (spec/open.toml)
RC = set(tech.rc_corners())


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return characterized.get(tmp_path_factory)


def test_every_stage_ran(made):
    """No stage stopped make tile (an exception, a killed run): the failing stage's own
    lines and its log's tail are the message, so that CI says why (the CI run after issue
    32 showed only the files the stop left missing)."""
    said = [ln for ln in made.log.splitlines()
            if "could not run" in ln or ": exit " in ln or ln.startswith("    ")]
    assert "no datasheet" not in made.log, "\n".join(said) or made.log[-3000:]
    assert not [ln for ln in said if "could not run" in ln], "\n".join(said)


def test_every_row_measured_and_passing_but_the_open_list(made):
    """Every row PASSes but those the open list holds, and those FAIL only at the points
    its entries name (fails_at): a point the list does not name (issue 38: post ll -20 C,
    had the post benches run the schematic) is a failure, open row or not."""
    from vufemtoamp import results
    verdicts = {v.id: v for v in check.run_check(made.build / "results")}
    assert set(verdicts) == set(ROWS)
    open_rows = {e.row for e in open_list.load() if e.row}
    figs = [f for d in results.load_all(made.build / "results") for f in d.get("figures", [])]
    for rid, v in verdicts.items():
        assert v.typ is not None, (rid, "not measured")
        if rid in open_rows and v.status == "FAIL":
            assert not v.why.startswith("coverage"), (rid, v.why)
            assert not open_list.unnamed_failures(ROWS[rid], figs), \
                open_list.unnamed_failures(ROWS[rid], figs)
            continue
        assert v.status == "PASS", (rid, v.why)


def test_datasheet_complete_and_progress_printed(made):
    text = (made.out / "datasheet.md").read_text()
    assert "not measured" not in text
    assert "not generated yet" not in text
    assert (made.out / "plots" / "summary.png").is_file()
    lines = [ln for ln in made.log.splitlines() if ln.startswith("[make tile ")]
    done = [ln for ln in lines if " in " in ln and "left)" in ln]
    assert len(done) >= 10, made.log[-2000:]
    assert "[make tile] total" in made.log


def _signoff(made) -> dict:
    import json
    return json.loads((made.build / "signoff" / "tile" / "report.json").read_text())


def test_signoff_every_check_and_post_row(made):
    rep = _signoff(made)
    checks = {r["check"]: r for r in rep["rows"]}
    for need in ("area", "guard ring iin/vrefp", "well potential iin/vrefp",
                 "density kit deck", "DRC klayout_mr", "DRC klayout_fe", "DRC magic", "DRC own", "LVS netgen", "LVS properties",
                 "LVS unit sizes", "LVS pins", "LVS devices", "LVS ad/as/pd/ps", "extract C", "extract R+C",
                 "post op C vs schematic", "post op R+C vs schematic"):
        assert need in checks, need
    assert any(c.startswith("post leakage_floor") for c in checks)
    assert any(c.startswith("post power") for c in checks)
    for c in tech.rc_extremes():           # the worst R/C points, post-layout (issue 21)
        assert any(k.startswith(f"post full_scale {c} ") for k in checks), c
        assert any(k.startswith(f"post power {c} ") for k in checks) or c != "ll", c
    assert checks["view netlists"]["status"] == "PASS", checks["view netlists"]
    # every row FAILS only at a point the open list names (fails_at): today the full scale
    # at hh 85 C (test_full_scale_at_the_rc_corners) and the nonlinearity at fs 85 C
    # (test_post_layout_nonlinearity_at_fs_85c) on the extraction; nothing else -- not a
    # passing R/C point that moved (issue 38: post ll -20 C read 2.448 nA, the schematic's)
    bad = [r for r in rep["rows"] if r["status"] != "PASS"]
    for r in bad:
        kind, row, corner, temp = (r["check"].split() + ["", "", "", ""])[:4]
        assert kind == "post" and temp.endswith("C"), r
        where = open_list.point("post", corner, float(temp[:-1]))
        assert where in open_list.named(row), (where, r)
    assert rep["passed"] == (not bad)


def test_post_layout_full_scale_on_the_tile(made):
    """The extracted tile's own full scale (C extraction) inside the row at every point
    but those the open list names (fails_at of full_scale_rc: hh 85 C); the R/C corners'
    post points exist (the named ones' verdict: the open list's test).  ll -20 C passes
    on the extraction (2.742 nA) where the schematic reads 2.395 nA: with the schematic
    run as "post" (issue 38) it fails here."""
    post = made.result("tile_post")
    fs = [f for f in post["figures"] if f["row"] == "full_scale"]
    assert fs and all(f["view"] == "post" for f in fs)
    assert {f["corner"] for f in fs} >= {"tt", *tech.rc_extremes()}
    named = open_list.named("full_scale")
    for f in fs:
        if open_list.point("post", f["corner"], f["temp_c"]) not in named:
            assert ROWS["full_scale"].passes(f["value"]), f


def _extraction(made) -> Path:
    return made.build / "signoff" / "tile" / "extract_c" / f"{TILE.cell}.c.bench.spice"


def test_post_result_ran_the_sign_offs_c_extraction(made):
    """Issue 38: the figures labelled post are the C extraction's.  The post result's
    record of the netlist it ran (the bench's View) against the file make tile's sign-off
    extracted, read here on its own: the same bytes, the devices and parasitic capacitors
    this test counts in it, a netlist Magic wrote -- and the sign-off's own row on the
    pair (post: that extraction, pre: the schematic) PASSes."""
    import hashlib
    net = _extraction(made)
    rec = made.result("tile_post")["conditions"]
    text = net.read_text()
    body = [ln for ln in text.splitlines() if ln[:1] in ("X", "C", "R")]
    assert (rec["view"], rec["netlist_kind"], Path(rec["netlist"])) == \
        ("post", "extraction", net.resolve()), rec
    assert rec["netlist_sha256"] == hashlib.sha256(net.read_bytes()).hexdigest()
    n_x, n_c = sum(ln[0] == "X" for ln in body), sum(ln[0] == "C" for ln in body)
    assert (rec["netlist_devices"], rec["netlist_c"]) == (n_x, n_c), rec
    assert n_c > 1000 and "* NGSPICE file created from vfa_tile.ext" in text
    # the schematic the pre benches ran has the hierarchy and not one parasitic element
    sch = TILE.spice()
    assert "NGSPICE file created from" not in sch
    assert not [ln for ln in sch.splitlines() if ln[:1] in ("C", "R")]
    (row,) = [r for r in _signoff(made)["rows"] if r["check"] == "view netlists"]
    assert row["status"] == "PASS", row
    assert row["figure"].startswith(f"post: extraction, {n_x} devices, {n_c} C"), row
    assert "pre: schematic" in row["figure"], row


# The post full scale against the pre one plus the extraction's wiring on the packet node
# (mimcaps.caps: p to the fixed nets, to vo, to the switching nets), each charged through
# Vref once a clock: measured (make tile, C extraction) post - pre = 0.353 / 0.347 /
# 0.348 / 0.349 nA at tt 27, ll -20, hh 85, fs 85 C against 0.330 nA from 11.0 fF of
# wiring; held within a quarter, so post = pre (issue 38's break: 0) or a factor 2 fails.
WIRING_TOL = 0.25


def test_post_full_scale_is_the_pre_one_plus_the_extractions_wiring(made):
    from vufemtoamp.signoff.mimcaps import caps
    rows = {(r["corner"], r["temp_c"], v): r
            for bench, v in (("tile_full_scale", "pre"), ("tile_post", "post"))
            for r in (made.result(bench)["data"].get("full_scale")
                      or made.result(bench)["data"]["rows"])}
    posts = [k for k in rows if k[2] == "post"]
    assert {(c, t) for c, t, _ in posts} >= {("tt", 27.0), *fullscale_rc_post()}, posts
    fclk = TILE.params.fclk_hz
    for c, t, _ in posts:
        pre, post = rows[(c, t, "pre")], rows[(c, t, "post")]
        x = caps(_extraction(made), TILE, c)
        wiring = x["c_p_fixed_f"] + x["c_p_vo_f"] + x["c_p_other_f"] + \
            x["cref_mim_f"] - x["cref_drawn_f"]
        added = post["fs_a"] - pre["fs_a"] * post["vref_v"] / pre["vref_v"]
        predicted = wiring * post["vref_v"] * fclk
        print(f"{c} {t:g} C: post {post['fs_a'] * 1e9:.4f} nA, pre {pre['fs_a'] * 1e9:.4f} "
              f"nA, added {added * 1e9:.4f} nA; wiring {wiring * 1e15:.2f} fF -> "
              f"{predicted * 1e9:.4f} nA ({added / predicted:.3f})")
        assert wiring > 5e-15, x
        assert abs(added / predicted - 1) <= WIRING_TOL, (c, t, added, predicted)


def fullscale_rc_post():
    from vufemtoamp.blocks.tile import fullscale
    return fullscale.RC_POST_POINTS


def test_conversion_and_the_tap_through_the_calibration_path(made):
    doc = made.result("tile")
    conv = {c["iin_a"]: c for c in doc["data"]["conversions"]}
    n = doc["conditions"]["cycles"]
    fs = 2.77e-9                       # the schematic's packet (no wiring), +-10 %
    c1 = conv[1e-9]
    assert abs(c1["count"] - 1e-9 / fs * n) <= 2, c1
    assert c1["i_residue_a"] == pytest.approx(1e-9, rel=0.1)
    cal = doc["data"]["calibration"][0]
    # cal = 1, tap 2: IREF/100 (~1 nA; IREF 84..121 nA) arrives at the integrator
    assert 0.6e-9 < cal["i_residue_a"] < 1.5e-9, cal


def test_power_split_by_block_adds_up(made):
    doc = made.result("tile_power")
    for p in doc["data"]["power"]:
        assert ROWS["power"].passes(p["total_w"]), p
        assert p["total_w"] == pytest.approx(sum(p["by_block_w"].values()), rel=0.02), p
        assert all(v >= 0 for v in p["by_block_w"].values()), p


def test_calibration_path_gain_floor_and_leakage(made):
    rows = made.result("tile_cal_path")["data"]["rows"]
    # the FET corners x -20/27/85 C, and the R/C points where the full scale is measured
    # above 0 C (the end-to-end accuracy takes both)
    from vufemtoamp.blocks.tile import fullscale
    assert {(r["corner"], r["temp_c"]) for r in rows} == {
        (c, t) for c in tech.fet_corners() for t in tech.TEMPS_C} | {
        pt for pt in fullscale.RC_SHORT_POINTS if pt[1] > 0}
    # the tap read on iout is the extractor's IREF through w = 2 splitter steps, each
    # inside the splitter row (7.5 .. 12.5): IREF/156 .. IREF/56, IREF within the range
    # the extractor bench measured (its spread row holds it); measured at tt: IREF/96
    # at -20 C .. IREF/86 at 85 C (the steps fall with temperature)
    ratio = ROWS["splitter_ratio"]
    iref = [p["iref_a"] for p in made.result("extractor")["data"]["points"]]
    for r in rows:
        assert (min(iref) / ratio.max ** r["tap"] < r["tap_a"]
                < max(iref) / ratio.min ** r["tap"]), (min(iref), max(iref), r)
        assert ROWS["cal_path_gain"].passes(r["gain"]), r
        d0, d1 = r["delivered_swap_a"]
        assert abs(d0 / d1 - 1) < 0.02, r
    tt = next(r for r in rows if r["corner"] == "tt" and r["temp_c"] == 27.0)
    # the guarded input (issue 17): at 27 C the floor is G * Vos of either sign, a few aA
    # by the per-device op; the 2 ms ramp resolves ~0.1 fA, so it reads ~0: <= 1 fA (the
    # issue's 27 C goal)
    assert abs(tt["floor_a"]) <= 1e-15, tt
    assert 0 < tt["leak_a"] < 10e-12, tt


def test_full_scale_at_tt_and_the_extremes(made):
    doc = made.result("tile_full_scale")
    pts = {(f["corner"], f["temp_c"]) for f in doc["figures"]}
    assert {("tt", 27.0), ("sf", -20.0), ("fs", 85.0)} <= pts
    for f in doc["figures"]:
        if f["corner"] not in RC:
            assert ROWS["full_scale"].passes(f["value"]), f
    vref = [r["vref_v"] for r in doc["data"]["rows"]]
    assert all(abs(v / 0.3 - 1) < 0.02 for v in vref), vref


def test_over_range_saturates_and_reads_right_after_the_recovery_clocks(made):
    """1.03 and 3 x the corner's own full scale count >= N - 1 of N; after 32 clocks at
    3 x FS the next conversion, with RECOVER_CLOCKS discarded, reads within one count of
    the same input from reset (right after the burst it reads high)."""
    d = made.result("tile_over_range")["data"]
    assert d["rows"]
    for r in d["rows"]:
        assert r["count"] >= r["cycles"] - 1, r
    rec = d["recovery"]
    assert rec["burst_count"] >= rec["burst"] - 1, rec
    assert abs(rec["after_discard"] - rec["from_reset"]) <= 1, rec
    assert rec["right_after"] >= rec["after_discard"], rec


def test_end_to_end_accuracy_and_a_path_fault_is_caught(made):
    """The datasheet's calibration through the whole tile: <= 1 % of reading at 27 C at
    tt and the extremes; the same check with the path delivering 3 % more than the meter
    reads (the old mirror reached 1.027 at 27 C) fails."""
    row = ROWS["end_to_end_error"]
    rows = made.result("tile_accuracy")["data"]["rows"]
    at27 = [r for r in rows if r["temp_c"] == 27.0 and r["corner"] not in RC]
    assert {r["corner"] for r in at27} >= {"tt", "sf", "fs"}
    for r in at27:
        assert row.passes(100 * max(abs(e) for e in r["err"])), r
    keys = accuracy.TilePoint.__dataclass_fields__
    tp = accuracy.TilePoint(**{k: at27[0][k] for k in keys})
    assert row.passes(100 * np.max(np.abs(accuracy.user_error(TILE, tp))))
    bad = accuracy.TilePoint(**{**{k: at27[0][k] for k in keys},
                                "tap_delivered_a": 1.03 * at27[0]["tap_meter_a"]})
    assert not row.passes(100 * np.max(np.abs(accuracy.user_error(TILE, bad))))


def test_nonlinearity_is_the_whole_tiles_packet_per_current(made):
    """Issue 32: the nonlinearity row's figures are the whole tile's (bench tile's packet
    line, signoff tile's post point), not the modulator's on ideal references; at every
    point the behavioural loop reads, at the top current, what the transistor level's own
    packets say (within 0.03 % of reading or a tenth: a factor 2 or a sign fails); the
    figure covers that reading; and every point is inside the row."""
    row = ROWS["nonlinearity"]
    v = next(x for x in check.run_check(made.build / "results") if x.id == "nonlinearity")
    assert set(v.sources) <= {"tile_nonlinearity", "tile_pre", "tile_post"}, v.sources
    assert "post" in v.views and "pre" in v.views, v.views
    lines = made.result("tile_nonlinearity")["data"]["rows"]
    assert {r["corner"] for r in lines} >= {"tt", "sf", "fs", *tech.rc_extremes()}
    post = made.result("tile_post")["data"]["nonlinearity"]
    assert {(r["corner"], r["temp_c"]) for r in post} == {("tt", 27.0), ("fs", 85.0)}
    for r in lines + post:
        assert len(set(r["currents_a"])) == 2 and min(r["currents_a"]) == 1e-9, r
        assert abs(r["loop_at_top_pct"] - r["direct_pct"]) <= max(0.03, abs(r["direct_pct"]) / 10), r
        assert r["worst_pct"] >= abs(r["direct_pct"]) - 0.03, r
        # the integrating capacitance the idle clocks show: the MIMs, and on the
        # extraction their wiring (a few %)
        assert 1.0 - 1e-3 < r["cint_f"] / r["cint_mim_f"] < 1.06, r
        if r["view"] == "pre" or r["corner"] == "tt":     # fs 85 C post: the open list's
            assert row.passes(r["worst_pct"]), r
    # the block alone on ideal references reports its own figure beside it
    blk = [f for f in made.result("modulator")["figures"] if f["row"] == "modulator_nonlinearity"]
    assert blk and not [f for f in made.result("modulator")["figures"] if f["row"] == "nonlinearity"]
    # and its sign-off gate (post.BLOCK_LIMITS, the row's limit) agrees with its post figure
    # (whether that passes is the open list's: test_modulator_alone_post_nonlinearity_...)
    import json
    from vufemtoamp.blocks.modulator.post import BLOCK_LIMITS
    lim = BLOCK_LIMITS["modulator_nonlinearity"]["max"]
    assert lim == row.max
    rep = json.loads((made.build / "signoff" / "modulator" / "report.json").read_text())
    gates = [r for r in rep["rows"] if r["check"].startswith("post modulator_nonlinearity")]
    assert {r["check"].split()[2] for r in gates} == {"tt", "ll"}, gates
    for r in gates:
        post = float(r["figure"].split("post")[1].split()[0])
        assert (r["status"] == "PASS") == (post <= lim), r


@pytest.mark.xfail(strict=True, reason="open list: nonlinearity_post_fs85 (spec/open.toml)")
def test_post_layout_nonlinearity_at_fs_85c(made):
    """The nonlinearity row on the C-extracted tile at fs 85 C (make tile's sign-off: the
    1 nA and 0.9 FS conversions on the extraction, the packet line, the row's procedure):
    the packet grows ~0.3 %/nA there against 0.12 on the schematic -- vo's wiring
    carries the input's ramp into the packet (issue 32) -- and the reading at 2.9 nA is
    ~0.6 % low.  Inside the row is what the row asks; the open list holds it until then."""
    rows = made.result("tile_post")["data"]["nonlinearity"]
    r = next(x for x in rows if (x["corner"], x["temp_c"], x["view"]) == ("fs", 85.0, "post"))
    assert abs(r["loop_at_top_pct"] - r["direct_pct"]) <= max(0.03, abs(r["direct_pct"]) / 10), r
    assert ROWS["nonlinearity"].passes(r["worst_pct"]), r


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="open list: nonlinearity_range_3na (the sweep stops short of 3 nA)")
def test_nonlinearity_is_held_from_10pa_to_3na(made):
    """The brief's row: "Nonlinearity after one-point calibration, 10 pA to 3 nA".  The
    row's sweep stops at 2.9 nA, or at 97 % of the corner's own full scale where that is
    lower (above the full scale the count saturates): at tt 27 C on the schematic the
    tile's full scale is 2.82 nA, at ll 2.43 nA.  Every point, pre and post, is to reach
    3 nA."""
    rows = (made.result("tile_nonlinearity")["data"]["rows"]
            + made.result("tile_post")["data"]["nonlinearity"])
    assert rows
    for r in rows:
        assert r["currents_a"] and min(r["currents_a"]) > 0, r    # a measured line
        assert r["top_a"] >= 3e-9, (r["corner"], r["temp_c"], r["view"], r["top_a"])


@pytest.mark.xfail(strict=True, reason="open list: modulator_alone_post_nonlinearity (spec/open.toml)")
def test_modulator_alone_post_nonlinearity_inside_the_rows_limit(made):
    """The modulator block alone, on its own GDS's C extraction with ideal bench
    references (make tile's signoff modulator): the packet line's nonlinearity at tt and
    ll 27 C, held to the row's limit (post.BLOCK_LIMITS; the gate's agreement with its
    figure is held in test_nonlinearity_is_the_whole_tiles_packet_per_current).  Measured
    0.62 / 0.68 %: the block's own layout couples p to vo by 2.06 fF (the tile's floorplan
    0.68 fF)."""
    import json
    rep = json.loads((made.build / "signoff" / "modulator" / "report.json").read_text())
    rows = [r for r in rep["rows"] if r["check"].startswith("post modulator_nonlinearity")]
    assert rows
    for r in rows:
        assert r["status"] == "PASS", r


def test_tile_floor_with_the_ota_offset_is_g_times_vos(made):
    """`mc tile` draws the OTA's offset on the whole tile at fs_mm 85 C (blocks/tile/
    floor_mc.py): every draw converges, the floor follows G * Vos with G ~ twice the
    modulator's own (S2A and SXA carry about equal currents), and the worst draw is a
    figure of the 85 C row."""
    doc = made.result("tile_floor_mc")
    d = doc["data"]
    assert not d["failed"], d["failed"]
    assert len(d["rows"]) == doc["conditions"]["runs"] * len(doc["conditions"]["corners"])
    # Vos > +1 mV: the p+ junctions forward-biased by Vos, G ~ 3.8 fA/mV per tile at fs
    # 85 C (S2A + SXA about equal); for Vos < 0 the kit's junction and channel give
    # only ~0.8 fA/mV and each device a fraction of a fA (offset study, docs/design)
    pos = [r for r in d["rows"] if r["vos_v"] > 1e-3]
    assert pos, d["rows"]
    for r in pos:
        assert 1.5e-12 < r["total_a"] / r["vos_v"] < 8e-12, r
        assert 0.5 < r["sxa_a"] / r["s2a_a"] < 2, r
    assert {f["row"] for f in doc["figures"]} == {"leakage_floor_85c"}


def test_tile_floor_at_85c_with_the_ota_offset_inside_its_row(made):
    """The 85 C floor row on the tile the user gets, with the OTA's offset: <= 20 fA in
    every draw at fs_mm (the worst corner)."""
    for s in made.result("tile_floor_mc")["data"]["stats"]:
        assert ROWS["leakage_floor_85c"].passes(s["worst_abs_a"]), s


def test_post_layout_full_scale_at_fs_85c(made):
    """The long form's worst post-layout point (fs 85 C, C extraction of make tile's own
    tile; in the short sign-off since issue 32, where it is also the nonlinearity row's
    worst post point) inside the row: 3.315 nA before the offset study's OTA and the
    vrefp guard (over the row), 3.179 nA after (tt 27 C 3.040, sf -20 C 3.017)."""
    fs = _fs_points(made)
    assert ("fs", 85.0, "post") in fs
    assert ROWS["full_scale"].passes(fs[("fs", 85.0, "post")]), fs


# --- the kit's R/C corners (issue 21) -----------------------------------------------

def _fs_points(made) -> dict[tuple[str, float, str], float]:
    out = {}
    for bench in ("tile_full_scale", "tile_post"):
        for f in made.result(bench)["figures"]:
            if f["row"] == "full_scale":
                out[(f["corner"], f["temp_c"], f["view"])] = f["value"]
    return out


def test_full_scale_follows_the_kits_mim(made, tmp_path, monkeypatch):
    """The R/C corners measured pre (ll -20/27, hh 27/85 C) and post (ll -20, hh 85 C); the
    full scale moves as the kit's MIM does, and the hand analysis (spec --derive: the MIM
    at the corner from ca and dw, plus the switches' channel charge) is within 2.5 % of the
    whole tile at every point measured -- FET and R/C corners, pre-layout.  Measured since
    issue 32 (packet reset to the divider tap vrefn, the OTA at 4x bias): hand/tile
    -0.9 % (sf -20 C) .. +2.1 % (fs 27 C), +1.5 % at tt; before it, within 1 %: the
    hand's channel charge (1.66 fC at tt) now reads ~0.4 fC above the tile's (1.27 fC)."""
    from vufemtoamp.blocks.tile import derive
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path))
    fs = _fs_points(made)
    for c, t in (("ll", -20.0), ("ll", 27.0), ("hh", 27.0), ("hh", 85.0)):
        assert (c, t, "pre") in fs, (c, t)
    assert ("ll", -20.0, "post") in fs and ("hh", 85.0, "post") in fs
    tt = fs[("tt", 27.0, "pre")]
    mim = TILE.blocks()["modulator"].cref
    for c in tech.rc_extremes():
        ratio = fs[(c, 27.0, "pre")] / tt
        kit = mim.c_at(c) / mim.c_at("tt")
        # the MIM carries ~94 % of the packet: the ratio is the kit's, diluted 6 %
        assert abs(ratio - 1) == pytest.approx(abs(kit - 1), rel=0.15), (c, ratio, kit)
    for (c, t, view), v in fs.items():
        if view == "pre":
            assert derive.full_scale_at(c, t) == pytest.approx(v, rel=0.025), (c, t, v)


def test_power_and_calibration_path_at_the_rc_corners(made):
    """The reference string draws more at ll (its sheet 15 % low) than at hh; the
    calibration path's gain holds its row at both (its levels are the string's ratios)."""
    pw = {(p["corner"], p["temp_c"]): p for p in made.result("tile_power")["data"]["power"]}
    assert ("ll", 85.0) in pw and ("hh", 27.0) in pw
    for p in pw.values():
        assert ROWS["power"].passes(p["total_w"]), p
    cp = [r for r in made.result("tile_cal_path")["data"]["rows"] if r["corner"] in RC]
    assert {r["corner"] for r in cp} == set(tech.rc_extremes())
    tt = {r["temp_c"]: r for r in made.result("tile_cal_path")["data"]["rows"]
          if r["corner"] == "tt"}
    for r in cp:
        assert ROWS["cal_path_gain"].passes(r["gain"]), r
        # MOS only between the tap and iin: the string's -/+15 % does not reach the gain
        assert r["gain"] == pytest.approx(tt[r["temp_c"]]["gain"], abs=1e-3), r
    post = {(f["corner"], f["temp_c"]): f["value"] for f in made.result("tile_post")["figures"]
            if f["row"] == "power"}
    assert ("ll", 85.0) in post and ROWS["power"].passes(post[("ll", 85.0)])


@pytest.mark.xfail(strict=True, reason="open list: full_scale_rc (issue 27 trims it)")
def test_full_scale_at_the_rc_corners(made):
    """The full scale inside 2.7 .. 3.3 nA at the R/C corners, pre and post: the MIM's
    -14.5 % at ll puts it near 2.45 nA, its +16 % at hh 85 C past 3.3 nA."""
    fs = _fs_points(made)
    rc = {k: v for k, v in fs.items() if k[0] in RC}
    assert len(rc) >= 6
    for k, v in rc.items():
        assert ROWS["full_scale"].passes(v), (k, v)


@pytest.mark.xfail(strict=True, reason="open list: end_to_end_rc (the ll full scale is "
                                       "below the 2.5 nA reading)")
def test_end_to_end_at_the_rc_corners(made):
    rows = [r for r in made.result("tile_accuracy")["data"]["rows"] if r["corner"] in RC
            and r["temp_c"] == 27.0]
    assert {r["corner"] for r in rows} == set(tech.rc_extremes())
    for r in rows:
        assert ROWS["end_to_end_error"].passes(100 * max(abs(e) for e in r["err"])), r
