"""Planted faults: damage applied by a test to a copy of what the product emits (issue 39).

The product has no fault switch.  A test takes the real output -- the emitted netlist
text, or the generated GDS -- damages a copy of it here, and runs the real checks on the
copy.  Nothing here knows how the generator draws a block: devices, plates and nets are
found in the GDS by klayout's own connectivity (layout/guard.extract_nets, the kit's
conductor stack and labels), so a layout the generator draws differently is damaged the
same way.

Netlist edits (text in, text out; each asserts it changed exactly what it names):
    drop_instances(text, names)            the instance lines removed
    set_node(text, inst, k, net)           terminal k (0 = first node) of one instance
    add_lines(text, subckt, lines)         elements added just before `.ends subckt`
    scale_params(text, inst, **factors)    w=, l=, ... of one instance multiplied
    with_netlist(block, text)              a copy of the block whose spice() is text

GDS edits (gds in, a new gds out; the source is never written):
    mos_gates(gds, cell) -> [Gate]          every MOS channel, its gate and S/D nets
    parallel_units(gates, size)            groups of `size` channels on one (g, s, d)
    remove_channels(gds, cell, gates, out) the channels cut out of diff: the units gone
    mim_plates(gds, cell) -> [Plate]        every capm top plate, its two nets
    remove_plates(gds, cell, plates, out)  capm and the via3 on it removed
    short_nets(gds, cell, a, b, out)       a metal bridge joining labelled nets a and b
    cut_box(gds, cell, layer, box, out)    every shape of one layer cut by a box
"""
from __future__ import annotations

import re
from dataclasses import dataclass, fields
from pathlib import Path

from vufemtoamp import tech
from vufemtoamp.layout.guard import extract_nets


# --- netlist text ---------------------------------------------------------------------------

def _inst_line(lines: list[str], inst: str) -> int:
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [inst]]
    assert len(hits) == 1, f"instance {inst}: {len(hits)} lines"
    return hits[0]


def drop_instances(text: str, names) -> str:
    names = set(names)
    lines = text.splitlines()
    out = [ln for ln in lines if ln.split()[:1] == [] or ln.split()[0] not in names]
    assert len(lines) - len(out) == len(names), f"removed {len(lines) - len(out)} of {names}"
    return "\n".join(out) + "\n"


def set_node(text: str, inst: str, k: int, net: str) -> str:
    """Terminal k of `inst` (0 = the first node after the name) moved to `net`."""
    lines = text.splitlines()
    i = _inst_line(lines, inst)
    tok = lines[i].split()
    assert "=" not in tok[1 + k] and tok[1 + k] != net, (tok, k, net)
    tok[1 + k] = net
    lines[i] = " ".join(tok)
    return "\n".join(lines) + "\n"


def add_lines(text: str, subckt: str, new: list[str]) -> str:
    lines = text.splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".ends", subckt]]
    assert len(hits) == 1, f".ends {subckt}: {len(hits)} lines"
    return "\n".join(lines[:hits[0]] + list(new) + lines[hits[0]:]) + "\n"


def scale_params(text: str, inst: str, **factors: float) -> str:
    lines = text.splitlines()
    i = _inst_line(lines, inst)
    for key, f in factors.items():
        pat = re.compile(rf"(\s{key}=)([0-9.eE+-]+)")
        assert len(pat.findall(lines[i])) == 1, (lines[i], key)
        lines[i] = pat.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * f:.6g}", lines[i])
    return "\n".join(lines) + "\n"


def with_netlist(block, text: str):
    """A copy of `block` (same parameters, same cell) whose spice() returns `text`: how a
    bench that reads block.spice() is fed a damaged netlist."""
    cls = type(f"Damaged{type(block).__name__}", (type(block),), {"spice": lambda self: text})
    return cls(**{f.name: getattr(block, f.name) for f in fields(block) if f.init})


# --- GDS -------------------------------------------------------------------------------------

def _edit(gds, cell: str, out, edit) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    top.flatten(True)            # every shape in the cell itself: one region per layer
    edit(ly, top)
    ly.write(str(out))
    return Path(out)


def _li(ly, name: str) -> int:
    return ly.layer(*tech.LAYERS[name])


def _net_id(net) -> int | None:
    return None if net is None else net.cluster_id


def _labels(net) -> set[str]:
    return {s for s in (net.name or "").split(",") if s} if net is not None else set()


@dataclass(frozen=True)
class Gate:
    box: tuple[int, int, int, int]   # the channel's bounding box (dbu)
    g: int                           # net ids (klayout cluster ids) of gate, S/D sides
    sd: tuple[int, int]
    w_nm: int
    l_nm: int
    labels: tuple[str, ...] = ()     # labels of the gate's and the sides' nets


def mos_gates(gds, cell: str) -> list[Gate]:
    """Every MOS channel (poly over diff, resistor poly excluded) with its gate net and the
    nets of the diffusion on its two sides."""
    import klayout.db as kdb
    l2n, L = extract_nets(gds, cell)
    chan = (L["poly"] & L["diff"]).merged()
    out = []
    for poly in chan.each():
        b = poly.bbox()
        c = b.center()
        g = l2n.probe_net(L["poly"], c)
        # the source and drain sit beyond the two edges the poly does not cross
        horiz = [l2n.probe_net(L["sd"], kdb.Point(x, c.y)) for x in (b.left - 20, b.right + 20)]
        vert = [l2n.probe_net(L["sd"], kdb.Point(c.x, y)) for y in (b.bottom - 20, b.top + 20)]
        if all(horiz):
            sd, l_nm, w_nm = horiz, b.width(), b.height()
        elif all(vert):
            sd, l_nm, w_nm = vert, b.height(), b.width()
        else:
            continue
        ids = tuple(sorted(_net_id(n) for n in sd))
        labs = tuple(sorted(_labels(g) | _labels(sd[0]) | _labels(sd[1])))
        out.append(Gate((b.left, b.bottom, b.right, b.top), _net_id(g), ids, w_nm, l_nm, labs))
    return out


def parallel_units(gates: list[Gate], size: int) -> list[list[Gate]]:
    """Groups of exactly `size` channels of one size on one (gate, {S, D}), the diode-
    connected (gate on a side) left out: a leg of unit devices in parallel."""
    groups: dict = {}
    for gt in gates:
        if gt.g in gt.sd:
            continue
        groups.setdefault((gt.g, gt.sd, gt.w_nm, gt.l_nm), []).append(gt)
    return [sorted(v, key=lambda x: x.box) for v in groups.values() if len(v) == size]


def remove_channels(gds, cell: str, gates: list[Gate], out) -> Path:
    """Each gate's channel cut out of diff: its source and drain stay, the device is gone."""
    import klayout.db as kdb

    def edit(ly, top):
        li = _li(ly, "diff")
        cut = kdb.Region([kdb.Box(*g.box) for g in gates])
        reg = kdb.Region(top.shapes(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    return _edit(gds, cell, out, edit)


@dataclass(frozen=True)
class Plate:
    box: tuple[int, int, int, int]
    top: int                         # net id of the capm plate (met4 through via3)
    bottom: int                      # net id of the met3 under it
    labels: tuple[str, ...] = ()


def mim_plates(gds, cell: str) -> list[Plate]:
    l2n, L = extract_nets(gds, cell)
    out = []
    for poly in L["capm"].merged().each():
        b = poly.bbox()
        c = b.center()
        t, m3 = l2n.probe_net(L["capm"], c), l2n.probe_net(L["met3"], c)
        out.append(Plate((b.left, b.bottom, b.right, b.top), _net_id(t), _net_id(m3),
                         tuple(sorted(_labels(t) | _labels(m3)))))
    return out


def remove_plates(gds, cell: str, plates: list[Plate], out) -> Path:
    """Each plate's capm and the via3 cuts on it removed: the MIM unit is not drawn."""
    import klayout.db as kdb

    def edit(ly, top):
        cut = kdb.Region([kdb.Box(*p.box) for p in plates])
        for name in ("capm", "via3"):
            li = _li(ly, name)
            reg = kdb.Region(top.shapes(li))
            keep = reg - cut if name == "capm" else reg.not_inside(cut)
            top.shapes(li).clear()
            top.shapes(li).insert(keep)
    return _edit(gds, cell, out, edit)


METALS = ("met1", "met2", "met3", "met4")


def short_nets(gds, cell: str, a: str, b: str, out, layers=METALS) -> Path:
    """A bridge of metal joining the nets labelled a and b where they come closest on one
    metal layer, touching no third net: the two nets shorted, nothing else."""
    import klayout.db as kdb
    l2n, L = extract_nets(gds, cell)
    circ = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
    na = [n for n in circ.each_net() if a in _labels(n)]
    nb = [n for n in circ.each_net() if b in _labels(n)]
    assert na and nb, f"nets {a}: {len(na)}, {b}: {len(nb)}"
    best = None
    for layer in layers:
        ra, rb = kdb.Region(), kdb.Region()
        for n in na:
            ra += l2n.shapes_of_net(n, L[layer], True)
        for n in nb:
            rb += l2n.shapes_of_net(n, L[layer], True)
        if ra.is_empty() or rb.is_empty():
            continue
        width = 400                     # wider than every metal's minimum (met1.1 0.14 um)
        others = L[layer].merged() - ra - rb
        if layer == "met3":             # met3 under a capm plate would draw a MIM
            others += L["capm"]
        others = others.sized(width)    # the bridge stays clear of every third net
        for d in (2000, 10000, 50000):
            found = []
            for ep in ra.merged().separation_check(rb.merged(), d).each():
                box = ep.bbox()
                if box.width() < width:
                    box = box.enlarged(kdb.Vector((width - box.width()) // 2 + 1, 0))
                if box.height() < width:
                    box = box.enlarged(kdb.Vector(0, (width - box.height()) // 2 + 1))
                if (kdb.Region(box) & others).is_empty():
                    found.append((ep.distance(), layer, box))
            if found:
                cand = min(found, key=lambda f: f[0])
                if best is None or cand[0] < best[0]:
                    best = cand
                break
    assert best is not None, f"no clear bridge between {a} and {b}"
    _, layer, box = best

    def edit(ly, top):
        top.shapes(_li(ly, layer)).insert(box)
    return _edit(gds, cell, out, edit)


def cut_box(gds, cell: str, layer: str, box: tuple[int, int, int, int], out) -> Path:
    import klayout.db as kdb

    def edit(ly, top):
        li = _li(ly, layer)
        reg = kdb.Region(top.shapes(li)) - kdb.Region(kdb.Box(*box))
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    return _edit(gds, cell, out, edit)
