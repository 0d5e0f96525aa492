"""A two-device NMOS mirror drawn from the layout library's unit transistors, for
the sign-off tests: n_in diode-connected units then n_out output units in a row.

  vss: every source strapped up on met1 to the unit's body-tap bar; tap bars
       joined on met1 across the row (pin vss, met1)
  in:  every gate bar and the input units' drains, on a met2 rail below (pin in)
  out: the output units' drains, on a met2 rail at mid-diffusion (pin out)

Faults: short_out_vss straps one output drain up to the tap bar on met1 (the shape
of 'Vnsh shorted to ground'); drawn_out draws fewer output units than the
schematic has (the shape of 'Ma = 5 units').
"""
from __future__ import annotations

from pathlib import Path

from vufemtoamp.devices import Mos
from vufemtoamp.layout import mos as lmos
from vufemtoamp.layout.geom import Box, Layout
from vufemtoamp.layout import route

UNIT = Mos("nfet_01v8_lvt", w=1.0, l=1.0)
CELL = "tst_mirror"
PINS = ("in", "out", "vss")
GAP_NM = 1000        # between unit bounding boxes
VIA_HALF_NM = 160    # met1-met2 via landing, 0.32 um square


def _bbox(boxes):
    b = boxes[0]
    for o in boxes[1:]:
        b = b.union(o)
    return b


def _land(lay: Layout, cx: int, cy: int) -> Box:
    cx -= cx % 5
    cy -= cy % 5
    return route.via(lay, "met1", "met2",
                     Box(cx - VIA_HALF_NM, cy - VIA_HALF_NM, cx + VIA_HALF_NM, cy + VIA_HALF_NM))


def layout(n_in: int = 1, n_out: int = 1, short_out_vss: bool = False) -> Layout:
    u = lmos.unit(UNIT)
    ub = u.bbox()
    pitch = ub.w + GAP_NM
    pitch -= pitch % 5
    lay = Layout(CELL)
    terms: list[dict[str, Box]] = []
    for k in range(n_in + n_out):
        dx = k * pitch - ub.x0
        lay.place(u, dx=dx, prefix=f"u{k}.")
        terms.append({t: _bbox([b for _, b in lst]).moved(dx, 0) for t, lst in u.terms.items()})
    # vss: sources strapped up to the tap bars, tap bars joined across the row
    for t in terms:
        s, b = t["s"], t["b"]
        lay.rect("met1", Box(s.x0, s.y0, s.x1, b.y1))
    bars = [t["b"] for t in terms]
    vss_bar = Box(bars[0].x0, bars[0].y0, bars[-1].x1, bars[0].y1)
    lay.rect("met1", vss_bar)
    route.pin(lay, "vss", "met1", vss_bar)
    # in: gate bars on a met2 rail; input drains dropped onto it
    gates = [t["g"] for t in terms]
    gy = gates[0].cy
    landings = [_land(lay, g.cx, gy) for g in gates]
    for k in range(n_in):
        d = terms[k]["d"]
        top = _land(lay, d.cx, d.cy)
        lay.rect("met2", Box(top.x0, landings[k].y0, top.x1, top.y1))
        landings.append(top)
    rail = Box(landings[0].x0, landings[0].y0, landings[len(gates) - 1].x1, landings[0].y1)
    lay.rect("met2", rail)
    route.pin(lay, "in", "met2", rail)
    # out: output drains on a met2 rail at mid-diffusion
    outs = [_land(lay, terms[k]["d"].cx, terms[k]["d"].cy) for k in range(n_in, n_in + n_out)]
    orail = _bbox(outs)
    lay.rect("met2", orail)
    route.pin(lay, "out", "met2", orail)
    if short_out_vss:
        d, b = terms[n_in]["d"], terms[n_in]["b"]
        lay.rect("met1", Box(d.x0, d.y0, d.x1, b.y1))
    return lay


def gds(path: Path, **kw) -> Path:
    return layout(**kw).gds(path)


def schematic(n_in: int = 1, n_out: int = 1) -> str:
    lines = [f".subckt {CELL} {' '.join(PINS)}",
             *UNIT.scaled(n_in).instance("Min", "in", "in", "vss", "vss"),
             *UNIT.scaled(n_out).instance("Mout", "out", "in", "vss", "vss"),
             f".ends {CELL}", ""]
    return "\n".join(lines)


# --- as a Block, with a post-layout hook, for the whole flow ---------------------

from dataclasses import dataclass  # noqa: E402
from typing import ClassVar  # noqa: E402

from vufemtoamp.block import Block  # noqa: E402
from vufemtoamp.results import BenchResult, Figure  # noqa: E402
from vufemtoamp.sim import runner  # noqa: E402

CASES = Path(__file__).parent


@dataclass(frozen=True)
class MirrorBlock(Block):
    name: ClassVar[str] = "tst_mirror"
    n_in: int = 1
    n_out: int = 10
    drawn_out: int | None = None     # a fault when not n_out
    short_out_vss: bool = False

    @property
    def cell(self) -> str:
        return CELL

    @property
    def pins(self) -> tuple[str, ...]:
        return PINS

    def body(self) -> list[str]:
        return schematic(self.n_in, self.n_out).splitlines()[1:-1]

    def layout(self) -> Layout:
        return layout(self.n_in, self.drawn_out or self.n_out, self.short_out_vss)

    def gds(self, path=None):
        return self.layout().gds(path)


def mirror_op(netlist: Path, out: Path, iin_a: float = 100e-12, name: str = "op") -> dict:
    opts = runner.SimOptions()
    vals = runner.common_values("tt", 27.0, opts) | {"dut": str(Path(netlist).resolve()),
                                                     "iin": f"{iin_a:g}", "vout": "0.3"}
    job = runner.Job(name, runner.render(CASES / "tst_mirror_op.sp", **vals))
    (r,) = runner.run([job], out, progress=False)
    if not r.ok:
        raise RuntimeError(r.error)
    return r.measures | {"sim_options": opts.record()}


def post_layout(netlist: Path, view: str, out: Path) -> BenchResult:
    """The hook: the mirror ratio Iout/Iin at 100 pA, held as a splitter step."""
    from vufemtoamp.signoff.extract import View
    v = View(view, netlist)          # the netlist is what the view says (issue 38)
    m = mirror_op(netlist, out, name=f"tst_mirror_{view}")
    fig = Figure(row="splitter_ratio", value=m["iout"] / m["iin"], view=view,
                 note="test mirror 1:10 at 100 pA")
    return BenchResult(f"tst_mirror_{view}", [fig], sim_options=m["sim_options"],
                       conditions=v.conditions())


def from_params(params) -> MirrorBlock:
    """A registry Entry.factory stand-in (the tile parameters do not size this test cell)."""
    return MirrorBlock()
