"""Density of the netlist-driven layout generator (layout/blockgen.py, channels.py):
the channel router's vertical constraints, joined terminals, per-block area bounds
and the five blocks drawn flat as one cell, DRC and LVS clean."""
import sys
import time
from pathlib import Path

import pytest

from vufemtoamp.layout import blockgen, channels
from vufemtoamp.layout.channels import Item, Stub
from vufemtoamp.layout.geom import Box, Layout
from vufemtoamp.signoff import drc, lvs

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import blockgen_cases as bc  # noqa: E402
from flat_tile import FlatTile  # noqa: E402


def _item(name, stubs, y1=1000):
    lay = Layout(name)
    lay.rect("met1", Box(0, 0, 6000, y1))
    return Item(lay, stubs, margin=100, name=name)


def _route(items, ports=()):
    return channels.route(Layout("t"), items, ports)


# --- the router ------------------------------------------------------------------

def test_facing_stubs_of_one_net_share_one_track():
    lo = _item("lo", [Stub("a", 1000, 900, up=True), Stub("b", 3000, 900, up=True)])
    hi = _item("hi", [Stub("a", 1200, 100, up=False), Stub("b", 5000, 100, up=False)])
    r = _route([lo, hi])
    keys = {k for k in r.lanes if k[0] == 1}
    assert keys == {(1, "all", "a"), (1, "all", "b")}
    assert not r.spine_x                     # one track per net: nothing to join


def test_vertical_constraint_puts_the_lower_stub_on_the_lower_track():
    # b's stub from below faces a's stub from above at the same x: b under a
    lo = _item("lo", [Stub("b", 2000, 900, up=True), Stub("a", 4000, 900, up=True)])
    hi = _item("hi", [Stub("a", 2000, 100, up=False), Stub("b", 4500, 100, up=False)])
    r = _route([lo, hi])
    ya, yb = r.lanes[(1, "all", "a")][0], r.lanes[(1, "all", "b")][0]
    assert yb < ya


def test_constraint_cycle_splits_a_net_and_joins_it_by_a_spine():
    # a under b at x=1000, b under a at x=4000: impossible on one track each
    lo = _item("lo", [Stub("a", 1000, 900, up=True), Stub("b", 4000, 900, up=True)])
    hi = _item("hi", [Stub("b", 1000, 100, up=False), Stub("a", 4000, 100, up=False)])
    r = _route([lo, hi])
    sides = {k[1] for k in r.lanes if k[0] == 1}
    assert "up" in sides and "down" in sides
    split = {k[2] for k in r.lanes if k[1] != "all"}
    assert len(split) == 1 and split <= set(r.spine_x)


def test_cycle_finder():
    assert channels._cycle({(1,): {(2,)}, (2,): {(3,)}, (3,): set()}) is None
    cyc = channels._cycle({(1,): {(2,)}, (2,): {(1,)}})
    assert sorted(cyc) == [(1,), (2,)]


def test_flexible_stub_follows_its_net_to_the_shared_channel():
    lo = _item("lo", [Stub("n", 1000, 500, up=False, flex=True)])
    hi = _item("hi", [Stub("n", 3000, 100, up=False)])
    r = _route([lo, hi])
    assert set(r.lanes) == {(1, "all", "n")}


def test_joined_terminals_offer_one_stub_each():
    """A row of the ladder's equal units: mirrored neighbours share S/D, gate and
    body bars, so the row has fewer stub groups than unit terminals."""
    from vufemtoamp.layout.netlist import flat_devices
    b = bc.LadderBlock(dummies=False)
    ma = [d for d in flat_devices(b.spice(), b.cell) if d.group == "Ma"][:4]
    it = blockgen.device_row(ma, "t")
    groups = {s.alt for s in it.stubs if s.alt}
    lone = [s for s in it.stubs if not s.alt]
    # one gate group, one vss group (bodies and the sources tied into the tap bar),
    # and the drains of each mirrored pair: four groups, no lone stub
    assert len(groups) == 4 and not lone
    members = {g: [s.net for s in it.stubs if s.alt == g] for g in groups}
    assert sorted(len(v) for v in members.values()) == [2, 2, 4, 8]
    assert all(len(set(v)) == 1 for v in members.values())
    assert sum(d.dummy for d in it.lay.devices) == 0 and len(it.lay.devices) == 4


# --- the real blocks ----------------------------------------------------------------

# Areas measured with this generator (um^2) and their bounds (measured + 10 %: a
# regression guard, not a spec row; the tile's area row is held by its sign-off).
AREA_BOUND_UM2 = {"extractor": 3300, "splitter": 7450, "mirror": 245}


def test_block_areas_within_bounds():
    from vufemtoamp import gen
    from vufemtoamp.params import TileParams
    bs = gen.blocks_for(TileParams())
    for name, bound in AREA_BOUND_UM2.items():
        a = blockgen.area_um2(blockgen.generate(bs[name]))
        assert a <= bound, (name, a)


def test_flat_tile_drc_lvs_clean(tmp_path):
    """All five blocks' devices (~400) drawn as one flat cell: zero DRC on the four
    checkers and a full LVS pass (pins, properties, junction totals)."""
    b = FlatTile()
    t0 = time.monotonic()
    lay = blockgen.generate(b)
    gen_s = time.monotonic() - t0
    gds = lay.gds(tmp_path / "flat.gds")
    area = blockgen.area_um2(lay)
    print(f"flat tile: {len(lay.devices)} devices, {area:.0f} um2, generated in {gen_s:.1f} s")
    # 24.4 k um2 since issue 11 (calibration loop, divider string), 25.5 k since issue 17
    # (the vrefp guard's ntap ring and the offset study's OTA: loads 2.3/18.4, six-unit
    # second stage), 26.2 k since issue 32 (the OTA's 4 x 2/2 um bias sink and the 2 x 4/8 um
    # vrefp decoupling MOS); the tile's own floorplan draws the same devices in 19.9 k um2
    assert area < 26500
    res = drc.run_drc(gds, b.cell, tmp_path / "drc", devices=lay.devices, threads=2)
    assert set(res.ran) == set(drc.CHECKERS)
    assert res.clean, res.text()
    v = lvs.run_lvs(gds, b.cell, b.spice(), b.pins, tmp_path / "lvs")
    assert v.passed, v.reasons()

