"""Inversion-level specific-current extractor (brief block 1; paper Sec. 2, Eq. 1-5).

The loop makes the reference device M3 run at a fixed forward inversion level,
i_f3 = I3/I_S3, set only by size and current ratios; every current it hands out is
then a fixed multiple of the specific current I_S = (W/L) n mu Cox phi_t^2 / 2 and
follows process and temperature the way the tile's weak-inversion devices do.

Topology (sky130 LVT, VDD = 1.2 V, L >= 0.35 um everywhere)::

    vdd ─┬──────────┬──────────┬───────────┬────────────┐
        MP1        MP2 (diode) MP3 (x a3)  MPO (x ao)   (PMOS mirror, gate pbias)
         │ng1       │pbias      │ng3        └── iref ─> splitter iin
        M1 diode   M2 (x K)    M3 diode (reference device, i_f = 16)
         │        gate ng1      │
        vss         └─── x ─────┤
                               M4 (gate ng3, triode)
                                │
                               vss

  * weak-inversion branches (I1 = I2, M1 = m1_units, M2 = k_units, i_f < 0.1): M1 and
    M2 share gate and bulk, so in weak inversion V(x) = phi_t ln(K I1/I2), K = M2/M1
    (EKV, source-referred: the body effect cancels).  The paper's Fig. 3 names its
    branches weak/moderate/strong; here the moderate-to-strong device is M3 and M4
    runs in triode, the two weak-inversion devices set the PTAT voltage.
  * strong/moderate branch (I3 = a3 I2, M3 over M4): M3 and M4 share their gate, so the
    channel density at x is one number: i_r4 = i_f3.  With M4 = alpha M3 carrying
    I2 + I3, i_f4 = i_f3 (1 + (1 + 1/a3)/alpha), and
        V(x)/phi_t = h(i_f4) - h(i_f3)          (paper Eq. 2, ACM h of Eq. 4).
    Equating the two V(x) fixes i_f3.  alpha = 1, a3 = 10: the ACM numbers need
    ln(K) = 2.2 (K = 9); the BSIM4 kit model puts M3 at the paper's i_f3 = 16.0 (tt,
    27 C) with K = 8 (measured in-circuit from gm and gmbs, see extractor_op.sp;
    14.1..18.4 over corners and -20..85 C, since the kit device is not exactly ACM).

Start-up: the loop also balances with no current at all (pbias at vdd, ng* at vss).
An inverter senses it: three long PMOS in series (MSP1-3, gates on ng3) pull node su up
while ng3 is low, the sense NMOS MSN (copies of M1, gate nbias) pulls it down once the
loop runs; su drives the kicker MSK that pulls pbias down.  In operation su sits at a
few mV (MSK off) and the pull-up stack draws 0.1..12 nA (ss -20 C .. ff 85 C; it is
not on the signal path, only supply current).  The bench proves start-up from the
all-zero state (VDD ramp) at every corner and temperature, a test from the parked
zero-current state, and that without the start-up that state stays
(extractor_startup.sp, `startup=False`).

IREF.  The splitter's taps are IREF/10^w, w = 0..7.  IREF = 100 nA (nominal) gives
100 nA, 10 nA, 1 nA, 100 pA, 10 pA, 1 pA, 100 fA, 10 fA: three taps (1 nA, 100 pA,
10 pA) inside the modulator's calibrated range (10 pA .. 3 nA), so a one-point
calibration can use any of them; 1 pA, 100 fA and 10 fA probe the sub-pA range down to
the leakage floor (<= 100 fA at 27 C), and taps >= 10x the floor still give the ratio
row five steps.  With 10 nA the last taps (1 fA, 10 fA) would sit under the floor
and only two taps would reach the modulator's range; with 1 uA the extractor alone
would burn 2.4 uW of the 5 uW tile budget.  100 nA costs I1 + I2 + I3 + IREF + start-up
~ 0.24 uA, 0.28 uW at 1.2 V (tt 27 C), under 6 % of the budget.  Over corners and
-20..85 C it moves with I_S (mu Cox phi_t^2): 84..121 nA, spread 1.45 (bench
extractor); mismatch (mc extractor) adds about 10 % sigma.

Pins (order of `pins`):
  vdd    supply, 1.2 V
  vss    ground
  iref   output: IREF ~ 100 nA sourced out of the pin (PMOS drain; compliance 0..~0.9 V)
  pbias  PMOS mirror gate: a PMOS unit (pmos_unit, source vdd) copies I2 ~ 11 nA
  nbias  NMOS mirror gate (ng1): an NMOS unit (nmos_unit, source vss) copies I1/2 ~ 5.6 nA
         (M1 is m1_units = 2 units)
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from ...block import Block
from ...devices import Mos
from ...params import TileParams, param


@dataclass(frozen=True)
class Extractor(Block):
    name: ClassVar[str] = "extractor"
    directions: ClassVar[dict[str, str]] = {"iref": "OUTPUT", "pbias": "OUTPUT", "nbias": "OUTPUT"}

    # PMOS mirror unit: one unit carries I2 (~11 nA).  Long and narrow (W/L = 1/32)
    # so it runs in moderate inversion: lower gm/ID, less current error per mV of
    # mismatch than a wide unit in weak inversion (MC sigma 16 % -> 11 %).
    pmos_unit: Mos = param(Mos("pfet_01v8_lvt", 0.5, 16.0), 'PMOS mirror unit (one carries I2 ~11 nA); W/L 1/32, moderate inversion', 'device')
    nmos_unit: Mos = param(Mos("nfet_01v8_lvt", 2.0, 4.0), 'NMOS unit of the weak-inversion pair (i_f < 0.1)', 'device')
    # channel density at x holds for both.  W/L = 1/20: I3 ~ 110 nA at i_f = 16.
    ref_unit: Mos = param(Mos("nfet_01v8_lvt", 1.0, 20.0), 'reference device M3 and its triode partner M4 (same L)', 'device')
    m1_units: int = param(2, 'units of M1 in the weak-inversion pair', '', 1, 64)
    k_units: int = param(16, 'units of M2 (M2/M1 = K sets V(x) = phi_t ln K)', '', 2, 64)
    alpha_units: int = param(1, 'M4 / M3 units (triode partner)', '', 1, 64)
    a3_units: int = param(10, 'I3 / I2 (MP3 / MP2)', '', 1, 64)
    iref_units: int = param(9, 'IREF / I2 (MPO / MP2): ~100 nA', '', 1, 64)
    startup: bool = param(True, 'draw the start-up circuit', '')
    # M1, gate nbias) must out-sink them once the loop runs.
    su_pull: Mos = param(Mos("pfet_01v8_lvt", 0.42, 20.0), 'start-up pull-up PMOS (three in series)', 'device')
    su_sense_units: int = param(4, 'start-up sense NMOS units (copies of M1)', '', 1, 64)
    su_kick: Mos = param(Mos("nfet_01v8_lvt", 0.42, 1.0), 'start-up kicker NMOS on pbias', 'device')

    def __post_init__(self) -> None:
        for n in ("m1_units", "k_units", "alpha_units", "a3_units", "iref_units"):
            v = getattr(self, n)
            if not isinstance(v, int) or isinstance(v, bool) or not 1 <= v <= 64:
                raise ValueError(f"Extractor {n}={v!r}: expected an integer 1..64")
        if self.k_units < 2 * self.m1_units:
            raise ValueError("Extractor k_units must be >= 2 m1_units: V(x) = phi_t ln K "
                             "must be well above 0")

    @property
    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "iref", "pbias", "nbias")

    def body(self) -> list[str]:
        p, n, r = self.pmos_unit, self.nmos_unit, self.ref_unit
        lines = ["* PMOS mirror: MP2 diode (I2), MP1 (I1 = I2), MP3 (I3), MPO (IREF)"]
        lines += p.instance("MP1", "nbias", "pbias", "vdd", "vdd")
        lines += p.instance("MP2", "pbias", "pbias", "vdd", "vdd")
        lines += p.scaled(self.a3_units).instance("MP3", "ng3", "pbias", "vdd", "vdd")
        lines += p.scaled(self.iref_units).instance("MPO", "iref", "pbias", "vdd", "vdd")
        lines += ["* weak-inversion pair: V(x) = phi_t ln(K)"]
        lines += n.scaled(self.m1_units).instance("M1", "nbias", "nbias", "vss", "vss")
        lines += n.scaled(self.k_units).instance("M2", "pbias", "nbias", "x", "vss")
        lines += ["* reference device M3 (i_f = 16) over its triode partner M4"]
        lines += r.instance("M3", "ng3", "ng3", "x", "vss")
        lines += r.scaled(self.alpha_units).instance("M4", "x", "ng3", "vss", "vss")
        if self.startup:
            lines += ["* start-up: inverter (input ng3 on the PMOS, nbias on the NMOS) drives",
                      "* the kicker MSK that pulls pbias down while the loop carries no current"]
            lines += self.su_pull.instance("MSP1", "su1", "ng3", "vdd", "vdd")
            lines += self.su_pull.instance("MSP2", "su2", "ng3", "su1", "vdd")
            lines += self.su_pull.instance("MSP3", "su", "ng3", "su2", "vdd")
            lines += self.nmos_unit.scaled(self.su_sense_units).instance(
                "MSN", "su", "nbias", "vss", "vss")
            lines += self.su_kick.instance("MSK", "pbias", "su", "vss", "vss")
        return lines


def from_params(p: TileParams) -> Extractor:
    # The extractor's sizes do not depend on the tile options; VDD is checked by the
    # bench (1.2 V nominal), the rest of TileParams does not reach this block.
    return Extractor()
