"""Guard-ring test layouts: an integrator-like node inside an n+ ring at vnsh.

node 'int': an n+ diffusion pad (the junction of a switch drain) with contacts and a
met1 wire; ring: guard_ring(..., 'vnsh'); outside: a p+ substrate tap on 'vss'.
Variants: intact, opened ring, ring on vss, ring strapped to vss (short).
kind: the ring's kind (guard_ring's: "ndiff", or "ntap" with its nwell ring).
The opened ring is a planted fault (issue 39): gds() draws the closed ring, writes its GDS
and cuts a copy (plant.cut_box), as guard_ring's open_gap_nm did before: a 600 nm gap
across the ring's right side, at the middle of its hole, on every layer of the ring.
"""
import sys
from pathlib import Path

from vufemtoamp import tech
from vufemtoamp.layout.geom import Box, Layout, r
from vufemtoamp.layout.guard import guard_ring
from vufemtoamp.layout.route import cut_array

sys.path.insert(0, str(Path(__file__).parent))
import plant  # noqa: E402

CELL = "guard_case"
GAP_NM = 600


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
    """The drawn case (the ring always closed: "opened" is cut by gds())."""
    lay = Layout(CELL)
    node = Box(0, 0, 1000, 1000)
    _contacted(lay, "diff", "nsdm", node, "int")
    inner = node.grow(1000)
    ring_net = "vss" if variant == "tied_vss" else "vnsh"
    lay.place(guard_ring(inner, ring_net, kind=kind), pins=True, prefix="g.")
    tap = Box(inner.x1 + 2000, 0, inner.x1 + 3000, 1000)
    tm1 = _contacted(lay, "tap", "psdm", tap, "vss")
    if variant == "strapped_vss":
        # a met1 strap from the ring's right side to the vss tap: ring shorted to vss
        (_, rs), = [t for t in lay.terms["g.ring"] if t[1].x0 >= inner.x1][:1]
        lay.rect("met1", Box(rs.x1 - 100, tm1.y0, tm1.x0 + 100, tm1.y1))
    return lay


def _rings(gds, layer: str) -> list:
    """The merged polygons with a hole on `layer`: the closed rings."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    top.flatten(True)
    reg = kdb.Region(top.shapes(ly.layer(*tech.LAYERS[layer]))).merged()
    return [p for p in reg.each() if p.holes()]


def gds(variant: str, path, kind: str = "ndiff") -> Path:
    """The case's GDS at `path`.  "opened": the intact case's GDS with the ring cut, a copy:
    a GAP_NM band across the ring's right side at its hole's middle, cut from its
    diffusion/tap, implant, licon, li1, mcon and met1 (and 2 x difftap.10 wider from the
    ntap ring's nwell, as the drawn gap kept the tap's enclosure), each by plant.cut_box."""
    import klayout.db as kdb
    path = Path(path)
    if variant != "opened":
        return build(variant, kind).gds(path)
    closed = build("intact", kind).gds(path.with_name(path.stem + "_closed.gds"))
    ring_layer = "diff" if kind == "ndiff" else "tap"
    (ring,) = _rings(closed, ring_layer)
    outer = ring.bbox()
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    # the band reaches past the ring's diffusion by its implant's and nwell's overhang
    m = max(r("nsd.5a"), r("difftap.10"))
    cy = (hole.bottom + hole.top) // 2 // 5 * 5
    x0, x1 = hole.right - m, outer.right + m
    layers = [ring_layer, "nsdm", "licon1", "li1", "mcon", "met1"]
    out = closed
    for name in layers:
        out = plant.cut_box(out, CELL, name, (x0, cy - GAP_NM // 2, x1, cy + GAP_NM // 2), path)
    if kind == "ntap":
        e = r("difftap.10")
        out = plant.cut_box(out, CELL, "nwell",
                            (x0, cy - GAP_NM // 2 - e, x1, cy + GAP_NM // 2 + e), path)
    # the ring is open on every conductor it had: no closed ring left on any of them
    for name in (ring_layer, "li1", "met1") + (("nwell",) if kind == "ntap" else ()):
        assert len(_rings(closed, name)) == 1 and not _rings(out, name), name
    return out
