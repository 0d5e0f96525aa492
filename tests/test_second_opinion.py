"""Second opinions (issue 50): every figure make tile reports is held against an
independent simulation or method (src/vufemtoamp/spec/second_opinion.toml), tightly
enough to catch a factor of 2.

Held here on make tile's own run (tests/cases/characterized.py), with no simulation of
its own:
  * every (results file, row) make tile writes has exactly one entry, each entry's test
    exists, each band holds 1 and is narrower than 2x, and the one comparison
    (second_opinion.judge) fails just past each side of a band and of a bound;
  * each figure against its second opinion (the tests below; the entry names which).
The handed-over case c-second-opinion (a halved power, a floor deck without .temp) is
tests/test_second_opinion_case.py.
"""
import math
import re
import sys
from pathlib import Path

import pytest

from vufemtoamp import results
from vufemtoamp.spec import second_opinion as so

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402
import second_pairs as sp  # noqa: E402

pytestmark = pytest.mark.xdist_group("make_tile")
ROOT = Path(__file__).resolve().parents[1]
ITEMS = so.load()


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return characterized.get(tmp_path_factory)


def doc(made, bench: str) -> dict:
    return made.result(bench)


# --- the data and the one comparison ------------------------------------------------------

def test_entries_are_sound_and_name_existing_tests():
    assert ITEMS
    bad = [p for e in ITEMS for p in so.problems(e)]
    assert not bad, bad
    for e in ITEMS:
        if e.kind == "none":
            continue
        f, fn = e.held_by.split("::")
        assert re.search(rf"^def {re.escape(fn)}\(", (ROOT / f).read_text(), re.M), e.held_by


def test_judge_fails_just_past_each_side_and_a_factor_of_two():
    """The one comparison's gate: inside passes, just past either end of a band fails,
    a factor of 2 either way fails, a sign flip fails; a bound fails just above on either
    side; no pair and a NaN fail."""
    ratio = so.Second("x", ("b",), "second", "ratio", "t::f", "why", band=(0.9, 1.1))
    assert so.judge(ratio, [("p", 1.0, 1.0), ("q", 0.9, 1.0), ("r", 1.1, 1.0)]) == []
    for rep in (0.9 * (1 - 1e-9), 1.1 * (1 + 1e-9), 2.0, 0.5, -1.0):
        assert so.judge(ratio, [("p", rep, 1.0)]), rep
    assert so.judge(ratio, []) and so.judge(ratio, [("p", 1.0, math.nan)])
    # over range on both sides agrees; on one side only it does not
    assert so.judge(ratio, [("p", math.inf, math.inf)]) == []
    assert so.judge(ratio, [("p", math.inf, 1.0)]) and so.judge(ratio, [("p", 1.0, math.inf)])
    bound = so.Second("x", ("b",), "second", "bound", "t::f", "why", below=2e-18)
    assert so.judge(bound, [("p", 2e-18, -2e-18)]) == []
    assert so.judge(bound, [("p", 2.01e-18, 0.0)]) and so.judge(bound, [("p", 0.0, -2.01e-18)])
    assert so.judge(so.Second("x", ("b",), "", "none", "", ""), [("p", 1.0, 1.0)])
    # a band that would let a factor of 2 through is refused as data
    assert so.problems(so.Second("x", ("b",), "s", "ratio", "t::f", "w", band=(0.7, 1.4)))
    assert so.problems(so.Second("x", ("b",), "s", "ratio", "t::f", "w", band=(1.05, 1.2)))


def test_approx_has_no_hidden_absolute_tolerance():
    """tests/conftest.py: pytest.approx's default 1e-12 absolute tolerance is off, so a
    rel= comparison of femtoamps means what it says (the floor op against its ramp passed
    at 1.08e-19 A against 1.37e-16 A with it, issue 50)."""
    assert 1.37e-16 != pytest.approx(1.08e-19, rel=0.1)
    assert 5e-14 != pytest.approx(5e-15)
    assert 1.37e-16 == pytest.approx(1.38e-16, rel=0.1)
    assert 1e-19 == pytest.approx(0.0, abs=1e-18)


def test_every_reported_figure_has_one_second_opinion(made):
    """Every figure make tile writes into results/ -- each (results file, row, temperature)
    -- is held by exactly one entry: a bench that starts reporting a figure without a
    second opinion fails here."""
    missing, twice, used = [], [], set()
    for d in results.load_all(made.build / "results"):
        for f in d.get("figures", []):
            hit = [k for k, e in enumerate(ITEMS)
                   if e.holds(d["bench"], f["row"], f.get("temp_c"), f["corner"])]
            used.update(hit)
            where = (f"{d['bench']}: {f['row']} {f.get('view', 'pre')} {f['corner']} "
                     f"{f.get('temp_c')}")
            (missing if not hit else twice if len(hit) > 1 else []).append(where)
    assert not missing, sorted(set(missing))
    assert not twice, sorted(set(twice))
    # and no entry holds nothing (a row renamed, a results file gone): the summaries'
    # entries (rows "mc_summary:...") hold numbers of the datasheet, not figures
    dead = [f"{e.row} {e.results} {e.corners} {e.temps}" for k, e in enumerate(ITEMS)
            if k not in used and e.kind != "none" and not e.row.startswith("mc_summary:")]
    assert not dead, dead


def test_the_open_list_names_every_figure_without_a_second_opinion():
    """The open list's second_opinions entry says which figures have none: every entry of
    kind none is named there (its row), and its count is the data's."""
    from vufemtoamp.spec import open as open_list
    (e,) = [x for x in open_list.load() if x.id == "second_opinions"]
    none = [x for x in ITEMS if x.kind == "none"]
    assert none and all(x.row in e.figure + e.measured for x in none), none
    assert f"{len(ITEMS)} entries" in e.measured and f"{len(none)} of kind none" in e.measured
    for x in none:
        assert x.second.startswith("none yet:"), x


@pytest.mark.xfail(strict=True, reason="open list: second_opinions (entries of kind 'none')")
def test_no_figure_is_without_a_second_opinion():
    none = [f"{e.row} ({', '.join(e.results)})" for e in ITEMS if e.kind == "none"]
    assert not none, none


# --- power ------------------------------------------------------------------------------------

def test_power_against_the_one_supply_operating_point(made):
    """The tile's power (transient average, one source per block, tile_power; and on the
    extraction, one supply, tile_post) against VDD x I(VDD) of the one-supply tile's
    operating point at the same corner and temperature (op.sp)."""
    bad = []
    pw = doc(made, "tile_power")
    bad += sp.judged("tile_power", "power",
                     sp.pair(sp.figures(pw, "power"), sp.power_second(pw["data"]["power"])))
    post = doc(made, "tile_post")
    bad += sp.judged("tile_post", "power",
                     sp.pair(sp.figures(post, "power", "post"),
                          sp.power_second(post["data"]["power_op"])))
    assert not bad, bad


# --- the modulator's leakage floor -----------------------------------------------------------

def _floor_pairs(d: dict, row: str, view: str, temp: float, ops_key: str):
    """The row's figures at `temp` against the other method's current at the same point:
    the pre figure is the op's (floor.sp) and its second opinion the input-open ramp
    (ramp.sp); the post figure is the ramp's (post_ramp.sp) and its second the op's
    (post_floor.sp).  Signed too: the op and the ramp must agree in sign (sense)."""
    recs = d["data"][ops_key]
    op, ramp = sp.floor_op(recs), sp.floor_ramp(recs)
    figs = {k: v for k, v in sp.figures(d, row, view).items() if k[1] == temp}
    first, second = (op, ramp) if view == "pre" else (ramp, op)
    pairs = sp.pair(figs, {k: abs(v) for k, v in second.items()})
    pairs += [(f"{sp.label(k)} signed", first[k], second.get(k, math.nan))
              for k in figs if k in first]
    return pairs


@pytest.mark.parametrize("bench,view,ops", [("modulator", "pre", "floor"),
                                            ("modulator_post", "post", "floors")])
def test_modulator_floor_against_the_other_method(made, bench, view, ops):
    """The modulator's floor: the operating point at the OTA's own level (floor.sp) and
    the input-open ramp (ramp.sp, a transient: Cint dvo/dt) at each corner and
    temperature.  At 85 C they agree within the band; at 27 C the floor (below 1 aA)
    is under what the ramp resolves, and both are held under the bound."""
    d = doc(made, bench)
    bad = []
    for row in ("leakage_floor", "leakage_floor_85c"):
        for temp in (27.0, 85.0):
            pairs = _floor_pairs(d, row, view, temp, ops)
            if row == "leakage_floor_85c" and temp == 27.0:
                assert not pairs
                continue
            bad += sp.judged(bench, row, pairs, temp)
    assert not bad, bad


# --- the tile's full scale ---------------------------------------------------------------------

def test_full_scale_against_the_hand_packet(made, tmp_path, monkeypatch):
    """The tile's full scale (a whole-tile conversion at 0.9 FS, count + residue: the
    packet by charge balance) against the hand analysis at the same point: the drawn MIM
    at the corner (the kit's ca and dw) times the design Vref, plus the switches' channel
    charge (their Vth from the kit model at the switch's levels, switch_vth.sp), times
    fclk (spec --derive).  Post-layout the hand adds the extraction's wiring on the packet
    node (signoff.mimcaps.caps of the sign-off's own C extraction) charged through Vref."""
    from vufemtoamp.blocks.tile import derive
    from vufemtoamp.blocks.tile.block import Tile
    from vufemtoamp.signoff.mimcaps import caps
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path))     # switch_vth.sp's run
    tile = Tile()
    mod = tile.blocks()["modulator"]
    ext = made.build / "signoff" / "tile" / "extract_c" / f"{tile.cell}.c.bench.spice"
    bad = []
    pre = sp.figures(doc(made, "tile_full_scale"), "full_scale")
    bad += sp.judged("tile_full_scale", "full_scale",
                     sp.pair(pre, {k: derive.full_scale_at(*k) for k in pre}))
    post = sp.figures(doc(made, "tile_post"), "full_scale", "post")

    def hand_post(k):
        x = caps(ext, tile, k[0])
        wiring = x["c_p_fixed_f"] + x["c_p_vo_f"] + x["c_p_other_f"] + \
            x["cref_mim_f"] - x["cref_drawn_f"]
        return derive.full_scale_at(*k) + wiring * mod.vref_v * mod.fclk_hz
    bad += sp.judged("tile_post", "full_scale", sp.pair(post, {k: hand_post(k) for k in post}))
    assert not bad, bad


# --- the tile's area ---------------------------------------------------------------------------

def test_tile_area_against_the_signed_off_gds(made):
    """The area row (the generator's bounding box of what it drew, layout.blockgen.area_um2)
    against the bounding box of the GDS the sign-off wrote and checked, read by KLayout."""
    from vufemtoamp.blocks.tile.block import Tile
    cell = Tile().cell
    gds = made.build / "signoff" / "tile" / f"{cell}_nofill.gds"
    area = sp.figures(doc(made, "tile_post"), "area", "post")
    assert not sp.judged("tile_post", "area",
                         sp.pair(area, {k: sp.gds_area_mm2(gds, cell) for k in area}))


# --- the calibration path's gain ---------------------------------------------------------------

def test_cal_path_gain_against_a_transient_and_the_monte_carlo_tap(made):
    """The calibration path's gain (cal.sp: three operating points in one run -- the tap on
    iout with cal = 0, into iin with cal = 1 at both swap states) at tt 27 C against the
    same ratio from two other simulations: the numerator from the whole-tile transient
    with the input open and cal = 1 at the same tap (bench tile: count + residue, the tap
    as the modulator reads it), the denominator from the tile Monte Carlo's own deck
    (mc.sp, tt_mm 27 C: the mean of its draws' tap-2 current on iout).  Elsewhere the
    gain has no second opinion yet (the entries of kind none)."""
    cp = doc(made, "tile_cal_path")
    tile = doc(made, "tile")
    tap = tile["conditions"]["cal_tap"]
    (cal,) = [c for c in tile["data"]["calibration"] if (c["corner"], c["temp_c"]) == ("tt", 27.0)]
    runs = doc(made, "tile_mc")["data"]["runs"]
    tap_mc = sum(r["iout_a"][tap] for r in runs) / len(runs)
    k = sp.key("tt", 27.0)
    figs = {kk: v for kk, v in sp.figures(cp, "cal_path_gain").items() if kk == k}
    assert figs, cp["figures"][:3]
    assert not sp.judged("tile_cal_path", "cal_path_gain",
                         sp.pair(figs, {k: cal["i_residue_a"] / tap_mc}), 27.0, "tt")


# --- nonlinearity (the tile's row, the modulator alone) ------------------------------------------

def test_nonlinearity_against_the_hand_packet_line(made):
    """The nonlinearity figures (the behavioural loop, 2^17-clock conversions in the row's
    procedure) against the hand: the same transistor-level packet line -- for the tile the
    two conversions' own packets by charge balance (1 nA, 0.9 FS), for the modulator alone
    the line its fit measured -- read in closed form after the one-point calibration at
    1 nA, worst of the sweep's two ends (second_pairs.hand_nonlinearity_pct)."""
    bad = []
    for bench, key in (("tile_nonlinearity", "rows"), ("tile_post", "nonlinearity")):
        d = doc(made, bench)
        hand = {}
        for r in d["data"][key]:
            (i1, i2), (q1, q2) = r["currents_a"], r["packets_c"]
            slope = (q2 - q1) / (i2 - i1)
            hand[sp.key(r["corner"], r["temp_c"])] = sp.hand_nonlinearity_pct(
                q1 - slope * i1, slope, r["top_a"])
        view = "post" if bench == "tile_post" else "pre"
        bad += sp.judged(bench, "nonlinearity",
                         sp.pair(sp.figures(d, "nonlinearity", view), hand))
    m = doc(made, "modulator")
    hand = {}
    for k, rec in m["data"]["nonlinearity"].items():
        c, t = k.split()[:2]
        hand[sp.key(c, t)] = sp.hand_nonlinearity_pct(*sp.loop_line(rec["params"]), rec["i"][-1])
    bad += sp.judged("modulator", "modulator_nonlinearity",
                     sp.pair(sp.figures(m, "modulator_nonlinearity"), hand))
    mp = doc(made, "modulator_post")
    recs = {"tt": mp["data"]["model"], **mp["data"].get("model_rc", {})}
    hand = {sp.key(c, 27.0): sp.hand_nonlinearity_pct(*sp.loop_line(r["params"]), r["i"][-1])
            for c, r in recs.items()}
    bad += sp.judged("modulator_post", "modulator_nonlinearity",
                     sp.pair(sp.figures(mp, "modulator_nonlinearity", "post"), hand))
    assert not bad, bad


# --- the modulator's full scale ----------------------------------------------------------------

def test_modulator_full_scale_against_the_hand_packet(made, tmp_path, monkeypatch):
    """The modulator alone (ideal bench references, Vref 0.3 V): its full scale (the
    saturation bench's packet at 27 C, the fitted packet elsewhere; post, the 0.9 FS
    conversion's packet on its extraction) against the hand packet of spec --derive (the
    drawn MIM at the corner, the switches' charge), post plus its extraction's wiring on
    the packet node (mimcaps.caps of the netlist the post result ran)."""
    from vufemtoamp.blocks.modulator.block import Modulator
    from vufemtoamp.blocks.tile import derive
    from vufemtoamp.signoff.mimcaps import caps
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path))     # switch_vth.sp's run
    mod = Modulator()
    bad = []
    m = doc(made, "modulator")
    pre = sp.figures(m, "modulator_full_scale")
    bad += sp.judged("modulator", "modulator_full_scale",
                     sp.pair(pre, {k: derive.full_scale_at(*k) for k in pre}))
    mp = doc(made, "modulator_post")
    net = Path(mp["data"]["netlist"])

    def hand_post(k):
        x = caps(net, mod, k[0])
        wiring = x["c_p_fixed_f"] + x["c_p_vo_f"] + x["c_p_other_f"] + \
            x["cref_mim_f"] - x["cref_drawn_f"]
        return derive.full_scale_at(*k) + wiring * mod.vref_v * mod.fclk_hz
    post = sp.figures(mp, "modulator_full_scale", "post")
    bad += sp.judged("modulator_post", "modulator_full_scale",
                     sp.pair(post, {k: hand_post(k) for k in post}))
    assert not bad, bad


# --- the tile's own floor ramp -------------------------------------------------------------------

def test_tile_floor_ramp_under_the_bound_with_the_per_device_op(made):
    """The tile's input-open ramp on its extraction at tt 27 C (post_layout: Cint dvo/dt over
    18 ms, vo read to 1 uV: about 10 aA) against the whole tile's per-device floor op at
    the same point (floor_op.sp, bench tile): both below the bound, where neither resolves
    a factor of 2 (the op reads 0.4 aA)."""
    post = doc(made, "tile_post")
    ops = {sp.key(r["corner"], r["temp_c"]): r["total_a"]
           for r in doc(made, "tile_cal_path")["data"]["floor_devices"]}
    figs = sp.figures(post, "leakage_floor", "post")
    assert not sp.judged("tile_post", "leakage_floor", sp.pair(figs, ops), 27.0)


# --- the user's accuracy end to end --------------------------------------------------------------

def test_end_to_end_error_against_the_hand_reading(made):
    """The end-to-end row (the behavioural loop with the tile's measured packet line, floor
    and calibration path; 2^17-clock conversions in the datasheet's procedure) against the
    same measurements read in closed form (second_pairs.hand_end_to_end_pct), point by
    point; over range on both sides agrees."""
    a = doc(made, "tile_accuracy")
    hand = {sp.key(r["corner"], r["temp_c"]): sp.hand_end_to_end_pct(r) for r in a["data"]["rows"]}
    figs = sp.figures(a, "end_to_end_error")
    bad, none = [], []
    for k in figs:
        e = so.entry("tile_accuracy", "end_to_end_error", k[1], ITEMS, k[0])
        if e.kind == "none":
            none.append(k)          # the open list's (second_opinions)
            continue
        bad += sp.judged("tile_accuracy", "end_to_end_error", sp.pair({k: figs[k]}, hand),
                         k[1], k[0])
    assert set(figs) - set(none) >= {sp.key("tt", 27.0), sp.key("fs", 85.0)}, figs
    assert not bad, bad
