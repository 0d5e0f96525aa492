"""The tile: the five blocks on the tile's nets, plus the tile's own glue.

Nets (block pin -> tile net)::

    Extractor  vdd vss iref->iref  pbias nbias
    ShiftGen   vdd vss pbias nbias vnsh vpsh [vrefp]      (vrefp when ShiftGen has it)
    Splitter   iin->iref  iout->sout  dump->vpsh  sel0..2 en vdd vss
    MirrorPair nin->mn_in nout->mn_out pin->mp_in pout->mp_out vnsh vpsh vdd vss
    Modulator  vdd vss vnsh vrefp ibias clk iin vo bit

Glue drawn here (all kit LVT devices, no ideal element):

  * ibias: the modulator's OTA wants ~25 nA into its ibias pin.  No block hands one
    out, so MPIB (2 extractor PMOS units on pbias, source vdd) copies 2 x I2 ~ 22 nA
    (the extractor's I2 ~ 11 nA tracks I_S like IREF does: 19..27 nA over corners).
  * dump -> vpsh: the splitter's unselected legs go to a voltage source (the paper's
    dump).  Vpsh (0.66 V at tt 27 C, measured in the tile) sources up to 500 nA from
    its nvt follower; IREF (~100 nA) is well inside that.  In calibration sout sits
    one NMOS Vgs below vdd (~0.8 V, SCL), so the unselected legs' off switches on sout
    have Vsg ~ -0.4 V.  With sout on the PMOS mirror diode itself (~1.03 V at pA, a
    PMOS SCL) they had -0.17 V and added 69 pA at tt 27 C; now 3.8 pA (measured).
  * calibration path leakage (measured, `bench tile`, input open, cal = 1, no tap):
    2.7 pA at tt 27 C, 109 pA at tt 85 C, 0.60 nA ff 85 C, 0.64 nA fs 85 C.  At zero
    tap the 1:1 PMOS mirror (sources on vdd) sits at Vsg ~ 0 and its output device
    carries its own off-current: a conventional mirror cannot go below it (the
    paper's Fig. 13 point).  With a 1 nA tap the path delivers 0.998..1.027 x the iout
    reading at 27 C and 1.005..1.20 x at 85 C (fs worst): the gain error of a one-point
    calibration that trusts the iout reading above ~50 C.  The fix is a gate-shifted
    mirror on a shifted source rail (~0.9 V), not drawn yet.
  * calibration path.  The splitter SINKS its tap current; the modulator wants current
    INTO iin.  A 1:1 PMOS mirror (MC1 diode on node cm, MC2 out on node co; splitter
    unit size W/L 1/4 in PMOS) turns the sink into a source.  Switches:
        SIO  PMOS sout -> iout pin        on when cal = 0 (gate cal)
        SCL  NMOS cm -> sout              on when cal = 1 (gate cal): switch and
                                          cascode, holds sout at vdd - Vgs ~ 0.8 V
        SX   PMOS co   -> iin             on when cal = 1 (gate calb)
        SH   NMOS co   -> vnsh            on when cal = 0 (gate calb)
    With cal = 0, SH parks co at Vnsh, so SX (gate at vdd, terminals at 0.4 and
    ~0.7 V) has Vgs = -0.5 V on its iin side: source shifting, as every switch on the
    integrator node.  What SX leaves on iin is its p+ drain junction in an nwell at vdd
    (reverse-biased ~0.5 V, into iin).  MC2's picoamps with no input go to vnsh.
    CAL (an inverter, cells/logic.py) makes calb from cal.

Calibration (the brief's one-point calibration with the splitter): with the input
as it is, count N0 over a conversion with cal = 0 and N1 with cal = 1 and tap w; the
tap current through the mirror is (N1 - N0)/N * Cref*Vref*fclk, which removes the input
and the floor.  The tap's absolute value is IREF/10^w x the mirror gain: measure IREF at
tap 0 on the iout pin (100 nA, a meter reading) with cal = 0, then calibrate at w = 2
(1 nA) or 3 (100 pA).

Measured (`vufemtoamp signoff tile` and `bench tile`, tt 27 C unless said): 416 devices,
0.0166 mm2; floor at iin by the input-open ramp 0.65 fA into the node (schematic) /
1.9 fA (C extraction); power 0.80 uW (tt 27 C) .. 1.38 uW (fs 85 C), of which extractor
0.28, shift 0.34, modulator 0.15 uW at tt 27 C (the splitter's decoder at L = 1 um);
256 whole-tile clocks at 10 pA / 100 pA / 1 nA count 0 / 8 / 83 (with the residue
9.93 pA, 98.2 pA, 979 pA), 4 nA reads over-range; cal = 1 at tap 2 with the input open
counts 93 of 256 (1.09 nA with the residue).

Pins (order of `pins`):
  vdd      supply, 1.2 V
  vss      ground
  clk      clock in, 0/vdd, fclk (100 kHz)
  iin      electrode input = the modulator's integrator node, held at Vnsh + Vref
           (~0.7 V); current INTO the pin is measured (0 .. full scale Cref*Vref*fclk)
  bit      bitstream out, 0/vdd, valid while clk is high
  vo       integrator output (observation; residue read-out), ~0.7 V +/- Cref*Vref/Cint
  sel0..2  splitter tap select w (sel0 = LSB), 0/vdd: tap current IREF/10^w
  en       splitter enable, 0/vdd: 0 sends every leg to the dump
  cal      calibration, 0/vdd: 1 sends the selected tap (mirrored) into iin, 0 to iout
  iout     the selected tap's current when cal = 0, flowing INTO the pin (the splitter
           sinks it); hold it at V(vpsh) (read on the vpsh pin) so off legs see Vds ~ 0
  mn_in    gate-shifted NMOS mirror input, current into the pin (MirrorPair nin)
  mn_out   NMOS mirror output, current into the pin; hold >= Vnsh + 0.1 V (nout)
  mp_in    gate-shifted PMOS mirror input, current out of the pin (pin)
  mp_out   PMOS mirror output, current out of the pin; hold <= Vpsh - 0.1 V (pout)
  vnsh     source-shift level ~0.4 V (observation / decoupling only; ShiftGen drives it)
  vpsh     source-shift level, 0.66 V at tt 27 C (observation only; ShiftGen drives it)
  vrefp    only when ShiftGen has no vrefp output: the modulator's reference level
           Vnsh + Vref, to be driven from outside (gate load only)
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...cells import logic
from ...devices import Mos
from ...params import ParamError, TileParams, param

# Calibration path: switches as the splitter's (W/L 1/0.35 PMOS, 0.42/0.35 NMOS park),
# mirror units the splitter's unit in PMOS (W/L 1/4, weak inversion at 1 nA).
SWITCH_P = Mos("pfet_01v8_lvt", w=1.0, l=0.35)
PARK_N = Mos("nfet_01v8_lvt", w=0.42, l=0.35)
# SCL: NMOS switch + cascode, gate at vdd in calibration: it holds sout at vdd - Vgs
# (~0.8 V) below the mirror diode (~1.0 V at pA), so the splitter's off leg switches
# (PMOS, gate at vdd) on sout see Vsg <= -0.4 V instead of -0.17 V: with a PMOS SCL
# they leaked ~60 pA into the tap at tt 27 C and > 70 pA at 85 C (measured, tile ramp)
CASC_N = Mos("nfet_01v8_lvt", w=1.0, l=0.35)
# Mirror W/L 0.42/8: at zero tap it sits at Vsg ~ 0 and its output carries its own
# off-current into iin; 4.8x less than the first W/L 1/4 (fs 85 C: 1.5 nA -> 0.64 nA
# no-tap leakage, tap-2 path gain 1.74 -> 1.20; measured, `bench tile`)
CAL_MIRROR = Mos("pfet_01v8_lvt", w=0.42, l=8.0)
# SX, the switch on iin: L = 1 um, its off channel (Vsg -0.5 V) leaves iin at cal = 0
SWITCH_X = Mos("pfet_01v8_lvt", w=1.0, l=1.0)
INV_N = Mos("nfet_01v8_lvt", w=0.42, l=0.35)
INV_P = Mos("pfet_01v8_lvt", w=0.84, l=0.35)
ONCHIP_VREF_V = 0.30     # ShiftGen's Vref = V(vrefp) - V(vnsh), nominal (its docstring)
IBIAS_UNITS = 2          # extractor PMOS units copying I2 (~11 nA each) into ibias

# LEF pin directions (the docstring's pin list says what each pin is)
DIRECTIONS = {"clk": "INPUT", "iin": "INPUT", "bit": "OUTPUT", "vo": "OUTPUT",
              "sel0": "INPUT", "sel1": "INPUT", "sel2": "INPUT", "en": "INPUT",
              "cal": "INPUT", "iout": "OUTPUT", "mn_in": "INPUT", "mn_out": "OUTPUT",
              "mp_in": "INPUT", "mp_out": "OUTPUT", "vnsh": "OUTPUT", "vpsh": "OUTPUT",
              "vrefp": "INPUT", "vdd": "INOUT", "vss": "INOUT"}
USES = {"vdd": "POWER", "vss": "GROUND", "iin": "ANALOG", "vo": "ANALOG", "iout": "ANALOG",
        "mn_in": "ANALOG", "mn_out": "ANALOG", "mp_in": "ANALOG", "mp_out": "ANALOG",
        "vnsh": "ANALOG", "vpsh": "ANALOG", "vrefp": "ANALOG"}

# block key -> instance name and its pins mapped to tile nets (unnamed pins keep theirs)
WIRING: dict[str, tuple[str, dict[str, str]]] = {
    "extractor": ("Xext", {}),
    "shift": ("Xsh", {}),
    "splitter": ("Xspl", {"iin": "iref", "iout": "sout", "dump": "vpsh"}),
    "mirror": ("Xmir", {"nin": "mn_in", "nout": "mn_out", "pin": "mp_in", "pout": "mp_out"}),
    "modulator": ("Xmod", {}),
}


@dataclass(frozen=True)
class Tile(Block):
    """The whole tile from one TileParams (the options of `vufemtoamp gen tile`)."""
    params: TileParams = param(None, "the tile's parameter set (the options of gen tile)", "", factory=TileParams)

    name: ClassVar[str] = "tile"

    def blocks(self) -> dict[str, Block]:
        from ... import registry
        return {k: registry.get(k).factory(self.params) for k in WIRING}

    @property
    def shift_has_vrefp(self) -> bool:
        return "vrefp" in self.blocks()["shift"].pins

    @property
    def cell(self) -> str:
        return "vfa_tile"

    @property
    def pins(self) -> tuple[str, ...]:
        p = ("vdd", "vss", "clk", "iin", "bit", "vo", "sel0", "sel1", "sel2", "en", "cal",
             "iout", "mn_in", "mn_out", "mp_in", "mp_out", "vnsh", "vpsh")
        return p if self.shift_has_vrefp else p + ("vrefp",)

    def children(self) -> tuple[Block, ...]:
        bs = self.blocks()
        return tuple(bs[k] for k in WIRING)

    def connections(self) -> list[tuple[str, str, Block, list[str]]]:
        """(block key, instance name, block, tile nets in the block's pin order)."""
        bs = self.blocks()
        return [(k, inst, bs[k], [m.get(p, p) for p in bs[k].pins])
                for k, (inst, m) in WIRING.items()]

    def glue(self, vdd: str = "vdd") -> list[str]:
        """The tile's own devices (ibias copy, calibration path); `vdd` lets the power
        bench give them their own supply net."""
        ext = self.blocks()["extractor"]
        l = ["* ibias: OTA bias copied from the extractor's PMOS mirror"]
        l += ext.pmos_unit.scaled(IBIAS_UNITS).instance("MPIB", "ibias", "pbias", vdd, vdd)
        l += ["* calibration path: cal inverter, steering switches, PMOS 1:1 mirror, T-switch"]
        l += logic.inv("CAL", "cal", "calb", INV_N, INV_P, vdd=vdd)
        l += SWITCH_P.instance("SIO", "iout", "cal", "sout", vdd)
        l += CASC_N.instance("SCL", "cm", "cal", "sout", "vss")
        l += CAL_MIRROR.instance("MC1", "cm", "cm", vdd, vdd)
        l += CAL_MIRROR.instance("MC2", "co", "cm", vdd, vdd)
        l += SWITCH_X.instance("SX", "iin", "calb", "co", vdd)
        l += PARK_N.instance("SH", "co", "calb", "vnsh", "vss")
        return l

    def body(self, split_supply: bool = False) -> list[str]:
        """Instance lines.  split_supply (power bench only, never the schematic): each
        block's vdd pin on its own net vdd_<block>, the glue's on vdd_glue."""
        lines = []
        for k, inst, b, nets in self.connections():
            if split_supply:
                nets = [f"vdd_{k}" if n == "vdd" else n for n in nets]
            lines.append(f"{inst} {' '.join(nets)} {b.cell}")
        return lines + self.glue("vdd_glue" if split_supply else "vdd")

    def lef(self) -> str:
        from ...layout.lef import lef
        return lef(self.layout(), directions=DIRECTIONS, uses=USES)

    def layout_hints(self):
        from ...layout.blockgen import LayoutHints
        # Drawn by parts (layout/floorplan.py): each block with its own hints (the
        # modulator's Cint/Cref common-centroid pair among them), the glue beside the
        # guarded part; the integrator node, with the calibration switch SX on it, in
        # an n+ ring at vnsh.
        return LayoutHints(guard=("iin", "vnsh"), hierarchical=True)


def from_params(p: TileParams) -> Tile:
    # The reference top vrefp is ShiftGen's third nvt follower, sized for one Vref; a
    # different --vref would be a datasheet the silicon does not follow: refused.
    if abs(p.vref_v - ONCHIP_VREF_V) > 1e-3:
        raise ParamError("vref", f"{p.vref_v:g} V: this release's on-chip reference (ShiftGen "
                         f"vrefp) is fixed at {ONCHIP_VREF_V} V")
    return Tile(p)
