"""More sizes of the tile (issue 15 item 6).

  * Every `gen tile` option whose parameter claims to change hardware (params.param
    hardware=True) changes the tile's device lines and its GDS; the clock (hardware=False)
    changes neither.
  * Two more parameter sets, signed off whole (layout checks, DRC on every checker, LVS,
    both extractions) and benched short against their own derived limits:
      low range  --cint 100f --cref 50f: full scale Cref*Vref*fclk = 1.5 nA, measured on
                 the whole tile (tt 27 C, schematic) against what the schematic holds: the
                 drawn MIM (Cref - cref_wiring_f, 40 fF: 1.2 nA) plus the switches' fixed
                 charge (up to +25 %);
      four taps  --taps 4: the calibration path at tt 27 C (tap 2 on iout ~IREF/100, the
                 gain within the cal_path_gain row).
"""
import hashlib
import sys
from dataclasses import fields, replace
from pathlib import Path

import pytest

from vufemtoamp import spec
from vufemtoamp.block import device_lines
from vufemtoamp.blocks.tile import bench as tb
from vufemtoamp.blocks.tile import fullscale
from vufemtoamp.blocks.tile import signoff as tile_flow
from vufemtoamp.blocks.tile.block import Tile
from vufemtoamp.params import TileParams

BASE = TileParams()
# another legal value per option (the combinations TileParams checks still hold)
OTHER = {"vdd_v": 1.3, "shift_v": 0.35, "taps": 4, "cint_f": 300e-15, "cref_f": 50e-15,
         "vref_v": 0.25, "fclk_hz": 50e3}
HARDWARE = [f.name for f in fields(TileParams) if f.metadata["hardware"]]
SIZES = {"low_range": replace(BASE, cint_f=100e-15, cref_f=50e-15),
         "taps4": replace(BASE, taps=4)}
ROWS = {r.id: r for r in spec.load()}

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import tile_cache  # noqa: E402


def test_every_option_has_another_value():
    assert set(OTHER) == {f.name for f in fields(TileParams)}
    assert "fclk_hz" not in HARDWARE and len(HARDWARE) == 6


def _digest(path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("name", sorted(OTHER))
def test_option_changes_the_hardware_it_claims(name, tmp_path):
    """SPICE: the tile's device lines.  GDS: every block whose netlist the option changes
    draws another GDS (the tile's GDS is drawn from its blocks' parts; the two sizes
    below compare the whole tile's GDS too)."""
    base, alt = Tile(BASE), Tile(replace(BASE, **{name: OTHER[name]}))
    same_spice = device_lines(alt.spice()) == device_lines(base.spice())
    if name not in HARDWARE:
        assert same_spice, name            # the clock is the user's; nothing is drawn for it
        return
    assert not same_spice, name
    changed = [k for k, b in alt.blocks().items()
               if device_lines(b.spice()) != device_lines(base.blocks()[k].spice())]
    glue = device_lines("\n".join(alt.glue())) != device_lines("\n".join(base.glue()))
    assert changed or glue, name
    for k in changed:
        a = alt.blocks()[k].gds(tmp_path / f"{k}_alt.gds")
        b = base.blocks()[k].gds(tmp_path / f"{k}_base.gds")
        assert _digest(a) != _digest(b), (name, k)


@pytest.mark.parametrize("name", sorted(SIZES))
def test_size_signs_off_and_meets_its_own_derived_figure(name, tmp_path, tmp_path_factory):
    p = SIZES[name]
    rep = tile_flow.run(tmp_path / "so", params=p, benches=False, write_results=False)
    checks = {r.check for r in rep.rows}
    for need in ("area", "guard ring iin/vrefp", "well potential iin/vrefp", "DRC klayout_mr",
                 "DRC klayout_fe", "DRC magic", "LVS netgen", "LVS properties", "LVS unit sizes", "LVS pins",
                 "extract C"):
        assert need in checks, (name, need)
    assert rep.passed, rep.table()
    # the whole tile's GDS is another one than the default tile's
    tile_cache.prime(tile_cache.shared_dir(tmp_path_factory))
    drawn = tmp_path / "so" / f"{Tile(p).cell}_nofill.gds"       # before the fill
    assert _digest(drawn) != _digest(Tile(BASE).gds(tmp_path / "base.gds"))
    assert _digest(Tile(BASE).gds(tmp_path / "base2.gds")) == _digest(tmp_path / "base.gds")
    tile = Tile(p)
    mod = tile.blocks()["modulator"]
    if name == "low_range":
        assert p.full_scale_a == pytest.approx(1.5e-9)
        (f,) = fullscale.run(tile, [("tt", 27.0)], tmp_path / "fs")
        # the schematic's packet: the drawn 40 fF MIM plus the switches' fixed charge (S2A's
        # channel, 1.0..2.1 fC measured at 100 fF: +8..17 % of a 12 fC packet) -> 1.0..1.25
        assert 1.0 <= f.fs_a / mod.full_scale_drawn_a <= 1.25, f
        assert abs(f.vref_v / p.vref_v - 1) < 0.02, f
    else:
        assert tile.blocks()["splitter"].taps == 4
        (r,) = tb.run_cal_path(tile, [("tt", 27.0)], tmp_path / "cal", tap=2)
        assert 0.8e-9 < r.tap_a < 1.4e-9, r
        assert ROWS["cal_path_gain"].passes(r.gain), r
