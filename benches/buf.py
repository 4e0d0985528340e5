#!/usr/bin/env python3
"""Buffer mismatch bench"""

import numpy as np

import measure
import sim

INSTANCES = 16
FREQUENCY = 4e9
TANK_MEAN = 0.8
SOURCE_OHMS = 270
NOMINAL = 0.3
SMALLEST = 0.15
STEP = 1.25e-12
SWITCH = 6e-9
STOP = 10.5e-9
NOMINAL_WINDOW = (2.5e-9, SWITCH)
SMALLEST_WINDOW = (8e-9, STOP)
TOGGLE_CYCLES = 8
TOGGLE_SWING = 0.8


def circuit(vdd):
    """One tank-like source into identical buffers, each through its own source resistance into its switch."""
    # The amplitude steps at a zero crossing of the sine, so the source stays continuous.
    lines = ["* tank-like source: contract swing, then half of it",
             f"bsource tank 0 v = {TANK_MEAN} + (time < {SWITCH} ? {NOMINAL} : {SMALLEST}) * sin(2 * pi * {FREQUENCY} * time)",
             "", "* supplies", f"vsup vdd 0 {vdd}", f"vbuf vdd_buf 0 {vdd}", "vsample vsample 0 0.6", "",
             "* buffers, switches and gate wire estimates"]
    for index in range(INSTANCES):
        lines += [f"rsource_{index} tank in_{index} {SOURCE_OHMS}",
                  f"xbuf_{index} in_{index} gate_{index} vdd vdd_buf 0 clk_buf",
                  f"xload_{index} gate_{index} vsample 0 th_load",
                  f"cwire_gate_{index} gate_{index} 0 20f"]
    return "\n".join(lines)


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    print(f"buffer mismatch at {corner['name']}, seed {corner['seed'] or 'none'}, {INSTANCES} buffers", flush=True)

    # Run every buffer from one source
    gates = " ".join(f"v(gate_{index})" for index in range(INSTANCES))
    body = "\n".join([circuit(vdd), ".options method=trap", sim.CONTROL, f"save v(tank) {gates} vbuf#branch",
                      f"tran {STEP} {STOP} 0 {STEP}", f"wrdata buf.txt v(tank) {gates} i(vbuf)", ".endc"])
    sim.run("buf", body, includes=["spice/th_load.spice"])
    waves = sim.read_wrdata(sim.folder() / "buf.txt")
    time = waves["time"]

    # Time the falling gate edges against the source's falling zero crossings
    results = {}
    for label, (start, stop), amplitude in (("nominal", NOMINAL_WINDOW, NOMINAL), ("smallest", SMALLEST_WINDOW, SMALLEST)):
        inside = time <= stop
        try:
            reference = measure.crossings(time[inside], waves["v(tank)"][inside], TANK_MEAN, "fall", after=start - 0.5 / FREQUENCY)
            cycles = reference[reference >= start]
            toggled = [measure.toggles_every_cycle(time[inside], waves[f"v(gate_{index})"][inside], vdd / 2,
                                                   TOGGLE_SWING * vdd, cycles, TOGGLE_CYCLES)
                       for index in range(INSTANCES)]
            least = min(measure.swing(time, waves[f"v(gate_{index})"], start, stop) for index in range(INSTANCES))
            print(f"  {amplitude:.2f} V peak: smallest gate swing {least:.3f} V", flush=True)
            if not all(toggled):
                results[label] = {"toggles": 0, "amplitude": amplitude, "dead": toggled.count(0), "swing": least}
                continue
            edges = [measure.crossings(time[inside], waves[f"v(gate_{index})"][inside], vdd / 2, "fall", after=start)
                     for index in range(INSTANCES)]
            delays = measure.edge_delays(reference, edges)
            fall = np.mean([measure.fall_time(time[inside], waves[f"v(gate_{index})"][inside], 0.9 * vdd, 0.1 * vdd, start)
                            for index in range(INSTANCES)]) if label == "nominal" else np.nan
        except ValueError as error:
            raise sim.SimulationError(f"buf {label}: {error}") from None
        results[label] = {"toggles": 1, "amplitude": amplitude, "sigma": measure.spread(delays),
                          "delay": float(np.mean(delays)), "fall": float(fall), "swing": least}
        print(f"  {amplitude:.2f} V peak: delay {np.mean(delays) * 1e12:.2f} ps, spread "
              f"{np.min(delays) * 1e12:.2f} to {np.max(delays) * 1e12:.2f} ps, sigma {results[label]['sigma'] * 1e12:.3f} ps"
              + (f", gate fall {fall * 1e12:.1f} ps" if label == "nominal" else ""), flush=True)

    # Refuse a sigma from buffers that did not all toggle at the contract swing
    nominal = results["nominal"]
    if not nominal["toggles"]:
        raise sim.SimulationError(f"buf: {nominal['dead']} of {INSTANCES} buffers do not toggle at {NOMINAL} V peak")
    smallest = results["smallest"]
    if not smallest["toggles"]:
        print(f"  {smallest['dead']} of {INSTANCES} buffers stop toggling at {SMALLEST} V peak", flush=True)
    power = -measure.time_average(time, waves["i(vbuf)"], *NOMINAL_WINDOW) * vdd / INSTANCES

    print("figures from the schematic", flush=True)
    sim.figure("buf_sigma_ps", nominal["sigma"] * 1e12)
    sim.figure("buf_toggles", smallest["toggles"])
    sim.figure("buf_small_swing_v", smallest["swing"])
    if smallest["toggles"]:
        sim.figure("buf_sigma_small_ps", smallest["sigma"] * 1e12)
    sim.figure("buf_delay_ps", nominal["delay"] * 1e12)
    sim.figure("buf_fall_ps", nominal["fall"] * 1e12)
    sim.figure("buf_mw", power * 1e3)


if __name__ == "__main__":
    sim.main(bench)
