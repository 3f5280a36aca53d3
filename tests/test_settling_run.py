import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import deck as model_deck
from model import fit
from rangecount import netlist, settling_run
from rangecount.loop_bench import SETUP_CYCLES
from rangecount.settling_run import EVENTS, HELD_CYCLES, REF_PERIOD, TAPS
from rangecount.spice import KIT_CELLS, LEVELS, ROOT, SPICE, Corner, SimulationError

VDD = 1.8
RAMP = 100e-12
GRID = 25e-12
CODES = {"tap": 4, "fine": 187, "gain": 120, "trim": 640}
# a q3 edge unlike any corner's, so a value taken from elsewhere shows
Q3 = 83e-12


def ramps(times, rising, width):
    """Pulses of the given width with 100 ps ramps; each crosses mid-rail half a ramp after its time."""
    points = [(0.0, 0.0)]
    for edge in rising:
        points += [(edge, 0.0), (edge + RAMP, VDD), (edge + width, VDD), (edge + width + RAMP, 0.0)]
    points.append((times[-1] + 1e-9, 0.0))
    at, level = zip(*points)
    return np.interp(times, at, level)


def waves(stop, div_offset, lock_rise=None, lock_fall=None, clock_period=REF_PERIOD / 12):
    times = np.arange(0.0, stop, GRID)
    reference = np.arange(10e-9, stop - REF_PERIOD / 2, REF_PERIOD)
    lock = np.zeros_like(times)
    if lock_rise is not None:
        lock = ramps(times, [lock_rise - RAMP / 2], (lock_fall or 1.0) - lock_rise)
    columns = [ramps(times, reference, 5e-9), ramps(times, reference + div_offset, 5e-9), lock,
               ramps(times, np.arange(1e-9, stop, clock_period), clock_period / 2)]
    return np.column_stack([column for values in columns for column in (times, values)])


def levels(tap, fine):
    values = {f"l_th{i}": int(tap > i) for i in range(TAPS - 1)}
    values.update({f"l_ft{j}": int((fine >> 5) > j) for j in range(7)})
    values.update({f"l_fb{j}": (fine >> j) & 1 for j in range(5)})
    return values


def events(restarts, codes_by_cycle, lock_rise=None):
    """Event rows: restart pulses ending at the given times and one code pair a reference cycle."""
    state = {name: 0 for name in EVENTS}
    changes = [(0.0, {})]
    for end in restarts:
        changes += [(end - REF_PERIOD, {"l_restart": 1}), (end, {"l_restart": 0})]
    for cycle, (tap, fine) in enumerate(codes_by_cycle):
        changes.append((10e-9 + cycle * REF_PERIOD + 1e-9, levels(tap, fine)))
    if lock_rise is not None:
        changes.append((lock_rise, {"lock": 1}))
    rows = []
    for moment, values in sorted(changes, key=lambda change: change[0]):
        state.update(values)
        rows.append((moment, dict(state)))
    return rows


def steady(cycles, tap=5, fine=100):
    return [(tap, fine)] * cycles


# held lock

def test_a_held_lock_counts_cycles_from_the_last_closure():
    stop = 70 * REF_PERIOD
    rise = stop - 8.6 * REF_PERIOD
    closure = 12 * REF_PERIOD
    rows = events([6 * REF_PERIOD, closure], steady(70), lock_rise=rise)
    figures = settling_run.settling_measure(waves(stop, 120e-12, rise), rows, VDD, 300 * REF_PERIOD)
    assert figures["settling_lock"] == 1.0
    assert figures["settling_lock_cycles"] == pytest.approx((rise - closure) / REF_PERIOD, abs=0.01)
    assert figures["settling_final_error_ps"] == pytest.approx(120.0, abs=1.0)


def test_a_restart_after_the_lock_rise_does_not_move_the_closure():
    stop = 70 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    rows = events([12 * REF_PERIOD, stop - 3 * REF_PERIOD], steady(70), lock_rise=rise)
    figures = settling_run.settling_measure(waves(stop, 0.0, rise), rows, VDD, 300 * REF_PERIOD)
    assert figures["settling_lock_cycles"] == pytest.approx((rise - 12 * REF_PERIOD) / REF_PERIOD, abs=0.01)


@pytest.mark.parametrize("offset", [-250e-12, 90e-12])
def test_final_error_keeps_its_sign(offset):
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    rows = events([10 * REF_PERIOD], steady(60), lock_rise=rise)
    figures = settling_run.settling_measure(waves(stop, offset, rise), rows, VDD, 300 * REF_PERIOD)
    assert figures["settling_final_error_ps"] == pytest.approx(offset * 1e12, abs=1.0)
    assert all(error == pytest.approx(offset, abs=1e-12) for _, error in figures["errors"])


@pytest.mark.parametrize("closure, step, fails", [(12, 14, False), (14, 12, True)])
def test_a_phase_step_before_the_closure_fails(closure, step, fails):
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    rows = events([closure * REF_PERIOD], steady(60), lock_rise=rise)
    data = waves(stop, 0.0, rise)
    if fails:
        with pytest.raises(ValueError, match="after the phase step"):
            settling_run.settling_measure(data, rows, VDD, stop, step * REF_PERIOD)
    else:
        assert settling_run.settling_measure(data, rows, VDD, stop, step * REF_PERIOD)["settling_lock"] == 1.0


def test_a_flag_held_too_few_cycles_is_no_lock():
    stop = 60 * REF_PERIOD
    rise = stop - (HELD_CYCLES - 3) * REF_PERIOD
    rows = events([10 * REF_PERIOD], steady(60), lock_rise=rise)
    figures = settling_run.settling_measure(waves(stop, 0.0, rise), rows, VDD, stop)
    assert figures["settling_lock"] == 0.0


def test_a_flag_that_falls_again_is_no_lock():
    stop = 60 * REF_PERIOD
    rise = 30 * REF_PERIOD
    rows = events([10 * REF_PERIOD], steady(60), lock_rise=rise)
    figures = settling_run.settling_measure(waves(stop, 0.0, rise, lock_fall=50 * REF_PERIOD), rows, VDD, stop)
    assert figures["settling_lock"] == 0.0
    assert figures["settling_lock_cycles"] == pytest.approx((stop - GRID - 10 * REF_PERIOD) / REF_PERIOD, abs=0.01)


def test_a_corner_that_never_locks_ends_at_the_cap_with_its_figures():
    spec = settling_run.run_spec(CODES)
    stop = (spec.cycles + 1) * REF_PERIOD
    closure = (SETUP_CYCLES + settling_run.CLOSURE_CYCLES) * REF_PERIOD
    rows = events([closure], steady(spec.cycles + 1, tap=6, fine=140))
    figures = settling_run.settling_measure(waves(stop, 700e-12), rows, VDD, stop)
    assert figures["settling_lock"] == 0.0
    assert figures["settling_lock_cycles"] == pytest.approx(settling_run.TRACK_CAP + 1, abs=0.01)
    assert figures["settling_final_error_ps"] == pytest.approx(700.0, abs=1.0)
    assert (figures["settling_final_tap"], figures["settling_final_fine"]) == (6, 140)


def test_a_flag_that_never_rises_runs_to_the_cap_and_fails():
    stop = 60 * REF_PERIOD
    rows = events([10 * REF_PERIOD], steady(60))
    figures = settling_run.settling_measure(waves(stop, 0.0), rows, VDD, stop)
    assert figures["settling_lock"] == 0.0
    assert math.isnan(figures["lock_rise_us"])


def test_a_run_cut_short_without_lock_fails():
    stop = 60 * REF_PERIOD
    rows = events([10 * REF_PERIOD], steady(60))
    with pytest.raises(ValueError, match="before its cap"):
        settling_run.settling_measure(waves(stop, 0.0), rows, VDD, 2 * stop)


def test_a_loop_that_never_closed_fails():
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    with pytest.raises(ValueError, match="never closed"):
        settling_run.settling_measure(waves(stop, 0.0, rise), events([], steady(60), rise), VDD, stop)


def test_no_divided_edge_fails():
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    data = waves(stop, 0.0, rise)
    data[:, 3] = 0.0
    with pytest.raises(ValueError, match="no divided edge"):
        settling_run.settling_measure(data, events([10 * REF_PERIOD], steady(60), rise), VDD, stop)


# codes in lock

@pytest.mark.parametrize("pattern, expected", [((100, 100, 100, 101), 100), ((101, 101, 101, 100), 101)])
def test_final_fine_is_the_mean_of_the_held_cycles(pattern, expected):
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    codes = [(7, 40)] * 50 + [(7, pattern[k % 4]) for k in range(10)]
    figures = settling_run.settling_measure(waves(stop, 0.0, rise), events([10 * REF_PERIOD], codes, rise),
                                            VDD, stop)
    assert figures["settling_final_fine"] == expected
    assert figures["settling_final_tap"] == 7


def test_final_tap_is_the_one_at_the_end():
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    codes = [(9, 200)] * 55 + [(10, 12)] * 5
    figures = settling_run.settling_measure(waves(stop, 0.0, rise), events([10 * REF_PERIOD], codes, rise),
                                            VDD, stop)
    assert figures["settling_final_tap"] == 10


def test_codes_read_every_line_with_its_weight():
    rows = events([], [(13, 0b10110101)])
    assert settling_run.codes_at(rows, 20e-9) == (13, 0b10110101)
    assert settling_run.codes_at(events([], [(0, 255)]), 20e-9) == (0, 255)


def test_codes_with_an_unknown_line_fail():
    rows = events([], [(3, 64)])
    rows[-1][1]["l_fb2"] = None
    with pytest.raises(ValueError, match="l_fb2"):
        settling_run.codes_at(rows, 20e-9)


def test_clock_ratio_counts_dco_periods_a_reference_cycle():
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    rows = events([10 * REF_PERIOD], steady(60), rise)
    assert settling_run.settling_measure(waves(stop, 0.0, rise), rows, VDD, stop)["settling_clk_out_ratio"] == 12
    slow = waves(stop, 0.0, rise, clock_period=REF_PERIOD / 6)
    assert settling_run.settling_measure(slow, rows, VDD, stop)["settling_clk_out_ratio"] == 6


def test_event_file_reads_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "events.txt"
    row = " ".join(["1s"] * len(EVENTS))
    path.write_text(f"Time {' '.join(EVENTS)}\n1.0e-08 {row}\n")
    rows = settling_run.read_events(path)
    assert rows[0][0] == 1e-8 and rows[0][1]["lock"] == 1
    path.write_text(f"1.0e-08 {' '.join(['1s'] * (len(EVENTS) - 2))}\n")
    with pytest.raises(SimulationError):
        settling_run.read_events(path)
    with pytest.raises(SimulationError):
        settling_run.read_events(tmp_path / "none.txt")


@pytest.mark.parametrize("change", [{"trim": None}, {"fine": 300}, {"tap": 2.5}, {"gain": 3}])
def test_garbled_codes_fail(change):
    with pytest.raises(ValueError):
        settling_run.run_spec({**CODES, **change})


# deck

def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".include {path}\n" for path in sorted(SPICE.glob("*.spice"))))
    return Corner("tt_027C_1v80", VDD, 27.0, header, cells, tmp_path)


def instantiated(text):
    """Subcircuits instantiated under the deck's top-level instances, through every level."""
    included = [Path(path) for path in re.findall(r"^\.include\s+(\S+)", text, re.M)]
    files = [path for path in included if path.suffix == ".spice" and path != KIT_CELLS]
    files += sorted(SPICE.glob("*.spice"))
    definitions = netlist._definitions([path.read_text() for path in files if path.exists()])
    top = [line.split() for line in text.splitlines() if line[:1] in ("x", "X")]
    found, pending = set(), [words[-1].lower() for words in top]
    while pending:
        name = pending.pop()
        if name in found or name not in definitions:
            continue
        found.add(name)
        pending += [[word for word in words[1:] if "=" not in word][-1] for words in definitions[name][1]]
    return found, [path.name for path in included]


def test_deck_holds_the_transistor_blocks_and_no_transistor_ring_or_divider(tmp_path):
    text, spec, t_stop = settling_run.deck(corner(tmp_path), fit.plan_parameters(), CODES, Q3)
    found, included = instantiated(text)
    assert {"rangecount_settling", "refbuf", "retime", "outbuf", "clock_tree_load", "tdc", "tdc_window",
            "tdc_frontend", "tdc_counter", "settling_clock_taps", "settling_div_output", "settling_tap_lines"} <= found
    assert not found & {"dco", "dco_cell", "dco_head", "dco_fine", "divider", "div_prescaler", "div_counter"}
    assert "dco.spice" not in included and "divider.spice" not in included
    assert re.search(r"^ndco en tap_count( ft\d_q){7}( fb\d_q){5} ring dco_law$", text, re.M)
    assert re.search(r"^aq3 \[div\] \[q3_a\] q3_dac$", text, re.M)
    assert f"t_rise={Q3 / 0.8:.3e} t_fall={Q3 / 0.8:.3e}" in text
    assert "method=trap" in text and "set num_threads=1" in text
    assert f"stop when v(lock) > {VDD / 2:.4g}" in text
    assert t_stop == pytest.approx((spec.cycles + 1) * REF_PERIOD)


def test_run_stops_at_the_track_cap(tmp_path):
    text, spec, t_stop = settling_run.deck(corner(tmp_path), fit.plan_parameters(), CODES, Q3)
    assert settling_run.TRACK_CAP == 70
    assert spec.cycles == SETUP_CYCLES + settling_run.CLOSURE_CYCLES + 70
    assert spec.stop_after_lock == HELD_CYCLES
    assert re.search(rf"^\.tran \S+ {t_stop:.4e} ", text, re.M)
    # the tt run locked 49 cycles after the closure, inside the cap with its held cycles
    assert 49 + HELD_CYCLES < settling_run.TRACK_CAP


def test_run_times_out_inside_the_loop_bench():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "rangecount.toml").read_text())
    minutes = next(bench["minutes"] for bench in config["bench"] if bench["name"] == "loop")
    # the inputs take up to 10 minutes before the run starts
    assert settling_run.TIMEOUT + 10 * 60 < minutes * 60


def test_a_run_that_times_out_fails_with_no_figures(tmp_path, monkeypatch):
    seen = {}

    def run(corner, name, text, timeout=None):
        seen["timeout"], seen["text"] = timeout, text
        raise SimulationError(f"{name}: ngspice passed its {timeout} s limit")

    osdi = tmp_path / "dco.osdi"
    osdi.write_text("")
    monkeypatch.setattr(settling_run, "run", run)
    monkeypatch.setattr(settling_run, "q3_edge", lambda corner: 91e-12)
    with pytest.raises(SimulationError, match="limit"):
        settling_run.settling_figures(corner(tmp_path), fit.plan_parameters(), CODES, tmp_path / "settling", osdi)
    assert seen["timeout"] == settling_run.TIMEOUT
    # the run drives q3 with the edge measured before it
    assert f"t_rise={91e-12 / 0.8:.3e} t_fall={91e-12 / 0.8:.3e}" in seen["text"]


def test_a_settling_run_without_a_measured_q3_edge_does_not_start(tmp_path, monkeypatch):
    def lost(corner):
        raise SimulationError("q3_edge: no whole falling edge after 4.963 ns")

    def run(*args, **options):
        raise AssertionError("the settling deck ran")

    osdi = tmp_path / "dco.osdi"
    osdi.write_text("")
    monkeypatch.setattr(settling_run, "run", run)
    monkeypatch.setattr(settling_run, "q3_edge", lost)
    with pytest.raises(SimulationError, match="q3_edge"):
        settling_run.settling_figures(corner(tmp_path), fit.plan_parameters(), CODES, tmp_path / "settling", osdi)


def test_deck_takes_each_unit_weight_of_the_fit(tmp_path):
    params = fit.plan_parameters()
    weights = dict(zip(fit.UNITS, (31e-12, 33e-12, 35e-12, 37e-12, 39e-12, 41e-12, 43e-12)))
    params.update({**weights, "tapfine2": -5e-5})
    text, _, _ = settling_run.deck(corner(tmp_path), params, CODES, Q3)
    model = next(line for line in text.splitlines() if line.startswith(".model dco_law"))
    for name, value in {**weights, "tapfine2": -5e-5}.items():
        assert f" {name}={value:.6e}" in model


def test_deck_writes_the_codes_and_the_phase_step(tmp_path):
    text, spec, _ = settling_run.deck(corner(tmp_path), fit.plan_parameters(), CODES, Q3)
    assert (spec.tap, spec.fine, spec.gain, spec.trim) == (4, 187, 120, 640)
    assert spec.phase_step_ns == 0.5 and spec.step_cycle > 8
    # eleven wdata lines hold the bytes; bit 2 of 187 (0b10111011) is low, bit 3 is high
    assert "vwdata0 wdata0 0" in text and "vwr wr 0" in text


def test_dco_on_cell_lines_takes_the_same_law_as_the_behavioural_loop():
    params = fit.plan_parameters("ss_125C_1v71")
    fine = [f"{name}_q" for name in model_deck.FINE]
    text = model_deck.dco_analog_part(params, "en", model_deck.THERMO, fine, "ring", 0.25)
    model = [line for line in model_deck.dco_part(params, 0.25).splitlines() if line.startswith(".model")]
    assert text.splitlines()[0] == model[0]
    with pytest.raises(ValueError):
        model_deck.dco_analog_part(params, "en", model_deck.THERMO[:-1], fine, "ring")


def test_top_instances_match_the_level_ports():
    top, lines = (line.split() for line in settling_run.top_instance())
    assert len(top) - 2 == len(netlist.settling_ports(TAPS)) <= netlist.MAX_PORTS
    assert len(lines) - 2 == len(netlist.tap_line_ports(TAPS)) <= netlist.MAX_PORTS
    assert top[-1] == "rangecount_settling" and lines[-1] == "settling_tap_lines"
    assert "q3_a" in top and "restart_a" in top and "ring" in top and "l_th0" not in top
    assert top[-3:-1] == ["vdd", "0"] and lines[-3:-1] == ["vdd", "0"]


# settling level

def test_settling_level_is_up_to_date():
    assert (LEVELS / "rangecount_settling.spice").read_text() == netlist.settling_top(TAPS)


def test_leaf_section_copies_the_lines_under_its_heading():
    text = "* leaf\n.subckt leaf a y vdd vss\n* stage\nXn y a vss vss nfet w=1 l=0.15\nXp y a vdd vdd pfet w=2 l=0.15\n\nXo z y vss vss nfet w=1 l=0.15\n"
    lines = netlist.leaf_section("leaf", "* stage", ["a", "y"], [], text)
    assert [line.split()[0] for line in lines] == ["Xn", "Xp"]


def test_leaf_section_missing_or_reaching_another_net_fails():
    text = "* stage\nXn y a vss vss nfet w=1 l=0.15\nXm y b vss vss nfet w=1 l=0.15\n"
    with pytest.raises(ValueError, match="no section"):
        netlist.leaf_section("leaf", "* other", ["a", "y"], [], text)
    with pytest.raises(ValueError, match="outside"):
        netlist.leaf_section("leaf", "* stage", ["a", "y"], [], text)
    with pytest.raises(ValueError, match="empty"):
        netlist.leaf_section("leaf", "* stage", ["a", "y"], [], "* stage\n\n")


def test_gate_loads_follow_the_ports_through_levels():
    cells = """
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
.ends inv
.subckt pair in out vdd vss
x1 in m vdd vss inv
x2 m out vdd vss inv
x3 in q vdd vss inv
.ends pair
"""
    one = (3 * 0.15 * netlist.GATE_OXIDE_FF + 3 * netlist.GATE_OVERLAP_FF) * 1e-15
    assert netlist.gate_loads("inv", [cells])["a"] == pytest.approx(one)
    loads = netlist.gate_loads("pair", [cells])
    assert loads["in"] == pytest.approx(2 * one)
    assert loads["out"] == 0.0
    with pytest.raises(KeyError):
        netlist.gate_loads("absent", [cells])


def test_left_out_lines_keep_the_ring_and_prescaler_gate_loads():
    text = netlist.settling_top(TAPS)
    unit = float(re.search(r"^cg_ft0_q ft0_q vss ([\d.]+)f$", text, re.M).group(1))
    lsb = float(re.search(r"^cg_fb0_q fb0_q vss ([\d.]+)f$", text, re.M).group(1))
    # every line meets the bank at one input inverter of 0.42 and 0.84 um
    width = 0.42 + 0.84
    inverter = width * 0.15 * netlist.GATE_OXIDE_FF + width * netlist.GATE_OVERLAP_FF
    assert unit == lsb == pytest.approx(inverter, abs=0.01)
    assert re.search(r"^cg_ckdiv ck_div vss [\d.]+f$", text, re.M)


def test_a_level_past_ngspice_port_limit_fails():
    with pytest.raises(ValueError, match="ports"):
        netlist.settling_top(taps=60)


# plot

def test_plot_writes_a_png(tmp_path):
    stop = 60 * REF_PERIOD
    rise = stop - 9 * REF_PERIOD
    figures = settling_run.settling_measure(waves(stop, 50e-12, rise), events([10 * REF_PERIOD], steady(60), rise),
                                            VDD, stop)
    settling_run.plot_settling(figures, tmp_path / "settling.png", "tt_027C_1v80")
    assert (tmp_path / "settling.png").stat().st_size > 1000


def test_replot_needs_a_finished_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        settling_run.replot(tmp_path, tmp_path / "plot.png", "tt_027C_1v80", 1.8)


# inputs

def test_inputs_come_from_the_loop_bench_with_its_deck_limit(tmp_path, monkeypatch):
    from rangecount import bench

    seen = {}

    def loop_inputs(corner, report, workdir, plots=None, slots=None):
        seen["slots"] = [slots.acquire(blocking=False) for _ in range(3)]
        return {"params": {"t_lsb": 3e-11}}, dict(CODES)

    monkeypatch.setattr(bench, "loop_inputs", loop_inputs)
    params, codes = settling_run.bench_inputs(corner(tmp_path), tmp_path, decks=2)
    assert params == {"t_lsb": 3e-11} and codes == CODES
    assert seen["slots"] == [True, True, False]


def test_inputs_without_codes_fail(tmp_path, monkeypatch):
    from rangecount import bench

    monkeypatch.setattr(bench, "loop_inputs", lambda *args, **options: None)
    with pytest.raises(SimulationError, match="no codes"):
        settling_run.bench_inputs(corner(tmp_path), tmp_path)
