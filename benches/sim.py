"""ngspice runs for the command benches"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Log lines of a failed run. ngspice can exit 0 after the last five, so a dropped .ic preset or
# deck line would otherwise pass unseen.
ERRORS = re.compile(r"(?im)^(" + "|".join([
    r"error\b.*",
    r".*(?<!non-)\bfatal\b.*",
    r".*singular matrix.*",
    r".*timestep too small.*",
    r".*could not find a valid modelname.*",
    r".*unknown subckt.*",
    r".*\bIC on non-existent node\b.*",
    r".*\bsimulation\(s\) aborted.*",
    r".*\bundefined parameter\b.*",
    r".*\bno such command\b.*",
    r".*\bis not a valid\b.*\bline, ignored.*",
    r".*\bredefinition of \.subckt\b.*",
]) + r")$")


class SimulationError(RuntimeError):
    pass


# Opening of every control block: one thread a run, and wrdata files that read_wrdata reads
CONTROL = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"])


# Coil Q over the operating range, linear in temperature whatever the process corner, and held
# across the band by the coil model
COIL_Q_COLD = (-40.0, 12.0)
COIL_Q_HOT = (125.0, 10.0)
# Coil reactance at 4 GHz and series loss times Q, as in coil_pi
COIL_REACTANCE = 61.58
COIL_SERIES = 30.788
PROCESSES = ("ss", "tt", "ff")
CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def corner():
    """The corner that signoff hands the bench; a bench never falls back to a default corner."""
    missing = [name for name in CORNER_VARIABLES if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{' '.join(missing)} not set: run the bench through signoff sim")
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in PROCESSES:
        raise SimulationError(f"unknown process corner {process!r}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise SimulationError(f"garbled corner variable: {error}") from None
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": process,
        "vdd": vdd,
        "temp": temp,
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "coil_q": coil_q(temp),
    }


def sample_seed():
    """The mismatch seed of this run, or None for the nominal sample, from SIGNOFF_SEED and the header."""
    if "SIGNOFF_SEED" not in os.environ:
        raise SimulationError("SIGNOFF_SEED not set: run the bench through signoff sim")
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not pathlib.Path(header).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set or missing: run the bench through signoff sim")
    try:
        return header_seed(os.environ["SIGNOFF_SEED"], pathlib.Path(header).read_text())
    except ValueError as error:
        raise SimulationError(f"cannot tell the nominal sample from a mismatch sample: {error}") from None


def header_seed(seed, header):
    """The mismatch seed that SEED (SIGNOFF_SEED) and the text HEADER agree on, or None for the nominal sample.

    signoff leaves SIGNOFF_SEED empty and sets MC_MM_SWITCH to 0 for the nominal sample, and gives a sample
    its seed in SIGNOFF_SEED and in .option seed with MC_MM_SWITCH at 1. Anything else is refused.
    """
    switches = re.findall(r"(?im)^[ \t]*\.param[ \t]+mc_mm_switch[ \t]*=[ \t]*(\S+)[ \t]*$", header)
    seeds = re.findall(r"(?im)^[ \t]*\.options?[ \t]+seed[ \t]*=[ \t]*(\S+)[ \t]*$", header)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise ValueError(f"the header sets MC_MM_SWITCH {len(switches)} times ({' '.join(switches)}), once to 0 or 1 is needed")
    if seed == "":
        if switches[0] != "0":
            raise ValueError("SIGNOFF_SEED is empty while the header switches mismatch on")
        return None
    if not re.fullmatch(r"[1-9][0-9]*", seed):
        raise ValueError(f"SIGNOFF_SEED is {seed!r}, not a positive whole number")
    if switches[0] != "1" or seeds != [seed]:
        raise ValueError(f"SIGNOFF_SEED is {seed} while the header sets MC_MM_SWITCH {switches[0]} and seed {' '.join(seeds) or 'none'}")
    return int(seed)


def coil_q(temp):
    """Coil Q at temperature TEMP in C: 12 at -40 C falling linearly to 10 at 125 C."""
    (cold, q_cold), (hot, q_hot) = COIL_Q_COLD, COIL_Q_HOT
    if not cold <= temp <= hot:
        raise SimulationError(f"temperature {temp:g} C lies outside the coil's {cold:g} to {hot:g} C")
    return q_cold + (q_hot - q_cold) * (temp - cold) / (hot - cold)


def folder():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def header_lines():
    """The kit models and the cells under test, as signoff gives them."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run the bench through signoff sim")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise SimulationError(f"missing file {path}")
    return [f'.include "{header}"', f'.include "{netlist}"']


def netlist_text():
    """Text of the netlist that signoff hands the bench."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not pathlib.Path(netlist).is_file():
        raise SimulationError("SIGNOFF_NETLIST is not set or missing: run the bench through signoff sim")
    return pathlib.Path(netlist).read_text()


def netlist_cells():
    """Names of the subcircuits in the netlist that signoff hands the bench."""
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text()))


def require_cells(names, what="cells"):
    """Refuse a netlist that lacks any of the subcircuits NAMES."""
    present = netlist_cells()
    missing = [name for name in names if name not in present]
    if missing:
        raise SimulationError(f"{what} missing from the netlist: {' '.join(missing)}")


def run(name, body, includes=(), minutes=60):
    """Write deck NAME.sp from BODY, run it in batch mode and return its log text."""
    work = folder()
    deck = work / f"{name}.sp"
    lines = [f"* {name}", *header_lines(), f".param coil_q={corner()['coil_q']:g}"]
    lines += [f'.include "{ROOT / path}"' for path in includes]
    lines += [body, ".end", ""]
    deck.write_text("\n".join(lines))
    log = work / f"{name}.log"
    print(f"running {name} at {corner()['name']}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERRORS.findall(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name} failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")
    return text


def echoed(log, label, deck):
    """The number that deck DECK echoed once on a line of its own after LABEL."""
    found = re.findall(rf"(?m)^{re.escape(label)} ([-+.\deE]+)\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"{deck} echoed {len(found)} values for {label}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{deck} echoed {found[0]!r} for {label}") from None


def transient(name, body, stop, includes=()):
    """Run deck NAME, which writes NAME.txt with wrdata, and return its waveforms; fail if it ended before STOP."""
    run(name, body, includes)
    waves = read_wrdata(folder() / f"{name}.txt")
    if waves["time"][-1] < stop - 1e-12:
        raise SimulationError(f"{name} stopped at {waves['time'][-1] * 1e9:.2f} ns")
    return waves


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or any(re.fullmatch(r"[-+.\deE]+", name) for name in names):
        raise SimulationError(f"waveform file {path} has no names in its first line (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise SimulationError(f"waveform file {path} repeats a column name")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"garbled waveform file {path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"garbled waveform file {path}: {data.shape} against {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} holds a sample that is not a finite number")
    return {name: data[:, index] for index, name in enumerate(names)}


def figure(name, value):
    """Print a figure as signoff reads it."""
    if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value):
        raise SimulationError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body and turn a failure into a non-zero exit."""
    try:
        body()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
