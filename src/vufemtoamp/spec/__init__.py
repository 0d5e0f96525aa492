"""The specification table: every block's spec.toml, in the brief's order, and its loader."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

# The coverage rules a row's hold.corners may name (check.py holds them)
COVERAGE = {
    "tt+2extremes": "the typical corner and two of the kit's FET corners",
    "tt+2extremes+rc": "the typical corner, two FET corners and the R/C extremes (ll, hh): "
                       "a figure that moves with a MIM or a poly resistor",
    "none": "corner-free (a figure of the drawn layout)",
}


@dataclass(frozen=True)
class Row:
    id: str
    figure: str
    brief: str
    unit: str
    min: float | None
    max: float | None
    conditions: str
    hold_corners: str            # COVERAGE: "tt+2extremes", "tt+2extremes+rc" or "none"
    hold_temps: tuple[float, ...]  # empty: every temperature
    status: str
    reason: str
    measured_by: str = ""        # the command(s) that measure it (datasheet, summary)
    rc: str = ""                 # how the figure moves with a MIM or a poly resistor, or
                                 # why it does not (every row of a block that holds one)

    def limit_text(self) -> str:
        from ..units import fmt_eng
        u = "" if self.unit in ("", "%", "mm2") else self.unit
        tail = {"%": " %", "mm2": " mm²"}.get(self.unit, "")
        f = (lambda x: fmt_eng(x, u) + tail) if u else (lambda x: f"{x:g}{tail}")
        if self.min is not None and self.max is not None:
            return f"{f(self.min)} .. {f(self.max)}"
        if self.max is not None:
            return f"≤ {f(self.max)}"
        return f"≥ {f(self.min)}"

    def passes(self, v: float) -> bool:
        if v != v:
            return False
        return (self.min is None or v >= self.min) and (self.max is None or v <= self.max)

    def margin(self, v: float) -> float:
        """Relative distance to the nearest limit (negative = outside)."""
        ms = []
        if self.max is not None:
            ms.append((self.max - v) / abs(self.max))
        if self.min is not None:
            ms.append((v - self.min) / abs(self.min))
        return min(ms)


def tables() -> list[Path]:
    """The spec files of every discovered block (registry order)."""
    from .. import registry
    return [e.spec for e in registry.entries() if e.spec is not None]


def load(path: Path | None = None) -> list[Row]:
    """Every row (one file when `path` is given)."""
    rows = []
    for p in ([path] if path else tables()):
        rows += _rows(tomllib.loads(p.read_text()), p.parent.name)
    ids = [r.id for r in rows]
    dup = {i for i in ids if ids.count(i) > 1}
    if dup:
        raise ValueError(f"spec row ids defined twice: {sorted(dup)}")
    return rows


def _rows(doc: dict, block: str = "") -> list[Row]:
    rows = []
    for r in doc.get("row", []):
        hold = r.get("hold", {})
        cov = hold.get("corners", "tt+2extremes")
        if cov not in COVERAGE:
            raise ValueError(f"spec row {r['id']}: hold.corners '{cov}' is none of "
                             f"{', '.join(COVERAGE)}")
        rows.append(Row(r["id"], r["figure"], r["brief"], r.get("unit", ""), r.get("min"),
                        r.get("max"), r.get("conditions", ""),
                        cov,
                        tuple(float(t) for t in hold.get("temps", ())),
                        r["status"], r["reason"],
                        r.get("measured_by", f"vufemtoamp bench {block}" if block else ""),
                        r.get("rc", "")))
    return rows
