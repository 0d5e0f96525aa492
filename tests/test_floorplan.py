"""Hierarchical layout (layout/floorplan.py): sub-blocks drawn each by itself, placed
in a two-row floorplan and routed in the channel between; the guarded node and the
top-level devices on it stay inside the guard ring.  A small two-part case signed
off (DRC on all four checkers, LVS with pins and properties, guard ring), a short
planted in a copy of its GDS caught, and the tile under its area row, signed off once."""
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from vufemtoamp import spec
from vufemtoamp.layout import blockgen, floorplan
from vufemtoamp.layout.guard import guard_ring_check
from vufemtoamp.signoff import drc, lvs

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import floorplan_cases as fc  # noqa: E402
import plant  # noqa: E402


def _prbndry_um2(lay) -> float:
    (b,) = lay.shapes["prbndry"]
    return b.w * b.h / 1e6


def _signoff(tmp_path, block, lay, node, ring):
    gds = lay.gds(tmp_path / f"{block.cell}.gds")
    g = guard_ring_check(gds, block.cell, node, ring)
    v = lvs.run_lvs(gds, block.cell, block.spice(), block.pins, tmp_path / "lvs")
    d = drc.run_drc(gds, block.cell, tmp_path / "drc", devices=lay.devices, threads=2)
    return g, v, d


def test_parts_keep_the_guarded_node_in_one_part():
    b = fc.TwoPartBlock()
    ps = floorplan.parts(b, b.layout_hints())
    assert [p.name for p in ps] == ["Xint", "Xmir"]
    guarded = ps[0]
    # the top switch onto 'int' and (by default) the glue are drawn with the integrator
    assert set(guarded.insts) == {"Xint", "XMcal", "XMinvN", "XMinvP", "XMpark"}
    assert guarded.hints.guard == ("int", "vnsh") and ps[1].hints.guard is None
    assert "mo" in guarded.pins and "mo" in ps[1].pins       # an inter-part net
    assert "calb" not in guarded.pins                         # local to the part
    # glue as a part of its own: the switch on 'int' still stays in the guarded part
    ps3 = floorplan.parts(b, b.layout_hints(), glue_with=-1)
    assert [p.name for p in ps3] == ["Xint", "Xmir", "glue"]
    assert set(ps3[0].insts) == {"Xint", "XMcal"}
    assert ps3[2].hints.guard is None and "calb" not in ps3[2].pins


def test_same_parameters_same_bytes(tmp_path):
    a = blockgen.generate(fc.TwoPartBlock()).gds(tmp_path / "a.gds").read_bytes()
    b = blockgen.generate(fc.TwoPartBlock()).gds(tmp_path / "b.gds").read_bytes()
    c = blockgen.generate(fc.TwoPartBlock(hierarchical=False)).gds(tmp_path / "c.gds")
    assert a == b and a != c.read_bytes()


def test_small_hierarchical_block_signs_off(tmp_path):
    b = fc.TwoPartBlock()
    lay = floorplan.generate(b, b.layout_hints(), glue_with=-1)     # three parts
    top = lay.bbox().y1
    for p in lay.pins:
        assert (p.box.y1 == top) == (p.name != "int"), p              # 'int' inside its ring
    g, v, d = _signoff(tmp_path, b, lay, "int", "vnsh")
    assert g.ok, g.why
    assert v.passed, v.reasons()
    assert sorted(v.pins_layout) == sorted(b.pins)
    assert v.devices_layout == v.devices_schematic == 10              # MIM units counted
    assert set(d.ran) == set(drc.CHECKERS)
    assert d.clean, d.text()


def test_small_hierarchical_short_fails_lvs(tmp_path):
    """vnsh bridged to vss on metal in a copy of the floorplanned block's GDS."""
    b = fc.TwoPartBlock()
    gds = plant.short_nets(blockgen.generate(b).gds(tmp_path / "clean.gds"), b.cell,
                           "vnsh", "vss", tmp_path / "short.gds")
    v = lvs.run_lvs(gds, b.cell, b.spice(), b.pins, tmp_path / "lvs")
    assert not v.passed and not v.pins_match


def test_tile_hierarchical_meets_the_area_row_and_signs_off(tmp_path):
    from vufemtoamp.blocks.tile import Tile
    t = Tile()
    hints = replace(t.layout_hints(), hierarchical=True)
    lay = blockgen.generate(t, hints)
    area_um2 = _prbndry_um2(lay)
    row = next(r for r in spec.load() if r.id == "area")
    assert area_um2 * 1e-6 <= row.max
    # the floorplan's own target was 10 % under the row (18 k um2) until issue 11 added the
    # calibration loop (its MIM and 22 devices) and the divider string: 19.5 k um2 measured;
    # the target was then 2 % under the row (19,600).  Issue 17's guard in the tile (the
    # modulator's n+ tap ring, nwell.1 wide, in its own nwell ring on vrefp, instead of the
    # n+ diffusion ring on vnsh) widens the guarded column by 1.17 um: 19,548 -> 19,809 um2
    # measured (87.72 -> 88.89 x 222.86 um); the target was 19,850 (0.75 % under the row).
    # Issue 32 (the OTA's bias sink, the vrefp decoupling MOS, the MIM pair's tracks 1.5 um
    # off the plates): 19,933 um2 (88.2 x 226.0 um), 0.33 % under the row: target 19,950
    assert area_um2 <= 19950
    g, v, d = _signoff(tmp_path, t, lay, *t.layout_hints().guard)
    assert t.layout_hints().guard == ("iin", "vrefp")
    assert g.ok, g.why
    assert v.passed, v.reasons()
    assert sorted(v.pins_layout) == sorted(t.pins)
    assert d.clean, d.text()
