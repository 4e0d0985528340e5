"""Known-answer tests of the lead and loop step measurements"""

import numpy as np
import pytest

import measure

PS = 1e-12
PERIOD = 8e-9


def square(times, level, vdd=1.8):
    """A waveform at LEVEL (0 or 1) in each cycle starting at TIMES, with 20 ps ramps between."""
    t = np.arange(0, times[-1] + PERIOD, 1 * PS)
    v = np.zeros_like(t)
    for start, value in zip(times, level):
        v = np.where(t >= start, value * vdd, v)
    ramp = np.convolve(v, np.ones(20) / 20, mode="same")
    return t, ramp


def test_logic_samples_read_each_cycle():
    print("logic levels read just before each next edge")
    starts = np.arange(5) * PERIOD + 1e-9
    t, v = square(starts, [0, 1, 1, 0, 1])
    read = starts + PERIOD - 0.3e-9
    assert list(measure.logic_samples(t, v, read, 1.8)) == [0, 1, 1, 0, 1]


def test_logic_samples_refuse_a_middle_level_and_garbled_input():
    print("a level between the rails and garbled input are refused")
    starts = np.arange(3) * PERIOD
    t, v = square(starts, [0, 1, 0])
    with pytest.raises(ValueError):
        measure.logic_samples(t, 0.4 * v + 0.54, starts + 1e-9, 1.8)
    with pytest.raises(ValueError):
        measure.logic_samples(t, v, [2e-9, 1e-9], 1.8)
    with pytest.raises(ValueError):
        measure.logic_samples(t, v, [t[-1] + 1e-9], 1.8)
    with pytest.raises(ValueError):
        measure.logic_samples(t, v[:-1], [1e-9], 1.8)
    with pytest.raises(ValueError):
        measure.logic_samples(t, v, None, 1.8)
    with pytest.raises(ValueError):
        measure.logic_samples(t, v, [1e-9], 0.0)


SWEEP_UP = np.arange(-25, 25.1, 2.5)


def test_decision_threshold_rising_sweep():
    print("a rising sweep sets lead between the last 0 and the first 1")
    decisions = (SWEEP_UP > 3).astype(int)
    assert measure.decision_threshold(SWEEP_UP * PS, decisions) / PS == pytest.approx(3.75, abs=1e-6)


def test_decision_threshold_falling_sweep():
    print("a falling sweep clears lead between the last 1 and the first 0")
    down = SWEEP_UP[::-1]
    decisions = (down > -7).astype(int)
    assert measure.decision_threshold(down * PS, decisions) / PS == pytest.approx(-6.25, abs=1e-6)


def test_decision_threshold_takes_the_last_change():
    print("a decision that flickers near the threshold counts from its last change")
    decisions = (SWEEP_UP > 0).astype(int)
    decisions[8] = 1
    decisions[11] = 0
    assert measure.decision_threshold(SWEEP_UP * PS, decisions) / PS == pytest.approx(3.75, abs=1e-6)


def test_decision_threshold_refuses():
    print("sweeps that never cross, turn back or are garbled are refused")
    with pytest.raises(ValueError):
        measure.decision_threshold(SWEEP_UP * PS, np.ones(SWEEP_UP.size, dtype=int))
    with pytest.raises(ValueError):
        measure.decision_threshold(SWEEP_UP * PS, (SWEEP_UP < 0).astype(int))
    with pytest.raises(ValueError):
        measure.decision_threshold([0.0, 1.0, 0.5, 2.0], [0, 0, 1, 1])
    with pytest.raises(ValueError):
        measure.decision_threshold(SWEEP_UP * PS, (SWEEP_UP > 0).astype(int)[:-1])
    with pytest.raises(ValueError):
        measure.decision_threshold(SWEEP_UP * PS, (SWEEP_UP > 0) * 0.5)
    with pytest.raises(ValueError):
        measure.decision_threshold(None, [0, 1])


@pytest.mark.parametrize("rising, falling, worst, hysteresis", [
    (92.0, -68.0, 92.0, 160.0),
    (5.0, -8.0, 8.0, 13.0),
    (-3.0, -3.0, 3.0, 0.0),
    (2.0, 6.0, 6.0, -4.0),
])
def test_threshold_figures_either_order(rising, falling, worst, hysteresis):
    print("the larger magnitude and the hysteresis, whichever threshold is larger")
    found = measure.threshold_figures(rising * PS, falling * PS)
    assert found[0] / PS == pytest.approx(worst)
    assert found[1] / PS == pytest.approx(hysteresis)


def test_threshold_figures_refuse():
    print("a missing threshold is refused")
    with pytest.raises(ValueError):
        measure.threshold_figures(None, 1 * PS)
    with pytest.raises(ValueError):
        measure.threshold_figures(1 * PS, np.nan)


def test_static_skew_is_the_mean_of_the_last():
    print("static skew is the signed mean of the last 16 skews")
    skews = np.concatenate((np.full(20, 50.0), np.full(8, -9.0), np.full(8, -11.0))) * PS
    assert measure.static_skew(skews) / PS == pytest.approx(-10.0)
    assert measure.static_skew(skews, 8) / PS == pytest.approx(-11.0)


def test_static_skew_refuses():
    print("too few skews or a bad count are refused")
    with pytest.raises(ValueError):
        measure.static_skew(np.zeros(15))
    with pytest.raises(ValueError):
        measure.static_skew(np.zeros(20), 0)
    with pytest.raises(ValueError):
        measure.static_skew(None)


def ringing(start=200.0, cycles=60, period=PERIOD):
    """Skews of a damped step from START ps, with the ref edges they belong to."""
    edges = 20e-9 + np.arange(cycles) * period
    k = np.arange(cycles)
    skews = start * np.exp(-k / 12) * np.cos(np.pi * k / 25) * PS
    return edges, skews


def test_first_zero_crossing_interpolates():
    print("the first sign change is found between cycles and interpolated")
    edges = 1e-9 + np.arange(6) * PERIOD
    skews = np.array([200.0, 120.0, 40.0, -20.0, -30.0, 5.0]) * PS
    time, cycles = measure.first_zero_crossing(edges, skews)
    assert cycles == pytest.approx(2 + 40 / 60)
    assert time / 1e-9 == pytest.approx((2 + 40 / 60) * 8)


def test_first_zero_crossing_of_a_negative_step():
    print("a step that starts with fb early crosses upwards")
    edges, skews = ringing()
    time, cycles = measure.first_zero_crossing(edges, -skews)
    assert cycles == pytest.approx(12.5, abs=0.05)
    assert time == pytest.approx(cycles * PERIOD, rel=1e-9)


def test_first_zero_crossing_refuses():
    print("no crossing, a zero start and garbled input are refused")
    edges = np.arange(5) * PERIOD
    with pytest.raises(ValueError):
        measure.first_zero_crossing(edges, np.array([5.0, 4, 3, 2, 1]) * PS)
    with pytest.raises(ValueError):
        measure.first_zero_crossing(edges, np.array([0.0, -4, 3, 2, 1]) * PS)
    with pytest.raises(ValueError):
        measure.first_zero_crossing(edges[:-1], np.array([5.0, -4, 3, 2, 1]) * PS)
    with pytest.raises(ValueError):
        measure.first_zero_crossing(edges[::-1], np.array([5.0, -4, 3, 2, 1]) * PS)
    with pytest.raises(ValueError):
        measure.first_zero_crossing(edges, None)


def test_overshoot_of_a_ringing_step():
    print("overshoot is the largest opposite skew after the crossing, against the start")
    edges, skews = ringing()
    expected = -np.min(skews) / skews[0] * 100
    assert measure.overshoot_pct(skews) == pytest.approx(expected)
    assert measure.overshoot_pct(-skews) == pytest.approx(expected)
    assert 14 < expected < 17


def test_overshoot_ignores_a_second_swing_the_same_way():
    print("only skews of the opposite sign count, whichever comes first")
    skews = np.array([100.0, 40.0, -10.0, -30.0, 20.0, 60.0, -5.0]) * PS
    assert measure.overshoot_pct(skews) == pytest.approx(30.0)
    skews = np.array([100.0, 40.0, -30.0, -10.0, 20.0, -5.0]) * PS
    assert measure.overshoot_pct(skews) == pytest.approx(30.0)


def test_overshoot_refuses():
    print("a step that never crosses is refused")
    with pytest.raises(ValueError):
        measure.overshoot_pct(np.array([100.0, 50.0, 10.0]) * PS)
    with pytest.raises(ValueError):
        measure.overshoot_pct([np.nan, -1.0])


CHAIN = """* three inverters and a tap
.subckt chain a z tap vdd vss
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XN1 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.42
XP2 c b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
XN2 c b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0
XP3 z c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0
XN3 z c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0
XP4 tap c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XN4 tap c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
"""


def test_stage_copy_takes_the_last_stages_and_their_loads():
    print("the copy holds the drivers of c, z and tap with their continuation lines, and nothing before b")
    lines = measure.stage_copy(CHAIN, "chain", {"c", "z", "tap"}, {"b", "vdd", "vss"})
    assert [line.split()[0] for line in lines] == ["XP2", "XN2", "XP3", "XN3", "XP4", "XN4"]
    assert lines[1].endswith("W=1.0")
    lines = measure.stage_copy(CHAIN, "chain", {"b", "c", "z", "tap"}, {"a", "vdd", "vss"})
    assert len(lines) == 8
    assert "XN1 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" in lines


def test_stage_copy_refuses_an_inexact_copy():
    print("a missed load, an undriven net, a stray input or another kind of device is refused")
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN, "chain", {"c", "z"}, {"b", "vdd", "vss"})
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN, "chain", {"c", "z", "tap", "d"}, {"b", "vdd", "vss"})
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN, "chain", {"c", "z", "tap"}, {"vdd", "vss"})
    loaded = CHAIN.replace(".ends", "R1 z vss 10k\n.ends")
    with pytest.raises(ValueError):
        measure.stage_copy(loaded, "chain", {"c", "z", "tap"}, {"b", "vdd", "vss"})


def test_stage_copy_refuses_garbled_input():
    print("a missing or doubled cell and garbled arguments are refused")
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN, "ring", {"c"}, {"b"})
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN + CHAIN, "chain", {"c", "z", "tap"}, {"b", "vdd", "vss"})
    with pytest.raises(ValueError):
        measure.stage_copy(None, "chain", {"c", "z", "tap"}, {"b", "vdd", "vss"})
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN, "chain", "z", {"c", "vdd", "vss"})
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN, "chain", set(), {"b", "vdd", "vss"})
    with pytest.raises(ValueError):
        measure.stage_copy(CHAIN, "chain", {"c", "z", "tap"}, {"c", "b", "vdd", "vss"})
