"""The datasheet, generated from the spec table, the checker's verdicts and the bench results.

Nothing in it is typed by hand: every number comes from build/results/*.json, every
plot from build/plots/.  Rows without a measurement say so.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from . import check, results, spec
from .units import fmt_eng

# Plots a designer expects, in order: (file stem, caption).
PLOTS = (
    ("extractor_iref_vs_temp", "Extractor output current versus temperature, one line per corner"),
    ("shift_vs_load", "Vnsh and Vpsh versus load current"),
    ("splitter_taps", "Splitter: Iout versus tap, one line per corner/temperature, floor drawn"),
    ("splitter_mc", "Splitter step ratios, Monte Carlo"),
    ("mirror", "Gate-shifted versus conventional mirror"),
    ("mirror_mc", "Mirror gain, Monte Carlo"),
    ("tile_bitstreams", "Whole-tile transients: bitstreams"),
    ("modulator_bitstreams", "Modulator transients: bitstreams"),
    ("transfer", "Transfer curve: calibrated reading versus input (behavioural loop, tt 27 C)"),
    ("modulator_nonlinearity", "Error in % of reading after one-point calibration"),
    ("modulator_noise", "Integrator-ramp noise spectrum with the 2qI theory line"),
    ("floor_vs_temp", "Leakage floor at the integrator node versus temperature"),
    ("power_by_block", "Supply power by block"),
    ("layout", "Layout"),
    ("lef_footprint", "LEF footprint and pinout"),
)


def derived_plots(plots_folder: Path, results_folder: Path | None = None) -> None:
    """Plots drawn from stored results (no bench of their own): the floor versus
    temperature and the transfer curve, from the modulator bench."""
    doc = next((d for d in results.load_all(results_folder) if d["bench"] == "modulator"), None)
    if doc is None:
        return
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plots_folder.mkdir(parents=True, exist_ok=True)
    fl = doc["data"].get("floor", [])
    if fl:
        fig, ax = plt.subplots(figsize=(5, 3.2))
        for c in sorted({f["corner"] for f in fl}):
            pts = sorted((f["temp_c"], f["i_net_a"]) for f in fl if f["corner"] == c)
            ax.semilogy([t for t, _ in pts], [max(abs(i), 1e-19) for _, i in pts], ".-", label=c)
        ax.axhline(100e-15, color="r", lw=0.6)
        ax.set_xlabel("temperature (C)"), ax.set_ylabel("|net current at iin| (A)")
        ax.set_title("op, input held at V(vrefp), switches off; into iin above -20 C", fontsize=7)
        ax.legend(fontsize=7), ax.grid(True, which="both", lw=0.3)
        results.save_plot(fig, plots_folder / "floor_vs_temp.png")
    nl = doc["data"].get("nonlinearity", {})
    if nl:   # redrawn from the stored sweep (the bench draws the same)
        from .blocks.modulator_bench import plot_nonlinearity
        plot_nonlinearity({k: (v["i"], v["strict"]["err"]) for k, v in nl.items()},
                          plots_folder / "modulator_nonlinearity.png")
    m = doc["data"].get("model", {}).get("tt")
    if m:
        import numpy as np
        i, e = np.asarray(m["i"]), np.asarray(m["err"])
        fig, ax = plt.subplots(figsize=(5, 3.2))
        ax.loglog(i, i * (1 + e), ".", ms=4, label="calibrated reading")
        ax.loglog(i, i, "k-", lw=0.6, label="ideal")
        ax.set_xlabel("input current (A)"), ax.set_ylabel("reading (A)")
        ax.legend(fontsize=7), ax.grid(True, which="both", lw=0.3)
        results.save_plot(fig, plots_folder / "transfer.png")


def _per_corner(rows, results_folder: Path | None) -> list[str]:
    """Every figure of every row: corner, temperature, pre/post, value (from the results)."""
    docs = results.load_all(results_folder)
    out = ["", "## Measurements per corner and temperature", "",
           "Every figure the checker holds or reports; `pre` is the schematic, `post` the "
           "extracted layout.  Held at 27 C unless the row's conditions say otherwise.", ""]
    for r in rows:
        grp: dict[tuple, list[float]] = {}
        for d in docs:
            for f in d["figures"]:
                if f["row"] == r.id:
                    t = -999 if f["temp_c"] is None else f["temp_c"]
                    grp.setdefault((f.get("view", "pre"), t, f["corner"]), []).append(f["value"])
        if not grp:
            continue
        only_27 = "held at 27 C" in r.conditions
        out += [f"**{r.figure}** (limit {r.limit_text()})", "",
                "| view | corner | T (C) | value (min .. max of n) | pass |", "|---|---|---|---|---|"]
        for (v, t, c), xs in sorted(grp.items()):
            val = _v(xs[0], r.unit) if len(xs) == 1 else \
                f"{_v(min(xs), r.unit)} .. {_v(max(xs), r.unit)} ({len(xs)})"
            held = not (only_27 and t not in (27.0, -999))
            ok = "yes" if all(r.passes(x) for x in xs) else "NO"
            out.append(f"| {v} | {c} | {'-' if t == -999 else f'{t:g}'} | {val} | "
                       f"{ok if held else 'reported (held at 27 C)'} |")
        out.append("")
    return out


def _monte_carlo(results_folder: Path | None) -> list[str]:
    """Mean and sigma where matching matters (fixed-seed runs of `vufemtoamp mc`)."""
    docs = {d["bench"]: d for d in results.load_all(results_folder)}
    out = ["## Monte Carlo (mismatch, `vufemtoamp mc`)", ""]
    e = docs.get("extractor_mc")
    if e:
        c = e["conditions"]
        out += [f"- Extractor IREF, {c['runs']} runs seed {c['seed']} ({c['section']}, "
                f"{c['temp_c']:g} C): mean {fmt_eng(e['data']['mean_a'], 'A')}, sigma "
                f"{100 * e['data']['sigma_rel']:.1f} %"]
    s = docs.get("splitter_mc")
    if s:
        c = s["conditions"]
        out += [f"- Splitter step ratios, {c['runs']} runs seed {c['seed']} ({c['section']}): "
                + "; ".join(f"{x['step']} {x['mean']:.2f} +/- {x['sigma']:.2f} (yield "
                            f"{100 * x['yield']:.0f} %)" for x in s["data"]["steps"])
                + f"; all steps in limits: {100 * s['data']['yield_all_steps']:.0f} %"]
    m = docs.get("mirror_mc")
    if m:
        c = m["conditions"]
        out += [f"- Mirror gain, {c['runs']} runs seed {c['seed']} ({c['section']}): "
                + "; ".join(f"{x['mirror'].upper()} at {fmt_eng(x['iin_a'], 'A')} "
                            f"{x['mean']:.3f} +/- {x['sigma']:.3f}" for x in m["data"]["stats"])]
    return out + [""] if len(out) > 2 else []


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
    lines = ["# vufemtoamp tile — datasheet", "",
             "Generated by `vufemtoamp gen tile`; every figure below is a measurement read from "
             "the bench results, held against the specification table.", "",
             "## Specification", "",
             "| figure | brief | limit | typical (tt) | worst extreme corner | margin | views | status |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        v = verdicts[r.id]
        ext = _v(v.extreme, r.unit) + (f" ({v.extreme_corner})" if v.extreme is not None else "")
        margin = "-" if v.margin is None else f"{100 * v.margin:+.0f}%"
        status = v.status + (f": {v.why}" if v.why else "")
        lines.append(f"| {r.figure} | {r.brief} | {r.limit_text()} | {_v(v.typ, r.unit)} | {ext} "
                     f"| {margin} | {'/'.join(v.views) or '-'} | {status} |")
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
    for stem, caption in PLOTS:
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
