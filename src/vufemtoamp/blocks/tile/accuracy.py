"""The user's accuracy, end to end (issue 11 item 5): the calibration procedure exactly as
the datasheet tells it, through the whole tile.

Per corner and temperature, from whole-tile transistor-level runs:
  * the packet (full scale) of the tile with its own references (fullscale.py),
  * the floor at iin (input-open ramp) -- the offset the zero-input count carries,
  * the calibration path: the tap as the user's meter reads it on iout (cal = 0) and what
    reaches iin (cal = 1, geometric mean of both swap states).
The 2^17-clock conversions then run in the behavioural loop with these parameters
(a whole-tile clock costs ~4 s of CPU): a zero-input conversion, the calibration
conversion of the tap the path delivers, and the readings; the user's gain takes the
meter's value, so the reading carries (meter / delivered) x the loop's own error.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ...results import Figure
from ..modulator import behavioural
from ..modulator.nonlinearity import N_CONV
from . import fullscale
from .bench import (CAL_TAP, FLOOR_RAMP_S, Dut, _mod, _run, cal_gain_of, cal_jobs, swap_mean,
                    floor_from_ramp, ramp_job)

CURRENTS_A = (10e-12, 100e-12, 1e-9, 2.5e-9)      # the four readings
SHORT_POINTS = (("tt", 27.0), ("fs", 85.0), ("sf", 27.0))


@dataclass(frozen=True)
class TilePoint:
    """What the behavioural loop takes from the whole tile at one corner/temperature."""
    corner: str
    temp_c: float
    fs_a: float            # packet x fclk, own references
    floor_a: float         # + = leaving iin
    tap_meter_a: float     # the tap on iout (the user's meter)
    tap_delivered_a: float # into iin, geometric mean of both swap states
    # the packet line at this point (linearity.py, issue 32): q0 + slope*Iin; without
    # one (q0_c None) the packet is fs_a/fclk at every input
    q0_c: float | None = None
    q_slope_s: float = 0.0


def measure(tile, points, root: Path) -> list[TilePoint]:
    dut = Dut.schematic(tile)
    p = tile.params
    fs = {(f.corner, f.temp_c): f for f in fullscale.run(tile, points, root / "fs", dut)}
    jobs = [ramp_job(dut, p, c, t, FLOOR_RAMP_S, name=f"floor_{c}_{t:g}C") for c, t in points]
    jobs += cal_jobs(dut, p, points, CAL_TAP)
    res = {r.job.name: r for r in _run(jobs, root / "tile", "tile accuracy")}
    cint = _mod(tile).cint
    out = []
    for c, t in points:
        meter, d0, d1 = cal_gain_of(res[f"calgain_{c}_{t:g}C"])
        out.append(TilePoint(c, t, fs[(c, t)].fs_a,
                             floor_from_ramp(res[f"floor_{c}_{t:g}C"], cint.c_at(c),
                                             FLOOR_RAMP_S),
                             meter, swap_mean(d0, d1)))
    return out


def points_from(fs_rows, cal_rows, lines=()) -> list[TilePoint]:
    """TilePoints where a bench already measured both the full scale and the calibration
    path with its floor ramp (bench tile): no simulation of its own.  lines: the tile's
    packet lines (linearity.TileLine) where measured: the packet then grows with the
    input as measured, not one number."""
    fs = {(f.corner, f.temp_c): f for f in fs_rows}
    ln = {(x.corner, x.temp_c): x for x in lines}
    out = []
    for r in cal_rows:
        k = (r.corner, r.temp_c)
        if k not in fs or r.floor_a != r.floor_a:
            continue
        line = ln.get(k)
        out.append(TilePoint(r.corner, r.temp_c, fs[k].fs_a, r.floor_a, r.tap_a, r.delivered_a,
                             line.q0_c if line else None, line.slope_s if line else 0.0))
    return out


def user_error(tile, tp: TilePoint, currents=CURRENTS_A, cycles: int = N_CONV,
               seed: int = 1) -> np.ndarray:
    """Error in fraction of reading when the user follows the datasheet's procedure."""
    mod = _mod(tile)
    # the corner's own MIMs (the R/C corners move them); the measured packet sets Vref
    cint_f, cref_f = mod.cint.c_at(tp.corner), mod.cref.c_at(tp.corner)
    if tp.q0_c is None:
        lp = behavioural.LoopParams(cint_f=cint_f, cref_f=cref_f,
                                    vref_v=tp.fs_a / (cref_f * mod.fclk_hz),
                                    fclk_hz=mod.fclk_hz, i_floor_a=tp.floor_a, cmp_noise_v=1e-3)
    else:
        lp = behavioural.LoopParams(cint_f=cint_f, cref_f=cref_f, vref_v=mod.vref_v,
                                    fclk_hz=mod.fclk_hz, q_extra_c=tp.q0_c - cref_f * mod.vref_v,
                                    q_slope_s=tp.q_slope_s, i_floor_a=tp.floor_a,
                                    cmp_noise_v=1e-3)
    cal = behavioural.calibrate(lp, np.asarray(currents), cycles, tp.tap_delivered_a,
                                n_zero=cycles, n_cal=cycles, seed=seed)
    # the user's gain uses the meter's tap, not the current that reached iin
    err = (1 + cal.err) * tp.tap_meter_a / tp.tap_delivered_a - 1
    # a count of N - 1 or N is OVER RANGE (the datasheet's rule): no reading, so no bound on
    # its error -- not the few % a saturated count would otherwise appear to be off by
    return np.where(cal.over_range, np.inf, err)


def figures(tile, pts: list[TilePoint]) -> tuple[list[Figure], list[dict]]:
    figs, rows = [], []
    for tp in pts:
        err = user_error(tile, tp)
        worst = float(np.max(np.abs(err)))
        figs.append(Figure("end_to_end_error", 100 * worst, "%", tp.corner, tp.temp_c,
                           note="whole-tile packet" + (" line (per current)" if tp.q0_c else "")
                                + ", floor and calibration path; 2^17-clock "
                                "conversions in the behavioural loop; readings "
                                + ", ".join(f"{i * 1e12:g} pA {100 * e:+.3f} %"
                                            if np.isfinite(e) else f"{i * 1e12:g} pA OVER RANGE"
                                            for i, e in zip(CURRENTS_A, err))))
        rows.append(asdict(tp) | {"err": err.tolist(), "currents_a": list(CURRENTS_A)})
    return figs, rows


def table(rows: list[dict]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'FS nA':>7} {'floor':>9} {'meter/iin':>9}  "
           + "  ".join(f"{i * 1e12:>8g}pA" for i in CURRENTS_A)]
    for r in rows:
        out.append(f"{r['corner']:6} {r['temp_c']:5g} {r['fs_a'] * 1e9:7.3f} "
                   f"{r['floor_a'] * 1e15:7.2f}fA {r['tap_meter_a'] / r['tap_delivered_a']:9.4f}  "
                   + "  ".join(f"{100 * e:+9.3f}%" if np.isfinite(e) else f"{'OVER':>10}"
                               for e in r["err"]))
    return "\n".join(out)
