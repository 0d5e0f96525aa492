"""The nonlinearity row on the whole tile (issue 32): the packet measured per current on the
tile with its own references, and the row's procedure run on it.

Why per current: the packet Cref*(V(iin) - V(vrefn)) + the switches' charge grows with the
input wherever the integrator's virtual ground or the packet's reset level moves with it
-- the OTA's lag behind the input's ramp (Iin/Cint)/w_u, p's wiring to vo, a reference
that has not settled after the last packet.  One packet pooled over every conversion
(q_in / sum(count)) hides that growth, and the modulator alone on ideal bench references
does not have the tile's references: on the tile as it was, the packet grew 1.0 % from 1
to 2.5 nA (the issue's charge balance) while the pooled loop read 0.07 %.

Per point (corner, temperature): the 0.9 FS conversion the full-scale bench already runs
(fullscale.py) and one conversion at the calibration current (1 nA), both LINE_CYCLES
clocks; each gives its own packet by charge balance (Conversion.packet_c); the packet
line through them (conversion.packet_line) goes into the behavioural loop
(LoopParams.q_slope_s), and the loop runs the row's procedure (nonlinearity.py: zero-input
offset, one-point gain at 1 nA, 2^17-clock readings from 10 pA to the range's top).

Beside the loop's figure stands the transistor level's own answer, with no model in it:
the reading of the 0.9 FS current after the one-point calibration at 1 nA is off by
Q(1 nA)/Q(0.9 FS) - 1 (`direct_pct`); the loop's error at that same current
(`loop_at_top_pct`) must agree with it (tests/test_tile_linearity.py), and an independent
deck (tests/test_nl_packet_case.py, the handed-over case c-nl-packet) measures the same
growth on 48-clock conversions at strict tolerances.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ...results import Figure
from ..modulator import behavioural
from ..modulator import bench as mb
from ..modulator.nonlinearity import I_CAL_A, N_CONV, ROW, nonlinearity, nonlinearity_figure
from . import fullscale
from .bench import Dut, _mod, _run, tran_job

LINE_CYCLES = fullscale.EST_CYCLES    # as the 0.9 FS conversion: count + residue per packet
# The short form's points (bench tile --short): the row's coverage (tt, two FET corners,
# ll, hh) at 27 C, where the end-to-end row is held too, and fs 85 C, where the packet
# grew fastest on the schematic (0.12 %/nA); the long form: every full-scale point
SHORT_POINTS = (("tt", 27.0), ("sf", 27.0), ("fs", 27.0), ("fs", 85.0), ("ll", 27.0),
                ("hh", 27.0))


@dataclass(frozen=True)
class TileLine:
    """The packet line and the row's figure at one point of the whole tile."""
    corner: str
    temp_c: float
    view: str
    currents_a: tuple           # the conversions' inputs (1 nA, 0.9 FS)
    packets_c: tuple            # each one's own packet (charge balance)
    counts: tuple
    q0_c: float                 # the line at zero input
    slope_s: float              # its growth per ampere (LoopParams.q_slope_s)
    i_floor_a: float            # the floor the loop carries (+ = leaving iin)
    floor_from: str             # where that floor was measured
    direct_pct: float           # transistor level: Q(1 nA)/Q(top) - 1, in %
    loop_at_top_pct: float      # the loop's error at the same current after the procedure
    worst_pct: float            # the row's figure: the loop's worst error, 10 pA .. top
    top_a: float                # the sweep's top (nonlinearity.span_top_a)
    params: dict                # LoopParams (asdict)
    note: str = ""              # the figure's note (the procedure as run)
    curve_i_a: tuple = ()       # the loop's readings: inputs and errors (fraction)
    curve_err: tuple = ()
    cint_f: float = float("nan")      # the integrating capacitance the idle clocks showed
    cint_mim_f: float = float("nan")  # the drawn MIMs at the corner, beside it

    @property
    def growth_pct_per_na(self) -> float:
        return 100 * self.slope_s * 1e-9 / self.q0_c


def lines(tile, pts_convs: dict, floors: dict | None = None, view: str = "pre",
          short: bool = True, cint_of=None) -> list[TileLine]:
    """TileLines from conversions already run: pts_convs {(corner, temp): [Conversion,
    ...]} (two or more currents each); floors {(corner, temp): floor_a} from the tile's
    input-open ramps (a point without one carries no floor, said in floor_from);
    cint_of(corner): the netlist's integrating capacitance (bench.cint_of)."""
    mod = _mod(tile)
    out = []
    for (c, t), convs in pts_convs.items():
        fl = (floors or {}).get((c, t))
        i_floor = 0.0 if fl is None or fl != fl else fl
        cint = cint_of(c) if cint_of else None
        q0, s, pts = mb.packet_line(mod, convs, i_floor, cint)
        p = mb.loop_params(mod, convs, i_floor, cint_f=cint)
        nl = nonlinearity(p, short)
        i_lo = min(i for i, _, _ in pts)
        i_hi = max(i for i, _, _ in pts)
        q = {i: qq for i, qq, _ in pts}
        at_top = behavioural.calibrate(p, [i_hi], N_CONV, I_CAL_A, n_zero=N_CONV,
                                       n_cal=N_CONV).err[0]
        direct = 100 * (q[i_lo] / q[i_hi] - 1)
        growth = 100 * s * 1e-9 / q0
        fig = nonlinearity_figure(
            mod, nl, c, t, row=ROW,
            how=(f"whole tile, own references; packet line from {LINE_CYCLES}-clock conversions "
                 f"at {', '.join(f'{i * 1e9:.3g} nA' for i, _, _ in pts)}: {growth:+.3f} %/nA; "
                 f"transistor level at {i_hi * 1e9:.3g} nA after calibration at "
                 f"{i_lo * 1e9:.3g} nA {direct:+.3f} % (loop {100 * at_top:+.3f} %)"))
        out.append(TileLine(c, t, view, tuple(i for i, _, _ in pts),
                            tuple(qq for _, qq, _ in pts), tuple(n for _, _, n in pts),
                            q0, s, i_floor,
                            "none measured at this point" if fl is None or fl != fl
                            else "input-open ramp, same point",
                            direct, 100 * float(at_top), fig.value,
                            float(nl["i_a"][-1]), asdict(p), fig.note,
                            tuple(float(x) for x in nl["i_a"]),
                            tuple(float(x) for x in nl["strict"].err), p.cint_f,
                            mod.cint.c_at(c)))
    return out


def run_low(tile, points, root: Path, dut: Dut | None = None, view: str = "pre") -> dict:
    """The conversions at the calibration current (1 nA, LINE_CYCLES clocks) at `points`:
    {(corner, temp): Conversion}.  Independent of the full-scale runs: the two go at once."""
    dut = dut or Dut.schematic(tile)
    points = list(points)
    jobs = [tran_job(dut, tile.params, I_CAL_A, LINE_CYCLES, c, t,
                     name=f"line_{view}_{c}_{t:g}C", skip=mb.SETTLE_CYCLES) for c, t in points]
    mod = _mod(tile)
    return {pt: mb.conversion(mod, r, I_CAL_A, LINE_CYCLES)
            for pt, r in zip(points, _run(jobs, root, f"tile packet line ({view})"))}


def combine(tile, fs_rows: list, low: dict, floors: dict | None = None, view: str = "pre",
            short: bool = True, cint_of=None) -> list[TileLine]:
    """TileLines where both conversions exist: fullscale.run's rows (each with its 0.9 FS
    conversion) and run_low's.  A point whose 0.9 FS conversion saturated has no packet
    there and is left out (its full-scale row fails already)."""
    convs = {(f.corner, f.temp_c): [low[(f.corner, f.temp_c)], f.conv] for f in fs_rows
             if f.conv is not None and not f.saturated and (f.corner, f.temp_c) in low}
    return lines(tile, convs, floors, view, short, cint_of)


def figures(rows: list[TileLine]) -> list[Figure]:
    """The nonlinearity row's figures (one per point, in its view)."""
    return [Figure(ROW, r.worst_pct, "%", r.corner, r.temp_c, view=r.view, note=r.note)
            for r in rows]


def table(rows: list[TileLine]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'view':4} {'packet @1nA':>12} {'@top':>9} {'top':>8} "
           f"{'growth':>10} {'direct':>8} {'loop':>8} {'row fig':>8}",
           "      (fC; growth in % per nA; direct = Q(1 nA)/Q(top) - 1, loop = the model's "
           "error at top; row = the loop's worst 10 pA .. top)"]
    for r in rows:
        q = dict(zip(r.currents_a, r.packets_c))
        lo, hi = min(q), max(q)
        out.append(f"{r.corner:6} {r.temp_c:5g} {r.view:4} {q[lo] * 1e15:12.4f} "
                   f"{q[hi] * 1e15:9.4f} {hi * 1e9:6.3f}nA {r.growth_pct_per_na:+9.3f}% "
                   f"{r.direct_pct:+7.3f}% {r.loop_at_top_pct:+7.3f}% {r.worst_pct:7.3f}%")
    return "\n".join(out)


def as_data(rows: list[TileLine]) -> list[dict]:
    return [asdict(r) | {"growth_pct_per_na": r.growth_pct_per_na} for r in rows]


def plot(rows: list[dict], path: Path) -> None:
    """The loop's error curves per point (the row's procedure) with the transistor level's
    own reading at the top current after the calibration at 1 nA (crosses, `direct_pct`):
    the second opinion beside the figure."""
    from ..modulator.nonlinearity import plot_nonlinearity
    pre = [r for r in rows if r.get("view", "pre") == "pre"]
    key = lambda r: f"{r['corner']} {r['temp_c']:g} C"           # noqa: E731
    plot_nonlinearity({key(r): (r["curve_i_a"], r["curve_err"]) for r in pre}, path,
                      marks={key(r): ([max(r["currents_a"])], [r["direct_pct"] / 100])
                             for r in pre},
                      title="whole tile: behavioural loop on the packet line (lines); "
                            "transistor level at 0.9 FS after calibration at 1 nA (x)")
