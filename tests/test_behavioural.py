"""The behavioural loop (numpy): charge balance, calibration, and the effects it models."""
import numpy as np
import pytest

from vufemtoamp.blocks.modulator.behavioural import LoopParams, calibrate, calibrated_error, simulate

P = LoopParams(shot_noise=False)


def test_ideal_loop_counts_the_charge():
    i = np.array([0.3e-9, 1e-9, 2.2e-9])
    run = simulate(P, i, 1000)
    assert np.all(np.abs(run.counts - i / P.full_scale_a * 1000) <= 1)
    assert not run.over_range.any()


def test_over_range_flagged():
    run = simulate(P, [4e-9, 2.9e-9], 256)
    assert run.over_range.tolist() == [True, False]


def test_floor_is_an_offset():
    p = LoopParams(i_floor_a=300e-15, shot_noise=False)
    run = simulate(p, [10e-12], 1 << 16)
    assert run.reading_a(p)[0] == pytest.approx(10e-12 - 300e-15, rel=0.01)


def test_packet_gain_error_removed_by_calibration():
    p = LoopParams(q_extra_c=0.5e-15, shot_noise=False)
    err, gain = calibrated_error(p, np.logspace(-10, np.log10(2.9e-9), 8), 1 << 14, 1e-9)
    assert gain == pytest.approx(1 + 0.5e-15 / p.q_nominal_c, rel=2e-3)
    assert np.max(np.abs(err)) < 0.01


def test_finite_ota_gain_bends_the_transfer():
    i = np.logspace(np.log10(100e-12), np.log10(2.9e-9), 10)
    e_lo, _ = calibrated_error(LoopParams(a_ota=30, shot_noise=False), i, 1 << 16, 1e-9)
    e_hi, _ = calibrated_error(LoopParams(a_ota=1300, shot_noise=False), i, 1 << 16, 1e-9)
    assert np.max(np.abs(e_lo)) > 0.5e-2          # one stage would fail the row
    assert np.max(np.abs(e_hi)) < 0.15e-2         # quantisation at 100 pA is 0.05%


def test_comparator_offset_and_noise_do_not_change_the_count():
    i = np.array([0.5e-9, 2e-9])
    a = simulate(P, i, 4096).counts
    b = simulate(LoopParams(threshold_v=0.75, cmp_noise_v=3e-3, shot_noise=False), i, 4096,
                 vo0_v=0.75).counts
    assert np.all(np.abs(a - b) <= 2)


# --- the spec row's procedure: zero-input offset, one-point gain ---------------------

I_SWEEP = np.array([20e-12, 100e-12, 1e-9, 2.9e-9])


def test_zero_input_count_cannot_read_a_floor_leaving_the_node():
    # the floor leaves iin (as measured): the zero-input count is 0, the offset stays
    p = LoopParams(i_floor_a=300e-15, shot_noise=False)
    c = calibrate(p, I_SWEEP, 1 << 16, 1e-9)
    assert c.count_zero == 0 and c.offset_a == 0.0
    assert c.err[0] == pytest.approx(-300e-15 / 20e-12, abs=0.003)


def test_pedestal_lets_the_zero_input_count_remove_the_floor():
    p = LoopParams(i_floor_a=300e-15, shot_noise=False)
    c = calibrate(p, I_SWEEP, 1 << 16, 1e-9, i_pedestal_a=10e-12)
    assert c.count_zero > 100
    # what is left is the quantisation of two conversions (zero and reading): 2 counts,
    # and the gain's share of the floor (the one-hot calibration tap runs without the
    # pedestal, its zero reads 0): floor / i_cal of the reading
    q = 2 * p.full_scale_a / (1 << 16)
    assert c.offset_a == pytest.approx(-300e-15, abs=q)
    assert np.all(np.abs(c.err * I_SWEEP) <= q + 300e-15 / 1e-9 * I_SWEEP * 1.01), c.err
    # without the pedestal the 20 pA reading is 1.5 % low
    assert calibrate(p, I_SWEEP, 1 << 16, 1e-9).err[0] < -0.012


def test_floor_into_the_node_is_read_by_the_zero_input_count():
    p = LoopParams(i_floor_a=-300e-15, shot_noise=False)
    c = calibrate(p, I_SWEEP, 1 << 16, 1e-9)
    assert c.offset_a == pytest.approx(300e-15, rel=0.2)
    assert np.max(np.abs(c.err)) < 0.01


def test_packet_coupling_to_vo_bends_the_transfer():
    # p coupled to vo: the packet grows with the input (a layout parasitic)
    p = LoopParams(c_p_vo_f=12e-15, shot_noise=False)
    r = simulate(p, [1e-9, 2.7e-9], 1 << 12)
    q = np.array([1e-9, 2.7e-9]) * (1 << 12) / p.fclk_hz / r.counts
    expect = 12e-15 * 1.7e-9 / p.fclk_hz / 2 / p.cint_f / p.q_nominal_c
    assert q[1] / q[0] - 1 == pytest.approx(expect, rel=0.3)
    err, _ = calibrated_error(p, I_SWEEP, 1 << 16, 1e-9)
    assert np.max(np.abs(err)) > 0.5e-2


def test_caps_from_extraction_reads_mims_and_wiring():
    from pathlib import Path
    from vufemtoamp.blocks.modulator.behavioural import caps_from_extraction, params_from_extraction
    from vufemtoamp.devices import Mim
    net = Path(__file__).with_name("cases") / "modulator_extracted_caps.spice"
    c = caps_from_extraction(net)
    unit = Mim(4.85, 4.85).c_f
    assert c["cint_mim_f"] == pytest.approx(2 * unit) and c["cref_mim_f"] == pytest.approx(unit)
    assert c["c_int_wiring_f"] == pytest.approx(5e-15)
    assert c["c_p_fixed_f"] == pytest.approx(3e-15)      # p-vss 2f, p-vnsh 1f (R+C .t/.n)
    assert c["c_p_vo_f"] == pytest.approx(4e-15)
    assert c["c_p_other_f"] == pytest.approx(0.5e-15)
    p, _ = params_from_extraction(net, LoopParams())
    assert p.cint_f == pytest.approx(2 * unit + 5e-15) and p.c_p_vo_f == pytest.approx(4e-15)
