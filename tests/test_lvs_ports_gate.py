"""Issue 36: the LVS pin gate over every port, one port wrong at a time, each kind.

On the one-transistor cell (tests/cases/tiny_cells.py, ports d g s b), each case edits a
copy of its GDS or of its schematic text and runs the package's LVS (signoff/lvs.run_lvs):
  * the port's label dropped from the layout (Magic makes no port);
  * the port's label renamed;
  * the port left out of the schematic's .subckt line (an internal net there);
  * the port left out of the pins the views list;
  * one extra labelled port in the layout.
Each FAILs on its pins with the port named; the clean cell passes (test_signoff_lvs).
"""
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from vufemtoamp import tech
from vufemtoamp.signoff import lvs

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import tiny_cells  # noqa: E402

PINS = ("d", "g", "s", "b")
CELL = "tiny_nfet"
KINDS = ("label_dropped", "label_renamed", "subckt_port_dropped", "pin_not_listed")


def _gds(path: Path, edit=None) -> Path:
    gds = tiny_cells.nfet_cell(path)
    if edit:
        ly = kdb.Layout()
        ly.read(str(gds))
        edit(ly, ly.cell(CELL), ly.layer(*tech.LAYERS["li1_pin"]))
        ly.write(str(gds))
    return gds


def _label(pin: str, to: str | None):
    def edit(ly, top, li):
        (s,) = [s for s in top.shapes(li).each() if s.is_text() and s.text_string == pin]
        if to is None:
            top.shapes(li).erase(s)
        else:
            s.text_string = to
    return edit


def test_clean_cell_lists_every_port():
    v_ports = tiny_cells.nfet_schematic().splitlines()[0].split()[2:]
    assert tuple(v_ports) == PINS


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("pin", PINS)
def test_one_port_wrong_fails_the_pins(tmp_path, pin, kind):
    sch = tiny_cells.nfet_schematic()
    pins = PINS
    edit = None
    if kind == "label_dropped":
        edit = _label(pin, None)
    elif kind == "label_renamed":
        edit = _label(pin, pin + "x")
    elif kind == "subckt_port_dropped":
        head, rest = sch.split("\n", 1)
        sch = " ".join(w for w in head.split() if w != pin) + "\n" + rest
    else:
        pins = tuple(p for p in PINS if p != pin)
    gds = _gds(tmp_path / "c.gds", edit)
    v = lvs.run_lvs(gds, CELL, sch, pins, tmp_path / "lvs")
    assert not v.passed and not v.pins_match, (pin, kind)
    named = " ".join(v.reasons())
    assert f"'{pin}'" in named, (pin, kind, v.reasons())
    if kind.startswith("label"):
        assert pin not in v.pins_layout, v.pins_layout
    else:
        assert pin in v.pins_layout, v.pins_layout


def test_one_extra_port_in_the_layout_fails(tmp_path):
    def extra(ly, top, li):
        # a separate li1 island with its own label, away from the device
        top.shapes(ly.layer(*tech.LAYERS["li1"])).insert(kdb.DBox(3.0, 0.0, 3.5, 0.5))
        top.shapes(li).insert(kdb.DBox(3.0, 0.0, 3.5, 0.5))
        top.shapes(li).insert(kdb.DText("spare", kdb.DTrans(kdb.DVector(3.25, 0.25))))
    gds = _gds(tmp_path / "c.gds", extra)
    v = lvs.run_lvs(gds, CELL, tiny_cells.nfet_schematic(), PINS, tmp_path / "lvs")
    assert not v.passed and not v.pins_match
    assert "spare" in v.pins_layout and "'spare'" in " ".join(v.reasons()), v.reasons()
