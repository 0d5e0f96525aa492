"""Vnsh / Vpsh source-shift generators and the modulator's reference top vrefp (brief block 2;
paper Sec. 1, Fig. 2).

Issue 11: the full scale is Cref x Vref x fclk with Vref = V(vrefp) - V(vnsh).  The first
version made vrefp a third nvt follower on an LVT-diode replica: Vref 0.263..0.337 V over
corners x -20..85 C (a weak-inversion Vgs difference drifting -0.5 mV/K), so the tile's own
full scale spanned 2.63..3.37 nA.  Without a bandgap no Vgs difference holds +/-2 % over
process, so Vref is now RATIOMETRIC to the supply: both levels are taps of one string of
equal kit p+ poly resistors (sky130_fd_pr__res_xhigh_po_0p35) from vdd to vss::

    vdd ─ R ─ R ─ ... ─ R ─┬─ vrefp   (k2 of N units above vss; gate load + MIM CR)
                           R ... R
                           ├─ vrefn   (k1 of N units above vss; the tap "ta" of old)
                           R ... R
    vss ───────────────────┘          N equal units, substrate terminal on vss

  so V(vrefp) = VDD k2/N and V(vrefn) = VDD k1/N at every corner and temperature (the
  resistor model's corners and tc1 move the string current, not the ratio).  N, k1 and k2
  are chosen from the tile's --vdd/--shift/--vref (tap_plan(): within 1 mV of both); at
  1.2 V, 0.4 V and 0.3 V: N = 12, k1 = 4, k2 = 7, 30 um units drawn as two 15 um
  segments (the string 2.65 MOhm, ~450 nA, 0.54 uW).  The price is a supply sensitivity of one: a 1 %
  error of the user's VDD is a 1 % error of the full scale (measured: 0.2874 / 0.3027 /
  0.3180 V at VDD 1.14 / 1.20 / 1.26 V); the one-point calibration removes it as gain.

vrefn -- the tap itself, an output (issue 32): the modulator's packet resets to it, so its
Vref = V(vrefp) - V(vrefn) = VDD (k2 - k1)/N is the string's ratio alone (no follower
offset in it).  The tap settles a packet's charge through the string's Thevenin resistance
(0.59 MOhm at N = 12, k1 = 4) with its own ~0.1 pF in ~0.1 us; vnsh (below) rang for ~5 us
after each packet (its flipped-follower loop, under-damped with the packet capacitor on
it) and stood 1.55 mV lower at the end of the next phi1 after a packet than after none
(whole tile, tt 27 C, 2.5 nA): a packet that depended on the previous bit, more often
the more current.  Nothing else loads the tap: the packets' average (<= 3 nA) leaves it
within the phase, so the tap's level at the packet's reset does not move with the input
(whole tile, OTA at 4x: 399.76 mV after a packet and after none, at 1 and 2.5 nA).

Vnsh -- an offset-cancelled flipped voltage follower on the vrefn tap (its load SINKS into
it: NMOS sources, the splitter's legs)::

    vdd ─ MPA (2 pbias units) ─ vgn ─ MRN (LVT 4/4 diode) ─ vrefn ─ MNA (4 nbias units) ─ vss
    vdd ─ MPB (2 pbias units) ─ d ─ MFN (LVT 4/4, gate vgn) ─ vnsh ─ MSH (LVT 0.42/20, gate d) ─ vss

  MRN and MFN carry the same current at the same source voltage (Vsb equal), so their Vgs
  cancel and V(vnsh) = V(vrefn); MNA takes MRN's current back out of the tap (residue 0.5 nA
  at tt 27 C: -0.6 mV on a 1.18 MOhm Thevenin resistance).  LVT, not nvt, for the pair
  (the brief asks nvt followers: open list vnsh_nvt_followers): the pair's offset sigma is
  8.0 mV for nvt 1/0.9 against 1.9 mV for LVT 4/4, and an nvt pair of any size stops
  cancelling -- its replica diode sits at Vgs 0.000..0.105 V at 22 nA, so Vnsh stands
  5..139 mV above vrefn and MFN drops into triode at 85 C (measured, issue 37: nvt 4.5/0.9
  x 4 each, the shift bench at tt ss ff sf fs ll hh x -20/27/85 C; every stated limit
  still passes).  The
  shunt MSH is 0.42/20 (the 1/10 one let d fall to 0.38 V at sf 85 C, MFN went triode and
  vnsh sagged to 0.36 V): with it d = 0.47..0.54 V.  Any current pushed into vnsh is taken
  by MSH, whose gate the loop raises.

Measured by the designer before integration (whole tile converting at 1 nA, mean over 8
clocks, the string drawn as 12 x 60 um): Vref 0.3004..0.3033 V at tt ss ff sf fs x -20/27/
85 C, 0.2970..0.3040 V at 0 and 2.9 nA; Vnsh 0.3961..0.3995 V; tt_mm Monte Carlo 40 runs
3 sigma 7.6 mV (2.5 %; hand analysis 7.4: the ratio 4.6 mV, the follower pair 5.8 mV);
the block adds 0.20..0.23 uW.  `bench shift` and `bench tile` measure it in the package.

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

Design load (the tile's use): vnsh sinks up to 500 nA (the splitter ladder returns
IREF <= 130 nA, the mirror pair's signal, margin x3; the modulator's packets go to vrefn
since issue 32) and sources up to 10 nA (reverse junction leakage at 85 C is pA);
vpsh sources up to 500 nA and sinks up to 10 nA; vrefp drives gates only (CR, a MIM
to vss, holds it against the comparator's kickback).  Stated
limits, held by shift_bench over corners, -20..85 C and that load range: V(vnsh) and
VDD - V(vpsh) >= 0.30 V and <= 0.75 V (measured 0.35..0.49 V and 0.34..0.65 V);
settling to 10 mV within 100 us of power-up and of a 100 nA load step with 1 pF on
each output (measured <= 43 us); and a unit LVT switch (W/L 1/4, gate on the rail, drain
at 0.6 V) on each shift net must leak through its channel <= 10 % of its own drain
junction (1 fA where the junction is under 10 fA): measured worst PMOS 2.5 fA against
79 fA at ff 85 C, NMOS 41 aA against 541 fA at sf 85 C.  Power 164..240 nW.

The brief's fault "Vnsh shorted to ground" is planted by tests/test_shift.py on a copy of
the emitted netlist: a short from vnsh to vss added inside this subcircuit; the load bench
on that copy shows vnsh at 0 V and the probe switch on it leaking decades more.

Pins (order of `pins`):
  vdd    supply, 1.2 V
  vss    ground
  pbias  extractor PMOS mirror gate (input; gate load only)
  nbias  extractor NMOS mirror gate (input; gate load only)
  vnsh   output, ~0.4 V; sinks up to 500 nA, sources up to 10 nA
  vpsh   output, ~VDD - 0.49 V (tt 27 C; 0.36..0.55 V below VDD over corners and
         temperatures); sources up to 500 nA, sinks up to 10 nA
  vrefp  output, VDD x k2/N (0.700 V at 1.2 V): V(vrefp) - V(vrefn) = Vref; gate load
         only (modulator OTA and comparator inputs)
  vrefn  output, VDD x k1/N (0.400 V at 1.2 V): the divider tap Vnsh follows; the
         modulator's packet resets to it (its charge, <= 3 nA on average, leaves within
         each phase)
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import ClassVar

from ... import tech
from ...block import Block
from ...devices import Mim, Mos, Res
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
SHIFT_RANGE_V = (0.30, 0.47)
# The divider: N equal units of one total length, taps within TAP_TOL_V of Vnsh and vrefp.
# 360 um of 0.35 um xhigh poly: 2.65 MOhm, ~450 nA at 1.2 V (0.54 uW); the designer's
# 720 um string (5.3 MOhm) measured Vref 0.3004..0.3033 V, and the tile with it drew
# 21.1 k um2 against the 20 k um2 area row: half the length halves the tap impedance too.
STRING_UM = 360.0
N_RANGE = (8, 48)
TAP_TOL_V = 1e-3
# Each unit is drawn as equal segments in series of at most SEGMENT_MAX_UM, so the row is
# wide rather than tall: 12 units of 60 um as one row stood 64.6 um high in the shift
# part and the tile's floorplan grew to 0.0239 mm2 (measured); 24 x 15 um stands 19.6 um.
SEGMENT_MAX_UM = 15.0


def tap_plan(vdd_v: float, shift_v: float, vref_v: float) -> tuple[int, int, int]:
    """(N, k1, k2): N units, ta k1 and vrefp k2 units above vss, both taps within
    TAP_TOL_V of shift_v and shift_v + vref_v; the fewest units that do it."""
    for n in range(N_RANGE[0], N_RANGE[1] + 1):
        k1 = round(n * shift_v / vdd_v)
        k2 = round(n * (shift_v + vref_v) / vdd_v)
        if abs(k1 * vdd_v / n - shift_v) <= TAP_TOL_V and \
                abs(k2 * vdd_v / n - shift_v - vref_v) <= TAP_TOL_V and 0 < k1 < k2 < n:
            return n, k1, k2
    raise ValueError(f"no divider of {N_RANGE[0]}..{N_RANGE[1]} equal units puts taps within "
                     f"{TAP_TOL_V * 1e3:g} mV of {shift_v} V and {shift_v + vref_v} V at VDD {vdd_v} V")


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
    directions: ClassVar[dict[str, str]] = {"pbias": "INPUT", "nbias": "INPUT", "vnsh": "OUTPUT", "vpsh": "OUTPUT", "vrefp": "OUTPUT", "vrefn": "OUTPUT"}

    shift_v: float = param(0.4, "Vnsh above vss (Vpsh is P_EXTRA_V further below vdd)", "V",
                           0.3, 0.47)
    vref_v: float = param(0.3, "Vref = V(vrefp) - V(vnsh), a ratio of VDD", "V", 0.05, 0.8)
    vdd_v: float = param(tech.VDD_V, "the supply the divider's ratios are set for", "V", 1.0,
                         1.8)
    pmos_unit: Mos = param(_EXT.pmos_unit, "bias mirror PMOS unit (the extractor's)", 'device')
    nmos_unit: Mos = param(_EXT.nmos_unit, "bias mirror NMOS unit (the extractor's)", 'device')
    bias_units: int = param(2, 'PMOS units per branch (~22 nA)', '', 1, 16)
    # Vpsh follower and its replica: nvt, shortest bin-legal L (model L 0.5..0.9 um).
    nvt: Mos = param(Mos("nfet_03v3_nvt", 1.0, 0.9), "Vpsh follower and replica (nvt)",
                     "device")
    # Vnsh follower pair: LVT 4/4 (pair sigma 1.9 mV; an nvt 1/0.9 pair 15 mV)
    pair: Mos = param(Mos("nfet_01v8_lvt", 4.0, 4.0), "Vnsh follower MFN and replica MRN",
                      "device")
    shunt: Mos = param(Mos("nfet_01v8_lvt", 0.42, 20.0), "FVF shunt on vnsh (long LVT)",
                       "device")
    cr_f: float = param(0.0, "MIM on vrefp against the comparator's kickback (0: none)", "F")

    def __post_init__(self) -> None:
        lo, hi = SHIFT_RANGE_V
        if not lo <= self.shift_v <= hi:
            raise ValueError(f"ShiftGen shift_v={self.shift_v} V outside the {lo}..{hi} V "
                             "a single LVT replica diode can set at 1.2 V")
        self.plan   # raises when no divider fits

    def layout_hints(self):
        from ...layout.blockgen import LayoutHints
        return LayoutHints(res_rows=(("RD",),))

    @property
    def cell(self) -> str:
        return f"vfa_shift_{round(self.shift_v * 1000)}mv"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "pbias", "nbias", "vnsh", "vpsh", "vrefp", "vrefn")

    @property
    def plan(self) -> tuple[int, int, int]:
        """(N units, vrefn tap k1, vrefp tap k2), counted from vss."""
        return tap_plan(self.vdd_v, self.shift_v, self.vref_v)

    @property
    def segments(self) -> int:
        """Series segments per unit."""
        return max(1, math.ceil(STRING_UM / self.plan[0] / SEGMENT_MAX_UM - 1e-9))

    @property
    def segment(self) -> Res:
        return Res(tech.snap(STRING_UM / self.plan[0] / self.segments))

    @property
    def p_diode(self) -> Mos:
        """LVT NMOS diode hung from vdd (body on vss): VDD - Vpsh = its Vgs."""
        return _diode_for(self.shift_v + P_EXTRA_V, _REF_SHIFT_VDD_V, "nfet_01v8_lvt",
                          _MV_PER_DEC_VDD)


    def body(self) -> list[str]:
        pb = self.pmos_unit.scaled(self.bias_units)
        # nbias units carry half a PMOS unit's current each (the extractor's M1 is two
        # units at I2): 2 x bias_units of them match one follower's bias.
        nb = self.nmos_unit.scaled(2 * self.bias_units)
        nb2 = self.nmos_unit.scaled(4 * self.bias_units)
        n, k1, k2 = self.plan
        s = self.segments
        taps = {k1 * s: "vrefn", k2 * s: "vrefp"}
        node = lambda k: "vss" if k == 0 else "vdd" if k == n * s else taps.get(k, f"r{k}")
        l = [f"* divider: {n} equal poly units ({s} segments each), vrefn = {k1}/{n} VDD, "
             f"vrefp = {k2}/{n} VDD"]
        for k in range(n * s):
            l += self.segment.instance(f"RD_{k}", node(k), node(k + 1), "vss")
        if self.cr_f:
            l += Mim.for_capacitance(self.cr_f).instance("CR", "vrefp", "vss")
        l += ["* Vnsh: offset-cancelled flipped voltage follower on vrefn"]
        l += pb.instance("MPA", "vgn", "pbias", "vdd", "vdd")
        l += self.pair.instance("MRN", "vgn", "vgn", "vrefn", "vss")
        l += nb.instance("MNA", "vrefn", "nbias", "vss", "vss")
        l += pb.instance("MPB", "d", "pbias", "vdd", "vdd")
        l += self.pair.instance("MFN", "d", "vgn", "vnsh", "vss")
        l += self.shunt.instance("MSH", "vnsh", "d", "vss", "vss")
        l += ["* Vpsh: replica (nvt diode over VDD - Vgs of an LVT NMOS diode hung from vdd),",
              "* nvt follower"]
        l += pb.instance("MPC", "vgp", "pbias", "vdd", "vdd")
        l += self.nvt.instance("MRP", "vgp", "vgp", "vrp", "vss")
        l += self.p_diode.instance("MLP", "vdd", "vdd", "vrp", "vss")
        l += nb2.instance("MNC", "vrp", "nbias", "vss", "vss")
        l += self.nvt.instance("MFP", "vdd", "vgp", "vpsh", "vss")
        l += nb.instance("MND", "vpsh", "nbias", "vss", "vss")
        return l

    def connect(self, name: str, vdd: str = "vdd", vss: str = "vss", pbias: str = "pbias",
                nbias: str = "nbias", vnsh: str = "vnsh", vpsh: str = "vpsh",
                vrefp: str = "vrefp", vrefn: str = "vrefn") -> str:
        """The instance line in a parent netlist."""
        return (f"X{name} {vdd} {vss} {pbias} {nbias} {vnsh} {vpsh} "
                f"{vrefp} {vrefn} {self.cell}")


def from_params(p: TileParams) -> ShiftGen:
    lo, hi = SHIFT_RANGE_V
    if not lo <= p.shift_v <= hi:
        raise ParamError("shift", f"{p.shift_v} V: the shift generator sets {lo}..{hi} V "
                         "(one LVT replica diode at 1.2 V)")
    try:
        tap_plan(p.vdd_v, p.shift_v, p.vref_v)
    except ValueError as e:
        raise ParamError("vref", str(e)) from None
    return ShiftGen(shift_v=p.shift_v, vref_v=p.vref_v, vdd_v=p.vdd_v)
