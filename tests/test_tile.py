"""The tile (issue 7): its netlist (wiring, documented pins, no ideal element) and a
short whole-tile transient: the modulator counts through the real bias chain, the
calibration path carries a splitter tap into the integrator, power within its row."""
import re

import pytest

from vufemtoamp import gen, spec
from vufemtoamp.blocks.tile import block as tile_mod
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.modulator import bench as mb
from vufemtoamp.blocks.tile import bench as tb
from vufemtoamp.params import TileParams
from vufemtoamp.sim import runner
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
    assert sh["vnsh"] == mir["vnsh"] == mod["vnsh"] == "vnsh"
    assert sh["vpsh"] == mir["vpsh"] == spl["dump"] == "vpsh"
    if "vrefp" in sh:
        assert sh["vrefp"] == mod["vrefp"] and "vrefp" not in TILE.pins
    assert mod["iin"] == "iin" and mod["ibias"] == "ibias"
    # the splitter tap goes through the calibration switches, never straight to a pin
    assert spl["iout"] == "sout"
    glue = "\n".join(TILE.glue())
    assert re.search(r"^XSIO iout cal sout ", glue, re.M)
    assert re.search(r"^XSCL cm cal sout vss sky130_fd_pr__nfet", glue, re.M)
    assert re.search(r"^XSX iin calb co ", glue, re.M)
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


def test_tile_counts_calibrates_and_stays_within_power(tmp_path):
    """8 clocks of the whole tile: 1 nA in (split supplies), and 0 in with tap 2 (1 nA
    nominal) switched to the integrator by cal.  One test, so that xdist runs the two
    transients once."""
    n = 8
    jobs = [tb.tran_job(tb.Dut.schematic(TILE, split=True), TILE.params, 1e-9, n, name="in1n"),
            tb.tran_job(tb.Dut.schematic(TILE), TILE.params, 1e-15, n, tap=2, cal=True,
                        name="cal2")]
    res = runner.run(jobs, tmp_path)
    assert all(r.ok for r in res), [r.error for r in res]
    mod = TILE.blocks()["modulator"]
    c_in, c_cal = (mb.conversion(mod, r, i, n) for r, i in zip(res, (1e-9, 1e-15)))
    # 1 nA of 3 nA full scale: one packet every third clock
    assert c_in.count in (2, 3), c_in.bits
    assert c_in.i_residue_a == pytest.approx(1e-9, rel=0.1)
    assert 0.3 < res[0].measures["vnsh"] < 0.5
    # cal = 1, tap 2: IREF/100 (~1 nA; IREF 84..121 nA) arrives at the integrator
    assert c_cal.count in (2, 3, 4), c_cal.bits
    assert 0.6e-9 < c_cal.i_residue_a < 1.5e-9
    # power: within its row, every block draws some, the split adds up to the total
    tot, by = tb.power_of(res[0], TILE.params.vdd_v, split=True)
    row = next(r for r in spec.load() if r.id == "power")
    assert row.passes(tot), tot
    assert set(by) == set(tb.SUPPLIES) and all(v > 0 for v in by.values())
    assert tot == pytest.approx(-TILE.params.vdd_v * res[0].measures["ivdd"], rel=1e-4)


def test_calibration_path_at_tt(tmp_path):
    """tt 27 C: the floor flows into iin (the floor-sign junction), the path with no tap
    adds a few pA (SCL holds sout ~0.4 V under vdd; a PMOS SCL on the mirror diode let
    the splitter's off switches add 69 pA), and the tap reaches iin within 10 %."""
    (r,) = tb.run_cal_path(TILE, [("tt", 27.0)], tmp_path, tap=2)
    assert -5e-15 < r.floor_a < 0, r
    assert 0 < r.leak_a < 10e-12, r
    assert 0.8e-9 < r.tap_a < 1.3e-9 and 1.0 < r.gain < 1.1, r
