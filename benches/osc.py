#!/usr/bin/env python3
"""Oscillator tuning bench"""


import numpy as np

import measure
import sim

CODES = range(16)
EDGE_VD = (-0.8, 0.8)
SWEEP_VD = EDGE_VD
KVCO_POINTS = (-0.4, 0.0, 0.4)
STEP_VD = 0.05
STEP_VCM = 0.1
STOP = 3.2e-9
SETTLE = 1.6e-9
# Band runs are read over the second half of 12 ns, after the start has settled: over 1.6 to 3.2 ns
# the frequency still fell by 0.3 % as the I and Q tanks and the bias lines settled, and by 6 ns it
# lay within 300 ppm of its value at 40 ns. A code is settled when its frequency over the last
# quarter of the run lies within DRIFT_PPM of that over the third quarter.
READ_STOP = 12e-9
# A code still drifting at 12 ns is run again for 36 ns and read over its last 12 ns. With buffered varactor
# references the gates settle from their preset in about 40 ns at ss -40 C, and the highest codes at
# vd = +0.8 V still moved 120 to 140 ppm between the halves of 12 to 24 ns.
RETRY_STOP = 3 * READ_STOP
DRIFT_PPM = 100.0
# The varactor references and gates settle from the start with a time constant of about 12 ns and
# leave a 12 ns read up to about 250 ppm high, so the two codes that set row 1's ends run for five
# time constants and are read over their last 12 ns.
END_START = 48e-9
END_STOP = 60e-9
TSTEP = 4.4e-12
STEP_VDD = 0.05
MIN_AMPLITUDE = 0.3
BAND = (3.9e9, 4.1e9)
TANK_MEAN = 0.8
KICK = 0.02
BANK_NODES = [(f"xq.xbank_i.x{bit}{side}", f"xq.xbank_i.b{bit}_b") for bit in range(4) for side in "pn"]
COUPLE_GATES = ("xq.xcouple_i.glp", "xq.xcouple_i.gln")
LEVELS = ["spice/coil_pi.spice", "spice/qvco.spice", "spice/th_load.spice"]
# KLU ran a 60 ns wake deck 23 % faster than the default solver and the band sweep 9 to 13 % faster.
# On the schematic it moved the wake's cycle frequencies by at most 1 ppm at tt, and no figure of this
# bench by more than 0.15 ppm of drift or 0.1 MHz/V at tt, ss and ff.
OPTIONS = ".options method=trap klu"

# Wake from standby
# Standby is the operating point with the power switch open and the bias on. The dividers and buffers
# stay enabled, because in the IP they share en with the bias. Once the switch closes, the tanks' common
# mode steps from about 0.2 to 0.6 V and pulls the varactor gates, the bank plates and the bias
# references. With the buffered references the frequency rings by a few thousand ppm for 40 ns and is
# within a few ppm of its final value by 150 ns (schematic, tt and ss), so the final frequency is the
# mean over the last quarter of a 240 ns run. At ss the tail still falls by about 1 ppm between 180 and
# 240 ns, so a shorter run would move the final frequency, and with it every other wake figure, by more
# than 1 ppm. The wake does not follow one exponential, so its time constant comes from the instants at
# which it last leaves 100 ppm and 10 ppm.
WAKE_STEP = 5e-12
WAKE_CLOSE = 0.5e-9
WAKE_EDGE = 100e-12
WAKE_KICK = 1e-3
WAKE_STOP = 240e-9
WAKE_READS = (10e-9, 100e-9)
WAKE_READ_HALF = 1e-9
WAKE_STEADY = (5e-9, 15e-9)
# The final value is trusted when the run's third quarter lies within the larger of 10 ppm and 5 % of
# the 100 ns error of its last quarter.
WAKE_SHIFT_PPM = 10.0
WAKE_SHIFT_SHARE = 0.05
WAKE_TAIL_CYCLES = 64
# The cycle frequency scatters by 10 to 40 ppm from cycle to cycle, so the tail is timed on 4 ns means
WAKE_SMOOTH = 2e-9
WAKE_BANDS = (100e-6, 10e-6)


def circuit(vdd):
    """QVCO with the main divider and converter on the I tank, fed by the bias cell."""
    vcm = vdd / 2
    return f"""
* supplies and bias
vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias
xpump_ref icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* control voltages through the filter's shunt capacitors
vctl_p ctl_p 0 {vcm}
vctl_n ctl_n 0 {vcm}
rctl_p ctl_p vtp 1k
rctl_n ctl_n vtn 1k
cctl_p vtp 0 0.6p
cctl_n vtn 0 0.6p

* band code
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* oscillator, main divider and converters
* The phase select and counter are left off: they sit behind the converters, so they do not load
* the tank, and they were a third of the deck's devices.
xq ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 0 ib_cmlq ck_q3 ck_q2 ck_q1 ck_q0 vdd_osc 0 qvco
xdiv ip in div_p div_n div_mp div_mn ib_cml vdd vdd 0 div2_cml
xconv div_p div_n ck_i0 ck_i2 vdd 0 cml2cmos
xconv_m div_mp div_mn ck_i3 ck_i1 vdd 0 cml2cmos

* output buffers into their switch loads
vsample vsample 0 0.6
xbuf_ip ip ck_ip vdd vdd 0 clk_buf
xbuf_qp qp ck_qp vdd vdd 0 clk_buf
xbuf_in in ck_in vdd vdd 0 clk_buf
xbuf_qn qn ck_qn vdd vdd 0 clk_buf
xload_ip ck_ip vsample 0 th_load
xload_qp ck_qp vsample 0 th_load
xload_in ck_in vsample 0 th_load
xload_qn ck_qn vsample 0 th_load

* wire estimates on the nets this bench wires
cwire_vtp vtp 0 10f
cwire_vtn vtn 0 10f
cwire_div_p div_p 0 5f
cwire_div_n div_n 0 5f
cwire_div_mp div_mp 0 5f
cwire_div_mn div_mn 0 5f
cwire_ck_i0 ck_i0 0 5f
cwire_ck_i1 ck_i1 0 5f
cwire_ck_i2 ck_i2 0 5f
cwire_ck_i3 ck_i3 0 5f
cwire_ck_ip ck_ip 0 20f
cwire_ck_qp ck_qp 0 20f
cwire_ck_in ck_in 0 20f
cwire_ck_qn ck_qn 0 20f
cwire_ib_cml ib_cml 0 5f
cwire_ib_cmlq ib_cmlq 0 5f
cwire_icp_ref icp_ref 0 5f
cwire_vcm vcm 0 5f
cwire_vgn vgn 0 5f
cwire_vgp vgp 0 5f
cwire_vpl vpl 0 5f
cwire_vcal_p vcal_p 0 5f
cwire_vcal_n vcal_n 0 5f
"""


def kick(levels):
    """Start from a differential kick on I, with every varactor coupling cap already at its running charge."""
    # Keep the kick to tens of mV. The operating point under .ic drives (v(ip) - v(in)) / 4.4 ohm through
    # the coil, and a kick of a few hundred mV rings the tank far past the rails and stalls the time step.
    # The gate bias resistors and coupling caps settle over about 12 ns, so the tanks start at their
    # running mean and the varactor gates at their references, or the tuning would drift through the run.
    # The operating point under .ic puts 2 kick / series loss through the coil, so the kick is set
    # to start the I tank at its running amplitude.
    mean, kick_i = levels["mean"], levels["kick"]
    lines = [f".ic v(ip)={mean + kick_i:.4f} v(in)={mean - kick_i:.4f} v(qp)={mean:.4f} v(qn)={mean:.4f}"]
    for core, shift in (("xcore_i", kick_i), ("xcore_q", 0.0)):
        lines.append(f".ic v(xq.{core}.gnp)={levels['vgn'] + shift:.4f} v(xq.{core}.gnn)={levels['vgn'] - shift:.4f} "
                     f"v(xq.{core}.gpp)={levels['vgp'] + shift:.4f} v(xq.{core}.gpn)={levels['vgp'] - shift:.4f}")
    return "\n".join(lines)


def running_levels(vdd, coil_q):
    """Running mean and amplitude of the tanks at a middle code, and the varactor gate references at DC."""
    # The references come from the operating point: during a start the gate resistors pull them away.
    start_stop = 2 * STOP
    body = "\n".join([circuit(vdd), f".ic v(ip)={TANK_MEAN + KICK} v(in)={TANK_MEAN - KICK} v(qp)={TANK_MEAN} v(qn)={TANK_MEAN}",
                      OPTIONS, sim.CONTROL,
                      *code_lines(8, vdd), "op", "let vgn_dc = v(vgn)", "let vgp_dc = v(vgp)", "echo vgn_dc $&vgn_dc", "echo vgp_dc $&vgp_dc", "destroy all",
                      f"tran {TSTEP} {start_stop} 0 {TSTEP}", "wrdata start.txt v(ip) v(in) v(qp) v(qn)", ".endc"])
    log = sim.run("osc_start", body, includes=LEVELS)
    levels = {name: sim.echoed(log, f"{name}_dc", "osc_start") for name in ("vgn", "vgp")}
    waves = sim.read_wrdata(sim.folder() / "start.txt")
    time = waves["time"]
    try:
        amplitude = min(measure.steady_amplitude(time, waves[node], start_stop / 2, start_stop, minimum=MIN_AMPLITUDE)
                        for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)"))
        levels["mean"] = float(np.mean([measure.time_average(time, waves[node], start_stop / 2, start_stop)
                                        for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)")]))
    except ValueError as error:
        raise sim.SimulationError(f"code 8 does not oscillate steadily from its first start ({error})") from None
    levels["kick"] = amplitude * sim.COIL_SERIES / coil_q / sim.COIL_REACTANCE
    print(f"  tank mean {levels['mean']:.3f} V, amplitude {amplitude:.3f} V, vgn {levels['vgn']:.3f} V, "
          f"vgp {levels['vgp']:.3f} V, kick {levels['kick'] * 1e3:.1f} mV", flush=True)
    return levels


def code_lines(code, vdd):
    return [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def sweep(name, cases, vdd, levels, stop=READ_STOP, drift_limit=None, start=None):
    """Run one transient per case (label, code, vd, vcm shift, supply shift) and measure each steady tank.

    Each case is measured from START, or over the second half of its run. A case whose tanks are
    still settling, or whose frequency drifts by more than DRIFT_LIMIT ppm between the halves of its
    window where a limit is given, is run once more to RETRY_STOP and measured over its last READ_STOP;
    a case that is not settled then fails the bench, and so does any case of a run longer than
    READ_STOP.
    """
    nodes = list(dict.fromkeys(name for pair in BANK_NODES for name in pair)) + list(COUPLE_GATES)
    probes = " ".join(f"v({node})" for node in nodes)
    control = [f"save v(ip) v(in) v(qp) v(qn) vosc#branch {probes}"]
    for label, code, vd, shift, supply in cases:
        vcm = vdd / 2 + shift
        control += [f"echo case {label}"]
        control += code_lines(code, vdd + supply)
        control += [f"alter vsup dc = {vdd + supply:.6f}", f"alter vosc dc = {vdd + supply:.6f}"]
        control += [f"alter vctl_p dc = {vcm + vd / 2:.6f}", f"alter vctl_n dc = {vcm - vd / 2:.6f}"]
        control += [f"tran {TSTEP} {stop} 0 {TSTEP}", f"wrdata {label}.txt v(ip) v(in) v(qp) v(qn) i(vosc) {probes}", "destroy all"]
    body = "\n".join([circuit(vdd), kick(levels), OPTIONS,
                      sim.CONTROL, *control, ".endc"])
    sim.run(name, body, includes=LEVELS)

    # Measure each case over the second half of its run, once its tanks are steady
    settle = stop / 2 if start is None else start
    results = {}
    settling = []
    for case in cases:
        label, code, vd, shift, supply = case
        waves = sim.read_wrdata(sim.folder() / f"{label}.txt")
        time = waves["time"]
        try:
            amplitude = min(measure.steady_amplitude(time, waves[node], settle, stop, minimum=MIN_AMPLITUDE)
                            for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)"))
        except ValueError as error:
            if stop > READ_STOP:
                raise sim.SimulationError(f"{label}: the tanks are not oscillating steadily ({error})") from None
            print(f"  {label}: still settling at {stop * 1e9:.1f} ns ({error})", flush=True)
            settling.append(case)
            continue
        try:
            frequency = measure.frequency(time, waves["v(ip)"] - waves["v(in)"], 0.0, after=settle)
            drift = measure.frequency_drift(time, waves["v(ip)"] - waves["v(in)"], 0.0, settle, stop)[2]
            power = -measure.time_average(time, waves["i(vosc)"], settle, stop) * (vdd + supply)
            vdg = max(measure.largest_difference(time, waves[f"v({node})"], waves[f"v({gate})"], settle, stop)
                      for node, gate in BANK_NODES)
            gates = waves[f"v({COUPLE_GATES[0]})"] - waves[f"v({COUPLE_GATES[1]})"]
            lag = measure.phase_lag(time, waves["v(qp)"] - waves["v(qn)"], gates, frequency, settle, stop)
        except ValueError as error:
            raise sim.SimulationError(f"{label}: {error}") from None

        # Refuse a frequency that still moves
        if drift_limit is not None and abs(drift) > drift_limit:
            if stop > READ_STOP:
                raise sim.SimulationError(f"{label}: the frequency still drifts by {drift:+.0f} ppm between the halves of "
                                          f"{settle * 1e9:.1f} to {stop * 1e9:.1f} ns, against {drift_limit:g} ppm")
            print(f"  {label}: still drifting at {stop * 1e9:.1f} ns ({drift:+.0f} ppm)", flush=True)
            settling.append(case)
            continue
        results[label] = {"frequency": frequency, "power": power, "amplitude": amplitude, "vdg": vdg, "lag": lag, "drift": drift}
        print(f"  {label}: {frequency / 1e9:.4f} GHz, drift {drift:+.0f} ppm, {amplitude:.3f} V peak a node, "
              f"{power * 1e3:.2f} mW", flush=True)
    if settling:
        results.update(sweep(f"{name}_long", settling, vdd, levels, stop=RETRY_STOP, drift_limit=drift_limit,
                             start=RETRY_STOP - READ_STOP))
    return results


def startup(vdd):
    """Start-up gain of the I core at code 0: its pairs' gm against the loss of its tank, from .op and .ac."""
    bits = "\n".join(f"vb{bit} b{bit} 0 0" for bit in range(4))
    text = circuit(vdd).replace("vb3 b3 0 0\nvb2 b2 0 0\nvb1 b1 0 0\nvb0 b0 0 0", bits)
    devices = {"gm_n": "@m.xq.xcore_i.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]",
               "gm_p": "@m.xq.xcore_i.xm4.msky130_fd_pr__pfet_01v8_lvt[gm]"}
    # Short the Q tank for the signal so that the coupling does not feed the I tank back through it.
    body = f"""{text}
iinj in ip dc 0 ac 1
cquiet qp qn 1u
{sim.CONTROL}
op
let gm_n = {devices["gm_n"]}
let gm_p = {devices["gm_p"]}
echo gm_n $&gm_n
echo gm_p $&gm_p
ac lin 801 2.5e9 5.5e9
let conductance = real(1 / (v(ip) - v(in)))
let susceptance = imag(1 / (v(ip) - v(in)))
wrdata startup.txt conductance susceptance
.endc
"""
    log = sim.run("osc_startup", body, includes=LEVELS)
    gm = {name: sim.echoed(log, name, "osc_startup") for name in devices}
    waves = sim.read_wrdata(sim.folder() / "startup.txt")
    try:
        gain, resonance = measure.startup_gain(gm["gm_n"], gm["gm_p"], waves["frequency"], waves["conductance"], waves["susceptance"])
    except ValueError as error:
        raise sim.SimulationError(f"start-up gain: {error}") from None
    print(f"  code 0: gm {gm['gm_n'] * 1e3:.2f} mS (n), {gm['gm_p'] * 1e3:.2f} mS (p), resonance {resonance / 1e9:.4f} GHz", flush=True)
    return gain


def tank_difference(vdd, code):
    """Resonance of the I tank minus that of the Q tank, cores off, from the phase of each tank's impedance."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    text = circuit(vdd).replace("vb3 b3 0 0\nvb2 b2 0 0\nvb1 b1 0 0\nvb0 b0 0 0", bits)
    text = text.replace("b3 b2 b1 b0 0 ib_cmlq", "b3 b2 b1 b0 vdd ib_cmlq")
    body = f"""{text}
* hold the idle tanks at their running mean
vmean mean 0 {TANK_MEAN}
rmean_ip ip mean 100k
rmean_in in mean 100k
rmean_qp qp mean 100k
rmean_qn qn mean 100k
iinj_i in ip dc 0 ac 1m
iinj_q qn qp dc 0 ac 0
{sim.CONTROL}
ac lin 2001 3e9 5e9
let phase_i = ph(v(ip)-v(in))
wrdata tank_i.txt phase_i
alter @iinj_i[acmag] = 0
alter @iinj_q[acmag] = 1m
ac lin 2001 3e9 5e9
let phase_q = ph(v(qp)-v(qn))
wrdata tank_q.txt phase_q
.endc
"""
    sim.run("osc_tanks", body, includes=LEVELS)

    # Take each resonance where the impedance phase falls through zero
    resonance = []
    for side in ("i", "q"):
        waves = sim.read_wrdata(sim.folder() / f"tank_{side}.txt")
        try:
            resonance.append(measure.crossings(waves["frequency"], waves[f"phase_{side}"], 0.0, "fall")[0])
        except ValueError as error:
            raise sim.SimulationError(f"{side} tank has no resonance between 3 and 5 GHz ({error})") from None
    print(f"  tank resonance I {resonance[0] / 1e9:.4f} GHz, Q {resonance[1] / 1e9:.4f} GHz", flush=True)
    return resonance[0] - resonance[1]


def supply_pushing(vdd, code, levels, centre):
    """Pushing at CODE from the core's supply alone and from the bias cell's supply alone, against the
    frequency CENTRE of the unstepped run, and the varactor references with their shift per volt of vdd."""
    # Read the references and vcm at two operating points of the bias cell's supply
    control = code_lines(code, vdd)
    for index, supply in enumerate((0.0, STEP_VDD)):
        control += [f"alter vsup dc = {vdd + supply:.6f}", "op"]
        for name in ("vgn", "vgp", "vcm"):
            control += [f"let {name}_{index} = v({name})", f"echo {name}_{index} $&{name}_{index}"]
    log = sim.run("osc_refs", "\n".join([circuit(vdd), sim.CONTROL, *control, ".endc"]), includes=LEVELS)
    points = {(name, index): sim.echoed(log, f"{name}_{index}", "osc_refs") for name in ("vgn", "vgp", "vcm") for index in (0, 1)}
    shift = {name: measure.slope(0.0, points[name, 0], STEP_VDD, points[name, 1]) for name in ("vgn", "vgp", "vcm")}
    print(f"  vgn {points['vgn', 0]:.3f} V ({shift['vgn']:.3f} V/V), vgp {points['vgp', 0]:.3f} V ({shift['vgp']:.3f} V/V), "
          f"vcm {points['vcm', 0]:.3f} V ({shift['vcm']:.3f} V/V)", flush=True)

    # Preset the varactor gates at the references of each run's own bias supply, since through their
    # 12 ns settling the gates would otherwise hold the unstepped references for the whole run.
    stepped = dict(levels, vgn=levels["vgn"] + points["vgn", 1] - points["vgn", 0],
                   vgp=levels["vgp"] + points["vgp", 1] - points["vgp", 0])

    # Step both supplies as the total, then the core's supply with vsup and vcm held, then vsup with
    # vcm following the bias cell's
    both = sweep("osc_push", [("push", code, 0.0, STEP_VDD / 2, STEP_VDD)], vdd, stepped)
    # (label, vsup, vosc, vcm, presets)
    cases = [("push_core", vdd, vdd + STEP_VDD, vdd / 2, levels),
             ("push_ref", vdd + STEP_VDD, vdd, vdd / 2 + points["vcm", 1] - points["vcm", 0], stepped)]
    frequency = {}
    for stop in (STOP, 2 * STOP):
        settling = []
        for case in cases:
            label, supply, core, vcm, presets = case
            control = ["save v(ip) v(in) v(qp) v(qn)", *code_lines(code, supply), f"alter vsup dc = {supply:.6f}",
                       f"alter vosc dc = {core:.6f}", f"alter vctl_p dc = {vcm:.6f}", f"alter vctl_n dc = {vcm:.6f}",
                       f"tran {TSTEP} {stop} 0 {TSTEP}", f"wrdata {label}.txt v(ip) v(in) v(qp) v(qn)"]
            name = f"osc_{label}" if stop == STOP else f"osc_{label}_long"
            sim.run(name, "\n".join([circuit(vdd), kick(presets), OPTIONS, sim.CONTROL, *control, ".endc"]),
                    includes=LEVELS)

            # Time the case over the second half of its run, once its tanks are steady
            waves = sim.read_wrdata(sim.folder() / f"{label}.txt")
            time = waves["time"]
            if time[-1] < stop - 1e-12:
                raise sim.SimulationError(f"{name} stopped at {time[-1] * 1e9:.2f} ns")
            try:
                amplitude = min(measure.steady_amplitude(time, waves[node], stop / 2, stop, minimum=MIN_AMPLITUDE)
                                for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)"))
            except ValueError as error:
                if stop > STOP:
                    raise sim.SimulationError(f"{label}: the tanks are not oscillating steadily ({error})") from None
                print(f"  {label}: still settling at {stop * 1e9:.1f} ns ({error})", flush=True)
                settling.append(case)
                continue
            try:
                frequency[label] = measure.frequency(time, waves["v(ip)"] - waves["v(in)"], 0.0, after=stop / 2)
            except ValueError as error:
                raise sim.SimulationError(f"{label}: {error}") from None
            print(f"  {label}: {frequency[label] / 1e9:.4f} GHz, {amplitude:.3f} V peak a node", flush=True)
        cases = settling
        if not cases:
            break

    return {"total": measure.slope(0.0, centre, STEP_VDD, both["push"]["frequency"]),
            "core": measure.slope(0.0, centre, STEP_VDD, frequency["push_core"]),
            "ref": measure.slope(0.0, centre, STEP_VDD, frequency["push_ref"]),
            "vgn": points["vgn", 0], "vgp": points["vgp", 0], "vgn_shift": shift["vgn"], "vgp_shift": shift["vgp"],
            "results": list(both.values())}


def wake(vdd, code, stop=WAKE_STOP):
    """Frequency of the QVCO at CODE and vd = 0 after its power switch closes on the standby operating point.

    Returns the final frequency (the mean over the run's last quarter), the tail's time constant and the
    instant it last leaves 10 ppm, the error against the final frequency at each of WAKE_READS, and the
    frequency of every cycle with the time of its middle from the switch's closing. A tail whose third
    quarter still differs from its last is run once more for twice as long.
    """
    text = circuit(vdd)
    switch = "b3 b2 b1 b0 0 ib_cmlq"
    if text.count(switch) != 1:
        raise sim.SimulationError(f"the oscillator deck holds '{switch}' {text.count(switch)} times, once is needed")
    text = text.replace(switch, "b3 b2 b1 b0 sw_b ib_cmlq")

    # The deck starts from its operating point, which holds a balanced tank still, so a short current
    # pulse on the I tank stands in for the noise that starts it.
    name = "osc_wake" if stop == WAKE_STOP else "osc_wake_long"
    close = WAKE_CLOSE
    run_stop = close + stop
    body = "\n".join([text,
                      "* power switch through a logic output's resistance, and a kick",
                      f"vsw sw_drive 0 pwl(0 {vdd} {close} {vdd} {close + WAKE_EDGE} 0)",
                      "rsw sw_drive sw_b 1k",
                      "cwire_sw_b sw_b 0 5f",
                      f"ikick in ip pulse(0 {WAKE_KICK} {close + 0.5e-9} 20p 20p 50p)",
                      OPTIONS, sim.CONTROL, *code_lines(code, vdd),
                      "save v(ip) v(in) v(qp) v(qn)",
                      f"tran {WAKE_STEP} {run_stop} 0 {WAKE_STEP}",
                      f"wrdata {name}.txt v(ip) v(in) v(qp) v(qn)", ".endc"])
    waves = sim.transient(name, body, run_stop, includes=LEVELS)
    time = waves["time"] - close

    # Refuse a tank that has not started, or that still grows or decays
    try:
        for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)"):
            measure.steady_amplitude(time, waves[node], *WAKE_STEADY, minimum=MIN_AMPLITUDE)
        amplitude = min(measure.steady_amplitude(time, waves[node], WAKE_STEADY[0], stop, minimum=MIN_AMPLITUDE)
                        for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)"))
        middles, frequencies = measure.cycle_frequency(measure.crossings(time, waves["v(ip)"] - waves["v(in)"], 0.0, "rise", after=0.0))
    except ValueError as error:
        raise sim.SimulationError(f"{name}: the oscillator did not start steadily ({error})") from None

    # Take the final frequency from the run's last quarter, once the third quarter agrees with it
    last = middles >= 0.75 * stop
    third = (middles >= 0.5 * stop) & ~last
    if np.count_nonzero(third) < WAKE_TAIL_CYCLES or np.count_nonzero(last) < WAKE_TAIL_CYCLES:
        raise sim.SimulationError(f"{name}: too few cycles in the run's last two quarters")
    final = float(np.mean(frequencies[last]))
    shift = 1e6 * (float(np.mean(frequencies[third])) / final - 1)
    errors = [1e6 * (measure.mean_near(middles, frequencies, instant, WAKE_READ_HALF) / final - 1)
              for instant in WAKE_READS]
    allowed = max(WAKE_SHIFT_PPM, WAKE_SHIFT_SHARE * abs(errors[-1]))
    print(f"  wake at code {code}: {final / 1e9:.6f} GHz over {0.75 * stop * 1e9:.0f} to {stop * 1e9:.0f} ns, "
          f"{shift:+.1f} ppm over the quarter before, amplitude {amplitude:.3f} V", flush=True)
    if abs(shift) > allowed:
        if stop > WAKE_STOP:
            raise sim.SimulationError(f"{name}: the tail has not settled, its third quarter lies {shift:+.1f} ppm "
                                      f"from its last against {allowed:.1f} ppm")
        print(f"  wake: the tail has not settled ({shift:+.1f} ppm against {allowed:.1f} ppm)", flush=True)
        return wake(vdd, code, 2 * stop)

    # Time the tail from the instants it last leaves 100 ppm and 10 ppm, on the frequency smoothed over 4 ns
    grid = np.arange(WAKE_SMOOTH, middles[-1] - WAKE_SMOOTH, WAKE_SMOOTH / 2)
    smooth = np.array([measure.mean_near(middles, frequencies, instant, WAKE_SMOOTH) for instant in grid]) / final
    try:
        tail = measure.tail_time_constant(grid, smooth, 1.0, WAKE_BANDS[0], WAKE_BANDS[1], grid[0])
    except ValueError as error:
        raise sim.SimulationError(f"{name}: the tail has no time constant ({error})") from None
    print(f"  wake: leaves 100 ppm at {(grid[0] + tail['outer']) * 1e9:.1f} ns and 10 ppm at "
          f"{(grid[0] + tail['inner']) * 1e9:.1f} ns, tau {tail['tau'] * 1e9:.1f} ns", flush=True)
    for instant, error in zip(WAKE_READS, errors):
        print(f"  wake: {error:+.0f} ppm at {instant * 1e9:.0f} ns", flush=True)
    return {"final": final, "tau": tail["tau"], "settle": grid[0] + tail["inner"], "errors": errors,
            "times": middles, "frequencies": frequencies}


def plot(table, path, name):
    """Frequency against vd for every code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for code in CODES:
        axes.plot(SWEEP_VD, [table[code][vd] / 1e9 for vd in SWEEP_VD], color="black", linewidth=0.8)
        axes.annotate(str(code), (SWEEP_VD[-1], table[code][SWEEP_VD[-1]] / 1e9), fontsize=7,
                      xytext=(3, 0), textcoords="offset points", va="center")
    for limit in (3.9, 4.1):
        axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vd = vtp - vtn (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"QVCO tuning by band code, schematic, {name} corner", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]

    # Find the running levels, then sweep every band code across the tuning range
    levels = running_levels(vdd, corner["coil_q"])
    print(f"band sweep at {corner['name']}, coil Q {corner['coil_q']:g}", flush=True)
    cases = [(f"code{code}_vd{index}", code, vd, 0.0, 0.0) for code in CODES for index, vd in enumerate(SWEEP_VD)]
    results = sweep("osc_bands", cases, vdd, levels, drift_limit=DRIFT_PPM)
    table = {code: {vd: results[f"code{code}_vd{index}"]["frequency"] for index, vd in enumerate(SWEEP_VD)} for code in CODES}
    drift = max(abs(value["drift"]) for value in results.values())
    print(f"  largest drift of a band code between its windows {drift:.0f} ppm", flush=True)
    try:
        band_figures = measure.tuning_figures(table, EDGE_VD[0], EDGE_VD[1])
    except ValueError as error:
        raise sim.SimulationError(str(error)) from None

    # Run the codes at row 1's ends for five bias time constants
    low_code = min(CODES, key=lambda code: table[code][EDGE_VD[1]])
    high_code = max(CODES, key=lambda code: table[code][EDGE_VD[0]])
    print(f"band ends after {END_STOP * 1e9:.0f} ns", flush=True)
    ends = sweep("osc_ends", [("end_low", low_code, EDGE_VD[1], 0.0, 0.0), ("end_high", high_code, EDGE_VD[0], 0.0, 0.0)],
                 vdd, levels, stop=END_STOP, drift_limit=DRIFT_PPM, start=END_START)
    f_low, f_high = ends["end_low"]["frequency"], ends["end_high"]["frequency"]
    for label, code, vd, settled in (("low", low_code, EDGE_VD[1], f_low), ("high", high_code, EDGE_VD[0], f_high)):
        print(f"  {label} end, code {code} at vd {vd:+.1f} V: {settled / 1e9:.4f} GHz, "
              f"{(table[code][vd] - settled) / settled * 1e6:+.0f} ppm from its {READ_STOP * 1e9:.0f} ns read", flush=True)
    try:
        margin_low, margin_high = measure.band_margins(f_low, f_high, *BAND)
    except ValueError as error:
        raise sim.SimulationError(str(error)) from None

    # Gain, common-mode gain and pushing at the band closest to 4 GHz
    band = min(CODES, key=lambda code: abs(np.mean(list(table[code].values())) - 4e9))
    print(f"gain at code {band}", flush=True)
    cases = [(f"kvco{index}{side}", band, vd + sign * STEP_VD, 0.0, 0.0)
             for index, vd in enumerate(KVCO_POINTS) for side, sign in (("m", -1), ("p", 1))]
    cases += [("centre", band, 0.0, 0.0, 0.0), ("kcm", band, 0.0, STEP_VCM, 0.0)]
    gain = sweep("osc_gain", cases, vdd, levels)
    frequency = {label: value["frequency"] for label, value in gain.items()}
    kvco = [-measure.slope(vd - STEP_VD, frequency[f"kvco{index}m"], vd + STEP_VD, frequency[f"kvco{index}p"])
            for index, vd in enumerate(KVCO_POINTS)]
    kcm = measure.slope(0.0, frequency["centre"], STEP_VCM, frequency["kcm"])
    print(f"pushing at code {band}", flush=True)
    split = supply_pushing(vdd, band, levels, frequency["centre"])
    pushing = split["total"]
    power = gain["centre"]["power"]
    lag = gain["centre"]["lag"]
    print(f"  coupling gates lag the Q tank by {lag:.1f} deg at code {band}", flush=True)
    everything = list(results.values()) + list(gain.values()) + split["results"]
    amplitude = min(value["amplitude"] for value in everything)
    vdg = max(value["vdg"] for value in everything)

    # Wake from standby at the band closest to 4 GHz
    print(f"wake from standby at code {band}", flush=True)
    woken = wake(vdd, band)

    # Start-up gain and I and Q tank mismatch
    print("start-up gain at code 0", flush=True)
    startup_gain = startup(vdd)
    iq_diff = tank_difference(vdd, band)

    plot(table, sim.folder() / "tuning.png", corner["name"])

    print("figures from the schematic", flush=True)
    sim.figure("f_low_ghz", f_low / 1e9)
    sim.figure("f_high_ghz", f_high / 1e9)
    sim.figure("overlap_mhz", band_figures["overlap"] / 1e6)
    sim.figure("margin_low_pct", margin_low)
    sim.figure("margin_high_pct", margin_high)
    sim.figure("band_drift_ppm", drift)
    sim.figure("range_steps_min", band_figures["range_steps_min"])
    sim.figure("amp_min_v", amplitude)
    sim.figure("coil_q", corner["coil_q"])
    sim.figure("band_code", band)
    sim.figure("kvco_m04_mhz_v", kvco[0] / 1e6)
    sim.figure("kvco_0_mhz_v", kvco[1] / 1e6)
    sim.figure("kvco_p04_mhz_v", kvco[2] / 1e6)
    sim.figure("kcm_mhz_v", kcm / 1e6)
    sim.figure("pushing_mhz_v", pushing / 1e6)
    sim.figure("pushing_core_mhz_v", split["core"] / 1e6)
    sim.figure("pushing_ref_mhz_v", split["ref"] / 1e6)
    sim.figure("vgn_v", split["vgn"])
    sim.figure("vgp_v", split["vgp"])
    sim.figure("vgn_push_v_v", split["vgn_shift"])
    sim.figure("vgp_push_v_v", split["vgp_shift"])
    sim.figure("bank_vdg_max_v", vdg)
    sim.figure("startup_gain", startup_gain)
    sim.figure("couple_lag_deg", lag)
    sim.figure("iq_diff_mhz", iq_diff / 1e6)
    sim.figure("qvco_mw", power * 1e3)
    sim.figure("wake_ppm_10ns", woken["errors"][0])
    sim.figure("wake_ppm_100ns", woken["errors"][1])
    sim.figure("wake_tau_ns", woken["tau"] * 1e9)
    sim.figure("wake_settle_ns", woken["settle"] * 1e9)
    sim.figure("wake_final_ghz", woken["final"] / 1e9)


if __name__ == "__main__":
    sim.main(bench)
