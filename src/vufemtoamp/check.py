"""The one checker: every measured figure held against the specification table.

A row passes only when it has measurements covering its hold conditions and every held
value is inside the limit.  A row without a measurement is FAIL, never skipped.  The
coverage rule (`hold.corners` of the row, spec.COVERAGE):
  * "tt+2extremes": the typical corner and at least two of the kit's FET corners;
  * "tt+2extremes+rc": those, and both R/C extremes (ll, hh: tech.rc_extremes()) -- every
    row whose figure moves with a MIM or a poly resistor (its `rc` says how);
  * "none": a corner-free row (area).
The corner sets are the kit's own sections (tech.corners()), read from its file.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import results, spec, tech
from .units import fmt_eng


@dataclass
class RowVerdict:
    id: str
    figure: str
    brief: str
    limit: str
    status: str                 # PASS / FAIL
    why: str = ""
    typ: float | None = None    # worst held value at tt
    extreme: float | None = None  # worst held value at the extreme corners
    extreme_corner: str = ""
    margin: float | None = None
    worst: float | None = None    # the held value that sets the margin
    worst_corner: str = ""
    unit: str = ""
    views: list[str] = field(default_factory=list)
    corners: list[str] = field(default_factory=list)
    n_values: int = 0
    sources: list[str] = field(default_factory=list)
    spec_status: str = ""
    sim_options: list[dict] = field(default_factory=list)


def _held(row: spec.Row, f: dict) -> bool:
    if row.hold_temps and f.get("temp_c") is not None:
        if not any(abs(f["temp_c"] - t) < 1e-6 for t in row.hold_temps):
            return False
    return True


def judge(row: spec.Row, figs: list[tuple[str, dict, dict]]) -> RowVerdict:
    v = RowVerdict(row.id, row.figure, row.brief, row.limit_text(), "FAIL", unit=row.unit,
                   spec_status=row.status)
    held = [(b, f, o) for b, f, o in figs if _held(row, f)]
    if not held:
        v.why = "not measured"
        return v
    covered = sorted({c for _, f, _ in held for c in (f.get("corners") or [f["corner"]])})
    v.corners = covered
    v.views = sorted({f.get("view", "pre") for _, f, _ in held})
    v.sources = sorted({b for b, _, _ in held})
    v.n_values = len(held)
    opts = []
    for _, _, o in held:
        if o and o not in opts:
            opts.append(o)
    v.sim_options = opts
    worst = min(held, key=lambda t: row.margin(t[1]["value"]) if t[1]["value"] == t[1]["value"]
                else -1e9)
    v.margin = row.margin(worst[1]["value"]) if worst[1]["value"] == worst[1]["value"] else None
    v.worst, v.worst_corner = worst[1]["value"], worst[1].get("corner", "")

    def worst_of(sel):
        if not sel:
            return None, ""
        w = min(sel, key=lambda t: row.margin(t[1]["value"]) if t[1]["value"] == t[1]["value"] else -1e9)
        return w[1]["value"], w[1].get("corner", "")

    tt = tech.typical_corner()
    typ_sel = [t for t in held if tt in (t[1].get("corners") or [t[1]["corner"]])]
    ext_sel = [t for t in held if any(c != tt and c in tech.corners()
                                      for c in (t[1].get("corners") or [t[1]["corner"]]))]
    v.typ, _ = worst_of(typ_sel)
    if row.hold_corners == "none":
        # a corner-free row (area): its value is shown in the typical column
        v.typ, _ = worst_of(held)
    v.extreme, v.extreme_corner = worst_of(ext_sel)

    bad = [t for t in held if not row.passes(t[1]["value"])]
    if row.hold_corners in ("tt+2extremes", "tt+2extremes+rc"):
        extremes = [c for c in covered if c in tech.extreme_corners()]
        need = f"{tt} and two FET corners ({','.join(tech.extreme_corners())})"
        missing = tt not in covered or len(extremes) < 2
        if row.hold_corners.endswith("+rc"):
            need += f" and the R/C corners {','.join(tech.rc_extremes())}"
            missing = missing or any(c not in covered for c in tech.rc_extremes())
        if missing:
            v.why = f"coverage: measured at {','.join(covered)}; needs {need}"
            return v
    if bad:
        b = bad[0][1]
        v.why = (f"{len(bad)} of {len(held)} out of limit, e.g. {b['value']:.4g} at "
                 f"{b.get('corner')} {b.get('temp_c')} C ({b.get('note', '')})").strip()
        return v
    v.status = "PASS"
    return v


def run_check(folder: Path | None = None) -> list[RowVerdict]:
    docs = results.load_all(folder)
    figs_by_row: dict[str, list] = {}
    for d in docs:
        for f in d.get("figures", []):
            figs_by_row.setdefault(f["row"], []).append((d["bench"], f, d.get("sim_options", {})))
    return [judge(row, figs_by_row.get(row.id, [])) for row in spec.load()]


def _fmt(v: float | None, unit: str) -> str:
    if v is None:
        return "-"
    if unit in ("A", "W", "F", "V", "s"):
        return fmt_eng(v, unit)
    return f"{v:.4g}"


def table(verdicts: list[RowVerdict]) -> str:
    hdr = ["row", "brief", "limit", "typ (tt)", "extreme", "margin", "views", "status"]
    rows = []
    for v in verdicts:
        ext = _fmt(v.extreme, v.unit) + (f" ({v.extreme_corner})" if v.extreme is not None else "")
        mark = {"revised": " *", "added": " +"}.get(v.spec_status, "")
        rows.append([v.id, v.brief, v.limit + mark,
                     _fmt(v.typ, v.unit), ext,
                     "-" if v.margin is None else f"{100 * v.margin:+.0f}%",
                     "/".join(v.views) or "-",
                     v.status + (f": {v.why}" if v.why else "")])
    widths = [max(len(str(r[i])) for r in rows + [hdr]) for i in range(len(hdr))]
    line = lambda r: "  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip()
    out = [line(hdr), line(["-" * w for w in widths])] + [line(r) for r in rows]
    out.append("* limit revised at the first milestone; + row added beyond the brief "
               "(vufemtoamp spec shows the reason)")
    opts = {json.dumps(o, sort_keys=True) for v in verdicts for o in v.sim_options}
    for o in sorted(opts):
        out.append(f"simulator options: {o}")
    return "\n".join(out)


def as_json(verdicts: list[RowVerdict]) -> str:
    return json.dumps([asdict(v) for v in verdicts], indent=1)
