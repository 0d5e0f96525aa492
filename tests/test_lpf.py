"""Log-domain LPF (release 2, issue 13): netlist, the short step bench against its rows at
tt/ss/ff and the R/C extremes ll/hh, 27 C and 1 pA (one shared run), the R/C corners' move
of the cut-off (by the kit's MIM ratio, and back onto tt with the corner's own C), the
ll points of the open list (22.4 fA and the lowest tracking Ib), the planted faults (C_LPF
at half area -> the cut-off row fails; Ib2 opened -> the DC gain row fails), a fixed-seed
Monte Carlo repeat, and the sign-off (DRC on the three checkers, LVS, C and R+C
extraction, guard ring, post-layout cut-off and DC gain held against their rows at tt and
at the R/C extremes ll hh).  The long forms (Ib down to 5 fA, -20/85 C, ll hh lh hl,
40-run MC) are `vufemtoamp bench lpf` / `mc lpf`."""
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from vufemtoamp import check, spec, tech
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.lpf import LogLpf
from vufemtoamp.blocks.lpf import bench as lpf_bench
from vufemtoamp.devices import Mim

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402

ROWS = {r.id: r for r in spec.load()}


def _c_lpf_units(text: str) -> list[list[str]]:
    """The MIM instance lines on the capacitor node (capm on ibc, met3 on vss), split."""
    return [t for t in (ln.split() for ln in text.splitlines())
            if len(t) > 3 and t[3].endswith("cap_mim_m3_1") and t[1:3] == ["ibc", "vss"]]


def _c_lpf_f(text: str) -> float:
    """C_LPF as the netlist draws it: the sum of its MIM units' w x l (devices.Mim.c_f)."""
    geo = lambda t, k: float(next(x for x in t if x.startswith(f"{k}="))[len(k) + 1:])
    return sum(Mim(geo(t, "w"), geo(t, "l")).c_f for t in _c_lpf_units(text))


def half_c(text: str) -> str:
    """Planted fault (issue 39): a copy of the filter's netlist with C_LPF drawn at half its
    area -- half of the equal MIM units on ibc removed (the block draws C_LPF as a pair)."""
    units = _c_lpf_units(text)
    assert len(units) % 2 == 0 and len({tuple(t[4:]) for t in units}) == 1, units
    out = plant.drop_instances(text, [t[0] for t in units[len(units) // 2:]])
    assert _c_lpf_f(out) == pytest.approx(0.5 * _c_lpf_f(text), rel=1e-12)
    return out


def ib2_opened(deck: str) -> str:
    """Planted fault (issue 39): a copy of the rendered step deck with Ib2's wire opened --
    the sink out of ibc, Ib1 + Ib2 = 2*Ib, carries Ib1 (the source into ib1) only."""
    lines = deck.splitlines()
    find = lambda pos, net: [i for i, ln in enumerate(lines) if ln[:1].upper() == "I"
                             and ln.split()[1:3] == ([net, "0"] if pos else ["0", net])]
    (sink,), (ib1,) = find(True, "ibc"), find(False, "ib1")
    tok, ib = lines[sink].split(), lines[ib1].split()[3]
    assert tok[3] == f"{{2*{ib}}}", (lines[sink], ib)
    lines[sink] = " ".join(tok[:3] + [ib])
    return "\n".join(lines) + "\n"


# the tests sharing the module fixtures (short, low) run on one worker under CI's
# --dist loadgroup, so each fixture is simulated once, not once per worker
SHARED = pytest.mark.xdist_group("lpf_short")


def _crowded(t0: float, t1: float, n: int) -> np.ndarray:
    """Time points as a solver lays them after an edge at t0: geometric from 1e-4 of the
    span, then even."""
    head = t0 + np.geomspace(1e-4, 0.05, n // 2) * (t1 - t0)
    return np.concatenate([head, np.linspace(head[-1], t1, n - n // 2)[1:]])


def test_step_fit_is_the_waveforms_not_the_solvers_points():
    """fit_step fits over time, not over the solver's points (issue 38's CI: the same
    extraction read 0.843..0.876 as ngspice's steps followed Magic's element order).  A
    single exponential gives its tau back on any points (a factor 2 or a swapped sense
    shows); a two-pole step (not one exponential, as the extraction's) gives one tau on
    even and on edge-crowded points, where a fit on the raw points moves by > 3 %."""
    from scipy.optimize import curve_fit
    tau, t0 = 3e-3, 1e-3
    t1 = t0 + 7 * tau
    even, crowded = np.linspace(0, t1, 1500), np.concatenate([[0.0], _crowded(t0, t1, 1500)])
    one = lambda t: 1e-12 * (1.2 - 0.2 * np.exp(-np.maximum(t - t0, 0) / tau))
    two = lambda t: 1e-12 * (1.2 - 0.15 * np.exp(-np.maximum(t - t0, 0) / tau)
                             - 0.05 * np.exp(-np.maximum(t - t0, 0) / (0.1 * tau)))
    for t in (even, crowded):
        got, rms = lpf_bench.fit_step(t, one(t), t0, 2 * tau)
        assert got == pytest.approx(tau, rel=1e-4) and rms < 1e-4
    a, rms_a = lpf_bench.fit_step(even, two(even), t0, tau)
    b, rms_b = lpf_bench.fit_step(crowded, two(crowded), t0, tau)
    assert a == pytest.approx(b, rel=2e-4) and rms_a == pytest.approx(rms_b, rel=1e-2)
    assert 0.01 < rms_a < 0.05 and 0.8 * tau < a < tau          # a fit, not one exponential
    # the raw-point fit of the same crowded points: what fit_step no longer does
    m = crowded > t0
    f = lambda x, c, d, k: c + d * np.exp(-(x - t0) / k)
    p, _ = curve_fit(f, crowded[m], two(crowded[m]), p0=(1.2e-12, -0.2e-12, tau))
    assert abs(p[2] / a - 1) > 0.03


def test_netlist_is_signable_and_the_fault_halves_the_capacitor():
    b = LogLpf()
    net = b.spice()
    assert ideal_elements(net) == []
    devs = device_lines(net)
    mos = [d for d in devs if "fet" in d]
    assert len(mos) == 14 and all(" ad=" in d and " ps=" in d for d in mos)
    assert sum("cap_mim_m3_1" in d for d in devs) == 2
    assert b.pins == ("iin", "iout", "ib1", "ibc", "vnsh", "vpsh", "vdd", "vss")
    # the drawn MIM is C_LPF less the wiring the loop sees as C (block docstring)
    assert b.c_lpf_f == 100e-15 and b.c_wiring_f == 16e-15
    assert b.c_drawn_f == pytest.approx(b.c_lpf_f - b.c_wiring_f, rel=0.01)
    assert LogLpf(c_wiring_f=0.0).c_drawn_f == pytest.approx(100e-15, rel=0.01)
    # the netlist draws what the block says (c_drawn_f); the planted half-area C_LPF is a
    # copy of it with one of the two MIM units gone: 42 of the drawn 84 fF
    assert _c_lpf_f(net) == pytest.approx(b.c_drawn_f, rel=1e-12)
    h = half_c(net)
    assert len(_c_lpf_units(h)) == 1 and _c_lpf_f(h) == pytest.approx(b.c_drawn_f / 2)
    assert set(device_lines(h)) < set(devs) and len(device_lines(h)) == len(devs) - 1
    with pytest.raises(ValueError):
        LogLpf(c_lpf_f=1e-9)
    with pytest.raises(ValueError):
        LogLpf(c_lpf_f=30e-15, c_wiring_f=20e-15)


RC = tuple(tech.rc_extremes())             # ll hh


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    """tt ss ff and the R/C extremes ll hh at 27 C, Ib = 1 pA: the cut-off and DC gain
    rows (one run for all asserts)."""
    tmp = tmp_path_factory.mktemp("lpf")
    mp = pytest.MonkeyPatch()
    mp.setenv("VUFEMTOAMP_BUILD", str(tmp / "build"))
    out = tmp / "results"
    assert lpf_bench.bench(corners=["tt", "ss", "ff", *RC], temps=[27.0], ibs=[1e-12],
                           sine=False, out=out) == 0
    mp.undo()
    return json.loads((out / "lpf.json").read_text()), {v.id: v for v in check.run_check(out)}


def _by_corner(doc) -> dict:
    return {r["corner"]: r for r in doc["data"]["rows"]}


@SHARED
def test_short_bench_holds_the_cutoff_and_dc_gain_rows(short):
    doc, verdict = short
    assert doc["sim_options"]["gmin"] == 1e-18
    for rid in ("lpf_cutoff_ratio", "lpf_dc_gain"):
        v = verdict[rid]
        assert v.status == "PASS", (rid, v.why)
        assert {"tt", "ss", "ff", *RC} <= set(v.corners)
    for r in doc["data"]["rows"]:
        assert r["held"] and r["fit_ok"] and r["fit_rms"] < 0.02
        assert 1.0 <= r["n_s"] < 1.1 < 1.2 < r["n_g"] < 1.3      # source vs gate slope
        assert abs(r["gain"] - 1) < 0.02                           # cascoded loop
        # 1 pA: theory 59 Hz with the design 100 fF; the schematic's 84 fF MIM (no wiring)
        # reads ~4 % fast (the R/C corners: test_rc_corners_move_the_cutoff_by_the_kit_c)
        if r["corner"] not in RC:
            assert 50 < r["fc_hz"] < 70
    # rows this run does not measure are FAIL (not measured), never skipped
    assert verdict["lpf_fc_brief"].status == "FAIL"


@SHARED
def test_rc_corners_move_the_cutoff_by_the_kit_c(short):
    """ll/hh move the MIM only (FETs tt): the held ratio (design C in its theory) moves as
    C_design/C_corner, by most of the kit's MIM ratio (the node's other ~12 fF does not
    move); with the corner's own C it falls back onto tt's ratio; the step sees the MIM
    plus the same rest at every corner (tau = n_s*Ut*C/Ib with the silicon's C)."""
    doc, verdict = short
    r = _by_corner(doc)
    tt, ll, hh = r["tt"], r["ll"], r["hh"]
    m = LogLpf().clpf()
    mim = {c: m.m * tech.mim_c_f(m.w, m.l, c) for c in ("tt", "ll", "hh")}
    assert mim["tt"] / mim["ll"] > 1.15 and mim["tt"] / mim["hh"] < 0.87    # the kit moves
    for x in (ll, hh):
        assert x["n_s"] == pytest.approx(tt["n_s"], rel=1e-3)              # FETs at tt
        assert x["gain"] == pytest.approx(tt["gain"], abs=1e-3)            # no C at DC
        assert x["c_mim_f"] == pytest.approx(mim[x["corner"]], rel=1e-9)
    up, down = ll["ratio"] / tt["ratio"], hh["ratio"] / tt["ratio"]
    assert 1.10 < up < mim["tt"] / mim["ll"]
    assert mim["tt"] / mim["hh"] < down < 0.90
    for x in (ll, hh):
        assert x["ratio_own_c"] == pytest.approx(tt["ratio"], rel=0.02)
        assert x["c_rest_f"] == pytest.approx(tt["c_rest_f"], abs=1e-15)
    assert tt["ratio_own_c"] == tt["ratio"] and tt["c_corner_f"] == LogLpf().c_lpf_f
    # the checker's coverage rule needs both R/C extremes: without hh the row FAILs
    figs = [(doc["bench"], f, {}) for f in doc["figures"]
            if f["row"] == "lpf_cutoff_ratio" and f["corner"] != "hh"]
    v = check.judge(ROWS["lpf_cutoff_ratio"], figs)
    assert v.status == "FAIL" and "coverage" in v.why
    assert verdict["lpf_cutoff_ratio"].extreme_corner in RC       # the R/C corners set it


@SHARED
def test_cutoff_plot_shows_the_rc_corners(short, tmp_path):
    doc, _ = short
    waves = {(w["corner"], w["ib_a"]): w["wave"] for w in doc["data"]["waves"]}
    rows = [r | {"wave": waves[(r["corner"], r["ib_a"])]} for r in doc["data"]["rows"]]
    series = lpf_bench.cutoff_series(rows)
    assert {("ll", 27.0), ("hh", 27.0)} <= set(series)
    assert list(series)[-2:] == [("ll", 27.0), ("hh", 27.0)]    # drawn after the FET corners
    png = lpf_bench.plot(rows, [], tmp_path / "lpf_cutoff.png")
    assert png.stat().st_size > 10_000


def test_derive_c_at_the_rc_corners():
    from vufemtoamp.blocks.lpf import derive
    b = LogLpf()
    assert derive.rc_points() == ("tt", *RC)
    assert derive.c_node_f("tt") == pytest.approx(b.c_lpf_f, rel=1e-9)
    assert derive.c_node_f("tt", schematic=True) == pytest.approx(b.c_drawn_f, rel=1e-9)
    wiring = b.c_lpf_f - b.c_drawn_f
    for c in RC:
        k = tech.corner_param(c, "sw_cap_mim_ca") / tech.corner_param("tt", "sw_cap_mim_ca")
        mim = derive.c_mim_f(c)
        assert derive.c_node_f(c) == pytest.approx(mim + wiring, rel=1e-9)
        assert mim == pytest.approx(lpf_bench.c_mim_f(b, c), rel=1e-12)
        # the area term and the edge growth move the same way
        assert (mim / b.c_drawn_f - 1) * (k - 1) > 0 and abs(mim / b.c_drawn_f - 1) > abs(k - 1)


@pytest.fixture(scope="module")
def low(tmp_path_factory):
    """tt and ll 27 C at 22.4 fA and 14.1 fA (the short form's other two currents)."""
    tmp = tmp_path_factory.mktemp("lpf_low")
    mp = pytest.MonkeyPatch()
    mp.setenv("VUFEMTOAMP_BUILD", str(tmp / "build"))
    rows = lpf_bench.measure(LogLpf(), ["tt", "ll"], [27.0], (22.4e-15, 14.1e-15),
                             tmp / "sim")
    mp.undo()
    return rows


def _sweep(short, low, corner: str) -> list[dict]:
    """The short form's sweep at one corner: 1 pA from `short`, 22.4 / 14.1 fA from `low`."""
    return [r for r in short[0]["data"]["rows"] + low if r["corner"] == corner]


@SHARED
def test_ll_low_currents_measured_and_the_physics_holds(short, low):
    """The points the open list holds are measured (fits good); with the corner's own C
    the ll sweep reads as tt's at each Ib (the leakage's rise toward low Ib included), i.e.
    it is the capacitor's spread that moves ll, not the loop."""
    ll, tt = _sweep(short, low, "ll"), _sweep(short, low, "tt")
    for rows in (ll, tt):
        assert [r["ib_a"] for r in rows] == [1e-12, 22.4e-15, 14.1e-15]
        for r in rows:
            assert r["fit_ok"] and r["fit_rms"] < 0.02
    own = [r["ratio_own_c"] for r in ll]
    assert own[0] < own[1] < own[2]                  # the leakage adds to Ib in 1/tau
    for x, t in zip(own, tt):
        assert x == pytest.approx(t["ratio"], rel=0.015)
    assert ll[1]["ratio"] > lpf_bench.BAND[1]        # the held ratio leaves the band
    figs = {f.row: f for f in lpf_bench.figures(ll)}
    assert figs["lpf_fc_brief"].corner == "ll" and figs["lpf_lowest_ib"].corner == "ll"


@SHARED
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="open: lpf_fc_brief_ll (spec/open.toml)")
def test_fc_brief_at_ll(low):
    (r,) = [x for x in low if x["ib_a"] == lpf_bench.IB_BRIEF_A and x["corner"] == "ll"]
    (f,) = [f for f in lpf_bench.figures([r]) if f.row == "lpf_fc_brief"]
    assert ROWS["lpf_fc_brief"].passes(f.value), f.value


@SHARED
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="open: lpf_lowest_ib_ll (spec/open.toml)")
def test_lowest_ib_at_ll(short, low):
    (f,) = [f for f in lpf_bench.figures(_sweep(short, low, "ll")) if f.row == "lpf_lowest_ib"]
    assert ROWS["lpf_lowest_ib"].passes(f.value), f.value


@SHARED
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="open: lpf_lowest_ib_tt (spec/open.toml)")
def test_lowest_ib_at_tt(short, low):
    """tt's sweep (ss and ff read within 0.3 % of it): 14.1 fA reads above the band."""
    rows = _sweep(short, low, "tt")
    assert all(r["fit_ok"] for r in rows)
    (f,) = [f for f in lpf_bench.figures(rows) if f.row == "lpf_lowest_ib"]
    assert ROWS["lpf_lowest_ib"].passes(f.value), f.value


def _one(tmp_path, monkeypatch, block, **kw):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    return lpf_bench.measure(block, ["tt"], [27.0], (1e-12,), tmp_path / "sim", **kw)[0]


def _gain(folder, block, edit=None):
    """DC gain alone (the op of step.sp, no transient, no probe); edit: applied to a copy
    of each rendered deck (a planted fault)."""
    from vufemtoamp.sim import runner
    js = runner.grid_jobs("lpf_i0", lpf_bench.DECK, ["tt"], [27.0],
                          **lpf_bench._vals(block, 1e-12, 27.0, dotran=0))
    if edit:
        js = [dataclasses.replace(j, deck=edit(j.deck)) for j in js]
    return lpf_bench.pair(runner.run(js, folder, parallel=2, progress=False), (1e-12,), block.c_lpf_f,
                          dotran=0, probed=False)[0]["gain"]


@SHARED
def test_fault_half_area_capacitor_fails_the_cutoff_row(tmp_path, monkeypatch, short):
    b = LogLpf()
    r = _one(tmp_path, monkeypatch, b, subckt=half_c(b.spice()))   # the netlist's copy
    good = next(x for x in short[0]["data"]["rows"] if x["corner"] == "tt")
    # half the drawn MIM (84 -> 42 fF); the schematic's other slow-node capacitance
    # (MOS capacitors, junctions: ~14 fF equivalent) stays, so fc rises ~1.75x, not 2x
    k = r["fc_hz"] / good["fc_hz"]
    assert 1.6 < k < 2.0
    # the theory holds the designed 100 fF: the half-area capacitor reads ~1.8
    assert r["ratio"] == pytest.approx(k * good["ratio"], rel=0.02)
    figs = [f for f in lpf_bench.figures([r]) if f.row == "lpf_cutoff_ratio"]
    assert figs and not ROWS["lpf_cutoff_ratio"].passes(figs[0].value)


@SHARED
def test_fault_ib2_opened_fails_the_dc_gain_row(tmp_path, short):
    g = _gain(tmp_path / "open", LogLpf(), ib2_opened)     # ibc sinks Ib1 only
    assert g > 2 and not ROWS["lpf_dc_gain"].passes(g)
    # the same op with Ib2 in place (the shared short run) passes
    assert all(ROWS["lpf_dc_gain"].passes(r["gain"]) for r in short[0]["data"]["rows"])


@SHARED
def test_mc_fixed_seed_repeats(tmp_path, short):
    b = LogLpf()
    v = lpf_bench._vals(b, 1e-12, 27.0, dotran=0)
    from vufemtoamp.sim import runner

    def run(folder, runs, seed):
        js = runner.mc_jobs("lpf_i0", lpf_bench.DECK, runs, seed, **v)
        res = runner.run(js, folder, parallel=2, progress=False)
        return [r["gain"] for r in lpf_bench.pair(res, (1e-12,), b.c_lpf_f, dotran=0,
                                                  probed=False)]
    a, again = run(tmp_path / "a", 1, 11), run(tmp_path / "b", 1, 11)
    assert again == a                               # seed 11 again: the same gain
    nominal = next(r["gain"] for r in short[0]["data"]["rows"] if r["corner"] == "tt")
    assert abs(a[0] - nominal) > 1e-3 and 0.6 < a[0] < 1.4     # mismatch moves the gain


def test_signoff_drc_lvs_extraction_guard_and_post_figures(tmp_path, monkeypatch):
    from vufemtoamp.layout.guard import guard_ring_check
    from vufemtoamp.signoff import flow
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    # CI: tt and the R/C extremes ll hh (POST_RC left to the kit); make tile's sign-off
    # adds ss ff
    monkeypatch.setattr(lpf_bench, "POST_CORNERS", ["tt"])
    b = LogLpf()
    rep = flow.signoff(b, tmp_path / "so", name="lpf")
    rows = {r.check: r for r in rep.rows}
    for c in ("DRC magic", "DRC klayout_mr", "DRC klayout_fe", "DRC own", "LVS netgen",
              "LVS properties", "LVS pins", "LVS devices", "LVS ad/as/pd/ps", "extract C",
              "extract R+C"):
        assert rows[c].status == "PASS", rows[c]
    for rid in ("lpf_dc_gain", "lpf_area"):
        post = [r for r in rep.rows if r.check.startswith(f"post {rid}")]
        assert post and all(r.status == "PASS" for r in post), rep.table()
    # The post-layout cut-off is held against its row: the drawn MIM is C_LPF less the
    # loop's wiring (c_wiring_f), so the extraction (silicon) meets the row and the
    # schematic reads a known amount fast (pre 1.053, post 0.874 at tt 27 C, 1 pA); at the
    # R/C extremes hh reads low, ll high (pre 0.921 / 1.211, post 0.786 / 0.972).  The
    # extraction's step is not one exponential (rms 2.4..2.7 %): fit over time
    # (bench.fit_step), not on ngspice's points, whose placement follows Magic's element
    # order (issue 38's CI: fit on them, one circuit read tt 0.843 .. 0.876 and ll / tt
    # fell to 1.072)
    cuts = {r.check.split()[2]: r for r in rep.rows
            if r.check.startswith("post lpf_cutoff_ratio")}
    assert set(cuts) == {"tt", *RC}, rep.table()
    pre, post = {}, {}
    for c, cut in cuts.items():
        assert cut.status == "PASS", rep.table()
        a, p = cut.figure.split(" / ")
        pre[c], post[c] = float(a.split()[1]), float(p.split()[1])
        assert ROWS["lpf_cutoff_ratio"].passes(pre[c]) and ROWS["lpf_cutoff_ratio"].passes(post[c])
        assert post[c] < pre[c]            # the extracted wiring slows the loop
    assert post["ll"] > 1.08 * post["tt"] and post["hh"] < 0.93 * post["tt"]
    # with the corner's own C the extraction reads near tt (its ~30 fF that the corners do
    # not move keeps ll 2.4 % low, hh 2.1 % high)
    rows = {r["corner"]: r for r in
            json.loads(open(rep.files["post_result"]).read())["data"]["rows"]}
    assert rows["tt"]["ratio"] == pytest.approx(post["tt"], rel=1e-3)
    for c in RC:
        assert rows[c]["ratio_own_c"] == pytest.approx(rows["tt"]["ratio"], rel=0.04)
        assert rows[c]["c_rest_f"] == pytest.approx(rows["tt"]["c_rest_f"], abs=3e-15)
    g = guard_ring_check(rep.folder / f"{b.cell}.gds", b.cell, "ibc", "vnsh")
    assert g.ok, g.why
