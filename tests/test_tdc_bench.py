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


def test_lead_sign():
    cnt, ph = count_bits(2), phases_after(3)
    assert tdc_bench.signed_code(cnt, ph, 1) == 31
    assert tdc_bench.signed_code(cnt, ph, 0) == -31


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


def test_trim_judgement_stops_on_a_broken_or_missing_count():
    for trim in ((22, 470), (470, 22), (0, 0), (640, 0)):
        with pytest.raises(tdc_bench.SimulationError):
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
    codes = np.round(delays / lsb)
    codes[2] += 14
    errors = tdc_bench.code_errors(delays, codes, lsb)
    assert np.abs(errors[:2]).max() < 0.5
    assert errors[2] == pytest.approx(14, abs=0.5)


def test_code_errors_catch_a_swapped_sign():
    lsb = 30e-12
    delays = np.array([1e-9, -1e-9])
    errors = tdc_bench.code_errors(delays, -np.round(delays / lsb), lsb)
    assert np.abs(errors).min() > 60


def test_bad_windows_flag_a_wrong_lead_only_beyond_one_lsb():
    lsb = 30e-12
    delays = np.array([1e-9, 20e-12, -1e-9])
    codes = np.round(delays / lsb)
    leads = np.array([1, 0, 0])
    assert list(tdc_bench.bad_windows(delays, codes, leads, lsb)) == [False, False, False]
    leads = np.array([0, 0, 1])
    assert list(tdc_bench.bad_windows(delays, codes, leads, lsb)) == [True, False, True]


def test_bad_windows_flag_unreadable_and_doubled_codes():
    lsb = 30e-12
    delays = np.array([0.6e-9, 0.6e-9, 0.6e-9])
    codes = np.array([20.0, np.nan, 40.0])
    leads = np.array([1, -1, 1])
    assert list(tdc_bench.bad_windows(delays, codes, leads, lsb)) == [False, True, True]


def test_schedule_holds_restart_over_one_edge_and_trim_over_two_windows():
    ref, div, trim, restart = tdc_bench.schedule()
    edge = ref[tdc_bench.RESTART_EDGE]
    assert restart[2] < edge < restart[3] < edge + 1e-9
    first, last = tdc_bench.TRIM_ENDS
    assert trim[0] < ref[first - 1] and ref[last] < trim[1] < ref[last + 1]
    assert len(div) == len(tdc_bench.SWEEP)
    assert all(b - a > tdc_bench.DIV_WIDTH for a, b in zip(div, div[1:]))


def test_missing_reading_fails(monkeypatch):
    def partial(corner):
        return {"r2_cnt0": 0.0}

    class Corner:
        vdd = 1.8

    monkeypatch.setattr(tdc_bench, "simulate", partial)
    with pytest.raises(KeyError):
        tdc_bench.tdc_figures(Corner())
