"""Divider and retime benches: divided-period errors, clock-to-q and setup of the retime register.

Run as a command (bench divider), it counts the divider's periods for N = 6 to 12 at each ratio's
own output frequency, N x 50 MHz, and at 1.15 times the top of the 300 to 600 MHz output range,
at whatever corner it is given; sign-off gives it fast devices at 125 C and 1.89 V.
"""

import argparse
import sys
import traceback

import numpy as np

from rangecount.spice import Corner, SimulationError, run

RATIOS = range(6, 13)
PERIODS = 7
REFERENCE_HZ = 50e6
# the top of the specification's output range, and the margin over it that the divider bench takes
TOP_OUTPUT_HZ = 600e6
SPEED_MARGIN = 1.15
KIT = "sky130_fd_sc_hd__buf_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# offsets of the d edges ahead of the falling ck edge at the buf_1 inputs, one bit each
SETUP_OFFSETS_PS = [-300, -200, -150, -120, -100, -80, -60, -40, -20, 0, 50, 300]
REF_PERIOD = 20e-9

# q3, the TSPC output node under the output stage, whose edge the TDC bench and the settling run
# give their copy of the output stage; measured at N = 9 with the divider clocked at about the
# divider bench's test frequency at tt
Q3_NODE = "xdivider.xcounter.q3"
Q3_FREQUENCY = 1.2e9
Q3_RATIO = 9


def rising_edges(time, wave, threshold):
    """Times where wave crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal one-dimensional arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)):
        raise ValueError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    below = wave[:-1] < threshold
    above = wave[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _check_records(clock_edges, divided_edges, release, end):
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("clock edges are too few or out of order")
    if divided_edges.size and np.any(np.diff(divided_edges) <= 0):
        raise ValueError("divided edges are out of order")
    if not clock_edges[0] < release < end <= clock_edges[-1] + 2 * np.median(np.diff(clock_edges)):
        raise ValueError("release and end do not lie inside the clock record")
    return clock_edges, divided_edges


def divided_periods(clock_edges, divided_edges, release, end):
    """Clock periods in each divided period after a restart released at time release.

    Each divided edge before end is given the index of the last clock edge before it, counting
    the first clock edge after release as 1; the first entry is the index of the first divided
    edge, each later one the difference from the edge before.
    """
    clock_edges, divided_edges = _check_records(clock_edges, divided_edges, release, end)
    counted = clock_edges[clock_edges > release]
    late = divided_edges[(divided_edges > release) & (divided_edges < end)]
    index = np.searchsorted(counted, late)
    return np.diff(np.concatenate(([0], index))).astype(int)


def period_errors(clock_edges, divided_edges, release, end, ratio):
    """Wrong divided periods after a restart released at time release.

    The divided edges must fall on clock edges ratio, 2 ratio, 3 ratio and so on (see
    divided_periods): every interval of another length is an error, every edge missing at
    the end of the record is an error, and so is any divided edge that rose while restart
    was still high.
    """
    if int(ratio) != ratio or ratio < 2:
        raise ValueError(f"ratio {ratio} is not a whole number of two or more")
    clock_edges, divided_edges = _check_records(clock_edges, divided_edges, release, end)
    if clock_edges.size < 2 * ratio:
        raise ValueError("clock edges are too few or out of order")
    intervals = divided_periods(clock_edges, divided_edges, release, end)
    errors = int(np.sum(divided_edges <= release)) + int(np.sum(intervals != ratio))

    # the last clock edge that can still show its divided edge before end
    period = np.median(np.diff(clock_edges))
    available = int(np.sum(clock_edges[clock_edges > release] < end - period))
    errors += max(0, available // ratio - intervals.size)
    return errors


def usual_period(intervals):
    """The most frequent count of clock periods in a divided period, the larger on a tie."""
    intervals = np.asarray(intervals, dtype=int)
    if intervals.size < 2:
        raise ValueError("fewer than two divided periods")
    # the first interval runs from the release, so it is left out
    values, counts = np.unique(intervals[1:], return_counts=True)
    return int(values[counts == counts.max()].max())


def setup_time(offsets, captured):
    """Smallest data-to-clock offset from which every larger offset was captured, or None."""
    if len(offsets) != len(captured) or not len(offsets):
        raise ValueError("offsets and capture flags must be equal and not empty")
    order = np.argsort(offsets)
    for position in range(len(order)):
        if all(captured[i] for i in order[position:]):
            return float(offsets[order[position]])
    return None


def _boundary(name, source, level):
    return (f"V{name} {name}_src 0 {level}\n"
            f"R{name} {name}_src {name}_a 1k\n"
            f"Xb{name} {name}_a 0 0 vdd vdd {name} {KIT}\n")


def _clock_driver(period, node):
    edge = 0.1 * period
    high = 0.5 * period - edge
    # the source is inverted by a stage sized like the DCO output tap
    return (f"Vck ck_src 0 PULSE(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {high:.4e} {period:.4e})\n"
            f"Rck ck_src ck_in 1k\n"
            f"Xckn {node} ck_in 0 0 {NFET} w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26\n"
            f"Xckp {node} ck_in vdd vdd {PFET} w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94\n"
            f"Cck {node} 0 3f\n")


def edge_times(time, wave, vdd, after):
    """Mean 10-90% rise and mean 90-10% fall of a wave's edges after a time; an edge that turns
    back before the far level, or no whole edge of a sense, fails."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    means = []
    for sign, sense in ((1.0, "rising"), (-1.0, "falling")):
        # a fall is a rise of the inverted wave
        near, far = (0.1 * vdd, 0.9 * vdd) if sign > 0 else (-0.9 * vdd, -0.1 * vdd)
        starts = rising_edges(time, sign * wave, near)
        ends = rising_edges(time, sign * wave, far)
        starts = starts[starts > after]
        spans = []
        for index, begin in enumerate(starts):
            following = starts[index + 1] if index + 1 < starts.size else np.inf
            done = ends[(ends > begin) & (ends < following)]
            if done.size:
                spans.append(done[0] - begin)
            elif index + 1 < starts.size:
                raise ValueError(f"the {sense} edge from {begin * 1e9:.3f} ns turns back before 10-90%")
        if not spans:
            raise ValueError(f"no whole {sense} edge after {after * 1e9:.3f} ns")
        means.append(float(np.mean(spans)))
    return means[0], means[1]


def q3_edge(corner, name="q3_edge"):
    """q3's 10-90% edge (mean of rise and fall) at the corner, from a run of the divider alone."""
    deck, release = divider_deck(corner, Q3_FREQUENCY, (Q3_RATIO,))
    _, folder = run(corner, name, deck, required=[f"count_{Q3_RATIO}_done"])
    path = folder / f"divide_{Q3_RATIO}.txt"
    if not path.exists():
        raise SimulationError(f"{name}: no waveform")
    try:
        data = np.loadtxt(path, skiprows=1)
        rise, fall = edge_times(data[:, 0], data[:, 4], corner.vdd, release)
    except (ValueError, IndexError) as error:
        raise SimulationError(f"{name}: {error}") from error
    return (rise + fall) / 2


def divider_deck(corner, frequency, ratios=RATIOS):
    period = 1.0 / frequency
    # ck rises at the pin about 0.6 periods into each source period and buf_1 adds about
    # 0.12 ns, so restart falls at the divider half way between rising ck edges
    release = 6.1 * period - 0.12e-9
    deck = ["* divider count check", corner.includes(levels=("divider",), kit=True),
            "Vdd vdd 0 {vdd}", _clock_driver(period, "ck"),
            f"Vrestart restart_src 0 PWL(0 {{vdd}} {release - 50e-12:.4e} {{vdd}} {release:.4e} 0)",
            "Rrestart restart_src restart_a 1k",
            f"Xbrestart restart_a 0 0 vdd vdd restart {KIT}"]
    deck += [_boundary(pin, "", "DC 0") for pin in ("p0", "p1", "p2", "s")]
    deck += ["Xdivider ck restart p0 p1 p2 s div vdd 0 divider",
             f"Xbdiv div 0 0 vdd vdd div_logic {KIT}",
             "Cwindow div 0 6f", "Cwire div 0 5f", "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for ratio in ratios:
        prescale, swallow = divmod(ratio, 2)
        stop = release + (PERIODS * ratio + 1.5) * period
        for bit, pin in enumerate(("p0", "p1", "p2")):
            deck.append(f"alter v{pin} dc = {corner.vdd * ((prescale >> bit) & 1)}")
        deck.append(f"alter vs dc = {corner.vdd * swallow}")
        deck.append(f"tran {period / 100:.4e} {stop:.4e} 0 {period / 60:.4e}")
        deck.append(f"wrdata divide_{ratio}.txt v(ck) v(div) v(restart) v({Q3_NODE})")
        deck.append(f"echo count_{ratio}_done = 1")
    deck += ["quit", ".endc", ".end"]
    return "\n".join(deck) + "\n", release


def divider_errors(corner, frequency, name="divider", ratios=RATIOS, usual=None):
    """Wrong divided periods for each N, the divider delay and the restart level of div.

    With a dict as usual, the most frequent count of clock periods in a divided period is also
    kept there for each N."""
    deck, _ = divider_deck(corner, frequency, ratios)
    values, folder = run(corner, name, deck, required=[f"count_{ratio}_done" for ratio in ratios])
    threshold = corner.vdd / 2
    errors, delays, held = {}, [], 0.0
    for ratio in ratios:
        path = folder / f"divide_{ratio}.txt"
        if not path.exists():
            raise SimulationError(f"{name}: no waveform for N = {ratio}")
        data = np.loadtxt(path, skiprows=1)
        time, clock, divided, restart = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        falling = rising_edges(time, -restart, -threshold)
        if falling.size != 1:
            raise SimulationError(f"{name}: restart did not fall once for N = {ratio}")
        release = falling[0]
        clock_edges = rising_edges(time, clock, threshold)
        if np.min(np.abs(clock_edges - release)) < 0.15 / frequency:
            raise SimulationError(f"{name}: restart fell too close to a ck edge for N = {ratio}")
        divided_edges = rising_edges(time, divided, threshold)
        errors[ratio] = period_errors(clock_edges, divided_edges, release, time[-1], ratio)
        if usual is not None:
            try:
                usual[ratio] = usual_period(divided_periods(clock_edges, divided_edges, release, time[-1]))
            except ValueError as error:
                raise SimulationError(f"{name}: N = {ratio}: {error}") from error
        hold = (time > 1e-9) & (time < release)
        held = max(held, float(np.max(divided[hold])))
        late = divided_edges[divided_edges > release]
        if late.size:
            last = clock_edges[np.searchsorted(clock_edges, late) - 1]
            delays.append(float(np.max(late - last)))
    if not delays:
        raise SimulationError(f"{name}: no divided edge at any N")
    return errors, max(delays), held


def retime_deck(corner):
    fall = REF_PERIOD / 2
    bits = range(12)
    deck = ["* retime register check", corner.includes(kit=True), "Vdd vdd 0 {vdd}",
            # reference as in the loop: 50 ohm source, 1 ns edges, through refbuf, which inverts
            f"Vref ref_src 0 PULSE(0 {{vdd}} {fall:.4e} 1n 1n {fall - 1e-9:.4e} {REF_PERIOD:.4e})",
            "Rref ref_src ref_in 50", "Xrefbuf ref_in ck vdd 0 refbuf", "Cref ck 0 60f"]
    for bit in bits:
        # every bit rises well ahead of the first falling ck edge, holds over the second,
        # falls at its own offset ahead of the third and then stays low (the
        # source inverts, so ck falls about 0.7 ns after each rising source edge)
        third = 2 * REF_PERIOD + fall + 0.7e-9 - SETUP_OFFSETS_PS[bit] * 1e-12
        wave = (f"0 0 2n 0 2.1n {{vdd}} {third - 50e-12:.4e} {{vdd}} {third:.4e} 0")
        deck += [f"Vd{bit} d{bit}_src 0 PWL({wave})", f"Rd{bit} d{bit}_src d{bit}_a 1k",
                 f"Xbd{bit} d{bit}_a 0 0 vdd vdd d{bit} {KIT}",
                 f"Cq{bit} q{bit} 0 5f", f"Cwq{bit} q{bit} 0 3f"]
    pins = " ".join(f"d{bit}" for bit in bits) + " " + " ".join(f"q{bit}" for bit in bits)
    deck += [f"Xretime ck {pins} vdd 0 retime", "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames",
             f"tran 10p {4 * REF_PERIOD:.4e} 0 20p",
             "wrdata retime.txt v(ck) " + " ".join(f"v(d{bit}) v(q{bit})" for bit in bits),
             "echo retime_done = 1", "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def retime_figures(corner, name="retime"):
    """Clock-to-q at the falling edge, setup time and the glitch on steady outputs."""
    values, folder = run(corner, name, retime_deck(corner), required=["retime_done"])
    path = folder / "retime.txt"
    if not path.exists():
        raise SimulationError(f"{name}: no waveform")
    data = np.loadtxt(path, skiprows=1)
    time, clock = data[:, 0], data[:, 1]
    threshold = corner.vdd / 2
    falls = rising_edges(time, -clock, -threshold)
    if falls.size != 4:
        raise SimulationError(f"{name}: expected four falling ck edges, found {falls.size}")

    delays, captured, offsets, glitch = [], [], [], 0.0
    for bit in range(12):
        data_in, out = data[:, 2 + 2 * bit], data[:, 3 + 2 * bit]
        rises = rising_edges(time, out, threshold)
        if rises.size != 1 or not falls[0] < rises[0] < falls[1]:
            raise SimulationError(f"{name}: q{bit} did not rise once after the first edge")
        delays.append(rises[0] - falls[0])

        # steady high across the second edge
        steady = (time > falls[0] + 1e-9) & (time < falls[1] + 1e-9)
        glitch = max(glitch, corner.vdd - float(np.min(out[steady])))

        drop = rising_edges(time, -data_in, -threshold)
        if drop.size != 1:
            raise SimulationError(f"{name}: d{bit} did not fall once")
        offsets.append(falls[2] - drop[0])
        after = (time > falls[2] + 1e-9) & (time < falls[3] - 1e-9)
        captured.append(float(np.max(out[after])) < threshold)

    setup = setup_time(offsets, captured)
    if setup is None:
        raise SimulationError(f"{name}: no bit captured its late data edge")
    return {"retime_clock_to_q_ps": float(max(delays)) * 1e12,
            "retime_setup_ps": setup * 1e12,
            "retime_setup_margin_ns": (REF_PERIOD / 2 - setup) * 1e9,
            "retime_glitch_mv": glitch * 1e3}


def div_figures(corner, f_top_mhz):
    """Divider errors over N = 6 to 12 at 1.15 times the DCO's top frequency, and the retime figures."""
    frequency = 1.15 * f_top_mhz * 1e6
    errors, delay, held = divider_errors(corner, frequency)
    figures = {"div_errors": float(sum(errors.values())),
               "div_test_mhz": frequency / 1e6,
               "div_delay_ps": delay * 1e12,
               "div_restart_level_v": held}
    figures.update({f"div_errors_n{ratio}": float(count) for ratio, count in errors.items()})
    figures.update(retime_figures(corner))
    return figures


def range_figures(corner):
    """Wrong divided periods for N = 6 to 12, each at its own output frequency N x 50 MHz (one
    deck each) and all at 1.15 times the top of the output range, with the usual count of
    clock periods in a divided period for each run."""
    figures, own_total = {}, 0
    for ratio in RATIOS:
        usual = {}
        errors, _, _ = divider_errors(corner, ratio * REFERENCE_HZ, f"divide_own_n{ratio}", (ratio,), usual)
        own_total += errors[ratio]
        figures[f"own_errors_n{ratio}"] = errors[ratio]
        figures[f"own_periods_n{ratio}"] = usual[ratio]
    usual = {}
    errors, _, _ = divider_errors(corner, SPEED_MARGIN * TOP_OUTPUT_HZ, "divide_top", RATIOS, usual)
    for ratio in RATIOS:
        figures[f"top_errors_n{ratio}"] = errors[ratio]
        figures[f"top_periods_n{ratio}"] = usual[ratio]
    figures["own_errors"] = own_total
    figures["top_errors"] = sum(errors.values())
    figures["errors"] = own_total + figures["top_errors"]
    figures["top_test_mhz"] = SPEED_MARGIN * TOP_OUTPUT_HZ / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider counts at its own output frequencies and at 1.15 x 600 MHz")
    parser.add_argument("--corner", help="development corner name; signoff sets the corner otherwise")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(args.corner)
        corner = corner.with_workdir(corner.workdir / "divider")
        print(f"# divider at {corner.name}, {corner.temp:g} C, {corner.vdd:g} V", flush=True)
        figures = range_figures(corner)
    except Exception as error:
        print(f"# FAILED: {error}", flush=True)
        traceback.print_exc(file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
