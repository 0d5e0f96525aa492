"""Incremental second-order current-input charge-balancing modulator (release 3, issue 14):
a cascade (MASH 1-1) of two first-order charge-balancing loops, both reset at the start of
each conversion, decimated by a cascade of integrators on the first stage's bits minus K
times the second stage's count (decimator.py / hdl/decimator.v).

Topology (all devices sky130 LVT at VDD = 1.2 V, L >= 0.35 um; no ideal element):

  stage 1 = the first-order modulator's input, unchanged (cells/packet.py: issue 17's
  guarded packet path, the same lines the modulator draws):

  iin ──┬── Cint1 (4 u MIM) ──┬── vo1 ──────────────┐     u: one 45 fF MIM unit
        ├── (-) OTA1 (+) vrefp│                     │     (Cref's unit, as the modulator)
        ├── packet 1: S2A/S2B/SP T-switch, S1, Cref (2 u) on p     comparator 1 (vo1 < vrefp)
        └── reset 1: RA (0.42/2) ── mr1 ── RB ── vo1, RP parks mr1 at vrefp (T-switch)
                                                    │
  stage 2 (its input is stage 1's residue, sampled) │ phi1: st -> vnsh, sb -> vrefp
             st ── Cs2 (1 u) ── sb                  │ phi2: st -> vo1 (TG), sb -> iin2 (TG)
  iin2 ──┬── Cint2 (4 u) ── vo2                     ┘
         ├── (-) OTA2 (+) vrefp         iin2 gains Cs2*(vo1 - Vnsh) per clock
         ├── packet 2: the same packet path, Cr2 (2 u) on p2       comparator 2 (vo2 < vrefp)
         └── reset 2: the same T-switch on iin2-vo2
  guard: the modulator's: an n+ tap ring in its nwell ring on vrefp around iin.

  Clock k: both comparators decide at phi1's start (d1 from vo1, d2 from vo2); in phi2
  packet 1 leaves iin on d1, packet 2 leaves iin2 on d2, and Cs2, precharged to
  Vnsh - V(vrefp) in phi1, follows vo1 with its bottom plate on iin2, so iin2 gains
  Cs2*(vo1 - Vnsh) with vo1 read at phi2's end (after packet 1: no switch touches vo1
  when comparator 1 decides, and nothing reaches iin2 in phi1, when comparator 2 decides).
  In units of Q = Cref*Vref, with x1, x2 the charge on each integrator:

    x1[k+1] = x1[k] + u - d1[k]                          (u = Iin/(Q fclk))
    x2[k+1] = x2[k] + g0 - a*x1[k+1] - b*d2[k]           a = Cs2/Cint1, b = Q2/Q,
                                                          g0 = Cs2*(V(vo1 at x1=0) - Vnsh)/Q
  summed over M clocks (x1[0] = u/4: the reset opens a quarter clock before the first
  decision):  u*(M(M+1)/2 + M/4) = D + M*g0/a - x2[M]/a,   D = S2 - K*C2,  K = b/a
  with S2 = sum_k sum_{j<=k} d1[j] (a cascade of two integrators on bit1) and C2 = sum d2.
  M*g0/a is an offset (the zero-input conversion removes it), the denominator a gain (the
  one-point calibration), and x2[M]/a, which the loop holds inside one stage-2 packet
  (b/a = K counts), is the quantisation: K/(M^2/2) of full scale peak to peak.
  K = Q2*Cint1/(Q*Cs2) = 4 drawn (Cr2 = Cref, Cint1 = 4 Cs2).

  Why a cascade and not one loop (CIFB/CIFF): 10 pA is u = 0.0033, the very edge of a
  single-bit loop's input range.  A single second-order loop with a unipolar DAC
  (x2 += a*x1 - b*d, bit on x2) holds x2 only within about a/(2u) there: at u = 0.0033,
  M = 1024 its end state reaches 150 counts (0.9 pA, 9 % of 10 pA; derive.py's loop
  study), so M would have to grow as 1/u.  An offset packet to move 10 pA away from the
  edge costs kT/C noise every clock (37 fA rms at 10 pA over 1024 clocks: more than the
  input's own shot noise).  In the cascade each stage is a first-order charge-balancing
  loop, stable and bounded for every input from 0 to full scale, and stage 2's input
  Cs2*(vo1 - Vnsh) stays inside 0.22 .. 0.73 of its packet for every x1 the first
  stage can hold.  The price is the digital K matching the analog b/a; its error is
  held by the Monte Carlo of the capacitor ratios (mc incremental2).

  Stage 2 needs no femtoampere care: its own errors (injection, leakage, OTA gain)
  reach the reading divided by a*M/2 (derive.py).  Its switches are plain (TG on st/sb,
  NMOS to vnsh); stage 1 keeps every junction and channel on iin at vrefp (the reset's RA
  is a second S2A: drain p+ in the nwell at vrefp, L = 2 um, its middle node parked).

  Sizes, each from a measured number (tt 27 C, transistor level, `bench incremental2`):
  * OTA1 takes 4 of the 5 shares of ibias (100 nA: tail 160 nA) and Cc = 150 fF.  With
    Cs2 on vo1 the two OTAs rang: at 2 x 50 nA and 100 fF, iin still moved +/-10 mV at
    phi2's end and the per-clock packet fit scattered 1.4 fC; 300 fF settled it (0.03 mV)
    but the virtual ground lags the input's ramp by I*Cc/(Cint1*gm1): V(iin) rose 4 mV
    from 100 pA to 2.5 nA and packet 1 with it, +1.3 % (a bow the one-point calibration
    cannot remove).  At 4:1 and 150 fF: settled, and packet 1 28.30 -> 28.38 fC over
    100 pA .. 2.5 nA (fit: r_lag 0.29..0.52 MOhm at tt/ss/ff; hand analysis 0.35).
    Power 0.65..0.68 uW (tt/ss/ff 27 C, ibias source included).
  * OTA2: the pre-issue-17 2/1 pair and 1/2 loads (its offset moves stage 2's threshold
    only); OTA1 keeps the modulator's offset-sized 8/4 pair and 1/8 loads.
  * The run latch: with the packets gated by rstb alone, a '1' that comparator 1 latched
    during the reset fired a packet in the quarter clock before the first decision (vo1
    at that decision 0.84 V instead of 0.70 V).
  * Comparator 1's vo1-side input device is twice as wide (CMP1_INM): it decides '1' only
    25..29 mV below vrefp (fitted thresholds 0.671..0.675 V, tt/ss/ff), so at zero input
    it does not fire (measured at tt: no '1' in 24- and 40-clock zero-input conversions)
    and the K trim's forced packet is an extra one.
  * K trim (pin kcal): the analog b/a is not the drawn 4: 3.92 (tt), 3.93 (ss), 3.77 (ff)
    in the schematic (OTA offsets move the packets' top level, the TGs' charge moves Cs2:
    fitted 46..49 fF for 44.9 drawn), and the first extraction put 46 fF of wiring on p2.
    The cascade's leakage costs ~0.3 % of a 10 pA reading per % of K error (behavioural
    loop), so the decimator's K is fixed point (1/64 steps) and trimmed on the block from
    zero-input conversions with and without one forced packet (behavioural.k_trim).
  * Cint2 = Cint1 = 4 units: vo2's excursion stays under the swing row (0.22..0.29 V over
    0..2.5 nA at tt/ss/ff); at half its units (the planted fault below) it grows 1.36x on
    the extraction (217 -> 294 mV at 1 nA and 2.5 nA), still under the row: LVS catches it.

  Measured (bench incremental2 --short, 24-clock conversions at tt/ss/ff 27 C): the
  behavioural loop fitted per corner reproduces the transistor-level D within 3 counts
  (K = 4) at every point; the Verilog decimator reads every transient's bitstreams bit
  for bit as decimator.py; 3.5 nA saturates stage 1 (bit1 = 1 on every clock after the
  first); the spec procedure at M = 1024 reads 0.27 / 0.33 / 0.24 % (tt/ss/ff, seed 1,
  K trimmed) and M = 1024 is the smallest that holds 0.5 % over three seeds at every
  corner (tt and ss 512).  The chunk length of the fit moves the figure 0.22..0.48 %
  (r_lag is the least determined parameter of short conversions).  -20 and 85 C (tt, ss,
  ff): agreement within 3 counts, power 0.79 uW at ff 85 C, swing 0.33 V at ff 85 C.

  Sign-off (`signoff incremental2`): DRC zero on the three checkers, LVS unique with
  properties, 13 pins and 138 junction totals, C and R+C extraction, the guard ring and
  the wells on vrefp.  On the C extraction the full scale reads 3.09 nA and the swing
  0.31 V, but OTA1's loop rings through phi2 (iin -31..+89 mV after the Cs2 step, -3 mV
  at phi2's end, against +/-8 and 1.3 mV on the schematic) and packet 1 grows 0.72 %
  from 1 nA to 2.5 nA (0.29 % on the schematic): the nonlinearity reads 0.99 % there,
  open in spec/open.toml with the Cc/bias variants measured.  Planted fault (two of
  Cint2's four plates removed from a copy of the GDS, tests/test_incremental2.py): LVS
  fails (186 of 188 devices, 2 property errors); the swing row does not catch it (vo2
  294 mV against 217 mV on the good block at 1 nA and 2.5 nA, 24 clocks; the row's
  figure, the larger of vo1's and vo2's, 0.294 V against 0.276 V; its limit 350 mV).

  The kit's R/C corners (issue 21).  The block has no resistor: only its MIMs move, one
  4.59 um unit 38.41 fF at ll/hl and 52.13 fF at hh/lh against 44.94 fF at tt (the kit's
  area capacitance and edge growth, tech.mim_c_f).  Every ratio of like units (a, b, K)
  stays; the packets, and with them the full scale, move with the unit.  Measured
  (`bench incremental2 --short`, 24 clocks, 27 C, the top point moved with the MIM to
  2.14 / 2.90 nA, the fit on the corner's own Cint1/Cint2), ll / hh: full scale 2.439 /
  3.258 nA, 0.861 / 1.150 of tt's 2.833 against the kit's 0.855 / 1.160 (S2A's ~1.3 fC
  of channel charge does not scale), ll below the row's 2.7 nA (open); analog b/a 3.93 /
  3.94 (tt 3.93); nonlinearity 0.34 / 0.44 %; clocks 1024 / 2048 (hh open: 0.54 % at
  M = 1024 over three seeds); swing 0.26 / 0.27 V; power 667 / 668 nW.  On the C
  extraction (`signoff incremental2 --short`, 1 nA and the top point) the full scale is
  2.707 / 3.516 nA (hh open): the packet node's ~9 fF of wiring does not move.

Pins (order of `pins`):
  vdd, vss   supply 1.2 V, ground
  vnsh       the shift level (0.4 V), sinks both stages' packets
  vrefp      V(vnsh) + Vref (0.7 V): both OTAs' reference, the wells and the guard ring
  ibias      OTA bias, current into the pin; the two OTAs' diodes share it (50 nA: 25 nA
             each, the modulator's bias per OTA)
  clk        clock, fclk (100 kHz): phi1 while low, phi2 while high
  rst        conversion reset, active high: both integrators shorted, packets held off;
             opened during phi2 a quarter clock before the first counted decision
  kcal       K trim, active high: while high, packet 1 fires whatever comparator 1 decided
             (bit1 still shows the decision).  One forced packet in the first clock of a
             zero-input conversion moves x1 by -1 for the rest of it: stage 2 counts
             M/K more, so K = M / (C2(forced) - C2(zero)) (behavioural.k_trim); low in use
  iin        the current input (integrator 1's node, at V(vrefp) + Vos)
  vo1, vo2   the integrators' outputs (observation)
  bit1, bit2 the two bitstreams, valid while clk is high (the decimator reads them there)
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...cells import clockgen, comparator, logic, ota, packet
from ...devices import Mim, Mos
from ...params import TileParams, param
from ..modulator.block import Modulator

_MOD = Modulator()
# transmission-gate halves of stage 2's sampling switches (not on a femtoampere node):
# NMOS 0.42/0.35; PMOS at L = 1 um (an off pfet_01v8_lvt at L = 0.35 um leaks up to
# 121 nA at fs: cells/logic.py)
TG_N = Mos("nfet_01v8_lvt", 0.42, 0.35)
TG_P = Mos("pfet_01v8_lvt", 0.84, 1.0)
# OTA2 needs no offset sizing (its offset moves stage 2's threshold, which the loop
# absorbs; the modulator's 8/4 pair and 1/8 loads are for the femtoampere floor G*Vos on
# iin): the pre-issue-17 sizes, 2/1 pair and 1/2 loads
OTA2_IN = Mos("nfet_01v8_lvt", 2.0, 1.0)
# OTA1: the sizes this block was designed and measured with (the modulator's before issue
# 17's offset study: 8/4 pair, 1/8 loads, M5 2 x 1/2).  The study's OTA (pair 2 x 4/8,
# loads 2.3/18.4, M5 6 x 0.5/4, phase margin from six second-stage units) was not
# measured in this loop: with the modulator's new units and this OTA's two second-stage
# units the loop lost its margin and the K trim's fit broke (merge, 2026-12-16).
OTA1_IN = Mos("nfet_01v8_lvt", 8.0, 4.0)
OTA1_LOAD = Mos("pfet_01v8_lvt", 1.0, 8.0)
OTA1_SECOND = Mos("pfet_01v8_lvt", 1.0, 2.0)
CMP1_INM = Mos("nfet_01v8_lvt", 0.84, 0.35)
OTA2_LOAD = Mos("pfet_01v8_lvt", 1.0, 2.0)


@dataclass(frozen=True)
class Incremental2(Block):
    cref_f: float = param(100e-15, 'packet capacitor of both stages, silicon value (drawn: less cref_wiring_f)', 'F', 1e-14, 2e-12)
    cref_wiring_f: float = param(10e-15, "wiring on the packet node taken off the drawn Cref (the modulator's)", 'F', 0.0, 50e-15)
    cint1_units: int = param(4, 'integrator 1 capacitor, in Cref MIM units (45 fF)', '', 1, 16)
    cs2_units: int = param(1, 'stage-2 sampling capacitor Cs2, in MIM units: a = Cs2/Cint1', '', 1, 8)
    cr2_units: int = param(2, 'stage-2 packet capacitor Cr2, in MIM units: b = Q2/Q', '', 1, 8)
    cint2_units: int = param(4, 'integrator 2 capacitor, in MIM units (sets vo2 swing only)', '', 1, 16)
    vref_v: float = param(0.3, 'reference swing V(vrefp) - V(vnsh)', 'V', 0.05, 0.8)
    fclk_hz: float = param(100e3, 'clock', 'Hz', 1000.0, 10000000.0)
    shift_v: float = param(0.4, 'Vnsh the switches are shifted by', 'V', 0.1, 0.6)
    ibias_a: float = param(100e-9, 'OTA bias into the ibias pin (two OTA diodes: 50 nA each)', 'A')
    cc_f: float = param(150e-15, 'OTA Miller compensation (MIM), each OTA', 'F')
    # OTA1's gm sets the packet's slope error (derive.inc2_nonlinearity): 4 of the 5 shares
    # of ibias.  (3 was measured first; its w = 3 um tail units drew 20 met1.4 errors in
    # the generator's unit; w = 2 and 4 are clean.)
    ota1_units: int = param(4, "OTA1's share of ibias: its bias, tail and second-stage devices are this many times OTA2's width", '', 1, 8)
    m_clocks: int = param(1024, 'clocks per conversion M (the decimator; not drawn)', '', 16, 65536, hardware=False)
    k_frac_bits: int = param(6, "fraction bits of the decimator's K (fixed point: K_Q = K * 2^bits)", '', 0, 12, hardware=False)

    name: ClassVar[str] = "incremental2"
    directions: ClassVar[dict[str, str]] = {
        "vnsh": "INPUT", "vrefp": "INPUT", "ibias": "INPUT", "clk": "INPUT", "rst": "INPUT",
        "kcal": "INPUT",
        "iin": "INPUT", "vo1": "OUTPUT", "vo2": "OUTPUT", "bit1": "OUTPUT", "bit2": "OUTPUT"}

    @property
    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "vnsh", "vrefp", "ibias", "clk", "rst", "kcal", "iin", "vo1",
                "vo2", "bit1", "bit2")

    # --- capacitors (one MIM unit: the drawn Cref's) -----------------------------------
    @property
    def cref(self) -> Mim:
        return Mim.for_capacitance(self.cref_f - self.cref_wiring_f)

    def _units(self, n: int) -> Mim:
        u = self.cref
        return Mim(u.w, u.l, n)

    @property
    def unit_f(self) -> float:
        return self.cref.c_f / self.cref.m

    @property
    def cint1(self) -> Mim:
        return self._units(self.cint1_units)

    @property
    def cs2(self) -> Mim:
        return self._units(self.cs2_units)

    @property
    def cr2(self) -> Mim:
        return self._units(self.cr2_units)

    @property
    def cint2(self) -> Mim:
        return self._units(self.cint2_units)

    @property
    def ccomp(self) -> Mim:
        return Mim.for_capacitance(self.cc_f)

    @property
    def k_digital(self) -> int:
        """K = b/a = Q2*Cint1/(Q*Cs2) as drawn (Q2/Q = Cr2/Cref): the decimator's weight."""
        k = self.cr2.c_f * self.cint1.c_f / (self.cref.c_f * self.cs2.c_f)
        if abs(k - round(k)) > 1e-9:
            raise ValueError(f"K = {k}: the capacitor units must give an integer b/a")
        return round(k)

    @property
    def k_q(self) -> int:
        """The decimator's K in fixed point, K * 2^k_frac_bits (hdl/decimator.v K_Q)."""
        return self.k_digital << self.k_frac_bits

    @property
    def full_scale_a(self) -> float:
        """Cref*Vref*fclk (silicon: the drawn MIM plus the packet node's wiring)."""
        return self.cref_f * self.vref_v * self.fclk_hz

    @property
    def full_scale_drawn_a(self) -> float:
        return self.cref.c_f * self.vref_v * self.fclk_hz

    @property
    def iin_devices(self) -> dict[str, str]:
        return {"XS2A": "drain (p+ in the nwell at vrefp)", "XRA": "drain (p+ in the nwell at vrefp)",
                "XOTA_M1": "gate",
                **{n.split()[0]: "capm plate" for n in self.cint1.instance("CINT", "iin", "vo1")}}

    def layout_hints(self):
        from ...layout.blockgen import LayoutHints
        # the modulator's guarded input: iin, its devices and Cint1/Cref inside an n+ tap
        # ring in an nwell ring on vrefp; p, m2 (packet 1) and mr1 (reset 1's middle) in
        # the zone.  Cs2 with Cr2, Cint2 by itself (two halves), the two Miller caps.
        return LayoutHints(guard=("iin", "vrefp"), guard_kind="ntap",
                           mim_pairs=(("CINT", "CREF"), ("CS2", "P2CREF"), ("CC", "CC2")),
                           zone_nets=("p", "m2", "mr1"))

    # --- sections ----------------------------------------------------------------------
    def _stage(self, k: int) -> list[str]:
        """One charge-balancing stage: OTA, comparator, packet, integrator cap, reset."""
        m = _MOD
        node, vo, q = ("iin", "vo1", "q1") if k == 1 else ("iin2", "vo2", "q2")
        pre = "" if k == 1 else "P2"
        u = self.ota1_units if k == 1 else 1
        wide = lambda d: Mos(d.model, round(d.w * u, 2), d.l)   # noqa: E731
        pair, load = (OTA1_IN, OTA1_LOAD) if k == 1 else (OTA2_IN, OTA2_LOAD)
        l = ota.miller(node, "vrefp", vo, "ibias", pair, load, wide(m.ota_tail),
                       self.ccomp, prefix="OTA" if k == 1 else "OTB",
                       cc_name="CC" if k == 1 else "CC2", second=wide(OTA1_SECOND))
        # comparator 1's vo1 side is twice as wide: it decides '1' only once vo1 is ~20 mV
        # below vrefp, so at zero input (x1 = 0 at the reset level) its first decision is
        # '0' whatever the offsets, and the K trim's forced packet is always an extra one
        l += comparator.strongarm_sr("vrefp", vo, "ph1", q=q, qb=f"qb{k}", pair=m.cmp_in,
                                     prefix="" if k == 1 else "C2",
                                     pair_inm=CMP1_INM if k == 1 else None)
        if k == 1:
            # K trim: kcal forces packet 1 whatever comparator 1 decided (q1f = q1 OR kcal)
            l += logic.inv("KCI", "kcal", "kcalb")
            l += logic.nand("KCF", ("qb1", "kcalb"), "q1f")
        l += packet.packet(node, "q1f" if k == 1 else q, self.cref if k == 1 else self.cr2,
                           m.switch, m.s2_iin, m.s2_p, m.park, prefix=pre, enable="run")
        l += (self.cint1 if k == 1 else self.cint2).instance("CINT" if k == 1 else "CINT2",
                                                             node, vo)
        r = "R" if k == 1 else "R2"
        l += packet.tswitch(node, vo, "rstb", "rst", f"mr{k}", m.s2_iin, m.s2_p, m.park,
                            f"{r}A", f"{r}B", f"{r}P")
        l += logic.inv(f"O{k}B0", q, f"bit{k}b")
        l += logic.inv(f"O{k}B1", f"bit{k}b", f"bit{k}")
        return l

    def _sampler(self) -> list[str]:
        """Cs2: phi1 st -> vnsh (NMOS), sb -> vrefp (TG); phi2 st -> vo1, sb -> iin2 (TGs)."""
        l = TG_N.instance("SS1", "st", "ph1", "vnsh", "vss")
        l += TG_N.instance("SB1N", "sb", "ph1", "vrefp", "vss")
        l += TG_P.instance("SB1P", "sb", "ph1b", "vrefp", "vdd")
        l += TG_N.instance("ST2N", "st", "ph2", "vo1", "vss")
        l += TG_P.instance("ST2P", "st", "ph2b", "vo1", "vdd")
        l += TG_N.instance("SB2N", "sb", "ph2", "iin2", "vss")
        l += TG_P.instance("SB2P", "sb", "ph2b", "iin2", "vdd")
        # capm plate on sb (the virtual-ground side), met3 plate on the driven st
        l += self.cs2.instance("CS2", "sb", "st")
        return l

    def _run_latch(self) -> list[str]:
        """run = rstb latched in phi1 (NAND D-latch, transparent while ph1 is high): the
        packets start only in the phi2 after the first counted decision.  Gated by rstb
        alone, a '1' the comparator latched during the reset fired a packet in the quarter
        clock between the reset's opening and the first decision (measured: vo1 at that
        decision 0.84 V instead of 0.70 V at tt 27 C)."""
        l = logic.nand("RUNS", ("rstb", "ph1"), "run_sn")
        l += logic.nand("RUNR", ("rst", "ph1"), "run_rn")
        l += logic.nand("RUNQ", ("run_sn", "runb"), "run")
        l += logic.nand("RUNB", ("run_rn", "run"), "runb")
        return l

    def body(self) -> list[str]:
        return [f"* Cint1 {self.cint1.c_f * 1e15:.1f} fF, Cref {self.cref.c_f * 1e15:.1f} fF, "
                f"Cs2 {self.cs2.c_f * 1e15:.1f} fF, Cr2 {self.cr2.c_f * 1e15:.1f} fF, Cint2 "
                f"{self.cint2.c_f * 1e15:.1f} fF (MIM nominal); K = {self.k_digital}",
                *clockgen.nonoverlap("clk"), *logic.inv("RI", "rst", "rstb"),
                *self._run_latch(),
                *self._stage(1), *self._sampler(), *self._stage(2)]


def from_params(p: TileParams) -> Incremental2:
    return Incremental2(cref_f=p.cref_f, vref_v=p.vref_v, fclk_hz=p.fclk_hz, shift_v=p.shift_v)
