"""Front-end views of the tile (issue 16 items 3, 4): the LEF, the SPICE subcircuit, the
Verilog blackbox and the xschem symbol agree on pins (and directions); iverilog and
verilator accept the Verilog; xschem netlists the tile's testbench.

The views are made from the tile the package generates (registry, pin_directions()).  The
testbench's ngspice run (16 clocks counted at 1 nA) is run on `gen`'s own output, with the
README's commands, in tests/test_xschem_tb_case.py.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vufemtoamp import views

from vufemtoamp.blocks.tile import testbench as tbench

CELL = "vfa_tile"


@pytest.fixture(scope="module")
def tile_views(tmp_path_factory):
    """Folder with the tile's .spice, .lef, .sym, .v, testbench and xschemrc."""
    d = tmp_path_factory.mktemp("views")
    sys.path.insert(0, str(Path(__file__).with_name("cases")))
    import tile_cache
    tile_cache.prime(tile_cache.shared_dir(tmp_path_factory))
    from vufemtoamp import registry
    from vufemtoamp.params import TileParams
    tile = registry.get("tile").factory(TileParams())
    spice, lef = tile.spice(), tile.lef()
    pins, dirs = list(tile.pins), tile.pin_directions()
    (d / f"{CELL}.spice").write_text(spice)
    (d / f"{CELL}.lef").write_text(lef)
    (d / f"{CELL}.sym").write_text(views.symbol(CELL, pins, dirs))
    (d / f"{CELL}.v").write_text(views.verilog(CELL, pins, dirs))
    tbench.write(tile, d)
    return d, pins


def test_pins_agree(tile_views):
    d, pins = tile_views
    spice = views.pins_of_spice((d / f"{CELL}.spice").read_text(), CELL)
    lef = views.pins_of_lef((d / f"{CELL}.lef").read_text())
    vlog = views.pins_of_verilog((d / f"{CELL}.v").read_text())
    sym = views.pins_of_sym((d / f"{CELL}.sym").read_text())
    assert list(spice) == pins
    assert list(sym) == list(vlog) == pins            # SPICE order in every view
    assert set(lef) == set(spice)
    assert lef == vlog == sym                          # same directions
    assert lef["vdd"] == lef["vss"] == "INOUT" and lef["clk"] == "INPUT"
    assert lef["bit"] == "OUTPUT"


def test_readers_small():
    pins = ["vdd", "vss", "a", "bit", "y"]
    dirs = {"vdd": "INOUT", "vss": "INOUT", "a": "INPUT", "bit": "OUTPUT", "y": "OUTPUT"}
    assert views.pins_of_sym(views.symbol("c", pins, dirs)) == dirs
    assert views.pins_of_verilog(views.verilog("c", pins, dirs)) == dirs
    assert list(views.pins_of_spice(".subckt c vdd vss a\n+ bit y w=1\n.ends", "c")) == pins


@pytest.mark.parametrize("cmd", [["iverilog", "-g2012", "-o", "/dev/null"],
                                 ["verilator", "--lint-only", "-Wall"]])
def test_verilog_tools_accept(tile_views, cmd):
    d, _ = tile_views
    r = subprocess.run(cmd + [str(d / f"{CELL}.v")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def _netlist(d: Path) -> str:
    cmd = ["xschem", "-n", "-s", "-q", "-x", "-r", "-o", str(d),
           "--rcfile", str(d / "xschemrc"), str(d / f"tb_{CELL}.sch")]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=d)
    assert r.returncode == 0, r.stdout + r.stderr
    return (d / f"tb_{CELL}.spice").read_text()


def test_xschem_netlists_testbench(tile_views):
    d, pins = tile_views
    net = _netlist(d)
    assert re.search(rf"^x1 {' '.join(pins)} {CELL}$", net, re.M)   # @pinlist = SPICE
    assert re.search(r"^Iiin GND iin 1n$", net, re.M)                  # 1 nA INTO iin
    assert re.findall(r"^\.include .*$", net, re.M) == [f'.include "{d / f"{CELL}.spice"}"']
    assert "sky130.lib.spice tt" in net
    assert f'echo "@@ count $&count of {tbench.LAST}"' in net and ".endc" in net
    assert "wrdata $inputdir/tran.dat" in net
    assert not re.search(rf"^\.subckt {CELL}", net, re.M)   # no empty subckt from xschem
