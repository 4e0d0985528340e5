"""Loop start measurements: internal nets, tank shares and windowed frequency"""

import numpy as np
import pytest

import measure

NETLIST = """* two cells
.subckt gate tp tn vref vss
XC1 tp g1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 vref g1 vss sky130_fd_pr__res_high_po W=0.35 L=18 mult=1 m=1
XM1 mid g1 mid vss sky130_fd_pr__nfet_01v8 L=0.5 W=38
+ nf=9 mult=1 m=1
.ends
.subckt other a b
XR1 a b b sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1
.ends
"""


def tanks(count=4000, period=250e-12, amplitude=0.6):
    t = np.linspace(0.0, 20e-9, count)
    i = 2 * amplitude * np.sin(2 * np.pi * t / period)
    q = 2 * amplitude * np.sin(2 * np.pi * t / period - np.pi / 2)
    return t, i, q


# internal_nets: every net that is not a port, once

def test_internal_nets_known_answer():
    print("internal nets of a small cell")
    assert measure.internal_nets(NETLIST, "gate") == ["g1", "mid"]


def test_internal_nets_refuses_missing_cell_ports_only_and_garbled_devices():
    with pytest.raises(ValueError):
        measure.internal_nets(NETLIST, "absent")
    with pytest.raises(ValueError):
        measure.internal_nets(NETLIST, "other")
    with pytest.raises(ValueError):
        measure.internal_nets(NETLIST.replace(" W=10 L=10 MF=1 m=1", ""), "gate")
    with pytest.raises(ValueError):
        measure.internal_nets(None, "gate")


# tank_share: the fraction of the I tank a coupled node carries

@pytest.mark.parametrize("share", [0.85, 0.4, -0.3])
def test_tank_share_known_answer(share):
    t, i, q = tanks()
    node = 1.6 + share * i
    found = measure.tank_share(t, node, i, q, 5e-9, 20e-9)
    assert found["share"] == pytest.approx(share, abs=1e-6)
    assert found["fit"] == pytest.approx(1.0, abs=1e-6)


def test_tank_share_of_a_q_node_is_nothing_and_a_gain_stage_fits_badly():
    print("a node behind the Q tank, and a square wave driven by the I tank")
    t, i, q = tanks()
    q_node = measure.tank_share(t, 1.6 + 0.8 * q, i, q, 5e-9, 20e-9)
    assert q_node["share"] == pytest.approx(0.0, abs=1e-3)
    assert q_node["fit"] == pytest.approx(1.0, abs=1e-6)
    square = measure.tank_share(t, 0.9 + 0.9 * np.sign(i), i, q, 5e-9, 20e-9)
    assert square["fit"] < 0.9
    still = measure.tank_share(t, np.full_like(t, 1.1), i, q, 5e-9, 20e-9)
    assert still == {"share": 0.0, "fit": 0.0}


def test_tank_share_refuses_bad_windows_and_inputs():
    t, i, q = tanks()
    with pytest.raises(ValueError):
        measure.tank_share(t, i, i, q, 15e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.tank_share(t, i, i, q, 5e-9, 30e-9)
    with pytest.raises(ValueError):
        measure.tank_share(t, i[:-1], i, q, 5e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.tank_share(t, None, i, q, 5e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.tank_share(t, i, np.zeros_like(t), q, 5e-9, 20e-9)


# window_frequency: only the crossings inside the window count

def test_window_frequency_known_answer_and_window():
    print("a tone that steps from 4.000 to 4.004 GHz at 10 ns")
    t = np.linspace(0.0, 20e-9, 40001)
    phase = np.where(t < 10e-9, 4e9 * t, 4e9 * 10e-9 + 4.004e9 * (t - 10e-9))
    v = np.sin(2 * np.pi * phase)
    assert measure.window_frequency(t, v, 1e-9, 9e-9) / 1e6 == pytest.approx(4000.0, abs=0.05)
    assert measure.window_frequency(t, v, 11e-9, 19e-9) / 1e6 == pytest.approx(4004.0, abs=0.05)


def test_window_frequency_refuses_short_and_empty_windows():
    t = np.linspace(0.0, 20e-9, 40001)
    v = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(ValueError):
        measure.window_frequency(t, v, 5e-9, 5.3e-9)
    with pytest.raises(ValueError):
        measure.window_frequency(t, v, 9e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.window_frequency(t, np.zeros_like(t) - 1.0, 1e-9, 9e-9)
