"""Guard ring: DRC-clean, and the enclosure check passes intact, fails opened or tied elsewhere."""
import importlib.util
from pathlib import Path

import pytest

from vufemtoamp.layout.guard import guard_ring_check

_spec = importlib.util.spec_from_file_location(
    "guard_cases", Path(__file__).with_name("cases") / "guard_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def _gds(tmp_path, variant):
    """The case's GDS; "opened" is the intact ring's GDS cut as a copy (cases.gds)."""
    return cases.gds(variant, tmp_path / f"{variant}.gds")


def test_intact_ring_passes(tmp_path):
    gds = _gds(tmp_path, "intact")
    res = guard_ring_check(gds, "guard_case", "int", "vnsh")
    assert res.ok, res.why


@pytest.mark.parametrize("variant", ["opened", "tied_vss", "strapped_vss"])
def test_faulted_ring_fails(tmp_path, variant):
    gds = _gds(tmp_path, variant)
    res = guard_ring_check(gds, "guard_case", "int", "vnsh")
    assert not res.ok
    assert ("no closed" in res.why) == (variant == "opened"), res.why


def test_check_fails_for_node_outside_ring(tmp_path):
    gds = _gds(tmp_path, "intact")
    # 'vss' lies outside the ring: the check must not vouch for it
    assert not guard_ring_check(gds, "guard_case", "vss", "vnsh").ok
    assert not guard_ring_check(gds, "guard_case", "nosuch", "vnsh").ok


def test_guard_ring_drc_clean(tmp_path):
    from vufemtoamp.signoff.drc import run_drc
    lay = cases.build("intact")
    gds = lay.gds(tmp_path / "intact.gds")
    res = run_drc(gds, "guard_case", out=tmp_path / "drc", devices=lay.devices, threads=2)
    assert res.clean, res.text()
