"""Vnsh / Vpsh source-shift generators (brief block 2; paper Sec. 1, Fig. 2).

Three nfet_03v3_nvt followers, each copying a replica voltage built from LVT NMOS
diodes, so the shifts track the LVT threshold.  Biased from the extractor
(pbias / nbias: currents proportional to I_S, so the followers' Vgs is the same
inversion level at every corner).

Vnsh (about shift_v above vss) -- a flipped voltage follower, since its load *sinks*
into it (sources of NMOS ladders, switches and the modulator's packets land there)::

    vdd ─ MPA(2u) ─ vgn ─ MRN (nvt diode) ─ vr ─ MRL (LVT diode) ─ vss     replica
    vdd ─ MPB(2u) ─ d ─ MFN (nvt, gate vgn) ─ vnsh ─ MSH (LVT, gate d) ─ vss

  MFN carries the fixed MPB current at the replica's density, so V(vnsh) = V(vr) =
  Vgs(MRL); any current pushed into vnsh is taken by the shunt MSH, whose gate the loop
  raises: sinks hundreds of nA with mV of change.  It sources at most the MPB current.

Vpsh (about shift_v + 0.12 V below vdd) -- a plain nvt follower: its load *draws* from
it (PMOS sources), which a follower does at low impedance.  Its replica hangs an LVT
*NMOS* diode from vdd (body on vss), so VDD - Vpsh is an NMOS Vgs like Vnsh, not the
LVT PMOS Vsg (which moved -1.9 mV/K and 0.2 V over corners and left a PMOS switch on
Vpsh leaking 4 pA at fs 85 C)::

    vdd ─ MPC(2u) ─ vgp ─ MRP (nvt diode) ─ vrp ─┬─ MNC (4x nbias) ─ vss   replica
                        vdd ─ MLP (LVT NMOS diode) ─┘ (vrp = vdd - Vgs)
    vdd ─ MFP (nvt, gate vgp) ─ vpsh ─ MND (2x nbias) ─ vss

  The extra 0.12 V: a unit LVT PMOS is 170x leakier at Vgs = 0 (fs 85 C, 1.2 nA) than
  the NMOS and its drain junction 7x smaller, so it needs >= 0.43 V at fs 85 C.  There
  the NMOS is slow, so the NMOS-Vgs replica is high exactly where it is needed.

vrefp (Vnsh + Vref, the modulator's reference top; brief --vref 0.3 V) -- a third nvt
follower, matched to the others, on a replica of Vnsh (MRR, copy of MRL) plus a wide
LVT diode (MXR)::

    vdd ─ MPE(2u) ─ vgr ─ MXR (LVT 4x 10/0.35) ─ vra ─ MRR (copy of MRL) ─ vss
    vdd ─ MFR (nvt, gate vgr) ─ vrefp ─ MNE (2x nbias) ─ vss

  Vref = V(vrefp) - V(vnsh) = Vgs(MXR) - Vgs(MFR): the LVT and nvt thresholds move
  together over process, so it holds 0.29..0.32 V over the corners at 27 C, but it falls
  -0.5 mV/K (MXR is in weak inversion): 0.263..0.337 V over corners x -20..85 C
  unloaded, outside the +/-5 % the full-scale row leaves it (shift_bench VREF_TOL;
  a known shortfall, test_shift xfail).  Over vnsh's whole design load it moves more
  (0.18..0.36 V), since vnsh's load regulation is not copied to vrefp.

Design load (the tile's use): vnsh sinks up to 500 nA (the splitter ladder returns
IREF <= 130 nA, the modulator's packets average <= 3 nA full scale, the mirror pair's
signal, margin x3) and sources up to 10 nA (reverse junction leakage at 85 C is pA);
vpsh sources up to 500 nA and sinks up to 10 nA; vrefp drives gates only.  Stated
limits, held by shift_bench over corners, -20..85 C and that load range: V(vnsh) and
VDD - V(vpsh) >= 0.30 V and <= 0.75 V (measured 0.35..0.49 V and 0.34..0.65 V);
settling to 10 mV within 100 us of power-up and of a 100 nA load step with 1 pF on
each output (measured <= 43 us); and a unit LVT switch (W/L 1/4, gate on the rail, drain
at 0.6 V) on each shift net must leak through its channel <= 10 % of its own drain
junction (1 fA where the junction is under 10 fA): measured worst PMOS 2.5 fA against
79 fA at ff 85 C, NMOS 41 aA against 541 fA at sf 85 C.  Power 164..240 nW.

Fault ``fault_vnsh_short`` (the brief's "Vnsh shorted to ground"): no element is added
(a short is a merged net, not a device).  The block's own vnsh pin is tied to the vss
net by `connect()`, and every consumer of vnsh must use `vnsh_net()` for its vnsh
connection, so the whole vnsh net becomes the vss net -- what a metal short in the
layout does.  The modulator bench renders its deck with ``vnsh = shift.vnsh_net()``.

Pins (order of `pins`):
  vdd    supply, 1.2 V
  vss    ground
  pbias  extractor PMOS mirror gate (input; gate load only)
  nbias  extractor NMOS mirror gate (input; gate load only)
  vnsh   output, ~0.4 V; sinks up to 500 nA, sources up to 10 nA
  vpsh   output, ~VDD - 0.49 V (tt 27 C; 0.36..0.55 V below VDD over corners and
         temperatures); sources up to 500 nA, sinks up to 10 nA
  vrefp  output, V(vnsh) + ~0.30 V (0.26..0.34 V over corners x temperatures, see
         above); gate load only (modulator OTA and comparator inputs)
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import ClassVar

from ... import tech
from ...block import Block
from ...devices import Mos
from ...params import ParamError, TileParams, param
from ..extractor.block import Extractor

_EXT = Extractor()

# Replica diodes at the bias current (2 PMOS units, ~22 nA): W/L = 1/4 gives about
# 0.40 V (LVT NMOS Vgs) and 0.41 V (LVT PMOS Vsg) at tt 27 C; weak/moderate inversion
# moves Vgs by ~75 mV per decade of W/L.
_REF_WL = 0.25
_REF_SHIFT_N_V = 0.40
_MV_PER_DEC = 0.075
# The Vpsh replica: an LVT NMOS diode hung from vdd (source at ~0.75 V, body on vss) has
# Vgs ~0.53 V at W/L 1/4 (tt 27 C), ~65 mV per decade of W/L (body effect: moderate
# inversion).  VDD - Vpsh is set P_EXTRA_V above shift_v because the LVT PMOS is the
# leakier switch: at fs 85 C its Vgs = 0 current is 1.2 nA (170x the NMOS at ff 85 C)
# against a drain junction 7x smaller (79 fA vs 541 fA), so it needs ~0.43 V of shift there
# for its channel to stay under 10 % of the junction.
_REF_SHIFT_VDD_V = 0.528
_MV_PER_DEC_VDD = 0.065
P_EXTRA_V = 0.12
# vrefp: Vref = Vgs(wide LVT diode, source at ~0.4 V) - Vgs(nvt follower): the two
# thresholds move together over process (the nvt and LVT implants share the corner
# shifts) and both fall ~0.1 mV/K faster or slower than each other only, so the
# difference holds 0.26..0.34 V where either alone moves 0.34..0.47 V.
_VREF_TOP = Mos("nfet_01v8_lvt", 10.0, 0.35, m=4)
SHIFT_RANGE_V = (0.30, 0.47)


def _diode_for(shift_v: float, ref_v: float, model: str,
               mv_per_dec: float = _MV_PER_DEC) -> Mos:
    """The replica diode whose Vgs at the bias current is about shift_v."""
    wl = _REF_WL * 10 ** ((ref_v - shift_v) / mv_per_dec)
    if wl > 20.0 / 4.0:
        w, l = 20.0, tech.snap(20.0 / wl)      # wide: shorten L (>= 0.35 um) instead
    elif wl >= 0.42 / 4.0:
        w, l = tech.snap(wl * 4.0), 4.0
    else:
        w, l = 0.42, tech.snap(0.42 / wl)
    if l > 20.0 or l < 0.35:
        raise ValueError(f"shift {shift_v} V needs a replica diode outside L 0.35..20 um")
    return Mos(model, w, l)


@dataclass(frozen=True)
class ShiftGen(Block):
    name: ClassVar[str] = "shift"
    directions: ClassVar[dict[str, str]] = {"pbias": "INPUT", "nbias": "INPUT", "vnsh": "OUTPUT", "vpsh": "OUTPUT", "vrefp": "OUTPUT"}

    shift_v: float = param(0.4, 'Vnsh above vss (Vpsh is P_EXTRA_V further below vdd)', 'V', 0.3, 0.47)
    pmos_unit: Mos = param(_EXT.pmos_unit, "bias mirror PMOS unit (the extractor's)", 'device')
    nmos_unit: Mos = param(_EXT.nmos_unit, "bias mirror NMOS unit (the extractor's)", 'device')
    bias_units: int = param(2, 'PMOS units per branch (~22 nA)', '', 1, 16)
    # Followers and their replicas: nvt, shortest bin-legal L (model L 0.5..0.9 um).
    nvt: Mos = param(Mos("nfet_03v3_nvt", 1.0, 0.9), 'followers and their replicas (nfet_03v3_nvt)', 'device')
    # MFN, wide enough to sink 500 nA with d < VDD - 0.2 V.
    shunt: Mos = param(Mos("nfet_01v8_lvt", 1.0, 10.0), 'FVF shunt on vnsh (long LVT)', 'device')
    fault_vnsh_short: bool = param(False, 'planted fault: vnsh merged into vss', '')

    def __post_init__(self) -> None:
        lo, hi = SHIFT_RANGE_V
        if not lo <= self.shift_v <= hi:
            raise ValueError(f"ShiftGen shift_v={self.shift_v} V outside the {lo}..{hi} V "
                             "a single LVT replica diode can set at 1.2 V")

    @property
    def cell(self) -> str:
        return f"vfa_shift_{round(self.shift_v * 1000)}mv"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "pbias", "nbias", "vnsh", "vpsh", "vrefp")

    @property
    def n_diode(self) -> Mos:
        return _diode_for(self.shift_v, _REF_SHIFT_N_V, "nfet_01v8_lvt")

    @property
    def p_diode(self) -> Mos:
        """LVT NMOS diode hung from vdd (body on vss): VDD - Vpsh = its Vgs."""
        return _diode_for(self.shift_v + P_EXTRA_V, _REF_SHIFT_VDD_V, "nfet_01v8_lvt",
                          _MV_PER_DEC_VDD)

    @property
    def vref_top(self) -> Mos:
        return _VREF_TOP

    def body(self) -> list[str]:
        pb = self.pmos_unit.scaled(self.bias_units)
        # nbias units carry half a PMOS unit's current each (the extractor's M1 is two
        # units at I2): 2 x bias_units of them match one follower's bias.
        nb = self.nmos_unit.scaled(2 * self.bias_units)
        nb2 = self.nmos_unit.scaled(4 * self.bias_units)
        l = ["* Vnsh: replica (nvt diode over LVT diode) and flipped voltage follower"]
        l += pb.instance("MPA", "vgn", "pbias", "vdd", "vdd")
        l += self.nvt.instance("MRN", "vgn", "vgn", "vr", "vss")
        l += self.n_diode.instance("MRL", "vr", "vr", "vss", "vss")
        l += pb.instance("MPB", "d", "pbias", "vdd", "vdd")
        l += self.nvt.instance("MFN", "d", "vgn", "vnsh", "vss")
        l += self.shunt.instance("MSH", "vnsh", "d", "vss", "vss")
        l += ["* Vpsh: replica (nvt diode over VDD - Vgs of an LVT NMOS diode hung from vdd),",
              "* nvt follower"]
        l += pb.instance("MPC", "vgp", "pbias", "vdd", "vdd")
        l += self.nvt.instance("MRP", "vgp", "vgp", "vrp", "vss")
        l += self.p_diode.instance("MLP", "vdd", "vdd", "vrp", "vss")
        l += nb2.instance("MNC", "vrp", "nbias", "vss", "vss")
        l += self.nvt.instance("MFP", "vdd", "vgp", "vpsh", "vss")
        l += nb.instance("MND", "vpsh", "nbias", "vss", "vss")
        l += ["* vrefp: LVT diode (copy of MRL) + wide LVT diode, nvt follower down"]
        l += pb.instance("MPE", "vgr", "pbias", "vdd", "vdd")
        l += self.vref_top.instance("MXR", "vgr", "vgr", "vra", "vss")
        l += self.n_diode.instance("MRR", "vra", "vra", "vss", "vss")
        l += self.nvt.instance("MFR", "vdd", "vgr", "vrefp", "vss")
        l += nb.instance("MNE", "vrefp", "nbias", "vss", "vss")
        return l

    def vnsh_net(self, vnsh: str = "vnsh", vss: str = "vss") -> str:
        """The net every consumer of Vnsh connects to: vss when the short is planted."""
        return vss if self.fault_vnsh_short else vnsh

    def connect(self, name: str, vdd: str = "vdd", vss: str = "vss", pbias: str = "pbias",
                nbias: str = "nbias", vnsh: str = "vnsh", vpsh: str = "vpsh",
                vrefp: str = "vrefp") -> str:
        """The instance line in a parent netlist (vnsh merged into vss under the fault)."""
        return (f"X{name} {vdd} {vss} {pbias} {nbias} {self.vnsh_net(vnsh, vss)} {vpsh} "
                f"{vrefp} {self.cell}")


def from_params(p: TileParams) -> ShiftGen:
    lo, hi = SHIFT_RANGE_V
    if not lo <= p.shift_v <= hi:
        raise ParamError("shift", f"{p.shift_v} V: the shift generator sets {lo}..{hi} V "
                         "(one LVT replica diode at 1.2 V)")
    return ShiftGen(shift_v=p.shift_v)
