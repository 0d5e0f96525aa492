"""`vufemtoamp gen tile` (issue 7): the tile's SPICE, GDS, LEF, behavioural-model JSON
and datasheet are written; every option changes what is generated; an option the
silicon cannot follow is refused before anything is written."""
import hashlib
import json
import sys
from pathlib import Path

import pytest

from vufemtoamp import gen
from vufemtoamp.cli import main
from vufemtoamp.params import ParamError, TileParams

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import tile_cache  # noqa: E402


def _gen(tmp_path, monkeypatch, name, **kw):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    out = tmp_path / name
    out.mkdir()
    gen.gen_block("tile", TileParams(**kw), out)
    return out


def _digest(folder):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest()
            for p in folder.iterdir() if p.is_file() and p.name != "GEN_REPORT.txt"}


@pytest.fixture(scope="module")
def default(tmp_path_factory):
    tile_cache.prime(tile_cache.shared_dir(tmp_path_factory))
    mp = pytest.MonkeyPatch()
    try:
        yield _gen(tmp_path_factory.mktemp("d"), mp, "default")
    finally:
        mp.undo()


def test_default_writes_every_view(default):
    names = {p.name for p in default.iterdir()}
    assert {"vfa_tile.spice", "vfa_tile.gds", "vfa_tile.lef", "tile_model.json",
            "datasheet.md", "params.json"} <= names
    lef = (default / "vfa_tile.lef").read_text()
    assert "MACRO vfa_tile" in lef and "SIZE" in lef
    assert "PIN iin" in lef and "USE ANALOG" in lef and "USE POWER" in lef
    model = json.loads((default / "tile_model.json").read_text())
    # no sign-off here: the model carries the schematic's MIM units (the drawn ones), not
    # the options' 200f / 100f.  Cref is drawn at cref_f less p's wiring (2 units, 89.9
    # fF), Cint at the nearest whole number of those units (4: 179.7 fF against the 200f
    # asked, 10 % under).  This test held them to 200 / 100 fF within 2 %, which was never
    # true: pytest.approx's hidden 1e-12 absolute tolerance passed it (issue 50).
    from vufemtoamp.blocks.tile.block import Tile
    mod = Tile(TileParams()).blocks()["modulator"]
    unit = mod.cref.c_f / mod.cref.m
    assert model["cint_f"] == pytest.approx(mod.cint.c_f, rel=1e-9)
    assert model["cref_f"] == pytest.approx(mod.cref.c_f, rel=1e-9)
    assert abs(model["cint_f"] - 200e-15) <= unit / 2 and mod.cint.m == 4
    assert model["cref_f"] == pytest.approx(100e-15 - mod.cref_wiring_f, rel=0.03)
    assert model["full_scale_a"] == pytest.approx(3e-9)       # the design value, Cref Vref fclk
    assert set(model["sources"]) >= {"cint_f", "cref_f", "i_floor_a"}
    sheet = (default / "datasheet.md").read_text()
    for part in ("### Pinout", "| iin |", "### Area by block", "### Calibration",
                 "plots/area_by_block.png"):
        assert part in sheet, part
    for png in ("area_by_block.png", "layout.png", "lef_footprint.png"):
        assert (default / "plots" / png).is_file(), png


# option -> (TileParams field, value, files that must change)
OPTIONS = {
    "vdd": ("vdd_v", 1.1, {"vfa_tile.spice", "vfa_shift_400mv.spice", "tile_model.json",
                           "params.json"}),
    "vref": ("vref_v", 0.25, {"vfa_shift_400mv.spice", "vfa_tile.gds", "tile_model.json"}),
    "shift": ("shift_v", 0.35, {"vfa_shift_350mv.spice", "vfa_shift_350mv.gds",
                                "vfa_tile.spice", "vfa_tile.gds"}),
    "taps": ("taps", 6, {"vfa_splitter_r10t6.spice", "vfa_tile.gds", "vfa_tile.lef"}),
    "cint": ("cint_f", 300e-15, {"vfa_modulator.spice", "vfa_tile.gds", "tile_model.json"}),
    "cref": ("cref_f", 50e-15, {"vfa_modulator.spice", "vfa_tile.gds", "tile_model.json"}),
    "fclk": ("fclk_hz", 50e3, {"tile_model.json", "vfa_tile.spice", "datasheet.md"}),
}


@pytest.mark.parametrize("opt", sorted(OPTIONS))
def test_each_option_changes_the_output(default, tmp_path, monkeypatch, opt):
    field, value, must = OPTIONS[opt]
    out = _gen(tmp_path, monkeypatch, opt, **{field: value})
    a, b = _digest(default), _digest(out)
    changed = {k for k in b if a.get(k) != b[k]}
    assert must <= changed, (opt, sorted(must - changed))


def test_vref_the_silicon_cannot_make_is_refused(tmp_path, capsys):
    """--vref sets the divider's taps (0.25 V: 8 and 13 of 24 units); a level no divider of
    8..48 equal units puts within 1 mV (0.31 V at 1.2 V) is refused, nothing written."""
    shift = gen.blocks_for(TileParams(vref_v=0.25))["shift"]
    assert shift.plan == (24, 8, 13)
    out = tmp_path / "o"
    assert main(["gen", "tile", "--vref", "0.31", "-o", str(out)]) == 2
    assert "--vref" in capsys.readouterr().err
    assert not out.exists()
    with pytest.raises(ParamError):
        gen.blocks_for(TileParams(vref_v=0.31))
