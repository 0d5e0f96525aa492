"""Over-range that cannot lie (issue 11 item 3), on the whole tile with its own references.

Above full scale the integrator cannot keep up: vo runs to the low rail, the comparator's
vo-side input is off, and every decision is a '1' -- the count saturates (measured on the
whole tile at sf -20, fs 85, ss -20, ff 85 and tt 27 C, 1.03 and 3 x full scale, also
after 6 clocks at 3 x FS drove vo to the rail first: 32/32 everywhere).  What remains on
Cint when the input drops back is real input charge (at sf -20 C ~315 fC, ~9 packets
after 32 clocks at 3 x FS): without a reset the next conversion reads HIGH for 13..14
clocks, never low.  So the rule the datasheet and the behavioural model follow: a
conversion that counts >= N - 1 of N is OVER RANGE, and the next RECOVER_CLOCKS clocks
are discarded before a new conversion counts.  No reset switch is added on iin (it would
be one more junction on the femtoamp node).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, replace
from pathlib import Path

from ..modulator import bench as mb
from .bench import Dut, _mod, _run, tran_job

RECOVER_CLOCKS = 16        # 13..14 measured at sf -20 C after 32 clocks at 3 x FS
OVER_MULTIPLES = (1.03, 3.0)
WORST_POINTS = (("sf", -20.0), ("fs", 85.0))


@dataclass(frozen=True)
class OverRange:
    corner: str
    temp_c: float
    multiple: float           # of the corner's own full scale
    iin_a: float
    count: int
    cycles: int

    @property
    def saturated(self) -> bool:
        return self.count >= self.cycles - 1


def counts(tile, points, fs_a: dict, root: Path, cycles: int = 16,
           multiples=OVER_MULTIPLES) -> list[OverRange]:
    """Conversions above full scale (from the benches' reset): fs_a[(corner, temp)] is
    that point's own full scale (fullscale.run)."""
    dut, p, mod = Dut.schematic(tile), tile.params, _mod(tile)
    jobs, keys = [], []
    for c, t in points:
        for k in multiples:
            i = k * fs_a[(c, t)]
            jobs.append(tran_job(dut, p, i, cycles, c, t, name=f"over{k:g}_{c}_{t:g}C"))
            keys.append((c, t, k, i))
    res = _run(jobs, root, "tile over-range")
    return [OverRange(c, t, k, i, mb.conversion(mod, r, i, cycles).count, cycles)
            for (c, t, k, i), r in zip(keys, res)]


def recovery(tile, corner: str, temp_c: float, fs_a: float, i_after_a: float, root: Path,
             burst: int = 32, cycles: int = 16) -> dict:
    """3 x FS for `burst` clocks, then i_after_a: the count of `cycles` clocks taken right
    after the burst and after RECOVER_CLOCKS discarded, beside the same input from reset."""
    dut, p, mod = Dut.schematic(tile), tile.params, _mod(tile)
    T = 1 / p.fclk_hz
    total = burst + RECOVER_CLOCKS + cycles
    base = tran_job(dut, p, i_after_a, total, corner, temp_c, name=f"recover_{corner}_{temp_c:g}C")
    t0 = (mb.T_RESET_CYCLES + mb.SKIP_CYCLES + burst) * T      # the input steps here
    pwl = (f"PWL(0 {3 * fs_a:.6g} {t0:.6g} {3 * fs_a:.6g} {t0 + 1e-9:.6g} "
           f"{i_after_a:.6g})")
    deck = base.deck.replace(f"Iin 0 iin {i_after_a}", f"Iin 0 iin {pwl}")
    if pwl not in deck:
        raise RuntimeError("recovery: the deck's input source line was not found")
    ref = tran_job(dut, p, i_after_a, cycles, corner, temp_c, name=f"fromreset_{corner}_{temp_c:g}C")
    r_rec, r_ref = _run([replace(base, deck=deck), ref], root, "tile recovery")
    bits = mb.conversion(mod, r_rec, i_after_a, total).bits
    right_after = bits[burst:burst + cycles].count("1")
    after_discard = bits[burst + RECOVER_CLOCKS:].count("1")
    return dict(corner=corner, temp_c=temp_c, bits=bits, burst_count=bits[:burst].count("1"),
                burst=burst, right_after=right_after, after_discard=after_discard,
                from_reset=mb.conversion(mod, r_ref, i_after_a, cycles).count, cycles=cycles,
                recover_clocks=RECOVER_CLOCKS)


def as_data(rows: list[OverRange]) -> list[dict]:
    return [asdict(r) | {"saturated": r.saturated} for r in rows]
