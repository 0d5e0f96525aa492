"""Everything vufemtoamp knows about the sky130A kit, in one place.

Kit paths, model-library sections, the devices the tile may use with their
minimum sizes, GDS layer numbers and the design rules the layout generators
draw with (named after the kit's rule IDs).  Nothing else in the package
hard-codes a kit fact.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

GRID_UM = 0.005  # manufacturing grid


class KitError(RuntimeError):
    """A kit file or an EDA tool is missing."""


# --- kit location -------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def pdk_dir() -> Path:
    d = pdk_root() / pdk_name()
    if pdk_name() != "sky130A":
        raise KitError(f"PDK is '{pdk_name()}': vufemtoamp is written for sky130A "
                       "(set PDK=sky130A)")
    if not d.is_dir():
        raise KitError(f"kit not found: {d} (looked in $PDK_ROOT/$PDK, "
                       f"PDK_ROOT={os.environ.get('PDK_ROOT', '<unset, default /opt/pdk>')})")
    return d


def model_lib() -> Path:
    """The combined model library: loads several times faster than libs.tech/ngspice."""
    p = pdk_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise KitError(f"model library not found: {p}")
    return p


def kit_file(*parts: str) -> Path:
    p = pdk_dir().joinpath("libs.tech", *parts)
    if not p.exists():
        raise KitError(f"kit file not found: {p}")
    return p


TOOLS = ("ngspice", "magic", "netgen", "klayout")


def tool(name: str) -> str:
    """Absolute path of an EDA tool, or one clear error naming how it was looked for."""
    env = os.environ.get(name.upper())
    path = env if env and Path(env).is_file() else shutil.which(name)
    if not path:
        raise KitError(f"tool '{name}' not found (looked for ${name.upper()} and on "
                       f"PATH={os.environ.get('PATH', '')})")
    return path


def check_environment(tools: tuple[str, ...] = TOOLS) -> None:
    """Raise one KitError listing everything that is missing."""
    missing = []
    for check in (model_lib,):
        try:
            check()
        except KitError as e:
            missing.append(str(e))
    for t in tools:
        try:
            tool(t)
        except KitError as e:
            missing.append(str(e))
    if missing:
        raise KitError("; ".join(missing))


# --- model library sections: read from the kit's file --------------------------------

@dataclass(frozen=True)
class Section:
    """One `.lib` section of the kit's combined model library and what it moves.

    A section loads one FET parameter set (continuous/parameters_fet_<fet>.spice), one
    resistor set (parameters_res_<res>.spice) and one capacitor set
    (parameters_cap_<cap>.spice), and may switch on the kit's Monte Carlo draws
    (MC_MM_SWITCH: per-instance mismatch, MC_PR_SWITCH: process)."""
    name: str
    fet: str            # tt ss ff sf fs (N then P)
    res: str            # nom low high
    cap: str            # nom low high
    mismatch: bool = False
    process_mc: bool = False

    @property
    def moves(self) -> tuple[str, ...]:
        """What the section moves away from the typical one: "FET", "R", "C"."""
        return tuple(k for k, moved in (("FET", self.fet != "tt"), ("R", self.res != "nom"),
                                        ("C", self.cap != "nom")) if moved)

    @property
    def monte_carlo(self) -> bool:
        return self.mismatch or self.process_mc

    @property
    def kind(self) -> str:
        """typical, fet (a FET corner), rc (an R/C corner: typical FETs), fet+rc, or mc."""
        if self.monte_carlo:
            return "mc"
        mv = self.moves
        if not mv:
            return "typical"
        if mv == ("FET",):
            return "fet"
        return "rc" if "FET" not in mv else "fet+rc"

    def what(self) -> str:
        """One line: the parameter sets it loads (for the datasheet and --help)."""
        return (f"FETs {self.fet}, resistors {self.res}, capacitors {self.cap}"
                + (", mismatch draws" if self.mismatch else "")
                + (", process draws" if self.process_mc else ""))


_LIB_RE = re.compile(r"^\.lib\s+(\S+)\s*$")
_INC_RE = re.compile(r"^\.include\s+continuous/parameters_(fet|res|cap)_(\w+)\.spice\s*$")
_SWITCH_RE = re.compile(r"^\.param\s+(MC_MM_SWITCH|MC_PR_SWITCH)\s*=\s*(\d+)")


@functools.cache
def _sections_of(lib: Path) -> tuple[Section, ...]:
    out: list[Section] = []
    name, sets, sw = None, {}, {}
    for line in lib.read_text().splitlines():
        m = _LIB_RE.match(line)
        if m:
            name, sets, sw = m.group(1), {}, {}
            continue
        if name is None:
            continue
        if line.startswith(".endl"):
            if set(sets) != {"fet", "res", "cap"}:
                raise KitError(f"{lib}: section '{name}' loads {sorted(sets)} of the FET, "
                               "resistor and capacitor parameter sets (expected all three)")
            out.append(Section(name, sets["fet"], sets["res"], sets["cap"],
                               sw.get("MC_MM_SWITCH", 0) == 1, sw.get("MC_PR_SWITCH", 0) == 1))
            name = None
            continue
        m = _INC_RE.match(line)
        if m:
            sets[m.group(1)] = m.group(2)
        m = _SWITCH_RE.match(line)
        if m:
            sw[m.group(1)] = int(m.group(2))
    return tuple(out)


def kit_sections(lib: Path | None = None) -> dict[str, Section]:
    """Every section of the kit's sky130.lib.spice, by name, as the file defines it."""
    return {s.name: s for s in _sections_of(Path(lib or model_lib()).resolve())}


def _order(s: Section) -> tuple:
    # typical first, then the FET corners, then the R/C corners; within each, the two
    # that move together (ss ff, ll hh) before the skewed ones, slow/low first
    a, b = (s.fet[0], s.fet[1]) if s.kind == "fet" else (s.res, s.cap)
    rank = {"typical": 0, "fet": 1, "rc": 2, "fet+rc": 3}[s.kind]
    return (rank, a != b, a not in ("s", "low"))


def corners(lib: Path | None = None) -> tuple[str, ...]:
    """The corner set: every section of the kit's file that is not a Monte Carlo one."""
    return tuple(s.name for s in sorted((s for s in kit_sections(lib).values()
                                         if not s.monte_carlo), key=_order))


def _of_kind(kind: str, lib: Path | None = None) -> tuple[str, ...]:
    secs = kit_sections(lib)
    return tuple(c for c in corners(lib) if secs[c].kind == kind)


def typical_corner(lib: Path | None = None) -> str:
    (tt,) = _of_kind("typical", lib)
    return tt


def extreme_corners(lib: Path | None = None) -> tuple[str, ...]:
    """The FET corners (typical resistors and capacitors): ss ff sf fs."""
    return _of_kind("fet", lib)


def fet_corners(lib: Path | None = None) -> tuple[str, ...]:
    """The typical corner and the FET corners: tt ss ff sf fs."""
    return (typical_corner(lib),) + extreme_corners(lib)


def rc_corners(lib: Path | None = None) -> tuple[str, ...]:
    """The R/C corners (typical FETs, resistors and/or capacitors moved): ll hh hl lh."""
    return _of_kind("rc", lib) + _of_kind("fet+rc", lib)


def rc_extremes(lib: Path | None = None) -> tuple[str, ...]:
    """The two R/C corners that move resistors and capacitors the same way (ll, hh): the
    short forms' R/C points."""
    secs = kit_sections(lib)
    return tuple(c for c in rc_corners(lib) if secs[c].res == secs[c].cap)


def left_out(lib: Path | None = None) -> dict[str, str]:
    """The kit's sections that are not corners, each with why: the Monte Carlo's."""
    out = {}
    for s in kit_sections(lib).values():
        if s.mismatch:
            out[s.name] = (f"Monte Carlo: {s.what()} (vufemtoamp mc BLOCK at that corner: "
                           "lib_section(corner, mismatch=True))")
        elif s.process_mc:
            out[s.name] = (f"Monte Carlo: {s.what()} (not used: the process spread is "
                           "held at the corner sections)")
    return out



def uncovered_sections(lib: Path | None = None) -> dict[str, tuple[str, ...]]:
    """Sections that move a FET, a resistor or a capacitor but are neither in the corner
    set nor named by left_out() -- must be empty (tests/test_corners.py)."""
    named, cs = left_out(lib), set(corners(lib))
    return {s.name: s.moves for s in kit_sections(lib).values()
            if (s.moves or s.monte_carlo) and s.name not in cs and not named.get(s.name)}

TEMPS_C = (-20.0, 27.0, 85.0)
VDD_V = 1.2


def lib_section(corner: str, mismatch: bool = False) -> str:
    """The section for a corner, or its mismatch twin (same FET/R/C sets, MC_MM_SWITCH)."""
    secs = kit_sections()
    if corner not in corners():
        raise ValueError(f"unknown corner '{corner}' (expected one of {', '.join(corners())})")
    if not mismatch:
        return corner
    c = secs[corner]
    twins = [s.name for s in secs.values() if s.mismatch and not s.process_mc
             and (s.fet, s.res, s.cap) == (c.fet, c.res, c.cap)]
    if len(twins) != 1:
        raise KitError(f"no single mismatch section for corner '{corner}' in the kit: {twins}")
    return twins[0]


_PARAM_RE = r"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"


def corner_param(corner: str, name: str) -> float:
    """A resistor or capacitor parameter (e.g. sw_cap_mim_ca) at a corner, as the kit's
    parameters_res_*/parameters_cap_* file of that corner's section sets it
    (value + corner_factor x delta, corner_factor = 1; the Monte Carlo terms are off)."""
    s = kit_sections()[lib_section(corner)]
    files = [f"parameters_cap_{s.cap}.spice", f"parameters_res_{s.res}.spice"]
    for f in files:
        text = (model_lib().parent / "continuous" / f).read_text()
        m = re.search(_PARAM_RE.format(name=re.escape(name)), text, re.M)
        if m:
            return float(m.group(1)) + float(m.group(2))
    raise KitError(f"parameter '{name}' not found in {', '.join(files)}")


def mim_c_f(w_um: float, l_um: float, corner: str = "tt") -> float:
    """cap_mim_m3_1's model capacitance at a corner: ca (w + dw)(l + dw), dw in um."""
    ca = corner_param(corner, "sw_cap_mim_ca")
    dw = corner_param(corner, "sw_cap_mim_dw") * 1e6
    return ca * (w_um + dw) * (l_um + dw)


# --- devices -------------------------------------------------------------

@dataclass(frozen=True)
class DeviceKind:
    model: str          # subcircuit name in the kit
    polarity: str       # "n", "p", "cap" or "res"
    l_min_um: float     # kit minimum (or the tile's own rule where stricter)
    w_min_um: float
    l_max_um: float = 100.0
    w_max_um: float = 100.0
    sd_ext_um: float = 0.0   # drawn diffusion from gate edge to outer edge (contacted)
    sd_int_um: float = 0.0   # drawn shared diffusion between two fingers (contacted)
    thick_oxide: bool = False


# The diffusion a contacted source/drain needs from the gate edge:
#   licon.11 (licon to gate 0.055) + licon.1 (0.17) + licon.5c diff enclosure (0.06, to 0.065 on grid)
SD_EXT_UM = 0.29
# Between two fingers: 0.055 + 0.17 + 0.055
SD_INT_UM = 0.28
# Thick-oxide devices need more from licon to gate (licon.11a? hv: 0.055 still) but
# hvi diff rules (diff.2 0.29 width) change nothing here; the same extents apply.

DEVICES: dict[str, DeviceKind] = {
    # The tile's 1.8 V LVT devices run at 1.2 V with L >= 0.35 um (brief); the kit
    # minimum for nfet_01v8_lvt is 0.15 um but the tile rule is stricter.
    "nfet_01v8_lvt": DeviceKind("sky130_fd_pr__nfet_01v8_lvt", "n", 0.35, 0.42,
                                sd_ext_um=SD_EXT_UM, sd_int_um=SD_INT_UM),
    "pfet_01v8_lvt": DeviceKind("sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, 0.42,
                                sd_ext_um=SD_EXT_UM, sd_int_um=SD_INT_UM),
    # Native 3.3 V NMOS for the source-shift followers (brief, block 2).
    # The kit's nvt model bins cover L = 0.5 .. 0.908 um only.
    "nfet_03v3_nvt": DeviceKind("sky130_fd_pr__nfet_03v3_nvt", "n", 0.5, 0.42, l_max_um=0.9,
                                sd_ext_um=SD_EXT_UM, sd_int_um=SD_INT_UM, thick_oxide=True),
    # Regular-Vt 1.8 V devices, for digital clock/logic where leakage and speed
    # trade better than with LVT.
    "nfet_01v8": DeviceKind("sky130_fd_pr__nfet_01v8", "n", 0.15, 0.42,
                            sd_ext_um=SD_EXT_UM, sd_int_um=SD_INT_UM),
    "pfet_01v8": DeviceKind("sky130_fd_pr__pfet_01v8", "p", 0.15, 0.42,
                            sd_ext_um=SD_EXT_UM, sd_int_um=SD_INT_UM),
    # MIM capacitor between met3 and capm; capm.1 minimum width 1 um, model limits 30 um.
    "cap_mim_m3_1": DeviceKind("sky130_fd_pr__cap_mim_m3_1", "cap", 1.0, 1.0, 30.0, 30.0),
    # p+ poly resistor, 2 kOhm/sq (URPM), fixed width 0.35 um (Magic extracts the _0p35
    # subcircuit only for 0.34 < w < 0.36).  l_min: the model's leff = l - 0.0592 and
    # its voltage-coefficient term log(leff/w) are fitted for l >= 0.5 um.
    "res_xhigh_po_0p35": DeviceKind("sky130_fd_pr__res_xhigh_po_0p35", "res", 0.5, 0.35,
                                    l_max_um=500.0, w_max_um=0.35),
}

# sky130_fd_pr__res_xhigh_po (combined/continuous/models_resistors.spice) at nominal
# (parameters_res_nom.spice: rs 2000 ohm/sq, sw_poly_head_res 1, sw_polycd 0):
#   leff = l - 0.0592, weff = w - 0.056,  wc = weff - 0.0672 * max(0.69 - w, 0)
#   rbody = rs * leff / wc,  rhead = 188.2 / (wc + 1.41) at each end
XHRPO_RS_OHM_SQ = 2000.0
XHRPO_DL_UM = 0.0592
XHRPO_DW_UM = 0.056
XHRPO_CROWD = 0.0672
XHRPO_HEAD_OHM_UM = 188.2

# MIM capacitance (combined/continuous model: c = ca * (w+dw)*(l+dw)), nominal values
# as read from parameters_cap_nom.spice; the layout sizes from these.
MIM_CA_F_PER_UM2 = 2.0e-15
MIM_DW_UM = 0.15  # sw_cap_mim_dw: the model grows each side by this much


def device(name: str) -> DeviceKind:
    if name not in DEVICES:
        raise ValueError(f"unknown device '{name}' (expected one of {', '.join(DEVICES)})")
    return DEVICES[name]


# --- layers (GDS layer, datatype) -----------------------------------------

LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20), "nwell_pin": (64, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly_pin": (66, 16),
    "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
    "hvi": (75, 20), "hvntm": (125, 20),
    "areaid_lvn": (81, 60),  # areaid.lvNative: marks the native (nvt) device
    "li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5), "via": (68, 44),
    "met2": (69, 20), "met2_pin": (69, 16), "met2_label": (69, 5), "via2": (69, 44),
    "met3": (70, 20), "met3_pin": (70, 16), "met3_label": (70, 5), "via3": (70, 44),
    "met4": (71, 20), "met4_pin": (71, 16), "met4_label": (71, 5), "via4": (71, 44),
    "capm": (89, 44),
    "urpm": (79, 20),        # 2 kOhm/sq poly resistor implant
    "poly_res": (66, 13),    # POLYRES: poly resistor body marker
    "prbndry": (235, 4),
}
# Fill datatypes (kit: magic sky130A.tech `calma` FOMFILL .. MET5FILL; the KLayout
# density deck met_min_ca_density.lydrc reads the same numbers).  Issue 7.
LAYERS.update({"diff_fill": (23, 28), "poly_fill": (28, 28), "li1_fill": (56, 28),
               "met1_fill": (36, 28), "met2_fill": (41, 28), "met3_fill": (34, 28),
               "met4_fill": (51, 28), "met5": (72, 20), "met5_fill": (59, 28)})
# Pattern density window of a finished tile, (min, max) of the drawn + fill area over the
# tile's prBoundary: the kit's check_density.py limits (magic/check_density.py: FOM
# 33..57 %, LI and met1-4 35..60 %, met5 45..76 %); poly has no limit there.  Issue 7.
DENSITY: dict[str, tuple[float, float, tuple[str, ...]]] = {
    "fom": (0.33, 0.57, ("diff", "tap", "diff_fill")),
    "li1": (0.35, 0.60, ("li1", "li1_fill")),
    "met1": (0.35, 0.60, ("met1", "met1_fill")),
    "met2": (0.35, 0.60, ("met2", "met2_fill")),
    "met3": (0.35, 0.60, ("met3", "met3_fill")),
    "met4": (0.35, 0.60, ("met4", "met4_fill")),
    "met5": (0.45, 0.76, ("met5", "met5_fill")),
}


# --- design rules the generators draw with (um) ----------------------------

@dataclass(frozen=True)
class Rule:
    rule_id: str
    value_um: float
    what: str


RULES: dict[str, Rule] = {r.rule_id: r for r in (
    Rule("poly.1a", 0.15, "poly width"),
    Rule("poly.2", 0.21, "poly spacing"),
    Rule("poly.4", 0.075, "poly to diff spacing"),
    Rule("poly.7", 0.25, "diff extension beyond gate"),
    Rule("poly.8", 0.13, "poly end-cap beyond diff"),
    Rule("difftap.1", 0.15, "diff/tap width"),
    Rule("difftap.2", 0.42, "transistor width"),
    Rule("difftap.3", 0.27, "diff spacing"),
    Rule("difftap.8", 0.18, "nwell enclosure of p+ diff"),
    Rule("difftap.9", 0.34, "nwell spacing to n+ diff"),
    Rule("difftap.10", 0.18, "nwell enclosure of n+ tap"),
    Rule("licon.1", 0.17, "licon size"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.5a", 0.04, "diff enclosure of licon"),
    Rule("licon.5c", 0.06, "diff enclosure of licon, one of two adjacent sides"),
    Rule("licon.8", 0.05, "poly enclosure of licon"),
    Rule("licon.8a", 0.08, "poly enclosure of licon, one of two adjacent sides"),
    Rule("licon.11", 0.055, "licon to gate spacing"),
    Rule("li.1", 0.17, "li1 width"),
    Rule("li.3", 0.17, "li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon, one of two adjacent sides"),
    Rule("ct.1", 0.17, "mcon size"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "met1 width"),
    Rule("m1.2", 0.14, "met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon, one of two adjacent sides"),
    Rule("via.1a", 0.15, "via size"),
    Rule("via.2", 0.17, "via spacing"),
    Rule("via.4a", 0.055, "met1 enclosure of via"),
    Rule("via.5a", 0.085, "met1 enclosure of via, one of two adjacent sides"),
    Rule("m2.1", 0.14, "met2 width"),
    Rule("m2.2", 0.14, "met2 spacing"),
    Rule("m2.4", 0.055, "met2 enclosure of via"),
    Rule("m2.5", 0.085, "met2 enclosure of via, one of two adjacent sides"),
    Rule("via2.1a", 0.2, "via2 size"),
    Rule("via2.2", 0.2, "via2 spacing"),
    Rule("via2.4", 0.04, "met2 enclosure of via2"),
    Rule("via2.5", 0.085, "met2 enclosure of via2, one of two adjacent sides"),
    Rule("m3.1", 0.3, "met3 width"),
    Rule("m3.2", 0.3, "met3 spacing"),
    Rule("m3.4", 0.065, "met3 enclosure of via2"),
    Rule("via3.1", 0.2, "via3 size"),
    Rule("via3.2", 0.2, "via3 spacing"),
    Rule("capm.1", 1.0, "capm width"),
    Rule("capm.2a", 0.84, "capm spacing"),
    Rule("capm.3", 0.14, "met3 enclosure of capm"),
    Rule("capm.4", 0.14, "capm enclosure of via3"),
    Rule("capm.5", 0.2, "capm spacing to via3 outside it"),
    Rule("nwell.1", 0.84, "nwell width"),
    Rule("nwell.2a", 1.27, "nwell spacing"),
    Rule("nsd.1", 0.38, "n/psdm width"),
    Rule("nsd.2", 0.38, "n/psdm spacing"),
    Rule("nsd.5a", 0.125, "n/psdm enclosure of diff"),
    Rule("lvtn.1a", 0.38, "lvtn width"),
    Rule("lvtn.2", 0.38, "lvtn spacing"),
    Rule("lvtn.4b", 0.18, "lvtn enclosure of gate"),
    Rule("npc.1", 0.27, "npc width"),
    Rule("npc.2", 0.27, "npc spacing"),
    Rule("npc.4", 0.1, "npc enclosure of poly licon"),
    Rule("hvi.1", 0.6, "hvi width"),
    Rule("hvi.2a", 0.7, "hvi spacing"),
    # Added for the layout primitives (issue 6), values from the kit's DRC decks.
    Rule("poly.5", 0.055, "poly on field to tap spacing"),
    Rule("poly.6", 0.3, "gate to tap spacing"),
    Rule("licon.7", 0.12, "tap enclosure of licon, one of two opposite sides"),
    Rule("licon.14", 0.19, "poly licon to diff/tap spacing"),
    Rule("licon.4", 0.09, "diff licon to npc spacing"),
    Rule("npc.5", 0.09, "npc to gate spacing (lydrc npc.4)"),
    Rule("li.6", 0.0561, "li1 minimum area (um2)"),
    Rule("m1.6", 0.083, "met1 minimum area (um2)"),
    Rule("m2.6", 0.0676, "met2 minimum area (um2)"),
    Rule("m3.6", 0.24, "met3 minimum area (um2)"),
    Rule("m4.4a", 0.24, "met4 minimum area (um2)"),
    Rule("via3.4", 0.06, "met3 enclosure of via3"),
    Rule("via3.5", 0.09, "met3 enclosure of via3, one of two adjacent sides"),
    Rule("m4.1", 0.3, "met4 width"),
    Rule("m4.2", 0.3, "met4 spacing"),
    Rule("m4.3", 0.065, "met4 enclosure of via3"),
    Rule("capm.2b", 1.2, "spacing between met3 bottom plates (and to other met3)"),
    Rule("capm.11", 0.5, "capm spacing to met3 not under it"),
    Rule("capm.m2", 0.5, "capm spacing to met2 (lydrc capm.11/capm.2b read met2)"),
    Rule("hvdifftap.22", 0.18, "hvi enclosure of diff/tap"),
    Rule("hvdifftap.15a", 0.3, "diff spacing inside hvi"),
    Rule("hvntm.1", 0.7, "hvntm width"),
    Rule("hvntm.3", 0.185, "hvntm enclosure of hv n+ diff"),
    Rule("mv.difftap", 0.37, "MV n+ diff to p+ tap spacing (Magic mvndiff to mvpsd)"),
    Rule("hvpoly.13", 0.5, "hvi gate length"),
    # Added for the block generator (blockgen): Magic's pc-to-p-diffusion rule.
    Rule("licon.9", 0.11, "poly licon to psdm spacing (Magic: to p-diff >= licon.9 + psdm.5a)"),
    # Added for the p+ poly resistor (layout/res.py), sky130 periphery rules.
    Rule("licon.1b", 0.19, "poly resistor licon width"),
    Rule("licon.1c", 2.0, "poly resistor licon length"),
    Rule("licon.2b", 0.35, "poly resistor licon spacing (0.19 um edges)"),
    Rule("poly.3", 0.33, "poly resistor width"),
    Rule("poly.9", 0.48, "poly resistor to poly or diff/tap spacing"),
    Rule("rpm.3", 0.2, "(u)rpm enclosure of the poly resistor"),
    Rule("rpm.4", 0.11, "psdm enclosure of the poly resistor"),
    Rule("rpm.5", 0.095, "npc enclosure of the poly resistor"),
    Rule("rpm.6", 0.2, "(u)rpm spacing to nsdm"),
    Rule("rpm.7", 0.2, "(u)rpm spacing to poly"),
    Rule("urpm.1a", 1.27, "urpm width"),
    Rule("urpm.2", 0.84, "urpm spacing"),
    Rule("xpc.ext", 2.16, "Magic: poly resistor contact head beyond the body "
                          "(licon.1c + 2 li.5)"),
    Rule("res.ndiff", 0.525, "Magic: poly resistor to n+ diff (rpm.3 + rpm.6 + nsd.5a)"),
)}


def rule(rule_id: str) -> float:
    return RULES[rule_id].value_um


def snap(x_um: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(x_um / GRID_UM) * GRID_UM, 6)


def on_grid(x_um: float) -> bool:
    return abs(x_um / GRID_UM - round(x_um / GRID_UM)) < 1e-6
