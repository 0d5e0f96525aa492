"""Density test layouts (klayout.db): a 100 um square prBoundary with each level of
tech.DENSITY drawn to a chosen density, its area split into stripes over every layer the
level counts (drawn and fill), so a check that leaves out one of a level's layers reads it
low.  `outside=True` adds, on every layer, a square outside the prBoundary that the
density over the boundary must not count.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from vufemtoamp import tech

SIDE_UM = 100.0
DBU = 0.001


def draw(path: Path, densities: dict[str, float], cell: str = "dens",
         outside: bool = False) -> Path:
    """densities: level -> fraction of the prBoundary's area (every level of tech.DENSITY)."""
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(cell)
    side = round(SIDE_UM / DBU)
    top.shapes(ly.layer(*tech.LAYERS["prbndry"])).insert(kdb.Box(0, 0, side, side))
    for level, (_, _, layers) in tech.DENSITY.items():
        # the level's area as a band of full width, its height split over its layers
        h = round(densities[level] * side)
        cuts = [round(h * k / len(layers)) for k in range(len(layers) + 1)]
        for name, y0, y1 in zip(layers, cuts, cuts[1:]):
            li = ly.layer(*tech.LAYERS[name])
            if y1 > y0:
                top.shapes(li).insert(kdb.Box(0, y0, side, y1))
            if outside:
                top.shapes(li).insert(kdb.Box(-side, 0, -side // 2, side))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
