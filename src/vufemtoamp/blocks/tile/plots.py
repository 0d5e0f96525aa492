"""Tile plots drawn from stored results: Vref versus temperature per corner and the full
scale versus temperature per corner (pre-layout, with the post-layout points), from
`bench tile` (tile_full_scale) and `signoff tile` (tile_post)."""
from __future__ import annotations

from pathlib import Path

from ... import results, spec, tech


def derived_plots(plots_folder: Path, results_folder: Path | None = None) -> None:
    docs = {d["bench"]: d for d in results.load_all(results_folder)}
    nl = docs.get("tile_nonlinearity")
    if nl is not None:
        from .linearity import plot
        plots_folder.mkdir(parents=True, exist_ok=True)
        plot(nl["data"]["rows"], plots_folder / "tile_nonlinearity.png")
    doc = docs.get("tile_full_scale")
    if doc is None:
        return
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = doc["data"]["rows"]
    post = (docs.get("tile_post") or {}).get("data", {}).get("full_scale", [])
    fs_row = {r.id: r for r in spec.load()}["full_scale"]
    rc = set(tech.rc_corners())
    plots_folder.mkdir(parents=True, exist_ok=True)
    for key, scale, ylabel, band, stem in (
            ("vref_v", 1.0, "Vref = V(vrefp) - V(vrefn) (V)", (0.294, 0.306), "vref_vs_temp"),
            ("fs_a", 1e9, "full scale (nA)", (fs_row.min * 1e9, fs_row.max * 1e9),
             "full_scale_vs_temp")):
        fig, ax = plt.subplots(figsize=(5.5, 3.4))
        # the FET corners solid, the kit's R/C corners (MIM and poly moved) dashed
        for c in [c for c in tech.corners() if c in {r["corner"] for r in rows}]:
            pts = sorted((r["temp_c"], r[key] * scale) for r in rows if r["corner"] == c)
            ax.plot([t for t, _ in pts], [v for _, v in pts], "s--" if c in rc else ".-",
                    label=f"{c} pre" + (" (R/C)" if c in rc else ""))
        if key == "fs_a" and post:
            ax.plot([r["temp_c"] for r in post], [r[key] * scale for r in post], "kx",
                    label="post (C extraction)")
            for r in post:
                ax.annotate(r["corner"], (r["temp_c"], r[key] * scale), fontsize=6,
                            xytext=(3, 2), textcoords="offset points")
        for y in band:
            ax.axhline(y, color="r", lw=0.6)
        ax.set_xlabel("temperature (C)"), ax.set_ylabel(ylabel)
        ax.set_title("whole tile, its own vrefn / vrefp / ibias; dashed: the kit's R/C "
                     "corners", fontsize=8)
        ax.legend(fontsize=6, ncol=2), ax.grid(True, lw=0.3)
        results.save_plot(fig, plots_folder / f"{stem}.png")
