"""Known-answer tests of the comparator measurements"""

import numpy as np
import pytest

import measure


def bisect(flip, low=-0.02, high=0.02, steps=10):
    """Trials of an ideal comparator that decides 1 above FLIP, in the order the bench runs them."""
    values, decisions = [low, high], [int(low > flip), int(high > flip)]
    for _ in range(steps):
        value = (low + high) / 2
        decided = int(value > flip)
        values.append(value)
        decisions.append(decided)
        if decided:
            high = value
        else:
            low = value
    return values, decisions


def test_logic_levels_of_rail_samples():
    print("logic levels of sampled outputs")
    assert measure.logic_levels([0.0, 1.8, 0.1, 1.75], 1.8) == [0, 1, 0, 1]


def test_logic_levels_refuse_an_undecided_output():
    print("an output at mid-rail is refused")
    with pytest.raises(ValueError):
        measure.logic_levels([0.0, 0.9], 1.8)
    with pytest.raises(ValueError):
        measure.logic_levels([], 1.8)
    with pytest.raises(ValueError):
        measure.logic_levels([0.0, float("nan")], 1.8)


def test_flip_point_of_a_bisection():
    print("flip point of an ideal comparator at +1.234 mV and at -3.3 mV")
    for flip in (1.234e-3, -3.3e-3):
        values, decisions = bisect(flip)
        found = measure.flip_point(values, decisions)
        assert found * 1e3 == pytest.approx(flip * 1e3, abs=0.04)


def test_flip_point_in_any_order():
    print("flip point does not depend on the order of the trials")
    values = [0.004, -0.002, 0.001, 0.0]
    decisions = [1, 0, 1, 0]
    assert measure.flip_point(values, decisions) * 1e3 == pytest.approx(0.5)
    assert measure.flip_point(values[::-1], decisions[::-1]) * 1e3 == pytest.approx(0.5)


def test_flip_point_refuses_a_bracket_without_a_flip():
    print("a bracket that never flips, and a 0 above a 1, are refused")
    with pytest.raises(ValueError):
        measure.flip_point([-0.01, 0.0, 0.01], [1, 1, 1])
    with pytest.raises(ValueError):
        measure.flip_point([-0.01, 0.0, 0.01], [0, 0, 0])
    with pytest.raises(ValueError):
        measure.flip_point([-0.01, 0.0, 0.01], [0, 1, 0])
    with pytest.raises(ValueError):
        measure.flip_point([-0.01, 0.01], [0])
    with pytest.raises(ValueError):
        measure.flip_point([0.0, 0.0], [0, 1])


def test_offset_and_hysteresis_keep_their_sign():
    print("offset is the mean of the flips, hysteresis the flip from above less the one from below")
    offset, width = measure.offset_and_hysteresis(-0.5e-3, 1.5e-3)
    assert offset * 1e3 == pytest.approx(0.5)
    assert width * 1e3 == pytest.approx(-2.0)
    offset, width = measure.offset_and_hysteresis(1.5e-3, -0.5e-3)
    assert offset * 1e3 == pytest.approx(0.5)
    assert width * 1e3 == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.offset_and_hysteresis(None, 1e-3)


def test_deviation_at_instants_picks_the_largest():
    print("deviation of a ramp from its reference at chosen instants")
    time = np.linspace(0, 10e-9, 1001)
    wave = 0.75 + 1e-3 * np.sin(2 * np.pi * time / 10e-9)
    found = measure.deviation_at(time, wave, 0.75, [2.5e-9, 5e-9])
    assert found * 1e3 == pytest.approx(1.0, abs=1e-3)
    found = measure.deviation_at(time, wave, 0.75, [5e-9, 7.5e-9])
    assert found * 1e3 == pytest.approx(1.0, abs=1e-3)
    found = measure.deviation_at(time, wave, 0.75, [1.25e-9])
    assert found * 1e3 == pytest.approx(np.sqrt(0.5), abs=1e-3)


def test_deviation_at_refuses_instants_outside_the_run():
    print("instants outside the run, or out of order, are refused")
    time = np.linspace(0, 10e-9, 101)
    wave = np.zeros_like(time)
    with pytest.raises(ValueError):
        measure.deviation_at(time, wave, 0.0, [5e-9, 11e-9])
    with pytest.raises(ValueError):
        measure.deviation_at(time, wave, 0.0, [5e-9, 4e-9])
    with pytest.raises(ValueError):
        measure.deviation_at(time, wave[:-1], 0.0, [5e-9])


def steps(time, changes, rise=20e-12):
    """A 1.8 V logic wave that toggles at each of CHANGES, starting low."""
    wave = np.zeros_like(time)
    level = 0.0
    for change in changes:
        target = 1.8 - level
        ramp = np.clip((time - change) / rise, 0, 1)
        wave = np.where(time >= change, level + (target - level) * ramp, wave)
        level = target
    return wave


def test_decision_delay_is_the_longest_after_an_edge():
    print("decision delay: 300 ps after one edge, 700 ps after another, none after a third")
    time = np.arange(0, 30e-9, 2e-12)
    edges = [4e-9, 12e-9, 20e-9]
    out = steps(time, [4.3e-9, 12.7e-9])
    delay = measure.decision_delay(time, out, 0.9, edges, 8e-9)
    assert delay * 1e12 == pytest.approx(710, abs=2)
    out = steps(time, [4.7e-9, 12.3e-9, 20.1e-9])
    delay = measure.decision_delay(time, out, 0.9, edges, 8e-9)
    assert delay * 1e12 == pytest.approx(710, abs=2)


def test_decision_delay_refuses_an_output_that_never_moves():
    print("an output that never crosses, or crosses only after its window, is refused")
    time = np.arange(0, 30e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.decision_delay(time, np.zeros_like(time), 0.9, [4e-9, 12e-9], 8e-9)
    late = steps(time, [29e-9])
    with pytest.raises(ValueError):
        measure.decision_delay(time, late, 0.9, [4e-9, 12e-9], 8e-9)
    assert measure.decision_delay(time, late, 0.9, [4e-9, 12e-9], 20e-9) * 1e9 == pytest.approx(17.01, abs=0.01)
    with pytest.raises(ValueError):
        measure.decision_delay(time, late, 0.9, [4e-9, 12e-9], 0.0)
    with pytest.raises(ValueError):
        measure.decision_delay(time, late, 0.9, [12e-9, 4e-9], 8e-9)


def test_residual_offset_is_the_mean_of_both_searches():
    print("offset left over a search and its swapped repeat")
    assert measure.residual_offset(4.0e-3, -3.5e-3) * 1e3 == pytest.approx(0.25)
    assert measure.residual_offset(-3.5e-3, 4.0e-3) * 1e3 == pytest.approx(0.25)
    assert measure.residual_offset(1.0e-3, 2.0e-3) * 1e3 == pytest.approx(1.5)
    with pytest.raises(ValueError):
        measure.residual_offset(float("nan"), 1e-3)
