"""Release 2 (issue 13) and the tile: a measured proposal (blocks/tile/lpf_chain.py), not
yet the tile's hardware.

  * The whole chain through the tile's own bias: the signed-off tile's splitter tap (tap
    5, ~1 pA at tt 27 C) out of its iout pin, through the proposed copier into the
    signed-off filter block: the copier holds the tap node at the tile's own V(vpsh), the
    copies Ib1/Ib2 agree, and the step's cut-off over the block's theory sits in the
    lpf_cutoff_ratio row's band.  The same chain with the filter's capacitor drawn at half
    its area (a copy of the filter's netlist, one of its two MIM units removed:
    test_lpf.half_c) leaves the band: the check can fail.
  * The tile with the filter and copier drawn by the tile's own floorplanner is over the
    area row: held by a strict xfail, listed in spec/open.toml (tile_lpf_area).
"""
import pytest

from vufemtoamp import spec
from vufemtoamp.blocks.lpf.block import LogLpf
from vufemtoamp.blocks.tile import lpf_chain as lc
from vufemtoamp.blocks.tile.block import Tile

from test_lpf import half_c    # tests/ is on the path (pytest rootdir)
import plant                   # tests/cases, put on the path by test_lpf

ROWS = {r.id: r for r in spec.load()}


def test_chain_through_the_tiles_own_tap_tracks_the_filters_theory(tmp_path):
    band = ROWS["lpf_cutoff_ratio"]
    # the half-C filter: the chain instantiates lpf.spice() (the planted copy) under
    # lpf.cell, and its theory keeps the design C (c_lpf_f)
    ok, half = lc.run(Tile(), [("tt", 27.0)], tmp_path / "ok")[0], \
        lc.run(Tile(), [("tt", 27.0)], tmp_path / "half", lpf=plant.with_netlist(LogLpf(), half_c(LogLpf().spice())))[0]
    for c in (ok, half):
        # the tile's own tap: IREF/10^5 of the tile's extractor, ~1 pA, held at V(vpsh)
        assert 0.3e-12 < c.tap_a < 3e-12, c
        assert abs(c.v_tap - c.v_vpsh) < 10e-3, c
        # both copies of the one tap, and the filter's DC gain they set
        assert abs(c.ib1_a / c.tap_a - 1) < 0.1 and abs(c.split - 1) < 0.25, c
        assert 0.75 < c.gain < 1.25, c
        assert c.fit_rms < 0.05, c
    assert band.passes(ok.ratio), ok
    # half the capacitor: ~1.8x faster (the wiring and MOS capacitors stay), out of band
    assert not band.passes(half.ratio) and half.ratio > 1.5 * ok.ratio, (ok, half)


@pytest.mark.xfail(strict=True, reason="spec/open.toml tile_lpf_area: the filter and its "
                   "copier put the tile over its area row")
def test_tile_with_the_filter_meets_the_area_row():
    w, h, mm2 = lc.area_study()
    assert mm2 <= ROWS["area"].max, (w, h, mm2)
