"""Every discovered block, the same checks (gdsfactory's regression over all cells): a new
block package under src/vufemtoamp/blocks/ gets these without touching this file."""
import dataclasses
import re
import sys
from pathlib import Path

import pytest

from vufemtoamp import registry, spec, views
from vufemtoamp.block import device_lines, ideal_elements
from vufemtoamp.layout import blockgen
from vufemtoamp.params import TileParams, describe

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import tile_cache  # noqa: E402

NAMES = registry.names()
_MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def _block(name):
    return registry.get(name).factory(TileParams())


def test_discovery_finds_the_release_1_blocks_in_the_brief_order():
    assert NAMES[:5] == ("extractor", "shift", "splitter", "mirror", "modulator")
    assert NAMES[-1] == "tile"
    # every package under blocks/ registered itself once, with its own name
    assert len(set(NAMES)) == len(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_block_builds_and_its_netlist_is_signable(name):
    b = _block(name)
    assert isinstance(b, registry.get(name).cls)
    text = b.spice()
    assert f".subckt {b.cell} {' '.join(b.pins)}" in text
    assert ideal_elements(text) == []
    mos = [l for l in device_lines(text) if _MOS.search(l)]
    assert mos, "a block without transistors"
    for line in mos:
        for k in ("ad=", "as=", "pd=", "ps="):
            assert k in line, f"{name}: no {k} in {line}"


@pytest.mark.parametrize("name", NAMES)
def test_every_parameter_is_described(name):
    e = registry.get(name)
    cls = TileParams if e.gen is not None else e.cls
    for p in describe(cls):
        assert p.desc, f"{name}.{p.name} has no description"
    assert e.summary


@pytest.mark.parametrize("name", NAMES)
def test_gds_is_byte_identical_when_drawn_twice_and_lef_pins_equal_spice_pins(
        name, tmp_path, tmp_path_factory):
    b = _block(name)
    if name == "tile":
        # the run's one shared tile draw (tests/cases/tile_cache.py: another worker's
        # process when it drew first) against a fresh one; lef() below reuses the first
        tile_cache.prime(tile_cache.shared_dir(tmp_path_factory), b)
        a = blockgen.layout_of(b).gds(tmp_path / "a.gds").read_bytes()
    else:
        a = blockgen.generate(b).gds(tmp_path / "a.gds").read_bytes()
    c = blockgen.generate(b).gds(tmp_path / "b.gds").read_bytes()
    assert a == c
    dirs = b.pin_directions()
    assert list(dirs) == list(b.pins)
    lef = views.pins_of_lef(b.lef())
    assert lef == dirs                                    # same pins, same directions
    assert views.pins_of_verilog(views.verilog(b.cell, list(b.pins), dirs)) == dirs
    assert views.pins_of_sym(views.symbol(b.cell, list(b.pins), dirs)) == dirs


def test_spec_rows_come_from_the_blocks_and_each_has_its_hand_analysis():
    rows = spec.load()
    derive = {k for e in registry.entries() for k in e.derive}
    assert {r.id for r in rows} == derive
    # the brief's seven rows stay
    assert {"extractor_spread", "splitter_ratio", "leakage_floor", "full_scale",
            "nonlinearity", "power", "area"} <= {r.id for r in rows}


def test_no_module_outside_blocks_names_a_block_as_a_key():
    import pathlib
    root = pathlib.Path(registry.__file__).parent
    for f in root.rglob("*.py"):
        if "blocks" in f.relative_to(root).parts:
            continue
        text = f.read_text()
        for n in NAMES:
            for pat in (f'["{n}"]', f"['{n}']", f'"{n}":', f"get(\"{n}\")"):
                assert pat not in text, f"{f.relative_to(root)} names block '{n}' ({pat})"


def test_gen_block_writes_its_views_with_overrides(tmp_path, cli):
    assert cli("gen", "splitter", "-p", "taps=4", "-o", str(tmp_path)) == 0
    for ext in ("spice", "gds", "lef"):
        assert (tmp_path / f"vfa_splitter_r10t4.{ext}").is_file()
    assert "XMa3_8 " in (tmp_path / "vfa_splitter_r10t4.spice").read_text()
    assert "XMa4_0 " not in (tmp_path / "vfa_splitter_r10t4.spice").read_text()
    assert cli("gen", "splitter", "-p", "nothere=1", "-o", str(tmp_path)) == 2
    # the former fault switch is gone: faults are planted by the tests on copies
    assert cli("gen", "splitter", "-p", "ma_units=5", "-o", str(tmp_path)) == 2
    assert cli("gen", "splitter", "-p", "ratio=x", "-o", str(tmp_path)) == 2


def test_gen_block_help_lists_parameters_from_the_dataclass(cli, capsys):
    assert cli("gen", "splitter", "--help") == 0
    out = capsys.readouterr().out
    for f in dataclasses.fields(registry.get("splitter").cls):
        assert f.name in out
    assert "current ratio per tap" in out
