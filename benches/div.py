#!/usr/bin/env python3
"""Feedback divider bench"""

import numpy as np

import measure
import sim

F_VCO = 4e9
T_CK = 2 / F_VCO
RATIO = 32
TANK_CM = 0.9
TANK_PEAK = 0.6
TANK_OHMS = 250
STEP = 5e-12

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

SWEEP_GHZ = (2.0, 2.6, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0)
SWEEP_FB_PERIODS = 4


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


def chain_deck(vdd, release=None):
    """The whole divider from a tank-like 4 GHz source to fb, held in preset when RELEASE is None."""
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
    return f"""
* supplies, one a block
vsup vdd 0 {vdd}
vdiv2 vdd_div2 0 {vdd}
vconv vdd_conv 0 {vdd}
vtspc vdd_tspc 0 {vdd}

* bias cell, with the pump reference on its own diode
xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias
xpump_ref icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* tank-like clock through the tank's own impedance
vtank_p tank_p 0 sin({TANK_CM} {TANK_PEAK} {F_VCO:g} 0 0 0)
vtank_n tank_n 0 sin({TANK_CM} {TANK_PEAK} {F_VCO:g} 0 0 180)
rtank_p tank_p ckp {TANK_OHMS}
rtank_n tank_n ckn {TANK_OHMS}

* controls
vck_en ck_en 0 {ck_en}
vpreset preset 0 {preset}
vslip slip 0 {slip}
ven en 0 {enable}

* divider chain and its loads
xdiv2 ckp ckn div_p div_n ib_cml en vdd_div2 0 div2_cml
xconv div_p div_n ck2 ck_en vdd_conv 0 cml2cmos
xtspc ck2 fb q3 q2 q1 q0 preset slip vdd_tspc 0 div16_tspc
{loads}
.options method=trap
.control
set num_threads=1
tran 1p {stop:.4e} 0 {STEP:.1e}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(ckp) v(ckn) i(vtank_p) i(vtank_n) v(div_p) v(div_n) v(ck2) v(fb) v(xtspc.ckg) v(xtspc.o0) v(xtspc.o1) v(xtspc.o2) v(xtspc.o3) v(preset) v(ck_en) i(vdiv2) i(vconv) i(vtspc) v(ib_cml)
.endc
"""


def sweep_deck(vdd):
    """The counter alone from a CMOS clock, stepped up in frequency."""
    runs = []
    for index, ghz in enumerate(SWEEP_GHZ):
        period = 1e-9 / ghz
        stop = 1e-9 + (SWEEP_FB_PERIODS + 1.5) * 16 * period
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
{gate_load("fb", "pfd")}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{"".join(runs)}.endc
"""


def average(t, values, start, stop):
    """Time average of a waveform over [start, stop] on the simulator's own steps."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    return np.trapezoid(values[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def fundamental(t, values, start, cycles):
    """Complex amplitude at the clock frequency over whole cycles from START."""
    grid = start + np.arange(cycles * 64) / 64 / F_VCO
    if grid[-1] > t[-1]:
        raise ValueError("run too short for the input admittance")
    sampled = np.interp(grid, t, values)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * F_VCO * (grid - start)))


def count_between(edges, start, stop):
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def release_time(vdd):
    """A preset release halfway between two rising edges of the 2 GHz clock, found by a short run."""
    sim.run("phase", chain_deck(vdd))
    wave = sim.read_wrdata(sim.folder() / "phase.dat")
    edges = measure.crossings(wave["time"], wave["v(ck2)"], vdd / 2, "rise", after=PHASE_STOP - 3 * T_CK)
    release = edges[-1] + T_CK / 2 - EDGE / 2
    print(f"2 GHz clock rises at {edges[-1] * 1e9:.3f} ns; preset released at {release * 1e9:.3f} ns", flush=True)
    return release


def check_chain(vdd):
    """Ratio, preset, slip, gate, power and input load of the whole chain."""
    release = release_time(vdd)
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

    # Count 4 GHz edges in each clean fb period
    clean = fb[(fb > release) & (fb < SLIPS[0])]
    if clean.size < 3:
        raise ValueError(f"{clean.size} fb edges before the first slip, at least 3 are needed")
    counts = [count_between(ck4, a, b) for a, b in zip(clean[:-1], clean[1:])]
    print(f"4 GHz edges per fb period: {counts}", flush=True)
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

    # Find the shortest high and low time of the converter output
    falls = measure.crossings(t, wave["v(ck2)"], half, "fall")
    widths = []
    for rise in ck2[ck2 > ENABLE]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    for fall in falls[falls > ENABLE]:
        later = ck2[ck2 > fall]
        if later.size:
            widths.append(later[0] - fall)
    sim.figure("min_pulse_ps", min(widths) * 1e12)
    leaked = count_between(ck2, GATE_OFF + 4 * T_CK, GATE_ON)
    sim.figure("gated_edges", leaked)

    # Average each block's supply current at steady state
    window = (release + 2e-9, SLIPS[0])
    blocks = {"div2": "i(vdiv2)", "conv": "i(vconv)", "tspc": "i(vtspc)"}
    total = 0.0
    for name, current in blocks.items():
        power = -average(t, wave[current], *window) * vdd * 1e3
        total += power
        sim.figure(f"power_{name}_mw", power)
    sim.figure("power_mw", total)
    sim.figure("div2_off_ua", -average(t, wave["i(vdiv2)"], DISABLE + 2e-9, STOP) * 1e6)
    sim.figure("ib_v", average(t, wave["v(ib_cml)"], *window))

    # Take the tank load from the fundamental of each side's current
    start = SLIPS[0] - 40 / F_VCO
    loads = []
    for side in ("p", "n"):
        voltage = fundamental(t, wave[f"v(ck{side})"], start, 32)
        current = -fundamental(t, wave[f"i(vtank_{side})"], start, 32)
        admittance = current / voltage
        loads.append(admittance.imag / (2 * np.pi * F_VCO))
        sim.figure(f"cin_{side}_ff", loads[-1] * 1e15)
        sim.figure(f"rin_{side}_kohm", 1e-3 / admittance.real if admittance.real > 0 else np.inf)
    sim.figure("cin_mismatch_ff", abs(loads[0] - loads[1]) * 1e15)


def check_sweep(vdd):
    """Highest clock at which the counter still divides by exactly 16."""
    sim.run("sweep", sweep_deck(vdd))
    best = 0.0
    for index, ghz in enumerate(SWEEP_GHZ):
        wave = sim.read_wrdata(sim.folder() / f"sweep{index}.dat")
        t = wave["time"]
        try:
            ck = measure.crossings(t, wave["v(ck)"], vdd / 2, "rise", after=0.6e-9)
            fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise", after=0.6e-9)
            counts = [count_between(ck, a, b) for a, b in zip(fb[:-1], fb[1:])]
        except ValueError:
            counts = []
        good = len(counts) >= SWEEP_FB_PERIODS - 1 and all(count == 16 for count in counts)
        print(f"counter at {ghz:.1f} GHz: ck edges per fb period {counts} ({'divides' if good else 'fails'})", flush=True)
        if ghz == 2.6:
            sim.figure("ratio_2p6", measure.worst(counts or [0], key=lambda count: abs(count - 16)))
        if not good:
            break
        best = ghz
    if best == 0.0:
        raise ValueError(f"the counter fails at {SWEEP_GHZ[0]} GHz")
    sim.figure("max_toggle_ghz", best)


def bench():
    vdd = sim.corner()["vdd"]
    try:
        check_chain(vdd)
        check_sweep(vdd)
    except (ValueError, IndexError) as error:
        raise sim.SimulationError(f"measurement found nothing: {error}") from None


if __name__ == "__main__":
    sim.main(bench)
