#!/usr/bin/env python3
"""Bias cell settling bench"""

import re

import measure
import sim

CELLS = ("bias", "osc_core", "osc_couple", "cap_bank", "div2_cml", "cml2cmos", "cp", "lpf", "vdac")
LEVELS = ["spice/coil_pi.spice", "spice/qvco.spice"]
IP_LEVEL = "spice/staquo.spice"

# en from a logic gate: 100 ps edge through 1 kohm
EN_AT = 10e-9
EN_EDGE = 100e-12
LOGIC_SOURCE = 1e3
STOP = EN_AT + 0.5e-6
STEP = 0.1e-9
MAX_STEP = 1e-9

# Settling bands, and the limits on what a run may leave unsettled
VOLTAGE_BAND = 1e-3
CURRENT_BAND = 1e-3
VOLTAGE_END = 0.1e-3
CURRENT_END = 0.1e-3
END_WINDOW = 0.1e-6

VOLTAGES = ("vcm", "vcal_p", "vcal_n", "vgn", "vgp", "vpl")
CURRENTS = ("ib_cml", "ib_cmlq", "icp_ref")

# Static controls of the IP at a cold start: oscillator off, pump in hold, filter idle, vdac off
BAND_CODE = 8
TRIM_CODE = 34
VDAC_CODE = 256


def estimates():
    """Wire estimates of the bias nets and of the nets the loads share, as spice/staquo.spice gives them."""
    text = (sim.ROOT / IP_LEVEL).read_text()
    nets = (*VOLTAGES, *CURRENTS, "vtp", "vtn", "dac_p", "dac_n", "en")
    lines = []
    for net in nets:
        found = re.findall(rf"(?im)^cwire_{net}\s+{net}\s+vss\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise sim.SimulationError(f"{IP_LEVEL} gives {len(found)} wire estimates for {net}, one was expected")
        lines.append(f"cwire_{net} {net} 0 {found[0]}")
    return lines


def controls(vdd):
    """Static controls of the loads through 1 kohm, as logic outputs."""
    levels = {f"b{bit}": BAND_CODE >> bit & 1 for bit in range(4)}
    levels.update({f"trim{bit}": TRIM_CODE >> bit & 1 for bit in range(6)})
    levels.update({f"code{bit}": VDAC_CODE >> bit & 1 for bit in range(9)})
    levels.update(sw_b=1, hold=1, up=0, up_b=1, dn=0, dn_b=1, pre_dm=0, pre_cm=0, cal_p=0, cal_n=0, dac_en=0)
    return [f"v{name} {name}_src 0 {level * vdd:g}\nr{name} {name}_src {name} {LOGIC_SOURCE:g}"
            for name, level in levels.items()]


def circuit(vdd):
    """The bias cell on its own supply, with the loads it has in the IP."""
    trims = " ".join(f"trim{bit}" for bit in reversed(range(6)))
    codes = " ".join(f"code{bit}" for bit in reversed(range(9)))
    return "\n".join([
        "* supplies: the bias cell on its own",
        f"vsup vdd 0 {vdd}",
        f"vbias_sup vdd_bias 0 {vdd}",
        "",
        "* en: held high by ven_dc for the operating point, then stepped by ven_step",
        f"ven_step en_step 0 pwl(0 0 {EN_AT:.6e} 0 {EN_AT + EN_EDGE:.6e} {vdd})",
        f"ven_dc en_src en_step dc {vdd}",
        f"ren en_src en {LOGIC_SOURCE:g}",
        *controls(vdd),
        "",
        "* bias cell, each output current through its own meter",
        "xbias en ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd_bias 0 bias",
        *[f"vmeter_{net} {net} {net}_load 0" for net in CURRENTS],
        "",
        "* oscillator off: both cores' varactor gate networks, the banks' open plates, the replica divider",
        f"xqvco ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 sw_b ib_cmlq_load ck_q3 ck_q2 ck_q1 ck_q0 vdd 0 qvco",
        "xdiv2 ip in half_p half_n half_mp half_mn ib_cml_load en vdd 0 div2_cml",
        "",
        "* pump in hold, idle filter, vdac off",
        f"xcp up up_b dn dn_b vtp vtn {trims} hold en icp_ref_load vcm vdd 0 cp",
        "xlpf vtp vtn pre_dm pre_cm cal_p cal_n dac_p dac_n vcal_p vcal_n vcm vdd 0 lpf",
        f"xvdac {codes} dac_en vcm dac_p dac_n vdd 0 vdac",
        "",
        "* wire estimates",
        *estimates(),
    ])


def run(vdd):
    """Operating point with en high, then the transient from en low; returns both."""
    saved = ["v(en)", *[f"v({net})" for net in VOLTAGES], *[f"i(vmeter_{net})" for net in CURRENTS], "i(vbias_sup)"]
    control = ["op"]
    for index, name in enumerate(saved):
        control += [f"let dc_{index} = {name}", f"echo dc {name} $&dc_{index}"]
    control += ["alter ven_dc dc = 0", "op", "let standby = i(vbias_sup)", "echo standby $&standby",
                f"tran {STEP:g} {STOP:.6e} 0 {MAX_STEP:g}", f"wrdata bias_settle.txt {' '.join(saved)}"]
    # Gear, not trap: trap rings from step to step in the meters' branch currents, by tens of uA on the
    # 5 fF wire estimates, while the node voltages stay smooth.
    body = "\n".join([circuit(vdd), ".options method=gear", sim.CONTROL, *control, ".endc"])
    log = sim.run("bias_settle", body, includes=LEVELS)
    operating = {name: sim.echoed(log, f"dc {name}", "bias_settle") for name in saved}
    operating["standby"] = sim.echoed(log, "standby", "bias_settle")
    waves = sim.read_wrdata(sim.folder() / "bias_settle.txt")
    if waves["time"][-1] < STOP - 1e-12:
        raise sim.SimulationError(f"bias_settle stopped at {waves['time'][-1] * 1e9:.2f} ns")
    return operating, waves


def checked(what, function, *args):
    try:
        return function(*args)
    except ValueError as error:
        raise sim.SimulationError(f"{what}: {error}") from None


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    sim.require_cells(CELLS)
    print(f"bias bench at {corner['name']}", flush=True)
    operating, waves = run(vdd)
    time = waves["time"]

    # Time en's rise at the bias cell's pin
    rise = checked("en", measure.crossings, time, waves["v(en)"], vdd / 2, "rise")[0]
    if abs(rise - EN_AT) > 1e-9:
        raise sim.SimulationError(f"en rose at {rise * 1e9:.3f} ns, not near {EN_AT * 1e9:.1f} ns")

    # Settle each reference against the end of the run, which must equal the operating point and be still
    references = [(net, f"v({net})", VOLTAGE_BAND, VOLTAGE_END, 1.0) for net in VOLTAGES]
    references += [(net, f"i(vmeter_{net})", CURRENT_BAND, CURRENT_END, 1.0) for net in CURRENTS]
    settling = {}
    refused = []
    for net, key, band, end_limit, sign in references:
        wave = sign * waves[key]
        final = float(wave[-1])
        target = sign * operating[key]
        scale = abs(final) if key.startswith("i(") else 1.0
        drift = checked(net, measure.end_span, time, wave, END_WINDOW)
        offset = final - target
        settle = checked(net, measure.settling_time, time, wave, final, band * scale, rise)
        settling[net] = settle
        if key.startswith("i("):
            print(f"  {net}: {final * 1e6:.3f} uA, operating point {target * 1e6:.3f} uA, "
                  f"moves {drift / scale * 100:.4f} % over the last {END_WINDOW * 1e9:.0f} ns, "
                  f"settles within {band * 100:g} % {settle * 1e9:.1f} ns after en", flush=True)
        else:
            print(f"  {net}: {final:.4f} V, operating point {target:.4f} V, moves {drift * 1e3:.4f} mV over the last "
                  f"{END_WINDOW * 1e9:.0f} ns, settles within {band * 1e3:g} mV {settle * 1e9:.1f} ns after en", flush=True)
        unit, factor = ("%", 100 / scale) if key.startswith("i(") else ("mV", 1e3)
        if drift > end_limit * scale:
            refused.append(f"{net} still moves {drift * factor:.3g} {unit} over the last {END_WINDOW * 1e9:.0f} ns, "
                           f"against {end_limit * scale * factor:.3g} {unit}")
        if abs(offset) > end_limit * scale:
            refused.append(f"{net} ends {offset * factor:+.3g} {unit} from its operating point with en high, "
                           f"against {end_limit * scale * factor:.3g} {unit}")
    if refused:
        raise sim.SimulationError("the run did not reach the operating point: " + "; ".join(refused))
    slowest, settle = checked("settling", measure.slowest, settling)
    print(f"  slowest reference {slowest}", flush=True)

    print("figures from the schematic", flush=True)
    sim.figure("settle_us", settle * 1e6)
    for net in (*VOLTAGES, *CURRENTS):
        sim.figure(f"settle_{net}_ns", settling[net] * 1e9)
    for net in VOLTAGES:
        sim.figure(f"{net}_v", operating[f"v({net})"])
    for net in CURRENTS:
        sim.figure(f"{net}_ua", operating[f"i(vmeter_{net})"] * 1e6)
    sim.figure("bias_ua", -operating["i(vbias_sup)"] * 1e6)
    sim.figure("standby_ua", -operating["standby"] * 1e6)


if __name__ == "__main__":
    sim.main(bench)
