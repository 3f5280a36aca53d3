"""DCO code table: ring period at every coarse tap and fine code, and the range figures."""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .measure import crossings, read_wrdata
from .netlist import tap_count
from .spice import SimulationError, run

FINE_MAX = 255
# codes 1, 2, 5 and 6 switch the two lowest bits apart, so the fit can weigh each line on
# its own, and every carry and unit boundary gives a single-code step
SWEEP_CODES = (0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160,
               191, 192, 223, 224, 254, 255)
# the bank sits on a node that is in the ring at every tap, so the full sweep runs on the
# shortest ring in use, where a code is the largest share of the period; the longest
# ring in use repeats the first carries only
LAST_CODES = (0, 31, 32, 255)
BAND_LOW_MHZ, BAND_HIGH_MHZ = 300.0, 600.0

# the step must resolve the gate edges, not only the period: at 20 ps one fine code reads
# 30% light, at 10 ps within 2% of the 5 ps value
MAX_STEP = 10e-12
SETTLE_PERIODS, MEASURED_PERIODS = 0.5, 1.5

# single-code steps need a finer step: with the phase of the time points against the edges
# a period moves by up to 0.3 ps at 10 ps, a quarter of a code, by 0.05 ps at 5 ps and by
# 0.01 ps at 3 ps, so one whole period in a window is enough there. The 3 ps periods are
# about 0.25% shorter, so the sweep enters the table mapped onto the 10 ps periods of its
# tap at codes 0 and 255. Windows are sized from the table's periods, which are close, so
# their margin is small; 1.7 periods hold a whole one of one sense at any duty cycle from
# 30 to 70%.
SWEEP_STEP = 3e-12
# A line of 32 cells takes most of a period to switch on at ss, and at a carry the binary cells
# switch off first, so the first period after it came out 28 ps short. After half a period the
# carries read 0.80 to 1.10 of the mean at ss, so each point settles 1.5 periods.
SWEEP_SETTLE_PERIODS, SWEEP_MEASURED_PERIODS = 1.5, 1.65
SWEEP_MARGIN = 1.03
# after power-up the period still moves by up to 0.2 ps at ss for about 5 ns, so the first
# sweep point runs this much longer before it is measured
SWEEP_WARM_UP = 5e-9
LINE_EDGE = 50e-12
# the line sources drive the kit buffers through a resistor; a bare source stalled the step at a
# code change, and so did 100 ohms now and then at the sweep's 3 ps step
SOURCE_OHMS = 1000
# the fine lines come from the retime register's output inverter, copied here behind each buffer,
# so their sources carry the inverted level
RETIME_STAGE = ("sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
                "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26")
# The divider is held in restart (N = 12 set), so its prescaler loads ck_div with the same gates in
# every cycle. Counting, the prescaler's two states moved alternate periods apart by about 0.9 ps
# at ff, half a fine code, which a window of one period of each sense cannot average out.
DIVIDER_SETTING = "vdd vss vdd vdd vss"
START = 1.5e-9
# the ring is held off for half of this, longer than the longest ring in use takes to empty (about
# 1.3 ns at tap 22 at ff); after 0.75 ns the ring at ff restarted with three edges in flight
RESTART = 4e-9
# a collapsed step is run again with every line change moved by a fraction of a step
RETRIES = (1.3e-12, 2.9e-12)
# 1 aF on every node: at ss a code change could leave a node with no capacitance, whose
# matrix row went singular as the step shrank (Timestep too small, under gear too); it moves
# the period by 0.01%
OPTIONS = ".options method=trap klu cshunt=1e-18"
SETTLE_TOLERANCE = 0.005

# period law used only to size the windows of the first run; generous, so that a slower
# ring still fits a whole period of each sense into each window
GUESS = {"t_cell": 75e-12, "t_0": 400e-12, "dt_fine": 1.0e-12}
GUESS_SCALE = {"tt": 1.0, "ss": 1.45, "ff": 0.8}
GUESS_MARGIN = 1.3

# at sign-off every bench and corner starts at once on eight cores, so one bench runs at most
# this many decks at a time
DECKS = 4
# the table and the sweep each run as contiguous slices of their points, side by side
TABLE_DECKS, SWEEP_DECKS = 3, 4


def fine_lines(code):
    thermometer = [int((code >> 5) > j) for j in range(7)]
    binary = [(code >> k) & 1 for k in range(5)]
    return thermometer + binary


def line_names(taps):
    return [f"th{i}" for i in range(taps - 1)] + [f"ft{j}" for j in range(7)] + [f"fb{k}" for k in range(5)]


def line_levels(taps, tap, code):
    return [int(tap > i) for i in range(taps - 1)] + fine_lines(code)


def guessed_period(corner_name, tap, code):
    scale = GUESS_SCALE.get(corner_name[:2].lower(), max(GUESS_SCALE.values()))
    law = 2 * (tap * GUESS["t_cell"] + GUESS["t_0"]) + code * GUESS["dt_fine"]
    return law * scale * GUESS_MARGIN


def restarts(points):
    """Points entered by a jump of more than one tap.

    A jump while the ring runs can leave extra edge pairs circulating for hundreds of
    periods, so the ring is stopped across it and restarted from rest.
    """
    return [number > 0 and abs(tap - points[number - 1][0]) > 1 for number, (tap, _) in enumerate(points)]


def windows(periods, stopped, settle=SETTLE_PERIODS, measured=MEASURED_PERIODS, warm_up=0.0, start=START):
    """Start, end and settling end of each point's window, from its expected period."""
    spans = []
    for number, (period, stop) in enumerate(zip(periods, stopped)):
        settled = start + settle * period + (RESTART if stop else 0.0) + (warm_up if number == 0 else 0.0)
        end = settled + measured * period
        spans.append((start, end, settled))
        start = end
    return spans


def enable_pwl(spans, stopped, vdd):
    pairs = [(0.0, 0.0), (200e-12, 0.0), (250e-12, vdd)]
    for (start, _, _), stop in zip(spans, stopped):
        if stop:
            pairs += [(start - LINE_EDGE, vdd), (start, 0.0), (start + RESTART / 2, 0.0),
                      (start + RESTART / 2 + LINE_EDGE, vdd)]
    return " ".join(f"{time:.6g} {level:g}" for time, level in pairs)


def pwl(levels, spans, vdd):
    """PWL text for one line that takes levels[i] during window i."""
    pairs = [(0.0, levels[0])]
    for (start, _, _), before, after in zip(spans[1:], levels, levels[1:]):
        if after != before:
            pairs += [(start, before), (start + LINE_EDGE, after)]
    return " ".join(f"{time:.6g} {vdd * level:g}" for time, level in pairs)


def deck(corner, taps, points, spans, stopped, max_step):
    vdd = corner.vdd
    names = line_names(taps)
    lines = [f"* dco periods at {len(points)} codes in one run", corner.includes(levels=("dco", "divider"), kit=True),
             OPTIONS, f"vdd vdd 0 {vdd}", "vss vss 0 0", ""]

    # code lines step at each window start, through kit buffers as from the logic
    lines.append(f"ven sen 0 pwl({enable_pwl(spans, stopped, vdd)})")
    lines.append(f"rsen sen len {SOURCE_OHMS}")
    lines.append("xb_en len vss vss vdd vdd en sky130_fd_sc_hd__buf_1")
    levels = [line_levels(taps, tap, code) for tap, code in points]
    for index, name in enumerate(names):
        column = [row[index] for row in levels]
        fine = not name.startswith("th")
        source = [1 - level for level in column] if fine else column
        lines.append(f"v{name} s{name} 0 pwl({pwl(source, spans, vdd)})")
        lines.append(f"rs{name} s{name} l{name} {SOURCE_OHMS}")
        lines.append(f"xb_{name} l{name} vss vss vdd vdd {'q' if fine else ''}{name} sky130_fd_sc_hd__buf_1")
        if fine:
            lines.append(f"xq{name}n {name} q{name} vss vss {RETIME_STAGE[0]}")
            lines.append(f"xq{name}p {name} q{name} vdd vdd {RETIME_STAGE[1]}")
    lines += ["", f"xdco en {' '.join(names)} ck_div ck_out vdd vss dco", ""]

    # loads as in the loop: the divider on ck_div, outbuf input on ck_out
    lines += [
        "cw_ckdiv ck_div vss 5f",
        f"xdiv ck_div {DIVIDER_SETTING} div vdd vss divider",
        "cw_div div vss 8f",
        "cw_ckout ck_out vss 3f",
        "xout_n out_x ck_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xout_p out_x ck_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.27 as=0.27 pd=2.42 ps=2.42",
        "cout_x out_x vss 5f",
        "",
        ".control",
        "set num_threads=1",
        "save ck_div",
        f"tran {max_step:.4g} {spans[-1][1]:.6g} 0 {max_step:.4g}",
        "wrdata ck_div.dat v(ck_div)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def window_periods(times, values, threshold, spans):
    """Mean period in each window, from the edges of both senses after the settling time.

    Each window must hold at least one whole period, and every period found in it must
    agree within SETTLE_TOLERANCE.
    """
    edges = [crossings(times, values, threshold, sense) for sense in ("rising", "falling")]
    found = []
    for number, (_, end, settled) in enumerate(spans):
        each = []
        for times_of in edges:
            each += list(np.diff(times_of[(times_of >= settled) & (times_of <= end)]))
        if not each:
            raise SimulationError(f"point {number}: no whole period in its window")
        mean = float(np.mean(each))
        if np.ptp(each) > SETTLE_TOLERANCE * mean:
            raise SimulationError(f"point {number}: period still moving ({np.ptp(each) * 1e12:.2f} ps spread)")
        found.append(mean)
    return found


def periods(corner, name, taps, points, expected, max_step, settle=SETTLE_PERIODS, measured=MEASURED_PERIODS,
            warm_up=0.0):
    """Period in ps of each (tap, code) point, from one transient in one ngspice run."""
    stopped = restarts(points)
    collapses = []
    for shift in (0.0,) + RETRIES:
        spans = windows(expected, stopped, settle, measured, warm_up, START + shift)
        try:
            _, folder = run(corner, name, deck(corner, taps, points, spans, stopped, max_step))
            break
        except SimulationError as error:
            # ngspice's step can collapse at a code change ("Timestep too small" on a line
            # source) where an edge lands on an unlucky time point
            if not step_collapsed(corner.workdir / name / f"{name}.log"):
                raise
            collapses.append(str(error))
    else:
        raise SimulationError(f"{name}: time step collapsed in all {len(collapses)} tries: " + "; ".join(collapses))
    try:
        data = read_wrdata(folder / "ck_div.dat", 2, until=spans[-1][1] * 0.999)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: {error}") from error
    found = window_periods(data[:, 0], data[:, 1], corner.vdd / 2, spans)
    return [value * 1e12 for value in found]


def point_durations(points, expected, settle, measured):
    """Simulated time of each point in a run, as windows lays it out, without the warm-up."""
    stopped = restarts(points)
    return [(settle + measured) * period + (RESTART if stop else 0.0) for period, stop in zip(expected, stopped)]


def single_code_pairs(points):
    """True for a point one code above the point before it on the same tap.

    Such a pair measures a single-code step, so both points stay in one run and the step
    compares two windows of the same transient.
    """
    return [number > 0 and tap == points[number - 1][0] and code == points[number - 1][1] + 1
            for number, (tap, code) in enumerate(points)]


def deck_slices(durations, count, joined=None):
    """Contiguous slices of the points, close to equal in simulated time, at most count of them.

    A slice never starts at a point whose joined entry is set.
    """
    total_points = len(durations)
    if total_points == 0 or count < 1:
        raise ValueError("no points or no decks to split them among")
    joined = list(joined) if joined is not None else [False] * total_points
    if len(joined) != total_points or joined[0]:
        raise ValueError("joined must hold one entry a point and leave the first point free")
    elapsed = np.cumsum(durations)
    cuts = []
    for part in range(1, count):
        target = elapsed[-1] * part / count
        free = [cut for cut in range(1, total_points) if not joined[cut] and (not cuts or cut > cuts[-1])]
        if not free:
            break
        cuts.append(min(free, key=lambda cut: abs(elapsed[cut - 1] - target)))
    bounds = [0] + cuts + [total_points]
    return [slice(start, end) for start, end in zip(bounds, bounds[1:])]


def merged(points, slices, found):
    """The periods of every slice in the order of the points; a point lost or doubled fails."""
    covered = []
    for part, values in zip(slices, found):
        indices = list(range(len(points)))[part]
        if len(values) != len(indices):
            raise SimulationError(f"a deck of {len(indices)} points returned {len(values)} periods")
        covered += indices
    if len(slices) != len(found) or covered != list(range(len(points))):
        raise SimulationError(f"the decks cover points {covered}, not each of the {len(points)} points once")
    return [value for values in found for value in values]


def split_periods(corner, name, taps, points, expected, max_step, decks, slots, settle=SETTLE_PERIODS,
                  measured=MEASURED_PERIODS, warm_up=0.0):
    """periods over contiguous slices of the points, each slice a run of its own, side by side.

    Each slice starts from power-up, so its first point gets the warm-up. slots holds the
    bench's share of cores; a deck waits for one before it starts.
    """
    durations = point_durations(points, expected, settle, measured)
    slices = deck_slices(durations, decks, single_code_pairs(points))

    def one(number, part):
        with slots:
            return periods(corner, f"{name}_{number}", taps, points[part], expected[part], max_step, settle,
                           measured, warm_up)

    with ThreadPoolExecutor(max_workers=len(slices)) as pool:
        jobs = [pool.submit(one, number, part) for number, part in enumerate(slices)]
        found = [job.result() for job in jobs]
    return merged(points, slices, found)


def step_collapsed(log_path):
    """True when an ngspice log ends in a collapsed time step rather than a deck or model error."""
    try:
        text = Path(log_path).read_text()
    except OSError:
        return False
    return "Timestep too small" in text and not re.search(r"^\s*Error: (?!incomplete or empty netlist)", text, re.M)


def band_overlap(low_code, high_code, low_mhz=BAND_LOW_MHZ, high_mhz=BAND_HIGH_MHZ):
    """Least overlap of adjacent coarse bands, as a share of the narrower band.

    low_code and high_code are the periods in ps at fine codes 0 and 255, by tap. A
    pair counts when the span between its facing band edges touches low_mhz to
    high_mhz. A gap gives a negative share.
    """
    fast = 1e6 / np.asarray(low_code, dtype=float)
    slow = 1e6 / np.asarray(high_code, dtype=float)
    check_table(fast, slow)
    shares = []
    for tap in range(len(fast) - 1):
        edges = sorted((slow[tap], fast[tap + 1]))
        if edges[1] < low_mhz or edges[0] > high_mhz:
            continue
        narrower = min(fast[tap] - slow[tap], fast[tap + 1] - slow[tap + 1])
        shares.append((fast[tap + 1] - slow[tap]) / narrower)
    if not shares:
        raise ValueError("no adjacent bands between the range limits")
    return min(shares)


def fine_span_steps(low_code, high_code, low_mhz=BAND_LOW_MHZ, high_mhz=BAND_HIGH_MHZ):
    """Least fine span over the coarse period step, on the taps whose band meets the range."""
    low = np.asarray(low_code, dtype=float)
    high = np.asarray(high_code, dtype=float)
    check_table(1e6 / low, 1e6 / high)
    ratios = []
    for tap in range(len(low)):
        if 1e6 / high[tap] > high_mhz or 1e6 / low[tap] < low_mhz:
            continue
        step = low[tap + 1] - low[tap] if tap + 1 < len(low) else low[tap] - low[tap - 1]
        ratios.append((high[tap] - low[tap]) / step)
    if not ratios:
        raise ValueError("no tap reaches the range")
    return min(ratios)


def check_table(fast, slow):
    if fast.ndim != 1 or fast.shape != slow.shape or len(fast) < 2:
        raise ValueError("band table needs two equal rows of at least two taps")
    if not (np.all(np.isfinite(fast)) and np.all(np.isfinite(slow)) and np.all(slow > 0)):
        raise ValueError("band table holds a missing or non-positive period")
    if np.any(slow >= fast) or np.any(np.diff(fast) >= 0):
        raise ValueError("periods must rise with the fine code and with the tap")


def taps_in_use(low_code, high_code, low_mhz=BAND_LOW_MHZ, high_mhz=BAND_HIGH_MHZ):
    used = [tap for tap in range(len(low_code))
            if 1e6 / high_code[tap] <= high_mhz and 1e6 / low_code[tap] >= low_mhz]
    if not used:
        raise SimulationError("no tap reaches the range")
    return used[0], used[-1]


def sweep_steps(codes, swept):
    """Period change per code between adjacent sweep codes; it is negative where the code is not monotonic."""
    codes = np.asarray(codes)
    if np.any(np.diff(codes) <= 0):
        raise ValueError("sweep codes must rise")
    return np.diff(np.asarray(swept, dtype=float)) / np.diff(codes)


def single_steps(codes, swept):
    """Period change of each one-code step in the sweep (the carries 31 to 32 and so on)."""
    codes = np.asarray(codes)
    rises = np.diff(np.asarray(swept, dtype=float))
    return rises[np.diff(codes) == 1]


def step_ratios(codes, swept):
    """Largest and smallest single-code step over the mean step, which is the span from code 0
    to code 255 over 255."""
    codes = np.asarray(codes)
    swept = np.asarray(swept, dtype=float)
    if codes.ndim != 1 or codes.shape != swept.shape or len(codes) < 3:
        raise ValueError("step ratios need equal rows of at least three codes and periods")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != FINE_MAX:
        raise ValueError("sweep codes must rise from 0 to 255")
    if not np.all(np.isfinite(swept)) or np.any(swept <= 0):
        raise ValueError("sweep holds a missing or non-positive period")
    mean = (swept[-1] - swept[0]) / FINE_MAX
    if not mean > 0:
        raise ValueError("period does not rise over the fine span")
    ratios = single_steps(codes, swept) / mean
    if ratios.size == 0:
        raise ValueError("sweep holds no single-code step")
    return float(np.max(ratios)), float(np.min(ratios))


def sweep_rows(swept, table):
    """Table rows of the sweep, each tap's periods mapped onto the table by the straight line
    through the two runs' periods at codes 0 and 255."""
    rows = []
    for (tap, code), value in sorted(swept.items()):
        ends = [(tap, 0), (tap, FINE_MAX)]
        if not all(end in swept and end in table for end in ends):
            raise ValueError(f"tap {tap} lacks code 0 or 255 in the sweep or the table")
        low, high = (swept[end] for end in ends)
        if not high > low:
            raise ValueError(f"tap {tap}: the sweep does not rise from code 0 to 255")
        share = (value - low) / (high - low)
        rows.append([tap, code, table[ends[0]] + share * (table[ends[1]] - table[ends[0]])])
    return rows


def predicted_taps(taps, ends):
    """First and last taps whose band meets the range, by the law through the ends.

    ends holds the periods in ps at (0, 0), (0, 255), (K-1, 0) and (K-1, 255); the
    period is close to linear in the tap and in the code.
    """
    (low_first, high_first, low_last, high_last) = ends
    taps_range = np.arange(taps)
    low = low_first + (low_last - low_first) * taps_range / (taps - 1)
    high = high_first + (high_last - high_first) * taps_range / (taps - 1)
    return taps_in_use(list(low), list(high))


def dco_figures(corner, slots=None):
    """Range, band and fine-step figures and the code table at a corner.

    slots limits the decks that run at once; a bench that runs other decks beside this one
    passes its own.
    """
    taps = tap_count()
    max_step = MAX_STEP
    slots = slots or threading.BoundedSemaphore(DECKS)

    # both ends of the range; the law through them picks the taps in use, give or take
    # two, because the first steps of a short ring are a little longer than the mean
    ends = [(0, 0), (0, FINE_MAX), (taps - 1, 0), (taps - 1, FINE_MAX)]
    guesses = [guessed_period(corner.name, tap, code) for tap, code in ends]
    with slots:
        measured = dict(zip(ends, periods(corner, "dco_ends", taps, ends, guesses, max_step)))
    predicted = predicted_taps(taps, [measured[point] for point in ends])
    first, last = max(predicted[0] - 2, 0), min(predicted[1] + 2, taps - 1)

    # the candidate taps at both codes; only single-tap steps, so no restart
    points = [(tap, code) for tap in range(first, last + 1) for code in (0, FINE_MAX)]
    low_first = measured[(0, 0)] + (measured[(taps - 1, 0)] - measured[(0, 0)]) * first / (taps - 1)
    fine_step = (measured[(0, FINE_MAX)] - measured[(0, 0)]) / FINE_MAX
    slope = (measured[(taps - 1, 0)] - measured[(0, 0)]) / (taps - 1)
    expected = [1.1e-12 * (low_first + slope * (tap - first) + fine_step * code) for tap, code in points]
    middle = dict(zip(points, split_periods(corner, "dco_table", taps, points, expected, max_step, TABLE_DECKS,
                                            slots)))

    low_code = [middle[(tap, 0)] for tap in range(first, last + 1)]
    high_code = [middle[(tap, FINE_MAX)] for tap in range(first, last + 1)]
    used_first, used_last = taps_in_use(low_code, high_code)
    if used_first == 0 and first > 0 or used_last == last - first and last < taps - 1:
        raise SimulationError(f"taps in use reach the edge of the measured taps {first} to {last}")

    # fine sweeps at the first and last taps in use, in runs of their own
    ends_in_use = ((first + used_first, SWEEP_CODES), (first + used_last, LAST_CODES))
    sweep_points = [(tap, code) for tap, codes in ends_in_use for code in codes]
    span = {tap: (middle[(tap, FINE_MAX)] - middle[(tap, 0)]) / FINE_MAX for tap, _ in ends_in_use}
    expected = [SWEEP_MARGIN * 1e-12 * (middle[(tap, 0)] + code * span[tap]) for tap, code in sweep_points]
    swept = dict(zip(sweep_points, split_periods(corner, "dco_sweep", taps, sweep_points, expected, SWEEP_STEP,
                                                 SWEEP_DECKS, slots, SWEEP_SETTLE_PERIODS, SWEEP_MEASURED_PERIODS,
                                                 SWEEP_WARM_UP)))
    per_code, carries, largest, smallest = [], [], [], []
    for tap, codes in ends_in_use:
        sweep = [swept[(tap, code)] for code in codes]
        per_code += list(sweep_steps(codes, sweep))
        carries += list(single_steps(codes, sweep))
        ratios = step_ratios(codes, sweep)
        largest.append(ratios[0])
        smallest.append(ratios[1])

    slope, intercept = np.polyfit(np.arange(first, last + 1), low_code, 1)
    fine = (np.asarray(high_code) - np.asarray(low_code)) / FINE_MAX
    rows = [[tap, code, value] for (tap, code), value in sorted({**measured, **middle}.items())]
    rows += sweep_rows(swept, middle)
    return {
        "dco_f_min_mhz": 1e6 / measured[(taps - 1, FINE_MAX)],
        "dco_f_max_mhz": 1e6 / measured[(0, 0)],
        "dco_overlap_min": band_overlap(low_code, high_code),
        "dco_fine_span_steps": fine_span_steps(low_code, high_code),
        "t_cell_ps": slope / 2,
        "t0_ps": intercept / 2,
        "dt_fine_ps": float(np.mean(fine[used_first:used_last + 1])),
        "dt_fine_max_ps": float(np.max(per_code)),
        "dco_carry_step_min_ps": float(np.min(carries)),
        "dco_step_max_ratio": max(largest),
        "dco_step_min_ratio": min(smallest),
        "table": rows,
    }
