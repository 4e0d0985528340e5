#!/usr/bin/env python3
"""Closed loop on transistors"""

import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT
BEHAVIOURAL = ROOT / "model" / "loop_behav.sp"
LEVELS = ["spice/coil_pi.spice", "spice/qvco.spice", "spice/th_load.spice", "spice/staquo.spice"]

FREF = 125e6
RATIO = 32
TARGET = 4e9
STEP = 5e-12
SKEW0 = 1e-9
CODES = 16
PRESET_RELEASE = 6e-9
CHARACTERISE_STOP = 12e-9
LOOP_RELEASE = 48e-9
LOOP_STOP = float(os.environ.get("LOOP_STOP_US", "1.25")) * 1e-6
TRIM_CODE = int(os.environ.get("LOOP_TRIM", "6"))

LEAVES = ["osc_core", "osc_couple", "cap_bank", "clk_buf", "pfd", "cp", "lpf",
          "div2_cml", "cml2cmos", "div16_tspc", "bias"]
OSCILLATOR = ["osc_core", "osc_couple", "cap_bank"]


def bits(code, names):
    return {name: (code >> (len(names) - 1 - index)) & 1 for index, name in enumerate(names)}


def stand_ins():
    """Behavioural subcircuits for the leaf cells missing from the netlist."""
    present = sim.netlist_cells()
    missing = [cell for cell in LEAVES if cell not in present]
    if not missing:
        return [], ""
    if os.environ.get("LOOP_STAND_INS") != "1":
        raise sim.SimulationError(f"transistor cells missing from the netlist: {' '.join(missing)}")

    # Take the blocks, their models and their parameters from the behavioural deck
    text = BEHAVIOURAL.read_text()
    library = text[:text.index("* supply and controls")]
    wanted = [cell for cell in missing if cell not in OSCILLATOR]
    if any(cell in missing for cell in OSCILLATOR):
        wanted.append("qvco")
    lines = [line for line in library.splitlines()
             if line.startswith(".model") or (line.startswith(".param") and not line.startswith(".param vdd"))]
    for name in wanted:
        block = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", library)
        if not block:
            raise sim.SimulationError(f"no behavioural stand-in for {name}")
        lines.append(block.group(0))
    print(f"behavioural stand-ins: {' '.join(wanted)}", flush=True)
    return wanted, "\n".join(lines)


def includes(wanted):
    """The levels above the leaf cells, less qvco when it is a stand-in."""
    paths = [path for path in LEVELS if not (path == "spice/qvco.spice" and "qvco" in wanted)]
    for path in paths:
        if not (ROOT / path).is_file():
            raise sim.SimulationError(f"missing {path}")
    return paths


def run_timed(name, body, paths, minutes=60):
    start = time.time()
    log = sim.run(name, body, includes=paths, minutes=minutes)
    elapsed = time.time() - start
    print(f"{name} took {elapsed:.0f} s", flush=True)
    return log, elapsed


def controls(code, extra=""):
    """Static controls through 1 kohm, band code as given."""
    band = bits(code, ["b3", "b2", "b1", "b0"])
    trim = bits(TRIM_CODE, ["trim3", "trim2", "trim1", "trim0"])
    levels = {**band, **trim, "sw_b": 0, "en": 1, "ck_en": 1, "slip": 0,
              "pre_dm": 0, "pre_cm": 0, "cal_p": 0, "cal_n": 0}
    lines = [f"v{name} {name}_source 0 {{{level}*vdd}}\nr{name} {name}_source {name} 1k" for name, level in levels.items()]
    return "\n".join(lines) + "\n" + extra


# Oscillator with every load it has in the loop, tuned from the bench
def oscillator_deck(code, vd, release, stop):
    preset = (f"vpreset preset_source 0 pwl(0 {{vdd}} {release} {{vdd}} {release + 50e-12} 0)\n"
              "rpreset preset_source preset 1k")
    return f"""
vdd vdd 0 {{vdd}}
vsample vsample 0 0.6
{controls(code, preset)}
vtune_p vtp 0 {{vdd/2 + {vd / 2:.6f}}}
vtune_n vtn 0 {{vdd/2 - {vd / 2:.6f}}}
xbias en ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias
vmeter_cml ib_cml ib_cml_load 0
vmeter_buf ib_cmlq ib_cmlq_load 0
vmeter_pump icp_ref icp_ref_load 0
xpump_diode icp_ref_load icp_ref_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 mult=20 m=20
xqvco ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 sw_b ib_cmlq_load ck_en vdd 0 qvco
xdiv2 ip in half_p half_n ib_cml_load en vdd 0 div2_cml
xconv half_p half_n ck_half ck_en vdd 0 cml2cmos
xdiv16 ck_half fb q3 q2 q1 q0 preset slip vdd 0 div16_tspc
xbuf_ip ip ck_ip en vdd 0 clk_buf
xbuf_qp qp ck_qp en vdd 0 clk_buf
xbuf_in in ck_in en vdd 0 clk_buf
xbuf_qn qn ck_qn en vdd 0 clk_buf
xload_ip ck_ip vsample 0 th_load
xload_qp ck_qp vsample 0 th_load
xload_in ck_in vsample 0 th_load
xload_qn ck_qn vsample 0 th_load
.ic v(ip)={{vdd/2 + 0.2}} v(in)={{vdd/2 - 0.2}}
.options method=trap klu
.control
set num_threads=1
tran {STEP} {stop} 0 {STEP}
set wr_singlescale
set wr_vecnames
wrdata {{name}}.txt v(ip) v(in) v(fb) i(vmeter_cml) i(vmeter_buf) i(vmeter_pump) v(vcm) v(vcal_p) v(vcal_n)
.endc
"""


def oscillator_run(name, code, vd, paths, stand_in_text, report_bias=False):
    release, stop = PRESET_RELEASE, CHARACTERISE_STOP
    body = stand_in_text + "\n" + oscillator_deck(code, vd, release, stop).replace("{name}", name)
    run_timed(name, body, paths, minutes=10)
    wave = sim.read_wrdata(sim.folder() / f"{name}.txt")
    tank = wave["v(ip)"] - wave["v(in)"]
    try:
        frequency = measure.frequency(wave["time"], tank, 0.0, after=stop / 2)
    except ValueError as error:
        raise sim.SimulationError(f"{name}: oscillator did not run ({error})") from None
    try:
        first_fb = measure.crossings(wave["time"], wave["v(fb)"], sim.corner()["vdd"] / 2, "rise", release)[0]
    except ValueError as error:
        raise sim.SimulationError(f"{name}: divider gave no fb edge after its preset ({error})") from None
    print(f"code {code} vd {vd:+.3f} V: {frequency / 1e9:.4f} GHz, fb {(first_fb - release) * 1e9:.3f} ns after preset", flush=True)
    if not report_bias:
        return frequency, first_fb
    late = wave["time"] > stop / 2
    bias = {key: float(np.mean(wave[key][late])) for key in ("i(vmeter_cml)", "i(vmeter_buf)", "i(vmeter_pump)", "v(vcm)", "v(vcal_p)", "v(vcal_n)")}
    print(f"bias: ib_cml {bias['i(vmeter_cml)'] * 1e6:.1f} uA, ib_cmlq {bias['i(vmeter_buf)'] * 1e6:.1f} uA, "
          f"icp_ref {bias['i(vmeter_pump)'] * 1e6:.2f} uA, vcm {bias['v(vcm)']:.4f} V, "
          f"vcal_p {bias['v(vcal_p)']:.4f} V, vcal_n {bias['v(vcal_n)']:.4f} V", flush=True)
    return frequency, first_fb


def characterise(paths, stand_in_text):
    """Band code and locked vd from short oscillator runs."""
    print("characterising the oscillator", flush=True)
    found = {}

    def at_zero(code):
        if code not in found:
            found[code] = oscillator_run(f"osc_code{code}", code, 0.0, paths, stand_in_text, report_bias=not found)
        return found[code][0]

    # Find the band from both ends: the tank capacitance, so 1/f^2, is linear in the code
    low, high = at_zero(0), at_zero(CODES - 1)
    if not (min(low, high) <= TARGET <= max(low, high)):
        raise sim.SimulationError(f"4 GHz is outside the bank: {low / 1e9:.4f} GHz at code 0, {high / 1e9:.4f} GHz at code {CODES - 1}")
    share = (TARGET ** -2 - low ** -2) / (high ** -2 - low ** -2)
    code = int(np.clip(round(share * (CODES - 1)), 0, CODES - 1))
    rising = high > low
    step = 1 if (at_zero(code) < TARGET) == rising else -1
    neighbour = int(np.clip(code + step, 0, CODES - 1))
    code = min((code, neighbour), key=lambda c: abs(at_zero(c) - TARGET))
    print(f"band code {code}", flush=True)

    # Tune around vd = 0 and interpolate the lock point
    points = {0.0: found[code][0]}
    for vd in (-0.3, 0.3):
        points[vd], _ = oscillator_run(f"osc_vd{vd:+.1f}", code, vd, paths, stand_in_text)
    vds = np.array(sorted(points))
    frequencies = np.array([points[vd] for vd in vds])
    if not (frequencies.min() <= TARGET <= frequencies.max()):
        for vd in (-0.7, 0.7):
            points[vd], _ = oscillator_run(f"osc_vd{vd:+.1f}", code, vd, paths, stand_in_text)
        vds = np.array(sorted(points))
        frequencies = np.array([points[vd] for vd in vds])
    if not (frequencies.min() <= TARGET <= frequencies.max()):
        raise sim.SimulationError(f"4 GHz is outside code {code}: {frequencies.min() / 1e9:.4f} to {frequencies.max() / 1e9:.4f} GHz")
    fit = np.polyfit(vds, frequencies, 2)
    slope = np.polyval(np.polyder(fit), 0.0)
    order = np.argsort(frequencies)
    vd_lock = float(np.interp(TARGET, frequencies[order], vds[order]))
    print(f"Kvco at vd = 0: {slope / 1e6:.1f} MHz/V, locked vd {vd_lock:+.4f} V", flush=True)

    # Check the lock point
    frequency, _ = oscillator_run("osc_lock", code, vd_lock, paths, stand_in_text)
    print(f"at the locked vd: {(frequency / TARGET - 1) * 1e6:+.0f} ppm from 4 GHz", flush=True)
    return code, vd_lock, slope


# Whole IP with its switch loads, from preset codes and the locked vd
def loop_deck(name, code, vd_lock, first_fb, stop):
    """The closed loop, or its start alone with ref held low when FIRST_FB is None."""
    vdd = sim.corner()["vdd"]
    if first_fb is None:
        reference = "vref ref_source 0 0"
        release = stop
    else:
        delay = first_fb - SKEW0 - 25e-12
        while delay > 1 / FREF:
            delay -= 1 / FREF
        reference = f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {0.5 / FREF - 50e-12:.6e} {1 / FREF:.6e})"
        release = first_fb + 0.3e-9
    preset = (f"vpreset preset_source 0 pwl(0 {{vdd}} {LOOP_RELEASE} {{vdd}} {LOOP_RELEASE + 50e-12} 0)\n"
              "rpreset preset_source preset 1k\n"
              f"vhold hold_source 0 pwl(0 {{vdd}} {release} {{vdd}} {release + 50e-12} 0)\n"
              "rhold hold_source hold 1k")
    high = vdd / 2 + vd_lock / 2
    low = vdd / 2 - vd_lock / 2
    return f"""
vdd vdd 0 {{vdd}}
vsample vsample 0 0.6
{reference}
rref ref_source ref 50
{controls(code, preset)}
xip vdd 0 ref ck_ip ck_qp ck_in ck_qn b3 b2 b1 b0 trim3 trim2 trim1 trim0 sw_b en hold
+ pre_dm pre_cm cal_p cal_n ck_en preset slip win lead fb q3 q2 q1 q0 staquo_analog
xload_ip ck_ip vsample 0 th_load
xload_qp ck_qp vsample 0 th_load
xload_in ck_in vsample 0 th_load
xload_qn ck_qn vsample 0 th_load
{{capacitor_ic}}
.ic v(xip.vtp)={high:.6f} v(xip.vtn)={low:.6f} v(xip.ip)={{vdd/2 + 0.2}} v(xip.in)={{vdd/2 - 0.2}}
.options method=trap klu
.save v(ref) v(fb) v(win) v(xip.vtp) v(xip.vtn) i(vdd) i(vsample)
.control
set num_threads=1
tran {STEP} {stop} 0 {STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref) v(fb) v(win) v(xip.vtp) v(xip.vtn) i(vdd) i(vsample)
.endc
"""


def capacitor_ic(wanted, vd_lock):
    """Initial conditions on the filter's capacitor nodes."""
    vdd = sim.corner()["vdd"]
    high = vdd / 2 + vd_lock / 2
    low = vdd / 2 - vd_lock / 2
    if "lpf" in wanted:
        return f".ic v(xip.xlpf.zp)={high:.6f} v(xip.xlpf.zn)={low:.6f}"
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    block = re.search(r"(?ms)^\.subckt lpf .*?^\.ends", netlist).group(0)
    nodes = filter_nodes(block)
    return f".ic v(xip.xlpf.{nodes[0]})={high:.6f} v(xip.xlpf.{nodes[1]})={low:.6f}"


def filter_nodes(block):
    """The C1 nodes of the filter: the far ends of the resistors from vtp and vtn."""
    found = []
    for side in ("vtp", "vtn"):
        for line in block.splitlines():
            words = line.split()
            if words and words[0].upper().startswith("XR") and side in words[1:3]:
                other = words[2] if words[1] == side else words[1]
                found.append(other)
                break
        else:
            raise sim.SimulationError(f"no resistor from {side} in the filter")
    return found


def plot(time_axis, skew_times, skews, vd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(skew_times * 1e6, skews * 1e12, ".-", markersize=3)
    upper.axhspan(-100, 100, color="0.9")
    upper.set_ylabel("fb - ref skew (ps)")
    upper.set_title("Closed loop on transistors (schematic), typical corner")
    lower.plot(time_axis * 1e6, vd * 1e3)
    lower.set_ylabel("vd = vtp - vtn (mV)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    path = ROOT / "doc" / "lock_transient.png"
    path.parent.mkdir(exist_ok=True)
    figure.savefig(path, dpi=120)
    print(f"wrote {path}", flush=True)


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    started = time.time()
    print(f"cells from {os.environ.get('SIGNOFF_NETLIST')}", flush=True)
    wanted, stand_in_text = stand_ins()
    paths = includes(wanted)

    # Characterise the oscillator
    code, vd_lock, kvco = characterise(paths, stand_in_text)

    # Time the divider in the whole deck, ref held low and the pump on hold
    # The oscillator's start-up moves vd, so only a run of this deck gives the first fb edge
    # to the 2 GHz period that the preset release catches.
    ic = capacitor_ic(wanted, vd_lock)
    body = stand_in_text + "\n" + loop_deck("loop_start", code, vd_lock, None, LOOP_RELEASE + 10e-9).replace("{capacitor_ic}", ic)
    _, start_time = run_timed("loop_start", body, paths, minutes=20)
    wave = sim.read_wrdata(sim.folder() / "loop_start.txt")
    try:
        first_fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise", LOOP_RELEASE)[0]
    except ValueError as error:
        raise sim.SimulationError(f"loop_start: no fb edge after the preset ({error})") from None
    print(f"first fb edge {(first_fb - LOOP_RELEASE) * 1e9:.3f} ns after preset", flush=True)

    # Run the whole loop
    print(f"closed loop for {LOOP_STOP * 1e6:.2f} us, fb {SKEW0 * 1e9:.1f} ns late", flush=True)
    body = stand_in_text + "\n" + loop_deck("loop", code, vd_lock, first_fb, LOOP_STOP).replace("{capacitor_ic}", ic)
    _, elapsed = run_timed("loop", body, paths, minutes=60)
    wave = sim.read_wrdata(sim.folder() / "loop.txt")
    t = wave["time"]

    # Skew at every reference edge once the pump runs
    try:
        ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    except ValueError as error:
        raise sim.SimulationError(f"loop gave no edges: {error}") from None
    ref = ref[(ref > first_fb + 1e-9) & (ref <= fb[-1])]
    if ref.size < 20:
        raise sim.SimulationError(f"only {ref.size} reference cycles after the pump started")
    skews = measure.skew(ref, fb)
    for index, (edge, value) in enumerate(zip(ref, skews)):
        print(f"cycle {index + 1:3d} at {edge * 1e9:8.1f} ns: skew {value * 1e12:+8.1f} ps", flush=True)
    first = skews[:10]
    right_sign = bool(np.sign(skews[0]) * (first[0] - first[-1]) > 0)
    print(f"first ten cycles move the skew from {first[0] * 1e12:+.1f} to {first[-1] * 1e12:+.1f} ps: "
          f"{'right' if right_sign else 'WRONG'} sign", flush=True)

    # Judge lock over the last 16 cycles
    try:
        lock = measure.lock_figures(ref, fb, n=16, f_target=TARGET, ratio=RATIO)
    except ValueError as error:
        raise sim.SimulationError(f"lock cannot be judged: {error}") from None
    print(f"last 16 cycles: worst skew {measure.worst(lock['skews']) * 1e12:+.1f} ps, "
          f"frequency {lock['frequency'] / 1e9:.6f} GHz ({lock['ppm']:+.1f} ppm)", flush=True)

    # Supply power over the last 16 cycles
    window = (t >= ref[-17]) & (t <= ref[-1])
    supply = -np.trapezoid(wave["i(vdd)"][window], t[window]) * vdd
    sample = np.abs(np.trapezoid(wave["i(vsample)"][window], t[window])) * 0.6
    power = (supply + sample) / (t[window][-1] - t[window][0])
    vd = wave["v(xip.vtp)"] - wave["v(xip.vtn)"]
    print(f"vd at the end {vd[-1] * 1e3:+.1f} mV, preset {vd_lock * 1e3:+.1f} mV", flush=True)
    low = np.min(wave["v(win)"][window]) < vdd / 2
    print(f"win over the last 16 cycles: {'fell' if low else 'stayed high'}", flush=True)
    print(f"closed loop {elapsed / 60:.1f} min, its start {start_time / 60:.1f} min, "
          f"whole bench {(time.time() - started) / 60:.1f} min", flush=True)

    sim.figure("locked", lock["locked"] if right_sign else 0)
    sim.figure("power_mw", power * 1e3)
    sim.figure("skew_initial_ps", skews[0] * 1e12)
    sim.figure("skew_final_ps", skews[-1] * 1e12)
    sim.figure("kvco_mhz_per_v", kvco / 1e6)
    sim.figure("loop_minutes", elapsed / 60)
    if corner["name"] == "tt" and not wanted:
        plot(t, ref, skews, vd)


if __name__ == "__main__":
    sim.main(bench)
