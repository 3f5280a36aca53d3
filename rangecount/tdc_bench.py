"""TDC transfer, lead flag, trim count, restart and hold-register timing from one transistor-level run
of the tdc level, with ref from refbuf and div from the divider's output stage as in the loop."""

import numpy as np

from rangecount.div_bench import q3_edge
from rangecount.spice import SPICE, SimulationError, run

STAGES = 7
CYCLE = 2 * STAGES
PERIOD = 20e-9
START = 5e-9
REF_EDGE = 1e-9
DIV_WIDTH = 2.5e-9
# at ngspice's default trtol of 7 a trim window counted 40 stages (5%) fewer than at 5 ps steps and
# refbuf's output edge came 25 ps early (tt); at trtol 1 they agree within 2 stages and 0.2 ps
TRTOL = 1
STEP_LIMIT = 0.5e-9
OUTPUTS = [f"cnt{j}" for j in range(7)] + [f"ph{j}" for j in range(STAGES)] + ["lead"]

# stages copied from the leaves that drive and load the TDC inputs in the loop
DIV_STAGE = ("div_counter", ("Xn32", "Xp26", "Xn33", "Xp27"), "q3 div vdd vss")
RETIME_CLOCK = ("retime", ("Xnck1", "Xpck1", "Xnck2", "Xpck2", "Cckb", "Cckd"), "ck vdd vss")

# divided clock ahead of ref in lock (seconds); each must read back right at the falling ref edge
LOCK_LEADS = (20e-12, 0.5e-9, 2e-9)

# every window at least this long must carry the right lead flag
LEAD_CHECKED = 15e-12

# the staircase: window ends at every point of the ring cycle, the negative side offset by half
# a step so that the two signs together sample the cycle at half the step
STAIR_POINTS = 12
STAIR_START = 0.2e-9
STAIR_STEP = 50e-12

# div after ref is positive, delays at the TDC pins; small windows of both signs and the lock
# cases first, each short window after a long one of the other sign
SWEEP = ([20e-12, -2e-9, 50e-12, -0.5e-9, 100e-12, -1.2e-9, 0.0, 2e-9, -20e-12, 0.5e-9, -50e-12,
          1.2e-9, -100e-12]
         + [delay for k in range(STAIR_POINTS)
            for delay in (STAIR_START + k * STAIR_STEP, -(STAIR_START + (k + 0.5) * STAIR_STEP))])

# consecutive long windows after the sweep, div first and then ref first, one a reference period,
# with gaps to the next window (20 ns less the longer window) from 1 to 10 ns. A last reference
# edge opens a window that is still open when the run stops, so the last long one is read too.
LONG_WINDOWS = tuple(delay * 1e-9 for delay in (-10, -14, -15, -19, -12, -17, 11, 16, 19, 14, 15, 18))
# a read this soon after a window ends is not expected to hold it yet; the logic reads on the
# falling reference edge, half a period away from a window that closes near the rising one
READ_AFTER = 2.5e-9
# the long windows' own LSB against the trim's, and the error allowed on a long window, one LSB
# as in the sweep
LONG_LSB_AGREE = 0.01
LONG_ALLOWED = 1.0

# reference edges: one under restart at start-up, two trim windows (edges 1 to 2 and 3 to 4),
# one edge while restart is high, then the sweep
TRIM_ENDS = (2, 4)
# trim windows that differ by more than this fraction are a TDC error; by more than the
# second, a broken count that leaves no C to judge by
TRIM_AGREE = 0.01
TRIM_BROKEN = 0.1
RESTART_EDGE = 5
FIRST_WINDOW = 6


def phase_code(ph):
    """Stage delays past the last whole ring cycle, from the seven phase samples (ph[0] first)."""
    bits = [int(b) for b in ph]
    if len(bits) != STAGES or any(b not in (0, 1) for b in bits):
        raise ValueError(f"phase samples must be {STAGES} bits, got {ph!r}")
    ones = sum(bits)
    if bits[0]:
        return ones
    return 0 if ones == 0 else CYCLE - ones


def decode(cnt, ph):
    """Window length in stage delays, D = 14 cnt + k."""
    bits = [int(b) for b in cnt]
    if len(bits) != 7 or any(b not in (0, 1) for b in bits):
        raise ValueError(f"count must be 7 bits, LSB first, got {cnt!r}")
    count = sum(b << j for j, b in enumerate(bits))
    return CYCLE * count + phase_code(ph)


def signed_code(cnt, ph, lead):
    """Mid-riser reading in LSB, (D + 1/2) with the lead sign: positive when ref came first."""
    if lead not in (0, 1):
        raise ValueError(f"lead must be 0 or 1, got {lead!r}")
    value = decode(cnt, ph) + 0.5
    return value if lead else -value


def logic_level(volts, vdd):
    """0 or 1 from a buffered output; a level between 20% and 80% of vdd is an error."""
    if not np.isfinite(volts):
        raise ValueError(f"output level {volts!r} is not a number")
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise ValueError(f"output at {volts:.3f} V is neither low nor high")


def lsb_from_trim(count, window=PERIOD):
    """Stage delay in seconds from the trim count over one reference period."""
    if not count > 0:
        raise ValueError(f"trim count must be positive, got {count!r}")
    return window / count


def _line(delays, codes):
    delays = np.asarray(delays, float)
    codes = np.asarray(codes, float)
    if delays.size < 3 or delays.size != codes.size or np.ptp(delays) <= 0:
        raise ValueError("slope fit needs at least three windows of differing delay")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(codes))):
        raise ValueError("slope fit needs finite delays and codes")
    slope, intercept = np.polyfit(delays, codes, 1)
    if slope <= 0:
        raise ValueError(f"codes fall with the input delay (slope {slope:.3g}), sign swapped")
    return slope, intercept


def transfer_sign(delays, codes):
    """1 when the signed codes rise with the divided clock's delay, as they must, and -1 when a
    swapped lead flag makes them fall."""
    delays = np.asarray(delays, float)
    codes = np.asarray(codes, float)
    if delays.size < 3 or delays.size != codes.size or np.ptp(delays) <= 0:
        raise ValueError("the transfer's sign needs at least three windows of differing delay")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(codes))):
        raise ValueError("the transfer's sign needs finite delays and codes")
    slope = np.polyfit(delays, codes, 1)[0]
    if slope == 0:
        raise ValueError("codes do not move with the input delay")
    return 1.0 if slope > 0 else -1.0


def lsb_from_slope(delays, codes):
    """Stage delay in seconds from a least-squares line of signed codes against signed input delays."""
    slope, _ = _line(delays, codes)
    return 1.0 / slope


def offset_from_slope(delays, codes):
    """Code at zero phase from the same line, in seconds: positive reads as ref first."""
    slope, intercept = _line(delays, codes)
    return intercept / slope


def code_errors(delays, codes, lsb):
    """Reading minus ideal, in LSB, for each window; ideal is the signed delay over the LSB."""
    delays = np.asarray(delays, float)
    codes = np.asarray(codes, float)
    if delays.size != codes.size:
        raise ValueError("one code is needed for every window")
    return codes - delays / lsb


def wrong_leads(delays, leads, shortest=LEAD_CHECKED):
    """Windows of at least the shortest checked length whose lead flag is not ref-first for div late."""
    delays = np.asarray(delays, float)
    leads = np.asarray(leads)
    if delays.size != leads.size:
        raise ValueError("one lead flag is needed for every window")
    return (np.abs(delays) >= shortest) & (leads != (delays > 0))


def bad_windows(delays, codes, leads, lsb):
    """Windows off by more than one LSB, unreadable, or with the wrong lead."""
    errors = code_errors(delays, codes, lsb)
    return (~np.isfinite(errors) | (np.abs(np.nan_to_num(errors, nan=99.0)) > 1.0)
            | wrong_leads(delays, leads))


def long_window_errors(windows, reads, lsb, read_after=READ_AFTER):
    """Windows not read on time: each must be held at the first read more than read_after past
    its end, within LONG_ALLOWED and with the right lead flag.

    windows holds (signed delay, end time) for each window, in order; reads holds (time, signed
    code, lead) for each read, in order, with a NaN code for a word that could not be read. A
    window with no read after it raises ValueError. The LSB is the median of the windows' own
    delay over code, so the trim window's gain against a long phase window (0.3 to 0.45% at ss)
    is left out, and it must lie within LONG_LSB_AGREE of lsb, the trim's, or every window is
    off. Returns the count, a label for each window ('on time', 'late' when the next read holds
    it, 'off' when outside LONG_ALLOWED but within a tenth, 'wrong lead', or 'lost') and the LSB.
    """
    if not lsb > 0:
        raise ValueError(f"LSB must be positive, got {lsb!r}")
    times = np.array([time for time, _, _ in reads], float)
    if times.size == 0 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("reads need finite times in rising order")
    codes = np.array([code for _, code, _ in reads], float)
    leads = [lead for _, _, lead in reads]

    on_time = []
    for delay, end in windows:
        if not (np.isfinite(delay) and np.isfinite(end)):
            raise ValueError(f"window {delay!r} ending at {end!r} is not a number")
        later = np.nonzero(times > end + read_after)[0]
        if later.size == 0:
            raise ValueError(f"no read after the window ending at {end:.4g} s")
        on_time.append(int(later[0]))

    ratios = [delay / codes[index] for (delay, _), index in zip(windows, on_time)
              if np.isfinite(codes[index]) and codes[index] != 0]
    own = float(np.median(ratios)) if ratios else np.nan
    if not abs(own / lsb - 1.0) <= LONG_LSB_AGREE:
        return len(windows), ["off"] * len(windows), own

    def right(index, delay):
        return np.isfinite(codes[index]) and abs(codes[index] - delay / own) <= LONG_ALLOWED

    labels = []
    for (delay, _), index in zip(windows, on_time):
        code = codes[index]
        if right(index, delay) and leads[index] == (delay > 0):
            labels.append("on time")
        elif np.isfinite(code) and abs(abs(code) - abs(delay) / own) <= LONG_ALLOWED:
            labels.append("wrong lead")
        elif np.isfinite(code) and abs(code - delay / own) <= 0.1 * abs(delay) / own:
            labels.append("off")
        elif index + 1 < len(reads) and right(index + 1, delay):
            labels.append("late")
        else:
            labels.append("lost")
    return sum(label != "on time" for label in labels), labels, own


def cleared_at_open(levels, vdd):
    """Windows that opened with the clear still asserted (clrb low) or half released."""
    errors = []
    for volts in levels:
        try:
            errors.append(logic_level(volts, vdd) == 0)
        except ValueError:
            errors.append(True)
    return np.array(errors, bool)


def leaf_stage(text, devices, ports, name):
    """A subcircuit of the named devices of a leaf, copied from its text, so the bench follows the leaf."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in {d.lower() for d in devices}:
            found[words[0].lower()] = line
    missing = [d for d in devices if d.lower() not in found]
    if missing:
        raise SimulationError(f"{name}: no device {', '.join(missing)} in the leaf")
    body = [found[d.lower()] for d in devices]
    return "\n".join([f".subckt {name} {ports}"] + body + [f".ends {name}"])


def stage(spec, name):
    leaf, devices, ports = spec
    return leaf_stage((SPICE / f"{leaf}.spice").read_text(), devices, ports, name)


def pwl(points):
    return " ".join(f"{t * 1e9:.6g}n {v:.4g}" for t, v in points)


def clock_points(rises, width, edge, vdd, stop, invert=False):
    """Corner points of a clock whose rising edges cross half way at the given times (10-90% edges
    of 'edge'); inverted, the same edges fall."""
    ramp = edge / 0.8
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd),
                   (rise + width - ramp / 2, vdd), (rise + width + ramp / 2, 0.0)]
    points = [point for point in points if point[0] < stop]
    points.append((stop, points[-1][1]))
    if invert:
        points = [(t, vdd - v) for t, v in points]
    return points


def level_points(changes, vdd, stop, edge=0.2e-9):
    """A logic line that toggles at the given times, starting low."""
    points, value = [(0.0, 0.0)], 0.0
    for time in changes:
        points += [(time, value), (time + edge, vdd - value)]
        value = vdd - value
    points.append((stop, value))
    return points


def schedule(ref_delay=0.0, div_delay=0.0, windows=None):
    """Reference and divided edges at the TDC pins, their source edges ahead by the input path
    delays, trim and restart changes, and the end of the run; windows defaults to the sweep and
    the long windows."""
    windows = [*SWEEP, *LONG_WINDOWS] if windows is None else list(windows)
    ref = [START + k * PERIOD for k in range(FIRST_WINDOW + len(windows) + 1)]
    div = [ref[FIRST_WINDOW + k] + delay for k, delay in enumerate(windows)]
    # the logic moves trim just after a falling ref edge and releases restart just after a rising one
    trim = [ref[0] + PERIOD / 2 + 0.5e-9, ref[TRIM_ENDS[1]] + PERIOD / 2 + 0.5e-9]
    restart = [0.1e-9, ref[0] + 0.3e-9, trim[1], ref[RESTART_EDGE] + 0.3e-9]
    return {"ref": ref, "div": div, "ref_source": [t - ref_delay for t in ref],
            "div_source": [t - div_delay for t in div], "trim": trim, "restart": restart,
            "stop": ref[-1] + PERIOD / 2 + 1e-9}


def probe_schedule():
    """One ref and one div edge with restart held high, for the input path delays."""
    ref, div = [2e-9], [6e-9]
    return {"ref": ref, "div": div, "ref_source": ref, "div_source": div, "trim": [],
            "restart": [0.1e-9], "stop": 9e-9}


def deck(corner, plan, measures, control="", q3=None):
    """The TDC deck; q3 is the divider's measured q3 edge, needed when the plan has divided edges."""
    vdd = corner.vdd
    stop = plan["stop"]
    if plan["div_source"] and q3 is None:
        raise ValueError("divided edges need q3's measured edge")
    div_wave = clock_points(plan["div_source"], DIV_WIDTH, q3, vdd, stop) if plan["div_source"] else [(0.0, 0.0), (stop, 0.0)]
    outputs = " ".join(OUTPUTS)
    loads = "\n".join(f"xl_{name} {name} vss vss vdd vdd l_{name} sky130_fd_sc_hd__buf_1\n"
                      f"cl_{name} l_{name} vss 2f" for name in OUTPUTS)
    ref_wave = clock_points(plan["ref_source"], PERIOD / 2, REF_EDGE, vdd, stop, invert=True)
    return f"""* tdc transfer, trim and restart
{corner.includes(levels=("tdc",), kit=True)}
{stage(DIV_STAGE, "div_output_stage")}
{stage(RETIME_CLOCK, "retime_clock_input")}
vsupply vdd 0 {vdd}
vground vss 0 0

* ref through 50 ohm and refbuf, which inverts; its loads in the loop
vref ref_src vss pwl({pwl(ref_wave)})
rref ref_src ref_in 50
xrefbuf ref_in ref vdd vss refbuf
xretime_ck ref vdd vss retime_clock_input
cw_ref ref vss 20f
xb_ref ref vss vss vdd vdd l_ref sky130_fd_sc_hd__buf_1

* div from the divider's output stage, driven with q3's measured edge
vdiv div_src vss pwl({pwl(div_wave)})
rdiv div_src q3 50
xdiv_stage q3 div vdd vss div_output_stage
cw_div div vss 8f
xb_div div vss vss vdd vdd l_div sky130_fd_sc_hd__buf_1

* trim and restart from the logic
vtrim trim_src vss pwl({pwl(level_points(plan["trim"], vdd, stop))})
rtrim trim_src trim_in 50
xtrim_buf trim_in vss vss vdd vdd trim sky130_fd_sc_hd__buf_1
vrestart restart_src vss pwl({pwl(level_points(plan["restart"], vdd, stop))})
rrestart restart_src restart_in 50
xrestart_buf restart_in vss vss vdd vdd restart sky130_fd_sc_hd__buf_1

xtdc ref div trim restart {outputs} vdd vss tdc

* logic boundary
{loads}

.options method=trap trtol={TRTOL} klu
.tran 10p {stop * 1e9:.6g}n 0 {STEP_LIMIT * 1e12:.6g}p
{measures}
.control
set num_threads=1
run
{control}
.endc
.end
"""


def trim_schedule():
    """The two trim windows alone: reference edges 1 to 2 and 3 to 4, read at the falls after them."""
    ref = [START + k * PERIOD for k in range(TRIM_ENDS[1] + 1)]
    trim = [ref[0] + PERIOD / 2 + 0.5e-9, ref[TRIM_ENDS[1]] + PERIOD / 2 + 0.5e-9]
    return {"ref": ref, "div": [], "ref_source": ref, "div_source": [], "trim": trim,
            "restart": [0.1e-9, ref[0] + 0.3e-9], "stop": ref[-1] + PERIOD / 2 + 1e-9}


def tdc_trim_figures(corner):
    """Trim count and stage delay from the two trim windows alone, for the loop bench's fit."""
    half = corner.vdd / 2
    plan = trim_schedule()
    lines, required = [], []
    for k in TRIM_ENDS:
        for out in OUTPUTS:
            lines.append(f".meas tran r{k}_{out} find v(l_{out}) when v(l_ref)={half:.4g} fall={k + 1}")
            required.append(f"r{k}_{out}")
    values, _ = run(corner, "tdc_trim", deck(corner, plan, "\n".join(lines)), required=required)
    try:
        trim = [decode(*reading(values, k, corner.vdd)[:2]) for k in TRIM_ENDS]
    except ValueError as error:
        raise SimulationError(f"tdc_trim: {error}") from error
    trim_count, errors, spread = trim_judgement(trim)
    return {"tdc_trim_count": float(trim_count), "tdc_lsb_ps": lsb_from_trim(trim_count) * 1e12,
            "tdc_trim_spread_lsb": float(spread), "tdc_trim_errors": float(errors)}


# windows of both signs for the transfer's sign in the model's short run
TRANSFER_WINDOWS = (2e-9, -2e-9, 0.5e-9, -0.5e-9, 1.2e-9, -1.2e-9)


def tdc_model_figures(corner):
    """What the model's TDC takes, from a short run: the trim count and stage delay, the
    transfer's sign from windows of both signs, and the load and clear after a trim window."""
    q3 = q3_edge(corner)
    ref_delay, div_delay = input_delays(corner, q3)
    plan = schedule(ref_delay, div_delay, TRANSFER_WINDOWS)
    text, control, required = measures(corner, plan)
    values, _ = run(corner, "tdc_transfer", deck(corner, plan, text, control, q3), required=required)
    vdd = corner.vdd
    try:
        trim = [decode(*reading(values, k, vdd)[:2]) for k in TRIM_ENDS]
        delays, codes = [], []
        for k in range(len(TRANSFER_WINDOWS)):
            delays.append(values[f"div{k}"] - values[f"ref{FIRST_WINDOW + k}"])
            codes.append(signed_code(*reading(values, FIRST_WINDOW + k, vdd)))
        sign = transfer_sign(delays, codes)
    except ValueError as error:
        raise SimulationError(f"tdc_transfer: {error}") from error
    trim_count, _, _ = trim_judgement(trim)
    window_end = values[f"ref{TRIM_ENDS[0]}"]
    return {"tdc_trim_count": float(trim_count), "tdc_lsb_ps": lsb_from_trim(trim_count) * 1e12,
            "tdc_sign": sign, "tdc_codes": codes, "tdc_delays": delays,
            "tdc_load_end_ns": (values["load_fall"] - window_end) * 1e9,
            "tdc_clear_start_ns": (values["clear_rise"] - window_end) * 1e9,
            "tdc_clear_end_ns": (values["clear_end"] - window_end) * 1e9}


def input_delays(corner, q3):
    """Source to pin delays of the rising ref and div edges (seconds), with restart holding the
    detector, so the sweep can place its windows at the pins."""
    half = corner.vdd / 2
    plan = probe_schedule()
    text = "\n".join([f".meas tran ref_pin when v(ref)={half:.4g} rise=1",
                      f".meas tran div_pin when v(div)={half:.4g} rise=1"])
    values, _ = run(corner, "tdc_inputs", deck(corner, plan, text, q3=q3), required=["ref_pin", "div_pin"])
    return values["ref_pin"] - plan["ref_source"][0], values["div_pin"] - plan["div_source"][0]


def window_openings(plan):
    """Times at which each trim window and each window after them opens at the pins."""
    trims = [plan["ref"][end - 1] for end in TRIM_ENDS]
    sweeps = [min(plan["ref"][FIRST_WINDOW + k], plan["div"][k]) for k in range(len(plan["div"]))]
    return trims, sweeps


def measures(corner, plan):
    """Every read (all outputs at each falling edge of the buffered ref), every input edge, the clear
    at every window opening, and the load, clear and counter timing around the end of the first
    trim window."""
    half = corner.vdd / 2
    ref = plan["ref"]
    lines, required = [], []
    for k in range(len(ref)):
        for out in OUTPUTS:
            lines.append(f".meas tran r{k}_{out} find v(l_{out}) when v(l_ref)={half:.4g} fall={k + 1}")
            required.append(f"r{k}_{out}")
        lines.append(f".meas tran ref{k} when v(ref)={half:.4g} rise={k + 1}")
        required.append(f"ref{k}")
    for k in range(len(plan["div"])):
        lines.append(f".meas tran div{k} when v(div)={half:.4g} rise={k + 1}")
        required.append(f"div{k}")
    trims, sweeps = window_openings(plan)
    for name, times in (("trim_open", trims), ("open", sweeps)):
        for k, time in enumerate(times):
            lines.append(f".meas tran {name}{k} find v(xtdc.clrb) at={time * 1e9:.6g}n")
            required.append(f"{name}{k}")
    end = ref[TRIM_ENDS[0]] - 1e-9
    spans = {"load_rise": ("load", "rise"), "load_fall": ("load", "fall"), "clear_rise": ("clrb", "fall"),
             "clear_end": ("clrb", "rise"), "sample_fall": ("sample", "fall"), "run_fall": ("run", "fall")}
    for name, (node, edge) in spans.items():
        lines.append(f".meas tran {name} when v(xtdc.{node})={half:.4g} {edge}=1 from={end * 1e9:.6g}n")
        required.append(name)
    lines.append(f".meas tran sample_rise when v(xtdc.sample)={half:.4g} rise=1 from={ref[3] * 1e9 - 1:.6g}n")
    required.append("sample_rise")
    # the counter's last bit change before the clear (bits 0 to 4 toggle in any trim window),
    # run after the others because it needs the clear's time
    control = [f"meas tran clear_at when v(xtdc.clrb)={half:.4g} fall=1 from={end * 1e9:.6g}n"]
    for j in range(5):
        control.append(f"meas tran settle{j} when v(xtdc.xcounter.bit{j})={half:.4g} cross=last "
                       f"from={ref[1] * 1e9:.6g}n to=$&clear_at")
        required.append(f"settle{j}")
    # detector reset: up pulse in a ref-first window
    windows = [div - plan["ref"][FIRST_WINDOW + k] for k, div in enumerate(plan["div"])]
    first_positive = next(k for k, delay in enumerate(windows) if delay > 0.5e-9 - 1e-15)
    start = ref[FIRST_WINDOW + first_positive]
    lines.append(f".meas tran up_rise when v(xtdc.xwindow.up)={half:.4g} rise=1 from={start * 1e9 - 1:.6g}n")
    lines.append(f".meas tran up_fall when v(xtdc.xwindow.up)={half:.4g} fall=1 from={start * 1e9 - 1:.6g}n")
    lines.append(f".meas tran dn_rise when v(xtdc.xwindow.dn)={half:.4g} rise=1 from={start * 1e9 - 1:.6g}n")
    required += ["up_rise", "up_fall", "dn_rise"]
    return "\n".join(lines), "\n".join(control), required


def model_inputs(figures):
    """What the model's TDC takes from this bench's figures: the transfer's sign, the hold
    register's closing and the clear, in seconds after the window closes."""
    return {"sign": figures["tdc_sign"], "load": figures["tdc_load_end_ns"] * 1e-9,
            "clear_start": figures["tdc_clear_start_ns"] * 1e-9, "clear_end": figures["tdc_clear_end_ns"] * 1e-9}


class TrimError(ValueError):
    """Two trim windows too far apart to give a count: the TDC's figures cannot be formed, so
    their rows and the model that needs the count are not measured at that corner."""


def trim_judgement(trim):
    """C from two trim windows: their mean, 1 error if they differ by over TRIM_AGREE, and the spread.

    Two windows of one period should agree to a stage delay or two. The logic uses C to about a
    percent, so a larger difference is a TDC error (counted under tdc_transfer); one over
    TRIM_BROKEN leaves no usable C and no TDC figure at all.
    """
    first, second = trim
    spread = abs(first - second)
    if min(trim) <= 0 or spread > TRIM_BROKEN * max(trim):
        raise TrimError(f"trim windows disagree: {first} and {second}")
    errors = int(spread > max(1, TRIM_AGREE * max(trim)))
    return round((first + second) / 2), errors, spread


def reading(values, k, vdd):
    bits = {out: logic_level(values[f"r{k}_{out}"], vdd) for out in OUTPUTS}
    cnt = [bits[f"cnt{j}"] for j in range(7)]
    ph = [bits[f"ph{j}"] for j in range(STAGES)]
    return cnt, ph, bits["lead"]


def simulate(corner, long_windows=False):
    q3 = q3_edge(corner)
    ref_delay, div_delay = input_delays(corner, q3)
    plan = schedule(ref_delay, div_delay, [*SWEEP, *LONG_WINDOWS] if long_windows else SWEEP)
    text, control, required = measures(corner, plan)
    values, _ = run(corner, "tdc", deck(corner, plan, text, control, q3), required=required)
    values["ref_path"], values["div_path"], values["q3_edge"] = ref_delay, div_delay, q3
    return values


def tdc_figures(corner, long_windows=False):
    """The TDC bench's figures; with long_windows, the consecutive long windows after the sweep.

    Sign-off leaves the long windows out: with them the deck took about four times the CPU
    (1,180 s at ss) and passed its 1,800 s limit at tt and ff beside the other benches.
    """
    values = simulate(corner, long_windows)
    vdd = corner.vdd

    # trim: two windows of one reference period, read after each
    trim = [decode(*reading(values, k, vdd)[:2]) for k in TRIM_ENDS]
    trim_count, trim_errors, spread = trim_judgement(trim)
    lsb = lsb_from_trim(trim_count)

    # sweep, read at the falling edge after each window
    delays, codes, leads = [], [], []
    for k in range(len(SWEEP)):
        delays.append(values[f"div{k}"] - values[f"ref{FIRST_WINDOW + k}"])
        try:
            cnt, ph, lead = reading(values, FIRST_WINDOW + k, vdd)
            codes.append(signed_code(cnt, ph, lead))
            leads.append(lead)
        except ValueError:
            codes.append(np.nan)
            leads.append(-1)
    delays, codes, leads = np.array(delays), np.array(codes, float), np.array(leads)
    cleared = cleared_at_open([values[f"open{k}"] for k in range(len(SWEEP))], vdd)
    trim_cleared = cleared_at_open([values[f"trim_open{k}"] for k in range(len(TRIM_ENDS))], vdd)
    bad = bad_windows(delays, codes, leads, lsb) | cleared
    usable = np.isfinite(codes)
    if usable.sum() < 3:
        raise ValueError("too few windows decoded for a slope fit")
    errors = code_errors(delays[usable], codes[usable], lsb)
    sign = transfer_sign(delays[usable], codes[usable])

    lock = [k for k, delay in enumerate(SWEEP) if any(abs(delay + lead) < 1e-15 for lead in LOCK_LEADS)]

    # the ref edge under restart opens no window: the register still holds the second trim window,
    # and the first window after restart is the short one, not a period longer
    restart_errors = 0
    try:
        held = decode(*reading(values, RESTART_EDGE, vdd)[:2])
    except ValueError:
        held = None
    restart_errors += held is None or abs(held - trim[1]) > 1
    restart_errors += bool(bad[0])

    window_end = values[f"ref{TRIM_ENDS[0]}"]
    settled = max(values[f"settle{j}"] for j in range(5))
    figures = {
        "tdc_lsb_ps": lsb * 1e12,
        "tdc_sign": sign,
        "tdc_lsb_fit_ps": lsb_from_slope(delays[usable], sign * codes[usable]) * 1e12,
        "tdc_offset_ps": offset_from_slope(delays[usable], sign * codes[usable]) * 1e12,
        "tdc_trim_count": float(trim_count),
        "tdc_errors": float(bad.sum() + trim_errors + trim_cleared.sum()),
        "tdc_trim_spread_lsb": float(spread),
        "tdc_windows": float(len(SWEEP)),
        "tdc_max_error_lsb": float(np.max(np.abs(errors))),
        "tdc_mean_error_lsb": float(np.mean(errors)),
        "tdc_lead_errors": float(wrong_leads(delays, leads).sum()),
        "tdc_clear_at_open": float(cleared.sum() + trim_cleared.sum()),
        "tdc_lock_read_errors": float(sum(bool(bad[k]) or leads[k] != 0 for k in lock)),
        "tdc_restart_errors": float(restart_errors),
        "tdc_range_cycles": float(trim_count * 1.25 / CYCLE),
        "tdc_ref_path_ps": values["ref_path"] * 1e12,
        "tdc_div_path_ps": values["div_path"] * 1e12,
        "tdc_q3_edge_ps": values["q3_edge"] * 1e12,
        "tdc_sample_close_ns": (values["sample_fall"] - window_end) * 1e9,
        "tdc_counter_settled_ns": (settled - window_end) * 1e9,
        "tdc_load_start_ns": (values["load_rise"] - window_end) * 1e9,
        "tdc_load_end_ns": (values["load_fall"] - window_end) * 1e9,
        "tdc_clear_start_ns": (values["clear_rise"] - window_end) * 1e9,
        "tdc_clear_end_ns": (values["clear_end"] - window_end) * 1e9,
        "tdc_sampler_open_ns": (values["sample_rise"] - values["ref3"]) * 1e9,
        "tdc_detector_pulse_ns": (values["up_fall"] - values["dn_rise"]) * 1e9,
    }
    if not long_windows:
        return figures

    # consecutive long windows, each judged at the first fall clear of its end
    first_long = FIRST_WINDOW + len(SWEEP)
    windows = []
    for j in range(len(LONG_WINDOWS)):
        ref, div = values[f"ref{first_long + j}"], values[f"div{len(SWEEP) + j}"]
        windows.append((div - ref, max(ref, div)))
    reads = []
    for k in range(first_long, len(SWEEP) + len(LONG_WINDOWS) + FIRST_WINDOW + 1):
        try:
            cnt, ph, lead = reading(values, k, vdd)
            reads.append((values[f"ref{k}"] + PERIOD / 2, signed_code(cnt, ph, lead), lead))
        except ValueError:
            reads.append((values[f"ref{k}"] + PERIOD / 2, np.nan, -1))
    long_errors, long_labels, long_lsb = long_window_errors(windows, reads, lsb)
    figures.update({
        "tdc_long_window_errors": float(long_errors),
        "tdc_long_windows": float(len(windows)),
        "tdc_long_lsb_ps": long_lsb * 1e12,
        "long_window_reads": [(delay, label) for (delay, _), label in zip(windows, long_labels)],
    })
    return figures


def main(argv=None):
    import argparse

    from rangecount.spice import Corner

    parser = argparse.ArgumentParser(description="TDC bench at one corner, with the consecutive long windows")
    parser.add_argument("--corner", default="tt_027C_1v80")
    args = parser.parse_args(argv)
    figures = tdc_figures(Corner.from_environment(args.corner), long_windows=True)
    reads = figures.pop("long_window_reads")
    print("# long windows (ns, read): " + ", ".join(f"{delay * 1e9:+.0f} {label}" for delay, label in reads))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if figures["tdc_long_window_errors"] else 0


if __name__ == "__main__":
    raise SystemExit(main())
