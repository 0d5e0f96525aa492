"""Width and spacing cases at each layer's rule, and one grid step past it (issue 36),
drawn with klayout.db into one GDS for the DRC gate test (tests/test_drc_gate.py).

For diff and tap (each in its implant) and every routing layer below (poly, li1,
met1 .. met5) the cell holds two items:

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
    width_id: str        # KLayout rule id of the minimum width (both decks unless fe_width_id)
    width_um: float
    space_id: str        # KLayout rule id (both decks) of the minimum spacing
    space_um: float
    magic_width: str     # the id Magic prints in parentheses
    magic_space: str
    wide_um: float       # width of each rectangle of a spacing item (>= width, < 3 um)
    implant: str = ""    # implant drawn around each item (diff: nsdm, tap: psdm)
    fe_width_id: str = ""  # the FEOL deck's width id where it differs from the mr deck's
    contacted: bool = False  # every piece carries a licon (a tap must: licon.16)

    def rule_id(self, kind: str, checker: str = "klayout_mr") -> str:
        if checker == "magic":
            return self.magic_width if kind == "width" else self.magic_space
        if checker == "klayout_fe" and kind == "width" and self.fe_width_id:
            return self.fe_width_id
        return self.width_id if kind == "width" else self.space_id

    def value_um(self, kind: str) -> float:
        return self.width_um if kind == "width" else self.space_um


# layer: KLayout width id / value, spacing id / value (both decks), Magic ids, `wide`
#   diff  difftap.1_a (fe difftap.1) 0.15  difftap.3 0.27  Magic (diff/tap.1) (diff/tap.3)
#   tap   difftap.1_c (fe difftap.1) 0.15  difftap.3 0.27  Magic (diff/tap.1) (diff/tap.3)
#   poly  poly.1a 0.15  poly.2 0.21   Magic (poly.1a) (poly.2)
#   li1   li.1    0.17  li.3   0.17   Magic (li.1)    (li.3)
#   met1  m1.1    0.14  m1.2   0.14   Magic (met1.1)  (met1.2)
#   met2  m2.1    0.14  m2.2   0.14   Magic (met2.1)  (met2.2)
#   met3  m3.1    0.30  m3.2   0.30   Magic (met3.1)  (met3.2)
#   met4  m4.1    0.30  m4.2   0.30   Magic (met4.1)  (met4.2)
#   met5  m5.1    1.60  m5.2   1.60   Magic (met5.1)  (met5.2)   (values from the decks)
# diff is n+ (in nsdm), tap p+ (in psdm): each item's implant encloses it by nsd.5a, one
# box over both rectangles of a spacing item (two would be closer than nsd.2).  The mr
# deck names the width of diff and of tap outside areaid:ce difftap.1_a and difftap.1_c,
# the FEOL deck both difftap.1 (tech.rule's); difftap.3 holds diff and tap alike.
# A tap must hold a licon (licon.16) and an n+ diff lie within 15 um of a contacted p-tap
# (Magic's LU.2): each tap piece carries a licon under an li1 pad, the width item's narrow
# tap is a finger on a PAD_NM square pad, and the tap row lies next to the diff row.  diff
# and tap share their rule ids in every checker, so GROUPS draws them past in two runs.
PAD_NM = 1000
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
    layer: LayerRules(layer, f"difftap.1_{x}", tech.rule("difftap.1"), "difftap.3",
                      tech.rule("difftap.3"), "diff/tap.1", "diff/tap.3", 1.0, imp,
                      "difftap.1", layer == "tap")
    for layer, x, imp in (("diff", "a", "nsdm"), ("tap", "c", "psdm"))}
RULES |= {
    layer: LayerRules(layer, wid, tech.rule(wid), sid, tech.rule(sid), mw, ms, wide)
    for layer, wid, sid, mw, ms, wide in _TABLE}
RULES["met5"] = LayerRules("met5", "m5.1", M5_WIDTH_UM, "m5.2", M5_SPACE_UM,
                           "met5.1", "met5.2", 2.0)
LAYERS = tuple(RULES)
ITEMS: tuple[tuple[str, str], ...] = tuple((l, k) for l in LAYERS for k in KINDS)
ALL_PAST = frozenset(ITEMS)
# the items drawn past together in one run: no rule id of any checker shared within a group
GROUPS: tuple[frozenset, ...] = (frozenset(i for i in ITEMS if i[0] != "tap"),
                                 frozenset(i for i in ITEMS if i[0] == "tap"))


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
    """Each item's rectangles (DBU boxes), by (layer, kind); a width item's first box is
    the one at (or past) the rule (a contacted layer's finger, then its pad)."""
    out = {}
    for row, layer in enumerate(LAYERS):
        y0 = row * PITCH_NM
        y1 = y0 + LONG_NM
        # width item: one rectangle in column 0 (contacted: a finger on a pad)
        w = drawn_nm(layer, "width", past)
        out[(layer, "width")] = ([kdb.Box(0, y0 + PAD_NM, w, y1), kdb.Box(0, y0, PAD_NM, y0 + PAD_NM)]
                                 if RULES[layer].contacted else [kdb.Box(0, y0, w, y1)])
        # spacing item: two wide rectangles in column 1, the gap between them
        x0, w = PITCH_NM, nm(RULES[layer].wide_um)
        gap = drawn_nm(layer, "spacing", past)
        out[(layer, "spacing")] = [kdb.Box(x0, y0, x0 + w, y1),
                                   kdb.Box(x0 + w + gap, y0, x0 + 2 * w + gap, y1)]
    return out


def contacts(past: frozenset | set = frozenset()) -> list[kdb.Box]:
    """The licon squares of the contacted layers' pieces (one at each wide box's centre)."""
    size = nm(tech.rule("licon.1"))
    out = []
    for (layer, _), boxes in item_boxes(past).items():
        if RULES[layer].contacted:
            for b in boxes:
                if min(b.width(), b.height()) >= PAD_NM:
                    c = b.center()
                    x, y = c.x - c.x % GRID_NM, c.y - c.y % GRID_NM
                    out.append(kdb.Box(x - size // 2 - 5, y - size // 2 - 5,
                                       x - size // 2 - 5 + size, y - size // 2 - 5 + size))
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
    enc = nm(tech.rule("nsd.5a"))
    for (layer, kind), boxes in item_boxes(past).items():
        li = ly.layer(*tech.LAYERS[layer])
        for b in boxes:
            assert all(v % GRID_NM == 0 for v in (b.left, b.bottom, b.right, b.top)), b
            top.shapes(li).insert(b)
        if RULES[layer].implant:
            top.shapes(ly.layer(*tech.LAYERS[RULES[layer].implant])).insert(
                item_bbox(layer, kind, past).enlarged(kdb.Vector(enc, enc)))
    li_enc = nm(tech.rule("li.5"))
    for c in contacts(past):
        top.shapes(ly.layer(*tech.LAYERS["licon1"])).insert(c)
        top.shapes(ly.layer(*tech.LAYERS["li1"])).insert(c.enlarged(kdb.Vector(li_enc, li_enc)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
