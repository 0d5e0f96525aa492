"""p+ poly resistor (sky130_fd_pr__res_xhigh_po_0p35, 2 kOhm/sq): one unit and a row.

One unit, body along y, origin at the lower left corner of the body:

    y = l + 2.08  -----  poly end (licon.8a: 0.08 um beyond the licon)
                  |[ ]|  head "b": licon 0.19 x 2.0 (licon.1b/1c), li1, mcon, met1
    y = l         -----  POLYRES (66/13) ends at the licon edge (Magic: "POLYRES
                  |   |  extends to edge of contact cut")
                  | R |  body: poly 0.35 wide (the model's fixed w; poly.3 0.33 min)
                  |   |
    y = 0         -----
                  |[ ]|  head "a"
    y = -2.08     -----

Why the body length is the netlist l: Magic reads the head (`xpolyterm`: poly under
URPM and outside POLYRES) grown 0.08 um into POLYRES as the contact type xpc, and the
rest of the POLYRES poly as uhrpoly; its `device rsubcircuit
sky130_fd_pr__res_xhigh_po_0p35 uhrpoly xpc ... l=l+0.16` adds the two 0.08 um back,
so the extracted l is the drawn POLYRES length.  The head reaches 2.08 um beyond
POLYRES, i.e. 2.16 um beyond uhrpoly: Magic's `extend xpc/a uhrpoly 2160`
(licon.1c + 2 li.5), and the model's parasitic cap is drawn over l + 2.08 too.

Implants and markers, each as one rectangle over the poly (a row merges them):
  psdm  rpm.4  0.11 um beyond the poly (Magic writes PSDM as uhrpoly/xpc + 0.11)
  npc   rpm.5  0.095 um (Magic needs NPC to see uhrpoly; licon.15 wants 0.1 um around
               the licon, which sits 0.08 um inside the poly: 0.175 um)
  urpm  rpm.3  0.2 um, at least urpm.1a 1.27 um wide
The licon is 0.19 um wide, 0.08 um inside the 0.35 um poly on both sides (licon.8a);
li1 0.35 um wide over it (li.5 0.08 um, Magic's xpc/li width 0.35 and area 0.7 um2);
mcon ct.1/ct.2 in a column, met1 m1.4/m1.5 around them.
Units of a row stand poly.9 0.48 um apart (resistor poly to other poly; it covers
licon.2b 0.35 um between the 0.19 um licon edges and Magic's poly.2 0.21 um).
"""
from __future__ import annotations

from ..devices import Res
from .geom import Box, DeviceRecord, Layout, nm, r
from .route import cut_positions

W_NM = 350


def head_len_nm() -> int:
    """Poly beyond POLYRES at each end: licon.1c plus licon.8a at the far end."""
    return r("licon.1c") + r("licon.8a")


def pitch_nm() -> int:
    return W_NM + r("poly.9")


def unit(res: Res, name: str | None = None) -> Layout:
    """One unit with terms "a" (bottom head met1) and "b" (top head met1)."""
    if nm(res.w) != W_NM:
        raise ValueError(f"{res.model}: width {res.w} um, this unit draws {W_NM / 1000} um")
    L = nm(res.l)
    h = head_len_nm()
    lay = Layout(name or f"{res.model}_l{res.l:g}")
    poly = lay.rect("poly", Box(0, -h, W_NM, L + h))
    body = lay.rect("poly_res", Box(0, 0, W_NM, L))
    lx0 = (W_NM - r("licon.1b")) // 2
    lx0 -= lx0 % 5
    for term, y0, y1 in (("a", -r("licon.1c"), 0), ("b", L, L + r("licon.1c"))):
        lay.rect("licon1", Box(lx0, y0, lx0 + r("licon.1b"), y1))
        # li1 over the whole head: 0.08 um around the licon except on the body side
        li = lay.rect("li1", Box(0, -h, W_NM, 0) if term == "a" else Box(0, L, W_NM, L + h))
        cx0 = (W_NM - r("ct.1")) // 2
        cx0 -= cx0 % 5
        ys = cut_positions(li.y0, li.y1, r("ct.1"), r("ct.2"))
        for y in ys:
            lay.rect("mcon", Box(cx0, y, cx0 + r("ct.1"), y + r("ct.1")))
        m1 = lay.rect("met1", Box(cx0 - r("m1.5"), ys[0] - r("m1.4"),
                                  cx0 + r("ct.1") + r("m1.5"), ys[-1] + r("ct.1") + r("m1.4")))
        lay.term(term, "met1", m1)
    _markers(lay, poly)
    lay.devices.append(DeviceRecord(res.model, res.w, res.l, 1, (body,), None))
    return lay


def _markers(lay: Layout, poly: Box) -> None:
    """psdm, npc and urpm over the poly box (see the module docstring)."""
    lay.rect("psdm", poly.grow(r("rpm.4")))
    lay.rect("npc", poly.grow(r("rpm.5")))
    u = poly.grow(r("rpm.3"))
    if u.w < r("urpm.1a"):
        d = (r("urpm.1a") - u.w + 9) // 10 * 5
        u = u.grow(d, 0)
    lay.rect("urpm", u)


def row(res: Res, n: int, name: str = "res_row") -> Layout:
    """n units side by side at pitch_nm(), implants merged; terms "<i>.a", "<i>.b"."""
    lay = Layout(name)
    p = pitch_nm()
    for i in range(n):
        u = unit(res)
        for layer in ("psdm", "npc", "urpm"):
            u.shapes.pop(layer)
        lay.place(u, i * p, 0, prefix=f"{i}.")
    polys = lay.shapes["poly"]
    bb = polys[0]
    for b in polys[1:]:
        bb = bb.union(b)
    _markers(lay, bb)
    return lay


# --- a row of units as one item of the block generator's stack ---------------------

def chain_order(devs: list) -> list:
    """Resistor units (layout.netlist.FlatDevice) along the paths their a/b nets form
    (a divider string in string order), each path from its end that comes first in
    the netlist; units off any path keep netlist order."""
    deg: dict[str, int] = {}
    for d in devs:
        for t in ("a", "b"):
            deg[d.net[t]] = deg.get(d.net[t], 0) + 1
    left = list(devs)
    out = []
    while left:
        start = next((d for d in left if deg[d.net["a"]] == 1 or deg[d.net["b"]] == 1), left[0])
        cur, prev_net = start, None
        if deg[start.net["b"]] == 1 and deg[start.net["a"]] != 1:
            prev_net = start.net["b"]
        else:
            prev_net = start.net["a"]
        while cur is not None:
            left.remove(cur)
            out.append(cur)
            nxt_net = cur.net["b"] if cur.net["a"] == prev_net else cur.net["a"]
            if deg.get(nxt_net, 0) != 2:
                break
            cur = next((d for d in left if nxt_net in (d.net["a"], d.net["b"])), None)
            prev_net = nxt_net
    return out


def sub_tap(lay: Layout, poly: Box, pitch: int) -> tuple[Box, int, int]:
    """A contacted p+ tap strip below the row (when the block has no other tie to the
    substrate, Magic would name the resistors' third terminal VSUBS).  Its top edge
    stands poly.9 0.48 um below the poly (Magic: resistor to diff 0.48 um); it runs one
    pitch past the last unit, where its via1 takes the stub.  Returns (met1 bar, via x,
    via y)."""
    from .route import cut_array
    lic = r("licon.1")
    t_h = lic + 2 * r("licon.7")
    y1 = poly.y0 - r("poly.9")
    tp = lay.rect("tap", Box(poly.x0, y1 - t_h, poly.x1 + pitch, y1))
    cuts = cut_array(lay, "licon1", tp.grow(-r("licon.7")), lic, r("licon.2"))
    cb = Box(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1)
    lay.rect("li1", cb.grow(r("li.5"), 0))
    m = cut_array(lay, "mcon", cb, r("ct.1"), r("ct.2"))
    mb = Box(m[0].x0, m[0].y0, m[-1].x1, m[-1].y1)
    bar = lay.rect("met1", mb.grow(r("m1.5"), r("m1.4")))
    # its psdm (nsd.5a) reaches up into the row's: apart they would stand closer than
    # nsd.2 0.38 um (0.48 - 0.125 - 0.11)
    e = tp.grow(r("nsd.5a"))
    lay.rect("psdm", Box(e.x0, e.y0, e.x1, poly.y0))
    x = poly.x1 + pitch // 2
    return bar, x - x % 5, bar.cy - bar.cy % 5


def string_item(devs: list, external: set[str], name: str, tap: bool = False):
    """A row of resistor units as a channels.Item: heads of neighbours on one net are
    joined on met1 (a string becomes a serpentine), each joined group or lone head
    offers a met2 stub (top heads up, bottom heads down) unless its net is wholly
    inside the group; dummies (all terminals on one net) at the row ends as the
    netlist gives them.  tap: draw sub_tap() on the units' substrate net."""
    from dataclasses import replace
    from . import channels
    from .channels import Item, Stub, via1
    real = [d for d in devs if not d.dummy]
    dums = [d for d in devs if d.dummy]
    if not real:
        raise ValueError(f"{name}: only dummy resistors")
    slots = dums[: len(dums) // 2] + chain_order(real) + dums[len(dums) // 2:]
    # orientation: the net shared with the left neighbour on the same side
    sides: list[tuple[str, str]] = []        # (bottom net, top net) per slot
    for i, d in enumerate(slots):
        a, b = d.net["a"], d.net["b"]
        if sides and sides[-1][1] in (a, b) and not d.dummy:
            top = sides[-1][1]
            sides.append((b if top == a else a, top))
        elif sides and sides[-1][0] in (a, b) and not d.dummy:
            bot = sides[-1][0]
            sides.append((bot, b if bot == a else a))
        elif i + 1 < len(slots) and not d.dummy and \
                a in (slots[i + 1].net["a"], slots[i + 1].net["b"]):
            sides.append((b, a))
        else:
            sides.append((a, b))
    lay = Layout(name)
    p = pitch_nm()
    heads: list[tuple[str, Box, bool]] = []   # (net, met1 box, top)
    for i, d in enumerate(slots):
        u = unit(Res(d.res.l, 1, d.model))
        for layer in ("psdm", "npc", "urpm"):
            u.shapes.pop(layer)
        lay.place(u, i * p, 0)
        if d.dummy:
            lay.devices[-1] = replace(lay.devices[-1], dummy=True)
        (_, ba), = u.terms["a"]
        (_, bb), = u.terms["b"]
        heads.append((sides[i][0], ba.moved(i * p, 0), False))
        heads.append((sides[i][1], bb.moved(i * p, 0), True))
    bb = lay.shapes["poly"][0]
    for b in lay.shapes["poly"][1:]:
        bb = bb.union(b)
    _markers(lay, bb)
    tap_stub = None
    if tap:
        _, tx, ty = sub_tap(lay, bb, p)
        via1(lay, tx, ty)
        tap_stub = Stub(slots[0].net["sub"], tx, ty, up=False)
    # join neighbours' equal-net heads on one side (equal head heights: equal l)
    groups: list[list[int]] = []
    for k, (net, box, top) in enumerate(heads):
        prev = k - 2
        if prev >= 0 and heads[prev][0] == net and heads[prev][2] == top \
                and (heads[prev][1].y0, heads[prev][1].y1) == (box.y0, box.y1):
            lay.rect("met1", Box(heads[prev][1].x1, box.y0, box.x0, box.y1))
            next(g for g in groups if prev in g).append(k)
        else:
            groups.append([k])
    count: dict[str, int] = {}
    for net, _, _ in heads:
        count[net] = count.get(net, 0) + 1
    stubs: list[Stub] = []
    pad = r("via.1a") // 2 + r("via.5a")
    alt = 0
    for g in groups:
        net = heads[g[0]][0]
        if net not in external and len(g) == count[net]:
            continue            # an internal node of the string: no wire leaves the row
        if len(g) > 1:
            alt += 1
        for k in g:
            _, box, top = heads[k]
            x = box.cx - box.cx % 5
            y = box.y1 - pad if top else box.y0 + pad
            y -= y % 5
            if len(g) == 1:
                via1(lay, x, y)
            stubs.append(Stub(net, x, y, up=top, alt=alt if len(g) > 1 else 0, pad=len(g) > 1))
    if tap_stub is not None:
        stubs.append(tap_stub)
    box = lay.bbox()
    need = max(max(s.y + pad for s in stubs) - box.y1, box.y0 - min(s.y - pad for s in stubs))
    margin = max(50, need + r("m2.2") + channels.VIA2_PAD // 2 - channels.HALF)
    return Item(lay, stubs, margin=margin + (-margin) % 5, name=name)
