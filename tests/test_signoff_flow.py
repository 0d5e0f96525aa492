"""The whole sign-off flow on a one-transistor block (DRC left to part A's tests)."""
import sys
from pathlib import Path

import pytest

from vufemtoamp.signoff import flow

sys.path.insert(0, str(Path(__file__).with_name("cases")))
from tiny_block import TinyNfet, make_hook  # noqa: E402


def _status(rep, check):
    (r,) = [r for r in rep.rows if r.check.startswith(check)]
    return r.status


def test_clean_block_passes_and_writes_reports(tmp_path, monkeypatch):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    rep = flow.signoff(TinyNfet(), tmp_path / "so", hook=make_hook(-0.2), run_drc=False)
    assert rep.passed, rep.table()
    for f in ("report.txt", "report.json", "tiny_nfet.png", "tiny_nfet.gds"):
        assert (tmp_path / "so" / f).is_file()
    assert "extract R+C" in rep.table() and "post leakage_floor" in rep.table()
    assert Path(rep.files["post_result"]).is_file()
    assert (tmp_path / "so" / "tiny_nfet.png").read_bytes()[:4] == b"\x89PNG"


def test_post_figure_out_of_limit_fails(tmp_path):
    rep = flow.signoff(TinyNfet(), tmp_path, hook=make_hook(0.0), run_drc=False,
                       write_results=False)
    assert not rep.passed
    assert _status(rep, "LVS netgen") == "PASS"
    assert _status(rep, "post leakage_floor") == "FAIL"


def test_short_fails_lvs_and_skips_rc(tmp_path):
    rep = flow.signoff(TinyNfet(short_ds=True), tmp_path, hook=make_hook(-0.2),
                       run_drc=False, write_results=False)
    assert not rep.passed
    assert _status(rep, "LVS netgen") == "FAIL"
    assert _status(rep, "LVS pins") == "FAIL"
    assert _status(rep, "extract R+C") == "FAIL"


def test_missized_fails_properties(tmp_path):
    rep = flow.signoff(TinyNfet(drawn_w_um=2.0), tmp_path, hook=make_hook(-0.2),
                       run_drc=False, write_results=False)
    assert _status(rep, "LVS properties") == "FAIL"
    assert _status(rep, "LVS ad/as/pd/ps") == "FAIL"
    assert not rep.passed


def test_missing_hook_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "find_hook", lambda name: None)
    rep = flow.signoff(TinyNfet(), tmp_path, run_drc=False, write_results=False)
    assert _status(rep, "post-layout") == "FAIL"
    assert not rep.passed


def test_generic_entry_resolves_blocks_by_registry_name():
    assert flow.block_by_name("mirror").cell == "vfa_mirror_gs"
    assert flow.find_hook("mirror") is not None and flow.find_hook("nothere") is None
    with pytest.raises(KeyError):
        flow.block_by_name("nothere")
