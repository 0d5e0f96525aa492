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
T_RESET_CYCLES = 2     # bench integrator reset held for the first two clocks
SKIP_CYCLES = 1        # one settling clock after the reset before counting
# The reset opens this fraction of a clock BEFORE the end of the reset clocks: opened at
# the falling clock edge itself (the comparator's decision edge) it left the first
# decision on vo's reset level, so any round-off change (KLU, trtol) flipped it and the
# whole count moved by one (measured: tile full-scale bench, tt 27 C, 15 -> 14).  A
# quarter clock of integration puts vo on one side before the first decision.
RESET_EARLY = 0.25


def reset_times(T: float) -> tuple[float, float]:
    """(reset held until, reset open at) for the conversion benches' rst PWL."""
    t = (T_RESET_CYCLES - RESET_EARLY) * T
    return t, t + 1e-9


@dataclass(frozen=True)
class Bias:
    """The bench sources on the block's bias pins (the tile's ShiftGen/Extractor later)."""
    vdd_v: float = tech.VDD_V
    vnsh_v: float = 0.4        # 0.0 plants the fault 'Vnsh shorted to ground'
    ibias_a: float = 25e-9

    def vrefp_v(self, mod: Modulator) -> float:
        # the reference level sits Vref above the nominal shift, not above a faulted vnsh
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
