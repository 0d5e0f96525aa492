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


def _functions(path: Path) -> set[str]:
    tree = ast.parse(path.read_text())
    return {n.name for n in tree.body if isinstance(n, ast.FunctionDef)}


def test_every_entry_quotes_the_brief_and_has_a_known_status():
    for e in _entries():
        assert e["text"] in BRIEF, e["text"][:80]
        assert e["status"] in STATUSES, e
        assert e.get("note"), e["text"][:80]


def test_no_statement_of_the_brief_is_left_out():
    """Every non-blank character after the brief's opening sentence lies inside some
    entry's quote (table rules and pipes excepted)."""
    covered = [False] * len(BRIEF)
    for e in _entries():
        start = 0
        while (i := BRIEF.find(e["text"], start)) >= 0:
            covered[i:i + len(e["text"])] = [True] * len(e["text"])
            start = i + 1
    first = BRIEF.index(".") + 1                     # "I read electrode ... every day."
    left = []
    for i, ch in enumerate(BRIEF[first:], first):
        if not covered[i] and not ch.isspace() and ch not in "|-":
            line = BRIEF[BRIEF.rfind("\n", 0, i) + 1:BRIEF.find("\n", i)]
            if not left or left[-1] != line:
                left.append(line)
    assert not left, left


def test_built_entries_name_tests_that_exist_and_are_not_expected_failures():
    xfails = _decorated("xfail")
    for e in _entries():
        if e["status"] == "built":
            assert e["held_by"], e["text"][:80]
        for ref in e["held_by"]:
            file, name = ref.split("::")
            assert name in _functions(ROOT / file), ref
            assert ref not in xfails, f"{ref} is an expected failure"


def test_open_entries_name_entries_of_the_one_list():
    ids = {o.id for o in open_list.load()}
    for e in _entries():
        if e["status"] == "open":
            assert e["open"], e["text"][:80]
        assert set(e["open"]) <= ids, (e["text"][:80], set(e["open"]) - ids)
        if e["status"] == "context":
            assert not e["held_by"] and not e["open"], e["text"][:80]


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
