import math
from types import SimpleNamespace

import numpy as np
import pytest

from rangecount import loop_bench, transistor_loop
from rangecount.transistor_loop import REF_PERIOD, LoopRun


def spec(**changes):
    values = dict(name="t", n=12, tap=4, fine=187, gain=120, cycles=10)
    values.update(changes)
    return LoopRun(**values)


def test_reference_edges_hold_the_phase_step_after_its_cycle():
    edges = transistor_loop.reference_edges(spec(phase_step_ns=0.5, step_cycle=3), 10 * REF_PERIOD)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert gaps[2] == pytest.approx(REF_PERIOD + 0.5e-9)
    assert all(gap == pytest.approx(REF_PERIOD) for k, gap in enumerate(gaps) if k != 2)


def test_reference_edges_step_the_frequency_up_by_a_percent():
    edges = transistor_loop.reference_edges(spec(frequency_step_pct=1.0, step_cycle=2), 8 * REF_PERIOD)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert gaps[0] == pytest.approx(REF_PERIOD)
    assert gaps[-1] == pytest.approx(REF_PERIOD / 1.01)



class Report:
    def __init__(self):
        self.figures, self.notes = {}, []

    def add(self, name, value):
        self.figures[name] = value

    def note(self, text):
        self.notes.append(text)


class FakeCorner:
    vdd = 1.8

    def with_workdir(self, workdir):
        return self


def square(times, edges, width=5e-9):
    high = np.zeros_like(times)
    for edge in edges:
        high[(times >= edge) & (times < edge + width)] = 1.8
    return high


def fake_waves(div_offset, with_div=True):
    times = np.arange(0, 200e-9, 10e-12)
    ref = square(times, np.arange(10e-9, 200e-9, REF_PERIOD))
    div = square(times, np.arange(10e-9, 200e-9, REF_PERIOD) + div_offset) if with_div else np.zeros_like(times)
    columns = [times, np.zeros_like(times), times, ref, times, div, times, np.zeros_like(times), times,
               np.zeros_like(times)]
    return np.column_stack(columns)


def test_plot_command_reads_a_waves_file_and_refuses_a_missing_one(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    np.savetxt(path, fake_waves(-80e-12))
    assert loop_bench.main([str(path), str(tmp_path / "run.png"), "--run", "closure"]) == 0
    assert (tmp_path / "run.png").stat().st_size > 1000
    assert "last phase error = -80 ps" in capsys.readouterr().out
    with pytest.raises(Exception):
        loop_bench.main([str(tmp_path / "none.txt"), str(tmp_path / "none.png")])


# held and step runs

def test_schedule_fast_setup_then_50_mhz_with_shift_and_phase_step():
    plain = loop_bench.schedule(10)
    shifted = loop_bench.schedule(10, latency=0.7e-9, phase_step=0.3e-9, phase_cycle=4)
    falls = np.array([pulse[1] for pulse in plain])
    gaps = np.diff(falls)
    assert gaps[:loop_bench.FAST_PULSES - 1] == pytest.approx(loop_bench.SETUP_PERIOD)
    assert gaps[loop_bench.FAST_PULSES - 1:] == pytest.approx(REF_PERIOD)
    assert [pulse[1] - pulse[0] for pulse in plain[loop_bench.FAST_PULSES:]] == pytest.approx(
        [REF_PERIOD / 2] * (len(plain) - loop_bench.FAST_PULSES))
    moved = np.array([pulse[1] for pulse in shifted]) - falls
    first = loop_bench.pulse_of_cycle(0)
    step = loop_bench.pulse_of_cycle(4)
    assert first == loop_bench.RELEASE_PULSE + 1 and step == first + 4
    assert moved[:first] == pytest.approx(0.0, abs=1e-18)
    assert moved[first:step] == pytest.approx(0.7e-9)
    assert moved[step:] == pytest.approx(1.0e-9)
    assert len(plain) == loop_bench.pulse_of_cycle(10) + 3


def test_schedule_frequency_step_shortens_periods_from_its_cycle():
    pulses = loop_bench.schedule(12, frequency_pct=1.0, frequency_cycle=2)
    falls = np.array([pulse[1] for pulse in pulses])
    step = loop_bench.pulse_of_cycle(2)
    assert falls[step - 1] - falls[step - 2] == pytest.approx(REF_PERIOD)
    assert falls[step] - falls[step - 1] == pytest.approx(REF_PERIOD / 1.01)
    assert falls[-1] - falls[-2] == pytest.approx(REF_PERIOD / 1.01)


def test_deck_writes_the_slow_restore_on_the_fast_edges():
    pulses = loop_bench.schedule(1)
    run = loop_bench.run_spec("t", {"tap": 4, "fine": 187, "gain": 119}, 638.0, pulses, 300e-9)
    text = transistor_loop.deck(SimpleNamespace(vdd=1.8, name="tt", includes=lambda **_: ""), run)
    assert run.ctrl == 0x03 and run.trim == 638
    assert "wrdata waves.txt v(clk_out) v(xtop.ref)" in text and "set wr_singlescale" in text
    assert f".tran {1 / (12 / REF_PERIOD) / 200:.4e} 3.0000e-07" in text
    # reg_wr spans the six writes, CTRL last, from the rise of pulse 3 to the rise of pulse 9
    strobe = next(line for line in text.splitlines() if line.startswith("vwr "))
    assert f"{pulses[3][0]:.6e} 0" in strobe and f"{pulses[9][0]:.6e} 1.8" in strobe
    with pytest.raises(ValueError):
        uneven = [(pulse[0] + (0.3e-9 if k == 5 else 0.0),) + pulse[1:] for k, pulse in enumerate(pulses)]
        transistor_loop.deck(SimpleNamespace(vdd=1.8, name="tt", includes=lambda **_: ""),
                             loop_bench.run_spec("t", {"tap": 4, "fine": 187, "gain": 119}, 638.0, uneven, 300e-9))


def test_fine_code_from_the_logic_outputs():
    assert loop_bench.fine_code([1, 1, 1, 1, 1, 0, 0], [1, 1, 0, 1, 1]) == 187
    assert loop_bench.fine_code([0] * 7, [0] * 5) == 0
    assert loop_bench.fine_code([1] * 7, [1] * 5) == 255
    with pytest.raises(ValueError):
        loop_bench.fine_code([1, 0, 1, 0, 0, 0, 0], [0] * 5)
    with pytest.raises(ValueError):
        loop_bench.fine_code([1] * 6, [0] * 5)
    with pytest.raises(ValueError):
        loop_bench.fine_code([1] * 7, [0, 0, 2, 0, 0])


@pytest.mark.parametrize("settled, counts, signs, lock", [
    (True, 0, 0, 1.0), (False, 0, 0, 0.0), (True, 1, 0, 0.0), (True, 0, 2, 0.0), (1, 0.0, 0.0, 1.0),
])
def test_transistor_lock_needs_all_three(settled, counts, signs, lock):
    assert loop_bench.transistor_lock(settled, counts, signs) == lock


@pytest.mark.parametrize("settled, counts, signs", [
    (None, 0, 0), (True, None, 0), (True, 0, float("nan")), (True, -1, 0), (True, 0.5, 0), ("yes", 0, 0),
])
def test_transistor_lock_refuses_missing_results(settled, counts, signs):
    with pytest.raises(ValueError):
        loop_bench.transistor_lock(settled, counts, signs)


VDD = 1.8
T_LSB = REF_PERIOD / 638
REF_DELAY = 0.9e-9


def tdc_bits(code):
    stages = abs(code)
    count, rest = divmod(stages, 14)
    phases = [int(j < rest) if rest <= 7 else int(j >= rest - 7) for j in range(7)]
    return [(count >> j) & 1 for j in range(7)], phases, int(code >= 0)


def held_pulses(latency):
    return loop_bench.schedule(loop_bench.LAST_CYCLE, latency, frequency_pct=1.0,
                               frequency_cycle=loop_bench.STEP_CYCLE, shift_cycle=loop_bench.SHIFT_CYCLE)


def held_world(errors, codes, latency=0.5e-9, start_pulse=None, drop_window=None, pulses=None, enable_at=8e-9):
    """Waves of an ideal held run: reference edges from the schedule, divided edges at the given
    errors, 12 ring edges in each divided period, TDC bits of the error and fine codes per cycle."""
    if pulses is None:
        pulses = held_pulses(latency)
    ref = np.array([pulse[1] for pulse in pulses]) + REF_DELAY
    falls = np.array([pulse[0] for pulse in pulses[1:]]) + REF_DELAY
    release_pulse = loop_bench.RELEASE_PULSE
    start = ref[start_pulse or release_pulse - 2] + 0.4e-9
    release = ref[release_pulse] + 0.5e-9
    windows = ref[release_pulse + 1:release_pulse + 1 + len(errors)]
    div = windows + np.array(errors)
    ring = [start + k * REF_PERIOD / 12 for k in range(1, int((div[0] - start) / (REF_PERIOD / 12)))]
    ring = [edge for edge in ring if edge < div[0] - 0.5e-9]
    for earlier, later in zip(div, div[1:]):
        ring += list(earlier - 0.3e-9 + np.arange(1, 13) * (later - earlier) / 12)
    ring += list(div[-1] - 0.3e-9 + np.arange(1, 12) * REF_PERIOD / 12)
    if drop_window is not None:
        div = np.delete(div, drop_window)
    t_end = pulses[-1][1] + 5e-9

    signals = {}

    def clock(name, rises, width):
        signals[name] = [(0.0, 0.0)]
        for edge in rises:
            signals[name] += [(edge - 10e-12, 0.0), (edge + 10e-12, VDD), (edge + width - 10e-12, VDD),
                              (edge + width + 10e-12, 0.0)]

    def level(name, changes):
        points, value = [(0.0, 0.0)], 0
        for time, bit in changes:
            if bit != value:
                points += [(time - 10e-12, value * VDD), (time + 10e-12, bit * VDD)]
                value = bit
        signals[name] = points

    clock("ref", ref, REF_PERIOD / 2 - 1e-9)
    signals["ref"] = [(0.0, 0.0)]
    for rise, fall in zip(ref, falls[:len(ref)]):
        signals["ref"] += [(rise - 10e-12, 0.0), (rise + 10e-12, VDD), (fall - 10e-12, VDD), (fall + 10e-12, 0.0)]
    signals["l_ref"] = [(time + 0.1e-9, value) for time, value in signals["ref"]]
    clock("div", div, 2e-9)
    clock("ring", ring, REF_PERIOD / 24)
    signals["clk_out"] = [(time + 0.2e-9, value) for time, value in signals["ring"]]
    level("restart", [(1e-9, 1), (start, 0), (ref[release_pulse - 1] + 0.5e-9, 1), (release, 0)])
    level("l_en", [(start - 0.1e-9 if enable_at is None else enable_at, 1)])
    level("lock", [])
    bits = {name: [] for name in [f"l_cnt{j}" for j in range(7)] + [f"l_ph{j}" for j in range(7)] + ["l_lead"]}
    fine = {name: [] for name in [f"l_ft{j}" for j in range(7)] + [f"l_fb{j}" for j in range(5)]}
    for window, error in zip(windows, errors):
        cnt, ph, lead = tdc_bits(int(np.floor(abs(error) / T_LSB)) * (1 if error >= 0 else -1))
        for j in range(7):
            bits[f"l_cnt{j}"].append((window + 3e-9, cnt[j]))
            bits[f"l_ph{j}"].append((window + 3e-9, ph[j]))
        bits["l_lead"].append((window + 3e-9, lead))
    for window, code in zip(windows, codes):
        for j in range(7):
            fine[f"l_ft{j}"].append((window + 0.4e-9, int(code // 32 > j)))
        for j in range(5):
            fine[f"l_fb{j}"].append((window + 0.4e-9, (code >> j) & 1))
    for name, changes in {**bits, **fine}.items():
        level(name, changes)

    times = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()] + [[t_end]]))
    times = times[(times >= 0) & (times <= t_end)]
    waves = {"time": times}
    for name, points in signals.items():
        waves[name] = np.interp(times, [p[0] for p in points], [p[1] for p in points])
    waves["i_vdd"] = np.full(times.size, -3e-3)
    return waves


# cycle 0 is not shifted, so its error is the restart latency; quiet cycles 1 to 9, then the step
HELD_ERRORS = [e * 1e-12 for e in (500, -8, 12, -15, 6, -4, 10, -12, 5, -3, 198, 380, 520, 610, 650, 640, 600,
                                   540, 470, 400, 330)]
HELD_CODES = [187, 187, 188, 188, 187, 187, 188, 188, 187, 187, 187, 185, 183, 182, 181, 181, 181, 182, 182,
              183, 183]
CODES = {"tap": 4, "fine": 187, "gain": 119}
LAW = {"t_cell": 70e-12, "t_0": 450e-12, "dt_fine": 1e-12}


def fake_simulate(waves, shift=0.5e-9):
    measures = {"held_restore_period_s": REF_PERIOD / 12}
    if shift is not None:
        measures.update({"held_shift_s": shift, "held_shift_ring_edges": 12.0})
    return lambda corner, spec, timeout=None: {"waves": waves, "cpu_s": 1200.0, "timepoints": 60000,
                                               "folder": FakeCorner.folder, "measures": measures}


@pytest.fixture
def corner(tmp_path):
    FakeCorner.folder = tmp_path
    return FakeCorner()


def held(monkeypatch, corner, waves, shift=0.5e-9, model=None, note=None):
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate(waves, shift))
    model = np.array(HELD_ERRORS) if model is None else model
    monkeypatch.setattr(loop_bench, "model_step", lambda params, codes, workdir: (model, 0.4e-9))
    return loop_bench.held_run(corner, {"tdc": {"tdc_trim_count": 638.0}, "params": LAW}, CODES, ".",
                               note or (lambda _: None))


def test_held_run_of_an_ideal_world(monkeypatch, corner):
    lines = []
    figures = held(monkeypatch, corner, held_world(HELD_ERRORS, HELD_CODES), note=lines.append)
    assert figures["held_shift_ps"] == pytest.approx(500.0)
    assert figures["held_latency_ps"] == pytest.approx(500.0, abs=0.01)
    assert figures["held_moved_ps"] == pytest.approx(500.0, abs=0.01)
    assert figures["held_count_errors"] == 0
    assert figures["held_sign_errors"] == 0
    assert figures["held_shifted_error_ps"] == pytest.approx(-8.0, abs=0.1)
    assert figures["held_quiet_updates"] == 4
    assert figures["held_step_ms"] == pytest.approx(20.0)
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-6)
    # divided periods 1 to 9 differ from 20 ns by 20, -27, 21, -10, 14, -22, 17, -8 and about 3 ps
    assert figures["period_jitter_pp_ps"] == pytest.approx((21 + 27) / 12, abs=0.05)
    assert figures["ref_spur_dbc"] < -20
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["step_model_peak_ps"] == pytest.approx(650.0)
    assert figures["step_model_shift_ps"] == pytest.approx(400.0)
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Cycle")]
    assert len(rows) == loop_bench.LAST_CYCLE + 1
    # cycle 11 reads 380 ps as 12 stages late, +12.5 LSB mid-riser, with code 185
    assert rows[11].split("|")[3].strip() == "+380.0" and rows[11].split("|")[4].strip() == "+380.0"
    assert rows[11].split("|")[5].strip() == "+12.5, 1" and rows[11].split("|")[8].strip() == "185"
    assert (corner.folder / "cycles.md").read_text().count("\n") == loop_bench.LAST_CYCLE + 3
    assert not any("fewer than" in line for line in lines)


def test_held_run_shows_a_quiet_window_without_updates(monkeypatch, corner):
    codes = [187] * 10 + HELD_CODES[10:]
    lines = []
    figures = held(monkeypatch, corner, held_world(HELD_ERRORS, codes), note=lines.append)
    assert figures["held_quiet_updates"] == 0
    assert any("hold 0 fine-code updates, fewer than 2" in line for line in lines)
    # one update, in the last quiet cycle
    codes = [187] * 9 + [188] + HELD_CODES[10:]
    assert held(monkeypatch, corner, held_world(HELD_ERRORS, codes))["held_quiet_updates"] == 1


@pytest.mark.parametrize("deviation, cycle, percent", [(65e-12, 14, 10.0), (-130e-12, 11, 20.0),
                                                       (97.5e-12, 20, 15.0)])
def test_held_run_compares_the_step_with_the_model(monkeypatch, corner, deviation, cycle, percent):
    errors = list(HELD_ERRORS)
    errors[cycle] += deviation
    figures = held(monkeypatch, corner, held_world(errors, HELD_CODES), model=np.array(HELD_ERRORS))
    assert figures["model_error_pct"] == pytest.approx(percent, abs=0.05)


def test_held_run_forms_no_model_error_from_a_missing_model_cycle(monkeypatch, corner):
    model = np.array(HELD_ERRORS)
    model[15] = np.nan
    lines = []
    figures = held(monkeypatch, corner, held_world(HELD_ERRORS, HELD_CODES), model=model, note=lines.append)
    assert "model_error_pct" not in figures and "step_model_peak_ps" not in figures
    assert any(line.startswith("model_error_pct not formed") for line in lines)
    assert figures["held_count_errors"] == 0


def test_held_run_counts_a_missing_divided_edge_and_a_wrong_side(monkeypatch, corner):
    codes = HELD_CODES[:13] + [188] + HELD_CODES[14:]
    figures = held(monkeypatch, corner, held_world(HELD_ERRORS, codes, drop_window=16))
    # cycle 16 has no divided period, and the one that ends in cycle 17 holds 24 ring periods
    assert figures["held_count_errors"] == 2
    # cycle 13 holds code 188 above the pre-step 187, and cycle 17 sees no divided edge in cycle 16
    assert figures["held_sign_errors"] == 2
    assert "model_error_pct" not in figures


def test_held_run_refuses_a_dco_started_after_the_fast_reference(monkeypatch, corner):
    waves = held_world(HELD_ERRORS, HELD_CODES, enable_at=None)
    with pytest.raises(ValueError, match="after the fast reference"):
        held(monkeypatch, corner, waves)


def test_held_run_refuses_a_run_that_ends_early(monkeypatch, corner):
    waves = held_world(HELD_ERRORS, HELD_CODES)
    end = waves["time"] < held_pulses(0.5e-9)[loop_bench.pulse_of_cycle(loop_bench.LAST_CYCLE - 1)][1]
    with pytest.raises(ValueError, match="tracked cycles"):
        held(monkeypatch, corner, {name: wave[end] for name, wave in waves.items()})


@pytest.mark.parametrize("shift, moved, match", [
    (None, 0.5e-9, "no latency shift"),
    (0.502e-9, 0.5e-9, "restart latency"),
    (0.5e-9, 0.0, "moved by"),
])
def test_held_run_refuses_a_shift_that_was_not_made(monkeypatch, corner, shift, moved, match):
    # the world's own latency is 500 ps; moved is how far its reference was really shifted
    waves = held_world(HELD_ERRORS, HELD_CODES, pulses=held_pulses(moved))
    with pytest.raises(ValueError, match=match):
        held(monkeypatch, corner, waves, shift=shift)


def test_held_schedule_shifts_from_cycle_1_and_steps_at_its_cycle():
    plain = np.array([pulse[1] for pulse in held_pulses(0.0)])
    pulses = held_pulses(0.6e-9)
    falls = np.array([pulse[1] for pulse in pulses])
    shift, step = loop_bench.pulse_of_cycle(loop_bench.SHIFT_CYCLE), loop_bench.pulse_of_cycle(loop_bench.STEP_CYCLE)
    assert loop_bench.STEP_CYCLE - loop_bench.SHIFT_CYCLE >= 8 and loop_bench.LAST_CYCLE - loop_bench.STEP_CYCLE >= 10
    assert falls[:shift] - plain[:shift] == pytest.approx(0.0, abs=1e-18)
    assert falls[shift:] - plain[shift:] == pytest.approx(0.6e-9)
    assert np.diff(falls[shift - 1:shift + 1]) == pytest.approx(REF_PERIOD + 0.6e-9)
    assert np.diff(falls[shift:step]) == pytest.approx(REF_PERIOD)
    assert np.diff(falls[step - 1:]) == pytest.approx(REF_PERIOD / 1.01)
    # the rise before a shifted fall moves with it
    assert pulses[shift][0] - held_pulses(0.0)[shift][0] == pytest.approx(0.6e-9)


def test_model_schedule_matches_the_held_schedule():
    edges = np.array(loop_bench.model_schedule(loop_bench.LAST_CYCLE, 0.6e-9, 1.0, loop_bench.STEP_CYCLE))
    falls = np.array([pulse[1] for pulse in held_pulses(0.6e-9)])
    model = edges[loop_bench.model_edge_of_cycle(0):loop_bench.model_edge_of_cycle(loop_bench.LAST_CYCLE) + 1]
    held = falls[loop_bench.pulse_of_cycle(0):loop_bench.pulse_of_cycle(loop_bench.LAST_CYCLE) + 1]
    assert np.diff(model) == pytest.approx(np.diff(held), abs=1e-15)


def test_shift_control_moves_the_pwl_from_the_first_shifted_pulse():
    pulses = held_pulses(0.0)
    t_pause = pulses[loop_bench.pulse_of_cycle(0)][1] + loop_bench.PAUSE_AFTER
    lines = loop_bench.shift_control(pulses, t_pause, 1.8)
    text = transistor_loop.reference_pwl(pulses, 1e-6, 1.8)
    points = [float(value) for value in text[len("pwl("):-1].split()]
    moved = next(line for line in lines if line.startswith("let pwl_points = pwl_points"))
    first = int(moved.split(" ge ")[1].split(")")[0])
    shifted = pulses[loop_bench.pulse_of_cycle(loop_bench.SHIFT_CYCLE)]
    assert first % 2 == 0 and points[first] == pytest.approx(shifted[0], abs=1e-15)
    assert points[first - 2] == pytest.approx(pulses[loop_bench.pulse_of_cycle(0)][1] + transistor_loop.RAMP)
    # the pause comes after cycle 0's divided edge and before the first point that moves
    assert pulses[loop_bench.pulse_of_cycle(0)][1] + 3e-9 < t_pause < points[first]
    assert lines[:2] == [f"stop when time > {t_pause:.6e}", "run"] and lines[-2:] == ["delete all", "resume"]
    assert "alter @vref[pwl] = pwl_points" in lines
    measured = [line for line in lines if line.startswith("meas tran ring_")]
    assert [line.split("rise=")[1].split()[0] for line in measured] == ["1", "12", "13", "14"]


def test_deck_runs_the_control_lines_in_place_of_run():
    pulses = held_pulses(0.0)
    run = loop_bench.run_spec("t", CODES, 638.0, pulses, 300e-9, control=["stop when time > 1e-7", "run", "resume"])
    text = transistor_loop.deck(SimpleNamespace(vdd=1.8, name="tt", includes=lambda **_: ""), run)
    body = text.split(".control\n")[1].splitlines()
    assert body.index("stop when time > 1e-7") < body.index("resume") < body.index(
        next(line for line in body if line.startswith("wrdata")))
    assert body.count("run") == 1
    assert "vref refsrc 0 pwl(" in text


def test_written_stop_matches_the_tran_line():
    stop = 3.390304e-07
    assert transistor_loop.written_stop(stop) == pytest.approx(3.3903e-07, rel=1e-12)
    assert transistor_loop.written_stop(stop) < stop


# start of a held run: the enable rises at the release of rst_n and holds through the restore

def start_waves(enable_pulses, release=None, vdd=1.8):
    pulses = loop_bench.schedule(0)
    release = pulses[loop_bench.RELEASE_PULSE][1] + 1e-9 if release is None else release
    time = np.arange(0.0, pulses[-1][1], 0.05e-9)
    enable = np.zeros_like(time)
    for rise, fall in enable_pulses:
        enable[(time >= rise) & (time < fall)] = vdd
    restart = np.where(time < release, vdd, 0.0)
    return {"time": time, "l_en": enable, "restart": restart}, pulses


def slow_start(pulses):
    return pulses[loop_bench.FAST_PULSES - 1][1] + loop_bench.SETTLED_REFERENCE + 5e-9


def test_start_at_the_release_of_reset_held_through_the_restore():
    for start in (8e-9, 30e-9):
        waves, pulses = start_waves([(start, 1.0)])
        assert loop_bench.check_start(waves, 1.8, pulses) == pytest.approx(start, abs=0.1e-9)


@pytest.mark.parametrize("case", ["power-up pulse, then a start", "no start", "start on the slow reference",
                                  "stop before the release", "two pulses"])
def test_bad_starts_fail(case):
    pulses = loop_bench.schedule(0)
    start = slow_start(pulses)
    release = pulses[loop_bench.RELEASE_PULSE][1] + 1e-9
    enable = {"power-up pulse, then a start": [(8e-9, 14e-9), (start, 1.0)],
              "no start": [],
              "start on the slow reference": [(start, 1.0)],
              "stop before the release": [(8e-9, release - 5e-9)],
              "two pulses": [(8e-9, 14e-9), (20e-9, 1.0)]}[case]
    waves, pulses = start_waves(enable)
    with pytest.raises(ValueError):
        loop_bench.check_start(waves, 1.8, pulses)


def test_release_off_its_edge_fails():
    pulses = loop_bench.schedule(0)
    waves, pulses = start_waves([(8e-9, 1.0)], release=pulses[loop_bench.RELEASE_PULSE][1] - 2e-9)
    with pytest.raises(ValueError):
        loop_bench.check_start(waves, 1.8, pulses)


def test_restored_fine_moves_the_code_by_the_period_error():
    target = REF_PERIOD / 12
    assert loop_bench.restored_fine(158, target - 4.37e-12, target, 0.8e-12) == 163
    assert loop_bench.restored_fine(158, target + 4.37e-12, target, 0.8e-12) == 153
    assert loop_bench.restored_fine(158, target - 4.37e-12, target, 0.4e-12) == 169
    assert loop_bench.restored_fine(158, target, target, 0.8e-12) == 158


@pytest.mark.parametrize("fine, period, step", [(158, math.nan, 0.8e-12), (158, None, 0.8e-12),
                                                 (158, REF_PERIOD / 12, 0.0), (300, REF_PERIOD / 12, 0.8e-12),
                                                 (250, REF_PERIOD / 12 - 20e-12, 0.8e-12)])
def test_restored_fine_refuses_garbled_or_unreachable_inputs(fine, period, step):
    with pytest.raises(ValueError):
        loop_bench.restored_fine(fine, period, REF_PERIOD / 12, step)


def test_law_step_is_the_laws_period_a_code():
    assert loop_bench.law_step(LAW, 4, 187) == pytest.approx(1e-12)
    assert loop_bench.law_step({**LAW, "dt_fine": 0.8e-12}, 4, 2) == pytest.approx(0.8e-12)
    with pytest.raises(ValueError):
        loop_bench.law_step({**LAW, "dt_fine": -1e-12}, 4, 187)


def test_held_run_restores_the_code_that_the_restore_run_asks_for(monkeypatch, corner):
    specs, seen = [], {}
    waves = held_world(HELD_ERRORS, HELD_CODES)

    def simulate(corner, spec, timeout=None):
        specs.append(spec)
        measures = {"held_restore_period_s": REF_PERIOD / 12 - 3e-12, "held_shift_s": 0.5e-9}
        return {"waves": waves, "cpu_s": 100.0, "timepoints": 5000, "folder": corner.folder, "measures": measures}

    monkeypatch.setattr(loop_bench, "simulate", simulate)
    monkeypatch.setattr(loop_bench, "model_step",
                        lambda params, codes, workdir: (seen.update(codes) or np.array(HELD_ERRORS), 0.4e-9))
    lines = []
    figures = loop_bench.held_run(corner, {"tdc": {"tdc_trim_count": 638.0}, "params": LAW}, CODES, ".",
                                  lines.append)
    assert [spec.name for spec in specs] == ["restore", "held"]
    assert specs[0].fine == 187 and specs[1].fine == 190
    assert seen["fine"] == 187
    assert figures["held_restore_fine"] == 190
    assert figures["held_restore_period_ps"] == pytest.approx(REF_PERIOD / 12 * 1e12 - 3.0)
    assert any("restores fine 190" in line for line in lines)
    assert "held_restore_period_s" in "\n".join(specs[0].control)


def test_held_run_refuses_a_restore_run_without_its_period(monkeypatch, corner):
    waves = held_world(HELD_ERRORS, HELD_CODES)
    monkeypatch.setattr(loop_bench, "simulate", lambda corner, spec, timeout=None: {
        "waves": waves, "cpu_s": 1.0, "timepoints": 1, "folder": corner.folder, "measures": {}})
    monkeypatch.setattr(loop_bench, "model_step", lambda params, codes, workdir: (np.array(HELD_ERRORS), 0.4e-9))
    with pytest.raises(ValueError, match="no ring period"):
        loop_bench.held_run(corner, {"tdc": {"tdc_trim_count": 638.0}, "params": LAW}, CODES, ".", lambda _: None)
