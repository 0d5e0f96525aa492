"""Release 2 (issue 13), the whole chain: the tile's own splitter tap -> a bias copier ->
the log-domain LPF, cut-off measured through the tile's own bias (deck lpf_chain.sp).

Status: a MEASURED PROPOSAL, not part of the tile.  The filter and its copier are not in
`Tile` (block.py) because they do not fit the tile's area row (<= 0.02 mm^2): area_study()
draws the proposal with the tile's own floorplanner (TileWithLpf: the tile, unchanged, plus
one part LpfBias = copier + filter with its ibc guard) and measures the bounding box:
0.02803 mm^2 (125.39 x 223.54 um) with k = 8, 0.02452 mm^2 with single 0.42/20 devices
(k = 1), against the tile's 0.01981 (spec/open.toml tile_lpf_area).  No packing can
help: the smallest box each part offers the floorplanner (parts_study) sums to 17,637 um^2
for the tile's four parts (extractor 2,980, shift 1,929, splitter 5,593, modulator +
mirror + glue 7,135) before any channel or gap, and the copier + filter part adds 6,782
(k = 8) or 2,407 um^2 (k = 1): 24,418 / 20,043 um^2, both over the row's 20,000.

This bench instantiates the signed-off tile unchanged, takes its tap out of the iout pin
(cal = 0, the datasheet's tap read-out) and feeds the copier and the filter beside it,
all at transistor level (the filter is the signed-off block lpf; the copier is drawn from
kit devices with their junctions).  Measured (`python -m vufemtoamp.blocks.tile.lpf_chain
--corners tt,ss,ff --temps 27 --tap 5|6|7`; theory Ib2/(2 pi n_s Ut C) on the design C,
which the schematic reads ~4 % fast by design, block lpf)::

    tap  corner  tap current  Ib1/Ib2  V(t)-V(vpsh)  DC gain  fc/theory
     5   tt        1.208 pA    0.986      +2.8 mV     0.981     1.056
     5   ss        1.125 pA    0.922      +2.0 mV     0.917     1.148
     5   ff        1.286 pA    1.000      +6.6 mV     0.995     1.034
     6   ss        149.9 fA    1.000      +3.8 mV     0.966     1.051
     6   ff        185.7 fA    1.001     +73.2 mV     0.973     1.043
     7   tt         42.1 fA    1.000     +12.0 mV     0.889     1.098
     7   ss         41.7 fA    1.002      +5.1 mV     0.889     1.093
     7   ff        166.5 fA    1.003    +116.6 mV     0.970     1.036

(tap 6 at tt: the run's op met an overflow in a kit resistor's expression, recovered by
gmin stepping, which the runner counts as a failure; its data read by hand: 157.7 fA,
ratio 1.045.)  Tap 7 reads the splitter's floor at 27 C (~42 fA, not IREF/10^7 ~ 10 fA)
and at ff the clamp saturates (t 117 mV above vpsh: the PMOS stacks' off current).  At
-20 C (tile shunt 1e15 ohm) tap 5 gives Ib1/Ib2 0.725 tt, 0.564 ss, 0.921 ff: ib1 sits
too high for MP1 (below).  At 85 C the 1 pA steps did not finish (ss: time step too
small; tt, ff stopped after 10 and 20 min): the block does not track at 1 pA there.

The copier (vfa_lpfcopy), sizes from the wt-lpf designer's scratch study (DC, tt/ss
27 C: the tap held at V(vpsh) to < 0.1 %; Ib1/Ib2 sigma 10.5 % with k = 8)::

    vdd ─ MPI (k x 0.42/20 in series, gate gp) ─ t ── the tile's iout pin (the tap sinks Ib)
    clamp: MCA (gate t) / MCB (gate vpsh) 1/2, loads MLA (diode) / MLB 0.42/2 -> gp,
           tail MCT 0.42/8 on vnsh: t held at V(vpsh), the splitter's dump level
    vdd ─ MP1 (k x 0.42/20, gp) ─ ib1                    Ib1 into the filter
    vdd ─ MP2 (k x 0.42/20, gp) ─ u ─ MNI (k x 0.42/20, gate gn) ─ vss
          MNF 0.42/1 follower (vdd, gate u) -> gn, MND 0.42/8 sink on vnsh, MCU 2/3 MOS
          capacitor on u (~50 fF).  Measured at 1 pA, tt 27 C: without it u and gn fell
          into a relaxation oscillation 10 ms into the step (u -0.07..0.73 V); with the
          filter's 0.42/1 MOS cap (~3.6 fF) the sink still wobbled 2.25..2.77 pA (u +/-
          11 mV: the stacks' internal nodes are slow poles at pA); at 2/3 um it holds
          2.4017..2.4026 pA.  The bias is DC, so the slow pole costs nothing.
    ibc ─ MNA, MNB (k x 0.42/20 each, gate gn) ─ vss      Ib1 + Ib2 out of the filter

What it does not solve (the wt-lpf study found both; the table above shows them again):
at ff 27 C the PMOS stacks with their gate at vdd still pass ~160 fA, so taps below that
cannot be copied; at -20 C ib1 sits at 1.16..1.18 V and MP1 leaves saturation at 1 pA.
Both need the PMOS sources on a rail ~0.15 V below vdd and the filter's ib1 level
lowered -- a block change.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

from ...block import Block
from ...devices import Mos
from ...params import param
from ...sim import runner
from ...spec.derive import phi_t
from ..lpf import bench as lb
from ..lpf.block import LogLpf
from .block import Tile

DECK = Path(__file__).with_name("lpf_chain.sp")
UNIT_P = Mos("pfet_01v8_lvt", w=0.42, l=20.0)
UNIT_N = Mos("nfet_01v8_lvt", w=0.42, l=20.0)
CLAMP_PAIR = Mos("nfet_01v8_lvt", w=1.0, l=2.0)
CLAMP_LOAD = Mos("pfet_01v8_lvt", w=0.42, l=2.0)
TAIL = Mos("nfet_01v8_lvt", w=0.42, l=8.0)
FOLLOWER = Mos("nfet_01v8_lvt", w=0.42, l=1.0)
MOS_CAP = Mos("nfet_01v8_lvt", w=2.0, l=3.0)       # MCU on u (docstring)
STACK_K = 8               # units in series per copier device (0.42/160 um)
CHAIN_TAP = 5             # IREF/10^5: ~1 pA at tt 27 C (tau ~2.7 ms)
STEP = lb.STEP            # Iin = Ib1 -> 1.2 Ib1, as the block bench
VOUT_V = lb.VOUT_V        # the filter's output held at 1.0 V
HOLD_V = {"vmn_out": 0.6, "vmp_out": 0.6}


def _stack(tag: str, d: str, g: str, s: str, b: str, u: Mos, k: int) -> list[str]:
    nodes = [d] + [f"{tag.lower()}_{i}" for i in range(1, k)] + [s]
    out = []
    for i in range(k):
        out += u.instance(f"{tag}{i}", nodes[i], g, nodes[i + 1], b)
    return out


def copier(k: int = STACK_K) -> list[str]:
    """The copier's device lines (subckt vfa_lpfcopy t ib1 ibc vnsh vpsh vdd vss)."""
    return (["* tap node t clamped to vpsh: PMOS input stack on gp, 5-T OTA"]
            + _stack("MPI", "t", "gp", "vdd", "vdd", UNIT_P, k)
            + CLAMP_PAIR.instance("MCA", "cy", "t", "cat", "vss")
            + CLAMP_PAIR.instance("MCB", "gp", "vpsh", "cat", "vss")
            + CLAMP_LOAD.instance("MLA", "cy", "cy", "vdd", "vdd")
            + CLAMP_LOAD.instance("MLB", "gp", "cy", "vdd", "vdd")
            + TAIL.instance("MCT", "cat", "vnsh", "vss", "vss")
            + ["* Ib1 into the filter's ib1; Ib into the NMOS copy"]
            + _stack("MP1", "ib1", "gp", "vdd", "vdd", UNIT_P, k)
            + _stack("MP2", "u", "gp", "vdd", "vdd", UNIT_P, k)
            + ["* NMOS 1:2 (gate-shifting follower): Ib1 + Ib2 out of ibc"]
            + _stack("MNI", "u", "gn", "vss", "vss", UNIT_N, k)
            + FOLLOWER.instance("MNF", "vdd", "u", "gn", "vss")
            + MOS_CAP.instance("MCU", "vss", "u", "vss", "vss")
            + TAIL.instance("MND", "gn", "vnsh", "vss", "vss")
            + _stack("MNA", "ibc", "gn", "vss", "vss", UNIT_N, k)
            + _stack("MNB", "ibc", "gn", "vss", "vss", UNIT_N, k))


def job(tile: Tile, corner: str = "tt", temp_c: float = 27.0, tap: int = CHAIN_TAP,
        ib_guess_a: float = 1e-12, lpf: LogLpf | None = None, k: int = STACK_K,
        name: str | None = None) -> runner.Job:
    from . import bench as tb
    lpf = lpf or LogLpf()
    p = tile.params
    dut = tb.Dut.schematic(tile)
    supplies, _ = dut.supplies(p.vdd_v)
    tau = lb._tau_guess(ib_guess_a, temp_c, lpf.c_lpf_f)
    t0 = 0.5 * tau
    u = lpf.unit
    j = u.junctions()
    v = dict(netlist=dut.netlist, cell=dut.cell, dutpins=dut.pin_line(), supplies=supplies,
             lpf=lpf.spice(), lpfcell=lpf.cell, ib_guess=f"{ib_guess_a:.6g}",
             copier="\n".join(copier(k)), vdd=p.vdd_v,
             vout=VOUT_V, dstep=STEP, t0=f"{t0:.6g}", trise=f"{tau / 1000:.6g}",
             tstep=f"{tau / lb.STEPS_PER_TAU:.6g}", tmax=f"{t0 + 7 * tau:.6g}",
             model=u.subckt, w=u.w, l=u.l, ad=j.ad_um2, pdj=j.pd_um,
             **tb._sel(tap, p.vdd_v), **HOLD_V)
    # below 0 C the whole tile's op needs the tile bench's shunt (bench.CAL_RSHUNT_OHM:
    # <= 1.2 fA per node, 0.1 % of the 1 pA tap; without it the op did not converge)
    v["shunt"] = f".option rshunt={tb.CAL_RSHUNT_OHM:g}" if temp_c < 0 else ""
    vals = runner.common_values(corner, temp_c, tb.STATIC_OPTS) | {kk: str(x) for kk, x in v.items()}
    return runner.Job(name or f"lpfchain_t{tap}_{corner}_{temp_c:g}C",
                      runner.render(DECK, **vals), corner, temp_c)


def probe_job(corner: str, temp_c: float, lpf: LogLpf | None = None) -> runner.Job:
    """The filter block's own probe (lpf/probe.sp: the loop device's slopes, no tile):
    n_s at the chain's Ib2, as the block bench reads it.  A deck of its own: spliced into
    the chain's deck its dc sweeps re-solve the whole tile at every point (and overflowed
    a model expression at tt 27 C, tap 6)."""
    from . import bench as tb
    u = (lpf or LogLpf()).unit
    j = u.junctions()
    vals = runner.common_values(corner, temp_c, tb.STATIC_OPTS) | {
        "model": u.subckt, "w": str(u.w), "l": str(u.l), "ad": str(j.ad_um2), "pdj": str(j.pd_um)}
    return runner.Job(f"lpfprobe_{corner}_{temp_c:g}C", runner.render(lb.PROBE, **vals),
                      corner, temp_c)


@dataclass(frozen=True)
class Chain:
    corner: str
    temp_c: float
    tap: int
    tap_a: float          # the tile's tap, out of its iout pin into the splitter
    ib1_a: float          # copied into the filter's ib1
    isink_a: float        # copied out of the filter's ibc (Ib1 + Ib2)
    v_tap: float          # the tap node (iout pin), clamped at ...
    v_vpsh: float         # ... the tile's own V(vpsh)
    gain: float           # Io/Iin at DC (Iin = Ib1): Ib1/Ib2 times the loop's
    n_s: float
    fc_hz: float          # step fit
    fc_theory_hz: float   # Ib2/(2 pi n_s Ut C), C = the design 100 fF (the block's theory)
    fit_rms: float

    @property
    def ib2_a(self) -> float:
        return self.isink_a - self.ib1_a

    @property
    def split(self) -> float:
        """Ib1/Ib2: the copies' ratio, a DC gain error of its own size."""
        return self.ib1_a / self.ib2_a

    @property
    def ratio(self) -> float:
        return self.fc_hz / self.fc_theory_hz


def parse(r: runner.SimResult, p: runner.SimResult, lpf: LogLpf | None = None,
          tap: int = CHAIN_TAP) -> Chain:
    """The chain run r with the probe p of its corner and temperature."""
    lpf = lpf or LogLpf()
    if not r.ok:
        raise RuntimeError(f"{r.job.name}: {r.error} (see {r.workdir}/ngspice.log)")
    m, t_c = r.measures, r.job.temp_c
    ut = phi_t(t_c)
    # tau = n_s*Ut*C/Ib2 (block docstring, Eq. 14 with Ib1 != Ib2: Iin*Ib1/Ib2 = Io +
    # (n_s*Ut*C/Ib2) dIo/dt); Ib2 = the sink less Ib1
    ib = m["isink"] - m["ib1"]
    _, ns = lb.slopes(p, ib, ut)
    d = r.wrdata("step.txt")
    tau0 = lb._tau_guess(m["ib1"], t_c, lpf.c_lpf_f)
    # the deck's step time came from the guess Ib: refit from the deck's own t0
    t0 = float(r.job.deck.split("pwl(0 0 ", 1)[1].split()[0])
    tau, rms = lb.fit_step(d[:, 0], d[:, 1], t0, tau0)
    # the DC gain at Iin = Ib1 (the second op, Iin set to the first op's Ib1)
    return Chain(r.job.corner, t_c, tap, m["itap"], m["ib1b"], m["isink"], m["vt"], m["vpsh"],
                 m["io0b"] / m["iin"], ns, 1 / (2 * math.pi * tau),
                 ib / (2 * math.pi * ns * ut * lpf.c_lpf_f), rms)


def run(tile: Tile | None = None, points=(("tt", 27.0),), root: Path | None = None,
        tap: int = CHAIN_TAP, ib_guess_a: float = 1e-12, lpf: LogLpf | None = None,
        k: int = STACK_K, strict: bool = True) -> list[Chain]:
    """The chain at each (corner, T); strict: a run that fails raises, else it is named on
    stderr and left out."""
    from . import bench as tb
    from ... import results
    tile = tile or Tile()
    root = Path(root or results.build_dir() / "sim" / "lpf_chain")
    jobs = [job(tile, c, t, tap, ib_guess_a, lpf, k) for c, t in points]
    jobs += [probe_job(c, t, lpf) for c, t in points]
    if strict:
        res = tb._run(jobs, root, "tile lpf chain")
    else:
        res = runner.run(jobs, root, label="tile lpf chain")
        for r in res:
            if not r.ok:
                print(f"{r.job.name}: did not run to the end: {r.error}", file=sys.stderr)
    n = len(points)
    return [parse(r, p, lpf, tap) for r, p in zip(res[:n], res[n:]) if r.ok and p.ok]


def table(rows: list[Chain]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'tap':>3} {'tap (A)':>10} {'Ib1':>10} {'Ib2':>10} "
           f"{'Ib1/Ib2':>8} {'V(t)-Vpsh':>10} {'gain':>7} {'n_s':>6} {'fc (Hz)':>8} "
           f"{'theory':>8} {'ratio':>6} {'fit':>6}"]
    out += [f"{c.corner:6} {c.temp_c:5g} {c.tap:3d} {c.tap_a:10.4g} {c.ib1_a:10.4g} "
            f"{c.ib2_a:10.4g} {c.split:8.4f} {1e3 * (c.v_tap - c.v_vpsh):+8.2f}mV "
            f"{c.gain:7.4f} {c.n_s:6.3f} {c.fc_hz:8.3f} {c.fc_theory_hz:8.3f} "
            f"{c.ratio:6.3f} {c.fit_rms:6.3f}" for c in rows]
    return "\n".join(out)


# --- the proposal drawn: area ---------------------------------------------------------

@dataclass(frozen=True)
class LpfBias(Block):
    """The proposal's one part: the copier and the filter (not registered: not a block of
    the tile).  Its tap input t is the tile's iout pin (cal = 0), as in the chain bench."""
    k: int = param(STACK_K, "units in series per copier device (0.42/20 um each)", "", 1, 32)

    name: ClassVar[str] = "lpfbias"

    @property
    def cell(self) -> str:
        return f"vfa_lpfbias_k{self.k}"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("t", "lpf_in", "lpf_out", "vnsh", "vpsh", "vdd", "vss")

    def children(self) -> tuple[Block, ...]:
        return (LogLpf(),)

    def body(self) -> list[str]:
        lpf = LogLpf()
        return copier(self.k) + [f"Xlpf lpf_in lpf_out ib1 ibc vnsh vpsh vdd vss {lpf.cell}"]

    def layout_hints(self):
        from ...layout.blockgen import LayoutHints
        return LayoutHints(guard=("ibc", "vnsh"))      # the filter's own guard (block lpf)


@dataclass(frozen=True)
class TileWithLpf(Tile):
    """The tile unchanged plus LpfBias on its iout net, drawn by the tile's floorplanner."""
    k: int = param(STACK_K, "units in series per copier device", "", 1, 32)

    @property
    def cell(self) -> str:
        return f"vfa_tile_lpf_k{self.k}"

    @property
    def pins(self) -> tuple[str, ...]:
        return super().pins + ("lpf_in", "lpf_out")

    def children(self) -> tuple[Block, ...]:
        return super().children() + (LpfBias(self.k),)

    def connections(self):
        b = LpfBias(self.k)
        return super().connections() + [("lpfbias", "Xlpfb", b, [{"t": "iout"}.get(q, q)
                                                                  for q in b.pins])]


def area_study(k: int = STACK_K) -> tuple[float, float, float]:
    """(width um, height um, area mm^2) of TileWithLpf(k) as the floorplanner draws it."""
    from ...layout import blockgen
    lay = blockgen.generate(TileWithLpf(k=k))
    b = lay.bbox()
    return b.w / 1e3, b.h / 1e3, b.w * b.h / 1e12


def parts_study(k: int = STACK_K) -> list[tuple[str, float, float]]:
    """(part, width um, height um) of the smallest box each part of TileWithLpf(k) offers
    the floorplanner (layout.floorplan.shapes): their sum is a floor under any packing."""
    from ...layout import blockgen, floorplan
    t = TileWithLpf(k=k)
    out = []
    for part in floorplan.parts(t, t.layout_hints()):
        m = min(floorplan.shapes(part), key=lambda x: x.w * x.h)
        out.append((part.name, m.w / 1e3, m.h / 1e3))
    return out


def main(argv: list[str] | None = None) -> int:
    """python -m vufemtoamp.blocks.tile.lpf_chain [--corners tt,ss,ff] [--temps 27] [--tap 5]
    [--ib-guess 1e-12] [--k 8] [--area]: the chain's table, or the proposal's area."""
    import argparse
    a = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    a.add_argument("--corners", default="tt")
    a.add_argument("--temps", default="27")
    a.add_argument("--tap", type=int, default=CHAIN_TAP)
    a.add_argument("--ib-guess", type=float, default=1e-12,
                   help="the tap current expected (A): places the step and the time step")
    a.add_argument("--k", type=int, default=STACK_K)
    a.add_argument("--area", action="store_true", help="draw the proposal, print its box")
    a.add_argument("-o", "--out", default=None)
    o = a.parse_args(argv)
    if o.area:
        w, h, mm2 = area_study(o.k)
        print(f"tile + copier (k = {o.k}) + filter: {w:.2f} x {h:.2f} um = {mm2:.5f} mm2")
        ps = parts_study(o.k)
        for name, pw, ph in ps:
            print(f"  part {name:12s} smallest box {pw:6.2f} x {ph:6.2f} um = {pw * ph:6.0f} um2")
        print(f"  sum of the smallest boxes {sum(pw * ph for _, pw, ph in ps):.0f} um2 "
              "(no channel, no gaps)")
        return 0
    pts = [(c, float(t)) for c in o.corners.split(",") for t in o.temps.split(",")]
    rows = run(Tile(), pts, o.out, o.tap, o.ib_guess, LogLpf(), o.k,
               strict=False)
    print(table(rows))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
