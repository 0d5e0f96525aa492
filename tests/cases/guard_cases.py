"""Guard-ring test layouts: an integrator-like node inside an n+ ring at vnsh.

node 'int': an n+ diffusion pad (the junction of a switch drain) with contacts and a
met1 wire; ring: guard_ring(..., 'vnsh'); outside: a p+ substrate tap on 'vss'.
Variants: intact, opened ring, ring on vss, ring strapped to vss (short).
kind: the ring's kind (guard_ring's: "ndiff", or "ntap" with its nwell ring).
"""
from vufemtoamp.layout.geom import Box, Layout
from vufemtoamp.layout.guard import guard_ring
from vufemtoamp.layout.route import cut_array


def _contacted(lay, layer, imp, box, net=None):
    lay.rect(layer, box)
    lay.rect(imp, box.grow(125))
    cut_array(lay, "licon1", box.grow(-120), 170, 170)
    lay.rect("li1", box.grow(-40))
    cut_array(lay, "mcon", box.grow(-100), 170, 190)
    m1 = box.grow(-40)
    if net:
        lay.pin(net, "met1", m1)
    else:
        lay.rect("met1", m1)
    return m1


def build(variant: str = "intact", kind: str = "ndiff") -> Layout:
    lay = Layout("guard_case")
    node = Box(0, 0, 1000, 1000)
    _contacted(lay, "diff", "nsdm", node, "int")
    inner = node.grow(1000)
    ring_net = "vss" if variant == "tied_vss" else "vnsh"
    gap = 600 if variant == "opened" else 0
    lay.place(guard_ring(inner, ring_net, kind=kind, open_gap_nm=gap), pins=True,
              prefix="g.")
    tap = Box(inner.x1 + 2000, 0, inner.x1 + 3000, 1000)
    tm1 = _contacted(lay, "tap", "psdm", tap, "vss")
    if variant == "strapped_vss":
        # a met1 strap from the ring's right side to the vss tap: ring shorted to vss
        (_, rs), = [t for t in lay.terms["g.ring"] if t[1].x0 >= inner.x1][:1]
        lay.rect("met1", Box(rs.x1 - 100, tm1.y0, tm1.x0 + 100, tm1.y1))
    return lay
