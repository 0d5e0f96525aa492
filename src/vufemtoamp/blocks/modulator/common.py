"""What every modulator bench shares: the decks beside this package, simulator options,
the bench's bias sources and the job helpers."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ... import results, tech
from ...sim import runner
from .block import Modulator

HERE = Path(__file__).parent
DECK = {k: HERE / f"{k}.sp" for k in
        ("tran", "floor", "ramp", "noise_ac", "noise_tran", "post_floor", "post_ramp",
          "post_tran")}

# Switching transients: gmin stays at 1e-18 (nothing may mask a femtoamp), the
# tolerances are relaxed so a clock edge costs tens rather than hundreds of steps
# (checked: vo agrees with reltol 1e-4 to 0.4 mV, a fixed offset that does not build up).
TRAN_OPTS = runner.SimOptions(reltol=1e-3, abstol=1e-15, chgtol=1e-17)
# Static and quiet analyses (floor op, ramp, noise) keep the strict defaults.
STATIC_OPTS = runner.SimOptions()

Q_E = 1.602176634e-19
# The quiet benches (input-open ramp, noise ramp) release the bench reset over 1 us, as the
# tile's ramp does: released over 1 ns, the breakpoint forced ~0.1 ns steps on a circuit
# at rest, whose round-off at chgtol 1e-20 then failed the truncation-error test step after
# step -- "Timestep too small" on the post ramp (tt 27 C) in 2 of 24 orders of the
# modulator's C extraction and once in the project's CI; over 1 us, 0 of 96 (the ramp is
# read from 2 ms on, so its figure does not move: tests/test_extraction_order.py).
QUIET_RELEASE_S = 1e-6
QUIET_RESET_S = 20e-6  # the quiet benches hold the bench reset closed until here


def quiet_reset() -> dict[str, float]:
    """The quiet benches' rst PWL: held to QUIET_RESET_S, open QUIET_RELEASE_S later."""
    return dict(treset=QUIET_RESET_S, treset_off=QUIET_RESET_S + QUIET_RELEASE_S)
T_RESET_CYCLES = 2     # bench integrator reset held for the first two clocks
SKIP_CYCLES = 1        # one settling clock after the reset before counting
# Conversions that measure the packet (the fits, the full scale, the tile's packet line):
# the tile is not at its periodic steady state when the reset opens -- V(iin), i.e. vrefp
# + Vos, still crept 1.5 mV over the next 6 clocks at sf -20 C, and the first packets
# read 2.3 % .. 0.3 % small (issue 32: a packet line 0.30 %/nA counted from clock 3,
# 0.08 .. 0.10 %/nA from clock 13 on, tile, sf -20 C) -- so they count after these.
SETTLE_CYCLES = 6
# The reset opens this fraction of a clock BEFORE the end of the reset clocks: opened at
# the falling clock edge itself (the comparator's decision edge) it left the first
# decision on vo's reset level, so any round-off change (KLU, trtol) flipped it and the
# whole count moved by one (measured: tile full-scale bench, tt 27 C, 15 -> 14).  A
# quarter clock of integration puts vo on one side before the first decision.
RESET_EARLY = 0.25


# The charge balance's sampling instant (issue 32): vo and V(iin) are read at the end of
# phi1, just before the clock rises, a fraction SAMPLE_AT of the clock after its falling
# edge.  Read at the end of phi2, a window that ended on a packet clock had not yet seen
# that packet's S2 open -- S2A's channel charge (~2 fC, L = 2 um) splits between iin and m2
# only then -- while its count had; one that began there counted the split of a packet
# before it: +/-1 fC over a 6-packet window, a packet 0.13..0.5 % off depending on where
# the window's ends fell (tile, tt 27 C, 16 clocks at 1 nA: 28.20 / 28.27 / 28.21 fC in
# three windows read at the end of phi2, 28.202 / 28.202 read at the end of phi1).
SAMPLE_AT = 0.48
# the transient runs this far past the last counted clock's start (its end of phi1)
TAIL = 0.55


def conversion_times(T: float, cycles: int, skip: int = SKIP_CYCLES) -> dict[str, float]:
    """t0: the first counted clock (after the reset and `skip` settling clocks); tmeas:
    the end of the counted clocks (averages run t0 .. tmeas, whole clocks); tstop: past
    the last sampling instant (SAMPLE_AT of the clock after the counted ones)."""
    k0 = T_RESET_CYCLES + skip
    return dict(t0=(k0 + 0.02) * T, tmeas=(k0 + cycles + 0.02) * T,
                tstop=(k0 + cycles + TAIL) * T)


def reset_times(T: float) -> tuple[float, float]:
    """(reset held until, reset open at) for the conversion benches' rst PWL."""
    t = (T_RESET_CYCLES - RESET_EARLY) * T
    return t, t + 1e-9


@dataclass(frozen=True)
class Bias:
    """The bench sources on the block's bias pins (the tile's ShiftGen/Extractor later)."""
    vdd_v: float = tech.VDD_V
    vnsh_v: float = 0.4        # the bench source on the vnsh pin
    ibias_a: float = 25e-9

    def vrefp_v(self, mod: Modulator) -> float:
        # the reference level sits Vref above the block's nominal shift, whatever the
        # bench source on vnsh is set to
        return mod.shift_v + mod.vref_v


def _common(mod: Modulator, bias: Bias, netlist: str | None = None) -> dict:
    """netlist: the DUT's subcircuit text or an .include line (default: the schematic)."""
    return dict(netlist=netlist or mod.spice(), cell=mod.cell, vdd=bias.vdd_v, vnsh=bias.vnsh_v,
                vrefp=bias.vrefp_v(mod), ibias=bias.ibias_a)


def _job(name: str, deck: str, corner: str, temp_c: float, opts: runner.SimOptions,
         **values) -> runner.Job:
    vals = runner.common_values(corner, temp_c, opts) | {k: str(v) for k, v in values.items()}
    return runner.Job(name, runner.render(DECK[deck], **vals), corner, temp_c)


def _run(jobs: list[runner.Job], root: Path, label: str) -> list[runner.SimResult]:
    return runner.run_checked(jobs, root, label=label)


def work_dir(sub: str) -> Path:
    return results.build_dir() / "sim" / sub
