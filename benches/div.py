#!/usr/bin/env python3
"""Feedback divider bench"""

import numpy as np

import measure
import sim

F_VCO = 4e9
T_CK = 2 / F_VCO
RATIO = 32
TANK_CM = 0.85
TANK_PEAK = 0.3
TANK_OHMS = 250
STEP = 5e-12
WIRE = 5e-15
IB_NOMINAL = 100e-6
CELLS = {"div2": "div2_cml", "conv": "cml2cmos", "sel": "phase_sel", "tspc": "div16_tspc"}
PHASE_BITS = ("phase2", "phase1", "phase0")
I_PHASES = ("ck_i0", "ck_i1", "ck_i2", "ck_i3")
Q_PHASES = ("ck_q0", "ck_q1", "ck_q2", "ck_q3")

ENABLE = 1e-9
PHASE_STOP = 6e-9
SLIPS = (54.07e-9, 68.39e-9, 82.64e-9)
SLIP_WIDTH = T_CK
PRESET_AGAIN = 95e-9
REPEAT = 200 * T_CK
GATE_OFF = 126.17e-9
GATE_ON = 130.93e-9
DISABLE = 136e-9
STOP = 140e-9
EDGE = 30e-12

# Input sweeps of the divide-by-two, in mV peak differential and GHz
SENSITIVITY_MV = (1200, 300, 200, 150, 100, 75, 50)
CONTRACT_MV = 300
RANGE_GHZ = (3.0, 3.3, 3.6, 4.0, 4.3, 4.6, 5.0)
SWEEP_STOP = 10e-9
SWEEP_PERIODS = 8

COUNTER_GHZ = (2.0, 2.6, 3.2, 4.0)
COUNTER_FB_PERIODS = 4
COUNTER_RATIO = 16
COUNTER_START = 0.6e-9

# Phase steps: every +1 step from each of the eight codes at eight instants 62.5 ps apart, three
# steps an fb period, each requested well clear of the fb edges so that every fb period holds its own
# steps whole. The second run starts the replica in its other state, one step from each code.
PHASES = 8
PHASE_STEP = T_CK / PHASES
STEP_TOLERANCE = 0.1
STEPS_AT = (1.0e-9, 3.0e-9, 5.0e-9)
INSTANT_START = 20e-12
STEP_GUARD = 0.8e-9
FB_PERIOD = RATIO / F_VCO
SETTLE_PERIODS = 1


def pwl(points, vdd):
    """A control waveform with real edges from (time, level) steps."""
    level = vdd if points[0] == (0, 1) else 0
    words = [f"0 {level}"]
    for time, high in points:
        target = vdd if high else 0
        if target != level:
            words.append(f"{time:.4e} {level}")
            words.append(f"{time + EDGE:.4e} {target}")
            level = target
    return "pwl(" + " ".join(words) + ")"


def gate_load(net, tag):
    """One inverter input, as a PFD or logic gate presents it."""
    return (f"xload_{tag}p load_{tag} {net} vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n"
            f"xload_{tag}n load_{tag} {net} 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n")


def wires(nets):
    """Wire estimates of 5 fF on nets that run between cells."""
    return "".join(f"cwire_{net} {net} 0 {WIRE:g}\n" for net in nets)


def select_load(net):
    """The phase select's gates on one of its phase inputs, as one inverter of the same gate area."""
    return (f"xsel_{net}p sel_{net} {net} vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15\n"
            f"xsel_{net}n sel_{net} {net} 0 0 sky130_fd_pr__nfet_01v8 W=1.26 L=0.15\n")


def front_end(vdd, peak, frequency=F_VCO, quadrature=False, flipped=False):
    """Bias cell, tank-like sources, the dividers and their converters.

    The main divide-by-two runs from the I source. With QUADRATURE the replica runs from a Q source a
    quarter of a period later, master and slave preset to the state that trails the main one by that
    quarter (the other state when FLIPPED), and the eight phases drive the phase select into ck2. Without it the replica's bias branch ends in a
    diode and the main phases carry the phase select's input load.
    """
    high, low = f"{vdd - 0.1:.3f}", f"{vdd - 0.5:.3f}"
    deck = f"""
* supplies, one a block
vsup vdd 0 {vdd}
vdiv2 vdd_div2 0 {vdd}
vconv vdd_conv 0 {vdd}

* bias cell, with the pump reference on its own diode
xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias
xpump_ref icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
vib ib_cml ib_div 0

* tank-like clock through the tank's own impedance
vtank_p tank_p 0 sin({TANK_CM} {peak:.4g} {frequency:g} 0 0 0)
vtank_n tank_n 0 sin({TANK_CM} {peak:.4g} {frequency:g} 0 0 180)
rtank_p tank_p ckp {TANK_OHMS}
rtank_n tank_n ckn {TANK_OHMS}

* main divide-by-two and its converters, started from one state
xdiv2 ckp ckn div_p div_n div_mp div_mn ib_div en vdd_div2 0 div2_cml
xconv div_p div_n ck_i0 ck_i2 vdd_conv 0 cml2cmos
xconv_m div_mp div_mn ck_i3 ck_i1 vdd_conv 0 cml2cmos
.ic v(div_p)={high} v(div_n)={low} v(div_mp)={high} v(div_mn)={low}
{wires(["div_p", "div_n", "div_mp", "div_mn", *I_PHASES, "ib_cml", "ib_cmlq", "en", "ck_en"])}"""
    if not quadrature:
        return deck + f"""
* replica branch and the phase select's load
xreplica_ib ib_cmlq ib_cmlq 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5
{"".join(select_load(net) for net in I_PHASES)}"""
    first, second = (low, high) if flipped else (high, low)
    return deck + f"""
* Q source a quarter period behind, and the replica as the oscillator has it
vdiv2q vdd_div2q 0 {vdd}
vconvq vdd_convq 0 {vdd}
vsel vdd_sel 0 {vdd}
vibq ib_cmlq ib_divq 0
vtank_qp tank_qp 0 sin({TANK_CM} {peak:.4g} {frequency:g} 0 0 -90)
vtank_qn tank_qn 0 sin({TANK_CM} {peak:.4g} {frequency:g} 0 0 90)
rtank_qp tank_qp ckqp {TANK_OHMS}
rtank_qn tank_qn ckqn {TANK_OHMS}
xdiv2q ckqp ckqn rep_p rep_n rep_mp rep_mn ib_divq vdd vdd_div2q 0 div2_cml
xconvq rep_p rep_n ck_q0 ck_q2 vdd_convq 0 cml2cmos
xconvq_m rep_mp rep_mn ck_q3 ck_q1 vdd_convq 0 cml2cmos
.ic v(rep_p)={first} v(rep_n)={second} v(rep_mp)={first} v(rep_mn)={second}

* phase select into the counter clock
xsel ck_i3 ck_i2 ck_i1 ck_i0 ck_q3 ck_q2 ck_q1 ck_q0 phase2 phase1 phase0 ck_en ck2 vdd_sel 0 phase_sel
{wires(["rep_p", "rep_n", "rep_mp", "rep_mn", *Q_PHASES, "ck2", *PHASE_BITS])}"""


def phase_pins(vdd, requests=(), first=0):
    """Sources of phase[2:0] through 1 kohm, from code FIRST, each request stepping the code by one."""
    lines = []
    for bit, name in enumerate(PHASE_BITS):
        weight = 1 << (len(PHASE_BITS) - 1 - bit)
        levels = [(0, int(bool(first & weight)))]
        levels += [(time, int(bool((first + index + 1) % PHASES & weight))) for index, time in enumerate(requests)]
        lines.append(f"v{name} {name}_source 0 {pwl(levels, vdd)}\nr{name} {name}_source {name} 1k")
    return "\n".join(lines)


def chain_deck(vdd, release=None):
    """The whole divider from tank-like quadrature 4 GHz sources to fb at phase 0, held in preset when RELEASE is None."""
    if release is None:
        preset, slip, stop, name = f"{vdd}", "0", PHASE_STOP, "phase"
    else:
        preset = pwl([(0, 1), (release, 0), (PRESET_AGAIN, 1), (release + REPEAT, 0)], vdd)
        slip = pwl([step for start in SLIPS for step in ((start, 1), (start + SLIP_WIDTH, 0))], vdd)
        stop, name = STOP, "chain"
    enable = pwl([(0, 1), (DISABLE, 0)], vdd) if release is not None else f"{vdd}"
    ck_en = pwl([(ENABLE, 1), (GATE_OFF, 0), (GATE_ON, 1)], vdd)
    loads = gate_load("fb", "pfd") + gate_load("fb", "logic")
    loads += "".join(gate_load(f"q{bit}", f"q{bit}") for bit in range(4))
    return f"""{front_end(vdd, TANK_PEAK, quadrature=True)}
vtspc vdd_tspc 0 {vdd}

* controls
vck_en ck_en 0 {ck_en}
vpreset preset 0 {preset}
vslip slip 0 {slip}
ven en 0 {enable}
{phase_pins(vdd)}

* counter and its loads
xtspc ck2 fb q3 q2 q1 q0 preset slip vdd_tspc 0 div16_tspc
{loads}{wires(["fb", "q3", "q2", "q1", "q0", "preset", "slip"])}
.options method=trap
{sim.CONTROL}
tran 1p {stop:.4e} 0 {STEP:.1e}
wrdata {name}.dat v(ckp) v(ckn) i(vtank_p) i(vtank_n) v(div_p) v(div_n) v(ck_i0) v(ck_q0) v(ck2) v(fb) v(xtspc.ckg) v(xtspc.o0) v(xtspc.o1) v(xtspc.o2) v(xtspc.o3) v(preset) v(ck_en) i(vdiv2) i(vib) i(vconv) i(vdiv2q) i(vibq) i(vconvq) i(vsel) i(vtspc) v(ib_cml)
.endc
"""


def steps_deck(vdd, name, release, requests, flipped):
    """The chain at phase 0 from a preset release, stepped by one code at each request."""
    stop = requests[-1] + FB_PERIOD + 2 * STEPS_AT[-1]
    loads = gate_load("fb", "pfd") + gate_load("fb", "logic")
    loads += "".join(gate_load(f"q{bit}", f"q{bit}") for bit in range(4))
    return f"""{front_end(vdd, TANK_PEAK, quadrature=True, flipped=flipped)}
vtspc vdd_tspc 0 {vdd}

* controls
vck_en ck_en 0 {pwl([(ENABLE, 1)], vdd)}
vpreset preset 0 {pwl([(0, 1), (release, 0)], vdd)}
vslip slip 0 0
ven en 0 {vdd}
{phase_pins(vdd, requests)}

* counter and its loads
xtspc ck2 fb q3 q2 q1 q0 preset slip vdd_tspc 0 div16_tspc
{loads}{wires(["fb", "q3", "q2", "q1", "q0", "preset", "slip"])}
.options method=trap
{sim.CONTROL}
tran 1p {stop:.4e} 0 {STEP:.1e}
wrdata {name}.dat v(ck_i0) v(ck_q0) v(ck2) v(fb)
.endc
"""


def input_cases():
    """(name, peak a side, frequency) of every input sweep run."""
    cases = [(f"sens{index}", millivolts / 2000, F_VCO) for index, millivolts in enumerate(SENSITIVITY_MV)]
    cases += [(f"range{index}", CONTRACT_MV / 2000, ghz * 1e9) for index, ghz in enumerate(RANGE_GHZ)]
    return cases


def input_deck(vdd):
    """The divide-by-two and its converters at each input amplitude and frequency of the sweeps."""
    runs = []
    for name, peak, frequency in input_cases():
        step = 1 / frequency / 50
        runs.append(f"alter @vtank_p[sin] = [ {TANK_CM} {peak:.4g} {frequency:g} 0 0 0 ]\n"
                    f"alter @vtank_n[sin] = [ {TANK_CM} {peak:.4g} {frequency:g} 0 0 180 ]\n"
                    f"tran {step:.3e} {SWEEP_STOP:.3e} 0 {step:.3e}\n"
                    f"wrdata {name}.dat v(ckp) v(ckn) v(div_p) v(div_n) v(ck_i0) i(vib)\n"
                    f"destroy all\n")
    return f"""{front_end(vdd, CONTRACT_MV / 2000)}
* controls
ven en 0 {vdd}
vck_en ck_en 0 {vdd}
.options method=trap
{sim.CONTROL}
{"".join(runs)}.endc
"""


def counter_deck(vdd):
    """The counter alone from a CMOS clock, stepped up in frequency."""
    runs = []
    for index, ghz in enumerate(COUNTER_GHZ):
        period = 1e-9 / ghz
        stop = 1e-9 + (COUNTER_FB_PERIODS + 1.5) * 16 * period
        runs.append(f"alter @vclk[pulse] = [ 0 {vdd} 0 {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e} ]\n"
                    f"tran 1p {stop:.4e} 0 {period / 50:.3e}\n"
                    f"wrdata sweep{index}.dat v(ck) v(fb)\n"
                    f"destroy all\n")
    return f"""
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 {EDGE:.3e} {EDGE:.3e} 2.2e-10 5e-10)
vpreset preset 0 pwl(0 {vdd} 0.5n {vdd} {0.5e-9 + EDGE:.3e} 0)
vslip slip 0 0

* driver like the converter's output stage
xdrv_p ck clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xdrv_n ck clk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xtspc ck fb q3 q2 q1 q0 preset slip vdd 0 div16_tspc
{gate_load("fb", "pfd")}{wires(["ck", "fb", "q3", "q2", "q1", "q0"])}
.options method=trap
{sim.CONTROL}
{"".join(runs)}.endc
"""


def count_between(edges, start, stop):
    return measure.edges_per_period(edges, [start, stop])[0]


def release_time(vdd):
    """A preset release halfway between two rising edges of the 2 GHz clock, and a rising edge of
    ck_i0 as the origin of the phase grid, found by a short run."""
    sim.run("phase", chain_deck(vdd))
    wave = sim.read_wrdata(sim.folder() / "phase.dat")
    edges = measure.crossings(wave["time"], wave["v(ck2)"], vdd / 2, "rise", after=PHASE_STOP - 3 * T_CK)
    grid = measure.crossings(wave["time"], wave["v(ck_i0)"], vdd / 2, "rise", after=PHASE_STOP - 3 * T_CK)[0]
    release = edges[-1] + T_CK / 2 - EDGE / 2
    print(f"2 GHz clock rises at {edges[-1] * 1e9:.3f} ns; preset released at {release * 1e9:.3f} ns", flush=True)
    return release, grid


def check_devices():
    """Instances in each divider cell of the netlist under test."""
    text = sim.netlist_text()
    for tag, cell in CELLS.items():
        counts = measure.subckt_devices(text, cell)
        print(f"{cell}: {counts['mos']} transistors, {counts['res']} resistors, {counts['cap']} capacitors", flush=True)
        sim.figure(f"{tag}_devices", counts["total"])
        sim.figure(f"{tag}_mos", counts["mos"])


def check_inputs(vdd):
    """Smallest input that still divides at 4 GHz, and the band that divides at the contract amplitude."""
    sim.run("inputs", input_deck(vdd))

    # Refuse a sweep whose divider has no tail current from its bias branch
    first = sim.read_wrdata(sim.folder() / "sens0.dat")
    branch = measure.time_average(first["time"], first["i(vib)"], SWEEP_STOP / 2, SWEEP_STOP)
    sim.figure("ib_ua", branch * 1e6)
    if branch < 0.5 * IB_NOMINAL:
        raise sim.SimulationError(f"the bias branch ib_cml gives {branch * 1e6:.1f} uA against {IB_NOMINAL * 1e6:.0f} uA, "
                                  "so the divide-by-two has no tail current")

    outcomes = {}
    for name, peak, frequency in input_cases():
        wave = sim.read_wrdata(sim.folder() / f"{name}.dat")
        t = wave["time"]
        settle = SWEEP_STOP - (SWEEP_PERIODS + 2) * 2 / frequency
        try:
            clock = measure.crossings(t, wave["v(ckp)"] - wave["v(ckn)"], 0.0, "rise", after=settle)
            output = measure.crossings(t, wave["v(ck_i0)"], vdd / 2, "rise", after=settle)
            good = measure.divides_by(clock, output, 2, SWEEP_PERIODS)
        except ValueError as error:
            if "crossing" not in str(error):
                raise
            good = 0
        swing = np.ptp(wave["v(div_p)"][t >= settle] - wave["v(div_n)"][t >= settle]) / 2
        outcomes[name] = good
        print(f"input {peak * 2000:.0f} mV peak differential at {frequency / 1e9:.2f} GHz: "
              f"{'divides' if good else 'fails'}, divide-by-two output {swing * 1e3:.0f} mV peak differential", flush=True)

    sensitivity = [outcomes[f"sens{index}"] for index in range(len(SENSITIVITY_MV))]
    band = [outcomes[f"range{index}"] for index in range(len(RANGE_GHZ))]
    sim.figure("sens_min_mv", measure.smallest_passing(SENSITIVITY_MV, sensitivity))
    sim.figure("divides_contract", sensitivity[SENSITIVITY_MV.index(CONTRACT_MV)])
    low, high = measure.passing_span(RANGE_GHZ, band, F_VCO / 1e9)
    sim.figure("f_min_ghz", low)
    sim.figure("f_max_ghz", high)


def check_chain(vdd):
    """Ratio, preset, slip, gate, power and input load of the whole chain; returns the release, the
    phase grid and the first fb edge after the release."""
    release, grid = release_time(vdd)
    sim.run("chain", chain_deck(vdd, release))
    wave = sim.read_wrdata(sim.folder() / "chain.dat")
    t = wave["time"]
    half = vdd / 2

    ck4 = measure.crossings(t, wave["v(ckp)"] - wave["v(ckn)"], 0.0, "rise")
    ck2 = measure.crossings(t, wave["v(ck2)"], half, "rise")
    fb = measure.crossings(t, wave["v(fb)"], half, "rise")
    releases = measure.crossings(t, wave["v(preset)"], half, "fall")
    if releases.size != 2:
        raise ValueError(f"{releases.size} preset releases seen, 2 were driven")

    # Refuse a chain whose fb stops before the enable falls
    if fb[-1] < DISABLE - 2 * RATIO / F_VCO:
        raise sim.SimulationError(f"fb stops at {fb[-1] * 1e9:.2f} ns, before the divider is disabled")

    # Count 4 GHz edges in each clean fb period
    clean = fb[(fb > release) & (fb < SLIPS[0])]
    if clean.size < 3:
        raise ValueError(f"{clean.size} fb edges before the first slip, at least 3 are needed")
    counts = measure.period_ratios(ck4, clean)
    print(f"4 GHz periods per fb period: {counts}", flush=True)
    sim.figure("ratio", measure.worst(counts, key=lambda count: abs(count - RATIO)))
    sim.figure("fb_mhz", 1e-6 / np.median(measure.period_series(clean)))

    # Trace each first fb edge back to the counted clock edge that made it
    gated = measure.crossings(t, wave["v(xtspc.ckg)"], half, "rise")
    ripple = [measure.crossings(t, wave[f"v(xtspc.o{stage})"], half, "fall" if stage == 3 else "rise") for stage in range(4)]
    latencies, to_clock, edge_counts = [], [], []
    for moment in releases:
        first = fb[fb > moment][0]
        next_edge = ck2[ck2 > moment][0]
        latencies.append(first - moment)
        to_clock.append(first - next_edge)
        trigger = first
        for stage_edges in reversed([gated] + ripple):
            trigger = stage_edges[stage_edges <= trigger][-1]
        edge_counts.append(count_between(gated, moment, trigger))
        print(f"release at {moment * 1e9:.3f} ns: first fb after {latencies[-1] * 1e12:.1f} ps and "
              f"{edge_counts[-1]} counted edges, next ck edge {(next_edge - moment) * 1e12:.0f} ps after release", flush=True)
    sim.figure("preset_latency_ps", latencies[0] * 1e12)
    sim.figure("preset_repeat_ps", abs(to_clock[1] - to_clock[0]) * 1e12)
    sim.figure("preset_edges", max(edge_counts))
    sim.figure("preset_edges_spread", max(edge_counts) - min(edge_counts))

    # Measure the fb shift across each slip against the clean period
    period = np.median(measure.period_series(clean))
    steps = []
    for start in SLIPS:
        before = fb[fb < start][-1]
        after = fb[fb > start + 2e-9][0]
        span = after - before
        steps.append(span - round(span / period) * period)
        print(f"slip at {start * 1e9:.2f} ns moves fb by {steps[-1] * 1e12:+.1f} ps", flush=True)
    sim.figure("slip_step_ps", measure.worst(steps, key=lambda step: abs(step - T_CK)) * 1e12)

    # Find the shortest high and low time of the counter clock while the counter counts
    falls = measure.crossings(t, wave["v(ck2)"], half, "fall")
    widths = []
    for rise in ck2[ck2 > release]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    for fall in falls[falls > release]:
        later = ck2[ck2 > fall]
        if later.size:
            widths.append(later[0] - fall)
    sim.figure("min_pulse_ps", min(widths) * 1e12)
    sim.figure("gated_edges", count_between(ck2, GATE_OFF + 4 * T_CK, GATE_ON))

    # Average each block's supply current at steady state; the divide-by-two's includes its bias branch
    window = (release + 2e-9, SLIPS[0])
    # The replica's own divide-by-two belongs to the oscillator's share, the rest to the divider's
    blocks = {"div2": ("i(vdiv2)", "i(vib)"), "conv": ("i(vconv)", "i(vconvq)"), "sel": ("i(vsel)",),
              "tspc": ("i(vtspc)",), "div2q": ("i(vdiv2q)", "i(vibq)")}
    powers = {}
    for name, currents in blocks.items():
        power = 0.0
        for current in currents:
            sign = 1 if current in ("i(vib)", "i(vibq)") else -1
            power += sign * measure.time_average(t, wave[current], *window) * vdd * 1e3
        powers[name] = power
        sim.figure(f"power_{name}_mw", power)
    sim.figure("power_budget_mw", powers["div2"] + powers["conv"] + powers["sel"])
    sim.figure("power_mw", powers["div2"] + powers["conv"] + powers["sel"] + powers["tspc"])
    off = -measure.time_average(t, wave["i(vdiv2)"], DISABLE + 2e-9, STOP)
    off += measure.time_average(t, wave["i(vib)"], DISABLE + 2e-9, STOP)
    sim.figure("div2_off_ua", off * 1e6)
    sim.figure("ib_v", measure.time_average(t, wave["v(ib_cml)"], *window))

    # Take the tank load from the fundamental of each side's current
    start = SLIPS[0] - 40 / F_VCO
    loads = []
    for side in ("p", "n"):
        voltage = measure.fundamental_phasor(t, wave[f"v(ck{side})"], F_VCO, start, 32)
        current = -measure.fundamental_phasor(t, wave[f"i(vtank_{side})"], F_VCO, start, 32)
        admittance = current / voltage
        loads.append(admittance.imag / (2 * np.pi * F_VCO))
        sim.figure(f"cin_{side}_ff", loads[-1] * 1e15)
        sim.figure(f"gin_{side}_us", admittance.real * 1e6)
    sim.figure("cin_mismatch_ff", abs(loads[0] - loads[1]) * 1e15)
    return release, grid, fb[fb > releases[0]][0]


def step_requests(first_fb, grid, count):
    """Times of COUNT requests for a step of one code, len(STEPS_AT) to an fb period.

    Each step moves fb one step later, so the schedule moves with it. Request s goes to instant
    s // 8 of eight on the 2 GHz grid through GRID, 62.5 ps apart, so the steps from the eight codes
    meet each instant once.
    """
    requests = []
    for index in range(count):
        period, slot = divmod(index, len(STEPS_AT))
        edge = first_fb + period * (FB_PERIOD + len(STEPS_AT) * PHASE_STEP)
        instant = INSTANT_START + (index // PHASES % PHASES) * PHASE_STEP
        cycles = np.ceil((edge + STEPS_AT[slot] - grid - instant) / T_CK)
        requests.append(grid + cycles * T_CK + instant)
    return np.array(requests)


def judge_steps(name, wave, requests, vdd):
    """Each step on the counter clock and each fb period against its steps, and the replica's state
    (0 when ck_q0 follows ck_i0 by a step, 1 when by a step and half a period); refuses a run whose
    replica sits in neither state or whose fb edges come too close to a request."""
    t = wave["time"]
    half = vdd / 2
    ck = measure.crossings(t, wave["v(ck2)"], half, "rise")
    falls = measure.crossings(t, wave["v(ck2)"], half, "fall")
    fb = measure.crossings(t, wave["v(fb)"], half, "rise")

    # Find the replica's state
    main = measure.crossings(t, wave["v(ck_i0)"], half, "rise", after=requests[0])
    replica = measure.crossings(t, wave["v(ck_q0)"], half, "rise", after=main[0])
    seen = float(np.median((replica[:16] - main[:16]) % T_CK))
    state = int(round((seen - PHASE_STEP) / (T_CK / 2))) % 2
    print(f"{name}: ck_q0 rises {seen * 1e12:.1f} ps after ck_i0, replica in state {state}", flush=True)
    if abs(seen - PHASE_STEP - state * T_CK / 2) > PHASE_STEP / 2:
        raise sim.SimulationError(f"{name}: the replica lags by {seen * 1e12:.1f} ps, in neither of its two states")

    # Measure each step on the counter clock, counting every edge, so a runt moves it by a period
    shifts = measure.phase_steps(ck, requests, T_CK)

    # Refuse a schedule whose requests came near an fb edge while the steps were good, because the
    # fb periods would then be judged against the wrong steps; a bad step has already failed
    good = all(abs(shift - PHASE_STEP) <= STEP_TOLERANCE * PHASE_STEP for shift in shifts)
    for request in requests:
        before, after = fb[fb <= request], fb[fb > request]
        if not before.size or not after.size:
            raise sim.SimulationError(f"{name}: the request at {request * 1e9:.3f} ns has no fb edge on both sides")
        if good and (request - before[-1] < STEP_GUARD or after[0] - request < 2 * STEP_GUARD):
            raise sim.SimulationError(f"{name}: the request at {request * 1e9:.3f} ns lies "
                                      f"{(request - before[-1]) * 1e9:.2f} ns after and "
                                      f"{(after[0] - request) * 1e9:.2f} ns before an fb edge")
    narrow = measure.narrowest_pulse(ck, falls, requests[0] - T_CK, requests[-1] + FB_PERIOD)
    for index, (request, shift) in enumerate(zip(requests, shifts)):
        code = index % PHASES
        instant = ((request - main[0]) % T_CK) / PHASE_STEP
        print(f"{name}: step {code} to {(code + 1) % PHASES} requested at {request * 1e9:.4f} ns "
              f"(instant {instant:.2f} steps after ck_i0): {shift * 1e12:+.2f} ps", flush=True)

    # Hold each fb period to its own steps; one without a step must be exactly 32 input periods
    used = fb[(fb >= fb[fb <= requests[0]][-1]) & (fb <= fb[fb > requests[-1]][0])]
    excess = measure.period_excess(used, RATIO / F_VCO)
    counts = measure.edges_per_period(requests, used)
    means = [error / count if count else PHASE_STEP + error for error, count in zip(excess, counts)]
    for start, error, count in zip(used, excess, counts):
        print(f"{name}: fb period from {start * 1e9:.3f} ns holds {count} steps and is {error * 1e12:+.2f} ps "
              "longer than 32 input periods", flush=True)
    print(f"{name}: narrowest counter clock pulse {narrow * 1e12:.1f} ps", flush=True)
    return list(shifts), means, narrow, state


def check_steps(vdd, release, grid, first_fb):
    """Every step of one code at every instant, then one from each code with the replica started the
    other way; refuses the pair unless the replica settled in each of its two states once."""
    start = first_fb + SETTLE_PERIODS * FB_PERIOD
    steps, periods, narrow, states = [], [], [], []
    for name, count, flipped in (("steps", PHASES * PHASES, False), ("flipped", PHASES, True)):
        requests = step_requests(start, grid, count)
        sim.run(name, steps_deck(vdd, name, release, requests, flipped))
        wave = sim.read_wrdata(sim.folder() / f"{name}.dat")
        shifts, means, pulse, state = judge_steps(name, wave, requests, vdd)
        steps += shifts
        periods += means
        narrow.append(pulse)
        states.append(state)
    if sorted(states) != [0, 1]:
        raise sim.SimulationError(f"the replica settled in state {states[0]} from both starts, so one state went untried")
    off = lambda value: abs(value - PHASE_STEP)
    sim.figure("phase_steps", len(steps))
    sim.figure("phase_step_min_ps", min(steps) * 1e12)
    sim.figure("phase_step_max_ps", max(steps) * 1e12)
    sim.figure("phase_fb_ps", measure.worst(periods, key=off) * 1e12)
    sim.figure("phase_min_pulse_ps", min(narrow) * 1e12)
    sim.figure("phase_step_ps", measure.worst(steps + periods, key=off) * 1e12)


def counter_counts(t, ck, fb, vdd):
    """Clock edges in each fb period of a counter run, from the clock and fb waveforms.

    fb edges of a counter that runs lie 16 clock periods apart, so at most 16 clock edges follow
    the last one before the run ends, whatever the counter's delay. More edges than that count as
    one more period, so a counter that stops early never reads as a clean count.
    """
    try:
        clock = measure.crossings(t, ck, vdd / 2, "rise", after=COUNTER_START)
        output = measure.crossings(t, fb, vdd / 2, "rise", after=COUNTER_START)
        counts = measure.edges_per_period(clock, output)
    except ValueError:
        return []

    # Count the edges that have gone by since the last fb edge
    tail = int(np.count_nonzero(clock > output[-1]))
    return counts + [tail] if tail > COUNTER_RATIO else counts


def check_counter(vdd):
    """Highest clock at which the counter still divides by exactly 16."""
    sim.run("sweep", counter_deck(vdd))
    best = 0.0
    for index, ghz in enumerate(COUNTER_GHZ):
        wave = sim.read_wrdata(sim.folder() / f"sweep{index}.dat")
        counts = counter_counts(wave["time"], wave["v(ck)"], wave["v(fb)"], vdd)
        good = len(counts) >= COUNTER_FB_PERIODS - 1 and all(count == COUNTER_RATIO for count in counts)
        print(f"counter at {ghz:.1f} GHz: ck edges per fb period {counts} ({'divides' if good else 'fails'})", flush=True)
        if ghz == 2.6:
            sim.figure("ratio_2p6", measure.worst(counts or [0], key=lambda count: abs(count - COUNTER_RATIO)))
        if not good:
            break
        best = ghz
    if best == 0.0:
        raise ValueError(f"the counter fails at {COUNTER_GHZ[0]} GHz")
    sim.figure("max_toggle_ghz", best)


def bench():
    vdd = sim.corner()["vdd"]
    print("every figure below comes from the schematic netlists of div2_cml, cml2cmos, phase_sel, div16_tspc and bias", flush=True)
    try:
        check_devices()
        check_inputs(vdd)
        check_steps(vdd, *check_chain(vdd))
        check_counter(vdd)
    except (ValueError, IndexError) as error:
        raise sim.SimulationError(f"measurement found nothing: {error}") from None


if __name__ == "__main__":
    sim.main(bench)
