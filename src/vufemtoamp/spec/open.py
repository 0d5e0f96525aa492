"""The one list of figures not yet met (open.toml): loaded, printed by CI, read by the
release gate; and CI's own time against the brief's 60 minutes (`ci_time_verdict`)."""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

OPEN = Path(__file__).with_name("open.toml")
# The brief: CI "ends within 60 minutes"; the guide: on two cores (`taskset -c 0,1`).
CI_LIMIT_S = 3600
CI_CORES = 2
CI_TIME_ID = "ci_time"          # the open entry while that does not hold
CI_HOLDER = ".ci/run"           # its holder: the run's own clock, not a pytest test


@dataclass(frozen=True)
class OpenFigure:
    id: str
    figure: str
    limit: str
    measured: str
    command: str
    test: str
    row: str = ""         # the spec row it keeps from passing, if it is one
    # the points ("<view> <corner> <temp C>", "-" for none: "post hh 85", "pre - -") where
    # this entry lets its row's figure be out of limit; anywhere else a FAIL of the row is
    # not this entry's (issue 38: a post point the schematic's figure moved out of the row
    # was accepted because the row was open)
    fails_at: tuple[str, ...] = ()


def load(path: Path = OPEN) -> list[OpenFigure]:
    doc = tomllib.loads(path.read_text())
    return [OpenFigure(**(e | {"fails_at": tuple(e.get("fails_at", ()))}))
            for e in doc.get("open", [])]


def point(view: str | None, corner: str | None, temp_c: float | None) -> str:
    """A figure's point as fails_at names it: view, corner, temperature ("-" for none)."""
    t = "-" if temp_c is None else f"{temp_c:g}"
    return f"{view or 'pre'} {corner or '-'} {t}"


def named(row: str, items: list[OpenFigure] | None = None) -> set[str]:
    """The points where the open list lets `row` be out of limit."""
    items = load() if items is None else items
    return {p for e in items if e.row == row for p in e.fails_at}


def unnamed_failures(row, figures, items: list[OpenFigure] | None = None) -> list[str]:
    """The figures (results' figure dicts) of spec row `row` that are out of its limit
    at a point no open entry names: each one a failure the open list does not excuse."""
    from ..check import _held
    ok = named(row.id, items)
    out = []
    for f in figures:
        if f["row"] != row.id or not _held(row, f) or row.passes(f["value"]):
            continue
        k = point(f.get("view"), f.get("corner"), f.get("temp_c"))
        if k not in ok:
            out.append(f"{row.id} {k}: {f['value']:.4g} ({f.get('note', '')})")
    return out


def text(items: list[OpenFigure] | None = None) -> str:
    items = load() if items is None else items
    if not items:
        return "figures not yet met: none"
    out = [f"figures not yet met: {len(items)}"]
    for e in items:
        out += [f"  - {e.figure}: limit {e.limit}; measured {e.measured} "
                f"(`{e.command}`); held by {e.test}"]
    return "\n".join(out)


def ci_time_verdict(wall_s: float, cores: int, open_ids: set[str]) -> tuple[str, bool]:
    """(line, ok) for one CI run of `wall_s` seconds on `cores` cores.

    Judged on CI_CORES cores or fewer, and on more when already over (fewer cores are
    not faster).  Over the limit is ok only while the open list holds CI_TIME_ID; within
    it on CI_CORES cores with the entry still open is not ok either (the entry is met:
    take it out), as a strict expected failure that passes."""
    head = f"CI wall time {wall_s:.0f} s on {cores} core(s), the brief's limit {CI_LIMIT_S} s " \
           f"on {CI_CORES}"
    listed = CI_TIME_ID in open_ids
    if wall_s > CI_LIMIT_S:
        if listed:
            return f"{head}: over (open list: {CI_TIME_ID})", True
        return f"{head}: FAIL, over the limit and not in the open list", False
    if cores > CI_CORES:
        return f"{head}: within on {cores} cores, not judged (the limit is on {CI_CORES})", True
    if listed:
        return (f"{head}: within, yet the open list holds {CI_TIME_ID}: the entry is met, "
                "take it out"), False
    return f"{head}: PASS", True


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m vufemtoamp.spec.open",
                                 description="print the open list; with --ci-time, judge "
                                             "one CI run's wall time against the brief")
    ap.add_argument("--ci-time", type=float, metavar="S", help="the run's wall time, s")
    ap.add_argument("--cores", type=int, help="the cores it ran on (nproc)")
    a = ap.parse_args(argv)
    if a.ci_time is None:
        print(text())
        return 0
    if a.cores is None or a.cores < 1:
        ap.error("--ci-time needs --cores N (N >= 1)")
    line, ok = ci_time_verdict(a.ci_time, a.cores, {e.id for e in load()})
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
