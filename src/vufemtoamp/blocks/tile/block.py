"""The tile: the five blocks on the tile's nets, plus the tile's own glue.

Nets (block pin -> tile net)::

    Extractor  vdd vss iref->iref  pbias nbias
    ShiftGen   vdd vss pbias nbias vnsh vpsh vrefp vrefn
    Splitter   iin->iref  iout->sout  dump->vpsh  sel0..2 en vdd vss
    MirrorPair nin->mn_in nout->mn_out pin->mp_in pout->mp_out vnsh vpsh vdd vss
    Modulator  vdd vss vnsh->vrefn vrefp ibias clk iin vo bit

The modulator's packet resets to vrefn, the divider tap itself, not to the Vnsh follower
(issue 32): vnsh rang for ~5 us after each packet and stood 1.3 .. 1.6 mV low at the end
of the next phase, so the packet depended on the previous bit; the tap settles in ~0.1 us
and makes Vref = V(vrefp) - V(vrefn) the string's ratio alone (blocks/shift/block.py).

Glue drawn here (all kit LVT devices, no ideal element):

  * ibias: the modulator's OTA wants ~25 nA into its ibias pin.  No block hands one
    out, so MPIB (2 extractor PMOS units on pbias, source vdd) copies 2 x I2 ~ 22 nA
    (the extractor's I2 ~ 11 nA tracks I_S like IREF does: 19..27 nA over corners).
  * dump -> vpsh: the splitter's unselected legs go to a voltage source (the paper's
    dump).  Vpsh (0.66 V at tt 27 C, measured in the tile) sources up to 500 nA from
    its nvt follower; IREF (~100 nA) is well inside that.
  * calibration path (issue 11).  The splitter SINKS its tap current; the modulator wants
    it INTO iin.  The old 1:1 PMOS mirror delivered 1.005..1.20 x the iout reading at
    85 C (fs worst) for two measured reasons: SCL held sout at vdd - Vgs = 0.80..0.84 V
    instead of the V(vpsh) ~0.65 V the tap is read at, so the off leg switches on sout
    leaked into the legs (+127 pA at tap 2, fs 85 C), and its diode and output devices
    saw Vsd 0.10 V and 0.53 V (x1.098 by weak-inversion DIBL).  A diode input cannot fit
    between V(vpsh) and vdd (a 1 nA LVT PMOS needs Vsg 0.10 V at fs 85 C .. 0.60 V at
    sf -20 C).  So the input is clamped and the mirror gate driven (the paper's Fig. 17
    idea), and the two mirror devices trade places (a drain swap)::

        vdd ── MD (diode, 0.42/5) ── g ── MK (gate vdd) ── y ── MA (gate vpsh) ─┐
        vdd ── MI (2 pbias units) ── MIE (calb) ── y                              at ── AE (cal) ── AT (8 nbias units) ── vss
        vdd ── MB (gate sout) ────────────────────────────────────────────────┘
        vdd ── MC1 (0.42/20, gate g) ── d1 ─┬─ SWI1 (swapb) ── cm ── SCL (cal) ── sout ── CX (400 fF)
                                            └─ SWO1 (swapb) ── co ── SXB ── mx ── SXA ── iin
                                                      (calb)     SXP (cal) ── vrefp
        vdd ── MC2 (0.42/20, gate g) ── d2 ─┬─ SWI2 (swap) ── cm        co ── SH (calb) ── vnsh
                                            └─ SWO2 (swap) ── co
        sout ── SIO (cal) ── iout pin

    The pair MA/MB compares sout with vpsh: when sout rises MB takes more of the tail,
    MA less, the current in MD (and so in the input device, same gate g) falls, until
    I(MA) = I(MD) + Ics.  Ics (2 units) against a tail of 8 keeps I(MA) near half the
    tail at any tap, so sout sits 24..34 mV under V(vpsh) at tap 2 (3..14 mV at tap 3):
    the splitter's tap moves < 0.2 % for that (measured +/-20 mV: 0.1..1.1 %).  Both
    mirror drains sit 0.6..0.78 V below vdd (cm ~ sout, co ~ iin), so both devices are
    saturated at about the same Vsd; L = 20 um keeps DIBL small and the zero-tap
    off-current low (W/L 1/8 leaked 0.48 nA at fs 85 C).  MK lets Ics enter at y, not
    g: without it g rose to 1.16 V at fs/ff 85 C and the gain was 1.05..1.11.  sout is
    the loop's one integrating node (g is a diode node), so the loop is first order;
    CX sets its crossover: with 400 fF the designer measured settling of 50..146 us after
    cal or swap changes, with 200 fF (drawn: the area row) overshoot up to 198 % on the
    turn-on step; the calibration skips the settling clocks.  swap = 0: MC1 is the input, MC2 the output;
    swap = 1: the reverse.  The calibration takes the geometric mean of the two, which
    cancels the pair's ratio exactly (swap 0 delivers g, swap 1 1/g): whole-tile MC (mc
    tile, 200 runs tt_mm) 8.5 % sigma at one state, geometric-mean gain 0.9978 +/- 0.0007,
    where the arithmetic mean reached 1.022 (its (g - 1)^2/2).  With cal = 0 the tail and
    Ics are off, MD pulls g to vdd (both mirror devices off) and SH parks co at Vnsh.  SX is a
    PMOS T-switch in an nwell at vrefp (issue 17, as the modulator's S2): SXA (iin-mx,
    0.42/2) and SXB (mx-co) take calb, SXP (gate cal) parks mx at vrefp while cal = 0,
    so SXA's channel and its p+ drain on iin both sit at Vos = V(iin) - V(vrefp) only
    (the old SX, 1/1 in an nwell at vdd, put its drain junction at -0.5 V: -79 fA at
    85 C).  SXB's leak (mx to co, 0.3 V) goes into vrefp through SXP, not into iin.
    CAL and SWV (inverters, cells/logic.py) make calb and swapb.  Measured path gain
    (`bench tile`, row cal_path_gain): see the datasheet.

Calibration (the brief's one-point calibration with the splitter): with the input
as it is, count N0 over a conversion with cal = 0, then N1a with cal = 1, swap = 0 and
N1b with cal = 1, swap = 1 at tap w (skip 15 clocks after each change of cal or swap:
the path settles in <= 146 us); the tap current through the path is
sqrt((N1a - N0)(N1b - N0))/N * Cref*Vref*fclk, which removes the input and the floor and
the pair's mismatch.  The
tap's absolute value is IREF/10^w: read it on the iout pin (held at V(vpsh)) with
cal = 0, at w = 2 (~1 nA) directly, or IREF at w = 0 divided by 100.

Guard (issue 17, the modulator's own guard carried to the tile): iin and every device on
it (S2A in the modulator, SXA of the calibration path) sit inside an n+ tap ring in its
own nwell ring, both on vrefp -- the level the OTA holds iin at, so the ring, S2's and
SX's T-switch wells and the node are at one potential and no junction across them
carries current; the ring's nwell-to-substrate junction leaks into vrefp, not into iin.
`signoff tile` proves it on the drawn tile (layout.guard): `guard ring iin/vrefp` (a
closed tap ring on vrefp alone around every shape of iin) and `well potential iin/vrefp`
(every nwell at iin, and the closed nwell ring, tied to vrefp alone).  The ntap ring is
1.17 um wider across the guarded column than the old n+ diffusion ring on vnsh: the tile
went 87.72 x 222.86 -> 88.89 x 222.86 um (19,548 -> 19,809 um2, `signoff tile --short`:
area 0.0198 mm2, DRC 0 on every checker, LVS unique with 0 property errors, 462 devices;
post-layout full scale 3.168 nA at tt 27 C on the C extraction, 2.846 nA schematic).

The log-domain filter (release 2, issue 13) is NOT in this tile: with its bias copier it
does not fit the area row (blocks/tile/lpf_chain.py: the chain bench through the tile's
own tap, and area_study(), which draws the proposal with this floorplanner).

Measured on an earlier tile (`vufemtoamp signoff tile` and `bench tile`, tt 27 C unless
said; kept as measured then, today's figures are in the datasheet): 416 devices, 0.0166 mm2; floor at iin by the input-open ramp 0.65 fA into the node (schematic) /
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
  swap     calibration mirror swap, 0/vdd: the calibration averages a reading at each
  iout     the selected tap's current when cal = 0, flowing INTO the pin (the splitter
           sinks it); hold it at V(vpsh) (read on the vpsh pin) so off legs see Vds ~ 0
  mn_in    gate-shifted NMOS mirror input, current into the pin (MirrorPair nin)
  mn_out   NMOS mirror output, current into the pin; hold >= Vnsh + 0.1 V (nout)
  mp_in    gate-shifted PMOS mirror input, current out of the pin (pin)
  mp_out   PMOS mirror output, current out of the pin; hold <= Vpsh - 0.1 V (pout)
  vnsh     source-shift level ~0.4 V (observation / decoupling only; ShiftGen drives it)
  vpsh     source-shift level, 0.66 V at tt 27 C (observation only; ShiftGen drives it)
  vrefp    the modulator's reference level Vref above vrefn (observation only;
           ShiftGen drives it): V(vrefp) - V(vrefn) is the tile's own Vref
  vrefn    the packet's reset level, the divider tap Vnsh follows, ~0.4 V (observation
           only; ShiftGen drives it; issue 32)
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...cells import logic
from ...devices import Mim, Mos
from ...params import ParamError, TileParams, param

# Calibration path (issue 11): a current-feedback mirror with a clamped input (the idea
# of the paper's Fig. 17) and a drain swap.  Sizes and their measured reasons are in the
# module docstring ("calibration path").
SWITCH_P = Mos("pfet_01v8_lvt", w=1.0, l=0.35)        # SIO, MIE: switches to a rail
SWITCH_N = Mos("nfet_01v8_lvt", w=1.0, l=0.35)        # SCL, AE, SWI*, MK
SWITCH_PL = Mos("pfet_01v8_lvt", w=1.0, l=1.0)        # SWO*: on co, L = 1 um
PARK_N = Mos("nfet_01v8_lvt", w=0.42, l=0.35)         # SH: parks co at vnsh
# SX, the calibration switch on iin (issue 17): a PMOS T-switch in an nwell at vrefp, the
# modulator's S2 again (blocks/modulator/block.py): SXA on iin at L = 2 um (off channel
# 1.93 fA/mV at fs 85 C), SXB on co, SXP parks their middle node mx at vrefp (cal = 0).
SX_IIN = Mos("pfet_01v8_lvt", w=0.42, l=2.0)          # SXA
SX_CO = Mos("pfet_01v8_lvt", w=0.42, l=0.35)          # SXB
SX_PARK = Mos("pfet_01v8_lvt", w=0.42, l=0.35)        # SXP
CAL_MIRROR = Mos("pfet_01v8_lvt", w=0.42, l=20.0)     # MC1, MC2
CAL_DIODE = Mos("pfet_01v8_lvt", w=0.42, l=5.0)       # MD: W/L 4x MC1's
CAL_PAIR = Mos("nfet_01v8_lvt", w=1.0, l=2.0)         # MA (gate vpsh), MB (gate sout)
CAL_TAIL_UNITS = 8        # extractor NMOS units (nbias) in the pair's tail
CAL_ICS_UNITS = 2         # extractor PMOS units (pbias) into y
CAL_CX_F = 200e-15        # MIM on sout: the loop's one integrating node (400 fF measured by
                          # the designer; 200 fF brings the tile under its area row)
INV_N = Mos("nfet_01v8_lvt", w=0.42, l=0.35)
INV_P = Mos("pfet_01v8_lvt", w=0.84, l=0.35)
IBIAS_UNITS = 2          # extractor PMOS units copying I2 (~11 nA each) into ibias

# LEF pin directions (the docstring's pin list says what each pin is)
DIRECTIONS = {"clk": "INPUT", "iin": "INPUT", "bit": "OUTPUT", "vo": "OUTPUT",
              "sel0": "INPUT", "sel1": "INPUT", "sel2": "INPUT", "en": "INPUT",
              "cal": "INPUT", "swap": "INPUT", "iout": "OUTPUT", "mn_in": "INPUT", "mn_out": "OUTPUT",
              "mp_in": "INPUT", "mp_out": "OUTPUT", "vnsh": "OUTPUT", "vpsh": "OUTPUT",
              "vrefp": "OUTPUT", "vrefn": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
USES = {"vdd": "POWER", "vss": "GROUND", "iin": "ANALOG", "vo": "ANALOG", "iout": "ANALOG",
        "mn_in": "ANALOG", "mn_out": "ANALOG", "mp_in": "ANALOG", "mp_out": "ANALOG",
        "vnsh": "ANALOG", "vpsh": "ANALOG", "vrefp": "ANALOG", "vrefn": "ANALOG"}

# block key -> instance name and its pins mapped to tile nets (unnamed pins keep theirs)
WIRING: dict[str, tuple[str, dict[str, str]]] = {
    "extractor": ("Xext", {}),
    "shift": ("Xsh", {}),
    "splitter": ("Xspl", {"iin": "iref", "iout": "sout", "dump": "vpsh"}),
    "mirror": ("Xmir", {"nin": "mn_in", "nout": "mn_out", "pin": "mp_in", "pout": "mp_out"}),
    "modulator": ("Xmod", {"vnsh": "vrefn"}),      # the packet resets to the tap (issue 32)
}


@dataclass(frozen=True)
class Tile(Block):
    """The whole tile from one TileParams (the options of `vufemtoamp gen tile`)."""
    params: TileParams = param(None, "the tile's parameter set (the options of gen tile)", "", factory=TileParams)

    name: ClassVar[str] = "tile"
    directions: ClassVar[dict[str, str]] = DIRECTIONS

    def blocks(self) -> dict[str, Block]:
        from ... import registry
        return {k: registry.get(k).factory(self.params) for k in WIRING}

    @property
    def cell(self) -> str:
        return "vfa_tile"

    @property
    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "clk", "iin", "bit", "vo", "sel0", "sel1", "sel2", "en", "cal",
                "swap", "iout", "mn_in", "mn_out", "mp_in", "mp_out", "vnsh", "vpsh", "vrefp",
                "vrefn")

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
        l += ["* calibration path: cal and swap inverters"]
        l += logic.inv("CAL", "cal", "calb", INV_N, INV_P, vdd=vdd)
        l += logic.inv("SWV", "swap", "swapb", INV_N, INV_P, vdd=vdd)
        l += ["* steering: tap to iout (cal = 0) or into the mirror's input side cm (cal = 1)"]
        l += SWITCH_P.instance("SIO", "iout", "cal", "sout", vdd)
        l += SWITCH_N.instance("SCL", "cm", "cal", "sout", "vss")
        l += ["* sout clamp: pair MA (vpsh) / MB (sout), tail AT on nbias, switched by AE"]
        l += ext.nmos_unit.scaled(CAL_TAIL_UNITS).instance("AT", "as", "nbias", "vss", "vss")
        l += SWITCH_N.instance("AE", "at", "cal", "as", "vss")
        l += CAL_PAIR.instance("MA", "y", "vpsh", "at", "vss")
        l += CAL_PAIR.instance("MB", vdd, "sout", "at", "vss")
        l += SWITCH_N.instance("MK", "g", vdd, "y", "vss")
        l += CAL_DIODE.instance("MD", "g", "g", vdd, vdd)
        l += ext.pmos_unit.scaled(CAL_ICS_UNITS).instance("MI", "ics", "pbias", vdd, vdd)
        l += SWITCH_P.instance("MIE", "y", "calb", "ics", vdd)
        l += ["* mirror pair on g, drains swapped between cm and co by swap"]
        l += CAL_MIRROR.instance("MC1", "d1", "g", vdd, vdd)
        l += CAL_MIRROR.instance("MC2", "d2", "g", vdd, vdd)
        l += SWITCH_N.instance("SWI1", "d1", "swapb", "cm", "vss")
        l += SWITCH_PL.instance("SWO1", "d1", "swapb", "co", vdd)
        l += SWITCH_N.instance("SWI2", "d2", "swap", "cm", "vss")
        l += SWITCH_PL.instance("SWO2", "d2", "swap", "co", vdd)
        l += ["* T-switch into iin (issue 17): SXA/SXB/SXP in one nwell at vrefp; with cal = 0"]
        l += ["* SXP parks mx at vrefp, so SXA's p+ drain and channel on iin sit at Vos only"]
        l += SX_IIN.instance("SXA", "iin", "calb", "mx", "vrefp")
        l += SX_CO.instance("SXB", "mx", "calb", "co", "vrefp")
        l += SX_PARK.instance("SXP", "mx", "cal", "vrefp", "vrefp")
        l += PARK_N.instance("SH", "co", "calb", "vnsh", "vss")
        l += Mim.for_capacitance(CAL_CX_F).instance("CX", "sout", "vss")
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
        return lef(self.layout(), directions=self.directions, uses=USES)

    def layout_hints(self):
        from ...layout.blockgen import LayoutHints
        # Drawn by parts (layout/floorplan.py): each block with its own hints (the
        # modulator's Cint/Cref common-centroid pair among them), the glue beside the
        # guarded part; the integrator node, with the calibration switch SX on it, in
        # the modulator's guard (issue 17): an n+ tap ring in its own nwell ring at
        # vrefp, the level the OTA holds iin at, so the ring and the nwells of S2 and SX
        # sit at the node's own potential (layout.guard.well_potential_check).
        return LayoutHints(guard=("iin", "vrefp"), guard_kind="ntap", hierarchical=True)


def from_params(p: TileParams) -> Tile:
    # Every option reaches the hardware: --vref and --vdd set the shift generator's divider
    # taps (shift/block.py tap_plan; a ratio no divider can make is refused there).
    return Tile(p)
