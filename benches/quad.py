#!/usr/bin/env python3
"""Quadrature bench at the track-and-hold gates"""

import re

import numpy as np

import measure
import sim

TARGET = 4e9
BAND_STEP = 47e6
FIRST_CODE = 8
CODES = 16
INDUCTANCE = 2.45e-9
TANK_MEAN = 0.8
MEAN_GUESS = 0.65
KICK = 0.05
# The error needs 200 steps a cycle; the probe and the kicks give a frequency and an order, for which 50 do
STEP = 1.25e-12
ORDER_STEP = 5e-12
PROBE_STOP = 3.5e-9
PROBE_WINDOW = 1.5e-9
KICK_STOP = 4.25e-9
ORDER_WINDOW = 2.25e-9
ORDER_CYCLES = 5
CYCLES = 16
WINDOW = 5e-9
MIN_AMPLITUDE = 0.3
FORCE_END = 2.5e-9
FORCE_RAMP = 0.5e-9
FORCE_CURRENT = 10e-3
FORCE_OFFSET = 10.0
REVERSE_STOP = 16.5e-9
SETTLED_DEG = 0.5
COIL_LINE = "xcoil_q qp qn coil_pi"
COIL_DEVICE = "xq.xcoil_q"
COIL_PARAMETERS = {"l": "inductance", "r": "resistance", "c": "capacitance"}
# Same-sign cases of the Q coil's inductance and Q scales, since the two shares of the error add when
# their signs match (design review, W9)
COIL_CASES = {"plus": (1.002, 1.02), "minus": (0.998, 0.98)}
# Each term alone, at the nominal sample, for the error per 0.1 % of inductance and per 1 % of Q
COIL_TERMS = {"inductance": (1.002, 1.0), "q": (1.0, 0.98)}
INDUCTANCE_UNIT = 0.001
Q_UNIT = 0.01
# The coil cases continue the reverse run from its settled state, each for COIL_SEGMENT after the one
# before, with the Q coil altered at each stop. At ss a case's gate spacings then move by 0.02 to 0.03 deg
# across its window, where a kick on I+ needed 14 ns for each case and still read about 0.1 deg low while
# the varactor gate bias settled.
COIL_SEGMENT = 10e-9
COIL_SETTLED_DEG = 0.05
PHASES = ("ip", "qp", "in", "qn")
BIAS_NETS = ("ib_cml", "ib_cmlq", "icp_ref", "vcm", "vcal_p", "vcal_n", "vgn", "vgp", "vpl")


def supplies(vdd):
    """Supplies and the bias cell, with the wire estimates of its outputs."""
    wires = "\n".join(f"cwire_{net} {net} 0 5f" for net in BIAS_NETS)
    return f"""
* supplies and bias
vsup vdd 0 {vdd}
xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias
xpump_ref icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
{wires}
"""


def code_sources(code, vdd):
    return "\n".join(f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))


def circuit(vdd, code):
    """QVCO with both dividers, four buffers and their switch loads."""
    buffers = "\n".join(f"xbuf_{phase} {phase} gate_{phase} vdd vdd_buf 0 clk_buf\n"
                        f"xload_{phase} gate_{phase} vsample 0 th_load\n"
                        f"cwire_gate_{phase} gate_{phase} 0 20f" for phase in PHASES)
    return f"""{supplies(vdd)}
vosc vdd_osc 0 {vdd}
vbuf vdd_buf 0 {vdd}
vsample vsample 0 0.6

* control voltages at vd = 0 through the filter's shunt capacitors
rctl_p vcm vtp 1k
rctl_n vcm vtn 1k
cctl_p vtp 0 0.6p
cctl_n vtn 0 0.6p
cwire_vtp vtp 0 10f
cwire_vtn vtn 0 10f

* band code
{code_sources(code, vdd)}

* oscillator, main divider and converters
* The phase select and counter are left off: they sit behind the converters, whose outputs carry the
* same 5 fF wire estimates as the replica's inside the oscillator.
xq ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 0 ib_cmlq ck_q3 ck_q2 ck_q1 ck_q0 vdd_osc 0 qvco
xdiv ip in div_p div_n div_mp div_mn ib_cml vdd vdd 0 div2_cml
xconv div_p div_n ck_i0 ck_i2 vdd 0 cml2cmos
xconv_m div_mp div_mn ck_i3 ck_i1 vdd 0 cml2cmos
cwire_div_p div_p 0 5f
cwire_div_n div_n 0 5f
cwire_div_mp div_mp 0 5f
cwire_div_mn div_mn 0 5f
cwire_ck_i0 ck_i0 0 5f
cwire_ck_i1 ck_i1 0 5f
cwire_ck_i2 ck_i2 0 5f
cwire_ck_i3 ck_i3 0 5f

* buffers and track-and-hold switches
{buffers}
"""


def bank_capacitance(vdd):
    """Differential capacitance that one bank adds at each code, from an AC run at TARGET."""
    lines = [supplies(vdd), code_sources(0, vdd),
             "* tank terminals held at the tank mean, driven differentially",
             f"vtank_p tank_p 0 dc {TANK_MEAN} ac 0.5",
             f"vtank_n tank_n 0 dc {TANK_MEAN} ac 0.5 180",
             "xbank tank_p tank_n b3 b2 b1 b0 vpl vdd 0 cap_bank",
             sim.CONTROL, "op", "let vgn_dc = v(vgn)", "let vgp_dc = v(vgp)",
             "echo vgn_dc $&vgn_dc", "echo vgp_dc $&vgp_dc"]
    for code in range(CODES):
        lines += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"ac lin 1 {TARGET} {TARGET}", f"let bank_{code} = -imag(i(vtank_p))", f"print bank_{code}"]
    lines.append(".endc")
    log = sim.run("quad_bank", "\n".join(lines))

    # Read the current drawn by the plus terminal at each code
    capacitances = []
    for code in range(CODES):
        found = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith(f"bank_{code} =")]
        if len(found) != 1:
            raise sim.SimulationError(f"quad_bank: no current printed for code {code}")
        try:
            node = measure.node_capacitance(TARGET, float(found[0].split()[0].rstrip(",")), 0.5)
        except ValueError as error:
            raise sim.SimulationError(f"quad_bank: code {code}: {error}") from None
        capacitances.append(node / 2)
    print("  bank capacitance " + " ".join(f"{value * 1e15:.1f}" for value in capacitances) + " fF by code", flush=True)

    # Read the varactor gate references, which carry no DC current into the gates
    references = {}
    for name in ("vgn", "vgp"):
        found = [line.split()[1] for line in log.splitlines() if line.startswith(f"{name}_dc ")]
        if len(found) != 1:
            raise sim.SimulationError(f"quad_bank: no operating point printed for {name}")
        references[name] = float(found[0])
    print(f"  gate references vgn {references['vgn']:.3f} V, vgp {references['vgp']:.3f} V", flush=True)
    return np.array(capacitances), references


def run_start(name, vdd, code, stop, step, window, cycles, initial="", force="", coils=None):
    """Run one start and return its quadrature at the gates over its last WINDOW, its frequency and powers.

    COILS (name: scales of the Q coil's inductance and Q) continues the run after STOP with each case in
    turn for COIL_SEGMENT, and the result then holds each case's own under "coils".
    """
    coils = coils or {}
    elements = q_coil_elements() if coils else []
    before, after = coil_control(coils, elements, stop) if coils else ([], [])
    final = stop + len(coils) * COIL_SEGMENT
    body = "\n".join([circuit(vdd, code), coil_references(coils), initial, force, ".options method=trap", sim.CONTROL,
                      "save " + " ".join(f"v({phase}) v(gate_{phase})" for phase in PHASES) + " vosc#branch vbuf#branch",
                      *before, f"tran {step} {final} 0 {step}", *after,
                      f"wrdata {name}.txt " + " ".join(f"v({phase}) v(gate_{phase})" for phase in PHASES) + " i(vosc) i(vbuf)",
                      ".endc"])
    waves = sim.transient(name, body, final, includes=["spice/coil_pi.spice", "spice/qvco.spice", "spice/th_load.spice"])
    if coils:
        try:
            check_coil_log(sim.folder().joinpath(f"{name}.log").read_text(), coils, elements)
        except ValueError as error:
            raise sim.SimulationError(f"{name}: {error}") from None

    result = judge(name, waves, vdd, stop, window, cycles, forced=bool(force))
    if coils:
        result["coils"] = {case: judge(f"quad_coil_{case}", waves, vdd, stop + (index + 1) * COIL_SEGMENT, window, cycles,
                                       settled_deg=COIL_SETTLED_DEG)
                           for index, case in enumerate(coils)}
    return result


def judge(name, waves, vdd, stop, window, cycles, forced=False, settled_deg=None):
    """Quadrature at the gates over the WINDOW that ends at STOP, its frequency and powers."""
    # Keep the run up to the first sample at or past STOP, where a stop for the next coil case came
    last = int(np.searchsorted(waves["time"], stop))
    waves = {key: values[:last + 1] for key, values in waves.items()}
    time = waves["time"]
    start = stop - window

    # Refuse a tank that is not oscillating steadily
    try:
        amplitudes = [measure.steady_amplitude(time, waves[f"v({plus})"] - waves[f"v({minus})"], start, stop,
                                               minimum=MIN_AMPLITUDE) for plus, minus in (("ip", "in"), ("qp", "qn"))]
        frequency = measure.frequency(time, waves["v(ip)"] - waves["v(in)"], 0.0, after=start)
    except ValueError as error:
        raise sim.SimulationError(f"{name}: {error}") from None

    result = spacing(name, waves, vdd, start, stop, cycles)
    tanks = tank_spacing(name, waves, start, stop, cycles)

    # Check that the forced start really ran with Q leading I
    if forced:
        held = tank_spacing(name, waves, FORCE_END - 2e-9, FORCE_END, 4)
        if held["i_leads_q"]:
            raise sim.SimulationError(f"{name}: the forcing currents did not set Q leading I (lead {held['lead_deg']:.1f} deg)")
        print(f"  {name}: tank lead {held['lead_deg']:.1f} deg while forced", flush=True)

        # Refuse an order that is still turning inside the window
        halves = [tank_spacing(name, waves, begin, end, cycles // 2 - 2)["lead_deg"]
                  for begin, end in ((start, (start + stop) / 2), ((start + stop) / 2, stop))]
        print(f"  {name}: tank lead {halves[0]:.2f} deg in the window's first half, {halves[1]:.2f} deg in its second", flush=True)
        if abs(halves[1] - halves[0]) > SETTLED_DEG:
            raise sim.SimulationError(f"{name}: the tank lead moves from {halves[0]:.2f} to {halves[1]:.2f} deg "
                                      f"across the window, so the reverse start has not settled")

    # Refuse gate spacings that still move inside the window
    if settled_deg is not None:
        count = cycles // 2 - 2
        halves = [spacing(name, waves, vdd, begin, end, count)["spacings"][-count:]
                  for begin, end in ((start, (start + stop) / 2), ((start + stop) / 2, stop))]
        try:
            shift = measure.spacing_shift(*halves)
        except ValueError as error:
            raise sim.SimulationError(f"{name}: {error}") from None
        print(f"  {name}: gate spacings move by at most {shift:.3f} deg from the window's first half to its second", flush=True)
        if shift > settled_deg:
            raise sim.SimulationError(f"{name}: a gate spacing moves by {shift:.3f} deg across the window, more than "
                                      f"{settled_deg} deg, so the start has not settled")

    try:
        result["qvco_w"] = -measure.time_average(time, waves["i(vosc)"], start, stop) * vdd
        result["buf_w"] = -measure.time_average(time, waves["i(vbuf)"], start, stop) * vdd
    except ValueError as error:
        raise sim.SimulationError(f"{name}: {error}") from None
    result["frequency"] = frequency
    result["tank_lead_deg"] = tanks["lead_deg"]
    average = np.mean(result["spacings"][-cycles:], axis=0)
    tank_average = np.mean(tanks["spacings"][-cycles:], axis=0)
    print(f"  {name}: {frequency / 1e9:.4f} GHz, tanks {amplitudes[0]:.3f} and {amplitudes[1]:.3f} V peak; gate spacings "
          + " ".join(f"{value:.2f}" for value in average)
          + f" deg, error {result['err_deg']:.2f} deg, I leads Q {result['i_leads_q']}; tank spacings "
          + " ".join(f"{value:.2f}" for value in tank_average), flush=True)
    return result


def spacing(name, waves, vdd, start, stop, cycles):
    """Quadrature of the falling gate edges between START and STOP."""
    inside = waves["time"] <= stop
    try:
        edges = [measure.crossings(waves["time"][inside], waves[f"v(gate_{phase})"][inside], vdd / 2, "fall", after=start)
                 for phase in PHASES]
        return measure.quadrature(*edges, edge="fall", cycles=cycles)
    except ValueError as error:
        raise sim.SimulationError(f"{name}: {error}") from None


def tank_spacing(name, waves, start, stop, cycles):
    """Quadrature of the differential tank zero crossings between START and STOP, rising edge standing for the + node."""
    inside = waves["time"] <= stop
    time = waves["time"][inside]
    tank_i = (waves["v(ip)"] - waves["v(in)"])[inside]
    tank_q = (waves["v(qp)"] - waves["v(qn)"])[inside]
    try:
        edges = [measure.crossings(time, tank, 0.0, edge, after=start)
                 for edge, tank in (("fall", tank_i), ("fall", tank_q), ("rise", tank_i), ("rise", tank_q))]
        return measure.quadrature(*edges, edge="fall", cycles=cycles)
    except ValueError as error:
        raise sim.SimulationError(f"{name}: {error}") from None


def kick(node, levels):
    """Start with one tank node displaced from the running mean, every varactor coupling cap at its running charge."""
    # The operating point under .ic drives KICK / 4.4 ohm through the coil, so KICK stays small.
    # The gate resistors take about 12 ns to recharge a coupling cap, so the gates start at their references
    # and the tanks at their running mean, or the tuning would drift through the run.
    mean = levels["mean"]
    shift = {phase: KICK if phase == node else 0.0 for phase in PHASES}
    lines = [".ic " + " ".join(f"v({phase})={mean + shift[phase]:.4f}" for phase in PHASES)]
    for core, plus, minus in (("xcore_i", "ip", "in"), ("xcore_q", "qp", "qn")):
        lines.append(f".ic v(xq.{core}.gnp)={levels['vgn'] + shift[plus]:.4f} v(xq.{core}.gnn)={levels['vgn'] + shift[minus]:.4f} "
                     f"v(xq.{core}.gpp)={levels['vgp'] + shift[plus]:.4f} v(xq.{core}.gpn)={levels['vgp'] + shift[minus]:.4f}")
    return "\n".join(lines)


def reverse_force():
    """Currents that hold the tanks in the wrong order (Q leading I) until FORCE_END, then fade out."""
    # Hold Q FORCE_OFFSET short of a full 90 deg lead. From the exact reverse order the escape time grows
    # with how closely mismatch happens to balance it, so the run could not be sized for every seed.
    envelope = f"(time < {FORCE_END} ? 1 : max(0, 1 - (time - {FORCE_END}) / {FORCE_RAMP}))"
    lines = []
    lead = 90 - FORCE_OFFSET
    for phase, shift in (("ip", 0), ("in", 180), ("qp", lead), ("qn", 180 + lead)):
        lines.append(f"bforce_{phase} 0 {phase} i = {FORCE_CURRENT} * sin(2 * pi * {TARGET} * time + {np.radians(shift):.6f}) * {envelope}")
    return "* hold Q leading I, then release\n" + "\n".join(lines)


def coil_elements(model, oscillator):
    """Kind, name and value parameter of each element of coil_pi in the text MODEL, for the Q coil of the
    text OSCILLATOR; a model that does not take the scales, or an element that alter cannot copy, is refused."""
    # Refuse a coil model that does not take the scales, since ngspice ignores an unknown parameter silently
    found = re.search(r"(?ims)^\.subckt[ \t]+coil_pi\b([^\n]*)\n(.*?)^\.ends\b", model)
    if not found:
        raise ValueError("no subcircuit coil_pi")
    declared = {word.split("=")[0].lower() for word in found.group(1).split() if "=" in word}
    if not {"scale_l", "scale_q"} <= declared:
        raise ValueError("coil_pi declares no scale_l and scale_q")

    # Take each element's value parameter
    elements = []
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind not in COIL_PARAMETERS:
            raise ValueError(f"coil_pi holds '{line.strip()}', whose value cannot be copied to the Q coil")
        elements.append((kind, words[0].lower(), COIL_PARAMETERS[kind]))
    if not any(kind == "l" for kind, _, _ in elements):
        raise ValueError("coil_pi holds no inductor")

    # Require the Q coil instance that the alter lines name
    count = sum(1 for line in oscillator.splitlines() if line.split() == COIL_LINE.split())
    if count != 1:
        raise ValueError(f"the oscillator holds the line '{COIL_LINE}' {count} times, once is needed")
    return elements


def q_coil_elements():
    try:
        return coil_elements((sim.ROOT / "spice" / "coil_pi.spice").read_text(), (sim.ROOT / "spice" / "qvco.spice").read_text())
    except (OSError, ValueError) as error:
        raise sim.SimulationError(f"Q coil: {error}") from None


def coil_references(coils):
    """One idle coil for each case, grounded at one end, whose element values the Q coil takes in turn."""
    if not coils:
        return ""
    lines = [f"xcoil_case_{case} coil_case_{case} 0 coil_pi scale_l={scale_l:g} scale_q={scale_q:g}"
             for case, (scale_l, scale_q) in coils.items()]
    return "* reference coils of the coil cases\n" + "\n".join(lines)


def coil_control(coils, elements, start):
    """Control lines before and after the tran line: stop at START and after each case's COIL_SEGMENT, give
    the Q coil the next case's element values and print them beside the reference's."""
    before = [f"stop when time > {start:g}"]
    after = ["echo coil case nominal"]
    after += [f"print @{kind}.{COIL_DEVICE}.{element}[{parameter}]" for kind, element, parameter in elements]
    for index, case in enumerate(coils):
        after.append(f"echo coil case {case}")
        for kind, element, parameter in elements:
            after.append(f"alter @{kind}.{COIL_DEVICE}.{element}[{parameter}] = @{kind}.xcoil_case_{case}.{element}[{parameter}]")
        for kind, element, parameter in elements:
            after.append(f"print @{kind}.{COIL_DEVICE}.{element}[{parameter}] @{kind}.xcoil_case_{case}.{element}[{parameter}]")
        after.append("delete all")
        if index < len(coils) - 1:
            after.append(f"stop when time > {start + (index + 1) * COIL_SEGMENT:g}")
        after.append("resume")
    return before, after


def check_coil_log(log, coils, elements):
    """Refuse a run log in which a stop did not come, or the Q coil did not take a case's values."""
    stops = re.findall(r"(?m)condition met: stop\s+when time >", log)
    if len(stops) != len(coils):
        raise ValueError(f"{len(stops)} stops met, {len(coils)} expected")

    # Split the log at the case markers and read the printed values
    parts = re.split(r"(?m)^coil case (\S+)\s*$", log)
    printed = {}
    for case, text in zip(parts[1::2], parts[2::2]):
        if case in printed:
            raise ValueError(f"coil case {case} printed twice")
        printed[case] = {name.lower(): float(value) for name, value in
                         re.findall(r"(?m)^(@\S+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
    if list(printed) != ["nominal", *coils]:
        raise ValueError(f"coil cases printed {' '.join(printed) or 'none'}, expected nominal {' '.join(coils)}")

    # Compare the Q coil with the reference of each case, and its inductance with the nominal one
    inductor = next(f"@l.{COIL_DEVICE}.{element}[{parameter}]" for kind, element, parameter in elements if kind == "l")
    if inductor not in printed["nominal"]:
        raise ValueError(f"{inductor} was not printed before the first case")
    for case, (scale_l, _) in coils.items():
        values = printed[case]
        for kind, element, parameter in elements:
            device = f"@{kind}.{COIL_DEVICE}.{element}[{parameter}]"
            reference = f"@{kind}.xcoil_case_{case}.{element}[{parameter}]"
            if device not in values or reference not in values:
                raise ValueError(f"coil case {case}: {device} or {reference} was not printed")
            if not np.isclose(values[device], values[reference], rtol=1e-9, atol=0.0):
                raise ValueError(f"coil case {case}: {device} is {values[device]:g}, its reference {values[reference]:g}")
        if not np.isclose(values[inductor] / printed["nominal"][inductor], scale_l, rtol=1e-9, atol=0.0):
            raise ValueError(f"coil case {case}: the Q coil's inductance went from {printed['nominal'][inductor]:g} "
                             f"to {values[inductor]:g}, not by {scale_l:g}")


def probe(vdd, code, levels):
    """Steady frequency and tank mean at CODE, from a short run after a kick."""
    name = f"quad_probe_code{code}"
    sim.run(name, "\n".join([circuit(vdd, code), kick("ip", levels), ".options method=trap", sim.CONTROL,
                             "save v(ip) v(in) v(qp) v(qn)",
                             f"tran {ORDER_STEP} {PROBE_STOP} 0 {ORDER_STEP}", f"wrdata {name}.txt v(ip) v(in) v(qp) v(qn)", ".endc"]),
            includes=["spice/coil_pi.spice", "spice/qvco.spice", "spice/th_load.spice"])
    waves = sim.read_wrdata(sim.folder() / f"{name}.txt")
    time = waves["time"]
    tank = waves["v(ip)"] - waves["v(in)"]
    start = PROBE_STOP - PROBE_WINDOW
    try:
        measure.steady_amplitude(time, tank, start, PROBE_STOP, minimum=MIN_AMPLITUDE)
        mean = float(np.mean([measure.time_average(time, waves[f"v({phase})"], start, PROBE_STOP) for phase in PHASES]))
        return measure.frequency(time, tank, 0.0, after=start), mean
    except ValueError as error:
        raise sim.SimulationError(f"{name}: {error}") from None


def coil_terms(reverse):
    """Print the error and the turn of Q per 0.1 % of the Q coil's inductance and per 1 % of its Q, each
    from its term alone against the nominal coils."""
    units = {"inductance": (COIL_TERMS["inductance"][0] - 1.0) / INDUCTANCE_UNIT, "q": (COIL_TERMS["q"][1] - 1.0) / Q_UNIT}
    for term, scale in units.items():
        try:
            error, turn = measure.quadrature_change(reverse["spacings"][-CYCLES:], reverse["coils"][term]["spacings"][-CYCLES:], scale)
        except ValueError as error:
            raise sim.SimulationError(f"coil term {term}: {error}") from None
        unit = "0.1 % of inductance" if term == "inductance" else "1 % of Q"
        print(f"  {term} alone ({scale:+g} units): {error:.3f} deg of error and a turn of Q by {turn:+.3f} deg per +{unit}", flush=True)
        sim.figure(f"err_per_{term}_deg", error)
        sim.figure(f"turn_per_{term}_deg", turn)


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    seed = sim.sample_seed()
    print(f"quadrature at {corner['name']}, " + (f"seed {seed}" if seed else "nominal sample"), flush=True)

    # Choose the band code for 4 GHz from the bank's capacitance and one short oscillator run
    # The probe starts from a guessed tank mean, and every later start from the mean it measures.
    capacitances, levels = bank_capacitance(vdd)
    levels["mean"] = MEAN_GUESS
    probed, levels["mean"] = probe(vdd, FIRST_CODE, levels)
    try:
        code, predicted = measure.band_for_target(capacitances, FIRST_CODE, probed, TARGET, INDUCTANCE)
    except ValueError as error:
        raise sim.SimulationError(f"band choice: {error}") from None
    print(f"  code {FIRST_CODE} runs at {probed / 1e9:.4f} GHz with a tank mean of {levels['mean']:.3f} V; code {code} is predicted at "
          f"{predicted[code] / 1e9:.4f} GHz", flush=True)

    # Start from a kick on each tank node; these runs judge the order only
    results = {}
    for phase in PHASES:
        results[f"kick_{phase}"] = run_start(f"quad_kick_{phase}", vdd, code, KICK_STOP, ORDER_STEP, ORDER_WINDOW, ORDER_CYCLES,
                                             initial=kick(phase, levels))

    # Start from an established oscillation in the wrong order, and take the error once it has settled
    # The same run goes on with the Q coil mismatched in each case, and with each term alone at the nominal sample.
    cases = dict(COIL_CASES) if seed else {**COIL_CASES, **COIL_TERMS}
    reverse = run_start("quad_reverse", vdd, code, REVERSE_STOP, STEP, WINDOW, CYCLES, initial=kick("ip", levels),
                        force=reverse_force(), coils=cases)
    results["reverse"] = reverse
    coils = {case: reverse["coils"][case] for case in COIL_CASES}

    # Refuse a code that misses 4 GHz by more than a band step
    for name, result in {**results, **{f"coil_{case}": coil for case, coil in reverse["coils"].items()}}.items():
        if abs(result["frequency"] - TARGET) > BAND_STEP:
            raise sim.SimulationError(f"{name} runs at {result['frequency'] / 1e9:.4f} GHz at code {code}, "
                                      f"more than {BAND_STEP / 1e6:.0f} MHz from {TARGET / 1e9:.3f} GHz")

    # Judge the order over every start
    i_leads_q = int(all(result["i_leads_q"] for result in results.values()))
    worst_lead = measure.worst([result["lead_deg"] for result in results.values()], key=lambda value: abs(value - 90.0))

    # Take the worse coil case, and the worse order and tank lead of either
    coil = measure.worst(list(coils.values()), key=lambda result: result["err_deg"])
    coil_order = int(all(result["i_leads_q"] for result in coils.values()))
    coil_tank_lead = measure.worst([result["tank_lead_deg"] for result in coils.values()], key=lambda value: abs(value - 90.0))

    print("figures from the schematic", flush=True)
    sim.figure("err_deg", reverse["err_deg"])
    sim.figure("i_leads_q", i_leads_q)
    sim.figure("worst_lead_deg", worst_lead)
    sim.figure("tank_lead_deg", reverse["tank_lead_deg"])
    sim.figure("err_coil_deg", coil["err_deg"])
    sim.figure("i_leads_q_coil", coil_order)
    sim.figure("tank_lead_coil_deg", coil_tank_lead)
    for case, result in coils.items():
        sim.figure(f"err_coil_{case}_deg", result["err_deg"])
    if not seed:
        coil_terms(reverse)
    sim.figure("band_code", code)
    sim.figure("frequency_ghz", reverse["frequency"] / 1e9)
    sim.figure("qvco_mw", reverse["qvco_w"] * 1e3)
    sim.figure("buf_mw", reverse["buf_w"] * 1e3)


if __name__ == "__main__":
    sim.main(bench)
