import re

import pytest

from model import deck
from model import fit as model_fit
from model.run import locked_codes
from rangecount.bench import visited_k
from rangecount.spice import SimulationError

# a bank whose carry at 31 to 32 steps five times the binary step, its other carries one step
PARAMS = {"t_cell": 70e-12, "t_0": 450e-12, "tapfine": 0.0, "w_u0": 36e-12,
          **{f"w_u{k}": 32e-12 for k in range(1, 7)}, "w_b0": 1e-12,
          "w_b1": 2e-12, "w_b2": 4e-12, "w_b3": 8e-12, "w_b4": 16e-12, "t_lsb": 30e-12}


def test_visited_k_takes_the_carry_that_the_loop_dithers_across():
    carry = visited_k(PARAMS, 12, 4, [31, 32, 31, 32])
    plain = visited_k(PARAMS, 12, 4, [40, 41, 40, 41])
    assert carry == pytest.approx(12 * 5e-12 / 30e-12)
    assert plain == pytest.approx(12 * 1e-12 / 30e-12)


def test_visited_k_weights_each_change_and_ignores_order():
    mixed = visited_k(PARAMS, 6, 4, [31, 32, 33, 32])
    assert mixed == pytest.approx(6 * (5e-12 + 1e-12 + 1e-12) / 3 / 30e-12)
    assert visited_k(PARAMS, 6, 4, [32, 33, 32, 31]) == pytest.approx(mixed)


def test_visited_k_of_a_still_code_uses_the_steps_around_it():
    assert visited_k(PARAMS, 12, 4, [32, 32, 32]) == pytest.approx(12 * 3e-12 / 30e-12)


def test_visited_k_scales_with_the_tap_term():
    scaled = dict(PARAMS, tapfine=0.01)
    assert visited_k(scaled, 12, 10, [40, 41]) == pytest.approx(1.1 * visited_k(PARAMS, 12, 10, [40, 41]))


@pytest.mark.parametrize("codes", [[], [12, 256], [-1, 3]])
def test_visited_k_rejects_missing_or_garbled_codes(codes):
    with pytest.raises(ValueError):
        visited_k(PARAMS, 12, 4, codes)


def _code_row(time, code):
    values = {line: 0 for line in deck.THERMO + deck.RDATA}
    for j in range(deck.FINE_THERMO):
        values[f"ft{j}"] = int((code >> 5) > j)
    for j in range(deck.FINE_BINARY):
        values[f"fb{j}"] = (code >> j) & 1
    return time, values


def test_locked_codes_samples_each_edge_after_the_rise():
    rows = [_code_row(0.0, 100), _code_row(35e-9, 101), _code_row(75e-9, 99)]
    edges = [20e-9, 40e-9, 60e-9, 80e-9]
    assert locked_codes(rows, edges, 30e-9) == [101, 101, 99]
    assert locked_codes(rows, edges, 0.0) == [100, 101, 101, 99]


def test_locked_codes_fails_on_an_unknown_line():
    time, values = _code_row(0.0, 100)
    values["fb2"] = None
    with pytest.raises(SimulationError):
        locked_codes([(time, values)], [20e-9], 0.0)


def test_fine_load_of_the_test_bank():
    assert model_fit.fine_load(PARAMS, 32) - model_fit.fine_load(PARAMS, 31) == pytest.approx(5e-12)


def test_required_attempt_fails_the_bench_on_any_error():
    from rangecount.bench import Report

    def broken():
        raise ValueError("garbled")

    optional, required = Report(), Report()
    assert optional.attempt("fit", broken) is None
    assert optional.failures == []
    assert required.attempt("ring noise", broken, required=True) is None
    assert required.failures == ["ring noise: garbled"]
    assert required.attempt("ring noise", lambda: 3) == 3


# loop bench: transistor runs

def test_transistor_runs_at_every_corner():
    from rangecount.bench import TRANSISTOR_CORNERS
    from rangecount.spice import DEV_CORNERS

    assert set(TRANSISTOR_CORNERS) == set(DEV_CORNERS) == {"tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"}


SETTLING = {"settling_lock": 1.0, "settling_lock_cycles": 49.0, "settling_final_error_ps": 12.0,
            "errors": [(1e-6, 12e-12)], "lock_rise_us": 1.4, "folder": "settling"}
HELD = {"held_count_errors": 0.0, "held_sign_errors": 0.0, "period_jitter_pp_ps": 4.7}


class FakeCorner:
    name = "ss_125C_1v71"


def fake_loop(monkeypatch, settling, pair):
    from rangecount import bench, settling_run

    monkeypatch.setattr(bench, "loop_inputs", lambda *args, **options: ({"params": {}}, {"tap": 4}))
    monkeypatch.setattr(settling_run, "settling_figures", settling)
    monkeypatch.setattr(bench, "_transistor_pair", pair)


def waits_for(report, name):
    import time

    for _ in range(500):
        if name in report.figures:
            return
        time.sleep(0.01)
    raise AssertionError(f"{name} was not printed while the other run went on")


def test_settling_figures_print_while_the_held_run_goes_on(monkeypatch, tmp_path):
    from rangecount.bench import Report, loop

    report = Report()

    def pair(corner, state, codes, workdir, report):
        waits_for(report, "settling_lock_cycles")
        return dict(HELD, held_latency_ps=-533.0), ["held run: cycle table"]

    fake_loop(monkeypatch, lambda *args: dict(SETTLING), pair)
    loop(FakeCorner(), report, tmp_path)
    names = list(report.figures)
    assert names.index("settling_lock_cycles") < names.index("held_count_errors") < names.index("lock")
    assert report.figures["lock"] == 1.0 and report.figures["held_latency_ps"] == -533.0


def test_held_figures_print_while_the_settling_run_goes_on(monkeypatch, tmp_path):
    from rangecount.bench import Report, loop

    report = Report()

    def settling(*args):
        waits_for(report, "held_count_errors")
        return dict(SETTLING, settling_lock=0.0, settling_lock_cycles=71.0)

    fake_loop(monkeypatch, settling, lambda *args: (dict(HELD), []))
    loop(FakeCorner(), report, tmp_path)
    names = list(report.figures)
    assert names.index("held_count_errors") < names.index("settling_lock_cycles") < names.index("lock")
    assert report.figures["lock"] == 0.0


def test_a_failed_settling_run_keeps_the_held_figures_and_gives_no_lock(monkeypatch, tmp_path):
    from rangecount.bench import Report, loop
    from rangecount.spice import SimulationError

    def settling(*args):
        raise SimulationError("settling: ngspice passed its 4800 s limit")

    report = Report()
    fake_loop(monkeypatch, settling, lambda *args: (dict(HELD), []))
    loop(FakeCorner(), report, tmp_path)
    assert report.figures["held_count_errors"] == 0.0 and "lock" not in report.figures
    assert report.failures == ["settling run: settling: ngspice passed its 4800 s limit"]


def test_a_crashed_held_job_keeps_the_settling_figures_and_fails_the_bench(monkeypatch, tmp_path):
    from rangecount.bench import Report, loop

    def pair(*args):
        raise KeyError("held_count_errors")

    report = Report()
    fake_loop(monkeypatch, lambda *args: dict(SETTLING), pair)
    loop(FakeCorner(), report, tmp_path)
    assert report.figures["settling_lock"] == 1.0 and "lock" not in report.figures
    assert len(report.failures) == 1 and report.failures[0].startswith("transistor runs")


def test_loop_inputs_give_the_tdc_trim_one_of_the_bench_slots(monkeypatch, tmp_path):
    import threading

    from rangecount import bench, dco_bench

    started, finished, free = threading.Event(), threading.Event(), []

    def trim(corner):
        started.set()
        finished.wait(5)
        return None

    def dco(corner, slots):
        started.wait(5)
        taken = [slots.acquire(blocking=False) for _ in range(dco_bench.DECKS)]
        free.append(sum(taken))
        for held in taken:
            if held:
                slots.release()
        finished.set()
        return None

    monkeypatch.setattr(bench, "tdc_trim_figures", trim)
    monkeypatch.setattr(bench, "dco_figures", dco)
    assert bench.loop_inputs(FakeCorner(), bench.Report(), tmp_path) is None
    assert free == [dco_bench.DECKS - 1]


TDC_FIGURES = {"tdc_lsb_ps": 30.0, "tdc_sign": -1.0, "tdc_load_end_ns": 1.42, "tdc_clear_start_ns": 1.59,
               "tdc_clear_end_ns": 2.24, "long_window_reads": [(-19e-9, "lost"), (11e-9, "on time")]}


def blocks_with(monkeypatch, tdc):
    from rangecount import bench

    seen = {}
    monkeypatch.setattr(bench, "block_benches", lambda corner, report: ({}, tdc, {}))
    monkeypatch.setattr(bench, "fit_model", lambda *args: dict(PARAMS))

    def cold_starts(corner, params, report, workdir):
        seen.update(params)
        return None

    monkeypatch.setattr(bench, "model_cold_starts", cold_starts)
    report = bench.Report()
    bench.blocks(None, report, None)
    return seen, report


def test_blocks_model_takes_the_tdc_bench_sign_load_and_clear(monkeypatch):
    seen, report = blocks_with(monkeypatch, TDC_FIGURES)
    assert seen["tdc_sign"] == -1.0
    assert seen["tdc_load"] == pytest.approx(1.42e-9)
    assert (seen["tdc_clear_start"], seen["tdc_clear_end"]) == pytest.approx((1.59e-9, 2.24e-9))
    assert report.failures == []


def test_blocks_model_fails_without_the_tdc_timing(monkeypatch):
    garbled = {key: value for key, value in TDC_FIGURES.items() if key != "tdc_clear_end_ns"}
    seen, report = blocks_with(monkeypatch, garbled)
    assert seen == {} and len(report.failures) == 1


def test_block_benches_print_the_long_window_reads(monkeypatch, capsys):
    from rangecount import bench

    monkeypatch.setattr(bench, "dco_figures", lambda corner: None)
    monkeypatch.setattr(bench, "io_figures", lambda corner: None)
    monkeypatch.setattr(bench, "tdc_figures", lambda corner: TDC_FIGURES)
    report = bench.Report()
    bench.block_benches(None, report)
    out = capsys.readouterr().out
    assert "# TDC long windows (ns, read): -19.00 lost, +11.00 on time" in out
    assert report.figures["tdc_sign"] == -1.0 and "long_window_reads" not in report.figures


# the logic bench's committed model against this run's fit

def committed():
    from rangecount.logic_bench import load_params

    return load_params()


def test_equal_fits_differ_by_nothing():
    difference, _ = model_fit.committed_difference(committed(), committed())
    assert difference == 0.0


@pytest.mark.parametrize("name", ["t_lsb", "w_u3", "w_b0", "g_u5", "div_delay", "retime_delay"])
@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_a_two_percent_change_reads_two_percent(name, scale):
    ours = committed()
    ours[name] *= scale
    difference, where = model_fit.committed_difference(ours, committed())
    assert difference == pytest.approx(0.02, rel=1e-6)
    assert where == name if name in model_fit.COMMITTED_DELAYS else where.split()[0] in ("unit", "bit")


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_a_two_percent_change_in_the_law_at_one_tap_reads_two_percent(scale):
    def law(params, tap, code):
        return model_fit.period_law(params, tap, code) * (scale if params.get("moved") and tap == 7 else 1.0)

    difference, where = model_fit.committed_difference({**committed(), "moved": 1.0}, committed(), law)
    assert difference == pytest.approx(0.02, rel=1e-6)
    assert re.search(r"\btap 7\b", where)


@pytest.mark.parametrize("sizes, where", [((0.01, 0.02), "unit 2"), ((0.02, 0.01), "t_lsb")])
def test_the_worst_of_two_changes_is_read_in_either_order(sizes, where):
    ours = committed()
    ours["t_lsb"] *= 1 + sizes[0]
    ours["w_u2"] *= 1 - sizes[1]
    difference, found = model_fit.committed_difference(ours, committed())
    assert difference == pytest.approx(0.02, rel=1e-6) and found.startswith(where)


@pytest.mark.parametrize("text, error", [
    (None, FileNotFoundError),
    ('{"t_lsb": 3e-11,', ValueError),
    ('[1, 2]', model_fit.FitError),
    ("drop t_lsb", model_fit.FitError),
    ("drop w_b2", model_fit.FitError),
    ('set "t_cell": "78p"', model_fit.FitError),
    ('set "div_delay": NaN', model_fit.FitError),
    ('set "w_u4": -3.1e-11', model_fit.FitError),
])
def test_a_missing_or_garbled_committed_file_fails(tmp_path, capsys, text, error):
    import json

    from rangecount.bench import Report, committed_model
    from rangecount.logic_bench import PARAMS

    path = tmp_path / "params_tt.json"
    params = json.loads(PARAMS.read_text())
    if text is None:
        pass
    elif text.startswith("drop "):
        del params[text.split()[1]]
        path.write_text(json.dumps(params))
    elif text.startswith("set "):
        key, value = text[4:].split(": ")
        path.write_text(json.dumps(params)[:-1] + f", {key}: {value}}}")
    else:
        path.write_text(text)
    with pytest.raises(error):
        committed_model(committed(), Report(), path)
    report = Report()
    assert report.attempt("committed model", committed_model, committed(), report, path) is None
    assert "committed_model_difference_pct" not in report.figures
    assert "committed_model_difference_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("corner, printed", [("tt_027C_1v80", True), ("ss_125C_1v71", False)])
def test_the_loop_bench_prints_the_committed_difference_at_tt_only(monkeypatch, tmp_path, capsys, corner, printed):
    from types import SimpleNamespace

    from rangecount import bench

    ours = committed()
    ours["w_b1"] *= 1.005
    monkeypatch.setattr(bench, "dco_figures", lambda corner, slots: {"dco_f_max_mhz": 900.0})
    monkeypatch.setattr(bench, "tdc_trim_figures", lambda corner: {"tdc_trim_count": 668.0})
    monkeypatch.setattr(bench, "div_figures", lambda corner, f_max: {})
    monkeypatch.setattr(bench, "fit_model", lambda *args: dict(ours))
    monkeypatch.setattr(bench.model_run, "cold_start", lambda *args: SimpleNamespace(
        locked=False, describe=lambda: "no lock"))
    report = bench.Report()
    assert bench.loop_inputs(SimpleNamespace(name=corner), report, tmp_path) is None
    if printed:
        assert report.figures["committed_model_difference_pct"] == pytest.approx(0.5, rel=1e-6)
        assert "sign-off run of c393679" in capsys.readouterr().out
    else:
        assert "committed_model_difference_pct" not in report.figures
