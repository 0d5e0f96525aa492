"""Second opinions of the datasheet's Monte Carlo lines (issue 50): each block's
Entry.mc_summary prints means, sigmas, yields and worst values from its <name>_mc result,
and those are reported figures too.  Entries in src/vufemtoamp/spec/second_opinion.toml
with rows "mc_summary:<quantity>" and results ["<name>_mc"], judged by
second_opinion.judge, pairs from tests/cases/second_pairs.py.

  a mean    against the nominal (no mismatch) figure of the block's own bench at the same
            corner and temperature: another analysis (an op or sweep without the _mm
            section); the band is sized from the mean's standard error sigma/sqrt(n)
  a sigma   against the hand Pelgrom figure of the block's derive.py (kit sw_mm_vth0 on the
            unit's W L, weak inversion) -- the extractor's against the whole tile's draws
            of the same seeds; 40-draw sigmas only (a sigma of n draws carries
            1/sqrt(2(n-1)) of itself: 24 % at 10 draws, more than a 2x band holds)
  a yield   against the share a log-normal with the hand sigma about the nominal puts
            inside the same limits (or, for the tile's Vref, the block-alone Monte Carlo's
            share)
  a worst   against G x Vos of the draw it comes from (the floors), or the closed-form
            estimate (the incremental modulator's nonlinearity)

Each test also finds the paired number in the line the datasheet prints, so a line that
starts printing another field fails here.  Held on make tile's own run
(tests/cases/characterized.py), with no simulation of its own.
"""
import sys
from pathlib import Path

import pytest

from vufemtoamp import registry, results
from vufemtoamp.spec import second_opinion as so
from vufemtoamp.units import fmt_eng

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402
import second_pairs as sp  # noqa: E402

pytestmark = pytest.mark.xdist_group("make_tile")
ITEMS = so.load(so.DATA)


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return characterized.get(tmp_path_factory)


def judged(bench: str, quantity: str, pairs, temp_c=None) -> list:
    """second_pairs.judged for the row "mc_summary:<quantity>"."""
    return sp.judged(bench, f"mc_summary:{quantity}", pairs, temp_c)


def line(name: str, doc: dict) -> str:
    """The datasheet's Monte Carlo line of block `name` (datasheet._monte_carlo)."""
    (e,) = [x for x in registry.entries() if x.name == name]
    return e.mc_summary(doc)


def printed(text: str, ln: str) -> None:
    assert text in ln, f"{text!r} not in the datasheet's line: {ln}"


def corner_of(doc: dict) -> str:
    return doc["conditions"]["section"].removesuffix("_mm")


# --- every line has its entries ---------------------------------------------------------------

def test_every_monte_carlo_summary_has_a_second_opinion(made):
    """Every registered block with an mc_summary whose <name>_mc result make tile wrote has
    at least one entry (kind none counts) with results naming <name>_mc and a row
    mc_summary:<quantity>: a block that starts printing a Monte Carlo line without one
    fails here.  Every such entry of another kind names a test of this file."""
    docs = {d["bench"]: d for d in results.load_all(made.build / "results")}
    names = [e.name for e in registry.entries()
             if e.mc_summary is not None and f"{e.name}_mc" in docs]
    assert names
    missing = [n for n in names if not any(f"{n}_mc" in x.results
                                           and x.row.startswith("mc_summary:") for x in ITEMS)]
    assert not missing, missing
    here = Path(__file__).read_text()
    for x in ITEMS:
        if x.row.startswith("mc_summary:") and x.kind != "none":
            f, fn = x.held_by.split("::")
            assert f == f"tests/{Path(__file__).name}" and f"\ndef {fn}(" in here, x


# --- extractor ---------------------------------------------------------------------------------

def test_extractor_mc_iref_mean_against_the_nominal_op(made):
    """The line's mean IREF over the draws (extractor_mc: op.sp in tt_mm, 27 C) against
    the nominal IREF of the extractor bench at tt 27 C (op.sp without the mismatch
    section): the same deck, another analysis; the mean of 10 draws at 11 % sigma carries
    3.5 % standard error.  A factor of 2, or the sigma read as the mean, leaves the band."""
    mc, nom = made.result("extractor_mc"), made.result("extractor")
    c, d = mc["conditions"], mc["data"]
    printed(f"mean {fmt_eng(d['mean_a'], 'A')}", line("extractor", mc))
    second = sp.at_point(nom["data"]["points"], "iref_a", corner_of(mc), c["temp_c"])
    pairs = [(f"{c['section']} {c['temp_c']:g} C, mean of {c['runs']} draws", d["mean_a"],
              second)]
    assert not judged("extractor_mc", "iref_mean", pairs, c["temp_c"])


def test_extractor_mc_iref_sigma_against_the_tile_draws(made):
    """The line's IREF sigma (over the mean) against the spread of the whole tile's tap 0
    over its Monte Carlo draws (tile_mc: mc.sp, the tile's own extractor into its
    splitter, iout pin).  Another deck; the tile runs the same seeds (run k: seed + k) and
    its extractor's devices draw the same mismatch (tile tap 0 / extractor IREF 1.034 ..
    1.084 draw by draw), so the two sigmas share their sampling error and differ by the
    splitter's top tap only.  A decorrelated draw (a netlist reordered) brings back the
    24 % standard error of a 10-draw sigma; a factor of 2 leaves the band."""
    mc, t = made.result("extractor_mc"), made.result("tile_mc")
    c, d = mc["conditions"], mc["data"]
    printed(f"sigma {100 * d['sigma_rel']:.1f} %", line("extractor", mc))
    assert t["conditions"]["section"] == c["section"]
    assert float(t["conditions"]["temp_c"]) == float(c["temp_c"])
    runs = t["data"]["runs"]
    assert {r["seed"] for r in runs} <= set(range(c["seed"], c["seed"] + c["runs"]))
    second = sp.rel_sigma([r["iout_a"][0] for r in runs])
    pairs = [(f"{c['section']} {c['temp_c']:g} C, {c['runs']} draws against the tile's "
              f"{len(runs)}", d["sigma_rel"], second)]
    assert not judged("extractor_mc", "iref_sigma", pairs, c["temp_c"])


# --- shift generator ---------------------------------------------------------------------------

def test_shift_mc_vref_mean_against_the_nominal_op(made):
    """The line's mean Vref = V(vrefp) - V(vrefn) over the draws (shift_mc: vref_op.sp in
    tt_mm, vnsh sinking 100 nA, 27 C) against the shift bench's nominal Vref at tt 27 C
    (its op, no mismatch).  The mean of 40 draws at 0.73 % sigma carries 0.12 % standard
    error; a sign or a factor of 2 leaves the band."""
    mc, nom = made.result("shift_mc"), made.result("shift")
    c, d = mc["conditions"], mc["data"]
    printed(f"mean {d['mean_v']:.4f} V", line("shift", mc))
    second = sp.at_point(nom["data"]["points"], "vref0_v", corner_of(mc), c["temp_c"])
    pairs = [(f"{c['section']} {c['temp_c']:g} C, mean of {c['runs']} draws", d["mean_v"],
              second)]
    assert not judged("shift_mc", "vref_mean", pairs, c["temp_c"])


# --- splitter ----------------------------------------------------------------------------------

def _splitter_nominal(made, mc: dict) -> dict:
    return sp.splitter_nominal_steps(made.result("splitter")).get(
        sp.key(corner_of(mc), mc["conditions"]["temp_c"]), {})


def test_splitter_mc_step_means_against_the_nominal_taps(made):
    """Each step's mean over the draws (splitter_mc: taps.sp in tt_mm, IREF 10 nA, 27 C)
    against the splitter bench's nominal step at tt 27 C (taps.sp, no mismatch; a step the
    short bench does not read is held to its deepest).  The means of 40 draws carry 0.9 ..
    1.2 % standard error; I(w+1)/I(w) or a factor of 2 leaves the band."""
    mc = made.result("splitter_mc")
    ln, nom = line("splitter", mc), _splitter_nominal(made, mc)
    pairs = []
    for x in mc["data"]["steps"]:
        printed(f"{x['step']} {x['mean']:.2f} +/-", ln)
        pairs.append((f"{x['step']} mean of {mc['conditions']['runs']}", x["mean"],
                      sp.deepest_step(nom, x["step"])))
    assert not judged("splitter_mc", "step_mean", pairs, mc["conditions"]["temp_c"])


def test_splitter_mc_step_sigmas_against_the_hand_pelgrom(made):
    """Each step's sigma over its mean against the hand figure of splitter/derive.py: the
    kit's sw_mm_vth0 on the 1/4 unit, sigma_Vt / (n phi_t) per unit in weak inversion
    (n = 1.3), one unit against nine.  Closed form, no simulation.  The hand's n is the
    weak-inversion bound: the top step (units near 1 nA) reads lowest.  Each sigma of 40
    draws carries 11 %; a factor of 2 either way leaves the band."""
    mc = made.result("splitter_mc")
    ln, hand = line("splitter", mc), sp.splitter_hand_sigma()
    pairs = []
    for x in mc["data"]["steps"]:
        printed(f"{x['step']} {x['mean']:.2f} +/- {x['sigma']:.2f}", ln)
        pairs.append((f"{x['step']} sigma/mean", x["sigma"] / x["mean"], hand))
    assert not judged("splitter_mc", "step_sigma", pairs, mc["conditions"]["temp_c"])


def test_splitter_mc_yields_against_the_hand_pelgrom_mass(made):
    """Each step's yield in the MC's limits (RATIO_LO .. RATIO_HI) and the all-steps yield
    against the share a log-normal with the hand sigma (derive.py) about the nominal step
    (splitter bench, tt 27 C) puts inside the same limits (all steps: the product).  The
    hand sigma is the weak-inversion bound, so its share is a floor; a yield read as a
    fraction of 100 or halved leaves the band."""
    from vufemtoamp.blocks.splitter.bench import RATIO_HI, RATIO_LO
    mc = made.result("splitter_mc")
    ln, nom, hand = line("splitter", mc), _splitter_nominal(made, mc), sp.splitter_hand_sigma()
    pairs, every = [], 1.0
    for x in mc["data"]["steps"]:
        printed(f"(yield {100 * x['yield']:.0f} %)", ln)
        mass = sp.lognormal_mass(sp.deepest_step(nom, x["step"]), hand, RATIO_LO, RATIO_HI)
        every *= mass
        pairs.append((f"{x['step']} yield in {RATIO_LO:g} .. {RATIO_HI:g}", x["yield"], mass))
    printed(f"all steps in limits: {100 * mc['data']['yield_all_steps']:.0f} %", ln)
    pairs.append(("all steps", mc["data"]["yield_all_steps"], every))
    assert not judged("splitter_mc", "step_yield", pairs, mc["conditions"]["temp_c"])


# --- mirror ------------------------------------------------------------------------------------

def _mirror_stats(made):
    mc = made.result("mirror_mc")
    c = mc["conditions"]
    ln = line("mirror", mc)
    for x in mc["data"]["stats"]:
        printed(f"{x['mirror'].upper()} at {fmt_eng(x['iin_a'], 'A')} {x['mean']:.3f} +/- "
                f"{x['sigma']:.3f}", ln)
    return mc, c, mc["data"]["stats"]


def test_mirror_mc_gain_means_against_the_nominal_sweep(made):
    """Each mirror's mean gain over the draws (mirror_mc: sweep.sp in tt_mm, 27 C, output
    at 0.6 V) against the mirror bench's nominal gain at tt 27 C at the same input
    (sweep.sp without the mismatch section, the swept point).  The means of 40 draws carry
    1.8 .. 3.0 % standard error and a log-normal's mean sits exp(sigma^2/2) above its
    median (+0.7 % N, +1.7 % P); N for P at 1 nA (0.95) stays inside, a factor of 2
    leaves."""
    mc, c, stats = _mirror_stats(made)
    nom = made.result("mirror")
    pairs = [(f"{x['mirror']} {fmt_eng(x['iin_a'], 'A')} mean of {c['runs']}", x["mean"],
              sp.near_gain(sp.mirror_nominal_gains(nom, x["mirror"], corner_of(mc), c["temp_c"]),
                           x["iin_a"])) for x in stats]
    assert not judged("mirror_mc", "gain_mean", pairs, c["temp_c"])


@pytest.mark.parametrize("side", ["n", "p"])
def test_mirror_mc_gain_sigmas_against_the_hand_pelgrom(made, side):
    """Each mirror's gain sigma over its mean against mirror/derive.sigma_gain: sqrt(2)
    sw_mm_vth0 / sqrt(W L) / (n phi_t), the kit's Pelgrom figure for the pair, weak
    inversion with n = 1.3 (closed form).  The PMOS leaves weak inversion towards 1 nA
    (derive.py: n = 1.79 there), where the hand reads high; each sigma of 40 draws carries
    11 %.  A factor of 2 leaves either band."""
    from vufemtoamp.blocks.mirror import derive
    mc, c, stats = _mirror_stats(made)
    pairs = [(f"{x['mirror']} {fmt_eng(x['iin_a'], 'A')} sigma/mean", x["sigma"] / x["mean"],
              derive.sigma_gain(side)) for x in stats if x["mirror"] == side]
    assert pairs
    assert not judged("mirror_mc", f"gain_sigma_{side}", pairs, c["temp_c"])


def test_mirror_mc_yields_against_the_hand_pelgrom_mass(made):
    """Each mirror's yield in its printed limits (derive.py's block limit) against the
    share a log-normal with the hand sigma (derive.sigma_gain) about the bench's nominal
    gain (tt 27 C, same input) puts inside them.  A halved yield, or one read as a fraction
    of 100, leaves the band."""
    from vufemtoamp.blocks.mirror import derive
    mc, c, stats = _mirror_stats(made)
    nom, ln = made.result("mirror"), line("mirror", mc)
    pairs = []
    for x in stats:
        if "yield" not in x:
            continue
        printed(f"(yield {100 * x['yield']:.0f} % in {x['lo']:.2f} .. {x['hi']:.2f})", ln)
        g = sp.near_gain(sp.mirror_nominal_gains(nom, x["mirror"], corner_of(mc), c["temp_c"]),
                         x["iin_a"])
        pairs.append((f"{x['mirror']} {fmt_eng(x['iin_a'], 'A')} yield", x["yield"],
                      sp.lognormal_mass(g, derive.sigma_gain(x["mirror"]), x["lo"], x["hi"])))
    assert not judged("mirror_mc", "gain_yield", pairs, c["temp_c"])


# --- modulator ---------------------------------------------------------------------------------

def test_modulator_mc_floor_statistics_against_the_nominal_slope(made):
    """The line's floor min .. max and worst |floor| (modulator_mc: floor.sp in tt_mm at
    85 C with the OTA's offset drawn) each against G x Vos of the draw it comes from: G =
    floor / Vos of the nominal floor op at tt 85 C (bench modulator, no mismatch), Vos that
    draw's offset, signed for min and max.  The second reads only the draws' Vos; min for
    max, a sign, a factor of 2 or a 27 C slope leaves the band."""
    mc = made.result("modulator_mc")
    c, d = mc["conditions"], mc["data"]
    s = d["stats"]
    ln = line("modulator", mc)
    printed(f"floor {fmt_eng(s['floor_min_a'], 'A')} .. {fmt_eng(s['floor_max_a'], 'A')}", ln)
    printed(f"worst |floor| {fmt_eng(s['worst_abs_a'], 'A')}", ln)
    g = sp.floor_slope(made.result("modulator")["data"]["floor"], corner_of(mc), c["temp_c"],
                       "i_net_a")
    pairs = sp.floor_draw_pairs(f"{c['section']} {c['temp_c']:g} C", d["vos_v"], d["floor_a"],
                                g, {"worst |floor|": s["worst_abs_a"], "floor min":
                                    s["floor_min_a"], "floor max": s["floor_max_a"]})
    assert not judged("modulator_mc", "floor", pairs, c["temp_c"])


# --- LPF ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("quantity,field,row,text", [
    ("gain_mean", "gain_mean", "lpf_dc_gain", "DC gain {:.3f} +/-"),
    ("ratio_mean", "ratio_mean", "lpf_cutoff_ratio", "cut-off over theory {:.3f} +/-")])
def test_lpf_mc_means_against_the_nominal_bench(made, quantity, field, row, text):
    """The line's mean DC gain and mean cut-off over theory (lpf_mc: step.sp in tt_mm,
    Ib = Iin = 1 pA, 27 C) against the LPF bench's nominal figures at tt 27 C and the same
    Ib (step.sp without the mismatch section: lpf_dc_gain, lpf_cutoff_ratio).  4 draws:
    the gain's mean carries 11 % standard error (22 % sigma), the ratio's 0.1 %; a factor
    of 2 leaves either band, and the gain read for the ratio leaves the ratio's."""
    mc = made.result("lpf_mc")
    c, s = mc["conditions"], mc["data"]["stats"]
    printed(text.format(s[field]), line("lpf", mc))
    k = sp.key("tt", c["temp_c"], f"Ib {fmt_eng(c['ib_a'], 'A')}")
    nom = sp.figures(made.result("lpf"), row, by=sp.lpf_note).get(k, [])
    assert len(nom) == 1, nom
    pairs = [(f"{c['section']} {c['temp_c']:g} C Ib {fmt_eng(c['ib_a'], 'A')}, mean of "
              f"{c['runs']}", s[field], nom[0])]
    assert not judged("lpf_mc", quantity, pairs, c["temp_c"])


# --- incremental2 ------------------------------------------------------------------------------

def test_incremental2_mc_worst_against_the_hand_estimate(made):
    """The line's worst nonlinearity at M = 1024 over the capacitor draws (incremental2_mc:
    the behavioural loop on the kit's MIM unit mismatch, the spec procedure) against the
    closed-form worst of incremental2/derive.inc2_nonlinearity (quantisation, 2 sigma of
    noise at 10 pA and OTA1's lag after the 1 nA calibration; no loop).  The nominal
    inc2_nonlinearity at tt 27 C is the same procedure without mismatch, the draws' floor
    (the best draw reads it within 0.5 %), so it would let the best draw pass for the
    worst; against the hand the best draw (0.49) and a factor of 2 leave the band."""
    from vufemtoamp.blocks.incremental2 import derive
    mc = made.result("incremental2_mc")
    s = mc["data"]["mc"]
    printed(f"worst {s['worst_pct']:.3f} %", line("incremental2", mc))
    pairs = [(f"M = 1024, worst of {s['runs']} draws seed {s['seed']}", s["worst_pct"],
              derive.inc2_nonlinearity()[0])]
    assert not judged("incremental2_mc", "nonlinearity_worst", pairs)


# --- the whole tile ----------------------------------------------------------------------------

def _tile_stats(made) -> tuple[dict, dict]:
    mc = made.result("tile_mc")
    ln = line("tile", mc)
    for s in mc["data"]["stats"]:
        printed(f"{s['figure']} {s['mean']:.4g} +/- {s['sigma']:.3g} (yield "
                f"{100 * s['yield']:.0f} %", ln)
    return mc, {s["figure"]: s for s in mc["data"]["stats"]}


def _tile_steps(stats: dict) -> list[dict]:
    return [s for s in stats.values() if s["limit_id"] == "splitter_ratio"]


def _tile_mirrors(stats: dict) -> list[tuple[dict, str, float]]:
    return [(s,) + sp.mirror_row_current(s["limit_id"]) for s in stats.values()
            if s["limit_id"].startswith("mirror_gain_")]


def test_tile_mc_step_means_against_the_block_alone(made):
    """The line's step means (tile_mc: mc.sp, the whole tile in tt_mm at 27 C, taps 0..5
    on iout) against the splitter bench's nominal steps (taps.sp, the block alone, IREF
    10 nA, tt 27 C; I3/I4 and I4/I5 against its deepest step I2/I3).  Another deck and
    another IREF (the tile's own, ~100 nA); the means of 10 draws carry up to 3.2 %
    standard error (I1/I2).  I(w+1)/I(w) or a factor of 2 leaves the band."""
    mc, stats = _tile_stats(made)
    nom = sp.splitter_nominal_steps(made.result("splitter")).get(
        sp.key("tt", mc["conditions"]["temp_c"]), {})
    pairs = [(f"{s['figure']} mean of {s['runs']}", s["mean"],
              sp.deepest_step(nom, s["figure"])) for s in _tile_steps(stats)]
    assert len(pairs) == mc["conditions"]["held_taps"] - 1
    assert not judged("tile_mc", "step_mean", pairs, mc["conditions"]["temp_c"])


def test_tile_mc_cal_path_gain_mean_against_the_nominal_path(made):
    """The line's mean calibration path gain (mc.sp, swap 0/1 geometric mean) against the
    nominal path gain at tt 27 C (cal.sp, bench tile, no mismatch): another deck; the
    draws scatter 0.075 %.  The arithmetic swap mean (+2 % at a 23 % pair error), an
    inverted reading far from 1, or a factor of 2 leaves the band."""
    mc, stats = _tile_stats(made)
    s = stats["cal_path_gain"]
    second = sp.at_point(made.result("tile_cal_path")["data"]["rows"], "gain", "tt",
                         mc["conditions"]["temp_c"])
    pairs = [(f"cal_path_gain mean of {s['runs']}", s["mean"], second)]
    assert not judged("tile_mc", "cal_path_gain_mean", pairs, mc["conditions"]["temp_c"])


def test_tile_mc_vref_mean_against_the_shift_bench(made):
    """The line's mean Vref of the tile's own ShiftGen (mc.sp) against the shift bench's
    nominal Vref at tt 27 C (the block alone, its op, no mismatch): another deck; the mean
    of 10 draws carries 0.3 % standard error.  A sign or a factor of 2 leaves the band."""
    mc, stats = _tile_stats(made)
    s = stats["vref"]
    second = sp.at_point(made.result("shift")["data"]["points"], "vref0_v", "tt",
                         mc["conditions"]["temp_c"])
    pairs = [(f"vref mean of {s['runs']}", s["mean"], second)]
    assert not judged("tile_mc", "vref_mean", pairs, mc["conditions"]["temp_c"])


def test_tile_mc_mirror_means_against_the_mirror_bench(made):
    """The line's mirror gain means (mc.sp: outputs 0.2 V from the tile's own Vnsh/Vpsh)
    against the mirror bench's nominal gain at tt 27 C and the same input (sweep.sp, ideal
    rails, output 0.2 V from them, no mismatch): another deck.  The means of 10 draws carry
    2.9 .. 5.1 % standard error; a factor of 2 leaves the band."""
    mc, stats = _tile_stats(made)
    nom, t = made.result("mirror"), mc["conditions"]["temp_c"]
    pairs = [(f"{s['figure']} mean of {s['runs']}", s["mean"],
              sp.near_gain(sp.mirror_nominal_gains(nom, side, "tt", t), i_a))
             for s, side, i_a in _tile_mirrors(stats)]
    assert pairs
    assert not judged("tile_mc", "mirror_mean", pairs, t)


def test_tile_mc_yields_against_the_hand_and_the_block_alone(made):
    """The line's yields: each step's and each mirror's against the share a log-normal
    with the hand sigma (splitter/derive.py, mirror/derive.sigma_gain) about the block
    bench's nominal (splitter steps, mirror gains at tt 27 C) puts inside the printed
    limits; Vref's against the share of the shift generator's own Monte Carlo draws
    (shift_mc, the block alone, 40 draws) inside the same limits.  10 draws: one draw out
    reads 0.90; two, or a yield read as a fraction of 100, leave the band."""
    from vufemtoamp.blocks.mirror import derive
    mc, stats = _tile_stats(made)
    t = mc["conditions"]["temp_c"]
    nom_s = sp.splitter_nominal_steps(made.result("splitter")).get(sp.key("tt", t), {})
    hand = sp.splitter_hand_sigma()
    steps = [(f"{s['figure']} yield", s["yield"],
              sp.lognormal_mass(sp.deepest_step(nom_s, s["figure"]), hand, s["lo"], s["hi"]))
             for s in _tile_steps(stats)]
    nom_m = made.result("mirror")
    mirrors = [(f"{s['figure']} yield", s["yield"],
                sp.lognormal_mass(sp.near_gain(sp.mirror_nominal_gains(nom_m, side, "tt", t),
                                               i_a), derive.sigma_gain(side), s["lo"], s["hi"]))
               for s, side, i_a in _tile_mirrors(stats)]
    v, vd = stats["vref"], made.result("shift_mc")["data"]["vref_v"]
    vref = [("vref yield", v["yield"],
             sum(v["lo"] <= x <= v["hi"] for x in vd) / len(vd))]
    assert steps and mirrors
    bad = judged("tile_mc", "step_yield", steps, t)
    bad += judged("tile_mc", "mirror_yield", mirrors, t)
    bad += judged("tile_mc", "vref_yield", vref, t)
    assert not bad, bad


def test_tile_mc_floor_line_against_the_nominal_slope(made):
    """The floor sentence of the tile's line (tile_floor_mc's statistics, as
    blocks/tile/floor_mc.summary prints them: floor_op.sp on the whole tile at 85 C with
    the OTA's offset drawn): the worst |floor| of each corner against |G x Vos| of its
    draw, G = floor / Vos of the tile's nominal per-device floor op at that corner and
    85 C (bench tile, floor_devices), and the share of draws under the 20 fA row against
    the share whose G x Vos is under it.  The second reads only the draws' Vos; min for
    max, a factor of 2 or another corner's slope leaves the band."""
    from vufemtoamp.blocks.tile import floor_mc
    mc, fm = made.result("tile_mc"), made.result("tile_floor_mc")
    assert mc["data"]["floor_85c"] == floor_mc.summary(fm["conditions"], fm["data"])
    ln = line("tile", mc)
    devs = made.result("tile_cal_path")["data"]["floor_devices"]
    t = fm["conditions"]["temp_c"]
    worst, share = [], []
    for s in fm["data"]["stats"]:
        printed(f"worst |floor| {fmt_eng(s['worst_abs_a'], 'A')} ({s['over_limit']} of "
                f"{s['n']} over 20 fA)", ln)
        rows = [r for r in fm["data"]["rows"] if r["corner"] == s["corner"]]
        g = sp.floor_slope(devs, s["corner"], t, "total_a")
        worst += sp.floor_draw_pairs(f"{s['corner']}_mm {t:g} C", [r["vos_v"] for r in rows],
                                     [r["total_a"] for r in rows], g,
                                     {"worst |floor|": s["worst_abs_a"]})
        share.append((f"{s['corner']}_mm {t:g} C share of {s['n']} under 20 fA",
                      1 - s["over_limit"] / s["n"],
                      sum(abs(g * r["vos_v"]) <= floor_mc.LIMIT_A for r in rows) / len(rows)))
    assert worst
    bad = judged("tile_mc", "floor", worst, t) + judged("tile_mc", "floor_yield", share, t)
    assert not bad, bad
