import numpy as np
import pytest

from rangecount import dco_bench, match_bench
from rangecount.dco_bench import FINE_MAX
from rangecount.spice import SimulationError


def periods_ps(mhz):
    return list(1e6 / np.asarray(mhz, dtype=float))


def bands(fast, slow):
    return periods_ps(fast), periods_ps(slow)


def test_nearest_tap_by_band_middle():
    # middles at 1250, 1550 and 1850 ps; 600 MHz is 1666.7 ps
    low, high = [1100.0, 1400.0, 1700.0], [1400.0, 1700.0, 2000.0]
    assert match_bench.nearest_tap(low, high) == 1
    assert match_bench.nearest_tap(low, high, target_mhz=1e6 / 1800.0) == 2


def test_nearest_tap_either_side():
    # middles 16.7 ps and 26.7 ps from 1666.7 ps, in both orders
    assert match_bench.nearest_tap([1500.0, 1543.4], [1800.0, 1843.4]) == 0
    assert match_bench.nearest_tap([1490.0, 1533.4], [1790.0, 1833.4]) == 1


@pytest.mark.parametrize("low, high", [
    ([1400.0, float("nan")], [1700.0, 2000.0]),
    ([1400.0, 1700.0], [1700.0]),
    ([], []),
    ([0.0, 1700.0], [1700.0, 2000.0]),
])
def test_nearest_tap_garbled_table_fails(low, high):
    with pytest.raises(ValueError):
        match_bench.nearest_tap(low, high)


def test_neighbour_overlaps_known_answer():
    # bands of 700-500, 580-420 and 470-340 MHz: 80 of the narrower 160 MHz below,
    # 50 of the narrower 130 MHz above
    low, high = bands([700, 580, 470], [500, 420, 340])
    assert match_bench.neighbour_overlaps(low, high, 1) == pytest.approx([80 / 160, 50 / 130])


@pytest.mark.parametrize("fast, slow, least", [
    ([700, 540, 470], [500, 420, 340], 40 / 120),
    ([700, 580, 440], [500, 420, 340], 20 / 100),
])
def test_neighbour_overlaps_worst_either_side(fast, slow, least):
    assert min(match_bench.neighbour_overlaps(*bands(fast, slow), 1)) == pytest.approx(least)


def test_neighbour_overlaps_counts_pairs_above_600_mhz():
    # band_overlap's own range would skip the pair from 720 to 640 MHz
    low, high = bands([800, 720, 620], [640, 560, 480])
    assert match_bench.neighbour_overlaps(low, high, 1) == pytest.approx([80 / 160, 60 / 140])


def test_neighbour_overlaps_gap_is_negative():
    low, high = bands([700, 480, 400], [500, 380, 300])
    assert match_bench.neighbour_overlaps(low, high, 1)[0] == pytest.approx(-20 / 100)


@pytest.mark.parametrize("tap", [0, 2])
def test_neighbour_overlaps_need_both_sides(tap):
    with pytest.raises(ValueError):
        match_bench.neighbour_overlaps(*bands([700, 580, 470], [500, 420, 340]), tap)


def frequency_sweep(steps_mhz, start=700.0, span=128.0):
    """Periods in ps at codes 0 to 4 and 255, from four single-code falls of frequency in MHz,
    with a mean fall of span / 255 MHz."""
    codes = (0, 1, 2, 3, 4, FINE_MAX)
    mhz = list(start - np.concatenate([[0.0], np.cumsum(steps_mhz)])) + [start - span]
    return codes, periods_ps(mhz)


def test_frequency_ratios_known_answer():
    mean = 128.0 / FINE_MAX
    codes, swept = frequency_sweep([mean, 0.5 * mean, 2.0 * mean, mean])
    assert match_bench.frequency_step_ratios(codes, swept) == pytest.approx((2.0, 0.5), rel=1e-9)


def test_frequency_ratios_are_not_period_ratios():
    # equal frequency steps are unequal period steps over a span of 700 to 572 MHz
    mean = 128.0 / FINE_MAX
    codes, swept = frequency_sweep([mean] * 4)
    assert match_bench.frequency_step_ratios(codes, swept) == pytest.approx((1.0, 1.0), rel=1e-9)
    largest, smallest = dco_bench.step_ratios(codes, swept)
    assert smallest < 0.85


@pytest.mark.parametrize("steps, largest, smallest", [
    ([1.2, 0.8, 1.0, 1.05], 1.2, 0.8),
    ([0.8, 1.05, 1.0, 1.2], 1.2, 0.8),
    ([1.0, -0.3, 1.0, 1.0], 1.0, -0.3),
])
def test_frequency_ratios_worst_either_order(steps, largest, smallest):
    mean = 128.0 / FINE_MAX
    codes, swept = frequency_sweep([step * mean for step in steps])
    assert match_bench.frequency_step_ratios(codes, swept) == pytest.approx((largest, smallest), rel=1e-9)


@pytest.mark.parametrize("codes, swept", [
    ((0, 1, 2, 255), [1400.0, 1401.0, float("nan"), 1700.0]),
    ((0, 1, 2, 255), [1400.0, 1401.0, 1402.0]),
    ((0, 2, 1, 255), [1400.0, 1401.0, 1402.0, 1700.0]),
    ((0, 1, 2, 254), [1400.0, 1401.0, 1402.0, 1700.0]),
    ((0, 1, 2, 255), [1400.0, 1401.0, 1402.0, 1300.0]),
    ((0, 1, 2, 255), [-1400.0, 1401.0, 1402.0, 1700.0]),
])
def test_frequency_ratios_garbled_sweep_fails(codes, swept):
    with pytest.raises(ValueError):
        match_bench.frequency_step_ratios(codes, swept)


def test_law_through_the_range_ends():
    ends = [800.0, 1100.0, 4000.0, 4400.0]
    assert match_bench.law(ends, 9, 0, 0) == pytest.approx(800.0)
    assert match_bench.law(ends, 9, 8, FINE_MAX) == pytest.approx(4400.0)
    assert match_bench.law(ends, 9, 2, 51) == pytest.approx(1600.0 + 325.0 * 0.2)


class FakeCorner:
    name = "tt_027C_1v80"
    vdd = 1.8


def ring(tap, code):
    """A ring of 9 taps, 155 ps a tap and 1.22 ps a code from 822 ps."""
    return 822.0 + 155.0 * tap + 1.22 * code


def fake_periods(shift=None):
    def periods(corner, name, taps, points, expected, max_step, *options):
        return [ring(tap, code) + (shift(name, tap, code) if shift else 0.0) for tap, code in points]
    return periods


def test_match_figures_known_ring(monkeypatch):
    monkeypatch.setattr(match_bench, "tap_count", lambda: 9)
    monkeypatch.setattr(match_bench, "periods", fake_periods())
    figures, steps = match_bench.match_figures(FakeCorner())
    # tap 4's middle is 69 ps from 600 MHz and tap 5's 86 ps; taps 3, 4 and 5 run 777.0 to
    # 625.74, 693.48 to 570.42 and 626.17 to 524.08 MHz, and the pair above is the worse
    assert figures["tap_600mhz"] == 4
    assert figures["overlap_below"] == pytest.approx((693.48 - 625.74) / (693.48 - 570.42), rel=1e-4)
    assert figures["overlap_min"] == pytest.approx((626.17 - 570.42) / (626.17 - 524.08), rel=1e-4)
    # one code is a constant period step, so the frequency steps fall along the sweep
    assert figures["fine_period_step_min_ratio"] == pytest.approx(1.0, rel=1e-9)
    mean = (1e6 / 1442.0 - 1e6 / 1753.1) / FINE_MAX
    last = 1e6 / ring(4, 254) - 1e6 / ring(4, 255)
    assert figures["fine_step_min_ratio"] == pytest.approx(last / mean, rel=1e-9)
    assert steps[-1][:3] == (254, 255, pytest.approx(last / mean, rel=1e-9))


def test_match_figures_sweep_off_the_table_fails(monkeypatch):
    monkeypatch.setattr(match_bench, "tap_count", lambda: 9)
    monkeypatch.setattr(match_bench, "periods",
                        fake_periods(lambda name, tap, code: 40.0 if name == "match_sweep" else 0.0))
    with pytest.raises(SimulationError, match="the sweep reads"):
        match_bench.match_figures(FakeCorner())


def test_match_figures_tap_at_the_table_edge_fails(monkeypatch):
    # the ends say tap 4, and a table 200 ps shorter puts 600 MHz on its last tap, 6
    monkeypatch.setattr(match_bench, "tap_count", lambda: 9)
    monkeypatch.setattr(match_bench, "periods",
                        fake_periods(lambda name, tap, code: -200.0 if name == "match_table" else 0.0))
    with pytest.raises(SimulationError, match="edge of the measured taps"):
        match_bench.match_figures(FakeCorner())


def test_main_fails_when_a_simulation_fails(monkeypatch, capsys):
    def fails(corner):
        raise SimulationError("match_sweep: ngspice failed")
    monkeypatch.setattr(match_bench.Corner, "from_environment", classmethod(lambda cls, name=None: FakeCorner()))
    monkeypatch.setattr(match_bench, "match_figures", fails)
    assert match_bench.main([]) == 1
    assert "overlap_min" not in capsys.readouterr().out


def test_main_fails_without_a_waveform(monkeypatch, tmp_path):
    def run(corner, name, deck, **options):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        return {}, folder

    class Corner(FakeCorner):
        def includes(self, **options):
            return ""

    monkeypatch.setattr(match_bench.Corner, "from_environment", classmethod(lambda cls, name=None: Corner()))
    monkeypatch.setattr(dco_bench, "run", run)
    assert match_bench.main([]) == 1


def test_main_prints_the_figures(monkeypatch, capsys):
    monkeypatch.setattr(match_bench.Corner, "from_environment", classmethod(lambda cls, name=None: FakeCorner()))
    monkeypatch.setattr(match_bench, "match_figures",
                        lambda corner: ({"overlap_min": 0.5, "fine_step_min_ratio": 0.7}, [(31, 32, 0.7, 0.75)]))
    assert match_bench.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "overlap_min = 0.5", "fine_step_min_ratio = 0.7", "# step 31 to 32: frequency 0.700, period 0.750 of the mean"]


def test_single_code_steps_keep_the_sweep_order():
    codes = list(dco_bench.SWEEP_CODES)
    swept = [1500.0 + 1.2 * code for code in codes]
    swept[codes.index(192)] -= 1.5
    steps = match_bench.single_code_steps(codes, swept)
    assert [(first, second) for first, second, _, _ in steps] == [
        (first, second) for first, second in zip(codes, codes[1:]) if second - first == 1]
    period = {first: ratio for first, _, _, ratio in steps}
    assert period[0] == pytest.approx(1.0)
    assert period[191] == pytest.approx(-0.25)
    frequency = {first: ratio for first, _, ratio, _ in steps}
    assert frequency[0] > 1 > frequency[254]
