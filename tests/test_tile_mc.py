"""Tile-level Monte Carlo (issue 15 item 5): the whole tile netlist under the kit's tt_mm
mismatch, a fixed seed, a short run count (the CLI's 40 / 200-run forms are the long ones):
splitter steps through the tile's decoder, the calibration path, Vref and the mirror gains,
each sample held against its row or block limit; and the mirror's limit from hand analysis
(blocks/mirror/derive.py) catching an opened shifter."""
import json
import math

import numpy as np
import pytest

from vufemtoamp import check, spec
from vufemtoamp.blocks.mirror import bench as mirror_bench
from vufemtoamp.blocks.mirror import derive as mirror_derive
from vufemtoamp.blocks.tile import ENTRY
from vufemtoamp.blocks.tile import mc as tile_mc

from test_mirror import shifter_opened    # tests/ is on the path (pytest rootdir)

RUNS, SEED = 4, 11


@pytest.fixture(scope="module")
def tile_run(tmp_path_factory):
    """One short tile Monte Carlo shared by every test here (4 draws at ~25 s of a core each: the file stays inside its 150 s budget)."""
    root = tmp_path_factory.mktemp("tile_mc")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("VUFEMTOAMP_BUILD", str(root / "build"))
        # the floor draws (floor_mc.py) are make tile's (tests/test_make_tile.py)
        rc = tile_mc.mc(runs=RUNS, seed=SEED, out=root / "results", progress=False,
                        floor=False)
    doc = json.loads((root / "results" / "tile_mc.json").read_text())
    return rc, doc, root / "results"


def _stats(doc):
    return {s["figure"]: s for s in doc["data"]["stats"]}


def test_every_draw_converged_and_the_draws_differ(tile_run):
    """Mismatch is active: each seed draws its own tile (every figure differs run to run),
    and the spread is the kit's: the NMOS mirror's sigma(ln gain) near its Pelgrom figure."""
    rc, doc, _ = tile_run
    runs = doc["data"]["runs"]
    assert doc["data"]["failed"] == [] and len(runs) == RUNS
    assert [r["seed"] for r in runs] == list(range(SEED, SEED + RUNS))
    assert doc["conditions"]["section"] == "tt_mm" and doc["sim_options"]["seed"] == SEED
    for s in _stats(doc).values():
        assert s["sigma"] > 0, s
    for key in ("iout_a", "into_iin_a", "n_out_a", "p_out_a"):
        assert len({tuple(np.round(r[key], 15)) for r in runs}) == RUNS, key
    sig = doc["data"]["mirror_sigma_ln_gain"]
    hand = mirror_derive.sigma_gain("n")
    assert 0.5 * hand < sig["n_1nA"] < 2 * hand and 0.5 * hand < sig["n_100fA"] < 2 * hand


def test_splitter_vref_and_mirror_samples_inside_their_limits(tile_run):
    """Every draw: the five held step ratios in the splitter_ratio row, Vref within 5 % and
    each mirror gain within its hand-analysis limit; the rows come from the spec tables."""
    rc, doc, _ = tile_run
    st = _stats(doc)
    ratio = next(r for r in spec.load() if r.id == "splitter_ratio")
    for w in range(tile_mc.HELD_TAPS - 1):
        s = st[f"I{w}/I{w + 1}"]
        assert (s["lo"], s["hi"]) == (ratio.min, ratio.max)
        assert s["in_limit"] == RUNS and 9 < s["mean"] < 11, s
    assert st["vref"]["in_limit"] == RUNS
    assert doc["data"]["vref_three_sigma_rel"] < tile_mc.VREF_REL
    for side in ("n", "p"):
        for i in tile_mc.MIRROR_CURRENTS_A:
            s = st[f"mirror {side.upper()} {tile_mc._cur_tag(i)}"]
            lo, hi = mirror_derive.gain_limits(side, i, tile_mc.VDS_MIRROR_V)
            assert (s["lo"], s["hi"]) == pytest.approx((lo, hi)) and s["in_limit"] == RUNS, s
    assert rc == (0 if doc["data"]["all_in_limit"] else 1)


def test_calibration_swap_cancels_the_pair_mismatch_in_the_geometric_mean(tile_run):
    """Each swap state alone carries the 0.42/20 um pair's mismatch (several %); the
    calibration's geometric mean of the two stays inside the cal_path_gain row in every
    draw, and `mc tile` holds it so: across the draws it spreads far less than either
    state.  (The arithmetic mean, the calibration before, keeps eps^2/2: it left the row
    at seed 12 (1.014) before issue 17's T-switch SX; 0.9997 there now.)"""
    rc, doc, _ = tile_run
    row = next(r for r in spec.load() if r.id == "cal_path_gain")
    eps, state0, geo = [], [], []
    for r in doc["data"]["runs"]:
        tap = r["iout_a"][tile_mc.CAL_TAP]
        g0, g1 = (x / tap for x in r["into_iin_a"])
        eps.append(abs(math.log(g0 / g1)) / 2)
        state0.append(g0)
        geo.append(math.sqrt(g0 * g1))
        assert row.passes(geo[-1]), (r["seed"], g0, g1)
    assert max(eps) > 0.03
    assert np.std(geo) < np.std(state0) / 10, (geo, state0)
    assert _stats(doc)["cal_path_gain"]["in_limit"] == RUNS


def test_check_and_the_datasheet_see_the_samples(tile_run):
    """`check` holds the Monte Carlo samples under their rows; the datasheet's line."""
    rc, doc, folder = tile_run
    v = {r.id: r for r in check.run_check(folder)}
    assert "tile_mc" in v["splitter_ratio"].sources
    assert v["splitter_ratio"].n_values == RUNS * (tile_mc.HELD_TAPS - 1)
    assert v["cal_path_gain"].n_values == RUNS
    line = ENTRY.mc_summary(doc)
    assert f"{RUNS} runs seed {SEED}" in line and "yield" in line and "cal_path_gain" in line


def test_mirror_mc_holds_its_limit_and_catches_an_opened_shifter(tmp_path, monkeypatch):
    """`mc mirror` holds each sample against mirror/derive.py: the drawn pair passes, the
    pair with its voltage shifter opened (a copy of its netlist with the sinks' drains cut
    from the gates, test_mirror.shifter_opened; gain ~1.7 at 100 fA, NMOS) does not."""
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    assert mirror_bench.mc(runs=1, seed=SEED, out=tmp_path / "a") == 0
    assert mirror_bench.mc(runs=1, seed=SEED, mirror=shifter_opened(),
                           out=tmp_path / "b") == 1
    doc = json.loads((tmp_path / "b" / "mirror_mc.json").read_text())
    out = [s for s in doc["data"]["stats"] if s["in_limit"] == 0]
    assert {(s["mirror"], s["iin_a"]) for s in out} >= {("n", 1e-13), ("p", 1e-13)}
    assert set(doc["data"]["block_limits"]) == {f["row"] for f in doc["figures"]}
