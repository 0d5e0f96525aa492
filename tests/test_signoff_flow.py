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


def _planted(hook, post_net=None, pre_net=None, record=True):
    """The hook with its netlist argument replaced (a sign-off handing a view the wrong
    netlist), or its record dropped: each is what the flow must not call post."""
    def wrapped(netlist, view, out):
        swap = post_net if view == "post" else pre_net
        res = hook(swap(netlist) if swap else netlist, view, out)
        if not record:
            res.conditions = {}
        return res
    return wrapped


@pytest.mark.parametrize("plant", ["post gets the schematic", "pre gets the extraction",
                                   "post gets another extraction", "post records nothing"])
def test_post_figures_on_anything_but_this_extraction_fail(tmp_path, plant):
    """Issue 38 on the generic flow: each plant FAILs the sign-off, the clean run PASSes
    (test_clean_block_passes_and_writes_reports)."""
    schematic = tmp_path / "so" / "pre" / "tiny_nfet.spice"

    def other(net):                     # the same extraction, one comment line more
        p = tmp_path / "other.spice"
        p.write_text(Path(net).read_text() + "* another run\n")
        return p

    def extraction(net):                # the C extraction this sign-off wrote
        return tmp_path / "so" / "extract_c" / "tiny_nfet.c.bench.spice"

    hook = _planted(make_hook(-0.2), **{
        "post gets the schematic": dict(post_net=lambda n: schematic),
        "pre gets the extraction": dict(pre_net=extraction),
        "post gets another extraction": dict(post_net=other),
        "post records nothing": dict(record=False)}[plant])
    rep = flow.signoff(TinyNfet(), tmp_path / "so", hook=hook, run_drc=False,
                       write_results=False)
    assert not rep.passed, rep.table()
    bad = [r for r in rep.rows if r.status == "FAIL"]
    assert [r.check for r in bad] in (["view netlists"], ["post-layout"]), rep.table()
    assert ("schematic" if "schematic" in plant or "pre" in plant else
            "sha256" if "another" in plant else "does not record") in bad[0].note, bad[0]
