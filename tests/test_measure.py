from pathlib import Path

import numpy as np
import pytest

from rangecount import measure

CASES = Path(__file__).parent / "cases"


def square_wave(frequency, periods, phase=None, rise=20e-12, high=1.8):
    """Trapezoidal clock drawn from its corner points, phase-modulated by phase(t) in rad.

    Corners are given exactly, so linear interpolation reproduces the waveform.
    """
    time, value = [0.0], [0.0]
    for half in range(1, 2 * periods + 1):
        centre = (half - 0.5) / (2 * frequency)
        for _ in range(5):
            centre = ((half - 0.5) * np.pi - (0 if phase is None else phase(centre))) / (2 * np.pi * frequency)
        before, after = (0.0, high) if half % 2 else (high, 0.0)
        time += [centre - rise / 2, centre + rise / 2]
        value += [before, after]
    time.append(periods / frequency)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_read_wrdata_ngspice_file():
    data = measure.read_wrdata(CASES / "wrdata_rc_step.txt", 4, until=5e-9)
    assert data.shape == (31, 4)
    assert data[-1, 1] == pytest.approx(1.8)
    # rc of 1 ns behind a 0.1 ns ramp: half way about 0.74 ns after the ramp's centre
    assert measure.crossings(data[:, 2], data[:, 3], 0.9)[0] == pytest.approx(1.743e-9, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_short.txt", "rows"),
    ("wrdata_truncated.txt", "columns"),
])
def test_read_wrdata_rejects_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, 4)


def test_read_wrdata_rejects_missing_file_wrong_width_and_early_end():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_run.txt", 2)
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_rc_step.txt", 2)
    with pytest.raises(ValueError, match="before"):
        measure.read_wrdata(CASES / "wrdata_rc_step.txt", 4, until=6e-9)


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rising") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "falling") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.25, "both")
    with pytest.raises(ValueError):
        measure.crossings(time, value[:-1], 0.25)


def test_period_jitter_known_spread():
    # edges alternate 1.00 ns and 1.02 ns apart after 5 ns; a 1.5 ns period before that is skipped
    edges = [0.0, 1.5e-9, 3.0e-9, 4.5e-9]
    while edges[-1] < 20e-9:
        edges.append(edges[-1] + (1.00e-9 if len(edges) % 2 else 1.02e-9))
    time, value = [], []
    for edge in edges:
        time += [edge - 0.2e-9, edge - 0.1e-9, edge + 0.1e-9, edge + 0.3e-9]
        value += [0.0, 0.0, 1.8, 1.8]
    jitter = measure.period_jitter_pp(np.array(time), np.array(value), 0.9, 5e-9)
    assert jitter == pytest.approx(20e-12, abs=0.5e-12)
    assert measure.period_jitter_pp(np.array(time), np.array(value), 0.9, 0.0) == pytest.approx(0.5e-9, rel=0.01)
    with pytest.raises(ValueError):
        measure.period_jitter_pp(np.array(time), np.array(value), 0.9, 19.5e-9)


def test_period_jitter_uses_the_chosen_edge():
    # high time alternates 0.5 and 0.6 ns while rising edges stay 1 ns apart
    time, value = [], []
    for cycle in range(20):
        start = cycle * 1e-9
        fall = start + (0.5e-9 if cycle % 2 else 0.6e-9)
        time += [start, start + 0.01e-9, fall, fall + 0.01e-9]
        value += [0.0, 1.8, 1.8, 0.0]
    time, value = np.array(time), np.array(value)
    assert measure.period_jitter_pp(time, value, 0.9, 0.0, "rising") < 1e-15
    assert measure.period_jitter_pp(time, value, 0.9, 0.0, "falling") == pytest.approx(0.2e-9, rel=1e-6)


def test_spur_of_clean_square_wave():
    time, value = square_wave(600e6, 60)
    assert measure.ref_spur_dbc(time, value, 600e6, 50e6, 0.0) < -100


@pytest.mark.parametrize("amplitude", [0.01, 0.03])
def test_spur_of_phase_modulation(amplitude):
    time, value = square_wave(600e6, 120, phase=lambda t: amplitude * np.sin(2 * np.pi * 50e6 * t))
    expected = 20 * np.log10(amplitude / 2)
    assert measure.ref_spur_dbc(time, value, 600e6, 50e6, 3e-9) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_spur_picks_worse_sideband(sign):
    # phase and amplitude modulation together: sidebands (a + m)/2 and |a - m|/2
    time = np.arange(0, 400e-9, 1 / (600e6 * 64))
    modulation = 2 * np.pi * 50e6 * time
    carrier = 2 * np.pi * 600e6 * time
    value = (1 + sign * 0.01 * np.cos(modulation)) * np.cos(carrier + 0.03 * np.sin(modulation))
    upper = 20 * np.log10((0.03 + 0.01) / 2)
    assert measure.ref_spur_dbc(time, value, 600e6, 50e6, 0.0) == pytest.approx(upper, abs=0.2)


def test_spur_rejects_bad_window():
    time, value = square_wave(600e6, 12)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(time, value, 600e6, 50e6, 10e-9)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(time, value, 625e6, 50e6, 0.0)


def clock_from_edges(rises, falls, rise=20e-12, high=1.8):
    """Trapezoidal clock whose edges cross mid-level exactly at the given times."""
    time, value = [0.0], [0.0]
    for up, down in zip(rises, falls):
        time += [up - rise / 2, up + rise / 2, down - rise / 2, down + rise / 2]
        value += [0.0, high, high, 0.0]
    return np.array(time), np.array(value)


def drifting_clock(drift, amplitude=0.0, phase=0.0, cycles=10, t_first=1e-9):
    """600 MHz clock whose edges drift by drift seconds a 20 ns reference cycle, with a 50 MHz
    phase modulation of amplitude seconds."""
    period = 1 / 600e6 + drift / 12
    nominal = t_first + period * np.arange(12 * cycles)
    rises = nominal + amplitude * np.sin(2 * np.pi * 50e6 * nominal + phase)
    return clock_from_edges(rises, nominal + period / 2)


@pytest.mark.parametrize("drift", [14e-12, -14e-12, 28e-12, -28e-12])
def test_edge_spur_ignores_drift(drift):
    time, value = drifting_clock(drift)
    assert measure.edge_spur_dbc(time, value, 0.9, 50e6, 5e-9, 8) < -60
    # the spectral spur of the same clock over three cycles reads the drift as a spur
    assert measure.ref_spur_dbc(time, value, 600e6, 50e6, 5e-9) > -60


@pytest.mark.parametrize("phase", [0.0, np.pi / 2, np.pi, 3 * np.pi / 2])
@pytest.mark.parametrize("drift", [0.0, 28e-12])
def test_edge_spur_of_a_12_ps_modulation(phase, drift):
    time, value = drifting_clock(drift, 12e-12, phase)
    expected = 20 * np.log10(np.pi * 600e6 * 12e-12)
    assert expected == pytest.approx(-32.9, abs=0.05)
    assert measure.edge_spur_dbc(time, value, 0.9, 50e6, 5e-9, 8) == pytest.approx(expected, abs=1.0)
    # half the modulation reads 6 dB lower
    time, value = drifting_clock(drift, 6e-12, phase)
    assert measure.edge_spur_dbc(time, value, 0.9, 50e6, 5e-9, 8) == pytest.approx(expected - 6.02, abs=0.1)


def test_edge_spur_reads_the_edge_it_is_given():
    # the modulation is on the rising edges only, so the falling edges read a clean clock
    time, value = drifting_clock(0.0, 12e-12)
    assert measure.edge_spur_dbc(time, value, 0.9, 50e6, 5e-9, 8, edge="falling") < -60


def test_edge_spur_refuses_a_short_or_broken_clock():
    # 7.8 reference cycles from 5 ns
    time, value = drifting_clock(14e-12, cycles=8)
    with pytest.raises(ValueError, match="does not span"):
        measure.edge_spur_dbc(time, value, 0.9, 50e6, 5e-9, 8)
    with pytest.raises(ValueError, match="at least 8"):
        measure.edge_spur_dbc(time, value, 0.9, 50e6, 5e-9, 7)
    time, value = drifting_clock(14e-12)
    with pytest.raises(ValueError, match="at least 8"):
        measure.edge_spur_dbc(time, value, 0.9, 50e6, 5e-9, 8.5)
    # one rising edge lost in the middle of the window
    pulse = (np.searchsorted(time, 80e-9) - 1) // 4
    broken = value.copy()
    broken[4 * pulse + 2:4 * pulse + 4] = 0.0
    with pytest.raises(ValueError, match="missing or extra"):
        measure.edge_spur_dbc(time, broken, 0.9, 50e6, 5e-9, 8)


def test_code_changes():
    assert measure.code_changes([185, 185, 186, 186, 185, 185, 185, 184]) == 3
    assert measure.code_changes([185] * 9) == 0
    assert measure.code_changes([191, 192]) == 1
    for codes in ([185], [185, float("nan"), 186], [185, 185.5], [[185, 186]]):
        with pytest.raises(ValueError):
            measure.code_changes(codes)


def test_lock_detect():
    time = np.linspace(0, 10e-6, 1001)
    flag = np.where((time > 2e-6) & (time < 3e-6) | (time > 6.5e-6), 1.8, 0.0)
    assert measure.lock_detect(time, flag, 0.9) == (pytest.approx(6.5e-6, abs=1e-8), True)
    dropped = np.where(time > 9e-6, 0.0, flag)
    assert measure.lock_detect(time, dropped, 0.9) == (pytest.approx(6.5e-6, abs=1e-8), False)
    assert measure.lock_detect(time, np.zeros_like(time), 0.9) == (None, False)


def test_quantisers():
    x = np.array([-1.3, -0.4, 0.4, 1.3])
    assert measure.mid_riser(x, 1.0) == pytest.approx([-1.5, -0.5, 0.5, 1.5])
    assert measure.sign_and_count(x, 1.0) == pytest.approx([-1.0, 0.0, 0.0, 1.0])
    assert measure.mid_riser(np.array([70.0]), 30.0) == pytest.approx([75.0])
    assert measure.sign_and_count(np.array([-70.0]), 30.0) == pytest.approx([-60.0])


def test_edge_errors_known_signs_and_a_missing_divided_edge():
    ref = np.arange(5) * 20e-9
    div = ref + np.array([120e-12, -250e-12, 0.0, 40e-12, 3e-9])
    errors = measure.edge_errors(ref, np.delete(div, 2), 20e-9)
    assert errors[0] == pytest.approx(120e-12)
    assert errors[1] == pytest.approx(-250e-12)
    assert np.isnan(errors[2])
    assert errors[3] == pytest.approx(40e-12)
    assert errors[4] == pytest.approx(3e-9)
    # a divided edge more than half a period away belongs to no reference edge
    assert np.isnan(measure.edge_errors([0.0], [11e-9], 20e-9)[0])
    assert np.all(np.isnan(measure.edge_errors(ref, [], 20e-9)))


def test_edge_errors_reject_garbled_edges():
    with pytest.raises(ValueError):
        measure.edge_errors([0.0, 20e-9, 10e-9], [0.0], 20e-9)
    with pytest.raises(ValueError):
        measure.edge_errors([0.0, np.nan], [0.0], 20e-9)
    with pytest.raises(ValueError):
        measure.edge_errors([], [0.0], 20e-9)
    with pytest.raises(ValueError):
        measure.edge_errors([0.0], [0.0], 0.0)


def divided(clock, n, offset=0.15e-9, first=5):
    """Divided edges a fixed delay after every n-th clock edge from the given one."""
    return clock[first::n] + offset


def test_periods_counted_holds_n_and_finds_a_missing_edge():
    clock = np.arange(200) * 1.6e-9
    div = divided(clock, 12)
    counts = measure.periods_counted(clock, div)
    assert list(counts) == [12] * (len(div) - 1)
    assert measure.count_errors(counts, 12) == 0
    short = measure.periods_counted(clock, np.delete(div, 4))
    assert list(short).count(24) == 1
    assert measure.count_errors(short, 12) == 1
    # a divider that swallows one clock edge in one period
    uneven = div.copy()
    uneven[6:] += 1.6e-9
    counts = measure.periods_counted(clock, uneven)
    assert list(counts).count(13) == 1 and measure.count_errors(counts, 12) == 1


def test_periods_counted_rejects_short_or_garbled_records():
    clock = np.arange(100) * 1.6e-9
    with pytest.raises(ValueError):
        measure.periods_counted(clock, [10e-9])
    with pytest.raises(ValueError):
        measure.periods_counted(clock[20:], divided(clock, 12))
    with pytest.raises(ValueError):
        measure.periods_counted(clock[:60], divided(clock, 12))
    with pytest.raises(ValueError):
        measure.periods_counted(clock[::-1], divided(clock, 12))
    with pytest.raises(ValueError):
        measure.count_errors([], 12)
    with pytest.raises(ValueError):
        measure.count_errors([12], 12.5)


def test_restart_latency_known_answer():
    release = 10e-9
    # the ring's first edge 0.4 ns after the release, the divided edge 0.35 ns after its 12th:
    # 0.4 + 11 x 1.65 + 0.35 - 12 x 1.65
    clock = release + 0.4e-9 + np.arange(40) * 1.65e-9
    div = [clock[11] + 0.35e-9, clock[23] + 0.35e-9]
    assert measure.restart_latency(release, clock, div, 12) == pytest.approx(-0.9e-9, abs=1e-15)
    # the ring period enters once, not N times
    slow = release + 0.4e-9 + np.arange(40) * 1.70e-9
    assert measure.restart_latency(release, slow, [slow[11] + 0.35e-9], 12) == pytest.approx(-0.95e-9, abs=1e-15)
    late = release + 1.5e-9 + np.arange(40) * 1.65e-9
    assert measure.restart_latency(release, late, [late[11] + 0.35e-9], 12) == pytest.approx(0.2e-9, abs=1e-15)


def test_restart_latency_needs_its_edges():
    clock = 10e-9 + np.arange(40) * 1.65e-9
    with pytest.raises(ValueError):
        measure.restart_latency(10e-9, clock, [5e-9], 12)
    with pytest.raises(ValueError):
        measure.restart_latency(10e-9, clock, [clock[5] + 0.1e-9], 12)
    with pytest.raises(ValueError):
        measure.restart_latency(10e-9, clock[::-1], [clock[20]], 12)


def test_sign_errors_on_a_late_reference():
    # a late reference makes the divided edge early (negative error): a correcting code rises
    errors = [5e-12, -3e-12, 2e-12, 0.0, -300e-12, -260e-12, -200e-12, -150e-12, -110e-12, -80e-12]
    codes = [187, 188, 187, 187, 188, 192, 191, 190, 190, 189]
    assert measure.sign_errors(errors, codes, 4) == 0
    # the code falls back from its peak while the error keeps its sign: still correct
    assert measure.sign_errors(errors, [187, 188, 187, 187, 188, 195, 192, 189, 189, 189], 4) == 0
    # a code on the wrong side, and one that has not moved, are errors
    assert measure.sign_errors(errors, [187, 188, 187, 187, 188, 184, 185, 188, 190, 189], 4) == 3
    # the same code with a swapped sign of the error fails every cycle
    assert measure.sign_errors([-e for e in errors], codes, 4) == 5
    # a DCO that speeds up with the code wants the opposite side
    assert measure.sign_errors(errors, codes, 4, slower_with_code=False) == 5


def test_sign_errors_on_an_early_reference_and_latency_two():
    errors = [0.0, 0.0, 250e-12, 240e-12, 200e-12, 150e-12, 100e-12]
    codes = [190, 190, 190, 190, 185, 186, 187]
    assert measure.sign_errors(errors, codes, 2, latency=2) == 0
    assert measure.sign_errors(errors, codes, 2, latency=1) == 1


def test_sign_errors_fail_on_missing_or_garbled_cycles():
    errors = [0.0, 0.0, -300e-12, -250e-12, -200e-12]
    assert measure.sign_errors(errors, [187, 187, 187, 190, np.nan], 2) == 1
    assert measure.sign_errors([0.0, 0.0, np.nan, -250e-12, -200e-12], [187, 187, 187, 190, 191], 2) == 1
    with pytest.raises(ValueError):
        measure.sign_errors(errors, [187, 187, 187], 2)
    with pytest.raises(ValueError):
        measure.sign_errors(errors, [187] * 5, 4)
    with pytest.raises(ValueError):
        measure.sign_errors(errors, [187] * 5, 1, latency=0)


def test_worst_difference_pct_picks_the_worst_cycle_in_either_order():
    model = [0.0, 0.0, 200e-12, 400e-12, 500e-12, 450e-12]
    early = [0.0, 0.0, 300e-12, 400e-12, 500e-12, 450e-12]
    late = [0.0, 0.0, 200e-12, 400e-12, 500e-12, 350e-12]
    assert measure.worst_difference_pct(early, model, 2) == pytest.approx(20.0)
    assert measure.worst_difference_pct(late, model, 2) == pytest.approx(20.0)
    both = [0.0, 0.0, 250e-12, 400e-12, 500e-12, 300e-12]
    assert measure.worst_difference_pct(both, model, 2) == pytest.approx(30.0)
    # cycles before the start are not compared, and the peak is the model's
    assert measure.worst_difference_pct([900e-12] + early[1:], model, 2) == pytest.approx(20.0)
    assert measure.worst_difference_pct(model, [-v for v in model], 2) == pytest.approx(200.0)


def test_worst_difference_pct_rejects_missing_cycles():
    model = [0.0, 200e-12, 400e-12]
    with pytest.raises(ValueError):
        measure.worst_difference_pct([0.0, np.nan, 400e-12], model, 1)
    with pytest.raises(ValueError):
        measure.worst_difference_pct([0.0, 200e-12], model, 1)
    with pytest.raises(ValueError):
        measure.worst_difference_pct(model, [0.0, 0.0, 0.0], 1)
    with pytest.raises(ValueError):
        measure.worst_difference_pct(model, model, 3)
