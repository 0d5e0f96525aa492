"""The corner set is the kit's (issue 21): every section of sky130.lib.spice that moves a
FET, a resistor or a capacitor is a corner or is named with why it is left out, and the
R/C corners move the MIM as the kit's own model does."""
import re
import subprocess
from pathlib import Path

import pytest

from vufemtoamp import tech
from vufemtoamp.cli import main


def _sections_by_hand(lib: Path) -> dict[str, dict]:
    """The kit file read without tech's parser: each section's parameter sets, switches."""
    out, cur = {}, None
    for line in lib.read_text().splitlines():
        if m := re.match(r"\.lib\s+(\S+)", line):
            cur = out.setdefault(m.group(1), {"sets": {}, "mc": False})
        elif cur is not None and (m := re.search(r"parameters_(fet|res|cap)_(\w+)\.spice",
                                                 line)):
            cur["sets"][m.group(1)] = m.group(2)
        elif cur is not None and re.match(r"\.param\s+MC_(MM|PR)_SWITCH\s*=\s*1", line):
            cur["mc"] = True
        elif line.startswith(".endl"):
            cur = None
    return out


def _moves(sec: dict) -> set[str]:
    s = sec["sets"]
    return {k for k, v in (("FET", s["fet"] != "tt"), ("R", s["res"] != "nom"),
                           ("C", s["cap"] != "nom")) if v}


def test_every_kit_section_is_a_corner_or_named():
    lib = tech.model_lib()
    secs = _sections_by_hand(lib)
    assert len(secs) >= 19                       # 9 corners, 9 mismatch twins, mc
    named = tech.left_out()
    for name, sec in secs.items():
        if sec["mc"]:
            assert len(named.get(name, "")) > 20, name     # the Monte Carlo's, with why
            assert name not in tech.corners()
        else:
            assert name in tech.corners(), (name, _moves(sec))
    assert tech.uncovered_sections() == {}
    rc = {n for n, s in secs.items() if not s["mc"] and _moves(s) & {"R", "C"}}
    assert rc == set(tech.rc_corners()) == {"ll", "hh", "hl", "lh"}
    fet = {n for n, s in secs.items() if not s["mc"] and _moves(s) == {"FET"}}
    assert fet == set(tech.extreme_corners()) == {"ss", "ff", "sf", "fs"}
    assert set(tech.rc_extremes()) == {"ll", "hh"}
    for c in tech.corners():
        assert tech.lib_section(c, mismatch=True) == f"{c}_mm"


def test_a_typed_set_that_drops_the_rc_corners_is_caught(monkeypatch):
    fet_only = tech.fet_corners()
    monkeypatch.setattr(tech, "corners", lambda lib=None: fet_only)
    gone = tech.uncovered_sections()
    assert set(gone) == {"ll", "hh", "hl", "lh"}
    assert all("R" in m and "C" in m for m in gone.values())


def test_a_new_kit_section_joins_the_set(tmp_path):
    """A kit that adds a section (here a made-up low-capacitance-only one, 'nokit_lc') and
    a mismatch twin: the first is an R/C corner, the second is named."""
    lib = tmp_path / "sky130.lib.spice"
    text = tech.model_lib().read_text()
    ll = text[text.index(".lib ll\n"):text.index(".endl ll") + len(".endl ll")]
    extra = ll.replace(".lib ll", ".lib nokit_lc").replace(".endl ll", ".endl nokit_lc") \
        .replace("parameters_res_low", "parameters_res_nom")
    twin = extra.replace("nokit_lc", "nokit_lc_mm").replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    lib.write_text(text + "\n" + extra + "\n" + twin + "\n")
    secs = tech.kit_sections(lib)
    assert secs["nokit_lc"].moves == ("C",) and secs["nokit_lc"].kind == "rc"
    assert "nokit_lc" in tech.rc_corners(lib) and "nokit_lc" not in tech.rc_extremes(lib)
    assert "nokit_lc_mm" in tech.left_out(lib)
    assert tech.uncovered_sections(lib) == {}


def test_a_section_missing_a_parameter_set_is_refused(tmp_path):
    lib = tmp_path / "sky130.lib.spice"
    lib.write_text(".lib nokit\n.include continuous/parameters_fet_tt.spice\n.endl nokit\n")
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_sections(lib)


def test_nominal_constants_are_the_kits():
    assert tech.MIM_CA_F_PER_UM2 == pytest.approx(tech.corner_param("tt", "sw_cap_mim_ca"))
    assert tech.MIM_DW_UM == pytest.approx(tech.corner_param("tt", "sw_cap_mim_dw") * 1e6)
    assert tech.XHRPO_RS_OHM_SQ == pytest.approx(
        tech.corner_param("tt", "sw_sky130_fd_pr__res_xhigh_po_rs"))
    assert tech.corner_param("ll", "sw_sky130_fd_pr__res_xhigh_po_rs") == pytest.approx(1700)
    assert tech.corner_param("hh", "sw_sky130_fd_pr__res_xhigh_po_rs") == pytest.approx(2300)


def test_mim_value_per_corner_against_ngspice(tmp_path):
    """tech.mim_c_f (the kit's parameters by hand) against the MIM's charge in ngspice at
    tt, ll and hh: 44.94 / 38.41 / 52.13 fF for one 4.59 um unit (the issue's .ac)."""
    want = {"tt": 44.94e-15, "ll": 38.41e-15, "hh": 52.13e-15}
    for c, c_f in want.items():
        assert tech.mim_c_f(4.59, 4.59, c) == pytest.approx(c_f, rel=2e-4), c
        deck = tmp_path / f"mim_{c}.sp"
        deck.write_text(f"""* one MIM unit at {c}: C = Q/V from the current of a 1 V/us ramp
.lib {tech.model_lib()} {c}
V1 a 0 PWL(0 0 1u 1)
XC a 0 sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59
.control
set num_threads=1
tran 10n 1u
meas tran i avg i(V1) from=0.2u to=0.8u
echo "@@ c $&i"
.endc
.end
""")
        out = subprocess.run([tech.tool("ngspice"), "-b", deck.name], cwd=tmp_path,
                             capture_output=True, text=True).stdout
        i = float(re.search(r"@@ c (\S+)", out).group(1))
        assert -i * 1e-6 == pytest.approx(c_f, rel=2e-3), (c, out[-500:])


def test_cli_takes_the_rc_corners(capsys):
    from vufemtoamp.cli import _corners
    assert _corners("ll,hh,hl,lh") == ["ll", "hh", "hl", "lh"]
    assert main(["bench", "splitter", "--corners", "tt,nokit"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err
