"""Hierarchical layout of a block made of sub-blocks: each part drawn by its own
generator, the parts placed in a two-row floorplan, the inter-part nets routed in
the channel between the rows.  blockgen.generate() calls this when the block's
layout hints say `hierarchical=True`.

    generate(block, hints) -> Layout              one flat cell named block.cell
    parts(block, hints) -> list[Part]             what gets drawn separately

Parts.  The block's top subcircuit is split into
  * one part per sub-block instance, a wrapper subcircuit holding just that
    instance on the block's nets (so device and net names are the flat ones);
  * the part holding the guarded node (hints.guard) also takes every top-level
    device with a drain, gate or source on that node: the node and all its wiring
    stay inside that part's guard ring (the ring is never opened or crossed by the
    node; its pin stays inside the ring, where the pad's top-metal drop lands);
  * one "glue" part: the remaining top-level devices, plus sub-blocks too small
    to earn a column of their own (fewer than SMALL_FRAC of the devices).
Every part is drawn by blockgen (flat) with the sub-block's own layout_hints() and
the block's hints that name its devices, for several row widths: each part thus
offers a set of shapes (width, height).  Its ports sit on its top edge.
The split is also tried with each pair of unguarded sub-blocks drawn flat as one
part (the tile's extractor and shift generators share their bias nets and pack
better together); the guarded part is never merged, so its ring stays small.

Floorplan.  Row A (bottom, pins up) and row B (top, mirrored upside down, pins
down) face one routing channel; every inter-part net is one met3 track there,
reached by met4 stubs continuing the parts' pin spines.  The block's ports run on
met4 spines from the channel to the top edge, between or beside the parts of row
B (the router keeps spines off the parts' met4).  Every split of the parts into
the two rows and every row height is estimated from the shapes; the best few are
routed for real and the smallest bounding box is kept.

The result is flattened into one cell: LVS compares plain kit devices (no black
box of own cells), with the block's ports as the only labels.

Why one file over 400 lines: part drawing, row placement and the inter-part
channel route are one algorithm over the same part list.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field, replace

from . import blockgen, channels
from .channels import Item, Stub
from .geom import Box, Layout, Pin
from .netlist import flat_devices

SMALL_FRAC = 0.05          # sub-blocks with fewer devices than this go into the glue part
PART_GAP = channels.ROW_GAP  # between neighbouring parts of a row (nwell.2a, hvi, implants)
ROW_MARGIN = 400           # part edge (met4 pin spines only near it) to a channel track
# row widths tried per part, times the square root of its own default area: 0.025 steps
# where the tile's parts pack (measured on the tile with the vrefp guard and the offset
# study's OTA: 0.1 steps 20,363 um2, 0.05 steps 20,037, 0.025 steps 19,403 um2; the
# layout takes 35 s instead of 16)
WIDTH_FACTORS = tuple(round(0.3 + 0.025 * k, 3) for k in range(17)) + (0.75, 0.8, 0.9, 1.0)
ROUTE_BEST = 40            # floorplans routed (quickly, parts as boxes) of those ranked by estimate
CHANNEL_TRACKS = 18        # the estimate's channel (the tile's routes in 19)


@dataclass(frozen=True)
class Part:
    """A wrapper subcircuit drawn as one flat cell (duck-types a Block for blockgen)."""
    name: str
    cell: str
    pins: tuple[str, ...]
    text: str
    hints: blockgen.LayoutHints
    insts: tuple[str, ...]          # instance names it holds (sub-blocks and devices)

    def spice(self) -> str:
        return self.text


@dataclass
class Shape:
    lay: Layout
    box: Box          # its bounding box

    @property
    def w(self) -> int:
        return self.box.w

    @property
    def h(self) -> int:
        return self.box.h


# --- splitting the block ------------------------------------------------------------

def _top_lines(spice: str, cell: str) -> list[str]:
    """Instance lines of `cell` (continuations joined, comments dropped)."""
    lines: list[str] = []
    inside = False
    for raw in spice.splitlines():
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            inside = s.split()[1] == cell
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not s or s[0] == "*":
            continue
        if s[0] == "+" and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    return lines


_PARAM = re.compile(r"^\w+=")


def _nets(line: str, sub_cells: set[str]) -> list[str]:
    tok = line.split()
    if tok[-1] in sub_cells:
        return tok[1:-1]
    pos = [t for t in tok[1:] if not _PARAM.match(t)]
    return pos[:-1]                 # the last positional token is the model


def _prefixed(h: blockgen.LayoutHints, inst: str, pinmap: dict[str, str]) -> blockgen.LayoutHints:
    """A sub-block's own hints in the wrapper's names."""
    def g(name: str) -> str:
        return f"{inst}/{name}"

    def n(net: str) -> str:
        return pinmap.get(net, f"{inst}/{net}")
    return blockgen.LayoutHints(
        centroid=tuple(replace(c, groups=tuple(map(g, c.groups)),
                               dummy=g(c.dummy) if c.dummy else None) for c in h.centroid),
        guard=(n(h.guard[0]), n(h.guard[1])) if h.guard else None,
        guard_kind=h.guard_kind,
        mim_pairs=tuple((g(a), g(b)) for a, b in h.mim_pairs),
        zone_nets=tuple(n(x) for x in h.zone_nets), zone_mim_edge_nm=h.zone_mim_edge_nm)


def parts(block, hints: blockgen.LayoutHints, glue_with: int | None = None,
          merge: tuple[str, ...] = ()) -> list[Part]:
    """The parts.  The glue is drawn flat together with the guarded part (the
    calibration path's switches sit next to the integrator node, and the guarded
    part's row leaves room) unless glue_with says otherwise: the k-th sub-block part,
    or -1 for a part of its own.  merge: sub-block instances drawn flat as one part."""
    spice = block.spice()
    kids = {c.cell: c for c in block.children()}
    lines = _top_lines(spice, block.cell)
    subs = [ln for ln in lines if ln.split()[-1] in kids]
    devs = [ln for ln in lines if ln.split()[-1] not in kids]
    nets_of = {ln: _nets(ln, set(kids)) for ln in lines}
    name_of = {ln: ln.split()[0] for ln in lines}
    subs_names = {name_of[ln] for ln in subs}
    count = {ln: len(flat_devices(spice, ln.split()[-1])) for ln in subs}
    total = sum(count.values()) + len(devs)
    node = hints.guard[0] if hints.guard else None

    groups: list[list[str]] = []
    glue: list[str] = []
    guarded: list[str] | None = None
    for ln in subs:
        if node is not None and node in nets_of[ln]:
            guarded = [ln]
            groups.append(guarded)
        elif count[ln] < SMALL_FRAC * total:
            glue.append(ln)
        else:
            groups.append([ln])
    for ln in devs:
        on_node = node is not None and node in _nets(ln, set())[:3]
        if on_node and guarded is not None:
            guarded.append(ln)
        else:
            glue.append(ln)
    together = [g for g in groups if g is not guarded and name_of[g[0]] in merge]
    if len(together) > 1:
        for g in together[1:]:
            together[0].extend(g)
            groups.remove(g)
    if glue:
        if glue_with is None and guarded is not None:
            glue_with = groups.index(guarded)
        if glue_with is not None and glue_with >= 0:
            groups[glue_with].extend(glue)
        else:
            groups.append(glue)

    ports = set(block.pins)
    out = []
    for k, grp in enumerate(groups):
        others = {n for g2 in groups if g2 is not grp for ln in g2 for n in nets_of[ln]}
        pins: list[str] = []
        for ln in grp:
            for n in nets_of[ln]:
                if (n in ports or n in others) and n not in pins:
                    pins.append(n)
        insts = tuple(name_of[ln] for ln in grp)
        h = blockgen.LayoutHints()
        for ln in grp:
            kid = kids.get(ln.split()[-1])
            kh = getattr(kid, "layout_hints", None) if kid is not None else None
            if callable(kh):
                pm = dict(zip(kid.pins, nets_of[ln]))
                sub = _prefixed(kh(), name_of[ln], pm)
                h = replace(h, centroid=h.centroid + sub.centroid,
                            mim_pairs=h.mim_pairs + sub.mim_pairs, guard=h.guard or sub.guard,
                            guard_kind=h.guard_kind if h.guard else sub.guard_kind,
                            zone_nets=h.zone_nets + sub.zone_nets,
                            zone_mim_edge_nm=h.zone_mim_edge_nm or sub.zone_mim_edge_nm)
        mine = tuple(i + "/" for i in insts)
        h = replace(h, centroid=h.centroid + tuple(c for c in hints.centroid
                                                  if all(g.startswith(mine) for g in c.groups)),
                    mim_pairs=h.mim_pairs + tuple(p for p in hints.mim_pairs
                                                  if p[0].startswith(mine)))
        if node is not None and any(node in nets_of[ln] for ln in grp):
            # the block's own guard (node, ring net and ring kind) on the guarded part
            h = replace(h, guard=hints.guard, guard_kind=hints.guard_kind)
        label = "glue" if grp is glue else "+".join(i for i in insts if i in subs_names) \
            or insts[0]
        cell = f"{block.cell}__{label.lower().replace('+', '_')}"
        text = spice + f".subckt {cell} {' '.join(pins)}\n" + "\n".join(grp) + \
            f"\n.ends {cell}\n"
        out.append(Part(label, cell, tuple(pins), text, h, insts))
    return out


# --- shapes of a part ---------------------------------------------------------------

def shapes(part: Part) -> list[Shape]:
    """The part drawn at several row widths; only shapes no other beats in both w and h."""
    got: dict[tuple[int, int], Shape] = {}
    for f in WIDTH_FACTORS:
        try:
            lay = blockgen._generate(part, part.hints, f)
        except blockgen.LayoutError:
            continue
        b = lay.bbox()
        got.setdefault((b.w, b.h), Shape(lay, b))
    if not got:
        # let the generator say why
        blockgen._generate(part, part.hints, 1.0)
    front = [s for s in got.values()
             if not any((o.w <= s.w and o.h <= s.h) and (o.w, o.h) != (s.w, s.h)
                        for o in got.values())]
    return sorted(front, key=lambda s: s.w)


# --- placing parts ------------------------------------------------------------------

def _put(dst: Layout, src: Layout, dx: int, dy: int, flip: bool) -> None:
    """Flatten src into dst at (dx, dy), mirrored upside down first when flip;
    its boundary is dropped (the top draws its own) and its pins are not kept."""
    def tr(b: Box) -> Box:
        return (Box(b.x0, -b.y1, b.x1, -b.y0) if flip else b).moved(dx, dy)
    for layer, boxes in src.shapes.items():
        if layer == "prbndry":
            continue
        for b in boxes:
            dst.rect(layer, tr(b))
    for d in src.devices:
        dst.devices.append(replace(d, gates=tuple(tr(g) for g in d.gates)))


def _row(name: str, placed: list[tuple[Part, Shape, int]], flip: bool,
         guard_node: str | None, light: bool = False) -> tuple[Item, list[Pin]]:
    """Parts at their x positions; pin edges aligned on the channel side (y = 0).
    light: each part drawn as its boundary box only (to size a floorplan quickly)."""
    lay = Layout(name)
    stubs: list[Stub] = []
    keep: list[tuple[int, int]] = []
    kept_pins: list[Pin] = []
    y_lo = y_hi = 0
    for part, sh, x in placed:
        b = sh.box
        dx = x - b.x0
        dy = b.y1 if flip else -b.y1
        if light:
            lay.rect("prbndry", Box(x, 0, x + b.w, b.h) if flip else Box(x, -b.h, x + b.w, 0))
        else:
            _put(lay, sh.lay, dx, dy, flip)
        y_lo, y_hi = (y_lo, max(y_hi, b.h)) if flip else (min(y_lo, -b.h), y_hi)
        keep.append((x, x + b.w))
        for p in sh.lay.pins:
            pb = (Box(p.box.x0, -p.box.y1, p.box.x1, -p.box.y0) if flip else p.box).moved(dx, dy)
            if p.name == guard_node:
                kept_pins.append(Pin(p.name, p.layer, pb))
                continue
            if p.layer != "met4":
                raise blockgen.LayoutError(f"{part.name}: pin {p.name} on {p.layer}, not met4")
            y = pb.y0 + pb.w // 2 if flip else pb.y1 - pb.w // 2
            stubs.append(Stub(p.name, pb.cx, y - y % 5, up=not flip, layer="met4", w=pb.w))
    return Item(lay, stubs, margin=ROW_MARGIN, met4=True, name=name, keepout=tuple(keep),
                height=(y_lo, y_hi)), kept_pins


def _xs(widths: list[int], total: int, spread: bool) -> list[int]:
    """Left edges of parts in a row: packed from the left, or the slack up to `total`
    shared out before, between and after them (columns for the port spines)."""
    slack = max(0, total - sum(widths) - PART_GAP * (len(widths) - 1))
    gap = slack // (len(widths) + 1) if spread else 0
    gap -= gap % 5
    xs, x = [], gap
    for w in widths:
        xs.append(x)
        x += w + PART_GAP + gap
    return xs


@dataclass(frozen=True)
class Plan:
    rows: tuple[tuple[tuple[int, int], ...], ...]   # per row: (part index, shape index)
    est_nm2: int


def _plans(ps: list[Part], sh: list[list[Shape]], n_ports: int) -> list[Plan]:
    """Every split into row A / row B and every row height, estimated."""
    chan = CHANNEL_TRACKS * channels.PITCH + 2 * ROW_MARGIN          # a typical channel's height
    spines = (n_ports + 2) * channels.PITCH               # port spines beside row B
    out: list[Plan] = []

    def fit(idx: tuple[int, ...], h: int):
        row, w = [], 0
        for i in idx:
            ok = [k for k, s in enumerate(sh[i]) if s.h <= h]
            if not ok:
                return None
            k = min(ok, key=lambda k: sh[i][k].w)
            row.append((i, k))
            w += sh[i][k].w + PART_GAP
        return tuple(row), w - PART_GAP
    n = len(ps)
    for mask in range(1 << n):
        a = tuple(i for i in range(n) if not mask >> i & 1)
        b = tuple(i for i in range(n) if mask >> i & 1)
        if not a:
            continue
        ha_set = sorted({s.h for i in a for s in sh[i]})
        hb_set = sorted({s.h for i in b for s in sh[i]}) if b else [0]
        for ha in ha_set:
            ra = fit(a, ha)
            if ra is None:
                continue
            for hb in hb_set:
                rb = fit(b, hb) if b else ((), -spines)
                if rb is None:
                    continue
                w = max(ra[1], rb[1] + spines)
                est = w * (ha + hb + chan + (channels.ROW_GAP if b else 0))
                out.append(Plan((ra[0], rb[0]) if b else (ra[0],), est))
    return sorted(out, key=lambda p: p.est_nm2)


def generate(block, hints: blockgen.LayoutHints, glue_with: int | None = None) -> Layout:
    """The block's flat layout from its parts (see the module docstring)."""
    node = hints.guard[0] if hints.guard else None
    n_ports = len([q for q in block.pins if q != node])
    cache: dict[Part, list[Shape]] = {}

    def shapes_of(p: Part) -> list[Shape]:
        if p not in cache:
            cache[p] = shapes(p)
        return cache[p]
    base = parts(block, hints, glue_with)
    # candidates: the parts as split, and each pair of unguarded sub-block parts drawn
    # flat together (two blocks sharing nets may pack better as one)
    free = [p.insts[0] for p in base if p.name != "glue" and not p.hints.guard]
    cands = [base] + [parts(block, hints, glue_with, merge=pair)
                      for pair in itertools.combinations(free, 2)] if len(base) > 2 else [base]
    best = None
    for ps in cands:
        sh = [shapes_of(p) for p in ps]
        for plan in _plans(ps, sh, n_ports)[:ROUTE_BEST]:
            for oa, ob, spread in _variants(plan, sh):
                rows = [oa] + ([ob] if ob else [])
                try:
                    lay, _ = _assemble(block, ps, sh, rows, spread, node, light=True)
                except ValueError:
                    continue
                b = _bbox(lay)
                if best is None or b.w * b.h < best[0]:
                    best = (b.w * b.h, ps, sh, rows, spread)
    if best is None:
        raise blockgen.LayoutError(f"{block.cell}: no floorplan could be routed")
    _, ps, sh, rows, spread = best
    lay, _ = _assemble(block, ps, sh, rows, spread, node)
    lay.rect("prbndry", _bbox(lay))
    return lay


def _variants(plan: Plan, sh: list[list[Shape]]):
    """Orders of the parts in each row and the two spreads of row B (rows of at most
    three parts: every order; longer rows: tallest first)."""
    def orders(row):
        if len(row) <= 3:
            return [list(o) for o in itertools.permutations(row)]
        return [sorted(row, key=lambda t: -sh[t[0]][t[1]].h)]
    row_a = orders(plan.rows[0])
    row_b = orders(plan.rows[1]) if len(plan.rows) > 1 else [None]
    for oa in row_a:
        for ob in row_b:
            for spread in ((False, True) if ob else (False,)):
                yield oa, ob, spread


def _bbox(lay: Layout) -> Box:
    bs = [b for v in lay.shapes.values() for b in v]
    return Box(min(b.x0 for b in bs), min(b.y0 for b in bs), max(b.x1 for b in bs),
               max(b.y1 for b in bs))


def _assemble(block, ps, sh, rows, spread: bool, node: str | None, light: bool = False
              ) -> tuple[Layout, channels.Routed]:
    width = max(sum(sh[i][k].w for i, k in row) + PART_GAP * (len(row) - 1) for row in rows)
    items, kept = [], []
    for r_, row in enumerate(rows):
        ws = [sh[i][k].w for i, k in row]
        xs = _xs(ws, width, spread and r_ == 1)
        it, kp = _row(f"row{r_}", [(ps[i], sh[i][k], x) for (i, k), x in zip(row, xs)],
                      r_ == 1, node, light)
        items.append(it)
        kept.append(kp)
    lay = Layout(block.cell)
    ports = tuple(p for p in block.pins if p != node)
    routed = channels.route(lay, items, ports)
    for i, kp in enumerate(kept):
        for p in kp:
            lay.pins.append(Pin(p.name, p.layer, p.box.moved(0, routed.item_dy[i])))
    return lay, routed

