"""The one list of figures not yet met (spec/open.toml) and the suite agree: every test
expected to fail has an entry, every entry names a test that is marked so, and nothing in
the suite is skipped."""
import ast
import re
from pathlib import Path

from vufemtoamp.spec import open as open_list

TESTS = Path(__file__).parent


def _decorated(kind: str) -> set[str]:
    """'file::test' of every test function carrying pytest.mark.<kind>."""
    out = set()
    for f in TESTS.rglob("test_*.py"):
        tree = ast.parse(f.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.FunctionDef):
                for d in node.decorator_list:
                    src = ast.unparse(d)
                    if re.search(rf"\bmark\.{kind}\b", src):
                        out.add(f"tests/{f.relative_to(TESTS).as_posix()}::{node.name}")
    return out


def test_every_expected_failure_has_an_entry_and_every_entry_its_test():
    entries = {e.test for e in open_list.load() if e.test != open_list.CI_HOLDER}
    assert _decorated("xfail") == entries


def test_only_the_ci_time_entry_is_held_by_the_ci_run_and_the_run_judges_it():
    """CI's own time cannot be a pytest test inside the run it times: its entry is held by
    .ci/run, which judges its wall time (ci_time_verdict) and fails when it is over and not
    listed, or within on two cores and still listed."""
    held = [e.id for e in open_list.load() if e.test == open_list.CI_HOLDER]
    assert held in ([], [open_list.CI_TIME_ID])
    run = (TESTS.parent / ".ci" / "run").read_text()
    judge = '-m vufemtoamp.spec.open --ci-time "$wall" --cores "$(nproc)" || status=1'
    assert judge in run
    assert run.index("make test") < run.index(judge) < run.index("make -s open")


def test_expected_failures_are_strict():
    for f in TESTS.rglob("test_*.py"):
        for m in re.finditer(r"mark\.xfail\(([^)]*)", f.read_text()):
            assert "strict=True" in m.group(1), f


def test_nothing_is_skipped():
    skip = "skip"          # spelled in pieces so the repository's own grep for skips
    pat = re.compile(rf"pytest\.{skip}\(|mark\.{skip}\b|mark\.{skip}if|importor{skip}")
    for f in TESTS.rglob("*.py"):
        if f.name == "test_open_figures.py":
            continue
        assert not pat.search(f.read_text()), f"{f.name} skips a test"


def test_entries_are_complete():
    for e in open_list.load():
        assert all((e.id, e.figure, e.limit, e.measured, e.command, e.test)), e


def test_named_points_are_points_of_their_row():
    """fails_at (issue 38) names real points of the entry's own row: a view, a kit corner
    (or "-" on a corner-free row), a temperature the row holds (or "-")."""
    from vufemtoamp import spec, tech
    rows = {r.id: r for r in spec.load()}
    for e in open_list.load():
        assert not e.fails_at or e.row, e.id           # points only on a row's entry
        for p in e.fails_at:
            view, corner, temp = p.split(" ")
            row = rows[e.row]
            assert view in ("pre", "post"), (e.id, p)
            if row.hold_corners == "none":
                assert (corner, temp) == ("-", "-"), (e.id, p)
                continue
            assert corner in tech.corners(), (e.id, p)
            assert float(temp) in (row.hold_temps or tech.TEMPS_C), (e.id, p)
            assert p == open_list.point(view, corner, float(temp)), (e.id, p)


def test_unnamed_failures_just_past_and_inside():
    """A figure out of its row at a named point is excused, at any other point (another
    view, corner or temperature) it is not; inside the limit nothing is reported."""
    from vufemtoamp import spec
    row = next(r for r in spec.load() if r.id == "full_scale")
    item = open_list.OpenFigure("x", "f", "l", "m", "c", "t", row="full_scale",
                                fails_at=("post hh 85",))
    out_ = dict(row="full_scale", value=3.4e-9, corner="hh", temp_c=85.0, view="post")
    assert open_list.unnamed_failures(row, [out_], [item]) == []
    for other in (dict(view="pre"), dict(corner="ll"), dict(temp_c=27.0)):
        assert len(open_list.unnamed_failures(row, [out_ | other], [item])) == 1, other
    inside = out_ | dict(value=3.0e-9, view="pre", corner="ll")
    assert open_list.unnamed_failures(row, [inside], [item]) == []


def test_the_list_prints_one_line_per_entry():
    items = open_list.load()
    t = open_list.text(items)
    assert t.splitlines()[0] == (f"figures not yet met: {len(items)}" if items
                                 else "figures not yet met: none")
    assert len(t.splitlines()) == 1 + len(items)


def test_ci_time_verdict_just_past_and_inside_the_limit():
    lim, cores, tid = open_list.CI_LIMIT_S, open_list.CI_CORES, open_list.CI_TIME_ID
    v = open_list.ci_time_verdict
    # on two cores and on one: judged on both sides
    for n in (cores, 1):
        assert v(lim + 1, n, set())[1] is False                  # over, not listed: FAIL
        assert "FAIL" in v(lim + 1, n, set())[0]
        assert v(lim + 1, n, {tid})[1] is True                   # over, listed
        line, ok = v(lim, n, set())                             # at the limit: PASS
        assert ok is True and line.endswith("PASS")
        assert v(lim - 1, n, {tid})[1] is False                  # within, still listed
    # on more cores: over is over (two cores are not faster); within proves nothing
    assert v(lim + 1, 8, set())[1] is False
    assert v(lim + 1, 8, {tid})[1] is True
    assert v(lim - 1, 8, set())[1] is True and "not judged" in v(lim - 1, 8, set())[0]
    assert v(lim - 1, 8, {tid})[1] is True
    # the figure and the cores are in the line
    assert v(3024, 8, {tid})[0].startswith("CI wall time 3024 s on 8 core(s)")


def test_ci_time_command_exit_codes(capsys):
    lim, tid = open_list.CI_LIMIT_S, open_list.CI_TIME_ID
    listed = tid in {e.id for e in open_list.load()}
    rc_over = open_list.main(["--ci-time", str(lim + 1), "--cores", "2"])
    rc_in = open_list.main(["--ci-time", str(lim), "--cores", "2"])
    assert (rc_over, rc_in) == ((0, 1) if listed else (1, 0))
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and all(line.startswith("CI wall time") for line in out)
    assert open_list.main([]) == 0
    assert capsys.readouterr().out.startswith("figures not yet met")


def test_the_committed_datasheet_lists_the_open_list_as_it_stands():
    """docs/datasheet/datasheet.md (generated by make tile, committed) shows every entry of
    the one list: an entry added or closed since is a stale datasheet."""
    from vufemtoamp import datasheet
    text = (TESTS.parent / "docs" / "datasheet" / "datasheet.md").read_text().split("\n")
    i = text.index("### Figures not yet met")
    j = text.index("### Limits revised at the first milestone")
    assert text[i:j] == datasheet.open_section() + [""]
    # and the section names each entry once
    assert sum(line.startswith("- **") for line in text[i:j]) == len(open_list.load())
