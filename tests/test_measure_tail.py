"""Tail time constant tests"""

import numpy as np
import pytest

import measure


def ringing_tail(tau_ns, final=4.0, step=-0.01, ring=0.004):
    """A tail that rings for 30 ns and then settles exponentially, in ns and GHz."""
    t = np.linspace(0.0, 400.0, 8001)
    y = final + step * np.exp(-t / tau_ns) + ring * np.sin(t / 3.0) * (t < 30.0)
    return t, y


@pytest.mark.parametrize("tau_ns", [10.0, 20.0, 40.0])
def test_tail_time_constant_known_answer(tau_ns):
    t, y = ringing_tail(tau_ns)
    found = measure.tail_time_constant(t, y, 4.0, 4e-4, 4e-5, 0.0)
    assert found["tau"] == pytest.approx(tau_ns, rel=0.02)
    assert found["inner"] - found["outer"] == pytest.approx(tau_ns * np.log(10.0), rel=0.02)


def test_tail_time_constant_sees_a_factor_of_two_and_either_sign():
    t, slow = ringing_tail(40.0, step=+0.01)
    _, fast = ringing_tail(20.0, step=-0.01)
    slow_tau = measure.tail_time_constant(t, slow, 4.0, 4e-4, 4e-5, 0.0)["tau"]
    fast_tau = measure.tail_time_constant(t, fast, 4.0, 4e-4, 4e-5, 0.0)["tau"]
    assert slow_tau / fast_tau == pytest.approx(2.0, rel=0.03)


def test_tail_time_constant_refuses_bad_bands_and_tails():
    t, y = ringing_tail(20.0)
    with pytest.raises(ValueError):
        measure.tail_time_constant(t, y, 4.0, 4e-5, 4e-4, 0.0)
    with pytest.raises(ValueError):
        measure.tail_time_constant(t, y, 4.0, 4e-4, -1e-5, 0.0)
    flat = np.full_like(t, 4.0)
    with pytest.raises(ValueError):
        measure.tail_time_constant(t, flat, 4.0, 4e-4, 4e-5, 0.0)
    unsettled = 4.0 - 0.01 * np.exp(-t / 400.0)
    with pytest.raises(ValueError):
        measure.tail_time_constant(t, unsettled, 4.0, 4e-4, 4e-5, 0.0)
    with pytest.raises(ValueError):
        measure.tail_time_constant(t[:1], y[:1], 4.0, 4e-4, 4e-5, 0.0)
    garbled = y.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        measure.tail_time_constant(t, garbled, 4.0, 4e-4, 4e-5, 0.0)
