#!/usr/bin/env python3
"""Detector, pump and filter bench"""

import re

import numpy as np

import measure
import sim

FREF = 125e6
PERIOD = 1 / FREF
FIRST_EDGE = 1e-9
REF_EDGE = 100e-12
FB_EDGE = 50e-12
REF_SOURCE = 50
REF_PAD = 0.2e-12
FB_SOURCE = 300
C1 = 16e-12
C2 = 0.6e-12
VD_POINTS = (-0.6, 0.0, 0.6)
SWEEP = 20e-12
DEAD = 5e-12
LATE = 1e-9
SETTLE = 2
CYCLES = 6
STANDBY = 100e-6
OSC_CODE = 8
OSC_STEP_VD = 0.05
OSC_STEP_VCM = 0.1


def clock(name, offsets, edge, vdd):
    """PWL text of a 50 % clock whose rising edge in cycle k is delayed by offsets[k]."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"v{name} {name}_src 0 pwl({text})"


def circuit(vdd, ref_offsets, fb_offsets, pump_on=True):
    """Detector, pump and filter, with clocks through their source impedances."""
    on = vdd if pump_on else 0
    lines = [
        "* supplies, the detector and pump on their own",
        f"vsup vdd 0 {vdd}",
        f"vcore vdd_core 0 {vdd}",
        "",
        "* clocks: ref from off chip, fb from the divider",
        clock("ref", ref_offsets, REF_EDGE, vdd),
        f"rref ref_src ref {REF_SOURCE}",
        f"cref ref 0 {REF_PAD}",
        clock("fb", fb_offsets, FB_EDGE, vdd),
        f"rfb fb_src fb {FB_SOURCE}",
        "",
        "* controls, pump trim at code 6 (52 uA)",
        f"ven en 0 {on}",
        "vhold hold 0 0",
        "vtrim3 trim3 0 0",
        f"vtrim2 trim2 0 {vdd}",
        f"vtrim1 trim1 0 {vdd}",
        "vtrim0 trim0 0 0",
        "vlow low 0 0",
        "",
    ]
    lines += ["* bias cell, divider currents into bench loads",
              "xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias",
              "rib_cml ib_cml 0 4.7k",
              "rib_cmlq ib_cmlq 0 4.7k"]
    lines += [
        "",
        "* detector, pump and filter",
        "xpfd ref fb up up_b dn dn_b win lead en vdd_core 0 pfd",
        "xcp up up_b dn dn_b vtp vtn trim3 trim2 trim1 trim0 hold en icp_ref vcm vdd_core 0 cp",
        "xlpf vtp vtn low low low low vcal_p vcal_n vcm vdd 0 lpf",
    ]
    return "\n".join(lines)


def preset(vd, vdd):
    """Initial filter charge for a point of the tuning range."""
    vcm = vdd / 2
    high, low = vcm + vd / 2, vcm - vd / 2
    return f".ic v(vtp)={high:.4f} v(vtn)={low:.4f} v(xlpf.xp)={high:.4f} v(xlpf.xn)={low:.4f}"


def transient(name, vdd, vd, offsets):
    """Run one transient with fb offset per cycle and return its waveforms."""
    stop = FIRST_EDGE + len(offsets) * PERIOD - 0.5e-9
    zeros = [0.0] * len(offsets)
    body = "\n".join([
        circuit(vdd, zeros, offsets),
        preset(vd, vdd),
        ".options method=trap reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.6e} 0 20p",
        f"wrdata {name}.txt v(ref) v(fb) v(vtp) v(vtn) v(xlpf.xp) v(xlpf.xn) i(vcore)",
        ".endc",
    ])
    sim.run(name, body)
    return sim.read_wrdata(sim.folder() / f"{name}.txt")


def cycle_charge(waves, vdd):
    """Differential filter charge C1*(xp-xn) + C2*(vtp-vtn) just before each ref edge, and the ref edges."""
    time = waves["time"]
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    skew = measure.skew(ref, fb)
    charge = C1 * (waves["v(xlpf.xp)"] - waves["v(xlpf.xn)"]) + C2 * (waves["v(vtp)"] - waves["v(vtn)"])
    samples = np.interp(ref - 0.3e-9, time, charge)
    return ref, skew, samples


def slope(samples, first, last):
    """Charge change per cycle over cycles first..last, by a straight-line fit."""
    cycles = np.arange(first, last + 1)
    if cycles.size < 3:
        raise sim.SimulationError("too few cycles for a charge slope")
    return np.polyfit(cycles, samples[first:last + 1], 1)[0]


def equilibrium(vd, vdd):
    """Offset at which the net differential charge per cycle is zero, from a sweep either side."""
    centre = (REF_EDGE - FB_EDGE) / 2 + REF_SOURCE * REF_PAD
    offsets = [centre - SWEEP] * (SETTLE + CYCLES) + [centre + SWEEP] * (CYCLES + 1)
    waves = transient(f"pump_sweep_{index_name(vd)}", vdd, vd, offsets)
    ref, skew, samples = cycle_charge(waves, vdd)
    if ref.size < len(offsets):
        raise sim.SimulationError(f"only {ref.size} reference edges at vd = {vd:+.1f} V")
    early = slope(samples, SETTLE, SETTLE + CYCLES - 1)
    late = slope(samples, SETTLE + CYCLES + 1, SETTLE + 2 * CYCLES)
    skew_early = float(np.mean(skew[SETTLE:SETTLE + CYCLES]))
    skew_late = float(np.mean(skew[SETTLE + CYCLES + 1:SETTLE + 2 * CYCLES]))
    if not early > late:
        raise sim.SimulationError(f"vd = {vd:+.1f} V: the charge does not fall as fb moves later "
                                  f"({early * 1e15:+.2f} fC at {skew_early * 1e12:+.1f} ps, {late * 1e15:+.2f} fC "
                                  f"at {skew_late * 1e12:+.1f} ps)")
    gain = (early - late) / (skew_late - skew_early)
    zero = skew_early + early / gain
    offset_programmed = centre - SWEEP + (zero - skew_early)
    print(f"  vd {vd:+.1f} V: {early * 1e15:+.2f} fC at {skew_early * 1e12:+.1f} ps, {late * 1e15:+.2f} fC at "
          f"{skew_late * 1e12:+.1f} ps, equilibrium {zero * 1e12:+.2f} ps, {gain / 2 * 1e6:.1f} uA a side", flush=True)
    return zero, offset_programmed, gain


def index_name(vd):
    return {-0.6: "m06", 0.0: "0", 0.6: "p06"}[vd]


def ripple(waves, ref, first, last):
    """125 MHz amplitude of vd and of the common mode over cycles first..last, drift removed."""
    start, stop = ref[first], ref[last]
    time = np.linspace(start, stop, 4096, endpoint=False)
    result = []
    for wave in (waves["v(vtp)"] - waves["v(vtn)"], 0.5 * (waves["v(vtp)"] + waves["v(vtn)"])):
        values = np.interp(time, waves["time"], wave)
        values = values - np.polyval(np.polyfit(time, values, 1), time)
        result.append(2 * abs(np.mean(values * np.exp(-2j * np.pi * FREF * time))))
    return result


def hold_point(vd, vdd, programmed, gain, dead_zone):
    """Run at the estimated equilibrium, then optionally just either side of it and 1 ns late."""
    offsets = [programmed] * (SETTLE + CYCLES)
    if dead_zone:
        offsets += [programmed + DEAD] * (CYCLES + 1) + [programmed - DEAD] * (CYCLES + 1) + [LATE] * 3
    waves = transient(f"pump_hold_{index_name(vd)}", vdd, vd, offsets)
    ref, skew, samples = cycle_charge(waves, vdd)
    if ref.size < len(offsets):
        raise sim.SimulationError(f"only {ref.size} reference edges at vd = {vd:+.1f} V")
    drift = slope(samples, SETTLE, SETTLE + CYCLES - 1)
    vdm, vcm = ripple(waves, ref, SETTLE, SETTLE + CYCLES - 1)
    zero = float(np.mean(skew[SETTLE:SETTLE + CYCLES])) + drift / gain
    print(f"  vd {vd:+.1f} V at equilibrium: {drift * 1e15:+.3f} fC a cycle, so {zero * 1e12:+.2f} ps; ripple "
          f"{vdm * 1e3:.3f} mV differential, {vcm * 1e3:.3f} mV common mode", flush=True)
    window = (waves["time"] >= ref[SETTLE]) & (waves["time"] < ref[SETTLE + CYCLES - 1])
    power = -float(np.mean(waves["i(vcore)"][window])) * vdd
    result = dict(vdm=vdm, vcm=vcm, drift=drift, zero=zero, power=power)
    if dead_zone:
        first = SETTLE + CYCLES + 1
        result["plus"] = slope(samples, first, first + CYCLES - 1)
        result["plus_skew"] = float(np.mean(skew[first:first + CYCLES]))
        first += CYCLES + 1
        result["minus"] = slope(samples, first, first + CYCLES - 1)
        result["minus_skew"] = float(np.mean(skew[first:first + CYCLES]))
        late = first + CYCLES
        vd_before = waves["v(vtp)"] - waves["v(vtn)"]
        result["late_dvd"] = float(np.interp(ref[late + 2] - 0.3e-9, waves["time"], vd_before)
                                   - np.interp(ref[late] - 0.3e-9, waves["time"], vd_before))
        result["late_dq"] = samples[late + 2] - samples[late]
        print(f"  dead zone: {result['plus'] * 1e15:+.3f} fC at {result['plus_skew'] * 1e12:+.2f} ps, "
              f"{result['minus'] * 1e15:+.3f} fC at {result['minus_skew'] * 1e12:+.2f} ps", flush=True)
        print(f"  fb 1 ns late: vd moves {result['late_dvd'] * 1e3:+.2f} mV in two cycles", flush=True)
    return result


def standby(vdd, vd):
    """Differential droop of the held filter over the standby time, pump and detector off, and the
    capacitance a side at this corner from a 1 kHz test current."""
    body = "\n".join([
        circuit(vdd, [0.0], [0.0], pump_on=False),
        "itest 0 vtp dc 0 ac 1",
        preset(vd, vdd),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 100n {STANDBY + 1e-6:.6e} 0 200n",
        "wrdata pump_standby.txt v(vtp) v(vtn)",
        "ac lin 1 1k 1k",
        "let capacitance = 1 / (2 * pi * 1e3 * mag(v(vtp)))",
        "print capacitance",
        ".endc",
    ])
    log = sim.run("pump_standby", body)
    waves = sim.read_wrdata(sim.folder() / "pump_standby.txt")
    vd_wave = waves["v(vtp)"] - waves["v(vtn)"]
    start = np.interp(1e-6, waves["time"], vd_wave)
    end = np.interp(STANDBY + 1e-6, waves["time"], vd_wave)
    found = re.search(r"^capacitance\s*=\s*(\S+)", log, re.M)
    if not found:
        raise sim.SimulationError("no filter capacitance in the standby log")
    capacitance = float(found.group(1))
    if not 10e-12 < capacitance < 25e-12:
        raise sim.SimulationError(f"filter capacitance a side of {capacitance * 1e12:.2f} pF is out of range")
    print(f"  standby from vd {start:+.4f} V: {(end - start) * 1e3:+.3f} mV in 100 us; "
          f"{capacitance * 1e12:.2f} pF a side", flush=True)
    return end - start, capacitance


def oscillator_gain(vdd):
    """Kvco on vd and Kcm on the common mode from the oscillator netlist, at the mid band code."""
    import osc
    cases = [(f"pump_kvco_{side}", OSC_CODE, sign * OSC_STEP_VD, 0.0) for side, sign in (("m", -1), ("p", 1))]
    cases += [(f"pump_kcm_{side}", OSC_CODE, 0.0, sign * OSC_STEP_VCM) for side, sign in (("m", -1), ("p", 1))]
    result = osc.sweep("pump_osc", cases, vdd)
    kvco = (result["pump_kvco_p"][0] - result["pump_kvco_m"][0]) / (2 * OSC_STEP_VD)
    kcm = (result["pump_kcm_p"][0] - result["pump_kcm_m"][0]) / (2 * OSC_STEP_VCM)
    centre = 0.5 * (result["pump_kvco_p"][0] + result["pump_kvco_m"][0])
    print(f"  code {OSC_CODE}: {centre / 1e9:.4f} GHz, Kvco {kvco / 1e6:+.1f} MHz/V, Kcm {kcm / 1e6:+.1f} MHz/V", flush=True)
    return kvco, kcm


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    present = sim.netlist_cells()
    missing = [name for name in ("pfd", "cp", "lpf", "bias", "osc_core", "osc_couple", "cap_bank", "div2_cml", "cml2cmos",
                                  "div16_tspc", "clk_buf") if name not in present]
    if missing:
        raise sim.SimulationError(f"cells missing from the netlist: {' '.join(missing)}")
    print(f"pump bench at {corner['name']}", flush=True)

    # Find the equilibrium offset across the tuning range
    print("equilibrium offset", flush=True)
    points = {vd: equilibrium(vd, vdd) for vd in VD_POINTS}

    # Measure the ripple at each equilibrium, the dead zone and the sign at the centre
    print("ripple, dead zone and sign", flush=True)
    held = {vd: hold_point(vd, vdd, points[vd][1], points[vd][2], vd == 0.0) for vd in VD_POINTS}

    # Take the oscillator gains from its netlist
    print("oscillator gain from spice/qvco.spice", flush=True)
    kvco, kcm = oscillator_gain(vdd)

    # Hold the filter at the edge of the range with the pump off
    print("standby", flush=True)
    droop, capacitance = standby(vdd, VD_POINTS[-1])

    # Print the figures
    static = measure.worst([held[vd]["zero"] for vd in VD_POINTS])
    beta = max((abs(kvco) * held[vd]["vdm"] + abs(kcm) * held[vd]["vcm"]) / FREF for vd in VD_POINTS)
    centre = held[0.0]
    dead_ok = centre["plus"] < 0 < centre["minus"]
    frequency_step = kvco * centre["late_dvd"]
    sign_ok = centre["late_dq"] < 0 and frequency_step > 0
    print("figures from the schematic", flush=True)
    sim.figure("static_phase_ps", abs(static) * 1e12)
    sim.figure("static_phase_m06_ps", held[-0.6]["zero"] * 1e12)
    sim.figure("static_phase_0_ps", held[0.0]["zero"] * 1e12)
    sim.figure("static_phase_p06_ps", held[0.6]["zero"] * 1e12)
    sim.figure("spur_dbc", 20 * np.log10(beta / 2))
    sim.figure("kvco_mhz_v", kvco / 1e6)
    sim.figure("kcm_mhz_v", kcm / 1e6)
    sim.figure("icp_incremental_ua", points[0.0][2] / 2 * capacitance / (C1 + C2) * 1e6)
    sim.figure("deadzone_plus_fc", centre["plus"] * 1e15)
    sim.figure("deadzone_minus_fc", centre["minus"] * 1e15)
    sim.figure("deadzone_ok", 1 if dead_ok else 0)
    sim.figure("late_fb_df_mhz", frequency_step / 1e6)
    sim.figure("sign_ok", 1 if sign_ok else 0)
    sim.figure("droop_mv_100us", abs(droop) * 1e3)
    sim.figure("pfd_cp_mw", centre["power"] * 1e3)
    if not sign_ok:
        raise sim.SimulationError("a late fb does not raise the oscillator frequency")


def checked():
    """The bench, with a failed measurement turned into a bench failure."""
    try:
        bench()
    except ValueError as error:
        raise sim.SimulationError(f"measurement failed: {error}") from None


if __name__ == "__main__":
    sim.main(checked)
