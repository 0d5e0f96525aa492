"""The modulator's post-layout hook (docs/INTERFACES.md): the floor op, a 1 nA and a
0.9 FS conversion and the behavioural nonlinearity on a schematic or extracted netlist,
at tt and at the R/C corner of the smaller packet (ll)."""
from __future__ import annotations

from dataclasses import asdict
from pathlib import Path

import numpy as np

from ...results import BenchResult, Figure
from ...signoff import mimcaps
from . import behavioural
from .block import Modulator
from .common import (QUIET_RESET_S, SETTLE_CYCLES, STATIC_OPTS, TRAN_OPTS, Bias, _common, _job,
                     _run, quiet_reset)
from .conversion import conversion, loop_params, near_fs_a, tran_job
from .nonlinearity import _cal_dict, nonlinearity, nonlinearity_figure


POST_CORNERS = ("tt", "ss", "ff")
# The modulator alone, fed by ideal bench references (Vref = 0.3 V): its packet is a block
# figure (the full_scale row is the whole tile's, blocks/tile/spec.toml).  Same band.
BLOCK_LIMITS = {
    "modulator_full_scale": dict(figure="Modulator packet x fclk with ideal Vref 0.3 V",
                                 unit="A", min=2.7e-9, max=3.3e-9,
                                 reason="the full_scale row's band, for the block alone"),
    # the nonlinearity row is the whole tile's (bench tile, signoff tile: issue 32); the
    # block alone is held to the same limit
    "modulator_nonlinearity": dict(figure="Modulator nonlinearity after one-point "
                                          "calibration, ideal bench references",
                                   unit="%", max=0.5,
                                   reason="the nonlinearity row's limit, for the block alone"),
}
POST_CYCLES = 32          # short conversions: the count at 1 nA and the packet near FS
# The nonlinearity's and the packet's worst R/C point: ll, the smaller MIMs (-14.5 %): the
# lowest full scale (the range's top moves down with it) and S2A's fixed channel charge
# a larger share of the packet (bench modulator --short: 0.166 % at ll, 0.070 % at hh).
# Its floor op is tt's (DC: FETs as tt, no R in the block).  Post-layout (C extraction),
# signoff modulator --short: 0.490 % at ll against 0.424 % at tt (p's wiring to vo, not a
# MIM, is a larger share of ll's packet); packet 2.76 nA at ll, 3.14 nA at tt.
POST_RC = ("ll",)


POST_TEMPS = (27.0, 85.0)  # the brief's floor row (27 C) and the 85 C row (issue 17)
POST_RAMP_S = 0.02        # input-open ramp length (the 85 C floor moves vo ~0.1 mV per fA)


POST_RAMP_T1_S = QUIET_RESET_S + 0.1 * POST_RAMP_S   # the ramp is read from here on


def ramp_job(mod: Modulator, bias: Bias, include: str, view: str, corner: str,
             temp_c: float):
    """The input-open ramp on `include` (a View's include line): released from the bench
    reset (quiet_reset), read from POST_RAMP_T1_S to POST_RAMP_S."""
    return _job(f"ramp_{view}_{corner}_{temp_c:g}C", "post_ramp", corner, temp_c, STATIC_OPTS,
                **_common(mod, bias, include), **quiet_reset(), t1=POST_RAMP_T1_S,
                tstop=POST_RAMP_S,
                tstep=POST_RAMP_S / 200, tmax=POST_RAMP_S / 200)


def post_layout(netlist: Path, view: str, out: Path, corners: tuple = POST_CORNERS,
                transients: bool = True, temps: tuple = POST_TEMPS,
                ramp: bool = True, rc: tuple = POST_RC) -> BenchResult:
    """Re-simulate the modulator from `netlist` (schematic "pre" or extraction "post"):
    the floor at tt/ss/ff x 27/85 C by the input-open ramp (the figure; the op at the
    OTA's own level V(vrefp) + Vos beside it), a 1 nA and a 0.9 FS conversion at tt
    27 C for the packet (full scale), and the behavioural nonlinearity (spec procedure)
    with the loop fitted on these two conversions.  On "post", the extracted Cint/Cref
    (signoff.mimcaps.caps: the schematic's CINT and CREF found in it) go into the data
    and into the model: Cint, and p's coupling to vo as the input-dependent packet.  The
    same two conversions, fit and nonlinearity at the R/C corners `rc` (ll: the smaller
    packet), 27 C, on "post" only, with the MIMs at that corner and the tt floor op; 0.9 FS
    there is 0.9 of ll's drawn-MIM packet.
    corners/temps/transients/ramp/rc: lighter forms (the test: the op at tt 85 C only)."""
    from ...signoff.extract import View
    mod, bias, v = Modulator(), Bias(), View(view, netlist)
    inc = v.include()
    vr = bias.vrefp_v(mod)
    jobs = []
    for c in corners:
        for t in temps:
            jobs.append(_job(f"floor_{view}_{c}_{t:g}C", "post_floor", c, t, STATIC_OPTS,
                             **_common(mod, bias, inc), vlo=vr - 15e-3, vhi=vr + 15e-3))
            if ramp:
                jobs.append(ramp_job(mod, bias, inc, view, c, t))
    currents = {"i1n": 1e-9, "fs": 0.9 * mod.full_scale_a} if transients else {}
    jobs += [tran_job(mod, i, POST_CYCLES, name=f"tran_{view}_{k}", deck="post_tran",
                      netlist=inc, skip=SETTLE_CYCLES) for k, i in currents.items()]
    # the R/C point on the extraction only: the schematic's (view pre) are the bench's
    # (bench modulator --short: ll/hh 27 C), and each view's pair of ll conversions costs
    # a round of ~10 s on two cores
    rc = rc if transients and view == "post" else ()
    rc_currents = {c: {"i1n": 1e-9, "fs": near_fs_a(mod, c)} for c in rc}
    jobs += [tran_job(mod, i, POST_CYCLES, c, 27.0, name=f"tran_{view}_{k}_{c}",
                      deck="post_tran", netlist=inc, skip=SETTLE_CYCLES)
             for c in rc for k, i in rc_currents[c].items()]
    res = {r.job.name: r for r in _run(jobs, Path(out), f"modulator {view}")}
    figs, floors = [], {}
    for c in corners:
        for t in temps:
            r = res[f"floor_{view}_{c}_{t:g}C"]
            g = r.wrdata("gain.dat")
            a_ota = float(g[np.argmin(np.abs(g[:, 1] - vr)), 3])
            fl = dict(i_net_a=-r.measures["itot"], a_ota=a_ota, vos_v=r.measures["vx"] - vr,
                      ivdd_a=-r.measures["ivdd"], ivrefp_a=-r.measures["ivrefp"])
            if ramp:
                rm = res[f"ramp_{view}_{c}_{t:g}C"].measures
                fl["i_ramp_a"] = mod.cint.c_at(c) * rm["dvo_uv"] * 1e-6 / (POST_RAMP_S - POST_RAMP_T1_S)
            floors[f"{c} {t:g}"] = fl
            value = abs(fl["i_ramp_a"]) if ramp else abs(fl["i_net_a"])
            # a fixed note (it keys the pre figure beside the post one); the signed op
            # and ramp currents and Vos are in data["floors"]
            how = (f"input-open ramp {POST_RAMP_S * 1e3:g} ms" if ramp
                   else "op at V(vrefp) + Vos") + ", clk low"
            figs.append(Figure("leakage_floor", value, "A", c, t, note=how))
            if t == 85.0:
                figs.append(Figure("leakage_floor_85c", value, "A", c, t, note=how))
    floors_tt = floors.get("tt 27") or next(iter(floors.values()))
    conv = {k: conversion(mod, res[f"tran_{view}_{k}"], i, POST_CYCLES)
            for k, i in currents.items()}
    data = dict(view=view, netlist=str(netlist), floors=floors, block_limits=BLOCK_LIMITS,
                conversions={k: asdict(c) for k, c in conv.items()})
    caps = mimcaps.caps(Path(netlist), mod) if view == "post" else None
    data["extracted_caps"] = caps
    if conv:
        tt = conv["fs"].corner          # the transients' corner (tran_job's default, tt)
        for c in (tt, *rc):
            cv = conv if c == tt else {k: conversion(mod, res[f"tran_{view}_{k}_{c}"], i,
                                                     POST_CYCLES)
                                       for k, i in rc_currents[c].items()}
            p, fig_fs, fig_nl, rec = _fit(mod, view, c, cv, floors_tt,
                                          mimcaps.caps(Path(netlist), mod, c)
                                          if view == "post" else None)
            figs += [fig_fs, fig_nl]
            if c == tt:
                data["q_eff_c"] = rec.pop("q_eff_c")
                data["model"] = rec
            else:
                data.setdefault("conversions_rc", {})[c] = {k: asdict(x) for k, x in cv.items()}
                data.setdefault("model_rc", {})[c] = rec
    return BenchResult(f"modulator_{view}", v.label(figs), STATIC_OPTS.record(),
                       v.conditions() | dict(cycles=POST_CYCLES, corners=list(corners), temps=list(temps),
                            rc_corners=list(rc),
                            tran_sim_options=TRAN_OPTS.record(),
                            bias="bench sources: vnsh 0.4 V, vrefp 0.7 V, ibias 25 nA"), data)


def _fit(mod: Modulator, view: str, corner: str, conv: dict, floor: dict,
         caps: dict | None) -> tuple:
    """The packet (full scale) from the 0.9 FS conversion and the behavioural fit and
    nonlinearity from both conversions at one corner, 27 C.  caps: the extraction's
    capacitors at that corner (view post): the model's Cint and p's coupling to vo."""
    fs = conv["fs"]
    # the integrating capacitance of the netlist run: on the extraction its Cint MIMs and
    # the iin-vo wiring beside them (the packet's charge balance and the loop's vo steps);
    # the packet line (q_extra_c, q_slope_s) is measured on the extracted netlist itself,
    # so p's coupling to vo (c_p_vo_f) is in its slope, not modelled again
    cint = caps["cint_mim_f"] + caps["c_int_wiring_f"] if caps else mod.cint.c_at(corner)
    q_eff = fs.packet_c(cint, mod.fclk_hz)
    fig_fs = Figure("modulator_full_scale", q_eff * mod.fclk_hz, "A", corner, 27.0,
                    note=f"packet from a {POST_CYCLES}-clock 0.9*FS conversion "
                         f"(count + residue); saturation not re-confirmed")
    p = loop_params(mod, list(conv.values()), floor["i_net_a"], floor["a_ota"],
                    cint_f=cint if caps else None)
    nl = nonlinearity(p, short=True)
    rec = dict(params=asdict(p), **{k: _cal_dict(x) for k, x in nl.items() if k != "i_a"},
               i=nl["i_a"].tolist(), q_eff_c=q_eff)
    return p, fig_fs, nonlinearity_figure(mod, nl, corner, 27.0), rec
