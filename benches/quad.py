#!/usr/bin/env python3
"""Quadrature bench at the track-and-hold gates"""

import numpy as np

import measure
import sim

CODE = 9
TANK_MEAN = 0.8
KICK = 0.05
STEP = 1.25e-12
KICK_STOP = 12.5e-9
CYCLES = 16
WINDOW = 5e-9
FREQUENCY = 4e9
FORCE_END = 4e-9
FORCE_RAMP = 0.5e-9
FORCE_CURRENT = 3e-3
REVERSE_STOP = 21e-9
PHASES = ("ip", "qp", "in", "qn")


def circuit(vdd):
    """QVCO with both dividers, four buffers and their switch loads."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if CODE >> bit & 1 else 0}" for bit in range(4))
    buffers = "\n".join(f"xbuf_{phase} {phase} gate_{phase} vdd vdd_buf 0 clk_buf\n"
                        f"xload_{phase} gate_{phase} vsrc 0 th_load" for phase in PHASES)
    return f"""
* supplies and bias
vsup vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vbuf vdd_buf 0 {vdd}
vsrc vsrc 0 0.6
xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias
xpump_ref icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* control voltages at vd = 0 through the filter's shunt capacitors
rctl_p vcm vtp 1k
rctl_n vcm vtn 1k
cctl_p vtp 0 0.6p
cctl_n vtn 0 0.6p

* band code
{bits}

* oscillator, main divider and converter
xq ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 0 ib_cmlq vdd vdd_osc 0 qvco
xdiv ip in div_p div_n ib_cml vdd vdd 0 div2_cml
xconv div_p div_n div_out vdd vdd 0 cml2cmos
xcount div_out fb q3 q2 q1 q0 0 0 vdd 0 div16_tspc

* buffers and track-and-hold switches
{buffers}
"""


def run_start(name, vdd, stop, initial="", force=""):
    """Run one start and return its quadrature at the gates over the last WINDOW, with the supply powers."""
    body = "\n".join([circuit(vdd), initial, force, ".options method=trap", ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "save " + " ".join(f"v({phase}) v(gate_{phase})" for phase in PHASES) + " vosc#branch vbuf#branch",
                      f"tran {STEP} {stop} 0 {STEP}",
                      f"wrdata {name}.txt " + " ".join(f"v({phase}) v(gate_{phase})" for phase in PHASES) + " i(vosc) i(vbuf)",
                      ".endc"])
    sim.run(name, body, includes=["spice/coil_pi.spice", "spice/qvco.spice", "spice/th_load.spice"])
    waves = sim.read_wrdata(sim.folder() / f"{name}.txt")
    time = waves["time"]

    result = spacing(name, waves, vdd, stop - WINDOW, stop, CYCLES)
    tanks = tank_spacing(name, waves, stop - WINDOW, stop, CYCLES)

    # Check that the forced start really ran with Q leading I
    if force:
        held = tank_spacing(name, waves, FORCE_END - 2e-9, FORCE_END, 4)
        if held["i_leads_q"]:
            raise sim.SimulationError(f"{name}: the forcing currents did not set Q leading I (lead {held['lead_deg']:.1f} deg)")
        print(f"  {name}: tank lead {held['lead_deg']:.1f} deg while forced", flush=True)

    late = time >= stop - 2e-9
    result["qvco_w"] = -float(np.mean(waves["i(vosc)"][late])) * vdd
    result["buf_w"] = -float(np.mean(waves["i(vbuf)"][late])) * vdd
    average = np.mean(result["spacings"][-CYCLES:], axis=0)
    tank_average = np.mean(tanks["spacings"][-CYCLES:], axis=0)
    print(f"  {name}: gate spacings " + " ".join(f"{value:.2f}" for value in average)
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


def kick(node, vdd):
    """Start with one tank node displaced from the running mean, every varactor coupling cap at its running charge."""
    # The operating point under .ic drives KICK / 4.4 ohm through the coil, so KICK stays small.
    shift = {phase: KICK if phase == node else 0.0 for phase in PHASES}
    lines = [".ic " + " ".join(f"v({phase})={TANK_MEAN + shift[phase]:g}" for phase in PHASES)]
    for core, plus, minus in (("xcore_i", "ip", "in"), ("xcore_q", "qp", "qn")):
        lines.append(f".ic v(xq.{core}.gnp)={vdd + shift[plus]:g} v(xq.{core}.gnn)={vdd + shift[minus]:g} "
                     f"v(xq.{core}.gpp)={shift[plus]:g} v(xq.{core}.gpn)={shift[minus]:g}")
    return "\n".join(lines)


def reverse_force():
    """Currents that hold the tanks in the wrong order (Q leading I) until FORCE_END, then fade out."""
    envelope = f"(time < {FORCE_END} ? 1 : max(0, 1 - (time - {FORCE_END}) / {FORCE_RAMP}))"
    lines = []
    for phase, shift in (("ip", 0), ("in", 180), ("qp", 90), ("qn", 270)):
        lines.append(f"bforce_{phase} 0 {phase} i = {FORCE_CURRENT} * sin(2 * pi * {FREQUENCY} * time + {np.radians(shift):.6f}) * {envelope}")
    return "* hold Q leading I, then release\n" + "\n".join(lines)


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    print(f"quadrature at {corner['name']}, code {CODE}, seed {corner['seed'] or 'none'}", flush=True)

    # Start from a kick on each tank node
    results = {}
    for phase in PHASES:
        results[f"kick_{phase}"] = run_start(f"quad_kick_{phase}", vdd, KICK_STOP, initial=kick(phase, vdd))

    # Start from an established oscillation in the wrong order
    reverse = run_start("quad_reverse", vdd, REVERSE_STOP, initial=kick("ip", vdd), force=reverse_force())
    results["reverse"] = reverse

    # Take the worst of every start
    err = max(result["err_deg"] for result in results.values())
    i_leads_q = int(all(result["i_leads_q"] for result in results.values()))
    worst_lead = measure.worst([result["lead_deg"] for result in results.values()], key=lambda value: abs(value - 90.0))
    qvco = np.mean([result["qvco_w"] for result in results.values()])
    buffers = np.mean([result["buf_w"] for result in results.values()])

    print("figures from the schematic", flush=True)
    sim.figure("err_deg", err)
    sim.figure("i_leads_q", i_leads_q)
    sim.figure("worst_lead_deg", worst_lead)
    sim.figure("qvco_mw", qvco * 1e3)
    sim.figure("buf_mw", buffers * 1e3)


if __name__ == "__main__":
    sim.main(bench)
