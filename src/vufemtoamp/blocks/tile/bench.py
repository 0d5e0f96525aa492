"""Benches of the whole tile: transient (bitstream and count through the real bias
chain), supply power split by block, and the integrator node's floor by the
input-open ramp; the post-layout hook runs them on the extracted tile.

Decks: tile_tran.sp (clocked transient) and tile_ramp.sp (clock held, input open)
beside this module.  Every bias the modulator needs (Vnsh, Vrefp, ibias) comes from
the tile's own blocks; the bench drives only the tile's pins.
"""
from __future__ import annotations

import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from ... import results, tech
from ...params import TileParams
from ...results import BenchResult, Figure
from ...sim import runner
from .block import WIRING, Tile
from ...units import fmt_eng
from ..modulator import bench as mb

HERE = Path(__file__).parent
DECK = {k: HERE / f"{k}.sp" for k in ("tran", "ramp", "op", "cal", "floor_op")}
SPLIT_CELL = "vfa_tile_split"
SUPPLIES = tuple(WIRING) + ("glue",)

TRAN_OPTS = mb.TRAN_OPTS          # gmin 1e-18; tolerances relaxed for clock edges
STATIC_OPTS = runner.SimOptions()
POWER_IIN_A = 1e-9                # mid-range input while the power is averaged
# Power (long form): every corner of the kit (FET and R/C: tech.corners()), at 27 C and hot
# (LVT logic leakage grows ~20x by 85 C at the fast-P corners: the tile's worst case is fs
# 85 C)
POWER_TEMPS = (27.0, 85.0)
# short form (make tile, CI): the row's tt and extremes at 27 C, the hot extreme that
# draws the most (fs 85 C: 1.86 uW against 1.29 uW at tt 27 C), and the R/C extremes: the
# reference string draws VDD over a poly resistance 15 % lower at ll (hot: the most) and
# 15 % higher at hh
SHORT_POWER_POINTS = (("tt", 27.0), ("ss", 27.0), ("ff", 27.0), ("fs", 85.0),
                      ("ll", 85.0), ("hh", 27.0))
# pins the bench holds: outputs of the mirrors at mid-rail, iout at V(vpsh) (tt 27 C)
HOLD_V = {"viout": 0.65, "vmn_out": 0.6, "vmp_out": 0.6}


@dataclass(frozen=True)
class Dut:
    """What a deck instantiates: netlist text (or an .include), cell and its pins."""
    netlist: str
    cell: str
    pins: tuple[str, ...]
    split: bool = False

    @classmethod
    def schematic(cls, tile: Tile, split: bool = False) -> "Dut":
        if not split:
            return cls(tile.spice(), tile.cell, tile.pins)
        pins = tuple(p for p in tile.pins if p != "vdd") + tuple(f"vdd_{k}" for k in SUPPLIES)
        sub = [f".subckt {SPLIT_CELL} {' '.join(pins)}", *tile.body(split_supply=True),
               f".ends {SPLIT_CELL}"]
        return cls(tile.spice() + "\n".join(sub) + "\n", SPLIT_CELL, pins, True)

    @classmethod
    def from_file(cls, path: Path, tile: Tile) -> "Dut":
        return cls(f".include {Path(path).resolve()}", tile.cell, tile.pins)

    def supplies(self, vdd_v: float) -> tuple[str, list[str]]:
        """Supply source lines and the .control measures of their average currents."""
        names = [f"vdd_{k}" for k in SUPPLIES] if self.split else ["vdd"]
        src = [f"V{n} {n} 0 {vdd_v:g}" for n in names]
        meas = []
        for n in names:
            meas += [f"meas tran i_{n} avg i(V{n}) from=$t0 to=$tmeas",
                     f'echo "@@ i_{n} $&i_{n}"']
        if not self.split:
            meas += ["let ivdd = i_vdd", 'echo "@@ ivdd $&ivdd"']
        else:
            tot = " + ".join(f"i_{n}" for n in names)
            meas += [f"let ivdd = {tot}", 'echo "@@ ivdd $&ivdd"']
        return "\n".join(src), meas

    def pin_line(self) -> str:
        return " ".join("0" if p == "vss" else p for p in self.pins)


def _job(name: str, deck: str, corner: str, temp_c: float, opts: runner.SimOptions,
         mismatch: bool = False, **values) -> runner.Job:
    vals = runner.common_values(corner, temp_c, opts, mismatch) | \
        {k: str(v) for k, v in values.items()}
    return runner.Job(name, runner.render(DECK[deck], **vals), corner, temp_c, opts.seed)


def tran_job(dut: Dut, params: TileParams, iin_a: float, cycles: int, corner: str = "tt",
             temp_c: float = 27.0, tap: int = 2, en: bool = True, cal: bool = False,
             name: str | None = None, skip: int = mb.SKIP_CYCLES) -> runner.Job:
    """A clocked transient, timed as the modulator bench's (reset, `skip` settling clocks
    -- SETTLE_CYCLES where the packet is measured -- then `cycles` counted clocks), so
    modulator_bench.conversion() reads it (the job's tag "skip")."""
    T = 1 / params.fclk_hz
    tm = mb.conversion_times(T, cycles, skip)
    vdd = params.vdd_v
    supplies, meas = dut.supplies(vdd)
    meas = [m.replace("$t0", f"{tm['t0']:.6g}").replace("$tmeas", f"{tm['tmeas']:.6g}")
            for m in meas]
    sel = _sel(tap, vdd)
    j = _job(name or f"tile_{iin_a:.3g}A_{corner}_{temp_c:g}C", "tran", corner, temp_c,
             TRAN_OPTS, netlist=dut.netlist, cell=dut.cell, dutpins=dut.pin_line(),
             supplies=supplies, measures="\n".join(meas), vdd=vdd, iin=iin_a,
             cycles=cycles, tstart_hi=T / 2, thigh=T / 2 - 5e-9, tper=T,
             treset=mb.reset_times(T)[0], treset_off=mb.reset_times(T)[1],
             tstep=T / 100, tmax=T / 50, **tm,
             en=vdd if en else 0, cal=vdd if cal else 0, extra="", **sel, **HOLD_V)
    return replace(j, tags=j.tags + (("skip", str(skip)),))


def cint_of(netlist: Path | None, tile: Tile):
    """corner -> the integrating capacitance of `tile`'s netlist: an extraction's Cint
    MIMs at the corner plus the iin-vo wiring beside them (signoff.mimcaps.caps); None
    (the schematic): the drawn MIM at the corner.  The charge balance of a packet takes
    it: the schematic's 179.7 fF on the C extraction (185.4 fF) moved the tile's packet
    line by +/-0.2 %/nA with where a window's ends fell (issue 32)."""
    if netlist is None:
        return None
    from functools import cache
    from ...signoff.mimcaps import caps

    @cache
    def at(corner: str) -> float:
        c = caps(Path(netlist), tile, corner)
        return c["cint_mim_f"] + c["c_int_wiring_f"]
    return at


def ramp_job(dut: Dut, params: TileParams, corner: str = "tt", temp_c: float = 27.0,
             tstop_s: float = 0.02, name: str | None = None, tap: int = 2,
             cal: bool = False, opts: runner.SimOptions = STATIC_OPTS) -> runner.Job:
    treset = 20e-6
    supplies, _ = dut.supplies(params.vdd_v)
    vdd = params.vdd_v
    sel = _sel(tap, vdd)
    return _job(name or f"ramp_{corner}_{temp_c:g}C", "ramp", corner, temp_c, opts,
                netlist=dut.netlist, cell=dut.cell, dutpins=dut.pin_line(), supplies=supplies,
                vdd=params.vdd_v, treset=treset, treset_off=treset + 1e-6,
                t1=treset + 0.1 * tstop_s, tstop=tstop_s, tmax=tstop_s / 200,
                cal=vdd if cal else 0, **sel, **HOLD_V)


def _sel(tap: int, vdd: float) -> dict[str, float]:
    """Levels of the tap-select pins sel0..2 (sel0 = LSB) for tap w."""
    return {f"sel{b}": vdd if (tap >> b) & 1 else 0 for b in range(3)}


def _run(jobs: list[runner.Job], root: Path, label: str) -> list[runner.SimResult]:
    # no wall-clock limit: each run is bounded by its clocks (a 900 s limit killed the
    # conversions on a loaded two-core CI, the run after issue 32)
    return runner.run_checked(jobs, root, label=label)


# --- power ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Power:
    corner: str
    temp_c: float
    total_w: float
    by_block_w: dict
    count: int
    cycles: int
    # the second opinion (issue 50): VDD x I(VDD) of a DC operating point of the whole
    # tile on ONE supply (op.sp: clock held low, the loop closed by a bench resistor),
    # at the same corner and temperature -- another deck, another analysis, another
    # supply arrangement.  The transient's average over six supplies adds the clocked
    # part to it: 0.6 .. 2.0 % at the short form's six points (issue 50)
    op_w: float = float("nan")


def power_of(r: runner.SimResult, vdd_v: float, split: bool) -> tuple[float, dict]:
    m = r.measures
    if split:
        by = {k: -vdd_v * m[f"i_vdd_{k}"] for k in SUPPLIES}
        return float(sum(by.values())), by
    return -vdd_v * m["i_vdd"], {}


def run_power(tile: Tile, corners, temps, cycles: int, root: Path) -> list[Power]:
    """The tile's power at every (corner, temperature): a transient of the split-supply
    netlist (one source per block, Power.by_block_w), and its second opinion, an
    operating point of the one-supply tile at the same point (Power.op_w)."""
    dut = Dut.schematic(tile, split=True)
    one = Dut.schematic(tile)
    pts = [(c, t) for c in corners for t in temps]
    jobs = [tran_job(dut, tile.params, POWER_IIN_A, cycles, c, t, name=f"power_{c}_{t:g}C")
            for c, t in pts]
    jobs += [op_job(one, tile.params, c, t, name=f"power_op_{c}_{t:g}C") for c, t in pts]
    res = _run(jobs, root, "power")
    out = []
    for r, ro, (c, t) in zip(res, res[len(pts):], pts):
        tot, by = power_of(r, tile.params.vdd_v, True)
        conv = mb.conversion(_mod(tile), r, POWER_IIN_A, cycles)
        out.append(Power(c, t, tot, by, conv.count, cycles,
                         op_w=-tile.params.vdd_v * ro.measures["ivdd"]))
    return out


def _mod(tile: Tile):
    return tile.blocks()["modulator"]


def power_table(pw: list[Power]) -> str:
    hdr = (f"{'corner':6} {'T/C':>5} {'total':>10}  " + "  ".join(f"{k:>10}" for k in SUPPLIES)
           + f"  {'op, 1 supply':>12}")
    out = [hdr, "-" * len(hdr)]
    for p in pw:
        out.append(f"{p.corner:6} {p.temp_c:5g} {fmt_eng(p.total_w, 'W'):>10}  "
                   + "  ".join(f"{fmt_eng(p.by_block_w[k], 'W'):>10}" for k in SUPPLIES)
                   + f"  {fmt_eng(p.op_w, 'W'):>12}")
    out.append("total: the transient's average over the counted clocks (one source per block); "
               "op: the second opinion, VDD x I(VDD) of the one-supply tile's operating point "
               "(clock low)")
    return "\n".join(out)


def plot_power(pw: list[Power], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3))
    x = np.arange(len(SUPPLIES))
    w = 0.8 / len(pw)
    for i, p in enumerate(pw):
        ax.bar(x + i * w, [1e6 * p.by_block_w[k] for k in SUPPLIES], w,
               label=f"{p.corner} {p.temp_c:g} C (total {1e6 * p.total_w:.2f} uW)")
    ax.set_xticks(x + 0.4 - w / 2, SUPPLIES, fontsize=7)
    ax.set_ylabel("power (uW)")
    ax.set_title("Tile supply power by block, VDD 1.2 V", fontsize=8)
    ax.legend(fontsize=6), ax.grid(True, axis="y", lw=0.3)
    results.save_plot(fig, path)


# --- floor (input-open ramp) ---------------------------------------------------------------

def floor_from_ramp(r: runner.SimResult, cint_f: float, tstop_s: float) -> float:
    """Net current leaving iin from vo's ramp: I = Cint dvo/dt (+ = out of iin)."""
    m = r.measures
    return cint_f * (m["vo2"] - m["vo1"]) / (m["t2"] - m["t1"])


# --- calibration path leakage ------------------------------------------------------------

CAL_TAP = 2               # IREF/10^2 ~ 1 nA: the one-point calibration tap
CAL_OFF_TAP = 7           # IREF/10^7 ~ 10 fA: cal = 1 with no tap current to speak of
# Below 0 C the whole tile's op does not converge from gmin or source stepping (its
# sub-fA ladder and switch nodes) and the transient op can land on a wrong state (sf -20 C:
# 5.7 nA on iout at tap 2).  A 1e15 ohm shunt on every node (<= 1.2 fA per node, 1e-6 of
# the 1 nA tap) lets it converge; the gain is a 1 nA figure, not a floor.
CAL_RSHUNT_OHM = 1e15
CAL_RSHUNT_NOTE = ("Below 0 C: .option rshunt=1e15 (<= 1.2 fA per node against a 1 nA "
                   "tap) so the op converges; 27 and 85 C run without it.")
CAL_RAMP_S = 60e-6        # short: at fs 85 C the path leaks ~1.5 nA (vo moves 0.2 V)
FLOOR_RAMP_S = 2e-3


@dataclass(frozen=True)
class CalPath:
    corner: str
    temp_c: float
    floor_a: float        # input open, cal = 0: net current leaving iin (ramp)
    leak_a: float         # input open, cal = 1 at tap 7: what the path adds INTO iin (ramp)
    tap: int
    tap_a: float          # DC, cal = 0: the tap read on the iout pin (at V(vpsh))
    delivered_a: float    # DC, cal = 1: into iin (held at the virtual ground), geometric
                          # mean of swap 0/1 (the swap gives g and 1/g of the pair's ratio)
    delivered_swap_a: tuple[float, float] = (float("nan"), float("nan"))

    @property
    def gain(self) -> float:
        """Into iin over the iout reading: the calibration's error factor (1 = exact)."""
        return self.delivered_a / self.tap_a


def cal_jobs(dut: Dut, p: TileParams, points, tap: int = CAL_TAP, seed: int | None = None,
             tag: str = "") -> list[runner.Job]:
    """DC path gain jobs (cal.sp): cal = 0 on iout, then cal = 1 at swap 0 and 1.  With a
    seed: the corner's mismatch section (tt_mm ...), one draw per job."""
    supplies, _ = dut.supplies(p.vdd_v)
    opts = STATIC_OPTS if seed is None else replace(STATIC_OPTS, seed=seed)
    jobs = []
    for c, t in points:
        shunt = dict(shunt="", shunt_note="")
        if t < 0:
            shunt = dict(shunt=f".option rshunt={CAL_RSHUNT_OHM:g}",
                         shunt_note=CAL_RSHUNT_NOTE)
        jobs.append(_job(f"calgain{tag}_{c}_{t:g}C", "cal", c, t, opts,
                         mismatch=seed is not None, netlist=dut.netlist, cell=dut.cell,
                         dutpins=dut.pin_line(), supplies=supplies, vdd=p.vdd_v,
                         viin=p.shift_v + p.vref_v, **shunt, **_sel(tap, p.vdd_v), **HOLD_V))
    return jobs


def swap_mean(d0: float, d1: float) -> float:
    """The two swap states' currents combined as the calibration does: geometrically.
    With the pair's ratio 1 + e, swap 0 delivers (1 + e) x and swap 1 x / (1 + e): the
    geometric mean is exact, the arithmetic one keeps e^2/2 (tile MC, 200 runs: e up to
    23 %, arithmetic gain up to 1.022, geometric 0.9978 +/- 0.0007)."""
    return float(np.sqrt(d0 * d1))


def cal_gain_of(r: runner.SimResult) -> tuple[float, float, float]:
    """(tap on iout, into iin swap 0, into iin swap 1) from one cal.sp run."""
    m = r.measures
    return -m["i_iout"], m["i_iin0"], m["i_iin1"]


def run_cal_path(tile: Tile, points, root: Path, tap: int = CAL_TAP) -> list[CalPath]:
    """The calibration path per corner: input-open ramps with it off and on (no tap; above
    0 C, where the floor is a measurable current), and at DC the tap on iout (cal = 0)
    against what cal = 1 puts into iin at both swap states (the calibration takes their
    geometric mean: the mirror's mismatch cancels exactly)."""
    dut = Dut.schematic(tile)
    p = tile.params
    hot = [(c, t) for c, t in points if t > 0]
    jobs = []
    for c, t in hot:
        jobs += [ramp_job(dut, p, c, t, FLOOR_RAMP_S, name=f"floor_{c}_{t:g}C"),
                 ramp_job(dut, p, c, t, CAL_RAMP_S, name=f"cal_{c}_{t:g}C", tap=CAL_OFF_TAP,
                          cal=True, opts=TRAN_OPTS)]
    jobs += cal_jobs(dut, p, points, tap)
    res = {r.job.name: r for r in _run(jobs, root, "tile calibration path")}
    cint = _mod(tile).cint
    out = []
    for c, t in points:
        tap_a, d0, d1 = cal_gain_of(res[f"calgain_{c}_{t:g}C"])
        fl = lk = float("nan")
        if t > 0:
            # the ramp through the corner's own Cint (a MIM: the R/C corners move it)
            fl = floor_from_ramp(res[f"floor_{c}_{t:g}C"], cint.c_at(c), FLOOR_RAMP_S)
            lk = -floor_from_ramp(res[f"cal_{c}_{t:g}C"], cint.c_at(c), CAL_RAMP_S)
        out.append(CalPath(c, t, fl, lk, tap, tap_a, swap_mean(d0, d1), (d0, d1)))
    return out


def cal_path_table(rows: list[CalPath]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'floor (out)':>12} {'path, no tap':>13} "
           f"{'tap on iout':>12} {'swap 0':>10} {'swap 1':>10} {'path gain':>10}"]
    out += [f"{r.corner:6} {r.temp_c:5g} {fmt_eng(r.floor_a, 'A'):>12} "
            f"{fmt_eng(r.leak_a, 'A'):>13} {fmt_eng(r.tap_a, 'A'):>12} "
            f"{fmt_eng(r.delivered_swap_a[0], 'A'):>10} {fmt_eng(r.delivered_swap_a[1], 'A'):>10} "
            f"{r.gain:10.4f}" for r in rows]
    return "\n".join(out)


# --- floor per device on iin (issue 17) -------------------------------------------------

def floor_device_jobs(tile: Tile, points, seeds=None) -> list[runner.Job]:
    """The floor op per device at each (corner, temp); with `seeds`, one job per seed at
    each point in the corner's mismatch section (<corner>_mm: the OTA's offset drawn)."""
    mod, p = _mod(tile), tile.params
    dut = Dut.schematic(tile)
    supplies, _ = dut.supplies(p.vdd_v)

    def dev(path: str, mos) -> str:
        return f"@m.xdut.{path}.msky130_fd_pr__{mos.model}"
    from .block import SX_IIN
    draws = [(None, STATIC_OPTS)] if seeds is None else \
        [(s, replace(STATIC_OPTS, seed=s)) for s in seeds]
    return [_job(f"floor_dev_{c}_{t:g}C" + ("" if s is None else f"_s{s}"), "floor_op", c, t,
                 o, mismatch=s is not None, netlist=dut.netlist,
                 cell=dut.cell, dutpins=dut.pin_line(), supplies=supplies, vdd=p.vdd_v,
                 s2a=dev("xmod.xs2a", mod.s2_iin), sxa=dev("xsxa", SX_IIN),
                 m1=dev("xmod.xota_m1", mod.ota_in), **_sel(CAL_TAP, p.vdd_v), **HOLD_V)
            for c, t in points for s, o in draws]


def floor_device_row(r: runner.SimResult, corner: str, temp_c: float) -> dict:
    m = r.measures
    return dict(corner=corner, temp_c=temp_c, seed=r.job.seed, vos_v=m["vos"], s2a_a=m["s2a"],
                sxa_a=m["sxa"], ota_gate_a=m["ota_gate"],
                total_a=m["s2a"] + m["sxa"] + m["ota_gate"])


def run_floor_devices(tile: Tile, points, root: Path) -> list[dict]:
    """The tile's floor at the op, device by device (+ = leaving iin); the ramp of
    run_cal_path gives the net figure.  For the PMOS halves ngspice's id and ibd both
    count + leaving the drain on iin (checked on the modulator: they sum to the op)."""
    res = _run(floor_device_jobs(tile, points), root, "tile floor per device")
    return [floor_device_row(r, c, t) for (c, t), r in zip(points, res)]


def floor_device_table(rows: list[dict]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'Vos/mV':>7} {'S2A (mod)':>11} {'SXA (glue)':>11} "
           f"{'OTA gate':>9} {'sum':>10}   (+ = out of iin; Cint carries none)"]
    out += [f"{r['corner']:6} {r['temp_c']:5g} {1e3 * r['vos_v']:7.3f} "
            f"{fmt_eng(r['s2a_a'], 'A'):>11} {fmt_eng(r['sxa_a'], 'A'):>11} "
            f"{fmt_eng(r['ota_gate_a'], 'A'):>9} {fmt_eng(r['total_a'], 'A'):>10}" for r in rows]
    return "\n".join(out)


# --- the benches -------------------------------------------------------------------------

LONG_CYCLES = 256          # the brief: "Transistor-level transients cover four currents
                           # for 256 clocks" (its currents: mb.BRIEF_CURRENTS)
SHORT_CYCLES = 8


def conversion_plan(short: bool, iin: list[float] | None = None,
                    cycles: int | None = None) -> tuple[list[float], int]:
    """The whole-tile conversions' currents and clocks: the brief's four currents for
    LONG_CYCLES clocks in the long form, 1 nA for SHORT_CYCLES in the short one; --iin and
    --cycles override either."""
    return (list(iin or ([1e-9] if short else mb.BRIEF_CURRENTS)),
            cycles or (SHORT_CYCLES if short else LONG_CYCLES))


def bench(corners=None, temps=None, short=False, iin=None, cycles=None) -> int:
    """`vufemtoamp bench tile --iin ... --cycles ...`: whole-tile transistor-level
    conversions (every bias from the tile's own blocks; the input a bench current source
    on the iin pin) at the given currents, plus one conversion with the input open and
    cal = 1 at tap 2 (the splitter as the calibration source); then the tile's power at
    every corner (split by block), the full scale, the calibration path, over range and
    the end-to-end accuracy.  Conversions at --corners/--temps (default tt 27 C); power
    and the calibration path at the FET corners and the R/C ones (ll hh short, all four
    long), -20/27/85 C unless given.  The independent parts
    run at the same time (the runner shares the cores between them)."""
    from concurrent.futures import ThreadPoolExecutor

    from . import accuracy, fullscale, linearity, overrange
    tile = Tile()
    mod, p = _mod(tile), tile.params
    conv_pts = [(c, t) for c in (corners or ["tt"]) for t in (temps or [27.0])]
    currents, cycles = conversion_plan(short, iin, cycles)
    root = mb.work_dir("tile")
    dut = Dut.schematic(tile)
    jobs = [tran_job(dut, p, i, cycles, c, t) for c, t in conv_pts for i in currents]
    jobs += [tran_job(dut, p, 0.0, cycles, c, t, tap=CAL_TAP, cal=True,
                      name=f"tile_cal_tap{CAL_TAP}_{c}_{t:g}C") for c, t in conv_pts]
    pcorners = corners or list(tech.corners())
    ptemps = temps or list(POWER_TEMPS)
    ppts = ([(c, [t]) for c, t in SHORT_POWER_POINTS] if short and not (corners or temps)
            else [(c, ptemps) for c in pcorners])
    # the calibration path at every FET corner, -20/27/85 C, and at the R/C corners: in the
    # short form where the full scale is measured above 0 C (the end-to-end accuracy needs
    # both; the path itself read identically at tt, ll and hh, -20/27/85 C: it is MOS only
    # between the tap and iin), in the long form at every R/C corner and temperature
    allpts = [(c, t) for c in (corners or list(tech.fet_corners()))
              for t in (temps or [-20.0, 27.0, 85.0])]
    if not corners:
        allpts += ([pt for pt in fullscale.RC_SHORT_POINTS if pt[1] > 0] if short and not temps
                   else [(c, t) for c in tech.rc_corners() for t in (temps or tech.TEMPS_C)])
    fpts = list(fullscale.BENCH_SHORT_POINTS) if short and not (corners or temps) else allpts

    opts = [pt for pt in overrange.WORST_POINTS if pt in fpts] or fpts[:1]

    def fs_and_over():
        fs = fullscale.run(tile, fpts, root / "full_scale", dut, confirm=not short)
        fs_of = {(f.corner, f.temp_c): f.fs_a for f in fs}
        return fs, overrange.counts(tile, opts, fs_of, root / "over",
                                    cycles=8 if short else 16)

    with ThreadPoolExecutor(max_workers=5 + len(ppts)) as pool:
        # the whole-tile clock costs ~4 s of one core (tt, schematic): 256 clocks ~17 min.
        # The longest single run first: the recovery (a 3 x FS burst, then two
        # conversions) needs no measured full scale -- 3 x the drawn packet is over range
        # at every corner (the corners' full scale is within a few % of it)
        f_rec = pool.submit(overrange.recovery, tile, *opts[0], mod.full_scale_drawn_a,
                            1e-9, root / "recovery")
        f_fs = pool.submit(fs_and_over)
        f_conv = pool.submit(_run, jobs, root / "tran", "tile conversions")
        # the packet line's second current (1 nA) at every full-scale point (issue 32)
        lpts = [pt for pt in fpts if pt in linearity.SHORT_POINTS] if short else fpts
        f_low = pool.submit(linearity.run_low, tile, lpts, root / "line", dut)
        f_pws = [pool.submit(run_power, tile, [c], ts, 8, root / "power" / c) for c, ts in ppts]
        f_cp = pool.submit(run_cal_path, tile, allpts, root / "cal_path", CAL_TAP)
        res, cp = f_conv.result(), f_cp.result()
        pw = [x for f in f_pws for x in f.result()]
        (fs, ov), rec = f_fs.result(), f_rec.result()
        low = f_low.result()

    n = len(currents)
    conv, cal = [], []
    for k, (c, t) in enumerate(conv_pts):
        conv += [mb.conversion(mod, res[k * n + j], i, cycles) for j, i in enumerate(currents)]
        cal.append(mb.conversion(mod, res[len(conv_pts) * n + k], 0.0, cycles))
    print(mb.conversion_table(conv))
    for cv in conv:
        print(f"{fmt_eng(cv.iin_a, 'A'):>8} {cv.corner} {cv.temp_c:g}C: {cv.bits}")
    for cv in cal:
        print(f"calibration, input open, cal = 1 at tap {CAL_TAP}: {cv.corner} {cv.temp_c:g} C "
              f"count {cv.count}/{cv.cycles}, tap delivers {fmt_eng(cv.i_residue_a, 'A')} "
              f"(count + residue)")
    mb.plot_conversions(mod, conv, results.build_dir() / "plots" / "tile_bitstreams.png")
    BenchResult("tile", [], TRAN_OPTS.record(),
                dict(cycles=cycles, fclk_hz=p.fclk_hz, cal_tap=CAL_TAP,
                     input="bench current source into the tile's iin pin; biases from the "
                           "tile's extractor and shift generator"),
                dict(conversions=[asdict(cv) for cv in conv],
                     calibration=[asdict(cv) for cv in cal])).write()

    # power and the calibration path: 27 and 85 C (a -20 C op of the path is below
    # double precision, as the splitter's -20 C floor)
    print(power_table(pw))
    plot_power(pw, results.build_dir() / "plots" / "power_by_block.png")
    figs = [Figure("power", pp.total_w, "W", pp.corner, pp.temp_c,
                   note=f"whole tile, VDD {p.vdd_v} V, average over {pp.cycles} clocks "
                        f"at Iin {fmt_eng(POWER_IIN_A, 'A')}, tap 2 to iout")
            for pp in pw]
    BenchResult("tile_power", figs, TRAN_OPTS.record(),
                dict(points=[(c, t) for c, ts in ppts for t in ts], cycles=8, iin_a=POWER_IIN_A),
                dict(power=[asdict(pp) for pp in pw])).write()
    print("full scale on the whole tile (its own Vnsh, vrefp, ibias):")
    print(fullscale.table(fs))
    BenchResult("tile_full_scale", fullscale.figures(fs), TRAN_OPTS.record(),
                dict(points=fpts, est_cycles=fullscale.EST_CYCLES,
                     confirm_cycles=fullscale.CONFIRM_CYCLES if not short else None),
                dict(rows=fullscale.as_data(fs))).write()
    print(f"calibration path: floor and path leakage by input-open ramps (cal = 0; cal = 1 "
          f"at tap {CAL_OFF_TAP}); gain at tap {CAL_TAP} (DC) = into iin (cal = 1, geometric "
          f"mean of swap 0/1) / iout reading (cal = 0)")
    print(cal_path_table(cp))
    # 85 C at every corner and tt 27 C (at ss/ff 27 C the closed-loop op meets a singular
    # matrix in the shift generator's string that the runner rightly does not pass)
    # (the floor does not move with R or C: the FET corners only)
    dpts = [pt for pt in allpts if pt[1] == 85.0 and pt[0] in tech.fet_corners()] + \
        [pt for pt in allpts if pt == ("tt", 27.0)]
    fd = run_floor_devices(tile, dpts, root / "floor_dev")
    print("floor at iin per device (op, integrator closed at DC by a bench resistor):")
    print(floor_device_table(fd))
    figs = [Figure("cal_path_gain", r.gain, "", r.corner, r.temp_c,
                   note=f"whole tile, tap {CAL_TAP} ({fmt_eng(r.tap_a, 'A')} on iout); swap 0 "
                        f"{r.delivered_swap_a[0] / r.tap_a:.4f}, swap 1 "
                        f"{r.delivered_swap_a[1] / r.tap_a:.4f}") for r in cp]
    BenchResult("tile_cal_path", figs, STATIC_OPTS.record(),
                dict(tap=CAL_TAP, no_tap=CAL_OFF_TAP, ramp_s=CAL_RAMP_S,
                     floor_ramp_s=FLOOR_RAMP_S, below_0c=CAL_RSHUNT_NOTE,
                     tran_sim_options=TRAN_OPTS.record()),
                dict(rows=[asdict(r) | {"gain": r.gain} for r in cp], floor_devices=fd)).write()
    print("over range (whole tile, from reset): " + "; ".join(
        f"{o.corner} {o.temp_c:g} C {o.multiple:g} FS {o.count}/{o.cycles}" for o in ov))
    print(f"recovery after {rec['burst']} clocks at 3 FS ({rec['corner']} {rec['temp_c']:g} C): "
          f"1 nA reads {rec['right_after']}/{rec['cycles']} right after, "
          f"{rec['after_discard']}/{rec['cycles']} after {rec['recover_clocks']} clocks "
          f"discarded, {rec['from_reset']}/{rec['cycles']} from reset")
    BenchResult("tile_over_range", [], TRAN_OPTS.record(),
                dict(points=opts, recover_clocks=overrange.RECOVER_CLOCKS),
                dict(rows=overrange.as_data(ov), recovery=rec)).write()
    # the nonlinearity row on the whole tile: the packet per current (issue 32)
    floors = {(r.corner, r.temp_c): r.floor_a for r in cp}
    tl = linearity.combine(tile, fs, low, floors, short=short)
    print("nonlinearity on the whole tile (packet line per point; the row's procedure in the "
          "behavioural loop):")
    print(linearity.table(tl))
    BenchResult("tile_nonlinearity", linearity.figures(tl), TRAN_OPTS.record(),
                dict(points=[(r.corner, r.temp_c) for r in tl], cycles=linearity.LINE_CYCLES,
                     i_cal_a=mb.I_CAL_A, loop_clocks=accuracy.N_CONV),
                dict(rows=linearity.as_data(tl))).write()
    figs, rows = accuracy.figures(tile, accuracy.points_from(fs, cp, tl))
    print("the user's accuracy, end to end (error in % of reading after the datasheet's "
          "calibration):")
    print(accuracy.table(rows))
    BenchResult("tile_accuracy", figs, STATIC_OPTS.record(),
                dict(cycles=accuracy.N_CONV, currents_a=list(accuracy.CURRENTS_A),
                     cal_tap=CAL_TAP), dict(rows=rows)).write()
    return 0


# the power row's worst R/C point (the string's lowest resistance, hot), post-layout too
RC_POST_POWER_POINT = ("ll", 85.0)
# the nonlinearity row's post-layout points (issue 32): tt 27 C (the row's) and fs 85 C,
# where the extracted tile's packet grows fastest (0.32 %/nA against 0.22 at tt 27 C,
# tt/sf/fs/ll/hh at -20..85 C measured)
NL_POST_POINTS = (("tt", 27.0), ("fs", 85.0))


def post_layout(netlist: Path, view: str, out: Path, fs_points=None) -> BenchResult:
    """Sign-off hook: the floor (input-open ramp, tt 27 C), the tile power and a
    conversion at 1 nA (tt; post-layout the power also at RC_POST_POWER_POINT), the full
    scale at `fs_points` (default: fullscale.SHORT_POINTS and its R/C points), and the
    nonlinearity row at tt 27 C from the 1 nA and the 0.9 FS conversions (the packet per
    current, linearity.py), on the schematic ("pre") or the extracted tile ("post").
    The schematic's R/C points are `bench tile`'s (the same deck on the same netlist):
    "pre" leaves them out; fs_points=() measures no full-scale point (and so no packet
    line): the short sign-off's schematic half, whose points bench tile measures."""
    from concurrent.futures import ThreadPoolExecutor

    from ...signoff.extract import View
    from . import fullscale, linearity
    tile = Tile()
    v = View(view, netlist)
    dut = Dut.from_file(netlist, tile)
    p = tile.params
    cyc = linearity.LINE_CYCLES      # the 1 nA conversion is also the packet line's low point
    ramp_s = 0.02
    post = view != "pre"
    jobs = [ramp_job(dut, p, "tt", 27.0, ramp_s, name=f"ramp_{view}"),
            tran_job(dut, p, POWER_IIN_A, cyc, "tt", 27.0, name=f"tran_{view}",
                     skip=mb.SETTLE_CYCLES)]
    if post:
        jobs.append(tran_job(dut, p, POWER_IIN_A, cyc, *RC_POST_POWER_POINT,
                             name=f"tran_{view}_{RC_POST_POWER_POINT[0]}_"
                                  f"{RC_POST_POWER_POINT[1]:g}C"))
    fs_pts = list(fs_points if fs_points is not None else
                  fullscale.SHORT_POINTS + fullscale.RC_POST_POINTS)
    if not post:
        fs_pts = [pt for pt in fs_pts if pt[0] not in tech.rc_corners()]
    # the packet line's 1 nA conversions beyond tt 27 C's (the power's): post only (the
    # schematic's are bench tile's)
    nl_more = [pt for pt in NL_POST_POINTS if pt != ("tt", 27.0) and pt in fs_pts] if post else []
    jobs += [tran_job(dut, p, POWER_IIN_A, cyc, c, t, name=f"line_{view}_{c}_{t:g}C",
                     skip=mb.SETTLE_CYCLES) for c, t in nl_more]
    ci = cint_of(netlist, tile) if post else None
    # the power's second opinion (issue 50): the one-supply operating point of this
    # netlist at each power point (op.sp), as run_power's
    pw_pts = [("tt", 27.0)] + ([RC_POST_POWER_POINT] if post else [])
    op_jobs = [op_job(dut, p, c, t, name=f"power_op_{view}_{c}_{t:g}C") for c, t in pw_pts]
    with ThreadPoolExecutor(max_workers=3) as pool:     # the runner shares the cores
        f_fs = (pool.submit(fullscale.run, tile, fs_pts, Path(out) / "fs", dut, view=view,
                            cint_of=ci) if fs_pts else None)
        f_op = pool.submit(_run, op_jobs, Path(out) / "power_op", f"tile {view} op")
        rr, rt, *rest = pool.submit(_run, jobs, Path(out), f"tile {view}").result()
        rt_rc, rt_nl = rest[:len(rest) - len(nl_more)], rest[len(rest) - len(nl_more):]
        fs = f_fs.result() if f_fs else []
        power_op = [dict(corner=c, temp_c=t, op_w=-p.vdd_v * r.measures["ivdd"])
                    for (c, t), r in zip(pw_pts, f_op.result())]
    cint = ci("tt") if ci else _mod(tile).cint.c_f
    i_floor = floor_from_ramp(rr, cint, ramp_s)
    tot, _ = power_of(rt, p.vdd_v, False)
    tot_rc = power_of(rt_rc[0], p.vdd_v, False)[0] if post else None
    conv = mb.conversion(_mod(tile), rt, POWER_IIN_A, cyc)
    figs = [Figure("leakage_floor", abs(i_floor), "A", "tt", 27.0,
                   note="whole tile, input open, clock held low: Cint dvo/dt"),
            Figure("power", tot, "W", "tt", 27.0,
                   note=f"whole tile, average over {cyc} clocks at 1 nA")]
    if post:
        figs.append(Figure("power", tot_rc, "W", *RC_POST_POWER_POINT,
                           note=f"whole tile, average over {cyc} clocks at 1 nA (the R/C "
                                "corner where the reference string draws the most)"))
    figs += fullscale.figures(fs, view)
    low = {("tt", 27.0): conv} | {pt: mb.conversion(_mod(tile), r, POWER_IIN_A, cyc)
                                   for pt, r in zip(nl_more, rt_nl)}
    tl = linearity.combine(tile, [f for f in fs if (f.corner, f.temp_c) in low], low,
                           {("tt", 27.0): i_floor}, view, cint_of=ci)
    # a fixed note: it pairs the post figure with the pre one in the sign-off table; the
    # line's numbers are in data["nonlinearity"]
    figs += [replace(f, note="whole tile: packet line from the 1 nA and 0.9 FS conversions, "
                             "the row's procedure in the behavioural loop")
             for f in linearity.figures(tl)]
    return BenchResult(f"tile_{view}", v.label(figs), STATIC_OPTS.record(),
                       v.conditions() | dict(tran_sim_options=TRAN_OPTS.record()),
                       dict(floor_a=i_floor, vo_ramp=dict(rr.measures), power_w=tot,
                            power_rc=dict(corner=RC_POST_POWER_POINT[0],
                                          temp_c=RC_POST_POWER_POINT[1], power_w=tot_rc)
                            if post else None, power_op=power_op,
                            count=conv.count, cycles=cyc, bits=conv.bits,
                            i_count_a=conv.i_count_a, full_scale=fullscale.as_data(fs),
                            nonlinearity=linearity.as_data(tl)))


if __name__ == "__main__":
    sys.exit(bench(short="--short" in sys.argv))


def op_job(dut: Dut, params: TileParams, corner: str = "tt", temp_c: float = 27.0,
           name: str | None = None) -> runner.Job:
    supplies, _ = dut.supplies(params.vdd_v)
    return _job(name or f"op_{corner}_{temp_c:g}C", "op", corner, temp_c, STATIC_OPTS,
                netlist=dut.netlist, cell=dut.cell, dutpins=dut.pin_line(), supplies=supplies,
                vdd=params.vdd_v, **HOLD_V)
