"""`vufemtoamp gen BLOCK`: a block's views (SPICE, GDS, LEF) from one parameter set.

A block whose Entry has its own `gen` (the tile: every block's views, the model JSON, the
datasheet) uses it; any other block writes its three views.  What cannot be drawn is said
clearly (a MISSING line), never replaced by a placeholder.
"""
from __future__ import annotations

import json
import sys
from dataclasses import asdict
from pathlib import Path

from . import registry
from .block import Block, LayoutNotReady
from .params import TileParams


def blocks_for(params: TileParams) -> dict[str, Block]:
    """Every discovered block built from the tile's parameters (each validates them)."""
    return {e.name: e.factory(params) for e in registry.entries()}


def write_views(b: Block, out: Path, header: str = "") -> tuple[list[str], list[str], Path | None]:
    """SPICE, xschem symbol, Verilog blackbox, GDS and LEF of one block into `out`:
    (written, missing, gds path).  The symbol and the Verilog take the SPICE pin order
    and the block's pin directions (tests/test_views.py holds the four views equal)."""
    from . import views
    written, missing = [], []
    (out / f"{b.cell}.spice").write_text(header + b.spice())
    dirs = b.pin_directions()
    (out / f"{b.cell}.sym").write_text(views.symbol(b.cell, list(b.pins), dirs))
    (out / f"{b.cell}.v").write_text(views.verilog(b.cell, list(b.pins), dirs))
    written += [f"{b.cell}.spice", f"{b.cell}.sym", f"{b.cell}.v"]
    try:
        gds = b.gds(out / f"{b.cell}.gds")
        written.append(f"{b.cell}.gds")
        (out / f"{b.cell}.lef").write_text(b.lef())
        written.append(f"{b.cell}.lef")
    except LayoutNotReady as e:
        missing.append(f"{b.name}: layout ({e})")
        gds = None
    return written, missing, gds


def report(name: str, written: list[str], missing: list[str], out: Path) -> None:
    lines = [f"# vufemtoamp gen {name}", "", "written:", *[f"  {w}" for w in written]]
    if missing:
        lines += ["", "MISSING (not built yet):", *[f"  {m}" for m in missing]]
    (out / "GEN_REPORT.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if missing:
        print(f"\nvufemtoamp gen {name}: {len(missing)} item(s) missing, see GEN_REPORT.txt",
              file=sys.stderr)


def gen_block(name: str, params: TileParams, out: Path, block: Block | None = None) -> list[str]:
    """The views of block `name` (the tile's own flow when its Entry has one)."""
    e = registry.get(name)
    if e.gen is not None:
        return e.gen(params, out)
    b = block or e.factory(params)
    (out / "params.json").write_text(json.dumps(asdict(b), indent=1, default=str) + "\n")
    written, missing, _ = write_views(b, out)
    report(name, ["params.json", *written], missing, out)
    return written
