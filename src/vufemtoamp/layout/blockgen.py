"""Netlist-driven layout of a whole block: GDS and LEF from the same `block.spice()`.

    generate(block, hints=None) -> Layout                 one flat cell named block.cell
    block_gds(block, path=None) -> Path                    what Block.gds() calls
    block_lef(block) -> str                                what Block.lef() calls
    area_um2(layout) -> float

Placement (bottom to top):
  guard zone   when hints.guard = (node, ring_net): every device with a terminal on
               the node (and the MIM pair holding it) inside an n+ guard ring held at
               ring_net; the node's wiring never leaves the ring (proved by
               layout.guard.guard_ring_check)
  MIM pairs    layout.mim.mim_pair (common-centroid unit-cap arrays)
  resistors    layout.res.string_item: p+ poly resistor units side by side, one row
               per hints.res_rows group list (the others one row per length and
               substrate net), a string in string order as a met1 serpentine
  centroid     hints.centroid groups: units of several devices dealt on a
               common-centroid grid (layout.array.common_centroid), one device row per
               grid row, tied-off dummies from the netlist at both row ends
  rows         every other device, one row per (model, body net): identical units side
               by side in netlist order, PMOS rows in one nwell each, thick-oxide rows
               in one hvi each
Devices of a kind are ordered by shared signal nets, and the rows by the nets they
share with their neighbours.  In a row, a unit is mirrored to abut its neighbour on
an equal net; equal-net S/D columns, gate bars and body bars of neighbours are joined
on met1, a source on the body net is tied into the tap bar and a diode's drain into
its gate bar, so a joined terminal needs one stub.
Routing: layout.channels (met2 stubs, one met3 track per net per channel, met4
spines, pins on the top edge).  Dummies (a MOS with every terminal on one net) are
drawn tied off.

Hints a block may give by defining `layout_hints()` -> LayoutHints.  The generator
draws the netlist and nothing else: a planted fault is an edit a test makes to a copy
of the GDS it wrote (tests/cases/plant.py).

Why one file over 400 lines: placement, routing hand-off, guard ring, MIM pairs, fill
hooks and the LEF/GDS writers share one Layout state and one sequence of passes; split,
each part would reach into the others' intermediate data.
"""
from __future__ import annotations

from collections import OrderedDict
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..devices import Mim, Mos
from . import channels
from .array import DUMMY, common_centroid
from .channels import Item, Stub, via1
from .geom import Box, Layout, r
from .guard import guard_ring, inner_reach_nm, outer_width_nm, ring_width_nm
from .mim import mim_pair
from .mos import style, unit
from .netlist import FlatDevice, NetlistError, flat_devices
from .res import pitch_nm as res_pitch_nm
from .res import string_item

UNIT_GAP = 800          # diff to diff between units of a row (lvtn, implants, body stub)
UNIT_GAP_THICK = 1200   # thick oxide: hvntm.2 0.7 um between the units' hvntm
BODY_X = 400            # body via centre, right of the unit's diffusion
ZONE_MARGIN = 1000      # guard ring inner edge to anything inside it
ROW_MARGIN_MIN = 50     # a device row's box to the nearest track edge (met3 only: no rule)


@dataclass(frozen=True)
class Centroid:
    """Units of `groups` (device group names, see FlatDevice.group) on one
    common-centroid grid; `dummy` names a group of dummy devices in the netlist
    that fills empty cells and the ends of every grid row."""
    groups: tuple[str, ...]
    dummy: str | None = None
    cols: int | None = None


@dataclass(frozen=True)
class LayoutHints:
    centroid: tuple[Centroid, ...] = ()
    guard: tuple[str, str] | None = None            # (node net, ring net)
    # the guard ring's kind (layout.guard.KINDS): "ndiff" (n+ diffusion in the substrate)
    # or "ntap" (n+ tap in its own nwell ring: the ring and the node's wells at one level)
    guard_kind: str = "ndiff"
    # internal nets kept inside the guard ring with the node: every device on one of
    # them is drawn in the zone, so the net never reaches a spine beside a far net
    # (the packet node p of the modulator: its parasitics are part of the packet)
    zone_nets: tuple[str, ...] = ()
    mim_pairs: tuple[tuple[str, str], ...] = ()     # MIM group pairs; others paired in order
    # nm between a MIM pair's channel tracks and the plates beside them (layout.mim
    # mim_pair edge_sp) for the pairs inside the guard zone: the modulator's packet node
    # p (Cref's top plate tracks) against vo (Cint's bottom plates), issue 32
    zone_mim_edge_nm: int | None = None
    # poly resistor groups drawn as one row each (a divider string with its dummies);
    # resistors not named here: one row per (length, substrate net)
    res_rows: tuple[tuple[str, ...], ...] = ()
    row_width_um: float | None = None
    # sub-blocks drawn each by itself and placed as parts (layout/floorplan.py)
    hierarchical: bool = False


class LayoutError(ValueError):
    """The generator cannot draw this block (the message says why)."""


# --- device rows ----------------------------------------------------------------

@lru_cache(maxsize=64)
def _unit(mos: Mos) -> Layout:
    return unit(mos.scaled(1), tap=True)


def _bb(boxes) -> Box:
    out = boxes[0]
    for b in boxes[1:]:
        out = out.union(b)
    return out


def _kind(d: FlatDevice) -> tuple:
    st = style(d.model)
    return (2 if st.pmos else 1 if st.thick else 0, d.model, d.net["b"])


def device_row(slots: list[FlatDevice | None], name: str, pitch_mos: Mos | None = None) -> Item:
    """Units side by side (None: an empty slot of pitch_mos's width); stubs per terminal.

    A unit is mirrored when that puts its end column on the net of its left
    neighbour's end column; neighbours' equal-net end columns, gate bars and body
    bars are then joined on met1 across the gap, and a joined terminal offers one
    stub per member (the router draws the one nearest its net's spine).  A stub
    may run up or down when no other net's stub of the row is within CONFLICT_DX.
    """
    lay = Layout(name)
    models = {d.model for d in slots if d}
    if len(models) != 1:
        raise LayoutError(f"row {name}: expected one model, got {sorted(models)}")
    st = style(next(iter(models)))
    gap = UNIT_GAP_THICK if st.thick else UNIT_GAP
    pins: list[tuple[str, int, int, bool]] = []       # (net, x, y, up) one per terminal pin
    parent: list[int] = []

    def pin(net: str, x: int, y: int, up: bool) -> int:
        pins.append((net, x - x % 5, y - y % 5, up))
        parent.append(len(parent))
        return len(pins) - 1

    def find(k: int) -> int:
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    def join(a: int, b: int, layer_box: Box | None) -> None:
        if layer_box is not None:
            lay.rect("met1", layer_box)
        parent[find(a)] = find(b)

    def link(a: Box, b: Box) -> Box | None:
        """A met1 bridge from a (left) to b (right), only between equal heights (a
        partial overlap would leave notches beside the via pads)."""
        if (a.y0, a.y1) != (b.y0, b.y1) or b.x0 <= a.x1:
            return None
        return Box(a.x1, a.y0, b.x0, a.y1)

    x = 0
    prev = None          # (device, right column (net, box, pin), gate (box, pin), body (box, pin))
    for d in slots:
        mos = d.mos if d else pitch_mos
        u = _unit(mos)
        diff = u.shapes["diff"][0]
        if d is None:
            x += diff.w + gap
            prev = None
            continue
        net = d.net
        cols = sorted(((b.x0, term) for term in ("s", "d") for _, b in u.terms.get(term, [])))
        mirror = (prev is not None and not d.dummy and not prev[0].dummy
                  and net[cols[0][1]] != prev[1][0] and net[cols[-1][1]] == prev[1][0])
        dx = x + diff.x1 if mirror else x - diff.x0

        def tr(b: Box) -> Box:
            return (b.mirrored_x() if mirror else b).moved(dx, 0)
        lay.place(u, dx, 0, mirror=mirror)
        pdiff = tr(diff)
        x = pdiff.x1 + gap
        if d.dummy:
            lay.devices[-1] = replace(lay.devices[-1], dummy=True)
        t = {k: sorted((tr(b) for _, b in v), key=lambda b: b.x0) for k, v in u.terms.items()}
        (bar,) = t["b"]
        (g,) = t["g"]
        # body: tap bar extended right to a via just past the diffusion
        xb = pdiff.x1 + BODY_X
        body_bar = lay.rect("met1", Box(bar.x0, bar.y0, xb + 160, bar.y1))
        pb = pin(net["b"], xb, bar.cy, True)
        if prev is not None and prev[3][0] is not None and prev[0].net["b"] == net["b"]:
            lk = link(prev[3][0], body_bar)
            if lk is not None:
                join(prev[3][1], pb, lk)
        if d.dummy:
            # gate, sources and drains onto the body: one met1 plate over the unit
            cs = t["s"] + t.get("d", [])
            lay.rect("met1", Box(min(c.x0 for c in cs + [g]), g.y0,
                                 max(c.x1 for c in cs + [g]), bar.y1))
            prev = (d, (net["b"], None, None), (None, None), (body_bar, pb))
            continue
        colpins = []
        for c in sorted(t["s"] + t.get("d", []), key=lambda b: b.x0):
            term = "s" if c in t["s"] else "d"
            colpins.append((net[term], c, pin(net[term], c.cx, c.cy, True)))
        pg = pin(net["g"], g.cx, g.y1 - 160, False)
        for cn, c, cp in colpins:
            if cn == net["b"] and c.y1 < bar.y0:
                # a source (or drain) on the body net: its column runs up into the tap bar
                join(cp, pb, Box(c.x0, c.y1, c.x1, bar.y1))
                join(cp, pb, Box(min(c.x0, bar.x0), bar.y0, max(c.x1, bar.x1), bar.y1))
            elif cn == net["g"] and g.y1 < c.y0:
                # diode connection: the column runs down into the gate bar
                join(cp, pg, Box(c.x0, g.y0, c.x1, c.y0))
                join(cp, pg, Box(min(g.x0, c.x0), g.y0, max(g.x1, c.x1), g.y1))
        if prev is not None and not prev[0].dummy:
            pn, pc, pp = prev[1]
            if pn == colpins[0][0]:
                lk = link(pc, colpins[0][1])
                if lk is not None:
                    join(pp, colpins[0][2], lk)
            if prev[0].net["g"] == net["g"]:
                lk = link(prev[2][0], g)
                if lk is not None:
                    join(prev[2][1], pg, lk)
        prev = (d, colpins[-1], (g, pg), (body_bar, pb))
    # stubs: a lone pin is drawn here; a joined terminal offers each member
    comp: dict[int, list[int]] = {}
    for k in range(len(pins)):
        comp.setdefault(find(k), []).append(k)
    alt_of = {}
    for n_, ks in enumerate(sorted(comp.values())):
        if len(ks) > 1:
            for k in ks:
                alt_of[k] = n_ + 1
    stubs: list[Stub] = []
    for k, (net, px, py, up) in enumerate(pins):
        flex = all(abs(px - qx) >= channels.CONFLICT_DX
                   for qn, qx, _, _ in pins if qn != net)
        alt = alt_of.get(k, 0)
        if not alt:
            via1(lay, px, py)
        stubs.append(Stub(net, px, py, up=up, flex=flex, alt=alt, pad=bool(alt)))
    # an alternative group runs one way: flexible only if all its members are
    grp_flex: dict[int, bool] = {}
    for s in stubs:
        if s.alt:
            grp_flex[s.alt] = grp_flex.get(s.alt, True) and s.flex
    stubs = [replace(s, flex=grp_flex[s.alt]) if s.alt else s for s in stubs]
    # merged wells/markers: one nwell (PMOS) or hvi (thick) over the row
    for layer in ("nwell", "hvi"):
        if lay.shapes.get(layer):
            lay.rect(layer, _bb(lay.shapes[layer]))
    # tracks may come as close as met2 spacing allows between a track's via2 pad and
    # the row's via1 pads (the row holds no met3; FEOL spacing is channels.ROW_GAP)
    box = lay.bbox()
    pad = r("via.1a") // 2 + r("via.5a")
    need = max(max(py + pad for _, _, py, _ in pins) - box.y1,
               box.y0 - min(py - pad for _, _, py, _ in pins))
    margin = max(ROW_MARGIN_MIN, need + r("m2.2") + channels.VIA2_PAD // 2 - channels.HALF)
    return Item(lay, stubs, margin=margin + (-margin) % 5, name=name)


def _fill_rows(devs: list[FlatDevice], width_nm: int, name: str) -> list[Item]:
    """Devices of one kind into rows no wider than width_nm (a group stays together
    when it fits)."""
    rows: list[list[FlatDevice]] = []
    cur: list[FlatDevice] = []
    cur_w = 0
    groups: OrderedDict[str, list[FlatDevice]] = OrderedDict()
    for d in devs:
        groups.setdefault(d.group, []).append(d)
    st = style(devs[0].model)
    gap = UNIT_GAP_THICK if st.thick else UNIT_GAP
    for gdevs in groups.values():
        w_g = sum(_unit(d.mos).shapes["diff"][0].w + gap for d in gdevs)
        if cur and cur_w + w_g > width_nm:
            rows.append(cur)
            cur, cur_w = [], 0
        for d in gdevs:
            w = _unit(d.mos).shapes["diff"][0].w + gap
            if cur and cur_w + w > width_nm:
                rows.append(cur)
                cur, cur_w = [], 0
            cur.append(d)
            cur_w += w
    if cur:
        rows.append(cur)
    return [device_row(rw, f"{name}{i}") for i, rw in enumerate(rows)]


def _centroid_rows(c: Centroid, by_group: dict[str, list[FlatDevice]], used: set[str],
                   width_nm: int) -> list[Item]:
    units = {g: list(by_group.get(g, [])) for g in c.groups}
    empty = [g for g, v in units.items() if not v]
    if empty:
        raise LayoutError(f"centroid groups {empty} are not in the netlist")
    allu = [d for v in units.values() for d in v]
    if len({(d.mos.scaled(1), d.net["b"]) for d in allu}) != 1:
        raise LayoutError(f"centroid {c.groups}: units differ in size, model or body net")
    m = allu[0].mos
    pitch = _unit(m).shapes["diff"][0].w + (UNIT_GAP_THICK if style(m.model).thick else UNIT_GAP)
    n = len(allu)
    cols = c.cols or max(1, min(n, width_nm // pitch))
    grid = common_centroid({g: len(v) for g, v in units.items()}, cols=cols)
    dummies = list(by_group.get(c.dummy, [])) if c.dummy else []
    if c.dummy and (not dummies or any(not d.dummy or d.mos.scaled(1) != m for d in dummies)):
        raise LayoutError(f"centroid dummy group '{c.dummy}': expected tied-off copies of the unit")
    need = sum(row.count(DUMMY) for row in grid) + 2 * len(grid)
    if c.dummy and len(dummies) < need:
        raise LayoutError(f"centroid {c.groups}: {len(dummies)} dummies in the netlist, "
                          f"the {len(grid)}x{len(grid[0])} grid needs {need}")
    items = []
    for i, row in enumerate(grid):
        slots: list[FlatDevice | None] = []
        if c.dummy:
            slots.append(dummies.pop())
        for cell in row:
            if cell == DUMMY:
                slots.append(dummies.pop() if c.dummy else None)
            else:
                slots.append(units[cell].pop(0))
        if c.dummy:
            slots.append(dummies.pop())
        items.append(device_row(slots, f"cc{i}_", pitch_mos=m))
    for d in allu:
        used.add(d.name)
    if c.dummy:
        used.update(d.name for d in by_group[c.dummy] if d not in dummies)
    return items


# --- placement: connectivity order ------------------------------------------------

FANOUT_MAX = 12         # nets on more terminals (supplies, biases) do not steer placement
RECENT = (4, 3, 2, 1)   # weights of the last atoms placed when choosing the next


def _weights(devs: list[FlatDevice]) -> dict[str, int]:
    fan: dict[str, int] = {}
    for d in devs:
        for t, n in d.nets:
            fan[n] = fan.get(n, 0) + 1
    return {n: int(k <= FANOUT_MAX) for n, k in fan.items()}


def _connectivity_order(devs: list[FlatDevice], wt: dict[str, int]) -> list[FlatDevice]:
    """Groups (parallel units stay together) in a chain where each follows the groups
    it shares the most signal nets with; netlist order breaks ties."""
    groups: OrderedDict[str, list[FlatDevice]] = OrderedDict()
    for d in devs:
        groups.setdefault(d.group, []).append(d)
    atoms = list(groups.values())
    nets = [{n for d in a for t, n in d.nets if t != "b" and wt.get(n)} for a in atoms]
    left = list(range(len(atoms)))
    chain: list[int] = []
    while left:
        best, score = left[0], 0
        for k in left:
            sc = sum(w * len(nets[k] & nets[chain[-1 - j]])
                     for j, w in enumerate(RECENT) if j < len(chain))
            if sc > score:
                best, score = k, sc
        chain.append(best)
        left.remove(best)
    return [d for k in chain for d in atoms[k]]


def _row_nets(it: Item) -> set[str]:
    return {s.net for s in it.stubs}


def _order_rows(fixed: list[Item], rows: list[Item], wt: dict[str, int]) -> list[Item]:
    """Rows in the order that shares the most nets between neighbours (a net on both
    sides of a channel needs one track there, not two, and maybe no spine):
    greedy from the last fixed item, then segment reversals while they gain."""
    if len(rows) < 2:
        return rows
    nets = [_row_nets(it) for it in rows]
    anchor = _row_nets(fixed[-1]) if fixed else set()

    def share(a: set, b: set) -> int:
        return sum(1 + wt.get(n, 0) for n in a & b)
    # every pair's share once (the reversals below re-read them ~10^5 times per tile)
    n = len(rows)
    pair = [[share(nets[a], nets[b]) for b in range(n)] for a in range(n)]
    from_anchor = [share(anchor, nets[j]) for j in range(n)]
    left = list(range(n))
    path: list[int] = []
    prev: int | None = None
    while left:
        k = max(left, key=lambda j: (from_anchor[j] if prev is None else pair[prev][j], -j))
        path.append(k)
        left.remove(k)
        prev = k

    def total(p: list[int]) -> int:
        s = from_anchor[p[0]] if fixed else 0
        return s + sum(pair[a][b] for a, b in zip(p, p[1:]))
    best = total(path)
    for _ in range(8):
        improved = False
        for i in range(len(path)):
            for j in range(i + 1, len(path)):
                cand = path[:i] + path[i:j + 1][::-1] + path[j + 1:]
                t = total(cand)
                if t > best:
                    path, best, improved = cand, t, True
        if not improved:
            break
    return [rows[k] for k in path]


# --- MIM pairs --------------------------------------------------------------------

def mim_item(a: list[FlatDevice], b: list[FlatDevice], name: str,
             edge_nm: int | None = None) -> Item:
    """mim_pair of two MIM groups; its four spine pins become stubs down."""
    from .mim import TRACK_SP
    ua, ub = a[0].mim, b[0].mim
    lay = mim_pair(Mim(ua.w, ua.l, len(a)), Mim(ub.w, ub.l, len(b)), names=("ca", "cb"),
                   name=name, edge_sp=edge_nm or TRACK_SP)
    stubs = []
    for p in lay.pins:
        grp, term = p.name.split("_")
        net = (a if grp == "ca" else b)[0].net[term]
        for d in (a if grp == "ca" else b):
            if d.net[term] != net:
                raise LayoutError(f"MIM {d.name}: units of one group on different nets")
        stubs.append(Stub(net, p.box.cx - p.box.cx % 5, p.box.y0 + channels.STUB_W[p.layer] // 2,
                          up=False, layer=p.layer))
    lay.pins = []
    return Item(lay, stubs, margin=r("capm.2b") + 100, met4=True, name=name)


def _mim_pairs(mims: list[FlatDevice], hints: LayoutHints) -> list[tuple[list, list]]:
    groups: OrderedDict[str, list[FlatDevice]] = OrderedDict()
    for d in mims:
        groups.setdefault(d.group, []).append(d)
    pairs = []
    for ga, gb in hints.mim_pairs:
        if ga not in groups or gb not in groups:
            raise LayoutError(f"MIM pair ({ga}, {gb}) not in the netlist")
        pairs.append((groups.pop(ga), groups.pop(gb)))
    rest = list(groups.values())
    while rest:
        a = rest.pop(0)
        mate = next((g for g in rest if (g[0].mim.w, g[0].mim.l) == (a[0].mim.w, a[0].mim.l)), None)
        if mate is not None:
            rest.remove(mate)
            pairs.append((a, mate))
        elif len(a) >= 2:
            # a lone group: its two halves as the pair (same nets on both sides)
            pairs.append((a[: len(a) // 2], a[len(a) // 2:]))
        else:
            raise LayoutError(f"MIM {a[0].name}: a single unit with no partner of its size")
    return pairs


# --- poly resistors ---------------------------------------------------------------

def _res_items(ress: list[FlatDevice], devs: list[FlatDevice], ports: tuple[str, ...],
               sub_net: str | None, hints: LayoutHints) -> list[Item]:
    """One item per hints.res_rows entry, then one per (length, substrate net)."""
    if not ress:
        return []
    bad = sorted({d.net["sub"] for d in ress} - {sub_net})
    if bad:
        raise LayoutError(f"poly resistors with the substrate terminal on {bad}: the "
                          f"generator draws them over the p substrate ({sub_net})")
    by_group: OrderedDict[str, list[FlatDevice]] = OrderedDict()
    for d in ress:
        by_group.setdefault(d.group, []).append(d)
    rows: list[list[FlatDevice]] = []
    for names in hints.res_rows:
        missing = [g for g in names if g not in by_group]
        if missing:
            raise LayoutError(f"resistor row {names}: groups {missing} not in the netlist")
        rows.append([d for g in names for d in by_group.pop(g)])
    rest: OrderedDict[tuple, list[FlatDevice]] = OrderedDict()
    for ds in by_group.values():
        for d in ds:
            rest.setdefault((d.res.l, d.net["sub"]), []).append(d)
    rows += list(rest.values())
    items = []
    # no NMOS: nothing else ties the substrate, each row draws its own p+ tap
    tap = not any(d.mos and d.mos.kind.polarity == "n" for d in devs)
    for k, row in enumerate(rows):
        names = {d.name for d in row}
        external = set(ports) | {n for d in devs if d.name not in names
                                 for t, n in d.nets}
        try:
            items.append(string_item(row, external, f"res{k}", tap=tap))
        except ValueError as e:
            raise LayoutError(str(e)) from e
    return items


# --- the block --------------------------------------------------------------------

RING_GAP = 800          # n+ guard ring to the p+ substrate ring around it


def ring_geometry(kind: str) -> tuple[int, int, int]:
    """(zone margin, ring gap, extra) in nm for a guard ring of `kind`: the ring's inner
    edge to anything inside it, the guard ring to the p+ substrate ring, and the extra
    space between the ring and the zone's first/last item.  An ntap ring's nwell keeps
    nwell.2a from every other well inside the zone and outside the p+ ring."""
    if kind == "ntap":
        keep = inner_reach_nm(kind) + r("nwell.2a")
        keep += (-keep) % 10
        gap = outer_width_nm(kind) - ring_width_nm(kind) + r("nwell.2a")
        gap += (-gap) % 10
        return keep, gap, keep
    return ZONE_MARGIN, RING_GAP, 0


def _ring_item(name: str, kind: str = "ndiff", top: bool = False) -> Item:
    """One side of the two rings (guard inside, p+ substrate tap outside): a
    placeholder of their height in the stack; the rings are drawn after routing.
    extra (ntap) is the zone side's keep-out: above the bottom ring, below the top one."""
    _, gap, extra = ring_geometry(kind)
    h = ring_width_nm(kind) + gap + ring_width_nm("ptap") + extra
    return Item(Layout(name), height=(0, h), name=name)


# Row widths tried (times the square-root area estimate) when no hint fixes it: the
# lanes, not the devices, set the area, so the smallest result is kept, unless it is
# more than MAX_ASPECT times taller than wide.
WIDTH_TRIES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4)
MAX_ASPECT = 2.5


def generate(block, hints: LayoutHints | None = None) -> Layout:
    """The block's flat layout, from block.spice() and block.pins alone."""
    if hints is None:
        h = getattr(block, "layout_hints", None)
        hints = h() if callable(h) else LayoutHints()
    if hints.hierarchical:
        from . import floorplan
        return floorplan.generate(block, hints)
    if hints.row_width_um:
        return _generate(block, hints, None)
    best = None
    for f in WIDTH_TRIES:
        lay = _generate(block, hints, f)
        b = lay.bbox()
        key = (b.h > MAX_ASPECT * b.w, b.w * b.h)
        if best is None or key < best[0]:
            best = (key, lay)
    return best[1]


def _generate(block, hints: LayoutHints, width_factor: float | None) -> Layout:
    try:
        devs = flat_devices(block.spice(), block.cell)
    except NetlistError as e:
        raise LayoutError(f"{block.cell}: {e}") from e
    ports = tuple(block.pins)

    mos = [d for d in devs if d.mos]
    mims = [d for d in devs if d.mim]
    ress = [d for d in devs if d.res]
    nbody = {d.net["b"] for d in mos if d.mos.kind.polarity == "n"}
    if len(nbody) > 1:
        raise LayoutError(f"{block.cell}: NMOS bodies on {sorted(nbody)}: one p substrate "
                          "(no deep nwell drawn)")
    sub_net = next(iter(nbody)) if nbody else ("vss" if "vss" in ports else None)
    by_group: dict[str, list[FlatDevice]] = {}
    for d in devs:
        by_group.setdefault(d.group, []).append(d)

    # row width: about square overall
    def upitch(d):
        g = UNIT_GAP_THICK if style(d.model).thick else UNIT_GAP
        return _unit(d.mos).shapes["diff"][0].w + g
    est = sum(upitch(d) * (_unit(d.mos).bbox().h + 4000) for d in mos)
    est += sum(d.mim.w * d.mim.l * 2.2e6 for d in mims)
    est += sum(res_pitch_nm() * (d.res.l + 6) * 1000 for d in ress)
    width = round(hints.row_width_um * 1000) if hints.row_width_um else \
        int(np.sqrt(est) * width_factor)
    width = max(width, max(upitch(d) for d in mos) if mos else 0)
    width = max(width, (len(ress) + 1) * res_pitch_nm() if ress else 0)

    used: set[str] = set()
    items: list[Item] = []
    pairs = _mim_pairs(mims, hints)
    zone_items: list[Item] = []
    if hints.guard:
        node, ring_net = hints.guard
        if ring_net not in ports or sub_net is None:
            raise LayoutError(f"guard ring net '{ring_net}' is not a port, or no substrate net")
        zpairs = [p for p in pairs if any(node in d.net.values() for d in p[0] + p[1])]
        for p in zpairs:
            pairs.remove(p)
        near = (node, *hints.zone_nets)
        zdev = [d for d in mos if any(n in near for n in (d.net["d"], d.net["g"], d.net["s"]))]
        if node in {d.net["b"] for d in mos}:
            raise LayoutError(f"guarded node '{node}' is a body net")
        kinds: OrderedDict[tuple, list] = OrderedDict()
        for d in sorted(zdev, key=_kind):
            kinds.setdefault(_kind(d), []).append(d)
        for k, ds in kinds.items():
            zone_items += _fill_rows(ds, width, f"z{k[0]}_")
        used.update(d.name for d in zdev)
        # the MIMs on top: their stubs come down, so the node's spine need not cross them
        for k, (a, b) in enumerate(zpairs):
            zone_items.append(mim_item(a, b, f"zmim{k}", hints.zone_mim_edge_nm))
        if not zone_items:
            raise LayoutError(f"guarded node '{node}' has no device")
        for it in zone_items:
            it.zone = True
    for k, (a, b) in enumerate(pairs):
        items.append(mim_item(a, b, f"mim{k}"))
    items += _res_items(ress, devs, ports, sub_net, hints)
    for c in hints.centroid:
        items += _centroid_rows(c, by_group, used, width)
    rest = [d for d in mos if d.name not in used]
    kinds = OrderedDict()
    for d in sorted(rest, key=_kind):       # stable: netlist order inside a kind
        kinds.setdefault(_kind(d), []).append(d)
    wt = _weights(mos)
    rows = []
    for k, ds in kinds.items():
        rows += _fill_rows(_connectivity_order(ds, wt), width, f"r{k[0]}_")
    items += _order_rows(items, rows, wt)

    zone_x = None
    ring_lo = ring_hi = None
    if zone_items:
        xs = [it.xbox() for it in zone_items]
        # two spare spine columns on the right, inside the ring, for the node's spine
        zone_x = (min(x[0] for x in xs), max(x[1] for x in xs) + 2 * channels.PITCH)
        gk = hints.guard_kind
        margin, gap, extra = ring_geometry(gk)
        ring_lo, ring_hi = _ring_item("ring_bot", gk), _ring_item("ring_top", gk, top=True)
        ring_lo.zone = ring_hi.zone = True
        wn, wp = ring_width_nm(gk), ring_width_nm("ptap")
        # stubs down from the rings' bottom sides: p+ ring (outer) to the substrate
        # net, guard ring to ring_net; the guard's stub crosses the p+ ring on met2
        xn = zone_x[0] - margin - wn + 600
        xp = xn - gap - wp
        ring_lo.stubs += [Stub(hints.guard[1], xn, wp + gap + wn // 2, up=False),
                          Stub(sub_net, xp, wp // 2, up=False)]
        items = [ring_lo, *zone_items, ring_hi, *items]

    lay = Layout(block.cell)
    routed = channels.route(lay, items, ports, guarded=hints.guard[0] if hints.guard else None,
                            zone_x=zone_x)
    if zone_items:
        i_lo, i_hi = items.index(ring_lo), items.index(ring_hi)
        inner = Box(zone_x[0] - margin, routed.item_dy[i_lo] + wp + gap + wn,
                    zone_x[1] + margin, routed.item_dy[i_hi] + extra)
        lay.place(guard_ring(inner, hints.guard[1], kind=gk), prefix="ring.")
        lay.place(guard_ring(inner.grow(wn + gap), sub_net, kind="ptap"), prefix="sub.")
        for st in ring_lo.stubs:
            via1(lay, st.x, routed.item_dy[i_lo] + st.y)
    bb = lay.bbox()
    lay.rect("prbndry", bb)
    return lay


def area_um2(lay: Layout) -> float:
    b = lay.bbox()
    return b.w * b.h / 1e6


# --- what Block.gds() / Block.lef() call -----------------------------------------

_CACHE: OrderedDict = OrderedDict()


def layout_of(block) -> Layout:
    """generate(block), cached per (equal) parameter set: gds() and lef() share it."""
    try:
        key = (type(block), block)
        hash(key)
    except TypeError:
        return generate(block)
    if key not in _CACHE:
        _CACHE[key] = generate(block)
        while len(_CACHE) > 8:
            _CACHE.popitem(last=False)
    return _CACHE[key]


def block_gds(block, path=None) -> Path:
    from ..results import build_dir
    path = Path(path) if path else build_dir() / "layout" / f"{block.cell}.gds"
    return layout_of(block).gds(path)


def block_lef(block) -> str:
    from .lef import lef
    return lef(layout_of(block), directions=block.pin_directions())
