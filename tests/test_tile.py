"""The tile (issue 7): its netlist (wiring, documented pins, no ideal element), the
factory, and the calibration path's below-zero shunt.  The whole-tile benches (counts,
power, calibration path, full scale, over range, end-to-end accuracy) run once inside
`make tile`; tests/test_make_tile.py holds their figures."""
import re

from dataclasses import replace

from vufemtoamp import gen
from vufemtoamp.blocks.tile import block as tile_mod
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.tile import bench as tb
from vufemtoamp.params import TileParams
from vufemtoamp.blocks.tile.block import Tile

TILE = Tile()


def _inst(name):
    line = next(l for l in TILE.body() if l.split()[0] == name)
    return dict(zip(TILE.blocks()[{v[0]: k for k, v in tile_mod.WIRING.items()}[name]].pins,
                    line.split()[1:-1]))


def test_netlist_has_no_ideal_element_and_full_junctions():
    net = TILE.spice()
    assert ideal_elements(net) == []
    mos = [l for l in device_lines(net) if "fet_" in l]
    assert len(mos) > 300 and all(all(k in l for k in ("ad=", "as=", "pd=", "ps=")) for l in mos)


def test_wiring_of_the_five_blocks():
    ext, sh, spl = _inst("Xext"), _inst("Xsh"), _inst("Xspl")
    mir, mod = _inst("Xmir"), _inst("Xmod")
    assert ext["iref"] == spl["iin"] == "iref"
    assert (ext["pbias"], ext["nbias"]) == (sh["pbias"], sh["nbias"])
    assert sh["vnsh"] == mir["vnsh"] == "vnsh"
    # the packet resets to the divider tap itself, not to the Vnsh follower (issue 32)
    assert mod["vnsh"] == sh["vrefn"] == "vrefn" and "vrefn" in TILE.pins   # observation
    assert sh["vpsh"] == mir["vpsh"] == spl["dump"] == "vpsh"
    assert sh["vrefp"] == mod["vrefp"] == "vrefp" and "vrefp" in TILE.pins   # observation
    # the tile's pins keep their places: vrefn is added at the end (a user's instance by
    # position of the 20 pins before it still wires the same nets)
    assert TILE.pins[-2:] == ("vrefp", "vrefn")
    assert mod["iin"] == "iin" and mod["ibias"] == "ibias"
    # the splitter tap goes through the calibration switches, never straight to a pin
    assert spl["iout"] == "sout"
    glue = "\n".join(TILE.glue())
    assert re.search(r"^XSIO iout cal sout ", glue, re.M)
    assert re.search(r"^XSCL cm cal sout vss sky130_fd_pr__nfet", glue, re.M)
    assert re.search(r"^XSXA iin calb mx ", glue, re.M)          # T-switch at vrefp (issue 17)
    assert re.search(r"^XSXB mx calb co ", glue, re.M)
    assert re.search(r"^XSH co calb vnsh ", glue, re.M)
    assert re.search(r"^XMPIB_\d ibias pbias vdd ", glue, re.M)


def test_every_pin_documented():
    doc = tile_mod.__doc__
    for p in TILE.pins:
        key = "sel0..2" if p.startswith("sel") else p
        assert re.search(rf"^  {re.escape(key)}\s", doc, re.M), p


def test_factory_follows_params():
    t = gen.blocks_for(TileParams(taps=4, cint_f=300e-15))["tile"]
    assert isinstance(t, Tile)
    assert t.blocks()["splitter"].taps == 4 and t.blocks()["modulator"].cint_f == 300e-15
    assert "vfa_splitter_r10t4" in t.spice()


def test_below_zero_shunt_does_not_move_the_gain(tmp_path):
    """The 1e15 ohm rshunt that lets the -20 C op converge moves the gain by < 1e-4 (tt 27 C
    with and without it)."""
    dut = tb.Dut.schematic(TILE)
    plain, = tb.cal_jobs(dut, TILE.params, [("tt", 27.0)])
    shunted = replace(plain, name="shunted", deck=plain.deck.replace(
        "\n.temp", f"\n.option rshunt={tb.CAL_RSHUNT_OHM:g}\n.temp", 1))
    assert "rshunt" in shunted.deck and "rshunt" not in plain.deck
    a, b = (tb.cal_gain_of(r) for r in tb._run([plain, shunted], tmp_path, "shunt"))
    assert abs((a[1] + a[2]) / a[0] - (b[1] + b[2]) / b[0]) / 2 < 1e-4


def test_a_reading_over_the_corners_full_scale_has_no_bounded_error():
    """End to end (issue 21): at ll the full scale (2.48 nA) is below the 2.5 nA reading.
    A saturated count (>= N - 1 of N) is OVER RANGE: its error is unbounded, so the row
    fails, not the -0.8 % the saturated count would appear to be off by.  Just below the
    reading it is over range, just above it is a reading."""
    import numpy as np
    from vufemtoamp.blocks.tile import accuracy
    from vufemtoamp.blocks.tile.block import Tile
    tile = Tile()
    base = dict(corner="ll", temp_c=27.0, floor_a=0.0, tap_meter_a=1.1e-9,
                tap_delivered_a=1.1e-9)
    below = accuracy.user_error(tile, accuracy.TilePoint(fs_a=2.49e-9, **base))
    above = accuracy.user_error(tile, accuracy.TilePoint(fs_a=2.55e-9, **base))
    assert accuracy.CURRENTS_A[-1] == 2.5e-9
    assert np.isinf(below[-1]) and np.all(np.isfinite(below[:-1])), below
    assert np.all(np.isfinite(above)) and np.max(np.abs(above)) < 0.01, above
