"""Loop bench measurements, and cases that catch mistakes in the shared ones"""

import os
import stat

import numpy as np
import pytest

import measure
import sim

PS = 1e-12
REF_PERIOD = 8e-9
PERIOD = 250e-12


def phases(count=40, q_plus=90.0, i_minus=180.0, q_minus=270.0):
    i_plus = np.arange(count) * PERIOD
    return [i_plus] + [i_plus + angle / 360.0 * PERIOD for angle in (q_plus, i_minus, q_minus)]


def locked_run(count=40, offset=20 * PS):
    ref = np.arange(count) * REF_PERIOD
    return ref, ref + offset, count * REF_PERIOD


# quadrature: every spacing, every recent cycle

@pytest.mark.parametrize("edges, expected", [
    (dict(i_minus=183.0), [90.0, 93.0, 87.0, 90.0]),
    (dict(q_minus=266.0), [90.0, 90.0, 86.0, 94.0]),
    (dict(q_plus=91.0, i_minus=181.0, q_minus=271.0), [91.0, 90.0, 90.0, 89.0]),
])
def test_quadrature_error_in_any_spacing(edges, expected):
    result = measure.quadrature(*phases(**edges))
    assert result["spacings"][-1] == pytest.approx(expected, abs=1e-6)
    assert result["err_deg"] == pytest.approx(max(abs(value - 90.0) for value in expected), abs=1e-6)


def test_quadrature_order_judged_on_every_recent_cycle():
    edges = phases()
    # Swap Q+ and Q- in one cycle among the last 16, not the last
    cycle = 30
    edges[1][cycle], edges[3][cycle] = (edges[0][cycle] + 270.0 / 360.0 * PERIOD,
                                        edges[0][cycle] + 90.0 / 360.0 * PERIOD)
    result = measure.quadrature(*edges)
    assert result["spacings"][-1][0] == pytest.approx(90.0, abs=1e-6)
    assert result["i_leads_q"] == 0
    assert result["err_deg"] == pytest.approx(180.0, abs=1e-6)


def test_quadrature_order_ignores_cycles_before_the_window():
    edges = phases()
    edges[1][2], edges[3][2] = edges[0][2] + 0.75 * PERIOD, edges[0][2] + 0.25 * PERIOD
    assert measure.quadrature(*edges)["i_leads_q"] == 1
    assert measure.quadrature(*edges, cycles=38)["i_leads_q"] == 0


# lock_figures: every skew of the window, the frequency error by magnitude

@pytest.mark.parametrize("cycle", [-16, -9, -2])
def test_lock_figures_one_bad_skew_unlocks(cycle):
    ref, fb, stop = locked_run()
    fb[cycle] += 130 * PS
    result = measure.lock_figures(ref, fb, stop)
    assert result["skews"][-1] == pytest.approx(20 * PS, abs=1e-3 * PS)
    assert abs(np.mean(result["skews"])) < 100 * PS
    assert result["locked"] == 0


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_lock_figures_frequency_error_either_sign_unlocks(ppm):
    ref = np.arange(40) * REF_PERIOD
    fb = 30 * REF_PERIOD + (np.arange(40) - 30) * REF_PERIOD / (1 + ppm * 1e-6)
    result = measure.lock_figures(ref, fb, 40 * REF_PERIOD)
    assert np.all(np.abs(result["skews"]) < 100 * PS)
    assert result["ppm"] == pytest.approx(ppm, abs=1)
    assert result["locked"] == 0


def test_lock_figures_fb_stopping_inside_the_window():
    ref, fb, stop = locked_run()
    result = measure.lock_figures(ref, fb[:-3], stop)
    assert result["locked"] == 0
    assert result["skews"][-1] == pytest.approx(-3 * REF_PERIOD + 20 * PS, abs=1e-3 * PS)


# skew_window

def test_skew_window_selects_and_signs():
    ref = np.arange(20) * REF_PERIOD
    fb = ref + np.linspace(500, -100, 20) * PS
    edges, skews = measure.skew_window(ref, fb, 4.5 * REF_PERIOD, 10 * REF_PERIOD)
    assert edges * 1e9 == pytest.approx(ref[5:11] * 1e9)
    assert skews == pytest.approx((fb - ref)[5:11], abs=1e-3 * PS)
    assert skews[0] > 0 and skews[-1] < skews[0]


def test_skew_window_refuses():
    ref = np.arange(20) * REF_PERIOD
    with pytest.raises(ValueError):
        measure.skew_window(ref, ref, 30 * REF_PERIOD, 40 * REF_PERIOD)
    with pytest.raises(ValueError):
        measure.skew_window(ref, ref, 10 * REF_PERIOD, 5 * REF_PERIOD)
    with pytest.raises(ValueError):
        measure.skew_window(ref, ref, 0.0, 10 * REF_PERIOD, minimum=20)
    with pytest.raises(ValueError):
        measure.skew_window(ref, None, 0.0, 10 * REF_PERIOD)


# first_correction

def correction_case(skew_start, skew_end, vd_start, vd_end, cycles=12):
    ref = (np.arange(cycles) + 1) * REF_PERIOD
    skews = np.linspace(skew_start, skew_end, cycles)
    skews[10:] = skew_end
    t = np.union1d(np.linspace(0.0, (cycles + 1) * REF_PERIOD, 1001), ref)
    vd = np.interp(t, [ref[0], ref[10]], [vd_start, vd_end])
    return ref, skews, t, vd


@pytest.mark.parametrize("case, right", [
    ((1000 * PS, 600 * PS, 0.10, 0.08), 1),
    ((-1000 * PS, -600 * PS, 0.10, 0.12), 1),
    ((1000 * PS, 1400 * PS, 0.10, 0.12), 0),
    ((-1000 * PS, -1400 * PS, 0.10, 0.08), 0),
    ((1000 * PS, 600 * PS, 0.10, 0.12), 0),
    ((-1000 * PS, -600 * PS, 0.10, 0.08), 0),
])
def test_first_correction_sign(case, right):
    result = measure.first_correction(*correction_case(*case))
    assert result["right_sign"] == right
    assert result["skew_start"] / PS == pytest.approx(case[0] / PS, rel=1e-9)
    assert result["skew_end"] / PS == pytest.approx(case[1] / PS, rel=1e-9)
    # vd ramps over ten cycles, so its first cycle's mean lies 0.05 of the way and its tenth 0.95
    assert result["vd_start"] == pytest.approx(case[2] + 0.05 * (case[3] - case[2]), rel=1e-6)
    assert result["vd_end"] == pytest.approx(case[2] + 0.95 * (case[3] - case[2]), rel=1e-6)


def test_first_correction_reads_vd_over_cycles_not_at_edges():
    print("first_correction: a feedthrough that grows to +50 mV at the ref edges, under a vd falling by 20 mV")
    ref, skews, t, vd = correction_case(1000 * PS, 600 * PS, 0.10, 0.08)
    t = np.union1d(np.linspace(0.0, 13 * REF_PERIOD, 13001), ref)
    ramp = np.interp(t, [ref[0], ref[10]], [0.10, 0.08])
    growth = np.clip((t - ref[0]) / (ref[10] - ref[0]), 0.0, 1.0)
    feedthrough = 0.05 * growth * np.cos(2 * np.pi * (t - ref[0]) / REF_PERIOD)
    result = measure.first_correction(ref, skews, t, ramp + feedthrough)
    assert np.interp(ref[10], t, ramp + feedthrough) - np.interp(ref[0], t, ramp + feedthrough) == pytest.approx(0.03, rel=1e-6)
    assert result["right_sign"] == 1
    assert result["vd_end"] - result["vd_start"] == pytest.approx(-0.018, rel=1e-3)
    rising = measure.first_correction(ref, skews, t, 0.18 - ramp + feedthrough)
    assert rising["right_sign"] == 0


def test_first_correction_takes_the_tenth_cycle():
    ref, skews, t, vd = correction_case(1000 * PS, 600 * PS, 0.10, 0.08)
    skews[11] = 1200 * PS
    assert measure.first_correction(ref, skews, t, vd)["skew_end"] / PS == pytest.approx(600, rel=1e-9)
    assert measure.first_correction(ref, skews, t, vd, cycles=11)["right_sign"] == 0


def test_first_correction_refuses():
    ref, skews, t, vd = correction_case(1000 * PS, 600 * PS, 0.10, 0.08)
    with pytest.raises(ValueError):
        measure.first_correction(ref[:5], skews[:5], t, vd)
    with pytest.raises(ValueError):
        measure.first_correction(ref, skews[:-1], t, vd)
    with pytest.raises(ValueError):
        measure.first_correction(ref, skews, t[:500], vd[:500])
    with pytest.raises(ValueError):
        measure.first_correction(ref, np.zeros(ref.size), t, vd)
    with pytest.raises(ValueError):
        measure.first_correction(ref, skews, t, None)
    with pytest.raises(ValueError):
        measure.first_correction(ref, skews, t, vd, cycles=0)


# delivered_power and total_power

def test_delivered_power_sign_and_weighting():
    # 10 mA drawn from 1.8 V for the first microsecond, 20 mA for the next, sampled unevenly
    t = np.concatenate((np.linspace(0, 1e-6, 1001), [1.000001e-6, 2e-6]))
    current = np.concatenate((np.full(1001, -10e-3), [-20e-3, -20e-3]))
    assert measure.delivered_power(t, 1.8, current, 0.0, 2e-6) == pytest.approx(27e-3, rel=1e-3)
    assert measure.delivered_power(t, 1.8, current, 0.0, 1e-6) == pytest.approx(18e-3, rel=1e-6)
    assert measure.delivered_power(t, 1.8, -current, 0.0, 1e-6) == pytest.approx(-18e-3, rel=1e-6)


def test_total_power_counts_every_source():
    t = np.linspace(0, 1e-6, 101)
    supply = np.full(t.size, -10e-3)
    sample = np.full(t.size, 1e-3)
    assert measure.total_power(t, [(1.8, supply)], 0.0, 1e-6) == pytest.approx(18e-3)
    assert measure.total_power(t, [(1.8, supply), (0.6, sample)], 0.0, 1e-6) == pytest.approx(18.6e-3)
    assert measure.total_power(t, [(0.6, sample), (1.8, supply)], 0.0, 1e-6) == pytest.approx(18.6e-3)


@pytest.mark.parametrize("sources", [None, [], [(1.8,)], [(float("nan"), np.zeros(101))], [(1.8, np.zeros(50))], "vdd"])
def test_total_power_refuses(sources):
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.total_power(t, sources, 0.0, 1e-6)


# band_code

@pytest.mark.parametrize("falling", [True, False])
def test_band_code_either_bank_polarity(falling):
    # 0.5 pF plus 20 fF a code on 2 nH
    def frequency(code):
        level = 15 - code if falling else code
        return 1 / (2 * np.pi * np.sqrt(2e-9 * (0.5e-12 + level * 20e-15)))

    for target_code in (0, 3, 7, 8, 15):
        target = frequency(target_code)
        assert measure.band_code(7, frequency(7), 8, frequency(8), target) == target_code
        assert measure.band_code(8, frequency(8), 7, frequency(7), target) == target_code


def test_band_code_clips_to_the_bank():
    assert measure.band_code(7, 4.00e9, 8, 4.05e9, 3.0e9) == 0
    assert measure.band_code(7, 4.00e9, 8, 4.05e9, 5.0e9) == 15


@pytest.mark.parametrize("arguments", [
    (7, 4e9, 7, 4.05e9, 4e9),
    (7, 4e9, 8, 4e9, 4e9),
    (7, 4e9, 16, 4.05e9, 4e9),
    (7, float("nan"), 8, 4.05e9, 4e9),
    (7, 4e9, 8, None, 4e9),
    (7.5, 4e9, 8, 4.05e9, 4e9),
    (7, 4e9, 8, 4.05e9, -4e9),
])
def test_band_code_refuses(arguments):
    with pytest.raises(ValueError):
        measure.band_code(*arguments)


# lock_point

def test_lock_point_falling_tuning():
    vd, slope = measure.lock_point([0.0, -0.3], [3.98e9, 4.01e9], 4e9)
    assert vd == pytest.approx(-0.2, abs=1e-9)
    assert slope == pytest.approx(-100e6, rel=1e-9)


def test_lock_point_picks_the_segment():
    vd, slope = measure.lock_point([-0.3, 0.0, 0.3], [4.03e9, 3.99e9, 3.95e9], 4e9)
    assert vd == pytest.approx(-0.075, abs=1e-9)
    assert slope == pytest.approx(-0.04e9 / 0.3, rel=1e-9)
    vd, slope = measure.lock_point([0.3, -0.3, 0.0], [4.05e9, 3.95e9, 3.97e9], 4e9)
    assert vd == pytest.approx(0.1125, abs=1e-9)
    assert slope == pytest.approx(0.08e9 / 0.3, rel=1e-9)


@pytest.mark.parametrize("vds, frequencies, target", [
    ([0.0, 0.3], [3.98e9, 3.95e9], 4e9),
    ([0.0, 0.0], [3.98e9, 4.02e9], 4e9),
    ([-0.3, 0.0, 0.3], [3.98e9, 4.02e9, 3.99e9], 4e9),
    ([0.0], [4e9], 4e9),
    ([0.0, 0.3], [3.98e9], 4e9),
    (None, [3.98e9, 4.02e9], 4e9),
    ([0.0, 0.3], [3.98e9, float("nan")], 4e9),
])
def test_lock_point_refuses(vds, frequencies, target):
    with pytest.raises(ValueError):
        measure.lock_point(vds, frequencies, target)


# sim.run and ngspice's exit status

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH, and the variables that signoff sets for a bench."""
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)

    def install(output, status):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{output}\nLOG\nexit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IXUSR)

    return install


def test_run_returns_the_log_of_a_clean_run(fake_ngspice):
    fake_ngspice("Simulation done", 0)
    assert "Simulation done" in sim.run("clean", "r1 a 0 1k")


def test_run_refuses_a_non_zero_exit(fake_ngspice):
    fake_ngspice("Simulation done", 3)
    with pytest.raises(sim.SimulationError, match="exit 3"):
        sim.run("crashed", "r1 a 0 1k")


def test_run_refuses_an_error_line(fake_ngspice):
    fake_ngspice("Error: unknown subckt: xdut", 0)
    with pytest.raises(sim.SimulationError):
        sim.run("broken", "r1 a 0 1k")


@pytest.mark.parametrize("line", [
    "Warning : IC on non-existent node - xbias.start, ignored",
    "tran simulation(s) aborted",
    "Undefined parameter [coil_q]",
    "wrdata2: no such command available in ngspice",
    "Warning: 'r2 a' is not a valid resistor instance line, ignored!",
])
def test_run_refuses_a_warning_that_ngspice_exits_0_after(fake_ngspice, line):
    fake_ngspice(f"Circuit: * dropped\n{line}\nNote: Simulation executed from .control section", 0)
    with pytest.raises(sim.SimulationError, match="dropped failed"):
        sim.run("dropped", "r1 a 0 1k")


# the loop bench's judgement of a closed-loop run

def square(t, rises, width=4e-9, ramp=50e-12, vdd=1.8):
    """A clock that rises at RISES (crossing vdd/2 half a ramp later) and stays high for WIDTH."""
    index = np.searchsorted(rises, t, side="right") - 1
    since = np.where(index >= 0, t - rises[np.clip(index, 0, None)], np.inf)
    rising = np.clip(since / ramp, 0, 1)
    falling = np.clip((since - width) / ramp, 0, 1)
    return vdd * np.where(since < width, rising, 1 - falling)


def closed_loop(skew_at, stop=0.4e-6, fb_stop=None, vd_step=-0.01):
    t = np.arange(0.0, stop, 5 * PS)
    ref = 2e-9 + np.arange(int((stop - 2e-9) / REF_PERIOD) + 1) * REF_PERIOD
    fb = np.array([edge + skew_at(edge) for edge in ref])
    if fb_stop is not None:
        fb = fb[fb < fb_stop]
    vd = 0.2 + vd_step * np.clip(t / 100e-9, 0, 1)
    wave = {"time": t, "v(ref)": square(t, ref), "v(fb)": square(t, fb), "v(win)": np.full(t.size, 1.8),
            "v(xip.vtp)": 0.9 + vd / 2, "v(xip.vtn)": 0.9 - vd / 2,
            "i(vdd)": np.full(t.size, -10e-3), "i(vsample)": np.zeros(t.size)}
    return wave, fb[0]


def test_loop_judges_a_settling_run():
    import loop
    wave, first_fb = closed_loop(lambda edge: 200 * PS * np.exp(-edge / 60e-9) + 10 * PS)
    result = loop.judge(wave, first_fb, 1.8)
    assert result["locked"] == 1
    assert result["power"] == pytest.approx(18e-3, rel=1e-3)
    assert result["skews"][0] == pytest.approx(200 * PS * np.exp(-10e-9 / 60e-9) + 10 * PS, abs=0.5 * PS)
    assert result["skews"][-1] == pytest.approx(10 * PS, abs=0.5 * PS)
    assert 0 < result["ppm"] < 30
    assert result["vd_mean"] == pytest.approx(0.19, abs=1e-6)
    assert result["ripple"] == pytest.approx(0.0, abs=1e-6)


def test_loop_refuses_fb_that_stops(capsys):
    import loop
    wave, first_fb = closed_loop(lambda edge: 10 * PS, fb_stop=0.3e-6)
    with pytest.raises(sim.SimulationError, match="fb stopped"):
        loop.judge(wave, first_fb, 1.8)
    assert "locked = 0" in capsys.readouterr().out


def test_loop_gives_0_for_a_correction_of_the_wrong_sign():
    import loop
    wave, first_fb = closed_loop(lambda edge: 60 * PS - 50 * PS * np.exp(-edge / 60e-9), vd_step=0.01)
    result = loop.judge(wave, first_fb, 1.8)
    assert result["locked"] == 0


@pytest.mark.parametrize("hook", ["LOOP_STOP_US", "LOOP_TRIM", "LOOP_STAND_INS"])
def test_loop_refuses_settings_from_the_environment(hook, monkeypatch):
    import loop
    monkeypatch.setenv(hook, "1")
    with pytest.raises(sim.SimulationError, match=hook):
        loop.refuse_hooks()


# peak_to_peak

def test_peak_to_peak_window():
    t = np.linspace(0, 10e-9, 10001)
    y = 0.1 + 0.03 * np.sin(2 * np.pi * 1e9 * t) + np.where(t < 5e-9, 0.5, 0.0)
    assert measure.peak_to_peak(t, y, 5.5e-9, 10e-9) == pytest.approx(0.06, rel=1e-3)
    assert measure.peak_to_peak(t, y, 0.0, 10e-9) == pytest.approx(0.56, rel=1e-2)
    assert measure.peak_to_peak(t, y, 6.0e-9, 6.1e-9) < 0.02


@pytest.mark.parametrize("window", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (5e-9, 11e-9)])
def test_peak_to_peak_refuses(window):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, np.zeros(101), *window)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, None, 0.0, 5e-9)


# Coil Q by temperature

@pytest.mark.parametrize("temp, q", [(-40, 12.0), (125, 10.0), (27, 12.0 - 2.0 * 67 / 165), (42.5, 11.0)])
def test_coil_q_follows_temperature(temp, q):
    assert sim.coil_q(temp) == pytest.approx(q, abs=1e-9)


def test_coil_q_falls_with_temperature():
    assert sim.coil_q(0) > sim.coil_q(100)


@pytest.mark.parametrize("temp", [-41, 126, float("nan")])
def test_coil_q_refuses_a_temperature_outside_the_range(temp):
    with pytest.raises(sim.SimulationError):
        sim.coil_q(temp)


@pytest.mark.parametrize("process, temp", [("ss", "125"), ("ff", "125"), ("ss", "-40"), ("ff", "-40")])
def test_corner_takes_coil_q_from_temperature_not_process(fake_ngspice, monkeypatch, process, temp):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    assert sim.corner()["coil_q"] == pytest.approx(10.0 if temp == "125" else 12.0, abs=1e-9)


@pytest.mark.parametrize("name, value", [("PROCESS", "zz"), ("TEMP", "hot"), ("TEMP", "")])
def test_corner_refuses_a_garbled_variable(fake_ngspice, monkeypatch, name, value):
    monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(sim.SimulationError):
        sim.corner()
