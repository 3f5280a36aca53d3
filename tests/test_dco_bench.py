import shutil
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from rangecount import dco_bench
from rangecount.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def periods_ps(mhz):
    return list(1e6 / np.asarray(mhz, dtype=float))


def bands(fast, slow):
    return periods_ps(fast), periods_ps(slow)


def test_fine_lines_split_the_code():
    assert dco_bench.fine_lines(0) == [0] * 12
    assert dco_bench.fine_lines(255) == [1] * 12
    assert dco_bench.fine_lines(181) == [1, 1, 1, 1, 1, 0, 0] + [1, 0, 1, 0, 1]


def test_overlap_least_pair_in_the_middle():
    low, high = bands([700, 550, 430, 350], [500, 400, 300, 250])
    assert dco_bench.band_overlap(low, high) == pytest.approx(30 / 130)


@pytest.mark.parametrize("fast, slow, least", [
    ([700, 520, 450, 350], [500, 400, 300, 250], 20 / 120),
    ([700, 550, 450, 310], [500, 400, 300, 250], 10 / 60),
])
def test_overlap_least_pair_either_end(fast, slow, least):
    assert dco_bench.band_overlap(*bands(fast, slow)) == pytest.approx(least)


def test_overlap_gap_is_negative():
    low, high = bands([700, 480, 400], [500, 380, 300])
    assert dco_bench.band_overlap(low, high) == pytest.approx(-20 / 100)


def test_overlap_ignores_pairs_outside_the_range():
    # the first pair leaves a gap above 600 MHz, which no target needs
    low, high = bands([1000, 800, 640, 520], [900, 610, 500, 350])
    assert dco_bench.band_overlap(low, high) == pytest.approx(20 / 140)


def test_fine_span_least_tap_both_orders():
    low = [1700, 1900, 2100]
    assert dco_bench.fine_span_steps(low, [2000, 2150, 2380]) == pytest.approx(1.25)
    assert dco_bench.fine_span_steps(low, [1950, 2200, 2340]) == pytest.approx(1.2)


def test_fine_span_skips_taps_out_of_range():
    # tap 0 stays above 600 MHz at both codes
    low = [1000, 1700, 1900, 2100]
    assert dco_bench.fine_span_steps(low, [1100, 2000, 2200, 2400]) == pytest.approx(1.5)


@pytest.mark.parametrize("low, high", [
    ([1700, 1900], [2000]),
    ([1700, float("nan")], [2000, 2200]),
    ([1700, 1900], [1600, 2200]),
    ([1900, 1700], [2200, 2000]),
    ([1700], [2000]),
])
def test_garbled_tables_fail(low, high):
    with pytest.raises(ValueError):
        dco_bench.band_overlap(low, high)
    with pytest.raises(ValueError):
        dco_bench.fine_span_steps(low, high)


def test_no_band_in_range_fails():
    low, high = bands([1200, 1000], [1100, 900])
    with pytest.raises(ValueError):
        dco_bench.band_overlap(low, high)


def fake_run(tmp_path, source):
    def run(corner, name, deck, **options):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        (folder / f"{name}.cir").write_text(deck)
        if source is not None:
            shutil.copy(source, folder / "ck_div.dat")
        return {}, folder
    return run


class FakeCorner:
    vdd = 1.8
    name = "tt_027C_1v80"

    def includes(self, **options):
        return ""


def square(rises, periods, stop):
    """Clock of 20 ps edges and even duty, rising at rises, each period given after it."""
    times, values = [0.0], [0.0]
    for rise, period in zip(rises, periods):
        times += [rise - 10e-12, rise + 10e-12, rise + period / 2 - 10e-12, rise + period / 2 + 10e-12]
        values += [0.0, 1.8, 1.8, 0.0]
    return np.array(times + [stop]), np.array(values + [0.0])


def test_window_periods_known_answer_both_orders():
    spans = [(0.0, 10e-9, 2e-9), (10e-9, 20e-9, 12e-9)]
    for first, second in ((2.0e-9, 2.5e-9), (2.5e-9, 2.0e-9)):
        rises = list(np.arange(0.5e-9, 10e-9, first)) + list(np.arange(10.5e-9, 20e-9, second))
        periods = [first if rise < 10e-9 else second for rise in rises]
        found = dco_bench.window_periods(*square(rises, periods, 21e-9), 0.9, spans)
        assert found == pytest.approx([first, second], rel=1e-6)


def test_window_without_a_whole_period_fails():
    times, values = square([0.5e-9, 2.5e-9], [2e-9, 2e-9], 5e-9)
    with pytest.raises(SimulationError):
        dco_bench.window_periods(times, values, 0.9, [(0.0, 2.2e-9, 1.2e-9)])


def test_window_still_moving_fails():
    rises = [0.5e-9, 2.5e-9, 4.5e-9, 6.6e-9]
    times, values = square(rises, [2e-9, 2e-9, 2.1e-9, 2.1e-9], 9e-9)
    with pytest.raises(SimulationError):
        dco_bench.window_periods(times, values, 0.9, [(0.0, 8.8e-9, 1e-9)])


def test_periods_read_from_the_waveform(tmp_path, monkeypatch):
    # ring at 1.8 ns in the first window and 2.3 ns in the second
    monkeypatch.setattr(dco_bench, "run", fake_run(tmp_path, CASES / "dco_ck_div.dat"))
    found = dco_bench.periods(FakeCorner(), "table", 6, [(4, 0), (4, 255)], [2.0e-9, 2.5e-9], 10e-12)
    assert found == pytest.approx([1800.0, 2300.0], abs=1e-3)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:len(lines) // 2],
    lambda lines: lines[:5] + [lines[5].replace("e-09", "e-09 1.0")] + lines[6:],
    lambda lines: [line.replace("1.800000e+00", "0.000000e+00") for line in lines],
])
def test_periods_fail_on_a_bad_waveform(tmp_path, monkeypatch, edit):
    lines = (CASES / "dco_ck_div.dat").read_text().splitlines()
    bad = tmp_path / "bad.dat"
    bad.write_text("\n".join(edit(lines)) + "\n")
    monkeypatch.setattr(dco_bench, "run", fake_run(tmp_path, bad))
    with pytest.raises(SimulationError):
        dco_bench.periods(FakeCorner(), "table", 6, [(4, 0), (4, 255)], [2.0e-9, 2.5e-9], 10e-12)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dco_bench, "run", fake_run(tmp_path, None))
    with pytest.raises(SimulationError):
        dco_bench.periods(FakeCorner(), "table", 6, [(4, 0)], [2.0e-9], 10e-12)


def test_sweep_steps_per_code():
    steps = dco_bench.sweep_steps((0, 31, 32, 255), [1000.0, 1031.0, 1031.5, 1254.5])
    assert list(steps) == pytest.approx([1.0, 0.5, 1.0])


@pytest.mark.parametrize("swept, least", [([1000.0, 1031.0, 1030.5, 1254.5], -0.5),
                                          ([1000.0, 1031.0, 1031.0, 1254.5], 0.0),
                                          ([1000.0, 1031.0, 1031.8, 1254.5], 0.8)])
def test_carry_step_reports_a_fall(swept, least):
    carries = dco_bench.single_steps((0, 31, 32, 255), swept)
    assert min(carries) == pytest.approx(least)


def test_sweep_codes_must_rise():
    with pytest.raises(ValueError):
        dco_bench.sweep_steps((0, 32, 31, 255), [1000.0, 1031.0, 1031.5, 1254.5])


def test_restart_only_on_a_jump():
    points = [(0, 0), (0, 255), (1, 0), (3, 0), (2, 255)]
    assert dco_bench.restarts(points) == [False, False, False, True, False]


def test_predicted_taps_cover_the_range():
    # 1000 ps at tap 0 rising 200 ps a tap, fine span 300 ps: taps 2 to 11 reach
    # 300 to 600 MHz
    first, last = dco_bench.predicted_taps(21, [1000.0, 1300.0, 5000.0, 5300.0])
    assert (first, last) == (2, 11)


def test_deck_steps_each_code_line():
    points = [(0, 0), (2, 37)]
    spans = dco_bench.windows([1e-9, 2e-9], [False, False])
    text = dco_bench.deck(FakeCorner(), 4, points, spans, [False, False], 10e-12)
    start = spans[1][0]
    rise = f"{start:.6g} 0 {start + dco_bench.LINE_EDGE:.6g} 1.8"
    fall = f"{start:.6g} 1.8 {start + dco_bench.LINE_EDGE:.6g} 0"
    for name in ("th0", "th1"):
        assert f"v{name} s{name} 0 pwl(0 0 {rise})" in text
    for name in ("ft0", "fb0", "fb2"):
        assert f"v{name} s{name} 0 pwl(0 1.8 {fall})" in text
    for name in ("th0", "ft0", "fb2"):
        assert f"rs{name} s{name} l{name} {dco_bench.SOURCE_OHMS}" in text
    assert "vth2 sth2 0 pwl(0 0)" in text
    for name in ("ft1", "fb1", "fb3"):
        assert f"v{name} s{name} 0 pwl(0 1.8)" in text
    assert "xb_th0 lth0 vss vss vdd vdd th0 sky130_fd_sc_hd__buf_1" in text
    assert "tran 1e-11" in text


def test_deck_drives_fine_lines_through_the_retime_stage():
    points = [(0, 0), (2, 37)]
    spans = dco_bench.windows([1e-9, 2e-9], [False, False])
    text = dco_bench.deck(FakeCorner(), 4, points, spans, [False, False], 10e-12)
    for name in ("ft0", "ft6", "fb0", "fb4"):
        assert f"xb_{name} l{name} vss vss vdd vdd q{name} sky130_fd_sc_hd__buf_1" in text
        assert f"xq{name}n {name} q{name} vss vss sky130_fd_pr__nfet_01v8 w=0.42 " in text
        assert f"xq{name}p {name} q{name} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 " in text
    assert "xqth0n" not in text


class LevelsCorner(FakeCorner):
    def includes(self, levels=(), kit=False):
        return "".join(f".include {level}.spice\n" for level in levels)


def test_deck_loads_ck_div_with_the_divider_in_restart():
    spans = dco_bench.windows([1e-9], [False])
    text = dco_bench.deck(LevelsCorner(), 4, [(0, 0)], spans, [False], 10e-12)
    assert "xdiv ck_div vdd vss vdd vdd vss div vdd vss divider" in text
    assert ".include divider.spice" in text
    assert "xdiv_n" not in text


def sweep_periods(steps):
    """Periods at codes 0, 1, 2, 3, 4 and 255 from four single steps, with the rest of the span
    making the mean step 1 ps."""
    codes = (0, 1, 2, 3, 4, 255)
    periods = list(1000.0 + np.concatenate([[0.0], np.cumsum(steps)])) + [1255.0]
    return codes, periods


@pytest.mark.parametrize("steps, largest, smallest", [
    ([1.2, 0.8, 1.0, 1.05], 1.2, 0.8),
    ([0.8, 1.05, 1.0, 1.2], 1.2, 0.8),
    ([1.0, 1.0, 2.6, 0.9], 2.6, 0.9),
])
def test_step_ratios_known_answer_both_orders(steps, largest, smallest):
    assert dco_bench.step_ratios(*sweep_periods(steps)) == pytest.approx((largest, smallest))


def test_step_ratios_over_the_whole_span():
    # a span of 510 ps doubles the mean step, so the ratios halve
    codes, periods = sweep_periods([1.2, 0.8, 1.0, 1.0])
    periods[-1] = 1510.0
    assert dco_bench.step_ratios(codes, periods) == pytest.approx((0.6, 0.4))


def test_step_ratio_of_a_falling_carry_is_negative():
    codes = (0, 31, 32, 255)
    assert dco_bench.step_ratios(codes, [1000.0, 1031.0, 1030.5, 1255.0])[1] == pytest.approx(-0.5)


@pytest.mark.parametrize("codes, periods", [
    ((0, 2, 1, 255), [1000.0, 1002.0, 1001.0, 1255.0]),
    ((0, 1, 2, 254), [1000.0, 1001.0, 1002.0, 1254.0]),
    ((1, 2, 3, 255), [1001.0, 1002.0, 1003.0, 1255.0]),
    ((0, 1, 2, 255), [1000.0, 1001.0, float("nan"), 1255.0]),
    ((0, 1, 2, 255), [1000.0, 1001.0, 1002.0]),
    ((0, 1, 2, 255), [1000.0, 1001.0, 1002.0, 990.0]),
    ((0, 64, 128, 255), [1000.0, 1064.0, 1128.0, 1255.0]),
    ((0, 1, 2, 255), [0.0, 1.0, 2.0, 255.0]),
])
def test_step_ratios_garbled_sweep_fails(codes, periods):
    with pytest.raises(ValueError):
        dco_bench.step_ratios(codes, periods)


def test_sweep_sets_every_fine_line_apart():
    lines = np.array([dco_bench.fine_lines(code) for code in dco_bench.SWEEP_CODES])
    # rank of the lines with a constant column: 7 units counted as one level, 5 bits
    levels = np.column_stack([lines[:, :7].sum(axis=1), lines[:, 7:], np.ones(len(lines))])
    assert np.linalg.matrix_rank(levels) == 7
    codes = dco_bench.SWEEP_CODES
    for low in (0, 1, 3, 7, 15, 31, 63, 95, 127, 159, 191, 223, 254):
        assert low in codes and low + 1 in codes


def test_sweep_rows_meet_the_table_at_both_ends():
    # the sweep runs 1 ps short at code 0 and 3 ps short at 255
    swept = {(4, 0): 1000.0, (4, 128): 1128.5, (4, 255): 1257.0, (9, 0): 2000.0, (9, 255): 2250.0}
    table = {(4, 0): 1001.0, (4, 255): 1260.0, (9, 0): 2005.0, (9, 255): 2260.0}
    rows = dco_bench.sweep_rows(swept, table)
    assert rows == [[4, 0, 1001.0], [4, 128, pytest.approx(1130.5)], [4, 255, 1260.0],
                    [9, 0, 2005.0], [9, 255, 2260.0]]


@pytest.mark.parametrize("swept", [{(4, 1): 1001.0, (4, 255): 1257.0}, {(4, 0): 1000.0, (4, 1): 1001.0},
                                   {(4, 0): 1000.0, (4, 255): 990.0}])
def test_sweep_rows_need_both_ends(swept):
    with pytest.raises(ValueError):
        dco_bench.sweep_rows(swept, {(4, 0): 1001.0, (4, 255): 1260.0})


def test_warm_up_delays_the_first_window_only():
    plain = dco_bench.windows([1e-9, 1e-9], [False, False])
    warm = dco_bench.windows([1e-9, 1e-9], [False, False], warm_up=3e-9)
    assert warm[0][0] == plain[0][0] and warm[0][2] == pytest.approx(plain[0][2] + 3e-9)
    assert warm[1][2] - warm[1][0] == pytest.approx(plain[1][2] - plain[1][0])


def test_step_collapse_is_told_from_a_deck_error(tmp_path):
    collapsed = tmp_path / "collapsed.log"
    collapsed.write_text('doAnalyses: TRAN:  Timestep too small; time = 4.2e-08: trouble with node "vfb4#branch"\n'
                         "tran simulation(s) aborted\nError: incomplete or empty netlist\n")
    broken = tmp_path / "broken.log"
    broken.write_text("Error: unknown subckt: x1 a b nosuch\nTimestep too small\n")
    assert dco_bench.step_collapsed(collapsed)
    assert not dco_bench.step_collapsed(broken)
    assert not dco_bench.step_collapsed(tmp_path / "missing.log")


def test_windows_move_with_their_start():
    first = dco_bench.windows([1e-9, 1e-9], [False, False])
    moved = dco_bench.windows([1e-9, 1e-9], [False, False], start=dco_bench.START + 1e-12)
    assert [round((b[0] - a[0]) * 1e12, 6) for a, b in zip(first, moved)] == [1.0, 1.0]


def collapsing_run(tmp_path, collapses, log_text):
    """A run whose first collapses tries end in log_text, and whose next try reads the test waveform."""
    decks = []

    def run(corner, name, deck, **options):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        decks.append(deck)
        if len(decks) <= collapses:
            (folder / f"{name}.log").write_text(log_text)
            raise SimulationError(f"{name}: ngspice failed")
        shutil.copy(CASES / "dco_ck_div.dat", folder / "ck_div.dat")
        return {}, folder
    return run, decks


COLLAPSE_LOG = ('doAnalyses: TRAN:  Timestep too small; time = 4.2e-08: trouble with node "vfb4#branch"\n'
                "tran simulation(s) aborted\nError: incomplete or empty netlist\n")


def test_collapsed_step_is_run_again_with_the_code_changes_moved(tmp_path, monkeypatch):
    corner = FakeCorner()
    corner.workdir = tmp_path
    run, decks = collapsing_run(tmp_path, 2, COLLAPSE_LOG)
    monkeypatch.setattr(dco_bench, "run", run)
    found = dco_bench.periods(corner, "table", 6, [(4, 0), (4, 255)], [2.0e-9, 2.5e-9], 10e-12)
    assert found == pytest.approx([1800.0, 2300.0], abs=1e-3)
    assert len(decks) == 3 and len(set(decks)) == 3
    assert all("cshunt=1e-18" in deck for deck in decks)


def test_step_collapsing_in_every_try_fails(tmp_path, monkeypatch):
    corner = FakeCorner()
    corner.workdir = tmp_path
    run, decks = collapsing_run(tmp_path, 9, COLLAPSE_LOG)
    monkeypatch.setattr(dco_bench, "run", run)
    with pytest.raises(SimulationError, match="collapsed in all 3 tries"):
        dco_bench.periods(corner, "table", 6, [(4, 0), (4, 255)], [2.0e-9, 2.5e-9], 10e-12)
    assert len(decks) == 3


def test_deck_error_is_not_run_again(tmp_path, monkeypatch):
    corner = FakeCorner()
    corner.workdir = tmp_path
    run, decks = collapsing_run(tmp_path, 1, "Error: unknown subckt: x1 a b nosuch\n")
    monkeypatch.setattr(dco_bench, "run", run)
    with pytest.raises(SimulationError):
        dco_bench.periods(corner, "table", 6, [(4, 0), (4, 255)], [2.0e-9, 2.5e-9], 10e-12)
    assert len(decks) == 1


# decks side by side

def sweep_points():
    return [(4, code) for code in dco_bench.SWEEP_CODES] + [(15, code) for code in dco_bench.LAST_CODES]


def test_single_code_pairs_join_only_one_code_steps_on_one_tap():
    points = [(4, 0), (4, 1), (4, 3), (4, 4), (5, 5), (5, 6), (6, 6)]
    assert dco_bench.single_code_pairs(points) == [False, True, False, True, False, True, False]


def test_slices_are_close_to_equal_in_time():
    slices = dco_bench.deck_slices([1.0] * 12, 4)
    assert [(part.start, part.stop) for part in slices] == [(0, 3), (3, 6), (6, 9), (9, 12)]
    # one long point takes a deck of its own
    slices = dco_bench.deck_slices([1.0, 1.0, 6.0, 1.0, 1.0], 3)
    assert [(part.start, part.stop) for part in slices] == [(0, 2), (2, 3), (3, 5)]


def test_slices_never_split_a_single_code_step():
    points = sweep_points()
    joined = dco_bench.single_code_pairs(points)
    for count in (2, 3, 4, 6):
        slices = dco_bench.deck_slices([1.0] * len(points), count, joined)
        assert len(slices) == count
        assert not any(joined[part.start] for part in slices)
        assert [index for part in slices for index in range(len(points))[part]] == list(range(len(points)))


def test_sweep_at_tt_splits_into_four_even_decks():
    points = sweep_points()
    expected = [1e-12 * (1650.0 if tap == 4 else 3300.0) for tap, _ in points]
    durations = dco_bench.point_durations(points, expected, dco_bench.SWEEP_SETTLE_PERIODS,
                                          dco_bench.SWEEP_MEASURED_PERIODS)
    slices = dco_bench.deck_slices(durations, dco_bench.SWEEP_DECKS, dco_bench.single_code_pairs(points))
    times = [sum(durations[part]) for part in slices]
    assert len(slices) == 4 and max(times) < 1.25 * sum(durations) / 4
    assert points[slices[-1].start] == (15, 0)


def test_fewer_slices_where_every_point_is_joined():
    assert len(dco_bench.deck_slices([1.0] * 4, 3, [False, True, True, True])) == 1
    assert len(dco_bench.deck_slices([1.0] * 2, 4)) == 2


@pytest.mark.parametrize("durations, count, joined", [([], 2, None), ([1.0], 0, None), ([1.0, 1.0], 2, [True, False]),
                                                      ([1.0, 1.0], 2, [False])])
def test_garbled_split_fails(durations, count, joined):
    with pytest.raises(ValueError):
        dco_bench.deck_slices(durations, count, joined)


def test_merge_keeps_the_order_of_the_points():
    points = list(range(7))
    slices = [slice(0, 3), slice(3, 5), slice(5, 7)]
    assert dco_bench.merged(points, slices, [[10.0, 11.0, 12.0], [13.0, 14.0], [15.0, 16.0]]) == [
        10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0]


@pytest.mark.parametrize("slices, found", [
    ([slice(0, 3), slice(4, 7)], [[1.0] * 3, [1.0] * 3]),
    ([slice(0, 4), slice(3, 7)], [[1.0] * 4, [1.0] * 4]),
    ([slice(0, 3), slice(3, 7)], [[1.0] * 3, [1.0] * 3]),
    ([slice(0, 3), slice(3, 7)], [[1.0] * 3, [1.0] * 5]),
    ([slice(0, 3), slice(3, 7)], [[1.0] * 3]),
    ([slice(3, 7), slice(0, 3)], [[1.0] * 4, [1.0] * 3]),
])
def test_a_point_lost_or_doubled_fails_the_merge(slices, found):
    with pytest.raises(SimulationError):
        dco_bench.merged(list(range(7)), slices, found)


def law_periods(record):
    """A stand-in for periods: each point's period from its tap and code, and a record of every run."""
    def periods(corner, name, taps, points, expected, max_step, settle=None, measured=None, warm_up=0.0):
        record.append({"name": name, "points": list(points), "warm_up": warm_up, "step": max_step})
        return [1000.0 + 150.0 * tap + 1.05 * code for tap, code in points]
    return periods


def test_split_periods_return_every_point_once_in_order(monkeypatch):
    record = []
    monkeypatch.setattr(dco_bench, "periods", law_periods(record))
    points = sweep_points()
    expected = [1e-12 * (1650.0 if tap == 4 else 3300.0) for tap, _ in points]
    found = dco_bench.split_periods(FakeCorner(), "dco_sweep", 24, points, expected, 3e-12, 4,
                                    threading.BoundedSemaphore(4), 1.5, 1.65, 5e-9)
    assert found == [1000.0 + 150.0 * tap + 1.05 * code for tap, code in points]
    assert len(record) == 4
    assert sorted(point for run in record for point in run["points"]) == sorted(points)
    assert len({run["name"] for run in record}) == 4
    assert all(run["warm_up"] == 5e-9 and run["step"] == 3e-12 for run in record)


def test_split_periods_fail_when_one_deck_fails(monkeypatch):
    record = []
    law = law_periods(record)

    def periods(corner, name, *args, **options):
        if name.endswith("_2"):
            raise SimulationError(f"{name}: ngspice failed")
        return law(corner, name, *args, **options)

    monkeypatch.setattr(dco_bench, "periods", periods)
    points = sweep_points()
    with pytest.raises(SimulationError, match="dco_sweep_2"):
        dco_bench.split_periods(FakeCorner(), "dco_sweep", 24, points, [2e-9] * len(points), 3e-12, 4,
                                threading.BoundedSemaphore(4))


def test_split_periods_hold_the_bench_to_its_slots(monkeypatch):
    running, most = [0], [0]
    lock = threading.Lock()

    def periods(corner, name, taps, points, *args, **options):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return [1000.0] * len(points)

    monkeypatch.setattr(dco_bench, "periods", periods)
    points = [(tap, code) for tap in range(8) for code in (0, 255)]
    dco_bench.split_periods(FakeCorner(), "dco_table", 24, points, [2e-9] * len(points), 1e-11, 8,
                            threading.BoundedSemaphore(2))
    assert most[0] == 2


def test_dco_figures_table_holds_every_point_once(monkeypatch):
    # a DCO whose taps 3 to 15 meet the range: 1000 ps at tap 0, 150 ps a tap, 270 ps of fine span
    record = []
    monkeypatch.setattr(dco_bench, "periods", law_periods(record))
    monkeypatch.setattr(dco_bench, "tap_count", lambda: 24)
    figures = dco_bench.dco_figures(FakeCorner(), threading.BoundedSemaphore(4))
    keys = [(tap, code) for tap, code, _ in figures["table"]]
    table = [run for run in record if run["name"].startswith("dco_table")]
    sweep = [run for run in record if run["name"].startswith("dco_sweep")]
    assert len(table) == dco_bench.TABLE_DECKS and len(sweep) == dco_bench.SWEEP_DECKS
    swept = [point for run in sweep for point in run["points"]]
    assert len(swept) == len(set(swept)) == len(dco_bench.SWEEP_CODES) + len(dco_bench.LAST_CODES)
    assert sorted(set(keys)) == sorted(set(point for run in record for point in run["points"]))
    assert figures["dco_step_max_ratio"] == pytest.approx(1.0) and figures["dco_step_min_ratio"] == pytest.approx(1.0)
    assert figures["dt_fine_ps"] == pytest.approx(1.05)
