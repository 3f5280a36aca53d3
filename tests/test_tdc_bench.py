import numpy as np
import pytest

from rangecount import tdc_bench


def phases_after(stage_delays):
    """Phase samples of an ideal seven-stage ring that has run for the given number of stage delays."""
    k = stage_delays % 14
    if k <= 7:
        return [1 if j < k else 0 for j in range(7)]
    return [0 if j < k - 7 else 1 for j in range(7)]


def count_bits(value):
    return [(value >> j) & 1 for j in range(7)]


@pytest.mark.parametrize("delays", [0, 1, 6, 7, 8, 13, 14, 15, 27, 28, 200, 1791])
def test_decode_walks_the_ring(delays):
    assert tdc_bench.decode(count_bits(delays // 14), phases_after(delays)) == delays


def test_decode_phase_codes_are_distinct():
    codes = [tdc_bench.phase_code(phases_after(k)) for k in range(14)]
    assert codes == list(range(14))


def test_count_weight_is_fourteen():
    # one more count with all phases at rest is one more ring cycle, not seven or twenty-eight
    assert tdc_bench.decode([1, 0, 0, 0, 0, 0, 0], [0] * 7) == 14
    assert tdc_bench.decode([0, 1, 0, 0, 0, 0, 0], [0] * 7) == 28


def test_count_is_lsb_first():
    assert tdc_bench.decode([0, 0, 0, 0, 0, 0, 1], [0] * 7) == 14 * 64


def test_reading_is_mid_riser_with_the_lead_sign():
    cnt, ph = count_bits(2), phases_after(3)
    assert tdc_bench.signed_code(cnt, ph, 1) == 31.5
    assert tdc_bench.signed_code(cnt, ph, 0) == -31.5
    # an empty window reads half a step, never zero
    assert tdc_bench.signed_code([0] * 7, [0] * 7, 1) == 0.5
    assert tdc_bench.signed_code([0] * 7, [0] * 7, 0) == -0.5


def mid_riser(delays, lsb):
    delays = np.asarray(delays, float)
    return np.where(delays > 0, 1, -1) * (np.floor(np.abs(delays) / lsb) + 0.5)


@pytest.mark.parametrize("cnt, ph", [
    ([1, 0, 0], [0] * 7),
    ([0] * 7, [1, 0, 1]),
    ([0] * 7, [0, 0, 2, 0, 0, 0, 0]),
    ([0, 0, 0, 0, 0, 0, "x"], [0] * 7),
])
def test_decode_rejects_garbled_words(cnt, ph):
    with pytest.raises(ValueError):
        tdc_bench.decode(cnt, ph)


def test_lead_must_be_a_bit():
    with pytest.raises(ValueError):
        tdc_bench.signed_code([0] * 7, [0] * 7, 2)


def test_logic_levels():
    assert tdc_bench.logic_level(0.05, 1.8) == 0
    assert tdc_bench.logic_level(1.75, 1.8) == 1
    for volts in (0.9, float("nan")):
        with pytest.raises(ValueError):
            tdc_bench.logic_level(volts, 1.8)


def test_lsb_from_trim():
    assert tdc_bench.lsb_from_trim(640) == pytest.approx(31.25e-12)
    with pytest.raises(ValueError):
        tdc_bench.lsb_from_trim(0)


def test_trim_judgement_means_agreeing_windows():
    assert tdc_bench.trim_judgement((640, 636)) == (638, 0, 4)
    assert tdc_bench.trim_judgement((636, 640)) == (638, 0, 4)


def test_trim_judgement_counts_a_disagreement_over_a_percent_in_either_order():
    # 640 and 632 differ by 1.25%, 640 and 634 by 0.94%
    assert tdc_bench.trim_judgement((640, 632)) == (636, 1, 8)
    assert tdc_bench.trim_judgement((632, 640)) == (636, 1, 8)
    assert tdc_bench.trim_judgement((634, 640))[1] == 0


def test_trim_judgement_gives_no_count_when_broken_or_missing():
    for trim in ((22, 470), (470, 22), (0, 0), (640, 0)):
        with pytest.raises(tdc_bench.TrimError):
            tdc_bench.trim_judgement(trim)


def test_lsb_from_slope_recovers_the_step():
    lsb = 30e-12
    delays = np.linspace(-5e-9, 5e-9, 41)
    codes = np.round(delays / lsb)
    assert tdc_bench.lsb_from_slope(delays, codes) == pytest.approx(lsb, rel=0.002)
    # a code that counts every other stage reads twice the step
    assert tdc_bench.lsb_from_slope(delays, np.round(delays / (2 * lsb))) == pytest.approx(2 * lsb, rel=0.005)


def test_lsb_from_slope_rejects_swapped_sign_and_short_input():
    delays = np.linspace(-2e-9, 2e-9, 9)
    with pytest.raises(ValueError):
        tdc_bench.lsb_from_slope(delays, -delays / 30e-12)
    with pytest.raises(ValueError):
        tdc_bench.lsb_from_slope(delays[:2], delays[:2] / 30e-12)


def test_code_errors_flag_a_fourteen_step_bubble():
    lsb = 30e-12
    delays = np.array([0.6e-9, -0.6e-9, 0.84e-9])
    codes = mid_riser(delays, lsb)
    codes[2] += 14
    errors = tdc_bench.code_errors(delays, codes, lsb)
    assert np.abs(errors[:2]).max() <= 0.5
    assert errors[2] == pytest.approx(14, abs=0.5)


def test_code_errors_catch_a_swapped_sign():
    lsb = 30e-12
    delays = np.array([1e-9, -1e-9])
    errors = tdc_bench.code_errors(delays, -mid_riser(delays, lsb), lsb)
    assert np.abs(errors).min() > 60


def test_code_errors_need_one_code_a_window():
    with pytest.raises(ValueError):
        tdc_bench.code_errors([1e-9, 2e-9], [33.5], 30e-12)


def test_wrong_leads_are_checked_down_to_the_shortest_window():
    delays = np.array([20e-12, -20e-12, 15e-12, 10e-12, -10e-12, 0.0, 2e-9, -2e-9])
    right = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    assert not tdc_bench.wrong_leads(delays, right).any()
    # every flag swapped: only windows under 15 ps are excused
    assert list(tdc_bench.wrong_leads(delays, 1 - right)) == [True, True, True, False, False, False, True, True]


def test_wrong_leads_need_one_flag_a_window():
    with pytest.raises(ValueError):
        tdc_bench.wrong_leads([20e-12, -20e-12], [1])


def test_bad_windows_flag_a_wrong_lead_at_twenty_picoseconds():
    lsb = 30e-12
    delays = np.array([20e-12, -20e-12, 1e-9, -1e-9])
    leads = np.array([1, 0, 1, 0])
    codes = mid_riser(delays, lsb)
    assert not tdc_bench.bad_windows(delays, codes, leads, lsb).any()
    # each flag swapped in turn, with the reading it gives
    for k in range(4):
        swapped = leads.copy()
        swapped[k] = 1 - swapped[k]
        flipped = codes.copy()
        flipped[k] = -flipped[k]
        assert list(tdc_bench.bad_windows(delays, flipped, swapped, lsb)) == [j == k for j in range(4)]


def test_bad_windows_flag_unreadable_and_doubled_codes():
    lsb = 30e-12
    delays = np.array([0.6e-9, 0.6e-9, 0.6e-9])
    codes = np.array([20.5, np.nan, 40.5])
    leads = np.array([1, -1, 1])
    assert list(tdc_bench.bad_windows(delays, codes, leads, lsb)) == [False, True, True]


def test_bad_windows_allow_one_lsb_and_no_more():
    lsb = 30e-12
    delays = np.array([0.3e-9, 0.3e-9, -0.3e-9, -0.3e-9])
    codes = np.array([10.9, 11.1, -10.9, -11.1])
    leads = np.array([1, 1, 0, 0])
    assert list(tdc_bench.bad_windows(delays, codes, leads, lsb)) == [False, True, False, True]


def test_offset_from_slope_reads_a_shift_of_either_sign():
    lsb = 30e-12
    delays = np.linspace(-2e-9, 2e-9, 801)
    for shift in (12e-12, -12e-12):
        codes = mid_riser(delays + shift, lsb)
        assert tdc_bench.offset_from_slope(delays, codes) == pytest.approx(shift, abs=2e-12)
    assert abs(tdc_bench.offset_from_slope(delays, mid_riser(delays, lsb))) < 1e-12


def test_offset_from_slope_rejects_garbled_input():
    delays = np.linspace(-2e-9, 2e-9, 9)
    codes = delays / 30e-12
    with pytest.raises(ValueError):
        tdc_bench.offset_from_slope(delays, -codes)
    with pytest.raises(ValueError):
        tdc_bench.offset_from_slope(delays[:2], codes[:2])
    codes[3] = np.nan
    with pytest.raises(ValueError):
        tdc_bench.offset_from_slope(delays, codes)


def test_cleared_at_open_flags_low_and_half_released_clears():
    levels = [1.79, 0.01, 0.9, float("nan"), 1.6]
    expected = [False, True, True, True, False]
    assert list(tdc_bench.cleared_at_open(levels, 1.8)) == expected
    assert list(tdc_bench.cleared_at_open(levels[::-1], 1.8)) == expected[::-1]


LEAF = """* a leaf
.subckt leaf a y vdd vss
Xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ first
Xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ first
Xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ second
Cm m vss 1f $ wire
.ends leaf
"""


def test_leaf_stage_copies_the_named_devices_in_order():
    lines = tdc_bench.leaf_stage(LEAF, ("Xn2", "xn1"), "a y vdd vss", "part").splitlines()
    assert lines[0] == ".subckt part a y vdd vss" and lines[-1] == ".ends part"
    assert [line.split()[0] for line in lines[1:-1]] == ["Xn2", "Xn1"]
    assert "w=1 " in lines[1]


def test_leaf_stage_fails_on_a_missing_device():
    with pytest.raises(tdc_bench.SimulationError):
        tdc_bench.leaf_stage(LEAF, ("Xn1", "Xp9"), "a y vdd vss", "part")


def test_the_loop_stages_are_found_in_their_leaves():
    divider = tdc_bench.stage(tdc_bench.DIV_STAGE, "div_output_stage").splitlines()
    assert [line.split()[:3] for line in divider[1:-1]][-2:] == [["Xn33", "div", "q3b"], ["Xp27", "div", "q3b"]]
    assert len(tdc_bench.stage(tdc_bench.RETIME_CLOCK, "retime_clock_input").splitlines()) == 8


def test_schedule_holds_restart_over_one_edge_and_trim_over_two_windows():
    plan = tdc_bench.schedule()
    ref, trim, restart = plan["ref"], plan["trim"], plan["restart"]
    edge = ref[tdc_bench.RESTART_EDGE]
    assert restart[2] < edge < restart[3] < edge + 1e-9
    first, last = tdc_bench.TRIM_ENDS
    assert trim[0] < ref[first - 1] and ref[last] < trim[1] < ref[last + 1]
    assert len(plan["div"]) == len(tdc_bench.SWEEP) + len(tdc_bench.LONG_WINDOWS)
    assert len(plan["ref"]) == tdc_bench.FIRST_WINDOW + len(plan["div"]) + 1
    assert all(b - a > tdc_bench.DIV_WIDTH for a, b in zip(plan["div"], plan["div"][1:]))


def test_schedule_moves_the_sources_ahead_by_their_path_delays():
    plan = tdc_bench.schedule(ref_delay=220e-12, div_delay=100e-12)
    k = tdc_bench.FIRST_WINDOW
    assert plan["ref_source"][k] == pytest.approx(plan["ref"][k] - 220e-12)
    assert plan["div_source"][0] == pytest.approx(plan["div"][0] - 100e-12)
    assert plan["div"][0] - plan["ref"][k] == pytest.approx(tdc_bench.SWEEP[0])


def test_sweep_covers_both_signs_the_small_windows_and_the_ring_cycle():
    sweep = np.array(tdc_bench.SWEEP)
    for size in (20e-12, 50e-12, 100e-12, 0.5e-9, 2e-9):
        assert np.isclose(sweep, size, rtol=0, atol=1e-15).any()
        assert np.isclose(sweep, -size, rtol=0, atol=1e-15).any()
    assert all(np.isclose(sweep, -lead, rtol=0, atol=1e-15).any() for lead in tdc_bench.LOCK_LEADS)
    assert np.abs(sweep).max() == pytest.approx(2e-9)
    # both signs together step through more than one ring cycle of 40 ps stages in 25 ps steps
    stair = np.abs(sweep)
    stair = np.sort(stair[(stair >= tdc_bench.STAIR_START) & (stair < 1e-9)])
    assert np.diff(stair).max() < 26e-12 and stair[-1] - stair[0] > 14 * 40e-12
    # every short window follows a long one of the other sign
    for before, after in zip(sweep, sweep[1:]):
        if 0 < abs(after) <= 100e-12:
            assert abs(before) >= 0.5e-9 and np.sign(before) != np.sign(after)


def test_clock_points_cross_half_way_at_the_edge_times_and_stop_in_order():
    points = tdc_bench.clock_points([2e-9], 3e-9, 1e-9, 1.8, 8e-9)
    times = [t for t, _ in points]
    assert times == sorted(times) and times[-1] == 8e-9
    ramp = [t for t, _ in points if 1e-9 < t < 2.9e-9]
    assert (ramp[0] + ramp[1]) / 2 == pytest.approx(2e-9)
    assert ramp[1] - ramp[0] == pytest.approx(1.25e-9)
    inverted = tdc_bench.clock_points([2e-9], 3e-9, 1e-9, 1.8, 8e-9, invert=True)
    assert [v for _, v in inverted] == [1.8 - v for _, v in points]


def test_window_openings_take_the_first_edge():
    plan = tdc_bench.schedule()
    trims, sweeps = tdc_bench.window_openings(plan)
    assert trims == [plan["ref"][1], plan["ref"][3]]
    k = tdc_bench.FIRST_WINDOW
    for j, delay in enumerate(tdc_bench.SWEEP):
        assert sweeps[j] == pytest.approx(plan["ref"][k + j] + min(delay, 0.0))


def test_missing_reading_fails(monkeypatch):
    def partial(corner, long_windows=False):
        return {"r2_cnt0": 0.0}

    class Corner:
        vdd = 1.8

    monkeypatch.setattr(tdc_bench, "simulate", partial)
    with pytest.raises(KeyError):
        tdc_bench.tdc_figures(Corner())



def test_trim_schedule_opens_two_windows_of_one_period():
    plan = tdc_bench.trim_schedule()
    first, last = plan["trim"]
    inside = [edge for edge in plan["ref"] if first < edge < last]
    assert len(inside) == 4 and inside[1] - inside[0] == pytest.approx(tdc_bench.PERIOD)
    assert plan["div"] == [] and plan["stop"] > last
    assert plan["ref"][tdc_bench.TRIM_ENDS[1]] < last


LSB = 40e-12


def long_case(delays, period=20e-9):
    """Windows one a period and the reads that an ideal TDC gives at every falling edge, with
    one read more at the end."""
    windows = [(delay, k * period + max(delay, 0.0)) for k, delay in enumerate(delays)]
    reads, held = [], (np.nan, -1)
    for k in range(len(delays) + 2):
        time = k * period + period / 2
        done = [(delay, end) for delay, end in windows if end + 1.5e-9 < time]
        if done:
            delay = done[-1][0]
            held = (float(mid_riser([delay], LSB)[0]), int(delay > 0))
        reads.append((time, *held))
    return windows, reads


def replaced(reads, index, code, lead):
    changed = list(reads)
    changed[index] = (reads[index][0], code, lead)
    return changed


LONG = [-10e-9, -14e-9, -19e-9, 11e-9, 16e-9, 19e-9]


def test_long_windows_read_on_time_count_nothing():
    windows, reads = long_case(LONG)
    count, labels, lsb = tdc_bench.long_window_errors(windows, reads, LSB)
    assert (count, labels) == (0, ["on time"] * len(LONG)) and lsb == pytest.approx(LSB, rel=2e-3)


def test_long_window_read_a_cycle_late_is_counted():
    windows, reads = long_case(LONG)
    # the 19 ns window reaches the register only at the read after its own
    late = replaced(reads, 6, *reads[5][1:])
    count, labels, _ = tdc_bench.long_window_errors(windows, late, LSB)
    assert count == 1 and labels[5] == "late"


def test_lost_long_window_is_counted():
    windows, reads = long_case(LONG)
    # the -19 ns window never reaches the register: the -14 ns reading stays
    lost = replaced(replaced(reads, 2, *reads[1][1:]), 3, *reads[1][1:])
    count, labels, _ = tdc_bench.long_window_errors(windows, lost, LSB)
    assert count == 1 and labels[2] == "lost"


def test_wrong_lead_on_a_long_window_is_counted():
    windows, reads = long_case(LONG)
    _, code, lead = reads[1]
    count, labels, _ = tdc_bench.long_window_errors(windows, replaced(reads, 1, -code, 1 - lead), LSB)
    assert count == 1 and labels[1] == "wrong lead"


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_long_window_two_lsb_off_is_counted_and_a_fraction_is_not(error):
    # 10.02 ns is 250.5 stages, which an ideal mid-riser reads exactly
    windows, reads = long_case(LONG + [10.02e-9])
    _, code, lead = reads[7]
    assert code == 250.5
    for shift, expected in ((error, 1), (error / 5, 0)):
        count, labels, _ = tdc_bench.long_window_errors(windows, replaced(reads, 7, code + shift, lead), LSB)
        assert count == expected and labels[6] == ("off" if expected else "on time")


def test_long_window_lsb_is_their_own_within_a_percent_of_the_trim():
    # a phase window 0.4% slower than the trim window reads every long window about 2 LSB long
    windows, reads = long_case(LONG)
    slow = [(time, code * 1.004, lead) for time, code, lead in reads]
    assert tdc_bench.long_window_errors(windows, slow, LSB)[0] == 0
    # a count that weighs twice, or a fifth too much, is off everywhere
    for scale in (2.0, 1.2):
        scaled = [(time, code * scale, lead) for time, code, lead in reads]
        assert tdc_bench.long_window_errors(windows, scaled, LSB)[0] == len(LONG)


def test_long_window_errors_add_up():
    windows, reads = long_case(LONG)
    bad = replaced(reads, 1, np.nan, -1)
    bad = replaced(bad, 6, reads[6][1] + 3, reads[6][2])
    assert tdc_bench.long_window_errors(windows, bad, LSB)[0] == 2


def test_long_window_without_a_read_after_it_fails():
    windows, reads = long_case(LONG)
    with pytest.raises(ValueError):
        tdc_bench.long_window_errors(windows, reads[:-2], LSB)
    with pytest.raises(ValueError):
        tdc_bench.long_window_errors(windows, [], LSB)
    garbled = list(reads)
    garbled[2] = (float("nan"), *garbled[2][1:])
    with pytest.raises(ValueError):
        tdc_bench.long_window_errors(windows, garbled, LSB)


def test_transfer_sign_follows_the_lead_flag():
    delays = np.linspace(-2e-9, 2e-9, 9)
    codes = mid_riser(delays, LSB)
    assert tdc_bench.transfer_sign(delays, codes) == 1.0
    assert tdc_bench.transfer_sign(delays, -codes) == -1.0
    # one wrong window does not turn the sign
    codes[0] = -codes[0]
    assert tdc_bench.transfer_sign(delays, codes) == 1.0


def test_transfer_sign_fails_on_short_or_garbled_input():
    with pytest.raises(ValueError):
        tdc_bench.transfer_sign([1e-9, -1e-9], [25.5, -25.5])
    with pytest.raises(ValueError):
        tdc_bench.transfer_sign([1e-9, 0.0, -1e-9], [25.5, np.nan, -25.5])
    with pytest.raises(ValueError):
        tdc_bench.transfer_sign([1e-9, 0.0, -1e-9], [3.5, 3.5, 3.5])


def test_long_windows_cover_both_signs_and_every_gap():
    long = np.array(tdc_bench.LONG_WINDOWS)
    assert np.all((np.abs(long) >= 10e-9) & (np.abs(long) <= 19e-9))
    assert np.isclose(long, 19e-9).any() and np.isclose(long, -19e-9).any()
    # div first, then ref first: each window one reference period after the one before
    assert np.all(long[:np.argmax(long > 0)] < 0) and np.all(long[np.argmax(long > 0):] > 0)
    plan = tdc_bench.schedule()
    first = tdc_bench.FIRST_WINDOW + len(tdc_bench.SWEEP)
    gaps = []
    for j in range(len(long) - 1):
        end = max(plan["ref"][first + j], plan["div"][len(tdc_bench.SWEEP) + j])
        opens = min(plan["ref"][first + j + 1], plan["div"][len(tdc_bench.SWEEP) + j + 1])
        gaps.append(opens - end)
    assert min(gaps) == pytest.approx(1e-9) and max(gaps) >= 9e-9


def test_model_figures_fail_on_a_missing_reading(monkeypatch):
    class Corner:
        vdd = 1.8
        name = "tt_027C_1v80"

    monkeypatch.setattr(tdc_bench, "q3_edge", lambda corner: 77e-12)
    monkeypatch.setattr(tdc_bench, "input_delays", lambda corner, q3: (0.0, 0.0))
    monkeypatch.setattr(tdc_bench, "deck", lambda *args: "")
    monkeypatch.setattr(tdc_bench, "run", lambda *args, **kwargs: ({"r2_cnt0": 0.0}, None))
    with pytest.raises(KeyError):
        tdc_bench.tdc_model_figures(Corner())


def test_model_inputs_are_in_seconds():
    figures = {"tdc_sign": -1.0, "tdc_load_end_ns": 1.5, "tdc_clear_start_ns": 1.7, "tdc_clear_end_ns": 2.1}
    assert tdc_bench.model_inputs(figures) == pytest.approx(
        {"sign": -1.0, "load": 1.5e-9, "clear_start": 1.7e-9, "clear_end": 2.1e-9})
