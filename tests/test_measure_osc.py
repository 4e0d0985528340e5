"""Oscillator bench measurements"""

import numpy as np
import pytest

import measure

F0 = 4e9


def wave(phase_deg, amplitude=1.0, offset=0.0):
    t = np.linspace(0, 5e-9, 5001)
    return t, offset + amplitude * np.sin(2 * np.pi * F0 * t - np.radians(phase_deg))


def test_phase_lag_known_lag_and_sign():
    print("phase lag of a delayed and of an advanced sine")
    t, reference = wave(0.0)
    _, late = wave(45.0, amplitude=0.3, offset=0.9)
    _, early = wave(-30.0, amplitude=2.0)
    assert measure.phase_lag(t, reference, late, F0, 1e-9, 5e-9) == pytest.approx(45.0, abs=0.05)
    assert measure.phase_lag(t, reference, early, F0, 1e-9, 5e-9) == pytest.approx(-30.0, abs=0.05)
    assert measure.phase_lag(t, late, reference, F0, 1e-9, 5e-9) == pytest.approx(-45.0, abs=0.05)


@pytest.mark.parametrize("periods", [2.3, 2.5, 2.75, 15.6])
def test_phase_lag_cuts_a_ragged_window_to_whole_periods(periods):
    print(f"window of {periods} periods")
    t, reference = wave(0.0)
    _, late = wave(45.0, amplitude=0.3, offset=0.9)
    stop = 1e-9 + periods / F0
    assert measure.phase_lag(t, reference, late, F0, 1e-9, stop) == pytest.approx(45.0, abs=0.05)
    assert measure.phase_lag(t, late, reference, F0, 1e-9, stop) == pytest.approx(-45.0, abs=0.05)


def test_phase_lag_wraps():
    t, reference = wave(0.0)
    _, far = wave(200.0)
    assert measure.phase_lag(t, reference, far, F0, 0.0, 5e-9) == pytest.approx(-160.0, abs=0.05)


def test_phase_lag_refuses_bad_input():
    t, reference = wave(0.0)
    with pytest.raises(ValueError):
        measure.phase_lag(t, reference, np.full(t.size, 0.5), F0, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.phase_lag(t, reference, reference[:-1], F0, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.phase_lag(t, reference, reference, F0, 1e-9, 1.2e-9)
    with pytest.raises(ValueError):
        measure.phase_lag(t, reference, reference, -F0, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.phase_lag(t, None, reference, F0, 1e-9, 5e-9)


def test_slope_sign_and_size():
    print("Kvco-style slopes")
    assert measure.slope(-0.05, 4.01e9, 0.05, 3.99e9) == pytest.approx(-2e8)
    assert measure.slope(0.05, 3.99e9, -0.05, 4.01e9) == pytest.approx(-2e8)
    assert measure.slope(1.75, 4.0e9, 1.85, 4.001e9) == pytest.approx(1e7)
    with pytest.raises(ValueError):
        measure.slope(0.1, 1.0, 0.1, 2.0)
    with pytest.raises(ValueError):
        measure.slope(0.0, float("nan"), 0.1, 2.0)


def band(step=50e6, kvco=100e6, gap_at=None):
    """Sixteen codes rising by STEP, each tuned by KVCO over vd = -0.8 to 0.8 V."""
    table = {}
    for code in range(16):
        centre = 3.65e9 + step * code + (30e6 if gap_at is not None and code > gap_at else 0.0)
        table[code] = {vd: centre - kvco * vd for vd in (-0.8, 0.8)}
    return table


def test_tuning_figures_known_band():
    print("band, overlap and range of a linear bank")
    figures = measure.tuning_figures(band(), -0.8, 0.8)
    assert figures["f_low"] == pytest.approx(3.57e9)
    assert figures["f_high"] == pytest.approx(3.65e9 + 750e6 + 80e6)
    assert figures["overlap"] == pytest.approx(160e6 - 50e6)
    assert figures["range_steps_min"] == pytest.approx(160e6 / 50e6)


def test_tuning_figures_gap_and_worst_range():
    table = band(gap_at=6)
    figures = measure.tuning_figures(table, -0.8, 0.8)
    assert figures["overlap"] == pytest.approx(160e6 - 80e6)
    # codes 6 and 7 see the 80 MHz step on one side
    assert figures["range_steps_min"] == pytest.approx(160e6 / 65e6)
    assert figures["f_high"] == pytest.approx(3.65e9 + 750e6 + 30e6 + 80e6)
    narrow = band(step=60e6, kvco=20e6)
    figures = measure.tuning_figures(narrow, -0.8, 0.8)
    assert figures["overlap"] == pytest.approx(32e6 - 60e6)


def test_tuning_figures_refuses_wrong_sense_and_bad_input():
    table = band()
    table[5] = {vd: 3.9e9 + 1e8 * vd for vd in (-0.8, 0.8)}
    with pytest.raises(ValueError):
        measure.tuning_figures(table, -0.8, 0.8)
    table = band()
    table[3], table[4] = table[4], table[3]
    with pytest.raises(ValueError):
        measure.tuning_figures(table, -0.8, 0.8)
    table = band()
    del table[7]
    with pytest.raises(ValueError):
        measure.tuning_figures(table, -0.8, 0.8)
    table = band()
    del table[2][0.8]
    with pytest.raises(ValueError):
        measure.tuning_figures(table, -0.8, 0.8)
    with pytest.raises(ValueError):
        measure.tuning_figures({}, -0.8, 0.8)


def test_band_margins():
    print("row 1 margins")
    low, high = measure.band_margins(3.822e9, 4.182e9)
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(2.0)
    low, high = measure.band_margins(3.95e9, 4.05e9)
    assert low < 0 and high < 0
    with pytest.raises(ValueError):
        measure.band_margins(3.6e9, 4.4e9, 4.1e9, 3.9e9)
    with pytest.raises(ValueError):
        measure.band_margins(None, 4.4e9)


def test_largest_difference_picks_the_worst_in_the_window():
    print("drain-to-gate peak")
    t = np.linspace(0, 4e-9, 4001)
    drain = 1.1 + 0.7 * np.sin(2 * np.pi * F0 * t)
    gate = np.zeros_like(t)
    assert measure.largest_difference(t, drain, gate, 1e-9, 4e-9) == pytest.approx(1.8, abs=1e-3)
    assert measure.largest_difference(t, gate, drain, 1e-9, 4e-9) == pytest.approx(-0.4, abs=1e-3)
    spike = drain.copy()
    spike[100] = 5.0
    assert measure.largest_difference(t, spike, gate, 1e-9, 4e-9) == pytest.approx(1.8, abs=1e-3)
    assert measure.largest_difference(t, spike, gate, 0.0, 4e-9) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        measure.largest_difference(t, drain, gate[:-1], 1e-9, 4e-9)
    with pytest.raises(ValueError):
        measure.largest_difference(t, drain, gate, 5e-9, 6e-9)


def tank(loss, negative, f0=4e9, capacitance=0.79e-12):
    """Admittance of a parallel tank with LOSS and a core of NEGATIVE conductance."""
    frequency = np.linspace(3e9, 5e9, 2001)
    inductance = 1 / ((2 * np.pi * f0) ** 2 * capacitance)
    omega = 2 * np.pi * frequency
    return frequency, np.full(frequency.size, loss - negative), omega * capacitance - 1 / (omega * inductance)


def test_startup_gain_known_tank():
    print("start-up gain of a tank with a known loss")
    frequency, real, imaginary = tank(2e-3, 5e-3)
    gain, resonance = measure.startup_gain(6e-3, 4e-3, frequency, real, imaginary)
    assert gain == pytest.approx(2.5)
    assert resonance == pytest.approx(4e9, rel=1e-4)
    frequency, real, imaginary = tank(4e-3, 2e-3, f0=3.5e9)
    gain, resonance = measure.startup_gain(3e-3, 1e-3, frequency, real, imaginary)
    assert gain == pytest.approx(0.5)
    assert resonance == pytest.approx(3.5e9, rel=1e-4)


def test_startup_gain_refuses_bad_input():
    frequency, real, imaginary = tank(2e-3, 5e-3)
    with pytest.raises(ValueError):
        measure.startup_gain(0.0, 0.0, frequency, real, imaginary)
    with pytest.raises(ValueError):
        measure.startup_gain(6e-3, 4e-3, frequency, real, np.full(frequency.size, 1e-3))
    with pytest.raises(ValueError):
        measure.startup_gain(6e-3, 4e-3, frequency, real - 1.0, imaginary)
    with pytest.raises(ValueError):
        measure.startup_gain(6e-3, 4e-3, frequency, real[:-1], imaginary)
    with pytest.raises(ValueError):
        measure.startup_gain(float("nan"), 4e-3, frequency, real, imaginary)


def stepped(first, second, stop=10e-9, switch=5e-9, offset=0.8):
    """Sine at FIRST Hz until SWITCH, then at SECOND Hz, with a continuous phase."""
    t = np.linspace(0, stop, 20001)
    phase = 2 * np.pi * np.where(t < switch, first * t, first * switch + second * (t - switch))
    return t, offset + 0.4 * np.sin(phase)


def test_frequency_drift_known_step_and_sign():
    print("drift of a tank that steps down and of one that steps up")
    t, v = stepped(4.0e9, 3.9996e9)
    first, second, drift = measure.frequency_drift(t, v, 0.8, 0.0, 10e-9)
    assert first / 1e6 == pytest.approx(4000.0, abs=0.01)
    assert second / 1e6 == pytest.approx(3999.6, abs=0.01)
    assert drift == pytest.approx(-100.0, abs=1.0)
    t, v = stepped(3.9996e9, 4.0e9)
    first, second, drift = measure.frequency_drift(t, v, 0.8, 0.0, 10e-9)
    assert first / 1e6 == pytest.approx(3999.6, abs=0.01)
    assert drift == pytest.approx(100.0, abs=1.0)


def test_frequency_drift_steady_tank_and_window():
    print("a steady tank drifts by nothing, and only the window counts")
    t, v = stepped(4.0e9, 4.0e9)
    assert measure.frequency_drift(t, v, 0.8, 2e-9, 10e-9)[2] == pytest.approx(0.0, abs=0.5)
    t, v = stepped(3.6e9, 4.0e9, switch=2e-9)
    first, second, drift = measure.frequency_drift(t, v, 0.8, 4e-9, 10e-9)
    assert first / 1e6 == pytest.approx(4000.0, abs=0.01)
    assert drift == pytest.approx(0.0, abs=0.5)


def test_frequency_drift_refuses_bad_input():
    t, v = stepped(4.0e9, 4.0e9)
    with pytest.raises(ValueError):
        measure.frequency_drift(t, np.full(t.size, 0.8), 0.8, 0.0, 10e-9)
    with pytest.raises(ValueError):
        measure.frequency_drift(t, v, 0.8, 9.5e-9, 10e-9)
    with pytest.raises(ValueError):
        measure.frequency_drift(t, v, 0.8, 4e-9, 12e-9)
    with pytest.raises(ValueError):
        measure.frequency_drift(t, v[:-1], 0.8, 0.0, 10e-9)
    with pytest.raises(ValueError):
        measure.frequency_drift(t, v, 0.8, 6e-9, 4e-9)
    with pytest.raises(ValueError):
        measure.frequency_drift(t, None, 0.8, 0.0, 10e-9)
