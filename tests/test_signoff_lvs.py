"""LVS on a hand-drawn one-transistor cell: clean, a shorted net, a mis-sized device."""
import sys

import pytest

from vufemtoamp.signoff import lvs

sys.path.insert(0, str(__import__("pathlib").Path(__file__).with_name("cases")))
import tiny_cells  # noqa: E402

PINS = ("d", "g", "s", "b")


def _lvs(tmp_path, **kw):
    gds = tiny_cells.nfet_cell(tmp_path / "c.gds", **kw)
    return lvs.run_lvs(gds, "tiny_nfet", tiny_cells.nfet_schematic(), PINS, tmp_path)


def test_clean_cell_passes_with_pins_and_junctions(tmp_path):
    v = _lvs(tmp_path)
    assert v.passed, v.reasons()
    assert v.unique_match and v.pins_match and not v.property_errors
    assert sorted(v.pins_layout) == sorted(PINS)
    assert v.devices_layout == v.devices_schematic == 1
    # the drawn junctions equal devices.Mos.junctions(): 0.29 um^2, 2.58 um each side
    byname = {j.net: j for j in v.junctions}
    assert byname["d"].area_lay_um2 == pytest.approx(0.29)
    assert byname["s"].perim_lay_um == pytest.approx(2.58)


def test_shorted_net_fails(tmp_path):
    v = _lvs(tmp_path, short_ds=True)
    assert not v.passed
    assert not v.unique_match
    assert not v.pins_match        # the short swallows pin d


def test_missized_device_fails_on_properties(tmp_path):
    v = _lvs(tmp_path, w_um=2.0)
    assert not v.passed
    assert v.unique_match          # netgen still says "match uniquely" ...
    assert v.property_errors       # ... but the width differs
    assert not v.junctions_ok


def test_parse_report_property_error_overrides_unique_match():
    text = "Final result: \nCircuits match uniquely.\nProperty errors were found.\n"
    doc = [{"name": ["c", "c"], "pins": [["a"], ["a"]], "devices": [[["m", 1]], [["m", 1]]],
            "badnets": [], "badelements": [],
            "properties": [[["m:0", [["w", "1.0"]]], ["m:1", [["w", "2.0"]]]]]}]
    r = lvs.parse_report(text, doc, "c")
    assert r.unique_match and r.pins_match
    assert len(r.property_errors) == 2


def test_junction_mismatch_on_internal_net_is_caught():
    from vufemtoamp.signoff.extract import Device
    m = "sky130_fd_pr__nfet_01v8_lvt"
    mk = lambda n, d, s, a: Device(n, (d, "g", s, "b"), m,
                                   (("ad", a), ("as", 0.29), ("pd", 2.58), ("ps", 2.58)))
    sch = [mk("A", "x", "s", 0.29), mk("B", "d", "x", 0.29)]
    lay = [mk("0", "n1", "s", 0.58), mk("1", "d", "n1", 0.29)]
    rows, notes = lvs.compare_junctions(sch, lay, ("d", "g", "s", "b"))
    assert not notes
    bad = [j for j in rows if not j.ok]
    assert [j.net for j in bad] == ["<internal 0>"]


def test_own_cell_as_black_box_is_a_problem():
    doc = [{"name": ["c", "c"], "pins": [["a"], ["a"]], "devices": [[], []],
            "badnets": [], "badelements": [], "properties": []}]
    ok = ("Circuit 1 cell sky130_fd_pr__nfet_01v8_lvt and Circuit 2 cell "
          "sky130_fd_pr__nfet_01v8_lvt are black boxes.\nFinal result: \nCircuits match uniquely.\n")
    assert not lvs.parse_report(ok, doc, "c").problems
    bad = ok + "Warning: Equate pins:  cell vfa_unit is a placeholder, treated as a black box.\n"
    assert any("vfa_unit" in p for p in lvs.parse_report(bad, doc, "c").problems)


def test_port_order_swap_in_subckt_line_fails(tmp_path):
    """d and s exchanged in the .subckt line only: netgen (pins by name, d/s permutable)
    matches; the line no longer lists the pins in their order (issue 35)."""
    gds = tiny_cells.nfet_cell(tmp_path / "c.gds")
    sch = tiny_cells.nfet_schematic().replace(".subckt tiny_nfet d g s b",
                                              ".subckt tiny_nfet s g d b")
    v = lvs.run_lvs(gds, "tiny_nfet", sch, PINS, tmp_path / "swap")
    assert not v.passed and not v.port_order_ok and not v.pins_match
    assert v.unique_match and not v.property_errors and v.units_ok
    assert v.ports_schematic == ("s", "g", "d", "b")
    assert any(r.startswith("port order") for r in v.reasons())


def test_unit_schematic_writes_fingers_and_copies():
    sch = "\n".join([
        ".subckt top a b g",
        "XM1 a g b b sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4 ad=1.12 as=1.72",
        "+ pd=9.12 ps=13.72",
        "XM2 a g b b sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 m=2",
        "XM3 a g b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29",
        "XC a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        "Xs a b g sub",
        ".ends top",
        ".subckt sub a b g",
        "XM4 a g b b sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=3",
        ".ends sub", ""])
    out = lvs.unit_schematic(sch)
    from vufemtoamp.signoff import extract
    top = extract.flat_devices(out, "top")
    by = {}
    for d in top:
        by.setdefault(d.name.split("_u")[0], []).append(d)
    assert [d.p["w"] for d in by["XM1"]] == [2.0] * 4
    assert all(d.p["nf"] == 1 and "ad" not in d.p and d.p["l"] == 2 for d in by["XM1"])
    assert [d.p["w"] for d in by["XM2"]] == [3.0, 3.0] and "m" not in by["XM2"][0].p
    assert len(by["XM3"]) == 1 and by["XM3"][0].p["ad"] == 0.29     # kept as it is
    assert len(by["XC"]) == 1
    assert [round(d.p["w"], 6) for d in by["Xs/XM4"]] == [1.666667] * 3
    assert sum(d.p["w"] for d in by["Xs/XM4"]) == pytest.approx(5.0)
    # as many devices as the schematic counts in Magic's terms (fingers x copies)
    assert lvs._fingers(extract.flat_devices(sch, "top")) == len(top) == 11
