"""`vufemtoamp bench modulator`: every modulator bench in one run -- floor (floor.py),
transients and full scale (conversion.py), power, the behavioural fit and nonlinearity
(nonlinearity.py), noise (noise.py).  The decks are the *.sp files beside this package;
the tile's benches reuse these pieces (`vufemtoamp bench tile`)."""
from __future__ import annotations

from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from ... import results, tech
from ...results import BenchResult, Figure
from ...units import fmt_eng
from .block import Modulator
from .common import (SKIP_CYCLES, STATIC_OPTS, T_RESET_CYCLES, TRAN_OPTS, Bias, _common, reset_times,  # noqa: F401
                     SAMPLE_AT, SETTLE_CYCLES, conversion_times,
                     _job, _run, work_dir)
from .conversion import (Conversion, conversion, conversion_table, loop_params, packet_line,  # noqa: F401
                         model_agreement, near_fs_a, plot_conversions, run_full_scale,
                         run_points, run_transients, tran_job)
from .floor import Floor, floor_table, run_floor  # noqa: F401
from .noise import plot_noise, run_noise
from .stability import loop_table, run_loop
from .nonlinearity import (BRIEF_CURRENTS, I_CAL_A, I_POWER_A, _cal_dict, nonlinearity,  # noqa: F401
                           nonlinearity_figure, nonlinearity_line, plot_nonlinearity,
                           span_top_a)
from .post import post_layout  # noqa: F401
from .mc import mc, mc_summary  # noqa: F401


def power_table(pw: list[dict]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'modulator power':>16}  (data: not the tile's power row)"]
    out += [f"{r['corner']:6} {r['temp_c']:5g} {fmt_eng(r['power_w'], 'W'):>16}" for r in pw]
    return "\n".join(out)


def plot_power(pw: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.5, 2.8))
    lab = [f"{r['corner']} {r['temp_c']:g}C" for r in pw]
    ax.bar(lab, [1e9 * r["power_w"] for r in pw])
    ax.set_ylabel("modulator power (nW)")
    ax.set_title(f"Modulator only, VDD 1.2 V, Iin {fmt_eng(I_POWER_A, 'A')}", fontsize=8)
    ax.tick_params(labelsize=7), ax.grid(True, axis="y", lw=0.3)
    results.save_plot(fig, path)


SHORT_CORNERS = ["tt", "ss", "ff"]
RC_TEMP_C = 27.0          # the short form's R/C points (the nonlinearity row's hold: any T)


def rc_currents(mod: Modulator, corner: str) -> list[float]:
    """The short form's conversions at an R/C corner: the calibration current and 0.9 of
    the corner's own drawn-MIM full scale -- the two that carry >= 3 packets in 32
    clocks, i.e. the fit's packet and both sides of its threshold bracket (10 and 100 pA
    carry 1 and 2, 4 nA none that count).  At ll 2.5 nA is over range (FS ~2.45 nA)."""
    return [I_CAL_A, near_fs_a(mod, corner)]


def short_points(corners=None) -> dict[str, list[str]]:
    """Which corners each part of the bench runs at in the short form (27 C and, for
    the FET corners, 85 C): floors at the FET corners only (the floor rows do not move
    with R or C: their `rc`), the loop and the conversions (fit, nonlinearity, the
    fitted full scale) also at the R/C extremes ll and hh (tech.rc_extremes()).  An
    explicit corner list runs as given, R/C corners included everywhere."""
    fet = list(corners) if corners else list(SHORT_CORNERS)
    rc = [] if corners else [c for c in tech.rc_extremes() if c not in fet]
    return dict(floor=fet, loop=fet + rc, conversions=fet + rc, full_scale_bench=fet, rc=rc)


def bench(corners=None, temps=None, short=False, iin=None, cycles=None) -> int:
    """Every modulator bench: transients, floor (op + ramp), full scale, power,
    behavioural model fit and nonlinearity, noise.  Short form: tt/ss/ff, fewer clocks,
    and the R/C extremes ll/hh at 27 C for the loop and the nonlinearity (short_points);
    the long form: every corner of the kit (tech.corners(), R/C ones included)."""
    mod = Modulator()
    plan = short_points(corners) if short else None
    rc = plan["rc"] if short else []
    corners = corners or (list(SHORT_CORNERS) if short else list(tech.corners()))
    temps = temps or ([27.0, 85.0] if short else [-20.0, 27.0, 85.0])
    cycles = cycles or (32 if short else 256)     # short: the model fit agrees within a count (test)
    root = work_dir("modulator")
    figs: list[Figure] = []
    data: dict = {}

    # floor, per corner and temperature (op + ramp), and the OTA gain
    floors = run_floor(mod, corners, temps, root / "floor", ramp_s=0.02 if short else 0.1)
    print(floor_table(floors))
    for f in floors:
        note = (f"op at iin = V(vrefp) + Vos ({1e3 * f.vos_v:+.3f} mV), all switches off; "
                f"signed {fmt_eng(f.i_net_a, 'A')} (+ = out of iin); ramp "
                f"{fmt_eng(f.i_ramp_a or float('nan'), 'A')}")
        figs.append(Figure("leakage_floor", f.value_a, "A", f.corner, f.temp_c, note=note))
        if f.temp_c == 85.0:
            figs.append(Figure("leakage_floor_85c", f.value_a, "A", f.corner, f.temp_c, note=note))
    data["floor"] = [asdict(f) for f in floors]

    # the integrator loop's phase margin (the OTA's compensation), per corner and
    # temperature; Cc and Cint are MIMs: the short form adds ll/hh at 27 C
    loops = run_loop(mod, [(c, t) for c in corners for t in temps] + [(c, RC_TEMP_C) for c in rc],
                     root / "loop")
    print(loop_table(loops))
    data["loop"] = [asdict(x) for x in loops]

    # transients per corner and temperature (model fit) and the power at 1 nA
    currents = iin or BRIEF_CURRENTS + [2.5e-9]
    if short and temps == [27.0, 85.0]:
        # short form: the corners at 27 C (the rows' hold) and tt at 85 C (the hot
        # nonlinearity); the long form runs every corner at every temperature
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=3) as pool:      # the runner shares the cores
            hot = pool.submit(run_transients, mod, currents, cycles, ["tt"], [85.0],
                              root / "tran85")
            # the R/C extremes at 27 C: the two conversions the fit needs (rc_currents)
            rcp = pool.submit(run_points, mod, [(c, RC_TEMP_C, i) for c in rc
                                                for i in rc_currents(mod, c)], cycles,
                              root / "tranrc")
            conv = run_transients(mod, currents, cycles, corners, [27.0], root / "tran")
            conv += hot.result() + rcp.result()
    else:
        conv = run_transients(mod, currents, cycles, corners, temps, root / "tran")
        if rc:
            conv += run_points(mod, [(c, RC_TEMP_C, i) for c in rc for i in rc_currents(mod, c)],
                               cycles, root / "tranrc")
    print(conversion_table(conv))
    plot_conversions(mod, [c for c in conv if c.corner == corners[0] and c.temp_c == temps[0]],
                     results.build_dir() / "plots" / "modulator_bitstreams.png")
    data["conversions"] = [asdict(c) for c in conv]
    # The modulator's own supply power is data, not the 'power' row (the whole tile's,
    # written by the tile bench); the tile's power-by-block split carries it there.
    pw = [dict(corner=c.corner, temp_c=c.temp_c, power_w=mod_power_w(c), iin_a=c.iin_a,
               cycles=c.cycles) for c in conv if abs(c.iin_a - I_POWER_A) < 1e-15]
    data["power"] = dict(rows=pw, note=f"modulator only, vdd pin incl. the {fmt_eng(Bias().ibias_a, 'A')} "
                                       f"OTA bias branch, average over the counted clocks at "
                                       f"Iin {fmt_eng(I_POWER_A, 'A')}; not the tile's total")
    print(power_table(pw))
    plot_power(pw, results.build_dir() / "plots" / "modulator_power.png")

    # behavioural model per corner and temperature: fit, agreement, nonlinearity by the
    # spec row's procedure (zero-input offset, one-point gain at a splitter tap)
    # An R/C point of the short form has no floor op of its own: tt's at that temperature
    # (the op is DC: FETs as tt, no R in the block, the MIMs carry no DC current).
    fs_bench = plan["full_scale_bench"] if short else corners
    curves, agreement = {}, {}
    for corner in corners + rc:
        for temp in temps:
            cc = [c for c in conv if c.corner == corner and c.temp_c == temp]
            if not cc:
                continue
            fl = next((f for f in floors if f.corner == corner and f.temp_c == temp), None)
            floor_from = corner
            if fl is None:
                floor_from = tech.typical_corner()
                fl = next(f for f in floors if f.corner == floor_from and f.temp_c == temp)
            p = loop_params(mod, cc, fl.i_net_a, fl.a_ota)
            agr = model_agreement(p, cc)
            nl = nonlinearity(p, short)
            key = f"{corner} {temp:g} C"
            agreement[key] = agr
            curves[key] = (nl["i_a"], nl["strict"].err)
            f = nonlinearity_figure(mod, nl, corner, temp,
                                    how="modulator alone on ideal bench references; packet "
                                        "line from conversions at " + ", ".join(
                                            sorted({fmt_eng(c.iin_a, 'A') for c in cc
                                                    if not c.over_range and c.count >= 3})))
            if floor_from != corner:
                f = replace(f, note=f"{f.note}; floor op and A_ota {floor_from}'s (DC)")
            figs.append(f)
            if temp != 27.0 or corner not in fs_bench:
                # 27 C at the saturation bench's corners: it measures it directly (below)
                figs.append(Figure("modulator_full_scale", p.full_scale_fit_a,
                                   "A", corner, temp,
                                   note="packet fitted to this corner's transistor-level "
                                        "conversions (behavioural model)"))
            rec = dict(params=asdict(p), **{k: _cal_dict(v) for k, v in nl.items() if k != "i_a"},
                       i=nl["i_a"].tolist(), floor_from=floor_from)
            data.setdefault("nonlinearity", {})[key] = rec
            if temp == 27.0:   # the tile's model reads model[corner] (27 C fit)
                data.setdefault("model", {})[corner] = dict(
                    params=asdict(p), gain=nl["strict"].gain, err=nl["strict"].err.tolist(),
                    i=nl["i_a"].tolist())
            fl_note = "" if floor_from == corner else f" ({floor_from}'s op: DC, no R/C in it)"
            print(f"model {key}: Cref {p.cref_f * 1e15:.2f} fF, Cint {p.cint_f * 1e15:.2f} fF, "
                  f"packet {(p.q_nominal_c + p.q_extra_c) * 1e15:.3f} fC at 0 A "
                  f"(+{p.q_extra_c * 1e15:.3f} fC over Cref*Vref), "
                  f"{100 * p.q_slope_s * 1e-9 / p.packet_c(0.0):+.3f} %/nA (FS "
                  f"{fmt_eng(p.full_scale_fit_a, 'A')}), threshold "
                  f"{p.threshold_v:.4f} V, A_ota {p.a_ota:.0f}, floor "
                  f"{fmt_eng(p.i_floor_a, 'A')}{fl_note}")
            print("   " + nonlinearity_line(nl))
            for a in agr:
                print(f"   {fmt_eng(a['iin_a'], 'A'):>8}: transistor {a['count_tran']:4d}  model "
                      f"{a['count_model']:4d}  over-range {a['over_tran']}/{a['over_model']}")
    data["agreement"] = agreement
    plot_nonlinearity(curves, results.build_dir() / "plots" / "modulator_nonlinearity.png")

    # full scale across corners
    fs = run_full_scale(mod, fs_bench, 32 if short else 128, root / "fs")
    for o in fs:
        print(f"full scale {o['corner']}: {fmt_eng(o['fs_a'], 'A')}  (0.97 FS count "
              f"{o['count_below']}, 1.03 FS count {o['count_above']}: "
              f"{'saturates between' if o['confirmed'] else 'NOT confirmed'})")
        figs.append(Figure("modulator_full_scale", o["fs_a"], "A", o["corner"], o["temp_c"],
                           note="packet from a 0.9*FS conversion (count + residue); "
                                + ("saturation confirmed between 0.97 and 1.03 FS"
                                   if o["confirmed"] else "saturation NOT confirmed")))
    data["full_scale"] = fs

    # noise, the paper's method
    n = run_noise(mod, 1e-12, 0.03 if short else 0.06, root / "noise")
    plot_noise(mod, n, results.build_dir() / "plots" / "modulator_noise.png")
    print(f"noise at {fmt_eng(n.iin_a, 'A')}: .noise {np.sqrt(n.si_noise_a2hz):.3g} A/rtHz "
          f"(2qI: {np.sqrt(n.si_shot_a2hz):.3g}); ramp PSD slope {n.slope_db_dec:.1f} dB/dec "
          f"over {n.band_hz[0]:g}..{n.band_hz[1]:g} Hz; level vs sigma_I/(2 pi f Cint) "
          f"{n.level_ratio_db:+.2f} dB")
    data["noise"] = {k: v for k, v in asdict(n).items() if k not in ("f_hz", "psd_v2hz")}

    BenchResult("modulator", figs, STATIC_OPTS.record(),
                dict(corners=corners + rc, temps=temps, cycles=cycles,
                     rc_points=(f"{','.join(rc)} at {RC_TEMP_C:g} C: loop, conversions at "
                                "rc_currents, fit and nonlinearity, floor op from tt" if rc else ""),
                     tran_sim_options=TRAN_OPTS.record(),
                     bias="bench sources: vnsh 0.4 V, vrefp 0.7 V, ibias 25 nA"),
                data).write()
    return 0


def mod_power_w(c: Conversion, vdd_v: float = tech.VDD_V) -> float:
    return vdd_v * c.ivdd_a
