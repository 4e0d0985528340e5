"""Divider measurements"""

import numpy as np
import pytest

import measure

PERIOD = 250e-12

NETLIST = """* two cells
.subckt inv a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ nf=1
XM2 y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5
.ends
.subckt rc a b vss
XR1 a b vss sky130_fd_pr__res_high_po W=0.35 L=2
XC1 b vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC2 a vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends
"""


def clock(count=64, period=PERIOD, start=0.0):
    return start + np.arange(count) * period


def test_edges_per_period_counts_a_divide_by_two():
    ck = clock()
    out = ck[3::2] + 40e-12
    assert measure.edges_per_period(ck, out) == [2] * (out.size - 1)


def test_edges_per_period_sees_a_lost_and_an_extra_edge():
    ck = clock()
    out = np.array([1, 3, 6, 7, 9]) * PERIOD + 10e-12
    assert measure.edges_per_period(ck, out) == [2, 3, 1, 2]


def test_edges_per_period_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.edges_per_period(clock(), [1e-9])
    with pytest.raises(ValueError):
        measure.edges_per_period(clock(), [2e-9, 1e-9, 3e-9])
    with pytest.raises(ValueError):
        measure.edges_per_period(None, clock())
    with pytest.raises(ValueError):
        measure.edges_per_period(clock(), [1e-9, np.nan])


def test_divides_by_judges_the_last_periods():
    ck = clock()
    halves = ck[1::2] + 5e-12
    assert measure.divides_by(ck, halves, 2, 8) == 1
    assert measure.divides_by(ck, halves, 4, 8) == 0
    assert measure.divides_by(ck, ck[1::4] + 5e-12, 4, 8) == 1

    # A divider that runs at the clock rate at the end has stopped dividing
    broken = np.concatenate((ck[1:40:2], ck[41:]))[:-1] + 5e-12
    assert measure.divides_by(ck, broken, 2, 8) == 0

    # One lost clock edge in the window is a miscount
    skipped = np.concatenate((ck[1:50:2], ck[52::2])) + 5e-12
    assert measure.divides_by(ck, skipped, 2, 8) == 0

    # Too few output edges, or one only, is a divider that stopped
    assert measure.divides_by(ck, ck[1:8:2] + 5e-12, 2, 8) == 0
    assert measure.divides_by(ck, [1e-9], 2, 8) == 0


def test_divides_by_ignores_edges_that_land_on_clock_edges():
    ck = clock()
    jitter = np.where(np.arange(32) % 2, 1e-12, -1e-12)
    assert measure.divides_by(ck, ck[::2] + jitter, 2, 8) == 1

    # A phase that still drifts by a few ps a period passes too
    drifting = ck[::2] + np.linspace(0, 60e-12, 32)
    assert measure.divides_by(ck, drifting, 2, 8) == 1


def test_divides_by_refuses_bad_arguments():
    ck = clock()
    with pytest.raises(ValueError):
        measure.divides_by(ck, ck[1::2], 0, 8)
    with pytest.raises(ValueError):
        measure.divides_by(ck, ck[1::2], 2, True)
    with pytest.raises(ValueError):
        measure.divides_by(ck, ck[::-1], 2, 8)


def test_smallest_passing_takes_the_unbroken_run_from_the_top():
    assert measure.smallest_passing([1200, 300, 200, 150, 100], [1, 1, 1, 1, 0]) == 150
    assert measure.smallest_passing([100, 150, 200, 300, 1200], [0, 1, 1, 1, 1]) == 150

    # A pass below a failure does not count
    assert measure.smallest_passing([300, 200, 150, 100], [True, False, True, True]) == 300
    assert measure.smallest_passing([100, 150, 200, 300], [True, True, False, True]) == 300


def test_smallest_passing_refuses_a_failed_top_and_garbled_input():
    with pytest.raises(ValueError):
        measure.smallest_passing([300, 200], [0, 1])
    with pytest.raises(ValueError):
        measure.smallest_passing([300, 200], [1])
    with pytest.raises(ValueError):
        measure.smallest_passing([300, 300], [1, 1])
    with pytest.raises(ValueError):
        measure.smallest_passing([300, 200], [1, 0.5])
    with pytest.raises(ValueError):
        measure.smallest_passing(None, [1])


def test_passing_span_keeps_the_run_around_the_anchor():
    frequencies = [3.0, 3.3, 3.6, 4.0, 4.3, 4.6, 5.0]
    assert measure.passing_span(frequencies, [0, 1, 1, 1, 1, 1, 0], 4.0) == (3.3, 4.6)
    assert measure.passing_span(frequencies[::-1], [0, 1, 1, 1, 1, 1, 0][::-1], 4.0) == (3.3, 4.6)

    # Passes cut off from the anchor by a failure are left out
    assert measure.passing_span(frequencies, [1, 0, 1, 1, 0, 1, 1], 4.0) == (3.6, 4.0)
    assert measure.passing_span(frequencies, [1, 1, 1, 1, 1, 1, 1], 4.0) == (3.0, 5.0)


def test_passing_span_refuses_a_failed_or_missing_anchor():
    with pytest.raises(ValueError):
        measure.passing_span([3.3, 4.0, 4.6], [1, 0, 1], 4.0)
    with pytest.raises(ValueError):
        measure.passing_span([3.3, 4.0, 4.6], [1, 1, 1], 3.9)
    with pytest.raises(ValueError):
        measure.passing_span([3.3, 4.0], [1, 1, 1], 4.0)


def test_fundamental_phasor_gives_amplitude_and_phase():
    t = np.arange(0, 10e-9, 0.7e-12)
    y = 0.3 + 0.15 * np.cos(2 * np.pi * 4e9 * (t - 2e-9) + 0.5)
    phasor = measure.fundamental_phasor(t, y, 4e9, 2e-9, 16)
    assert abs(phasor) == pytest.approx(0.15, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.5, abs=1e-3)

    # A quarter period later the phase has moved by 90 degrees
    later = measure.fundamental_phasor(t, y, 4e9, 2e-9 + PERIOD / 4, 16)
    assert np.angle(later) == pytest.approx(0.5 + np.pi / 2, abs=1e-3)


def test_fundamental_phasor_refuses_bad_input():
    t = np.arange(0, 10e-9, 1e-12)
    y = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(ValueError):
        measure.fundamental_phasor(t, y, 4e9, 8e-9, 16)
    with pytest.raises(ValueError):
        measure.fundamental_phasor(t, y[:-1], 4e9, 0.0, 4)
    with pytest.raises(ValueError):
        measure.fundamental_phasor(t, y, -4e9, 0.0, 4)
    with pytest.raises(ValueError):
        measure.fundamental_phasor(t, y, 4e9, 0.0, 0)


def test_subckt_devices_counts_each_kind():
    assert measure.subckt_devices(NETLIST, "inv") == {"mos": 2, "res": 0, "cap": 0, "total": 2}
    assert measure.subckt_devices(NETLIST, "rc") == {"mos": 0, "res": 1, "cap": 2, "total": 3}


def test_subckt_instances_joins_continuations_and_skips_comments():
    text = ".subckt top a b\n* XM0 a b vss vss nfet\nXM1 a b\n+ vss vss sky130_fd_pr__nfet_01v8 W=1\nR1 a b 1k\n.ends\n"
    instances = measure.subckt_instances(text, "top")
    assert [words[0] for words in instances] == ["XM1", "R1"]
    assert instances[0][5] == "sky130_fd_pr__nfet_01v8"


def test_subckt_devices_refuses_missing_and_garbled_cells():
    with pytest.raises(ValueError):
        measure.subckt_devices(NETLIST, "nand")
    with pytest.raises(ValueError):
        measure.subckt_devices(NETLIST + NETLIST, "inv")
    with pytest.raises(ValueError):
        measure.subckt_devices(".subckt odd a\nXU1 a foo\n.ends\n", "odd")
    with pytest.raises(ValueError):
        measure.subckt_devices(".subckt empty a\n.ends\n", "empty")
    with pytest.raises(ValueError):
        measure.subckt_devices(None, "inv")


def test_period_ratios_counts_whole_clock_periods():
    ck = clock(200)
    fb = ck[3::32] + 1e-12
    assert measure.period_ratios(ck, fb) == [32] * (fb.size - 1)

    # An output edge sitting on a clock edge still gives 32, where counting edges can give 33
    wobble = fb + np.where(np.arange(fb.size) % 2, 1.5e-12, -1.5e-12)
    assert measure.period_ratios(ck, wobble) == [32] * (fb.size - 1)

    # A lost and an extra clock edge show as 31 and 33
    uneven = np.array([3, 35, 66, 99, 131]) * PERIOD
    assert measure.period_ratios(ck, uneven) == [32, 31, 33, 32]


def test_period_ratios_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.period_ratios(clock(), [1e-9])
    with pytest.raises(ValueError):
        measure.period_ratios(clock(), [3e-9, 1e-9])
    with pytest.raises(ValueError):
        measure.period_ratios([0.0, 1e-12], [5e-9, 6e-9])


def test_edges_per_period_counts_a_clock_edge_on_the_end_but_not_on_the_start():
    ck = np.arange(12.0)
    assert measure.edges_per_period(ck, [2.0, 4.0, 6.0]) == [2, 2]
    assert measure.edges_per_period(ck, [1.5, 4.0, 6.5]) == [3, 2]


def test_period_ratios_ignores_a_missing_and_an_extra_clock_edge():
    ck = clock(200)
    fb = ck[3::32] + 1e-12
    print("a clock edge lost inside the second fb period, and a glitch in the fourth")
    assert measure.period_ratios(np.delete(ck, 50), fb) == [32] * (fb.size - 1)
    assert measure.period_ratios(np.sort(np.append(ck, ck[120] + PERIOD / 2)), fb) == [32] * (fb.size - 1)


def counter_run(ghz, fb_edges=None, vdd=1.8, step=2e-12, stop=None):
    """Clock and fb of the counter sweep at GHZ: fb rises 60 ps after every 16th clock edge, or only FB_EDGES times."""
    period = 1e-9 / ghz
    first = 3 * period + 60e-12
    t = np.arange(0, 1e-9 + 5.5 * 16 * period if stop is None else stop, step)
    ck = np.where(np.mod(t, period) < period / 2, vdd, 0.0)
    since = t - first
    fb = np.where((since >= 0) & (np.mod(since, 16 * period) < 8 * period), vdd, 0.0)
    if fb_edges is not None:
        fb[since >= (fb_edges - 0.5) * 16 * period] = 0.0
    return t, ck, fb


def test_counter_counts_of_a_running_counter():
    import div
    for ghz in div.COUNTER_GHZ:
        counts = div.counter_counts(*counter_run(ghz), 1.8)
        print(f"counter at {ghz} GHz: {counts}")
        assert counts == [16] * 5

    # A run that ends just before the next fb edge shows all 16 clock edges after the last one
    period = 1e-9 / 2.6
    counts = div.counter_counts(*counter_run(2.6, stop=3 * period + 60e-12 + 5 * 16 * period - 10e-12), 1.8)
    assert counts == [16] * 4


def test_counter_that_stops_after_two_fb_edges_does_not_read_16():
    import div
    counts = div.counter_counts(*counter_run(2.6, fb_edges=2), 1.8)
    print(f"counter stopping after two fb edges: {counts}")
    assert counts[0] == 16 and counts[-1] > 16
    assert measure.worst(counts, key=lambda count: abs(count - 16)) != 16

    # Stopping one period before the end shows too
    counts = div.counter_counts(*counter_run(2.6, fb_edges=5), 1.8)
    assert counts[:-1] == [16] * 4 and counts[-1] > 16


def test_counter_counts_of_a_dead_counter_are_empty():
    import div
    t, ck, fb = counter_run(2.6)
    assert div.counter_counts(t, ck, np.zeros_like(t), 1.8) == []
    assert div.counter_counts(*counter_run(2.6, fb_edges=1), 1.8) == []
    assert div.counter_counts(t, np.zeros_like(t), fb, 1.8) == []


def stepped_clock(period=500e-12, count=40, stretches=(), extra=(), dropped=()):
    """Rising edges of a clock whose period after each time in STRETCHES grows by the paired amount,
    with runt edges added at EXTRA and the edges with the indices in DROPPED left out."""
    edges, time = [], 0.0
    pending = sorted(stretches)
    for index in range(count):
        edges.append(time)
        step = period
        while pending and pending[0][0] <= time:
            step += pending.pop(0)[1]
        time += step
    edges = [edge for index, edge in enumerate(edges) if index not in dropped]
    return np.array(sorted(edges + list(extra)))


def test_phase_steps_give_each_request_its_own_shift():
    ck = stepped_clock(stretches=[(2.6e-9, 62.5e-12), (6.3e-9, 125e-12), (10.2e-9, -62.5e-12)])
    shifts = measure.phase_steps(ck, [2.0e-9, 6.0e-9, 10.0e-9], 500e-12) * 1e12
    print(f"shifts {shifts} ps")
    assert shifts == pytest.approx([62.5, 125.0, -62.5], abs=0.01)

    # A request with no step after it reads zero
    shifts = measure.phase_steps(ck, [2.0e-9, 4.0e-9, 6.0e-9, 10.0e-9], 500e-12) * 1e12
    assert shifts == pytest.approx([62.5, 0.0, 125.0, -62.5], abs=0.01)


def test_phase_steps_see_a_runt_and_a_missing_edge_as_a_whole_period():
    runt = stepped_clock(stretches=[(2.6e-9, 62.5e-12)], extra=[3.56e-9])
    shifts = measure.phase_steps(runt, [2.0e-9, 6.0e-9], 500e-12) * 1e12
    print(f"with a runt: {shifts} ps")
    assert shifts == pytest.approx([62.5 - 500, 0.0], abs=0.01)

    missing = stepped_clock(stretches=[(6.3e-9, 62.5e-12)], dropped=[14])
    shifts = measure.phase_steps(missing, [2.0e-9, 6.0e-9], 500e-12) * 1e12
    print(f"with an edge missing: {shifts} ps")
    assert shifts == pytest.approx([0.0, 62.5 + 500], abs=0.01)


def test_phase_steps_refuse_bad_input():
    ck = stepped_clock()
    with pytest.raises(ValueError):
        measure.phase_steps(ck, [-1e-9], 500e-12)
    with pytest.raises(ValueError):
        measure.phase_steps(ck, [ck[-1] + 1e-12], 500e-12)
    with pytest.raises(ValueError):
        measure.phase_steps(ck, [4e-9, 2e-9], 500e-12)
    with pytest.raises(ValueError):
        measure.phase_steps(ck, [2.0e-9, 2.1e-9], 500e-12)
    with pytest.raises(ValueError):
        measure.phase_steps(ck, [2e-9], 0.0)
    with pytest.raises(ValueError):
        measure.phase_steps(ck, [np.nan], 500e-12)
    with pytest.raises(ValueError):
        measure.phase_steps(None, [2e-9], 500e-12)


def test_period_excess_is_signed_against_the_nominal_period():
    fb = np.array([0.0, 8.0625e-9, 16.0625e-9, 24.0])
    fb[3] = 23.9375e-9
    excess = measure.period_excess(fb, 8e-9) * 1e12
    assert excess == pytest.approx([62.5, 0.0, -125.0], abs=0.01)
    with pytest.raises(ValueError):
        measure.period_excess(fb, -8e-9)
    with pytest.raises(ValueError):
        measure.period_excess([1e-9], 8e-9)


def test_narrowest_pulse_finds_a_short_high_or_low_time():
    rises = np.arange(10) * 500e-12
    falls = rises + 250e-12
    assert measure.narrowest_pulse(rises, falls, 0.0, 5e-9) * 1e12 == pytest.approx(250.0, abs=0.01)

    # A short high time, then a short low time
    short_high = falls.copy()
    short_high[4] = rises[4] + 60e-12
    assert measure.narrowest_pulse(rises, short_high, 0.0, 5e-9) * 1e12 == pytest.approx(60.0, abs=0.01)
    short_low = falls.copy()
    short_low[6] = rises[7] - 40e-12
    assert measure.narrowest_pulse(rises, short_low, 0.0, 5e-9) * 1e12 == pytest.approx(40.0, abs=0.01)

    # Only the window counts
    assert measure.narrowest_pulse(rises, short_high, 2.5e-9, 5e-9) * 1e12 == pytest.approx(250.0, abs=0.01)


def test_narrowest_pulse_refuses_bad_input():
    rises = np.arange(10) * 500e-12
    falls = rises + 250e-12
    with pytest.raises(ValueError):
        measure.narrowest_pulse(rises, np.delete(falls, 3), 0.0, 5e-9)
    with pytest.raises(ValueError):
        measure.narrowest_pulse(rises, falls, 5e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.narrowest_pulse(rises, falls, 10e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.narrowest_pulse(rises, [np.nan], 0.0, 5e-9)


def test_step_requests_meet_every_code_at_every_instant_clear_of_fb():
    import div
    first_fb, grid = 14.3e-9, 5.87e-9
    requests = div.step_requests(first_fb, grid, div.PHASES * div.PHASES)
    assert np.all(np.diff(requests) > 1.5e-9)

    # Each group of eight steps, one from each code, sits at its own instant on the grid
    instants = np.round(((requests - grid) % div.T_CK) / div.PHASE_STEP, 3)
    pairs = {(index % div.PHASES, instant) for index, instant in enumerate(instants)}
    print(f"instants in steps: {sorted(set(instants))}")
    assert len(pairs) == div.PHASES * div.PHASES
    assert len(set(instants)) == div.PHASES

    # Every request lies after its own fb edge and well before the next, as fb moves with the steps
    per_period = len(div.STEPS_AT)
    for index, request in enumerate(requests):
        period = index // per_period
        edge = first_fb + period * (div.FB_PERIOD + per_period * div.PHASE_STEP)
        assert div.STEP_GUARD <= request - edge <= div.FB_PERIOD - 2 * div.STEP_GUARD
