"""Width and spacing cases at each layer's rule, and one grid step past it (issue 36),
drawn with klayout.db into one GDS for the DRC gate test (tests/test_drc_gate.py).

For every routing layer below (poly, li1, met1 .. met5) the cell holds two items:

  width    one rectangle LONG um tall whose width is the layer's minimum width
           (at the rule) or one grid step (5 nm) narrower (past);
  spacing  two rectangles, each the layer's comfortable width `wide` and LONG um tall,
           side by side at exactly the minimum spacing (at the rule) or 5 nm closer
           (past).

Layers are rows PITCH um apart, the two kinds columns PITCH um apart, so no two items
interact.  Every rectangle is far above its layer's minimum area (li.6 0.0561,
m1.6 0.083, m2.6 0.0676, m3.6/m4.4a 0.24, m5.4 4.0 um2: the smallest drawn here is
poly 0.145 x 5 um) and narrower than 3 um, so the decks' wide-metal spacing rules
(KLayout m1.3ab .. m4.5ab: metal left after sizing by -1.5 um; Magic widespacing
3005 nm) never apply: each spacing item is held to the plain spacing rule only.
All coordinates are integers in DBU (1 nm) and multiples of 5 nm (the offgrid checks).

RULES records, per layer, the rule id and value of each kind in the kit's decks:
  klayout   $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc (klayout_mr) and
            sky130A.lydrc (klayout_fe): the same ids and values for these layers
            (e.g. `m3.width(0.3, euclidian).output("m3.1", ...)`);
  magic     $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, drc section: the id in
            parentheses at the end of the message Magic prints
            (e.g. `width allm3,m3fill 300 "Metal3 width < %d (met3.1)"`).
The values come from tech.rule() where the package has the rule; met5 is not in
tech.RULES (the package draws no met5), so its two values are the decks' own
(mr deck lines `m5.width(1.6, ...)`, `m5.space(1.6, ...)`; Magic `width allm5,m5fill
1600`, `spacing allm5 ... 1600`).  tests/test_drc_gate.py reads both decks and holds
every value here against them.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from vufemtoamp import tech

DBU = 0.001
GRID_NM = 5          # tech.GRID_UM
STEP_NM = GRID_NM    # "just past": one grid step under the rule
PITCH_NM = 10_000    # between items (rows and columns)
LONG_NM = 5_000      # length of every rectangle
KINDS = ("width", "spacing")
CELL = "drc_rule_cases"


@dataclass(frozen=True)
class LayerRules:
    layer: str           # tech.LAYERS name
    width_id: str        # KLayout rule id (both decks) of the minimum width
    width_um: float
    space_id: str        # KLayout rule id (both decks) of the minimum spacing
    space_um: float
    magic_width: str     # the id Magic prints in parentheses
    magic_space: str
    wide_um: float       # width of each rectangle of a spacing item (>= width, < 3 um)

    def rule_id(self, kind: str, checker: str = "klayout_mr") -> str:
        if checker == "magic":
            return self.magic_width if kind == "width" else self.magic_space
        return self.width_id if kind == "width" else self.space_id

    def value_um(self, kind: str) -> float:
        return self.width_um if kind == "width" else self.space_um


# layer: KLayout width id / value, spacing id / value (both decks), Magic ids, `wide`
#   poly  poly.1a 0.15  poly.2 0.21   Magic (poly.1a) (poly.2)
#   li1   li.1    0.17  li.3   0.17   Magic (li.1)    (li.3)
#   met1  m1.1    0.14  m1.2   0.14   Magic (met1.1)  (met1.2)
#   met2  m2.1    0.14  m2.2   0.14   Magic (met2.1)  (met2.2)
#   met3  m3.1    0.30  m3.2   0.30   Magic (met3.1)  (met3.2)
#   met4  m4.1    0.30  m4.2   0.30   Magic (met4.1)  (met4.2)
#   met5  m5.1    1.60  m5.2   1.60   Magic (met5.1)  (met5.2)   (values from the decks)
M5_WIDTH_UM = 1.6    # sky130A_mr.drc m5.1; sky130A.tech "width allm5,m5fill 1600"
M5_SPACE_UM = 1.6    # sky130A_mr.drc m5.2; sky130A.tech "spacing allm5 ... 1600"

# (layer, KLayout width id, spacing id, Magic width id, spacing id, `wide` um); the
# values are tech.rule()'s of the KLayout ids, met5's the decks' own (above)
_TABLE = (("poly", "poly.1a", "poly.2", "poly.1a", "poly.2", 1.0),
          ("li1", "li.1", "li.3", "li.1", "li.3", 1.0),
          ("met1", "m1.1", "m1.2", "met1.1", "met1.2", 1.0),
          ("met2", "m2.1", "m2.2", "met2.1", "met2.2", 1.0),
          ("met3", "m3.1", "m3.2", "met3.1", "met3.2", 1.0),
          ("met4", "m4.1", "m4.2", "met4.1", "met4.2", 1.0))
RULES: dict[str, LayerRules] = {
    layer: LayerRules(layer, wid, tech.rule(wid), sid, tech.rule(sid), mw, ms, wide)
    for layer, wid, sid, mw, ms, wide in _TABLE}
RULES["met5"] = LayerRules("met5", "m5.1", M5_WIDTH_UM, "m5.2", M5_SPACE_UM,
                           "met5.1", "met5.2", 2.0)
LAYERS = tuple(RULES)
ITEMS: tuple[tuple[str, str], ...] = tuple((l, k) for l in LAYERS for k in KINDS)
ALL_PAST = frozenset(ITEMS)


def nm(um: float) -> int:
    """um -> integer nm, refusing anything off the 5 nm grid."""
    v = round(um * 1000)
    if abs(um * 1000 - v) > 1e-6 or v % GRID_NM:
        raise ValueError(f"{um} um is not on the {GRID_NM} nm grid")
    return v


def drawn_nm(layer: str, kind: str, past: frozenset | set = frozenset()) -> int:
    """The drawn width or gap of an item: the rule, or one grid step under it if past."""
    return nm(RULES[layer].value_um(kind)) - (STEP_NM if (layer, kind) in past else 0)


def item_boxes(past: frozenset | set = frozenset()) -> dict[tuple[str, str], list[kdb.Box]]:
    """Each item's rectangles (DBU boxes), by (layer, kind)."""
    out = {}
    for row, layer in enumerate(LAYERS):
        y0 = row * PITCH_NM
        y1 = y0 + LONG_NM
        # width item: one rectangle in column 0
        out[(layer, "width")] = [kdb.Box(0, y0, drawn_nm(layer, "width", past), y1)]
        # spacing item: two wide rectangles in column 1, the gap between them
        x0, w = PITCH_NM, nm(RULES[layer].wide_um)
        gap = drawn_nm(layer, "spacing", past)
        out[(layer, "spacing")] = [kdb.Box(x0, y0, x0 + w, y1),
                                   kdb.Box(x0 + w + gap, y0, x0 + 2 * w + gap, y1)]
    return out


def item_bbox(layer: str, kind: str, past: frozenset | set = frozenset()) -> kdb.Box:
    """The bounding box of one item (DBU)."""
    bb = kdb.Box()
    for b in item_boxes(past)[(layer, kind)]:
        bb += b
    return bb


def draw(path: str | Path, past: frozenset | set = frozenset(), cell: str = CELL) -> Path:
    """Write one GDS with every item; the (layer, kind) pairs in `past` are drawn one
    grid step under their rule, all others exactly at it."""
    bad = set(past) - set(ITEMS)
    if bad:
        raise ValueError(f"unknown item(s) {sorted(bad)}: expected (layer, kind) in {ITEMS}")
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(cell)
    for (layer, _kind), boxes in item_boxes(past).items():
        li = ly.layer(*tech.LAYERS[layer])
        for b in boxes:
            assert all(v % GRID_NM == 0 for v in (b.left, b.bottom, b.right, b.top)), b
            top.shapes(li).insert(b)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
