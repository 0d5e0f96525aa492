"""The leakage floor at the integrator node: op per device (input held at V(vrefp), all
switches off) and the input-open ramp."""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ...sim import runner
from ...units import fmt_eng
from .block import Modulator
from .common import DECK, QUIET_RESET_S, STATIC_OPTS, Bias, _common, _job, _run, quiet_reset

DECK_FLOOR = DECK["floor"]


@dataclass(frozen=True)
class Floor:
    corner: str
    temp_c: float
    i_net_a: float                 # net current the held node delivers (+ = out of iin)
    per_device_a: dict = field(default_factory=dict)
    i_ramp_a: float | None = None  # from the input-open ramp, when run
    a_ota: float = float("nan")    # OTA DC gain where vo crosses the threshold region
    vos_v: float = float("nan")    # V(iin) - V(vrefp) where vo = V(vrefp): the OTA offset
    i_vrefp_a: float = float("nan")  # what the vrefp source supplies (wells, SP's park)
    on_vrefp_a: dict = field(default_factory=dict)  # the vrefp loads, one by one

    @property
    def value_a(self) -> float:
        return abs(self.i_net_a)


def _dev(inst: str, mos) -> str:
    return f"@m.xdut.x{inst.lower()}.msky130_fd_pr__{mos.model}"


def floor_jobs(mod: Modulator, corners: list[str], temps: list[float],
               bias: Bias = Bias(), tag: str = "", mismatch: bool = False, seeds=None,
               netlist: str | None = None) -> list[runner.Job]:
    """The floor op at the OTA's own input level (see floor.sp).  mismatch/seeds: the
    _mm sections, one job per seed (Monte Carlo)."""
    from .wells import DIODE, diode_lines, wells
    v = bias.vrefp_v(mod)
    meas = [f"let w_{w.name} = @d.x{w.name.lower()}.d{DIODE}[id]\necho \"@@ well_{w.name} $&w_{w.name}\""
            for w in wells(mod)]
    meas.append(f"let sp_park = {_dev('SP', mod.park)}[id]\necho \"@@ sp_park $&sp_park\"")
    vals = dict(**_common(mod, bias, netlist), vlo=v - 15e-3, vhi=v + 15e-3,
                s2=_dev("S2A", mod.s2_iin), m1=_dev("OTA_M1", mod.ota_in),
                well_diodes=diode_lines(mod), extra_meas="\n".join(meas),
                wells="kit diodes with the drawn area and perimeter")
    if seeds is None:
        return [_job(f"floor{tag}_{c}_{t:g}C", "floor", c, t, STATIC_OPTS, **vals)
                for c in corners for t in temps]
    jobs = []
    for c in corners:
        for t in temps:
            for s in seeds:
                vv = runner.common_values(c, t, runner.SimOptions(seed=s), mismatch=True)
                vv |= {k: str(x) for k, x in vals.items()}
                jobs.append(runner.Job(f"floor{tag}_{c}_{t:g}C_s{s}",
                                       runner.render(DECK_FLOOR, **vv), c, t, s))
    return jobs


def ramp_jobs(mod: Modulator, corners: list[str], temps: list[float], tstop_s: float,
              bias: Bias = Bias(), tag: str = "") -> list[runner.Job]:
    return [_job(f"ramp{tag}_{c}_{t:g}C", "ramp", c, t, STATIC_OPTS, **_common(mod, bias),
                 **quiet_reset(), t1=QUIET_RESET_S + 0.1 * tstop_s,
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
            fl = floor_of(rf, mod, bias)
            i_ramp = None
            if ramp_s:
                rm = res[f"ramp{tag}_{c}_{t:g}C"].measures
                dt = ramp_s - (QUIET_RESET_S + 0.1 * ramp_s)
                # vo rises when current leaves iin: I_out = Cint*dvo/dt (Cint at the corner)
                i_ramp = mod.cint.c_at(c) * rm["dvo_uv"] * 1e-6 / dt
            out.append(replace(fl, i_ramp_a=i_ramp))
    return out


def floor_of(rf: runner.SimResult, mod: Modulator, bias: Bias = Bias()) -> Floor:
    """One floor op's result.  Sign: + = current leaving iin.  Viin's branch current is
    + into its + terminal: what leaves iin through the devices is supplied by Viin.
    For the PMOS S2A (drain on iin) ngspice reports id and ibd with the device type's
    sign: both + when current leaves iin through the drain (checked: channel + junction
    = the net op current at every corner, the OTA gate and the MIM carrying none)."""
    m = rf.measures
    g = rf.wrdata("gain.dat")
    vr = bias.vrefp_v(mod)
    # gain at vo nearest the comparator's level (Vnsh + Vref)
    a_ota = float(g[np.argmin(np.abs(g[:, 1] - vr)), 3])
    per = {"S2A channel": m["s2_channel"], "S2A drain junction": m["s2_junction"],
           "S2A GIDL": m["s2_gidl"], "OTA input gate": m["ota_gate"], "Cint (MIM)": 0.0}
    # on vrefp: the well diodes (substrate to nwell, + = forward: reverse gives -) and
    # SP's channel (drain m2: + into the drain), both shown as current drawn from vrefp
    on_vrefp = {k[5:]: -x for k, x in m.items() if k.startswith("well_")}
    if "sp_park" in m:
        on_vrefp["SP park"] = m["sp_park"]
    return Floor(rf.job.corner, rf.job.temp_c, -m["itot"], per, None, a_ota,
                 m["vx"] - vr, -m["ivrefp"], on_vrefp)


def floor_table(fl: list[Floor]) -> str:
    devs = list(fl[0].per_device_a)
    hdr = (f"{'corner':6} {'T/C':>5} {'Vos/mV':>7} {'net (op)':>10} {'ramp':>10}  "
           + "  ".join(f"{d:>18}" for d in devs) + f"  {'vrefp supplies':>14}")
    out = [hdr, "-" * len(hdr)]
    for f in fl:
        ramp = "-" if f.i_ramp_a is None else fmt_eng(f.i_ramp_a, "A")
        out.append(f"{f.corner:6} {f.temp_c:5g} {1e3 * f.vos_v:7.3f} {fmt_eng(f.i_net_a, 'A'):>10} "
                   f"{ramp:>10}  " + "  ".join(f"{fmt_eng(f.per_device_a[d], 'A'):>18}" for d in devs)
                   + f"  {fmt_eng(f.i_vrefp_a, 'A'):>14}")
    on = list(fl[0].on_vrefp_a)
    if on:
        out.append("drawn from vrefp (not iin): " + ", ".join(on))
        for f in fl:
            out.append(f"{f.corner:6} {f.temp_c:5g}  " + "  ".join(
                f"{fmt_eng(f.on_vrefp_a[k], 'A'):>12}" for k in on))
    out.append("op with iin at V(vrefp) + Vos (where vo = V(vrefp)), clk low; sign: + = current "
               "leaving iin; S2A's drain and channel sit at Vds = Vos, so the floor has Vos's "
               "sign; the nwell diodes and SP's park current are on vrefp, not iin")
    return "\n".join(out)
