#!/usr/bin/env python3
"""Oscillator tuning bench"""

import numpy as np

import measure
import sim

CODES = range(16)
EDGE_VD = (-0.8, 0.8)
SWEEP_VD = (-0.8, 0.0, 0.8)
KVCO_POINTS = (-0.4, 0.0, 0.4)
STEP_VD = 0.05
STEP_VCM = 0.1
STOP = 9e-9
WINDOW = 2.5e-9
TANK_MEAN = 0.8
KICK = 0.02
LEVELS = ["spice/coil_pi.spice", "spice/qvco.spice", "spice/th_load.spice"]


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

* oscillator, main divider and converter
xq ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 0 ib_cmlq vdd vdd_osc 0 qvco
xdiv ip in div_p div_n ib_cml vdd vdd 0 div2_cml
xconv div_p div_n div_out vdd vdd 0 cml2cmos
xcount div_out fb q3 q2 q1 q0 0 0 vdd 0 div16_tspc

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
"""


def kick(vdd):
    """Start from a differential kick on I, with every varactor coupling cap already at its running charge."""
    # Keep the kick to tens of mV. The operating point under .ic drives (v(ip) - v(in)) / 4.4 ohm through
    # the coil, and a kick of a few hundred mV rings the tank far past the rails and stalls the time step.
    lines = [f".ic v(ip)={TANK_MEAN + KICK} v(in)={TANK_MEAN - KICK} v(qp)={TANK_MEAN} v(qn)={TANK_MEAN}"]
    for core, shift in (("xcore_i", KICK), ("xcore_q", 0.0)):
        lines.append(f".ic v(xq.{core}.gnp)={vdd + shift:g} v(xq.{core}.gnn)={vdd - shift:g} "
                     f"v(xq.{core}.gpp)={shift:g} v(xq.{core}.gpn)={-shift:g}")
    return "\n".join(lines)


def code_lines(code, vdd):
    return [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def sweep(name, cases, vdd):
    """Run one transient per case (label, code, vd, vcm shift) and return the I tank frequency of each."""
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(ip) v(in) vosc#branch"]
    for label, code, vd, shift in cases:
        vcm = vdd / 2 + shift
        control += [f"echo case {label}"]
        control += code_lines(code, vdd)
        control += [f"alter vctl_p dc = {vcm + vd / 2:.6f}", f"alter vctl_n dc = {vcm - vd / 2:.6f}"]
        control += [f"tran 5p {STOP} 0 5p", f"wrdata {label}.txt v(ip) v(in) i(vosc)", "destroy all"]
    body = "\n".join([circuit(vdd), kick(vdd), ".options method=trap",
                      ".control", *control, ".endc"])
    sim.run(name, body, includes=LEVELS)

    # Measure each case over its last cycles
    results = {}
    for label, code, vd, shift in cases:
        waves = sim.read_wrdata(sim.folder() / f"{label}.txt")
        time = waves["time"]
        try:
            frequency = measure.frequency(time, waves["v(ip)"] - waves["v(in)"], 0.0, after=STOP - WINDOW)
        except ValueError as error:
            raise sim.SimulationError(f"{label}: no oscillation ({error})") from None
        late = time >= STOP - WINDOW
        power = -float(np.mean(waves["i(vosc)"][late])) * vdd
        results[label] = (frequency, power)
        print(f"  {label}: {frequency / 1e9:.4f} GHz, {power * 1e3:.2f} mW", flush=True)
    return results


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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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


def plot(table, path):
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
    axes.set_title("QVCO tuning by band code, schematic, typical corner", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]

    # Sweep every band code across the tuning range
    print(f"band sweep at {corner['name']}", flush=True)
    cases = [(f"code{code}_vd{index}", code, vd, 0.0) for code in CODES for index, vd in enumerate(SWEEP_VD)]
    results = sweep("osc_bands", cases, vdd)
    table = {code: {vd: results[f"code{code}_vd{index}"][0] for index, vd in enumerate(SWEEP_VD)} for code in CODES}

    # Check the sense of both controls
    for code in CODES:
        if not table[code][EDGE_VD[0]] > table[code][EDGE_VD[1]]:
            raise sim.SimulationError(f"code {code}: raising vd does not lower the frequency")
    if not all(table[code + 1][0.8] > table[code][0.8] for code in CODES[:-1]):
        raise sim.SimulationError("the band code does not raise the frequency monotonically")

    # Range and overlap
    f_low = min(table[CODES[0]].values())
    f_high = max(table[CODES[-1]].values())
    overlap = min(table[code][EDGE_VD[0]] - table[code + 1][EDGE_VD[1]] for code in CODES[:-1])

    # Gain at the band closest to 4 GHz
    band = min(CODES, key=lambda code: abs(table[code][0.0] - 4e9))
    print(f"gain at code {band}", flush=True)
    cases = [(f"kvco{index}{side}", band, vd + sign * STEP_VD, 0.0)
             for index, vd in enumerate(KVCO_POINTS) for side, sign in (("m", -1), ("p", 1))]
    cases += [(f"kcm{side}", band, 0.0, sign * STEP_VCM) for side, sign in (("m", -1), ("p", 1))]
    gain = sweep("osc_gain", cases, vdd)
    kvco = [-(gain[f"kvco{index}p"][0] - gain[f"kvco{index}m"][0]) / (2 * STEP_VD) for index in range(len(KVCO_POINTS))]
    kcm = (gain["kcmp"][0] - gain["kcmm"][0]) / (2 * STEP_VCM)
    power = 0.5 * (gain["kvco1m"][1] + gain["kvco1p"][1])

    # I and Q tank mismatch
    iq_diff = tank_difference(vdd, band)

    if corner["name"] == "tt":
        plot(table, sim.ROOT / "doc" / "tuning.png")

    print("figures from the schematic", flush=True)
    sim.figure("f_low_ghz", f_low / 1e9)
    sim.figure("f_high_ghz", f_high / 1e9)
    sim.figure("overlap_mhz", overlap / 1e6)
    sim.figure("band_code", band)
    sim.figure("kvco_m04_mhz_v", kvco[0] / 1e6)
    sim.figure("kvco_0_mhz_v", kvco[1] / 1e6)
    sim.figure("kvco_p04_mhz_v", kvco[2] / 1e6)
    sim.figure("kcm_mhz_v", kcm / 1e6)
    sim.figure("iq_diff_mhz", iq_diff / 1e6)
    sim.figure("qvco_mw", power * 1e3)


if __name__ == "__main__":
    sim.main(bench)
