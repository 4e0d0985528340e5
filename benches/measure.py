"""Edge and clock measurements for the benches"""

import numbers
import re

import numpy as np

EDGES = ("rise", "fall")


def _number(name, value):
    """One finite real number, or ValueError."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def _array(name, values, minimum):
    """A one-dimensional finite float array of at least MINIMUM samples, or ValueError."""
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not numeric (dtype {array.dtype})")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, at least {minimum} are needed")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite samples")
    return array


def _edges(name, values, minimum=1):
    """Edge times: finite and strictly increasing."""
    edges = _array(name, values, minimum)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


def _waveform(t, y, minimum=2, distinct=False):
    """Time axis and waveform as arrays of one length, the time never running backwards, or ValueError.

    DISTINCT also refuses a time axis that repeats a sample, for projections that divide by a time step.
    """
    time = _array("time axis", t, minimum)
    wave = _array("waveform", y, minimum)
    if time.size != wave.size:
        raise ValueError(f"time axis has {time.size} samples and waveform {wave.size}")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time axis is not increasing")
    if distinct and np.any(np.diff(time) == 0):
        raise ValueError("time axis repeats a sample")
    return time, wave


def crossings(t, v, level, edge="rise", after=0.0):
    """Times at which V crosses LEVEL in the direction EDGE, at or after AFTER.

    Each time is interpolated linearly between the two samples around it. A sample exactly at the
    level counts as above it. Raises ValueError when no such crossing exists, so a dead clock
    cannot pass as a measurement.
    """
    _edge(edge)
    time, wave = _waveform(t, v)
    level = _number("level", level)
    after = _number("after", after)

    # Find the sample pairs that straddle the level
    above = wave >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate between the pair
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])

    times = times[times >= after]
    if times.size == 0:
        raise ValueError(f"no {edge} crossing of {level:g} at or after {after:g} s")
    return times


def frequency(t, v, level, after=0.0):
    """Mean frequency in Hz over the rising crossings of LEVEL at or after AFTER."""
    edges = crossings(t, v, level, "rise", after)
    if edges.size < 2:
        raise ValueError(f"one rising crossing of {level:g} only, at least two are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_series(edges):
    """Periods between successive edges."""
    return np.diff(_edges("edges", edges, 2))


def skew(ref_edges, fb_edges):
    """For each ref edge, the nearest fb edge minus the ref edge, in seconds (positive: fb late)."""
    ref = _edges("ref edges", ref_edges)
    fb = _edges("fb edges", fb_edges)
    return fb[_nearest(ref, fb)] - ref


def _nearest(times, edges):
    """Index of the edge nearest each time, the earlier one on a tie."""
    after = np.clip(np.searchsorted(edges, times), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    late = np.abs(edges[after] - times) < np.abs(times - edges[before])
    return np.where(late, after, before)


def quadrature(ip, qp, in_, qn, edge="fall", cycles=16):
    """Spacings of the four phases in degrees of the local period, in the order I+, Q+, I-, Q-.

    The arguments are the edge times of each phase, all on the same EDGE. Each cycle runs from one
    I+ edge to the next and must hold exactly one edge of each other phase. Only cycles between
    the latest first edge and the earliest last edge of the four phases are used, and the error
    and the order are judged over the last CYCLES of them.
    """
    _edge(edge)
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    phases = {
        "I+": _edges("I+ edges", ip, 2),
        "Q+": _edges("Q+ edges", qp, 2),
        "I-": _edges("I- edges", in_, 2),
        "Q-": _edges("Q- edges", qn, 2),
    }

    # Keep the I+ cycles inside the common span
    start = max(edges[0] for edges in phases.values())
    end = min(edges[-1] for edges in phases.values())
    i_plus = phases["I+"]
    first = np.searchsorted(i_plus, start)
    last = np.searchsorted(i_plus, end, side="right") - 1
    begin, finish = i_plus[first:last], i_plus[first + 1:last + 1]
    if begin.size < cycles:
        raise ValueError(f"{max(begin.size, 0)} whole {edge} cycles in the common span, {cycles} are needed")
    period = finish - begin

    # Place the other phases in each cycle
    position = []
    for name in ("Q+", "I-", "Q-"):
        edges = phases[name]
        low = np.searchsorted(edges, begin)
        count = np.searchsorted(edges, finish) - low
        if np.any(count != 1):
            cycle = int(np.flatnonzero(count != 1)[0])
            raise ValueError(f"{count[cycle]} {name} {edge} edges in the I+ cycle at {begin[cycle]:.6g} s, one is expected")
        position.append((edges[low] - begin) / period * 360.0)
    position = np.array(position).T

    # Measure each spacing to the next phase, the last one back to I+
    spacings = np.column_stack([
        position[:, 0],
        np.mod(position[:, 1] - position[:, 0], 360.0),
        np.mod(position[:, 2] - position[:, 1], 360.0),
        360.0 - position[:, 2],
    ])

    recent = spacings[-cycles:]
    return {
        "err_deg": float(np.max(np.abs(recent - 90.0))),
        "i_leads_q": int(np.all(recent[:, 0] < 180.0)),
        "lead_deg": float(np.mean(recent[:, 0])),
        "spacings": spacings,
    }


def worst(values, key=abs):
    """The element of VALUES with the largest KEY, the first one on a tie."""
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"values must be a sequence, not {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise ValueError(f"values must be a sequence, not {values!r}") from None
    if not items:
        raise ValueError("no values to take the worst of")

    # Score every element, refusing NaN and anything that is not a number
    scores = []
    for index, item in enumerate(items):
        if isinstance(item, numbers.Number):
            if isinstance(item, (bool, np.bool_)) or not np.isfinite(item):
                raise ValueError(f"value {index} is {item!r}")
        try:
            score = key(item)
        except (TypeError, ValueError, KeyError, IndexError) as error:
            raise ValueError(f"value {index} ({item!r}) has no key: {error}") from None
        scores.append(_number(f"key of value {index}", score))
    return items[int(np.argmax(scores))]


def lock_figures(ref_edges, fb_edges, stop, n=16, f_target=4e9, ratio=32, window_ps=100, ppm=100):
    """Lock judged on the last N reference edges of a run that ends at STOP.

    Each of those ref edges must have an fb edge within WINDOW_PS, and the fb edges matched to the
    first and last of them must give an output frequency (RATIO times theirs) within PPM of
    F_TARGET. Ref edges later than STOP less WINDOW_PS are left out, because their fb edge could
    fall after the run. Nothing else is dropped, so fb that stops before the run ends gives 0.
    Returns locked (1 or 0), the skews in seconds, the frequency error in ppm, the frequency in Hz
    (0 when one fb edge serves the whole window) and the first ref edge of the window.
    """
    if isinstance(n, (bool, np.bool_)) or not isinstance(n, numbers.Integral) or n < 2:
        raise ValueError(f"n must be an integer of at least 2, not {n!r}")
    for name, value in (("f_target", f_target), ("ratio", ratio), ("window_ps", window_ps), ("ppm", ppm)):
        if _number(name, value) <= 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    stop = _number("stop", stop)
    ref = _edges("ref edges", ref_edges)
    fb = _edges("fb edges", fb_edges)
    if ref[-1] > stop:
        raise ValueError(f"a ref edge at {ref[-1]:g} s lies after the end of the run at {stop:g} s")

    # Take the last N ref edges whose fb edge the run could still show
    ref = ref[ref <= stop - window_ps * 1e-12]
    if ref.size < n:
        raise ValueError(f"{ref.size} ref edges in the run, {n} are needed")
    ref = ref[-n:]

    # Match fb edges and count the fb periods across the window
    index = _nearest(ref, fb)
    skews = fb[index] - ref
    periods = index[-1] - index[0]
    measured = ratio * periods / (fb[index[-1]] - fb[index[0]]) if periods > 0 else 0.0
    error_ppm = (measured / f_target - 1.0) * 1e6

    locked = bool(np.all(np.abs(skews) <= window_ps * 1e-12) and abs(error_ppm) <= ppm)
    return {"locked": int(locked), "skews": skews, "ppm": float(error_ppm), "frequency": float(measured),
            "start": float(ref[0])}


def time_average(t, y, start=None, stop=None):
    """Mean of Y over time between START and STOP, weighting each sample by the time it stands for."""
    time, values = _waveform(t, y)
    start = time[0] if start is None else _number("start", start)
    stop = time[-1] if stop is None else _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run ({time[0]:g} to {time[-1]:g} s)")

    # Integrate over the window with its end points interpolated
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    span_t = np.concatenate(([start], time[inside], [stop]))
    span_y = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(np.trapezoid(span_y, span_t) / (stop - start))


def steady_amplitude(t, v, start, stop, tolerance=0.05, minimum=0.0):
    """Peak amplitude of an oscillation between START and STOP, refused unless it is steady.

    The window is split into halves and the amplitude of each half is half its peak-to-peak swing
    about its own mean. The oscillation is steady when the two halves differ by at most TOLERANCE
    of the larger, and each holds at least two swings through its mean. Raises ValueError when it
    is not steady or its amplitude is below MINIMUM, so a decaying or growing tank cannot pass.
    """
    time, wave = _waveform(t, v, 8)
    start = _number("start", start)
    stop = _number("stop", stop)
    tolerance = _number("tolerance", tolerance)
    minimum = _number("minimum", minimum)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must lie between 0 and 1, not {tolerance:g}")

    # Measure each half of the window
    middle = 0.5 * (start + stop)
    halves = []
    for low, high in ((start, middle), (middle, stop)):
        part = wave[(time >= low) & (time <= high)]
        if part.size < 4:
            raise ValueError(f"{part.size} samples between {low:g} and {high:g} s")
        mean = 0.5 * (part.max() + part.min())

        # Count a sample on the mean as above it, so a crossing through a sample counts once
        above = part >= mean
        swings = np.count_nonzero(above[1:] != above[:-1])
        if swings < 4:
            raise ValueError(f"no oscillation between {low:g} and {high:g} s ({swings} crossings of its mean)")
        halves.append(0.5 * (part.max() - part.min()))

    # Compare the halves
    larger = max(halves)
    if larger <= 0 or abs(halves[1] - halves[0]) > tolerance * larger:
        raise ValueError(f"amplitude moved from {halves[0]:.4g} to {halves[1]:.4g} over the window, not steady")
    amplitude = float(np.mean(halves))
    if amplitude < minimum:
        raise ValueError(f"amplitude {amplitude:.4g} is below {minimum:.4g}")
    return amplitude


def skew_window(ref_edges, fb_edges, start, stop, minimum=1):
    """Ref edges between START and STOP and the skew of each to its nearest fb edge (positive: fb late)."""
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")
    ref = _edges("ref edges", ref_edges)
    fb = _edges("fb edges", fb_edges)
    ref = ref[(ref >= start) & (ref <= stop)]
    if ref.size < minimum:
        raise ValueError(f"{ref.size} ref edges between {start:g} and {stop:g} s, at least {minimum} are needed")
    return ref, fb[_nearest(ref, fb)] - ref


def first_correction(ref_edges, skews, t, vd, cycles=10):
    """Whether the loop's first CYCLES reference cycles correct the initial skew with the right sign.

    A late fb (positive skew) needs a higher frequency, so vd = vtp - vtn must fall, and the skew
    must move towards zero. The skew is judged between the first ref edge and the one CYCLES later,
    and vd between its means over the first and the last of those cycles, because vd carries the
    tanks' feedthrough, tens of mV peak to peak, which an instant would sample. Returns right_sign
    (1 or 0), the skew at both edges and vd's mean over both cycles.
    """
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    ref = _edges("ref edges", ref_edges, cycles + 1)
    skews = _array("skews", skews, cycles + 1)
    if skews.size != ref.size:
        raise ValueError(f"{ref.size} ref edges and {skews.size} skews")
    time = _array("time axis", t, 2)
    wave = _array("vd", vd, 2)
    if time.size != wave.size:
        raise ValueError(f"time axis has {time.size} samples and vd {wave.size}")
    if np.any(np.diff(time) < 0) or not time[0] <= ref[0] < ref[cycles] <= time[-1]:
        raise ValueError("the ref edges lie outside the vd waveform")
    if skews[0] == 0:
        raise ValueError("the initial skew is zero, so no correction has a sign")

    # Compare the first edge with the one CYCLES later, and vd over the first cycle with vd over the last
    sign = np.sign(skews[0])
    vd_start = time_average(time, wave, ref[0], ref[1])
    vd_end = time_average(time, wave, ref[cycles - 1], ref[cycles])
    towards_zero = sign * (skews[0] - skews[cycles]) > 0
    tuned = sign * (vd_end - vd_start) < 0
    return {"right_sign": int(towards_zero and tuned), "skew_start": float(skews[0]),
            "skew_end": float(skews[cycles]), "vd_start": float(vd_start), "vd_end": float(vd_end)}


def delivered_power(t, volts, current, start, stop):
    """Mean power that a voltage source of VOLTS delivers between START and STOP.

    CURRENT is ngspice's branch current, which flows into the source's positive node, so a
    source that supplies the circuit has a negative current and delivers positive power.
    """
    return -_number("volts", volts) * time_average(t, current, start, stop)


def total_power(t, sources, start, stop):
    """Power drawn from every source in SOURCES, a list of (volts, current) pairs.

    Each source counts by the magnitude of its mean power, so a source that takes power back
    (the sampling source behind the switch loads) adds to the total and never hides any of it.
    """
    if not isinstance(sources, (list, tuple)) or not sources:
        raise ValueError(f"sources must be a non-empty list of (volts, current) pairs, not {sources!r}")
    total = 0.0
    for index, source in enumerate(sources):
        if not isinstance(source, (list, tuple)) or len(source) != 2:
            raise ValueError(f"source {index} is not a (volts, current) pair")
        total += abs(delivered_power(t, source[0], source[1], start, stop))
    return total


def band_code(low_code, low_frequency, high_code, high_frequency, target, codes=16):
    """Band code whose frequency is nearest TARGET, from two measured codes.

    The bank adds the same capacitance a code, so 1/f^2 is taken as linear in the code; the two
    codes may lie in either order and the bank may raise or lower the frequency with the code.
    """
    for name, value in (("low_code", low_code), ("high_code", high_code), ("codes", codes)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{name} must be an integer, not {value!r}")
    if low_code == high_code or not (0 <= low_code < codes and 0 <= high_code < codes):
        raise ValueError(f"codes {low_code} and {high_code} must differ and lie in 0 to {codes - 1}")
    values = [_number(name, value) for name, value in
              (("low_frequency", low_frequency), ("high_frequency", high_frequency), ("target", target))]
    if min(values) <= 0:
        raise ValueError("frequencies must be positive")
    low_frequency, high_frequency, target = values
    if low_frequency == high_frequency:
        raise ValueError("both codes give the same frequency, so the bank's step is unknown")

    # Interpolate 1/f^2 between the codes
    step = (high_frequency ** -2 - low_frequency ** -2) / (high_code - low_code)
    code = low_code + (target ** -2 - low_frequency ** -2) / step
    return int(np.clip(np.round(code), 0, codes - 1))


def lock_point(vds, frequencies, target):
    """Tuning voltage at which the frequency is TARGET, and the slope there (Hz/V).

    The points are joined by straight lines, so TARGET must lie between two of them and the
    frequency must move one way with vd. The slope is that of the segment holding TARGET.
    """
    vds = _array("vds", vds, 2)
    frequencies = _array("frequencies", frequencies, 2)
    if vds.size != frequencies.size:
        raise ValueError(f"{vds.size} tuning voltages and {frequencies.size} frequencies")
    target = _number("target", target)
    order = np.argsort(vds)
    vds, frequencies = vds[order], frequencies[order]
    if np.any(np.diff(vds) <= 0):
        raise ValueError("a tuning voltage is repeated")
    steps = np.diff(frequencies)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the frequency does not move one way with vd")
    if not frequencies.min() <= target <= frequencies.max():
        raise ValueError(f"{target:g} Hz lies outside {frequencies.min():g} to {frequencies.max():g} Hz")

    # Interpolate on the segment that holds the target
    segment = int(np.clip(np.searchsorted(np.sort(frequencies), target) - 1, 0, steps.size - 1))
    if steps[0] < 0:
        segment = steps.size - 1 - segment
    slope = steps[segment] / (vds[segment + 1] - vds[segment])
    vd = vds[segment] + (target - frequencies[segment]) / slope
    return float(vd), float(slope)


def phase_lag(t, reference, signal, frequency, start, stop):
    """Degrees by which SIGNAL lags REFERENCE at FREQUENCY, from their components over START to STOP.

    The window is cut to a whole number of periods, each waveform is resampled on a uniform grid
    of 200 points a period and projected onto one complex exponential at FREQUENCY. The lag is wrapped into
    -180 to 180 degrees, so a signal that leads gives a negative lag.
    """
    time = _array("time axis", t, 8)
    first = _array("reference", reference, 8)
    second = _array("signal", signal, 8)
    if not time.size == first.size == second.size:
        raise ValueError(f"time axis, reference and signal have {time.size}, {first.size} and {second.size} samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time axis is not strictly increasing")
    frequency = _number("frequency", frequency)
    start = _number("start", start)
    stop = _number("stop", stop)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency:g}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run")
    periods = np.floor((stop - start) * frequency)
    if periods < 2:
        raise ValueError(f"window holds {periods:g} periods, at least 2 are needed")

    # Project both waveforms on the fundamental over whole periods
    end = start + periods / frequency
    grid = np.linspace(start, end, int(periods * 200) + 1)
    turn = np.exp(-2j * np.pi * frequency * grid)
    components = []
    for name, wave in (("reference", first), ("signal", second)):
        sampled = np.interp(grid, time, wave)
        component = np.trapezoid((sampled - sampled.mean()) * turn, grid)
        if abs(component) * frequency / periods < 1e-9:
            raise ValueError(f"{name} has no component at {frequency:g} Hz")
        components.append(component)
    lag = np.degrees(np.angle(components[0] / components[1]))
    return float((lag + 180.0) % 360.0 - 180.0)


def slope(x_low, y_low, x_high, y_high):
    """Change of Y per unit of X between two points."""
    x_low, y_low = _number("x_low", x_low), _number("y_low", y_low)
    x_high, y_high = _number("x_high", x_high), _number("y_high", y_high)
    if x_high == x_low:
        raise ValueError(f"both points are at x = {x_low:g}")
    return (y_high - y_low) / (x_high - x_low)


def tuning_figures(table, low_vd, high_vd):
    """Band figures from TABLE[code][vd] = frequency at the two ends of the tuning range.

    Raising vd from LOW_VD to HIGH_VD must lower the frequency at every code, and each code must
    lie above the one below it at both ends. Returns the lowest and highest frequency, the smallest
    overlap of adjacent codes (negative for a gap) and the smallest varactor range of a code in
    units of its band step, the mean of its steps to its neighbours at both ends.
    """
    if not isinstance(table, dict) or len(table) < 2:
        raise ValueError("at least two band codes are needed")
    codes = sorted(table)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"band codes {codes} are not consecutive")
    ends = (low_vd, high_vd)
    frequency = {}
    for code in codes:
        row = table[code]
        if not isinstance(row, dict):
            raise ValueError(f"code {code} has no row of frequencies")
        try:
            frequency[code] = {vd: _number(f"code {code} at vd {vd}", row[vd]) for vd in ends}
        except KeyError as error:
            raise ValueError(f"code {code} has no frequency at vd {error}") from None
        if not frequency[code][low_vd] > frequency[code][high_vd]:
            raise ValueError(f"code {code}: raising vd does not lower the frequency")
    for below, above in zip(codes, codes[1:]):
        if not all(frequency[above][vd] > frequency[below][vd] for vd in ends):
            raise ValueError(f"code {above} does not lie above code {below}")

    # Overlap of neighbours and range in band steps
    overlap = min(frequency[below][low_vd] - frequency[above][high_vd] for below, above in zip(codes, codes[1:]))
    ranges = []
    for code in codes:
        steps = [frequency[other][vd] - frequency[code][vd] for other in (code - 1, code + 1) if other in frequency for vd in ends]
        ranges.append((frequency[code][low_vd] - frequency[code][high_vd]) / np.mean(np.abs(steps)))
    return {
        "f_low": min(row[high_vd] for row in frequency.values()),
        "f_high": max(row[low_vd] for row in frequency.values()),
        "overlap": float(overlap),
        "range_steps_min": float(min(ranges)),
    }


def band_margins(f_low, f_high, low=3.9e9, high=4.1e9):
    """Margins in percent by which a band from F_LOW to F_HIGH covers LOW to HIGH."""
    f_low, f_high = _number("f_low", f_low), _number("f_high", f_high)
    low, high = _number("low", low), _number("high", high)
    if not 0 < low < high:
        raise ValueError(f"band {low:g} to {high:g} is empty")
    return 100.0 * (low - f_low) / low, 100.0 * (f_high - high) / high


def largest_difference(t, a, b, start, stop):
    """Largest value of A - B between START and STOP."""
    time = _array("time axis", t, 2)
    first = _array("first waveform", a, 2)
    second = _array("second waveform", b, 2)
    if not time.size == first.size == second.size:
        raise ValueError(f"time axis and waveforms have {time.size}, {first.size} and {second.size} samples")
    start, stop = _number("start", start), _number("stop", stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample between {start:g} and {stop:g} s")
    return float(np.max(first[inside] - second[inside]))


def startup_gain(gm_n, gm_p, frequency, real, imaginary):
    """Small-signal start-up gain of a cross-coupled core from its pairs' gm and its tank admittance.

    REAL and IMAGINARY are the differential admittance of the tank with the core biased, over
    FREQUENCY. At resonance, where the susceptance rises through zero, the pairs' negative
    conductance (gm_n + gm_p) / 2 is set against the loss that remains once it is added back.
    """
    gm_n, gm_p = _number("gm_n", gm_n), _number("gm_p", gm_p)
    if gm_n < 0 or gm_p < 0 or gm_n + gm_p == 0:
        raise ValueError(f"gm_n {gm_n:g} and gm_p {gm_p:g} give no negative conductance")
    axis = _array("frequency axis", frequency, 2)
    conductance = _array("conductance", real, 2)
    susceptance = _array("susceptance", imaginary, 2)
    if not axis.size == conductance.size == susceptance.size:
        raise ValueError(f"frequency axis and admittance have {axis.size}, {conductance.size} and {susceptance.size} samples")
    resonance = crossings(axis, susceptance, 0.0, "rise")[0]
    negative = 0.5 * (gm_n + gm_p)
    loss = float(np.interp(resonance, axis, conductance)) + negative
    if loss <= 0:
        raise ValueError(f"tank loss {loss:g} S at resonance is not positive")
    return negative / loss, float(resonance)


def node_capacitance(frequency, current, amplitude):
    """Capacitance that draws the imaginary CURRENT (A) from a node driven with AMPLITUDE (V) at FREQUENCY."""
    frequency, current, amplitude = (_number(name, value) for name, value in
                                     (("frequency", frequency), ("current", current), ("amplitude", amplitude)))
    if frequency <= 0 or amplitude == 0:
        raise ValueError(f"frequency {frequency:g} Hz and amplitude {amplitude:g} V give no capacitance")
    return current / (2 * np.pi * frequency * amplitude)


def band_for_target(capacitances, code, frequency, target, inductance):
    """Band code whose predicted frequency is nearest TARGET, with the frequency predicted for every code.

    CAPACITANCES holds the tank capacitance that the bank adds at each code. One oscillator run at
    CODE gave FREQUENCY, which fixes the rest of the tank for an INDUCTANCE, so the other codes
    follow from 1/f^2 = 4 pi^2 L (C_bank + C_rest).
    """
    bank = _array("capacitances", capacitances, 2)
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral) or not 0 <= code < bank.size:
        raise ValueError(f"code must be an integer from 0 to {bank.size - 1}, not {code!r}")
    frequency, target, inductance = (_number(name, value) for name, value in
                                     (("frequency", frequency), ("target", target), ("inductance", inductance)))
    if min(frequency, target, inductance) <= 0:
        raise ValueError("frequency, target and inductance must be positive")

    # Fix the rest of the tank from the measured code
    rest = 1.0 / ((2 * np.pi * frequency) ** 2 * inductance) - bank[code]
    total = bank + rest
    if np.any(total <= 0):
        raise ValueError("the measured frequency leaves the tank no positive capacitance at some code")
    predicted = 1.0 / (2 * np.pi * np.sqrt(inductance * total))
    return int(np.argmin(np.abs(predicted - target))), predicted


def edge_delays(reference, instances):
    """Mean delay of each instance's edges after the latest reference edge before each of them.

    REFERENCE holds the source's edge times and INSTANCES a list of edge-time arrays, one for each
    instance. Edges before the first reference edge are dropped. Returns an array of mean delays
    in seconds, in the order of INSTANCES.
    """
    ref = _edges("reference edges", reference, 2)
    if instances is None or isinstance(instances, (str, bytes)) or len(instances) < 1:
        raise ValueError("no instances")
    delays = []
    for index, edges in enumerate(instances):
        times = _edges(f"edges of instance {index}", edges)
        times = times[(times >= ref[0]) & (times <= ref[-1])]
        if times.size < 2:
            raise ValueError(f"instance {index} has {times.size} edges inside the reference edges, at least 2 are needed")
        before = ref[np.searchsorted(ref, times, side="right") - 1]
        delays.append(float(np.mean(times - before)))
    return np.array(delays)


def spread(values):
    """Sample standard deviation of VALUES, of at least three of them."""
    values = _array("values", values, 3)
    return float(np.std(values, ddof=1))


def toggles(t, v, level, start, cycles):
    """1 when V crosses LEVEL both ways at least CYCLES times after START, else 0."""
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    counts = []
    for edge in EDGES:
        try:
            counts.append(crossings(t, v, level, edge, after=start).size)
        except ValueError as error:
            if "no " not in str(error):
                raise
            counts.append(0)
    return int(min(counts) >= cycles)


def toggles_every_cycle(t, v, level, swing, source_edges, cycles):
    """1 when V falls through LEVEL once in every cycle of SOURCE_EDGES with a swing of at least SWING, else 0.

    Successive falls must lie half to one and a half source periods apart, and the first and last
    falls less than one and a half periods from the first and last source edge, so a skipped
    cycle, an extra edge or a wave that stops gives 0. V must swing at least SWING from each fall
    to the next, so a small swing about LEVEL gives 0 as well. A rise lies between any two falls,
    so it needs no count of its own. At least CYCLES periods of V must be judged.
    """
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    time, wave = _waveform(t, v)
    level, swing = _number("level", level), _number("swing", swing)
    if swing <= 0:
        raise ValueError(f"swing must be positive, not {swing:g}")
    source = _edges("source edges", source_edges, cycles + 1)
    if source[0] < time[0] or source[-1] > time[-1]:
        raise ValueError(f"source edges from {source[0]:g} to {source[-1]:g} s lie outside the run")
    period = float(np.median(np.diff(source)))

    # Take the falls inside the source cycles
    try:
        falls = crossings(time, wave, level, "fall", after=source[0])
    except ValueError as error:
        if "no " not in str(error):
            raise
        return 0
    falls = falls[falls <= source[-1]]
    if falls.size < cycles + 1:
        return 0

    # Hold every gap between falls to one source period
    gaps = np.diff(np.concatenate(([source[0]], falls, [source[-1]])))
    if np.any(gaps[1:-1] < 0.5 * period) or np.any(gaps >= 1.5 * period):
        return 0

    # Require the full swing in every period of V
    return int(all(peak_to_peak(time, wave, low, high) >= swing for low, high in zip(falls[:-1], falls[1:])))


def fall_time(t, v, high, low, after=0.0):
    """Mean time for V to fall from HIGH to LOW, over the falls that start at or after AFTER."""
    high, low = _number("high", high), _number("low", low)
    if not low < high:
        raise ValueError(f"low {low:g} must lie below high {high:g}")
    starts = crossings(t, v, high, "fall", after)
    ends = crossings(t, v, low, "fall", after)

    # Pair each start with the first end before the next start, skipping falls that never reach LOW
    times = []
    for index, start in enumerate(starts):
        following = ends[ends > start]
        limit = starts[index + 1] if index + 1 < starts.size else np.inf
        if following.size and following[0] < limit:
            times.append(following[0] - start)
    if not times:
        raise ValueError(f"no fall from {high:g} to {low:g} at or after {after:g} s")
    return float(np.mean(times))


def coincidence_widths(t, a, b, level):
    """Width of each interval in which both A and B are at or above LEVEL, whole intervals only."""
    time = _array("time axis", t, 2)
    first = _array("first waveform", a, 2)
    second = _array("second waveform", b, 2)
    if not time.size == first.size == second.size:
        raise ValueError(f"time axis and waveforms have {time.size}, {first.size} and {second.size} samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time axis is not increasing")
    level = _number("level", level)

    # Time both waveforms together by the lower of the two
    both = np.minimum(first, second)
    try:
        starts = crossings(time, both, level, "rise")
        ends = crossings(time, both, level, "fall")
    except ValueError:
        raise ValueError(f"the waveforms are never both above {level:g} for a whole interval") from None

    # Pair each start with the first end after it
    index = np.searchsorted(ends, starts)
    whole = index < ends.size
    if not np.any(whole):
        raise ValueError(f"the waveforms are never both above {level:g} for a whole interval")
    return ends[index[whole]] - starts[whole]


def largest_step_pct(values):
    """Largest step from one value to the next, in percent of the lower, for values that must rise."""
    array = _array("values", values, 2)
    if np.any(array <= 0):
        raise ValueError("values must be positive")
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"value {index + 1} ({array[index + 1]:g}) does not rise above value {index} ({array[index]:g})")
    return float(np.max(steps / array[:-1]) * 100.0)


def tone_amplitude(t, y, frequency, start, stop):
    """Peak amplitude of the FREQUENCY component of Y between START and STOP, straight-line drift removed."""
    time, wave = _waveform(t, y, distinct=True)
    frequency, start, stop = _number("frequency", frequency), _number("start", start), _number("stop", stop)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency:g}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run")
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"window holds {periods:.4f} periods, a whole number is needed")

    # Resample evenly and fit an offset, a ramp and the tone together
    grid = np.linspace(start, stop, 64 * int(round(periods)), endpoint=False)
    values = np.interp(grid, time, wave)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), (grid - start) / (stop - start), np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.hypot(fit[2], fit[3]))


def reference_spur_dbc(kvco, ripple_dm, kcm, ripple_cm, fref):
    """Reference spur 20 log10(beta / 2), beta = (|Kvco| Vdm + |Kcm| Vcm) / fref, from peak ripples."""
    kvco, kcm = _number("kvco", kvco), _number("kcm", kcm)
    ripple_dm, ripple_cm = _number("ripple_dm", ripple_dm), _number("ripple_cm", ripple_cm)
    fref = _number("fref", fref)
    if fref <= 0 or ripple_dm < 0 or ripple_cm < 0:
        raise ValueError("fref must be positive and the ripples at least zero")
    beta = (abs(kvco) * ripple_dm + abs(kcm) * ripple_cm) / fref
    if beta <= 0:
        raise ValueError("no ripple and no gain give no spur")
    return float(20 * np.log10(beta / 2))


def largest_deviation(t, y, reference, start, stop):
    """Largest |Y - REFERENCE| between START and STOP; REFERENCE is a number or a waveform."""
    time = _array("time axis", t, 2)
    wave = _array("waveform", y, 2)
    if np.ndim(reference) == 0:
        target = np.full(time.size, _number("reference", reference))
    else:
        target = _array("reference", reference, 2)
    if not time.size == wave.size == target.size:
        raise ValueError(f"time axis, waveform and reference have {time.size}, {wave.size} and {target.size} samples")
    start, stop = _number("start", start), _number("stop", stop)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.max(np.abs(wave[inside] - target[inside])))


def cycle_slope(values, first, last):
    """Least-squares change per cycle of VALUES over cycles FIRST to LAST, at least three of them."""
    array = _array("values", values, 3)
    for name, value in (("first", first), ("last", last)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{name} must be an integer, not {value!r}")
    if first < 0 or last >= array.size or last - first < 2:
        raise ValueError(f"cycles {first} to {last} are not three or more of the {array.size} given")
    cycles = np.arange(first, last + 1)
    return float(np.polyfit(cycles, array[first:last + 1], 1)[0])


def zero_crossing(x_low, y_low, x_high, y_high):
    """X at which the straight line through two points crosses zero."""
    gradient = slope(x_low, y_low, x_high, y_high)
    if gradient == 0:
        raise ValueError("the line is flat, so it never crosses zero")
    return float(x_low - y_low / gradient)


def edges_per_period(clock_edges, output_edges):
    """Clock edges in each output period, counted over (start, end] of every pair of successive output edges."""
    clock = _edges("clock edges", clock_edges)
    output = _edges("output edges", output_edges, 2)
    low = np.searchsorted(clock, output[:-1], side="right")
    high = np.searchsorted(clock, output[1:], side="right")
    return [int(count) for count in high - low]


def divides_by(clock_edges, output_edges, ratio, periods):
    """1 when each of the last PERIODS output periods is RATIO clock periods, within half a clock period, else 0.

    Periods are compared rather than edges counted, so an output edge that lands on a clock edge
    cannot turn a good division into a miscount.
    """
    for name, value in (("ratio", ratio), ("periods", periods)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < 1:
            raise ValueError(f"{name} must be a positive integer, not {value!r}")
    clock = _edges("clock edges", clock_edges, 2)
    output = _edges("output edges", output_edges, 1)
    if output.size < periods + 1:
        return 0
    recent = output[-(periods + 1):]
    inside = clock[(clock >= recent[0]) & (clock <= recent[-1])]
    if inside.size < 2:
        return 0
    clock_period = float(np.median(np.diff(inside)))
    error = np.abs(np.diff(recent) - ratio * clock_period)
    return int(np.all(error < 0.5 * clock_period))


def _outcomes(values, passed):
    """VALUES as floats and PASSED as booleans, equal in length and without repeats."""
    values = _array("values", values, 1)
    if passed is None or isinstance(passed, (str, bytes)):
        raise ValueError(f"passed must be a sequence, not {passed!r}")
    flags = list(passed)
    if len(flags) != values.size:
        raise ValueError(f"{values.size} values and {len(flags)} outcomes")
    if any(flag not in (0, 1) or isinstance(flag, float) for flag in flags):
        raise ValueError(f"outcomes must be 0, 1, True or False, not {flags!r}")
    if np.unique(values).size != values.size:
        raise ValueError("a value is repeated")
    return values, np.array(flags, dtype=bool)


def smallest_passing(levels, passed):
    """Smallest level that passed with every larger level passing too; ValueError when the largest failed."""
    values, flags = _outcomes(levels, passed)
    order = np.argsort(values)[::-1]
    if not flags[order[0]]:
        raise ValueError(f"the largest level, {values[order[0]]:g}, failed")
    smallest = values[order[0]]
    for index in order[1:]:
        if not flags[index]:
            break
        smallest = values[index]
    return float(smallest)


def passing_span(values, passed, anchor):
    """Lowest and highest value of the unbroken run of passes that holds ANCHOR."""
    values, flags = _outcomes(values, passed)
    anchor = _number("anchor", anchor)
    order = np.argsort(values)
    values, flags = values[order], flags[order]
    where = np.flatnonzero(values == anchor)
    if where.size == 0:
        raise ValueError(f"anchor {anchor:g} is not among the values")
    if not flags[where[0]]:
        raise ValueError(f"the anchor, {anchor:g}, failed")
    low = high = where[0]
    while low > 0 and flags[low - 1]:
        low -= 1
    while high < values.size - 1 and flags[high + 1]:
        high += 1
    return float(values[low]), float(values[high])


def fundamental_phasor(t, y, frequency, start, cycles):
    """Complex peak amplitude of the FREQUENCY component of Y over CYCLES whole periods from START."""
    time, wave = _waveform(t, y, distinct=True)
    frequency, start = _number("frequency", frequency), _number("start", start)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency:g}")
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    grid = start + np.arange(cycles * 64) / 64 / frequency
    if start < time[0] or grid[-1] > time[-1]:
        raise ValueError(f"{cycles} cycles from {start:g} s do not fit in the run")
    sampled = np.interp(grid, time, wave)
    return complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * (grid - start))))


def subckt_instances(text, cell):
    """Instance lines of subcircuit CELL of a SPICE netlist, continuation lines joined, each split into words."""
    if not isinstance(text, str) or not isinstance(cell, str) or not cell:
        raise ValueError("a netlist text and a cell name are needed")
    joined = re.sub(r"\n\+", " ", text.replace("\r\n", "\n"))
    instances, inside, found = [], False, False
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if found:
                raise ValueError(f"subcircuit {cell} is defined twice")
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            instances.append(words)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return instances


def subckt_devices(text, cell):
    """Instances in subcircuit CELL of a SPICE netlist, counted as mos, res, cap and total."""
    counts = {"mos": 0, "res": 0, "cap": 0, "total": 0}
    for words in subckt_instances(text, cell):
        if words[0][0].lower() not in "xmrc":
            continue
        model = " ".join(words).lower()
        kind = "mos" if "fet" in model else "res" if "res" in model else "cap" if "cap" in model else None
        if kind is None:
            raise ValueError(f"instance {words[0]} of {cell} is neither a transistor, a resistor nor a capacitor")
        counts[kind] += 1
        counts["total"] += 1
    if counts["total"] == 0:
        raise ValueError(f"subcircuit {cell} is empty")
    return counts


def swing(t, v, start, stop):
    """Peak-to-peak swing of V between START and STOP."""
    time, wave = _waveform(t, v)
    start, stop = _number("start", start), _number("stop", stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.max(wave[inside]) - np.min(wave[inside]))


def period_ratios(clock_edges, output_edges):
    """Each output period in whole clock periods, the clock period taken as the median over the output span."""
    clock = _edges("clock edges", clock_edges, 2)
    output = _edges("output edges", output_edges, 2)
    inside = clock[(clock >= output[0]) & (clock <= output[-1])]
    if inside.size < 2:
        raise ValueError("fewer than two clock edges inside the output edges")
    clock_period = float(np.median(np.diff(inside)))
    return [int(round(period / clock_period)) for period in np.diff(output)]


def peak_to_peak(t, y, start, stop):
    """Largest minus smallest sample of Y between START and STOP, the ends interpolated."""
    time, values = _waveform(t, y)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run")
    inside = values[(time > start) & (time < stop)]
    span = np.concatenate((np.interp([start, stop], time, values), inside))
    return float(span.max() - span.min())


def logic_samples(t, v, times, vdd):
    """Logic value (0 or 1) of V at each of TIMES, refused where a sample is not within a quarter of vdd of a rail."""
    time, wave = _waveform(t, v)
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd:g}")
    moments = _array("sample times", times, 1)
    if moments[0] < time[0] or moments[-1] > time[-1] or np.any(np.diff(moments) <= 0):
        raise ValueError("sample times must increase and lie inside the run")
    values = np.interp(moments, time, wave)
    undecided = (values > 0.25 * vdd) & (values < 0.75 * vdd)
    if np.any(undecided):
        index = int(np.flatnonzero(undecided)[0])
        raise ValueError(f"sample {index} at {moments[index]:g} s reads {values[index]:.3f} V, not a logic level")
    return (values >= 0.75 * vdd).astype(int)


def decision_threshold(skews, decisions):
    """Skew at which a sweep of SKEWS in one direction last changes its DECISIONS (0 or 1).

    A rising sweep must start at 0 and end at 1, a falling one start at 1 and end at 0. The threshold
    is the midpoint between the last sample on the starting side and the one after it, so every
    sample beyond it in the sweep's direction gave the final decision.
    """
    values = _array("skews", skews, 2)
    flags = _array("decisions", decisions, 2)
    if flags.size != values.size:
        raise ValueError(f"{values.size} skews and {flags.size} decisions")
    if not np.all((flags == 0) | (flags == 1)):
        raise ValueError("decisions must be 0 or 1")
    steps = np.diff(values)
    if np.all(steps > 0):
        first, last = 0, 1
    elif np.all(steps < 0):
        first, last = 1, 0
    else:
        raise ValueError("skews must rise or fall throughout the sweep")
    if flags[0] != first or flags[-1] != last:
        raise ValueError(f"the sweep from {values[0]:g} to {values[-1]:g} s does not take the decision "
                         f"from {first} to {last}")
    index = int(np.flatnonzero(flags == first)[-1])
    return float(0.5 * (values[index] + values[index + 1]))


def threshold_figures(rising, falling):
    """Larger magnitude of two signed thresholds, and the hysteresis (RISING - FALLING)."""
    rising = _number("rising", rising)
    falling = _number("falling", falling)
    return max(abs(rising), abs(falling)), rising - falling


def static_skew(skews, count=16):
    """Mean of the last COUNT skews."""
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, numbers.Integral) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    values = _array("skews", skews, count)
    return float(np.mean(values[-count:]))


def _first_sign_change(skews):
    """Index k of the first skew whose successor has the other sign or is zero, for a series that starts off zero."""
    values = _array("skews", skews, 2)
    if values[0] == 0:
        raise ValueError("the first skew is zero, so the step has no sign")
    changed = np.flatnonzero(np.sign(values[1:]) != np.sign(values[0]))
    if changed.size == 0:
        raise ValueError(f"the skew keeps its sign over all {values.size} cycles")
    return int(changed[0]), values


def first_zero_crossing(edges, skews):
    """Time after the first edge, and cycles after it, at which SKEWS first change sign, interpolated between cycles."""
    times = _edges("edges", edges, 2)
    index, values = _first_sign_change(skews)
    if values.size != times.size:
        raise ValueError(f"{times.size} edges and {values.size} skews")
    fraction = values[index] / (values[index] - values[index + 1])
    time = times[index] + fraction * (times[index + 1] - times[index])
    return float(time - times[0]), float(index + fraction)


def overshoot_pct(skews):
    """Largest skew of the opposite sign after the first sign change, in percent of the first skew."""
    index, values = _first_sign_change(skews)
    after = -np.sign(values[0]) * values[index + 1:]
    return float(max(np.max(after), 0.0) / abs(values[0]) * 100)


def _positive(name, value):
    """One finite number above zero, or ValueError."""
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above zero, not {value:g}")
    return value


def branch_resistance(frequency, conductance, c1):
    """R of a filter side whose R and C1 in series sit across C2, from the real part of the side's admittance.

    Re(Y) = R / (R^2 + X^2) with X = 1 / (2 pi f C1), so R is the larger root of G R^2 - R + G X^2 = 0;
    C2 adds nothing to the real part.
    """
    frequency, conductance, c1 = _positive("frequency", frequency), _positive("conductance", conductance), \
        _positive("c1", c1)
    reactance = 1 / (2 * np.pi * frequency * c1)
    discriminant = 1 - (2 * conductance * reactance) ** 2
    if discriminant < 0:
        raise ValueError(f"a conductance of {conductance:g} S is out of reach of C1 = {c1:g} F at {frequency:g} Hz")
    return float((1 + np.sqrt(discriminant)) / (2 * conductance))


def _loop_parts(current, kvco, ratio, resistance, c1, c2, delay):
    """The loop's numbers checked; Kvco counts by its size, since the loop's sign is set elsewhere."""
    gain = abs(_number("kvco", kvco))
    if gain == 0:
        raise ValueError("kvco must not be zero")
    return (_positive("current", current), gain, _positive("ratio", ratio), _positive("resistance", resistance),
            _positive("c1", c1), _positive("c2", c2), _number("delay", delay))


def loop_gain(frequency, current, kvco, ratio, resistance, c1, c2, delay):
    """Open-loop gain of the differential type-2 loop at FREQUENCY (Hz, a number or an array).

    Each side is R in series with C1, across C2: Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))).
    The detector's average current a side is I * phase / (2 pi), and UP sinks it from vtp while it sources it
    into vtn, so vd = vtp - vtn moves by twice one side's charge over one side's capacitance: 2 Z(s).
    The oscillator integrates 2 pi |Kvco| vd (Kvco in Hz/V) and the divider takes 1/N of its phase, and the
    detector acts once a reference period T, a delay of T / 2. Hence G(s) = 2 I |Kvco| Z(s) e^(-s DELAY) / (N s).
    """
    current, kvco, ratio, resistance, c1, c2, delay = _loop_parts(current, kvco, ratio, resistance, c1, c2, delay)
    if delay < 0:
        raise ValueError(f"delay must be at least zero, not {delay:g}")
    frequencies = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be finite and above zero")
    s = 2j * np.pi * frequencies
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    return 2 * current * kvco * impedance * np.exp(-s * delay) / (ratio * s)


def linear_loop(current, kvco, ratio, resistance, c1, c2, delay):
    """Crossover (Hz), phase margin (deg) and closed-loop -3 dB bandwidth (Hz) of the loop of loop_gain."""
    parts = _loop_parts(current, kvco, ratio, resistance, c1, c2, delay)
    arguments = (*parts[:6], delay)

    # Bisect the crossover on a log scale; |G| falls at every frequency
    low, high = 1.0, 1e12
    if not abs(loop_gain(low, *arguments)) > 1 > abs(loop_gain(high, *arguments)):
        raise ValueError("the loop gain does not cross 1 between 1 Hz and 1 THz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, *arguments)) > 1 else (low, middle)
    crossover = float(np.sqrt(low * high))

    # Phase from its parts, so that it never wraps: two integrators, the zero, the pole and the delay
    omega = 2 * np.pi * crossover
    resistance, c1, c2 = parts[3], parts[4], parts[5]
    margin = np.degrees(np.arctan(omega * resistance * c1) - np.arctan(omega * resistance * c1 * c2 / (c1 + c2))
                        - omega * parts[6])
    if margin <= 0:
        raise ValueError(f"the loop is unstable, phase margin {margin:.1f} deg")

    # Find the last fall of |G / (1 + G)| through -3 dB
    grid = np.geomspace(crossover / 1e3, crossover * 1e3, 6001)
    gain = loop_gain(grid, *arguments)
    above = np.abs(gain / (1 + gain)) >= 1 / np.sqrt(2)
    if above[-1] or not np.any(above):
        raise ValueError("the closed loop does not fall through -3 dB within 60 dB of the crossover")
    index = int(np.flatnonzero(above)[-1])
    low, high = grid[index], grid[index + 1]
    for _ in range(100):
        middle = np.sqrt(low * high)
        value = loop_gain(middle, *arguments)
        low, high = (middle, high) if abs(value / (1 + value)) >= 1 / np.sqrt(2) else (low, middle)
    return crossover, float(margin), float(np.sqrt(low * high))


def logic_levels(values, vdd, margin=0.2):
    """Logic values of sampled outputs: 1 above (1 - MARGIN) VDD, 0 below MARGIN VDD, ValueError in between."""
    samples = _array("samples", values, 1)
    vdd = _number("vdd", vdd)
    if vdd <= 0 or not 0 < margin < 0.5:
        raise ValueError(f"vdd {vdd:g} V or margin {margin:g} is not usable")
    undecided = (samples > margin * vdd) & (samples < (1 - margin) * vdd)
    if np.any(undecided):
        raise ValueError(f"output at {samples[undecided][0]:.3f} V is neither 0 nor 1")
    return [int(sample >= vdd / 2) for sample in samples]


def flip_point(values, decisions):
    """Input midway between the highest value decided 0 and the lowest decided 1; ValueError if they disagree in order."""
    values, flags = _outcomes(values, decisions)
    if flags.all() or not flags.any():
        raise ValueError(f"every trial decided {int(flags[0])}, so the flip point is outside {values.min():g} to {values.max():g}")
    highest_low = values[~flags].max()
    lowest_high = values[flags].min()
    if highest_low > lowest_high:
        raise ValueError(f"{highest_low:g} decided 0 above {lowest_high:g} decided 1")
    return float((highest_low + lowest_high) / 2)


def offset_and_hysteresis(from_above, from_below):
    """Offset as the mean of the two flip points, and the hysteresis as the first less the second."""
    above = _number("flip from above", from_above)
    below = _number("flip from below", from_below)
    return (above + below) / 2, above - below


def deviation_at(t, y, reference, instants):
    """Largest |Y - REFERENCE| at the given instants, interpolated; each must lie inside the run."""
    time, wave = _waveform(t, y)
    reference = _number("reference", reference)
    moments = _edges("instants", instants)
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise ValueError(f"instants {moments[0]:g} to {moments[-1]:g} s lie outside the run")
    return float(np.max(np.abs(np.interp(moments, time, wave) - reference)))


def decision_delay(t, out, level, clock_edges, window):
    """Longest time from a clock edge to the output's first crossing of LEVEL within WINDOW and before the next edge.

    Edges after which the output holds its level are skipped; ValueError when it never crosses in time.
    """
    time, out_wave = _waveform(t, out)
    edges = _edges("clock edges", clock_edges)
    level = _number("level", level)
    window = _number("window", window)
    if window <= 0 or edges[-1] >= time[-1]:
        raise ValueError("the window is empty or the last clock edge is at the end of the run")
    delays = []
    for index, edge in enumerate(edges):
        stop = min(edge + window, edges[index + 1] if index + 1 < edges.size else np.inf)
        found = []
        for direction in EDGES:
            try:
                found.append(crossings(time, out_wave, level, direction, after=edge)[0])
            except ValueError:
                continue
        if found and min(found) < stop:
            delays.append(min(found) - edge)
    if not delays:
        raise ValueError("the output never crosses within a window after a clock edge")
    return float(max(delays))


def code_at(t, bits, vdd, instant, margin=0.2):
    """Binary code read from bit waveforms (most significant first) at INSTANT; ValueError on an undecided bit."""
    if not bits:
        raise ValueError("no bit waveforms")
    instant = _number("instant", instant)
    samples = []
    for wave in bits:
        time, values = _waveform(t, wave)
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"instant {instant:g} s lies outside the run")
        samples.append(float(np.interp(instant, time, values)))
    code = 0
    for level in logic_levels(samples, vdd, margin):
        code = 2 * code + level
    return code


def sar_code(decisions):
    """Code of a successive approximation from its decisions, most significant bit first: bit k is kept when decision k is 1."""
    if decisions is None or len(decisions) == 0:
        raise ValueError("no decisions")
    code = 0
    for decision in decisions:
        if isinstance(decision, (bool, np.bool_)) or decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not 0 or 1")
        code = 2 * code + int(decision)
    return code


def value_at(t, y, instant):
    """Y at INSTANT, interpolated; ValueError outside the run."""
    time, wave = _waveform(t, y)
    instant = _number("instant", instant)
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(instant, time, wave))


def dac_table(codes, values):
    """Codes and their outputs as arrays sorted by code; ValueError on a repeated code or a garbled table."""
    code_array = _array("codes", codes, 2)
    value_array = _array("dac values", values, 2)
    if code_array.size != value_array.size:
        raise ValueError(f"{code_array.size} codes and {value_array.size} values")
    if np.any(code_array != np.round(code_array)) or np.any(code_array < 0):
        raise ValueError("codes must be whole numbers from 0")
    order = np.argsort(code_array, kind="stable")
    code_array, value_array = code_array[order].astype(int), value_array[order]
    if np.any(np.diff(code_array) == 0):
        raise ValueError("a code is repeated")
    return code_array, value_array


def dac_range(codes, values, top):
    """Outputs at code 0 and at code TOP; ValueError when either is missing."""
    code_array, value_array = dac_table(codes, values)
    found = {int(code): float(value) for code, value in zip(code_array, value_array)}
    if 0 not in found or top not in found:
        raise ValueError(f"codes 0 and {top} are both needed")
    return found[0], found[top]


def dac_steps(codes, values, top):
    """Steps between adjacent codes in the table, the largest step, and the DNL (a step in LSB less one) furthest
    from 0, the LSB being the range from code 0 to TOP over TOP codes. Returns (steps, largest step, that DNL)."""
    code_array, value_array = dac_table(codes, values)
    low, high = dac_range(codes, values, top)
    lsb = (high - low) / top
    if lsb == 0:
        raise ValueError("the DAC does not move from code 0 to the top code")
    adjacent = np.diff(code_array) == 1
    if not np.any(adjacent):
        raise ValueError("the table has no two adjacent codes")
    steps = np.diff(value_array)[adjacent]
    dnl = steps / lsb - 1
    return steps, float(steps.max()), float(dnl[int(np.argmax(np.abs(dnl)))])


def mid_code_error(codes, values, mid, top):
    """Output at code MID, and that output in LSB of the range from code 0 to TOP."""
    code_array, value_array = dac_table(codes, values)
    low, high = dac_range(codes, values, top)
    found = {int(code): float(value) for code, value in zip(code_array, value_array)}
    if mid not in found:
        raise ValueError(f"code {mid} is missing")
    lsb = (high - low) / top
    if lsb == 0:
        raise ValueError("the DAC does not move from code 0 to the top code")
    return found[mid], found[mid] / lsb


def residual_offset(normal, swapped):
    """Offset left when a search and its repeat with the inputs swapped are averaged: the mean of their offsets."""
    return (_number("offset", normal) + _number("swapped offset", swapped)) / 2


def paired_code(first, second, top):
    """Code of a search and its repeat with the comparator's inputs swapped: their mean, rounded up, so the
    comparator's offset cancels; ValueError on a code that is not a whole number from 0 to TOP."""
    codes = []
    for name, code in (("first", first), ("second", second)):
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= top:
            raise ValueError(f"{name} code {code!r} is not a whole number from 0 to {top}")
        codes.append(int(code))
    return (codes[0] + codes[1] + 1) // 2


def stage_copy(text, cell, nets, inputs):
    """Transistor lines of subcircuit CELL that drive NETS (a drain or source on one of them), continuation
    lines joined, for an exact copy of those stages with their loads.

    Refused when CELL is missing or defined twice, when a net of NETS is driven by none of them, when a
    transistor left out has its gate on NETS (a load the copy would miss), when another kind of instance
    touches NETS, or when a copied transistor uses a net that is neither in NETS nor in INPUTS.
    """
    if not isinstance(text, str) or not isinstance(cell, str) or not cell:
        raise ValueError("a netlist text and a cell name are needed")
    if isinstance(nets, str) or isinstance(inputs, str):
        raise ValueError("nets and inputs must be collections of names")
    nets, inputs = set(nets or ()), set(inputs or ())
    if not nets or not inputs or nets & inputs:
        raise ValueError("nets and inputs must be given, and apart")

    instances = subckt_instances(text, cell)

    # Take each transistor with a channel terminal on NETS
    copied, driven = [], set()
    for words in instances:
        transistor = len(words) > 5 and words[0][0] in "xXmM" and "fet" in words[5].lower()
        if not transistor:
            if nets & set(words[1:]):
                raise ValueError(f"instance {words[0]} touches {' '.join(sorted(nets & set(words[1:])))} "
                                 "and is not a transistor")
            continue
        drain, gate, source, body = words[1:5]
        if {drain, source} & nets:
            copied.append(words)
            driven |= {drain, source} & nets
        elif gate in nets:
            raise ValueError(f"transistor {words[0]} loads {gate} but drives nothing of the copy")
    missing = nets - driven
    if missing:
        raise ValueError(f"no transistor of {cell} drives {' '.join(sorted(missing))}")
    used = set().union(*(words[1:5] for words in copied))
    strange = used - nets - inputs
    if strange:
        raise ValueError(f"the copy uses {' '.join(sorted(strange))}, which is neither copied nor an input")
    return [" ".join(words) for words in copied]


def spacing_shift(first, second):
    """Largest change of any spacing's mean from the cycles FIRST to the cycles SECOND, as a magnitude.

    Each holds one row a cycle and one column a spacing, as quadrature gives them.
    """
    means = []
    for name, rows in (("first", first), ("second", second)):
        if rows is None or isinstance(rows, (str, bytes)):
            raise ValueError(f"{name} spacings are missing")
        array = np.asarray(rows)
        if array.dtype.kind not in "iuf" or array.ndim != 2 or 0 in array.shape:
            raise ValueError(f"{name} spacings must be rows of numbers, not of shape {array.shape} and dtype {array.dtype}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} spacings hold NaN or infinite values")
        means.append(array.astype(float).mean(axis=0))
    if means[0].size != means[1].size:
        raise ValueError(f"{means[0].size} spacings a cycle against {means[1].size}")
    return float(np.max(np.abs(means[1] - means[0])))


def frequency_drift(t, v, level, start, stop):
    """Frequencies of V over the first and second halves of START to STOP, from its rising crossings of
    LEVEL in each half, and the drift from the first to the second in ppm of the first.

    Each half needs at least three crossings, so a window too short or a tank that stopped is refused.
    """
    time, wave = _waveform(t, v)
    start, stop = _number("start", start), _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run ({time[0]:g} to {time[-1]:g} s)")
    middle = 0.5 * (start + stop)
    halves = []
    for low, high in ((start, middle), (middle, stop)):
        edges = crossings(time, wave, level, "rise", low)
        edges = edges[edges <= high]
        if edges.size < 3:
            raise ValueError(f"{edges.size} rising crossings of {level:g} between {low:g} and {high:g} s, at least three are needed")
        halves.append((edges.size - 1) / (edges[-1] - edges[0]))
    return halves[0], halves[1], 1e6 * (halves[1] - halves[0]) / halves[0]


def phase_steps(edges, requests, period):
    """Shift of a clock across each request, from its rising EDGES and the request times.

    The window of a request runs from the last edge at or before it to the last edge before the next
    request, or to the clock's last edge. Its shift is the window's length less PERIOD for every edge
    inside it, so an extra edge (a runt) or a missing one moves the result by a whole period.
    """
    clock = _edges("clock edges", edges, 2)
    asked = _edges("requests", requests, 1)
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period:g}")
    if asked[0] < clock[0] or asked[-1] >= clock[-1]:
        raise ValueError("every request must lie between the first and the last clock edge")

    shifts = []
    bounds = np.append(asked[1:], np.inf)
    for request, bound in zip(asked, bounds):
        start = clock[clock <= request][-1]
        inside = clock[(clock > start) & (clock < bound)]
        if inside.size == 0:
            raise ValueError(f"no clock edge between the request at {request:g} s and the next one")
        shifts.append(float(inside[-1] - start - inside.size * period))
    return np.array(shifts)


def period_excess(edges, period):
    """Each period between successive EDGES less the nominal PERIOD."""
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period:g}")
    return period_series(edges) - period


def narrowest_pulse(rises, falls, start, stop):
    """Shortest high or low time of a clock between START and STOP, from its rising and falling edges."""
    up = _edges("rising edges", rises)
    down = _edges("falling edges", falls)
    start, stop = _number("start", start), _number("stop", stop)
    if stop <= start:
        raise ValueError("stop must come after start")

    # Merge the edges in time order; they must alternate
    times = np.concatenate((up, down))
    kinds = np.concatenate((np.ones(up.size), np.zeros(down.size)))
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rising and falling edges do not alternate")
    inside = (times >= start) & (times <= stop)
    widths = np.diff(times[inside])
    if widths.size == 0:
        raise ValueError(f"fewer than two edges between {start:g} and {stop:g} s")
    return float(widths.min())


def quadrature_change(reference, case, units):
    """Change of the four gate spacings from the cycles REFERENCE to the cycles CASE, divided by UNITS of a
    mismatch: the largest change of a spacing's mean, as a magnitude, and the turn of Q against I, the mean
    change of the I+ to Q+ and I- to Q- spacings, positive when Q moves later.

    UNITS carries the sign of the mismatch, so the turn is per unit of positive mismatch. Each of REFERENCE
    and CASE holds one row a cycle, as quadrature gives them.
    """
    units = _number("units", units)
    if units == 0:
        raise ValueError("units must not be zero")
    largest = spacing_shift(reference, case)
    means = [np.asarray(rows, dtype=float).mean(axis=0) for rows in (reference, case)]
    if means[0].size != 4:
        raise ValueError(f"{means[0].size} spacings a cycle, four are needed")
    change = means[1] - means[0]
    return largest / abs(units), float(change[0] + change[2]) / 2 / units


def cycle_frequency(edges):
    """Frequency of each cycle between successive EDGES, and the instant of its middle."""
    times = _edges("edges", edges, 3)
    return 0.5 * (times[1:] + times[:-1]), 1.0 / np.diff(times)


def mean_near(t, y, instant, half_width, minimum=4):
    """Mean of the samples of Y whose times lie within HALF_WIDTH of INSTANT, refused with fewer than MINIMUM."""
    time, values = _waveform(t, y)
    instant, half_width = _number("instant", instant), _number("half_width", half_width)
    if half_width <= 0:
        raise ValueError(f"half width must be positive, not {half_width:g}")
    near = values[np.abs(time - instant) <= half_width]
    if near.size < minimum:
        raise ValueError(f"{near.size} samples within {half_width:g} s of {instant:g} s, at least {minimum} are needed")
    return float(near.mean())


def settling_time(t, y, final, band, start):
    """Time from START to the instant at which Y last leaves FINAL +- BAND, interpolated; 0 when it stays inside.

    A waveform still outside the band at the end of the run is refused, so a run that never settled
    gives no time.
    """
    time, wave = _waveform(t, y)
    final = _number("final", final)
    band = _positive("band", band)
    start = _number("start", start)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    error = np.abs(wave - final) - band
    if error[-1] > 0:
        raise ValueError(f"the waveform ends {abs(wave[-1] - final):.3g} from {final:.6g}, outside the band of {band:.3g}")

    # Take the last sample outside the band, from START on
    later = time > start
    times = np.concatenate(([start], time[later]))
    errors = np.concatenate(([float(np.interp(start, time, error))], error[later]))
    outside = np.flatnonzero(errors > 0)
    if outside.size == 0:
        return 0.0
    index = int(outside[-1])
    before, after = errors[index], errors[index + 1]
    instant = times[index] + (times[index + 1] - times[index]) * before / (before - after)
    return float(instant - start)


def end_span(t, y, window):
    """Largest minus smallest of Y over the last WINDOW of the run."""
    time, wave = _waveform(t, y)
    window = _positive("window", window)
    if window >= time[-1] - time[0]:
        raise ValueError(f"window {window:g} s is not shorter than the run ({time[-1] - time[0]:g} s)")
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples in the last {window:g} s")
    return float(np.max(wave[inside]) - np.min(wave[inside]))


def slowest(settling):
    """Name and time of the slowest of SETTLING, a mapping of names to settling times in seconds."""
    if not isinstance(settling, dict) or not settling:
        raise ValueError(f"settling must be a non-empty mapping of names to times, not {settling!r}")
    times = {}
    for name, value in settling.items():
        value = _number(f"settling time of {name}", value)
        if value < 0:
            raise ValueError(f"settling time of {name} is negative ({value:g} s)")
        times[name] = value
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def tail_time_constant(t, y, final, outer, inner, start):
    """Time constant of a settling tail from the instants at which Y last leaves FINAL +- OUTER and FINAL +- INNER.

    For an exponential tail the two instants lie tau * ln(OUTER / INNER) apart, whatever rings before
    them. Returns tau and both instants from START. Raises ValueError unless INNER < OUTER and Y leaves
    the outer band after START and settles inside the inner band later, before the run ends.
    """
    outer, inner = _positive("outer", outer), _positive("inner", inner)
    if not inner < outer:
        raise ValueError(f"inner band {inner:g} must lie inside the outer band {outer:g}")
    leave_outer = settling_time(t, y, final, outer, start)
    leave_inner = settling_time(t, y, final, inner, start)
    if leave_outer <= 0:
        raise ValueError(f"the waveform never leaves the outer band of {outer:g} after {start:g} s")
    if leave_inner <= leave_outer:
        raise ValueError("the waveform enters both bands at once, so the tail has no time constant")
    return {"tau": (leave_inner - leave_outer) / np.log(outer / inner), "outer": leave_outer, "inner": leave_inner}


def internal_nets(text, cell):
    """Nets of subcircuit CELL of a SPICE netlist that are not its ports, in the order first used.

    A kit device is written as X<name> <nets> <model> <parameters>, so its nets are the words between
    its name and the word before the first parameter. A device line with no parameter is refused.
    """
    joined = re.sub(r"\n\+", " ", text.replace("\r\n", "\n")) if isinstance(text, str) else None
    if joined is None:
        raise ValueError("a netlist text is needed")
    headers = [line.split() for line in joined.split("\n") if line.lower().startswith(".subckt ")]
    ports = [words[2:] for words in headers if len(words) > 1 and words[1] == cell]
    nets = []
    for words in subckt_instances(text, cell):
        parameter = next((index for index, word in enumerate(words) if "=" in word), None)
        if parameter is None or parameter < 3:
            raise ValueError(f"instance {words[0]} of {cell} names no model and parameters")
        for net in words[1:parameter - 1]:
            if net not in ports[0] and net not in nets:
                nets.append(net)
    if not nets:
        raise ValueError(f"subcircuit {cell} has no internal nets")
    return nets


def tank_share(t, y, i_tank, q_tank, start, stop):
    """Share of the I tank's differential voltage that Y carries, and how well the tanks explain Y.

    The AC parts of Y, I_TANK and Q_TANK between START and STOP are fitted as y = share * i + other * q
    by least squares. Returns share and fit, the fraction of Y's AC power that the fit explains: near
    1 for a node behind a capacitor from a tank, low for a node that the tanks drive through a gain
    stage or do not reach.
    """
    time, node = _waveform(t, y)
    _, i_wave = _waveform(t, i_tank)
    _, q_wave = _waveform(t, q_tank)
    start, stop = _number("start", start), _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"{np.count_nonzero(inside)} samples between {start:g} and {stop:g} s, at least 8 are needed")

    # Fit the AC parts over the window
    parts = [wave[inside] - wave[inside].mean() for wave in (node, i_wave, q_wave)]
    if not np.ptp(i_wave[inside]) > 0:
        raise ValueError("the I tank does not swing in the window")
    if not np.ptp(node[inside]) > 0:
        return {"share": 0.0, "fit": 0.0}
    basis = np.column_stack(parts[1:])
    coefficients, *_ = np.linalg.lstsq(basis, parts[0], rcond=None)
    residual = parts[0] - basis @ coefficients
    return {"share": float(coefficients[0]), "fit": 1.0 - float(residual @ residual) / float(parts[0] @ parts[0])}


def window_frequency(t, v, start, stop):
    """Mean frequency of V's rising zero crossings between START and STOP; at least three are needed."""
    start, stop = _number("start", start), _number("stop", stop)
    if not start < stop:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")
    edges = crossings(t, v, 0.0, "rise", start)
    edges = edges[edges <= stop]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising zero crossings between {start:g} and {stop:g} s, at least three are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])
