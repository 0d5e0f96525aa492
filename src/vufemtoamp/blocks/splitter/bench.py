"""`vufemtoamp bench splitter` and `vufemtoamp mc splitter`: the deck is splitter_taps.sp.

IREF = 10 nA from an ideal bench source: the extractor's weak-inversion branch current
(the paper's I1 = 10 nA; blocks/extractor.py did not exist when this was written).  iout and
dump are both held at 0.6 V (VDD/2, as the paper's mirror bench): the dump tracks the node
iout drives, so an off switch sees Vds = 0 and carries no channel current.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ... import results, tech
from ...results import BenchResult, Figure
from ...sim import runner
from ...units import fmt_eng
from .block import Splitter

DECK = Path(__file__).with_name("taps.sp")
IREF_A = 10e-9
VOUT_V = 0.6
VDUMP_V = 0.6
VDD_V = tech.VDD_V
RATIO_LO, RATIO_HI = 7.5, 12.5     # the spec row splitter_ratio, for the MC yield only
FLOOR_FACTOR = 10.0                # a step is held when both taps are above 10x their floor
SHORT_CODES = 4                    # short form: taps 0..3 (all far above the floor at 27 C)
SHORT_CORNERS = ["tt", "ss", "ff"]
SHORT_TEMPS = [27.0]


@dataclass(frozen=True)
class TapRun:
    corner: str
    temp_c: float
    iout_a: tuple[float, ...]
    floor_a: tuple[float, ...]      # empty when the floor was not simulated
    ioff_a: float                   # en = 0
    floor_from: str = "sim"         # "sim", or "27C bound" (see resolve_floors)

    def steps(self) -> list[tuple[int, float, bool]]:
        """(w, Iout(w)/Iout(w+1), held) for each adjacent pair."""
        out = []
        for w in range(len(self.iout_a) - 1):
            a, b = self.iout_a[w], self.iout_a[w + 1]
            held = bool(self.floor_a) and all(
                i > FLOOR_FACTOR * abs(self.floor_a[k]) for k, i in ((w, a), (w + 1, b)))
            out.append((w, a / b if b else float("nan"), held))
        return out


def jobs(s: Splitter, corners, temps, ncodes: int, floor: bool, mismatch_runs: int = 0,
         seed: int = 1, iref_a: float = IREF_A):
    vals = dict(subckt=s.spice(), cell=s.cell, vdd=VDD_V, vdump=VDUMP_V, vout=VOUT_V,
                iref=iref_a, ncodes=ncodes, floor=int(floor))
    if mismatch_runs:
        return runner.mc_jobs("splitter", DECK, mismatch_runs, seed, **vals)
    return runner.grid_jobs("splitter", DECK, corners, temps, **vals)


def parse(r: runner.SimResult, ncodes: int, floor: bool) -> TapRun:
    if not r.ok:
        raise RuntimeError(f"{r.job.name}: {r.error} (see {r.workdir}/ngspice.log)")
    m = r.measures
    return TapRun(r.job.corner, r.job.temp_c, tuple(m[f"iout_{w}"] for w in range(ncodes)),
                  tuple(m[f"ifloor_{w}"] for w in range(ncodes)) if floor else (),
                  m.get("ioff", float("nan")))


def resolved(t: TapRun) -> bool:
    """A simulated floor is trusted only if no tap's floor exceeds its IREF-on current.

    Below about 0 C the kit's junction currents fall under 1 aA and the op solution of the
    floor is no longer resolved (the solver returns +/-0.1 nA of noise through the on switch).
    """
    return bool(t.floor_a) and all(abs(f) <= i for f, i in zip(t.floor_a, t.iout_a))


def resolve_floors(runs: list[TapRun]) -> list[TapRun]:
    """Replace an unresolved cold floor by the same corner's 27 C floor, an upper bound
    (junction leakage only falls with temperature); if there is none the steps are not held."""
    out = []
    for t in runs:
        if resolved(t):
            out.append(t)
            continue
        warm = [w for w in runs if w.corner == t.corner and w.temp_c == 27.0 and resolved(w)]
        if warm and t.temp_c < 27.0:
            out.append(replace(t, floor_a=warm[0].floor_a, floor_from="27C bound"))
        else:
            out.append(replace(t, floor_a=(), floor_from="unresolved"))
    return out


def measure(s: Splitter, corners, temps, short: bool, workdir: Path) -> list[TapRun]:
    ncodes = SHORT_CODES if short else s.taps
    temps = sorted(set(temps))
    res = runner.run(jobs(s, corners, temps, ncodes, True), workdir, label="splitter")
    return resolve_floors([parse(r, ncodes, True) for r in res])


def result(s: Splitter, runs: list[TapRun], short: bool) -> BenchResult:
    figs = []
    for t in runs:
        for w, ratio, held in t.steps():
            if held:
                figs.append(Figure(row="splitter_ratio", value=ratio, corner=t.corner,
                                   temp_c=t.temp_c, note=f"I{w}/I{w + 1}"))
    data = {"runs": [{"corner": t.corner, "temp_c": t.temp_c, "iout_a": list(t.iout_a),
                      "floor_a": list(t.floor_a), "floor_from": t.floor_from,
                      "ioff_a": t.ioff_a,
                      "steps": [{"w": w, "ratio": r, "held": h} for w, r, h in t.steps()]}
                     for t in runs]}
    return BenchResult("splitter", figs, runner.SimOptions().record(),
                       {"iref_a": IREF_A, "vout_v": VOUT_V, "vdump_v": VDUMP_V, "vdd_v": VDD_V,
                        "short": short, "cell": s.cell,
                        "mb_series": s.mb_series, "floor_factor": FLOOR_FACTOR}, data)


def table(runs: list[TapRun]) -> str:
    ncodes = len(runs[0].iout_a)
    hdr = f"{'corner':6} {'T/C':>5} " + " ".join(f"{'I' + str(w):>9}" for w in range(ncodes))
    lines = [hdr]
    for t in runs:
        lines.append(f"{t.corner:6} {t.temp_c:5g} " + " ".join(f"{i:9.3g}" for i in t.iout_a))
        lines.append(f"{'floor':6} {'':5} " + " ".join(f"{i:9.3g}" for i in t.floor_a)
                     + ("" if t.floor_from == "sim" else f"  ({t.floor_from})"))
        lines.append(f"{'ratio':6} {'':5} " + " ".join(
            f"{r:9.3f}{'' if h else '*'}" for _, r, h in t.steps()))
    lines.append("A; * = not held (a tap within 10x its floor); en=0 leakage: " +
                 ", ".join(f"{t.corner} {t.temp_c:g}C {t.ioff_a:.2g}" for t in runs))
    return "\n".join(lines)


def plot(runs: list[TapRun], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for k, t in enumerate(runs):
        c = f"C{k % 10}"
        w = np.arange(len(t.iout_a))
        ax.semilogy(w, np.abs(t.iout_a), "o-", color=c, ms=3, lw=1,
                    label=f"{t.corner} {t.temp_c:g}C")
        if t.floor_a:
            ax.semilogy(w, np.abs(t.floor_a), ":", color=c, lw=1)
    ax.set_xlabel("tap w")
    ax.set_ylabel("|Iout| (A); dotted: floor, IREF = 0")
    ax.set_title(f"splitter, IREF = {IREF_A:g} A", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def bench(corners=None, temps=None, short: bool = False, splitter: Splitter | None = None,
          out: Path | None = None, **_) -> int:
    s = splitter or Splitter()
    corners = corners or (SHORT_CORNERS if short else ["tt", "ss", "ff"])
    temps = temps or (SHORT_TEMPS if short else [-20.0, 27.0, 85.0])
    build = results.build_dir()
    runs = measure(s, corners, temps, short, build / "sim" / "splitter")
    res = result(s, runs, short)
    path = res.write(out)
    print(table(runs))
    png = plot(runs, build / "plots" / "splitter_taps.png")
    print(f"wrote {path} and {png}")
    return 0


# --- Monte Carlo ----------------------------------------------------------

def mc_ratios(s: Splitter, runs: int, seed: int, ncodes: int, workdir: Path) -> np.ndarray:
    """runs x (ncodes-1) step ratios under the kit's mismatch (tt_mm, 27 C)."""
    res = runner.run(jobs(s, None, None, ncodes, False, mismatch_runs=runs, seed=seed),
                     workdir, label="splitter mc")
    return np.array([parse(r, ncodes, False).iout_a for r in res]).reshape(runs, ncodes)


def mc(runs: int = 40, seed: int = 11, short: bool = False, splitter: Splitter | None = None,
       out: Path | None = None) -> int:
    s = splitter or Splitter()
    # Taps above 10x the 27 C floor (~35 fA): 0..4 at IREF = 10 nA; short form 0..3.
    ncodes = SHORT_CODES if short else 5
    i = mc_ratios(s, runs, seed, ncodes, results.build_dir() / "sim" / "splitter_mc")
    r = i[:, :-1] / i[:, 1:]
    ok = (r >= RATIO_LO) & (r <= RATIO_HI)
    stats = [{"step": f"I{w}/I{w + 1}", "mean": float(r[:, w].mean()),
              "sigma": float(r[:, w].std(ddof=1)) if runs > 1 else 0.0,
              "yield": float(ok[:, w].mean())} for w in range(ncodes - 1)]
    res = BenchResult("splitter_mc", [], runner.SimOptions(seed=seed).record(),
                      {"runs": runs, "seed": seed, "section": "tt_mm", "temp_c": 27.0,
                       "iref_a": IREF_A, "cell": s.cell},
                      {"steps": stats, "ratios": r.tolist(),
                       "yield_all_steps": float(ok.all(axis=1).mean())})
    path = res.write(out)
    print(f"splitter Monte Carlo, {runs} runs, seed {seed} (tt_mm, 27 C)")
    print(f"{'step':8} {'mean':>8} {'sigma':>8} {'yield 7.5..12.5':>16}")
    for st in stats:
        print(f"{st['step']:8} {st['mean']:8.3f} {st['sigma']:8.3f} {100 * st['yield']:15.1f}%")
    print(f"all steps in limit: {100 * ok.all(axis=1).mean():.1f}% of runs")
    _hist(r, results.build_dir() / "plots" / "splitter_mc.png")
    print(f"wrote {path}", file=sys.stderr)
    return 0


def _hist(r: np.ndarray, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for w in range(r.shape[1]):
        ax.hist(r[:, w], bins=15, histtype="step", label=f"I{w}/I{w + 1}")
    ax.axvspan(RATIO_LO, RATIO_HI, color="g", alpha=0.08)
    ax.set_xlabel("step ratio")
    ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


# --- sign-off hook --------------------------------------------------------------

def post_layout(netlist: Path, view: str, out: Path) -> BenchResult:
    """Sign-off hook (docs/INTERFACES.md): the short form (taps 0..3, tt ss ff, 27 C) run
    on the schematic ("pre") or the extracted layout ("post"); every held step is a
    splitter_ratio figure."""
    from ...signoff.extract import View
    v = View(view, netlist)
    s = Splitter()
    # the top cell of the netlist (the last .subckt): any variant (centroid, dummies)
    cell = [l.split()[1] for l in Path(netlist).read_text().splitlines()
            if l.lower().startswith(".subckt")][-1]
    js = [replace(j, name=f"{j.name}_{view}") for j in
          runner.grid_jobs("splitter", DECK, SHORT_CORNERS, SHORT_TEMPS, subckt=v.include(),
                           cell=cell, vdd=VDD_V, vdump=VDUMP_V, vout=VOUT_V, iref=IREF_A,
                           ncodes=SHORT_CODES, floor=1)]
    runs = resolve_floors([parse(r, SHORT_CODES, True) for r in
                           runner.run(js, Path(out) / "sim", progress=False,
                                      label=f"splitter {view}")])
    res = result(s, runs, True)
    res.bench = f"splitter_{view}"
    res.conditions["cell"] = cell
    res.figures = v.label(res.figures)
    res.conditions |= v.conditions()
    return res


# The splitter's figures are DC currents down to the fA floor.  Through the R+C
# extraction's network (18k resistors down to 3 mOhm) the floor op is below double
# precision: +/-45 pA of noise with the sparse and KLU solvers, pivrel 0.1 or vntol
# 1e-14 alike, while the same netlist with every R x 1000 gives the C-only floor
# (1.756 vs 1.7558 pA, tt tap 0).  The metal R cannot move a DC current here (10 nA
# through < 700 Ohm is < 7 uV), and the on-currents agree R+C vs schematic to 2e-4:
# so the sign-off re-simulates the C extraction (ENTRY.extraction = "c" in __init__.py).


def mc_summary(doc: dict) -> str:
    """The datasheet's Monte Carlo line."""
    c = doc["conditions"]
    return (f"Splitter step ratios, {c['runs']} runs seed {c['seed']} ({c['section']}): "
            + "; ".join(f"{x['step']} {x['mean']:.2f} +/- {x['sigma']:.2f} (yield "
                        f"{100 * x['yield']:.0f} %)" for x in doc["data"]["steps"])
            + f"; all steps in limits: {100 * doc['data']['yield_all_steps']:.0f} %")
