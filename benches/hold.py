#!/usr/bin/env python3
"""Pump hold bench"""

import measure
import pump
import sim

HOLD = 200e-6
HOLD_CASES = ((0.6, 0.1), (-0.6, -0.1))
HOLD_TAIL = 20e-6


def hold_case(vdd, vd, shift):
    """200 us in hold from vd with the common mode SHIFT off vcm: common-mode error at the end and vd drift."""
    name = f"pump_hold_{pump.index_name(vd)}"
    body = "\n".join([
        pump.circuit(vdd, [], [], hold=True),
        pump.preset(vd, vdd, shift),
        ".options method=trap",
        sim.CONTROL,
        f"tran 200n {HOLD:.6e} 0 500n",
        f"wrdata {name}.txt v(vtp) v(vtn) v(vcm)",
        ".endc",
    ])
    waves = sim.transient(name, body, HOLD, includes=pump.LEVELS)
    time = waves["time"]
    common = 0.5 * (waves["v(vtp)"] + waves["v(vtn)"])
    error = pump.checked(name, measure.largest_deviation, time, common, waves["v(vcm)"], HOLD - HOLD_TAIL, HOLD)
    vd_wave = waves["v(vtp)"] - waves["v(vtn)"]
    drift = float(vd_wave[-1] - vd_wave[0])
    print(f"  vd {vd:+.1f} V, common mode {shift * 1e3:+.0f} mV off vcm at the start: {error * 1e3:.1f} mV off "
          f"over the last {HOLD_TAIL * 1e6:.0f} us, vd moved {drift * 1e3:+.1f} mV in {HOLD * 1e6:.0f} us", flush=True)
    return error, drift


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    sim.require_cells(pump.CELLS)
    print(f"hold bench at {corner['name']}", flush=True)

    # Hold the pump at both ends of the range, UP and DN off
    print(f"hold, {HOLD * 1e6:.0f} us with UP and DN off", flush=True)
    holds = [hold_case(vdd, vd, shift) for vd, shift in HOLD_CASES]
    print("figures from the schematic", flush=True)
    sim.figure("cm_hold_mv", max(error for error, _ in holds) * 1e3)
    sim.figure("hold_drift_mv", max(abs(drift) for _, drift in holds) * 1e3)


if __name__ == "__main__":
    sim.main(bench)
