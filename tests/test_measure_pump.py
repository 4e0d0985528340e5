"""Known-answer tests of the detector and pump measurements"""

import numpy as np
import pytest

import measure


def pulses(time, starts, width, rise=5e-12):
    """Trapezoid pulses of 1 V starting at each of STARTS and WIDTH long at 0.5 V."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start + rise / 2) / rise, 0, 1)
                          * np.clip((start + width + rise / 2 - time) / rise, 0, 1))
    return wave


TIME = np.arange(0, 40e-9, 1e-12)
STARTS = [2e-9, 10e-9, 18e-9, 26e-9]


def test_coincidence_widths_of_offset_pulses():
    print("overlap of two pulse trains")
    up = pulses(TIME, STARTS, 300e-12)
    dn = pulses(TIME, [start + 220e-12 for start in STARTS], 300e-12)
    widths = measure.coincidence_widths(TIME, up, dn, 0.5)
    assert widths.size == 4
    assert widths == pytest.approx(80e-12, abs=1e-12)


def test_coincidence_widths_either_order():
    print("overlap does not depend on which train leads")
    up = pulses(TIME, STARTS, 300e-12)
    dn = pulses(TIME, [start - 150e-12 for start in STARTS], 200e-12)
    assert measure.coincidence_widths(TIME, up, dn, 0.5) == pytest.approx(50e-12, abs=1e-12)
    assert measure.coincidence_widths(TIME, dn, up, 0.5) == pytest.approx(50e-12, abs=1e-12)


def test_coincidence_widths_leave_out_a_cut_interval():
    print("an interval cut by the end of the run is left out")
    up = pulses(TIME, STARTS + [39.9e-9], 300e-12)
    widths = measure.coincidence_widths(TIME, up, up, 0.5)
    assert widths.size == 4
    assert widths == pytest.approx(300e-12, abs=1e-12)


def test_coincidence_widths_refuse_disjoint_and_garbled():
    print("disjoint pulses and garbled input are refused")
    up = pulses(TIME, STARTS, 100e-12)
    dn = pulses(TIME, [start + 1e-9 for start in STARTS], 100e-12)
    with pytest.raises(ValueError):
        measure.coincidence_widths(TIME, up, dn, 0.5)
    with pytest.raises(ValueError):
        measure.coincidence_widths(TIME, up, dn[:-1], 0.5)
    with pytest.raises(ValueError):
        measure.coincidence_widths(TIME, up, None, 0.5)
    with pytest.raises(ValueError):
        measure.coincidence_widths(TIME[::-1], up, up, 0.5)


def test_largest_step_pct_of_a_geometric_law():
    print("largest step of a trim law")
    values = 30.0 * 3.0 ** (np.arange(32) / 31)
    assert measure.largest_step_pct(values) == pytest.approx(100 * (3.0 ** (1 / 31) - 1), rel=1e-9)


def test_largest_step_pct_finds_the_largest_step_anywhere():
    print("the largest step is found at either end")
    assert measure.largest_step_pct([30, 31, 32, 40]) == pytest.approx(25.0)
    assert measure.largest_step_pct([30, 40, 41, 42]) == pytest.approx(100 / 3)


def test_largest_step_pct_refuses_a_falling_law():
    print("a law that falls or stalls is refused")
    with pytest.raises(ValueError):
        measure.largest_step_pct([30, 32, 31, 35])
    with pytest.raises(ValueError):
        measure.largest_step_pct([30, 30, 31])
    with pytest.raises(ValueError):
        measure.largest_step_pct([30])
    with pytest.raises(ValueError):
        measure.largest_step_pct([30, float("nan"), 40])
    with pytest.raises(ValueError):
        measure.largest_step_pct(["30", "40"])


def test_tone_amplitude_of_a_sine_on_a_ramp():
    print("tone amplitude with drift removed")
    time = np.arange(0, 80e-9, 5e-12)
    wave = 0.9 + 3e-3 * np.sin(2 * np.pi * 125e6 * time + 0.3) + 1e4 * time + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    assert measure.tone_amplitude(time, wave, 125e6, 8e-9, 72e-9) == pytest.approx(3e-3, rel=1e-2)
    assert measure.tone_amplitude(time, wave, 250e6, 8e-9, 72e-9) == pytest.approx(1e-3, rel=3e-2)


def test_tone_amplitude_refuses_part_periods_and_garbled_input():
    print("a window of part periods or a garbled wave is refused")
    time = np.arange(0, 80e-9, 5e-12)
    wave = np.sin(2 * np.pi * 125e6 * time)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, wave, 125e6, 8e-9, 71e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, wave, 125e6, 8e-9, 90e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, wave[:-3], 125e6, 8e-9, 72e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, wave, -125e6, 8e-9, 72e-9)


def test_reference_spur_dbc_known_value():
    print("spur from ripple and gain")
    # beta = (100 MHz/V * 1 mV + 2 MHz/V * 5 mV) / 125 MHz = 8.8e-4, so 20 log10(4.4e-4)
    value = measure.reference_spur_dbc(100e6, 1e-3, 2e6, 5e-3, 125e6)
    assert value == pytest.approx(20 * np.log10(4.4e-4), abs=1e-9)
    assert value == pytest.approx(-67.13, abs=0.01)
    assert measure.reference_spur_dbc(-100e6, 1e-3, -2e6, 5e-3, 125e6) == pytest.approx(value)


def test_reference_spur_dbc_rises_with_ripple():
    print("twice the ripple is 6 dB more spur")
    low = measure.reference_spur_dbc(100e6, 1e-3, 0.0, 0.0, 125e6)
    high = measure.reference_spur_dbc(100e6, 2e-3, 0.0, 0.0, 125e6)
    assert high - low == pytest.approx(6.0206, abs=1e-3)


def test_reference_spur_dbc_refuses_bad_input():
    print("no ripple, a negative ripple or a missing value is refused")
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(100e6, 0.0, 2e6, 0.0, 125e6)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(100e6, -1e-3, 2e6, 0.0, 125e6)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(100e6, None, 2e6, 0.0, 125e6)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(100e6, 1e-3, 2e6, 0.0, 0.0)


def test_largest_deviation_against_a_number_and_a_wave():
    print("largest deviation of a common mode")
    time = np.linspace(0, 200e-6, 2001)
    common = 0.9 + 0.1 * np.exp(-time / 10e-6)
    common[-50] += 0.02
    reference = np.full(time.size, 0.9)
    assert measure.largest_deviation(time, common, 0.9, 180e-6, 200e-6) == pytest.approx(0.02, rel=1e-3)
    assert measure.largest_deviation(time, common, reference, 180e-6, 200e-6) == pytest.approx(0.02, rel=1e-3)
    assert measure.largest_deviation(time, 1.8 - common, 0.9, 0, 200e-6) == pytest.approx(0.1)


def test_largest_deviation_holds_samples_on_both_window_bounds():
    print("deviations on the window's bounds count, those past them do not")
    time = np.arange(11.0)
    wave = np.zeros(11)
    wave[[2, 6, 8]] = [2.0, 1.0, 3.0]
    assert measure.largest_deviation(time, wave, 0.0, 3, 6) == pytest.approx(1.0)
    assert measure.largest_deviation(time, wave, 0.0, 3, 5.5) == 0.0
    assert measure.largest_deviation(time, wave, 0.0, 6, 7) == pytest.approx(1.0)
    assert measure.largest_deviation(time, wave, 0.0, 2, 6) == pytest.approx(2.0)
    assert measure.largest_deviation(time, wave, 0.0, 6.5, 10) == pytest.approx(3.0)


def test_largest_deviation_refuses_empty_window_and_garbled_input():
    print("an empty window or a garbled wave is refused")
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.largest_deviation(time, time, 0.0, 2, 3)
    with pytest.raises(ValueError):
        measure.largest_deviation(time, time[:-1], 0.0, 0, 1)
    with pytest.raises(ValueError):
        measure.largest_deviation(time, time, np.zeros(5), 0, 1)
    with pytest.raises(ValueError):
        measure.largest_deviation(time, None, 0.0, 0, 1)


def test_cycle_slope_of_a_ramp_with_a_jump_outside():
    print("charge per cycle over a range of cycles")
    values = np.array([5.0, -3.0, 1.0, 3.0, 5.0, 7.0, 100.0])
    assert measure.cycle_slope(values, 2, 5) == pytest.approx(2.0)
    assert measure.cycle_slope(-values, 2, 5) == pytest.approx(-2.0)


def test_cycle_slope_refuses_short_or_outside_ranges():
    print("fewer than three cycles or cycles outside the run are refused")
    values = np.arange(6.0)
    with pytest.raises(ValueError):
        measure.cycle_slope(values, 2, 3)
    with pytest.raises(ValueError):
        measure.cycle_slope(values, 3, 6)
    with pytest.raises(ValueError):
        measure.cycle_slope(values, 1.0, 4)
    with pytest.raises(ValueError):
        measure.cycle_slope(None, 0, 2)


def test_zero_crossing_between_and_beyond_the_points():
    print("equilibrium offset from two charges")
    assert measure.zero_crossing(-20e-12, 3e-15, 20e-12, -1e-15) * 1e12 == pytest.approx(10.0, rel=1e-9)
    assert measure.zero_crossing(20e-12, -1e-15, -20e-12, 3e-15) * 1e12 == pytest.approx(10.0, rel=1e-9)
    assert measure.zero_crossing(0.0, 1.0, 1.0, 2.0) == pytest.approx(-1.0)


def test_zero_crossing_refuses_a_flat_line():
    print("a flat line or one point is refused")
    with pytest.raises(ValueError):
        measure.zero_crossing(0.0, 1.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        measure.zero_crossing(1.0, 1.0, 1.0, 2.0)
    with pytest.raises(ValueError):
        measure.zero_crossing(0.0, None, 1.0, 2.0)
