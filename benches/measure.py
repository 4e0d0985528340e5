"""Edge and clock measurements for the benches"""

import numbers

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


def crossings(t, v, level, edge="rise", after=0.0):
    """Times at which V crosses LEVEL in the direction EDGE, at or after AFTER.

    Each time is interpolated linearly between the two samples around it. A sample exactly at the
    level counts as above it. Raises ValueError when no such crossing exists, so a dead clock
    cannot pass as a measurement.
    """
    _edge(edge)
    time = _array("time axis", t, 2)
    wave = _array("waveform", v, 2)
    level = _number("level", level)
    after = _number("after", after)
    if time.size != wave.size:
        raise ValueError(f"time axis has {time.size} samples and waveform {wave.size}")

    # Reject a time axis that runs backwards
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time axis is not increasing")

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


def lock_figures(ref_edges, fb_edges, n=16, f_target=4e9, ratio=32, window_ps=100, ppm=100):
    """Lock judged over the last N reference cycles.

    The window is the last N + 1 ref edges that fb edges surround. The loop is locked when every
    skew in it is within WINDOW_PS and the fb edges across it give an output frequency (RATIO
    times theirs) within PPM of F_TARGET. Returns locked (1 or 0), the skews in seconds, the
    frequency error in ppm and the frequency in Hz.
    """
    if isinstance(n, (bool, np.bool_)) or not isinstance(n, numbers.Integral) or n < 1:
        raise ValueError(f"n must be a positive integer, not {n!r}")
    for name, value in (("f_target", f_target), ("ratio", ratio), ("window_ps", window_ps), ("ppm", ppm)):
        if _number(name, value) <= 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    ref = _edges("ref edges", ref_edges)
    fb = _edges("fb edges", fb_edges, 2)

    # Drop ref edges past either end of fb, whose nearest fb edge belongs to another cycle
    ref = ref[(ref >= fb[0]) & (ref <= fb[-1])]
    if ref.size < n + 1:
        raise ValueError(f"{ref.size} ref edges inside the fb edges, {n + 1} are needed for {n} cycles")
    ref = ref[-(n + 1):]

    # Match fb edges and count the fb periods across the window
    index = _nearest(ref, fb)
    skews = fb[index] - ref
    periods = index[-1] - index[0]
    if periods < 1:
        raise ValueError(f"one fb edge serves all of the last {n} ref cycles")
    measured = ratio * periods / (fb[index[-1]] - fb[index[0]])
    error_ppm = (measured / f_target - 1.0) * 1e6

    locked = bool(np.all(np.abs(skews) <= window_ps * 1e-12) and abs(error_ppm) <= ppm)
    return {"locked": int(locked), "skews": skews, "ppm": float(error_ppm), "frequency": float(measured)}


def time_average(t, y, start=None, stop=None):
    """Mean of Y over time between START and STOP, weighting each sample by the time it stands for."""
    time = _array("time axis", t, 2)
    values = _array("waveform", y, 2)
    if time.size != values.size:
        raise ValueError(f"time axis has {time.size} samples and waveform {values.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time axis is not increasing")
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
    time = _array("time axis", t, 8)
    wave = _array("waveform", v, 8)
    if time.size != wave.size:
        raise ValueError(f"time axis has {time.size} samples and waveform {wave.size}")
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
        swings = np.count_nonzero(np.diff(np.sign(part - mean)) != 0)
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
