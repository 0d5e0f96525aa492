"""Second opinions of the log-domain LPF's figures (issue 50; entries in
src/vufemtoamp/spec/second_opinion.toml, judged by second_opinion.judge).

The figures come from the step deck (blocks/lpf/step.sp): the DC gain from its operating
point, the cut-off from a single-exponential fit of Io's step response.  The second
opinion of both is a second transient in the same deck, after the step, from the same
operating point: Iin held at Ib plus two small sines (10 % of Ib each) at the theory's
cut-off f1 and at f1/4.  The cut-off is read from the ratio of Io's two amplitudes alone
(a first-order |H(f2)|^2/|H(f1)|^2 = (1 + (f1/fc)^2)/(1 + (f2/fc)^2): neither the fit, nor
the step, nor the DC gain in it), the DC gain from Io's mean over the last two periods of
f2 (a transient's mean, not the op).  The area (the generator's bounding box) is held
against the bounding box KLayout reads from the GDS the sign-off wrote.

Held on make tile's own run (tests/cases/characterized.py), with no simulation of its own.
"""
import math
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


def judged_by_temp(bench: str, row: str, figs: dict, second: dict) -> list[str]:
    """figs paired with second and judged one temperature at a time (an entry may hold
    one temperature only): the failures."""
    temps = sorted({k[1] for k in figs}, key=lambda t: -math.inf if t is None else t)
    return [b for t in temps for b in sp.judged(
        bench, row, sp.pair({k: v for k, v in figs.items() if k[1] == t}, second), t)]


BENCHES = [("lpf", "pre"), ("lpf_post", "post")]


@pytest.mark.parametrize("bench,view", BENCHES)
def test_lpf_cutoff_ratio_against_the_two_sines(made, bench, view):
    """lpf_cutoff_ratio (the step fit's f3dB over the theory Ib/(2 pi n_s Ut C)) against the
    two-sine cut-off over the same theory (data rows' ratio_sine), at each corner,
    temperature and held Ib, on the schematic (bench lpf) and the C extraction
    (sign-off, lpf_post).  Independent of the fit and of the step: another transient,
    another estimator (amplitude ratio of two tones), the DC gain cancelled."""
    d = made.result(bench)
    second = sp.lpf_second(d, "ratio_sine")
    bad = judged_by_temp(bench, "lpf_cutoff_ratio",
                         sp.figures(d, "lpf_cutoff_ratio", view, by=sp.lpf_note), second)
    assert not bad, bad


def test_lpf_fc_brief_against_the_two_sines(made):
    """lpf_fc_brief (f3dB of the step fit at Ib = 22.4 fA, Hz) against the two-sine cut-off
    in Hz (data rows' fc_sine_hz) at the same corner and temperature: the cut-off itself,
    not over a theory, so a wrong n_s or C in the theory cannot hide here."""
    d = made.result("lpf")
    second = sp.lpf_second(d, "fc_sine_hz")
    bad = judged_by_temp("lpf", "lpf_fc_brief",
                         sp.figures(d, "lpf_fc_brief", by=sp.lpf_note), second)
    assert not bad, bad


@pytest.mark.parametrize("bench,view", BENCHES)
def test_lpf_dc_gain_against_the_sine_mean(made, bench, view):
    """lpf_dc_gain (Io/Iin at the step deck's operating point) against Io's mean over Ib in
    the two-sine transient (data rows' gain_sine): the same pins in another analysis,
    which integrates ~75 tau from the op and so settles where the circuit does, whatever
    the op reported.  Signed: an Io read with the wrong sense gives -1."""
    d = made.result(bench)
    second = sp.lpf_second(d, "gain_sine")
    bad = judged_by_temp(bench, "lpf_dc_gain",
                         sp.figures(d, "lpf_dc_gain", view, by=sp.lpf_note), second)
    assert not bad, bad


def test_lpf_lowest_ib_against_the_two_sine_sweep(made):
    """lpf_lowest_ib (the lowest Ib of the sweep whose step-fit ratio is in 1 +/- 25 %,
    every larger Ib in band too) against the same rule applied to the two-sine ratios of
    the same sweep.  The figure takes the sweep's values only, so the two agree exactly or
    differ by at least one tap (>= 1.41x on the long sweep, 1.59x on the short)."""
    d = made.result("lpf")
    second = sp.lpf_lowest_by_sine(d)
    bad = judged_by_temp("lpf", "lpf_lowest_ib",
                         sp.figures(d, "lpf_lowest_ib"), second)
    assert not bad, bad


def test_lpf_area_against_the_signed_off_gds(made):
    """lpf_area (the generator's own bounding box, layout.blockgen.area_um2) against the top
    cell's bounding box that KLayout reads from the GDS the sign-off wrote and ran DRC and
    LVS on (build/signoff/lpf/<cell>.gds)."""
    d = made.result("lpf_post")
    cell = d["conditions"]["cell"]
    gds = made.build / "signoff" / "lpf" / f"{cell}.gds"
    assert gds.is_file(), gds
    figs = sp.figures(d, "lpf_area", "post")
    bad = sp.judged("lpf_post", "lpf_area",
                    sp.pair(figs, {k: sp.gds_area_mm2(gds, cell) for k in figs}))
    assert not bad, bad
