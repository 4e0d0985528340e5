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


@pytest.mark.parametrize("error_ppm, tau", [(800.0, 40e-9), (800.0, 80e-9), (-800.0, 40e-9), (-3000.0, 25e-9)])
def test_settling_fit_finds_final_tau_and_sign(error_ppm, tau):
    print(f"settling of {error_ppm:+.0f} ppm with tau {tau * 1e9:.0f} ns")
    middles, frequencies = cycles(error_ppm, tau)
    fit = measure.settling_fit(middles, frequencies, 100e-9, middles[-1], 1e-9, 300e-9)
    assert ppm(fit["final"]) == pytest.approx(0.0, abs=1.0)
    assert fit["tau"] * 1e9 == pytest.approx(tau * 1e9, rel=0.02)
    remaining = error_ppm * np.exp(-100e-9 / tau)
    assert 1e6 * fit["step"] / F0 == pytest.approx(remaining, rel=0.03)
    assert abs(1e6 * fit["shift"] / F0) < 1.0
    assert 1e6 * fit["rms"] / F0 < 1.0


def test_settling_fit_tells_tau_and_its_double_apart():
    middles, frequencies = cycles(1000.0, 40e-9)
    _, doubled = cycles(1000.0, 80e-9)
    short = measure.settling_fit(middles, frequencies, 50e-9, middles[-1], 1e-9, 300e-9)
    long = measure.settling_fit(middles, doubled, 50e-9, middles[-1], 1e-9, 300e-9)
    assert long["tau"] / short["tau"] == pytest.approx(2.0, rel=0.03)


def test_settling_fit_shift_flags_a_tail_longer_than_its_window():
    print("a second, slower settling that the window cannot pin")
    t = np.arange(0.0, STOP, STEP)
    phase = F0 * (t + 1e-3 * 40e-9 * (1 - np.exp(-t / 40e-9)) + 1e-3 * 600e-9 * (1 - np.exp(-t / 600e-9)))
    middles, frequencies = measure.cycle_frequency(measure.crossings(t, np.sin(2 * np.pi * phase), 0.0, "rise"))
    fit = measure.settling_fit(middles, frequencies, 100e-9, middles[-1], 1e-9, 2e-6)
    assert abs(1e6 * fit["shift"] / F0) > 20.0


def test_settling_fit_refuses_a_flat_or_short_record():
    middles, frequencies = cycles(0.0, 40e-9)
    with pytest.raises(ValueError):
        measure.settling_fit(middles, frequencies, 100e-9, middles[-1], 1e-9, 300e-9)
    middles, frequencies = cycles(1000.0, 40e-9, stop=3e-9)
    with pytest.raises(ValueError):
        measure.settling_fit(middles, frequencies, 0.5e-9, middles[-1], 1e-9, 300e-9)


def test_settling_fit_refuses_garbled_input():
    middles, frequencies = cycles(1000.0, 40e-9)
    with pytest.raises(ValueError):
        measure.settling_fit(middles, frequencies[:-1], 100e-9, middles[-1], 1e-9, 300e-9)
    broken = frequencies.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.settling_fit(middles, broken, 100e-9, middles[-1], 1e-9, 300e-9)
    with pytest.raises(ValueError):
        measure.settling_fit(middles, frequencies, 100e-9, 2 * STOP, 1e-9, 300e-9)
    with pytest.raises(ValueError):
        measure.settling_fit(middles, frequencies, 100e-9, middles[-1], 300e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.settling_fit(None, frequencies, 100e-9, middles[-1], 1e-9, 300e-9)


def test_settling_fit_refuses_scatter_without_settling():
    print("a settled record with 40 ppm of cycle scatter, and the same record with a settling")
    generator = np.random.default_rng(3)
    middles, frequencies = cycles(0.0, 40e-9)
    scatter = generator.normal(0.0, 40e-6 * F0, frequencies.size)
    with pytest.raises(ValueError):
        measure.settling_fit(middles, frequencies + scatter, 100e-9, middles[-1], 1e-9, 300e-9)
    middles, frequencies = cycles(800.0, 60e-9)
    scatter = generator.normal(0.0, 40e-6 * F0, frequencies.size)
    fit = measure.settling_fit(middles, frequencies + scatter, 100e-9, middles[-1], 1e-9, 300e-9)
    assert fit["tau"] * 1e9 == pytest.approx(60.0, rel=0.1)
    assert ppm(fit["final"]) == pytest.approx(0.0, abs=5.0)
