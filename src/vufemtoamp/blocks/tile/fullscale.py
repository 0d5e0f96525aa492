"""The full_scale row on the whole tile: its own Vnsh, vrefp and ibias, the input a bench
current into iin.  The packet is measured from one conversion at 0.9 x the nominal full
scale (count plus the integrator residue: (Iin N T + Cint dvo)/count), so FS = packet x
fclk; the long form also confirms the saturation on both sides (0.97 FS does not
saturate, 1.03 FS does), as the row's conditions say."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from pathlib import Path

from ...results import Figure
from ..modulator import bench as mb
from .bench import Dut, _mod, _run, tran_job

EST_CYCLES = 16           # the packet: count + residue is exact per packet; 16 clocks ~1 min
CONFIRM_CYCLES = 32       # 0.97 / 1.03 FS: N - 1 of 32 separates them (31.0 vs >= 31)
# CI's short form: the typical point and the two extremes of the old reference (sf -20 C
# read 3.44 nA, fs 85 C 2.69 nA on the whole tile before issue 11)
SHORT_POINTS = (("tt", 27.0), ("sf", -20.0), ("fs", 85.0))
# The kit's R/C extremes (issue 21): Cref is a MIM, -14.5 % at ll and +16 % at hh (kit
# parameters_cap_low/high: ca -11 %/+11.5 %, dw -/+0.095 um), and the full scale follows it;
# it is lowest cold at ll and highest hot at hh (first whole-tile measurement: ll 2.41..2.45
# nA at -20 C, hh 3.34..3.37 nA at 85 C), and 27 C is where end-to-end error is held
RC_SHORT_POINTS = (("ll", -20.0), ("ll", 27.0), ("hh", 27.0), ("hh", 85.0))
# post-layout (C extraction): the worst R/C point on each side of the band
RC_POST_POINTS = (("ll", -20.0), ("hh", 85.0))
# `bench tile --short` adds the extremes at 27 C (the end-to-end accuracy row is held there)
# and the R/C points
BENCH_SHORT_POINTS = SHORT_POINTS + (("sf", 27.0), ("fs", 27.0)) + RC_SHORT_POINTS


@dataclass(frozen=True)
class FullScale:
    corner: str
    temp_c: float
    fs_a: float               # packet x fclk
    vref_v: float             # the tile's own V(vrefp) - V(vrefn), averaged over the clocks
    count_est: int
    count_below: int | None = None   # 0.97 FS, CONFIRM_CYCLES clocks
    count_above: int | None = None   # 1.03 FS
    saturated: bool = False          # the estimate saturated: fs_a is an upper bound
    # the 0.9 FS conversion itself: one point of the packet line (blocks/tile/linearity.py)
    conv: object = field(default=None, repr=False, compare=False)

    @property
    def confirmed(self) -> bool | None:
        if self.count_below is None:
            return None
        n = CONFIRM_CYCLES
        return self.count_below < n - 1 and self.count_above >= n - 1


def run(tile, points, root: Path, dut: Dut | None = None, confirm: bool = False,
        view: str = "pre", cycles: int = EST_CYCLES, cint_of=None) -> list[FullScale]:
    """The packet from a `cycles`-clock conversion at 0.9 x the drawn MIM's full scale at
    the point's corner (at ll the typical MIM's 0.9 is above the full scale).  A conversion
    that saturates (count >= N - 1) cannot give the packet: the full scale is then below
    the test current, and that current is reported as its upper bound.  cint_of(corner):
    the integrating capacitance of the netlist run (an extraction's: MIM + iin-vo wiring;
    default the schematic's MIM at the corner)."""
    dut = dut or Dut.schematic(tile)
    p, mod = tile.params, _mod(tile)
    # 0.9 of the drawn MIM's share is below the packet pre and post, at every corner
    test_a = {c: mb.near_fs_a(mod, c, 0.9) for c in {c for c, _ in points}}
    jobs = [tran_job(dut, p, test_a[c], cycles, c, t, name=f"fs_{view}_{c}_{t:g}C",
                     skip=mb.SETTLE_CYCLES) for c, t in points]
    res = _run(jobs, root / "est", f"tile full scale ({view})")
    out = []
    for (c, t), r in zip(points, res):
        cv = mb.conversion(mod, r, test_a[c], cycles)
        if cv.count >= cycles - 1:
            fs = cv.iin_a                 # saturated: an upper bound
        else:
            # the residue on the corner's own Cint (a MIM: it moves with the R/C corner)
            fs = cv.packet_c(cint_of(c) if cint_of else mod.cint.c_at(c), p.fclk_hz) * p.fclk_hz
        vref = r.measures["vrefp"] - r.measures["vrefn"]
        out.append(FullScale(c, t, fs, vref, cv.count, saturated=cv.count >= cycles - 1,
                             conv=cv))
    if confirm:
        jobs = [tran_job(dut, p, k * f.fs_a, CONFIRM_CYCLES, f.corner, f.temp_c,
                         name=f"fsc{k:g}_{view}_{f.corner}_{f.temp_c:g}C", skip=mb.SETTLE_CYCLES)
                for f in out for k in (0.97, 1.03)]
        res = {r.job.name: r for r in _run(jobs, root / "confirm", f"tile FS confirm ({view})")}
        out = [FullScale(f.corner, f.temp_c, f.fs_a, f.vref_v, f.count_est,
                         mb.conversion(mod, res[f"fsc0.97_{view}_{f.corner}_{f.temp_c:g}C"],
                                       0.0, CONFIRM_CYCLES).count,
                         mb.conversion(mod, res[f"fsc1.03_{view}_{f.corner}_{f.temp_c:g}C"],
                                       0.0, CONFIRM_CYCLES).count, f.saturated, f.conv)
               for f in out]
    return out


def figures(rows: list[FullScale], view: str = "pre") -> list[Figure]:
    out = []
    for f in rows:
        conf = {None: "saturation not re-confirmed (short form)",
                True: f"saturation confirmed: 0.97 FS {f.count_below}/{CONFIRM_CYCLES}, "
                      f"1.03 FS {f.count_above}/{CONFIRM_CYCLES}",
                False: f"saturation NOT confirmed: 0.97 FS {f.count_below}/{CONFIRM_CYCLES}, "
                       f"1.03 FS {f.count_above}/{CONFIRM_CYCLES}"}[f.confirmed]
        if f.saturated:
            conf = "the 0.9 FS conversion SATURATED: the full scale is below this current"
        out.append(Figure("full_scale", f.fs_a, "A", f.corner, f.temp_c, view=view,
                          note=f"whole tile, own references; packet from a {EST_CYCLES}-clock "
                               f"0.9 FS conversion; {conf}"))
    return out


def table(rows: list[FullScale]) -> str:
    out = [f"{'corner':6} {'T/C':>5} {'Vref (V)':>9} {'full scale':>11} {'0.97 FS':>8} "
           f"{'1.03 FS':>8}"]
    for f in rows:
        out.append(f"{f.corner:6} {f.temp_c:5g} {f.vref_v:9.4f} {f.fs_a * 1e9:9.3f} nA "
                   f"{'-' if f.count_below is None else f.count_below:>8} "
                   f"{'-' if f.count_above is None else f.count_above:>8}")
    return "\n".join(out)


def as_data(rows: list[FullScale]) -> list[dict]:
    return [{k: v for k, v in asdict(f).items() if k != "conv"} | {"confirmed": f.confirmed}
            for f in rows]
