"""`vufemtoamp bench mirror` and `vufemtoamp mc mirror`: the deck is mirror_sweep.sp.

Gain = Iout/Iin with the output held at VDD/2.  Figures (data section; there is no mirror
spec row, the datasheet shows them):
  - the lowest input from which the gain stays within GAIN_TOL of 1 up to 10 nA,
  - the gain at 1 fA, 1 pA and 1 nA,
  - the floor (output with zero input) and its check: floor <= FLOOR_LIMIT_A at 27 C at every
    corner, both mirrors.  Why 10 fA: the gate-shifted mirror's floor must be the output
    drain junction (1.2 fA for a W = 1 um LVT drain at 27 C, kit jss/jsws), not channel current
    (a mirror whose gate cannot go below its source leaks 0.1..10 pA, Fig. 13); 10 fA also keeps
    the mirror a tenth of the tile's 100 fA leakage budget.
Monte Carlo (`mc mirror`): the gain at 1 nA, 10 pA and 100 fA per tt_mm sample, each held
against its block limit from the hand analysis in derive.py (the topology's systematic
gain, +/- 3 sigma of the kit's Pelgrom mismatch for the unit's W/L); the yield is reported.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from ... import results, tech
from ...results import BenchResult, Figure
from ...sim import runner
from ...units import fmt_eng
from . import derive
from .block import MirrorPair

DECK = Path(__file__).with_name("sweep.sp")
VDD_V, VNSH_V, VPSH_V, VOUT_V = tech.VDD_V, 0.4, 0.8, 0.6
IMAX_A = 10e-9
GAIN_TOL = 0.2               # stated error for the lowest operating current
FLOOR_LIMIT_A = 10e-15       # floor check, 27 C
FLOOR_TEMP_C = 27.0
MC_CURRENTS_A = (1e-9, 10e-12, 100e-15)


def _vals(m: MirrorPair, imax: float, ppd: float, npts: int) -> dict:
    return dict(subckt=m.spice(), cell=m.cell, vdd=VDD_V, vnsh=VNSH_V, vpsh=VPSH_V, vout=VOUT_V,
                imax=imax, ppd=ppd, npts=npts)


def _curve(r: runner.SimResult, npts: int) -> dict:
    if not r.ok:
        raise RuntimeError(f"{r.job.name}: {r.error} (see {r.workdir}/ngspice.log)")
    m = r.measures
    iin = np.array([m[f"in_{k}"] for k in range(npts)])
    return {"corner": r.job.corner, "temp_c": r.job.temp_c, "iin_a": iin.tolist(),
            "n_out_a": [m[f"on_{k}"] for k in range(npts)],
            "p_out_a": [m[f"op_{k}"] for k in range(npts)],
            "floor_n_a": m["floor_n"], "floor_p_a": m["floor_p"]}


def lowest_current(iin, iout, tol: float = GAIN_TOL) -> float:
    """Smallest input from which the gain stays within 1 +/- tol at every larger input."""
    iin, g = np.asarray(iin), np.asarray(iout) / np.asarray(iin)
    order = np.argsort(iin)[::-1]            # from the top down
    low = float("nan")
    for k in order:
        if abs(g[k] - 1) > tol:
            break
        low = float(iin[k])
    return low


def gain_at(iin, iout, i_a: float) -> float:
    """Gain at i_a, interpolated in log-log between swept points."""
    x, y = np.log10(iin)[::-1], np.asarray(iout)[::-1]
    if not x[0] <= np.log10(i_a) <= x[-1] or (y <= 0).any():
        return float("nan")
    return float(10 ** np.interp(np.log10(i_a), x, np.log10(y)) / i_a)


def summarize(curves: list[dict]) -> list[dict]:
    out = []
    for c in curves:
        for side in ("n", "p"):
            io = c[f"{side}_out_a"]
            out.append({"corner": c["corner"], "temp_c": c["temp_c"], "mirror": side,
                        "lowest_a": lowest_current(c["iin_a"], io),
                        "gain_1f": gain_at(c["iin_a"], io, 1e-15),
                        "gain_1p": gain_at(c["iin_a"], io, 1e-12),
                        "gain_1n": gain_at(c["iin_a"], io, 1e-9),
                        "floor_a": c[f"floor_{side}_a"]})
    return out


def floor_check(rows: list[dict]) -> dict:
    """The mirror floor held against FLOOR_LIMIT_A at 27 C (every corner, both mirrors)."""
    held = [r for r in rows if abs(r["temp_c"] - FLOOR_TEMP_C) < 1e-6]
    if not held:
        return {"status": "FAIL", "why": "not measured at 27 C", "limit_a": FLOOR_LIMIT_A}
    worst = max(held, key=lambda r: abs(r["floor_a"]))
    ok = abs(worst["floor_a"]) <= FLOOR_LIMIT_A
    return {"status": "PASS" if ok else "FAIL", "limit_a": FLOOR_LIMIT_A,
            "worst_a": worst["floor_a"], "at": f"{worst['mirror']} {worst['corner']}",
            "corners": sorted({r["corner"] for r in held})}


def run(m: MirrorPair, corners, temps, ppd: float, workdir: Path) -> list[dict]:
    npts = int(round(9 * ppd)) + 1     # 10 nA down to 10 aA
    jobs = runner.grid_jobs(m.cell, DECK, corners, temps, **_vals(m, IMAX_A, ppd, npts))
    return [_curve(r, npts) for r in runner.run(jobs, workdir, label="mirror")]


def table(rows: list[dict]) -> str:
    lines = [f"{'mirror':7}{'corner':7}{'T/C':>5} {'lowest(A)':>10} {'g@1f':>8} {'g@1p':>7} "
             f"{'g@1n':>7} {'floor(A)':>10}"]
    for r in rows:
        lines.append(f"{r['mirror']:7}{r['corner']:7}{r['temp_c']:5g} {r['lowest_a']:10.3g} "
                     f"{r['gain_1f']:8.3g} {r['gain_1p']:7.3f} {r['gain_1n']:7.3f} "
                     f"{r['floor_a']:10.3g}")
    return "\n".join(lines)


def plot(sets: dict[str, list[dict]], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    for ax, side in zip(axs, ("n", "p")):
        for style, (topo, curves) in zip(("-", "--"), sets.items()):
            for k, c in enumerate(curves):
                io = np.abs(c[f"{side}_out_a"])
                ax.loglog(c["iin_a"], np.maximum(io, 1e-20), style, color=f"C{k % 10}", lw=1,
                          label=f"{topo} {c['corner']} {c['temp_c']:g}C")
        ax.loglog([1e-17, 1e-8], [1e-17, 1e-8], "k:", lw=0.6)
        ax.set_title(f"{'NMOS' if side == 'n' else 'PMOS'} mirror", fontsize=9)
        ax.set_xlabel("Iin (A)")
        ax.grid(True, which="both", lw=0.3)
    axs[0].set_ylabel("|Iout| (A)")
    axs[1].legend(fontsize=5, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def bench(corners=None, temps=None, short: bool = False, mirror: MirrorPair | None = None,
          out: Path | None = None, **_) -> int:
    m = mirror or MirrorPair()
    corners = corners or ["tt", "ss", "ff"]
    temps = temps or ([27.0] if short else [-20.0, 27.0, 85.0])
    ppd = 1.0 if short else 2.0
    build = results.build_dir()
    curves = run(m, corners, temps, ppd, build / "sim" / "mirror")
    rows = summarize(curves)
    data = {"gain_tol": GAIN_TOL, "curves": curves, "summary": rows,
            "floor_check": floor_check(rows)}
    sets = {m.topology: curves}
    if m.topology == "shifted":
        conv = MirrorPair(m.unit_n, m.unit_p, "conventional")
        conv_curves = run(conv, corners, temps, ppd, build / "sim" / "mirror_conv")
        data["conventional"] = {"curves": conv_curves, "summary": summarize(conv_curves)}
        sets["conventional"] = conv_curves
    res = BenchResult("mirror", [], runner.SimOptions().record(),
                      {"vdd_v": VDD_V, "vnsh_v": VNSH_V, "vpsh_v": VPSH_V, "vout_v": VOUT_V,
                       "cell": m.cell, "short": short, "points_per_decade": ppd}, data)
    path = res.write(out)
    print(f"{m.topology} mirror pair ({m.cell}); lowest = smallest Iin with |gain-1| <= "
          f"{GAIN_TOL:.0%} above it")
    print(table(rows))
    if "conventional" in data:
        print("conventional mirror (Fig. 13) for comparison")
        print(table(data["conventional"]["summary"]))
    fc = data["floor_check"]
    print(f"mirror floor check (<= {FLOOR_LIMIT_A:g} A at 27 C): {fc['status']}"
          + (f", worst {fc['worst_a']:.3g} A ({fc['at']})" if "worst_a" in fc else ""))
    png = plot(sets, build / "plots" / "mirror.png")
    print(f"wrote {path} and {png}")
    return 0 if fc["status"] == "PASS" else 1


# --- Monte Carlo ----------------------------------------------------------

def mc_gains(m: MirrorPair, runs: int, seed: int, workdir: Path) -> np.ndarray:
    """runs x len(MC_CURRENTS_A) x 2 (n, p) gains under tt_mm at 27 C."""
    npts = len(MC_CURRENTS_A)
    ppd = 1.0 / np.log10(MC_CURRENTS_A[0] / MC_CURRENTS_A[1])
    jobs = runner.mc_jobs("mirror", DECK, runs, seed, **_vals(m, MC_CURRENTS_A[0], ppd, npts))
    res = runner.run(jobs, workdir, label="mirror mc")
    g = []
    for r in res:
        c = _curve(r, npts)
        iin = np.array(c["iin_a"])
        g.append(np.stack([np.array(c["n_out_a"]) / iin, np.array(c["p_out_a"]) / iin], axis=1))
    return np.array(g)


def mc_limit_id(side: str, i_a: float) -> str:
    return f"mirror_gain_{side}_{fmt_eng(i_a, 'A').replace(' ', '')}_mc"


def mc_limits() -> dict[str, dict]:
    """The block limits of one Monte Carlo sample of each gain (derive.py: systematic gain
    of the topology at this bench's output Vds, +/- 3 sigma Pelgrom)."""
    vds = {"n": VOUT_V - VNSH_V, "p": VPSH_V - VOUT_V}
    return {mc_limit_id(s, i): derive.block_limit(s, i, vds[s], "bench mirror, ideal rails")
            for i in MC_CURRENTS_A for s in ("n", "p")}


def mc(runs: int = 40, seed: int = 11, short: bool = False, mirror: MirrorPair | None = None,
       out: Path | None = None) -> int:
    """Gains at MC_CURRENTS_A under tt_mm, each sample held against its block limit
    (mc_limits); exit 1 when a sample is outside."""
    m = mirror or MirrorPair()
    g = mc_gains(m, runs, seed, results.build_dir() / "sim" / "mirror_mc")
    lims = mc_limits()
    stats, figs = [], []
    for k, i in enumerate(MC_CURRENTS_A):
        for s, side in enumerate(("n", "p")):
            x = g[:, k, s]
            lid = mc_limit_id(side, i)
            lo, hi = lims[lid]["min"], lims[lid]["max"]
            n_in = int(((x >= lo) & (x <= hi)).sum())
            stats.append({"mirror": side, "iin_a": i, "mean": float(x.mean()),
                          "sigma": float(x.std(ddof=1)) if runs > 1 else 0.0,
                          "sigma_ln": float(np.log(np.abs(x)).std(ddof=1)) if runs > 1 else 0.0,
                          "sigma_ln_hand": derive.sigma_gain(side),
                          "lo": lo, "hi": hi, "in_limit": n_in, "yield": n_in / runs})
            figs += [Figure(lid, float(v), "", "tt", 27.0, note=f"mirror MC seed {seed + r}")
                     for r, v in enumerate(x)]
    all_in = all(st["in_limit"] == runs for st in stats)
    res = BenchResult("mirror_mc", figs, runner.SimOptions(seed=seed).record(),
                      {"runs": runs, "seed": seed, "section": "tt_mm", "temp_c": 27.0,
                       "cell": m.cell, "vnsh_v": VNSH_V, "vpsh_v": VPSH_V, "vout_v": VOUT_V},
                      {"stats": stats, "gains": g.tolist(), "block_limits": lims,
                       "all_in_limit": all_in})
    path = res.write(out)
    print(f"mirror Monte Carlo, {runs} runs, seed {seed} (tt_mm, 27 C); limit per sample: "
          f"mirror/derive.py (systematic x exp(+/-3 sigma Pelgrom) x (1 +/- "
          f"{derive.SYSTEMATIC_TOL:g}))")
    print(f"{'mirror':7}{'Iin(A)':>9} {'mean':>8} {'sigma':>8} {'s(ln)':>7} {'hand':>7} "
          f"{'limit':>15}  yield")
    for st in stats:
        print(f"{st['mirror']:7}{st['iin_a']:9.3g} {st['mean']:8.4f} {st['sigma']:8.4f} "
              f"{st['sigma_ln']:7.4f} {st['sigma_ln_hand']:7.4f} "
              f"{st['lo']:7.3f}..{st['hi']:<7.3f}  {st['in_limit']}/{runs}")
    print(f"every sample inside its limit: {'yes' if all_in else 'NO'}")
    _hist(g, results.build_dir() / "plots" / "mirror_mc.png")
    print(f"wrote {path}", file=sys.stderr)
    return 0 if all_in else 1


def _hist(g: np.ndarray, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for s, ax in enumerate(axs):
        for k, i in enumerate(MC_CURRENTS_A):
            ax.hist(g[:, k, s], bins=12, histtype="step", label=f"{i:g} A")
        ax.set_title(f"{'NMOS' if s == 0 else 'PMOS'} mirror gain, tt_mm 27 C", fontsize=9)
        ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


# --- sign-off hook --------------------------------------------------------------

POST_CORNERS = ["tt", "ss", "ff"]
# The mirror has no spec row: its sign-off holds the limits this module states
# (flow.block_limits): the floor check and the gain tolerance at 1 pA and 1 nA.
BLOCK_LIMITS = {
    "mirror_floor": dict(figure="Mirror output with zero input, 27 C", unit="A",
                         max=FLOOR_LIMIT_A, reason="FLOOR_LIMIT_A (module docstring)"),
    "mirror_gain": dict(figure="Mirror gain Iout/Iin, 27 C", unit="",
                        min=1 - GAIN_TOL, max=1 + GAIN_TOL, reason="GAIN_TOL"),
}


def post_layout(netlist: Path, view: str, out: Path) -> BenchResult:
    """Sign-off hook (docs/INTERFACES.md): the short sweep (1 point/decade, tt ss ff,
    27 C) of both mirrors on the schematic ("pre") or the extracted layout ("post")."""
    from ...signoff.extract import View
    v = View(view, netlist)
    m = MirrorPair()
    ppd = 1.0
    npts = int(round(9 * ppd)) + 1
    vals = _vals(m, IMAX_A, ppd, npts) | {"subckt": v.include()}
    jobs = runner.grid_jobs(f"mirror_{view}", DECK, POST_CORNERS, [FLOOR_TEMP_C], **vals)
    curves = [_curve(r, npts) for r in runner.run(jobs, Path(out) / "sim", progress=False,
                                                  label=f"mirror {view}")]
    figs = []
    for r in summarize(curves):
        name = "NMOS" if r["mirror"] == "n" else "PMOS"
        figs.append(Figure("mirror_floor", abs(r["floor_a"]), "A", r["corner"], r["temp_c"],
                           note=f"{name}"))
        for key, at in (("gain_1p", "1 pA"), ("gain_1n", "1 nA")):
            figs.append(Figure("mirror_gain", r[key], "", r["corner"], r["temp_c"],
                               note=f"{name} at {at}"))
    return BenchResult(f"mirror_{view}", v.label(figs), runner.SimOptions().record(),
                       v.conditions() | {"vdd_v": VDD_V,
                        "vnsh_v": VNSH_V, "vpsh_v": VPSH_V, "vout_v": VOUT_V,
                        "points_per_decade": ppd},
                       {"curves": curves, "block_limits": BLOCK_LIMITS})


def mc_summary(doc: dict) -> str:
    """The datasheet's Monte Carlo line."""
    c = doc["conditions"]
    return (f"Mirror gain, {c['runs']} runs seed {c['seed']} ({c['section']}): "
            + "; ".join(f"{x['mirror'].upper()} at {fmt_eng(x['iin_a'], 'A')} "
                        f"{x['mean']:.3f} +/- {x['sigma']:.3f}"
                        + (f" (yield {100 * x['yield']:.0f} % in {x['lo']:.2f} .. {x['hi']:.2f})"
                           if "yield" in x else "")
                        for x in doc["data"]["stats"]))
