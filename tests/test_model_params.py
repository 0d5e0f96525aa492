"""tile_model.json's parameters (issues 7 and 33): Cint/Cref from a sign-off extraction
of the same parameters when one exists, else the schematic; unmeasured values stay null.

The extraction is read by signoff.mimcaps (the schematic's CINT and CREF found by their
neighbourhood); here on an extraction-like netlist written from the tile's own schematic
(tests/cases/fake_extraction.py: nets renamed, fingers split, order shuffled).  Issue 33:
the old rule ("a MIM on vss whose other plate a MOS on iin reaches") wrote Cref = 0 for
the tile, whose input switch is a T-switch."""
import json
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from vufemtoamp import tech
from vufemtoamp.blocks.modulator.behavioural import LoopParams, simulate
from vufemtoamp.blocks.tile.block import Tile
from vufemtoamp.blocks.tile.model import DRAWN_TOL, extracted_caps, model_params
from vufemtoamp.params import TileParams
from vufemtoamp.signoff.mimcaps import MimError

sys.path.insert(0, str(Path(__file__).with_name("cases")))
from fake_extraction import fake_extraction  # noqa: E402

TILE = Tile()
MOD = TILE.blocks()["modulator"]
# wiring on iin: to vo (adds to Cint's wiring), to vss and to p
WIRING = (("iin", "vo", "6f"), ("iin", "vss", "3.5f"), ("iin", "Xmod/p", "1.5f"),
          ("Xmod/p", "vss", "2f"))


def _write(tmp_path, text: str) -> Path:
    p = tmp_path / "vfa_tile.c.spice"
    p.write_text(text)
    return p


def test_cint_cref_and_the_wiring_on_iin_from_a_tile_extraction(tmp_path):
    """The T-switched tile (S2A on iin, S2B on p): Cref is the two CREF units, not 0 and
    not the calibration capacitor CX (also a MIM on vss)."""
    text, _ = fake_extraction(TILE, caps=WIRING)
    c = extracted_caps(_write(tmp_path, text), TILE)
    assert c["cint_f"] == pytest.approx(MOD.cint.c_f, rel=1e-9)
    assert c["cref_f"] == pytest.approx(MOD.cref.c_f, rel=1e-9)
    assert c["cref_f"] == pytest.approx(2 * tech.mim_c_f(4.59, 4.59), rel=1e-9)   # 89.9 fF
    assert c["c_iin_parasitic_f"] == pytest.approx(11e-15)


@pytest.mark.parametrize("factor,ok", [(1 + 1.2 * DRAWN_TOL, False), (1 - 1.2 * DRAWN_TOL, False),
                                       (1 + 0.8 * DRAWN_TOL, True), (1 - 0.8 * DRAWN_TOL, True)])
def test_an_extracted_cref_off_the_drawn_one_is_refused(tmp_path, factor, ok):
    """The drawn check's limit on each side: both CREF units wider so the pair is off by
    1.2x the tolerance (either way) raises; 0.8x passes and is the extracted value."""
    w = 4.59
    # c = ca (w + dw)(l + dw): the w that moves the unit by `factor`
    w2 = factor * (w + tech.MIM_DW_UM) - tech.MIM_DW_UM
    text, _ = fake_extraction(TILE, scale_w={"Xmod/XCREF_0": w2 / w, "Xmod/XCREF_1": w2 / w})
    net = _write(tmp_path, text)
    if ok:
        assert extracted_caps(net, TILE)["cref_f"] == pytest.approx(factor * MOD.cref.c_f, rel=1e-3)
    else:
        with pytest.raises(MimError, match="cref"):
            extracted_caps(net, TILE)


def test_a_cref_unit_missing_is_refused(tmp_path):
    text, _ = fake_extraction(TILE, drop={"Xmod/XCREF_1"})
    with pytest.raises(MimError, match=r"cref: 44\.\d+ fF .*1 units\), drawn 89\.87"):
        extracted_caps(_write(tmp_path, text), TILE)


def _signoff_folder(tmp_path, text: str, params: TileParams) -> None:
    folder = tmp_path / "signoff" / "tile"
    (folder / "extract_c").mkdir(parents=True)
    (folder / "extract_c" / "vfa_tile.c.spice").write_text(text)
    (folder / "params.json").write_text(json.dumps(asdict(params)))


def test_extraction_used_only_for_the_same_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path))
    p = TileParams()
    text, _ = fake_extraction(TILE, caps=WIRING)
    _signoff_folder(tmp_path, text, p)
    m = model_params(p, TILE)
    assert m["cint_f"] == pytest.approx(MOD.cint.c_f, rel=1e-9)
    assert m["cref_f"] == pytest.approx(MOD.cref.c_f, rel=1e-9)
    for k in ("cint_f", "cref_f", "c_iin_parasitic_f"):
        assert m["sources"][k].startswith("Magic extraction (build/signoff/tile/extract_c/"), k
    assert m["i_floor_a"] is None and m["sources"]["i_floor_a"] == "not measured"
    p2 = TileParams(cint_f=300e-15)
    m2 = model_params(p2, Tile(p2))
    assert m2["cint_f"] == pytest.approx(300e-15, rel=0.05)
    assert "schematic" in m2["sources"]["cint_f"]


def test_the_loop_from_the_model_counts_its_full_scale(tmp_path, monkeypatch):
    """The package's own loop from the file (the case c-model-cref's procedure): counts
    1000 x I / (Cref Vref fclk), inside the range, at 1 and 2 nA."""
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path))
    p = TileParams()
    _signoff_folder(tmp_path, fake_extraction(TILE)[0], p)
    m = model_params(p, TILE)
    fields = set(LoopParams.__dataclass_fields__)
    lp = LoopParams(**{k: v for k, v in m.items() if k in fields and v is not None})
    run = simulate(lp, [1e-9, 2e-9], 1000)
    fs = MOD.cref.c_f * p.vref_v * p.fclk_hz
    assert not run.over_range.any()
    assert run.counts == pytest.approx([1000 * 1e-9 / fs, 1000 * 2e-9 / fs], abs=2)


def test_a_model_is_not_written_from_an_extraction_without_cref(tmp_path, monkeypatch):
    """No CREF in the extraction (both units gone): p's neighbourhood is no extracted
    net's, and make tile stops instead of writing a Cref."""
    monkeypatch.setenv("VUFEMTOAMP_BUILD", str(tmp_path))
    p = TileParams()
    _signoff_folder(tmp_path, fake_extraction(TILE, drop={"Xmod/XCREF_0", "Xmod/XCREF_1"})[0], p)
    with pytest.raises(MimError, match="Xmod/p"):
        model_params(p, TILE)


def test_the_committed_datasheets_model_table_has_the_drawn_capacitors():
    """docs/datasheet/datasheet.md (generated by make tile, committed): its model table's
    Cint and Cref from the extraction are the tile's drawn MIMs (it showed Cref 0.0)."""
    text = (Path(__file__).parents[1] / "docs" / "datasheet" / "datasheet.md").read_text()
    table = text.split("### Behavioural model parameters (`tile_model.json`)", 1)[1]
    rows = {r.split("|")[1].strip(): r.split("|")[2:4] for r in table.splitlines()
            if r.startswith("| ") and r.count("|") >= 4}
    for key, drawn in (("cint_f", MOD.cint.c_f), ("cref_f", MOD.cref.c_f)):
        value, source = float(rows[key][0]), rows[key][1]
        assert value == pytest.approx(drawn, rel=DRAWN_TOL), (key, value)
        assert "Magic extraction" in source, (key, source)
