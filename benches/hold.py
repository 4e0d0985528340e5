#!/usr/bin/env python3
"""Pump hold bench"""

import pump
import sim


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    sim.require_cells(pump.CELLS)
    print(f"hold bench at {corner['name']}", flush=True)

    # Hold the pump at both ends of the range, UP and DN off
    print(f"hold, {pump.HOLD * 1e6:.0f} us with UP and DN off", flush=True)
    holds = [pump.hold_case(vdd, vd, shift) for vd, shift in pump.HOLD_CASES]
    print("figures from the schematic", flush=True)
    sim.figure("cm_hold_mv", max(error for error, _ in holds) * 1e3)
    sim.figure("hold_drift_mv", max(abs(drift) for _, drift in holds) * 1e3)


if __name__ == "__main__":
    sim.main(bench)
