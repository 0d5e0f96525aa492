"""`vufemtoamp mc tile`: Monte Carlo of the whole tile where its matching matters.

The whole tile netlist (Tile().spice(): every block and the glue) under the kit's
per-instance mismatch (section tt_mm; run k draws with seed + k, runner.mc_jobs'
convention), 27 C, operating points only (deck mc.sp beside this module, clock held low):

  figure                        measured as                                 held against
  splitter step ratio I(w)/I(w+1) taps 0..5 through the tile's decoder and     row splitter_ratio
                                the SIO switch on the iout pin (at V(vpsh))  (7.5 .. 12.5)
  calibration path gain         tap 2: into iin (cal = 1, geom. mean swap 0/1) row cal_path_gain
                                over the iout reading (cal = 0)              (0.99 .. 1.01)
  Vref = V(vrefp) - V(vrefn)    the tile's own ShiftGen, at tap 2, cal = 0    block limit tile_vref_mc:
                                                                             Vref +/- 5 % per run
  mirror gain Iout/Iin (mn, mp) 1 nA and 100 fA into mn_in / out of mp_in,   block limits
                                outputs 0.2 V from their rails                mirror/derive.py

Held taps: the row holds a step when both taps are above 10x the splitter's floor (~35 fA
at 27 C, `bench splitter`); with the tile's IREF ~115 nA, taps 6 (~170 fA) and 7 are not.
The Vref limit: shift/bench.py MC_VREF_3SIGMA (issue 11: the mismatch 3 sigma of Vref
inside +/- 5 %) applied to each sample; the 3 sigma itself is reported beside it.

Yield = the fraction of runs whose figure is inside its limit.  Every run's figures are
written (results.BenchResult `tile_mc`) under their row ids, so `vufemtoamp check` holds
the Monte Carlo samples of splitter_ratio and cal_path_gain with the corner figures (at
tt); the block limits travel with the result (data["block_limits"]) as the sign-off
hooks carry theirs.  The command exits 1 when any sample is outside its limit or a run
failed.
"""
from __future__ import annotations

import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ... import results, spec
from ...results import BenchResult, Figure
from ...sim import runner
from ...units import fmt_eng
from ..mirror import derive as mirror_derive
from ..shift import bench as shift_bench
from . import bench as tb
from .block import Tile

DECK = Path(__file__).with_name("mc.sp")
HELD_TAPS = 6                       # taps 0..5: steps I0/I1 .. I4/I5 held
CAL_TAP = tb.CAL_TAP                # 2: the one-point calibration tap (~1 nA)
MIRROR_CURRENTS_A = (1e-9, 100e-15)
VDS_MIRROR_V = 0.2                  # mirror outputs: 0.2 V from their source rails
CORNER, TEMP_C = "tt", 27.0
JOBS = 2                            # ngspice jobs at once (the machine is shared)
VREF_REL = shift_bench.MC_VREF_3SIGMA


@dataclass(frozen=True)
class McRun:
    """One mismatch draw of the whole tile."""
    seed: int
    iout_a: tuple[float, ...]            # taps 0..HELD_TAPS-1 on iout (cal = 0)
    vnsh_v: float                        # at CAL_TAP, cal = 0
    vrefp_v: float
    vpsh_v: float
    vrefn_v: float                       # the packet's reset level (issue 32)
    into_iin_a: tuple[float, float]      # cal = 1 at CAL_TAP, swap 0 / swap 1
    mirror_in_a: tuple[float, ...]
    n_out_a: tuple[float, ...]
    p_out_a: tuple[float, ...]

    @property
    def ratios(self) -> list[float]:
        return [a / b for a, b in zip(self.iout_a[:-1], self.iout_a[1:])]

    @property
    def tap_a(self) -> float:
        return self.iout_a[CAL_TAP]

    @property
    def cal_gain(self) -> float:
        from .bench import swap_mean
        return swap_mean(*self.into_iin_a) / self.tap_a

    @property
    def vref_v(self) -> float:
        return self.vrefp_v - self.vrefn_v

    def mirror_gain(self, side: str) -> list[float]:
        out = self.n_out_a if side == "n" else self.p_out_a
        return [o / i for o, i in zip(out, self.mirror_in_a)]


def _cur_tag(i_a: float) -> str:
    return fmt_eng(i_a, "A").replace(" ", "")


def mirror_limit_id(side: str, i_a: float) -> str:
    return f"mirror_gain_{side}_{_cur_tag(i_a)}_mc"


def block_limits(tile: Tile) -> dict[str, dict]:
    """Limits of the figures that have no spec row (flow.block_limits format)."""
    vref = tile.params.vref_v
    lim = {"tile_vref_mc": dict(
        figure="Vref = V(vrefp) - V(vrefn) of the tile's own ShiftGen, one Monte Carlo sample",
        unit="V", min=vref * (1 - VREF_REL), max=vref * (1 + VREF_REL),
        reason=f"shift/bench.py MC_VREF_3SIGMA: issue 11 puts the mismatch 3 sigma of Vref "
               f"inside +/- {100 * VREF_REL:g} % of {vref} V; each sample is held there")}
    for side in ("n", "p"):
        for i in MIRROR_CURRENTS_A:
            lim[mirror_limit_id(side, i)] = mirror_derive.block_limit(
                side, i, VDS_MIRROR_V, "in the tile, tile's own Vnsh/Vpsh")
    return lim


def jobs(tile: Tile, runs: int, seed: int, dut: tb.Dut | None = None) -> list[runner.Job]:
    dut = dut or tb.Dut.schematic(tile)
    p = tile.params
    supplies, _ = dut.supplies(p.vdd_v)
    csel = {f"c{k}": v for k, v in tb._sel(CAL_TAP, p.vdd_v).items()}
    return runner.mc_jobs(
        "tile_mc", DECK, runs, seed, CORNER, TEMP_C, tb.STATIC_OPTS,
        netlist=dut.netlist, cell=dut.cell, dutpins=dut.pin_line(), supplies=supplies,
        vdd=p.vdd_v, ntaps=HELD_TAPS, caltap=CAL_TAP, viin=p.shift_v + p.vref_v,
        imir_n=" ".join(f"{i:g}" for i in MIRROR_CURRENTS_A), imir0=MIRROR_CURRENTS_A[0], nmir=len(MIRROR_CURRENTS_A),
        vds_mir=VDS_MIRROR_V, **csel)


_HARD = ("Error", "error:", "aborted", "iteration limit", "Timestep too small",
         "no such vector", "Could not find", "failed to converge", "source stepping failed")


def converged(r: runner.SimResult) -> bool:
    """runner's verdict, except a "singular matrix" warning met inside gmin stepping that
    then completed: ngspice reports a hard op failure as an Error (op aborted), which stays
    fatal; 2 of 40 draws (seeds 40, 47) met the warning at mn_in and every op of the deck
    completed."""
    if r.ok:
        return True
    if r.returncode != 0 or "singular matrix" not in r.error:
        return False
    return not any(h.lower() in line.lower() for line in r.log.splitlines()
                   if "@@" not in line for h in _HARD)


def parse(r: runner.SimResult) -> McRun:
    if not converged(r):
        raise RuntimeError(f"{r.job.name}: {r.error} (see {r.workdir}/ngspice.log)")
    m = r.measures
    nm = len(MIRROR_CURRENTS_A)
    return McRun(r.job.seed, tuple(m[f"iout_{w}"] for w in range(HELD_TAPS)),
                 m[f"vnsh_{CAL_TAP}"], m[f"vrefp_{CAL_TAP}"], m[f"vpsh_{CAL_TAP}"],
                 m[f"vrefn_{CAL_TAP}"],
                 (m["i_iin0"], m["i_iin1"]), tuple(m[f"min_{k}"] for k in range(nm)),
                 tuple(m[f"mon_{k}"] for k in range(nm)), tuple(m[f"mop_{k}"] for k in range(nm)))


def run(tile: Tile, runs: int, seed: int, root: Path, parallel: int = JOBS,
        progress: bool = True) -> tuple[list[McRun], list[str]]:
    """The runs that converged, and one line per run that did not."""
    res = runner.run(jobs(tile, runs, seed), root, parallel=parallel, progress=progress,
                     label="mc tile")
    ok, bad = [], []
    for r in res:
        try:
            ok.append(parse(r))
        except (RuntimeError, KeyError):
            bad.append(f"{r.job.name} (seed {r.job.seed}): {r.error}")
    return ok, bad


def samples(rs: list[McRun]) -> dict[str, tuple[str, str, np.ndarray]]:
    """figure key -> (limit id, unit, values over the runs)."""
    out = {}
    ratios = np.array([r.ratios for r in rs]).reshape(len(rs), HELD_TAPS - 1)
    for w in range(HELD_TAPS - 1):
        out[f"I{w}/I{w + 1}"] = ("splitter_ratio", "", ratios[:, w])
    out["cal_path_gain"] = ("cal_path_gain", "", np.array([r.cal_gain for r in rs]))
    out["vref"] = ("tile_vref_mc", "V", np.array([r.vref_v for r in rs]))
    for side in ("n", "p"):
        g = np.array([r.mirror_gain(side) for r in rs]).reshape(len(rs), -1)
        for k, i in enumerate(MIRROR_CURRENTS_A):
            out[f"mirror {side.upper()} {_cur_tag(i)}"] = (mirror_limit_id(side, i), "", g[:, k])
    return out


def limits(tile: Tile) -> dict[str, tuple[float | None, float | None]]:
    rows = {r.id: (r.min, r.max) for r in spec.load() if r.id in ("splitter_ratio",
                                                                   "cal_path_gain")}
    return rows | {k: (d.get("min"), d.get("max")) for k, d in block_limits(tile).items()}


def _inside(x: np.ndarray, lo, hi) -> np.ndarray:
    ok = np.isfinite(x)
    if lo is not None:
        ok &= x >= lo
    if hi is not None:
        ok &= x <= hi
    return ok


def stats(rs: list[McRun], tile: Tile, failed: int = 0) -> list[dict]:
    """Per figure: mean, sigma, extremes, its limit and the yield (failed runs count as out
    of limit)."""
    lims = limits(tile)
    out = []
    for key, (lid, unit, x) in samples(rs).items():
        lo, hi = lims[lid]
        n_in = int(_inside(x, lo, hi).sum())
        out.append({"figure": key, "limit_id": lid, "unit": unit, "runs": len(x) + failed,
                    "mean": float(x.mean()), "sigma": float(x.std(ddof=1)) if len(x) > 1 else 0.0,
                    "min": float(x.min()), "max": float(x.max()), "lo": lo, "hi": hi,
                    "in_limit": n_in, "yield": n_in / (len(x) + failed)})
    return out


def figures(rs: list[McRun]) -> list[Figure]:
    figs = []
    for key, (lid, unit, x) in samples(rs).items():
        for r, v in zip(rs, x):
            figs.append(Figure(lid, float(v), unit, CORNER, TEMP_C,
                               note=f"tile Monte Carlo ({CORNER}_mm) seed {r.seed}: {key}"))
    return figs


def _all_steps_yield(rs: list[McRun], tile: Tile, failed: int = 0) -> float:
    lo, hi = limits(tile)["splitter_ratio"]
    ok = _inside(np.array([r.ratios for r in rs]), lo, hi).all(axis=1)
    return float(ok.sum()) / (len(rs) + failed)


def table(st: list[dict]) -> str:
    lines = [f"{'figure':16} {'mean':>10} {'sigma':>9} {'min':>9} {'max':>9}  {'limit':>17}  "
             f"yield"]
    for s in st:
        lim = " .. ".join("-" if v is None else f"{v:.4g}" for v in (s["lo"], s["hi"]))
        lines.append(f"{s['figure']:16} {s['mean']:10.4g} {s['sigma']:9.3g} {s['min']:9.4g} "
                     f"{s['max']:9.4g}  {lim:>17}  {s['in_limit']}/{s['runs']} "
                     f"({100 * s['yield']:.1f} %)")
    return "\n".join(lines)


def mc(runs: int = 40, seed: int = 11, short: bool = False, out: Path | None = None,
       tile: Tile | None = None, parallel: int = JOBS, progress: bool = True,
       floor: bool = True) -> int:
    """`vufemtoamp mc tile --runs 40 --seed 11` (the long form: --runs 200).  The short form
    (`make tile`) draws 10 tiles: each draw is ten operating points of the whole tile
    (~15 s of a core); first the floor at 85 C with the OTA's offset (floor_mc.py: fs_mm,
    8 draws short; tt_mm and fs_mm long), unless floor=False."""
    from . import floor_mc
    tile = tile or Tile()
    # the floor at 85 C with the OTA's offset drawn (its own result, row leakage_floor_85c)
    floor_rc, floor_line = floor_mc.mc(runs, seed, short, out, tile) if floor else (0, "")
    runs = min(runs, 10) if short else runs
    root = results.build_dir() / "sim" / "tile_mc"
    rs, bad = run(tile, runs, seed, root, parallel, progress)
    if not rs:
        print("mc tile: no run converged: " + "; ".join(bad), file=sys.stderr)
        return 1
    st = stats(rs, tile, len(bad))
    vref = np.array([r.vref_v for r in rs])
    three_sigma_rel = 3 * float(vref.std(ddof=1)) / tile.params.vref_v if len(rs) > 1 else 0.0
    hand = {side: mirror_derive.sigma_gain(side) for side in ("n", "p")}
    meas = {f"{side}_{_cur_tag(i)}": float(np.log(np.array([r.mirror_gain(side)[k]
                                                            for r in rs])).std(ddof=1))
            for side in ("n", "p") for k, i in enumerate(MIRROR_CURRENTS_A)} if len(rs) > 1 else {}
    all_in = all(s["in_limit"] == s["runs"] for s in st) and not bad
    res = BenchResult(
        "tile_mc", figures(rs), runner.SimOptions(seed=seed).record(),
        dict(runs=runs, seed=seed, section=f"{CORNER}_mm", temp_c=TEMP_C, short=short,
             held_taps=HELD_TAPS, cal_tap=CAL_TAP, mirror_currents_a=list(MIRROR_CURRENTS_A),
             vds_mirror_v=VDS_MIRROR_V, cell=tile.cell),
        dict(stats=st, failed=bad, runs=[asdict(r) for r in rs],
             block_limits=block_limits(tile), all_in_limit=all_in,
             vref_three_sigma_rel=three_sigma_rel, vref_three_sigma_limit_rel=VREF_REL,
             mirror_sigma_ln_gain=meas, mirror_sigma_hand=hand,
             yield_all_steps=_all_steps_yield(rs, tile, len(bad)),
             floor_85c=floor_line))
    path = res.write(out)
    print(f"tile Monte Carlo: {runs} runs, seed {seed} (run k: seed + k), {CORNER}_mm "
          f"{TEMP_C:g} C, whole tile (operating points)")
    print(table(st))
    print(f"Vref 3 sigma {100 * three_sigma_rel:.2f} % of {tile.params.vref_v} V "
          f"(limit {100 * VREF_REL:g} %); mirror sigma(ln gain) measured "
          + ", ".join(f"{k} {100 * v:.1f} %" for k, v in meas.items())
          + f" against Pelgrom N {100 * hand['n']:.1f} % / P {100 * hand['p']:.1f} %")
    if bad:
        print(f"{len(bad)} runs failed: " + "; ".join(bad))
    print(f"every sample inside its limit: {'yes' if all_in else 'NO'}")
    print(f"wrote {path}", file=sys.stderr)
    return 0 if all_in and floor_rc == 0 else 1


def mc_summary(doc: dict) -> str:
    """The datasheet's Monte Carlo line."""
    c, d = doc["conditions"], doc["data"]
    lims = lambda s: " .. ".join("-" if v is None else f"{v:.4g}" for v in (s["lo"], s["hi"]))
    parts = [f"{s['figure']} {s['mean']:.4g} +/- {s['sigma']:.3g} (yield {100 * s['yield']:.0f} %"
             f" in {lims(s)})" for s in d["stats"]]
    return (f"Whole tile, {c['runs']} runs seed {c['seed']} ({c['section']}, {c['temp_c']:g} C): "
            + "; ".join(parts) + (". " + d["floor_85c"] if d.get("floor_85c") else ""))
