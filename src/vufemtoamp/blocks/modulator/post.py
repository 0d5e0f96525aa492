"""The modulator's post-layout hook (docs/INTERFACES.md): the floor op, a 1 nA and a
0.9 FS conversion and the behavioural nonlinearity on a schematic or extracted netlist."""
from __future__ import annotations

from dataclasses import asdict
from pathlib import Path

import numpy as np

from ...results import BenchResult, Figure
from . import behavioural
from .block import Modulator
from .common import STATIC_OPTS, TRAN_OPTS, Bias, _common, _job, _run
from .conversion import conversion, loop_params, tran_job
from .nonlinearity import _cal_dict, nonlinearity, nonlinearity_figure


POST_CORNERS = ("tt", "ss", "ff")
# The modulator alone, fed by ideal bench references (Vref = 0.3 V): its packet is a block
# figure (the full_scale row is the whole tile's, blocks/tile/spec.toml).  Same band.
BLOCK_LIMITS = {
    "modulator_full_scale": dict(figure="Modulator packet x fclk with ideal Vref 0.3 V",
                                 unit="A", min=2.7e-9, max=3.3e-9,
                                 reason="the full_scale row's band, for the block alone"),
}
POST_CYCLES = 32          # short conversions: the count at 1 nA and the packet near FS


def post_layout(netlist: Path, view: str, out: Path, corners: tuple = POST_CORNERS,
                transients: bool = True) -> BenchResult:
    """Re-simulate the modulator from `netlist` (schematic "pre" or extraction "post"):
    the floor op at tt/ss/ff 27 C, a 1 nA conversion and the packet (full scale) from a
    0.9*FS conversion (count + residue) at tt 27 C, and the behavioural nonlinearity
    (spec procedure) with the loop fitted on these two conversions.  On "post", the
    extracted Cint/Cref (behavioural.caps_from_extraction) go into the data and into the
    model: Cint, and p's coupling to vo as the input-dependent packet.
    corners/transients: a lighter form (the test: floor op at tt only)."""
    from ...signoff.extract import View
    mod, bias, v = Modulator(), Bias(), View(view, netlist)
    inc = v.include()
    vr = bias.vrefp_v(mod)
    jobs = [_job(f"floor_{view}_{c}", "post_floor", c, 27.0, STATIC_OPTS,
                 **_common(mod, bias, inc), vlo=vr - 2e-3, vhi=vr + 2e-3) for c in corners]
    currents = {"i1n": 1e-9, "fs": 0.9 * mod.full_scale_a} if transients else {}
    jobs += [tran_job(mod, i, POST_CYCLES, name=f"tran_{view}_{k}", deck="post_tran",
                      netlist=inc) for k, i in currents.items()]
    res = {r.job.name: r for r in _run(jobs, Path(out), f"modulator {view}")}
    figs, floors = [], {}
    for c in corners:
        r = res[f"floor_{view}_{c}"]
        g = r.wrdata("gain.dat")
        a_ota = float(g[np.argmin(np.abs(g[:, 1] - vr)), 3])
        floors[c] = dict(i_net_a=-r.measures["itot"], a_ota=a_ota,
                         ivdd_a=-r.measures["ivdd"])
        figs.append(Figure("leakage_floor", abs(floors[c]["i_net_a"]), "A", c, 27.0,
                           note="op at iin = V(vrefp), clk low (all switches on iin off)"))
    conv = {k: conversion(mod, res[f"tran_{view}_{k}"], i, POST_CYCLES)
            for k, i in currents.items()}
    data = dict(view=view, netlist=str(netlist), floors=floors, block_limits=BLOCK_LIMITS,
                conversions={k: asdict(c) for k, c in conv.items()})
    caps = behavioural.caps_from_extraction(Path(netlist)) if view == "post" else None
    data["extracted_caps"] = caps
    if conv:
        T = 1 / mod.fclk_hz
        fs = conv["fs"]
        q_eff = (fs.iin_a * POST_CYCLES * T + mod.cint.c_f * (fs.vo_end_v - fs.vo_start_v)) / fs.count
        data["q_eff_c"] = q_eff
        figs.append(Figure("modulator_full_scale", q_eff * mod.fclk_hz, "A", "tt", 27.0,
                           note=f"packet from a {POST_CYCLES}-clock 0.9*FS conversion "
                                f"(count + residue, schematic Cint); saturation not re-confirmed"))
        p = loop_params(mod, list(conv.values()), floors["tt"]["i_net_a"], floors["tt"]["a_ota"])
        if caps:
            # the fit's packet holds p's vo share at the fit currents: keep its fixed part
            cint = caps["cint_mim_f"] + caps["c_int_wiring_f"]
            i_fit = np.mean(list(currents.values()))
            p = behavioural.with_corner(
                p, cint_f=cint, c_p_vo_f=caps["c_p_vo_f"],
                q_extra_c=p.q_extra_c - caps["c_p_vo_f"] * i_fit * T / 2 / cint)
        nl = nonlinearity(p, short=True)
        figs.append(nonlinearity_figure(mod, nl, "tt", 27.0))
        data["model"] = dict(params=asdict(p), **{k: _cal_dict(x) for k, x in nl.items()
                                                 if k != "i_a"}, i=nl["i_a"].tolist())
    return BenchResult(f"modulator_{view}", v.label(figs), STATIC_OPTS.record(),
                       dict(view=view, cycles=POST_CYCLES, corners=list(corners),
                            tran_sim_options=TRAN_OPTS.record(),
                            bias="bench sources: vnsh 0.4 V, vrefp 0.7 V, ibias 25 nA"), data)
