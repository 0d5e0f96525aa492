"""The modulator's nwells as kit parasitic diodes (issue 17).

Every nwell the generator draws on vrefp, the guard ring's net (the S2A/S2B/SP row and
the guard ring's nwell) is a junction to the p substrate.  Magic does not extract it (no
device for a plain nwell in the kit's extraction deck) and LVS compares drawn devices, so
it is not in the schematic; the benches add it, with the area and perimeter of the drawn
well, as the kit's `sky130_fd_pr__model__parasitic__diode_pd2nw` (anode = substrate,
cathode = nwell).  It connects vss and vrefp only: it loads the vrefp source, never iin.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from ... import results
from .block import Modulator

DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"


@dataclass(frozen=True)
class Well:
    name: str
    net: str           # the well's net (its n+ taps' label)
    area_um2: float
    perim_um: float

    def line(self, sub: str = "0") -> str:
        return f"X{self.name} {sub} {self.net} {DIODE} area={self.area_um2:.4f} perim={self.perim_um:.3f}"


@lru_cache(maxsize=4)
def wells(mod: Modulator, net: str | None = None) -> tuple[Well, ...]:
    """The drawn nwells tied to `net` (default: the guard ring's net, vrefp), from the
    block's GDS."""
    import klayout.db as kdb
    from ...layout.guard import extract_nets
    net = net or well_net(mod)
    path = mod.gds(results.build_dir() / "layout" / f"{mod.cell}_wells.gds")
    l2n, L = extract_nets(path, mod.cell)
    circ = l2n.netlist().circuit_by_name(mod.cell)
    out = []
    for n in circ.each_net():
        labels = {s for s in (n.name or "").split(",") if s}
        if net not in labels:
            continue
        reg = l2n.shapes_of_net(n, L["nwell"], True).merged()
        for k, poly in enumerate(reg.each()):
            p = kdb.Region(poly)
            kind = "RING" if poly.holes() else "ROW"
            out.append(Well(f"DNW_{kind}{len(out)}", net, p.area() / 1e6, p.perimeter() / 1e3))
    return tuple(out)


def well_net(mod: Modulator) -> str:
    """The net of S2's nwell and of the guard ring: the ring's (layout hints), vrefp."""
    return mod.layout_hints().guard[1]


def diode_lines(mod: Modulator, sub: str = "0") -> str:
    ws = wells(mod)
    return "\n".join([f"* drawn nwells on {well_net(mod)} as kit diodes (blocks/modulator/wells.py)"]
                     + [w.line(sub) for w in ws])
