#!/usr/bin/env python3
"""Closed loop on transistors"""

import os
import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT
LEVELS = ["spice/coil_pi.spice", "spice/qvco.spice", "spice/th_load.spice", "spice/staquo.spice"]
LEAVES = ["osc_core", "osc_couple", "cap_bank", "clk_buf", "pfd", "cp", "lpf",
          "div2_cml", "cml2cmos", "phase_sel", "div16_tspc", "bias", "vdac", "vcomp"]

FREF = 125e6
RATIO = 32
TARGET = 4e9
STEP = 5e-12

# Start fb 200 ps late, past the lock window and three times the wake's 62.5 ps residue. Started 1 ns
# late, the filter zero's slow tail held the frequency error near 100 ppm for most of a 1.25 us run,
# which takes a corner past 30 minutes.
SKEW0 = 200e-12
CODES = 16
FIRST_CODES = (7, 8)
TUNE_VD = (0.3, 0.7)
# Pump trim for 52 uA a side at tt (the nominal code)
TRIM_CODE = 34
TRIM_BITS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]

# Oscillator runs: kick, preset release, window for frequency and amplitude
KICK = 0.05
PRESET_RELEASE = 4e-9
CHARACTERISE_STOP = 12e-9
STEADY_FROM = 6e-9
FB_CYCLES = 24
DIVIDER_SWING = 0.3

# Whole deck: divider release, closed-loop length, lock window
# The tuning run is read once the varactor gates and their references have settled, over its last
# 12 ns: read over 6 to 12 ns it ran about 900 ppm above its settled frequency at tt, and the loop
# started that far from its lock point.
KICK_STOP = 40e-9
KICK_READ = 28e-9
SHIFT_WINDOW = (4e-9, 5e-9)
LOOP_RELEASE = 12e-9
LOOP_STOP = 0.45e-6
LOCK_EDGES = 16
SKEW_WINDOW_PS = 100
LOCK_PPM = 100

# Wire estimates on the nets that the characterisation deck wires itself, as in spice/staquo.spice
ESTIMATES = {"ck_ip": "20f", "ck_qp": "20f", "ck_in": "20f", "ck_qn": "20f",
             "half_p": "5f", "half_n": "5f", "half_mp": "5f", "half_mn": "5f",
             "ck_i0": "5f", "ck_i1": "5f", "ck_i2": "5f", "ck_i3": "5f", "ck_half": "5f", "fb": "5f",
             "q3": "5f", "q2": "5f", "q1": "5f", "q0": "5f",
             "vtp": "10f", "vtn": "10f",
             "ib_cml": "5f", "ib_cmlq": "5f", "icp_ref": "5f", "vcm": "5f", "vcal_p": "5f", "vcal_n": "5f",
             "vgn": "5f", "vgp": "5f", "vpl": "5f",
             **{net: "5f" for net in ("b3", "b2", "b1", "b0", "sw_b", "en", "ck_en", "preset", "slip",
                                      "phase2", "phase1", "phase0")}}


def refuse_hooks():
    """Refuse environment settings that would change the run, so every figure comes from one deck."""
    hooks = sorted(name for name in os.environ if name.startswith("LOOP_"))
    if hooks:
        raise sim.SimulationError(f"the loop bench takes no settings from the environment: {' '.join(hooks)}")
    sim.require_cells(LEAVES, "transistor cells")
    for path in LEVELS:
        if not (ROOT / path).is_file():
            raise sim.SimulationError(f"missing {path}")


def bits(code, names):
    return {name: (code >> (len(names) - 1 - index)) & 1 for index, name in enumerate(names)}


def controls(code, extra=""):
    """Static controls through 1 kohm, band code as given."""
    levels = {**bits(code, ["b3", "b2", "b1", "b0"]), **bits(TRIM_CODE, TRIM_BITS), "sw_b": 0, "en": 1,
              "ck_en": 1, "slip": 0, "phase2": 0, "phase1": 0, "phase0": 0, "pre_dm": 0, "pre_cm": 0, "cal_p": 0, "cal_n": 0,
              **{f"code{bit}": 0 for bit in range(9)}, "dac_en": 0, "cmp_clk": 0, "cmp_swap": 0}
    lines = [f"v{name} {name}_source 0 {{{level}*vdd}}\nr{name} {name}_source {name} 1k" for name, level in levels.items()]
    return "\n".join(lines) + "\n" + extra


def run_timed(name, body, minutes):
    start = time.time()
    sim.run(name, body, includes=LEVELS, minutes=minutes)
    elapsed = time.time() - start
    print(f"{name} took {elapsed:.0f} s", flush=True)
    return elapsed


# Oscillator with every load it has in the loop, tuned from the bench
def oscillator_deck(name, code, vd):
    estimates = "\n".join(f"cwire_{net} {net} 0 {value}" for net, value in ESTIMATES.items())
    preset = (f"vpreset preset_source 0 pwl(0 {{vdd}} {PRESET_RELEASE} {{vdd}} {PRESET_RELEASE + 50e-12} 0)\n"
              "rpreset preset_source preset 1k")
    return f"""
vdd vdd 0 {{vdd}}
vsample vsample 0 0.6
{controls(code, preset)}
vtune_p vtp 0 {{vdd/2 + {vd / 2:.6f}}}
vtune_n vtn 0 {{vdd/2 - {vd / 2:.6f}}}
xbias en ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias
xpump_diode icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 mult=20 m=20
xqvco ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 sw_b ib_cmlq ck_q3 ck_q2 ck_q1 ck_q0 vdd 0 qvco
xdiv2 ip in half_p half_n half_mp half_mn ib_cml en vdd 0 div2_cml
xconv half_p half_n ck_i0 ck_i2 vdd 0 cml2cmos
xconv_m half_mp half_mn ck_i3 ck_i1 vdd 0 cml2cmos
xsel ck_i3 ck_i2 ck_i1 ck_i0 ck_q3 ck_q2 ck_q1 ck_q0 phase2 phase1 phase0 ck_en ck_half vdd 0 phase_sel
xdiv16 ck_half fb q3 q2 q1 q0 preset slip vdd 0 div16_tspc
xbuf_ip ip ck_ip en vdd 0 clk_buf
xbuf_qp qp ck_qp en vdd 0 clk_buf
xbuf_in in ck_in en vdd 0 clk_buf
xbuf_qn qn ck_qn en vdd 0 clk_buf
xload_ip ck_ip vsample 0 th_load
xload_qp ck_qp vsample 0 th_load
xload_in ck_in vsample 0 th_load
xload_qn ck_qn vsample 0 th_load
{estimates}
.ic v(ip)={{vdd/2 + {KICK}}} v(in)={{vdd/2 - {KICK}}}
.options method=trap klu
{sim.CONTROL}
tran {STEP} {CHARACTERISE_STOP} 0 {STEP}
wrdata {name}.txt v(ip) v(in) v(half_p) v(half_n) v(fb) v(vcm) v(vcal_p) v(vcal_n) v(vgn) v(vgp) v(vpl)
.endc
"""


def tank_figures(name, wave, divider=True, after=STEADY_FROM):
    """Frequency and steady amplitude of the I tank, and the divider's output; refuses a run that failed."""
    t = wave["time"]
    tank = wave["v(ip)"] - wave["v(in)"]
    try:
        amplitude = measure.steady_amplitude(t, tank, after, t[-1], minimum=DIVIDER_SWING)
        frequency = measure.frequency(t, tank, 0.0, after=after)
    except ValueError as error:
        raise sim.SimulationError(f"{name}: the oscillator is not running steadily ({error})") from None
    if not divider:
        return frequency, amplitude, None
    half = wave["v(half_p)"] - wave["v(half_n)"]
    try:
        halved = measure.frequency(t, half, 0.0, after=STEADY_FROM)
    except ValueError as error:
        raise sim.SimulationError(f"{name}: the divide-by-two stopped ({error})") from None
    if abs(halved * 2 / frequency - 1) > 0.01:
        raise sim.SimulationError(f"{name}: the divide-by-two gives {halved / 1e9:.4f} GHz from {frequency / 1e9:.4f} GHz")
    return frequency, amplitude, halved


def oscillator_run(code, vd, report_bias=False):
    name = f"osc_code{code}_vd{vd:+.1f}"
    run_timed(name, oscillator_deck(name, code, vd), minutes=10)
    wave = sim.read_wrdata(sim.folder() / f"{name}.txt")
    frequency, amplitude, _ = tank_figures(name, wave)

    # First fb edge within FB_CYCLES tank cycles of the preset release
    deadline = PRESET_RELEASE + FB_CYCLES / frequency
    if deadline > CHARACTERISE_STOP:
        raise sim.SimulationError(f"{name}: {frequency / 1e9:.4f} GHz is too slow to see fb within {FB_CYCLES} cycles")
    vdd = sim.corner()["vdd"]
    try:
        first_fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise", PRESET_RELEASE)[0]
    except ValueError:
        first_fb = None
    if first_fb is None or first_fb > deadline:
        raise sim.SimulationError(f"{name}: no fb edge within {FB_CYCLES} tank cycles "
                                  f"({(deadline - PRESET_RELEASE) * 1e9:.2f} ns) of the divider's preset release")
    print(f"code {code} vd {vd:+.2f} V: {frequency / 1e9:.4f} GHz, tank {amplitude:.3f} V peak differential, "
          f"fb {(first_fb - PRESET_RELEASE) * 1e9:.3f} ns after preset", flush=True)
    if report_bias:
        t = wave["time"]
        levels = {key[2:-1]: measure.time_average(t, wave[key], STEADY_FROM, t[-1])
                  for key in ("v(vcm)", "v(vcal_p)", "v(vcal_n)", "v(vgn)", "v(vgp)", "v(vpl)")}
        print("bias: " + ", ".join(f"{key} {value:.4f} V" for key, value in levels.items()), flush=True)
    return frequency


def characterise():
    """Band code, locked vd and Kvco from short oscillator runs."""
    print("characterising the oscillator", flush=True)
    found = {}
    for code in FIRST_CODES:
        found[code] = oscillator_run(code, 0.0, report_bias=not found)

    # Take the band code from the two mid codes
    low, high = FIRST_CODES
    try:
        code = measure.band_code(low, found[low], high, found[high], TARGET, CODES)
    except ValueError as error:
        raise sim.SimulationError(f"no band code: {error}") from None
    if code not in found:
        found[code] = oscillator_run(code, 0.0)
    print(f"band code {code}: {found[code] / 1e9:.4f} GHz at vd = 0", flush=True)

    # Tune towards 4 GHz; raising vd lowers the frequency
    points = {0.0: found[code]}
    direction = -1.0 if found[code] < TARGET else 1.0
    for size in TUNE_VD:
        vd = direction * size
        points[vd] = oscillator_run(code, vd)
        if min(points.values()) <= TARGET <= max(points.values()):
            break
    try:
        vd_lock, slope = measure.lock_point(list(points), list(points.values()), TARGET)
    except ValueError as error:
        raise sim.SimulationError(f"no lock point at code {code}: {error}") from None
    print(f"locked vd {vd_lock * 1e3:+.1f} mV, Kvco {slope / 1e6:.1f} MHz/V there", flush=True)
    return code, vd_lock, slope


# Whole IP with its switch loads, from preset codes and voltages
def loop_deck(name, code, vd_node, vd_filter, first_fb, stop):
    """The closed loop, or its start alone with ref held low when FIRST_FB is None.

    VD_NODE presets vtp - vtn and VD_FILTER the filter's C1 nodes.
    """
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
    zp, zn = filter_nodes()
    saved = "v(ref) v(fb) v(win) v(xip.vtp) v(xip.vtn) i(vdd) i(vsample)"
    if first_fb is None:
        saved += f" v(xip.ip) v(xip.in) v(xip.half_p) v(xip.half_n) v(xip.xlpf.{zp}) v(xip.xlpf.{zn})"
    return f"""
vdd vdd 0 {{vdd}}
vsample vsample 0 0.6
{reference}
rref ref_source ref 50
{controls(code, preset)}
xip vdd 0 ref ck_ip ck_qp ck_in ck_qn b3 b2 b1 b0 {' '.join(TRIM_BITS)} sw_b en hold
+ pre_dm pre_cm cal_p cal_n ck_en preset slip phase2 phase1 phase0 win lead fb q3 q2 q1 q0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 dac_en cmp_clk cmp_swap cmp_out staquo_analog
xload_ip ck_ip vsample 0 th_load
xload_qp ck_qp vsample 0 th_load
xload_in ck_in vsample 0 th_load
xload_qn ck_qn vsample 0 th_load
.ic v(xip.vtp)={vdd / 2 + vd_node / 2:.6f} v(xip.vtn)={vdd / 2 - vd_node / 2:.6f}
.ic v(xip.xlpf.{zp})={vdd / 2 + vd_filter / 2:.6f} v(xip.xlpf.{zn})={vdd / 2 - vd_filter / 2:.6f}
.ic v(xip.ip)={vdd / 2 + KICK:.6f} v(xip.in)={vdd / 2 - KICK:.6f}
.options method=trap klu
.save {saved}
{sim.CONTROL}
tran {STEP} {stop} 0 {STEP}
wrdata {name}.txt {saved}
.endc
"""


def start_wave(name):
    """The waveforms of a start run, with the tank and divider under the names tank_figures reads."""
    wave = sim.read_wrdata(sim.folder() / f"{name}.txt")
    for net in ("ip", "in", "half_p", "half_n"):
        wave[f"v({net})"] = wave[f"v(xip.{net})"]
    return wave


def filter_nodes():
    """The C1 nodes of the filter: the far ends of the resistors from vtp and vtn."""
    netlist = sim.netlist_text()
    block = re.search(r"(?ms)^\.subckt lpf .*?^\.ends", netlist)
    if not block:
        raise sim.SimulationError("no lpf subcircuit in the netlist")
    found = []
    for side in ("vtp", "vtn"):
        for line in block.group(0).splitlines():
            words = line.split()
            if words and words[0].upper().startswith("XR") and side in words[1:3]:
                found.append(words[2] if words[1] == side else words[1])
                break
        else:
            raise sim.SimulationError(f"no resistor from {side} in the filter")
    return found


def judge(wave, first_fb, vdd):
    """Skew, lock and power of a closed-loop run; refuses a run whose fb stopped early."""
    t = wave["time"]
    vd = wave["v(xip.vtp)"] - wave["v(xip.vtn)"]
    try:
        ref_edges = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
        fb_edges = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    except ValueError as error:
        raise sim.SimulationError(f"the loop gave no edges: {error}") from None

    # Skew at every reference edge once the pump runs, and lock on the last ones
    try:
        ref, skews = measure.skew_window(ref_edges, fb_edges, first_fb + 1e-9, t[-1] - SKEW_WINDOW_PS * 1e-12,
                                         minimum=LOCK_EDGES + 10)
        correction = measure.first_correction(ref, skews, t, vd)
        lock = measure.lock_figures(ref_edges, fb_edges, t[-1], LOCK_EDGES, TARGET, RATIO, SKEW_WINDOW_PS, LOCK_PPM)
    except ValueError as error:
        raise sim.SimulationError(f"lock cannot be judged: {error}") from None
    for index, (edge, value) in enumerate(zip(ref, skews)):
        print(f"cycle {index + 1:3d} at {edge * 1e9:8.1f} ns: skew {value * 1e12:+8.1f} ps", flush=True)
    print(f"first ten cycles: skew {correction['skew_start'] * 1e12:+.1f} to {correction['skew_end'] * 1e12:+.1f} ps, "
          f"vd {correction['vd_start'] * 1e3:+.1f} to {correction['vd_end'] * 1e3:+.1f} mV, "
          f"{'right' if correction['right_sign'] else 'WRONG'} sign", flush=True)
    print(f"last {LOCK_EDGES} reference edges: worst skew {measure.worst(lock['skews']) * 1e12:+.1f} ps, "
          f"frequency {lock['frequency'] / 1e9:.6f} GHz ({lock['ppm']:+.1f} ppm)", flush=True)
    if fb_edges[-1] < t[-1] - 1.5 / FREF:
        sim.figure("locked", 0)
        raise sim.SimulationError(f"fb stopped at {fb_edges[-1] * 1e9:.1f} ns, before the end of the run")

    # Supply power over the lock window, with the switch loads
    power = measure.total_power(t, [(vdd, wave["i(vdd)"]), (0.6, wave["i(vsample)"])], lock["start"], t[-1])
    vd_mean = measure.time_average(t, vd, lock["start"], t[-1])
    ripple = measure.peak_to_peak(t, vd, lock["start"], t[-1])
    win_fell = bool((wave["v(win)"][t >= lock["start"]] < vdd / 2).any())
    print(f"over the lock window: vd {vd_mean * 1e3:+.1f} mV with {ripple * 1e3:.1f} mV peak to peak, "
          f"win {'fell' if win_fell else 'stayed high'}", flush=True)
    return {"time": t, "vd": vd, "ref": ref, "skews": skews, "power": power, "ppm": lock["ppm"],
            "vd_mean": vd_mean, "ripple": ripple, "locked": lock["locked"] if correction["right_sign"] else 0}


def plot(t, ref, skews, vd, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(ref * 1e6, skews * 1e12, ".-", markersize=3)
    upper.axhspan(-SKEW_WINDOW_PS, SKEW_WINDOW_PS, color="0.9")
    upper.set_ylabel("fb - ref skew (ps)")
    upper.set_title(f"Closed loop on transistors (schematic), corner {corner}")
    lower.plot(t * 1e6, vd * 1e3)
    lower.set_ylabel("vd = vtp - vtn (mV)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    path = sim.folder() / "lock_transient.png"
    figure.savefig(path, dpi=120)
    print(f"wrote {path}", flush=True)


def bench():
    started = time.time()
    corner = sim.corner()
    vdd = corner["vdd"]
    refuse_hooks()
    print(f"figures from the schematic: cells from {os.environ['SIGNOFF_NETLIST']}, corner {corner['name']}", flush=True)

    # Characterise the oscillator
    code, vd_lock, kvco = characterise()

    # Tune the whole deck to 4 GHz and measure how far the oscillator's start moves vd
    # The tank's growing swing shifts the varactors' charge onto vtp and vtn within a few ns, and
    # that charge then leaks into C1 over tens of ns. Presetting vtp and vtn against the shift, with
    # C1 at the target, starts the loop at its locked frequency with nothing left to share. The
    # whole deck also runs off the oscillator runs, whose tuning sources hold vtp and vtn ripple-free
    # about vdd/2 rather than the pump's common mode, so its own frequency sets the target.
    kick_time = run_timed("loop_kick", loop_deck("loop_kick", code, vd_lock, vd_lock, None, KICK_STOP), minutes=10)
    wave = start_wave("loop_kick")
    frequency, amplitude, _ = tank_figures("loop_kick", wave, divider=False, after=KICK_READ)
    vd = wave["v(xip.vtp)"] - wave["v(xip.vtn)"]
    vd_window = measure.time_average(wave["time"], vd, KICK_READ, KICK_STOP)
    shift = measure.time_average(wave["time"], vd, *SHIFT_WINDOW) - vd_lock
    vd_target = vd_window - (frequency - TARGET) / kvco
    vd_node = vd_target - shift
    print(f"whole deck from the oscillator runs' lock point: {frequency / 1e9:.4f} GHz "
          f"({(frequency / TARGET - 1) * 1e6:+.0f} ppm) at vd {vd_window * 1e3:+.1f} mV; the start moves vd by "
          f"{shift * 1e3:+.1f} mV; vtp - vtn preset to {vd_node * 1e3:+.1f} mV, C1 to {vd_target * 1e3:+.1f} mV",
          flush=True)

    # Time the divider in the whole deck, ref held low and the pump on hold
    # Only a run of this deck gives the 2 GHz period that the preset release catches.
    start_stop = LOOP_RELEASE + 8e-9
    start_time = run_timed("loop_start", loop_deck("loop_start", code, vd_node, vd_target, None, start_stop), minutes=20)
    wave = start_wave("loop_start")
    frequency, amplitude, _ = tank_figures("loop_start", wave)
    vd_start = measure.time_average(wave["time"], wave["v(xip.vtp)"] - wave["v(xip.vtn)"], start_stop - 2e-9, start_stop)
    try:
        first_fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise", LOOP_RELEASE)[0]
    except ValueError as error:
        raise sim.SimulationError(f"loop_start: no fb edge after the preset ({error})") from None
    print(f"whole deck: {frequency / 1e9:.4f} GHz ({(frequency / TARGET - 1) * 1e6:+.0f} ppm), "
          f"tank {amplitude:.3f} V peak differential, vd {vd_start * 1e3:+.1f} mV, "
          f"first fb edge {(first_fb - LOOP_RELEASE) * 1e9:.3f} ns after preset", flush=True)

    # Run the whole loop
    print(f"closed loop for {LOOP_STOP * 1e6:.2f} us, fb {SKEW0 * 1e12:.0f} ps late", flush=True)
    elapsed = run_timed("loop", loop_deck("loop", code, vd_node, vd_target, first_fb, LOOP_STOP), minutes=90)
    result = judge(sim.read_wrdata(sim.folder() / "loop.txt"), first_fb, vdd)
    print(f"vd preset {vd_target * 1e3:+.1f} mV", flush=True)
    minutes = (time.time() - started) / 60
    print(f"closed loop {elapsed / 60:.1f} min, its start {(kick_time + start_time) / 60:.1f} min, "
          f"whole bench {minutes:.1f} min", flush=True)
    plot(result["time"], result["ref"], result["skews"], result["vd"], corner["name"])

    sim.figure("locked", result["locked"])
    sim.figure("power_mw", result["power"] * 1e3)
    sim.figure("skew_initial_ps", result["skews"][0] * 1e12)
    sim.figure("skew_final_ps", result["skews"][-1] * 1e12)
    sim.figure("lock_ppm", result["ppm"])
    sim.figure("band_code", code)
    sim.figure("vd_lock_mv", result["vd_mean"] * 1e3)
    sim.figure("vd_pp_mv", result["ripple"] * 1e3)
    sim.figure("kvco_mhz_per_v", kvco / 1e6)
    sim.figure("loop_minutes", elapsed / 60)
    sim.figure("bench_minutes", minutes)

    # Judge the step: static skew, first zero crossing and overshoot, fb after ref positive as in the pump bench
    try:
        static = measure.static_skew(result["skews"], LOCK_EDGES)
        crossing, cycles = measure.first_zero_crossing(result["ref"], result["skews"])
        overshoot = measure.overshoot_pct(result["skews"])
    except ValueError as error:
        raise sim.SimulationError(f"the step cannot be judged: {error}") from None
    print(f"step from {result['skews'][0] * 1e12:+.1f} ps at the ref edge at {result['ref'][0] * 1e9:.2f} ns: "
          f"first zero crossing {crossing * 1e9:.2f} ns ({cycles:.2f} cycles) later, overshoot {overshoot:.1f} %, "
          f"static skew {static * 1e12:+.2f} ps over the last {LOCK_EDGES} edges", flush=True)
    sim.figure("static_skew_ps", static * 1e12)
    sim.figure("step_zero_cross_ns", crossing * 1e9)
    sim.figure("step_zero_cross_cycle", cycles)
    sim.figure("step_overshoot_pct", overshoot)


if __name__ == "__main__":
    sim.main(bench)
