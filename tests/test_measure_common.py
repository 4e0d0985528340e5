"""Time average and steady amplitude"""

import numpy as np
import pytest

import measure


def test_time_average_weights_uneven_steps():
    # A step from 0 to 1 at 1 s, sampled densely before it and sparsely after
    t = np.concatenate((np.linspace(0, 1, 1001), [1.000001, 4.0]))
    y = np.concatenate((np.zeros(1001), [1.0, 1.0]))
    assert measure.time_average(t, y) == pytest.approx(0.75, abs=1e-4)
    assert np.mean(y) < 0.01


def test_time_average_window_and_sign():
    t = np.linspace(0, 2, 2001)
    y = np.where(t < 1, -3.0, 5.0)
    assert measure.time_average(t, y, 0.0, 0.5) == pytest.approx(-3.0)
    assert measure.time_average(t, y, 1.5, 2.0) == pytest.approx(5.0)


def test_time_average_refuses_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.time_average(t, np.ones(10))
    with pytest.raises(ValueError):
        measure.time_average(t, np.ones(11), 0.5, 0.5)
    with pytest.raises(ValueError):
        measure.time_average(t, np.ones(11), 0.5, 2.0)
    with pytest.raises(ValueError):
        measure.time_average(None, np.ones(11))
    with pytest.raises(ValueError):
        measure.time_average(t, np.full(11, np.nan))


def sine(amplitude, decay=0.0, offset=0.8):
    t = np.arange(0, 10e-9, 2e-12)
    return t, offset + amplitude * np.exp(-decay * t) * np.sin(2 * np.pi * 4e9 * t)


def test_steady_amplitude_known_answer():
    t, v = sine(0.3)
    assert measure.steady_amplitude(t, v, 5e-9, 9.9e-9) == pytest.approx(0.3, rel=1e-3)
    t, v = sine(0.6)
    assert measure.steady_amplitude(t, v, 5e-9, 9.9e-9) == pytest.approx(0.6, rel=1e-3)


def test_steady_amplitude_refuses_decay_and_growth():
    # 20 % over 2.5 ns between half centres
    t, v = sine(0.5, decay=1e8)
    with pytest.raises(ValueError, match="not steady"):
        measure.steady_amplitude(t, v, 5e-9, 9.9e-9)
    t, v = sine(0.5, decay=-1e8)
    with pytest.raises(ValueError, match="not steady"):
        measure.steady_amplitude(t, v, 5e-9, 9.9e-9)


def test_steady_amplitude_refuses_small_and_flat():
    t, v = sine(0.1)
    with pytest.raises(ValueError, match="below"):
        measure.steady_amplitude(t, v, 5e-9, 9.9e-9, minimum=0.15)
    with pytest.raises(ValueError):
        measure.steady_amplitude(t, np.full(t.size, 0.8), 5e-9, 9.9e-9)
    with pytest.raises(ValueError):
        measure.steady_amplitude(t, v[:-1], 5e-9, 9.9e-9)
    with pytest.raises(ValueError):
        measure.steady_amplitude(t, v, 5e-9, 20e-9)


def bursts(first, second, periods=20):
    """A 4 GHz sine of peak FIRST for PERIODS periods, then of peak SECOND for as many."""
    t = np.arange(0, 2 * periods * 250e-12, 0.5e-12)
    amplitude = np.where(t < periods * 250e-12, first, second)
    return t, 0.8 + amplitude * np.sin(2 * np.pi * 4e9 * t)


@pytest.mark.parametrize("first, second", [(0.3, 0.288), (0.288, 0.3)])
def test_steady_amplitude_passes_a_4_percent_step(first, second):
    print(f"halves of {first} and {second} V against a 5 % tolerance")
    t, v = bursts(first, second)
    assert measure.steady_amplitude(t, v, 0.0, t[-1]) == pytest.approx(0.294, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.282), (0.282, 0.3)])
def test_steady_amplitude_refuses_a_6_percent_step(first, second):
    print(f"halves of {first} and {second} V against a 5 % tolerance")
    t, v = bursts(first, second)
    with pytest.raises(ValueError, match="not steady"):
        measure.steady_amplitude(t, v, 0.0, t[-1])
    assert measure.steady_amplitude(t, v, 0.0, t[-1], tolerance=0.07) == pytest.approx(0.291, rel=1e-3)


def test_steady_amplitude_needs_four_crossings_in_each_half():
    # Crossings of the mean fall at 3/8, 7/8, 11/8 ... periods, so a half of 1.75 periods holds 3 and one of 2 holds 4
    print("halves of 1.75 and 2 periods")
    period = 250e-12
    t = np.arange(0, 4 * period + 1e-15, 0.5e-12)
    v = 0.8 + 0.3 * np.sin(2 * np.pi * t / period + np.pi / 4)
    assert measure.steady_amplitude(t, v, 0.0, 4 * period) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(ValueError, match="no oscillation between 0 and"):
        measure.steady_amplitude(t, v, 0.0, 3.5 * period)


def test_steady_amplitude_counts_a_sample_on_the_mean_once():
    # Every crossing of this triangle lands on a sample exactly at its mean
    print("triangle sampled on its mean")
    shape = [0.0, 0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25]
    t = np.arange(32.0)
    assert measure.steady_amplitude(t, np.tile(shape, 4), 0.0, 31.0) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ValueError, match="no oscillation"):
        measure.steady_amplitude(t[:16], np.tile(shape, 2), 0.0, 15.0)
