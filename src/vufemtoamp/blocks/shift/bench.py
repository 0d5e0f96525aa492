"""Benches of the shift generators: `bench shift`.

shift_load.sp: Vnsh and Vpsh versus load current (swept over the design range), and the
block's supply current, over corners x temperatures.  shift_settle.sp: power-up from the
all-zero state and a load step.  The stated minimums (shift.py) are checked at every
point; results in build/results/shift.json, plot in build/plots/shift_vs_load.png.
"""
from __future__ import annotations

from importlib.resources import files
from pathlib import Path

import sys

import numpy as np

from ... import results, tech
from ...results import BenchResult, Figure
from ...sim import runner
from ...devices import Mos
from ...units import fmt_eng
from ..extractor.block import Extractor
from .block import ShiftGen

LOAD_DECK = files(__package__) / "load.sp"
VREF_OP_DECK = files(__package__) / "vref_op.sp"
SETTLE_DECK = files(__package__) / "settle.sp"

# Design load range (shift.py): positive = into vnsh / out of vpsh.
I_STRONG_A = 500e-9     # vnsh sinks, vpsh sources
I_WEAK_A = 10e-9        # vnsh sources, vpsh sinks
V_MIN_V = 0.30          # V(vnsh), at every point and load
V_MIN_VP = 0.30          # VDD - V(vpsh), as for vnsh; the PMOS cut-off itself is held by the probe
V_MAX_V = 0.75          # both: the shifted circuits need Vpsh above Vnsh
SETTLE_TOL_V = 0.01
T_RAMP_S = 10e-6
T_LOAD_S = 100e-6       # load step time (power-up settles in ~45 us)
T_STOP_S = 150e-6
I_STEP_A = 100e-9
C_LOAD_F = 1e-12
T_SETTLE_MAX_S = 100e-6

SHORT_CORNERS = ["tt", "ss", "ff"]
SHORT_TEMPS = [-20.0, 27.0, 85.0]


PROBE_N = Mos("nfet_01v8_lvt", 1.0, 4.0)
PROBE_P = Mos("pfet_01v8_lvt", 1.0, 4.0)
# Cut-off requirement: a unit switch on a shift net must add at most 10 % to the leakage
# its drain junction already puts on the node (so the floor stays a junction floor), or
# at most 1 fA where the junction itself is below 10 fA (cold: 1 fA is 1 % of the
# 100 fA floor row).  Held for the NMOS switch on vnsh and the PMOS one on vpsh alike.
CUTOFF_JUNCTION_FRACTION = 0.10
CUTOFF_FLOOR_A = 1e-15
# vrefp - vrefn is the modulator's Vref (0.3 V; the packet resets to the tap vrefn since
# issue 32): issue 11 holds it to +/- 2 % at every corner and temperature over the tile's
# real load on vnsh (which the follower takes, not the tap): it SINKS the splitter's IREF
# (<= 130 nA), margin to 500 nA, and sources only junction leakage (pA): held from
# VREF_SOURCE_A (1 nA out) to I_STRONG_A in.  The sweep's further 10 nA of sourcing is
# reported (the FVF sources at most its 22 nA bias).
VREF_V = 0.3
VREF_TOL = 0.02
VREF_SOURCE_A = 1e-9


def _values(shift: ShiftGen) -> dict:
    probes = (PROBE_N.instance("PN1", "pdn", "0", "vnsh", "0")
              + PROBE_N.instance("PN0", "pdn", "0", "0", "0")
              + PROBE_P.instance("PP1", "pdp", "vdd", "vpsh", "vdd")
              + PROBE_P.instance("PP0", "pdp", "vdd", "vdd", "vdd"))
    return dict(dut=Extractor().spice() + shift.spice(), vdd=tech.VDD_V,
                shift_inst=shift.connect("shift", vdd="vdds", vss="vssb"),
                probes="\n".join(probes), vnsh="vnsh")


def load_jobs(shift: ShiftGen, corners, temps, options=runner.SimOptions(), tag="shift"):
    step = 2.5e-9
    return runner.grid_jobs(tag, LOAD_DECK.read_text(), corners, temps, options,
                            iln_lo=-I_WEAK_A, iln_hi=I_STRONG_A, iln_step=step,
                            ilp_lo=-I_WEAK_A, ilp_hi=I_STRONG_A, ilp_step=step,
                            **_values(shift))


def settle_jobs(shift: ShiftGen, corners, temps, options=runner.SimOptions(), tag="shift_st"):
    return runner.grid_jobs(tag, SETTLE_DECK.read_text(), corners, temps, options,
                            tramp=T_RAMP_S, tstep_load=T_LOAD_S, tstep_load_end=T_LOAD_S + 1e-6,
                            istep=I_STEP_A, cload=C_LOAD_F, tstep="0.5u", tstop=T_STOP_S,
                            **_values(shift))


def load_figures(r: runner.SimResult) -> dict:
    n = r.wrdata("vnsh_load.txt")
    p = r.wrdata("vpsh_load.txt")
    vdd = tech.VDD_V
    m = r.measures
    vref = n[:, 3] - n[:, 5]
    held = n[:, 0] >= -VREF_SOURCE_A
    return dict(corner=r.job.corner, temp_c=r.job.temp_c, vnsh0_v=m["vnsh0"],
                vpsh0_v=m["vpsh0"], vrefp0_v=m["vrefp0"], vref0_v=m["vrefp0"] - m["vrefn0"],
                vref_min_v=float(vref[held].min()), vref_max_v=float(vref[held].max()),
                vref_all_min_v=float(vref.min()), vref_all_max_v=float(vref.max()),
                ijn_a=abs(m["ijn_shift"]), ijp_a=abs(m["ijp_shift"]), ishift_a=m["ishift"],
                ioff_n_shift_a=abs(m["ioff_n_shift"]), ioff_n_rail_a=abs(m["ioff_n_rail"]),
                ioff_p_shift_a=abs(m["ioff_p_shift"]), ioff_p_rail_a=abs(m["ioff_p_rail"]),
                vnsh_min_v=float(n[:, 1].min()), vnsh_max_v=float(n[:, 1].max()),
                vpsh_shift_min_v=float((vdd - p[:, 1]).min()),
                vpsh_shift_max_v=float((vdd - p[:, 1]).max()),
                curve_n=(n[:, 0].tolist(), n[:, 1].tolist()),
                curve_p=(p[:, 0].tolist(), p[:, 1].tolist()),
                curve_vref=(n[:, 0].tolist(), vref.tolist()))


def settle_figures(r: runner.SimResult) -> dict:
    """Power-up settling (to within SETTLE_TOL_V of the value just before the load
    step) and recovery after the load step (to within SETTLE_TOL_V of the end value)."""
    w = r.wrdata("settle.txt")
    t = w[:, 0]
    out = {}
    for name, col in (("vnsh", 1), ("vpsh", 3), ("vrefp", 5)):
        v = w[:, col]
        pre = t < T_LOAD_S
        v_pre = v[pre][-1]
        bad = np.nonzero(np.abs(v[pre] - v_pre) > SETTLE_TOL_V)[0]
        out[f"{name}_power_up_s"] = float(t[bad[-1] + 1]) if len(bad) else 0.0
        post = t >= T_LOAD_S
        bad = np.nonzero(np.abs(v[post] - v[-1]) > SETTLE_TOL_V)[0]
        tp = t[post]
        out[f"{name}_step_s"] = (float(tp[bad[-1] + 1] - T_LOAD_S) if len(bad) else 0.0)
        out[f"{name}_step_dv_v"] = float(v[-1] - v_pre)
    return out


def cutoff_ok(p: dict) -> bool:
    """The requirement above, for both switches at one point."""
    return all(p[f"ioff_{k}_shift_a"] <= max(CUTOFF_FLOOR_A,
                                             CUTOFF_JUNCTION_FRACTION * p[f"ij{k}_a"])
               for k in "np")


def vref_ok(p: dict) -> bool:
    """Vref within VREF_V +/- VREF_TOL unloaded and over the held load range."""
    return all(abs(p[k] / VREF_V - 1) <= VREF_TOL
               for k in ("vref0_v", "vref_min_v", "vref_max_v"))


def settle_s(p: dict) -> float:
    return max(p[f"{n}_{k}_s"] for n in ("vnsh", "vpsh", "vrefp") for k in ("power_up", "step"))


def _plot(points: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b, c) = plt.subplots(1, 3, figsize=(9, 3), dpi=100)
    for p in points:
        lab = f"{p['corner']} {p['temp_c']:g}C"
        x, y = p["curve_n"]
        a.plot(np.array(x) * 1e9, y, lw=1, label=lab)
        x, y = p["curve_p"]
        b.plot(np.array(x) * 1e9, tech.VDD_V - np.array(y), lw=1, label=lab)
        x, y = p["curve_vref"]
        c.plot(np.array(x) * 1e9, y, lw=1, label=lab)
    c.axhspan(VREF_V * (1 - VREF_TOL), VREF_V * (1 + VREF_TOL), color="g", alpha=0.1)
    c.set_xlabel("load into vnsh (nA)")
    c.set_ylabel("V")
    c.set_title("Vref = V(vrefp) - V(vrefn)", fontsize=8)
    c.grid(alpha=0.3)
    for ax, t in ((a, "V(vnsh) vs current into vnsh"), (b, "VDD - V(vpsh) vs current out")):
        ax.axhline(V_MIN_V if ax is a else V_MIN_VP, color="k", ls="--", lw=0.8)
        ax.set_xlabel("load (nA)")
        ax.set_ylabel("V")
        ax.set_title(t, fontsize=8)
        ax.grid(alpha=0.3)
    a.legend(fontsize=5, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def bench(corners=None, temps=None, short=False, **extra) -> int:
    # short: the FET corners of SHORT_CORNERS and the kit's R/C extremes (the string's
    # sheet moves -/+15 %: Vref is its ratio, the followers' bias its current)
    corners = corners or ([*SHORT_CORNERS, *tech.rc_extremes()] if short
                          else list(tech.corners()))
    temps = temps or (SHORT_TEMPS if short else list(tech.TEMPS_C))
    shift = ShiftGen()
    options = runner.SimOptions()
    lj = load_jobs(shift, corners, temps, options)
    sj = settle_jobs(shift, corners, temps, options)
    res = runner.run(lj + sj, results.build_dir() / "sim" / "shift", label="shift")
    bad = [r for r in res if not r.ok]
    if bad:
        raise RuntimeError("shift bench: " + "; ".join(f"{r.job.name}: {r.error}" for r in bad))
    pts = []
    for rl, rs in zip(res[:len(lj)], res[len(lj):]):
        pts.append(load_figures(rl) | settle_figures(rs))
    rows, fails, vref_fails = [], [], []
    for p in pts:
        ok = (cutoff_ok(p) and p["vnsh_min_v"] >= V_MIN_V and p["vpsh_shift_min_v"] >= V_MIN_VP
              and p["vnsh_max_v"] <= V_MAX_V and p["vpsh_shift_max_v"] <= V_MAX_V
              and settle_s(p) <= T_SETTLE_MAX_S)
        if not ok:
            fails.append(f"{p['corner']} {p['temp_c']:g}C")
        if not vref_ok(p):
            vref_fails.append(f"{p['corner']} {p['temp_c']:g}C")
        rows.append([p["corner"], f"{p['temp_c']:g}", f"{p['vnsh0_v']:.3f}",
                     f"{p['vnsh_min_v']:.3f}..{p['vnsh_max_v']:.3f}",
                     f"{tech.VDD_V - p['vpsh0_v']:.3f}",
                     f"{p['vpsh_shift_min_v']:.3f}..{p['vpsh_shift_max_v']:.3f}",
                     f"{p['vref0_v']:.3f}", f"{p['vref_min_v']:.3f}..{p['vref_max_v']:.3f}",
                     f"{settle_s(p) * 1e6:.1f}",
                     f"{fmt_eng(p['ioff_n_shift_a'], 'A')}/{fmt_eng(p['ijn_a'], 'A')}",
                     f"{fmt_eng(p['ioff_p_shift_a'], 'A')}/{fmt_eng(p['ijp_a'], 'A')}",
                     fmt_eng(p["ishift_a"] * tech.VDD_V, "W"),
                     ("ok" if ok else "FAIL") + ("" if vref_ok(p) else " vref")])
    hdr = ["corner", "T (C)", "Vnsh", "Vnsh over load", "VDD-Vpsh", "VDD-Vpsh over load",
           "Vref", "Vref over load", "settle us", "N chan/junction", "P chan/junction",
           "power", ""]
    w = [max(len(r[k]) for r in rows + [hdr]) for k in range(len(hdr))]
    for r in [hdr, ["-" * x for x in w]] + rows:
        print("  ".join(c.rjust(w[k]) for k, c in enumerate(r)))
    print(f"load: vnsh {-I_WEAK_A * 1e9:g}..+{I_STRONG_A * 1e9:g} nA (into), vpsh "
          f"{-I_WEAK_A * 1e9:g}..+{I_STRONG_A * 1e9:g} nA (out of); min {V_MIN_V} / {V_MIN_VP} V, max {V_MAX_V} V;"
          f" settling to {SETTLE_TOL_V * 1e3:g} mV within {T_SETTLE_MAX_S * 1e6:g} us "
          f"({C_LOAD_F * 1e12:g} pF per output, {I_STEP_A * 1e9:g} nA step); switch channel "
          f"<= max({CUTOFF_JUNCTION_FRACTION:.0%} of its drain junction, "
          f"{CUTOFF_FLOOR_A * 1e15:g} fA); Vref {VREF_V} V +/- {VREF_TOL:.0%}")
    summary = dict(vnsh_min_v=min(p["vnsh_min_v"] for p in pts),
                   vpsh_shift_min_v=min(p["vpsh_shift_min_v"] for p in pts),
                   vnsh_max_v=max(p["vnsh_max_v"] for p in pts),
                   vpsh_shift_max_v=max(p["vpsh_shift_max_v"] for p in pts),
                   vref0_min_v=min(p["vref0_v"] for p in pts),
                   vref0_max_v=max(p["vref0_v"] for p in pts),
                   vref_min_v=min(p["vref_min_v"] for p in pts),
                   vref_max_v=max(p["vref_max_v"] for p in pts),
                   settle_max_s=max(settle_s(p) for p in pts),
                   cutoff_ok=all(cutoff_ok(p) for p in pts),
                   power_max_w=max(p["ishift_a"] for p in pts) * tech.VDD_V)
    print("worst: " + ", ".join(f"{k} {v:.4g}" for k, v in summary.items()))
    out = BenchResult("shift", sim_options=options.record(),
                      conditions=dict(corners=corners, temps_c=temps, vdd_v=tech.VDD_V,
                                      short=short, block=repr(shift), i_strong_a=I_STRONG_A,
                                      i_weak_a=I_WEAK_A, v_min_v=V_MIN_V, v_min_vp=V_MIN_VP,
                                      v_max_v=V_MAX_V,
                                      cutoff_junction_fraction=CUTOFF_JUNCTION_FRACTION,
                                      cutoff_floor_a=CUTOFF_FLOOR_A, vref_v=VREF_V,
                                      vref_tol=VREF_TOL,
                                      c_load_f=C_LOAD_F, settle_tol_v=SETTLE_TOL_V))
    out.data = dict(points=[{k: v for k, v in p.items() if not k.startswith("curve")}
                            for p in pts], summary=summary, fails=fails,
                    vref_fails=vref_fails)
    path = out.write()
    plot = results.build_dir() / "plots" / "shift_vs_load.png"
    _plot(pts, plot)
    print(f"wrote {path} and {plot}")
    if fails:
        print(f"shift: out of the stated limits at {', '.join(fails)}")
    if vref_fails:
        print(f"shift: Vref outside {VREF_V} V +/- {VREF_TOL:.0%} at {', '.join(vref_fails)}")
    return 1 if fails or vref_fails else 0


# --- sign-off hook --------------------------------------------------------------

POST_CORNERS = ["tt", "ss", "ff"]
POST_TEMPS = [27.0]
# The shift block has no spec row: its sign-off holds the limits this module states
# (flow.block_limits), Vref included (+/- 2 %, over the held load range).
BLOCK_LIMITS = {
    "shift_vnsh_min": dict(figure="V(vnsh), lowest over the load range", unit="V",
                           min=V_MIN_V, reason="V_MIN_V"),
    "shift_vnsh_max": dict(figure="V(vnsh), highest over the load range", unit="V",
                           max=V_MAX_V, reason="V_MAX_V"),
    "shift_vpsh_min": dict(figure="VDD - V(vpsh), lowest over the load range", unit="V",
                           min=V_MIN_VP, reason="V_MIN_VP"),
    "shift_vpsh_max": dict(figure="VDD - V(vpsh), highest over the load range", unit="V",
                           max=V_MAX_V, reason="V_MAX_V"),
    "shift_vref": dict(figure="V(vrefp) - V(vrefn), unloaded and over the held load", unit="V",
                       min=VREF_V * (1 - VREF_TOL), max=VREF_V * (1 + VREF_TOL),
                       reason="VREF_V +/- VREF_TOL"),
    "shift_cutoff": dict(figure="switch channel current / its allowed bound, worst of N, P",
                         unit="", max=1.0, reason="cutoff_ok()"),
    "shift_settle": dict(figure="power-up and load-step settling, worst output", unit="s",
                         max=T_SETTLE_MAX_S, reason="T_SETTLE_MAX_S"),
}


def cutoff_ratio(p: dict) -> float:
    """cutoff_ok() as a number: <= 1 passes."""
    return max(p[f"ioff_{k}_shift_a"] / max(CUTOFF_FLOOR_A, CUTOFF_JUNCTION_FRACTION
                                            * p[f"ij{k}_a"]) for k in "np")


def post_layout(netlist: Path, view: str, out: Path) -> BenchResult:
    """Sign-off hook (docs/INTERFACES.md): load sweep and settling (tt ss ff, 27 C) with
    the schematic ("pre") or the extracted layout ("post") as the shift block; the
    extractor biasing it stays the schematic."""
    from ...signoff.extract import View
    v = View(view, netlist)
    shift = ShiftGen()
    options = runner.SimOptions()
    dut = Extractor().spice() + "\n" + v.include() + "\n"
    vals = _values(shift) | {"dut": dut}
    lj = runner.grid_jobs(f"shift_{view}", LOAD_DECK.read_text(), POST_CORNERS, POST_TEMPS,
                          options, iln_lo=-I_WEAK_A, iln_hi=I_STRONG_A, iln_step=2.5e-9,
                          ilp_lo=-I_WEAK_A, ilp_hi=I_STRONG_A, ilp_step=2.5e-9, **vals)
    sj = runner.grid_jobs(f"shift_st_{view}", SETTLE_DECK.read_text(), POST_CORNERS,
                          POST_TEMPS, options, tramp=T_RAMP_S, tstep_load=T_LOAD_S,
                          tstep_load_end=T_LOAD_S + 1e-6, istep=I_STEP_A, cload=C_LOAD_F,
                          tstep="0.5u", tstop=T_STOP_S, **vals)
    res = runner.run(lj + sj, Path(out) / "sim", progress=False, label=f"shift {view}")
    bad = [r for r in res if not r.ok]
    if bad:
        raise RuntimeError(f"shift {view}: " + "; ".join(f"{r.job.name}: {r.error}"
                                                         for r in bad))
    pts = [load_figures(a) | settle_figures(b) for a, b in zip(res[:len(lj)], res[len(lj):])]
    figs = []
    for p in pts:
        c, t = p["corner"], p["temp_c"]
        for rid, val, unit in (("shift_vnsh_min", p["vnsh_min_v"], "V"),
                               ("shift_vnsh_max", p["vnsh_max_v"], "V"),
                               ("shift_vpsh_min", p["vpsh_shift_min_v"], "V"),
                               ("shift_vpsh_max", p["vpsh_shift_max_v"], "V"),
                               ("shift_vref", p["vref0_v"], "V"),
                               ("shift_vref", p["vref_min_v"], "V"),
                               ("shift_vref", p["vref_max_v"], "V"),
                               ("shift_cutoff", cutoff_ratio(p), ""),
                               ("shift_settle", settle_s(p), "s")):
            figs.append(Figure(rid, val, unit, c, t))
    return BenchResult(f"shift_{view}", v.label(figs), options.record(),
                       v.conditions() | dict(corners=POST_CORNERS,
                            temps_c=POST_TEMPS, vdd_v=tech.VDD_V, block=repr(shift)),
                       dict(points=[{k: x for k, x in p.items() if not k.startswith("curve")}
                                    for p in pts], block_limits=BLOCK_LIMITS))


# --- Monte Carlo of Vref ---------------------------------------------------------

MC_LOAD_A = 100e-9        # vnsh sinks the splitter's IREF in the tile
MC_VREF_3SIGMA = 0.05     # issue 11: the mismatch 3 sigma of Vref inside +/- 5 %


def mc(runs: int = 40, seed: int = 11, short: bool = False) -> int:
    """Vref = V(vrefp) - V(vrefn) over the kit's per-instance mismatch (tt_mm, 27 C): the
    divider's resistor ratio (since issue 32 the packet resets to the tap vrefn, not to
    the Vnsh follower: the follower pair is no longer in Vref).  The short form is the
    same 40 runs (an op each)."""
    shift = ShiftGen()
    options = runner.SimOptions()
    vals = _values(shift)
    jobs = runner.mc_jobs("shift_mc", VREF_OP_DECK.read_text(), runs, seed, "tt", 27.0,
                          options, dut=vals["dut"], vdd=vals["vdd"],
                          shift_inst=vals["shift_inst"], vnsh=vals["vnsh"], iload=MC_LOAD_A)
    res = runner.run(jobs, results.build_dir() / "sim" / "shift_mc", label="mc shift")
    bad = [r for r in res if not r.ok]
    if bad:
        print(f"mc shift: {len(bad)} runs failed: {bad[0].error}", file=sys.stderr)
        return 1
    v = np.array([r.measures["vrefp"] - r.measures["vrefn"] for r in res])
    mean, sd = float(v.mean()), float(v.std(ddof=1))
    ok = 3 * sd <= MC_VREF_3SIGMA * VREF_V
    print(f"mc shift: {runs} runs, seed {seed}, tt_mm 27 C, vnsh sinking "
          f"{fmt_eng(MC_LOAD_A, 'A')}: Vref mean {mean:.4f} V, sigma {1e3 * sd:.2f} mV, "
          f"3 sigma {100 * 3 * sd / VREF_V:.2f} % (limit {100 * MC_VREF_3SIGMA:g} %): "
          f"{'PASS' if ok else 'FAIL'}")
    out = BenchResult("shift_mc", sim_options=options.record(),
                      conditions=dict(runs=runs, seed=seed, section="tt_mm", temp_c=27.0,
                                      load_a=MC_LOAD_A, short=short))
    out.data = dict(vref_v=v.tolist(), mean_v=mean, sigma_v=sd,
                    three_sigma_rel=3 * sd / VREF_V, limit_rel=MC_VREF_3SIGMA, passed=ok)
    print(f"wrote {out.write()}")
    return 0 if ok else 1


def mc_summary(doc: dict) -> str:
    """The datasheet's Monte Carlo line."""
    c, d = doc["conditions"], doc["data"]
    return (f"Vref = V(vrefp) - V(vrefn), {c['runs']} runs seed {c['seed']} ({c['section']}, "
            f"{c['temp_c']:g} C): mean {d['mean_v']:.4f} V, sigma {1e3 * d['sigma_v']:.2f} mV, "
            f"3 sigma {100 * d['three_sigma_rel']:.2f} % (limit {100 * d['limit_rel']:g} %)")

