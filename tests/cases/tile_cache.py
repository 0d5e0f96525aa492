"""One tile layout for every xdist worker of a test run (a test helper).

Drawing the tile (layout/floorplan.py) takes tens of seconds; every worker would
draw the same one.  The first worker to ask draws it and pickles the Layout into
the run's shared temporary folder (under a file lock); the others load it and put it
into blockgen's per-process cache, so Tile().layout()/gds() return it unchanged.
"""
from __future__ import annotations

import fcntl
import os
import pickle
from pathlib import Path

from vufemtoamp.layout import blockgen
from vufemtoamp.blocks.tile.block import Tile


def shared_dir(tmp_path_factory) -> Path:
    """This run's folder shared by its xdist workers (this process's own otherwise)."""
    base = tmp_path_factory.getbasetemp()
    return (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "tile_layout"


def prime(shared: Path, tile: Tile | None = None) -> Tile:
    tile = tile or Tile()
    key = (type(tile), tile)
    if key in blockgen._CACHE:
        return tile
    shared.mkdir(parents=True, exist_ok=True)
    path = shared / "tile_layout.pickle"
    with open(shared / "tile_layout.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            lay = pickle.loads(path.read_bytes())
        else:
            lay = blockgen.generate(tile)
            path.write_bytes(pickle.dumps(lay))
    blockgen._CACHE[key] = lay
    return tile
