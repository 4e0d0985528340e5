#!/usr/bin/env python3
"""Filter preset bench: vdac, comparator search and preset"""

import re
import subprocess

import measure
import sim

PERIOD = 8e-9
FIRST_EDGE = 40e-9
CLOCK_EDGE = 100e-12
CLOCK_SOURCE = 200
LOGIC_EDGE = 100e-12
LOGIC_SOURCE = 1e3
LOGIC_LOAD = 5e-15
SAMPLE_DELAY = 1.5e-9
SAMPLE_WIDTH = 150e-12
BITS = 9
TOP = 2 ** BITS - 1
MID = 2 ** (BITS - 1)
DECISIONS = 2 * BITS
PRESET_AT = FIRST_EDGE + DECISIONS * PERIOD
PRESET_TIME = 0.2e-6
STOP = PRESET_AT + PRESET_TIME + 2e-9
FAR_END = 0.8
FAR_COMMON = 0.2
VD_POINTS = {"m078": -0.78, "mid": 0.0021, "p078": 0.78}
CARRY = 8
LEVELS = ["spice/coil_pi.spice"]
CELLS = ("vdac", "vcomp", "lpf", "bias", "osc_core")
CODE_PINS = [f"code{bit}" for bit in reversed(range(BITS))]

# Successive approximation register of the bench: code 256 in reset, one bit a sample, then the same search
# with swap high, and the mean of the two codes
SAR_VERILOG = """`timescale 1ps/1ps
module vdac_sar(input [2:0] in, output reg [10:0] out);
  wire sample = in[2];
  wire reset = in[1];
  wire decision = in[0];
  reg [3:0] position;
  reg [8:0] first;
  wire [8:0] last = decision ? out[8:0] : out[8:0] & ~(9'd1 << position);
  always @(posedge sample or posedge reset)
    if (reset) begin
      out <= 11'b00100000000;
      position <= 4'd8;
      first <= 9'd0;
    end else if (!out[10]) begin
      if (position != 4'd0) begin
        out[8:0] <= last | (9'd1 << (position - 4'd1));
        position <= position - 4'd1;
      end else if (!out[9]) begin
        first <= last;
        out[9] <= 1'b1;
        out[8:0] <= 9'b100000000;
        position <= 4'd8;
      end else begin
        out[8:0] <= ({1'b0, first} + {1'b0, last} + 10'd1) >> 1;
        out[10] <= 1'b1;
      end
    end
endmodule
"""


def compile_sar():
    """Compile the register for d_cosim in the run folder."""
    work = sim.folder()
    (work / "vdac_sar.v").write_text(SAR_VERILOG)
    done = subprocess.run(["iverilog", "-o", "vdac_sar", "vdac_sar.v"], cwd=work, capture_output=True, text=True)
    if done.returncode != 0:
        raise sim.SimulationError(f"iverilog failed: {done.stderr.strip()}")


def filter_with_loads(name, pre_dm, vdd):
    """One filter with both oscillator cores' varactors on it, the cores switched off on their coils."""
    return "\n".join([
        f"x{name} vtp_{name} vtn_{name} {pre_dm} 0 0 0 dac_p dac_n vcal_p vcal_n vcm vdd 0 lpf",
        f"xcore_i_{name} ip_{name} in_{name} vtp_{name} vtn_{name} vgn vgp vdd vddo_i_{name} vdd 0 osc_core",
        f"xcore_q_{name} qp_{name} qn_{name} vtp_{name} vtn_{name} vgn vgp vdd vddo_q_{name} vdd 0 osc_core",
        f"xcoil_i_{name} ip_{name} in_{name} coil_pi",
        f"xcoil_q_{name} qp_{name} qn_{name} coil_pi",
        *[f"cwire_{net}_{name} {net}_{name} 0 20f" for net in ("ip", "in", "qp", "qn")],
        *[f"cwire_{net}_{name} {net}_{name} 0 10f" for net in ("vtp", "vtn")],
    ])


def ic(name, vd, common):
    high, low = common + vd / 2, common - vd / 2
    return (f".ic v(vtp_{name})={high:.4f} v(vtn_{name})={low:.4f} "
            f"v(x{name}.xp)={high:.4f} v(x{name}.xn)={low:.4f}")


def clock(vdd):
    """Comparator clock: one pulse a decision and one more, then low, so the preset runs with a quiet comparator."""
    points = [(0.0, 0.0)]
    for cycle in range(DECISIONS + 1):
        rise = FIRST_EDGE + cycle * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0.0)]
    return f"vclk clk_src 0 pwl({' '.join(f'{time:.6e} {value:g}' for time, value in points)})"


def search_deck(vdd, held, start):
    """Held filter on the comparator, the register on the code pins, and a second filter preset at PRESET_AT."""
    vcm = vdd / 2
    samples = f"pulse(0 {vdd} {FIRST_EDGE + SAMPLE_DELAY:.6e} 20p 20p {SAMPLE_WIDTH:.6e} {PERIOD:.6e})"
    lines = [
        "* supplies: the vdac on its own source",
        f"vsup vdd 0 {vdd}",
        f"vsup_dac vdd_dac 0 {vdd}",
        "",
        "* bias cell, divider currents into bench loads",
        "xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias",
        "rib_cml ib_cml 0 4.7k",
        "rib_cmlq ib_cmlq 0 4.7k",
        "",
        "* enables and the comparator clock from logic gates",
        f"ven en_src 0 {vdd}",
        f"ren en_src dac_en {LOGIC_SOURCE:g}",
        f"rcen en_src cmp_en {LOGIC_SOURCE:g}",
        clock(vdd),
        f"rclk clk_src cmp_clk {CLOCK_SOURCE}",
        "",
        "* vdac and comparator: the held filter against dac_p - dac_n",
        f"xvdac {' '.join(CODE_PINS)} dac_en vcm dac_p dac_n vdd_dac 0 vdac",
        "xvcomp cmp_clk vtp_held vtn_held dac_p dac_n cmp_swap cmp_out cmp_en vdd 0 vcomp",
        "",
        "* register: samples the decision half a cycle after each clock edge",
        f"vsample sample_src 0 {samples}",
        f"vreset reset_src 0 pwl(0 {vdd} {FIRST_EDGE - SAMPLE_DELAY:.6e} {vdd} {FIRST_EDGE - SAMPLE_DELAY + 50e-12:.6e} 0)",
        f"aadc [sample_src reset_src cmp_out] [d_sample d_reset d_decision] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p",
        "asar [d_sample d_reset d_decision] [d_done d_swap " + " ".join(f"d_{pin}" for pin in CODE_PINS) + "] sar",
        '.model sar d_cosim simulation="ivlng" sim_args=["vdac_sar"] delay=100e-12',
        "adac [d_done d_swap " + " ".join(f"d_{pin}" for pin in CODE_PINS) + "] [done swap_src "
        + " ".join(f"{pin}_src" for pin in CODE_PINS) + "] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={LOGIC_EDGE:g} t_fall={LOGIC_EDGE:g}",
        *[f"r{pin} {pin}_src {pin} {LOGIC_SOURCE:g}" for pin in CODE_PINS],
        f"rswap swap_src cmp_swap {LOGIC_SOURCE:g}",
        "",
        "* held filter, and the filter to preset from the far end",
        filter_with_loads("held", "0", vdd),
        f"vpre pre_src 0 pwl(0 0 {PRESET_AT:.6e} 0 {PRESET_AT + LOGIC_EDGE:.6e} {vdd})",
        f"rpre pre_src pre_dm {LOGIC_SOURCE:g}",
        filter_with_loads("wake", "pre_dm", vdd),
        ic("held", held, vcm),
        ic("wake", start, vcm + FAR_COMMON),
        "",
        "* wire estimates on the nets this bench wires",
        *[f"cwire_{net} {net} 0 {LOGIC_LOAD:g}" for net in (*CODE_PINS, "dac_en", "cmp_en", "cmp_clk", "cmp_swap", "cmp_out", "pre_dm")],
        *[f"cwire_{net} {net} 0 5f" for net in ("dac_p", "dac_n", "vcm", "vcal_p", "vcal_n", "vgn", "vgp", "icp_ref")],
    ]
    return "\n".join(lines)


def search_run(vdd, name, held, start):
    """Run the search and the preset for one held vd; return the waveforms."""
    saved = ["v(cmp_clk)", "v(cmp_out)", "v(dac_p)", "v(dac_n)", "v(vtp_held)", "v(vtn_held)", "v(vtp_wake)",
             "v(vtn_wake)", "v(done)", "v(cmp_swap)", *[f"v({pin})" for pin in CODE_PINS]]
    body = "\n".join([
        search_deck(vdd, held, start),
        ".options method=trap",
        sim.CONTROL,
        f"tran 20p {STOP:.6e} 0 50p",
        f"wrdata {name}.txt {' '.join(saved)}",
        ".endc",
    ])
    return sim.transient(name, body, STOP, includes=LEVELS)


def checked(what, function, *args, **keywords):
    """Call a measurement, turning a refusal into a bench failure that names WHAT."""
    try:
        return function(*args, **keywords)
    except ValueError as error:
        raise sim.SimulationError(f"{what}: {error}") from None


def search_figures(vdd, name, held, start, waves):
    """Decisions, code, the preset's vd at 0.2 us, and a check that both filters began where the bench put them."""
    time = waves["time"]
    held_wave = waves["v(vtp_held)"] - waves["v(vtn_held)"]
    wake_wave = waves["v(vtp_wake)"] - waves["v(vtn_wake)"]
    for label, wave, expected in (("held", held_wave, held), ("wake", wake_wave, start)):
        if abs(wave[0] - expected) > 2e-3:
            raise sim.SimulationError(f"{name}: the {label} filter starts at {wave[0]:+.4f} V, not {expected:+.4f} V")

    # Read each decision just before the register samples it, and the code once the register is done
    samples = [FIRST_EDGE + cycle * PERIOD + SAMPLE_DELAY - 0.2e-9 for cycle in range(DECISIONS)]
    outs = [checked(f"{name} decision", measure.value_at, time, waves["v(cmp_out)"], instant) for instant in samples]
    decisions = checked(f"{name} decisions", measure.logic_levels, outs, vdd)
    swaps = [checked(f"{name} swap", measure.value_at, time, waves["v(cmp_swap)"], instant) for instant in samples]
    if checked(f"{name} swap", measure.logic_levels, swaps, vdd) != [0] * BITS + [1] * BITS:
        raise sim.SimulationError(f"{name}: swap is not low for the first search and high for the second")
    searches = [checked(f"{name} decisions", measure.sar_code, part) for part in (decisions[:BITS], decisions[BITS:])]
    expected = checked(f"{name} codes", measure.paired_code, *searches, TOP)
    read_at = PRESET_AT - 1e-9
    code = checked(f"{name} code", measure.code_at, time, [waves[f"v({pin})"] for pin in CODE_PINS], vdd, read_at)
    done_level = checked(f"{name} done", measure.value_at, time, waves["v(done)"], read_at)
    done = checked(f"{name} done", measure.logic_levels, [done_level], vdd)[0]
    if not done or code != expected:
        raise sim.SimulationError(f"{name}: the register holds code {code} (done {done}) against {expected} "
                                  "from the comparator's decisions")
    clock_edges = checked(f"{name} clock", measure.crossings, time, waves["v(cmp_clk)"], vdd / 2, "rise")
    if clock_edges.size < DECISIONS + 1:
        raise sim.SimulationError(f"{name}: {clock_edges.size} comparator clock edges, {DECISIONS + 1} needed")

    # Take the held vd as the search saw it at its last decision, since the second filter's preset later
    # disturbs the held one through the comparator, which a single filter never sees
    first = checked(f"{name} held", measure.value_at, time, held_wave, FIRST_EDGE)
    last = checked(f"{name} held", measure.value_at, time, held_wave, FIRST_EDGE + (DECISIONS - 1) * PERIOD)
    preset = checked(f"{name} preset", measure.value_at, time, wake_wave, PRESET_AT + PRESET_TIME)
    print(f"  {name}: held vd {first:+.5f} V at the first decision and {last:+.5f} V at the last, decisions "
          f"{''.join(str(bit) for bit in decisions[:BITS])} and {''.join(str(bit) for bit in decisions[BITS:])} "
          f"(codes {searches[0]} and {searches[1]}), code {code}; preset from {start:+.2f} V reads {preset:+.5f} V "
          "at 0.2 us", flush=True)
    return {"code": code, "searches": searches, "preset": preset, "held": last, "drift": last - first}


def static_deck(vdd, codes):
    """The vdac alone on the bias cell's vcm: vd at each code, then the supply current on and off."""
    lines = [
        f"vsup vdd 0 {vdd}",
        f"vsup_dac vdd_dac 0 {vdd}",
        "xbias vdd ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd 0 bias",
        "rib_cml ib_cml 0 4.7k",
        "rib_cmlq ib_cmlq 0 4.7k",
        f"ven dac_en 0 {vdd}",
        *[f"v{pin} {pin} 0 0" for pin in CODE_PINS],
        f"xvdac {' '.join(CODE_PINS)} dac_en vcm dac_p dac_n vdd_dac 0 vdac",
    ]
    control = []
    for code in codes:
        control += [f"alter v{pin} dc = {vdd if code >> (BITS - 1 - index) & 1 else 0}" for index, pin in enumerate(CODE_PINS)]
        control += ["op", f"echo static {code} $&v(dac_p) $&v(dac_n) $&i(vsup_dac)"]
    control += [f"alter v{pin} dc = {vdd if MID >> (BITS - 1 - index) & 1 else 0}" for index, pin in enumerate(CODE_PINS)]
    control += ["alter ven dc = 0", "op", "echo standby $&i(vsup_dac)"]
    body = "\n".join([*lines, sim.CONTROL, "option klu", *control, ".endc"])
    log = sim.run("vdac_static", body)
    table = {int(code): (float(p) - float(n), -float(current))
             for code, p, n, current in re.findall(r"(?m)^static (\d+) (\S+) (\S+) (\S+)\s*$", log)}
    missing = [code for code in codes if code not in table]
    if missing:
        raise sim.SimulationError(f"vdac_static printed no value for codes {missing[:5]}")
    return table, -sim.echoed(log, "standby", "vdac_static")


def static_codes(found):
    """Both ends, mid-code, each side of every carry into bit 3 and up, and each found code with its neighbours."""
    codes = {0, TOP, MID}
    for carry in range(CARRY, TOP + 1, CARRY):
        codes |= {carry - 1, carry}
    for code in found:
        codes |= {max(code - 1, 0), code, min(code + 1, TOP)}
    return sorted(codes)


def bench():
    corner = sim.corner()
    vdd = corner["vdd"]
    sim.require_cells(CELLS)
    print(f"vdac bench at {corner['name']}, seed {corner['seed'] or 'none'}", flush=True)
    compile_sar()

    # Search each held vd on transistors, then preset the second filter from the far end
    print("search and preset", flush=True)
    results = {}
    for name, held in VD_POINTS.items():
        start = -FAR_END if held >= 0 else FAR_END
        waves = search_run(vdd, f"vdac_{name}", held, start)
        results[name] = search_figures(vdd, f"vdac_{name}", held, start, waves)

    # Characterise the vdac at the carries and at the codes found
    print("static characterisation", flush=True)
    found = [code for result in results.values() for code in (result["code"], *result["searches"])]
    table, standby = static_deck(vdd, static_codes(found))
    codes = sorted(table)
    values = [table[code][0] for code in codes]
    low, high = checked("range", measure.dac_range, codes, values, TOP)
    _, largest, dnl = checked("steps", measure.dac_steps, codes, values, TOP)
    mid, mid_lsb = checked("mid-code", measure.mid_code_error, codes, values, MID, TOP)
    lsb = (high - low) / TOP
    print(f"  vd from {low:+.5f} V at code 0 to {high:+.5f} V at code {TOP}, {lsb * 1e3:.3f} mV a code; "
          f"code {MID} at {mid * 1e3:+.3f} mV; largest step {largest * 1e3:.3f} mV and DNL {dnl:+.2f} at worst over "
          f"{len(codes)} codes", flush=True)

    # Split each preset error into the code's own error and the settling left at 0.2 us
    errors = {}
    for name, result in results.items():
        target = table[result["code"]][0]
        quant = result["held"] - target
        settle = result["preset"] - target
        error = result["preset"] - result["held"]
        errors[name] = error
        print(f"  {name}: code {result['code']} gives {target:+.5f} V; code error {quant * 1e3:+.3f} mV, "
              f"settling {settle * 1e3:+.3f} mV, preset {error * 1e3:+.3f} mV", flush=True)
        result.update(quant=quant, settle=settle, error=error)

    print("figures from the schematic", flush=True)
    for name, result in results.items():
        sim.figure(f"sar_code_{name}", result["code"])
        sim.figure(f"offset_{name}_mv", (table[result["searches"][1]][0] - table[result["searches"][0]][0]) / 2 * 1e3)
        sim.figure(f"preset_err_{name}_mv", abs(result["error"]) * 1e3)
        sim.figure(f"quant_err_{name}_mv", abs(result["quant"]) * 1e3)
        sim.figure(f"settle_err_{name}_mv", abs(result["settle"]) * 1e3)
    sim.figure("preset_err_mv", max(abs(result["error"]) for result in results.values()) * 1e3)
    sim.figure("held_drift_mv", max(abs(result["drift"]) for result in results.values()) * 1e3)
    sim.figure("quant_err_mv", max(abs(result["quant"]) for result in results.values()) * 1e3)
    sim.figure("settle_err_mv", max(abs(result["settle"]) for result in results.values()) * 1e3)
    sim.figure("range_low_v", low)
    sim.figure("range_high_v", high)
    sim.figure("reach_low_v", -low)
    sim.figure("lsb_mv", lsb * 1e3)
    sim.figure("mid_mv", mid * 1e3)
    sim.figure("mid_lsb", abs(mid_lsb))
    sim.figure("step_max_mv", largest * 1e3)
    sim.figure("dnl_lsb", dnl)
    sim.figure("vdac_ua", table[MID][1] * 1e6)
    sim.figure("vdac_off_na", standby * 1e9)


if __name__ == "__main__":
    sim.main(bench)
