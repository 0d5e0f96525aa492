"""Second opinions of the extractor's and the splitter's figures and of every Monte Carlo
figure make tile writes (issue 50; entries in src/vufemtoamp/spec/second_opinion.toml,
judged by second_opinion.judge, pairs from tests/cases/second_pairs.py).

  extractor_spread   the op's IREF max/min (op.sp; post: post.sp on the extraction) against
                     the max/min of the start-up transient's final IREF (startup.sp, the
                     schematic) over the same points
  splitter_ratio     the block alone (taps.sp, 10 nA from a bench source) against the whole
                     tile's Monte Carlo (mc.sp: the tile's own IREF, decoder, SIO switch),
                     each side the other's second opinion; the tile's draws as their mean
  tile_vref_mc       each tile draw's Vref against the shift generator's own Monte Carlo
                     (vref_op.sp, the block alone) mean
  cal_path_gain      each tile draw (mc.sp) against the nominal path gain (cal.sp, tt 27 C)
  mirror_gain_*_mc   the block-alone mirror Monte Carlo (sweep.sp) and the tile's (mc.sp),
                     mean against mean (no deck reproduces another's draw)
  leakage_floor_85c  the worst draw's |floor| (modulator_mc, tile_floor_mc) against the
                     nominal floor's slope G = floor/Vos (the op without mismatch) times
                     that draw's offset Vos

Held on make tile's own run (tests/cases/characterized.py), with no simulation of its own.
"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402
import second_pairs as sp  # noqa: E402

pytestmark = pytest.mark.xdist_group("make_tile")


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return characterized.get(tmp_path_factory)


# --- the extractor's spread ------------------------------------------------------------------

@pytest.mark.parametrize("bench,view", [("extractor", "pre"), ("extractor_post", "post")])
def test_extractor_spread_against_the_startup_transient(made, bench, view):
    """extractor_spread (IREF max/min of the op over tt ss ff x -20 27 85 C: op.sp on the
    schematic, post.sp on the R+C extraction) against max/min of the final IREF of the
    start-up transient from the all-zero state (startup.sp: VDD ramped, uic, gear; the
    mean over the last 5 % of 150 us) at exactly the figure's points.  Another deck and
    another analysis; the op's points are the figure's own, and a point the transient did
    not run is NaN (fails).  A max/min read min/max (0.69) or doubled leaves the band."""
    doc = made.result(bench)
    su = made.result("extractor")["data"]["points"]
    at = {sp.key(p["corner"], p["temp_c"]) for p in doc["data"]["points"]}
    assert len(at) == len(doc["data"]["points"]) >= 2
    second = sp.spread_over(su, "su_iref_a", at)
    pairs = [(f"{','.join(f['corners'])} ({len(at)} points)", float(f["value"]), second)
             for f in doc["figures"] if f["row"] == "extractor_spread"
             and f.get("view", "pre") == view]
    assert len(pairs) == 1
    assert not sp.judged(bench, "extractor_spread", pairs)


# --- the splitter's step ratio --------------------------------------------------------------

@pytest.mark.parametrize("bench,view", [("splitter", "pre"), ("splitter_post", "post")])
def test_splitter_ratio_against_the_tile_monte_carlo(made, bench, view):
    """splitter_ratio of the block alone (taps.sp: IREF 10 nA from a bench source, iout at
    0.6 V; post: the C extraction) at each corner and step against the same step's mean
    over the whole tile's Monte Carlo draws (mc.sp, tt_mm 27 C: the tile's own extractor
    (~100 nA), its decoder and the SIO switch, iout at V(vpsh)).  The tile runs at tt
    only: the block's steps move 0.15 % between tt, ss and ff, under anything a second
    simulation resolves, so every corner is held to the tile's tt_mm mean.  I(w+1)/I(w)
    (0.1) or a factor of 2 leaves the band."""
    doc = made.result(bench)
    means = sp.tile_mc_step_means(made.result("tile_mc"))
    figs = sp.step_figures(doc, "splitter_ratio", view)
    pairs = [(f"{c} {t:g} C {s}", v, means.get(s, math.nan))
             for (c, t, s), vals in sorted(figs.items()) for v in vals]
    assert not sp.judged(bench, "splitter_ratio", pairs, 27.0)


def test_tile_mc_splitter_ratio_against_the_block_alone(made):
    """The tile Monte Carlo's splitter_ratio draws (mc.sp, tt_mm 27 C, taps 0..5), each
    step's mean over the draws against the nominal step of the block alone (taps.sp, the
    splitter bench at tt 27 C, no mismatch; the short bench reads taps 0..3, so I3/I4 and
    I4/I5 are held to its deepest step I2/I3).  One draw's ratio scatters 3 .. 10 % (the
    Pelgrom mismatch of one unit): no band under 2x holds a draw against a nominal, so the
    draws are compared through their mean; every draw doubled doubles it, one of ten
    doubled moves it 10 %."""
    d = made.result("tile_mc")
    nominal = sp.splitter_nominal_steps(made.result("splitter"))
    figs = sp.step_figures(d, "splitter_ratio")
    pairs = [(f"{c} {t:g} C {s} (mean of {len(vals)} draws)", sum(vals) / len(vals),
              sp.deepest_step(nominal.get(sp.key("tt", t), {}), s))
             for (c, t, s), vals in sorted(figs.items())]
    assert len(pairs) == d["conditions"]["held_taps"] - 1
    assert not sp.judged("tile_mc", "splitter_ratio", pairs, 27.0)


# --- the tile Monte Carlo's Vref and calibration path --------------------------------------

def test_tile_mc_vref_against_the_shift_generator_monte_carlo(made):
    """Each tile draw's Vref = V(vrefp) - V(vrefn) (mc.sp: the tile's own ShiftGen at its
    own bias) against the mean Vref of the shift generator's Monte Carlo (vref_op.sp: the
    block alone, vnsh sinking 100 nA from a bench load, tt_mm 27 C).  The draws scatter
    0.9 % (sigma), well inside the band; a sign (vrefn - vrefp) or a factor of 2 leaves it."""
    sh = made.result("shift_mc")
    v = sh["data"]["vref_v"]
    second = sum(v) / len(v)
    pairs = sp.pair(sp.figures(made.result("tile_mc"), "tile_vref_mc"),
                    {sp.key("tt", sh["conditions"]["temp_c"]): second})
    assert len(pairs) == made.result("tile_mc")["conditions"]["runs"]
    assert not sp.judged("tile_mc", "tile_vref_mc", pairs, 27.0)


def test_tile_mc_cal_path_gain_against_the_nominal_path(made):
    """Each tile draw's calibration path gain (mc.sp: into iin at tap 2, swap 0/1
    geometric mean, over the iout reading) against the nominal gain of the path at tt
    27 C (cal.sp, bench tile: another deck, no mismatch).  The swap cancels the pair's
    mismatch, so the draws sit within 0.2 % of the nominal; the arithmetic mean of the
    swap states (up to +2 %), a reading inverted far from 1, or a factor of 2 leaves it."""
    cp = made.result("tile_cal_path")["data"]["rows"]
    second = {sp.key(r["corner"], r["temp_c"]): float(r["gain"]) for r in cp}
    pairs = sp.pair(sp.figures(made.result("tile_mc"), "cal_path_gain"), second)
    assert len(pairs) == made.result("tile_mc")["conditions"]["runs"]
    assert not sp.judged("tile_mc", "cal_path_gain", pairs, 27.0)


# --- the mirrors' Monte Carlo ----------------------------------------------------------------

def _mirror_rows(doc: dict) -> list[str]:
    return sorted({f["row"] for f in doc["figures"] if f["row"].startswith("mirror_gain_")
                   and f["row"].endswith("_mc")})


@pytest.mark.parametrize("bench,other", [("mirror_mc", "tile_mc"), ("tile_mc", "mirror_mc")])
def test_mirror_gain_monte_carlo_against_the_other_deck(made, bench, other):
    """Each mirror_gain_<side>_<current>_mc row of one Monte Carlo (the block alone,
    sweep.sp, outputs 0.2 V from ideal rails; or the whole tile, mc.sp, 0.2 V from the
    tile's own Vnsh/Vpsh) as its mean over the draws against the other Monte Carlo's mean
    gain at the same side and input current; the tile reads 1 nA and 100 fA only, so the
    block's 10 pA is held to the tile's gain interpolated in ln(gain) vs ln(I) (10 pA is
    their geometric middle).  One draw scatters 9 .. 19 % (sigma of ln gain): a single
    draw cannot be held under 2x, the mean can; all draws doubled double it."""
    doc, oth = made.result(bench), made.result(other)
    mean_of = sp.tile_mc_mirror_means if other == "tile_mc" else sp.mirror_mc_means
    rows = _mirror_rows(doc)
    assert rows
    bad = []
    for row in rows:
        side, i_a = sp.mirror_row_current(row)
        second = sp.log_interp(mean_of(oth, side), i_a)
        pairs = sp.pair(sp.mean_figures(doc, row), {sp.key("tt", 27.0): second})
        bad += sp.judged(bench, row, pairs, 27.0)
    assert not bad, bad


# --- the leakage floor with the OTA's offset drawn -------------------------------------------

def _floor_mc_pairs(fig: dict, vos, floor, g_nom: float) -> list:
    """The worst-|floor| figure against |G x Vos| of the draw it comes from, and that
    draw's signed floor against G x Vos (the sense)."""
    v, i = sp.worst_draw(vos, floor)
    label = f"{fig['corner']} {fig['temp_c']:g} C"
    return [(f"{label} worst of {len(floor)}, Vos {1e3 * v:+.3f} mV", float(fig["value"]),
             abs(g_nom * v)),
            (f"{label} signed", i, g_nom * v)]


def test_modulator_mc_floor_against_the_nominal_slope(made):
    """modulator_mc's leakage_floor_85c (the worst |floor| over the tt_mm draws at 85 C,
    floor.sp with the OTA's offset drawn) against G x Vos: G = floor / Vos of the nominal
    floor op at tt 85 C (bench modulator, no mismatch), Vos the offset of the draw with the
    worst floor.  The second does not read the draws' floors, only their Vos: a min for
    the max (the smallest draw against the worst's G x Vos), a factor of 2, a sign, or a
    27 C slope (1000x lower) leaves the band."""
    mc = made.result("modulator_mc")
    fl = made.result("modulator")["data"]["floor"]
    figs = [f for f in mc["figures"] if f["row"] == "leakage_floor_85c"]
    assert figs
    bad = []
    for f in figs:
        corner = f["corner"].removesuffix("_mm")
        g = sp.floor_slope(fl, corner, f["temp_c"], "i_net_a")
        bad += sp.judged("modulator_mc", "leakage_floor_85c",
                         _floor_mc_pairs(f, mc["data"]["vos_v"], mc["data"]["floor_a"], g),
                         f["temp_c"], f["corner"])
    assert not bad, bad


def test_tile_floor_mc_against_the_nominal_slope(made):
    """tile_floor_mc's leakage_floor_85c (worst |floor| over the draws of each <corner>_mm
    at 85 C, floor_op.sp on the whole tile: S2A + SXA + OTA gate) against G x Vos: G =
    floor / Vos of the tile's nominal per-device floor op at that corner and 85 C (bench
    tile, data floor_devices, no mismatch), Vos the worst draw's.  G holds on the side of
    the nominal's Vos (positive at every corner); draws with negative Vos carry about a
    sixth of it (fs_mm seeds 15 and 18), which is why the pair is the worst draw's, not
    the largest |Vos|."""
    mc = made.result("tile_floor_mc")
    devs = made.result("tile_cal_path")["data"]["floor_devices"]
    figs = [f for f in mc["figures"] if f["row"] == "leakage_floor_85c"]
    assert figs
    bad = []
    for f in figs:
        corner = f["corner"].removesuffix("_mm")
        rows = [r for r in mc["data"]["rows"] if r["corner"] == corner]
        g = sp.floor_slope(devs, corner, f["temp_c"], "total_a")
        bad += sp.judged("tile_floor_mc", "leakage_floor_85c",
                         _floor_mc_pairs(f, [r["vos_v"] for r in rows],
                                      [r["total_a"] for r in rows], g),
                         f["temp_c"], f["corner"])
    assert not bad, bad
