"""Issue 36: the guard gates (layout/guard.py: guard_ring_check, well_potential_check) just
past and just inside their limits, on each side of the ring, each item on its own.

On the guard test layout (tests/cases/guard_cases.py: node 'int' inside a ring on vnsh),
edited as a copy of its GDS (klayout.db), one grid step (5 nm) at a time:
  * the ring: a 5 nm slot right across one side of its diffusion/tap FAILs the ring check;
    the same slot stopping 5 nm short of the outer edge (a 5 nm neck: still closed) PASSes;
    on each of the four sides, for the n+ diffusion ring and the n+ tap ring;
  * the ntap ring's nwell ring: the same across and just short, on each side, held by the
    well check (ring=True);
  * the enclosure: a met1 finger of the node run out to the ring's inner edge PASSes, 5 nm
    further (over the ring) FAILs, toward each side.
"""
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from vufemtoamp import tech
from vufemtoamp.layout.guard import guard_ring_check, well_potential_check

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import guard_cases  # noqa: E402

GRID = 5                      # nm, the kit's grid (dbu 1 nm)
SIDES = ("left", "right", "bottom", "top")
CELL = "guard_case"


def _gds(tmp_path, kind: str, name: str, edit=None) -> Path:
    gds = guard_cases.build("intact", kind).gds(tmp_path / f"{kind}_{name}.gds")
    if edit is None:
        return gds
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    top.flatten(True)
    edit(ly, top)
    ly.write(str(gds))
    return gds


def _ring(ly, top, layer: str) -> kdb.Polygon:
    """The merged polygon with a hole on `layer` (the ring)."""
    li = ly.layer(*tech.LAYERS[layer])
    (ring,) = [p for p in kdb.Region(top.shapes(li)).merged().each() if p.holes()]
    return ring


def _hole(ring: kdb.Polygon) -> kdb.Box:
    return kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def _slot(outer: kdb.Box, hole: kdb.Box, side: str, neck: int) -> kdb.Box:
    """A GRID-wide slot across the ring's `side`, from the hole out to `neck` nm short of
    the outer edge (neck 0: right across)."""
    cx = (hole.left + hole.right) // 2 // GRID * GRID
    cy = (hole.bottom + hole.top) // 2 // GRID * GRID
    return {"left": kdb.Box(outer.left + neck, cy, hole.left, cy + GRID),
            "right": kdb.Box(hole.right, cy, outer.right - neck, cy + GRID),
            "bottom": kdb.Box(cx, outer.bottom + neck, cx + GRID, hole.bottom),
            "top": kdb.Box(cx, hole.top, cx + GRID, outer.top - neck)}[side]


def _cut(layers: tuple[str, ...], ring_layer: str, side: str, neck: int):
    def edit(ly, top):
        ring = _ring(ly, top, ring_layer)
        slot = kdb.Region(_slot(ring.bbox(), _hole(ring), side, neck))
        for name in layers:
            li = ly.layer(*tech.LAYERS[name])
            keep = kdb.Region(top.shapes(li)) - slot
            top.shapes(li).clear()
            top.shapes(li).insert(keep)
    return edit


@pytest.mark.parametrize("kind,layer", [("ndiff", "diff"), ("ntap", "tap")])
def test_intact_rings_pass_both_checks(tmp_path, kind, layer):
    gds = _gds(tmp_path, kind, "intact")
    assert guard_ring_check(gds, CELL, "int", "vnsh").ok
    if kind == "ntap":
        w = well_potential_check(gds, CELL, "int", "vnsh", ring=True)
        assert w.ok, w.why


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind,layer", [("ndiff", "diff"), ("ntap", "tap")])
def test_ring_slot_across_one_side_fails_a_neck_passes(tmp_path, kind, layer, side):
    across = _gds(tmp_path, kind, f"{side}_across", _cut((layer,), layer, side, 0))
    r = guard_ring_check(across, CELL, "int", "vnsh")
    assert not r.ok and "no closed" in r.why, (kind, side, r.why)
    neck = _gds(tmp_path, kind, f"{side}_neck", _cut((layer,), layer, side, GRID))
    r = guard_ring_check(neck, CELL, "int", "vnsh")
    assert r.ok, (kind, side, r.why)


@pytest.mark.parametrize("side", SIDES)
def test_nwell_ring_slot_across_one_side_fails_a_neck_passes(tmp_path, side):
    """The ntap guard's nwell ring cut right across (its tap ring left whole): the well
    check with ring=True FAILs; a 5 nm neck of nwell left PASSes."""
    across = _gds(tmp_path, "ntap", f"nw_{side}_across", _cut(("nwell",), "nwell", side, 0))
    w = well_potential_check(across, CELL, "int", "vnsh", ring=True)
    assert not w.ok, (side, w.why)
    neck = _gds(tmp_path, "ntap", f"nw_{side}_neck", _cut(("nwell",), "nwell", side, GRID))
    w = well_potential_check(neck, CELL, "int", "vnsh", ring=True)
    assert w.ok, (side, w.why)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind,layer", [("ndiff", "diff"), ("ntap", "tap")])
def test_node_reaching_over_the_ring_by_one_grid_step_fails(tmp_path, kind, layer, side):
    def finger(past: int):
        def edit(ly, top):
            hole = _hole(_ring(ly, top, layer))
            li = ly.layer(*tech.LAYERS["met1"])
            (node,) = [p.bbox() for p in kdb.Region(top.shapes(li)).merged().each()
                       if hole.contains(p.bbox().center()) and p.bbox().left > hole.left]
            c = node.center()
            top.shapes(li).insert({
                "left": kdb.Box(hole.left - past, c.y - 100, node.left, c.y + 100),
                "right": kdb.Box(node.right, c.y - 100, hole.right + past, c.y + 100),
                "bottom": kdb.Box(c.x - 100, hole.bottom - past, c.x + 100, node.bottom),
                "top": kdb.Box(c.x - 100, node.top, c.x + 100, hole.top + past)}[side])
        return edit
    at = _gds(tmp_path, kind, f"f_{side}_at", finger(0))
    r = guard_ring_check(at, CELL, "int", "vnsh")
    assert r.ok, (kind, side, r.why)
    over = _gds(tmp_path, kind, f"f_{side}_over", finger(GRID))
    r = guard_ring_check(over, CELL, "int", "vnsh")
    assert not r.ok, (kind, side, r.why)
