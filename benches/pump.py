#!/usr/bin/env python3
"""Detector, pump and filter bench"""

import functools
import re

import numpy as np

import measure
import sim

# Skews are fb minus ref at vdd/2 on the detector's pins, positive when fb is late, as in the loop bench
FREF = 125e6
PERIOD = 1 / FREF
FIRST_EDGE = 6.5e-9
REF_EDGE = 50e-12
REF_SOURCE = 50
# fb from a copy of the divide-by-16's last two toggle stages and its fb driver, with their loads, clocked on
# o1 at its own 500 MHz, so that no run carries the 2 GHz clock
STAGE_NETS = ("t2_x1", "t2_n1", "t2_x2", "t2_n2", "t2_y", "t2_z", "o2", "q2",
              "t3_x1", "t3_n1", "t3_x2", "t3_n2", "t3_y", "t3_z", "o3", "q3", "fb")
STAGE_INPUTS = ("o1", "preset", "vdd", "vss")
STAGE_PERIOD = 2e-9
# Ramps that give o1 the cell's own 10 to 90 % edges at tt, 139 ps rising and 100 ps falling
STAGE_RISE = 170e-12
STAGE_FALL = 125e-12
STAGE_SOURCE = 1e3
STAGE_CLOCK = 4.15e-9
PRESET_RELEASE = 0.475e-9
COUNT_TOLERANCE = 0.125e-9
# The detector is enabled and the pump released from hold just before the first edges, so whatever state
# the detector starts in never charges the filter
DETECTOR_WAKE = 1e-9
C1 = 16e-12
C2 = 0.6e-12
VD_POINTS = (-0.8, 0.0, 0.8)
SWEEP = 20e-12
DEAD = 5e-12
LATE = 1e-9
SETTLE = 4
CYCLES = 4
STANDBY = 100e-6
TRIM_CODE = 34
TRIM_BITS = 6
CHARGE_CODES = (("code0", 0), ("nominal", TRIM_CODE), ("code63", 63))
RATIO = 32
RESISTANCE_FREQUENCY = 1e6
OSC_CODE = 8
OSC_STEP_VD = 0.05
OSC_STEP_VCM = 0.1
LEVELS = ["spice/coil_pi.spice"]
CELLS = ("pfd", "cp", "lpf", "bias", "osc_core", "osc_couple", "cap_bank", "div2_cml", "cml2cmos", "clk_buf",
         "div16_tspc")


def clock(name, rises, edge, vdd):
    """PWL text of a 50 % clock whose rising edges cross vdd/2 at the times RISES; low when there are none."""
    if not rises:
        return f"v{name} {name}_src 0 0"
    points = [(0.0, 0.0)]
    for rise in rises:
        start = rise - edge / 2
        fall = start + PERIOD / 2
        points += [(start, 0.0), (start + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"v{name} {name}_src 0 pwl({text})"


def trim_lines(code, vdd):
    return [f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in reversed(range(TRIM_BITS))]


def circuit(vdd, ref_offsets, fb_offsets, pump_on=True, hold=False, code=TRIM_CODE):
    """Detector, pump and filter loaded by both oscillator cores, ref through its source and fb from the divider's
    output stages.

    Cycle k's ref edge comes fb_offsets[k] - ref_offsets[k] before fb's. The divider runs whenever
    FB_OFFSETS is not empty; ref stays low when REF_OFFSETS is empty.
    """
    on = vdd if pump_on else 0
    rises = []
    detector = f"vpfd_en pfd_en 0 {on}"
    held = f"vhold hold 0 {vdd if hold else 0}"
    if ref_offsets and fb_offsets:
        start = feedback_start(vdd)
        rises = [start + cycle * PERIOD - (fb - ref) for cycle, (ref, fb) in enumerate(zip(ref_offsets, fb_offsets))]
        enable = start - DETECTOR_WAKE
        detector = f"vpfd_en pfd_en 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {on})"
        if not hold:
            held = f"vhold hold 0 pwl(0 {vdd} {enable:.6e} {vdd} {enable + 50e-12:.6e} 0)"
    lines = [
        "* supplies, the detector and pump on their own",
        f"vsup vdd 0 {vdd}",
        f"vcore vdd_core 0 {vdd}",
        f"vdiv vdd_div 0 {vdd}",
        "",
        "* ref through the loop's own source",
        clock("ref", rises, REF_EDGE, vdd),
        f"rref ref_src ref {REF_SOURCE}",
        "",
        output_stages(),
        *divider(vdd, bool(fb_offsets)),
        "",
        f"* controls, pump trim at code {code}",
        f"ven en 0 {on}",
        detector,
        held,
        *trim_lines(code, vdd),
        "vlow low 0 0",
        "",
        "* bias cell, divider currents into bench loads",
        "xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias",
        "rib_cml ib_cml 0 4.7k",
        "rib_cmlq ib_cmlq 0 4.7k",
        "",
        "* detector, pump and filter",
        "xpfd ref fb up up_b dn dn_b win lead pfd_en vdd_core 0 pfd",
        "xcp up up_b dn dn_b vtp vtn trim5 trim4 trim3 trim2 trim1 trim0 hold en icp_ref vcm vdd_core 0 cp",
        "xlpf vtp vtn low low low low vcm vcm vcal_p vcal_n vcm vdd 0 lpf",
        "",
        "* the next stage: varactors of both cores, cores switched off, on their coils",
        "xcore_i ip in vtp vtn vgn vgp vdd vddo_i vdd 0 osc_core",
        "xcore_q qp qn vtp vtn vgn vgp vdd vddo_q vdd 0 osc_core",
        "xcoil_i ip in coil_pi",
        "xcoil_q qp qn coil_pi",
        "",
        "* wire estimates on the nets this bench wires",
        *[f"cwire_{net} {net} 0 20f" for net in ("ip", "in", "qp", "qn")],
        *[f"cwire_{net} {net} 0 10f" for net in ("vtp", "vtn")],
        *[f"cwire_{net} {net} 0 5f" for net in ("ref", "fb", "up", "up_b", "dn", "dn_b", "win", "lead")],
        *[f"cwire_{net} {net} 0 5f" for net in ("q3", "q2", "preset", "pfd_en")],
        *[f"cwire_{net} {net} 0 5f" for net in ("icp_ref", "vcm", "vgn", "vgp", "vcal_p", "vcal_n")],
    ]
    return "\n".join(lines)


def divider(vdd, running):
    """fb from the copy of the divider's output stages, its o1 driven through a source with real edges.

    When it is not RUNNING o1 stays low and the preset held, so fb stays low.
    """
    if running:
        high = (STAGE_PERIOD - STAGE_RISE - STAGE_FALL) / 2
        source = f"vo1 o1_src 0 pulse(0 {vdd} {STAGE_CLOCK - STAGE_RISE / 2:.6e} {STAGE_RISE:.3e} " \
                 f"{STAGE_FALL:.3e} {high:.4e} {STAGE_PERIOD:.4e})"
        preset = f"vpreset preset_src 0 pwl(0 {vdd} {PRESET_RELEASE:.6e} {vdd} {PRESET_RELEASE + 50e-12:.6e} 0)"
    else:
        source = "vo1 o1_src 0 0"
        preset = f"vpreset preset_src 0 {vdd}"
    return [
        "* fb from the divide-by-16's output stages, as in the loop",
        source,
        f"ro1 o1_src o1 {STAGE_SOURCE:g}",
        preset,
        "rpreset preset_src preset 1k",
        "xdiv16 o1 fb q3 q2 preset vdd_div 0 div16_output",
    ]


@functools.cache
def output_stages():
    """Subcircuit div16_output: the divider's transistors that drive fb, q2, q3 and the nets of its last two
    toggle stages, copied from the netlist under test."""
    lines = checked("divider copy", measure.stage_copy, sim.netlist_text(), "div16_tspc", STAGE_NETS, STAGE_INPUTS)
    return "\n".join([".subckt div16_output o1 fb q3 q2 preset vdd vss", *lines, ".ends div16_output"])


@functools.cache
def feedback_start(vdd):
    """Time at which fb first rises after the divider's preset release, from a run with ref held low."""
    cycles = 3
    stop = FIRST_EDGE + cycles * PERIOD
    body = "\n".join([
        circuit(vdd, [], [0.0] * cycles, pump_on=False),
        ".options method=trap",
        sim.CONTROL,
        f"tran 10p {stop:.6e} 0 10p",
        "wrdata pump_divider.txt v(fb)",
        ".endc",
    ])
    sim.run("pump_divider", body, includes=LEVELS)
    waves = sim.read_wrdata(sim.folder() / "pump_divider.txt")
    edges = checked("fb", measure.crossings, waves["time"], waves["v(fb)"], vdd / 2, "rise", PRESET_RELEASE)
    periods = np.diff(edges)
    if edges.size < cycles or np.any(np.abs(periods - PERIOD) > COUNT_TOLERANCE):
        raise sim.SimulationError(f"the divider gave {edges.size} fb edges, {cycles} were due, periods "
                                  f"{', '.join(f'{period * 1e9:.3f}' for period in periods)} ns")
    if abs(edges[0] - FIRST_EDGE) > PERIOD / 4:
        raise sim.SimulationError(f"fb first rises at {edges[0] * 1e9:.3f} ns, not near {FIRST_EDGE * 1e9:.3f} ns")
    rise = checked("fb", measure.fall_time, waves["time"], -waves["v(fb)"], -0.1 * vdd, -0.9 * vdd, PRESET_RELEASE)
    print(f"  fb rises at {edges[0] * 1e9:.4f} ns and every {np.mean(periods) * 1e9:.4f} ns after, "
          f"{rise * 1e12:.1f} ps from 10 to 90 %", flush=True)
    return float(edges[0])


def preset(vd, vdd, shift=0.0):
    """Initial filter charge for a point of the tuning range, common mode SHIFT from vcm."""
    vcm = vdd / 2 + shift
    high, low = vcm + vd / 2, vcm - vd / 2
    return f".ic v(vtp)={high:.4f} v(vtn)={low:.4f} v(xlpf.xp)={high:.4f} v(xlpf.xn)={low:.4f}"


def index_name(vd):
    return f"{'m' if vd < 0 else 'p'}{abs(vd) * 10:02.0f}"


def checked(what, function, *args, **keywords):
    """Call a measurement, turning a refusal into a bench failure that names WHAT."""
    try:
        return function(*args, **keywords)
    except ValueError as error:
        raise sim.SimulationError(f"{what}: {error}") from None


def trim_sweep(vdd):
    """Pump current a side at every trim code, UP and DN each held on, outputs at vdd/2."""
    vcm = vdd / 2
    lines = [
        f"vsup vdd 0 {vdd}",
        "xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias",
        "rib_cml ib_cml 0 4.7k",
        "rib_cmlq ib_cmlq 0 4.7k",
        "xcp up up_b dn dn_b vtp vtn trim5 trim4 trim3 trim2 trim1 trim0 hold vdd icp_ref vcm vdd 0 cp",
        f"vout_p vtp 0 {vcm}",
        f"vout_n vtn 0 {vcm}",
        "vup up 0 0", f"vup_b up_b 0 {vdd}", "vdn dn 0 0", f"vdn_b dn_b 0 {vdd}", f"vhold hold 0 {vdd}",
        *trim_lines(0, vdd),
    ]
    control = ["op", "echo trim hold 0 $&i(vout_p) $&i(vout_n)", "alter vhold dc = 0"]
    for side, on, off in (("up", "up", "dn"), ("dn", "dn", "up")):
        control += [f"alter v{on} dc = {vdd}", f"alter v{on}_b dc = 0", f"alter v{off} dc = 0", f"alter v{off}_b dc = {vdd}"]
        for code in range(2 ** TRIM_BITS):
            control += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(TRIM_BITS)]
            control += ["op", f"echo trim {side} {code} $&i(vout_p) $&i(vout_n)"]
    body = "\n".join([*lines, sim.CONTROL, *control, ".endc"])
    log = sim.run("pump_trim", body)

    # Take each side's current against the held pump
    found = re.findall(r"^trim (\w+) (\d+) (\S+) (\S+)\s*$", log, re.M)
    table = {(side, int(code)): (float(p), float(n)) for side, code, p, n in found}
    if ("hold", 0) not in table or len(table) != 1 + 2 * 2 ** TRIM_BITS:
        raise sim.SimulationError(f"the trim sweep printed {len(table)} of {1 + 2 * 2 ** TRIM_BITS} points")
    rest_p, rest_n = table[("hold", 0)]
    sinks, sources = [], []
    for code in range(2 ** TRIM_BITS):
        up_p, up_n = table[("up", code)]
        dn_p, dn_n = table[("dn", code)]
        # Count a current that the pump sinks from an output negative, as ngspice does at the holding source
        sinks.append(-0.5 * ((up_p - rest_p) + (dn_n - rest_n)))
        sources.append(0.5 * ((dn_p - rest_p) + (up_n - rest_n)))
    sinks, sources = np.array(sinks), np.array(sources)
    if np.any(sinks <= 0) or np.any(sources <= 0):
        raise sim.SimulationError("the pump does not sink from vtp and source into vtn under UP at every code")
    current = 0.5 * (sinks + sources)
    mismatch = float(np.max(np.abs(sources - sinks) / current) * 100)
    step = checked("trim law", measure.largest_step_pct, current)
    print("  code: uA a side (sink, source)", flush=True)
    for code in range(2 ** TRIM_BITS):
        print(f"  {code:2d}: {current[code] * 1e6:6.2f} ({sinks[code] * 1e6:6.2f}, {sources[code] * 1e6:6.2f})", flush=True)
    return current, step, mismatch


# Largest time step of the cycle runs. At vd = 0 and tt, 50 ps gives the static phase within 0.1 ps and the
# charge per pulse within 1 % of a run at 10 ps, in a third of its time.
STEP = 50e-12


def transient(name, vdd, vd, offsets, step=STEP, nodes=(), code=TRIM_CODE):
    """Run one transient with fb offset per cycle at trim CODE and return its waveforms."""
    stop = FIRST_EDGE + len(offsets) * PERIOD - 0.5e-9
    zeros = [0.0] * len(offsets)
    saved = " ".join(f"v({node})" for node in nodes)
    body = "\n".join([
        circuit(vdd, zeros, offsets, code=code),
        preset(vd, vdd),
        ".options method=trap reltol=1e-4",
        sim.CONTROL,
        f"tran 10p {stop:.6e} 0 {step:.3g}",
        f"wrdata {name}.txt v(ref) v(fb) v(vtp) v(vtn) v(xlpf.xp) v(xlpf.xn) i(vcore) {saved}",
        ".endc",
    ])
    return sim.transient(name, body, stop, includes=LEVELS)


def cycle_charge(waves, vdd, cycles):
    """Differential filter charge C1*(xp-xn) + C2*(vtp-vtn) just before each ref edge, the ref edges and skews."""
    time = waves["time"]
    ref = checked("ref", measure.crossings, time, waves["v(ref)"], vdd / 2, "rise")
    fb = checked("fb", measure.crossings, time, waves["v(fb)"], vdd / 2, "rise")
    if ref.size < cycles or fb.size < cycles:
        raise sim.SimulationError(f"{ref.size} ref and {fb.size} fb edges, {cycles} of each are needed")
    skew = checked("skew", measure.skew, ref, fb)
    charge = C1 * (waves["v(xlpf.xp)"] - waves["v(xlpf.xn)"]) + C2 * (waves["v(vtp)"] - waves["v(vtn)"])
    samples = np.interp(ref - 0.3e-9, time, charge)
    return ref, skew, samples


def ripple(waves, ref, first, last):
    """125 MHz amplitude of vd and of the common mode over cycles first..last, drift removed."""
    time = waves["time"]
    vd = waves["v(vtp)"] - waves["v(vtn)"]
    common = 0.5 * (waves["v(vtp)"] + waves["v(vtn)"])
    return [checked("ripple", measure.tone_amplitude, time, wave, FREF, ref[first], ref[last]) for wave in (vd, common)]


def equilibrium(vd, vdd, code=TRIM_CODE):
    """Offset at which the net differential charge per cycle is zero, from a sweep either side."""
    centre = 0.0
    offsets = [centre - SWEEP] * (SETTLE + CYCLES) + [centre + SWEEP] * (CYCLES + 1)
    name = f"pump_sweep_{index_name(vd)}" + ("" if code == TRIM_CODE else f"_code{code:02d}")
    waves = transient(name, vdd, vd, offsets, code=code)
    ref, skew, samples = cycle_charge(waves, vdd, len(offsets))
    early = checked("charge", measure.cycle_slope, samples, SETTLE, SETTLE + CYCLES - 1)
    late = checked("charge", measure.cycle_slope, samples, SETTLE + CYCLES + 1, SETTLE + 2 * CYCLES)
    skew_early = float(np.mean(skew[SETTLE:SETTLE + CYCLES]))
    skew_late = float(np.mean(skew[SETTLE + CYCLES + 1:SETTLE + 2 * CYCLES]))
    if not early > late or not skew_late > skew_early:
        raise sim.SimulationError(f"vd = {vd:+.1f} V, code {code}: the charge does not fall as fb moves later "
                                  f"({early * 1e15:+.2f} fC at {skew_early * 1e12:+.1f} ps, {late * 1e15:+.2f} fC "
                                  f"at {skew_late * 1e12:+.1f} ps)")
    gain = (early - late) / (skew_late - skew_early)
    zero = checked("equilibrium", measure.zero_crossing, skew_early, early, skew_late, late)
    offset_programmed = centre - SWEEP + (zero - skew_early)
    print(f"  vd {vd:+.1f} V: {early * 1e15:+.2f} fC at {skew_early * 1e12:+.1f} ps, {late * 1e15:+.2f} fC at "
          f"{skew_late * 1e12:+.1f} ps, equilibrium {zero * 1e12:+.2f} ps, {gain / 2 * 1e6:.1f} uA a side", flush=True)
    return zero, offset_programmed, gain


def hold_point(vd, vdd, programmed, gain, dead_zone):
    """Run at the estimated equilibrium, then optionally just either side of it and 1 ns late."""
    offsets = [programmed] * (SETTLE + CYCLES)
    if dead_zone:
        offsets += [programmed + DEAD] * (CYCLES + 1) + [programmed - DEAD] * (CYCLES + 1) + [LATE] * 3
    nodes = ("up", "dn", "win", "lead") if dead_zone else ()
    waves = transient(f"pump_point_{index_name(vd)}", vdd, vd, offsets, nodes=nodes)
    time = waves["time"]
    ref, skew, samples = cycle_charge(waves, vdd, len(offsets))
    drift = checked("charge", measure.cycle_slope, samples, SETTLE, SETTLE + CYCLES - 1)
    vdm, vcm = ripple(waves, ref, SETTLE, SETTLE + CYCLES - 1)
    zero = float(np.mean(skew[SETTLE:SETTLE + CYCLES])) + drift / gain
    print(f"  vd {vd:+.1f} V at equilibrium: {drift * 1e15:+.3f} fC a cycle, so {zero * 1e12:+.2f} ps; ripple "
          f"{vdm * 1e3:.3f} mV differential, {vcm * 1e3:.3f} mV common mode", flush=True)
    power = -checked("power", measure.time_average, time, waves["i(vcore)"], ref[SETTLE], ref[SETTLE + CYCLES - 1]) * vdd
    result = dict(vdm=vdm, vcm=vcm, drift=drift, zero=zero, power=power)
    if dead_zone:
        # Measure the reset overlap at equilibrium
        window = (time >= ref[SETTLE] - 1e-9) & (time <= ref[SETTLE + CYCLES - 1] + 2e-9)
        widths = checked("overlap", measure.coincidence_widths, time[window], waves["v(up)"][window],
                         waves["v(dn)"][window], vdd / 2)
        if widths.size < CYCLES - 1:
            raise sim.SimulationError(f"UP and DN overlap in {widths.size} of {CYCLES} cycles at equilibrium")
        result["overlap"] = float(np.mean(widths))
        print(f"  reset overlap {result['overlap'] * 1e12:.1f} ps ({widths.size} cycles, "
              f"{np.min(widths) * 1e12:.1f} to {np.max(widths) * 1e12:.1f} ps)", flush=True)

        first = SETTLE + CYCLES + 1
        result["plus"] = checked("charge", measure.cycle_slope, samples, first, first + CYCLES - 1)
        result["plus_skew"] = float(np.mean(skew[first:first + CYCLES]))
        first += CYCLES + 1
        result["minus"] = checked("charge", measure.cycle_slope, samples, first, first + CYCLES - 1)
        result["minus_skew"] = float(np.mean(skew[first:first + CYCLES]))
        late = first + CYCLES
        vd_before = waves["v(vtp)"] - waves["v(vtn)"]
        result["late_dvd"] = float(np.interp(ref[late + 2] - 0.3e-9, time, vd_before)
                                   - np.interp(ref[late] - 0.3e-9, time, vd_before))
        result["late_dq"] = samples[late + 2] - samples[late]
        print(f"  dead zone: {result['plus'] * 1e15:+.3f} fC at {result['plus_skew'] * 1e12:+.2f} ps, "
              f"{result['minus'] * 1e15:+.3f} fC at {result['minus_skew'] * 1e12:+.2f} ps", flush=True)
        print(f"  fb 1 ns late: vd moves {result['late_dvd'] * 1e3:+.2f} mV in two cycles", flush=True)

        # Read win and lead mid-cycle, in step at equilibrium and after fb came 1 ns late
        middle = [ref[SETTLE + CYCLES - 1] + PERIOD / 2, ref[late + 1] + PERIOD / 2]
        win = np.interp(middle, time, waves["v(win)"]) > vdd / 2
        lead = np.interp(middle[1], time, waves["v(lead)"]) > vdd / 2
        result["window_ok"] = bool(win[0] and not win[1] and lead)
        print(f"  win {int(win[0])} at equilibrium, {int(win[1])} with fb 1 ns late; lead {int(lead)} with fb late",
              flush=True)
    return result


# Lead sweep: skew span either way and steps, cycles before the sweep, and the read time before each next
# ref edge. The span is set in programmed offset, and the skew at the pins sat 3.2 ps inside it at ss, 1.71 V,
# -40 C, so the span reaches 10 ps past the row's 10 ps either way. A threshold outside it fails the sweep.
LEAD_SPAN = 20e-12
LEAD_STEP = 2.5e-12
LEAD_START = 2
LEAD_READ = 0.3e-9


def lead_sweep(vdd):
    """Skew swept up and back down through lead's thresholds at vd = 0, lead read just before each next ref edge."""
    steps = int(round(2 * LEAD_SPAN / LEAD_STEP))
    upward = [-LEAD_SPAN + index * LEAD_STEP for index in range(steps + 1)]
    offsets = [upward[0]] * LEAD_START + upward + upward[::-1] + [upward[0]]
    waves = transient("pump_lead", vdd, 0.0, offsets, nodes=("lead",))
    ref, skew, _ = cycle_charge(waves, vdd, len(offsets))
    decisions = checked("lead", measure.logic_samples, waves["time"], waves["v(lead)"], ref[1:] - LEAD_READ, vdd)

    # Split the sweep into its rising and falling halves
    rising = slice(LEAD_START, LEAD_START + steps + 1)
    falling = slice(LEAD_START + steps + 1, LEAD_START + 2 * steps + 2)
    print("  skew (ps): lead, rising sweep then falling", flush=True)
    for part in (rising, falling):
        print("  " + ", ".join(f"{value * 1e12:+.1f}: {flag}" for value, flag in zip(skew[part], decisions[part])),
              flush=True)
    up = checked("lead rising", measure.decision_threshold, skew[rising], decisions[rising])
    down = checked("lead falling", measure.decision_threshold, skew[falling], decisions[falling])
    worst, hysteresis = measure.threshold_figures(up, down)
    print(f"  lead sets above {up * 1e12:+.2f} ps and clears below {down * 1e12:+.2f} ps "
          f"(fb after ref is positive)", flush=True)
    return dict(rise=up, fall=down, threshold=worst, hysteresis=hysteresis)


def standby(vdd, vd):
    """Differential droop of the held filter over the standby time, pump and detector off."""
    body = "\n".join([
        circuit(vdd, [], [], pump_on=False),
        preset(vd, vdd),
        ".options method=trap",
        sim.CONTROL,
        f"tran 100n {STANDBY + 1e-6:.6e} 0 200n",
        "wrdata pump_standby.txt v(vtp) v(vtn)",
        ".endc",
    ])
    sim.run("pump_standby", body, includes=LEVELS)
    waves = sim.read_wrdata(sim.folder() / "pump_standby.txt")
    vd_wave = waves["v(vtp)"] - waves["v(vtn)"]
    start = np.interp(1e-6, waves["time"], vd_wave)
    end = np.interp(STANDBY + 1e-6, waves["time"], vd_wave)
    print(f"  standby from vd {start:+.4f} V: {(end - start) * 1e3:+.3f} mV in 100 us", flush=True)
    return end - start


def admittance_fixture(vdd):
    """The filter with the pump off and an AC test current into vtp, vtp and vtn held at vcm through 1 Gohm,
    which the filter's admittance swamps at every frequency used here."""
    return "\n".join([
        circuit(vdd, [], [], pump_on=False),
        f"vbias bias 0 {vdd / 2}",
        "rbias_p vtp bias 1g",
        "rbias_n vtn bias 1g",
        "itest_p 0 vtp dc 0 ac 1",
        "itest_n 0 vtn dc 0 ac 0",
    ])


def capacitance(vdd):
    """Capacitance a side at 1 kHz, and the shunt capacitance on vtp and on vtn at 50 MHz, where R isolates
    C1, at vd = 0 with the pump off."""
    body = "\n".join([
        admittance_fixture(vdd),
        sim.CONTROL,
        "ac lin 1 1k 1k",
        "let ctotal = imag(1 / v(vtp))",
        "echo capacitance_total $&ctotal",
        "ac lin 1 50meg 50meg",
        "let cvtp = imag(1 / v(vtp))",
        "echo capacitance_vtp $&cvtp",
        "alter @itest_p[acmag] = 0",
        "alter @itest_n[acmag] = 1",
        "ac lin 1 50meg 50meg",
        "let cvtn = imag(1 / v(vtn))",
        "echo capacitance_vtn $&cvtn",
        ".endc",
    ])
    log = sim.run("pump_capacitance", body, includes=LEVELS)
    values = {}
    for name, frequency in (("total", 1e3), ("vtp", 50e6), ("vtn", 50e6)):
        found = re.search(rf"^capacitance_{name}\s+(\S+)", log, re.M)
        if not found:
            raise sim.SimulationError(f"no {name} capacitance in the log")
        values[name] = checked(name, measure.node_capacitance, frequency, float(found.group(1)), 1.0)
    if not 10e-12 < values["total"] < 25e-12:
        raise sim.SimulationError(f"filter capacitance a side of {values['total'] * 1e12:.2f} pF is out of range")
    print(f"  {values['total'] * 1e12:.2f} pF a side, shunt {values['vtp'] * 1e15:.0f} fF on vtp and "
          f"{values['vtn'] * 1e15:.0f} fF on vtn at vd = 0", flush=True)
    return values


def oscillator_gain(vdd):
    """Kvco on vd and Kcm on the common mode from the oscillator netlist, at the mid band code."""
    import osc
    levels = osc.running_levels(vdd, sim.corner()["coil_q"])
    cases = [("pump_kvco_m", -OSC_STEP_VD, 0.0), ("pump_kvco_p", OSC_STEP_VD, 0.0), ("pump_kcm_p", 0.0, OSC_STEP_VCM)]
    control = ["save v(ip) v(in) v(qp) v(qn)"]
    control += osc.code_lines(OSC_CODE, vdd)
    for label, vd, shift in cases:
        vcm = vdd / 2 + shift
        control += [f"alter vctl_p dc = {vcm + vd / 2:.6f}", f"alter vctl_n dc = {vcm - vd / 2:.6f}",
                    f"tran {osc.TSTEP} {osc.STOP} 0 {osc.TSTEP}", f"wrdata {label}.txt v(ip) v(in) v(qp) v(qn)", "destroy all"]
    body = "\n".join([osc.circuit(vdd), osc.kick(levels), ".options method=trap", sim.CONTROL, *control, ".endc"])
    sim.run("pump_osc", body, includes=osc.LEVELS)

    # Time each tank only once it swings steadily
    frequency = {}
    for label, _, _ in cases:
        waves = sim.read_wrdata(sim.folder() / f"{label}.txt")
        time = waves["time"]
        for node in ("v(ip)", "v(qp)"):
            checked(f"{label} {node}", measure.steady_amplitude, time, waves[node], osc.SETTLE, osc.STOP,
                    minimum=osc.MIN_AMPLITUDE)
        frequency[label] = checked(label, measure.frequency, time, waves["v(ip)"] - waves["v(in)"], 0.0, after=osc.SETTLE)
    kvco = checked("Kvco", measure.slope, -OSC_STEP_VD, frequency["pump_kvco_m"], OSC_STEP_VD, frequency["pump_kvco_p"])
    centre = 0.5 * (frequency["pump_kvco_p"] + frequency["pump_kvco_m"])
    kcm = checked("Kcm", measure.slope, 0.0, centre, OSC_STEP_VCM, frequency["pump_kcm_p"])
    print(f"  code {OSC_CODE}: {centre / 1e9:.4f} GHz, Kvco {kvco / 1e6:+.1f} MHz/V, Kcm {kcm / 1e6:+.1f} MHz/V", flush=True)
    return kvco, kcm


def charge_sweep(vdd, code):
    """Charge per pulse at trim CODE and vd = 0, as an incremental current a side (before the capacitance
    correction), from the same sweep either side of equilibrium as the equilibrium offset."""
    return equilibrium(0.0, vdd, code)[2] / 2


def filter_resistance(vdd, c1):
    """R of each filter side from the real part of its admittance, pump off, vd = 0.

    Taken at 1 MHz, because the loss of the varactors behind their gate resistors rises with the square of
    frequency: at 50 MHz it read 18 kohm for 28, and at 1 MHz the two sides, whose varactor loads differ by
    half, agree within 1 %.
    """
    body = "\n".join([
        admittance_fixture(vdd),
        sim.CONTROL,
        f"ac lin 1 {RESISTANCE_FREQUENCY:g} {RESISTANCE_FREQUENCY:g}",
        "let conductance_vtp = real(1 / v(vtp))",
        "echo conductance_vtp $&conductance_vtp",
        "alter @itest_p[acmag] = 0",
        "alter @itest_n[acmag] = 1",
        f"ac lin 1 {RESISTANCE_FREQUENCY:g} {RESISTANCE_FREQUENCY:g}",
        "let conductance_vtn = real(1 / v(vtn))",
        "echo conductance_vtn $&conductance_vtn",
        ".endc",
    ])
    log = sim.run("pump_resistance", body, includes=LEVELS)
    values = []
    for side in ("vtp", "vtn"):
        found = re.search(rf"^conductance_{side}\s+(\S+)", log, re.M)
        if not found:
            raise sim.SimulationError(f"no conductance of {side} in the log")
        values.append(checked(side, measure.branch_resistance, RESISTANCE_FREQUENCY, float(found.group(1)), c1))
    if not 15e3 < min(values) <= max(values) < 60e3:
        raise sim.SimulationError(f"filter resistance {values[0] / 1e3:.1f} and {values[1] / 1e3:.1f} kohm is out of range")
    print(f"  R {values[0] / 1e3:.2f} kohm on vtp, {values[1] / 1e3:.2f} kohm on vtn", flush=True)
    return values


def charge_and_loop(vdd, current, nominal_gain, shunt, kvco):
    """Charge per pulse against DC current at codes 0, nominal and 63, and the linear loop at each."""
    c2 = 0.5 * (shunt["vtp"] + shunt["vtn"])
    c1 = shunt["total"] - c2
    resistance = float(np.mean(filter_resistance(vdd, c1)))
    scale = shunt["total"] / (C1 + C2)
    results = {}
    for label, code in CHARGE_CODES:
        gain = nominal_gain / 2 if code == TRIM_CODE else charge_sweep(vdd, code)
        incremental = gain * scale
        ratio = incremental / current[code]
        crossover, margin, bandwidth = checked(f"loop at code {code}", measure.linear_loop, incremental, kvco, RATIO,
                                               resistance, c1, c2, PERIOD / 2)
        results[label] = dict(code=code, incremental=incremental, ratio=ratio, crossover=crossover, margin=margin,
                              bandwidth=bandwidth)
        print(f"  code {code:2d}: {incremental * 1e6:6.2f} uA a pulse against {current[code] * 1e6:6.2f} uA DC, "
              f"ratio {ratio:.3f}; crossover {crossover / 1e6:.2f} MHz, margin {margin:.1f} deg, "
              f"bandwidth {bandwidth / 1e6:.2f} MHz", flush=True)
    print(f"  linear loop from R {resistance / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e15:.0f} fF a side, "
          f"Kvco {kvco / 1e6:+.1f} MHz/V, N {RATIO}, delay {PERIOD / 2 * 1e9:.1f} ns", flush=True)
    return results, resistance, c1


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    sim.require_cells(CELLS)
    print(f"pump bench at {corner['name']}", flush=True)

    # Step through the trim codes
    print("trim law", flush=True)
    current, step, mismatch = trim_sweep(vdd)

    # Find the equilibrium offset across the tuning range
    print("equilibrium offset", flush=True)
    points = {vd: equilibrium(vd, vdd) for vd in VD_POINTS}

    # Measure the ripple at each equilibrium, and the overlap, dead zone and sign at the centre
    print("ripple, overlap, dead zone and sign", flush=True)
    held = {vd: hold_point(vd, vdd, points[vd][1], points[vd][2], vd == 0.0) for vd in VD_POINTS}

    # Sweep the skew through lead's thresholds, both ways
    print("lead thresholds", flush=True)
    lead = lead_sweep(vdd)

    # Take the oscillator gains from its netlist
    print("oscillator gain from spice/qvco.spice", flush=True)
    kvco, kcm = oscillator_gain(vdd)

    # Hold the filter at the edge of the range with the pump off
    print("standby and filter capacitance", flush=True)
    droop = standby(vdd, VD_POINTS[-1])
    shunt = capacitance(vdd)

    # Take the charge per pulse at three trim codes and the linear loop it gives
    print("charge per pulse and linear loop", flush=True)
    charge, resistance, c1_side = charge_and_loop(vdd, current, points[0.0][2], shunt, kvco)

    # Print the figures
    static = measure.worst([held[vd]["zero"] for vd in VD_POINTS])
    spur = max(checked("spur", measure.reference_spur_dbc, kvco, held[vd]["vdm"], kcm, held[vd]["vcm"], FREF)
               for vd in VD_POINTS)
    centre = held[0.0]
    dead_ok = centre["plus"] < 0 < centre["minus"]
    frequency_step = kvco * centre["late_dvd"]
    sign_ok = centre["late_dq"] < 0 and frequency_step > 0
    print("figures from the schematic", flush=True)
    sim.figure("static_phase_ps", abs(static) * 1e12)
    for vd in VD_POINTS:
        sim.figure(f"static_phase_{index_name(vd)}_ps", held[vd]["zero"] * 1e12)
    sim.figure("spur_dbc", spur)
    sim.figure("overlap_ps", centre["overlap"] * 1e12)
    sim.figure("trim_step_max_pct", step)
    sim.figure("icp_code0_ua", current[0] * 1e6)
    sim.figure("icp_ua", current[TRIM_CODE] * 1e6)
    sim.figure("icp_code63_ua", current[-1] * 1e6)
    sim.figure("side_mismatch_pct", mismatch)
    sim.figure("kvco_mhz_v", kvco / 1e6)
    sim.figure("kcm_mhz_v", kcm / 1e6)
    sim.figure("icp_incremental_ua", points[0.0][2] / 2 * shunt["total"] / (C1 + C2) * 1e6)
    sim.figure("c2_vtp_ff", shunt["vtp"] * 1e15)
    sim.figure("c2_vtn_ff", shunt["vtn"] * 1e15)
    sim.figure("deadzone_plus_fc", centre["plus"] * 1e15)
    sim.figure("deadzone_minus_fc", centre["minus"] * 1e15)
    sim.figure("deadzone_ok", 1 if dead_ok else 0)
    sim.figure("late_fb_df_mhz", frequency_step / 1e6)
    sim.figure("sign_ok", 1 if sign_ok else 0)
    sim.figure("window_ok", 1 if centre["window_ok"] else 0)
    sim.figure("droop_mv_100us", abs(droop) * 1e3)
    sim.figure("pfd_cp_mw", centre["power"] * 1e3)
    sim.figure("lead_threshold_ps", lead["threshold"] * 1e12)
    sim.figure("lead_rise_ps", lead["rise"] * 1e12)
    sim.figure("lead_fall_ps", lead["fall"] * 1e12)
    sim.figure("lead_hysteresis_ps", lead["hysteresis"] * 1e12)
    for label, _ in CHARGE_CODES:
        sim.figure(f"charge_ratio_{label}", charge[label]["ratio"])
    sim.figure("charge_ratio_min", min(charge[label]["ratio"] for label, _ in CHARGE_CODES))
    sim.figure("charge_ratio_max", max(charge[label]["ratio"] for label, _ in CHARGE_CODES))
    for label, _ in CHARGE_CODES:
        sim.figure(f"icp_charge_{label}_ua", charge[label]["incremental"] * 1e6)
    sim.figure("r_filter_kohm", resistance / 1e3)
    sim.figure("c1_filter_pf", c1_side * 1e12)
    for label, _ in CHARGE_CODES:
        sim.figure(f"fc_{label}_mhz", charge[label]["crossover"] / 1e6)
        sim.figure(f"bw_{label}_mhz", charge[label]["bandwidth"] / 1e6)
        sim.figure(f"pm_{label}_deg", charge[label]["margin"])
    if not sign_ok:
        raise sim.SimulationError("a late fb does not raise the oscillator frequency")


if __name__ == "__main__":
    sim.main(bench)
