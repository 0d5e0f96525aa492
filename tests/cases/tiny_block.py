"""A one-transistor Block drawn by tiny_cells, and a post-layout hook for it, to run
the whole sign-off flow before the real blocks have layouts.

The hook measures the nfet's off-state drain current at Vd = 0.6 V and reports it
as the leakage_floor row: with the gate at -0.2 V it is a few fA (PASS), with the
gate at 0 V about 0.5 pA (FAIL), so the flow's verdict can be driven both ways.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

from vufemtoamp.block import Block
from vufemtoamp.devices import Mos
from vufemtoamp.results import BenchResult, Figure
from vufemtoamp.signoff.extract import View
from vufemtoamp.sim import runner

import tiny_cells

CASES = Path(__file__).parent


@dataclass(frozen=True)
class TinyNfet(Block):
    name: ClassVar[str] = "tiny"
    w_um: float = 1.0          # schematic width
    drawn_w_um: float = 1.0    # layout width (a fault when different)
    short_ds: bool = False

    @property
    def cell(self) -> str:
        return "tiny_nfet"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("d", "g", "s", "b")

    def body(self) -> list[str]:
        return Mos("nfet_01v8_lvt", w=self.w_um, l=0.5).instance("M0", "d", "g", "s", "b")

    def gds(self, path=None):
        return tiny_cells.nfet_cell(Path(path), w_um=self.drawn_w_um, short_ds=self.short_ds)


def make_hook(vg: float):
    def post_layout(netlist: Path, view: str, out: Path) -> BenchResult:
        v = View(view, netlist)          # refuses a view the netlist is not (issue 38)
        opts = runner.SimOptions()
        vals = runner.common_values("tt", 27.0, opts) | {"dut": str(Path(netlist).resolve()),
                                                         "vg": f"{vg:g}"}
        job = runner.Job(f"tiny_off_{view}", runner.render(CASES / "tiny_nfet_op.sp", **vals))
        (r,) = runner.run([job], out, progress=False)
        if not r.ok:
            raise RuntimeError(r.error)
        fig = Figure(row="leakage_floor", value=r.measures["id"], unit="A", view=view,
                     note="tiny nfet off current")
        return BenchResult(f"tiny_{view}", [fig], sim_options=opts.record(),
                           conditions=v.conditions())
    return post_layout
