"""Benches of the specific-current extractor: `bench extractor` and `mc extractor`.

Decks: extractor_op.sp (operating point: IREF, i_f of M3, supply current) and
extractor_startup.sp (transient from the all-zero state).  Results go to
build/results/extractor.json and extractor_mc.json, plots to build/plots/.
"""
from __future__ import annotations

import sys
from dataclasses import replace
from importlib.resources import files
from pathlib import Path

import numpy as np

from ... import results, tech
from ...results import BenchResult, Figure
from ...sim import runner
from ...units import fmt_eng
from .block import Extractor

OP_DECK = files(__package__) / "op.sp"
STARTUP_DECK = files(__package__) / "startup.sp"

VIREF_V = 0.5          # splitter input level the IREF output drives (diode-like input)
SHORT_CORNERS = ["tt", "ss", "ff"]
SHORT_TEMPS = [-20.0, 27.0, 85.0]
# Start-up transient: VDD ramps in 10 us; IREF must settle within 10 % by T_START_MAX_S.
T_RAMP_S = 10e-6
T_STOP_S = 150e-6
T_START_MAX_S = 80e-6


def _probes(dut: Extractor) -> str:
    """.control lines reporting the start-up circuit's static current and node."""
    if not dut.startup:
        return ""
    dev = "@m.xdut.xmsp1.msky130_fd_pr__pfet_01v8_lvt[id]"
    return (f"let isu = abs({dev})\necho \"@@ isu $&isu\"\n"
            "echo \"@@ vsu $&v(xdut.su)\"")


def op_values(dut: Extractor) -> dict:
    return dict(dut=dut.spice(), vdd=tech.VDD_V, viref=VIREF_V, probes=_probes(dut))


def op_jobs(dut: Extractor, corners, temps, options=runner.SimOptions(), tag="ext"):
    return runner.grid_jobs(tag, OP_DECK.read_text(), corners, temps, options,
                            **op_values(dut))


def startup_jobs(dut: Extractor, points, case: str = "ramp",
                 options=runner.SimOptions(), tag="ext_su"):
    """case 'ramp': all nodes 0 V, VDD ramps; 'stuck': VDD up, loop in its zero state."""
    if case == "ramp":
        vddsrc = f"PWL(0 0 {T_RAMP_S:g} {tech.VDD_V})"
        ic = ""
    elif case == "stuck":
        vddsrc = f"{tech.VDD_V}"
        ic = (f".ic v(pbias)={tech.VDD_V} v(xdut.ng3)=0 v(nbias)=0 v(xdut.x)=0 "
              f"v(iref)={VIREF_V}" + (" v(xdut.su)=0 v(xdut.su1)=0 v(xdut.su2)=0" if dut.startup else ""))
    else:
        raise ValueError(case)
    jobs = []
    for c, t in points:
        vals = runner.common_values(c, t, options) | dict(
            dut=dut.spice(), vddsrc=vddsrc, ic=ic, viref=VIREF_V,
            tstep="0.5u", tstop=f"{T_STOP_S:g}")
        jobs.append(runner.Job(f"{tag}_{case}_{c}_{t:g}C",
                               runner.render(STARTUP_DECK.read_text(), **vals), c, t))
    return jobs


def startup_figures(res: runner.SimResult) -> tuple[float, float]:
    """(final IREF, settling time): the time after which IREF stays within +/-10 % of
    its final value; inf when it never gets there (final value not positive)."""
    w = res.wrdata("startup.txt")
    t, i = w[:, 0], w[:, 1]
    final = float(np.mean(i[t > 0.95 * t[-1]]))
    if not final > 0:
        return final, float("inf")
    out = np.nonzero(np.abs(i / final - 1) > 0.1)[0]
    if not len(out):
        return final, 0.0
    return final, (float(t[out[-1] + 1]) if out[-1] + 1 < len(t) else float("inf"))


def _table(rows: list[list[str]], hdr: list[str]) -> str:
    w = [max(len(r[k]) for r in rows + [hdr]) for k in range(len(hdr))]
    fmt = lambda r: "  ".join(c.rjust(w[k]) for k, c in enumerate(r))
    return "\n".join([fmt(hdr), fmt(["-" * x for x in w])] + [fmt(r) for r in rows])


def _plot(points: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for c in dict.fromkeys(p["corner"] for p in points):
        pts = sorted((p["temp_c"], p["iref_a"]) for p in points if p["corner"] == c)
        ax.plot([t for t, _ in pts], [i * 1e9 for _, i in pts], "o-", label=c)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("IREF (nA)")
    ax.set_title("Extractor output vs temperature", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def measure(dut: Extractor, corners, temps, workdir: Path, startup: bool = True,
            progress: bool = True) -> dict:
    """Run op (and start-up) over the grid; return the point list and failures."""
    options = runner.SimOptions()
    jobs = op_jobs(dut, corners, temps, options)
    pts = [(c, t) for c in corners for t in temps]
    if startup:
        jobs += startup_jobs(dut, pts, "ramp", options)
    res = runner.run(jobs, workdir, progress=progress, label="extractor")
    bad = [r for r in res if not r.ok]
    if bad:
        raise RuntimeError("extractor bench: " + "; ".join(f"{r.job.name}: {r.error}"
                                                           for r in bad))
    points = []
    for r in res[:len(pts)]:
        m = r.measures
        points.append(dict(corner=r.job.corner, temp_c=r.job.temp_c, iref_a=m["iref"],
                           if3=m["if3"], id3_a=m["id3"], idd_a=m["idd"], vx_v=m["vx"],
                           isu_a=m.get("isu", 0.0)))
    if startup:
        for p, r in zip(points, res[len(pts):]):
            p["su_iref_a"], p["su_t90_s"] = startup_figures(r)
    return dict(points=points, options=options)


def bench(corners=None, temps=None, short=False, **extra) -> int:
    corners = corners or (SHORT_CORNERS if short else list(tech.fet_corners()))
    temps = temps or (SHORT_TEMPS if short else list(tech.TEMPS_C))
    dut = Extractor()
    work = results.build_dir() / "sim" / "extractor"
    out = measure(dut, corners, temps, work)
    pts = out["points"]
    irefs = np.array([p["iref_a"] for p in pts])
    spread = float(irefs.max() / irefs.min())
    started = [p for p in pts if p["su_t90_s"] <= T_START_MAX_S
               and abs(p["su_iref_a"] / p["iref_a"] - 1) < 0.02]
    rows = [[p["corner"], f"{p['temp_c']:g}", fmt_eng(p["iref_a"], "A"), f"{p['if3']:.1f}",
             fmt_eng(p["idd_a"], "A"), fmt_eng(p["idd_a"] * tech.VDD_V, "W"),
             f"{p['su_t90_s'] * 1e6:.1f} us"] for p in pts]
    print(_table(rows, ["corner", "T (C)", "IREF", "i_f(M3)", "I(vdd)", "power",
                        "start t10%"]))
    print(f"spread max/min = {spread:.3f} over {len(pts)} points "
          f"({','.join(corners)} x {','.join(f'{t:g}' for t in temps)} C)")
    print(f"start-up from all-zero: {len(started)}/{len(pts)} points settle within 10 % of their final IREF by "
          f"{T_START_MAX_S * 1e6:g} us (final within 2 % of the op)")
    res = BenchResult("extractor", sim_options=out["options"].record(),
                      conditions=dict(corners=corners, temps_c=temps, vdd_v=tech.VDD_V,
                                      viref_v=VIREF_V, short=short, block=repr(dut)))
    res.figures.append(Figure("extractor_spread", spread, "", corner="all", temp_c=None,
                              corners=tuple(corners),
                              note=f"IREF max/min over {len(pts)} points"))
    res.data["points"] = pts
    res.data["startup_ok"] = len(started) == len(pts)
    path = res.write()
    plot = results.build_dir() / "plots" / "extractor_iref_vs_temp.png"
    _plot(pts, plot)
    print(f"wrote {path} and {plot}")
    return 0 if len(started) == len(pts) else 1


def mc(runs: int = 40, seed: int = 11, short: bool = False) -> int:
    """IREF spread from the kit's per-instance mismatch (tt_mm, 27 C)."""
    runs = min(runs, 10) if short else runs
    dut = Extractor()
    options = runner.SimOptions()
    jobs = runner.mc_jobs("ext_mc", OP_DECK.read_text(), runs, seed, "tt", 27.0, options,
                          **op_values(dut))
    res = runner.run(jobs, results.build_dir() / "sim" / "extractor_mc", label="mc extractor")
    bad = [r for r in res if not r.ok]
    if bad:
        print(f"mc extractor: {len(bad)} runs failed: {bad[0].error}", file=sys.stderr)
        return 1
    i = np.array([r.measures["iref"] for r in res])
    f = np.array([r.measures["if3"] for r in res])
    mean, sd = float(i.mean()), float(i.std(ddof=1)) if len(i) > 1 else 0.0
    print(f"mc extractor: {runs} runs, seed {seed}, tt_mm 27 C")
    print(f"  IREF mean {fmt_eng(mean, 'A')}  sigma {fmt_eng(sd, 'A')} "
          f"({100 * sd / mean:.2f} %)  min {fmt_eng(i.min(), 'A')}  max {fmt_eng(i.max(), 'A')}")
    print(f"  i_f(M3) mean {f.mean():.2f}  sigma {f.std(ddof=1) if len(f) > 1 else 0:.2f}")
    out = BenchResult("extractor_mc", sim_options=options.record(),
                      conditions=dict(runs=runs, seed=seed, section="tt_mm", temp_c=27.0,
                                      short=short))
    out.data = dict(iref_a=i.tolist(), if3=f.tolist(), mean_a=mean, sigma_a=sd,
                    sigma_rel=sd / mean)
    print(f"wrote {out.write()}")
    return 0


# --- sign-off hook --------------------------------------------------------------

POST_DECK = files(__package__) / "post.sp"


def post_layout(netlist: Path, view: str, out: Path) -> BenchResult:
    """Sign-off hook (docs/INTERFACES.md): the spread of IREF over the short grid
    (tt ss ff x -20 27 85 C) on the schematic ("pre") or the extracted layout ("post")."""
    from ...signoff.extract import View
    v = View(view, netlist)
    options = runner.SimOptions()
    jobs = runner.grid_jobs(f"ext_{view}", POST_DECK.read_text(), SHORT_CORNERS, SHORT_TEMPS,
                            options, dut=v.include(), vdd=tech.VDD_V, viref=VIREF_V)
    res = runner.run(jobs, Path(out) / "sim", progress=False, label=f"extractor {view}")
    bad = [r for r in res if not r.ok]
    if bad:
        raise RuntimeError(f"extractor {view}: " + "; ".join(f"{r.job.name}: {r.error}"
                                                             for r in bad))
    pts = [dict(corner=r.job.corner, temp_c=r.job.temp_c, iref_a=r.measures["iref"],
                idd_a=r.measures["idd"]) for r in res]
    irefs = np.array([p["iref_a"] for p in pts])
    fig = Figure("extractor_spread", float(irefs.max() / irefs.min()), "", corner="all",
                 temp_c=None, corners=tuple(SHORT_CORNERS),
                 note=f"IREF max/min over {len(pts)} points")
    return BenchResult(f"extractor_{view}", v.label([fig]), options.record(),
                       v.conditions() | dict(corners=SHORT_CORNERS,
                            temps_c=SHORT_TEMPS, vdd_v=tech.VDD_V, viref_v=VIREF_V),
                       dict(points=pts))


def mc_summary(doc: dict) -> str:
    """The datasheet's Monte Carlo line."""
    c = doc["conditions"]
    return (f"Extractor IREF, {c['runs']} runs seed {c['seed']} ({c['section']}, "
            f"{c['temp_c']:g} C): mean {fmt_eng(doc['data']['mean_a'], 'A')}, sigma "
            f"{100 * doc['data']['sigma_rel']:.1f} %")
