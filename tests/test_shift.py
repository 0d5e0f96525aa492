"""The Vnsh/Vpsh/vrefp shift generators: netlist hygiene, short bench within the stated
limits (levels, switch cut-off against the junction floor, settling, power), the
modulator's Vref (a ratio of VDD from the poly divider, +/- 2 %) and the planted "Vnsh
shorted to ground" fault.

The short is planted here on a copy of the emitted netlist: one element from vnsh to vss
added inside the block's subcircuit (plant.add_lines), of the resistance the sign-off
ties a drawn layout short with (signoff.extract.SHORT_OHM); the real load bench runs on
that copy."""
import json
import sys
from pathlib import Path

import pytest

from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.shift import bench as sb
from vufemtoamp.blocks.shift import ShiftGen, from_params
from vufemtoamp.gen import blocks_for
from vufemtoamp.params import ParamError, TileParams
from vufemtoamp.signoff.extract import SHORT_OHM
from vufemtoamp.sim import runner

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402

SHORT = f"Rshort_vnsh vnsh vss {SHORT_OHM:g}"


def vnsh_shorted() -> ShiftGen:
    s = ShiftGen()
    return plant.with_netlist(s, plant.add_lines(s.spice(), s.cell, [SHORT]))


def test_netlist_is_kit_devices_only():
    net = ShiftGen().spice()
    assert ideal_elements(net) == []
    devs = device_lines(net)
    assert sum("nfet_03v3_nvt" in d for d in devs) == 2     # the Vpsh follower and replica
    n, k1, k2 = ShiftGen().plan
    assert sum("res_xhigh_po_0p35" in d for d in devs) == n * ShiftGen().segments == 24
    assert (n, k1, k2) == (12, 4, 7)
    for d in devs:
        if "fet_" in d:    # every MOS carries its junctions
            assert all(k in d for k in (" ad=", " as=", " pd=", " ps=")), d


def test_factory_follows_shift_option():
    a, b = from_params(TileParams(shift_v=0.35)), blocks_for(TileParams())["shift"]
    assert a.shift_v == 0.35 and b.shift_v == 0.4
    assert a.p_diode != b.p_diode and a.cell != b.cell   # the option changes the replica
    assert a.plan == (24, 7, 13) and b.plan == (12, 4, 7)  # ... and the divider's taps
    with pytest.raises(ParamError, match="--shift"):
        from_params(TileParams(shift_v=0.15))


def test_vrefp_and_vrefn_are_the_last_pins_and_vpsh_replica_is_an_nmos():
    s = ShiftGen()
    assert s.pins == ("vdd", "vss", "pbias", "nbias", "vnsh", "vpsh", "vrefp", "vrefn")
    # vrefn is the divider's tap (Vnsh's follower input), Vref = V(vrefp) - V(vrefn)
    n, k1, k2 = s.plan
    assert f"vrefn = {k1}/{n} VDD" in s.spice() and " vrefn " in s.spice()
    assert s.connect("sg").split()[1:-1] == list(s.pins)
    assert s.p_diode.model == "nfet_01v8_lvt"    # Vpsh no longer copies the PMOS Vsg


def test_planted_short_adds_one_element_from_vnsh_to_vss():
    clean, bad = ShiftGen().spice().splitlines(), vnsh_shorted().spice().splitlines()
    added = [ln for ln in bad if ln not in clean]
    assert added == [SHORT] and len(bad) == len(clean) + 1
    assert bad.index(SHORT) == bad.index(f".ends {ShiftGen().cell}") - 1   # inside the block
    assert ideal_elements(vnsh_shorted().spice()) == [SHORT]
    assert ShiftGen().connect("sg").split()[5] == "vnsh"
    with pytest.raises(TypeError):           # the product has no fault switch
        ShiftGen(fault_vnsh_short=True)


def test_fault_shorts_vnsh_and_uncuts_the_switch(tmp_path):
    jobs = (sb.load_jobs(vnsh_shorted(), ["tt"], [27.0], tag="fault")
            + sb.load_jobs(ShiftGen(), ["tt"], [27.0], tag="good"))
    bad, good = runner.run(jobs, tmp_path, progress=False)
    assert bad.ok and good.ok, (bad.error, good.error)
    assert abs(bad.measures["vnsh0"]) < 1e-3
    assert 0.3 < good.measures["vnsh0"] < 0.55
    # the probe switch on the (shorted) vnsh leaks as if unshifted: decades more
    assert bad.measures["ioff_n_shift"] > 1e4 * good.measures["ioff_n_shift"]
    assert bad.measures["ioff_n_shift"] > 100e-15


def test_short_bench_within_limits(cli, tmp_path):
    """Short bench (tt, ff x -20, 85 C): levels, settling, power, and both unit switches
    within 10 % of their drain junction at 85 C (where the old PMOS-Vsg Vpsh leaked 4 pA);
    Vref within 0.3 V +/- 2 % unloaded and over the held load range."""
    cli("bench", "shift", "--short", "--corners", "tt,ff", "--temps=-20,85")
    doc = json.loads((tmp_path / "build" / "results" / "shift.json").read_text())
    assert doc["data"]["fails"] == []
    s = doc["data"]["summary"]
    assert s["vnsh_min_v"] >= sb.V_MIN_V and s["vpsh_shift_min_v"] >= sb.V_MIN_VP
    assert s["vnsh_max_v"] <= sb.V_MAX_V and s["vpsh_shift_max_v"] <= sb.V_MAX_V
    assert s["settle_max_s"] <= sb.T_SETTLE_MAX_S
    assert s["power_max_w"] < 1e-6     # 0.72 uW worst: the divider string takes 0.54 uW
    assert doc["sim_options"]["gmin"] == 1e-18
    assert (tmp_path / "build" / "plots" / "shift_vs_load.png").is_file()
    hot = [p for p in doc["data"]["points"] if p["temp_c"] == 85.0]
    assert len(hot) == 2
    for p in hot:
        assert p["ioff_p_shift_a"] <= sb.CUTOFF_JUNCTION_FRACTION * p["ijp_a"], p
        assert p["ioff_n_shift_a"] <= sb.CUTOFF_JUNCTION_FRACTION * p["ijn_a"], p
        assert p["ijp_a"] > 1e-14 and p["ijn_a"] > 1e-13    # the junction floor is real
    for p in doc["data"]["points"]:
        assert sb.cutoff_ok(p), p
        assert sb.vref_ok(p), p
    assert doc["data"]["vref_fails"] == []


def test_vref_within_budget(tmp_path):
    res = runner.run(sb.load_jobs(ShiftGen(), ["tt"], [-20.0, 85.0]), tmp_path, progress=False)
    assert all(r.ok for r in res)
    for r in res:
        vref = r.measures["vrefp0"] - r.measures["vrefn0"]
        assert abs(vref / sb.VREF_V - 1) <= sb.VREF_TOL, (r.job.name, vref)
        # the follower copies the tap: Vnsh sits within its offset of vrefn
        assert abs(r.measures["vnsh0"] - r.measures["vrefn0"]) < 5e-3, r.measures


def test_vref_monte_carlo_within_5_percent_3_sigma(cli, tmp_path):
    """40 runs, fixed seed (tt_mm, 27 C): 3 sigma of Vref inside +/- 5 %, and repeatable."""
    assert cli("mc", "shift", "--runs", "40", "--seed", "11") == 0
    doc = json.loads((tmp_path / "build" / "results" / "shift_mc.json").read_text())
    d = doc["data"]
    assert len(d["vref_v"]) == 40 and d["passed"]
    assert 3 * d["sigma_v"] <= 0.05 * sb.VREF_V
    assert abs(d["mean_v"] / sb.VREF_V - 1) <= sb.VREF_TOL
