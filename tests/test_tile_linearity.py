"""The nonlinearity row on the whole tile (issue 32), without a simulator: the packet
line from each conversion's own packet, the behavioural loop on it, and the row's verdict
-- a packet that grows with the input must fail the row, one that does not must pass, and
the loop must read what the transistor level reads at the top current."""
from functools import lru_cache

import pytest

from vufemtoamp import check, spec
from vufemtoamp.blocks.modulator.conversion import Conversion
from vufemtoamp.blocks.tile import linearity
from vufemtoamp.blocks.tile.block import Tile

TILE = Tile()
MOD = TILE.blocks()["modulator"]
ROW = next(r for r in spec.load() if r.id == "nonlinearity")
Q1 = 28.2e-15                      # the tile's packet at 1 nA (tt 27 C, order of)


def _conv(iin_a, q_c, corner="tt", cycles=16):
    """A conversion whose charge balance closes on packet q_c (vo's end set so)."""
    count = int(round(iin_a * cycles / 100e3 / q_c))
    cint = MOD.cint.c_at(corner)
    dvo = (q_c * count - iin_a * cycles / 100e3) / cint
    return Conversion(iin_a, cycles, corner, 27.0, "1" * count + "0" * (cycles - count),
                      count, 0.0, 0.0, False, 0.70, 0.70 + dvo, 0.6, 0.8, 0.0,
                      vo_dec_v=(0.69, 0.71) * 8, viin_start_v=0.7, viin_end_v=0.7)


@lru_cache(maxsize=None)
def _line(pct_per_na, corner="tt"):
    q = lambda i: Q1 * (1 + pct_per_na / 100 * (i - 1e-9) / 1e-9)      # noqa: E731
    top = 0.9 * MOD.cref.c_at(corner) * MOD.vref_v * MOD.fclk_hz
    (tl,) = linearity.lines(TILE, {(corner, 27.0): [_conv(1e-9, q(1e-9), corner),
                                                    _conv(top, q(top), corner)]})
    return tl, top


@pytest.mark.parametrize("pct_per_na", [0.0, 0.1, 0.5, 1.0, -0.5])
def test_the_loop_reads_what_the_packets_say(pct_per_na):
    """The packets' own ratio at the top (no model) and the loop's reading there agree
    within 0.02 % of reading, either sign; the growth per nA is the planted one."""
    tl, top = _line(pct_per_na)
    assert tl.growth_pct_per_na == pytest.approx(pct_per_na / (1 - pct_per_na / 100), abs=1e-3)
    want = 100 * (1 / (1 + pct_per_na / 100 * (top - 1e-9) / 1e-9) - 1)
    assert tl.direct_pct == pytest.approx(want, abs=1e-6)
    assert abs(tl.loop_at_top_pct - tl.direct_pct) <= 0.02, tl
    assert tl.worst_pct >= abs(tl.direct_pct) - 0.02


def test_a_growing_packet_fails_the_row_a_flat_one_passes():
    """The row's verdict over the points the row holds (tt, two FET extremes, ll, hh): all
    flat PASS; one point (any corner) whose packet grows 0.5 %/nA FAILS (its top reading
    is ~0.9 % low); 0.1 %/nA (the tile as built: 0.08 .. 0.14 %/nA) passes."""
    pts = ("tt", "sf", "fs", "ll", "hh")

    def verdict(slopes):
        figs = []
        for c in pts:
            tl, _ = _line(slopes.get(c, 0.0), c)
            (f,) = linearity.figures([tl])
            figs.append(("tile_nonlinearity", f.__dict__, {}))
        return check.judge(ROW, figs)

    assert verdict({}).status == "PASS"
    assert verdict({c: 0.1 for c in pts}).status == "PASS"
    for c in pts:
        v = verdict({c: 0.5})
        assert v.status == "FAIL" and c in v.why, (c, v)


def test_one_current_cannot_make_a_line():
    with pytest.raises(ValueError, match="two or more currents"):
        linearity.lines(TILE, {("tt", 27.0): [_conv(1e-9, Q1), _conv(1e-9, Q1)]})


def test_the_rows_conditions_name_the_points_the_benches_measure():
    """The row's conditions (spec.toml) name the short form's points as the code runs
    them: the schematic's (linearity.SHORT_POINTS, bench tile) and the extraction's
    (bench.NL_POST_POINTS, signoff tile), the line's two currents and clocks."""
    from collections import defaultdict
    from vufemtoamp.blocks.modulator.common import SETTLE_CYCLES
    from vufemtoamp.blocks.tile import bench as tb

    def named(points):
        by = defaultdict(list)
        for c, t in points:
            by[c].append(f"{t:g}")
        return ", ".join(f"{c} {'/'.join(ts)}" for c, ts in by.items())
    cond = ROW.conditions
    assert f"short form: {named(linearity.SHORT_POINTS)} C on the schematic" in cond, cond
    post = " and ".join(f"{c} {t:g} C" for c, t in tb.NL_POST_POINTS)
    assert f"post-layout (C extraction) at {post}" in cond, cond
    assert (f"({linearity.LINE_CYCLES} clocks each after {SETTLE_CYCLES} settling clocks)"
            in cond and "a 1 nA and a 0.9 FS conversion" in cond), cond


@pytest.mark.parametrize("rid", ["nonlinearity", "modulator_nonlinearity"])
def test_the_sign_off_gates_just_past_the_limit(rid):
    """The sign-off's post rows for the tile's row and the block alone's own limit
    (modulator post.BLOCK_LIMITS, carried in the hook's data): a figure 1e-4 past 0.5 %
    FAILS, 1e-4 inside PASSES, at a FET and at an R/C corner."""
    from vufemtoamp.blocks.modulator.post import BLOCK_LIMITS
    from vufemtoamp.results import BenchResult, Figure
    from vufemtoamp.signoff import flow
    for corner in ("fs", "ll"):
        for v, ok in ((0.5 * (1 + 1e-4), False), (0.5 * (1 - 1e-4), True)):
            post = BenchResult("x_post", [Figure(rid, v, "%", corner, 85.0, view="post")],
                               data={"block_limits": BLOCK_LIMITS})
            (r,) = flow.post_rows(None, post)
            assert (r.status == "PASS") == ok, (rid, corner, v, r)
