"""Splitter: netlist hygiene, the short bench against the spec row, the Ma fault, fixed-seed MC.

The Ma fault (a key device mis-sized) is planted here, on a copy of the emitted netlist:
every Ma leg drawn as 5 units instead of ratio - 1 = 9 (units 5..8 of each leg dropped,
plant.drop_instances), and the real bench runs on that copy.  One leg alone at 5 units
moves only its own step (I2/I3 11.15 for Ma3, tt 27 C): inside the row's +/- 25 %."""
import json
import re
import sys
from pathlib import Path

import pytest

from vufemtoamp import Mos, Splitter, check
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.splitter import bench as splitter_bench

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402


def ma_as_five_units() -> Splitter:
    """Every Ma leg as 5 units instead of ratio - 1 = 9: units 5..8 of each dropped."""
    s = Splitter()
    drop = [f"XMa{k}_{j}" for k in range(s.taps) for j in range(5, s.ratio - 1)]
    return plant.with_netlist(s, plant.drop_instances(s.spice(), drop))


def test_constructs_as_the_brief_writes_it(tmp_path):
    """The brief's call: s = Splitter(ratio=10, taps=8, unit=Mos(...)); s.spice();
    s.gds(); s.lef() -- each view from that one object."""
    s = Splitter(ratio=10, taps=8, unit=Mos("nfet_01v8_lvt", w=1.0, l=4.0))
    gds = s.gds(tmp_path / "s.gds")
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    assert ly.cell(s.cell) is not None and not ly.cell(s.cell).bbox().empty()
    lef = s.lef()
    assert f"MACRO {s.cell}" in lef
    assert set(s.pins) == set(re.findall(r"^\s*PIN (\S+)", lef, re.M))
    net = s.spice()
    assert ideal_elements(net) == []
    devs = device_lines(net)
    assert devs and all(" ad=" in d and " as=" in d and " pd=" in d and " ps=" in d for d in devs)
    # Ma legs are 9 units each, Mb is 1 unit || 5 in series, Mf one unit
    assert sum(1 for d in devs if d.startswith("XMa0_")) == 9
    assert sum(1 for d in devs if d.startswith("XMb0")) == 6
    assert sum(1 for d in devs if d.startswith("XMf ")) == 1
    assert s.pins[:3] == ("iin", "iout", "dump")


def test_planted_ma_fault_leaves_five_units_per_leg():
    clean, bad = device_lines(Splitter().spice()), device_lines(ma_as_five_units().spice())
    legs = lambda devs, k: sum(1 for d in devs if d.startswith(f"XMa{k}_"))
    assert all(legs(clean, k) == 9 and legs(bad, k) == 5 for k in range(8))
    assert len(clean) - len(bad) == 8 * 4            # nothing but the Ma units
    with pytest.raises(ValueError):
        Splitter(ratio=1)
    with pytest.raises(TypeError):         # the product has no fault switch
        Splitter(ma_units=5)


def _bench_and_check(tmp_path, monkeypatch, splitter):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    out = tmp_path / "results"
    assert splitter_bench.bench(short=True, splitter=splitter, out=out) == 0
    doc = json.loads((out / "splitter.json").read_text())
    assert doc["sim_options"]["gmin"] == 1e-18
    verdict = {v.id: v for v in check.run_check(out)}["splitter_ratio"]
    return doc, verdict


def test_short_bench_passes(tmp_path, monkeypatch):
    doc, v = _bench_and_check(tmp_path, monkeypatch, Splitter())
    assert v.status == "PASS", v.why
    assert set(v.corners) >= {"tt", "ss", "ff"}
    assert len(doc["figures"]) == 9          # 3 steps x 3 corners, all far above the floor
    assert (tmp_path / "build" / "plots" / "splitter_taps.png").is_file()
    for run in doc["data"]["runs"]:
        assert 8e-9 < run["iout_a"][0] < 12e-9   # tap 0 is IREF (10 nA)
        assert abs(run["floor_a"][3]) < 1e-12    # the floor is junction leakage, not channel


def test_fault_ma_five_units_fails(tmp_path, monkeypatch, capsys):
    doc, v = _bench_and_check(tmp_path, monkeypatch, ma_as_five_units())
    assert v.status == "FAIL" and "out of limit" in v.why, v.why
    from vufemtoamp.cli import main
    assert main(["check", "--results", str(tmp_path / "results")]) == 1
    line = [l for l in capsys.readouterr().out.splitlines() if l.startswith("splitter_ratio")][0]
    assert "FAIL" in line


def test_mc_fixed_seed_repeats(tmp_path):
    s = Splitter()
    a = splitter_bench.mc_ratios(s, 3, 11, 3, tmp_path / "a")
    b = splitter_bench.mc_ratios(s, 3, 11, 3, tmp_path / "b")
    assert (a == b).all()
    r = a[:, :-1] / a[:, 1:]
    assert len({round(x, 9) for x in r[:, 0]}) == 3      # mismatch differs run to run
    assert ((r > 7.5) & (r < 12.5)).all()
