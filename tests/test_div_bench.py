import numpy as np
import pytest

from rangecount import div_bench
from rangecount.div_bench import period_errors, rising_edges, setup_time

PERIOD = 1e-9
CLOCK = np.arange(1, 200) * PERIOD
RELEASE = 4.5 * PERIOD
END = 150 * PERIOD


COUNTED = 144  # clock edges from 5 ns to 148 ns, each can show its divided edge before END


def divided(ratio, count=None, delay=0.3 * PERIOD):
    # the first clock edge after release is CLOCK[4], so CLOCK[3 + ratio] is edge number ratio
    count = COUNTED // ratio if count is None else count
    return np.array([CLOCK[3 + ratio * j] + delay for j in range(1, count + 1)])


def test_rising_edges_interpolates():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.8)
    wave = np.convolve(wave, np.ones(5) / 5, mode="same")
    edges = rising_edges(time, wave, 0.9)
    assert np.allclose(edges[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=2e-11)


def test_rising_edges_rejects_garbled_input():
    with pytest.raises(ValueError):
        rising_edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        rising_edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        rising_edges([0, 1, 2], [0, np.nan, 1], 0.5)


@pytest.mark.parametrize("ratio", [6, 7, 12])
def test_clean_division_has_no_error(ratio):
    edges = divided(ratio)
    assert period_errors(CLOCK, edges, RELEASE, END, ratio) == 0


def test_missing_edge_counts():
    edges = np.delete(divided(8), 5)
    assert period_errors(CLOCK, edges, RELEASE, END, 8) == 2


def test_missing_last_edge_counts():
    edges = divided(8)[:-1]
    assert period_errors(CLOCK, edges, RELEASE, END, 8) == 1


def test_extra_edge_counts():
    edges = np.sort(np.append(divided(8), CLOCK[30] + 0.3 * PERIOD))
    assert period_errors(CLOCK, edges, RELEASE, END, 8) == 2


def test_long_period_counts():
    edges = divided(9)
    edges[4:] += PERIOD
    assert period_errors(CLOCK, edges, RELEASE, END, 9) == 1


def test_late_first_edge_counts():
    edges = divided(7) + PERIOD
    assert period_errors(CLOCK, edges, RELEASE, END, 7) == 1


def test_edge_during_restart_counts():
    edges = np.concatenate(([2.3 * PERIOD], divided(10)))
    assert period_errors(CLOCK, edges, RELEASE, END, 10) == 1


def test_garbled_period_input_fails():
    with pytest.raises(ValueError):
        period_errors(CLOCK[::-1], divided(6), RELEASE, END, 6)
    with pytest.raises(ValueError):
        period_errors(CLOCK, divided(6)[::-1], RELEASE, END, 6)
    with pytest.raises(ValueError):
        period_errors(CLOCK, divided(6), RELEASE, END, 6.5)
    with pytest.raises(ValueError):
        period_errors(CLOCK, divided(6), 300 * PERIOD, 310 * PERIOD, 6)
    with pytest.raises(ValueError):
        period_errors(CLOCK[:5], divided(6), RELEASE, END, 6)


@pytest.mark.parametrize("ratio", [6, 11])
def test_divided_periods_of_a_clean_division(ratio):
    intervals = div_bench.divided_periods(CLOCK, divided(ratio), RELEASE, END)
    assert list(intervals) == [ratio] * (COUNTED // ratio)
    assert div_bench.usual_period(intervals) == ratio


def test_divided_periods_of_a_divider_that_counts_one_more():
    # an even ratio that divides by N + 1, as the prescaler did at fast devices and 125 C
    edges = np.array([CLOCK[3 + 7 * j] + 0.3 * PERIOD for j in range(1, 20)])
    intervals = div_bench.divided_periods(CLOCK, edges, RELEASE, END)
    assert list(intervals) == [7] * 19
    assert div_bench.usual_period(intervals) == 7
    # 19 periods of 7 and the 5 edges of 6 that never came
    assert period_errors(CLOCK, edges, RELEASE, END, 6) == 24


def test_divided_periods_leave_out_edges_after_the_end():
    intervals = div_bench.divided_periods(CLOCK, divided(8), RELEASE, 40.5 * PERIOD)
    assert list(intervals) == [8, 8, 8, 8]


def test_usual_period_takes_the_most_frequent_in_either_order():
    # the first entry runs from the release and is left out
    assert div_bench.usual_period([5, 13, 12, 13]) == 13
    assert div_bench.usual_period([5, 12, 13, 12]) == 12
    assert div_bench.usual_period([9, 12, 13]) == 13
    assert div_bench.usual_period([9, 13, 12]) == 13


def test_usual_period_and_divided_periods_reject_garbled_input():
    with pytest.raises(ValueError):
        div_bench.usual_period([6])
    with pytest.raises(ValueError):
        div_bench.divided_periods(CLOCK, divided(6)[::-1], RELEASE, END)
    with pytest.raises(ValueError):
        div_bench.divided_periods(CLOCK[::-1], divided(6), RELEASE, END)
    with pytest.raises(ValueError):
        div_bench.divided_periods(CLOCK, divided(6), 300 * PERIOD, 310 * PERIOD)


def test_setup_time_takes_the_boundary_in_either_order():
    offsets = [-50, 100, 0, 50]
    assert setup_time(offsets, [False, True, True, True]) == 0
    assert setup_time(offsets, [False, True, False, True]) == 50
    assert setup_time(offsets[::-1], [True, True, True, False]) == 0
    assert setup_time(offsets, [False, False, False, False]) is None
    with pytest.raises(ValueError):
        setup_time([], [])


def trapezoid(rise, fall, cycles=6, period=1e-9, vdd=1.8, start=0.5e-9, step=1e-12):
    """A clock whose 0-100% ramps take rise and fall, so its 10-90% edges take 0.8 of each."""
    time = np.arange(0.0, start + cycles * period, step)
    phase = np.mod(time - start, period)
    high = period / 2
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < high, 1.0, np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    wave[time < start] = 0.0
    return time, vdd * wave


@pytest.mark.parametrize("rise, fall", [(100e-12, 60e-12), (60e-12, 100e-12)])
def test_edge_times_of_a_known_clock(rise, fall):
    time, wave = trapezoid(rise, fall)
    found = div_bench.edge_times(time, wave, 1.8, 1e-9)
    assert found == pytest.approx((0.8 * rise, 0.8 * fall), rel=1e-3)


def test_edge_times_leave_out_edges_before_the_release():
    time, wave = trapezoid(100e-12, 60e-12)
    slow = time < 2e-9
    wave[slow] = np.clip(wave[slow] * 0.5 + 0.45, 0.0, 1.8)
    found = div_bench.edge_times(time, wave, 1.8, 2.2e-9)
    assert found == pytest.approx((80e-12, 48e-12), rel=1e-3)


def test_edge_times_of_an_edge_that_turns_back_fail():
    time, wave = trapezoid(100e-12, 60e-12)
    # a rise in the third cycle stops at 60% and falls again
    cut = (time > 2.5e-9) & (time < 3.1e-9)
    wave[cut] = np.minimum(wave[cut], 0.6 * 1.8)
    with pytest.raises(ValueError, match="turns back"):
        div_bench.edge_times(time, wave, 1.8, 1e-9)


@pytest.mark.parametrize("after", [10e-9, 6.4e-9])
def test_edge_times_without_a_whole_edge_of_each_sense_fail(after):
    time, wave = trapezoid(100e-12, 60e-12)
    with pytest.raises(ValueError, match="no whole"):
        div_bench.edge_times(time, wave, 1.8, after)


def test_q3_edge_at_tt(tmp_path):
    from rangecount.spice import Corner

    edge = div_bench.q3_edge(Corner.from_environment("tt_027C_1v80", workdir=tmp_path))
    print(f"q3 edge at tt {edge * 1e12:.1f} ps")
    # development runs of the divider at tt gave 75 ps rising and 79 ps falling
    assert edge == pytest.approx(77e-12, abs=3e-12)


def test_divider_command_fails_at_an_unknown_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert div_bench.main(["--corner", "nokit_corner"]) == 1
    assert "FAILED" in capsys.readouterr().out
