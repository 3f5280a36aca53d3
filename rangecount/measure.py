from pathlib import Path

import numpy as np


def read_wrdata(path, columns, header=False, until=None, min_rows=2):
    """Rows of a wrdata file as an array of the given column count.

    header skips one line of vector names (set wr_vecnames). until is the time that
    the first column must reach, so that a run cut short fails here.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if header:
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, start=2 if header else 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, columns)
    if len(data) < min_rows:
        raise ValueError(f"{path}: {len(data)} rows, at least {min_rows} needed")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
    if until is not None and data[-1, 0] < until:
        raise ValueError(f"{path}: ends at {data[-1, 0]:.4g} s, before {until:.4g} s")
    return data


def _waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be one-dimensional and of equal length")
    if len(times) < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not decrease")
    return times, values


def crossings(times, values, threshold, edge="rising"):
    """Times at which the waveform crosses threshold, linearly interpolated."""
    times, values = _waveform(times, values)
    before, after = values[:-1], values[1:]
    if edge == "rising":
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    elif edge == "falling":
        index = np.nonzero((before > threshold) & (after <= threshold))[0]
    else:
        raise ValueError(f"edge must be rising or falling, got {edge!r}")
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def period_jitter_pp(times, values, threshold, t_from, edge="rising"):
    """Peak-to-peak spread of the periods between edges after t_from (seconds)."""
    edges = crossings(times, values, threshold, edge)
    edges = edges[edges >= t_from]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} {edge} edges after {t_from:.4g} s, at least 3 needed")
    periods = np.diff(edges)
    return float(periods.max() - periods.min())


def _fourier(times, values, frequency):
    """Exact Fourier integral of the piecewise-linear waveform, divided by its length."""
    if frequency == 0:
        return complex(np.trapezoid(values, times) / (times[-1] - times[0]))
    alpha = 2j * np.pi * frequency
    start, step = times[:-1], np.diff(times)
    slope = np.divide(np.diff(values), step, out=np.zeros_like(step), where=step > 0)
    decay = np.exp(-alpha * step)
    flat = (1 - decay) / alpha
    ramp = (1 - decay * (1 + alpha * step)) / alpha ** 2
    total = np.sum(np.exp(-alpha * start) * (values[:-1] * flat + slope * ramp))
    return complex(total / (times[-1] - times[0]))


def _window(times, values, t_start, t_stop):
    inside = (times > t_start) & (times < t_stop)
    ends = np.interp([t_start, t_stop], times, values)
    return (np.concatenate(([t_start], times[inside], [t_stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def ref_spur_dbc(times, values, f_carrier, f_offset, t_from):
    """Worse of the two sidebands at f_carrier +/- f_offset relative to the carrier (dBc).

    The window holds a whole number of offset periods from t_from, and f_carrier must be
    a whole multiple of f_offset, so every tone of a periodic signal falls on its own bin.
    """
    times, values = _waveform(times, values)
    ratio = f_carrier / f_offset
    if f_offset <= 0 or abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 2:
        raise ValueError("f_carrier must be a multiple (2 or more) of f_offset")
    periods = int(np.floor((times[-1] - t_from) * f_offset * (1 + 1e-9)))
    if t_from < times[0] or periods < 1:
        raise ValueError(f"no whole period of {f_offset:.4g} Hz between {t_from:.4g} s and the end")
    window = _window(times, values, t_from, t_from + periods / f_offset)
    carrier = abs(_fourier(*window, f_carrier))
    if carrier == 0:
        raise ValueError("no carrier in the window")
    sidebands = [abs(_fourier(*window, f_carrier + sign * f_offset)) for sign in (-1, 1)]
    return float(20 * np.log10(max(max(sidebands), 1e-300) / carrier))


def edge_spur_dbc(times, values, threshold, f_offset, t_from, cycles, edge="rising", min_cycles=8):
    """Spur at f_offset from the carrier (dBc) from the phase of the clock's edges.

    The edges in a whole number of offset periods from t_from are fitted with a straight line
    (the clock's own frequency and phase, so a drift reads nothing) and a sinusoid at f_offset.
    A sinusoid of amplitude A in time is a phase modulation of index 2 pi A / T at the clock
    period T, and each sideband of a small index is half the index.
    """
    times, values = _waveform(times, values)
    if int(cycles) != cycles or cycles < min_cycles:
        raise ValueError(f"{cycles!r} offset periods, at least {min_cycles} whole ones needed")
    if not f_offset > 0:
        raise ValueError(f"offset frequency must be positive, got {f_offset!r}")
    t_stop = t_from + cycles / f_offset
    if t_from < times[0] or times[-1] < t_stop:
        raise ValueError(f"the waveform ({times[0]:.4g} to {times[-1]:.4g} s) does not span "
                         f"{cycles} offset periods from {t_from:.4g} s")
    edges = crossings(times, values, threshold, edge)
    edges = edges[(edges >= t_from) & (edges < t_stop)]
    if edges.size < 4 * cycles:
        raise ValueError(f"{edges.size} {edge} edges in {cycles} offset periods, at least 4 a period needed")

    # a missing or extra edge would read as a phase step, so the spacing must be regular
    gaps = np.diff(edges)
    typical = float(np.median(gaps))
    if gaps.max() > 1.5 * typical or gaps.min() < 0.5 * typical:
        raise ValueError(f"edge spacing from {gaps.min():.4g} to {gaps.max():.4g} s around {typical:.4g} s: "
                         "an edge is missing or extra")
    if edges[0] - t_from > 1.5 * typical or t_stop - edges[-1] > 1.5 * typical:
        raise ValueError("the clock does not run over the whole window")

    index = np.arange(edges.size, dtype=float)
    angle = 2 * np.pi * f_offset * edges
    basis = np.column_stack([np.ones_like(index), index, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, edges - edges[0], rcond=None)
    period, amplitude = solution[1], float(np.hypot(solution[2], solution[3]))
    sideband = np.pi * amplitude / period
    return float(20 * np.log10(max(sideband, 1e-300)))


def code_changes(codes):
    """Changes of a code between successive readings."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2:
        raise ValueError("at least two readings are needed to count changes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError(f"codes must be whole numbers, got {codes.tolist()!r}")
    return int(np.count_nonzero(np.diff(codes)))


def lock_detect(times, lock_values, threshold):
    """Time the flag last rises, and whether it stays high to the end.

    A flag already high at the first point counts as rising there. The time is None
    when the flag never rises.
    """
    times, lock_values = _waveform(times, lock_values)
    rises = crossings(times, lock_values, threshold, "rising")
    if lock_values[0] >= threshold:
        rises = np.concatenate(([times[0]], rises))
    if len(rises) == 0:
        return None, False
    last = float(rises[-1])
    falls = crossings(times, lock_values, threshold, "falling")
    stays_high = bool(np.all(falls < last) and lock_values[-1] >= threshold)
    return last, stays_high


def mid_riser(x, lsb):
    """(count + 1/2) LSB with the sign of x: no zero code, so no dead zone."""
    return lsb * (np.floor(np.asarray(x) / lsb) + 0.5)


def sign_and_count(x, lsb):
    """Sign times whole LSB counted: the zero code spans -1 to +1 LSB."""
    x = np.asarray(x)
    return lsb * np.sign(x) * np.floor(np.abs(x) / lsb)


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be a one-dimensional list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return edges


def edge_errors(ref_edges, div_edges, period):
    """Divided edge minus reference edge for every reference edge, in seconds.

    The nearest divided edge is taken, and NaN is given where none lies within half a
    period, so a missing divided edge shows in the cycle where it is missing.
    """
    ref_edges = _edges(ref_edges, "reference edges")
    div_edges = _edges(div_edges, "divided edges")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    if ref_edges.size == 0:
        raise ValueError("no reference edge")
    errors = np.full(ref_edges.size, np.nan)
    for k, edge in enumerate(ref_edges):
        position = np.searchsorted(div_edges, edge)
        candidates = div_edges[max(position - 1, 0):position + 1]
        if candidates.size:
            nearest = candidates[np.argmin(np.abs(candidates - edge))]
            if abs(nearest - edge) < period / 2:
                errors[k] = nearest - edge
    return errors


def periods_counted(clock_edges, div_edges):
    """Clock edges in each divided period, from one divided edge (excluded) to the next (included).

    The clock record must start before the first divided edge and run past the last one.
    """
    clock_edges = _edges(clock_edges, "clock edges")
    div_edges = _edges(div_edges, "divided edges")
    if div_edges.size < 2:
        raise ValueError("at least two divided edges are needed for one divided period")
    if clock_edges.size == 0 or clock_edges[0] >= div_edges[0] or clock_edges[-1] <= div_edges[-1]:
        raise ValueError("the clock record does not span the divided edges")
    counts = np.searchsorted(clock_edges, div_edges[1:], "right") - np.searchsorted(clock_edges, div_edges[:-1], "right")
    return counts.astype(int)


def count_errors(counts, n):
    """Divided periods that do not hold exactly n clock periods."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("no divided period to judge")
    if int(n) != n or n < 2:
        raise ValueError(f"ratio {n!r} is not a whole number of two or more")
    return int(np.sum(counts != n))


def restart_latency(release_edge, clock_edges, div_edges, n):
    """First divided edge after a restart released at release_edge, less n clock periods.

    The clock period is the mean over the clock edges between the release and that divided
    edge, of which there must be at least n.
    """
    clock_edges = _edges(clock_edges, "clock edges")
    div_edges = _edges(div_edges, "divided edges")
    if int(n) != n or n < 2:
        raise ValueError(f"ratio {n!r} is not a whole number of two or more")
    later = div_edges[div_edges > release_edge]
    if later.size == 0:
        raise ValueError("no divided edge after the release")
    first = later[0]
    inside = clock_edges[(clock_edges > release_edge) & (clock_edges <= first)]
    if inside.size < n:
        raise ValueError(f"{inside.size} clock edges between the release and the first divided edge, "
                         f"at least {n} needed")
    period = float(np.mean(np.diff(inside)))
    return float(first - release_edge - n * period)


def sign_errors(errors, codes, step_index, latency=1, slower_with_code=True):
    """Cycles after a step whose code is not on the side that corrects the error.

    codes[k] is the code in cycle k, formed from the reading of cycle k - latency, so the
    error it must correct is errors[k - latency]. It is compared with the last code that the
    step cannot reach, codes[step_index + latency - 1], not with the cycle before, because a PI
    code can turn back while the error keeps its sign. A positive error is a late divided edge,
    which a faster DCO corrects. A code that has not moved, or a missing value, is an error.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or errors.shape != codes.shape:
        raise ValueError("one error and one code are needed for every cycle")
    if int(latency) != latency or latency < 1:
        raise ValueError(f"latency must be a whole number of cycles, got {latency!r}")
    first = step_index + latency
    if step_index < 0 or first >= errors.size:
        raise ValueError(f"no cycle after the step at {step_index} with {errors.size} cycles")
    before = codes[first - 1]
    faster = -1.0 if slower_with_code else 1.0
    count = 0
    for k in range(first, errors.size):
        error, change = errors[k - latency], codes[k] - before
        if not (np.isfinite(error) and np.isfinite(change)):
            count += 1
        elif error != 0 and np.sign(change) != np.sign(error) * faster:
            count += 1
    return count


def worst_difference_pct(measured, reference, start):
    """Greatest difference of two per-cycle responses from cycle start on, in percent of the
    reference's peak over the same cycles."""
    measured = np.asarray(measured, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if measured.ndim != 1 or measured.shape != reference.shape:
        raise ValueError("both responses need one value for every cycle")
    if not 0 <= start < measured.size:
        raise ValueError(f"start {start!r} is outside the {measured.size} cycles")
    measured, reference = measured[start:], reference[start:]
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(reference))):
        raise ValueError("a response holds a missing cycle")
    peak = float(np.max(np.abs(reference)))
    if peak == 0:
        raise ValueError("the reference response is zero")
    return float(100 * np.max(np.abs(measured - reference)) / peak)
