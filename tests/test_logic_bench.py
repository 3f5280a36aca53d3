import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import deck, fit
from rangecount import logic_bench as bench
from rangecount.logic_bench import CaseError
from rangecount.spice import SimulationError

T = 20e-9
LSB = 30e-12
CASES = Path(__file__).parent / "cases"


def flag_rows(changes, names=("lock", "cal_err", "restart", "trim", "dco_en")):
    state = {name: 0 for name in names}
    rows = [(0.0, dict(state))]
    for time, values in sorted(changes, key=lambda change: change[0]):
        state.update(values)
        rows.append((time, dict(state)))
    return rows


def record(errors, start=T):
    return [(start + index * T, error) for index, error in enumerate(errors)]


# true phase error against the lock flag

def test_phase_record_pairs_each_reference_edge_with_its_divided_edge():
    found = bench.phase_record([0.0, 20e-9, 40e-9, 60e-9], [0.5e-9, 19.8e-9, 52e-9], T)
    assert [edge for edge, _ in found] == [0.0, 20e-9, 40e-9, 60e-9]
    assert found[0][1] == pytest.approx(0.5e-9) and found[1][1] == pytest.approx(-0.2e-9)
    assert found[2][1] is None and found[3][1] == pytest.approx(-8e-9)


def locked_after(errors, at=None):
    rise = (at if at is not None else len(errors)) * T + T + 0.3e-9
    return record(errors), flag_rows([(rise, {"lock": 1})])


def test_lock_after_32_cycles_within_one_step_is_honest():
    errors = [3 * LSB] * 9 + [0.5 * LSB, -0.9 * LSB, 0.95 * LSB] * 11
    assert bench.lock_violations(*locked_after(errors[:41]), LSB) == []


@pytest.mark.parametrize("size, sign, fails", [(1.05, 1, True), (1.05, -1, True), (0.95, 1, False),
                                               (0.95, -1, False)])
@pytest.mark.parametrize("skew", [0.0, 0.26e-12])
def test_one_step_rule_is_exact_to_the_skew(size, sign, fails, skew):
    errors = [0.2 * LSB] * 40
    errors[30] = sign * size * LSB
    found = bench.lock_violations(*locked_after(errors), LSB, skew=skew)
    assert len(found) == fails


def test_skew_widens_the_one_step_rule_by_itself_only():
    errors = [0.2 * LSB] * 40
    errors[30] = LSB + 1e-12
    assert len(bench.lock_violations(*locked_after(errors), LSB, skew=0.9e-12)) == 1
    assert bench.lock_violations(*locked_after(errors), LSB, skew=1.1e-12) == []


@pytest.mark.parametrize("skew", [-0.1e-12, LSB / 2, float("nan")])
def test_lock_judge_rejects_a_skew_out_of_range(skew):
    with pytest.raises(CaseError):
        bench.lock_violations(*locked_after([0.2 * LSB] * 40), LSB, skew=skew)


@pytest.mark.parametrize("good", [31, 16])
def test_lock_after_too_few_cycles_fails(good):
    errors = [3 * LSB] * 9 + [0.5 * LSB] * good
    found = bench.lock_violations(*locked_after(errors), LSB)
    assert len(found) == 1 and f"after {good} cycles" in found[0]


@pytest.mark.parametrize("bad", [2 * LSB, -2 * LSB, -1.2 * LSB, None])
def test_lock_over_an_error_past_one_step_fails(bad):
    errors = [0.5 * LSB] * 40
    errors[25] = bad
    assert len(bench.lock_violations(*locked_after(errors), LSB)) == 1


def test_a_falling_flag_is_not_judged_as_a_rise():
    errors = [3 * LSB] * 40
    rows = flag_rows([(0.5 * T, {"lock": 1}), (35 * T, {"lock": 0})])
    # the rise at half a cycle has no readings before it, the fall is allowed
    assert len(bench.lock_violations(record(errors), rows, LSB)) == 1
    rows = [(0.0, {"lock": 1}), (35 * T, {"lock": 0})]
    assert bench.lock_violations(record(errors), rows, LSB) == []


def loss_run(error, fall_index=None, count=6):
    errors = [0.2 * LSB] * 40 + [error] * count + [0.2 * LSB] * 10
    changes = [(T + 0.3e-9, {"lock": 1})]
    if fall_index is not None:
        changes.append((T + fall_index * T + 0.3e-9, {"lock": 0}))
    # the flag rose on the first edge, so only the loss rule can object
    return record(errors), flag_rows(changes)


def test_lock_falls_after_four_readings_past_the_loss_limit():
    assert bench.lock_violations(*loss_run(2e-9, fall_index=44), LSB, cycles=0) == []
    assert bench.lock_violations(*loss_run(-2e-9, fall_index=44), LSB, cycles=0) == []


@pytest.mark.parametrize("error", [3e-9, 2e-9, -2e-9, None])
def test_lock_held_past_the_loss_limit_fails(error):
    found = bench.lock_violations(*loss_run(error), LSB, cycles=0)
    assert len(found) == 1 and "past 1.5 ns" in found[0]


def test_lock_held_through_short_or_small_excursions_passes():
    assert bench.lock_violations(*loss_run(3e-9, count=3), LSB, cycles=0) == []
    assert bench.lock_violations(*loss_run(1.45e-9), LSB, cycles=0) == []


@pytest.mark.parametrize("error, fails", [(1.55e-9, True), (-1.55e-9, True), (1.45e-9, False), (-1.45e-9, False)])
@pytest.mark.parametrize("skew", [0.0, 0.26e-12])
def test_loss_rule_is_exact_to_the_skew(error, fails, skew):
    assert len(bench.lock_violations(*loss_run(error), LSB, cycles=0, skew=skew)) == fails


def test_skew_widens_the_loss_limit_by_itself_only():
    assert len(bench.lock_violations(*loss_run(1.501e-9), LSB, cycles=0, skew=0.9e-12)) == 1
    assert bench.lock_violations(*loss_run(1.501e-9), LSB, cycles=0, skew=1.1e-12) == []


# the model TDC's skew

def readings_of(t_lsb, offset, windows=None):
    """Readings of a TDC that reads windows offset long; floor of the window over a step."""
    windows = windows or bench.skew_windows(t_lsb)
    return [(window, steps, int((abs(window) + offset) // t_lsb), int(window > 0)) for window, steps in windows]


def test_skew_windows_straddle_one_step_and_the_loss_limit_of_both_signs():
    windows = bench.skew_windows(LSB)
    assert {steps for _, steps in windows} == {1, 50}
    for steps in (1, 50):
        for sign in (1, -1):
            group = sorted(sign * window for window, count in windows if count == steps and window * sign > 0)
            assert group[0] == pytest.approx(steps * LSB - 2e-12) and group[-1] == pytest.approx(steps * LSB + 2e-12)
            assert np.allclose(np.diff(group), 0.25e-12)


@pytest.mark.parametrize("offset, skew", [(0.0, 0.25e-12), (1.1e-12, 1.25e-12), (-0.6e-12, 0.75e-12)])
def test_skew_of_a_tdc_with_a_known_offset(offset, skew):
    assert bench.skew_of(readings_of(LSB, offset), LSB) == pytest.approx(skew, abs=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_skew_is_the_worst_group_in_either_order(order):
    readings = readings_of(LSB, 0.0)
    late = [(window, steps, int((abs(window) + (1.1e-12 if steps == 50 and window < 0 else 0.0)) // LSB), lead)
            for window, steps, _, lead in readings]
    assert bench.skew_of(late[::order], LSB) == pytest.approx(1.25e-12, abs=1e-15)


def test_skew_of_garbled_readings_fails():
    readings = readings_of(LSB, 0.0)
    for broken in ([(w, s, None, lead) for w, s, _, lead in readings[:1]] + readings[1:],
                   [(w, s, k, 1 - lead) for w, s, k, lead in readings[:1]] + readings[1:],
                   [(w, s, 7 - k, lead) for w, s, k, lead in readings],
                   [(w, s, 99, lead) for w, s, _, lead in readings],
                   []):
        with pytest.raises(CaseError):
            bench.skew_of(broken, LSB)


def test_model_tdc_skew_is_within_the_window_spacing(tmp_path):
    # the sources' edge times are written to 0.1 ps
    skew = bench.tdc_skew(bench.load_params(), tmp_path)
    print(f"model TDC skew {skew * 1e12:.3f} ps")
    assert 0 < skew <= bench.SKEW_SPACING + 0.1e-12


def test_lock_judge_without_a_record_fails():
    with pytest.raises(CaseError):
        bench.lock_violations([], flag_rows([]), LSB)


# lock, cal_err and fall times

@pytest.mark.parametrize("changes, took, reason", [
    ([(2.8e-6, {"lock": 1})], 2.7e-6, ""),
    ([(2.1e-6, {"lock": 1}), (2.3e-6, {"lock": 0}), (2.9e-6, {"lock": 1})], 2.8e-6, ""),
    ([(2.1e-6, {"lock": 1}), (4.0e-6, {"lock": 0})], 2.0e-6, "fell again"),
    ([(4.3e-6, {"lock": 1})], 4.2e-6, "past 4.0 us"),
    ([(0.05e-6, {"lock": 1})], None, "did not rise"),
    ([], None, "did not rise"),
])
def test_locked_within(changes, took, reason):
    found, why = bench.locked_within(flag_rows(changes), 0.1e-6, 4e-6, 5.1e-6)
    assert (found is None) == (took is None) and (took is None or found == pytest.approx(took))
    assert (reason in why) if reason else why == ""


def test_locked_within_needs_a_run_long_enough_to_decide():
    with pytest.raises(CaseError):
        bench.locked_within(flag_rows([(2e-6, {"lock": 1})]), 0.1e-6, 4e-6, 4.5e-6)


@pytest.mark.parametrize("changes, reason", [
    ([(1.1e-6, {"cal_err": 1})], ""),
    ([(0.3e-6, {"cal_err": 1})], "before"),
    ([(1.7e-6, {"cal_err": 1})], "past"),
    ([], "did not rise"),
    ([(0.05e-6, {"cal_err": 1})], "already high"),
])
def test_rises_within(changes, reason):
    took, why = bench.rises_within(flag_rows(changes), "cal_err", 0.1e-6, 1.5e-6, 0.5e-6)
    assert (reason in why) if reason else (why == "" and took == pytest.approx(1.0e-6))


@pytest.mark.parametrize("changes, reason", [
    ([(3.07e-6, {"lock": 0})], ""),
    ([(3.12e-6, {"lock": 0})], "still high"),
    ([(3.05e-6, {"lock": 0}), (3.07e-6, {"lock": 1})], "high again"),
    ([(2.9e-6, {"lock": 0})], "not high"),
])
def test_falls_within(changes, reason):
    took, why = bench.falls_within(flag_rows([(1e-6, {"lock": 1})] + changes), "lock", 3.0e-6, 80e-9)
    assert (reason in why) if reason else (why == "" and took == pytest.approx(70e-9))


def test_windows_and_gain():
    assert bench.windows_violation(1) == bench.windows_violation(4) == ""
    assert all(bench.windows_violation(count) for count in (0, 5, 8, None))
    assert bench.gain_violation(125, 125 / 256) == ""
    assert bench.gain_violation(137, 125 / 256) == "" and bench.gain_violation(113, 125 / 256) == ""
    for gain in (140, 110, 250, 62, None):
        assert bench.gain_violation(gain, 125 / 256)
    with pytest.raises(CaseError):
        bench.gain_violation(125, 0.0)


def pulses(starts, width=T):
    return [change for start in starts for change in ((start, {"restart": 1}), (start + width, {"restart": 0}))]


def test_timeout_finds_tracking_without_lock_past_256_cycles():
    found = bench.timeout_violations(flag_rows(pulses([1e-6])), T, 8e-6)
    assert len(found) == 1 and "349 cycles" in found[0]
    for end in (270, 275):
        rows = flag_rows(pulses([1e-6, 1.02e-6 + end * T]))
        assert len(bench.timeout_violations(rows, T, 1.02e-6 + (end + 10) * T)) == (end > 272)


@pytest.mark.parametrize("name", ["lock", "cal_err"])
def test_timeout_stretch_ends_at_lock_or_cal_err(name):
    rows = flag_rows(pulses([1e-6]) + [(5e-6, {name: 1})])
    assert bench.timeout_violations(rows, T, 8e-6) == []


def test_timeout_finds_each_long_stretch_in_either_order():
    windows = [0.2e-6 + 13 * T * k for k in range(4)]
    first = flag_rows(pulses(windows + [7e-6]))
    second = flag_rows(pulses(windows + [2e-6]))
    assert len(bench.timeout_violations(first, T, 8e-6)) == 1
    assert len(bench.timeout_violations(second, T, 8e-6)) == 1
    assert bench.timeout_violations(flag_rows(pulses(windows)), T, 2e-6) == []


def test_seed_tap_follows_the_logic_formula():
    # (8 C - 4 N HEAD + N RHO / 2) / (N RHO), C = 668, RHO = 40, HEAD = 64
    assert bench.seed_tap(668, 12, 40, 64) == 5
    assert bench.seed_tap(668, 6, 40, 64) == 16
    assert bench.seed_tap(2000, 6, 40, 64) == deck.TAPS - 1
    assert bench.seed_tap(100, 12, 40, 64) == 0


# model plant

LAW = {"t_cell": 80e-12, "t_0": 400e-12, "tapfine": 0.0, "t_lsb": 30e-12,
       **{f"w_u{k}": 40e-12 for k in range(7)}, "w_u3": 48e-12,
       **{f"w_b{j}": 1.25e-12 * (1 << j) for j in range(5)}}


def test_k_model_takes_the_ramp_codes():
    # units 2 to 5 add 40 + 48 + 40 + 40 ps over 128 codes
    assert bench.k_model(LAW, 12, 3) == pytest.approx(12 * 168e-12 / 128 / 30e-12)
    assert bench.k_model(LAW, 6, 3) == pytest.approx(bench.k_model(LAW, 12, 3) / 2)


def test_lock_point_is_the_code_nearest_mid_range():
    tap, code = bench.lock_point(LAW, 12)
    assert abs(fit.period_law(LAW, tap, code) - 20e-9 / 12) < 1.5e-12
    assert all(abs(other - 128) >= abs(code - 128) for other in range(256)
               for other_tap in range(deck.TAPS)
               if abs(fit.period_law(LAW, other_tap, other) - 20e-9 / 12) < 0.5e-12 and other_tap != tap)
    with pytest.raises(CaseError):
        bench.lock_point(LAW, 12, period=12 * 50e-9)


def test_plants_change_what_they_say():
    params = bench.load_params()
    slow = {**params, **bench.slow_plant(params)}
    assert fit.period_law(slow, 0, 0) == pytest.approx(1.05 * 20e-9 / 12)
    tripled = {**params, **bench.gain_plant(params)}
    # a step inside a unit triples, the step between the ramp codes does not
    inside = fit.period_law(tripled, 4, 101) - fit.period_law(tripled, 4, 100)
    assert inside == pytest.approx(3 * (fit.period_law(params, 4, 101) - fit.period_law(params, 4, 100)))
    assert bench.k_model(tripled, 12, 4) == pytest.approx(bench.k_model(params, 12, 4))


def test_committed_parameters_name_their_run_and_load():
    text = bench.PARAMS.read_text()
    assert text.splitlines()[1].startswith(' "generated_by": "rangecount.bench blocks, tt_027C_1v80')
    params = bench.load_params()
    assert "generated_by" not in params and params["t_lsb"] == pytest.approx(29.94e-12, rel=1e-3)
    assert f"t_lsb={params['t_lsb']:.4e}" in deck.tdc_part(params).replace("rise_delay=", "t_lsb=")


def test_params_from_log(tmp_path):
    params = bench.load_params()
    log = tmp_path / "blocks.log"
    log.write_text("dco_f_max_mhz = 900\n# fitted " + json.dumps(params) + "\nlock_time_us = 2.4\n")
    made = bench.params_from_log(log, "a run")
    assert list(made)[0] == "generated_by" and made["t_cell"] == params["t_cell"]
    log.write_text(log.read_text() + "# fitted " + json.dumps(params) + "\n")
    with pytest.raises(ValueError, match="2 fitted"):
        bench.params_from_log(log, "a run")
    log.write_text("# fitted " + json.dumps({k: v for k, v in params.items() if k != "t_lsb"}) + "\n")
    with pytest.raises(ValueError, match="t_lsb"):
        bench.params_from_log(log, "a run")
    with pytest.raises(FileNotFoundError):
        bench.params_from_log(tmp_path / "none.log", "a run")


# stimulus

def state_at(events, time):
    state = {}
    for when, values in sorted(events, key=lambda event: event[0]):
        if when > time:
            break
        state.update(values)
    return state


def bits(state, names):
    return sum(state[name] << j for j, name in enumerate(names))


def test_back_to_back_writes_reach_their_own_edges():
    port = bench.Port(12)
    edges = [200e-9 + k * T for k in range(4)]
    for edge, (address, data) in zip(edges, [(0x8, 0xA0), (0x9, 0x02), (0x4, 41)]):
        port.write(edge, T, address, data)
    seen = [state_at(port.events, edge - 1e-12) for edge in edges]
    assert [(bits(s, deck.ADDRESS), bits(s, deck.WDATA), s["wr"]) for s in seen] == \
        [(0x8, 0xA0, 1), (0x9, 0x02, 1), (0x4, 41, 1), (0x4, 41, 0)]
    assert state_at(port.events, 0.0)["rst_n"] == 0 and state_at(port.events, 101e-9)["rst_n"] == 1
    assert bits(state_at(port.events, 0.0), deck.RATIO) == 12


def test_reads_follow_the_edges_given():
    port = bench.Port(9)
    rising = [100e-9 + k * T for k in range(10)]
    after = bench.read_out(port, rising, 150e-9, T, [("tap", 0x1), ("gain", 0x3)])
    assert [(label, address) for label, address, _ in port.reads] == [("tap", 1), ("gain", 3)]
    for (_, address, when) in port.reads:
        assert bits(state_at(port.events, when), deck.ADDRESS) == address
    assert after == pytest.approx(200e-9 + T / 2)
    with pytest.raises(CaseError):
        bench.read_out(port, rising, 260e-9, T, [("tap", 1), ("gain", 3)])


def test_reference_gap_and_step():
    edges = bench.reference_edges(20e-9, 1e-6, gaps=[(300e-9, 500e-9)])
    assert not any(300e-9 <= edge < 500e-9 for edge in edges) and 500e-9 in [round(e, 15) for e in edges]
    stepped = bench.reference_edges(20e-9, 1e-6, step_time=400e-9, step_pct=5.0)
    assert stepped[-1] - stepped[-2] == pytest.approx(T / 1.05)


def test_last_edge_before_a_gap():
    edges = [k * T + 1e-12 for k in range(10)] + [k * T + 1e-12 for k in range(20, 25)]
    # an edge sent at the gap's start is recorded a picosecond after it
    assert bench.last_edge_before_gap(edges, 9 * T, 20 * T) == pytest.approx(9 * T + 1e-12)
    assert bench.last_edge_before_gap(edges[:9] + edges[10:], 9 * T, 20 * T) == pytest.approx(8 * T + 1e-12)
    for begin in (8.5 * T, 5 * T):
        with pytest.raises(CaseError):
            bench.last_edge_before_gap(edges, begin, 20 * T)
    with pytest.raises(CaseError):
        bench.last_edge_before_gap([], 5 * T, 20 * T)


def test_every_case_is_named_once_and_judged():
    cases = bench.all_cases(bench.load_params())
    names = [case.name for case in cases]
    assert len(names) == len(set(names)) >= 6
    assert all(case.kind in bench.JUDGES for case in cases)
    assert "cannot_calibrate" in names and "ratio_change_9_12" in names


# records

PROBE_NAMES = bench.PROBES


def eprint_table(path, names, rows):
    lines = ["", "**** Results Data ****", "", "Time or Step", *names, "", ""]
    for time, values in rows:
        lines.append(f"{time:.9e} " + " ".join(f"   {values.get(name, 0)}s" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def small_case(stop=210e-9):
    rising = [20e-9 * k for k in range(1, 11)]
    port = bench.Port(12)
    port.read("gain", rising[6], T, 0x3)
    return bench.Case("small", "registers", 12, stop, rising, port.events, port.reads,
                      about={"expected": {"gain": 0x5A}})


def write_small_run(folder, case, gain=0x5A):
    rows = [(0.0, {"ref": 0, "div": 0})]
    for edge in case.rising:
        rows.append((edge, {"ref": 1, "div": 1}))
        rows.append((edge + 10e-9, {"ref": 0, "div": 0}))
    eprint_table(folder / "edges.txt", PROBE_NAMES["edges"], rows)
    eprint_table(folder / "flags.txt", PROBE_NAMES["flags"], [(t, {"ref": v["ref"]}) for t, v in rows])
    rdata = {f"rdata{j}": (gain >> j) & 1 for j in range(8)}
    codes = [(t, {"ref": v["ref"], **(rdata if t > case.rising[6] else {})}) for t, v in rows]
    eprint_table(folder / "codes.txt", PROBE_NAMES["codes"], codes)


def test_load_run_reads_a_whole_record(tmp_path):
    case = small_case()
    write_small_run(tmp_path, case)
    run = bench.load_run(tmp_path, case)
    assert len(run.ref_edges) == 10 and run.reads == {"gain": 0x5A}
    assert all(error == pytest.approx(0.0) for _, error in run.record)
    assert bench.judge_registers(case, run, {})[0] == []
    write_small_run(tmp_path, case, gain=0x5B)
    assert bench.judge_registers(case, bench.load_run(tmp_path, case), {})[0] == ["gain read 91, written 90"]


def test_load_run_fails_without_a_record(tmp_path):
    case = small_case()
    write_small_run(tmp_path, case)
    (tmp_path / "codes.txt").unlink()
    with pytest.raises(SimulationError, match="not written"):
        bench.load_run(tmp_path, case)


def test_load_run_fails_on_a_truncated_record(tmp_path):
    case = small_case()
    write_small_run(tmp_path, case)
    # the same flags cut after the fourth reference edge
    shutil.copy(CASES / "logic_flags_truncated.txt", tmp_path / "flags.txt")
    with pytest.raises(CaseError, match="flags.txt holds 4 reference edges of 10"):
        bench.load_run(tmp_path, case)


def test_load_run_fails_on_a_garbled_row(tmp_path):
    case = small_case()
    write_small_run(tmp_path, case)
    lines = (tmp_path / "edges.txt").read_text().splitlines()
    lines[9] = lines[9].rsplit(" ", 1)[0]
    (tmp_path / "edges.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="values"):
        bench.load_run(tmp_path, case)


def test_unknown_register_bits_read_as_missing():
    rows = [(0.0, {**{line: 1 for line in deck.RDATA}, "rdata3": None})]
    assert bench.register_value(rows, 1e-9) is None
    rows = [(0.0, {**{line: 0 for line in deck.RDATA}, "rdata1": 1, "rdata6": 1})]
    assert bench.register_value(rows, 1e-9) == 66


def test_a_case_that_cannot_run_is_a_failure_but_not_a_fail_line(tmp_path):
    case = small_case()
    outcome = bench.run_case(case, bench.load_params(), tmp_path, cosim=tmp_path / "missing.so")
    assert not outcome.ran and len(outcome.failures) == 1 and "missing.so" in outcome.failures[0]
    assert bench.describe(outcome).startswith("case small NOT JUDGED")
    assert "case small FAIL" not in bench.describe(outcome)


def recorded_case(monkeypatch, tmp_path, gain=0x5A):
    """small_case with its records written in place of a simulation."""
    case = small_case()
    (tmp_path / case.name).mkdir()
    write_small_run(tmp_path / case.name, case, gain)
    monkeypatch.setattr(bench, "case_deck", lambda *arguments: "")
    monkeypatch.setattr(bench, "checked_run", lambda *arguments: {})
    return case


@pytest.mark.parametrize("gain, line", [(0x5A, "case small PASS"), (0x5B, "case small FAIL")])
def test_a_judged_case_prints_pass_or_fail(monkeypatch, tmp_path, gain, line):
    case = recorded_case(monkeypatch, tmp_path, gain)
    outcome = bench.run_case(case, {"t_lsb": LSB}, tmp_path)
    assert outcome.ran and outcome.judged
    assert bench.describe(outcome).startswith(line)


def test_a_judge_that_crashes_is_a_failure_but_not_a_fail_line(monkeypatch, tmp_path):
    case = recorded_case(monkeypatch, tmp_path)

    def crash(*arguments):
        raise KeyError("expected")

    monkeypatch.setitem(bench.JUDGES, "registers", crash)
    outcome = bench.run_case(case, {"t_lsb": LSB}, tmp_path)
    assert outcome.ran and not outcome.judged and len(outcome.failures) == 1
    assert bench.describe(outcome).startswith("case small NOT JUDGED")
    assert "case small FAIL" not in bench.describe(outcome)


# invalid ratio at power-up

def ratio_rows(changes):
    return flag_rows(changes, names=("s", "p0", "p1", "p2"))


def pins(n):
    prescale, swallow = divmod(n, 2)
    return {"s": swallow, "p0": prescale & 1, "p1": (prescale >> 1) & 1, "p2": (prescale >> 2) & 1}


def invalid_ratio_run(dco_rise=None, bad_pins_at=None):
    flags = [(100e-9, {"dco_en": 1}), (120e-9, {"dco_en": 0}), (220e-9, {"cal_err": 1}),
             (780e-9, {"cal_err": 0}), (1040e-9, {"dco_en": 1}), (2500e-9, {"lock": 1})]
    if dco_rise is not None:
        flags += [(dco_rise, {"dco_en": 1}), (dco_rise + 40e-9, {"dco_en": 0})]
    codes = [(100e-9, pins(8)), (120e-9, pins(0)), (760e-9, pins(12))]
    if bad_pins_at is not None:
        codes += [(bad_pins_at, pins(13)), (bad_pins_at + 20e-9, pins(0))]
    case = bench.SimpleNamespace(about={"change": 760e-9, "bad": 13}, stop=6e-6, n=12)
    return case, bench.SimpleNamespace(flags=flag_rows(flags), codes=ratio_rows(codes))


def test_invalid_ratio_allows_the_free_run_before_the_hand_over():
    failures, _ = bench.judge_ratio_invalid(*invalid_ratio_run(), None)
    assert failures == []


def test_invalid_ratio_on_the_divider_fails():
    failures, _ = bench.judge_ratio_invalid(*invalid_ratio_run(bad_pins_at=300e-9), None)
    assert failures == ["divider set to 13"]


@pytest.mark.parametrize("rise", [300e-9, 600e-9])
def test_dco_started_after_cal_err_fails(rise):
    failures, _ = bench.judge_ratio_invalid(*invalid_ratio_run(dco_rise=rise), None)
    assert failures == ["DCO ran after cal_err with N = 13"]


# exit status, as a fault's own test reads it

class InlinePool:
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def map(self, function, items):
        return map(function, items)


@pytest.mark.parametrize("failures, strict, status", [([], True, 0), (["lock rose"], False, 0),
                                                      (["lock rose"], True, 1)])
def test_exit_status_with_and_without_fail_on_miss(monkeypatch, tmp_path, capsys, failures, strict, status):
    def fake(arguments):
        case = arguments[0]
        return bench.Outcome(case.name, True, list(failures), [], 0.0, 0.0)

    monkeypatch.setattr(bench, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(bench, "_run_case", fake)
    monkeypatch.setattr(bench, "tdc_skew", lambda *arguments: 0.25e-12)
    argv = ["--case", "ratio_change_9_12", "--workdir", str(tmp_path)] + (["--fail-on-miss"] if strict else [])
    assert bench.main(argv) == status
    assert f"failures = {len(failures)}" in capsys.readouterr().out


@pytest.mark.parametrize("ran", [False, True])
def test_a_case_that_cannot_run_or_be_judged_fails_without_fail_on_miss(monkeypatch, tmp_path, capsys, ran):
    monkeypatch.setattr(bench, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(bench, "_run_case", lambda arguments: bench.Outcome(arguments[0].name, ran, ["no run"], [],
                                                                           0.0, 0.0, judged=False))
    monkeypatch.setattr(bench, "tdc_skew", lambda *arguments: 0.25e-12)
    assert bench.main(["--case", "ratio_change_9_12", "--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "case ratio_change_9_12 NOT JUDGED" in out and "case ratio_change_9_12 FAIL" not in out
    assert "failures = 1" in out


def test_no_case_is_judged_without_the_tdc_skew(monkeypatch, tmp_path, capsys):
    def lost(*arguments):
        raise CaseError("no TDC windows to measure the skew by")

    monkeypatch.setattr(bench, "tdc_skew", lost)
    assert bench.main(["--case", "ratio_change_9_12", "--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "failures =" not in out and "cases =" not in out and "FAIL" not in out


def test_step_taps_follow_the_target():
    params = bench.load_params()
    tap, _ = bench.lock_point(params, 6)
    periods = fit.period_law(params, tap, np.arange(256))
    near = {step: int(np.argmin(abs(periods - 20e-9 / (1 + step / 100) / 6))) for step in (1.7, -5.2)}
    # codes 0 to 7 and 248 to 255 of the restored tap allow either tap
    assert near[1.7] < 8 and near[-5.2] > 247
    assert bench.step_taps(params, 6, tap, 0.0) == {tap}
    assert bench.step_taps(params, 6, tap, 1.7) == {tap, tap - 1}
    assert bench.step_taps(params, 6, tap, -5.2) == {tap, tap + 1}
    # a shorter period needs a shorter tap
    assert bench.step_taps(params, 6, tap, 8.0) == {tap - 1}
    assert bench.step_taps(params, 6, tap, -8.0) == {tap + 1}
