"""Mirror pair: netlist hygiene, the floor check with and without the opened shifter, fixed-seed MC.

The fault "mirror voltage shifter opened" is planted here on a copy of the emitted netlist
(plant.set_node): the sinks M4n and M4p have their drains moved off the gate nodes ng / pg
to nets of their own, and the real mirror bench runs on that copy."""
import json
import sys
from pathlib import Path

import numpy as np

from vufemtoamp import MirrorPair
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.blocks.mirror import bench as mirror_bench

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import plant  # noqa: E402


def shifter_opened() -> MirrorPair:
    """M4n's and M4p's drains (terminal 0) cut from ng / pg onto nets nopen / popen."""
    text = plant.set_node(MirrorPair().spice(), "XM4n", 0, "nopen")
    return plant.with_netlist(MirrorPair(), plant.set_node(text, "XM4p", 0, "popen"))


def test_netlists_have_only_kit_devices():
    for m in (MirrorPair(), MirrorPair(topology="conventional"), shifter_opened()):
        net = m.spice()
        assert ideal_elements(net) == []
        assert all(" ad=" in d and " ps=" in d for d in device_lines(net))


def test_planted_shifter_fault_moves_only_the_sink_drains():
    clean = MirrorPair().spice().splitlines()
    bad = shifter_opened().spice().splitlines()
    diff = [(a.split(), b.split()) for a, b in zip(clean, bad) if a != b]
    assert len(clean) == len(bad) and len(diff) == 2
    for (a, b), (name, gate, opened) in zip(diff, (("XM4n", "ng", "nopen"),
                                                   ("XM4p", "pg", "popen"))):
        assert a[0] == b[0] == name and (a[1], b[1]) == (gate, opened) and a[2:] == b[2:]


def _floor(tmp_path, monkeypatch, m):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path / "build"))
    rc = mirror_bench.bench(corners=["tt", "ss", "ff"], temps=[27.0], short=True, mirror=m,
                            out=tmp_path / "res")
    doc = json.loads((tmp_path / "res" / "mirror.json").read_text())
    assert doc["sim_options"]["gmin"] == 1e-18
    return rc, doc


def test_shifted_mirror_floor_passes(tmp_path, monkeypatch):
    rc, doc = _floor(tmp_path, monkeypatch, MirrorPair())
    fc = doc["data"]["floor_check"]
    assert rc == 0 and fc["status"] == "PASS", fc
    assert fc["corners"] == ["ff", "ss", "tt"]
    for r in doc["data"]["summary"]:             # works down to ~10 fA at 27 C
        assert r["lowest_a"] <= 1e-14 and 0.8 <= r["gain_1n"] <= 1.2, r
    conv = doc["data"]["conventional"]["summary"]  # Fig. 13: stops at picoamps
    assert min(abs(r["floor_a"]) for r in conv) > 10 * fc["worst_a"]
    assert (tmp_path / "build" / "plots" / "mirror.png").is_file()


def test_fault_shifter_opened_fails_floor(tmp_path, monkeypatch):
    rc, doc = _floor(tmp_path, monkeypatch, shifter_opened())
    fc = doc["data"]["floor_check"]
    assert rc == 1 and fc["status"] == "FAIL", fc
    assert abs(fc["worst_a"]) > mirror_bench.FLOOR_LIMIT_A


def test_lowest_current_rule():
    iin = np.array([1e-9, 1e-12, 1e-15])
    assert mirror_bench.lowest_current(iin, iin * [1.0, 1.1, 3.0]) == 1e-12
    assert np.isnan(mirror_bench.lowest_current(iin, iin * 2))


def test_mc_fixed_seed_repeats(tmp_path):
    a = mirror_bench.mc_gains(MirrorPair(), 3, 11, tmp_path / "a")
    b = mirror_bench.mc_gains(MirrorPair(), 3, 11, tmp_path / "b")
    assert a.shape == (3, 3, 2) and (a == b).all()
    assert len(set(np.round(a[:, 0, 0], 9))) == 3
    assert ((a > 0.4) & (a < 1.6)).all()
