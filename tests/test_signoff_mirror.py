"""Sign-off on a 1:10 NMOS mirror drawn from the layout library's unit transistors:
clean LVS with pins, properties and junctions; planted faults (a shorted net, a
missing unit) fail; the extracted netlists simulate like the schematic."""
import sys
from pathlib import Path

import pytest

from vufemtoamp.signoff import extract, flow, lvs

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import mirror_cell as mc  # noqa: E402


def _lvs(tmp_path, sch=None, **kw):
    gds = mc.gds(tmp_path / "c.gds", **kw)
    return lvs.run_lvs(gds, mc.CELL, sch or mc.schematic(1, 10), mc.PINS, tmp_path)


def test_mirror_lvs_clean(tmp_path):
    v = _lvs(tmp_path, n_out=10)
    assert v.passed, v.reasons()
    assert sorted(v.pins_layout) == sorted(mc.PINS)
    assert v.devices_layout == v.devices_schematic == 11
    assert v.junctions and all(j.ok for j in v.junctions)


def test_net_shorted_in_layout_fails_lvs(tmp_path):
    v = _lvs(tmp_path, n_out=10, short_out_vss=True)
    assert not v.passed
    assert not v.unique_match and not v.pins_match
    assert "out" not in v.pins_layout


def test_missing_unit_fails_lvs_on_properties(tmp_path):
    v = _lvs(tmp_path, n_out=9)      # schematic has 10 output units
    assert not v.passed
    assert v.unique_match            # netgen merges the parallel units and "matches" ...
    assert any("w" in p for p in v.property_errors)   # ... but the total width differs
    assert not v.junctions_ok


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_extracted_mirror_simulates_like_schematic(tmp_path, mode):
    gds = mc.gds(tmp_path / "c.gds", n_out=10)
    ext = extract.run_magic(gds, mc.CELL, tmp_path / mode, mode)
    post = extract.bench_netlist(ext, mc.PINS)
    pre = extract.schematic_netlist(mc.schematic(1, 10), tmp_path / "pre.spice")
    a = mc.mirror_op(pre, tmp_path / "sim", name="pre")
    b = mc.mirror_op(post, tmp_path / "sim", name="post")
    assert 8 < a["iout"] / a["iin"] < 12.5       # a 1:10 mirror in weak inversion
    assert b["iout"] == pytest.approx(a["iout"], rel=2e-3)
    assert b["vin"] == pytest.approx(a["vin"], abs=1e-4)


def test_cli_signoff_clean_mirror_passes_everything(cli, tmp_path, monkeypatch, capsys):
    """`vufemtoamp signoff mirror` with the test mirror standing in for the block:
    every check runs (DRC on all checkers) and passes, exit status 0."""
    from dataclasses import replace
    from vufemtoamp import registry
    import mirror_cell
    stand_in = replace(registry.get("mirror"), factory=mirror_cell.from_params,
                       post_layout=mirror_cell.post_layout, extraction="rc")
    entries = tuple(stand_in if e.name == "mirror" else e for e in registry.entries())
    monkeypatch.setattr(registry, "entries", lambda: entries)
    rc = cli("signoff", "mirror")
    out = capsys.readouterr().out
    assert rc == 0, out
    for c in ("DRC magic", "DRC klayout_mr", "DRC klayout_fe", "DRC own", "LVS netgen",
              "LVS properties", "LVS unit sizes", "LVS pins", "LVS ad/as/pd/ps", "extract C", "extract R+C",
              "post splitter_ratio"):
        assert c in out
    assert "result: PASS" in out
    folder = tmp_path / "build" / "signoff" / "mirror"
    assert (folder / "report.txt").read_text().strip() in out
    assert (folder / "tst_mirror.png").is_file() and (folder / "report.json").is_file()
    assert (tmp_path / "build" / "results" / "tst_mirror_post.json").is_file()


def test_flow_missized_mirror_fails_lvs_and_post_figure(tmp_path):
    rep = flow.signoff(mc.MirrorBlock(drawn_out=5), tmp_path, hook=mc.post_layout,
                       run_drc=False, write_results=False)
    st = {r.check.split(" tt")[0]: r.status for r in rep.rows}
    assert st["LVS properties"] == "FAIL"
    assert st["post splitter_ratio"] == "FAIL"    # Iout/Iin about 5: out of 10 +/- 25%
    assert not rep.passed


def test_flow_shorted_mirror_is_simulated_with_the_short(tmp_path):
    """out shorted to vss (the shape of 'Vnsh shorted to ground'): LVS fails, and the
    C netlist still runs with the drawn short, so the post figure fails too."""
    rep = flow.signoff(mc.MirrorBlock(short_out_vss=True), tmp_path, hook=mc.post_layout,
                       run_drc=False, write_results=False)
    st = {r.check.split(" tt")[0]: r for r in rep.rows}
    assert st["LVS netgen"].status == "FAIL" and st["LVS pins"].status == "FAIL"
    assert st["extract C"].status == "FAIL" and "out=vss" in st["extract C"].note
    assert st["extract R+C"].status == "FAIL"         # not run on a shorted layout
    assert st["post splitter_ratio"].status == "FAIL"
    assert "Rshort_out out vss" in Path(rep.files["netlist_c"]).read_text()
