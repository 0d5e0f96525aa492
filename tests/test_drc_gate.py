"""The DRC gate, per layer and per kind of rule (issue 36).

tests/cases/drc_rule_cases.py draws, for diff and tap (each in its implant, every tap
piece contacted) and poly, li1 and met1 .. met5, a width item (one rectangle at the
minimum width; a tap finger on a contacted pad) and a spacing item (two wide rectangles
at the minimum spacing), each either exactly at its rule or one grid step (5 nm) past it.

  * all items at the rule: clean on every checker (klayout_mr, klayout_fe, magic and
    own, which runs without a device list);
  * all items past the rule, one DRC run per checker for each group of them (diff and
    tap share their rule ids, so they are past in different runs): for each (checker,
    layer, kind) the checker reports that layer's rule of that kind (KLayout: every
    violation located inside that item; Magic: its rule id, which it prints in
    parentheses), and nothing else -- a checker blind to one layer or one kind fails
    here;
  * one item past (met3 spacing), all others at the rule: every external checker
    reports that rule and no other, and signoff.flow.drc_rows FAILs each external
    checker's row with the rule in the note (own's row PASSes: own holds implants,
    NPC and markers, not widths or spacings);
  * drc_rows by hand: one checker with one error FAILs that row only.
The rule values are held against the kit's decks themselves (no DRC run).
"""
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import pytest

from vufemtoamp import tech
from vufemtoamp.signoff import drc, flow

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import drc_rule_cases as cases  # noqa: E402

pytestmark = pytest.mark.xdist_group("drc_gate")

EXTERNAL = ("klayout_mr", "klayout_fe", "magic")
KLAYOUT = ("klayout_mr", "klayout_fe")
THREADS = 1          # per KLayout run; run_drc runs the three external checkers at once
PLANTED = ("met3", "spacing")
DECK_CHECKER = {"sky130A_mr.drc": "klayout_mr", "sky130A.lydrc": "klayout_fe"}


def _ids(item):
    return f"{item[0]}-{item[1]}"


# --- the rule table against the kit's own decks (no DRC run) --------------------------------

def _join(text: str) -> str:
    return re.sub(r"\\\s*\n", " ", text)


@pytest.mark.parametrize("deck", ["sky130A_mr.drc", "sky130A.lydrc"])
@pytest.mark.parametrize("item", cases.ITEMS, ids=_ids)
def test_rule_value_is_the_klayout_decks(deck, item):
    layer, kind = item
    r = cases.RULES[layer]
    text = tech.kit_file("klayout", "drc", deck).read_text()
    rid = re.escape(r.rule_id(kind, DECK_CHECKER[deck]))
    found = re.findall(r"\.(width|space|isolated)\(\s*([0-9.]+)\s*,\s*euclidian\s*\)"
                       rf"\s*\.output\(\s*\"{rid}\"", text)
    assert found, f"{deck}: no width/space check outputs '{r.rule_id(kind, DECK_CHECKER[deck])}'"
    want = "width" if kind == "width" else ("space", "isolated")
    assert all(op in want for op, _ in found), found
    assert {float(v) for _, v in found} == {r.value_um(kind)}, found


@pytest.mark.parametrize("item", cases.ITEMS, ids=_ids)
def test_rule_value_is_the_magic_deck(item):
    layer, kind = item
    r = cases.RULES[layer]
    text = _join(tech.kit_file("magic", "sky130A.tech").read_text())
    mid = re.escape(r.rule_id(kind, "magic"))
    op = "width" if kind == "width" else "spacing"
    # width <types> <nm> "..."  /  spacing <types> <types> <nm> <adjacency> "..."
    found = re.findall(rf"^\s*{op}\s+(?:\S+\s+){{{1 if op == 'width' else 2}}}(\d+)\s+"
                       rf"(?:\w+\s+)?\"[^\"]*\({mid}\)\"", text, flags=re.M)
    assert found, f"sky130A.tech: no {op} rule printing '({r.rule_id(kind, 'magic')})'"
    assert {int(v) for v in found} == {cases.nm(r.value_um(kind))}, found


# --- the drawn cases themselves ---------------------------------------------------------------

@pytest.mark.parametrize("past", [frozenset(), cases.ALL_PAST], ids=["at_rule", "past"])
def test_cases_measure_as_drawn(tmp_path, past):
    """Read the GDS back: each item's width (or gap) is its rule, or 5 nm under it, and the
    items are far apart; every vertex on the 5 nm grid; each tap piece holds a licon."""
    gds = cases.draw(tmp_path / "c.gds", past)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cases.CELL)
    licon = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["licon1"])))
    for (layer, kind), want in cases.item_boxes(past).items():
        reg = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[layer])))
        got = reg & kdb.Region(cases.item_bbox(layer, kind, past))
        assert (got ^ kdb.Region(want).merged()).is_empty(), (layer, kind)
        rule = cases.nm(cases.RULES[layer].value_um(kind))
        pieces = sorted(got.merged().each(), key=lambda p: p.bbox().left)
        if kind == "width":
            # the narrow part: the item less its pad (a contacted layer's), one rectangle
            (narrow,) = (got - kdb.Region(want[1:])).merged().each() if want[1:] else pieces
            drawn = narrow.bbox().width()
        else:
            drawn = pieces[1].bbox().left - pieces[0].bbox().right
            # both rectangles comfortably wide, under the 3 um wide rules
            assert all(rule <= p.bbox().width() < 3000 for p in pieces)
        assert drawn == rule - (5 if (layer, kind) in past else 0)
        assert all(p.area() * 1e-6 >= 0.5 for p in pieces)          # far over every min area
        assert all(pt.x % 5 == 0 and pt.y % 5 == 0 for p in pieces for pt in p.each_point_hull())
        if cases.RULES[layer].contacted:
            assert all(not (licon & kdb.Region(p)).is_empty() for p in pieces), (layer, kind)
    boxes = [cases.item_bbox(l, k, past) for l, k in cases.ITEMS]
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert not a.enlarged(kdb.Vector(3000, 3000)).overlaps(b)


# --- DRC runs: one per GDS, all checkers ------------------------------------------------------

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """run_drc's temporary lydrc copy goes under $VUFEMTOAMP_BUILD/tmp: keep it out of the repo."""
    with pytest.MonkeyPatch.context() as mp:
        d = tmp_path_factory.mktemp("drc_gate_build")
        mp.setenv("VUFEMTOAMP_BUILD", str(d))
        yield d


def _run(folder: Path, past) -> drc.DrcResult:
    gds = cases.draw(folder / f"{cases.CELL}.gds", past)
    return drc.run_drc(gds, cases.CELL, folder / "drc", checkers=drc.CHECKERS,
                       threads=THREADS, devices=None)


@pytest.fixture(scope="module")
def at_rule(build, tmp_path_factory):
    return _run(tmp_path_factory.mktemp("at_rule"), frozenset())


@pytest.fixture(scope="module")
def past_runs(build, tmp_path_factory):
    """One run per group of cases.GROUPS, its items all drawn past (diff and tap share
    their rule ids, so they are past in different runs)."""
    return [(g, _run(tmp_path_factory.mktemp(f"past{k}"), g))
            for k, g in enumerate(cases.GROUPS)]


def _run_of(past_runs, item):
    (run,) = [(g, r) for g, r in past_runs if item in g]
    return run


def _is_rule(name: str, checker: str, layer: str, kind: str) -> bool:
    """Is `name`, as the checker reports it, that layer's rule of that kind?  KLayout names
    the rule by its id; Magic prints a message ending in the id in parentheses, with the
    limit in its internal units, e.g. 'Metal3 spacing < 60 (met3.2)'."""
    rid = cases.RULES[layer].rule_id(kind, checker)
    if checker == "magic":
        return re.search(rf"\({re.escape(rid)}\)\s*$", name) is not None
    return name == rid


def count_of(res: drc.DrcResult, checker: str, layer: str, kind: str) -> int:
    """The checker's count of that layer's rule of that kind."""
    return sum(r.count for r in res.rows
               if r.checker == checker and _is_rule(r.rule, checker, layer, kind))


def expected_rules(res: drc.DrcResult, checker: str, items) -> set[str]:
    """The reported rule names of `checker` that belong to `items`."""
    return {r.rule for r in res.rows if r.checker == checker
            and any(_is_rule(r.rule, checker, l, k) for l, k in items)}


def lyrdb_locations(res: drc.DrcResult, checker: str) -> dict[str, list[list[kdb.Point]]]:
    """Each KLayout violation's points (DBU), by rule id, from the checker's report."""
    rep = Path(res.reports[checker]) / f"{checker}.lyrdb"
    out: dict[str, list] = {}
    for item in ET.parse(rep).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        for v in item.iter("value"):
            pts = [kdb.Point(round(float(x) * 1000), round(float(y) * 1000))
                   for x, y in re.findall(r"(-?[0-9.]+),(-?[0-9.]+)", v.text or "")]
            assert pts, f"{rep}: no location in {v.text!r}"
            out.setdefault(cat, []).append(pts)
    return out


@pytest.mark.parametrize("checker", drc.CHECKERS)
def test_all_at_rule_clean(at_rule, checker):
    assert checker in at_rule.ran
    assert at_rule.count(checker) == 0, at_rule.text()


def test_groups_cover_every_item_once_and_share_no_rule_id():
    assert sorted(i for g in cases.GROUPS for i in g) == sorted(cases.ITEMS)
    for g in cases.GROUPS:
        for c in EXTERNAL:
            ids = [cases.RULES[l].rule_id(k, c) for l, k in g]
            assert len(ids) == len(set(ids)), (c, ids)


@pytest.mark.parametrize("item", cases.ITEMS, ids=_ids)
@pytest.mark.parametrize("checker", EXTERNAL)
def test_just_past_caught(past_runs, checker, item):
    """Every external checker reports each layer's rule of each kind 5 nm past it (the
    items drawn past at once, one run per checker and group)."""
    layer, kind = item
    group, res = _run_of(past_runs, item)
    assert count_of(res, checker, layer, kind) >= 1, res.text()
    if checker in KLAYOUT:
        # where: every violation of that rule lies on that item, none elsewhere
        locs = lyrdb_locations(res, checker)[cases.RULES[layer].rule_id(kind, checker)]
        box = cases.item_bbox(layer, kind, group)
        assert locs and all(box.contains(p) for pts in locs for p in pts), (box, locs)


@pytest.mark.parametrize("checker", drc.CHECKERS)
def test_just_past_reports_nothing_else(past_runs, checker):
    """No rule outside the items' own (no area, offgrid or wide-metal rule trips): each
    violation is the width or spacing rule it was drawn for.  own checks implants, NPC
    and markers, all drawn right here: it stays at zero."""
    for group, res in past_runs:
        assert checker in res.ran
        got = {r.rule for r in res.rows if r.checker == checker}
        if checker == "own":
            assert not got, res.text()
            continue
        assert got == expected_rules(res, checker, group), res.text()
        assert len(got) == len(group)


# --- one planted item, through the sign-off flow's DRC rows ----------------------------------

def _rule_named(note: str, rid: str, checker: str) -> bool:
    if checker == "magic":
        return re.search(rf"\({re.escape(rid)}\) x\d+", note) is not None
    return re.search(rf"(^|, ){re.escape(rid)} x\d+", note) is not None


def test_planted_single_item_fails_every_checker(tmp_path, monkeypatch):
    """All items at the rule but met3 spacing, 5 nm under: every external checker finds it,
    and nothing else; drc_rows FAILs each external row, naming the rule."""
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    layer, kind = PLANTED
    gds = cases.draw(tmp_path / f"{cases.CELL}.gds", {PLANTED})
    seen = []
    real = drc.run_drc

    def run_drc(*a, **k):                  # the real runner, one thread per KLayout run
        k.setdefault("threads", THREADS)
        seen.append(real(*a, **k))
        return seen[-1]
    monkeypatch.setattr(drc, "run_drc", run_drc)
    rows = flow.drc_rows(gds, cases.CELL, tmp_path / "drc", devices=None)
    (res,) = seen
    assert set(res.ran) == set(drc.CHECKERS)
    by = {r.check: r for r in rows}
    assert set(by) == {f"DRC {c}" for c in drc.CHECKERS}, rows
    for c in EXTERNAL:
        n = count_of(res, c, layer, kind)
        assert n >= 1 and res.count(c) == n, res.text()       # this rule only
        row = by[f"DRC {c}"]
        assert row.status == "FAIL" and row.figure == f"{n} errors", row
        assert _rule_named(row.note, cases.RULES[layer].rule_id(kind, c), c), row
    assert res.count("own") == 0 and by["DRC own"].status == "PASS", res.text()
    locs = lyrdb_locations(res, "klayout_mr")
    box = cases.item_bbox(layer, kind, {PLANTED})
    assert all(box.contains(p) for v in locs.values() for pts in v for p in pts), locs


# --- drc_rows logic on results made by hand (no DRC run) -------------------------------------

def _fake(monkeypatch, rows, ran=drc.CHECKERS):
    res = drc.DrcResult(Path("fake.gds"), "fake", tuple(rows), tuple(ran))
    monkeypatch.setattr(drc, "run_drc", lambda *a, **k: res)
    return res


@pytest.mark.parametrize("checker", drc.CHECKERS)
def test_drc_rows_one_error_fails_that_row_only(tmp_path, monkeypatch, checker):
    rule = "Metal3 spacing < 60 (met3.2)" if checker == "magic" else "m3.2"
    _fake(monkeypatch, [drc.DrcRow(checker, rule, 1)])
    rows = flow.drc_rows(tmp_path / "x.gds", "fake", tmp_path)
    assert [r.check for r in rows] == [f"DRC {c}" for c in drc.CHECKERS]
    for r in rows:
        if r.check == f"DRC {checker}":
            assert (r.status, r.figure, r.note) == ("FAIL", "1 errors", f"{rule} x1"), r
        else:
            assert (r.status, r.figure, r.note) == ("PASS", "0 errors", ""), r


def test_drc_rows_all_zero_pass_and_no_run_fails(tmp_path, monkeypatch):
    _fake(monkeypatch, [])
    rows = flow.drc_rows(tmp_path / "x.gds", "fake", tmp_path)
    assert len(rows) == len(drc.CHECKERS) and all(r.status == "PASS" for r in rows), rows
    _fake(monkeypatch, [], ran=())
    assert [r.status for r in flow.drc_rows(tmp_path / "x.gds", "fake", tmp_path)] == ["FAIL"]

    def broken(*a, **k):
        raise drc.DrcError("magic exited 1")
    monkeypatch.setattr(drc, "run_drc", broken)
    (row,) = flow.drc_rows(tmp_path / "x.gds", "fake", tmp_path)
    assert (row.status, row.figure) == ("FAIL", "did not run") and "magic" in row.note
