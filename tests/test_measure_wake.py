"""Wake transient measurements"""

import numpy as np
import pytest

import measure

F0 = 4e9
STEP = 5e-12
STOP = 400e-9


def chirp(error_ppm, tau, stop=STOP, f0=F0):
    """Sine whose frequency settles as f0 * (1 + error * exp(-t / tau)), sampled every 5 ps."""
    t = np.arange(0.0, stop, STEP)
    error = error_ppm * 1e-6
    phase = f0 * (t + error * tau * (1 - np.exp(-t / tau)))
    return t, np.sin(2 * np.pi * phase)


def cycles(error_ppm, tau, stop=STOP):
    t, wave = chirp(error_ppm, tau, stop)
    return measure.cycle_frequency(measure.crossings(t, wave, 0.0, "rise"))


def ppm(value, reference=F0):
    return 1e6 * (value / reference - 1)


def test_cycle_frequency_follows_a_chirp():
    print("cycle-by-cycle frequency of a chirp 1000 ppm high, tau 50 ns")
    middles, frequencies = cycles(1000.0, 50e-9)
    for instant_ns in (10, 50, 100, 200):
        index = np.argmin(np.abs(middles - instant_ns * 1e-9))
        expected = 1000.0 * np.exp(-middles[index] / 50e-9)
        assert ppm(frequencies[index]) == pytest.approx(expected, abs=2.0)


def test_cycle_frequency_of_plain_edges():
    middles, frequencies = measure.cycle_frequency([0.0, 250e-12, 500e-12, 1000e-12])
    assert np.allclose(middles * 1e12, [125.0, 375.0, 750.0])
    assert np.allclose(frequencies / 1e9, [4.0, 4.0, 2.0])


@pytest.mark.parametrize("edges", [None, [0.0, 1e-10], [0.0, 2e-10, 1e-10], [0.0, np.nan, 2e-10], [[0.0, 1e-10, 2e-10]], ["a", "b", "c"]])
def test_cycle_frequency_refuses_garbled_edges(edges):
    with pytest.raises(ValueError):
        measure.cycle_frequency(edges)


def test_mean_near_averages_the_window():
    t = np.arange(10) * 1e-9
    y = np.arange(10.0)
    assert measure.mean_near(t, y, 5e-9, 1.5e-9, minimum=3) == pytest.approx(5.0)
    assert measure.mean_near(t, y, 2e-9, 2e-9) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.mean_near(t, y, 5e-9, 0.5e-9, minimum=2)
    with pytest.raises(ValueError):
        measure.mean_near(t, y, 20e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.mean_near(t, y[:-1], 5e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.mean_near(t, y, 5e-9, -1e-9)
