"""DRC of a GDS cell on all checkers sign-off needs, as one table of (checker, rule, count).

Checkers (issue 6):
  klayout_mr  the kit's sky130A_mr.drc with feol, beol and offgrid on
  klayout_fe  the kit's older sky130A.lydrc with its FEOL group switched on (it is
              hard-wired off in the kit file): it catches poly end-cap/extension,
              implant and lvtn enclosure rules the mr deck misses.  Its licon.1 and
              licon.7 are taught the urpm poly resistor (_FE_RES_FIXES).  The modified copy
              lives in a temporary folder under build/ and is never committed.
  magic       Magic's drc(full) style, in its own Magic process with the kit magicrc.
  own         layout/checks.py: implants, NPC and marker layers per device, which
              no deck flags when they are absent.
Density and fill are not checked here (finished tile only).
The three external checkers run concurrently; each KLayout run gets `threads`.
"""
from __future__ import annotations

import os
import re
import string
import subprocess
import tempfile
import xml.etree.ElementTree as ET
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..results import build_dir

HERE = Path(__file__).parent
CHECKERS = ("klayout_mr", "klayout_fe", "magic", "own")


class DrcError(RuntimeError):
    """A checker did not run to completion (not a DRC violation)."""


@dataclass(frozen=True)
class DrcRow:
    checker: str
    rule: str
    count: int


@dataclass(frozen=True)
class DrcResult:
    gds: Path
    cell: str
    rows: tuple[DrcRow, ...]                 # only rules with count > 0
    ran: tuple[str, ...]                     # checkers that ran
    reports: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    def count(self, checker: str | None = None, rule: str | None = None) -> int:
        return sum(r.count for r in self.rows
                   if (checker is None or r.checker == checker) and (rule is None or r.rule == rule))

    @property
    def clean(self) -> bool:
        return self.count() == 0

    def table(self) -> list[tuple[str, str, int]]:
        """(checker, rule, count); a checker with no violation appears once as ('-', 0)."""
        out = [(r.checker, r.rule, r.count) for r in self.rows]
        for c in self.ran:
            if not any(r.checker == c for r in self.rows):
                out.append((c, "-", 0))
        return sorted(out)

    def text(self) -> str:
        lines = [f"DRC {self.cell} ({self.gds.name})", f"{'checker':<12} {'rule':<28} count"]
        for c, rule, n in self.table():
            lines.append(f"{c:<12} {rule:<28} {n}")
        lines.append(f"total {self.count()}: {'CLEAN' if self.clean else 'FAIL'}")
        return "\n".join(lines)


def _threads(threads: int | None) -> int:
    return max(1, threads or os.cpu_count() or 2)


def parse_lyrdb(path: Path) -> Counter:
    """Violations per category in a KLayout report database (XML)."""
    if not path.is_file():
        raise DrcError(f"no KLayout report at {path}")
    root = ET.parse(path).getroot()
    n: Counter = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category") or "?"
        n[cat.strip().strip("'")] += 1
    return n


def _run(cmd: list[str], log: Path, cwd: Path | None = None) -> str:
    # no wall-clock limit (limits by count, never by seconds): each checker ends by itself
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=cwd,
                       stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        raise DrcError(f"{Path(cmd[0]).name} exited {p.returncode}; see {log}")
    return p.stdout


def run_klayout_mr(gds: Path, cell: str, out: Path, threads: int) -> Counter:
    deck = tech.kit_file("klayout", "drc", "sky130A_mr.drc")
    rep = out / "klayout_mr.lyrdb"
    rep.unlink(missing_ok=True)
    _run([tech.tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}",
          "-rd", f"top_cell={cell}", "-rd", f"report={rep}", "-rd", "feol=true",
          "-rd", "beol=true", "-rd", "offgrid=true", "-rd", f"thr={threads}"],
         out / "klayout_mr.log")
    return parse_lyrdb(rep)


# The older deck predates the 2 kOhm/sq resistor (URPM, 79/20): it exempts only
# RPM poly-resistor licons from licon.1 (0.17 um) and checks every licon against
# licon.7's tap enclosure (0.17 um opposite edges).  The rule manual exempts resistor
# licons under rpm or urpm alike (licon.1b/1c: 0.19 x 2.0 um, which the deck then
# checks for urpm too, with licon.2b/2c/2d), and licon.7 is about licons on tap.
# Both are fixed in the temporary copy; every other rule is the kit's.
_FE_RES_FIXES = (
    (r"poly\.interacting\(poly_rs\)\.and\(rpm\)", "poly.interacting(poly_rs).and(rpm.or(urpm))",
     "licon.1b/1c urpm"),
    (r"^licon\.not_interacting\(opposite1\)", "licon.and(tap).not_interacting(opposite1)",
     "licon.7 tap-only"),
)


def fe_deck(threads: int) -> Path:
    """The kit's sky130A.lydrc with FEOL on, in a temporary folder under build/."""
    src = tech.kit_file("klayout", "drc", "sky130A.lydrc")
    text = src.read_text()
    new, n = re.subn(r"^FEOL\s*=\s*false", "FEOL    = true", text, flags=re.M)
    if n != 1:
        raise DrcError(f"{src}: expected one 'FEOL = false' line to switch on, found {n}")
    new, n = re.subn(r"^threads\(\d+\)", f"threads({threads})", new, flags=re.M)
    if n != 1:
        raise DrcError(f"{src}: expected one threads() line, found {n}")
    for pat, rep, why in _FE_RES_FIXES:
        new, n = re.subn(pat, rep, new, flags=re.M)
        if n < 1:
            raise DrcError(f"{src}: the {why} fix found nothing to change")
    tmp = build_dir() / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="lydrc_", dir=tmp))
    deck = d / "sky130A_feol.lydrc"
    deck.write_text(new)
    return deck


def run_klayout_fe(gds: Path, cell: str, out: Path, threads: int) -> Counter:
    deck = fe_deck(threads)
    rep = out / "klayout_fe.lyrdb"
    rep.unlink(missing_ok=True)
    try:
        _run([tech.tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}",
              "-rd", f"report={rep}"], out / "klayout_fe.log")
    finally:
        deck.unlink(missing_ok=True)
        deck.parent.rmdir()
    return parse_lyrdb(rep)


_WHY = re.compile(r"^@@why (\d+)\t(.*)$")


def run_magic(gds: Path, cell: str, out: Path) -> Counter:
    script = out / "magic_drc.tcl"
    script.write_text(string.Template((HERE / "magic_drc.tcl").read_text())
                      .substitute(gds=str(gds), cell=cell))
    rc = tech.kit_file("magic", "sky130A.magicrc")
    stdout = _run([tech.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                  out / "magic_drc.log", cwd=out)
    if "@@total" not in stdout:
        raise DrcError(f"Magic DRC printed no total; see {out / 'magic_drc.log'}")
    bb = re.search(r"@@bbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)", stdout)
    if (not bb or "couldn't be read" in stdout
            or int(bb.group(3)) - int(bb.group(1)) <= 1 or int(bb.group(4)) - int(bb.group(2)) <= 1):
        # An unknown cell loads as an empty new cell with no errors: never a pass.
        raise DrcError(f"Magic loaded no geometry for {cell}; see {out / 'magic_drc.log'}")
    n: Counter = Counter()
    for line in stdout.splitlines():
        m = _WHY.match(line)
        if m:
            n[m.group(2).strip()] += int(m.group(1))
    total = int(re.search(r"@@total (\d+)", stdout).group(1))
    if total and not n:
        n["(unlisted)"] = total
    return n


def run_drc(gds: str | Path, cell: str, out: str | Path | None = None,
            checkers: tuple[str, ...] = CHECKERS, threads: int | None = None,
            devices=None) -> DrcResult:
    """Run the named checkers on cell in gds; reports go to out (default build/drc/<cell>)."""
    from ..layout import checks
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DrcError(f"GDS not found: {gds}")
    out = Path(out or build_dir() / "drc" / cell).resolve()
    out.mkdir(parents=True, exist_ok=True)
    thr = _threads(threads)
    bad = set(checkers) - set(CHECKERS)
    if bad:
        raise ValueError(f"unknown checker(s) {sorted(bad)}: expected {CHECKERS}")
    jobs = {
        "klayout_mr": lambda: run_klayout_mr(gds, cell, out, thr),
        "klayout_fe": lambda: run_klayout_fe(gds, cell, out, thr),
        "magic": lambda: run_magic(gds, cell, out),
        "own": lambda: Counter(checks.implant_check(gds, cell, devices)),
    }
    import time
    rows, secs = [], {}

    def timed(name):
        t = time.monotonic()
        res = jobs[name]()
        return res, time.monotonic() - t
    with ThreadPoolExecutor(max_workers=len(checkers)) as ex:
        futs = {c: ex.submit(timed, c) for c in checkers}
        for c in checkers:
            counts, secs[c] = futs[c].result()
            rows += [DrcRow(c, k, v) for k, v in sorted(counts.items()) if v]
    res = DrcResult(gds, cell, tuple(rows), tuple(checkers),
                    {c: str(out) for c in checkers}, secs)
    (out / "drc_table.txt").write_text(res.text() + "\n")
    return res


def main(argv: list[str] | None = None) -> int:
    """python -m vufemtoamp.signoff.drc GDS CELL: print the table, exit 1 unless clean."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m vufemtoamp.signoff.drc")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--threads", type=int, default=None)
    a = ap.parse_args(argv)
    res = run_drc(a.gds, a.cell, threads=a.threads)
    print(res.text())
    return 0 if res.clean else 1


if __name__ == "__main__":
    raise SystemExit(main())
