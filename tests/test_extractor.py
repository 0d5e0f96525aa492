"""The specific-current extractor: netlist hygiene, short bench held by the checker,
start-up from the zero-current state, fixed-seed Monte Carlo."""
import json

import pytest

from vufemtoamp import check, results
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.extractor import bench as eb
from vufemtoamp.blocks.extractor import Extractor
from vufemtoamp.gen import blocks_for
from vufemtoamp.params import TileParams
from vufemtoamp.sim import runner


def test_netlist_is_kit_devices_only():
    net = Extractor().spice()
    assert ideal_elements(net) == []
    devs = device_lines(net)
    assert len(devs) >= 30
    for d in devs:
        assert all(k in d for k in (" ad=", " as=", " pd=", " ps=")), d
        assert "_lvt" in d          # the tile's devices (brief)
    assert net.startswith(".subckt vfa_extractor vdd vss iref pbias nbias")


def test_factory_and_parameter_checks():
    assert isinstance(blocks_for(TileParams())["extractor"], Extractor)
    with pytest.raises(ValueError):
        Extractor(k_units=1)
    # the start-up devices go away with the option (used to prove they are needed)
    assert "XMSK" in Extractor().spice() and "XMSK" not in Extractor(startup=False).spice()


def test_short_bench_spread_held(cli, tmp_path):
    assert cli("bench", "extractor", "--short") == 0
    folder = tmp_path / "build" / "results"
    doc = json.loads((folder / "extractor.json").read_text())
    pts = doc["data"]["points"]
    assert {p["corner"] for p in pts} >= {"tt", "ss", "ff"}
    assert doc["sim_options"]["gmin"] == 1e-18
    tt27 = next(p for p in pts if p["corner"] == "tt" and p["temp_c"] == 27.0)
    # the reference device sits at the paper's inversion level
    assert 14.0 < tt27["if3"] < 18.0, tt27
    assert 70e-9 < tt27["iref_a"] < 130e-9, tt27
    # every point starts from the all-zero state (VDD ramp) and settles
    assert all(p["su_t90_s"] <= eb.T_START_MAX_S for p in pts), pts
    assert (tmp_path / "build" / "plots" / "extractor_iref_vs_temp.png").is_file()
    v = next(v for v in check.run_check(folder) if v.id == "extractor_spread")
    assert v.status == "PASS", v
    assert 1.0 < v.typ < 2.0


def _stuck(tmp_path, dut, points):
    res = runner.run(eb.startup_jobs(dut, points, "stuck"), tmp_path, progress=False)
    assert all(r.ok for r in res), [r.error for r in res]
    return [eb.startup_figures(r) for r in res]


def test_starts_from_zero_current_state(tmp_path):
    """Loop parked at pbias = VDD, gates at 0: the start-up circuit pulls it out."""
    for final, t in _stuck(tmp_path, Extractor(), [("ss", -20.0), ("ff", 85.0)]):
        assert final > 50e-9 and t < eb.T_START_MAX_S, (final, t)


def test_without_startup_it_stays_off(tmp_path):
    """The same state without MS*: no current at tt 27 C (so the start-up is needed)."""
    (final, t), = _stuck(tmp_path, Extractor(startup=False), [("tt", 27.0)])
    assert abs(final) < 1e-9, final


def test_mc_short_same_seed(cli, tmp_path):
    assert cli("mc", "extractor", "--runs", "4", "--seed", "11") == 0
    path = tmp_path / "build" / "results" / "extractor_mc.json"
    a = json.loads(path.read_text())["data"]
    assert cli("mc", "extractor", "--runs", "2", "--seed", "11") == 0   # run k: seed + k
    b = json.loads(path.read_text())["data"]
    assert a["iref_a"][:2] == b["iref_a"]
    assert len(set(a["iref_a"])) == 4           # mismatch moves IREF run to run
    assert 0.002 < a["sigma_rel"] < 0.3, a["sigma_rel"]
