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


def test_params_from_extraction_takes_the_layouts_caps():
    """Cint = MIM + iin-vo wiring, Cref the MIM, p-vo coupling carried (the capacitors
    themselves: tests/test_mimcaps.py, the one reader)."""
    from pathlib import Path
    from types import SimpleNamespace
    from vufemtoamp.blocks.modulator.behavioural import params_from_extraction
    from vufemtoamp.devices import Mim
    cases = Path(__file__).with_name("cases")
    sch = SimpleNamespace(cell="vfa_modulator",
                          pins=("vdd", "vss", "vnsh", "vrefp", "ibias", "clk", "iin", "vo", "bit"),
                          spice=lambda: (cases / "modulator_extracted_caps_schematic.spice").read_text())
    unit = Mim(4.85, 4.85).c_f
    p, c = params_from_extraction(cases / "modulator_extracted_caps.spice", sch, LoopParams())
    assert p.cint_f == pytest.approx(2 * unit + 5e-15) and p.c_p_vo_f == pytest.approx(4e-15)
    assert p.cref_f == pytest.approx(unit) and c["cref_units"] == 1


# --- the packet's growth with the input (issue 32) ---------------------------------------

@pytest.mark.parametrize("pct_per_na", [1.0, -1.0, 0.1])
def test_packet_slope_bends_the_calibrated_reading(pct_per_na):
    """A packet that grows with the input reads low above the calibration current and
    high below it: Q(1 nA)/Q(I) - 1, both signs, a tenth of it too (the loop's slope is
    not a factor 2 or a sign off)."""
    q0 = P.q_nominal_c
    p = LoopParams(q_slope_s=pct_per_na / 100 * q0 / 1e-9, shot_noise=False)
    i = np.array([10e-12, 0.3e-9, 2.5e-9])
    err, _ = calibrated_error(p, i, 1 << 16, 1e-9)
    want = (q0 + p.q_slope_s * 1e-9) / (q0 + p.q_slope_s * i) - 1
    # 10 pA: one count of 2^16 clocks is 0.46 % of 10 pA; above, the packet's own share
    assert err[1:] == pytest.approx(want[1:], abs=2e-4)
    assert abs(err[0] - want[0]) < 5e-3
    assert np.sign(err[2]) == -np.sign(pct_per_na)
    flat, _ = calibrated_error(P, i[1:], 1 << 16, 1e-9)
    assert np.max(np.abs(flat)) < 2e-4


def test_full_scale_of_a_growing_packet():
    p = LoopParams(q_extra_c=1e-15, q_slope_s=0.3e-15 / 1e-9, shot_noise=False)
    fs = p.full_scale_fit_a
    assert fs == pytest.approx(p.packet_c(fs) * p.fclk_hz, rel=1e-12)
    run = simulate(p, [0.985 * fs, 1.015 * fs], 400)
    assert run.over_range.tolist() == [False, True]


def _conv(iin_a, count, q_c, cycles=16, fclk=100e3, dvi=0.0, cint=None, idle=False):
    """A Conversion whose charge balance gives packet q_c (vo's end set to close it) on
    integrating capacitance cint (default the MIM at tt); idle: its clocks' V(vo) - V(iin)
    steps too (each idle clock -Iin T / cint)."""
    from vufemtoamp.blocks.modulator.block import Modulator
    from vufemtoamp.blocks.modulator.conversion import Conversion
    cint = cint or Modulator().cint.c_at("tt")
    dvo = (q_c * count - iin_a * cycles / fclk) / cint + dvi
    bits = "1" * count + "0" * (cycles - count)
    steps = tuple((q_c * (b == "1") - iin_a / fclk) / cint for b in bits) if idle else ()
    return Conversion(iin_a, cycles, "tt", 27.0, bits, count,
                      0.0, 0.0, False, 0.7, 0.7 + dvo, 0.6, 0.8, 0.0,
                      viin_start_v=0.7, viin_end_v=0.7 + dvi, dv_clock_v=steps)


def test_packet_line_per_current_and_refusal():
    """The line through each conversion's own packet (Cint*(V(iin) - V(vo)) at both ends),
    not a pooled number; one current cannot give it."""
    from vufemtoamp.blocks.modulator.block import Modulator
    from vufemtoamp.blocks.modulator.conversion import loop_params, packet_line
    mod = Modulator()
    q1, q25 = 28.60e-15, 28.90e-15
    conv = [_conv(1e-9, 6, q1, dvi=1e-3), _conv(2.5e-9, 14, q25, dvi=-2e-3)]
    q0, s, pts = packet_line(mod, conv)
    assert [q for _, q, _ in pts] == pytest.approx([q1, q25], rel=1e-9, abs=0)
    assert s == pytest.approx((q25 - q1) / 1.5e-9, rel=1e-9, abs=0)
    assert q0 == pytest.approx(q1 - s * 1e-9, rel=1e-9, abs=0)
    # without V(iin)'s change at the ends (the old pooled formula's vo alone) it is off
    q_vo_only = [(c.iin_a * c.cycles / mod.fclk_hz + mod.cint.c_at("tt")
                  * (c.vo_end_v - c.vo_start_v)) / c.count for c in conv]
    assert abs(q_vo_only[1] / q_vo_only[0] - q25 / q1) > 1e-3
    p = loop_params(mod, conv)
    assert p.q_slope_s == pytest.approx(s, rel=1e-12, abs=0)
    assert p.q_extra_c == pytest.approx(q0 - p.cref_f * p.vref_v, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="two or more currents"):
        packet_line(mod, conv[:1])
    with pytest.raises(ValueError, match="two or more currents"):
        packet_line(mod, [conv[0], _conv(1e-9, 6, q1)])


def test_packet_line_takes_the_integrating_capacitance_the_idle_clocks_show():
    """On an extraction the integrator integrates on more than its MIMs (the iin-vo wiring
    and what follows vo): the idle clocks show it, and the packet line taken with the
    MIM alone would be off -- here 3.5 % more capacitance, a planted 0.1 %/nA growth."""
    from vufemtoamp.blocks.modulator.block import Modulator
    from vufemtoamp.blocks.modulator.conversion import integrating_c, packet_line
    mod = Modulator()
    c_true = 1.035 * mod.cint.c_at("tt")
    q1, q25 = 31.2e-15, 31.2e-15 * (1 + 0.0015)
    conv = [_conv(1e-9, 5, q1, cint=c_true, idle=True), _conv(2.5e-9, 13, q25, cint=c_true, idle=True)]
    assert integrating_c(conv, mod.fclk_hz) == pytest.approx(c_true, rel=1e-9)
    q0, s, _ = packet_line(mod, conv)
    assert 100 * s * 1e-9 / q0 == pytest.approx(0.1, abs=1e-3)
    # the MIM alone reads another slope
    bare = [_conv(1e-9, 5, q1, cint=c_true), _conv(2.5e-9, 13, q25, cint=c_true)]
    q0b, sb, _ = packet_line(mod, bare)
    assert abs(100 * sb * 1e-9 / q0b - 0.1) > 0.02
