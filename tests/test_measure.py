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
