"""DCO bands and fine steps near 600 MHz for one mismatch sample.

signoff runs the command once for each sample, with the sample's seed in its header. The
three decks of a sample hold the same devices in the same order, so each run draws the same
devices.
"""

import argparse
import math
import sys
import traceback

import numpy as np

from .dco_bench import (FINE_MAX, MAX_STEP, SWEEP_CODES, SWEEP_MARGIN, SWEEP_MEASURED_PERIODS,
                        SWEEP_SETTLE_PERIODS, SWEEP_STEP, SWEEP_WARM_UP, band_overlap, guessed_period,
                        periods, step_ratios)
from .netlist import tap_count
from .spice import Corner, SimulationError

TARGET_MHZ = 600.0
# taps run on each side of the predicted 600 MHz tap; the law through the range ends can be a
# tap off near the short end, and a sample moves the bands by far less than a tap
TABLE_MARGIN = 2
# the 3 ps sweep reads about 0.25% shorter than the 10 ps table at the same code; a wider gap
# means that the sweep did not run the ring that the table measured
AGREEMENT = 0.01


def nearest_tap(low_code, high_code, target_mhz=TARGET_MHZ):
    """Index of the band whose middle period is nearest the target, the logic's nearest-tap rule."""
    low = np.asarray(low_code, dtype=float)
    high = np.asarray(high_code, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or len(low) == 0:
        raise ValueError("band table needs two equal rows of at least one tap")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low > 0)):
        raise ValueError("band table holds a missing or non-positive period")
    return int(np.argmin(np.abs((low + high) / 2 - 1e6 / target_mhz)))


def neighbour_overlaps(low_code, high_code, tap):
    """Overlap of the band at tap with the band below it and with the band above it, each as a
    share of the narrower band, by band_overlap on that pair alone."""
    if tap < 1 or tap > len(low_code) - 2:
        raise ValueError(f"tap {tap} has no band on both sides in a table of {len(low_code)}")
    return [band_overlap(low_code[first:first + 2], high_code[first:first + 2], 0.0, math.inf)
            for first in (tap - 1, tap)]


def frequency_step_ratios(codes, swept):
    """Largest and smallest single-code frequency step over the mean step, from periods in ps.

    step_ratios reads a curve that rises with the code, so the frequency is mirrored about its
    value at code 0, which keeps each step and the mean.
    """
    step_ratios(codes, swept)
    frequency = 1e6 / np.asarray(swept, dtype=float)
    return step_ratios(codes, 2 * frequency[0] - frequency)


def single_code_steps(codes, swept):
    """Each one-code step of the sweep as (from, to, frequency step over its mean, period step
    over its mean)."""
    codes = np.asarray(codes)
    swept = np.asarray(swept, dtype=float)
    frequency = 1e6 / swept
    period_mean = (swept[-1] - swept[0]) / FINE_MAX
    frequency_mean = (frequency[0] - frequency[-1]) / FINE_MAX
    return [(int(codes[i]), int(codes[i + 1]), (frequency[i] - frequency[i + 1]) / frequency_mean,
             (swept[i + 1] - swept[i]) / period_mean)
            for i in range(len(codes) - 1) if codes[i + 1] - codes[i] == 1]


def law(ends, taps, tap, code):
    """Period in ps at (tap, code), straight in the tap and the code through the range ends."""
    (low_first, high_first, low_last, high_last) = ends
    share = tap / (taps - 1)
    low = low_first + (low_last - low_first) * share
    high = high_first + (high_last - high_first) * share
    return low + (high - low) * code / FINE_MAX


def match_figures(corner):
    taps = tap_count()

    # range ends, to place the 600 MHz tap
    ends = [(0, 0), (0, FINE_MAX), (taps - 1, 0), (taps - 1, FINE_MAX)]
    guesses = [guessed_period(corner.name, tap, code) for tap, code in ends]
    measured = periods(corner, "match_ends", taps, ends, guesses, MAX_STEP)
    low_law = [law(measured, taps, tap, 0) for tap in range(taps)]
    high_law = [law(measured, taps, tap, FINE_MAX) for tap in range(taps)]
    predicted = nearest_tap(low_law, high_law)
    first, last = max(predicted - TABLE_MARGIN, 0), min(predicted + TABLE_MARGIN, taps - 1)

    # band edges of the taps around it
    points = [(tap, code) for tap in range(first, last + 1) for code in (0, FINE_MAX)]
    expected = [1.1e-12 * law(measured, taps, tap, code) for tap, code in points]
    table = dict(zip(points, periods(corner, "match_table", taps, points, expected, MAX_STEP)))
    low_code = [table[(tap, 0)] for tap in range(first, last + 1)]
    high_code = [table[(tap, FINE_MAX)] for tap in range(first, last + 1)]
    found = nearest_tap(low_code, high_code)
    if not 0 < found < last - first:
        raise SimulationError(f"the 600 MHz tap {first + found} lies at the edge of the measured taps "
                              f"{first} to {last}")
    tap = first + found
    overlaps = neighbour_overlaps(low_code, high_code, found)

    # fine sweep at the 600 MHz tap
    span = (table[(tap, FINE_MAX)] - table[(tap, 0)]) / FINE_MAX
    points = [(tap, code) for code in SWEEP_CODES]
    expected = [SWEEP_MARGIN * 1e-12 * (table[(tap, 0)] + code * span) for _, code in points]
    swept = periods(corner, "match_sweep", taps, points, expected, SWEEP_STEP, SWEEP_SETTLE_PERIODS,
                    SWEEP_MEASURED_PERIODS, SWEEP_WARM_UP)
    for code, value in ((0, swept[0]), (FINE_MAX, swept[-1])):
        if abs(value / table[(tap, code)] - 1) > AGREEMENT:
            raise SimulationError(f"tap {tap} code {code}: the sweep reads {value:.1f} ps and the table "
                                  f"{table[(tap, code)]:.1f} ps")
    largest, smallest = frequency_step_ratios(SWEEP_CODES, swept)

    figures = {
        "tap_600mhz": tap,
        "f_fast_mhz": 1e6 / table[(tap, 0)],
        "f_slow_mhz": 1e6 / table[(tap, FINE_MAX)],
        "overlap_below": overlaps[0],
        "overlap_above": overlaps[1],
        "overlap_min": min(overlaps),
        "fine_step_max_ratio": largest,
        "fine_step_min_ratio": smallest,
        "fine_period_step_min_ratio": step_ratios(SWEEP_CODES, swept)[1],
    }
    return figures, single_code_steps(SWEEP_CODES, swept)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO bands and fine steps near 600 MHz, one mismatch sample")
    parser.add_argument("--corner", help="development corner name; signoff sets the corner otherwise")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(args.corner)
        figures, steps = match_figures(corner)
    except Exception as error:
        print(f"# FAILED: {error}", flush=True)
        traceback.print_exc(file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}", flush=True)

    # every single-code step, as comment lines that signoff does not read as figures
    for first, second, frequency, period in steps:
        print(f"# step {first} to {second}: frequency {frequency:.3f}, period {period:.3f} of the mean", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
