"""First-order current-input charge-balancing delta-sigma modulator (brief block 5).

Topology (all devices sky130 LVT at VDD = 1.2 V, L >= 0.35 um; no ideal element):

  iin ──┬── Cint (MIM, capm plate on iin) ──┬── vo        active integrator:
        │                                   │             two-stage Miller OTA, holds
        └── (-) OTA (+) ── vrefp     vo ────┘             iin at V(vrefp) + Vos
        │                                                 (Vos: the OTA's input offset)
        │      ┌─────── one nwell on vrefp (n+ body tap at vrefp) ──────┐
        └──────┤ S2A (p 0.42/2) ── m2 ── S2B (p 0.42/0.35) ─────────────┼── p ── Cref ── vss
               │ gate g2b          │     gate g2b                       │   │
               │                   SP (p 0.42/0.35) ── vrefp, gate spg  │   S1 (n, gate phi1) ── vnsh
               └────────────────────────────────────────────────────────┘
  guard: a closed n+ tap ring in its own nwell ring, on vrefp, around iin and its devices

  Reference packet: in phi1, S1 sets p to the vnsh pin's level; in phi2 after a '1', S2
  (S2A + S2B, g2b = NAND(phi2, bit) low) joins p to the virtual ground at that level +
  Vref.  (In the tile the vnsh pin is the reference string's tap vrefn, not the Vnsh
  follower: issue 32, blocks/tile/block.py.)  Both end
  points of p are fixed voltages, so every packet is the same charge, Q = Cref*Vref (+
  the fixed charge of p's parasitics and of the switches' injection: a gain error the
  one-point calibration removes): full scale = Cref*Vref*fclk.  Cref here is the packet
  capacitance of the SILICON: the drawn MIM (2 units of 45 fF) plus p's wiring (C
  extraction: 10.5 fF, of which ~10 fF swings against fixed nodes).  The MIM is drawn
  cref_wiring_f = 10 fF under cref_f, so the schematic reads low and the extracted tile
  centres on 3 nA.  Cint is drawn in the same unit (4 x 45 fF = 180 fF): only the vo
  swing depends on it.

  Guarded input (issue 17; the electrometer's guard, ADA4530-1): every leakage path from
  iin ends on a node held at iin's own level, V(vrefp), so it carries G*Vos only.
  * S2 is a PMOS T-switch.  Its half on iin, S2A, has its p+ drain on iin and its
    nwell at vrefp: the junction's bias is Vos, not the 0.3..0.5 V of an n+ drain in
    the substrate or a p+ drain in a vdd well.  While S2 is off, SP parks the middle
    node m2 at vrefp, so S2A's channel also sees Vds = Vos; S2B carries the 0.3 V from
    m2 to p and its leak goes into vrefp through SP, not into iin.  SP's gate spg =
    NAND(ph2b, g2b): SP turns off on ph2b's fall, before phi2 (and g2b) can close S2,
    and on again only after g2b has opened S2, so m2 never joins vrefp to p.
  * The wells' own junctions (S2's row well and the guard ring's nwell, to the p
    substrate) sit between vrefp and vss: they load the vrefp source, never iin.  They
    are drawn, so the benches add them as the kit's parasitic diode
    (sky130_fd_pr__model__parasitic__diode_pd2nw) with the drawn area and perimeter
    (wells.py); Magic does not extract a plain nwell, so LVS compares the MOS devices.
  * The OTA input gate and the MIM plate carry no current in the kit models.
  * L = 2 um on S2A: its off channel's slope at Vds ~ 0 is 1.93 fA/mV at fs 85 C
    against 382 fA/mV at L = 0.35 um (design study, docs/design/issue17_guarded_input.md).
  * The OTA runs at 4x the bias it takes since issue 32 (its lag behind the input's ramp
    made the packet grow with the input: the field comments of ota_sink and vrefp_cap).
  * The OTA is sized for offset (issue 17's offset study, docs/design/
    issue17_offset_study.md; 40 runs seed 11, 85 C):
    - the pair 8/8 (2 fingers of 4/8) and the loads 2.3/18.4: sigma(Vos) 1.44 mV at
      tt_mm, 1.39 mV at fs_mm (`mc modulator`; 8/4 + 1/8: 2.75 mV; the loads were the
      larger part: 8/4 + 2/16 read 1.78 mV, 8/8 + 1/8 2.69 mV);
    - M5 at the loads' current density (6 units of 0.5/4, W/L 1/8 per 25 nA as the
      loads): the systematic Vos falls from +0.67 .. +2.94 mV (M5 2 x 1/2) to +0.02 ..
      +0.51 mV (tt/ss/ff/sf/fs, 27/85 C);
    - at that density M5 alone (2 units) left the Miller loop no margin (loop.sp,
      stability.py: phase margin -0.3 .. +1.4 deg, 31 .. 41 dB of closed-loop peaking;
      the fs 27 C input-open ramp rang, vo +/-34 mV, -378 fA against an op of +0.5
      aA).  M5 and its sink M6 as 6 units each (the second stage at 3x the tail
      current, +100 nA) give 31.2 .. 32.8 deg (tt/ss/ff/sf/fs, 27/85 C; peaking
      < 5.4 dB); M5 2 x 1/2 as before had 8.4 .. 13.3 deg (13 .. 17 dB).  Cc 200 fF
      with 2 units reads 22 deg and costs ~560 um^2 of MIM; 6 units cost +100 nA (the
      block's power 187 .. 204 -> 319 .. 337 nW at 1 nA) and no area.

  Hand analysis per junction on iin (derive.py; kit plowvt_model jss, jsws, njs, xtis;
  for |V| << phi_t a junction carries I = Is*V/(njs*phi_t)):

    junction                     area / perimeter     bias   27 C            85 C
    S2A p+ drain (nwell vrefp)   0.1218 um2 / 1.42 um Vos    0.0059 fA/mV    1.66 fA/mV
    S2A channel (L 2, Vds Vos)   -                    Vos    (measured)      <= 0.74 fA/mV (fs)
    OTA M1 gate, Cint plate      -                    -      0               0
    (old, as measured by the design study on the tile at tt 85 C:
          S2 n+ drain in p-sub   0.1218 / 1.42        0.7 V                  +294 fA
          SJ p+ in vdd well      2 x 1.45 / 10.58     0.5 V                  -562 fA)

  Vos contribution: floor = G * Vos.  With |Vos| <= 3 sigma = 4.3 mV (sigma 1.44 mV):
  <= 0.03 fA at 27 C and <= 10.4 fA at 85 C (fs: junction + channel), against 100 fA
  (brief, 27 C) and 20 fA (issue 17, 85 C).  The nominal OTA's own systematic Vos is
  +0.02 .. +0.51 mV (was +0.67 .. +2.94 mV before the offset study).

  Measured floor op at iin = V(vrefp) + Vos, clk low (`bench modulator`, floor.py; + =
  current leaving iin) and the input-open ramp (20 ms):

    corner  T   Vos      S2A channel  S2A junction  net (op)   ramp      vrefp supplies
    tt     27   +0.147   +0.006 aA    +0.42 aA      +0.43 aA   +1 aA      2.5 fA
    tt     85   +0.210   +2.9 aA      +247 aA       +250 aA    +250 aA   4.01 pA
    fs     27   +0.252   +1.1 aA      +0.73 aA      +1.84 aA   +2 aA     0.59 pA
    fs     85   +0.508   +373 aA      +600 aA       +0.973 fA  +0.972 fA 45 pA
  (vrefp at tt 85: ring nwell diode 3.48 pA, row well 0.23 pA, SP's park current
  0.25 pA; the whole table for every corner: `vufemtoamp bench modulator`.)
  With the OTA's mismatch (`vufemtoamp mc modulator`, 40 runs from seed 11): tt_mm 85 C
  sigma(Vos) 1.44 mV, floor -3.4 .. +3.9 fA; fs_mm 85 C (mean Vos +0.24 mV, sigma
  1.39 mV) -4.5 .. +6.2 fA.  On the whole tile (S2A + SXA, blocks/tile/floor_mc.py, 40
  draws seed 11): worst |floor| 6.9 fA at tt_mm, 11.3 fA at fs_mm (Vos +0.58 +/- 1.23
  mV), against 14.6 and 33.5 fA with the OTA as it was.  C extraction (`signoff
  modulator`, input-open ramp): 0.30 / 0.08 / 0.67 fA at tt / ss / ff 85 C, <= 0.002 fA
  at 27 C.

  Price: S2A's channel (L = 2 um) gives up about half its charge to m2 (then vrefp) at
  each turn-off, so the packet is 3.7 .. 7.6 % above Cref*Vref (tt 27 .. ff 85 C, fitted;
  was +1.7 %, main's bench before this change): a gain the one-point calibration removes.

  The kit's R/C corners (issue 21): Cint, Cref and Cc are MIMs (one 4.59 um unit: 44.94
  fF at tt and the FET corners, 38.41 fF at ll/hl, 52.13 fF at hh/lh); the block has no
  resistor.  Measured (`bench modulator --short`, 27 C; Cint and Cref of the fit at the
  corner's MIM value):
    corner  packet (fit)  over Cref*Vref  full scale  nonlinearity  loop PM   Cint (loop)
    tt      28.43 fC      +1.47 fC        2.84 nA     0.073 %       31.9 deg  179.8 fF
    ll      24.46 fC      +1.42 fC        2.45 nA     0.166 %       31.7 deg  153.7 fF
    hh      32.76 fC      +1.48 fC        3.28 nA     0.070 %       32.1 deg  208.6 fF
  The packet moves as the MIM (x0.860 / x1.152 against x0.855 / x1.160: S2A's channel
  charge does not move), so ll's range ends at 97 % of its own 2.45 nA.  The floor op is
  DC and does not move (identical at tt/ll/hh: op and A_ota); the loop keeps its margin
  (Cc and Cint move together).  C extraction (`signoff modulator`, ll: the smaller
  packet): nonlinearity 0.490 % against 0.424 % at tt (p's wiring to vo is not a MIM:
  a larger share of ll's packet), packet x fclk 2.76 nA (tt 3.14 nA).

  Floor sign and the zero-input count: the floor now has the sign of Vos, +/- a few fA
  at 85 C and aA at 27 C, and no floor-sign junction (the old SJ) is drawn.  One count
  of a 2^17-clock zero-input conversion is 22.9 fA, so a floor of either sign below
  20 fA reads as the same zero-input count; what the count does not remove stays in
  every reading as at most 20 fA, 0.2 % of the lowest reading (10 pA).  The
  nonlinearity row holds that error with the measured floor (behavioural loop, spec
  procedure) at 27 and 85 C.  A pedestal (a low splitter tap left on,
  behavioural.calibrate(i_pedestal_a)) stays an option, not needed.

  Source shifting: S1's source is the vnsh pin (in the tile the tap vrefn, ~0.4 V); S2
  is cut off by its gate at vdd (Vgs = +0.5 V on a PMOS whose source sits at vrefp).
  With the block's vnsh pin shorted to ground the packet becomes Cref*V(vrefp) (2.3x):
  the full-scale figure fails, and LVS fails on the short.  The floor no longer rises
  with that fault (m2 is parked at vrefp, not vnsh): the brief's "floor rises" symptom
  of this fault is gone by design.  In the tile a short of the Vnsh follower's net no
  longer reaches the packet (it resets to vrefn): LVS fails on it.

  Clocked comparator: NMOS StrongARM latch comparing vo with vrefp, evaluating in
  phi1, held by a NAND SR latch; the bit is valid from phi1 through the next phi2.
  Clock phases: non-overlapping two-phase generator (cross-coupled NORs + delays) from
  the external clock.  bit = 1 when vo < vrefp, i.e. when the input has charged iin.

Pins (order of `pins`):
  vdd    supply, 1.2 V
  vss    ground
  vnsh   the packet's reset level and S1's source shift, about 0.4 V above vss (in the
         tile ShiftGen's tap vrefn, issue 32); takes each packet's charge back within
         phi1 (<= full scale, 3 nA, on average)
  vrefp  reference top level Vnsh + Vref (0.7 V); the OTA gate, the S2 well and guard
         ring (their substrate junctions) and SP: 4.3 pA at tt 85 C, 45 pA at fs 85 C.
         Driven by a bench source now; on chip a third matched nfet_03v3_nvt follower of ShiftGen, so
         Vref is the difference of two matched followers
  ibias  OTA bias current flowing into the pin, 25 nA nominal (a mirror output in the
         tile; bench source now)
  clk    clock in, 0/1.2 V, fclk (100 kHz)
  iin    integrator node / current input, held at V(vrefp) + Vos; current into the pin
         charges it.  DC: within 1 mV of V(vrefp) + Vos (OTA gain 2000..4800 at
         vo = V(vrefp)); each packet dips it for about 1 us (charge sharing with Cref
         before the OTA recovers), measured 0.62..0.72 V (tt/ss/ff 27 C, tt 85 C,
         `bench modulator --short`; 0.59..0.73 V before the offset study)
  vo     integrator output (observation, residue readout); swings about V(vrefp)
         +/- Cref*Vref/Cint
  bit    bitstream out, 0/1.2 V, valid while clk is high
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...cells import clockgen, comparator, logic, ota
from ...devices import Mim, Mos
from ...params import TileParams, param

@dataclass(frozen=True)
class Modulator(Block):
    cint_f: float = param(200e-15, 'integrator capacitor (MIM)', 'F', 2e-14, 5e-12)
    cref_f: float = param(100e-15, 'reference packet capacitor (MIM)', 'F', 1e-14, 2e-12)
    vref_v: float = param(0.3, 'reference swing V(vrefp) - V(vnsh)', 'V', 0.05, 0.8)
    fclk_hz: float = param(100e3, 'clock', 'Hz', 1000.0, 10000000.0)
    shift_v: float = param(0.4, 'Vnsh the switches are shifted by', 'V', 0.1, 0.6)
    ibias_a: float = param(25e-9, 'OTA bias into the ibias pin (tail 2x)', 'A')
    cc_f: float = param(100e-15, 'OTA Miller compensation (MIM)', 'F')
    # The packet is Q = (Cref + C_p) * Vref where C_p is everything else on the packet node p
    # that swings by Vref against a fixed node.  The switches' junctions and overlaps are in
    # the schematic; the wiring is not: C extraction of the drawn block gives p 10.5 fF of
    # wiring (5.0 vss, 2.7 vo, 1.4 vnsh, 1.3 iin) and the extracted tile's full scale read
    # 3.37 nA against 3.07 nA pre-layout (+9.7 %, i.e. 9.9 fF in the packet).  The drawn
    # MIM is cref_f - cref_wiring_f so the silicon's packet is cref_f * Vref.
    cref_wiring_f: float = param(10e-15, 'wiring capacitance of the packet node p taken off the drawn Cref (post-layout packet = cref_f)', 'F', 0.0, 50e-15)
    # Packet path: S1 (nfet, p -> vnsh) at minimum width; S2 a PMOS T-switch in an nwell
    # at vrefp (issue 17): S2A on iin, S2B on p, SP parks their middle node m2 at vrefp.
    switch: Mos = param(Mos("nfet_01v8_lvt", 0.42, 0.35), 'packet switch S1 (p to vnsh in phi1)', 'device')
    # L = 2 um: the off channel's slope dI/dVds at Vds = Vos is 1.93 fA/mV at fs 85 C
    # against 382 fA/mV at L = 0.35 um (design study, gsw.py); W minimum: small junction.
    s2_iin: Mos = param(Mos("pfet_01v8_lvt", 0.42, 2.0), 'S2A: the T-switch half on iin (nwell at vrefp)', 'device')
    s2_p: Mos = param(Mos("pfet_01v8_lvt", 0.42, 0.35), 'S2B: the T-switch half on p (nwell at vrefp)', 'device')
    park: Mos = param(Mos("pfet_01v8_lvt", 0.42, 0.35), 'SP: parks m2 at vrefp while S2 is off', 'device')
    # The floor is G * Vos (G: S2A's off conductance at Vds ~ 0), so the OTA's offset
    # sets it: sigma(Vos) 7.98 mV at 2/1 + 1/2, 2.57 mV at 8/4 + 1/8 (tt_mm 85 C, 40 runs),
    # 1.44 mV with the pair 8/8 and the loads 2.3/18.4 (offset study, 40 runs seed 11; the
    # loads' mismatch was the larger part: 8/4 + 2/16 read 1.78 mV, 8/8 + 1/8 2.69 mV).
    # The pair is drawn as 2 fingers of 4/8: 8 um tall it set a whole row's height (the
    # block 47.3 x 107.8 um; with 2 fingers the new sizes fit in +189 um^2, 49.5 x
    # 107.0 um, and the tile in 0.01965 mm^2).
    ota_in: Mos = param(Mos("nfet_01v8_lvt", 4.0, 8.0, nf=2), 'OTA input pair, 2 fingers of 4/8 (sized for offset: the floor is G*Vos)', 'device')
    # 2.3 wide, not 2.5: the unit generator's mcon column on a 2.5 um strip leaves met1
    # 0.02 um over the end cuts (m1.4, 5 errors on all three checkers); 2.0 .. 2.3 is clean.
    ota_load: Mos = param(Mos("pfet_01v8_lvt", 2.3, 18.4), 'OTA PMOS mirror load (sized for offset)', 'device')
    # M5 at the loads' current density (W/L 1/8 per 25 nA: 0.5/4 per unit, one unit per
    # tail unit of M6) puts n1 at the mirror diode's level: the systematic offset falls
    # from +0.67 .. +2.94 mV (M5 2 x 1/2) to +0.02 .. +0.51 mV (every corner, 27/85 C).
    # At that density 2 units of M5 left the Miller loop no margin (PM -0.3 .. +1.4 deg,
    # stability.py; the fs 27 C input-open ramp rang, vo +/-34 mV); 6 units each of M5
    # and M6 (the second stage at 3x the tail current, +100 nA) give 31.2 .. 32.8 deg
    # (8.4 .. 13.3 with M5 2 x 1/2), where Cc 200 fF would cost ~560 um^2 of MIM.
    ota_second: Mos = param(Mos("pfet_01v8_lvt", 0.5, 4.0), 'OTA second-stage PMOS unit (M5 = ota_stage2_units of them)', 'device')
    ota_stage2_units: int = param(6, 'OTA second stage: M5 as this many units (its sink M6: ota_sink_units)', '', 1, 8)
    ota_tail: Mos = param(Mos("nfet_01v8_lvt", 1.0, 2.0), 'OTA bias diode MB (one unit: the ibias pin current)', 'device')
    # Issue 32: the virtual ground lags the input's ramp Iin/Cint by (Iin/Cint)/w_u, w_u =
    # gm1/Cc, and every packet Cref*(V(iin) - V(vnsh pin)) carries that lag: 0.98 mV/nA on
    # the block alone, 1.25 mV/nA on the tile (its ibias 22 nA), a packet growing 0.49 %
    # / 1.0 % from 1 to 2.5 nA (whole-tile transients, the charge balance).  The
    # OTA runs at 4x the bias it takes -- MT and M6 of a 4-finger 2/2 unit (W 8) against
    # MB's 1/2 -- so every pole moves with gm and the margin stays (M6 alone does not
    # buy it: 12 -> 36 units at Cc 50 fF gave 15 -> 25 deg; 6x with Cc 150 fF read no
    # better on the extraction and left the tile over its area row; 8x starved the pair's
    # tail at sf -20 C: n1 at 0.28 V, M2 in triode).  Measured: the lag 0.245 mV/nA on
    # the tile (tt 27 C; the same on the C extraction), the block's loop 26.7 .. 35.8 deg
    # (stability.py, every FET corner -20..85 C and ll/hh; 31.2 .. 32.8 deg at 1x).  M5
    # keeps its 6 units: at 4x it sits at the loads' new density (0.75 W/L at 600 nA as
    # the loads' 0.125 at 100 nA), so the systematic offset stays ~0.  Price: +600 nA
    # from vdd (the tile 2.33 uW at tt 27 C, 1.41 uW before).
    ota_sink: Mos = param(Mos("nfet_01v8_lvt", 2.0, 2.0, nf=4), 'OTA tail MT and second-stage sink M6 unit (4 fingers of 2/2: 8x MB\'s 1/2)', 'device')
    ota_sink_units: tuple[int, int] = param((1, 3), 'OTA sink units (MT, M6): tail 8 x ibias, second stage 24 x ibias, the OTA at 4x the bias the block takes', '')
    # vrefp is a tap of the reference string (0.64 MOhm Thevenin): above ~300 kHz the OTA's
    # tail, through M2's gate, moves it with iin, which took 7 deg from the loop on the tile
    # (20.7 deg against 27.8 with an ideal vrefp, tt 27 C); an NMOS gate on vrefp (inverted
    # at 0.7 V: ~0.5 pF in 64 um2, a quarter of a MIM's area) holds it there (+6.4 deg).
    vrefp_cap: Mos = param(Mos("nfet_01v8_lvt", 4.0, 8.0, nf=2), 'MOS capacitor on vrefp (gate on vrefp; drain, source, body on vss): holds the OTA reference at the loop\'s crossover', 'device')
    cmp_in: Mos = param(Mos("nfet_01v8_lvt", 0.42, 0.35), 'comparator input pair', 'device')

    name: ClassVar[str] = "modulator"
    directions: ClassVar[dict[str, str]] = {"vnsh": "INPUT", "vrefp": "INPUT", "ibias": "INPUT", "clk": "INPUT", "iin": "INPUT", "vo": "OUTPUT", "bit": "OUTPUT"}

    @property
    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "vnsh", "vrefp", "ibias", "clk", "iin", "vo", "bit")

    @property
    def full_scale_a(self) -> float:
        """The design's full scale, Cref*Vref*fclk: what the drawn layout delivers."""
        return self.cref_f * self.vref_v * self.fclk_hz

    @property
    def full_scale_drawn_a(self) -> float:
        """The drawn MIM's share, Cref_drawn*Vref*fclk: about what the schematic (no
        wiring) delivers, cref_wiring_f below the design value."""
        return self.cref.c_f * self.vref_v * self.fclk_hz

    @property
    def cint(self) -> Mim:
        """Cint in units of Cref's unit (the two are drawn as one common-centroid array):
        the nearest whole number of them."""
        u = self.cref
        return Mim(u.w, u.l, max(1, round(self.cint_f / (u.c_f / u.m))))

    @property
    def ccomp(self) -> Mim:
        return Mim.for_capacitance(self.cc_f)

    @property
    def cref(self) -> Mim:
        """The drawn packet MIM: cref_f less the layout's wiring on p."""
        return Mim.for_capacitance(self.cref_f - self.cref_wiring_f)

    @property
    def iin_devices(self) -> dict[str, str]:
        """Instances with a terminal on the integrator node -> which terminal."""
        return {"XS2A": "drain (p+ in the nwell at vrefp)", "XOTA_M1": "gate",
                **{n.split()[0]: "capm plate" for n in self.cint.instance("CINT", "iin", "vo")}}

    def layout_hints(self):
        from ...layout.blockgen import LayoutHints
        # The integrator node (iin: S2A's p+ drain, the OTA's gate, Cint's capm plate)
        # inside a guard ring at the node's own level: an n+ tap ring in a closed nwell
        # ring, both on vrefp (issue 17; the brief's ring "at the shift voltage": vrefp is
        # Vnsh + Vref, the level the OTA holds iin at).  S2A/S2B/SP form one PMOS row in
        # their own nwell on vrefp.  Cint and Cref as one common-centroid MIM
        # pair so their ratio (the packet's gain) tracks.  S1 joins S2 in the ring: every
        # femtofarad on the packet node p adds to the packet, and with S1 in the top
        # logic row p ran a 76 um spine beside vo's (11.8 fF; post full scale 3.56 nA).
        # The pair's channel tracks stand 1.5 um off the plates beside them (0.5 um before):
        # p's tracks ran under Cint's vo plates, and p's coupling to vo carries the input's
        # ramp into every packet (C_pvo * Iin * T/2 / Cint: 0.1 %/nA of packet growth on
        # the extracted tile at 1.19 fF); the pair alone 0.83 -> 0.33 fF (issue 32)
        return LayoutHints(guard=("iin", "vrefp"), guard_kind="ntap",
                           mim_pairs=(("CINT", "CREF"),), zone_nets=("p", "m2"),
                           zone_mim_edge_nm=1500)

    # --- sections (shared cells: cells/) -------------------------------------
    def _clockgen(self) -> list[str]:
        """Two non-overlapping phases: phi1 while clk is low, phi2 while clk is high."""
        return clockgen.nonoverlap("clk")

    def _ota(self) -> list[str]:
        """Two-stage Miller OTA (cells/ota.py).  iin drives the pair's non-inverting side
        so that, through the inverting second stage, vo = -A*(iin-vrefp).  Two stages
        because the packet is Cref*(V(iin) - Vnsh): a one-stage gain of ~40 lets V(iin)
        follow vo by ~4 mV and bends the count by >1% over the range."""
        return ota.miller("iin", "vrefp", "vo", "ibias", self.ota_in, self.ota_load,
                          self.ota_tail, self.ccomp, second=self.ota_second,
                          stage2_units=self.ota_stage2_units, sink=self.ota_sink,
                          sink_units=self.ota_sink_units) + \
            self.vrefp_cap.instance("CVR", "vss", "vrefp", "vss", "vss")

    def _comparator(self) -> list[str]:
        """StrongARM latch evaluating in phi1 and NAND SR latch (cells/comparator.py):
        cmp_on falls when vrefp > vo, which sets q (bit = 1)."""
        return comparator.strongarm_sr("vrefp", "vo", "ph1", pair=self.cmp_in)

    def _feedback(self) -> list[str]:
        l = logic.nand("FB", ("ph2", "q"), "g2b")
        l += logic.inv("OB0", "q", "bitb")
        l += logic.inv("OB1", "bitb", "bit")
        l += self.switch.instance("S1", "p", "ph1", "vnsh", "vss")
        # S2's nwell (the body of S2A/S2B/SP) on vrefp, the guard ring's net: the fault
        # "the well on vss" is planted by tests/test_modulator.py on a copy of this netlist
        l += self.s2_iin.instance("S2A", "iin", "g2b", "m2", "vrefp")
        l += self.s2_p.instance("S2B", "m2", "g2b", "p", "vrefp")
        # spg = NAND(ph2b, g2b): SP turns off on ph2b's fall, before ph2 (and g2b) can
        # close S2, and on again only after g2b has opened S2: m2 never joins p to vrefp
        l += logic.nand("SPN", ("ph2b", "g2b"), "spg")
        l += self.park.instance("SP", "m2", "spg", "vrefp", "vrefp")
        l += self.cref.instance("CREF", "p", "vss")
        l += self.cint.instance("CINT", "iin", "vo")
        return l

    def body(self) -> list[str]:
        return [f"* Cint {self.cint.c_f * 1e15:.1f} fF, Cref {self.cref.c_f * 1e15:.1f} fF "
                f"(MIM nominal); full scale {self.full_scale_a * 1e9:.3g} nA",
                *self._clockgen(), *self._ota(), *self._comparator(), *self._feedback()]


def from_params(p: TileParams) -> Modulator:
    return Modulator(cint_f=p.cint_f, cref_f=p.cref_f, vref_v=p.vref_v, fclk_hz=p.fclk_hz,
                     shift_v=p.shift_v)
