"""Pairs each reported figure with its second opinion (a test helper, issue 50).

A pair is (point, reported, second): `reported` is the figure as the results file carries
it (the number the datasheet prints), `second` the independent simulation's or method's
number at the same corner and temperature.  vufemtoamp.spec.second_opinion.judge holds
the pairs to the entry's band; tests/test_second_opinion.py and the handed-over case
(tests/test_second_opinion_case.py) both pair through here, so the case's patched bench
is judged exactly as make tile's figures are.
"""
from __future__ import annotations

import math


def judged(bench: str, row: str, pairs, temp_c=None, corner=None) -> list[str]:
    """The pairs of (bench, row) at temp_c (and corner) held to their one entry in
    spec/second_opinion.toml: the failures (empty: they agree); every pair printed."""
    from vufemtoamp.spec import second_opinion as so
    bad = so.judge(so.entry(bench, row, temp_c, so.load(so.DATA), corner), pairs)
    print("\n".join(f"{bench} {row} {p}: {r:.6g} / {s:.6g} = "
                    f"{r / s if s else math.inf:.6g}" for p, r, s in pairs))
    return bad


def key(corner, temp_c, *more: str) -> tuple:
    """A point: (corner, temperature), and what else tells two figures there apart (an
    LPF's "Ib 1 pA", a splitter step "I0/I1")."""
    return (str(corner), None if temp_c is None else float(temp_c), *more)


def label(k) -> str:
    c, t = k[:2]
    return " ".join([c if t is None else f"{c} {t:g} C", *k[2:]]).strip()


def figures(doc: dict, row: str, view: str = "pre", by=None) -> dict:
    """point -> [values] of one row and view in one results document; by(figure): the
    point's further part, if any (second_pairs.key)."""
    out: dict = {}
    for f in doc["figures"]:
        if f["row"] == row and f.get("view", "pre") == view:
            k = key(f["corner"], f["temp_c"], *(() if by is None else (by(f),)))
            out.setdefault(k, []).append(float(f["value"]))
    return out


def pair(reported: dict, second: dict, how=lambda v: v) -> list[tuple[str, float, float]]:
    """One pair per reported value whose point the second opinion has; a reported point
    without one is a pair with NaN (judge fails it: nothing compared is not agreement)."""
    out = []
    for k, vals in sorted(reported.items(), key=lambda kv: (kv[0][0], kv[0][1] or 0, *kv[0][2:])):
        for v in vals:
            out.append((label(k), how(v), second.get(k, math.nan)))
    return out


# --- power ---------------------------------------------------------------------------------

def power_second(records: list[dict]) -> dict:
    """The one-supply operating point's power, VDD x I(VDD) (blocks/tile/bench.py Power.op_w,
    and post_layout's data["power_op"]), by point."""
    return {key(r["corner"], r["temp_c"]): float(r["op_w"]) for r in records}


# --- the modulator's floor -------------------------------------------------------------------

def _floor_records(records) -> list[dict]:
    """The modulator bench's data["floor"] (a list) or its post hook's data["floors"] (a
    dict "<corner> <temp>" -> record), as a list of records with corner and temp_c."""
    if isinstance(records, dict):
        return [dict(r, corner=k.split()[0], temp_c=float(k.split()[1]))
                for k, r in records.items()]
    return records


def floor_ramp(records) -> dict:
    """The input-open ramp's node current (transient: Cint dvo/dt), by point."""
    return {key(r["corner"], r["temp_c"]): float(r["i_ramp_a"])
            for r in _floor_records(records) if r.get("i_ramp_a") is not None}


def floor_op(records) -> dict:
    """The floor operating point's node current (floor.sp / post_floor.sp), by point."""
    return {key(r["corner"], r["temp_c"]): float(r["i_net_a"]) for r in _floor_records(records)}


# --- area ------------------------------------------------------------------------------------

def gds_area_mm2(gds, cell: str) -> float:
    """The bounding box of `cell` in a GDS file, read by KLayout: the file the sign-off
    wrote (what DRC and LVS ran on), not the generator's own record of what it drew."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).dbbox()
    return b.width() * b.height() / 1e6


# --- LPF ---------------------------------------------------------------------------------------

def lpf_note(f: dict) -> str:
    """An LPF figure's further point part (figures(by=lpf_note)): its note ("Ib 1 pA"); the
    bench reports the cut-off and the DC gain at several Ib per corner and temperature."""
    return str(f.get("note", ""))


def lpf_second(doc: dict, field: str) -> dict:
    """(corner, temp, "Ib <Ib>") -> data["rows"][field] of the LPF bench (bench lpf) or its
    sign-off hook (lpf_post): the step deck's second transient, two small sines at the
    theory's cut-off f1 and at f1/4 (blocks/lpf/step.sp, bench.small_sine).  A row
    without the field is left out (the figure's pair is then NaN, which fails)."""
    from vufemtoamp.units import fmt_eng
    return {key(r["corner"], r["temp_c"], f"Ib {fmt_eng(r['ib_a'], 'A')}"): float(r[field])
            for r in doc["data"]["rows"] if r.get(field) is not None}


def lpf_lowest_by_sine(doc: dict) -> dict:
    """(corner, temp) -> the lowest tracking Ib by the bench's own rule (bench.lowest_tracking:
    the lowest Ib of a sweep of >= 3 currents whose cut-off over theory is in 1 +/- 25 %,
    every larger Ib in band too), applied to the two-sine cut-off (ratio_sine) instead of
    the step fit's; a point whose largest Ib is already out of band is left out."""
    from vufemtoamp.blocks.lpf.bench import lowest_tracking
    groups: dict = {}
    for r in doc["data"]["rows"]:
        s = r.get("ratio_sine")
        ok = s is not None and s == s
        groups.setdefault(key(r["corner"], r["temp_c"]), []).append(
            dict(r, ratio=s if ok else math.nan, fit_ok=ok))
    out = {}
    for k, rs in groups.items():
        low = lowest_tracking(rs) if len(rs) >= 3 else math.nan
        if low == low:
            out[k] = low
    return out


# --- nonlinearity ------------------------------------------------------------------------------

def hand_nonlinearity_pct(q0_c: float, slope_s: float, top_a: float, i_cal_a: float = 1e-9,
                          i_low_a: float = 10e-12) -> float:
    """The row's worst error by hand, from the transistor-level packet line alone: a packet
    Q(I) = q0 + slope I read after a one-point calibration at i_cal reads I Q(i_cal)/Q(I),
    off by Q(i_cal)/Q(I) - 1, which is largest at an end of the sweep (10 pA or its top).
    No behavioural loop: no clocks, no quantisation, no OTA."""
    def err(i):
        return (q0_c + slope_s * i_cal_a) / (q0_c + slope_s * i) - 1
    return 100 * max(abs(err(i_low_a)), abs(err(top_a)))


def loop_line(params: dict) -> tuple[float, float]:
    """(q0, slope) of a LoopParams record: the packet line the loop was given."""
    return params["cref_f"] * params["vref_v"] + params["q_extra_c"], params["q_slope_s"]


# --- the user's accuracy end to end ------------------------------------------------------------

def hand_end_to_end_pct(row: dict, n_clocks: int = 1 << 17, fclk_hz: float = 100e3) -> float:
    """The end-to-end row's worst error by hand from what its loop was given (the tile's
    packet line, the tap as the meter reads it on iout and as iin receives it): the count
    calibrated at the delivered tap reads I Q(tap)/Q(I); the user's gain takes the meter's
    tap, so every reading is further off by meter/delivered.  A current at or above the
    corner's full scale less one count reads OVER RANGE: infinite, as the row's own.
    Closed form: no clocks, no quantisation (one count is 0.2 % of 10 pA, which the loop
    carries and this does not)."""
    fs = row["fs_a"]
    q0 = row["q0_c"] if row["q0_c"] is not None else fs / fclk_hz
    s = row["q_slope_s"] if row["q0_c"] is not None else 0.0
    ical = row["tap_delivered_a"]
    worst = 0.0
    for i in row["currents_a"]:
        if i >= fs * (n_clocks - 1) / n_clocks:
            return math.inf
        e = (q0 + s * ical) / (q0 + s * i) * row["tap_meter_a"] / ical - 1
        worst = max(worst, abs(e))
    return 100 * worst


# --- extractor, splitter, Monte Carlo ----------------------------------------------------------

def spread_over(points: list[dict], field: str, at) -> float:
    """max/min of `field` over the records of `points` at exactly the points `at` (a set of
    (corner, temp) keys); NaN when one of them is missing (nothing compared)."""
    by = {key(p["corner"], p["temp_c"]): float(p[field]) for p in points
          if p.get(field) is not None}
    if not at or any(k not in by for k in at):
        return math.nan
    v = [by[k] for k in at]
    return max(v) / min(v)


def step_of(note: str) -> str:
    """The step "I<w>/I<w+1>" a splitter_ratio figure's note names (its last word)."""
    import re
    m = re.search(r"I(\d+)/I(\d+)$", note)
    if not m or int(m.group(2)) != int(m.group(1)) + 1:
        raise ValueError(f"no step in note {note!r}")
    return f"I{m.group(1)}/I{m.group(2)}"


def step_figures(doc: dict, row: str = "splitter_ratio", view: str = "pre") -> dict:
    """(corner, temp, step) -> [values] of the step-ratio figures in one results document."""
    return figures(doc, row, view, by=lambda f: step_of(f["note"]))


def tap_steps(iout_a) -> dict:
    """step -> I(w)/I(w+1) of one list of tap currents (taps 0, 1, ...)."""
    return {f"I{w}/I{w + 1}": iout_a[w] / iout_a[w + 1] for w in range(len(iout_a) - 1)}


def tile_mc_step_means(tile_mc: dict) -> dict:
    """step -> mean over the tile Monte Carlo's draws of I(w)/I(w+1), from the tap currents
    each draw read on the iout pin (data["runs"][k]["iout_a"], deck blocks/tile/mc.sp)."""
    per = [tap_steps(r["iout_a"]) for r in tile_mc["data"]["runs"]]
    return {s: sum(p[s] for p in per) / len(per) for s in per[0]} if per else {}


def splitter_nominal_steps(splitter: dict) -> dict:
    """(corner, temp) -> {step: ratio} of the splitter bench's nominal taps (taps.sp, the
    block alone, data["runs"][k]["iout_a"])."""
    return {key(r["corner"], r["temp_c"]): tap_steps(r["iout_a"])
            for r in splitter["data"]["runs"]}


def deepest_step(steps: dict, step: str) -> float:
    """steps[step], or the deepest step `steps` has when it stops short of `step` (the
    short splitter bench reads taps 0..3; the tile Monte Carlo taps 0..5)."""
    if step in steps:
        return steps[step]
    return steps[max(steps, key=lambda s: int(s.split("/")[0][1:]))] if steps else math.nan


def mean_figures(doc: dict, row: str, view: str = "pre") -> dict:
    """(corner, temp) -> [mean of the row's values there]: a Monte Carlo's draws as their
    mean, the statistic an independent simulation can be compared with."""
    return {k: [sum(v) / len(v)] for k, v in figures(doc, row, view).items()}


def tile_mc_mirror_means(tile_mc: dict, side: str) -> dict:
    """input current (A) -> mean over the tile Monte Carlo's draws of the mirror's gain
    Iout/Iin (side "n" or "p"; data["runs"], deck blocks/tile/mc.sp)."""
    runs = tile_mc["data"]["runs"]
    out = "n_out_a" if side == "n" else "p_out_a"
    cur = tile_mc["conditions"]["mirror_currents_a"]
    return {float(i): sum(r[out][k] / r["mirror_in_a"][k] for r in runs) / len(runs)
            for k, i in enumerate(cur)} if runs else {}


def mirror_mc_means(mirror_mc: dict, side: str) -> dict:
    """input current (A) -> mean gain over the mirror Monte Carlo's draws (the block alone,
    deck blocks/mirror/sweep.sp; data["gains"][run][current][n, p], currents from its
    stats)."""
    g = mirror_mc["data"]["gains"]
    s = 0 if side == "n" else 1
    cur = [x["iin_a"] for x in mirror_mc["data"]["stats"] if x["mirror"] == side]
    return {float(i): sum(run[k][s] for run in g) / len(g) for k, i in enumerate(cur)}


def log_interp(gains: dict, i_a: float) -> float:
    """gain at i_a: gains[i_a], else ln(gain) linear in ln(I) between the two currents
    around it (NaN outside them)."""
    if i_a in gains:
        return gains[i_a]
    lo = [i for i in gains if i < i_a]
    hi = [i for i in gains if i > i_a]
    if not lo or not hi:
        return math.nan
    a, b = max(lo), min(hi)
    x = math.log(i_a / a) / math.log(b / a)
    return math.exp((1 - x) * math.log(gains[a]) + x * math.log(gains[b]))


def mirror_row_current(row: str) -> tuple[str, float]:
    """("n" or "p", input current in A) of a row mirror_gain_<side>_<current>_mc."""
    import re
    from vufemtoamp.units import parse_eng
    m = re.fullmatch(r"mirror_gain_([np])_(\S+A)_mc", row)
    if not m:
        raise ValueError(row)
    return m.group(1), parse_eng(m.group(2))


def floor_slope(records: list[dict], corner: str, temp_c: float, field: str) -> float:
    """G = floor / Vos (A/V) of the nominal (no mismatch) floor op at (corner, temp): the
    floor is the off conductance on iin times the OTA's offset Vos."""
    for r in records:
        if (r["corner"] == corner and float(r["temp_c"]) == float(temp_c)
                and r.get("seed") is None):
            return float(r[field]) / float(r["vos_v"])
    return math.nan


def worst_draw(vos_v, floor_a) -> tuple[float, float]:
    """(Vos, floor) of the draw with the largest |floor| (the one the figure reports)."""
    k = max(range(len(floor_a)), key=lambda j: abs(floor_a[j]))
    return float(vos_v[k]), float(floor_a[k])


# --- incremental2 ----------------------------------------------------------------------------

def inc2_packet_balance(convs: list[dict], i_min_a: float = 1e-9,
                        i_over_a: float = 3.5e-9) -> dict:
    """Packet 1 x fclk of the incremental modulator by charge balance, by point: over each
    corner's conversions (results data["conversions"]) from i_min_a (a 10 pA or 100 pA
    run of 24 clocks holds 0 .. 1 packets) to below over-range, whole runs pooled,
    sum(Iin (M-1) T + Cint1 (vo1[M-1] - vo1[0])) / sum(packets counted in clocks 0..M-2)
    (bench.charge_balance, as bench.packet_growth; Cint1 the drawn MIM at the corner,
    conversion.Caps).
    Free of the behavioural fit: no least squares, no lag term, no chunks."""
    from vufemtoamp.blocks.incremental2.bench import charge_balance
    from vufemtoamp.blocks.incremental2.block import Incremental2
    from vufemtoamp.blocks.incremental2.conversion import Caps
    blk = Incremental2()
    q: dict = {}
    for c in convs:
        if c.get("kcal") is not None or not i_min_a <= c["iin_a"] < i_over_a:
            continue
        charge, n = charge_balance(c["iin_a"], c["cycles"], c["bits1"], c["vo1_dec_v"],
                                   Caps.at(blk, c["corner"]).cint1_f, blk.fclk_hz)
        acc = q.setdefault(key(c["corner"], c["temp_c"]), [0.0, 0])
        acc[0] += charge
        acc[1] += n
    return {k: qn / n * blk.fclk_hz for k, (qn, n) in q.items() if n > 0}


# --- Monte Carlo summaries ---
# The datasheet's Monte Carlo lines (each block's Entry.mc_summary on its <name>_mc result)
# print means, sigmas, yields and worst values; these pair them with a nominal bench, a
# hand Pelgrom figure or another deck (tests/test_second_opinion_mc.py).

def at_point(records: list[dict], field: str, corner: str = "tt", temp_c: float = 27.0) -> float:
    """records[k][field] of the one record at (corner, temp) (a bench's nominal points, no
    mismatch: a record with a seed is a draw and is skipped); NaN when there is none."""
    v = [float(r[field]) for r in records if r.get("corner") == corner
         and r.get("temp_c") is not None and float(r["temp_c"]) == float(temp_c)
         and r.get("seed") is None and r.get(field) is not None]
    return v[0] if len(v) == 1 else math.nan


def rel_sigma(values) -> float:
    """Sample standard deviation (ddof 1) over the mean."""
    import numpy as np
    v = np.asarray(values, dtype=float)
    return float(v.std(ddof=1) / v.mean()) if v.size > 1 else math.nan


def lognormal_mass(nominal: float, sigma_ln: float, lo: float | None, hi: float | None) -> float:
    """The share of a log-normal quantity (ln x ~ N(ln nominal, sigma_ln^2)) inside
    [lo, hi] (None: open on that side): the yield a hand sigma about a nominal predicts."""
    def cdf(x):
        if x is None:
            return None
        return 0.5 * (1 + math.erf(math.log(x / nominal) / (sigma_ln * math.sqrt(2))))
    up = 1.0 if hi is None else cdf(hi)
    down = 0.0 if lo is None else cdf(lo)
    return up - down


def splitter_hand_sigma() -> float:
    """The step ratio's sigma by hand (blocks/splitter/derive.step_ratio_sigma: the kit's
    sw_mm_vth0 on the 1/4 unit, weak inversion, n = 1.3, one unit against nine)."""
    from vufemtoamp.blocks.splitter import derive
    return derive.step_ratio_sigma()


def mirror_nominal_gains(mirror: dict, side: str, corner: str = "tt",
                         temp_c: float = 27.0) -> dict:
    """input current (A) -> nominal gain Iout/Iin of the mirror bench (sweep.sp, no
    mismatch, output at vout) at (corner, temp), from data["curves"]."""
    for c in mirror["data"]["curves"]:
        if c["corner"] == corner and float(c["temp_c"]) == float(temp_c):
            out = c[f"{side}_out_a"]
            return {float(i): float(o) / float(i) for i, o in zip(c["iin_a"], out) if i > 0}
    return {}


def near_gain(gains: dict, i_a: float, rel: float = 1e-3) -> float:
    """gains at i_a: the swept point within `rel` of it (a sweep's currents come back from
    ngspice's measures, not exactly the decade), else log_interp between its neighbours."""
    for i, g in gains.items():
        if abs(i / i_a - 1) <= rel:
            return g
    return log_interp(gains, i_a)


def floor_draw_pairs(label: str, vos_v, floor_a, g_nom: float, printed: dict) -> list:
    """Each printed floor statistic (name -> value) against G x Vos of the draw the
    statistic picks (G the nominal floor/Vos slope): "worst |floor|" the draw with the
    largest |floor| (against |G x Vos|), "floor min" the most negative, "floor max" the
    most positive (signed).  The draws' floors only choose the draw; the second is its
    offset times the nominal slope, so a min printed for the max is held to the max's."""
    picks = {"worst |floor|": abs, "floor min": lambda f: -f, "floor max": lambda f: f}
    out = []
    for name, val in printed.items():
        k = max(range(len(floor_a)), key=lambda j: picks[name](floor_a[j]))
        v = float(vos_v[k])
        sec = abs(g_nom * v) if name == "worst |floor|" else g_nom * v
        out.append((f"{label} {name}, Vos {1e3 * v:+.3f} mV", float(val), sec))
    return out
