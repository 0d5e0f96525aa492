"""The checker: every row printed, unmeasured rows FAIL, limits and coverage held."""
import json

from vufemtoamp import check, spec
from vufemtoamp.cli import main
from vufemtoamp.results import BenchResult, Figure

# the brief's seven rows, in the blocks' order, then the rows added beyond the brief
ROWS = ["extractor_spread", "splitter_ratio", "leakage_floor", "leakage_floor_85c", "nonlinearity",
        "lpf_cutoff_ratio", "lpf_fc_brief", "lpf_dc_gain", "lpf_lowest_ib", "lpf_area",
        "inc2_clocks", "inc2_nonlinearity", "inc2_full_scale", "inc2_power", "inc2_swing",
        "inc2_area",
        "full_scale", "power", "area", "cal_path_gain", "end_to_end_error"]


def test_all_rows_not_measured(tmp_path, capsys):
    rc = main(["check", "--results", str(tmp_path)])
    out = capsys.readouterr().out
    assert rc == 1
    for r in ROWS:
        assert r in out
    assert out.count("not measured") == len(ROWS)
    assert "10 ± 25%" in out and "≤ 5 µW" in out   # the brief's figures beside the limits


def _write(tmp_path, figs):
    BenchResult("fake", figs, sim_options={"gmin": 1e-18}).write(tmp_path)


def test_pass_fail_and_coverage(tmp_path):
    figs = [Figure("splitter_ratio", 9.8, corner=c, temp_c=t)
            for c in ("tt", "ss", "ff") for t in (-20.0, 27.0, 85.0)]
    _write(tmp_path, figs)
    v = {r.id: r for r in check.run_check(tmp_path)}
    assert v["splitter_ratio"].status == "PASS"
    # one point outside the limit fails the row
    _write(tmp_path, figs + [Figure("splitter_ratio", 6.0, corner="ff", temp_c=85.0)])
    assert {r.id: r for r in check.run_check(tmp_path)}["splitter_ratio"].status == "FAIL"
    # typical only: coverage fails
    _write(tmp_path, [Figure("splitter_ratio", 10.0, corner="tt")])
    r = {r.id: r for r in check.run_check(tmp_path)}["splitter_ratio"]
    assert r.status == "FAIL" and "coverage" in r.why


def test_floor_held_only_at_27(tmp_path):
    figs = [Figure("leakage_floor", 20e-15, "A", c, 27.0) for c in ("tt", "ss", "ff")]
    figs.append(Figure("leakage_floor", 3e-12, "A", "tt", 85.0))  # reported, not held
    _write(tmp_path, figs)
    assert {r.id: r for r in check.run_check(tmp_path)}["leakage_floor"].status == "PASS"


def test_area_needs_no_corners(tmp_path):
    _write(tmp_path, [Figure("area", 0.012, "mm2", corner="-", temp_c=None)])
    assert {r.id: r for r in check.run_check(tmp_path)}["area"].status == "PASS"


def test_json_output(tmp_path, capsys):
    main(["check", "--json", "--results", str(tmp_path)])
    doc = json.loads(capsys.readouterr().out)
    assert [d["id"] for d in doc] == ROWS and all(d["status"] == "FAIL" for d in doc)


def test_table_rows_and_revisions_have_reasons():
    rows = spec.load()
    assert [r.id for r in rows] == ROWS
    for r in rows:
        assert r.brief and r.status in ("confirmed", "revised", "added") and len(r.reason) > 30
        # a row added beyond the brief says so in its figure and beside its limit
        assert (r.status == "added") == ("added beyond the brief" in r.figure)
        assert r.min is not None or r.max is not None


# --- the R/C coverage rule (issue 21) -------------------------------------------------

def _fs(c, v=3.0e-9, t=27.0):
    return Figure("full_scale", v, "A", c, t)


def test_rc_row_needs_both_rc_extremes(tmp_path):
    base = [_fs(c) for c in ("tt", "ss", "ff")]
    _write(tmp_path, base + [_fs("ll"), _fs("hh")])
    assert {r.id: r for r in check.run_check(tmp_path)}["full_scale"].status == "PASS"
    for missing in ("ll", "hh"):
        have = [c for c in ("ll", "hh") if c != missing]
        _write(tmp_path, base + [_fs(c) for c in have])
        r = {r.id: r for r in check.run_check(tmp_path)}["full_scale"]
        assert r.status == "FAIL" and "coverage" in r.why and "ll,hh" in r.why, r.why
    # a FET-only row does not need them (the splitter has no MIM or resistor)
    _write(tmp_path, [Figure("splitter_ratio", 10.0, "", c) for c in ("tt", "ss", "ff")])
    assert {r.id: r for r in check.run_check(tmp_path)}["splitter_ratio"].status == "PASS"


def test_rc_point_just_past_either_limit_fails(tmp_path):
    row = {r.id: r for r in spec.load()}["full_scale"]
    base = [_fs(c) for c in ("tt", "ss", "ff", "ll", "hh")]
    for corner in ("ll", "hh"):
        for v, ok in ((row.min * (1 - 1e-4), False), (row.min * (1 + 1e-4), True),
                      (row.max * (1 + 1e-4), False), (row.max * (1 - 1e-4), True)):
            _write(tmp_path, base + [_fs(corner, v, 85.0)])
            r = {r.id: r for r in check.run_check(tmp_path)}["full_scale"]
            assert (r.status == "PASS") == ok, (corner, v, r.why)
            if not ok:
                assert r.worst_corner == corner and corner in r.why
    # the worst R/C point shows in the extreme column, not only the FET corners
    _write(tmp_path, base + [_fs("ll", 2.9e-9 * 0.85)])
    r = {r.id: r for r in check.run_check(tmp_path)}["full_scale"]
    assert r.extreme_corner == "ll" and r.extreme == 2.9e-9 * 0.85


# the rows issue 21 names as moving with a MIM or a poly resistor
RC_ROWS = {"full_scale", "power", "cal_path_gain", "nonlinearity", "end_to_end_error",
           "lpf_cutoff_ratio", "lpf_fc_brief", "lpf_lowest_ib", "inc2_full_scale",
           "inc2_clocks"}


def test_rows_that_move_with_r_or_c_are_held_there():
    from vufemtoamp import registry
    from vufemtoamp.params import TileParams
    rows = {r.id: r for r in spec.load()}
    for rid in RC_ROWS:
        assert rows[rid].hold_corners == "tt+2extremes+rc", rid
    # every row of a block that holds a MIM or a poly resistor says how it moves with
    # them or why it does not; a +rc row says how
    for e in registry.entries():
        if e.spec is None:
            continue
        net = e.factory(TileParams()).spice()
        has_rc = "sky130_fd_pr__cap_mim" in net or "sky130_fd_pr__res_" in net
        for r in spec.load(e.spec):
            if r.hold_corners.endswith("+rc") or has_rc:
                assert len(r.rc) > 20, (e.name, r.id)
            if r.hold_corners.endswith("+rc"):
                assert not r.rc.startswith(("Does not move", "Corner-free")), r.id
            elif r.rc:
                assert r.rc.startswith(("Does not move", "Corner-free")), r.id


def test_unknown_coverage_rule_is_refused(tmp_path):
    import pytest
    p = tmp_path / "spec.toml"
    p.write_text('[[row]]\nid = "x"\nfigure = "x"\nbrief = "x"\nmax = 1.0\n'
                 'hold = { corners = "tt+2extremes+nokit" }\nstatus = "added"\nreason = "x"\n')
    with pytest.raises(ValueError, match="nokit"):
        spec.load(p)
