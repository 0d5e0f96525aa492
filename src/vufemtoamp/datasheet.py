"""The datasheet, generated from the spec table, the checker's verdicts and the bench results.

Nothing in it is typed by hand: every number comes from build/results/*.json, every
plot from build/plots/.  Rows without a measurement say so.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from . import check, registry, results, spec, tech
from .units import fmt_eng


def open_section(items=None) -> list[str]:
    """The datasheet's "Figures not yet met": every entry of the one list (spec/open.toml).
    The list's own text of what was measured stays in the list: the datasheet shows only
    measurements read from results, in the rows above."""
    from .spec import open as open_list
    items = open_list.load() if items is None else items
    lines = ["### Figures not yet met", "",
             "The project's one list (spec/open.toml; CI prints it last, `make release` "
             "refuses while it holds a row):" if items else "None (spec/open.toml is empty).", ""]
    return lines + [f"- **{e.figure}**, limit {e.limit}: measured by `{e.command}`, held by "
                    f"`{e.test}`" for e in items]


def plots() -> tuple[tuple[str, str], ...]:
    """(file stem, caption) of every block's plots, in the blocks' order."""
    return tuple(p for e in registry.entries() for p in e.plots)


def derived_plots(plots_folder: Path, results_folder: Path | None = None) -> None:
    """Plots drawn from stored results, each block's own (registry Entry.derived_plots)."""
    for e in registry.entries():
        if e.derived_plots:
            e.derived_plots(plots_folder, results_folder)


def _per_corner(rows, results_folder: Path | None) -> list[str]:
    """Every figure of every row: corner, temperature, pre/post, value (from the results)."""
    docs = results.load_all(results_folder)
    out = ["", "## Measurements per corner and temperature", "",
           "Every figure the checker holds or reports; `pre` is the schematic, `post` the "
           "extracted layout.  A row is held at the temperatures its conditions name (all "
           "where none).  Corners are the kit's sections (its sky130.lib.spice): the FET "
           "corners, and the R/C corners marked (R/C) -- typical FETs, the first letter "
           "the poly resistor's sheet (l -15 %, h +15 %), the second the MIM's "
           "capacitance (l -14.5 %, h +16 % for the tile's 4.59 um unit).", ""]
    for r in rows:
        grp: dict[tuple, list[float]] = {}
        for d in docs:
            for f in d["figures"]:
                if f["row"] == r.id:
                    t = -999 if f["temp_c"] is None else f["temp_c"]
                    grp.setdefault((f.get("view", "pre"), t, f["corner"]), []).append(f["value"])
        if not grp:
            continue
        rc = set(tech.rc_corners())
        order = {c: k for k, c in enumerate(tech.corners())}
        out += [f"**{r.figure}** (limit {r.limit_text()})", "",
                "| view | corner | T (C) | value (min .. max of n) | pass |", "|---|---|---|---|---|"]
        for (v, t, c), xs in sorted(grp.items(), key=lambda kv: (kv[0][0], kv[0][1],
                                                                  order.get(kv[0][2], 99))):
            val = _v(xs[0], r.unit) if len(xs) == 1 else \
                f"{_v(min(xs), r.unit)} .. {_v(max(xs), r.unit)} ({len(xs)})"
            held = not r.hold_temps or t in r.hold_temps or t == -999
            ok = "yes" if all(r.passes(x) for x in xs) else "NO"
            temps = "/".join(f"{x:g}" for x in r.hold_temps)
            out.append(f"| {v} | {c}{' (R/C)' if c in rc else ''} | "
                       f"{'-' if t == -999 else f'{t:g}'} | {val} | "
                       f"{ok if held else f'reported (held at {temps} C)'} |")
        out.append("")
    return out


def _monte_carlo(results_folder: Path | None) -> list[str]:
    """Mean and sigma where matching matters (fixed-seed runs of `vufemtoamp mc`): each
    block's `<name>_mc` result, summarised by its Entry.mc_summary."""
    docs = {d["bench"]: d for d in results.load_all(results_folder)}
    out = ["## Monte Carlo (mismatch, `vufemtoamp mc`)", ""]
    for e in registry.entries():
        doc = docs.get(f"{e.name}_mc")
        if doc and e.mc_summary:
            out.append("- " + e.mc_summary(doc))
    return out + [""] if len(out) > 2 else []


def summary(rows, verdicts, path: Path) -> Path:
    """One page: every row's margin to its nearest limit (worst corner held), green PASS,
    red FAIL, grey not measured -- the first thing the datasheet shows."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 0.45 * len(rows) + 1.4))
    names, vals, cols, notes = [], [], [], []
    for r in reversed(rows):
        v = verdicts[r.id]
        names.append(f"{r.id}\n{r.limit_text()}")
        m = 0.0 if v.margin is None else 100 * v.margin
        vals.append(max(m, -200.0))      # the bar stops at -200 % (an over-range reading's
                                         # error is unbounded); the text keeps the value
        cols.append("#9e9e9e" if v.typ is None else ("#2e7d32" if v.status == "PASS" else "#c62828"))
        where = f" ({v.worst_corner})" if v.worst_corner and v.worst_corner != "-" else ""
        notes.append("not measured" if v.typ is None else f"{_v(v.worst, r.unit)}{where}  {m:+.0f}%")
    y = range(len(rows))
    ax.barh(list(y), vals, color=cols)
    for k, t in zip(y, notes):
        ax.text(0, k, "  " + t, va="center", fontsize=7)
    ax.axvline(0, color="k", lw=0.8)
    ax.set_yticks(list(y), names, fontsize=7)
    ax.set_xlabel("margin to the nearest limit (%), worst corner held")
    n_pass = sum(verdicts[r.id].status == "PASS" for r in rows)
    ax.set_title(f"vufemtoamp tile: {n_pass} of {len(rows)} rows PASS", fontsize=10)
    results.save_plot(fig, path)
    return path


def _v(x, unit):
    if x is None:
        return "not measured"
    return fmt_eng(x, unit) if unit in ("A", "W", "V", "F", "s") else f"{x:.4g} {unit}".strip()


def render(results_folder: Path | None = None, plots_folder: Path | None = None,
           out: Path | None = None) -> str:
    verdicts = {v.id: v for v in check.run_check(results_folder)}
    rows = spec.load()
    plots_folder = Path(plots_folder or results.build_dir() / "plots")
    derived_plots(plots_folder, results_folder)
    summary(rows, verdicts, plots_folder / "summary.png")
    if out is not None:
        (out / "plots").mkdir(parents=True, exist_ok=True)
        shutil.copyfile(plots_folder / "summary.png", out / "plots" / "summary.png")
    lines = ["# vufemtoamp tile — datasheet", "",
             "Generated by `vufemtoamp gen tile`; every figure below is a measurement read from "
             "the bench results, held against the specification table.", "",
             "![Every row: margin to its nearest limit at the worst corner held](plots/summary.png)",
             "",
             "## Specification", "",
             "| figure | brief | limit | typical (tt) | worst extreme corner | margin | views | status |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        v = verdicts[r.id]
        # a row held at one point (area: the GDS) has no extreme corner: "-", not "not measured"
        ext = ("-" if v.extreme is None and v.typ is not None else
               _v(v.extreme, r.unit) + (f" ({v.extreme_corner})" if v.extreme is not None else ""))
        margin = "-" if v.margin is None else f"{100 * v.margin:+.0f}%"
        status = v.status + (f": {v.why}" if v.why else "")
        if v.typ is None and r.measured_by:
            status += f" (measured by `{r.measured_by}`)"
        lines.append(f"| {r.figure} | {r.brief} | {r.limit_text()} | {_v(v.typ, r.unit)} | {ext} "
                     f"| {margin} | {'/'.join(v.views) or '-'} | {status} |")
    lines += ["", *open_section()]
    lines += ["", "### Limits revised at the first milestone", ""]
    for r in rows:
        if r.status == "revised":
            lines.append(f"- **{r.figure}**: {r.reason}")
    lines += ["", "### Conditions", ""]
    for r in rows:
        lines.append(f"- **{r.id}**: {r.conditions}")
    opts = sorted({str(o) for v in verdicts.values() for o in v.sim_options})
    if opts:
        lines += ["", "Simulator options of the measurements: " + "; ".join(opts)]
    lines += _per_corner(rows, results_folder) + _monte_carlo(results_folder)
    lines += ["", "## Plots", ""]
    for stem, caption in plots():
        p = plots_folder / f"{stem}.png"
        if p.exists():
            if out is not None:
                (out / "plots").mkdir(parents=True, exist_ok=True)
                shutil.copyfile(p, out / "plots" / p.name)
            lines += [f"### {caption}", "", f"![{caption}](plots/{p.name})", ""]
        else:
            lines += [f"### {caption}", "", "_not generated yet_", ""]
    text = "\n".join(lines) + "\n"
    if out is not None:
        (out / "datasheet.md").write_text(text)
    return text
