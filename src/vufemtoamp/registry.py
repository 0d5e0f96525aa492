"""Which block answers which verb: 'module:function' strings, imported on use.

Blocks of the tile (brief): extractor, shift, splitter, mirror, modulator, and the
tile itself.  A verb/block pair absent here is reported as not built yet.
"""
from __future__ import annotations

import importlib
from typing import Callable

BLOCKS = ("extractor", "shift", "splitter", "mirror", "modulator", "tile")

# bench(corners: list[str], temps: list[float], short: bool, **extra) -> int
BENCH: dict[str, str] = {}
# mc(runs: int, seed: int, short: bool) -> int
MC: dict[str, str] = {}
# signoff(out: Path) -> int
SIGNOFF: dict[str, str] = {}
# gen(params: TileParams, out: Path) -> list[str] (files written)
GEN: dict[str, str] = {"tile": "vufemtoamp.gen:gen_tile"}


def resolve(table: dict[str, str], block: str) -> Callable | None:
    ref = table.get(block)
    if ref is None:
        return None
    mod, fn = ref.split(":")
    return getattr(importlib.import_module(mod), fn)

# Bias blocks (issue 3).
BENCH["extractor"] = "vufemtoamp.blocks.extractor_bench:bench"
MC["extractor"] = "vufemtoamp.blocks.extractor_bench:mc"
BENCH["splitter"] = "vufemtoamp.blocks.splitter_bench:bench"  # issue 4
MC["splitter"] = "vufemtoamp.blocks.splitter_bench:mc"  # issue 4
BENCH["mirror"] = "vufemtoamp.blocks.mirror_bench:bench"  # issue 4
MC["mirror"] = "vufemtoamp.blocks.mirror_bench:mc"  # issue 4
BENCH["shift"] = "vufemtoamp.blocks.shift_bench:bench"
BENCH["modulator"] = "vufemtoamp.blocks.modulator_bench:bench_modulator"  # issue 5
BENCH["tile"] = "vufemtoamp.blocks.tile_bench:bench"  # issue 5/7: whole-tile conversions, calibration tap, power, cal-path leakage
SIGNOFF["tile"] = "vufemtoamp.signoff.tile_flow:signoff_tile"  # issue 7
SIGNOFF["extractor"] = "vufemtoamp.signoff.flow:signoff_extractor"  # issue 6
SIGNOFF["shift"] = "vufemtoamp.signoff.flow:signoff_shift"  # issue 6
SIGNOFF["splitter"] = "vufemtoamp.signoff.flow:signoff_splitter"  # issue 6
SIGNOFF["mirror"] = "vufemtoamp.signoff.flow:signoff_mirror"  # issue 6
SIGNOFF["modulator"] = "vufemtoamp.signoff.flow:signoff_modulator"  # issue 6 (modulator_bench.post_layout)
