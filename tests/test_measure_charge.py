"""Known-answer tests of the linear loop and the filter resistance"""

import math

import numpy as np
import pytest

import measure

KVCO = 100e6
RATIO = 32
R = 30e3
C1 = 16e-12
C2 = 0.6e-12
DELAY = 4e-9


def hand_current(crossover, delay_free=True):
    """Pump current that puts |G| = 1 at CROSSOVER, from the magnitude of G written out by hand."""
    omega = 2 * math.pi * crossover
    zero = omega * R * C1
    pole = omega * R * C1 * C2 / (C1 + C2)
    impedance = math.sqrt(1 + zero ** 2) / (omega * (C1 + C2) * math.sqrt(1 + pole ** 2))
    return RATIO * omega / (2 * KVCO * impedance)


def test_crossover_and_margin_by_hand():
    print("crossover and margin of a type-2 loop against the hand formulas")
    current = hand_current(1.2e6)
    crossover, margin, _ = measure.linear_loop(current, KVCO, RATIO, R, C1, C2, DELAY)
    omega = 2 * math.pi * 1.2e6
    expected = math.degrees(math.atan(omega * R * C1) - math.atan(omega * R * C1 * C2 / (C1 + C2)) - omega * DELAY)
    assert crossover == pytest.approx(1.2e6, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_plan_loop():
    print("the plan's loop: 52 uA, 100 MHz/V, N = 32, 30 kohm, 16 pF and 0.6 pF, half of 8 ns")
    crossover, margin, bandwidth = measure.linear_loop(52e-6, KVCO, RATIO, R, C1, C2, DELAY)
    assert crossover == pytest.approx(1.511e6, rel=2e-3)
    assert margin == pytest.approx(66.09, abs=0.05)
    assert bandwidth == pytest.approx(2.227e6, rel=2e-3)


def test_delay_lowers_the_margin_by_omega_t_over_two():
    print("the half-period delay costs exactly w_c T / 2 of margin and leaves the crossover")
    current = hand_current(1.5e6)
    without = measure.linear_loop(current, KVCO, RATIO, R, C1, C2, 0.0)
    with_delay = measure.linear_loop(current, KVCO, RATIO, R, C1, C2, DELAY)
    assert with_delay[0] == pytest.approx(without[0], rel=1e-9)
    assert without[1] - with_delay[1] == pytest.approx(math.degrees(2 * math.pi * without[0] * DELAY), abs=1e-6)


def test_second_order_bandwidth():
    print("with C2 negligible and no delay the closed loop is the textbook second-order one")
    current = 40e-6
    natural = math.sqrt(2 * current * KVCO / (RATIO * C1))
    damping = natural * R * C1 / 2
    term = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    _, margin, bandwidth = measure.linear_loop(current, KVCO, RATIO, R, C1, 1e-20, 0.0)
    assert bandwidth == pytest.approx(expected, rel=1e-4)
    assert margin > 70


def test_twice_the_current_widens_the_loop():
    print("a factor of 2 in the pump current moves crossover and bandwidth, in both orders")
    low = measure.linear_loop(40e-6, KVCO, RATIO, R, C1, C2, DELAY)
    high = measure.linear_loop(80e-6, KVCO, RATIO, R, C1, C2, DELAY)
    assert high[0] / low[0] > 1.5
    assert high[2] / low[2] > 1.5
    assert low[2] < high[2]


def test_kvco_sign_does_not_matter():
    print("a negative Kvco gives the same loop")
    assert measure.linear_loop(52e-6, -KVCO, RATIO, R, C1, C2, DELAY) == \
        pytest.approx(measure.linear_loop(52e-6, KVCO, RATIO, R, C1, C2, DELAY), rel=1e-12)


def test_loop_gain_is_twice_one_side():
    print("the gain carries 2 Z of one side: at high frequency it tends to 2 I Kvco R / (N s)")
    frequency = 1e9
    gain = measure.loop_gain(frequency, 52e-6, KVCO, RATIO, R, C1, 1e-20, 0.0)
    assert abs(gain) == pytest.approx(2 * 52e-6 * KVCO * R / (RATIO * 2 * math.pi * frequency), rel=1e-3)


@pytest.mark.parametrize("field, value", [
    ("current", 0.0), ("current", -1e-6), ("current", float("nan")), ("kvco", 0.0), ("kvco", float("nan")),
    ("ratio", 0), ("resistance", 0.0), ("resistance", -30e3), ("c1", 0.0), ("c2", -1e-12), ("c2", float("nan")),
    ("delay", -1e-9), ("delay", float("nan")), ("c1", "16p"), ("resistance", None)])
def test_garbled_loop_is_refused(field, value):
    print(f"a loop with {field} = {value!r} is refused")
    values = dict(current=52e-6, kvco=KVCO, ratio=RATIO, resistance=R, c1=C1, c2=C2, delay=DELAY)
    values[field] = value
    with pytest.raises(ValueError):
        measure.linear_loop(**values)


def test_unstable_loop_is_refused():
    print("a loop whose delay eats the margin is refused")
    with pytest.raises(ValueError):
        measure.linear_loop(52e-6, KVCO, RATIO, R, C1, C2, 200e-9)


def test_branch_resistance_known_answer():
    print("R back from the real part of a side's admittance")
    frequency = 50e6
    omega = 2 * math.pi * frequency
    for resistance in (25e3, 36e3):
        admittance = 1j * omega * C2 + 1 / (resistance + 1 / (1j * omega * C1))
        assert measure.branch_resistance(frequency, admittance.real, C1) == pytest.approx(resistance, rel=1e-9)
    assert measure.branch_resistance(frequency, 1 / 30e3, C1) != pytest.approx(2 * 30e3, rel=0.1)


def test_branch_resistance_refuses_garbled_input():
    print("a conductance of zero, below zero, NaN or out of reach is refused")
    for conductance in (0.0, -1e-5, float("nan"), 1.0):
        with pytest.raises(ValueError):
            measure.branch_resistance(50e6, conductance, C1)
    with pytest.raises(ValueError):
        measure.branch_resistance(50e6, 1 / 30e3, 0.0)
    with pytest.raises(ValueError):
        measure.branch_resistance(np.nan, 1 / 30e3, C1)
