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


def judged(made, bench: str, row: str, pairs, temp_c=None) -> list:
    """Judge `pairs` against the entry for (bench, row, temp); the pairs, printed."""
    e = so.entry(bench, row, temp_c, ITEMS)
    bad = so.judge(e, pairs)
    print("\n".join(f"{bench} {row} {p}: {r:.4g} / {s:.4g} = {r / s if s else math.inf:.4g}"
                    for p, r, s in pairs))
    return bad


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
    missing, twice = [], []
    for d in results.load_all(made.build / "results"):
        for f in d.get("figures", []):
            n = sum(e.holds(d["bench"], f["row"], f.get("temp_c")) for e in ITEMS)
            where = f"{d['bench']}: {f['row']} {f.get('view', 'pre')} {f['corner']} {f.get('temp_c')}"
            (missing if n == 0 else twice if n > 1 else []).append(where)
    assert not missing, sorted(set(missing))
    assert not twice, sorted(set(twice))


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
    bad += judged(made, "tile_power", "power",
                  sp.pair(sp.figures(pw, "power"), sp.power_second(pw["data"]["power"])))
    post = doc(made, "tile_post")
    bad += judged(made, "tile_post", "power",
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
            bad += judged(made, bench, row, pairs, temp)
    assert not bad, bad
