"""Known-answer tests of the bias settling measurements"""

import numpy as np
import pytest

import measure


def exponential(tau_ns=10.0, step=0.1, start_ns=5.0, stop_ns=200.0, samples=20001):
    """A reference 0.9 V that jumps by STEP at START_NS and decays back with TAU_NS."""
    time = np.linspace(0.0, stop_ns * 1e-9, samples)
    wave = 0.9 + np.where(time >= start_ns * 1e-9, step * np.exp(-(time - start_ns * 1e-9) / (tau_ns * 1e-9)), 0.0)
    return time, wave


def test_settling_time_of_an_exponential():
    print("an exponential from 100 mV settles to 1 mV after tau ln(100)")
    time, wave = exponential(tau_ns=10.0)
    settle = measure.settling_time(time, wave, 0.9, 1e-3, 5e-9)
    assert settle * 1e9 == pytest.approx(10.0 * np.log(100.0), abs=0.02)


def test_settling_time_scales_with_tau_and_sign():
    print("twice the time constant gives twice the time, and a step down settles as a step up")
    time, wave = exponential(tau_ns=20.0)
    assert measure.settling_time(time, wave, 0.9, 1e-3, 5e-9) * 1e9 == pytest.approx(20.0 * np.log(100.0), abs=0.03)
    time, wave = exponential(tau_ns=10.0, step=-0.1)
    assert measure.settling_time(time, wave, 0.9, 1e-3, 5e-9) * 1e9 == pytest.approx(10.0 * np.log(100.0), abs=0.02)


def test_settling_time_takes_the_last_excursion():
    print("a late 3 mV glitch at 150 ns sets the time, not the first entry into the band")
    time, wave = exponential(tau_ns=10.0)
    glitch = (time > 150e-9) & (time < 152e-9)
    wave = wave + np.where(glitch, 3e-3, 0.0)
    settle = measure.settling_time(time, wave, 0.9, 1e-3, 5e-9)
    assert 146.9 < settle * 1e9 < 147.1


def test_settling_time_is_zero_inside_the_band():
    print("a reference that never leaves the band settles at once")
    time = np.linspace(0.0, 100e-9, 101)
    assert measure.settling_time(time, 0.9 + 0.5e-3 * np.sin(time * 1e8), 0.9, 1e-3, 10e-9) == 0.0


def test_settling_time_refuses_a_run_that_ends_outside():
    print("a waveform still 5 mV off at the end is refused")
    time, wave = exponential(tau_ns=10.0, stop_ns=40.0)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, 0.9, 1e-3, 5e-9)


def test_settling_time_refuses_garbled_input():
    print("missing, unequal, NaN and reversed inputs and a zero band are refused")
    time, wave = exponential()
    with pytest.raises(ValueError):
        measure.settling_time(None, wave, 0.9, 1e-3, 5e-9)
    with pytest.raises(ValueError):
        measure.settling_time(time[:-1], wave, 0.9, 1e-3, 5e-9)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.where(time > 1e-7, np.nan, wave), 0.9, 1e-3, 5e-9)
    with pytest.raises(ValueError):
        measure.settling_time(time[::-1], wave, 0.9, 1e-3, 5e-9)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, 0.9, 0.0, 5e-9)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, 0.9, 1e-3, 1.0)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, "0.9", 1e-3, 5e-9)


def test_end_span_of_a_ramp():
    print("a ramp of 1 mV/100 ns moves 0.5 mV over its last 50 ns")
    time = np.linspace(0.0, 400e-9, 4001)
    wave = 0.9 + 1e4 * time
    assert measure.end_span(time, wave, 50e-9) * 1e3 == pytest.approx(0.5, abs=1e-6)
    assert measure.end_span(time, np.full(time.size, 0.9), 50e-9) == 0.0


def test_end_span_refuses_a_window_past_the_run():
    print("a window as long as the run, a zero window and a garbled wave are refused")
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(ValueError):
        measure.end_span(time, time, 100e-9)
    with pytest.raises(ValueError):
        measure.end_span(time, time, 0.0)
    with pytest.raises(ValueError):
        measure.end_span(time, [0.0, 1.0], 10e-9)


def test_slowest_in_both_orders():
    print("the slowest reference is found whatever the order")
    assert measure.slowest({"vcm": 40e-9, "vgn": 80e-9}) == ("vgn", 80e-9)
    assert measure.slowest({"vgn": 80e-9, "vcm": 40e-9}) == ("vgn", 80e-9)
    assert measure.slowest({"icp_ref": 0.0}) == ("icp_ref", 0.0)


def test_slowest_refuses_garbled_input():
    print("an empty, negative, NaN or non-numeric time is refused")
    for settling in ({}, None, [40e-9], {"vcm": -1e-9}, {"vcm": float("nan")}, {"vcm": "40"}, {"vcm": True}):
        with pytest.raises(ValueError):
            measure.slowest(settling)
