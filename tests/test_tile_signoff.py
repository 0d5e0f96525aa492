"""`vufemtoamp signoff tile` (issue 7).  CI short form: the finished tile (own fill)
through area, guard ring, density (own check and the kit's deck), the four DRC
checkers, LVS and both extractions, every row PASS.  The post-layout benches of the
flow run in test_tile_faults.py (floor on the C extraction, clean and shorted), and the
whole flow with its benches runs once here."""
import json
import sys
from pathlib import Path

import pytest

from vufemtoamp import registry
from vufemtoamp.signoff import fill
from vufemtoamp.blocks.tile import signoff as tile_flow

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import tile_cache  # noqa: E402


@pytest.fixture
def shared(tmp_path_factory):
    tile_cache.prime(tile_cache.shared_dir(tmp_path_factory))


def test_registered_for_the_cli():
    assert registry.get("tile").signoff is tile_flow.signoff_tile


def test_finished_tile_signs_off_without_benches(tmp_path, shared):
    rep = tile_flow.run(tmp_path / "so", benches=False, write_results=False)
    checks = {r.check: r for r in rep.rows}
    for need in ("area", "guard ring iin/vnsh", "density kit deck", "DRC klayout_mr",
                 "DRC klayout_fe", "DRC magic", "DRC own", "LVS netgen", "LVS properties",
                 "LVS pins", "LVS devices", "LVS ad/as/pd/ps", "extract C", "extract R+C"):
        assert need in checks, need
    assert all(r.status == "PASS" for r in rep.rows), rep.table()
    assert sum(1 for c in checks if c.startswith("density ")) == 1 + len(fill.tech.DENSITY)
    assert json.loads((tmp_path / "so" / "report.json").read_text())["passed"]


def test_density_check_fails_without_fill(tmp_path, shared):
    from vufemtoamp.blocks.tile.block import Tile
    t = Tile()
    low = [d for d in fill.density(t.gds(tmp_path / "t.gds"), t.cell) if not d.ok]
    assert {d.level for d in low} >= {"li1", "met2", "met5"}, low


@pytest.fixture(scope="module")
def full_signoff(tmp_path_factory):
    """The whole flow with its benches' short form, once for the tests below."""
    d = tmp_path_factory.mktemp("full")
    mp = pytest.MonkeyPatch()
    mp.setenv("VUFEMTOAMP_BUILD", str(d / "build"))
    try:
        yield tile_flow.run(d / "so", short=True)
    finally:
        mp.undo()


def test_full_signoff_with_benches(full_signoff):
    """Every row of the flow with its benches PASSES -- but the post-layout full scale,
    held by the next test (an open figure)."""
    rows = [r for r in full_signoff.rows if not r.check.startswith("post full_scale")]
    bad = [r for r in rows if r.status != "PASS"]
    assert rows and not bad, full_signoff.table()
    assert any(r.check.startswith("post power") for r in rows)
    assert any(r.check.startswith("post leakage_floor") for r in rows)


@pytest.mark.xfail(strict=True, reason="spec/open.toml post_full_scale: the packet node's "
                   "wiring adds ~10 fF on the extracted tile (3.37 nA against 3.3 nA)")
def test_post_layout_full_scale_on_the_tile(full_signoff):
    rows = [r for r in full_signoff.rows if r.check.startswith("post full_scale")]
    assert rows and all(r.status == "PASS" for r in rows), full_signoff.table()
