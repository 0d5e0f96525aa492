"""Channel router: stacked items, met3 tracks in the channels between them, met4 spines.

The layout is a vertical stack of items (device rows, MIM arrays, guard-ring sides),
left-aligned at x = 0.  Channel c lies below item c (channel n above the last item).
Every item terminal is a *stub*: a vertical wire (met2, or met4 from a MIM top plate)
from a pad inside the item straight up or down into the adjacent channel.  A stub
marked `flex` may run either way (the item keeps its column clear of other nets);
stubs with the same `alt` number are alternatives for one terminal the item joined
internally, and only the one nearest the net's spine is drawn.

Correct by construction:
  * each (channel, net) is one horizontal met3 track interval, reached by the net's
    stubs from both sides; where a stub from below faces another net's stub from
    above (closer than CONFLICT_DX) the lower one's track lies below the other's
    (vertical constraint); should those constraints cycle, one net of the cycle gets
    a track per side instead;
  * tracks are filled left edge first in constraint order, never two nets closer
    than met3 spacing; same-net landings closer than a via pitch share one via;
  * a net on more than one track (or a port) gets one vertical met4 spine, in a
    column of its own over the channels it spans, with a via3 on each of its tracks;
    spines never cross a MIM array or a MIM's met4 stub;
  * stubs and spines only meet metal of their own net at vias they draw.
A port's spine runs to the top edge, where its pin is (met4, drawing + pin + text).

Why one file over 400 lines: the track assignment, the stub constraints and the
spine drawing are one algorithm over the same channel data.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .geom import Box, Layout, r

LANE_W = 380          # met3 lane / met4 spine width: holds a 0.38 um via3 pad
LANE_SP = 300         # m3.2 / m4.2
PITCH = LANE_W + LANE_SP
HALF = LANE_W // 2
STUB_W = {"met2": 200, "met4": 400}
MIN_TRACK = 800       # met3 lane minimum length (m3.6 area 0.24 um2 at 0.38 um)
ROW_GAP = 1300        # between item bounding boxes: nwell.2a 1.27 um, hvi, implants
TOP_MARGIN = 1200     # above the top channel: the pins
# met2 stubs of different nets closer than this (centre to centre) must not overlap
# in y: a 0.2 um stub beside a 0.37 um via2 pad at m2.2 0.14 um, rounded up
CONFLICT_DX = 430
# met4 stubs (child-cell pins in a hierarchical layout) facing each other: a stub
# half-width beside a via3 pad half-width at m4.2 0.3 um, rounded up
CONFLICT_DX_M4 = 700
VIA2_PAD = 370        # via2.1a + 2 via2.5: the via2 pad on met2 and met3
VIA2_PITCH = 510      # via2 pad 0.37 um + m2.2: closer landings on one track share one via
VIA3_PITCH = 680      # via3 pad 0.38 um + m4.2


@dataclass(frozen=True)
class Stub:
    net: str
    x: int            # centre line (item coordinates; items are not moved in x)
    y: int            # start: pad centre (item coordinates)
    up: bool
    layer: str = "met2"
    flex: bool = False    # may run the other way (the item keeps its column clear)
    alt: int = 0          # > 0: one of the item's alternative stubs of a joined terminal
    pad: bool = False     # the router draws the met1-met2 via at (x, y) (alternatives)
    w: int = 0            # wire width; 0: STUB_W[layer] (a child pin's spine width)

    @property
    def width(self) -> int:
        return self.w or STUB_W[self.layer]


@dataclass
class Item:
    """One element of the stack, drawn in its own y frame (x is global)."""
    lay: Layout
    stubs: list[Stub] = field(default_factory=list)
    margin: int = 300            # lanes keep this far from the item's box
    met4: bool = False           # spines must not cross it (MIM top plates)
    zone: bool = False           # inside the guard ring
    height: tuple[int, int] | None = None   # (y0, y1) when the layout is empty/partial
    name: str = ""
    # met4 keep-outs as x intervals (child cells of a row): with met4, spines may
    # cross the item between them instead of nowhere over its whole width
    keepout: tuple[tuple[int, int], ...] = ()

    def ybox(self) -> tuple[int, int]:
        if self.height is not None:
            return self.height
        b = self.lay.bbox()
        return b.y0, b.y1

    def xbox(self) -> tuple[int, int]:
        x0s, x1s = [], []
        if any(self.lay.shapes.values()):
            b = self.lay.bbox()
            x0s.append(b.x0)
            x1s.append(b.x1)
        for s in self.stubs:
            x0s.append(s.x - s.width)
            x1s.append(s.x + s.width)
        return (min(x0s), max(x1s)) if x0s else (0, 0)


@dataclass
class Routed:
    """What the router decided (for the caller's rings, pins and checks)."""
    item_dy: list[int]
    spine_x: dict[str, int]
    spine_y: dict[str, tuple[int, int]]
    lanes: dict[tuple[int, str, str], tuple[int, int, int]]   # (ch, side, net) -> (y, x0, x1)
    top: int
    bottom: int


def _via(lay: Layout, cut: str, lower: str, upper: str, cx: int, cy: int) -> None:
    """A single cut at (cx, cy) with square pads on both metals (largest enclosure)."""
    size, enc = {"via": (r("via.1a"), r("via.5a")), "via2": (r("via2.1a"), r("via2.5")),
                 "via3": (r("via3.1"), r("via3.5"))}[cut]
    h = size // 2
    c = Box(cx - h, cy - h, cx + h, cy + h)
    lay.rect(cut, c)
    lay.rect(lower, c.grow(enc))
    lay.rect(upper, c.grow(enc))


def via1(lay: Layout, cx: int, cy: int) -> None:
    _via(lay, "via", "met1", "met2", cx, cy)


def _free(occ: list[tuple[int, int]], lo: int, hi: int) -> bool:
    return all(hi < a or lo > b for a, b in occ)


def route(lay: Layout, items: list[Item], ports: tuple[str, ...],
          guarded: str | None = None, zone_x: tuple[int, int] | None = None) -> Routed:
    """Stack the items into lay, draw stubs, tracks, spines and port pins."""
    n = len(items)
    ups = _directions(items)
    # every stub as (item, stub, channel, side)
    allst = [(i, s, i + 1 if up else i, "up" if up else "down")
             for i, it in enumerate(items) for s, up in zip(it.stubs, ups[i])]
    nets = sorted({s.net for _, s, _, _ in allst})
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"ports with no device terminal: {missing}")
    chans: dict[str, set[int]] = {}
    for _, s, ch, _ in allst:
        chans.setdefault(s.net, set()).add(ch)
    zone_ch = {i for i in range(1, n) if items[i - 1].zone and items[i].zone}

    # --- spines: one met4 column per net on more than one track, or a port
    occupied: dict[int, list[tuple[int, int]]] = {}
    blocks: list[tuple[int, int, int, int]] = []     # (x0, x1, ch_lo, ch_hi) met4 keep-outs
    for i, it in enumerate(items):
        if it.met4:
            for x0, x1 in (it.keepout or (it.xbox(),)):
                blocks.append((x0, x1, i, i + 1))    # crossed when the range holds i and i+1
    for _, s, ch, _ in allst:
        if s.layer == "met4":
            w = s.width // 2
            blocks.append((s.x - w, s.x + w, ch, ch))
    spine_x: dict[str, int] = {}
    spine_ch: dict[str, tuple[int, int]] = {}

    def col_x(k: int) -> int:
        return k * PITCH + HALF

    def span(net: str) -> tuple[int, int]:
        cs = chans[net]
        return min(cs), (n if (net in ports and net != guarded) else max(cs))

    def place_spine(net: str) -> None:
        lo, hi = span(net)
        if net == guarded and not chans[net] <= zone_ch:
            raise ValueError(f"guarded net '{net}' reaches channels outside the ring")
        xs = sorted(s.x for _, s, _, _ in allst if s.net == net)
        target = xs[len(xs) // 2]
        k0 = max(0, (target - HALF) // PITCH)
        for dk in range(0, 4000):
            for k in ((k0 + dk, k0 - dk) if dk else (k0,)):
                if k < 0:
                    continue
                x = col_x(k)
                if net == guarded and zone_x and not (zone_x[0] + HALF <= x <= zone_x[1] - HALF):
                    continue
                if not _free(occupied.get(k, []), lo, hi):
                    continue
                if any(x + HALF + LANE_SP > b0 and x - HALF - LANE_SP < b1
                       and (lo <= c0 and hi >= c1 if c1 > c0 else lo <= c0 <= hi)
                       for b0, b1, c0, c1 in blocks):
                    continue
                occupied.setdefault(k, []).append((lo, hi))
                spine_x[net] = x
                spine_ch[net] = (lo, hi)
                return
        raise ValueError(f"no free spine column for net '{net}'")

    def by_length(net: str):
        lo, hi = span(net)
        return (-(hi - lo), net)
    for net in sorted((m for m in nets if m in ports or len(chans[m]) > 1), key=by_length):
        place_spine(net)

    # --- alternatives: of the stubs an item offers for one joined terminal, the one
    # nearest the net's spine (or the net's other stubs in that channel) is drawn
    req: dict[tuple[int, str], list[int]] = {}
    for i, s, ch, _ in allst:
        if not s.alt:
            req.setdefault((ch, s.net), []).append(s.x)
    alts: dict[tuple[int, int], list] = {}
    for i, s, ch, side in allst:
        if s.alt:
            alts.setdefault((i, s.alt), []).append((i, s, ch, side))
    chosen = [t for t in allst if not t[1].alt]
    for key in sorted(alts):
        opts = alts[key]
        ch, net = opts[0][2], opts[0][1].net
        if net in spine_x:
            target = spine_x[net]
        else:
            xs = sorted(req.get((ch, net)) or [o[1].x for k, v in alts.items() if k != key
                                               for o in v if o[1].net == net and o[2] == ch]
                        or [o[1].x for o in opts])
            target = xs[len(xs) // 2]
        # a channel the net already uses first (no new track), then the nearest
        chosen.append(min(opts, key=lambda o: ((o[2], net) not in req and net not in spine_x,
                                               abs(o[1].x - target), o[1].x)))
    chosen.sort(key=lambda t: (t[0], t[1].x, t[1].y, t[1].net))

    # --- nodes: one track per (channel, net) unless the vertical constraints of
    # facing met2 stubs cycle; then that net gets one track per side
    want: dict[tuple[int, str, str], list[int]] = {}
    met2: dict[tuple[int, str, str], list[int]] = {}
    for _, s, ch, side in chosen:
        want.setdefault((ch, side, s.net), []).append(s.x)
        if s.layer in ("met2", "met4"):
            met2.setdefault((ch, side, s.net, s.layer), []).append(s.x)
    node_xs: dict[tuple[int, str, str], list[int]] = {}
    below: dict[int, dict[tuple, set]] = {}      # ch -> node -> nodes that must lie above it
    for ch in range(n + 1):
        part = {net: "all" for (c, _, net) in want if c == ch}
        while True:
            key = {(side, net): (ch, part[net] if part[net] == "all" else side, net)
                   for (c, side, net) in want if c == ch}
            edges: dict[tuple, set] = {k: set() for k in key.values()}
            ups_ = [(net, ly, xs) for (c, side, net, ly), xs in met2.items()
                    if c == ch and side == "up"]
            dns_ = [(net, ly, xs) for (c, side, net, ly), xs in met2.items()
                    if c == ch and side == "down"]
            for net, ly, xs in ups_:
                for net2, ly2, xs2 in dns_:
                    dx = CONFLICT_DX if ly == "met2" else CONFLICT_DX_M4
                    if net2 != net and ly2 == ly and \
                            any(abs(x - x2) < dx for x in xs for x2 in xs2):
                        edges[key[("up", net)]].add(key[("down", net2)])
            cyc = _cycle(edges)
            if cyc is None:
                break
            part[sorted(cyc)[0][2]] = "split"
        for (side, net), k in key.items():
            node_xs.setdefault(k, []).extend(want[(ch, side, net)])
        below[ch] = edges
    ntr: dict[str, int] = {}
    for (_, _, net) in node_xs:
        ntr[net] = ntr.get(net, 0) + 1
    for net in sorted((m for m in nets if m not in spine_x and ntr[m] > 1), key=by_length):
        place_spine(net)

    # --- intervals, then tracks: left edge first, a node never on or below a node
    # that must lie under it
    interval: dict[tuple[int, str, str], tuple[int, int]] = {}
    for key in sorted(node_xs):
        xs = node_xs[key]
        if key[2] in spine_x:
            xs = xs + [spine_x[key[2]]]
        x0, x1 = min(xs) - HALF, max(xs) + HALF
        if x1 - x0 < MIN_TRACK:
            x1 = x0 + MIN_TRACK
        interval[key] = (x0, x1)
    track: dict[tuple[int, str, str], int] = {}
    ntracks: list[int] = []
    for ch in range(n + 1):
        edges = below[ch]
        preds: dict[tuple, set] = {k: set() for k in edges}
        for a, bs in edges.items():
            for b in bs:
                preds[b].add(a)
        left = sorted(edges, key=lambda k: (interval[k][0], k[2], k[1]))
        t = 0
        while left:
            end = None
            placed = []
            for k in left:
                if any(p not in track or track[p] >= t for p in preds[k]):
                    continue
                x0, x1 = interval[k]
                if end is not None and end + LANE_SP > x0:
                    continue
                track[k] = t
                end = x1
                placed.append(k)
            if not placed:
                raise AssertionError(f"channel {ch}: vertical constraints cycle")
            left = [k for k in left if k not in track]
            t += 1
        ntracks.append(t)

    # --- stack in y
    item_dy: list[int] = []
    ch_y: list[tuple[int, int]] = []
    y = 0
    for i in range(n + 1):
        m_b = items[i - 1].margin if i > 0 else 0
        m_a = items[i].margin if i < n else 0
        lanes_h = ntracks[i] * PITCH
        h = m_b + lanes_h + m_a if lanes_h else 0
        if 0 < i < n:
            h = max(h, ROW_GAP)
        ch_y.append((y, y + h))
        y += h
        if i < n:
            y0, y1 = items[i].ybox()
            item_dy.append(y - y0)
            y += y1 - y0
    top = y + TOP_MARGIN

    # --- draw items, tracks, stubs
    for i, it in enumerate(items):
        lay.place(it.lay, 0, item_dy[i])
    lanes: dict[tuple[int, str, str], tuple[int, int, int]] = {}
    for key, (x0, x1) in interval.items():
        ch = key[0]
        ly = ch_y[ch][0] + (items[ch - 1].margin if ch > 0 else 0) + track[key] * PITCH + HALF
        lay.rect("met3", Box(x0, ly - HALF, x1, ly + HALF))
        lanes[key] = (ly, x0, x1)
    landing: dict[tuple[int, str], list[int]] = {}      # (track y, layer) -> stub x
    for i, s, ch, side in chosen:
        ly = (lanes.get((ch, "all", s.net)) or lanes[(ch, side, s.net)])[0]
        ys = s.y + item_dy[i]
        w = s.width // 2
        lay.rect(s.layer, Box(s.x - w, min(ys, ly) - w, s.x + w, max(ys, ly) + w))
        if s.pad:
            via1(lay, s.x, ys)
        landing.setdefault((ly, s.layer), []).append(s.x)
    # one via per cluster of same-track stubs closer than a via pitch (their net's
    # stubs from both sides); the cluster is bridged on the stub layer
    for (ly, layer), xs in sorted(landing.items()):
        cut, pitch = ("via2", VIA2_PITCH) if layer == "met2" else ("via3", VIA3_PITCH)
        xs = sorted(set(xs))
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < pitch:
                groups[-1].append(x)
            else:
                groups.append([x])
        for g in groups:
            _via(lay, cut, *(("met2", "met3") if layer == "met2" else ("met3", "met4")), g[0], ly)
            if len(g) > 1:
                pad = VIA2_PAD // 2 if layer == "met2" else STUB_W[layer] // 2
                lay.rect(layer, Box(g[0] - pad, ly - pad, g[-1] + pad, ly + pad))

    # --- spines, vias, pins
    spine_y: dict[str, tuple[int, int]] = {}
    for net, x in spine_x.items():
        ys = [lanes[k][0] for k in lanes if k[2] == net]
        y0, y1 = min(ys) - HALF, max(ys) + HALF
        if net in ports and net != guarded:
            y1 = top
        if y1 - y0 < MIN_TRACK:
            y1 = y0 + MIN_TRACK
        lay.rect("met4", Box(x - HALF, y0, x + HALF, y1))
        for yy in ys:
            _via(lay, "via3", "met3", "met4", x, yy)
        spine_y[net] = (y0, y1)
        if net in ports:
            pb = Box(x - HALF, y1 - MIN_TRACK, x + HALF, y1) if net != guarded else \
                Box(x - HALF, y0, x + HALF, y1)
            lay.pin(net, "met4", pb)
    return Routed(item_dy, spine_x, spine_y, lanes, top, 0)


def _zone_channels(items: list[Item]) -> set[int]:
    n = len(items)
    return {i for i in range(1, n) if items[i - 1].zone and items[i].zone}


def _cycle(edges: dict[tuple, set]) -> list | None:
    """A cycle of the directed graph (node -> successors), or None."""
    state: dict[tuple, int] = {}
    for root in sorted(edges):
        if root in state:
            continue
        stack = [(root, iter(sorted(edges[root])))]
        path = [root]
        state[root] = 1
        while stack:
            node, it = stack[-1]
            nxt = next(it, None)
            if nxt is None:
                state[node] = 2
                stack.pop()
                path.pop()
                continue
            s = state.get(nxt, 0)
            if s == 1:
                return path[path.index(nxt):]
            if s == 0:
                state[nxt] = 1
                path.append(nxt)
                stack.append((nxt, iter(sorted(edges.get(nxt, ())))))
    return None


def _directions(items: list[Item]) -> list[list[bool]]:
    """Which way each stub runs.  A flexible stub goes to the channel its net already
    uses on that item, else to a channel shared with a neighbouring item holding the
    net, else to the channel with fewer nets."""
    n = len(items)
    nets_of = [{s.net for s in it.stubs} for it in items]
    load: dict[int, set] = {}
    fixed: list[dict[str, set]] = []
    for i, it in enumerate(items):
        f: dict[str, set] = {}
        for s in it.stubs:
            if not s.flex:
                f.setdefault(s.net, set()).add(s.up)
                load.setdefault(i + 1 if s.up else i, set()).add(s.net)
        fixed.append(f)
    choice: list[dict[str, bool]] = []
    for i, it in enumerate(items):
        c: dict[str, bool] = {}
        for net in sorted({s.net for s in it.stubs if s.flex}):
            f = fixed[i].get(net, set())
            if len(f) == 1:
                c[net] = next(iter(f))
            elif f:
                c[net] = True
            else:
                nb_up = i + 1 < n and net in nets_of[i + 1]
                nb_dn = i > 0 and net in nets_of[i - 1]
                if nb_up != nb_dn:
                    c[net] = nb_up
                else:
                    c[net] = len(load.get(i + 1, ())) <= len(load.get(i, ()))
            load.setdefault(i + 1 if c[net] else i, set()).add(net)
        choice.append(c)
    return [[choice[i][s.net] if s.flex else s.up for s in it.stubs] for i, it in enumerate(items)]
