"""tile_model.json's parameters (issue 7): Cint/Cref from a sign-off extraction of the
same parameters when one exists, else the schematic; unmeasured values stay null."""
import json
from dataclasses import asdict

import pytest

from vufemtoamp.blocks.tile.model import mim_from_extraction, model_params
from vufemtoamp.params import TileParams
from vufemtoamp.blocks.tile.block import Tile

NET = """* extracted
.subckt vfa_tile vdd vss iin vo
X1 iin vo sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 iin.t3 vo sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 a_1_2# vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X4 a_3_4# vo sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C1 iin vss 3.5f
C2 iin a_9_9# 1.5f
C3 vo vss 9f
.ends vfa_tile
"""


def test_mims_and_iin_parasitic_from_an_extraction(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(NET)
    c = mim_from_extraction(p)
    assert c["cint_f"] == pytest.approx(100e-15, rel=0.02)     # two 50 fF units iin-vo
    assert c["cref_f"] == pytest.approx(50e-15, rel=0.02)      # the unit on vss
    assert c["c_iin_parasitic_f"] == pytest.approx(5e-15)


def test_extraction_used_only_for_the_same_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path))
    folder = tmp_path / "signoff" / "tile"
    (folder / "extract_c").mkdir(parents=True)
    (folder / "extract_c" / "vfa_tile.c.spice").write_text(NET)
    p = TileParams()
    (folder / "params.json").write_text(json.dumps(asdict(p)))
    m = model_params(p, Tile(p))
    assert m["cint_f"] == pytest.approx(100e-15, rel=0.02)
    assert "extraction" in m["sources"]["cint_f"]
    assert m["i_floor_a"] is None and m["sources"]["i_floor_a"] == "not measured"
    p2 = TileParams(cint_f=300e-15)
    m2 = model_params(p2, Tile(p2))
    assert m2["cint_f"] == pytest.approx(300e-15, rel=0.05)
    assert "schematic" in m2["sources"]["cint_f"]
