"""Band choice, buffer delays and toggling"""

import numpy as np
import pytest

import measure

INDUCTANCE = 2e-9


def bank(codes=16, fixed=0.3e-12, step=30e-15, falling=False):
    """Bank capacitance by code, rising or falling with the code."""
    values = fixed + step * np.arange(codes)
    return values[::-1].copy() if falling else values


def frequency(capacitance):
    return 1.0 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))


def test_node_capacitance_known_answer():
    # 100 fF at 4 GHz draws 2.513 mA from 1 V
    current = 2 * np.pi * 4e9 * 100e-15
    assert measure.node_capacitance(4e9, current, 1.0) * 1e15 == pytest.approx(100.0, rel=1e-9)
    assert measure.node_capacitance(4e9, current, 0.5) * 1e15 == pytest.approx(200.0, rel=1e-9)
    assert measure.node_capacitance(4e9, -current, 1.0) * 1e15 == pytest.approx(-100.0, rel=1e-9)


def test_node_capacitance_refuses_bad_input():
    for arguments in ((0.0, 1e-3, 1.0), (4e9, 1e-3, 0.0), (4e9, None, 1.0), (4e9, float("nan"), 1.0)):
        with pytest.raises(ValueError):
            measure.node_capacitance(*arguments)


@pytest.mark.parametrize("falling", [False, True])
def test_band_for_target_finds_the_code(falling):
    capacitances = bank(falling=falling)
    rest = 0.42e-12
    actual = frequency(capacitances + rest)
    target = actual[11]
    print(f"bank {'falling' if falling else 'rising'} with the code, target {target / 1e9:.4f} GHz")

    # Measured at code 3, far from the answer, in either direction of the bank
    code, predicted = measure.band_for_target(capacitances, 3, actual[3], target, INDUCTANCE)
    assert code == 11
    assert predicted == pytest.approx(actual, rel=1e-9)

    # A target between two codes takes the nearer one
    nearer = 0.7 * actual[5] + 0.3 * actual[6]
    assert measure.band_for_target(capacitances, 3, actual[3], nearer, INDUCTANCE)[0] == 5
    nearer = 0.3 * actual[5] + 0.7 * actual[6]
    assert measure.band_for_target(capacitances, 3, actual[3], nearer, INDUCTANCE)[0] == 6


def test_band_for_target_ends_of_the_bank():
    capacitances = bank()
    actual = frequency(capacitances + 0.42e-12)
    assert measure.band_for_target(capacitances, 7, actual[7], 2 * actual[0], INDUCTANCE)[0] == 0
    assert measure.band_for_target(capacitances, 7, actual[7], 0.5 * actual[-1], INDUCTANCE)[0] == 15


def test_band_for_target_refuses_bad_input():
    capacitances = bank()
    for arguments in ((capacitances, 16, 4e9, 4e9, INDUCTANCE), (capacitances, -1, 4e9, 4e9, INDUCTANCE),
                      (capacitances, 2.0, 4e9, 4e9, INDUCTANCE), (capacitances, True, 4e9, 4e9, INDUCTANCE),
                      (capacitances, 3, 0.0, 4e9, INDUCTANCE), (capacitances, 3, 4e9, 4e9, -INDUCTANCE),
                      (None, 3, 4e9, 4e9, INDUCTANCE), ([1e-13], 0, 4e9, 4e9, INDUCTANCE),
                      (capacitances, 3, 40e9, 4e9, INDUCTANCE)):
        with pytest.raises(ValueError):
            measure.band_for_target(*arguments)


def test_edge_delays_known_answer():
    reference = np.arange(20) * 250e-12
    early = reference[2:18] + 30e-12
    late = reference[2:18] + 45e-12
    delays = measure.edge_delays(reference, [early, late])
    assert delays == pytest.approx([30e-12, 45e-12], abs=1e-16)

    # Edges outside the reference span are dropped
    outside = np.concatenate(([-100e-12], reference[2:18] + 30e-12, [10e-9]))
    assert measure.edge_delays(reference, [outside])[0] == pytest.approx(30e-12, abs=1e-16)

    # A delay past one period wraps to the latest reference edge
    assert measure.edge_delays(reference, [reference[2:18] + 260e-12])[0] == pytest.approx(10e-12, abs=1e-16)


def test_edge_delays_refuses_bad_input():
    reference = np.arange(20) * 250e-12
    for instances in (None, [], [reference[3:4] + 1e-12], [reference[::-1]], [[np.nan, 1e-9]], "edges"):
        with pytest.raises(ValueError):
            measure.edge_delays(reference, instances)
    with pytest.raises(ValueError):
        measure.edge_delays([1e-9], [reference])


def test_spread_known_answer():
    assert measure.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert measure.spread(np.array([0.5, 0.5, 0.5])) == 0.0
    assert measure.spread([10e-12, 10.6e-12, 9.4e-12]) * 1e12 == pytest.approx(0.6, rel=1e-9)
    for values in (None, [1.0, 2.0], [1.0, np.nan, 2.0], ["a", "b", "c"]):
        with pytest.raises(ValueError):
            measure.spread(values)


def clock(swing, offset=0.9, cycles=20):
    t = np.arange(0, cycles * 250e-12, 1.25e-12)
    return t, offset + swing * np.sin(2 * np.pi * 4e9 * t)


def test_toggles_known_answer():
    t, v = clock(0.9)
    assert measure.toggles(t, v, 0.9, 1e-9, 16) == 1
    assert measure.toggles(t, v, 0.9, 1e-9, 17) == 0

    # A gate stuck low or high, or swinging short of the level, does not toggle
    assert measure.toggles(t, np.zeros_like(t), 0.9, 0.0, 1) == 0
    assert measure.toggles(t, np.full_like(t, 1.8), 0.9, 0.0, 1) == 0
    t, v = clock(0.3, offset=0.3)
    assert measure.toggles(t, v, 0.9, 0.0, 1) == 0


@pytest.mark.parametrize("sign, rises, falls", [(-1, 10, 9), (1, 9, 10)])
def test_toggles_takes_the_smaller_count(sign, rises, falls):
    # 9.5 periods of a clock that starts low has one rise more than falls, one that starts high the reverse
    print(f"{rises} rises and {falls} falls")
    t = np.arange(0, 9.5 * 250e-12, 0.5e-12)
    v = 0.9 + sign * 0.9 * np.cos(2 * np.pi * 4e9 * t)
    assert measure.crossings(t, v, 0.9, "rise").size == rises
    assert measure.crossings(t, v, 0.9, "fall").size == falls
    assert measure.toggles(t, v, 0.9, 0.0, 10) == 0
    assert measure.toggles(t, v, 0.9, 0.0, 9) == 1


def test_toggles_refuses_bad_input():
    t, v = clock(0.9)
    with pytest.raises(ValueError):
        measure.toggles(t, v[:-1], 0.9, 0.0, 1)
    with pytest.raises(ValueError):
        measure.toggles(t, v, 0.9, 0.0, 0)
    with pytest.raises(ValueError):
        measure.toggles(None, v, 0.9, 0.0, 1)
    with pytest.raises(ValueError):
        measure.toggles(t, np.full_like(t, np.nan), 0.9, 0.0, 1)


SOURCE = 1e-9 + np.arange(11) * 250e-12


def gate(falls, low=0.0, high=1.8, width=125e-12, ramp=20e-12, stop=5e-9):
    """A gate that falls at each of FALLS and rises WIDTH later, with straight edges of RAMP."""
    t = np.arange(0, stop, 1e-12)
    v = np.full(t.size, high)
    for fall in falls:
        v = np.minimum(v, np.interp(t, [fall - ramp, fall, fall + width, fall + width + ramp], [high, low, low, high]))
    return t, v


def test_toggles_every_cycle_known_answer():
    print("a full-swing gate 110 ps after each source edge")
    falls = SOURCE + 110e-12
    assert measure.toggles_every_cycle(*gate(falls), 0.9, 1.44, SOURCE, 8) == 1
    assert measure.toggles_every_cycle(*gate(falls), 0.9, 1.44, SOURCE, 10) == 0

    # Edges that wander across the source edges still count once a cycle
    wander = SOURCE + np.where(np.arange(SOURCE.size) % 2, 251e-12, 249e-12)
    assert measure.toggles_every_cycle(*gate(wander), 0.9, 1.44, SOURCE, 8) == 1


def test_toggles_every_cycle_needs_the_swing():
    falls = SOURCE + 110e-12
    print("swings of 1.6, 1.4 and 0.2 V against 1.44 V")
    assert measure.toggles_every_cycle(*gate(falls, low=0.1, high=1.7), 0.9, 1.44, SOURCE, 8) == 1
    assert measure.toggles_every_cycle(*gate(falls, low=0.2, high=1.6), 0.9, 1.44, SOURCE, 8) == 0
    t = np.arange(0, 5e-9, 1e-12)
    small = 0.9 + 0.1 * np.sin(2 * np.pi * 4e9 * t)
    assert measure.toggles(t, small, 0.9, 1e-9, 8) == 1
    assert measure.toggles_every_cycle(t, small, 0.9, 1.44, SOURCE, 8) == 0


@pytest.mark.parametrize("cycles", [4, 8])
def test_toggles_every_cycle_sees_skipped_cycles(cycles):
    print(f"2 of 10 cycles skipped, {cycles} cycles needed")
    falls = np.delete(SOURCE + 110e-12, [3, 7])
    t, v = gate(falls)
    assert measure.toggles(t, v, 0.9, 1e-9, 8) == 1
    assert measure.toggles_every_cycle(t, v, 0.9, 1.44, SOURCE, cycles) == 0


def test_toggles_every_cycle_sees_a_stop_and_an_extra_edge():
    falls = SOURCE + 110e-12
    print("a gate that stops after six cycles, and one with an extra fall")
    assert measure.toggles_every_cycle(*gate(falls[:6]), 0.9, 1.44, SOURCE, 4) == 0
    extra = np.sort(np.append(falls, falls[4] + 100e-12))
    assert measure.toggles_every_cycle(*gate(extra, width=60e-12), 0.9, 1.44, SOURCE, 8) == 0
    assert measure.toggles_every_cycle(*gate(falls, width=60e-12), 0.9, 1.44, SOURCE, 8) == 1
    t = np.arange(0, 5e-9, 1e-12)
    assert measure.toggles_every_cycle(t, np.zeros_like(t), 0.9, 1.44, SOURCE, 8) == 0


def test_toggles_every_cycle_refuses_bad_input():
    t, v = gate(SOURCE + 110e-12)
    for arguments in ((t, v[:-1], 0.9, 1.44, SOURCE, 8), (None, v, 0.9, 1.44, SOURCE, 8),
                      (t, v, 0.9, 1.44, SOURCE, 0), (t, v, 0.9, 1.44, SOURCE, True),
                      (t, v, 0.9, 0.0, SOURCE, 8), (t, v, float("nan"), 1.44, SOURCE, 8),
                      (t, v, 0.9, 1.44, SOURCE[::-1], 8), (t, v, 0.9, 1.44, SOURCE[:5], 8),
                      (t, v, 0.9, 1.44, SOURCE + 4e-9, 8), (t, v, 0.9, 1.44, None, 8)):
        with pytest.raises(ValueError):
            measure.toggles_every_cycle(*arguments)


def ramp_clock(fall, rise=20e-12, period=250e-12, cycles=12, step=0.25e-12):
    """A 0 to 1.8 V clock with straight edges of known fall and rise times."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    high = period / 2 - rise
    v = np.interp(phase, [0, rise, rise + high, rise + high + fall, period], [0, 1.8, 1.8, 0, 0])
    return t, v


def test_fall_time_known_answer():
    # 10 % to 90 % of a straight 40 ps fall is 32 ps; the 20 ps rise must not be taken
    t, v = ramp_clock(40e-12)
    assert measure.fall_time(t, v, 1.62, 0.18) * 1e12 == pytest.approx(32.0, rel=1e-3)
    t, v = ramp_clock(80e-12)
    assert measure.fall_time(t, v, 1.62, 0.18, after=1e-9) * 1e12 == pytest.approx(64.0, rel=1e-3)


def test_fall_time_skips_a_fall_that_stops_short():
    t, v = ramp_clock(40e-12)
    shallow = (t > 1e-9) & (t < 1.26e-9)
    v = np.where(shallow, np.maximum(v, 0.9), v)
    assert measure.fall_time(t, v, 1.62, 0.18) * 1e12 == pytest.approx(32.0, rel=1e-3)


def test_fall_time_refuses_bad_input():
    t, v = ramp_clock(40e-12)
    with pytest.raises(ValueError):
        measure.fall_time(t, v, 0.18, 1.62)
    with pytest.raises(ValueError):
        measure.fall_time(t, np.zeros_like(t), 1.62, 0.18)
    with pytest.raises(ValueError):
        measure.fall_time(t, v[:-1], 1.62, 0.18)
    with pytest.raises(ValueError):
        measure.fall_time(t, np.full_like(t, 1.8), 1.62, 0.18)


def test_swing_known_answer():
    t, v = clock(0.6, offset=0.8)
    assert measure.swing(t, v, 1e-9, 3e-9) == pytest.approx(1.2, rel=1e-4)
    step = np.where(t < 2e-9, 0.2, 1.1)
    assert measure.swing(t, step, 0.0, 1.9e-9) == 0.0
    assert measure.swing(t, step, 1.5e-9, 2.5e-9) == pytest.approx(0.9)


def test_swing_refuses_bad_input():
    t, v = clock(0.6)
    for arguments in ((t, v[:-1], 0.0, 1e-9), (t, v, 1e-9, 1e-9), (None, v, 0.0, 1e-9), (t, v, 10e-9, 20e-9)):
        with pytest.raises(ValueError):
            measure.swing(*arguments)


def spacing_rows(spacings, count=6, wobble=0.0):
    """COUNT cycles of the four SPACINGS, alternately WOBBLE above and below them."""
    signs = np.where(np.arange(count) % 2, -1.0, 1.0)[:, None]
    return np.array(spacings, dtype=float)[None, :] + wobble * signs


def test_spacing_shift_known_answer():
    print("spacings that move 0.3 deg apart between the halves")
    first = spacing_rows([89.0, 91.0, 89.5, 90.5], wobble=0.2)
    second = spacing_rows([89.3, 90.7, 89.5, 90.5], wobble=0.2)
    assert measure.spacing_shift(first, second) == pytest.approx(0.3, rel=1e-9)
    assert measure.spacing_shift(second, first) == pytest.approx(0.3, rel=1e-9)
    assert measure.spacing_shift(first, first) == 0.0

    # The wobble of a settled run averages out
    assert measure.spacing_shift(spacing_rows([90.0] * 4), spacing_rows([90.0] * 4, wobble=0.5)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_spacing_shift_takes_the_largest_column(order):
    moves = [[0.05, 0.0, 0.0, -0.4], [-0.4, 0.0, 0.0, 0.05]][order]
    print(f"moves {moves}")
    first = spacing_rows([90.0] * 4)
    assert measure.spacing_shift(first, first + np.array(moves)) == pytest.approx(0.4, rel=1e-9)


def test_spacing_shift_refuses_bad_input():
    good = spacing_rows([90.0] * 4)
    for first, second in ((None, good), (good, None), (good, good[:, :3]), (good, good[0]), (good, good[:0]),
                          (good, np.full_like(good, np.nan)), ("spacings", good), (good, [["a"] * 4])):
        with pytest.raises(ValueError):
            measure.spacing_shift(first, second)


def test_quadrature_change_known_answer():
    print("Q turned 1.2 deg later over 2 units: 1.0 deg of largest change and +0.6 deg of turn a unit")
    reference = spacing_rows([90.0] * 4, wobble=0.2)
    case = spacing_rows([92.0, 88.0, 90.4, 89.6], wobble=0.2)
    assert measure.quadrature_change(reference, case, 2.0) == pytest.approx((1.0, 0.6), rel=1e-9)
    assert measure.quadrature_change(reference, case, -2.0) == pytest.approx((1.0, -0.6), rel=1e-9)
    assert measure.quadrature_change(case, reference, 2.0) == pytest.approx((1.0, -0.6), rel=1e-9)
    assert measure.quadrature_change(reference, case, 0.5) == pytest.approx((4.0, 2.4), rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_quadrature_change_takes_the_largest_spacing(order):
    moves = [[0.05, 0.0, 0.0, -0.4], [-0.4, 0.0, 0.0, 0.05]][order]
    print(f"moves {moves}")
    reference = spacing_rows([90.0] * 4)
    largest, turn = measure.quadrature_change(reference, reference + np.array(moves), 1.0)
    assert largest == pytest.approx(0.4, rel=1e-9)
    assert turn == pytest.approx(moves[0] / 2, rel=1e-9)


def test_quadrature_change_refuses_bad_input():
    good = spacing_rows([90.0] * 4)
    for reference, case, units in ((None, good, 1.0), (good, None, 1.0), (good, good[:, :3], 1.0), (good[:, :3], good[:, :3], 1.0),
                                   (good, np.full_like(good, np.nan), 1.0), (good, good, 0.0), (good, good, float("nan")),
                                   (good, good, True), (good, good, "2"), (good, good[:0], 1.0)):
        with pytest.raises(ValueError):
            measure.quadrature_change(reference, case, units)
