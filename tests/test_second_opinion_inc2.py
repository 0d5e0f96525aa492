"""Second opinions for the incremental second-order modulator (issue 50): each figure
`bench incremental2` and `signoff incremental2` report (results incremental2,
incremental2_post) held against an independent simulation or method, point by point
(src/vufemtoamp/spec/second_opinion.toml names the band and why).

Held on make tile's own run (tests/cases/characterized.py), with no simulation of its own:
  * inc2_power: the conversion's transient average against the block held static in
    reset (op.sp, recorded by the bench as data["power_op"]);
  * inc2_full_scale: the behavioural fit's packet 1 (least squares over 16-clock runs,
    its intercept at zero input) against each corner's charge balance over its whole
    conversions at 1 nA and above (input charge over counted packets);
  * inc2_swing: the peak of either integrator over the conversions (the deck's max/min
    measures) against the hand analysis (derive.inc2_swing: a packet over its Cint,
    with the packets' transients) -- the weakest of these: it catches a factor 2, not
    a swap of corners;
  * inc2_area: the generator's bounding box against the sign-off's GDS file read by
    KLayout.
inc2_clocks and inc2_nonlinearity (the behavioural loop at M = 512 .. 2048) have no
second method yet (kind "none": the open list).
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).with_name("cases")))
import characterized  # noqa: E402
import second_pairs as sp  # noqa: E402

pytestmark = pytest.mark.xdist_group("make_tile")


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return characterized.get(tmp_path_factory)


def test_inc2_power_against_the_static_operating_point(made):
    """inc2_power (VDD x the average I(VDD) over a 1 nA conversion, tran.sp's measure)
    against VDD x I(VDD) of the same block held static in reset at the same corner and
    temperature (op.sp: rst and the clock high, no switching; data["power_op"]).  Another
    deck and another analysis: the clocked part (comparators, switch drivers, the OTAs'
    slewing) is what separates them, 8 .. 9 % at 27 C."""
    d = made.result("incremental2")
    pairs = sp.pair(sp.figures(d, "inc2_power"), sp.power_second(d["data"]["power_op"]))
    bad = sp.judged("incremental2", "inc2_power", pairs)
    assert not bad, bad


@pytest.mark.parametrize("bench,view", [("incremental2", "pre"),
                                        ("incremental2_post", "post")])
def test_inc2_full_scale_against_the_charge_balance(made, bench, view):
    """inc2_full_scale (the behavioural fit's Q1 x fclk: least squares over 16-clock runs
    of every conversion of the corner, its intercept at zero input with OTA1's lag as a
    separate term) against the charge balance of the same corner's conversions at 1 nA
    and above, whole runs pooled: (input charge + Cint1 x vo1's change) over the packets
    comparator 1 counted, x fclk.  The counts carry it (vo1's change is 0.1 .. 5 % of the
    charge), so a fit that weighed the wrong clocks, mixed a corner's Cint1, or reported
    a packet a factor 2 off leaves the band; the lag makes the balance read 0.1 .. 0.5 %
    above the intercept."""
    d = made.result(bench)
    pairs = sp.pair(sp.figures(d, "inc2_full_scale", view),
                    sp.inc2_packet_balance(d["data"]["conversions"]))
    bad = sp.judged(bench, "inc2_full_scale", pairs)
    assert not bad, bad


@pytest.mark.parametrize("bench,view", [("incremental2", "pre"),
                                        ("incremental2_post", "post")])
def test_inc2_swing_against_the_hand_analysis(made, bench, view):
    """inc2_swing (the larger |vo - V(vrefp)| of vo1 and vo2 over every conversion, from
    tran.sp's max/min measures: the packets' and Cs2's transients at phi2's start set it)
    against the hand analysis (derive.inc2_swing: one packet Cref*Vref*1.05 over Cint,
    158 mV, x 1.5 for the transients: 236 mV), which no simulation feeds.  The loop's own
    states at the decisions (data["conversions"] vo1_dec_v, vo2_dec_v) are not the
    second: they sit 1.5 .. 2.0x inside the peaks and come from the same run."""
    from vufemtoamp.blocks.incremental2 import derive
    d = made.result(bench)
    figs = sp.figures(d, "inc2_swing", view)
    hand = derive.inc2_swing()[0]
    bad = sp.judged(bench, "inc2_swing", sp.pair(figs, {k: hand for k in figs}))
    assert not bad, bad


def test_inc2_area_against_the_signed_off_gds(made):
    """inc2_area (the generator's bounding box of what it drew, layout.blockgen.area_um2)
    against the bounding box of the top cell of the GDS file the sign-off wrote
    (build/signoff/incremental2/vfa_incremental2.gds, what DRC and LVS ran on), read by
    KLayout: a unit slip (um^2 against mm^2, a 2x scale) or a bench that measured another
    drawing fails."""
    from vufemtoamp.blocks.incremental2.block import Incremental2
    cell = Incremental2().cell
    d = made.result("incremental2")
    gds = made.build / "signoff" / "incremental2" / f"{cell}.gds"
    assert gds.is_file(), gds
    pairs = sp.pair(sp.figures(d, "inc2_area"),
                    {sp.key("-", None): sp.gds_area_mm2(gds, cell)})
    bad = sp.judged("incremental2", "inc2_area", pairs)
    assert not bad, bad
