"""Guard ring around a region, and the check that proves a net is enclosed by it.

guard_ring(inner, net) draws a closed diffusion ring with contacts (licon, li,
mcon, met1 ring) around the box `inner`, and a met1 pin named `net` on it.
kind="ndiff" (default) is n+ diffusion in the p substrate: held at the shift
voltage Vnsh (>= 0 V) it is a reverse-biased junction that draws no DC current,
and it surrounds the integrator node with its own potential so surface and
substrate leakage into the node see no voltage.  kind="ptap" is a p+ substrate
tap ring (for a ring at vss).  kind="ntap" (issue 17) is an n+ tap ring in its own
nwell ring (nwell.1 wide, difftap.10 around the tap): held at the integrator node's own
level (vrefp) it is the guard of an electrometer input -- the ring and every well next to
the node at the node's potential, so no junction across them carries current, and its
nwell-to-substrate junction leaks into the driven ring net, not into the node.

guard_ring_check(gds, cell, node_net, ring_net) extracts connectivity with
klayout.db (diff/tap through licon, li, mcon, met1..met4, via3 on capm to the
top plate) and passes only if some closed ring of diffusion/tap whose hole
contains every shape of node_net is on the net named ring_net, and on no other
label.  An opened ring has no hole; a ring tied elsewhere is on another net.

well_potential_check(gds, cell, node_net, well_net) proves the wells: every nwell that
holds a p+ diffusion of node_net (a junction on the node) and every nwell under any
shape of node_net is tied (through its n+ taps) to well_net and to no other label, and
a ring of kind "ntap" around the node sits in a closed nwell ring on well_net.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import tech
from .geom import Box, Layout, r
from .route import cut_positions

KINDS = ("ndiff", "ptap", "ntap")


def ring_width_nm(kind: str) -> int:
    """Width of the diffusion/tap ring; an ntap ring is widened so that its nwell
    (difftap.10 on both sides) meets nwell.1."""
    # licon centred with the tap's licon.7 enclosure on both sides (also > licon.5c)
    w = r("licon.1") + 2 * r("licon.7")
    if kind == "ntap":
        w = max(w, r("nwell.1") - 2 * r("difftap.10"))
        w += w % 10
    return w


def outer_width_nm(kind: str) -> int:
    """How far the ring's drawn layers reach outside `inner` (its nwell for ntap)."""
    return ring_width_nm(kind) + (r("difftap.10") if kind == "ntap" else 0)


def inner_reach_nm(kind: str) -> int:
    """How far the ring's drawn layers reach inside `inner` (its nwell for ntap)."""
    return r("difftap.10") if kind == "ntap" else 0


def guard_ring(inner: Box, net: str, kind: str = "ndiff", name: str = "guard") -> Layout:
    """A closed ring just outside `inner` (nm)."""
    if kind not in KINDS:
        raise ValueError(f"guard ring kind '{kind}': expected one of {KINDS}")
    lay = Layout(name)
    w = ring_width_nm(kind)
    o = inner.grow(w)
    d = r("licon.5a")   # li/met1 inset from the diffusion edges
    layer = "diff" if kind == "ndiff" else "tap"
    imp = "psdm" if kind == "ptap" else "nsdm"
    diff_sides = _sides(o, inner)
    for sb in diff_sides:
        lay.rect(layer, sb)
    if kind == "ntap":
        e = r("difftap.10")
        for sb in _sides(o.grow(e), inner.grow(-e)):
            lay.rect("nwell", sb)
    for sb in _sides(o.grow(r("nsd.5a")), inner.grow(-r("nsd.5a"))):
        lay.rect(imp, sb)
    metal_sides = _sides(o.grow(-d), inner.grow(d))
    for sb in metal_sides:
        lay.rect("li1", sb)
        lay.rect("met1", sb)
        lay.term("ring", "met1", sb)
    lic, sp = r("licon.1"), r("licon.2")
    e = r("licon.7")
    for sb in diff_sides:
        # contacts along the side; the vertical sides stop short of the corners
        # so their cuts keep licon.2/ct.2 from the horizontal sides' cuts
        horizontal = sb.w > sb.h
        core = sb.grow(-e) if horizontal else Box(sb.x0 + e, sb.y0 + e + lic,
                                                  sb.x1 - e, sb.y1 - e - lic)
        if core.h <= 0 or core.w <= 0:
            continue
        for (cut, size, space) in (("licon1", lic, sp), ("mcon", r("ct.1"), r("ct.2"))):
            if horizontal:
                for x in cut_positions(core.x0, core.x1, size, space):
                    lay.rect(cut, Box(x, core.y0, x + size, core.y0 + size))
            else:
                for y in cut_positions(core.y0, core.y1, size, space):
                    lay.rect(cut, Box(core.x0, y, core.x0 + size, y + size))
    lay.pin(net, "met1", metal_sides[0])
    return lay


def _sides(o: Box, inner: Box) -> list[Box]:
    """Four boxes between outer o and inner (bottom, top, left, right)."""
    return [Box(o.x0, o.y0, o.x1, inner.y0), Box(o.x0, inner.y1, o.x1, o.y1),
            Box(o.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, o.x1, inner.y1)]


@dataclass(frozen=True)
class GuardResult:
    ok: bool
    why: str

    def __bool__(self) -> bool:
        return self.ok


# connectivity: (layer, layer) pairs that touch electrically
_CONDUCTORS = ("sd", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm")
# nwell joins its n+ taps (tap inside nwell); a p+ diffusion in it is a junction, no contact
_LABELS = {"li1": ("li1_pin", "li1_label"), "met1": ("met1_pin", "met1_label"),
           "met2": ("met2_pin", "met2_label"), "met3": ("met3_pin", "met3_label"),
           "met4": ("met4_pin", "met4_label")}


def extract_nets(gds: str | Path, cell: str):
    """klayout.db LayoutToNetlist of the cell with the kit's conductor stack."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"cell '{cell}' not in {gds}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))

    def mk(name):
        ln, dt = tech.LAYERS[name]
        return l2n.make_layer(ly.layer(ln, dt), name)
    raw = {n: mk(n) for n in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via",
                              "met2", "via2", "met3", "via3", "met4", "capm", "nwell",
                              "poly_res")}
    L = dict(raw)
    L["sd"] = raw["diff"] - raw["poly"]        # a gate separates source from drain
    # a poly resistor's body (POLYRES) separates its two heads: without this cut a
    # divider string (the tile's shift generator) would join vdd, its taps and vss
    L["poly"] = raw["poly"] - raw["poly_res"]
    L["v3cap"] = raw["via3"] & raw["capm"]     # via3 on capm reaches the top plate,
    L["v3m3"] = raw["via3"] - raw["capm"]      # elsewhere the met3 below
    L["ntap"] = raw["tap"] & raw["nwell"]      # n+ taps: the wells' contacts
    for k in ("sd", "v3cap", "v3m3", "ntap"):
        l2n.register(L[k], k)
    l2n.register(L["poly"], "poly_cond")
    for a, b in (("sd", "licon1"), ("tap", "licon1"), ("poly", "licon1"), ("licon1", "li1"),
                 ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "v3m3"), ("v3m3", "met4"),
                 ("capm", "v3cap"), ("v3cap", "met4"), ("tap", "ntap"), ("ntap", "nwell")):
        l2n.connect(L[a], L[b])
    for k in _CONDUCTORS + ("nwell",):
        l2n.connect(L[k])
    for metal, purposes in _LABELS.items():
        for p in purposes:
            ln, dt = tech.LAYERS[p]
            t = l2n.make_text_layer(ly.layer(ln, dt), p)
            l2n.connect(L[metal], t)
    l2n.extract_netlist()
    return l2n, L


def guard_ring_check(gds: str | Path, cell: str, node_net: str, ring_net: str) -> GuardResult:
    """Is every shape of node_net inside a closed diff/tap ring that is on ring_net alone?"""
    import klayout.db as kdb
    l2n, L = extract_nets(gds, cell)
    circ = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
    nets = list(circ.each_net())

    def names(net) -> set[str]:
        return {s for s in net.name.split(",") if s} if net.name else set()
    node = [n for n in nets if node_net in names(n)]
    if not node:
        return GuardResult(False, f"no net labelled '{node_net}'")
    node_shapes = kdb.Region()
    for n in node:
        for k in _CONDUCTORS:
            node_shapes += l2n.shapes_of_net(n, L[k], True)
    if node_shapes.is_empty():
        return GuardResult(False, f"net '{node_net}' has no shapes")
    found = []
    for k in ("sd", "tap"):
        for poly in L[k].merged().each():
            for h in range(poly.holes()):
                hole = kdb.Region(kdb.Polygon([p for p in poly.each_point_hole(h)]))
                if not (node_shapes - hole).is_empty():
                    continue
                ring = kdb.Region(poly)
                on = [n for n in nets if not (l2n.shapes_of_net(n, L[k], True) & ring).is_empty()]
                labels = set().union(*(names(n) for n in on)) if on else set()
                found.append(labels)
                if labels == {ring_net}:
                    return GuardResult(True, f"'{node_net}' enclosed by a closed {k} ring on "
                                             f"'{ring_net}'")
    if not found:
        return GuardResult(False, f"no closed diff/tap ring encloses net '{node_net}'")
    return GuardResult(False, f"ring(s) around '{node_net}' are on {sorted(map(sorted, found))}, "
                              f"not on '{ring_net}' alone")


def well_potential_check(gds: str | Path, cell: str, node_net: str,
                         well_net: str, ring: bool = False) -> GuardResult:
    """Are the wells around node_net at well_net?  Passes only if
      1. node_net has at least one p+ junction in an nwell, or a closed nwell ring
         encloses it (something to prove), and
      2. every nwell holding a p+ diffusion of node_net, every nwell under any shape of
         node_net, and a closed nwell ring whose hole holds every shape of node_net are
         tied through n+ taps to the net labelled well_net and to no other label.
    ring=True also needs the closed nwell ring (an "ntap" guard) on well_net.
    A well left floating (no tap) or tied to vdd/vss fails with the well named."""
    import klayout.db as kdb
    l2n, L = extract_nets(gds, cell)
    circ = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
    nets = list(circ.each_net())

    def names(net) -> set[str]:
        return {s for s in net.name.split(",") if s} if net.name else set()
    node = [n for n in nets if node_net in names(n)]
    if not node:
        return GuardResult(False, f"no net labelled '{node_net}'")
    node_shapes, node_sd = kdb.Region(), kdb.Region()
    for n in node:
        for k in _CONDUCTORS:
            node_shapes += l2n.shapes_of_net(n, L[k], True)
        node_sd += l2n.shapes_of_net(n, L["sd"], True)
    wells = L["nwell"].merged()

    def labels_of(poly) -> set[str]:
        reg = kdb.Region(poly)
        on = [n for n in nets if not (l2n.shapes_of_net(n, L["nwell"], True) & reg).is_empty()]
        return set().union(*(names(n) for n in on)) if on else set()
    checked, bad = 0, []
    ring_ok = False
    for poly in wells.each():
        reg = kdb.Region(poly)
        holds_junction = not (node_sd & reg).is_empty()
        under = not (node_shapes & reg).is_empty()
        encloses = any((node_shapes - kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
                        ).is_empty() for h in range(poly.holes()))
        if not (holds_junction or under or encloses):
            continue
        checked += 1
        lab = labels_of(poly)
        what = ("ring" if encloses else "junction well" if holds_junction else "well under node")
        b = poly.bbox()
        where = f"{what} at ({b.left / 1000:.2f}, {b.bottom / 1000:.2f}) um"
        if lab != {well_net}:
            bad.append(f"{where} on {sorted(lab) or 'no net (floating)'}")
        elif encloses:
            ring_ok = True
    if not checked:
        return GuardResult(False, f"no nwell holds a junction of '{node_net}' or encloses it")
    if bad:
        return GuardResult(False, f"wells of '{node_net}' not on '{well_net}' alone: " + "; ".join(bad))
    if ring and not ring_ok:
        return GuardResult(False, f"no closed nwell ring on '{well_net}' around '{node_net}'")
    return GuardResult(True, f"{checked} nwell(s) at '{node_net}' all on '{well_net}'"
                             + (" incl. a closed nwell ring" if ring_ok else ""))
