"""The leakage floor at the integrator node: op per device (input held at V(vrefp), all
switches off) and the input-open ramp."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ...sim import runner
from ...units import fmt_eng
from .block import Modulator
from .common import STATIC_OPTS, Bias, _common, _job, _run


@dataclass(frozen=True)
class Floor:
    corner: str
    temp_c: float
    i_net_a: float                 # net current the held node delivers (+ = out of iin)
    per_device_a: dict = field(default_factory=dict)
    i_ramp_a: float | None = None  # from the input-open ramp, when run
    a_ota: float = float("nan")    # OTA DC gain where vo crosses the threshold region

    @property
    def value_a(self) -> float:
        return abs(self.i_net_a)


def floor_jobs(mod: Modulator, corners: list[str], temps: list[float],
               bias: Bias = Bias(), tag: str = "") -> list[runner.Job]:
    v = bias.vrefp_v(mod)
    sj = ""
    if mod.sign_junction:
        # + = leaving iin: the p+ junctions' bulk currents (into the device's bulk)
        m = f"@m.xdut.xsj.msky130_fd_pr__{mod.sign_junction.model}"
        sj = f"let sj_jn = {m}[ibd] + {m}[ibs]\necho \"@@ sj_junction $&sj_jn\""
    return [_job(f"floor{tag}_{c}_{t:g}C", "floor", c, t, STATIC_OPTS, **_common(mod, bias),
                 vlo=v - 2e-3, vhi=v + 2e-3, sj_meas=sj)
            for c in corners for t in temps]


def ramp_jobs(mod: Modulator, corners: list[str], temps: list[float], tstop_s: float,
              bias: Bias = Bias(), tag: str = "") -> list[runner.Job]:
    treset = 20e-6
    return [_job(f"ramp{tag}_{c}_{t:g}C", "ramp", c, t, STATIC_OPTS, **_common(mod, bias),
                 treset=treset, treset_off=treset + 1e-9, t1=treset + 0.1 * tstop_s,
                 tstop=tstop_s, tstep=tstop_s / 200, tmax=tstop_s / 200)
            for c in corners for t in temps]


def run_floor(mod: Modulator, corners: list[str], temps: list[float], root: Path,
              bias: Bias = Bias(), ramp_s: float | None = None, tag: str = "") -> list[Floor]:
    jobs = floor_jobs(mod, corners, temps, bias, tag)
    if ramp_s:
        jobs += ramp_jobs(mod, corners, temps, ramp_s, bias, tag)
    res = {r.job.name: r for r in _run(jobs, root, "floor")}
    out = []
    for c in corners:
        for t in temps:
            rf = res[f"floor{tag}_{c}_{t:g}C"]
            m = rf.measures
            g = rf.wrdata("gain.dat")
            # gain at vo nearest the comparator's level (Vnsh + Vref)
            a_ota = float(g[np.argmin(np.abs(g[:, 1] - bias.vrefp_v(mod))), 3])
            # Viin's branch current is + into the source's + terminal: the node's
            # leakage that leaves iin through the devices is supplied by Viin.
            i_net = -m["itot"]
            per = {"S2 channel": m["s2_channel"], "S2 drain junction": m["s2_junction"],
                   "S2 GIDL": m["s2_gidl"], "OTA input gate": m["ota_gate"],
                   "Cint (MIM)": 0.0}
            if "sj_junction" in m:
                per["SJ junctions"] = m["sj_junction"]
            i_ramp = None
            if ramp_s:
                rm = res[f"ramp{tag}_{c}_{t:g}C"].measures
                dt = ramp_s - (20e-6 + 0.1 * ramp_s)
                # vo rises when current leaves iin: I_out = Cint*dvo/dt
                i_ramp = mod.cint.c_f * (rm["vo2"] - rm["vo1"]) / dt
            out.append(Floor(c, t, i_net, per, i_ramp, a_ota))
    return out


def floor_table(fl: list[Floor]) -> str:
    devs = list(fl[0].per_device_a)
    hdr = f"{'corner':6} {'T/C':>5} {'net (op)':>10} {'ramp':>10}  " + "  ".join(f"{d:>17}" for d in devs)
    out = [hdr, "-" * len(hdr)]
    for f in fl:
        ramp = "-" if f.i_ramp_a is None else fmt_eng(f.i_ramp_a, "A")
        out.append(f"{f.corner:6} {f.temp_c:5g} {fmt_eng(f.i_net_a, 'A'):>10} {ramp:>10}  "
                   + "  ".join(f"{fmt_eng(f.per_device_a[d], 'A'):>17}" for d in devs))
    out.append("sign: + = current leaving iin (the node discharges; reads as a negative offset)")
    return "\n".join(out)
