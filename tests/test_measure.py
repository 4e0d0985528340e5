"""Measurement and waveform reader tests"""

import math
import pathlib

import numpy as np
import pytest

import measure
import sim

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
REF_PERIOD = 8e-9
PS = 1e-12


def sine(frequency=4e9, stop=10e-9, step=0.5e-12):
    time = np.arange(0.0, stop, step)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)


def phases(count=40, q_plus=90.0, i_minus=180.0, q_minus=270.0, period=PERIOD):
    """Edge times of I+, Q+, I-, Q- with each phase placed in degrees after I+."""
    i_plus = np.arange(count) * period
    return [i_plus] + [i_plus + angle / 360.0 * period for angle in (q_plus, i_minus, q_minus)]


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# crossings

def test_crossings_rising_sine():
    time, wave = sine()
    edges = measure.crossings(time, wave, 0.9, "rise")
    expected = np.arange(1, 40) * PERIOD
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 0.01 * PS


def test_crossings_falling_sine():
    time, wave = sine()
    edges = measure.crossings(time, wave, 0.9, "fall")
    expected = PERIOD / 2 + np.arange(40) * PERIOD
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 0.01 * PS


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, wave, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, wave, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_sample_on_level_counts_once():
    time = np.arange(5.0)
    wave = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(time, wave, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, wave, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_after():
    time, wave = sine()
    edges = measure.crossings(time, wave, 0.9, "rise", after=5 * PERIOD)
    assert edges[0] == pytest.approx(5 * PERIOD, abs=0.01 * PS)
    edges = measure.crossings(time, wave, 0.9, "rise", after=5.5 * PERIOD)
    assert edges[0] == pytest.approx(6 * PERIOD, abs=0.01 * PS)


def test_crossings_level_matters():
    time, wave = sine()
    edge = measure.crossings(time, wave, 0.9 + 0.9 * math.sin(math.pi / 4), "rise")[0]
    assert edge == pytest.approx(PERIOD / 8, abs=0.01 * PS)


@pytest.mark.parametrize("time, wave, level, edge, after", [
    (None, [0.0, 1.0], 0.5, "rise", 0.0),
    ([0.0, 1.0], None, 0.5, "rise", 0.0),
    ([], [], 0.5, "rise", 0.0),
    ([0.0], [1.0], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise", 0.0),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise", 0.0),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5, "rise", 0.0),
    ([0.0, float("nan"), 2.0], [0.0, 1.0, 0.0], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], ["0", "x", "1"], 0.5, "rise", 0.0),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], float("nan"), "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], None, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rising", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rise", float("nan")),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rise", 1.5),
])
def test_crossings_refuse(time, wave, level, edge, after):
    with pytest.raises(ValueError):
        measure.crossings(time, wave, level, edge, after)


# frequency

def test_frequency_sine():
    time, wave = sine()
    assert measure.frequency(time, wave, 0.9) == pytest.approx(4e9, rel=1e-6)
    time, wave = sine(2e9)
    assert measure.frequency(time, wave, 0.9) == pytest.approx(2e9, rel=1e-6)


def test_frequency_counts_rising_edges_only():
    sample = np.arange(20000)
    time = sample * 1e-12
    wave = np.where(sample % 1000 < 250, 1.8, 0.0)
    assert measure.frequency(time, wave, 0.9) == pytest.approx(1e9, rel=1e-6)


def test_frequency_after():
    time = np.arange(0.0, 20e-9, 0.5e-12)
    phase = np.where(time < 10e-9, 2e9 * time, 2e9 * 10e-9 + 4e9 * (time - 10e-9))
    wave = 0.9 - 0.9 * np.cos(2 * np.pi * phase)
    assert measure.frequency(time, wave, 0.9, after=10e-9) == pytest.approx(4e9, rel=1e-6)
    assert measure.frequency(time, wave, 0.9) == pytest.approx(59 / 19.6875e-9, rel=1e-6)


def test_frequency_needs_two_edges():
    time = np.arange(0.0, 3.0, 0.01)
    wave = np.where(time < 1.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.frequency(time, wave, 0.5)
    with pytest.raises(ValueError):
        measure.frequency(None, None, 0.5)


# period_series

def test_period_series():
    assert measure.period_series([0.0, 1.0, 3.0, 6.0]) == pytest.approx([1.0, 2.0, 3.0])


@pytest.mark.parametrize("edges", [None, [], [1.0], [0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [0.0, float("nan"), 2.0], "0 1 2"])
def test_period_series_refuses(edges):
    with pytest.raises(ValueError):
        measure.period_series(edges)


# skew

def test_skew_fb_late_is_positive():
    ref = np.arange(10) * REF_PERIOD
    assert measure.skew(ref, ref + 30 * PS) == pytest.approx(np.full(10, 30 * PS), abs=1e-3 * PS)


def test_skew_fb_early_is_negative():
    ref = np.arange(10) * REF_PERIOD
    assert measure.skew(ref, ref - 30 * PS) == pytest.approx(np.full(10, -30 * PS), abs=1e-3 * PS)


def test_skew_takes_nearest_fb_edge():
    ref = np.arange(1, 10) * REF_PERIOD
    fb = np.arange(12) * REF_PERIOD + 5e-9
    assert measure.skew(ref, fb) == pytest.approx(np.full(9, -3e-9), abs=1e-3 * PS)


def test_skew_ngspice_case():
    data = sim.read_wrdata(CASES / "rc_cosine.txt")
    source = measure.crossings(data["time"], data["v(a)"], 0.9)
    lagged = measure.crossings(data["time"], data["v(b)"], 0.9)
    lag = math.atan(2 * math.pi * 1e9 * 1e3 * 0.1e-12) / (2 * math.pi * 1e9)
    assert measure.skew(source, lagged)[-3:] == pytest.approx(np.full(3, lag), abs=0.5 * PS)
    assert measure.skew(lagged, source)[-3:] == pytest.approx(np.full(3, -lag), abs=0.5 * PS)


def test_nearest_takes_the_earlier_edge_on_an_exact_tie():
    print("ref edges halfway between two fb edges")
    edges = np.array([2.0, 6.0, 10.0])
    assert measure._nearest(np.array([4.0, 8.0]), edges).tolist() == [0, 1]
    assert measure._nearest(np.array([4.5, 7.5, 0.0, 12.0]), edges).tolist() == [1, 1, 0, 2]
    assert measure.skew([4.0, 8.0], edges) == pytest.approx([-2.0, -2.0], rel=1e-12)
    assert measure.skew([4.0, 8.5], edges) == pytest.approx([-2.0, 1.5], rel=1e-12)


@pytest.mark.parametrize("ref, fb", [
    (None, [1.0]),
    ([1.0], None),
    ([], [1.0]),
    ([1.0], []),
    ([2.0, 1.0], [1.0, 2.0]),
    ([1.0, 2.0], [float("nan"), 2.0]),
    ([1.0, 2.0], ["a", "b"]),
])
def test_skew_refuses(ref, fb):
    with pytest.raises(ValueError):
        measure.skew(ref, fb)


# quadrature

def test_quadrature_ideal():
    result = measure.quadrature(*phases())
    assert result["err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert result["i_leads_q"] == 1
    assert result["lead_deg"] == pytest.approx(90.0, abs=1e-6)
    assert result["spacings"].shape[1] == 4


def test_quadrature_known_error():
    result = measure.quadrature(*phases(q_plus=92.0))
    assert result["err_deg"] == pytest.approx(2.0, abs=1e-6)
    assert result["lead_deg"] == pytest.approx(92.0, abs=1e-6)
    assert result["spacings"][-1] == pytest.approx([92.0, 88.0, 90.0, 90.0], abs=1e-6)
    assert result["i_leads_q"] == 1


def test_quadrature_q_leading_i():
    result = measure.quadrature(*phases(q_plus=270.0, q_minus=90.0))
    assert result["i_leads_q"] == 0
    assert result["lead_deg"] == pytest.approx(270.0, abs=1e-6)
    assert result["err_deg"] == pytest.approx(180.0, abs=1e-6)


def test_quadrature_uses_local_period():
    periods = np.linspace(200e-12, 300e-12, 40)
    i_plus = np.concatenate([[0.0], np.cumsum(periods)])
    edges = [i_plus] + [i_plus[:-1] + fraction * periods for fraction in (0.25, 0.5, 0.75)]
    result = measure.quadrature(*edges, cycles=38)
    assert result["err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert result["spacings"].shape == (38, 4)


def test_quadrature_judges_last_cycles():
    edges = phases(q_plus=90.0)
    edges[1][:10] += 10.0 / 360.0 * PERIOD
    assert measure.quadrature(*edges)["err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert measure.quadrature(*edges, cycles=38)["err_deg"] == pytest.approx(10.0, abs=1e-6)


def test_quadrature_common_span():
    edges = phases()
    edges[3] = edges[3][5:]
    result = measure.quadrature(*edges, cycles=30)
    assert result["spacings"].shape[0] == 33
    assert result["err_deg"] == pytest.approx(0.0, abs=1e-6)


def test_quadrature_missing_edge():
    edges = phases()
    edges[2] = np.delete(edges[2], 20)
    with pytest.raises(ValueError):
        measure.quadrature(*edges)


def test_quadrature_glitch():
    edges = phases()
    edges[1] = np.sort(np.append(edges[1], edges[1][20] + 1 * PS))
    with pytest.raises(ValueError):
        measure.quadrature(*edges)


def test_quadrature_too_few_cycles():
    with pytest.raises(ValueError):
        measure.quadrature(*phases(count=10))


@pytest.mark.parametrize("fault", ["none", "empty", "nan", "order", "edge", "cycles"])
def test_quadrature_refuses(fault):
    edges = phases()
    options = {}
    if fault == "none":
        edges[0] = None
    elif fault == "empty":
        edges[2] = []
    elif fault == "nan":
        edges[1][3] = float("nan")
    elif fault == "order":
        edges[3] = edges[3][::-1]
    elif fault == "edge":
        options["edge"] = "down"
    else:
        options["cycles"] = 0
    with pytest.raises(ValueError):
        measure.quadrature(*edges, **options)


# worst

@pytest.mark.parametrize("values, expected", [
    ([2.0, -5.0], -5.0),
    ([-5.0, 2.0], -5.0),
    ([5.0, -2.0], 5.0),
    ([-2.0, 5.0], 5.0),
    (np.array([0.1, -0.3, 0.2]), -0.3),
])
def test_worst_by_magnitude(values, expected):
    assert measure.worst(values) == expected


def test_worst_with_key():
    assert measure.worst([1.0, -3.0], key=lambda value: value) == 1.0
    assert measure.worst([-3.0, 1.0], key=lambda value: -value) == -3.0
    runs = [{"seed": 1, "err_deg": 0.4}, {"seed": 2, "err_deg": 1.2}, {"seed": 3, "err_deg": 0.9}]
    assert measure.worst(runs, key=lambda run: run["err_deg"])["seed"] == 2


@pytest.mark.parametrize("values", [None, [], [1.0, float("nan")], [1.0, None], "abc", 5.0, [[1.0], [2.0]]])
def test_worst_refuses(values):
    with pytest.raises(ValueError):
        measure.worst(values)


def test_worst_refuses_bad_key():
    with pytest.raises(ValueError):
        measure.worst([{"err_deg": 1.0}, {}], key=lambda run: run["err_deg"])
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], key=lambda value: float("nan"))


# lock_figures

STOP = 40 * REF_PERIOD


def feedback(count=40, offset=0.0, ppm=0.0, align=None):
    """fb edges at 125 MHz times (1 + ppm), crossing the ref edge ALIGN with OFFSET."""
    period = REF_PERIOD / (1 + ppm * 1e-6)
    align = count - 9 if align is None else align
    edges = align * REF_PERIOD + offset + (np.arange(count + 2) - align) * period
    return edges[edges < STOP]


def test_lock_figures_locked():
    ref = np.arange(40) * REF_PERIOD
    result = measure.lock_figures(ref, feedback(offset=20 * PS), STOP)
    assert result["locked"] == 1
    assert result["skews"].size == 16
    assert result["skews"] == pytest.approx(np.full(16, 20 * PS), abs=1e-3 * PS)
    assert result["ppm"] == pytest.approx(0.0, abs=0.01)
    assert result["start"] * 1e9 == pytest.approx(ref[-16] * 1e9)


def test_lock_figures_skew_outside_window():
    ref = np.arange(40) * REF_PERIOD
    late = measure.lock_figures(ref, feedback(offset=150 * PS), STOP)
    early = measure.lock_figures(ref, feedback(offset=-150 * PS), STOP)
    assert late["locked"] == 0 and early["locked"] == 0
    assert late["skews"][-1] == pytest.approx(150 * PS, abs=1e-3 * PS)
    assert early["skews"][-1] == pytest.approx(-150 * PS, abs=1e-3 * PS)


def test_lock_figures_frequency_sign():
    ref = np.arange(40) * REF_PERIOD
    fast = measure.lock_figures(ref, feedback(ppm=50), STOP)
    slow = measure.lock_figures(ref, feedback(ppm=-50), STOP)
    assert fast["locked"] == 1 and slow["locked"] == 1
    assert fast["ppm"] == pytest.approx(50, abs=0.5)
    assert slow["ppm"] == pytest.approx(-50, abs=0.5)
    assert fast["frequency"] == pytest.approx(4e9 * (1 + 50e-6), rel=1e-7)


def test_lock_figures_frequency_outside_ppm():
    ref = np.arange(40) * REF_PERIOD
    result = measure.lock_figures(ref, feedback(ppm=200), STOP)
    assert np.all(np.abs(result["skews"]) < 100 * PS)
    assert result["ppm"] == pytest.approx(200, abs=1)
    assert result["locked"] == 0


def test_lock_figures_fb_at_twice_the_rate():
    ref = np.arange(40) * REF_PERIOD
    fb = np.arange(80) * REF_PERIOD / 2 + 10 * PS
    result = measure.lock_figures(ref, fb, STOP)
    assert result["ppm"] == pytest.approx(1e6, rel=1e-3)
    assert result["locked"] == 0


def test_lock_figures_fb_stalled():
    ref = np.arange(40) * REF_PERIOD
    result = measure.lock_figures(ref, [0.0, 400e-9], 400e-9)
    assert result["ppm"] == pytest.approx(-0.98e6, rel=1e-6)
    assert result["locked"] == 0


def test_lock_figures_fb_that_stops_early_gives_0():
    ref = np.arange(40) * REF_PERIOD
    fb = ref[:30] + 40 * PS
    result = measure.lock_figures(ref, fb, STOP)
    assert result["locked"] == 0
    assert result["skews"][-1] == pytest.approx(fb[-1] - ref[-1], abs=1e-3 * PS)
    result = measure.lock_figures(ref, [0.0, 1e-9], STOP)
    assert result["locked"] == 0
    assert result["frequency"] == 0.0


def test_lock_figures_leave_out_ref_edges_at_the_end():
    ref = np.arange(40) * REF_PERIOD
    fb = ref[:-1] + 40 * PS
    result = measure.lock_figures(ref, fb, ref[-1] + 50 * PS)
    assert result["locked"] == 1
    assert result["skews"].size == 16
    assert result["start"] * 1e9 == pytest.approx(ref[-17] * 1e9)


@pytest.mark.parametrize("ref, fb, stop, options", [
    (None, np.arange(40) * REF_PERIOD, STOP, {}),
    (np.arange(40) * REF_PERIOD, None, STOP, {}),
    ([], np.arange(40) * REF_PERIOD, STOP, {}),
    (np.arange(40) * REF_PERIOD, [], STOP, {}),
    (np.arange(10) * REF_PERIOD, np.arange(10) * REF_PERIOD, STOP, {}),
    (np.arange(40) * REF_PERIOD, np.arange(40)[::-1] * REF_PERIOD, STOP, {}),
    (np.append(np.arange(39) * REF_PERIOD, np.nan), np.arange(40) * REF_PERIOD, STOP, {}),
    (np.arange(40) * REF_PERIOD, np.arange(40) * REF_PERIOD, STOP, {"n": 0}),
    (np.arange(40) * REF_PERIOD, np.arange(40) * REF_PERIOD, STOP, {"n": 1}),
    (np.arange(40) * REF_PERIOD, np.arange(40) * REF_PERIOD, STOP, {"ratio": float("nan")}),
    (np.arange(40) * REF_PERIOD, np.arange(40) * REF_PERIOD, STOP, {"window_ps": -100}),
    (np.arange(40) * REF_PERIOD, np.arange(40) * REF_PERIOD, None, {}),
    (np.arange(40) * REF_PERIOD, np.arange(40) * REF_PERIOD, 20 * REF_PERIOD, {}),
])
def test_lock_figures_refuse(ref, fb, stop, options):
    with pytest.raises(ValueError):
        measure.lock_figures(ref, fb, stop, **options)


# sim.read_wrdata

def test_read_wrdata(tmp_path):
    path = write(tmp_path, "wave.txt", (
        " time            v(a)            v(b)           \n"
        " 0.00000000e+00  9.00000000e-01  1.80000000e+00 \n"
        " 1.00000000e-12  1.00000000e+00  1.70000000e+00 \n"
        " 2.00000000e-12  1.10000000e+00  1.60000000e+00 \n"
    ))
    data = sim.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"] * 1e12 == pytest.approx([0.0, 1.0, 2.0], rel=1e-9)
    assert data["v(b)"] == pytest.approx([1.8, 1.7, 1.6])


def test_read_wrdata_ngspice_case():
    data = sim.read_wrdata(CASES / "rc_cosine.txt")
    assert measure.frequency(data["time"], data["v(a)"], 0.9) == pytest.approx(1e9, rel=1e-5)
    assert measure.crossings(data["time"], data["v(a)"], 0.9, "fall")[0] == pytest.approx(0.25e-9, abs=0.1 * PS)


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1 x\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a) v(b)\n0 1\n1 2\n",
])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(write(tmp_path, "wave.txt", text))


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_refuses_nan(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(write(tmp_path, "wave.txt", "time v(a)\n0 1\n1 nan\n"))


def test_read_wrdata_refuses_missing_names(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(write(tmp_path, "wave.txt", "0 1\n1 2\n2 3\n"))


# sim.figure

def test_figure_prints(capsys):
    sim.figure("err_deg", 1.25)
    assert capsys.readouterr().out == "err_deg = 1.25\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), np.float64("nan")])
def test_figure_refuses(value, capsys):
    with pytest.raises(sim.SimulationError):
        sim.figure("err_deg", value)
    assert capsys.readouterr().out == ""


# sim.ERRORS, with ngspice 45's own wording of each failure

CLEAN_LOG = """
Note: Compatibility modes selected: hs a


Circuit: * chain

option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xbias.en_b                         7.41367e-07


No. of Data Rows : 28003
Note: Simulation executed from .control section
"""


def test_errors_pass_a_clean_log():
    print("a clean run's log holds no error line")
    assert sim.ERRORS.findall(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "Warning : IC on non-existent node - nosuch, ignored",
    "tran simulation(s) aborted",
    "Undefined parameter [rval]",
    "frobnicate: no such command available in ngspice",
    "Warning: 'r2 a' is not a valid resistor instance line, ignored!",
    "Warning: redefinition of .subckt rr, ignored",
    "Error: TSTART is invalid, must be less than TSTOP.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node \"a\"",
])
def test_errors_catch_each_failure_line(line):
    print(f"error line: {line}")
    assert sim.ERRORS.findall(CLEAN_LOG + line + "\n") == [line]


def test_netlist_cells_names_every_subcircuit(tmp_path, monkeypatch):
    netlist = write(tmp_path, "cells.spice", ".subckt pfd ref fb\n.ends\n.SUBCKT cp up dn\n.ends\n* .subckt ghost a\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert sim.netlist_cells() == {"pfd", "cp"}


def test_require_cells_names_the_missing_ones(tmp_path, monkeypatch):
    netlist = write(tmp_path, "cells.spice", ".subckt pfd ref fb\n.ends\n* .subckt cp up dn\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    sim.require_cells(["pfd"])
    with pytest.raises(sim.SimulationError, match="cp lpf"):
        sim.require_cells(["pfd", "cp", "lpf"])


def test_netlist_cells_refuses_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(sim.SimulationError):
        sim.netlist_cells()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(sim.SimulationError):
        sim.netlist_cells()
