#!/usr/bin/env python3
"""Comparator bench"""

import itertools
import re

import numpy as np

import measure
import sim

PERIOD = 8e-9
FIRST_EDGE = 1e-9
CLOCK_EDGE = 100e-12
CLOCK_SOURCE = 200
LOGIC_LOAD = 5e-15
ENABLE_SOURCE = 1e3
C1 = 16e-12
C2 = 0.6e-12
R1 = 30e3
HOLD = 1e6
DAC_SOURCE = 3e3
DAC_LOAD = 0.2e-12
DAC_DELAY = 0.5e-9
DAC_EDGE = 0.2e-9
VD_POINTS = (0.0, 0.75, -0.75)
CM_POINT = 0.75
CM_SHIFT = 0.02
BITS = 8
SPAN = 1.6
OFF_GRID = SPAN / 2 ** BITS / 3
SEARCH = 0.025
SKEW = 1.01
STEPS = 9
PRE = 0.03
TRIAL_STOP = 11.2e-9
READ = 11e-9
TOGGLE_EDGE = 2e-9
TOGGLE_STOP = {"swap": 20e-9, "en": 100e-9}
SAR_CYCLES = BITS + 1
DECISION_MARGIN = 0.01


def sar_levels(vd):
    """DAC differential values of an ideal successive approximation of VD: the trial of each bit, then the result."""
    lsb = SPAN / 2 ** BITS
    code = 0
    levels = []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        level = (trial - 2 ** (BITS - 1)) * lsb
        levels.append(level)
        if vd > level:
            code = trial
    levels.append((code - 2 ** (BITS - 1)) * lsb)
    return levels


def sar_source(name, levels):
    """PWL of the DAC value: level k from just after clock edge k - 1, with the DAC's own edge."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels[1:]):
        start = FIRST_EDGE + cycle * PERIOD + DAC_DELAY
        points += [(start, levels[cycle]), (start + DAC_EDGE, level)]
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"v{name} {name} 0 pwl({text})"


def circuit(vdd, points):
    """Comparator on the filter's held outputs and a DAC through its source resistance, clocked from a logic gate."""
    vcm = vdd / 2
    lines = ["* supply, enable and clock through gate-like sources",
             f"vsup vdd 0 {vdd}",
             "vendc nendc 0 dc 1", "ventoggle nentoggle 0 dc 0",
             f"bensrc en_src 0 v = {vdd} * v(nendc) * (1 - v(nentoggle) * (1 - v(ntogglestep)))",
             f"ren en_src en {ENABLE_SOURCE:g}",
             f"cen en 0 {LOGIC_LOAD:g}",
             f"vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {PERIOD / 2 - CLOCK_EDGE:g} {PERIOD:g})",
             f"rclk clk_src clk {CLOCK_SOURCE}",
             f"cclk clk 0 {LOGIC_LOAD:g}",
             "vswapdc nswapdc 0 dc 0", "vswaptoggle nswaptoggle 0 dc 0",
             f"vtogglestep ntogglestep 0 pulse(0 1 {TOGGLE_EDGE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} 1 2)",
             f"bswap swap_src 0 v = {vdd} * (v(nswapdc) + v(nswaptoggle) * v(ntogglestep))",
             f"rswap swap_src swap {ENABLE_SOURCE:g}",
             f"cswap swap 0 {LOGIC_LOAD:g}",
             "", "* held vd: C1 through R, C2 on the comparator's input",
             "vvd nvd 0 dc 0", "vcmshift ncmshift 0 dc 0",
             f"bheldp heldp 0 v = {vcm} + v(ncmshift) + v(nvd) / 2",
             f"bheldn heldn 0 v = {vcm} + v(ncmshift) - v(nvd) / 2"]
    for side in ("p", "n"):
        lines += [f"rhold{side} held{side} c1{side} {HOLD:g}", f"c1{side} c1{side} 0 {C1:g}",
                  f"r1{side} c1{side} in{side} {R1:g}", f"c2{side} in{side} 0 {C2:g}"]
    lines += ["", "* DAC: a trial residue after one cycle at a preset residue, or a successive approximation",
              "vmode nmode 0 dc 0", "vtrial ntrial 0 dc 0", "vpre npre 0 dc 0",
              f"vwindow nwindow 0 pulse(1 0 {FIRST_EDGE + DAC_DELAY:g} {DAC_EDGE:g} {DAC_EDGE:g} 1 2)"]
    sar = []
    for index, vd in enumerate(points):
        lines += [sar_source(f"sar{index}", sar_levels(vd)), f"vweight{index} weight{index} 0 dc 0"]
        sar.append(f"v(sar{index}) * v(weight{index})")
    trial = "v(nvd) - v(ntrial) * (1 - v(nwindow)) - v(npre) * v(nwindow)"
    lines += [f"bdac ndac 0 v = v(nmode) * ({' + '.join(sar)}) + (1 - v(nmode)) * ({trial})",
              f"bdacp dacp 0 v = {vcm} + v(ndac) / 2",
              f"bdacn dacn 0 v = {vcm} - v(ndac) / 2"]
    for side in ("p", "n"):
        lines += [f"rdac{side} dac{side} ref{side} {DAC_SOURCE:g}", f"cdac{side} ref{side} 0 {DAC_LOAD:g}"]
    lines += ["", "* comparator and its logic load",
              "xdut clk inp inn refp refn swap out en vdd 0 vcomp",
              f"cout out 0 {LOGIC_LOAD:g}"]
    return "\n".join(lines)


def cases():
    """Bisections as (name, vd, swap, common-mode shift of vtp and vtn, sides of approach).

    Every point is taken in both swap states from both sides, and the point CM_POINT once more, from above only,
    with vtp and vtn shifted, since a shift compares like with like.
    """
    sides = (("above", PRE), ("below", -PRE))
    found = [(f"{index}", vd, swap, 0.0, sides) for (index, vd), swap in itertools.product(enumerate(VD_POINTS), (0, 1))]
    return found + [("cm", CM_POINT, swap, CM_SHIFT, sides[:1]) for swap in (0, 1)]


def bisection(vdd):
    """Control lines: for each case and side of approach, bisect the residue at which out flips.

    A flip outside the bracket leaves every trial with one decision, which flip_point refuses. The bracket is a
    little skewed so that no trial lands on a residue of exactly zero, where a noiseless latch in a symmetric
    circuit can stay balanced for as long as the run lasts.
    """
    lines = []
    for name, vd, swap, shift, sides in cases():
        for direction, pre in sides:
            lines += [f"alter vvd dc = {vd}", f"alter vpre dc = {pre}", f"alter vswapdc dc = {swap}",
                      f"alter vcmshift dc = {shift}", f"let low = {-SEARCH}", f"let high = {SEARCH * SKEW}",
                      f"repeat {STEPS}",
                      "  let value = (low + high) / 2",
                      "  alter vtrial dc = value",
                      f"  tran 10p {TRIAL_STOP:g} 0 20p",
                      f"  meas tran decided find v(out) at={READ:g}",
                      f"  echo trial case={name} swap={swap} direction={direction} value=$&value out=$&decided",
                      f"  if decided > {vdd / 2}", "    let high = value", "  else", "    let low = value", "  end",
                      "  destroy all",
                      "end"]
    return lines + ["alter vcmshift dc = 0"]


def sar_points():
    """Held vd of each search: a third of an LSB off the DAC's grid, so that no decision rests on the offset's sign."""
    return [vd + OFF_GRID for vd in VD_POINTS]


def sar_runs(vdd):
    """Control lines: one successive approximation per point, with every waveform written out."""
    stop = FIRST_EDGE + (SAR_CYCLES - 1) * PERIOD + 2e-9
    lines = ["alter vmode dc = 1", "alter vpre dc = 0", "alter vtrial dc = 0", "alter vswapdc dc = 0"]
    for index, vd in enumerate(sar_points()):
        weights = [f"alter vweight{other} dc = {int(other == index)}" for other in range(len(VD_POINTS))]
        lines += [f"alter vvd dc = {vd}", *weights,
                  f"tran 10p {stop:g} 0 20p",
                  f"wrdata sar{index}.txt v(clk) v(out) v(inp) v(inn) v(refp) v(refn) i(vsup)",
                  "destroy all"]
    return lines


def toggle_runs():
    """Control lines: swap toggled, then en raised, while the DAC holds vd, at each point, with every waveform written out.

    The run after en rises is long enough for the bias and the followers to settle.
    """
    lines = ["alter vmode dc = 0", "alter vpre dc = 0", "alter vtrial dc = 0", "alter vswapdc dc = 0"]
    for name in ("swap", "en"):
        lines.append(f"alter v{name}toggle dc = 1")
        for index, vd in enumerate(VD_POINTS):
            lines += [f"alter vvd dc = {vd}", f"tran 10p {TOGGLE_STOP[name]:g} 0 20p",
                      f"wrdata {name}{index}.txt v(inp) v(inn) v({name}) v(out)", "destroy all"]
        lines.append(f"alter v{name}toggle dc = 0")
    return lines


def trials(text):
    """Trial lines of the log as {(case, swap, direction): (values, decisions)}."""
    found = {}
    for name, swap, direction, value, out in re.findall(
            r"(?m)^trial case=(\w+) swap=(\d) direction=(\w+) value=(\S+) out=(\S+)\s*$", text):
        values, outs = found.setdefault((name, int(swap), direction), ([], []))
        values.append(float(value))
        outs.append(float(out))
    return found


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    print(f"comparator at {corner['name']}, seed {corner['seed'] or 'none'}", flush=True)

    # Bisect the flip point from both sides, run a search at each point, toggle swap and en, then read the standby current
    control = [sim.CONTROL, ".options method=trap", *bisection(vdd), *sar_runs(vdd), *toggle_runs(),
               "alter vendc dc = 0", "op", "print i(vsup)", ".endc"]
    body = "\n".join([circuit(vdd, sar_points()), *control])
    text = sim.run("vcomp", body)

    # Find every flip point, then take each offset as the mean of the flips from above and from below
    found = trials(text)
    flips = {}
    for name, vd, swap, shift, sides in cases():
        for direction, _ in sides:
            values, outs = found.get((name, swap, direction), ([], []))
            if len(values) != STEPS:
                raise sim.SimulationError(f"vcomp: {len(values)} trials at vd = {vd} V, swap {swap}, from {direction}, "
                                          f"{STEPS} expected")
            try:
                flips[(name, swap, direction)] = measure.flip_point(values, measure.logic_levels(outs, vdd))
            except ValueError as error:
                raise sim.SimulationError(f"vcomp at vd = {vd} V, swap {swap}, from {direction}: {error}") from None
    offsets, hysteresis = {}, []
    for (index, vd), swap in itertools.product(enumerate(VD_POINTS), (0, 1)):
        above, below = flips[(f"{index}", swap, "above")], flips[(f"{index}", swap, "below")]
        offsets[(index, swap)], width = measure.offset_and_hysteresis(above, below)
        hysteresis.append(width)
        print(f"  vd = {vd:+.2f} V, swap {swap}: flips {above * 1e3:+.3f} mV from above, {below * 1e3:+.3f} mV "
              f"from below, offset {offsets[(index, swap)] * 1e3:+.3f} mV", flush=True)

    # Average each search with its swapped repeat, and compare the flips with the common mode shifted
    raw = [offsets[(index, 0)] for index in range(len(VD_POINTS))]
    residual = [measure.residual_offset(offsets[(index, 0)], offsets[(index, 1)]) for index in range(len(VD_POINTS))]
    for vd, offset in zip(VD_POINTS, residual):
        print(f"  vd = {vd:+.2f} V: offset {offset * 1e3:+.3f} mV over a search and its swapped repeat", flush=True)
    point = f"{VD_POINTS.index(CM_POINT)}"
    shifts = [flips[("cm", swap, "above")] - flips[(point, swap, "above")] for swap in (0, 1)]
    cm_shift = measure.residual_offset(*shifts)
    print(f"  vd = {CM_POINT:+.2f} V, vtp and vtn {CM_SHIFT * 1e3:.0f} mV up: flips move {shifts[0] * 1e3:+.3f} and "
          f"{shifts[1] * 1e3:+.3f} mV, {cm_shift * 1e3:+.3f} mV over both searches", flush=True)

    # Read kick, delay and current from each search
    kicks, peaks, delays, currents = [], [], [], []
    for index, vd in enumerate(sar_points()):
        waves = sim.read_wrdata(sim.folder() / f"sar{index}.txt")
        time = waves["time"]
        levels = sar_levels(vd)
        edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(BITS)]
        try:
            seen = waves["v(inp)"] - waves["v(inn)"]
            kick = measure.deviation_at(time, seen, vd, [edge - 20e-12 for edge in edges])
            peak = measure.largest_deviation(time, seen, vd, FIRST_EDGE - 0.5e-9, time[-1])
            clock_edges = measure.crossings(time, waves["v(clk)"], vdd / 2, "rise")
            outs = measure.logic_levels([np.interp(edge + PERIOD - 1e-9, time, waves["v(out)"]) for edge in edges], vdd)
            for cycle, (level, out) in enumerate(zip(levels[:BITS], outs)):
                if abs(vd - level) > DECISION_MARGIN and out != (vd > level):
                    raise sim.SimulationError(f"vcomp: wrong decision at vd = {vd} V, bit {BITS - 1 - cycle}, "
                                              f"residue {(vd - level) * 1e3:.1f} mV")
            try:
                delays.append(measure.decision_delay(time, waves["v(out)"], vdd / 2, clock_edges[:BITS], PERIOD))
            except ValueError:
                print(f"  search at vd = {vd:+.4f} V: out holds one level through the search", flush=True)
            current = -measure.time_average(time, waves["i(vsup)"], edges[0], edges[-1])
        except ValueError as error:
            raise sim.SimulationError(f"vcomp search at vd = {vd} V: {error}") from None
        kicks.append(kick)
        peaks.append(peak)
        currents.append(current)
        print(f"  search at vd = {vd:+.4f} V: kick {kick * 1e3:.3f} mV at the decisions, {peak * 1e3:.3f} mV peak, "
              f"{current * 1e6:.1f} uA", flush=True)

    # Take the delay from the searches in which out toggles; a search near vd = 0 may decide one way throughout
    if not delays:
        raise sim.SimulationError("vcomp: out never toggles in any search")
    print(f"  delay {min(delays) * 1e9:.3f} to {max(delays) * 1e9:.3f} ns over {len(delays)} searches", flush=True)

    # Measure the held vd at the last two decisions after swap toggles, and after en rises
    toggles = {"swap": [], "en": []}
    for (index, vd), name in itertools.product(enumerate(VD_POINTS), toggles):
        last = int((TOGGLE_STOP[name] - FIRST_EDGE) // PERIOD)
        instants = [FIRST_EDGE + cycle * PERIOD - 20e-12 for cycle in (last - 1, last)]
        waves = sim.read_wrdata(sim.folder() / f"{name}{index}.txt")
        time = waves["time"]
        try:
            measure.crossings(time, waves[f"v({name})"], vdd / 2, "rise", after=TOGGLE_EDGE - CLOCK_EDGE)
            measure.logic_levels([np.interp(instant, time, waves["v(out)"]) for instant in instants], vdd)
            toggles[name].append(measure.deviation_at(time, waves["v(inp)"] - waves["v(inn)"], vd, instants))
        except ValueError as error:
            raise sim.SimulationError(f"vcomp with {name} toggled at vd = {vd} V: {error}") from None
        print(f"  {name} raised at vd = {vd:+.2f} V: held vd moves {toggles[name][-1] * 1e3:.3f} mV", flush=True)

    # Read the standby current from the operating point with en low
    match = re.search(r"(?m)^i\(vsup\)\s*=\s*(\S+)", text)
    if not match:
        raise sim.SimulationError("vcomp: no standby current in the log")
    standby = -float(match[1])

    print("figures from the schematic", flush=True)
    sim.figure("offset_mv", measure.worst(residual) * 1e3)
    sim.figure("offset_raw_mv", measure.worst(raw) * 1e3)
    sim.figure("hysteresis_mv", measure.worst(hysteresis) * 1e3)
    sim.figure("cm_offset_mv", cm_shift * 1e3)
    sim.figure("cm_offset_raw_mv", shifts[0] * 1e3)
    sim.figure("kick_mv", max(kicks) * 1e3)
    sim.figure("kick_peak_mv", max(peaks) * 1e3)
    sim.figure("swap_kick_mv", max(toggles["swap"]) * 1e3)
    sim.figure("enable_kick_mv", max(toggles["en"]) * 1e3)
    sim.figure("delay_ns", max(delays) * 1e9)
    sim.figure("vcomp_ua", max(currents) * 1e6)
    sim.figure("vcomp_off_na", standby * 1e9)


if __name__ == "__main__":
    sim.main(bench)
