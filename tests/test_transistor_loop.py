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


@pytest.mark.parametrize("offset", [100e-12, -250e-12])
def test_closure_run_reads_the_last_phase_error_with_its_sign(monkeypatch, offset):
    waves = fake_waves(offset)
    monkeypatch.setattr(loop_bench, "simulate", lambda corner, spec: {"waves": waves, "cpu_s": 60.0,
                                                                      "timepoints": 3000})
    report = Report()
    state = {"calibrated": {12: SimpleNamespace(tap=4, fine=187, gain=120)}, "tdc": {"tdc_trim_count": 638.0}}
    loop_bench.closure_run(FakeCorner(), state, report, ".")
    assert report.figures["closure_last_error_ps"] == pytest.approx(offset * 1e12, abs=12)
    assert report.figures["closure_step_ms"] == pytest.approx(20.0)
    assert "lock" not in report.figures and "power_mw" not in report.figures


def test_closure_run_fails_without_divided_edges(monkeypatch):
    waves = fake_waves(0.0, with_div=False)
    monkeypatch.setattr(loop_bench, "simulate", lambda corner, spec: {"waves": waves, "cpu_s": 1.0,
                                                                      "timepoints": 10})
    state = {"calibrated": {12: SimpleNamespace(tap=4, fine=187, gain=120)}, "tdc": {"tdc_trim_count": 638.0}}
    with pytest.raises(ValueError):
        loop_bench.closure_run(FakeCorner(), state, Report(), ".")


def test_plot_command_reads_a_waves_file_and_refuses_a_missing_one(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    np.savetxt(path, fake_waves(-80e-12))
    assert loop_bench.main([str(path), str(tmp_path / "run.png"), "--run", "closure"]) == 0
    assert (tmp_path / "run.png").stat().st_size > 1000
    assert "last phase error = -80 ps" in capsys.readouterr().out
    with pytest.raises(Exception):
        loop_bench.main([str(tmp_path / "none.txt"), str(tmp_path / "none.png")])
