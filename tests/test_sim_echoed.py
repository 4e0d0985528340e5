"""Numbers echoed by a deck"""

import pytest

import sim

LOG = """Circuit: * bias_settle
dc v(vgn) 1.6039
dc v(vgp) 1.103e-01
standby -2.5e-08
vgn_0 1.606
vgn_1 1.5
"""


def test_reads_each_label():
    print("echoed: known values")
    assert sim.echoed(LOG, "dc v(vgn)", "bias_settle") == 1.6039
    assert sim.echoed(LOG, "dc v(vgp)", "bias_settle") == 0.1103
    assert sim.echoed(LOG, "standby", "bias_settle") == -2.5e-08


def test_label_is_literal():
    print("echoed: the label's brackets are not a pattern, and vgn_0 is not vgn_1")
    assert sim.echoed(LOG, "vgn_0", "osc_refs") == 1.606
    assert sim.echoed(LOG, "vgn_1", "osc_refs") == 1.5
    with pytest.raises(sim.SimulationError):
        sim.echoed(LOG, "dc v(vg.)", "bias_settle")


@pytest.mark.parametrize("log", ["", "standby\n", "standby nan-ish\n", "standby 1.0 V\n", "standby 1.0\nstandby 2.0\n",
                                 "standby 1.0e\n", "standby --1\n"])
def test_missing_garbled_or_repeated_fails(log):
    print(f"echoed: refuses {log!r}")
    with pytest.raises(sim.SimulationError):
        sim.echoed(log, "standby", "vdac_static")
