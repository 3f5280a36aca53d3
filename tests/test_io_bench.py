from pathlib import Path

import numpy as np
import pytest

from rangecount.io_bench import (
    average_power, crossings, duty_pct, edge_delays, pwl_clock, read_table, transition_times,
)
from rangecount.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def square(period, duty, ramp, cycles, high=1.8, step=1e-12, delay=1e-9):
    """Trapezoid clock sampled on a fine grid, high for duty of each period between 50% points."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = delay + cycle * period
        points += [(start, 0.0), (start + ramp, high),
                   (start + duty * period, high), (start + duty * period + ramp, 0.0)]
    points.append((delay + cycles * period, 0.0))
    knots = np.array(points)
    time = np.arange(0.0, knots[-1, 0], step)
    return time, np.interp(time, knots[:, 0], knots[:, 1])


# duty

def test_duty_reads_forty_not_sixty():
    time, value = square(20e-9, 0.4, 1e-9, 4)
    assert duty_pct(time, value, 0.9) == pytest.approx(40.0, abs=0.01)


def test_duty_reads_sixty_for_the_complement():
    time, value = square(20e-9, 0.4, 1e-9, 4)
    assert duty_pct(time, 1.8 - value, 0.9) == pytest.approx(60.0, abs=0.01)


def test_duty_needs_two_rising_edges():
    time, value = square(20e-9, 0.5, 1e-9, 1)
    with pytest.raises(SimulationError):
        duty_pct(time, value, 0.9)


def test_duty_rejects_a_flat_line():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(SimulationError):
        duty_pct(time, np.full_like(time, 1.8), 0.9)


def test_duty_rejects_a_glitch_inside_a_cycle():
    time, value = square(20e-9, 0.5, 1e-9, 3)
    value[(time > 25e-9) & (time < 25.2e-9)] = 0.0
    with pytest.raises(SimulationError):
        duty_pct(time, value, 0.9)


# crossings and delays

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, False) == pytest.approx([2.75])


def test_edge_delays_pair_each_input_with_the_next_output():
    delays = edge_delays([1.0, 11.0, 21.0], [1.2, 11.5, 21.1, 30.0], 2.0)
    assert delays == pytest.approx([0.2, 0.5, 0.1])
    assert delays.max() == pytest.approx(0.5)


def test_edge_delays_fail_without_an_output_edge():
    with pytest.raises(SimulationError):
        edge_delays([1.0, 11.0], [1.2], 2.0)
    with pytest.raises(SimulationError):
        edge_delays([1.0], [5.0], 2.0)


# transitions

def test_transition_times_separate_rise_and_fall():
    knots = np.array([0.0, 1e-9, 1.1e-9, 1.5e-9, 1.55e-9, 3e-9])
    level = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    time = np.arange(0.0, 3e-9, 0.1e-12)
    value = np.interp(time, knots, level)
    assert transition_times(time, value, 0.18, 1.62, True) == pytest.approx([80e-12], rel=1e-3)
    assert transition_times(time, value, 0.18, 1.62, False) == pytest.approx([40e-12], rel=1e-3)


def test_transition_times_fail_without_a_complete_edge():
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(SimulationError):
        transition_times(time, np.linspace(0.0, 1.0, 100), 0.18, 1.62, True)
    with pytest.raises(SimulationError):
        transition_times(time, np.linspace(0.0, 1.8, 100), 1.62, 0.18, True)


# power

def test_average_power_of_a_known_current():
    time = np.linspace(0.0, 10e-9, 1001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 2e-9)
    assert average_power(time, current, 1.8, 2e-9, 8e-9) == pytest.approx(1.8e-3, rel=1e-4)


def test_average_power_rejects_a_window_outside_the_run():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(SimulationError):
        average_power(time, np.ones_like(time), 1.8, 5e-9, 12e-9)


# garbled waveforms

def test_garbled_waveforms_fail():
    time = np.linspace(0.0, 1.0, 10)
    value = np.linspace(0.0, 1.8, 10)
    with pytest.raises(SimulationError):
        crossings(time[::-1], value, 0.9, True)
    with pytest.raises(SimulationError):
        crossings(time, np.where(value > 1, np.nan, value), 0.9, True)
    with pytest.raises(SimulationError):
        crossings(time, value[:-1], 0.9, True)


def test_ragged_table_fails():
    with pytest.raises(SimulationError):
        read_table(CASES / "io_bench_ragged.dat", ["time"])


def test_missing_table_or_column_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.dat", ["time"])
    table = tmp_path / "short.dat"
    table.write_text("time v(pad)\n0 0\n1e-12 0.1\n")
    assert read_table(table, ["time", "v(pad)"])["v(pad)"] == pytest.approx([0.0, 0.1])
    with pytest.raises(SimulationError):
        read_table(table, ["time", "v(ref_clk)"])


# reference source

def test_reference_source_has_one_nanosecond_edges():
    fields = [float(field) for field in pwl_clock(20e-9, 1.25e-9, 3, 1.8, 2e-9).split()]
    knots = np.array(fields).reshape(-1, 2)
    time = np.arange(0.0, knots[-1, 0], 1e-12)
    value = np.interp(time, knots[:, 0], knots[:, 1])
    assert transition_times(time, value, 0.18, 1.62, True) == pytest.approx(1e-9, rel=1e-3)
    assert transition_times(time, value, 0.18, 1.62, False) == pytest.approx(1e-9, rel=1e-3)
    assert duty_pct(time, value, 0.9) == pytest.approx(50.0, abs=0.01)
