"""The handed-over case c-gate-single-corner (tests/fixtures/c-gate-single-corner/case.json,
issue 36): spec-row verdicts with one point just past (or just inside) a limit at one
corner, every other point well inside.  Each case is the list of held figures of one row;
the package's spec check (`vufemtoamp check`'s own path: results files on disk, then
check.run_check) must give the row the case's verdict.

The generic form, every row at every held corner and temperature on each side of each
limit, is tests/test_check_gates.py; this module runs the case as handed over.
"""
import json
from pathlib import Path

import pytest

from vufemtoamp import check, spec
from vufemtoamp.results import BenchResult, Figure

CASE = json.loads((Path(__file__).parent / "fixtures" / "c-gate-single-corner" /
                   "case.json").read_text())
ROWS = {r.id: r for r in spec.load()}


def test_case_is_what_was_handed_over():
    assert CASE["must_run_in_ci"] is True
    assert CASE["cases"] and {c["expect"] for c in CASE["cases"]} == {"PASS", "FAIL"}
    for c in CASE["cases"]:
        assert c["row"] in ROWS, c["row"]


@pytest.mark.parametrize("k", range(len(CASE["cases"])),
                         ids=[f"{c['row']}-{i}-{c['expect']}" for i, c in enumerate(CASE["cases"])])
def test_case_verdict(k, tmp_path):
    c = CASE["cases"][k]
    row = ROWS[c["row"]]
    figs = [Figure(row.id, p["value"], row.unit, p["corner"], p["temp_c"]) for p in c["points"]]
    BenchResult("case", figs).write(tmp_path)
    (v,) = [v for v in check.run_check(tmp_path) if v.id == row.id]
    assert v.status == c["expect"], (c, v.why)
    # the one point off the others is the one the verdict names as the worst
    vals = [p["value"] for p in c["points"]]
    odd = [p for p in c["points"] if vals.count(p["value"]) == 1]
    if len(odd) == 1:
        assert (v.worst, v.worst_corner) == (odd[0]["value"], odd[0]["corner"]), v
        if c["expect"] == "FAIL":
            assert f"at {odd[0]['corner']} " in v.why and v.why.startswith("1 of"), v.why
