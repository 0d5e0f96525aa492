"""Second opinions (second_opinion.toml): every figure a bench reports, and the independent
simulation or method it is held against (issue 50).

The field's rule: every reported figure is compared with an independent simulation --
another deck or method -- tightly enough to catch a factor of 2, a swapped edge or sense,
and min for max.  The data names, per figure row and the results that carry it (and,
where the method changes with it, the temperature), what the second opinion is, and how
the two must agree:

  ratio  reported / second inside [lo, hi] at every point where both exist.  hi/lo < 2,
         so a factor of 2 on either side leaves the band; each band's `why` gives the
         ratios measured.
  bound  the figure is below what any second method resolves (a sub-aA floor at 27 C):
         both must be under `below`.  It catches a wrong order of magnitude, not a
         factor of 2 -- said so in the README, not hidden.
  none   no second opinion yet: the open list's `second_opinions` entry names every one.

`judge` is the one comparison; the tests that pair each figure with its second opinion
(`held_by`) call it, and so does the handed-over case (tests/test_second_opinion_case.py).
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DATA = Path(__file__).with_name("second_opinion.toml")
KINDS = ("ratio", "bound", "none")


@dataclass(frozen=True)
class Second:
    row: str                      # the figure's row id, as the results carry it
    results: tuple[str, ...]      # the results files (bench names) whose figures it holds
    second: str                   # the independent simulation or method
    kind: str                     # KINDS
    held_by: str                  # the test that pairs and judges (file::function)
    why: str                      # the band's reason: the ratios measured, where
    band: tuple[float, float] = (math.nan, math.nan)    # ratio: [lo, hi]
    below: float = math.nan       # bound: both sides under this (same unit as the figure)
    temps: tuple[float, ...] = () # only the figures at these temperatures (none: all)
    corners: tuple[str, ...] = () # only the figures at these corners (none: all)

    def holds(self, bench: str, row: str, temp_c, corner: str | None = None) -> bool:
        return (row == self.row and bench in self.results
                and (not self.temps or (temp_c is not None and float(temp_c) in self.temps))
                and (not self.corners or corner in self.corners))


def load(path: Path = DATA) -> list[Second]:
    doc = tomllib.loads(path.read_text())
    out = []
    for e in doc.get("figure", []):
        e = dict(e)
        e["results"] = tuple(e["results"])
        e["temps"] = tuple(float(t) for t in e.get("temps", ()))
        e["corners"] = tuple(e.get("corners", ()))
        if "band" in e:
            e["band"] = tuple(float(x) for x in e["band"])
        out.append(Second(**e))
    return out


def entry(bench: str, row: str, temp_c=None, items: list[Second] | None = None,
          corner: str | None = None) -> Second:
    """The one entry that holds `row`'s figures in results/<bench>.json at `temp_c` (and
    `corner`, where entries split the row by corner)."""
    found = [e for e in (load() if items is None else items)
             if e.holds(bench, row, temp_c, corner)]
    if len(found) != 1:
        raise KeyError(f"{len(found)} second-opinion entries for {row} in {bench} "
                       f"at {corner} {temp_c} C")
    return found[0]


def problems(e: Second) -> list[str]:
    """What is wrong with an entry as data (tests/test_second_opinion.py holds none)."""
    out = []
    if e.kind not in KINDS:
        out.append(f"{e.row}: kind {e.kind!r} not one of {KINDS}")
    if not e.results:
        out.append(f"{e.row}: no results named")
    if e.kind == "ratio":
        lo, hi = e.band
        if not (0 < lo <= 1 <= hi) or not hi / lo < 2:
            out.append(f"{e.row} {e.results}: band {e.band} must hold 1 and be narrower "
                       "than 2x")
    if e.kind == "bound" and not e.below > 0:
        out.append(f"{e.row}: a bound needs below > 0")
    if e.kind != "none" and ("::" not in e.held_by or not e.why):
        out.append(f"{e.row}: held_by file::function and why are required")
    return out


def judge(e: Second, pairs: list[tuple[str, float, float]]) -> list[str]:
    """Each (point, reported, second) pair held to entry `e`: the failures, one line each
    (empty: they agree).  No pair at all is a failure: a second opinion that compared
    nothing did not agree.  Both infinite and alike (a reading over range, which has no
    bounded error, on both sides) agree; one infinite or NaN side does not."""
    if e.kind == "none":
        return [f"{e.row}: no second opinion"]
    if not pairs:
        return [f"{e.row} ({', '.join(e.results)}): no point to compare"]
    bad = []
    for point, rep, sec in pairs:
        if math.isinf(rep) and rep == sec:
            continue                   # both read over range (no bounded figure): agreed
        if not (math.isfinite(rep) and math.isfinite(sec)):
            bad.append(f"{e.row} {point}: reported {rep:.4g}, second {sec:.4g} (not a number)")
        elif e.kind == "ratio":
            lo, hi = e.band
            r = rep / sec if sec != 0 else math.inf
            if not lo <= r <= hi:
                bad.append(f"{e.row} {point}: reported {rep:.4g} / second {sec:.4g} = {r:.4g}, "
                           f"outside {lo:g}..{hi:g} ({e.second})")
        elif not (abs(rep) <= e.below and abs(sec) <= e.below):
            bad.append(f"{e.row} {point}: reported {rep:.4g}, second {sec:.4g}: not both "
                       f"under {e.below:g} ({e.second})")
    return bad
