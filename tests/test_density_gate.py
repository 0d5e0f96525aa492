"""Issue 36: the tile's density gates, each level on its own, just past and just inside
each of its limits.

  * own check (signoff/fill.density, the tile sign-off's density rows): for every level of
    tech.DENSITY and each side, that ONE level 0.05 % (of the area) past its limit FAILs
    its row and no other; 0.05 % inside PASSes;
  * the kit's density deck (met_min_ca_density.lydrc, its maxima only): every level it
    checks just past its maximum is named by its rule, just inside none is; one level
    alone past fails that level's rule only.
Layouts: tests/cases/density_cases.py (a level's area split over all its layers, drawn
and fill; squares outside the prBoundary on every layer that must not count).
"""
import sys
from pathlib import Path

import pytest

from vufemtoamp import tech
from vufemtoamp.blocks.tile import signoff as tile_signoff
from vufemtoamp.signoff import fill
from vufemtoamp.signoff.drc import parse_lyrdb

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import density_cases  # noqa: E402

STEP = 5e-4           # density step past / inside a limit (0.05 % of the area)
LEVELS = list(tech.DENSITY)
MID = {lv: (lo + hi) / 2 for lv, (lo, hi, _) in tech.DENSITY.items()}


def _levels(tmp_path, dens, name) -> list[fill.Density]:
    gds = density_cases.draw(tmp_path / f"{name}.gds", dens, outside=True)
    return fill.density(gds, "dens")


def _rows(levels: list[fill.Density]):
    return {r.check: r for r in tile_signoff.density_rows(levels)}


def test_every_level_inside_passes(tmp_path):
    levels = _levels(tmp_path, MID, "mid")
    rows = _rows(levels)
    assert list(rows) == [f"density {lv}" for lv in LEVELS]
    assert all(r.status == "PASS" for r in rows.values()), rows
    # what is measured: the drawn + fill area over the prBoundary, nothing outside it
    assert {d.level: d.value for d in levels} == pytest.approx(MID, abs=1e-5)


@pytest.mark.parametrize("level", LEVELS)
def test_one_level_just_past_each_limit_fails_that_row_only(tmp_path, level):
    lo, hi, _ = tech.DENSITY[level]
    for side, past, inside in (("min", lo - STEP, lo + STEP), ("max", hi + STEP, hi - STEP)):
        for v, ok in ((past, False), (inside, True)):
            rows = _rows(_levels(tmp_path, MID | {level: v}, f"{level}_{side}_{ok}"))
            st = {k: r.status for k, r in rows.items()}
            want = {k: "PASS" for k in st} | {f"density {level}": "PASS" if ok else "FAIL"}
            assert st == want, (level, side, v)


# --- the kit's density deck ---------------------------------------------------------------

# the levels the kit deck checks, with its rule; it holds maxima only (1 - ca density)
KIT_RULES = {"li1": "li1.pd.1d", "met1": "m1.pd.1d", "met2": "m2.pd.1d", "met3": "m3.pd.1d",
             "met4": "m4.pd.1d", "met5": "m5.pd.1d"}


def _kit(tmp_path, dens, name):
    wd = tmp_path / name
    wd.mkdir()
    gds = density_cases.draw(wd / "d.gds", dens)
    n, _ = tile_signoff.kit_density(gds, "dens", wd)
    return n, parse_lyrdb(wd / "density.lyrdb")


def test_kit_deck_every_level_just_past_its_maximum_and_just_inside(tmp_path):
    deck = tech.kit_file("klayout", "drc", tile_signoff.DENSITY_DECK).read_text()
    for rule in KIT_RULES.values():
        assert f'"{rule}"' in deck, rule
    n, _ = _kit(tmp_path, {lv: tech.DENSITY[lv][1] - STEP for lv in LEVELS}, "inside")
    assert n == 0
    n, by_rule = _kit(tmp_path, {lv: tech.DENSITY[lv][1] + STEP for lv in LEVELS}, "past")
    assert n == len(KIT_RULES), by_rule
    for level, rule in KIT_RULES.items():
        assert by_rule[rule] == 1, (level, rule, by_rule)


def test_kit_deck_one_level_alone_past_fails_its_rule_only(tmp_path):
    n, by_rule = _kit(tmp_path, MID | {"met3": tech.DENSITY["met3"][1] + STEP}, "met3")
    assert n == 1 and list(by_rule) == [KIT_RULES["met3"]], by_rule
