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
LOOP_RELEASE = 12e-9
LOOP_STOP = 0.45e-6
LOCK_EDGES = 16
SKEW_WINDOW_PS = 100
LOCK_PPM = 100

# Held start from the operating point, long enough for the nodes behind the tanks' coupling capacitors
# to settle (design review, W10). Its samples are kept every 20 ps, which is enough for node means.
SETTLE_STOP = 200e-9
SETTLE_SAMPLE = 20e-12
SETTLE_EARLY = (16e-9, 24e-9)
SETTLE_READ = 8e-9
SLOW_MV = 2.0
COUPLED_FIT = 0.95

# Presets of the closed loop's start, trimmed on short held runs. Each round moves every trimmed preset
# by its node's deviation from the settled state over the trim window, once the tanks have started.
TRIM_ROUNDS = 3
TRIM_STOP = 10e-9
TRIM_WINDOW = (6e-9, 10e-9)
START_PPM = 100

# Cells whose nets may settle slowly once the tanks run, by instance in the whole deck. The pump and
# filter are left out: their nets follow vtp and vtn, which have presets of their own.
SETTLE_CELLS = {"osc_core": ("xqvco.xcore_i", "xqvco.xcore_q"), "osc_couple": ("xqvco.xcouple_i", "xqvco.xcouple_q"),
                "cap_bank": ("xqvco.xbank_i", "xqvco.xbank_q"), "div2_cml": ("xdiv2", "xqvco.xdiv_replica"),
                "cml2cmos": ("xconv", "xconv_m", "xqvco.xconv_replica", "xqvco.xconv_replica_m"),
                "clk_buf": ("xbuf_ip", "xbuf_qp", "xbuf_in", "xbuf_qn"), "bias": ("xbias",)}
SETTLE_NETS = ("vgn", "vgp", "vpl", "vcm", "vcal_p", "vcal_n", "ib_cml", "ib_cmlq", "icp_ref", "xqvco.vddo_i", "xqvco.vddo_q")
TANKS = ("ip", "in", "qp", "qn")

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
def loop_deck(name, code, presets, first_fb, stop, saved=(), sample=STEP):
    """The closed loop, or a held start with ref low and the pump on hold when FIRST_FB is None.

    PRESETS maps nets of the IP, named from inside it, to their .ic values. SAVED adds nets to the
    waveforms, and SAMPLE spaces the samples that the run keeps.
    """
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
    vectors = " ".join(["v(ref) v(fb) v(win) v(xip.vtp) v(xip.vtn) i(vdd) i(vsample)"] + [f"v(xip.{net})" for net in saved])
    ics = "\n".join(f".ic v(xip.{net})={value:.6f}" for net, value in presets.items())
    interpolate = " interp" if sample > STEP else ""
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
{ics}
.options method=trap klu{interpolate}
.save {vectors}
{sim.CONTROL}
tran {sample} {stop} 0 {STEP}
wrdata {name}.txt {vectors}
.endc
"""


def operating_presets(vdd, vd, filter_nodes):
    """Presets of a start from the operating point: vtp - vtn and the C1 nodes at VD, and a kick on the I tank."""
    zp, zn = filter_nodes
    return {"vtp": vdd / 2 + vd / 2, "vtn": vdd / 2 - vd / 2, f"xlpf.{zp}": vdd / 2 + vd / 2,
            f"xlpf.{zn}": vdd / 2 - vd / 2, "ip": vdd / 2 + KICK, "in": vdd / 2 - KICK}


def settle_candidates():
    """Nets of the oscillator, its dividers, buffers and bias, named from inside the IP."""
    text = sim.netlist_text()
    nets = list(SETTLE_NETS)
    for cell, instances in SETTLE_CELLS.items():
        try:
            inner = measure.internal_nets(text, cell)
        except ValueError as error:
            raise sim.SimulationError(f"no nets to settle in {cell}: {error}") from None
        nets += [f"{instance}.{net}" for instance in instances for net in inner]
    return nets


def window_mean(t, y, window):
    try:
        return measure.time_average(t, y, *window)
    except ValueError as error:
        raise sim.SimulationError(f"no mean over {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns: {error}") from None


def settled_state(wave, candidates, filter_nodes, coil_q):
    """The settled state at the end of the held start, and the nets that settle slowly.

    A net is slow when its mean over SETTLE_EARLY differs from its mean at the end by more than SLOW_MV.
    A slow net behind a capacitor from a tank (the tanks explain COUPLED_FIT of its swing) carries its
    share of the I tank's kick and is trimmed at the start.
    """
    t = wave["time"]
    end = (t[-1] - SETTLE_READ, t[-1])
    zp, zn = filter_nodes
    tank_i = wave["v(xip.ip)"] - wave["v(xip.in)"]
    tank_q = wave["v(xip.qp)"] - wave["v(xip.qn)"]
    means = {net: window_mean(t, wave[f"v(xip.{net})"], end)
             for net in (*TANKS, "vtp", "vtn", f"xlpf.{zp}", f"xlpf.{zn}")}
    slow = {}
    for net in candidates:
        y = wave[f"v(xip.{net})"]
        settled = window_mean(t, y, end)
        moved = window_mean(t, y, SETTLE_EARLY) - settled
        if abs(moved) * 1e3 <= SLOW_MV:
            continue
        try:
            share = measure.tank_share(t, y, tank_i, tank_q, *end)
        except ValueError as error:
            raise sim.SimulationError(f"loop_settle: no tank share for {net}: {error}") from None
        coupled = share["fit"] >= COUPLED_FIT
        slow[net] = {"settled": settled, "moved": moved, "share": share["share"] if coupled else 0.0, "coupled": coupled}
        means[net] = settled
    try:
        amplitude = measure.steady_amplitude(t, tank_i / 2, *end, minimum=DIVIDER_SWING / 2)
        frequency = measure.window_frequency(t, tank_i, t[-1] - SETTLE_STOP / 4, t[-1])
        earlier = measure.window_frequency(t, tank_i, t[-1] - SETTLE_STOP / 2, t[-1] - SETTLE_STOP / 4)
    except ValueError as error:
        raise sim.SimulationError(f"loop_settle: the oscillator is not running steadily ({error})") from None
    return {"means": means, "slow": slow, "frequency": frequency, "drift_ppm": 1e6 * (frequency / earlier - 1),
            "vd": means["vtp"] - means["vtn"], "kick": amplitude * sim.COIL_SERIES / coil_q / sim.COIL_REACTANCE}


def start_presets(state, trim, vd_target, filter_nodes):
    """Presets of a start from the settled state, with the tanks at their running means and a kick on I.

    The kick is sized so that the operating point's current in the I coil is the tank's running peak
    current. Every slow net takes its settled mean and its share of the kick, and the trimmed ones
    their trim. vtp - vtn and C1 are set at VD_TARGET, and vtp and vtn are then moved by their trims.
    """
    means, kick = state["means"], state["kick"]
    zp, zn = filter_nodes
    presets = {"ip": means["ip"] + kick, "in": means["in"] - kick, "qp": means["qp"], "qn": means["qn"]}
    for net, node in state["slow"].items():
        presets[net] = node["settled"] + node["share"] * 2 * kick - trim["nets"].get(net, 0.0)
    common = 0.5 * (means["vtp"] + means["vtn"]) - trim["common"]
    filter_common = 0.5 * (means[f"xlpf.{zp}"] + means[f"xlpf.{zn}"])
    tuning = vd_target - trim["vd"]
    presets.update({"vtp": common + tuning / 2, "vtn": common - tuning / 2,
                    f"xlpf.{zp}": filter_common + vd_target / 2, f"xlpf.{zn}": filter_common - vd_target / 2})
    return presets


def start_deviations(wave, state, filter_nodes, window=TRIM_WINDOW):
    """Each trimmed net's mean over WINDOW less its settled mean, and the same for vtp - vtn and the
    tuning common mode, each against C1 and against the difference they settled at."""
    t = wave["time"]
    zp, zn = filter_nodes
    means = state["means"]
    vtp, vtn = wave["v(xip.vtp)"], wave["v(xip.vtn)"]
    cp, cn = wave[f"v(xip.xlpf.{zp})"], wave[f"v(xip.xlpf.{zn})"]
    settled_vd = (means["vtp"] - means["vtn"]) - (means[f"xlpf.{zp}"] - means[f"xlpf.{zn}"])
    settled_common = 0.5 * (means["vtp"] + means["vtn"] - means[f"xlpf.{zp}"] - means[f"xlpf.{zn}"])
    deviations = {"vd": window_mean(t, vtp - vtn - cp + cn, window) - settled_vd,
                  "common": window_mean(t, 0.5 * (vtp + vtn - cp - cn), window) - settled_common, "nets": {}}
    for net, node in state["slow"].items():
        if node["coupled"]:
            deviations["nets"][net] = window_mean(t, wave[f"v(xip.{net})"], window) - node["settled"]
    return deviations


def add_deviations(trim, deviations):
    nets = {net: trim["nets"].get(net, 0.0) + value for net, value in deviations["nets"].items()}
    return {"vd": trim["vd"] + deviations["vd"], "common": trim["common"] + deviations["common"], "nets": nets}


def print_deviations(label, deviations):
    worst = max(deviations["nets"], key=lambda net: abs(deviations["nets"][net]), default=None)
    text = f"{label}: vtp - vtn {deviations['vd'] * 1e3:+.1f} mV and common mode {deviations['common'] * 1e3:+.1f} mV off"
    if worst is not None:
        text += f", worst net {worst} {deviations['nets'][worst] * 1e3:+.1f} mV off"
    print(text + " their settled state", flush=True)


def tank_frequency(name, wave, start, stop):
    try:
        return measure.window_frequency(wave["time"], wave["v(xip.ip)"] - wave["v(xip.in)"], start, stop)
    except ValueError as error:
        raise sim.SimulationError(f"{name}: no tank frequency over {start * 1e9:.1f} to {stop * 1e9:.1f} ns ({error})") from None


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
          f"vd {correction['vd_start'] * 1e3:+.1f} mV over the first cycle and {correction['vd_end'] * 1e3:+.1f} mV over the tenth, "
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

    # Run the whole deck from its operating point, held, until the oscillator has settled
    # The tanks' running mean and swing pull the varactor gates, the open bank plates and the dividers'
    # input gates through their coupling capacitors, and these settle through their bias resistors over
    # 100 ns and more (design review, W10). The run gives the settled means, which nets are slow, and
    # the whole deck's own frequency near the oscillator runs' lock point.
    filters = filter_nodes()
    candidates = settle_candidates()
    saved = [*TANKS, *(f"xlpf.{node}" for node in filters), *candidates]
    deck = loop_deck("loop_settle", code, operating_presets(vdd, vd_lock, filters), None, SETTLE_STOP, saved, SETTLE_SAMPLE)
    settle_time = run_timed("loop_settle", deck, minutes=40)
    state = settled_state(sim.read_wrdata(sim.folder() / "loop_settle.txt"), candidates, filters, corner["coil_q"])
    vd_target = state["vd"] - (state["frequency"] - TARGET) / kvco
    print(f"held start of {SETTLE_STOP * 1e9:.0f} ns: {state['frequency'] / 1e9:.6f} GHz "
          f"({(state['frequency'] / TARGET - 1) * 1e6:+.0f} ppm) at vd {state['vd'] * 1e3:+.1f} mV, "
          f"{state['drift_ppm']:+.1f} ppm from the quarter before; target vd {vd_target * 1e3:+.1f} mV", flush=True)
    for net, node in state["slow"].items():
        print(f"  slow net {net}: settles at {node['settled']:.4f} V, {node['moved'] * 1e3:+.1f} mV from it over "
              f"{SETTLE_EARLY[0] * 1e9:.0f} to {SETTLE_EARLY[1] * 1e9:.0f} ns"
              + (f", {node['share']:+.3f} of the I tank" if node["coupled"] else ""), flush=True)

    # Trim the start's presets on short held runs
    # Once the tanks run, their swing moves charge onto vtp and vtn and onto the slow nets within a few
    # ns, and that charge then leaks away over tens of ns. Each round moves vtp - vtn, their common
    # mode and the slow nets behind the tanks against what they still lack after the start.
    trim = {"vd": 0.0, "common": 0.0, "nets": {}}
    trimmed = [net for net, node in state["slow"].items() if node["coupled"]]
    saved = [*TANKS, *(f"xlpf.{node}" for node in filters), *trimmed]
    trim_time = 0.0
    for index in range(TRIM_ROUNDS):
        name = f"loop_trim{index}"
        presets = start_presets(state, trim, vd_target, filters)
        trim_time += run_timed(name, loop_deck(name, code, presets, None, TRIM_STOP, saved), minutes=10)
        wave = sim.read_wrdata(sim.folder() / f"{name}.txt")
        deviations = start_deviations(wave, state, filters)
        frequency = tank_frequency(name, wave, *TRIM_WINDOW)
        print_deviations(f"{name} at {(frequency / TARGET - 1) * 1e6:+.0f} ppm", deviations)
        trim = add_deviations(trim, deviations)

    # Time the divider in the whole deck from the trimmed start, ref held low and the pump on hold
    # Only a run of this deck gives the 2 GHz period that the preset release catches. The tank's
    # frequency over the reference period before the first fb edge then sets the target once more.
    start_stop = LOOP_RELEASE + 8e-9
    presets = start_presets(state, trim, vd_target, filters)
    deck = loop_deck("loop_start", code, presets, None, start_stop, [*saved, "half_p", "half_n"])
    start_time = run_timed("loop_start", deck, minutes=20)
    wave = start_wave("loop_start")
    frequency, amplitude, _ = tank_figures("loop_start", wave)
    try:
        first_fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise", LOOP_RELEASE)[0]
    except ValueError as error:
        raise sim.SimulationError(f"loop_start: no fb edge after the preset ({error})") from None
    start_window = (first_fb - 1 / FREF, first_fb)
    start_frequency = tank_frequency("loop_start", wave, *start_window)
    deviations = start_deviations(wave, state, filters)
    print_deviations("loop_start", deviations)
    trim = add_deviations(trim, deviations)
    vd_target -= (start_frequency - TARGET) / kvco
    presets = start_presets(state, trim, vd_target, filters)
    print(f"whole deck: {(start_frequency / TARGET - 1) * 1e6:+.0f} ppm over the reference period before the first fb "
          f"edge, tank {amplitude:.3f} V peak differential, first fb edge {(first_fb - LOOP_RELEASE) * 1e9:.3f} ns "
          f"after preset; vtp - vtn preset to {(presets['vtp'] - presets['vtn']) * 1e3:+.1f} mV, "
          f"C1 to {vd_target * 1e3:+.1f} mV", flush=True)

    # Run the whole loop from the same start
    print(f"closed loop for {LOOP_STOP * 1e6:.2f} us, fb {SKEW0 * 1e12:.0f} ps late", flush=True)
    deck = loop_deck("loop", code, presets, first_fb, LOOP_STOP, ["ip", "in"])
    elapsed = run_timed("loop", deck, minutes=90)
    wave = sim.read_wrdata(sim.folder() / "loop.txt")
    start_ppm = (tank_frequency("loop", wave, *start_window) / TARGET - 1) * 1e6
    print(f"the closed loop starts {start_ppm:+.1f} ppm from {TARGET / 1e9:.3f} GHz over {start_window[0] * 1e9:.1f} "
          f"to {start_window[1] * 1e9:.1f} ns, before the pump's first pulse", flush=True)
    result = judge(wave, first_fb, vdd)
    minutes = (time.time() - started) / 60
    print(f"closed loop {elapsed / 60:.1f} min, its start {(settle_time + trim_time + start_time) / 60:.1f} min, "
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
    sim.figure("start_ppm", start_ppm)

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

    # Refuse a loop that did not start from the oscillator's settled state
    if abs(start_ppm) > START_PPM:
        raise sim.SimulationError(f"the closed loop started {start_ppm:+.1f} ppm from {TARGET / 1e9:.3f} GHz, "
                                  f"beyond the {START_PPM} ppm of a start from the settled oscillator")


if __name__ == "__main__":
    sim.main(bench)
