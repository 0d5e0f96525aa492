"""Issue 36: every spec gate, at every corner and temperature it holds and on each side of
each of its limits, has a case with that ONE point just past the limit (FAIL) and just
inside it (PASS), every other point well inside.

The rows, limits, coverage rules, corners and temperatures all come from the package (the
spec table, the kit's sections, tech.TEMPS_C): a row, limit or corner added later is held
here without a new line.  The gates:
  * the checker's verdict (check.judge, the one `vufemtoamp check` calls per row);
  * the sign-off's post-layout rows (flow.post_rows), spec rows and a block's own limits;
  * the tile sign-off's power rows (blocks/tile/signoff.power_rows);
  * the tile sign-off's operating-point rows (each bias level of each extraction);
  * the datasheet's per-corner pass column;
  * the release gate (one row's one point just past refuses, naming that row).
"""
from __future__ import annotations

import math
from dataclasses import asdict

import pytest

from vufemtoamp import check, datasheet, results, spec, tech
from vufemtoamp.blocks.tile import signoff as tile_signoff
from vufemtoamp.blocks.tile.bench import Power
from vufemtoamp.results import BenchResult, Figure
from vufemtoamp.signoff import flow

EPS = 1e-4          # relative step past / inside a limit (7.5 -> 7.49925, as the case)
ROWS = spec.load()


def _held_points(row: spec.Row) -> list[tuple[str, float | None]]:
    """(corner, temperature) of every point the checker holds for the row: each of the
    kit's corners (FET and R/C: the checker holds any point measured there) at each held
    temperature; a corner-free row has its one point."""
    if row.hold_corners == "none":
        return [("-", None)]
    return [(c, t) for c in tech.corners() for t in (row.hold_temps or tech.TEMPS_C)]


def _inside(row: spec.Row) -> float:
    """A value well inside the row's limits (midway for a band, half or twice the limit)."""
    if row.min is not None and row.max is not None:
        return (row.min + row.max) / 2
    if row.max is not None:
        return row.max - 0.5 * abs(row.max)
    return row.min + abs(row.min)


def _edges(row: spec.Row) -> list[tuple[str, float, float]]:
    """(side, just past, just inside) for each limit of the row."""
    out = []
    if row.min is not None:
        out.append(("min", row.min - EPS * abs(row.min), row.min + EPS * abs(row.min)))
    if row.max is not None:
        out.append(("max", row.max + EPS * abs(row.max), row.max - EPS * abs(row.max)))
    return out


def _fig(row: spec.Row, corner: str, temp: float | None, value: float,
         view: str = "pre") -> Figure:
    return Figure(row.id, value, row.unit, corner, temp, view=view)


def _judge(row: spec.Row, figs: list[Figure]) -> check.RowVerdict:
    return check.judge(row, [("fake", asdict(f), {}) for f in figs])


def _one_past(row: spec.Row, k: int, value: float, view: str = "pre") -> list[Figure]:
    """The row's held points, all well inside but the k-th, which reads `value`."""
    pts = _held_points(row)
    return [_fig(row, c, t, value if i == k else _inside(row), view)
            for i, (c, t) in enumerate(pts)]


def _all_inside(row: spec.Row) -> list[Figure]:
    return _one_past(row, -1, 0.0)


def _every_row(row: spec.Row, k: int, value: float) -> list[Figure]:
    """Every row's held points well inside, but `row`'s k-th point, which reads `value`."""
    return [f for r in ROWS for f in (_one_past(r, k, value) if r is row else _all_inside(r))]


def _single_point_cases(row: spec.Row, n_points: int):
    """(side, k, value, ok): the k-th of n points alone just past a limit (ok False) or
    just inside it (ok True), for each limit of the row."""
    for side, past, inside in _edges(row):
        for k in range(n_points):
            for v, ok in ((past, False), (inside, True)):
                yield side, k, v, ok


def test_every_row_has_a_limit_and_every_held_corner_is_a_kit_corner():
    """The cases below walk every row's limits and held points: none may be empty."""
    assert ROWS
    for row in ROWS:
        assert _edges(row), row.id
        assert row.passes(_inside(row)), row.id
        for c, t in _held_points(row):
            assert c == "-" or c in tech.corners()
            assert t is None or t in tech.TEMPS_C or t in row.hold_temps
    # the +rc rows are held at the R/C extremes, the others at least at tt and the FET corners
    assert set(tech.extreme_corners()) and set(tech.rc_extremes()) <= set(tech.corners())


@pytest.mark.parametrize("row", ROWS, ids=[r.id for r in ROWS])
def test_checker_one_point_just_past_fails_just_inside_passes(row):
    """For each held point and each limit: that point alone just past FAILs the row, with
    the point named as the worst; just inside PASSes.  A checker that skips a corner, a
    temperature or a side, or swaps min and max, fails here."""
    pts = _held_points(row)
    base = _judge(row, _all_inside(row))
    assert base.status == "PASS", base.why
    tt = tech.typical_corner()
    for side, past, inside in _edges(row):
        for k, (c, t) in enumerate(pts):
            r = _judge(row, _one_past(row, k, past))
            where = (row.id, side, c, t)
            assert r.status == "FAIL", where
            assert r.why.startswith(f"1 of {len(pts)} out of limit"), (where, r.why)
            assert r.worst == past and r.worst_corner == c and r.margin < 0, where
            assert f"at {c} {t} C" in r.why, (where, r.why)
            # the datasheet's columns: the typical column, or the extreme one with its corner
            if row.hold_corners == "none":
                assert r.typ == past, where
            elif c == tt:
                assert r.typ == past and r.extreme == _inside(row), where
            else:
                assert r.extreme == past and r.extreme_corner == c, where
                assert r.typ == _inside(row), where
            ok = _judge(row, _one_past(row, k, inside))
            assert ok.status == "PASS", (where, ok.why)
            assert ok.worst == inside and ok.worst_corner == c and ok.margin > 0, where


@pytest.mark.parametrize("row", ROWS, ids=[r.id for r in ROWS])
def test_checker_one_point_not_a_number_fails(row):
    """A measurement that came back NaN at one point (a bench that did not converge) is
    outside every limit."""
    for k, (c, t) in enumerate(_held_points(row)):
        r = _judge(row, _one_past(row, k, math.nan))
        assert r.status == "FAIL" and r.worst_corner == c, (row.id, c, t)


@pytest.mark.parametrize("row", [r for r in ROWS if r.hold_temps], ids=lambda r: r.id)
def test_checker_point_at_a_temperature_not_held_is_reported_not_held(row):
    """A row held at some temperatures only: a point at another temperature, even far
    outside, does not decide the verdict; the same point at a held temperature does."""
    other = [t for t in tech.TEMPS_C if t not in row.hold_temps]
    assert other
    for side, past, _ in _edges(row):
        far = past + (past - _inside(row)) * 10
        for c in tech.corners():
            figs = _all_inside(row) + [_fig(row, c, t, far) for t in other]
            assert _judge(row, figs).status == "PASS", (row.id, side, c)
            figs.append(_fig(row, c, row.hold_temps[0], past))
            assert _judge(row, figs).status == "FAIL", (row.id, side, c)


@pytest.mark.parametrize("row", [r for r in ROWS if r.hold_corners != "none"],
                         ids=lambda r: r.id)
def test_checker_coverage_one_corner_short_fails(row):
    """The coverage rule over its corners, each item on its own: without tt, with one FET
    corner only, or (+rc) without one R/C extreme, the row FAILs on coverage, all values
    inside; with two FET corners (any two), tt and the R/C extremes it PASSes."""
    tt = tech.typical_corner()
    rc = tech.rc_extremes() if row.hold_corners.endswith("+rc") else ()
    t = (row.hold_temps or tech.TEMPS_C)[0]
    v = _inside(row)

    def verdict(corners):
        return _judge(row, [_fig(row, c, t, v) for c in corners])

    fets = tech.extreme_corners()
    for a in range(len(fets)):
        for b in range(a + 1, len(fets)):
            r = verdict((tt, fets[a], fets[b]) + rc)
            assert r.status == "PASS", (row.id, fets[a], fets[b], r.why)
        r = verdict((tt, fets[a]) + rc)
        assert r.status == "FAIL" and "coverage" in r.why, (row.id, fets[a])
    r = verdict(fets + rc)
    assert r.status == "FAIL" and "coverage" in r.why, row.id
    for drop in rc:
        r = verdict((tt,) + fets + tuple(c for c in rc if c != drop))
        assert r.status == "FAIL" and "coverage" in r.why, (row.id, drop)


def test_run_check_reads_one_point_past_from_the_results(tmp_path):
    """The same through `vufemtoamp check`'s own path (results files on disk), at one point
    per row on each side: the row FAILs, every other row keeps its verdict."""
    for side in ("min", "max"):
        for row in ROWS:
            edges = {s: (p, i) for s, p, i in _edges(row)}
            if side not in edges:
                continue
            past, inside = edges[side]
            k = len(_held_points(row)) // 2          # a point in the middle of the list
            for v, status in ((past, "FAIL"), (inside, "PASS")):
                folder = tmp_path / f"{row.id}_{side}_{status}"
                BenchResult("fake", _every_row(row, k, v)).write(folder)
                verdicts = {x.id: x.status for x in check.run_check(folder)}
                assert verdicts[row.id] == status, (row.id, side)
                assert all(s == "PASS" for i, s in verdicts.items() if i != row.id)


# --- the sign-off's post rows, one row per figure -------------------------------------

@pytest.mark.parametrize("row", ROWS, ids=[r.id for r in ROWS])
def test_post_rows_one_point_just_past_fails_that_row_only(row):
    pts = _held_points(row)
    for side, k, v, ok in _single_point_cases(row, len(pts)):
        c, t = pts[k]
        out = flow.post_rows(None, BenchResult("x_post", _one_past(row, k, v, view="post")))
        assert len(out) == len(pts)
        bad = [r for r in out if r.status == "FAIL"]
        if ok:
            assert not bad, (row.id, side, c, t)
        else:
            assert len(bad) == 1, (row.id, side, c, t)
            where = f"{c} {'' if t is None else f'{t:g}C'}".strip()
            assert bad[0].check == f"post {row.id} {where}", bad[0]


def test_post_rows_block_limits_each_side():
    """A block's own limit (a block without a spec row: shift, mirror) on each side."""
    lim = {"blk_fig": {"figure": "a block's own figure", "unit": "V", "min": 0.2, "max": 0.4,
                       "reason": "test"}}
    for v, ok in ((0.2 * (1 - EPS), False), (0.2 * (1 + EPS), True),
                  (0.4 * (1 + EPS), False), (0.4 * (1 - EPS), True)):
        figs = [Figure("blk_fig", 0.3, "V", c, 27.0, view="post") for c in tech.corners()]
        figs[1] = Figure("blk_fig", v, "V", figs[1].corner, 27.0, view="post")
        post = BenchResult("x_post", figs, data={"block_limits": lim})
        st = [r.status for r in flow.post_rows(None, post)]
        assert st == ["PASS"] + ["PASS" if ok else "FAIL"] + ["PASS"] * (len(figs) - 2), v


# --- the tile sign-off's power rows ------------------------------------------------------

def test_tile_power_rows_one_point_just_past_fails_that_row_only():
    row = {r.id: r for r in ROWS}["power"]
    pts = [(c, t) for c in tech.corners() for t in tile_signoff.tb.POWER_TEMPS]
    for side, k, v, ok in _single_point_cases(row, len(pts)):
        pw = [Power(c, t, v if i == k else _inside(row), {"a": 0.0}, 0, 8)
              for i, (c, t) in enumerate(pts)]
        st = [r.status for r in tile_signoff.power_rows(pw, row)]
        want = ["PASS"] * len(pts)
        want[k] = "PASS" if ok else "FAIL"
        assert st == want, (side, pts[k], v)


# --- the datasheet's per-corner pass column ----------------------------------------------

@pytest.mark.parametrize("row", ROWS, ids=[r.id for r in ROWS])
def test_datasheet_pass_column_marks_the_one_point_past(row, monkeypatch):
    pts = _held_points(row)
    for side, k, v, ok in _single_point_cases(row, len(pts)):
        c, t = pts[k]
        doc = {"bench": "fake", "figures": [asdict(f) for f in _one_past(row, k, v)]}
        monkeypatch.setattr(results, "load_all", lambda folder=None, d=doc: [d])
        lines = [ln for ln in datasheet._per_corner([row], None) if ln.startswith("| pre")]
        assert len(lines) == len(pts)
        marks = [ln.rstrip(" |").rsplit("| ", 1)[1] for ln in lines]
        assert marks.count("NO") == (0 if ok else 1), (row.id, side, c, t, marks)
        if not ok:
            (bad,) = [ln for ln in lines if ln.endswith("| NO |")]
            tcol = "-" if t is None else f"{t:g}"
            assert bad.startswith(f"| pre | {c}") and f"| {tcol} |" in bad, bad


# --- the tile sign-off's operating-point rows (C and R+C against the schematic) -----------

def test_tile_op_rows_one_node_just_past_fails_that_extraction_only():
    """Each bias level of each extraction, on each side, alone OP_V_ABS x (1 +- 1e-3) off
    the schematic's: FAIL past, PASS inside, the other extraction's row untouched."""
    from types import SimpleNamespace as NS
    lim = tile_signoff.OP_V_ABS
    pre = {"viin": 0.6, "vnsh": 0.3, "vpsh": 0.9, "ivdd": -1e-6}
    nodes = ("viin", "vnsh", "vpsh")
    for which, name in enumerate(("C", "R+C")):
        for node in nodes:
            for sign in (1, -1):
                for f, ok in ((1 + 1e-3, False), (1 - 1e-3, True)):
                    posts = [dict(pre), dict(pre)]
                    for k, n in enumerate(nodes):       # the others well inside
                        for p in posts:
                            p[n] += (-1) ** k * lim / 4
                    posts[which][node] = pre[node] + sign * lim * f
                    rows = tile_signoff.op_rows(NS(measures=pre), NS(measures=posts[0]),
                                                NS(measures=posts[1]))
                    assert [r.check for r in rows] == [f"post op {x} vs schematic"
                                                       for x in ("C", "R+C")]
                    want = ["PASS", "PASS"]
                    want[which] = "PASS" if ok else "FAIL"
                    assert [r.status for r in rows] == want, (name, node, sign, f)


# --- the release gate ----------------------------------------------------------------------

def test_release_refused_for_one_point_just_past_of_any_row(tmp_path, monkeypatch):
    """With the open list empty, the release gate lets every row inside through and refuses,
    naming that row alone, when one point of one row is just past a limit."""
    from vufemtoamp import release
    from vufemtoamp.spec import open as open_list
    monkeypatch.setattr(open_list, "load", lambda: [])
    inside = [f for r in ROWS for f in _all_inside(r)]
    BenchResult("fake", inside).write(tmp_path / "all_inside")
    assert release.refusal(tmp_path / "all_inside") is None
    for row in ROWS:
        for side, past, _ in _edges(row):
            k = len(_held_points(row)) - 1               # the last held point
            folder = tmp_path / f"{row.id}_{side}"
            BenchResult("fake", _every_row(row, k, past)).write(folder)
            msg = release.refusal(folder)
            assert msg == f"release refused: check rows FAIL: {row.id}", (row.id, side, msg)
