"""The handed-over case c-nl-packet (tests/fixtures/c-nl-packet/case.json, issue 32): the
whole tile's packet against the input current, at transistor level, by a deck and a
charge balance of this test's own -- nothing of the package's benches, decks, options
or analysis, only the tile netlist `vufemtoamp gen tile` writes for the user.

Conditions (the case's): the kit's tt section, 27 C; VDD ramped from 0 to 1.2 V in
10 us; clk 0/1.2 V, 100 kHz, 50 %; tap 2, en = 1, cal = 0, swap = 0; iout at 0.65 V,
mn_out and mp_out at 0.6 V, every other pin open; a bench switch holds vo at iin for the
first 40 us, then a constant current flows into iin; method=gear reltol=1e-4
abstol=1e-15 vntol=1e-7 chgtol=1e-17 gmin=1e-18, no KLU, the default trtol.

Packet (the case's): over N clocks after S settling clocks, Q = (Iin N T + Cint
((vo - v(iin))_end - (vo - v(iin))_start)) / count, v sampled 0.2 us before a rising
clk edge, Cint = 179.74 fF (the kit's four 4.59 um MIM units at tt), count = bits high
in the middle of each clk-high phase.  After a one-point calibration at 1 nA a reading at
I is off by Q(1 nA)/Q(I) - 1: the row (<= 0.5 % of reading) must hold at 2.5 nA.

N = 48 after S = 4 (the case: "48 after 4 gives the same growth" as 120 after 30; 48
clocks cost ~8 minutes of one core per current).

Beside it, the package's own figure at the same point: its packet line (make tile's
bench tile, linearity.py on its own 16-clock conversions at 1 nA and 0.9 FS, relaxed
transient options) predicts the growth per nA, and the behavioural loop the reading at 2.5 nA;
both must agree with this deck's (a factor 2 or a sign apart fails).
"""
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402

CASE = json.loads((Path(__file__).parent / "fixtures" / "c-nl-packet" / "case.json").read_text())
ROW_MAX_PCT = 0.5                     # the nonlinearity row (the brief's table)
T_CLK = 10e-6
T_RESET = 40e-6
T_FIRST_RISE = 5e-6                   # clk: low for the first half period, then rising
SETTLE, N = 4, 48
CINT_F = 179.74e-15                   # the case's: four 4.59 um MIM units, kit tt
CURRENTS = (1e-9, 2.5e-9)
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-17 gmin=1e-18"
PINS = ("vdd vss clk iin bit vo sel0 sel1 sel2 en cal swap iout mn_in mn_out mp_in "
        "mp_out vnsh vpsh vrefp vrefn").split()


def _deck(netlist: Path, iin_a: float) -> str:
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    k0 = int(np.ceil((T_RESET - T_FIRST_RISE) / T_CLK))    # first rising edge after the reset
    t_end = T_FIRST_RISE + (k0 + SETTLE + N) * T_CLK + 1e-6
    fixed = {"vdd": "vdd", "vss": "0", "clk": "clk", "iin": "iin", "bit": "bit", "vo": "vo",
             "sel0": "0", "sel1": "s1", "sel2": "0", "en": "s1", "cal": "0", "swap": "0",
             "iout": "iout", "mn_out": "mno", "mp_out": "mpo"}
    nets = [fixed.get(p, f"open_{p}") for p in PINS]
    return "\n".join([
        f"* case c-nl-packet at {iin_a:g} A", f".lib {lib} tt", OPTIONS, ".temp 27",
        f".include {netlist}",
        "Vdd vdd 0 PWL(0 0 10u 1.2)",
        f"Vclk clk 0 PULSE(0 1.2 {T_FIRST_RISE:g} 5n 5n {T_CLK / 2 - 5e-9:g} {T_CLK:g})",
        "Vs1 s1 0 1.2", "Viout iout 0 0.65", "Vmno mno 0 0.6", "Vmpo mpo 0 0.6",
        f"Iin 0 iin PWL(0 0 {T_RESET:g} 0 {T_RESET + 10e-9:g} {iin_a:g})",
        f"Vrst rst 0 PWL(0 1 {T_RESET - 0.5e-6:g} 1 {T_RESET:g} 0)",
        "Srst vo iin rst 0 swr", ".model swr sw vt=0.5 vh=0.1 ron=1e4 roff=1e18",
        f"X1 {' '.join(nets)} vfa_tile",
        ".control", "set num_threads=1", f"tran 0.1u {t_end:g} 0 0.2u",
        "wrdata case.dat v(clk) v(bit) v(vo) v(iin)", ".endc", ".end", ""])


def _packet(dat: Path, iin_a: float) -> tuple[float, int]:
    d = np.loadtxt(dat)
    t, bit, vo, vi = d[:, 0], d[:, 3], d[:, 5], d[:, 7]
    k0 = int(np.ceil((T_RESET - T_FIRST_RISE) / T_CLK)) + SETTLE
    rise = T_FIRST_RISE + (k0 + np.arange(N + 1)) * T_CLK
    ta, tb = rise[0] - 0.2e-6, rise[-1] - 0.2e-6
    assert tb < t[-1]
    count = int((np.interp(rise[:-1] + T_CLK / 4, t, bit) > 0.6).sum())
    dv = np.interp(tb, t, vo - vi) - np.interp(ta, t, vo - vi)
    return (iin_a * N * T_CLK + CINT_F * dv) / count, count


def _run(folder: Path, netlist: Path, iin_a: float) -> tuple[float, int]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.cir").write_text(_deck(netlist, iin_a))
    r = subprocess.run(["ngspice", "-b", "case.cir"], cwd=folder, capture_output=True,
                       text=True)
    (folder / "ngspice.log").write_text(r.stdout + r.stderr)
    assert r.returncode == 0 and (folder / "case.dat").is_file(), r.stdout[-2000:]
    return _packet(folder / "case.dat", iin_a)


GEN = "--vdd 1.2 --shift 0.4 --taps 8 --cint 200f --cref 100f --vref 0.3 --fclk 100k"


def _gen_netlist(out: Path) -> Path:
    cmd = [sys.executable, "-m", "vufemtoamp.cli", "gen", "tile", *GEN.split(), "-o",
           str(out) + "/"]
    r = subprocess.run(cmd, capture_output=True, text=True,
                       env=os.environ | {"VUFEMTOAMP_BUILD": str(out / "build")})
    assert r.returncode == 0, r.stderr[-2000:]
    return out / "vfa_tile.spice"


def _case_packets(tmp_path_factory) -> dict:
    """The case's two transients, once per test run (characterized.once): the first test
    to ask (the "nl_packet_case" group, early on its worker) runs them into this run's
    shared folder; the package comparison (in the "make_tile" group, after make tile on
    the other worker) finds them there or waits for them."""
    def run(d: Path) -> list:
        net = _gen_netlist(d / "gen")
        with ThreadPoolExecutor(max_workers=len(CURRENTS)) as pool:
            res = list(pool.map(lambda i: _run(d / f"{i:g}", net, i), CURRENTS))
        return [[i, float(q), n] for i, (q, n) in zip(CURRENTS, res)]
    rows = characterized.once(characterized.shared_dir(tmp_path_factory, "nl_packet_case"), run)
    return {i: (q, n) for i, q, n in rows}


def test_the_case_is_the_one_handed_over():
    """The conditions above are the case's, word for word where they are numbers."""
    c = CASE["conditions"]
    assert "tt, 27 C" in c["models"]
    assert "reltol=1e-4" in c["options"] and "gmin=1e-18" in c["options"]
    assert "179.74 fF" in c["packet"] and "0.2 us before a rising clk edge" in c["packet"]
    assert "first 40 us" in c["input"] and "10 us" in c["supplies"]
    assert "48 after 4" in c["window"]
    assert "1 nA and 2.5 nA" in CASE["must_run_in_ci"]
    assert f"vufemtoamp gen tile {GEN}" in CASE["tile"]
    assert "0.5 %" in CASE["expect"]


# early, on the worker that does not run make tile (a mark's groups join: one mark only)
@pytest.mark.xdist_group("nl_packet_case")
def test_packet_growth_within_the_row(tmp_path_factory):
    case_packets = _case_packets(tmp_path_factory)
    (q1, n1), (q25, n25) = case_packets[1e-9], case_packets[2.5e-9]
    # the counts are what the currents give over a ~2.9 nA full scale
    assert abs(n1 - 1e-9 / 2.9e-9 * N) <= 3 and abs(n25 - 2.5e-9 / 2.9e-9 * N) <= 3, (n1, n25)
    err = 100 * (q1 / q25 - 1)
    print(f"case c-nl-packet: Q(1 nA) {q1 * 1e15:.4f} fC ({n1}/{N}), Q(2.5 nA) "
          f"{q25 * 1e15:.4f} fC ({n25}/{N}): reading at 2.5 nA after calibration at 1 nA "
          f"{err:+.3f} %")
    assert abs(err) <= ROW_MAX_PCT, err


@pytest.mark.xdist_group("make_tile")        # reads make tile's results, after it
def test_the_packages_figure_agrees(tmp_path_factory):
    """The package's packet line at tt 27 C on the schematic (make tile's bench tile: its
    own 16-clock conversions and analysis, linearity.py, tile_nonlinearity.json) against
    this deck's: the growth per nA and the loop's reading at 2.5 nA after the calibration
    at 1 nA, each within a third of this deck's or 0.05 % (one quantisation of the
    comparison, 48 vs 16 clocks); a factor 2 or a sign fails."""
    from vufemtoamp.blocks.modulator import behavioural
    from vufemtoamp.blocks.modulator.nonlinearity import N_CONV
    made = characterized.get(tmp_path_factory)
    line = next(r for r in made.result("tile_nonlinearity")["data"]["rows"]
                if (r["corner"], r["temp_c"], r["view"]) == ("tt", 27.0, "pre"))
    case_packets = _case_packets(tmp_path_factory)
    (q1, _), (q25, _) = case_packets[1e-9], case_packets[2.5e-9]
    case_growth = 100 * (q25 / q1 - 1) / 1.5             # % per nA
    case_err = 100 * (q1 / q25 - 1)
    p = behavioural.LoopParams(**line["params"])
    loop_err = 100 * behavioural.calibrate(p, [2.5e-9], N_CONV, 1e-9, n_zero=N_CONV,
                                           n_cal=N_CONV).err[0]
    growth = line["growth_pct_per_na"]
    print(f"growth: case {case_growth:+.3f} %/nA, package {growth:+.3f} %/nA; "
          f"reading at 2.5 nA: case {case_err:+.3f} %, package loop {loop_err:+.3f} %")
    assert abs(growth - case_growth) <= max(0.05 / 1.5, abs(case_growth) / 3)
    assert abs(loop_err - case_err) <= max(0.05, abs(case_err) / 3)
