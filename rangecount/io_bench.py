"""Reference and output clock buffer bench: refbuf duty and delay, outbuf edges and power."""

import numpy as np

from rangecount.spice import ROOT, SimulationError, run

TREE_LOAD = ROOT / "benches" / "clock_tree_load.spice"

REF_PERIOD = 20e-9
REF_RAMP = 1.25e-9
REF_CYCLES = 3
DCO_PERIOD = 1 / 600e6
DCO_RAMP = 80e-12
DCO_CYCLES = 8
DCO_SETTLE = 2


def pwl_clock(period, ramp, cycles, high, delay):
    """PWL points of a 50% clock that starts low, with linear 0-100% ramps."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        start = delay + cycle * period
        points += [(start, 0.0), (start + ramp, high),
                   (start + period / 2, high), (start + period / 2 + ramp, 0.0)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# waveform arithmetic

def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise SimulationError("waveform: time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SimulationError("waveform: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("waveform: time does not increase")
    return time, value


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    time, value = check_waveform(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def duty_pct(time, value, level):
    """High time over period in percent, averaged over the complete cycles."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    if rises.size < 2:
        raise SimulationError("duty: fewer than two rising edges")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise SimulationError("duty: not exactly one falling edge in a cycle")
        highs.append((inside[0] - first) / (second - first))
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > 0.1 * np.median(periods)):
        raise SimulationError("duty: cycles of unequal period")
    return 100.0 * float(np.mean(highs))


def edge_delays(inputs, outputs, limit):
    """Delay from each input edge to the first output edge after it, within limit."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0:
        raise SimulationError("delay: no input edge")
    delays = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if later.size == 0 or later[0] - edge > limit:
            raise SimulationError(f"delay: no output edge within {limit:g} s of {edge:g} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def transition_times(time, value, low, high, rising):
    """10-90% (or any low-high) durations of every complete edge in one direction."""
    if not low < high:
        raise SimulationError("transition: low level must lie below high level")
    if rising:
        starts = crossings(time, value, low, True)
        ends = crossings(time, value, high, True)
    else:
        starts = crossings(time, value, high, False)
        ends = crossings(time, value, low, False)
    durations = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            durations.append(later[0] - start)
    if not durations:
        raise SimulationError("transition: no complete edge")
    return np.array(durations)


def average_power(time, current, supply, start, stop):
    """Mean power drawn from a source over [start, stop]; current flows out of the source's + node."""
    time, current = check_waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError("power: window outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, current)
    return supply * float(np.trapezoid(sampled, grid)) / (stop - start)


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.exists():
        raise SimulationError(f"{path.name}: no waveform written")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path.name}: garbled waveform table") from error
    if data.size == 0 or data.shape[1] != len(header):
        raise SimulationError(f"{path.name}: garbled waveform table")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise SimulationError(f"{path.name}: missing {', '.join(missing)}")
    return columns


# decks

def refbuf_deck(corner):
    source = pwl_clock(REF_PERIOD, REF_RAMP, REF_CYCLES, corner.vdd, 2e-9)
    stop = (REF_CYCLES + 0.5) * REF_PERIOD
    return f"""refbuf bench
{corner.includes(kit=True)}
vsupply vdd 0 {corner.vdd}
vref source 0 pwl({source})

* 50 ohm generator, then pad, esd and bond wire estimate
rsource source pad 50
cpad pad 0 300f

xrefbuf pad ref_clk vdd 0 refbuf

* ref_clk fanout estimates: tdc window 10 fF, 12 retime clocks at 3 fF, 30 fF of wire
cfanout ref_clk 0 76f
xlogic ref_clk 0 0 vdd vdd logic_ref sky130_fd_sc_hd__buf_1
clogic logic_ref 0 5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6g} 0 5p
wrdata refbuf.dat v(pad) v(ref_clk)
.endc
.end
"""


def outbuf_deck(corner):
    source = pwl_clock(DCO_PERIOD, DCO_RAMP, DCO_CYCLES, corner.vdd, 0.2e-9)
    stop = DCO_CYCLES * DCO_PERIOD + 0.2e-9
    return f"""outbuf bench
{corner.includes(kit=True)}
.include {TREE_LOAD}
vsupply vdd 0 {corner.vdd}
voutbuf vdd_outbuf 0 {corner.vdd}
vtree vdd_tree 0 {corner.vdd}
vring ring_source 0 pwl({source})

* stand-in for the dco ck_out tap
rring ring_source ring 100
xtap ring 0 0 vdd vdd ck_out sky130_fd_sc_hd__inv_1
cwire ck_out 0 5f

xoutbuf ck_out clk_out vdd_outbuf 0 outbuf
xtree clk_out vdd_tree 0 clock_tree_load

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 1p
wrdata outbuf.dat v(clk_out) v(xtree.far) i(voutbuf)
.endc
.end
"""


def refbuf_figures(corner):
    vdd = corner.vdd
    _, folder = run(corner, "refbuf", refbuf_deck(corner), timeout=300)
    table = read_table(folder / "refbuf.dat", ["time", "v(pad)", "v(ref_clk)"])

    # first reference cycle skipped while the supply and pad settle
    settled = table["time"] >= REF_PERIOD
    time, pad, ref_clk = table["time"][settled], table["v(pad)"][settled], table["v(ref_clk)"][settled]
    inputs = np.sort(np.concatenate([crossings(time, pad, vdd / 2, True),
                                     crossings(time, pad, vdd / 2, False)]))
    outputs = np.sort(np.concatenate([crossings(time, ref_clk, vdd / 2, True),
                                      crossings(time, ref_clk, vdd / 2, False)]))
    delays = edge_delays(inputs, outputs, 2e-9)
    return duty_pct(time, ref_clk, vdd / 2), 1e9 * float(delays.max())


def outbuf_figures(corner):
    vdd = corner.vdd
    _, folder = run(corner, "outbuf", outbuf_deck(corner), timeout=300)
    table = read_table(folder / "outbuf.dat", ["time", "v(clk_out)", "v(xtree.far)", "i(voutbuf)"])

    # edges at both ends of the trunk, worst of all settled cycles
    start = DCO_SETTLE * DCO_PERIOD
    settled = table["time"] >= start
    time = table["time"][settled]
    rise = fall = 0.0
    for node in ("v(clk_out)", "v(xtree.far)"):
        wave = table[node][settled]
        rise = max(rise, transition_times(time, wave, 0.1 * vdd, 0.9 * vdd, True).max())
        fall = max(fall, transition_times(time, wave, 0.1 * vdd, 0.9 * vdd, False).max())

    power = average_power(table["time"], -table["i(voutbuf)"], vdd, start, start + 5 * DCO_PERIOD)
    return 1e12 * float(rise), 1e12 * float(fall), 1e3 * power


def io_figures(corner):
    duty, delay = refbuf_figures(corner)
    rise, fall, power = outbuf_figures(corner)
    return {
        "refbuf_duty_pct": duty,
        "refbuf_delay_ns": delay,
        "outbuf_rise_ps": rise,
        "outbuf_fall_ps": fall,
        "outbuf_power_mw": power,
    }
