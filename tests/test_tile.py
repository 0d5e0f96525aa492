"""The tile (issue 7): its netlist (wiring, documented pins, no ideal element) and a
short whole-tile transient: the modulator counts through the real bias chain, the
calibration path carries a splitter tap into the integrator, power within its row."""
import re

import pytest
from dataclasses import replace

from vufemtoamp import gen, spec
from vufemtoamp.blocks.tile import block as tile_mod
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.modulator import bench as mb
from vufemtoamp.blocks.tile import bench as tb
from vufemtoamp.params import TileParams
from vufemtoamp.sim import runner
from vufemtoamp.blocks.tile.block import Tile

TILE = Tile()


def _inst(name):
    line = next(l for l in TILE.body() if l.split()[0] == name)
    return dict(zip(TILE.blocks()[{v[0]: k for k, v in tile_mod.WIRING.items()}[name]].pins,
                    line.split()[1:-1]))


def test_netlist_has_no_ideal_element_and_full_junctions():
    net = TILE.spice()
    assert ideal_elements(net) == []
    mos = [l for l in device_lines(net) if "fet_" in l]
    assert len(mos) > 300 and all(all(k in l for k in ("ad=", "as=", "pd=", "ps=")) for l in mos)


def test_wiring_of_the_five_blocks():
    ext, sh, spl = _inst("Xext"), _inst("Xsh"), _inst("Xspl")
    mir, mod = _inst("Xmir"), _inst("Xmod")
    assert ext["iref"] == spl["iin"] == "iref"
    assert (ext["pbias"], ext["nbias"]) == (sh["pbias"], sh["nbias"])
    assert sh["vnsh"] == mir["vnsh"] == mod["vnsh"] == "vnsh"
    assert sh["vpsh"] == mir["vpsh"] == spl["dump"] == "vpsh"
    assert sh["vrefp"] == mod["vrefp"] == "vrefp" and "vrefp" in TILE.pins   # observation
    assert mod["iin"] == "iin" and mod["ibias"] == "ibias"
    # the splitter tap goes through the calibration switches, never straight to a pin
    assert spl["iout"] == "sout"
    glue = "\n".join(TILE.glue())
    assert re.search(r"^XSIO iout cal sout ", glue, re.M)
    assert re.search(r"^XSCL cm cal sout vss sky130_fd_pr__nfet", glue, re.M)
    assert re.search(r"^XSX iin calb co ", glue, re.M)
    assert re.search(r"^XSH co calb vnsh ", glue, re.M)
    assert re.search(r"^XMPIB_\d ibias pbias vdd ", glue, re.M)


def test_every_pin_documented():
    doc = tile_mod.__doc__
    for p in TILE.pins:
        key = "sel0..2" if p.startswith("sel") else p
        assert re.search(rf"^  {re.escape(key)}\s", doc, re.M), p


def test_factory_follows_params():
    t = gen.blocks_for(TileParams(taps=4, cint_f=300e-15))["tile"]
    assert isinstance(t, Tile)
    assert t.blocks()["splitter"].taps == 4 and t.blocks()["modulator"].cint_f == 300e-15
    assert "vfa_splitter_r10t4" in t.spice()


def test_tile_counts_calibrates_and_stays_within_power(tmp_path):
    """8 clocks of the whole tile: 1 nA in (split supplies), and 0 in with tap 2 (1 nA
    nominal) switched to the integrator by cal.  One test, so that xdist runs the two
    transients once."""
    n = 8
    jobs = [tb.tran_job(tb.Dut.schematic(TILE, split=True), TILE.params, 1e-9, n, name="in1n"),
            tb.tran_job(tb.Dut.schematic(TILE), TILE.params, 1e-15, n, tap=2, cal=True,
                        name="cal2")]
    res = runner.run(jobs, tmp_path)
    assert all(r.ok for r in res), [r.error for r in res]
    mod = TILE.blocks()["modulator"]
    c_in, c_cal = (mb.conversion(mod, r, i, n) for r, i in zip(res, (1e-9, 1e-15)))
    # 1 nA of 3 nA full scale: one packet every third clock
    assert c_in.count in (2, 3), c_in.bits
    assert c_in.i_residue_a == pytest.approx(1e-9, rel=0.1)
    assert 0.3 < res[0].measures["vnsh"] < 0.5
    # cal = 1, tap 2: IREF/100 (~1 nA; IREF 84..121 nA) arrives at the integrator
    assert c_cal.count in (2, 3, 4), c_cal.bits
    assert 0.6e-9 < c_cal.i_residue_a < 1.5e-9
    # power: within its row, every block draws some, the split adds up to the total
    tot, by = tb.power_of(res[0], TILE.params.vdd_v, split=True)
    row = next(r for r in spec.load() if r.id == "power")
    assert row.passes(tot), tot
    assert set(by) == set(tb.SUPPLIES) and all(v > 0 for v in by.values())
    assert tot == pytest.approx(-TILE.params.vdd_v * res[0].measures["ivdd"], rel=1e-4)


def test_calibration_path_gain_held_at_tt_and_the_worst_points(tmp_path):
    """The calibration path (clamped, drain-swapped mirror): into iin over the iout reading
    within the cal_path_gain row at tt 27 C and at the old worst points (fs 85 C: 1.20
    before; sf -20 C); at tt 27 C the floor flows into iin and the path with no tap adds
    only picoamps."""
    row = next(r for r in spec.load() if r.id == "cal_path_gain")
    rows = tb.run_cal_path(TILE, [("tt", 27.0), ("fs", 85.0), ("sf", -20.0)], tmp_path, tap=2)
    for r in rows:
        assert 0.8e-9 < r.tap_a < 1.4e-9, r
        assert row.passes(r.gain), r
        # each swap state alone is within the mirror's mismatch of the mean (nominal: equal)
        assert abs(r.delivered_swap_a[0] / r.delivered_swap_a[1] - 1) < 0.02, r
    tt = rows[0]
    assert -5e-15 < tt.floor_a < 0, tt
    assert 0 < tt.leak_a < 10e-12, tt


def test_below_zero_shunt_does_not_move_the_gain(tmp_path):
    """The 1e15 ohm rshunt that lets the -20 C op converge moves the gain by < 1e-4 (tt 27 C
    with and without it)."""
    dut = tb.Dut.schematic(TILE)
    plain, = tb.cal_jobs(dut, TILE.params, [("tt", 27.0)])
    shunted = replace(plain, name="shunted", deck=plain.deck.replace(
        "\n.temp", f"\n.option rshunt={tb.CAL_RSHUNT_OHM:g}\n.temp", 1))
    assert "rshunt" in shunted.deck and "rshunt" not in plain.deck
    a, b = (tb.cal_gain_of(r) for r in tb._run([plain, shunted], tmp_path, "shunt"))
    assert abs((a[1] + a[2]) / a[0] - (b[1] + b[2]) / b[0]) / 2 < 1e-4


def test_end_to_end_accuracy_at_27C_and_a_path_fault_is_caught(tmp_path):
    """The datasheet's calibration followed through the whole tile (packet, floor and
    calibration path at transistor level, 2^17-clock conversions in the loop): <= 1 % of
    reading at 10 pA..2.5 nA at tt and two extremes, 27 C.  The same check with the path
    delivering 3 % more than the meter reads (the old mirror reached 1.027 at 27 C) fails."""
    from vufemtoamp.blocks.tile import accuracy
    row = next(r for r in spec.load() if r.id == "end_to_end_error")
    pts = accuracy.measure(TILE, [("tt", 27.0), ("sf", 27.0), ("fs", 27.0)], tmp_path)
    for tp in pts:
        err = accuracy.user_error(TILE, tp)
        assert row.passes(100 * max(abs(err))), (tp, err)
    bad = replace(pts[0], tap_delivered_a=1.03 * pts[0].tap_meter_a)
    assert not row.passes(100 * max(abs(accuracy.user_error(TILE, bad))))


def test_over_range_saturates_and_reads_right_after_the_recovery_clocks(tmp_path):
    """Whole tile, own references, at the worst points: 1.03 and 3 x the corner's own full
    scale count >= N - 1 of N; after 32 clocks at 3 x FS the next conversion, with the
    datasheet's RECOVER_CLOCKS discarded, reads within one count of the same input from
    reset (right after the burst it reads high: the charge left on Cint)."""
    from vufemtoamp.blocks.tile import fullscale, overrange
    pts = list(overrange.WORST_POINTS)
    fs = {(f.corner, f.temp_c): f.fs_a for f in fullscale.run(TILE, pts, tmp_path / "fs")}
    for r in overrange.counts(TILE, pts, fs, tmp_path / "over"):
        assert r.saturated, r
    rec = overrange.recovery(TILE, "sf", -20.0, fs[("sf", -20.0)], 1e-9, tmp_path / "rec")
    assert rec["burst_count"] >= rec["burst"] - 1, rec
    assert abs(rec["after_discard"] - rec["from_reset"]) <= 1, rec
    assert rec["right_after"] >= rec["after_discard"], rec      # never low
