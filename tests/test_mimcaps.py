"""signoff.mimcaps, the one reader of an extraction's capacitors (issue 33): the
schematic's MIM groups found in an extraction by each free plate's neighbourhood,
never by a net's name or a rule about one circuit.

Inputs: extraction-like netlists written from each MIM block's own schematic
(tests/cases/fake_extraction.py: nets renamed a_x_y#, fingers split, order shuffled,
R+C sub-nodes), and the hand-written modulator stand-in with its wiring capacitors."""
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from vufemtoamp import tech
from vufemtoamp.signoff import mimcaps
from vufemtoamp.signoff.flow import block_by_name
from vufemtoamp.signoff.mimcaps import MimError, base, caps, identify

sys.path.insert(0, str(Path(__file__).with_name("cases")))
from fake_extraction import fake_extraction  # noqa: E402

CASES = Path(__file__).with_name("cases")
MIM = mimcaps.MIM_MODEL
# every block with MIMs, and the groups its schematic names
GROUPS = {"modulator": {"cint", "cref", "cc"}, "tile": {"cint", "cref", "cc", "cx"},
          "lpf": {"cl"},
          "incremental2": {"cint", "cref", "cc", "cint2", "p2cref", "cc2", "cs2"}}


@pytest.mark.parametrize("rc", [False, True], ids=["C", "R+C"])
@pytest.mark.parametrize("name", sorted(GROUPS))
def test_every_group_found_on_its_own_nets(name, rc):
    b = block_by_name(name)
    text, names = fake_extraction(b, rc_suffix=rc, seed=len(name))
    g = identify(text, b.spice(), b.cell, b.pins)
    assert set(g) == GROUPS[name]
    for grp in g.values():
        # the schematic's nets, as renamed, and the drawn units, unit for unit
        assert set(grp.nets) == {base(names[n]) for n in grp.schematic_nets}, grp
        assert sorted(grp.units) == sorted(grp.drawn) and grp.units, grp
        assert grp.c_f("ll") == pytest.approx(grp.drawn_c_f("ll"))


def test_the_tiles_cref_is_not_its_calibration_capacitor():
    """Both are MIMs on vss; Cref's other plate is the packet node p (two channels from
    iin through the T-switch), CX's the splitter's output sout."""
    t = block_by_name("tile")
    text, names = fake_extraction(t)
    g = identify(text, t.spice(), t.cell, t.pins)
    assert set(g["cref"].nets) == {base(names["Xmod/p"]), "vss"}
    assert set(g["cx"].nets) == {base(names["sout"]), "vss"}
    assert g["cref"].c_f() == pytest.approx(2 * tech.mim_c_f(4.59, 4.59))
    assert g["cx"].c_f() == pytest.approx(4 * tech.mim_c_f(4.85, 4.85))


def _block(text: str, cell="vfa_modulator", pins=("vdd", "vss", "vnsh", "vrefp", "ibias",
                                                    "clk", "iin", "vo", "bit")):
    return SimpleNamespace(cell=cell, pins=pins, spice=lambda: text)


STAND_IN = CASES / "modulator_extracted_caps.spice"
STAND_IN_SCH = _block((CASES / "modulator_extracted_caps_schematic.spice").read_text())


def test_caps_reads_mims_and_wiring_of_the_stand_in():
    c = caps(STAND_IN, STAND_IN_SCH)
    unit = tech.mim_c_f(4.85, 4.85)
    assert c["cint_mim_f"] == pytest.approx(2 * unit) and c["cref_mim_f"] == pytest.approx(unit)
    assert c["p_nets"] == ["a_476_1401"]
    assert c["c_int_wiring_f"] == pytest.approx(5e-15)
    assert c["c_p_fixed_f"] == pytest.approx(3e-15)      # p-vss 2f, p-vnsh 1f (R+C .t/.n)
    assert c["c_p_vo_f"] == pytest.approx(4e-15)
    assert c["c_p_other_f"] == pytest.approx(0.5e-15)
    assert c["c_iin_f"] == pytest.approx(3e-15)
    ll = caps(STAND_IN, STAND_IN_SCH, "ll")
    assert ll["cref_mim_f"] == pytest.approx(tech.mim_c_f(4.85, 4.85, "ll"))
    assert ll["cref_mim_f"] / c["cref_mim_f"] == pytest.approx(0.855, abs=0.01)


def test_two_nets_the_schematic_cannot_tell_apart_are_refused():
    """Two mirror-image branches (a MIM on vss and a switch to iin each): which
    extracted net is CA's is not knowable, so no value is given."""
    sch = """.subckt sym vss iin g
XCA_0 n1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB_0 n2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XS1 n1 g iin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XS2 n2 g iin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends sym
"""
    b = _block(sch, "sym", ("vss", "iin", "g"))
    with pytest.raises(MimError, match="cannot be told"):
        identify(fake_extraction(b)[0], sch, "sym", b.pins)
    # one branch's switch longer: now each is its own
    sch2 = sch.replace("XS2 n2 g iin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35",
                       "XS2 n2 g iin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5")
    b2 = _block(sch2, "sym", ("vss", "iin", "g"))
    text, names = fake_extraction(b2)
    g = identify(text, sch2, "sym", b2.pins)
    assert set(g["ca"].nets) == {base(names["n1"]), "vss"}
    assert set(g["cb"].nets) == {base(names["n2"]), "vss"}


def test_a_neighbourhood_no_extracted_net_has_is_refused():
    """The modulator's extraction without the packet node's reset switch: p has a
    neighbourhood that no extracted net has."""
    m = block_by_name("modulator")
    reset = "XS1"
    assert f"\n{reset} p ph1 vnsh vss " in m.spice()
    text, _ = fake_extraction(m, drop={reset})
    with pytest.raises(MimError, match="'p': 0 extracted nets"):
        identify(text, m.spice(), m.cell, m.pins)


def test_an_extracted_mim_of_no_schematic_group_is_refused():
    m = block_by_name("modulator")
    text, _ = fake_extraction(m, extra=[f"X999 vdd vss {MIM} w=4.85 l=4.85"])
    with pytest.raises(MimError, match="1 extracted MIM unit.*X999 on vdd/vss"):
        identify(text, m.spice(), m.cell, m.pins)


def test_two_schematic_capacitors_on_one_pair_of_nets_are_refused():
    """Two capacitors both between iin and vo: which extracted unit is whose is not in
    the netlist, so neither is given (not each the sum of both)."""
    sch = (CASES / "modulator_extracted_caps_schematic.spice").read_text().replace(
        "XCREF_0", f"XCX_0 iin vo {MIM} w=4.85 l=4.85\nXCREF_0")
    with pytest.raises(MimError, match="on one pair of nets"):
        identify(STAND_IN.read_text(), sch, "vfa_modulator", STAND_IN_SCH.pins)
