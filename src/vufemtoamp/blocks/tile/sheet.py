"""The tile's own views for `vufemtoamp gen tile`: behavioural-model parameters (JSON),
layout and LEF-footprint pictures, area by block, and the datasheet sections that only
the tile has (pinout, area, model, calibration).  Plots go to build/plots (where the
datasheet renderer finds them); the JSON goes to the output folder.
"""
from __future__ import annotations

import math

import json
from dataclasses import asdict
import re
import shutil
from pathlib import Path

from ... import results
from ...params import TileParams
from ...units import fmt_eng


def pin_table(tile) -> list[tuple[str, str, str]]:
    """(pin, LEF direction, what it is) from the tile docstring's pin list."""
    from . import block as tile_mod
    doc = tile_mod.__doc__.split("Pins (order of `pins`):", 1)[1]
    text: dict[str, str] = {}
    key = None
    for line in doc.splitlines():
        m = re.match(r"^  (\S+)\s+(.*)$", line)
        if m:
            key = m.group(1)
            text[key] = m.group(2).strip()
        elif key and line.startswith("    "):
            text[key] += " " + line.strip()
    out = []
    for p in tile.pins:
        k = "sel0..2" if p.startswith("sel") else p
        out.append((p, tile_mod.DIRECTIONS.get(p, "INOUT"), text.get(k, "")))
    return out


def plot_footprint(tile, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    lay = tile.layout()
    bb = lay.bbox()
    w, h = bb.w / 1000, bb.h / 1000
    fig, ax = plt.subplots(figsize=(3.2, min(8, 1.2 + 3.0 * h / max(w, 1))))
    ax.add_patch(Rectangle((0, 0), w, h, fill=False, lw=1))
    for p in lay.pins:
        b = p.box
        x0, y0 = (b.x0 - bb.x0) / 1000, (b.y0 - bb.y0) / 1000
        ax.add_patch(Rectangle((x0, y0), b.w / 1000, b.h / 1000, color="tab:red"))
        ax.text(x0 + b.w / 2000, y0 - 1, p.name, rotation=90, fontsize=5, ha="center", va="top")
    ax.set_xlim(-5, w + 5), ax.set_ylim(-5, h + 8)
    ax.set_aspect("equal")
    ax.set_title(f"LEF {tile.cell}: {w:.1f} x {h:.1f} um", fontsize=7)
    ax.tick_params(labelsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def plot_areas(areas_um2: dict[str, float], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.5, 2.6))
    names = list(areas_um2)
    ax.bar(names, [areas_um2[n] / 1e6 for n in names])
    ax.axhline(0.02, color="r", lw=0.8, label="tile limit 0.02 mm2")
    ax.set_ylabel("mm2"), ax.tick_params(labelsize=7)
    ax.set_title("Area: each block drawn alone, and the tile", fontsize=8)
    ax.legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def write_views(params: TileParams, tile, gds: Path, areas_um2: dict[str, float],
                out: Path) -> tuple[list[str], str]:
    """Model JSON into `out`, pictures into build/plots; returns (files written,
    datasheet markdown of the tile's own sections)."""
    from .model import model_params
    from ...signoff import picture
    plots = results.build_dir() / "plots"
    model = model_params(params, tile)
    (out / "tile_model.json").write_text(json.dumps(model, indent=1) + "\n")
    picture.render(gds, tile.cell, plots / "layout.png", width_in=3.5, dpi=90)
    plot_footprint(tile, plots / "lef_footprint.png")
    plot_areas(areas_um2, plots / "area_by_block.png")
    (out / "plots").mkdir(exist_ok=True)
    shutil.copyfile(plots / "area_by_block.png", out / "plots" / "area_by_block.png")
    md = ["", "## Tile", "",
          f"Generated for VDD {params.vdd_v:g} V, shift {params.shift_v:g} V, {params.taps} taps, "
          f"Cint {fmt_eng(params.cint_f, 'F')}, Cref {fmt_eng(params.cref_f, 'F')}, "
          f"Vref {params.vref_v:g} V, fclk {fmt_eng(params.fclk_hz, 'Hz')}: full scale "
          f"Cref*Vref*fclk = {fmt_eng(params.full_scale_a, 'A')}.", "",
          "### Pinout", "", "| pin | direction | what |", "|---|---|---|"]
    md += [f"| {p} | {d} | {t} |" for p, d, t in pin_table(tile)]
    md += ["", "### Area by block", "", "| block | area (um2) |", "|---|---|"]
    md += [f"| {k} | {v:.0f} |" for k, v in areas_um2.items()]
    md += ["", "Blocks drawn alone; the tile is drawn flat from all of them (one layout).", "",
           "![area by block](plots/area_by_block.png)", "",
           "### Behavioural model parameters (`tile_model.json`)", "",
           "| parameter | value | from |", "|---|---|---|"]
    for k, v in model.items():
        if k == "sources":
            continue
        md.append(f"| {k} | {v if v is not None else 'not measured'} | "
                  f"{model['sources'].get(k, 'tile parameters')} |")
    md += ["", "### Calibration with the splitter", "",
           "1. `cal` = 0, `en` = 1, tap w = 2: the iout pin carries IREF/100 (~1 nA); read it "
           "with a meter, the pin held at V(vpsh) (read on the vpsh pin).",
           "2. Convert N clocks with `cal` = 0 (count N0), then with `cal` = 1, `swap` = 0 "
           "(N1a) and `cal` = 1, `swap` = 1 (N1b), input unchanged; skip 15 clocks after "
           "each change of `cal` or `swap` (the path settles in <= 146 us).",
           "3. The tap current the modulator saw is sqrt((N1a - N0)(N1b - N0))/N x "
           "Cref*Vref*fclk; the gain is the meter reading over that.  N0 cancels the input "
           "and the floor; the geometric mean of the two swap states cancels the calibration "
           "mirror's mismatch exactly (the swap delivers g and 1/g of the pair's ratio; the "
           "arithmetic mean would keep (g - 1)^2/2, up to +2.2 % in the tile Monte Carlo).", ""]
    md += _cal_path_section() + _accuracy_section() + _over_range_section()
    return ["tile_model.json"], "\n".join(md)


def _cal_path_section() -> list[str]:
    """The measured calibration path (`bench tile`): what a one-point calibration that
    trusts the iout reading gets wrong, per corner and temperature."""
    from ... import results
    doc = next((d for d in results.load_all() if d["bench"] == "tile_cal_path"), None)
    if doc is None:
        return ["Calibration path: not measured (run `vufemtoamp bench tile`).", ""]
    md = ["Measured (`vufemtoamp bench tile`, schematic): the floor and the path's own "
          "leakage by input-open ramps (cal = 0; cal = 1 with no tap; above 0 C), and at DC "
          "the tap-2 current into iin (cal = 1, geometric mean of both swap states) over the iout "
          "reading (cal = 0): the path gain, the error factor of the calibration above "
          "(row cal_path_gain).", "",
          "| corner | T (C) | floor (+ = out of iin) | path leakage, no tap | tap on iout | "
          "into iin | path gain |", "|---|---|---|---|---|---|---|"]
    md += [f"| {r['corner']} | {r['temp_c']:g} | {fmt_eng(r['floor_a'], 'A')} | "
           f"{fmt_eng(r['leak_a'], 'A')} | {fmt_eng(r['tap_a'], 'A')} | "
           f"{fmt_eng(r['delivered_a'], 'A')} | {r['gain']:.4f} |" for r in doc["data"]["rows"]]
    return md + [""]


def gen_tile(params: TileParams, out: Path) -> list[str]:
    """`vufemtoamp gen tile`: every block's views, the tile's model JSON, pictures and
    datasheet.  Every block's factory validates the parameters before anything is written."""
    from ... import datasheet, gen
    from ...layout.blockgen import area_um2
    blocks = gen.blocks_for(params)
    (out / "params.json").write_text(json.dumps(asdict(params), indent=1) + "\n")
    written, missing = ["params.json"], []
    areas: dict[str, float] = {}
    gds: dict[str, Path] = {}
    for name, b in blocks.items():
        header = f"* {b.cell}: vufemtoamp gen tile, {json.dumps(asdict(params))}\n" \
            if name == "tile" else ""
        w, m, g = gen.write_views(b, out, header)
        written += w
        missing += m
        if g is not None:
            gds[name] = g
            areas[name] = area_um2(b.layout())
    from . import testbench
    written += testbench.write(blocks["tile"], out)
    extra = ""
    if "tile" in gds:
        files, extra = write_views(params, blocks["tile"], gds["tile"], areas, out)
        written += files
    datasheet.render(out=out)
    if extra:
        with open(out / "datasheet.md", "a") as f:
            f.write(extra)
    written.append("datasheet.md")
    gen.report("tile", written, missing, out)
    return written


def _accuracy_section() -> list[str]:
    """The user's accuracy end to end (`bench tile`, tile_accuracy)."""
    doc = next((d for d in results.load_all() if d["bench"] == "tile_accuracy"), None)
    if doc is None:
        return ["End-to-end accuracy: not measured (run `vufemtoamp bench tile`).", ""]
    cur = doc["conditions"]["currents_a"]
    md = ["### Accuracy end to end", "",
          "The calibration above followed exactly, through the whole tile (packet, floor and "
          "calibration path measured at transistor level per corner; 2^17-clock conversions "
          "in the behavioural loop with them): error in % of reading.", "",
          "| corner | T (C) | " + " | ".join(f"{fmt_eng(i, 'A')}" for i in cur) + " |",
          "|---|---|" + "---|" * len(cur)]
    md += [f"| {r['corner']} | {r['temp_c']:g} | "
           + " | ".join(f"{100 * e:+.3f} %" if math.isfinite(e) else "OVER RANGE"
                        for e in r["err"]) + " |" for r in doc["data"]["rows"]]
    return md + [""]


def _over_range_section() -> list[str]:
    """Over range and recovery (`bench tile`, tile_over_range)."""
    doc = next((d for d in results.load_all() if d["bench"] == "tile_over_range"), None)
    md = ["### Over range", "",
          "A conversion that counts N - 1 or more of N clocks is OVER RANGE (the input is at "
          "or above full scale: the count saturates, it never falls).  After it, discard "
          "the next 16 clocks before counting again: the charge the excess input left on "
          "Cint makes the following clocks read high.", ""]
    if doc is None:
        return md + ["Not measured (run `vufemtoamp bench tile`).", ""]
    md += ["| corner | T (C) | input / own FS | count |", "|---|---|---|---|"]
    md += [f"| {r['corner']} | {r['temp_c']:g} | {r['multiple']:g} | {r['count']}/{r['cycles']} |"
           for r in doc["data"]["rows"]]
    r = doc["data"]["recovery"]
    md += ["", f"Recovery ({r['corner']} {r['temp_c']:g} C): after {r['burst']} clocks at 3 x FS, "
           f"1 nA counts {r['right_after']}/{r['cycles']} right after, {r['after_discard']}/"
           f"{r['cycles']} after {r['recover_clocks']} clocks discarded, {r['from_reset']}/"
           f"{r['cycles']} from reset.", ""]
    return md

