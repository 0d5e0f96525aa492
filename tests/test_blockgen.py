"""The netlist-driven block layout generator (layout/blockgen.py): GDS and LEF from
block.spice(); DRC zero on every checker, LVS clean, guard ring proven, layout faults
planted in a copy of the GDS (tests/cases/plant.py) caught by LVS; the real blocks that exist are drawn and signed off."""
import sys
from pathlib import Path

import pytest

from vufemtoamp.block import Block
from vufemtoamp.layout import blockgen
from vufemtoamp.layout.guard import guard_ring_check
from vufemtoamp.layout.netlist import NetlistError, flat_devices
from vufemtoamp.signoff import drc, lvs

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import blockgen_cases as bc  # noqa: E402
import plant  # noqa: E402


def _gds(tmp_path, block, hints=None, name="b"):
    lay = blockgen.generate(block, hints)
    return lay, lay.gds(tmp_path / f"{name}.gds")


def _lvs(tmp_path, block, gds, name="lvs"):
    return lvs.run_lvs(gds, block.cell, block.spice(), block.pins, tmp_path / name)


# --- cheap: netlist reading, determinism, LEF -----------------------------------

def test_flat_devices_reads_the_block_netlist():
    b = bc.LadderBlock()
    devs = flat_devices(b.spice(), b.cell)
    groups = [d.group for d in devs]
    assert groups.count("Ma") == 9 and groups.count("Mf") == 1
    assert sum(d.dummy for d in devs) == 4 and all(d.group == "Mdum" for d in devs if d.dummy)
    mims = [d for d in devs if d.mim]
    assert len(mims) == 4 and {d.net["top"] for d in mims} == {"int", "p"}
    mp = next(d for d in devs if d.group == "Mp")
    assert (mp.mos.w, mp.mos.nf) == (1.0, 2)      # w per finger from the netlist's total


def test_netlist_with_wrong_junctions_is_refused():
    text = (".subckt t a b\nXM1 a b b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 "
            "ad=0.5 as=0.29 pd=2.58 ps=2.58\n.ends t\n")
    with pytest.raises(NetlistError, match="ad="):
        flat_devices(text, "t")


def test_same_parameters_same_bytes(tmp_path):
    a = blockgen.generate(bc.LadderBlock()).gds(tmp_path / "a.gds").read_bytes()
    b = blockgen.generate(bc.LadderBlock()).gds(tmp_path / "b.gds").read_bytes()
    c = blockgen.generate(bc.LadderBlock(ma_units=8, dummies=False)).gds(tmp_path / "c.gds").read_bytes()
    assert a == b
    assert a != c


def test_block_gds_and_lef_come_from_the_generator(tmp_path):
    b = bc.LadderBlock()
    path = b.gds(tmp_path / "x.gds")
    assert path.read_bytes() == blockgen.generate(b).gds(tmp_path / "y.gds").read_bytes()
    text = b.lef()
    assert f"MACRO {b.cell}" in text and "SIZE" in text
    for p in b.pins:
        assert f"PIN {p}\n" in text
    lay = b.layout()
    assert [s for s in lay.shapes["prbndry"]] == [lay.bbox()]
    # every port but the guarded node sits on the top edge
    top = lay.bbox().y1
    for p in lay.pins:
        assert (p.box.y1 == top) == (p.name != "int"), p


def test_block_that_opts_out_still_raises_layout_not_ready():
    from vufemtoamp.block import LayoutNotReady

    class NoLayout(bc.LadderBlock):
        def gds(self, path=None):
            raise LayoutNotReady("drawn elsewhere")
    with pytest.raises(LayoutNotReady):
        NoLayout().gds()


def test_unsupported_netlist_is_layout_not_ready():
    from dataclasses import dataclass
    from vufemtoamp.block import LayoutNotReady

    @dataclass(frozen=True)
    class Bad(Block):
        name = "bad"

        @property
        def pins(self):
            return ("a", "b")

        def body(self):
            return ["XR1 a b sky130_fd_pr__res_generic_po w=1 l=1"]
    with pytest.raises(LayoutNotReady, match="not a kit device"):
        Bad().gds()


def test_guard_check_fails_without_the_ring(tmp_path):
    b = bc.LadderBlock(guard=False)
    _, gds = _gds(tmp_path, b)
    res = guard_ring_check(gds, b.cell, "int", "vnsh")
    assert not res.ok and "no closed" in res.why


# --- sign-off of the synthetic block --------------------------------------------

def test_ladder_drc_lvs_guard_clean(tmp_path):
    b = bc.LadderBlock(dummies=False)
    lay, gds = _gds(tmp_path, b)
    res = drc.run_drc(gds, b.cell, tmp_path / "drc", devices=lay.devices, threads=2)
    assert set(res.ran) == set(drc.CHECKERS)
    assert res.clean, res.text()
    v = _lvs(tmp_path, b, gds)
    assert v.passed, v.reasons()
    assert sorted(v.pins_layout) == sorted(b.pins)
    assert v.devices_layout == v.devices_schematic == 20   # nf=2 PMOS counts twice, MIM units too
    g = guard_ring_check(gds, b.cell, "int", "vnsh")
    assert g.ok, g.why


def test_ladder_with_dummies_drc_clean_and_matches(tmp_path):
    """Tied-off dummies at both ends of each common-centroid row: a full LVS pass.
    Magic's flat ext2spice gives a tied-off device (drain = source) the whole area
    of its net, so signoff/lvs.py leaves such devices out of the junction totals."""
    b = bc.LadderBlock(dummies=True)
    lay, gds = _gds(tmp_path, b)
    assert sum(d.dummy for d in lay.devices) == 4
    res = drc.run_drc(gds, b.cell, tmp_path / "drc", devices=lay.devices, threads=2)
    assert res.clean, res.text()
    v = _lvs(tmp_path, b, gds)
    assert v.passed, v.reasons()
    assert v.devices_layout == v.devices_schematic == 24


def test_fault_vnsh_shorted_to_vss_fails_lvs(tmp_path):
    """A metal bridge from vnsh to vss added to a copy of the block's GDS."""
    b = bc.LadderBlock(dummies=False)
    _, clean = _gds(tmp_path, b)
    gds = plant.short_nets(clean, b.cell, "vnsh", "vss", tmp_path / "short.gds")
    v = _lvs(tmp_path, b, gds)
    assert not v.passed
    assert not v.pins_match and not ({"vnsh", "vss"} <= set(v.pins_layout))


def test_fault_ma_drawn_as_5_units_fails_lvs(tmp_path):
    """Ma's 9 parallel units found in a copy of the GDS; 4 channels cut out of diff."""
    b = bc.LadderBlock(dummies=False)
    _, clean = _gds(tmp_path, b)
    (ma,) = plant.parallel_units(plant.mos_gates(clean, b.cell), b.ma_units)
    assert set(ma[0].labels) >= {"iin", "dump", "vss"}, ma[0]
    gds = plant.remove_channels(clean, b.cell, ma[:4], tmp_path / "ma5.gds")
    v = _lvs(tmp_path, b, gds)
    assert not v.passed
    assert v.property_errors or not v.unique_match
    assert v.devices_layout == v.devices_schematic - 4


# --- a real block -------------------------------------------------------------------

def test_modulator_drawn_whole_with_guarded_integrator(tmp_path):
    """The modulator from its own netlist: integrator node inside an n+ ring at vnsh."""
    from vufemtoamp.blocks.modulator import Modulator
    b = Modulator()
    hints = blockgen.LayoutHints(guard=("iin", "vnsh"))
    lay, gds = _gds(tmp_path, b, hints)
    assert blockgen.area_um2(lay) < 8000
    res = drc.run_drc(gds, b.cell, tmp_path / "drc", devices=lay.devices, threads=2)
    assert res.clean, res.text()
    v = _lvs(tmp_path, b, gds)
    assert v.passed, v.reasons()
    g = guard_ring_check(gds, b.cell, "iin", "vnsh")
    assert g.ok, g.why


def test_narrow_pmos_unit_keeps_poly_contact_off_psdm(tmp_path):
    """Magic's licon.9 + psdm.5a (poly contact >= 0.235 um from p-diffusion) on the
    decoder's narrow PMOS unit: the unit once drew it 0.195 um away."""
    from vufemtoamp.devices import Mos
    from vufemtoamp.layout.mos import unit
    lay = unit(Mos("pfet_01v8_lvt", 0.84, 0.35), name="u")
    res = drc.run_drc(lay.gds(tmp_path / "u.gds"), "u", tmp_path / "drc", checkers=("magic",))
    assert res.clean, res.text()
