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


def held_world(errors, codes, latency=0.5e-9, step_ns=0.3, start_pulse=None, drop_window=None, pulses=None):
    """Waves of an ideal held run: reference edges from the schedule, divided edges at the given
    errors, 12 ring edges in each divided period, TDC bits of the error and fine codes per cycle."""
    if pulses is None:
        pulses = loop_bench.schedule(loop_bench.HELD_CYCLES, latency, step_ns * 1e-9, loop_bench.HELD_STEP_CYCLE)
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
    level("l_en", [(start - 0.1e-9, 1)])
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


HELD_ERRORS = [15e-12, -8e-12, 40e-12, -4e-12, -300e-12, -250e-12, -190e-12, -140e-12, -100e-12, -70e-12, -45e-12]
HELD_CODES = [187, 187, 187, 188, 187, 191, 192, 191, 190, 190, 189]


def fake_simulate(waves):
    return lambda corner, spec, timeout=None: {"waves": waves, "cpu_s": 1200.0, "timepoints": 60000,
                                               "folder": FakeCorner.folder}


@pytest.fixture
def corner(tmp_path):
    FakeCorner.folder = tmp_path
    return FakeCorner()


def test_held_figures_of_an_ideal_run(monkeypatch, corner):
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate(held_world(HELD_ERRORS, HELD_CODES)))
    lines = []
    figures = loop_bench.held_figures(corner, {"tdc": {"tdc_trim_count": 638.0}},
                                      {"tap": 4, "fine": 187, "gain": 119}, ".", latency=0.5e-9, note=lines.append)
    assert figures["held_count_errors"] == 0
    assert figures["held_sign_errors"] == 0
    assert figures["held_first_error_ps"] == pytest.approx(15.0, abs=0.1)
    assert figures["held_shift_ps"] == pytest.approx(500.0)
    assert figures["held_step_ms"] == pytest.approx(20.0)
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-6)
    # the divided periods before the step are 20 ns - 23 ps, 20 ns + 48 ps and 20 ns - 44 ps
    assert figures["period_jitter_pp_ps"] == pytest.approx((48 + 44) / 12, abs=0.05)
    assert figures["ref_spur_dbc"] < -20
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Cycle")]
    assert len(rows) == 11
    # cycle 4 holds the step; cycle 5 reads -250 ps as 7 stages early, -7.5 LSB mid-riser, with code 191
    assert rows[4].split("|")[3].strip() == "-300.0"
    assert rows[5].split("|")[4].strip() == "-7.5, 0" and rows[5].split("|")[7].strip() == "191"
    assert (corner.folder / "cycles.md").read_text().count("\n") == 13


def test_held_figures_count_a_missing_divided_edge_and_a_wrong_side(monkeypatch, corner):
    codes = HELD_CODES[:6] + [185] + HELD_CODES[7:]
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate(held_world(HELD_ERRORS, codes, drop_window=8)))
    figures = loop_bench.held_figures(corner, {"tdc": {"tdc_trim_count": 638.0}},
                                      {"tap": 4, "fine": 187, "gain": 119}, ".", latency=0.5e-9, note=lambda _: None)
    # cycle 8 has no divided period, and the one that ends in cycle 9 holds 24 ring periods
    assert figures["held_count_errors"] == 2
    # cycle 6 holds code 185 below the pre-step 188, and cycle 9 sees no divided edge in cycle 8
    assert figures["held_sign_errors"] == 2


def test_held_figures_refuse_a_dco_started_on_the_fast_reference(monkeypatch, corner):
    waves = held_world(HELD_ERRORS, HELD_CODES, start_pulse=loop_bench.FAST_PULSES - 2)
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate(waves))
    with pytest.raises(ValueError, match="before the 50 MHz reference"):
        loop_bench.held_figures(corner, {"tdc": {"tdc_trim_count": 638.0}}, {"tap": 4, "fine": 187, "gain": 119},
                                ".", latency=0.5e-9, note=lambda _: None)


def test_held_figures_refuse_a_run_that_ends_early(monkeypatch, corner):
    waves = held_world(HELD_ERRORS, HELD_CODES)
    end = waves["time"] < loop_bench.schedule(10)[loop_bench.pulse_of_cycle(9)][1]
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate({name: wave[end] for name, wave in waves.items()}))
    with pytest.raises(ValueError, match="tracked cycles"):
        loop_bench.held_figures(corner, {"tdc": {"tdc_trim_count": 638.0}}, {"tap": 4, "fine": 187, "gain": 119},
                                ".", latency=0.5e-9, note=lambda _: None)


def test_latency_of_an_ideal_run(monkeypatch, corner):
    # the world's divided edge comes 20.5 ns + 15 ps after the release edge, with a 20/12 ns ring
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate(held_world(HELD_ERRORS, HELD_CODES)))
    latency, figures = loop_bench.measure_latency(corner, {"tap": 4, "fine": 187, "gain": 119}, 638.0, ".")
    assert latency == pytest.approx(0.515e-9, abs=1e-13)
    assert figures["latency_ps"] == pytest.approx(515.0, abs=0.1)
    assert figures["latency_cpu_s"] == 1200.0


STEP_MODEL = [2e-12, -3e-12, 200e-12, 380e-12, 520e-12, 610e-12, 650e-12, 640e-12, 600e-12, 540e-12,
              470e-12, 400e-12, 330e-12]


@pytest.mark.parametrize("deviation, cycle, percent", [(65e-12, 6, 10.0), (-130e-12, 3, 20.0), (97.5e-12, 12, 15.0)])
def test_step_figures_compare_with_the_model(monkeypatch, corner, deviation, cycle, percent):
    errors = list(STEP_MODEL)
    errors[cycle] += deviation
    pulses = loop_bench.schedule(loop_bench.STEP_CYCLES, 0.5e-9, frequency_pct=1.0, frequency_cycle=2)
    waves = held_world(errors, [187] * 13, pulses=pulses)
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate(waves))
    monkeypatch.setattr(loop_bench, "model_step", lambda params, codes, workdir: (np.array(STEP_MODEL), 0.4e-9))
    lines = []
    figures = loop_bench.step_figures(corner, {"tdc": {"tdc_trim_count": 638.0}, "params": {}},
                                      {"tap": 4, "fine": 187, "gain": 119}, ".", latency=0.5e-9, note=lines.append)
    assert figures["model_error_pct"] == pytest.approx(percent, abs=0.05)
    assert figures["step_model_peak_ps"] == pytest.approx(650.0)
    assert figures["step_count_errors"] == 0
    assert figures["step_model_shift_ps"] == pytest.approx(400.0)
    assert len([line for line in lines if line.startswith("| ") and not line.startswith("| Cycle")]) == 13


def test_step_figures_fail_on_a_missing_model_cycle(monkeypatch, corner):
    pulses = loop_bench.schedule(loop_bench.STEP_CYCLES, 0.5e-9, frequency_pct=1.0, frequency_cycle=2)
    monkeypatch.setattr(loop_bench, "simulate", fake_simulate(held_world(STEP_MODEL, [187] * 13, pulses=pulses)))
    model = np.array(STEP_MODEL)
    model[7] = np.nan
    monkeypatch.setattr(loop_bench, "model_step", lambda params, codes, workdir: (model, 0.4e-9))
    with pytest.raises(ValueError):
        loop_bench.step_figures(corner, {"tdc": {"tdc_trim_count": 638.0}, "params": {}},
                                {"tap": 4, "fine": 187, "gain": 119}, ".", latency=0.5e-9, note=lambda _: None)


class AttemptReport(Report):
    def attempt(self, label, function, *args):
        try:
            return function(*args)
        except ValueError as error:
            self.notes.append(f"{label} gave no figures: {error}")
            return None


@pytest.mark.parametrize("settled, signs, lock", [(True, 0.0, 1.0), (True, 1.0, 0.0), (None, 0.0, None)])
def test_signoff_runs_report_both_runs_and_the_lock(monkeypatch, corner, settled, signs, lock):
    monkeypatch.setattr(loop_bench, "measure_latency", lambda *args: (0.6e-9, {"held_latency_ps": 600.0}))
    seen = []

    def held(corner, state, codes, workdir, latency, note):
        seen.append(latency)
        note("held table")
        return {"held_count_errors": 0.0, "held_sign_errors": signs, "power_mw": 5.0}

    def step(corner, state, codes, workdir, latency, note):
        seen.append(latency)
        return {"model_error_pct": 12.0}

    monkeypatch.setattr(loop_bench, "held_figures", held)
    monkeypatch.setattr(loop_bench, "step_figures", step)
    report = AttemptReport()
    loop_bench.signoff_runs(corner, {"tdc": {"tdc_trim_count": 638.0}}, {"tap": 4, "fine": 187, "gain": 119},
                            report, ".", settled)
    assert seen == [0.6e-9, 0.6e-9]
    assert report.figures["held_latency_ps"] == 600.0 and report.figures["model_error_pct"] == 12.0
    assert "held table" in report.notes
    assert report.figures.get("lock") == lock


def test_signoff_runs_print_no_lock_when_the_held_run_fails(monkeypatch, corner):
    monkeypatch.setattr(loop_bench, "measure_latency", lambda *args: (0.6e-9, {}))

    def broken(*args):
        raise ValueError("the run shows 7 of the 11 tracked cycles")

    monkeypatch.setattr(loop_bench, "held_figures", broken)
    monkeypatch.setattr(loop_bench, "step_figures", lambda *args: {"model_error_pct": 12.0})
    report = AttemptReport()
    loop_bench.signoff_runs(corner, {"tdc": {"tdc_trim_count": 638.0}}, {"tap": 4, "fine": 187, "gain": 119},
                            report, ".", True)
    assert "lock" not in report.figures and report.figures["model_error_pct"] == 12.0


def test_written_stop_matches_the_tran_line():
    stop = 3.390304e-07
    assert transistor_loop.written_stop(stop) == pytest.approx(3.3903e-07, rel=1e-12)
    assert transistor_loop.written_stop(stop) < stop


# start of a held or step run: the power-up pulse of the enable, then one start at 50 MHz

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


def test_start_after_a_power_up_pulse_on_the_fast_reference():
    pulses = loop_bench.schedule(0)
    start = slow_start(pulses)
    for enable in ([(start, 1.0)], [(8e-9, 14e-9), (start, 1.0)]):
        waves, pulses = start_waves(enable)
        assert loop_bench.check_start(waves, 1.8, pulses) == pytest.approx(start, abs=0.1e-9)


@pytest.mark.parametrize("case", ["two early pulses", "early pulse held", "no start", "two starts", "start too soon"])
def test_bad_starts_fail(case):
    pulses = loop_bench.schedule(0)
    start = slow_start(pulses)
    slow_from = pulses[loop_bench.FAST_PULSES - 1][1]
    enable = {"two early pulses": [(8e-9, 14e-9), (20e-9, 24e-9), (start, 1.0)],
              "early pulse held": [(8e-9, 1.0)],
              "no start": [(8e-9, 14e-9)],
              "two starts": [(start, start + 5e-9), (start + 10e-9, 1.0)],
              "start too soon": [(slow_from + 2e-9, 1.0)]}[case]
    waves, pulses = start_waves(enable)
    with pytest.raises(ValueError):
        loop_bench.check_start(waves, 1.8, pulses)


def test_release_off_its_edge_fails():
    pulses = loop_bench.schedule(0)
    waves, pulses = start_waves([(slow_start(pulses), 1.0)], release=pulses[loop_bench.RELEASE_PULSE][1] - 2e-9)
    with pytest.raises(ValueError):
        loop_bench.check_start(waves, 1.8, pulses)
