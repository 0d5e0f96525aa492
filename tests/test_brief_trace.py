"""Every statement of the brief is accounted for (issue 37): spec/brief_trace.toml maps each
sentence, command line, call and table row of the user's brief (a copy in
tests/fixtures/brief/brief.md) to the tests that assert it (built), to entries of the one
list of figures not yet met (open: not built as the brief states it, so `make release`
refuses and CI prints it), or says why it states nothing to check (context).

What this holds: no statement of the brief is left out of the map (every character of the
brief after its opening line lies in some entry), each entry quotes the brief exactly,
every test it names exists (and is not itself an expected failure), every open id is in
the list.  What it cannot hold: whether a named test asserts the whole statement -- the
entry's note says what it checks, and that is read at review.
A few statements are checked here directly, where no other test did.
"""
from __future__ import annotations

import ast
import copy
import functools
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from test_open_figures import _decorated   # tests/ is on the path (pytest rootdir)
from vufemtoamp.spec import open as open_list

TESTS = Path(__file__).parent
ROOT = TESTS.parent
BRIEF = (TESTS / "fixtures" / "brief" / "brief.md").read_text()
TRACE = ROOT / "src" / "vufemtoamp" / "spec" / "brief_trace.toml"
STATUSES = {"built", "open", "context"}


def _entries() -> list[dict]:
    return tomllib.loads(TRACE.read_text())["req"]


@functools.cache
def _functions(path: Path) -> set[str]:
    tree = ast.parse(path.read_text())
    return {n.name for n in tree.body if isinstance(n, ast.FunctionDef)}


def _left_out(entries: list[dict], brief: str) -> list[str]:
    """Lines of the brief with a non-blank character (after its opening sentence; table
    rules and pipes excepted) inside no entry's quote."""
    covered = [False] * len(brief)
    for e in entries:
        start = 0
        while (i := brief.find(e["text"], start)) >= 0:
            covered[i:i + len(e["text"])] = [True] * len(e["text"])
            start = i + 1
    first = brief.index(".") + 1                     # "I read electrode ... every day."
    left = []
    for i, ch in enumerate(brief[first:], first):
        if not covered[i] and not ch.isspace() and ch not in "|-":
            line = brief[brief.rfind("\n", 0, i) + 1:brief.find("\n", i)]
            if not left or left[-1] != line:
                left.append(line)
    return left


def _faults(entries: list[dict], brief: str = BRIEF) -> list[str]:
    """Everything wrong with a trace: a statement left out, a quote not in the brief, an
    unknown status or no note, a built entry with no test, a named test that does not
    exist or is an expected failure, an open entry with no id or an id not in the list,
    a context entry naming tests or ids."""
    xfails, ids = _decorated("xfail"), {o.id for o in open_list.load()}
    out = [f"left out: {line}" for line in _left_out(entries, brief)]
    for e in entries:
        t = e["text"][:60]
        if e["text"] not in brief:
            out.append(f"not the brief's words: {t}")
        if e["status"] not in STATUSES or not e.get("note"):
            out.append(f"status or note: {t}")
        if e["status"] == "built" and not e["held_by"]:
            out.append(f"built, no test: {t}")
        if e["status"] == "open" and not e["open"]:
            out.append(f"open, no entry: {t}")
        if e["status"] == "context" and (e["held_by"] or e["open"]):
            out.append(f"context naming tests or entries: {t}")
        for ref in e["held_by"]:
            file, name = ref.split("::")
            if not (ROOT / file).is_file() or name not in _functions(ROOT / file):
                out.append(f"no such test: {ref}")
            elif ref in xfails:
                out.append(f"an expected failure: {ref}")
        out += [f"not in the list: {i}" for i in e["open"] if i not in ids]
    return out


def test_the_trace_holds_every_statement_soundly():
    assert _faults(_entries()) == []


def test_each_fault_of_a_trace_is_caught():
    """One thing wrong at a time, the rest right: each is named, and nothing else."""
    good = _entries()
    k = next(i for i, e in enumerate(good) if e["status"] == "built" and "\n" not in e["text"])
    o = next(i for i, e in enumerate(good) if e["status"] == "open")
    c = next(i for i, e in enumerate(good) if e["status"] == "context" and "**" in e["text"])
    t = good[k]["text"]

    def one(i, **change):
        es = copy.deepcopy(good)
        es[i].update(change)
        return _faults(es)

    (left,) = _faults(good[:k] + good[k + 1:])          # one statement dropped
    assert left.startswith("left out: ") and t in left
    # one character of a quote changed: not the brief's words, and that character uncovered
    assert one(k, text=t[:-1] + "!") == [left, f"not the brief's words: {(t[:-1] + '!')[:60]}"]
    assert one(k, status="done") == [f"status or note: {t[:60]}"]
    assert one(k, note="") == [f"status or note: {t[:60]}"]
    assert one(k, held_by=[]) == [f"built, no test: {t[:60]}"]
    ref = good[k]["held_by"][0]
    assert one(k, held_by=[ref + "X"]) == [f"no such test: {ref}X"]
    xf = "tests/test_lpf.py::test_fc_brief_at_ll"
    assert one(k, held_by=[xf]) == [f"an expected failure: {xf}"]
    to = good[o]["text"][:60]
    assert one(o, open=[]) == [f"open, no entry: {to}"]
    assert one(o, open=["nokit_entry"]) == ["not in the list: nokit_entry"]
    assert one(c, held_by=[ref]) == [f"context naming tests or entries: {good[c]['text'][:60]}"]


def test_the_brief_build_entries_of_the_list_are_traced():
    """The list's entries that stand for a statement of the brief (issue 37's) are each
    named by the statement they stand for."""
    named = {i for e in _entries() for i in e["open"]}
    for oid in ("vnsh_nvt_followers", "unit_arrays_dummies", "splitter_common_centroid",
                "guard_ring_shift_voltage", "nonlinearity_range_3na", "vnsh_short_floor",
                open_list.CI_TIME_ID):
        assert oid in named, oid


def test_the_fixture_is_the_briefs_copy():
    """The copy's opening and its table are the brief's (the reference documents in
    ../shared/reference are copied by command; this copy is a test input)."""
    assert BRIEF.startswith("I read electrode and photodiode currents")
    rows = [ln for ln in BRIEF.splitlines() if ln.startswith("| ") and "Figure" not in ln]
    assert len(rows) == 7


# --- statements checked here: no other test held them --------------------------------

def test_the_package_is_python_311_on_the_briefs_libraries():
    """"Build vufemtoamp, a Python 3.11 package using numpy, scipy, gdstk and klayout.db."""
    meta = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert meta["requires-python"] == ">=3.11,<3.12"
    assert sys.version_info[:2] == (3, 11)
    deps = {re.split(r"[<>=!~ ]", d)[0] for d in meta["dependencies"]}
    assert {"numpy", "scipy", "gdstk", "klayout"} <= deps
    import gdstk  # noqa: F401
    import klayout.db  # noqa: F401
    import numpy  # noqa: F401
    import scipy  # noqa: F401
    from vufemtoamp.layout import geom
    assert "gdstk" in (Path(geom.__file__).read_text())          # GDS is written by gdstk


def test_the_tile_bench_long_form_is_the_briefs_four_currents_for_256_clocks():
    """"vufemtoamp bench tile --iin 10p,100p,1n,4n --cycles 256" and "Transistor-level
    transients cover four currents for 256 clocks": the brief's line parses to those, and
    the bench's long form (no --short) plans them by default.  The long form runs outside
    CI (about 17 core-minutes per conversion); CI runs the short form, as the brief's CI
    clause asks."""
    from vufemtoamp.blocks.tile import bench as tb
    from vufemtoamp.cli import _join_negative_values, build_parser
    args = build_parser().parse_args(_join_negative_values(
        "bench tile --iin 10p,100p,1n,4n --cycles 256".split()))
    brief = [10e-12, 100e-12, 1e-9, 4e-9]
    assert [round(i / x, 9) for i, x in zip(args.iin, brief)] == [1.0] * 4
    assert args.cycles == 256
    cur, cyc = tb.conversion_plan(short=False)
    assert (len(cur), cyc) == (4, 256)
    assert [round(i / x, 9) for i, x in zip(cur, brief)] == [1.0] * 4
    assert tb.conversion_plan(short=False, iin=args.iin, cycles=args.cycles) == (args.iin, 256)
    assert tb.conversion_plan(short=True) == ([1e-9], tb.SHORT_CYCLES)


def test_nothing_out_of_scope_is_committed():
    """"Out of scope: copies of the kits' own macros or bitcells; ... committed GDS,
    waveforms or extraction files": no GDS/OASIS, waveform or extraction file is tracked,
    and no source instantiates a kit standard cell or macro."""
    files = subprocess.run(["git", "-C", str(ROOT), "ls-files"], capture_output=True,
                           text=True, check=True).stdout.split()
    assert len(files) > 100
    banned = re.compile(r"\.(gds|gds2|oas|oasis|raw|vcd|fst|spef|dspf|ext|res\.ext|sim|"
                        r"nodes|mag)$", re.I)
    assert not [f for f in files if banned.search(f)]
    kit_cells = re.compile(r"sky130_fd_(sc|io|bd)_|sky130_fd_pr__.*(macro|bitcell|sram)",
                           re.I)
    src = [f for f in files if f.startswith("src/") and f.endswith((".py", ".sp", ".tcl",
                                                                     ".spice", ".v"))]
    hits = [f for f in src if kit_cells.search((ROOT / f).read_text())]
    assert not hits, hits


def test_fixtures_hold_files_from_elsewhere_and_cases_the_projects_own():
    """"Keep test inputs that the project writes itself in tests/cases/, and files taken
    from elsewhere in tests/fixtures/": fixtures are the handed-over cases (c-*) and the
    brief; no handed-over case sits in tests/cases."""
    fx = sorted(p.name for p in (TESTS / "fixtures").iterdir())
    assert fx and all(n.startswith("c-") or n == "brief" for n in fx), fx
    assert not [p for p in (TESTS / "cases").iterdir() if p.name.startswith("c-")]
    # each handed-over case is run by a test
    texts = "\n".join(f.read_text() for f in TESTS.glob("test_*.py"))
    assert not [n for n in fx if n.startswith("c-") and n not in texts]


def test_the_tiles_transistors_are_the_briefs_lvt_at_l_035_or_more():
    """"The tile runs at a reduced 1.2 V on nfet_01v8_lvt and pfet_01v8_lvt (L of 0.35 um
    or more)", with Blocks 2's nfet_03v3_nvt followers in the shift generator alone: on
    the whole tile's netlist, at the issue's options and two others."""
    from vufemtoamp.blocks.tile.block import WIRING, Tile
    from vufemtoamp.layout.netlist import flat_devices
    from vufemtoamp.params import TileParams
    assert TileParams().vdd_v == 1.2
    lvt = {"nfet_01v8_lvt", "pfet_01v8_lvt"}
    for p in (TileParams(), TileParams(taps=4), TileParams(shift_v=0.35)):
        t = Tile(params=p)
        mos = [d for d in flat_devices(t.spice(), t.cell) if d.mos is not None]
        assert len(mos) > 300
        models = {d.model for d in mos}
        assert models <= lvt | {"nfet_03v3_nvt"} and lvt <= models, models
        nvt = [d.name for d in mos if d.model == "nfet_03v3_nvt"]
        assert nvt and all(n.startswith(WIRING["shift"][0] + "/") for n in nvt), nvt
        short = [(d.name, d.mos.l) for d in mos if d.model in lvt and d.mos.l < 0.35]
        assert not short, short
