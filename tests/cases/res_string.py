"""A divider string of p+ poly resistors for the block generator (layout/res.py).

    vdd -[Rs_0]- n1 -[Rs_1]- ... -[Rs_11]- vss       12 units, l = 60 um each
                 t7 = node after 5 units from vdd (7/12 vdd)  -> gate of M7
                 t4 = node after 8 units from vdd (4/12 vdd)  -> gate of M4
    Rdum_0, Rdum_1: dummy units (all terminals on vss) at the row ends

Pins: vdd, vss, t4, t7 (taps routed out), d4, d7 (drains of the two NMOS, sources on
vss).  Every resistor's third terminal is on the substrate net vss.  Faults are
planted by the tests in a copy of the GDS (tests/cases/plant.py), never in this netlist.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from vufemtoamp.block import Block
from vufemtoamp.devices import Mos, Res
from vufemtoamp.layout.blockgen import LayoutHints

UNITS = 12
TAPS = {"t7": 5, "t4": 8}          # tap net -> units between vdd and it
NMOS = Mos("nfet_01v8_lvt", w=1.0, l=1.0)


def node(k: int) -> str:
    """Net after k units from vdd."""
    if k == 0:
        return "vdd"
    if k == UNITS:
        return "vss"
    return next((t for t, n in TAPS.items() if n == k), f"n{k}")


@dataclass(frozen=True)
class ResString(Block):
    name: ClassVar[str] = "tst_res_string"
    l_um: float = 60.0
    dummies: bool = True
    nmos: bool = True       # False: the string alone (its row then draws its own p+ tap)

    @property
    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "t4", "t7") + (("d4", "d7") if self.nmos else ())

    def body(self) -> list[str]:
        r = Res(self.l_um)
        lines = []
        for k in range(UNITS):
            lines += r.instance(f"Rs_{k}", node(k), node(k + 1), "vss")
        if self.dummies:
            lines += Res(self.l_um, m=2).instance("Rdum", "vss", "vss", "vss")
        if self.nmos:
            lines += NMOS.instance("M4", "d4", "t4", "vss", "vss")
            lines += NMOS.instance("M7", "d7", "t7", "vss", "vss")
        return lines

    def layout_hints(self) -> LayoutHints:
        return LayoutHints(res_rows=(("Rs", "Rdum") if self.dummies else ("Rs",),))


# --- post-layout hook: the tap voltages at vdd = 1.2 V (tt, 27 C) ----------------------

VDD = 1.2
TAP_TOL = 1e-3          # a tap within 0.1 % of its ideal ratio (the string is uniform)


def post_layout(netlist, view: str, out):
    from pathlib import Path

    from vufemtoamp.results import BenchResult, Figure
    from vufemtoamp.signoff.extract import View
    from vufemtoamp.sim import runner
    v = View(view, netlist)          # the netlist is what the view says (issue 38)
    opts = runner.SimOptions()
    vals = runner.common_values("tt", 27.0, opts) | {
        "dut": str(Path(netlist).resolve()), "vdd": f"{VDD:g}", "cell": ResString().cell}
    deck = runner.render(Path(__file__).with_name("res_string_op.sp"), **vals)
    (r,) = runner.run([runner.Job(f"res_string_{view}", deck)], out, progress=False)
    if not r.ok:
        raise RuntimeError(r.error)
    figs, limits = [], {}
    for tap, k in TAPS.items():
        ideal = VDD * (UNITS - k) / UNITS
        rid = f"res_string_{tap}"
        figs.append(Figure(row=rid, value=r.measures[f"v{tap}"], unit="V", view=view,
                           corner="tt", temp_c=27.0))
        limits[rid] = {"figure": f"tap {tap}", "unit": "V", "min": ideal * (1 - TAP_TOL),
                       "max": ideal * (1 + TAP_TOL), "reason": "uniform string: k/12 of vdd"}
    res = BenchResult(f"res_string_{view}", figs, sim_options=opts.record(),
                      conditions=v.conditions())
    res.data["block_limits"] = limits
    res.data["idd_a"] = r.measures["idd"]
    return res
