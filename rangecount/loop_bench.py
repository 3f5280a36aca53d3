"""Transistor runs of the loop bench: the held run that sign-off makes, and the whole lock run."""

import math
from pathlib import Path

import numpy as np

from rangecount import cosim, measure
from rangecount.tdc_bench import logic_level, signed_code
from rangecount.transistor_loop import CYCLE_PROBES, REF_PERIOD, LoopRun, simulate

# a run ends once lock has held this many reference cycles
LOCK_HELD_CYCLES = 4
# reference cycles of reset, synchroniser and register writes; the restore is written in the last
SETUP_CYCLES = 8
# after the restore the logic solves its gains and chooses their terms with the DCO off (about
# eleven cycles), then restarts the divider and tracks; the reference phase step comes a few
# cycles into tracking
STEP_AFTER_SETUP = 17
# edges before this are the buffers settling at power-up, not clock edges
POWER_UP = REF_PERIOD / 2


def lock_run_spec(state, cycles):
    run = state["calibrated"][12]
    return LoopRun(
        name="lock", n=12, tap=run.tap, fine=run.fine, gain=run.gain, cycles=cycles,
        phase_step_ns=0.5, step_cycle=SETUP_CYCLES + STEP_AFTER_SETUP,
        trim=int(round(state["tdc"]["tdc_trim_count"])),
        stop_after_lock=LOCK_HELD_CYCLES + 1,
    )


def edge_times(times, values, threshold, t_from=0.0):
    edges = measure.crossings(times, values, threshold, "rising")
    return edges[edges >= t_from]


def phase_errors(ref_edges, div_edges):
    """Divided edge minus the nearest reference edge, one value a reference edge."""
    errors = []
    for edge in ref_edges:
        if len(div_edges) == 0:
            break
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) < REF_PERIOD / 2:
            errors.append((edge, nearest - edge))
    return errors


def run_errors(waves, half):
    """Phase errors of a run's waves (columns of transistor_loop.WAVE_COLUMNS) after power-up."""
    times = waves[:, 0]
    return phase_errors(edge_times(times, waves[:, 3], half, POWER_UP),
                        edge_times(times, waves[:, 5], half, POWER_UP))


def lock_figures(result, vdd, n):
    """Lock flag, power, period jitter and spur of a lock run over its last locked cycles."""
    waves = result["waves"]
    times = waves[:, 0]
    clk, ref, div, lock, current = (waves[:, k] for k in (1, 3, 5, 7, 9))
    half = vdd / 2
    rise, high_to_end = measure.lock_detect(times, lock, half)
    figures = {"cpu_s": result["cpu_s"], "timepoints": result["timepoints"]}
    held = (times[-1] - rise) / REF_PERIOD if rise is not None else 0.0
    figures["lock"] = 1.0 if (rise is not None and high_to_end and held >= LOCK_HELD_CYCLES) else 0.0
    figures["lock_rise_us"] = rise * 1e6 if rise is not None else math.nan
    figures["lock_held_cycles"] = held
    errors = run_errors(waves, half)
    figures["errors"] = errors

    if figures["lock"]:
        # whole reference cycles in lock, counted back from the last reference edge
        ref_edges = edge_times(times, ref, half)
        t_stop = ref_edges[-1]
        t_start = ref_edges[-1 - LOCK_HELD_CYCLES]
        inside = (times >= t_start) & (times <= t_stop)
        energy = np.trapezoid(-current[inside] * vdd, times[inside])
        figures["power_mw"] = energy / (t_stop - t_start) * 1e3
        figures["period_jitter_pp_ps"] = measure.period_jitter_pp(
            times[inside], clk[inside], half, t_start) * 1e12
        figures["ref_spur_dbc"] = measure.ref_spur_dbc(times, clk, n / REF_PERIOD, 1 / REF_PERIOD, t_start)
    return figures


def plot_lock(figures, path, corner_name, run_name="lock"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors = figures["errors"]
    fig, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot([t * 1e6 for t, _ in errors], [e * 1e9 for _, e in errors], ".-", label="divided minus reference edge")
    if not math.isnan(figures["lock_rise_us"]):
        axis.axvline(figures["lock_rise_us"], color="tab:red", linestyle="--", label="lock flag rises")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error (ns)")
    axis.set_title(f"Transistor loop, {run_name} run, N = 12, {corner_name} (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="best", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def transistor_runs(corner, state, report, workdir, plots=None):
    # restore, gain solve, settling of the restart and the 0.5 ns step, 32 locked cycles, then
    # LOCK_HELD_CYCLES held
    cycles = SETUP_CYCLES + 74
    spec = lock_run_spec(state, cycles)
    report.note(f"transistor lock run: N = 12, tap {spec.tap}, fine {spec.fine}, gain {spec.gain}, "
                f"trim {spec.trim}, rho {spec.rho}, {cycles} reference cycles")
    result = simulate(corner.with_workdir(workdir), spec)
    figures = lock_figures(result, corner.vdd, spec.n)
    report.add("lock", figures["lock"])
    report.add("lock_held_cycles", figures["lock_held_cycles"])
    report.add("lock_cpu_s", figures["cpu_s"])
    report.add("lock_timepoints", figures["timepoints"])
    if figures["timepoints"]:
        report.add("lock_step_ms", 1e3 * figures["cpu_s"] / figures["timepoints"])
    if "power_mw" in figures:
        report.add("power_mw", figures["power_mw"])
    # jitter and spur belong to the separate jitter run at 200 steps a cycle; the lock run's
    # tail at 50 steps a cycle is only noted
    for name in ("period_jitter_pp_ps", "ref_spur_dbc"):
        if name in figures:
            report.note(f"lock run tail, 50 steps a DCO cycle: {name} {figures[name]:.4g}")
    if plots:
        from pathlib import Path
        Path(plots).mkdir(parents=True, exist_ok=True)
        plot_lock(figures, Path(plots) / "lock_transient.png", corner.name)
    return figures


# the held run, at N = 12 and started in lock in the slow gear
HELD_N = 12
STEPS_PER_DCO_CYCLE = 200
# The register writes and the gain solve run with the DCO off, where a step at the limit that the
# ring needs costs almost as much as with the ring running (half the time points of a run went
# there at 50 MHz). The reference therefore runs at 400 MHz, with 0.4 ns edges, until one period
# before the DCO starts. Nothing that it clocks then is timed: the DCO is off and the divider
# and TDC are held in restart.
SETUP_PERIOD = 2.5e-9
SETUP_RAMP = 0.5e-9
FIRST_PULSE = 5e-9
FAST_PULSES = 17
# TAP, FINE, GAIN, TRIM_LO and TRIM_HI are written on ref_in pulses 3 to 7 and CTRL on pulse 8,
# taken on the ref_clk edge at its fall. The restore, the gain division, the choice of the gain
# terms and the close step put the divider's last release on the ref_clk edge 14 cycles later
# (the restart also falls for one cycle as the DCO starts, two cycles before).
RESTORE_CYCLES = 14
CTRL_PULSE = 8
RELEASE_PULSE = CTRL_PULSE + RESTORE_CYCLES
# the filter uses readings from the second window after the release; that window is tracked
# cycle 1, and the first is printed as cycle 0
FIRST_TRACKED_WINDOW = 2
# The restart latency is known only once the first divided edge has come, at the end of cycle 0,
# so the run pauses there and the reference is moved by it from cycle 1 on. Cycle 0's reading is
# the one that the filter leaves out.
SHIFT_CYCLE = 1
PAUSE_AFTER = 8e-9
# the latency measured in the run and again from its waves must agree to this
SHIFT_TOLERANCE = 0.5e-12
# Quiet cycles 1 to 9 for jitter, spur and power, then the +1% step and ten cycles after it. The
# step's first reference edge comes 0.2 ns before the quiet window ends, but the DCO only answers
# it after the read half a cycle later.
QUIET_CYCLES = 9
STEP_CYCLE = SHIFT_CYCLE + QUIET_CYCLES
STEP_PCT = 1.0
LAST_CYCLE = STEP_CYCLE + 10
# a quiet window with fewer fine-code updates shows the ring at a constant code
QUIET_UPDATES = 2
# the reference must run at 50 MHz for at least this long before the DCO starts
SETTLED_REFERENCE = REF_PERIOD


def pulse_of_cycle(cycle):
    """ref_in pulse whose fall (a rising ref_clk edge) is the reference edge of a tracked cycle;
    the windows after the release are pulses RELEASE_PULSE + 1 on."""
    return RELEASE_PULSE + FIRST_TRACKED_WINDOW - 1 + cycle


def schedule(cycles, latency=0.0, phase_step=0.0, phase_cycle=None, frequency_pct=0.0, frequency_cycle=None,
             shift_cycle=0):
    """ref_in pulses (rise, fall) of a held run, through tracked cycle 'cycles'.

    refbuf inverts, so the falls are the reference edges. The pulses from cycle shift_cycle on
    are moved by the restart latency, a phase step moves those from its cycle on, and a
    frequency step shortens the periods from its cycle on.
    """
    last = pulse_of_cycle(cycles) + 2
    falls, fall = [], FIRST_PULSE + SETUP_PERIOD / 2
    shifted = pulse_of_cycle(shift_cycle)
    period = REF_PERIOD
    for pulse in range(last + 1):
        if pulse:
            if pulse < FAST_PULSES:
                gap = SETUP_PERIOD
            else:
                if frequency_cycle is not None and pulse >= pulse_of_cycle(frequency_cycle):
                    period = REF_PERIOD / (1 + frequency_pct / 100)
                gap = period
            fall += gap
            if pulse == shifted:
                fall += latency
            if phase_cycle is not None and pulse == pulse_of_cycle(phase_cycle):
                fall += phase_step
        if pulse < FAST_PULSES:
            falls.append((fall - SETUP_PERIOD / 2, fall, SETUP_RAMP))
        else:
            falls.append((fall - period / 2, fall))
    return falls


def run_spec(name, codes, trim, pulses, t_stop, control=None):
    return LoopRun(name=name, n=HELD_N, tap=int(codes["tap"]), fine=int(codes["fine"]), gain=int(codes["gain"]),
                   cycles=0, trim=int(round(trim)), ctrl=cosim.CTRL_RESTORE | cosim.CTRL_SLOW,
                   steps_per_dco_cycle=STEPS_PER_DCO_CYCLE, reference=pulses, t_stop=t_stop,
                   probes=CYCLE_PROBES, control=control)


def fine_code(thermometer, binary):
    """Fine code from the logic's outputs: 32 per thermometer line (ft0 first) and the binary bits."""
    thermometer, binary = [int(bit) for bit in thermometer], [int(bit) for bit in binary]
    if len(thermometer) != 7 or len(binary) != 5 or any(bit not in (0, 1) for bit in thermometer + binary):
        raise ValueError(f"fine outputs must be 7 and 5 bits, got {thermometer!r} {binary!r}")
    ones = sum(thermometer)
    if thermometer != [1] * ones + [0] * (7 - ones):
        raise ValueError(f"fine thermometer {thermometer!r} is not a thermometer code")
    return 32 * ones + sum(bit << j for j, bit in enumerate(binary))


def level_at(waves, name, time, vdd):
    return logic_level(float(np.interp(time, waves["time"], waves[name])), vdd)


def cycle_values(waves, vdd, t_lsb):
    """Per window after the divider's release: reference edge, true phase error at the TDC
    inputs, TDC read at the next falling ref_clk edge, DCO periods in the divided period ending
    in that window, and the fine code at the read. Window 1 is the first after the release."""
    times, half = waves["time"], vdd / 2
    releases = measure.crossings(times, waves["restart"], half, "falling")
    if releases.size == 0:
        raise ValueError("the divider restart is never released")
    release = releases[-1]
    ref_edges = measure.crossings(times, waves["ref"], half, "rising")
    before = ref_edges[ref_edges < release]
    if before.size == 0:
        raise ValueError("no reference edge before the release")
    windows = ref_edges[ref_edges > release]
    reads = measure.crossings(times, waves["l_ref"], half, "falling")
    div_edges = measure.crossings(times, waves["div"], half, "rising")
    ring_edges = measure.crossings(times, waves["ring"], half, "rising")
    div_after = div_edges[div_edges > release]

    cycles = []
    errors = measure.edge_errors(windows, div_after, REF_PERIOD) if windows.size else []
    for index, edge in enumerate(windows):
        later = reads[(reads > edge) & (reads < edge + REF_PERIOD)]
        if later.size == 0:
            break
        read = later[0]
        cnt = [level_at(waves, f"l_cnt{j}", read, vdd) for j in range(7)]
        ph = [level_at(waves, f"l_ph{j}", read, vdd) for j in range(7)]
        lead = level_at(waves, "l_lead", read, vdd)
        code = signed_code(cnt, ph, lead)
        fine = fine_code([level_at(waves, f"l_ft{j}", read, vdd) for j in range(7)],
                         [level_at(waves, f"l_fb{j}", read, vdd) for j in range(5)])
        cycles.append({"window": index + 1, "ref": float(edge), "error": float(errors[index]), "read": read,
                       "code": code, "lead": lead, "read_s": code * t_lsb,
                       "fine": fine, "periods": math.nan})

    # DCO periods of each divided period after the release, placed in the window it ends in
    if div_after.size >= 2:
        for end, count in zip(div_after[1:], measure.periods_counted(ring_edges, div_after)):
            for cycle in cycles:
                if abs(end - cycle["ref"]) < REF_PERIOD / 2:
                    cycle["periods"] = int(count)
    return {"release": float(release), "release_edge": float(before[-1]), "cycles": cycles,
            "div_edges": div_after, "ring_edges": ring_edges}


def check_start(waves, vdd, pulses):
    """The DCO must run from the release of rst_n through the restore, and the divider's release
    must fall on the ref_clk edge that the schedule expects.

    rst_n alone runs the DCO at its longest tap from its release until the sequencer first
    restarts the divider, where the restored codes take it over, so the enable rises once, on the
    fast reference, and stays high past that release.
    """
    times, half = waves["time"], vdd / 2
    starts = measure.crossings(times, waves["l_en"], half, "rising")
    stops = measure.crossings(times, waves["l_en"], half, "falling")
    slow_from = pulses[FAST_PULSES - 1][1]
    if starts.size != 1:
        raise ValueError(f"the DCO enable rose {starts.size} times, once expected")
    if starts[0] >= slow_from:
        raise ValueError(f"the DCO started at {starts[0] * 1e9:.2f} ns, after the fast reference had ended "
                         f"at {slow_from * 1e9:.2f} ns")
    releases = measure.crossings(times, waves["restart"], half, "falling")
    expected = pulses[RELEASE_PULSE][1]
    if releases.size == 0 or not expected < releases[-1] < expected + REF_PERIOD / 2:
        raise ValueError(f"the divider was not released on the ref_clk edge at {expected * 1e9:.2f} ns")
    if np.any(stops < releases[-1]):
        raise ValueError(f"the DCO stopped at {stops[0] * 1e9:.2f} ns, before the divider's release")
    return float(starts[0])


def run_figures(result, prefix):
    figures = {f"{prefix}_cpu_s": result["cpu_s"], f"{prefix}_timepoints": float(result["timepoints"])}
    if result["timepoints"]:
        figures[f"{prefix}_step_ms"] = 1e3 * result["cpu_s"] / result["timepoints"]
    return figures


def cycle_table(cycles, model_errors, first_tracked=FIRST_TRACKED_WINDOW):
    lines = ["| Cycle | Reference edge (ns) | Phase error (ps) | Model (ps) | TDC read (LSB, lead) | TDC read (ps) "
             "| DCO periods | Fine code |",
             "|---|---|---|---|---|---|---|---|"]
    for cycle, model in zip(cycles, model_errors):
        periods = "" if math.isnan(cycle["periods"]) else f"{cycle['periods']:d}"
        lines.append(f"| {cycle['window'] - first_tracked + 1} | {cycle['ref'] * 1e9:.3f} | {cycle['error'] * 1e12:+.1f} "
                     f"| {model * 1e12:+.1f} | {cycle['code']:+.1f}, {cycle['lead']} | {cycle['read_s'] * 1e12:+.0f} "
                     f"| {periods} | {cycle['fine']} |")
    return lines


def tracked(values, cycles):
    """Cycles 0 to 'cycles' of the tracking numbering; a cycle missing from the run fails."""
    rows = [cycle for cycle in values["cycles"] if 0 <= cycle["window"] - FIRST_TRACKED_WINDOW + 1 <= cycles]
    if len(rows) != cycles + 1:
        raise ValueError(f"the run shows {len(rows)} of the {cycles + 1} tracked cycles 0 to {cycles}")
    return rows


def shift_control(pulses, t_pause, vdd):
    """Control lines of the held run: pause after cycle 0's divided edge, take the restart latency
    as measure.restart_latency does, move every ref_in point from cycle SHIFT_CYCLE's pulse on by
    it, and resume.

    The ring edges between the release's reference edge and the first divided edge number N to
    N + 2 for a latency under one DCO period; the mean period is taken over all of them.
    """
    first_point = 2 * (1 + 4 * pulse_of_cycle(SHIFT_CYCLE))
    lines = [f"stop when time > {t_pause:.6e}", "run", *ring_lines(pulses, vdd)]
    lines += [
        f"let latency_shift = shift_div - shift_edge - {HELD_N} * (ring_last - ring_1) / (ring_count - 1)",
        "echo held_shift_s = $&latency_shift",
        "echo held_shift_ring_edges = $&ring_count",
        # every time of the PWL from the shifted pulse on; values sit at the odd places
        "let pwl_points = @vref[pwl]",
        "let pwl_index = vector(length(pwl_points))",
        f"let pwl_points = pwl_points + latency_shift * (pwl_index ge {first_point}) * ((pwl_index % 2) eq 0)",
        "alter @vref[pwl] = pwl_points",
        "delete all",
        "resume",
    ]
    return lines


def ring_lines(pulses, vdd):
    """Control lines that measure the release's reference edge (shift_edge), the first divided edge
    after it (shift_div) and the ring edges between them (ring_1 to ring_last, ring_count)."""
    half = f"{vdd / 2:.4g}"
    lines = [
        f"meas tran shift_edge when v(xtop.ref)={half} rise=1 td={pulses[RELEASE_PULSE][1]:.6e}",
        f"meas tran shift_div when v(xtop.div)={half} rise=1 td=$&shift_edge",
        f"meas tran ring_1 when v(xtop.ck_div)={half} rise=1 td=$&shift_edge",
        "let ring_last = ring_1",
        "let ring_count = 1",
    ]
    for count in range(HELD_N, HELD_N + 3):
        lines += [
            f"meas tran ring_{count} when v(xtop.ck_div)={half} rise={count} td=$&shift_edge",
            f"if ring_{count} le shift_div",
            f"  let ring_last = ring_{count}",
            f"  let ring_count = {count}",
            "end",
        ]
    return lines


def restore_control(pulses, vdd):
    """Control lines of the restore run: to its stop after cycle 0's divided edge, then the mean
    ring period at the restored code."""
    return ["run", *ring_lines(pulses, vdd), "let restore_period = (ring_last - ring_1) / (ring_count - 1)",
            "echo held_restore_period_s = $&restore_period"]


def law_step(params, tap, code, span=4):
    """The law's mean period step a code over span codes on each side of code at tap."""
    from model.fit import period_law

    low, high = max(code - span, 0), min(code + span, 255)
    step = float((period_law(params, tap, high) - period_law(params, tap, low)) / (high - low))
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"the law's fine step at tap {tap}, code {code} is {step!r}, not a positive period")
    return step


def restored_fine(fine, period, target, step):
    """The fine code that moves a ring of the given period at code fine to the target period."""
    values = (fine, period, target, step)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"the restore needs finite numbers, got {values!r}")
    if not (0 <= fine <= 255 and period > 0 and target > 0 and step > 0):
        raise ValueError(f"fine code {fine}, period {period}, target {target} or step {step} out of range")
    moved = int(round(fine + (target - period) / step))
    if not 0 <= moved <= 255:
        raise ValueError(f"the ring at code {fine} ({period * 1e12:.2f} ps) needs code {moved} for "
                         f"{target * 1e12:.2f} ps, outside the fine range")
    return moved


def restore_run(corner, codes, trim, pulses, t_pause, workdir):
    """The held deck run to cycle 0's divided edge: the ring period at the model's fine code as this
    deck integrates it, and the fine code that puts it at N periods a reference period."""
    spec = run_spec("restore", codes, trim, pulses, t_pause, restore_control(pulses, corner.vdd))
    result = simulate(corner.with_workdir(workdir), spec, timeout=3600)
    period = result["measures"].get("held_restore_period_s")
    if period is None or not math.isfinite(period):
        raise ValueError("the restore run printed no ring period")
    return period, result


def held_run(corner, state, codes, workdir, note=print):
    """The held run on transistors alone from restored codes in the slow gear: the latency shift
    made in the run, QUIET_CYCLES quiet cycles, then a +1% reference step at STEP_CYCLE that is
    compared with the model's same run."""
    workdir = Path(workdir)
    vdd = corner.vdd
    trim = float(state["tdc"]["tdc_trim_count"])
    figures = {}
    model_errors, model_latency = model_step(state["params"], codes, workdir / "model")
    figures["step_model_shift_ps"] = model_latency * 1e12

    pulses = schedule(LAST_CYCLE, frequency_pct=STEP_PCT, frequency_cycle=STEP_CYCLE)
    t_pause = pulses[pulse_of_cycle(0)][1] + PAUSE_AFTER
    # the shift can move the last read by a few ns
    t_stop = pulses[pulse_of_cycle(LAST_CYCLE)][1] + REF_PERIOD / 2 + 5e-9
    # The model's law comes from DCO decks at a 10 ps step, whose periods at ff read about 0.2%
    # longer than this deck's, five codes; restored at the model's code the run began with a
    # standing phase error of -240 ps. The deck's own ring period at that code moves it first.
    period, restore = restore_run(corner, codes, trim, pulses, t_pause, workdir)
    step = law_step(state["params"], codes["tap"], int(codes["fine"]))
    fine = restored_fine(int(codes["fine"]), period, REF_PERIOD / HELD_N, step)
    figures.update(run_figures(restore, "restore"))
    figures["held_restore_period_ps"] = period * 1e12
    figures["held_restore_fine"] = float(fine)
    note(f"restore run: the ring at tap {codes['tap']}, fine {codes['fine']} runs at {period * 1e12:.2f} ps "
         f"against {REF_PERIOD / HELD_N * 1e12:.2f} ps, {step * 1e12:.3f} ps a code by the law, so the held "
         f"run restores fine {fine}")
    spec = run_spec("held", {**codes, "fine": fine}, trim, pulses, t_stop, shift_control(pulses, t_pause, vdd))
    note(f"held run: N = {HELD_N}, tap {spec.tap}, fine {spec.fine}, gain {spec.gain}, trim {spec.trim}, "
         f"slow gear, paused at {t_pause * 1e9:.1f} ns to shift the reference by the restart latency from "
         f"cycle {SHIFT_CYCLE}, quiet cycles {SHIFT_CYCLE} to {STEP_CYCLE - 1}, {STEP_PCT:+g}% reference step "
         f"at cycle {STEP_CYCLE}, {LAST_CYCLE} cycles, {STEPS_PER_DCO_CYCLE} steps a DCO cycle")
    result = simulate(corner.with_workdir(workdir), spec, timeout=10800)
    figures.update(run_figures(result, "held"))
    shift = result["measures"].get("held_shift_s")
    if shift is None or not math.isfinite(shift):
        raise ValueError("the held run printed no latency shift")
    waves = result["waves"]
    check_start(waves, vdd, pulses)
    values = cycle_values(waves, vdd, REF_PERIOD / trim)
    rows = tracked(values, LAST_CYCLE)

    # the same latency from the waves, and the reference moved by it
    latency = measure.restart_latency(values["release_edge"], values["ring_edges"], values["div_edges"], HELD_N)
    figures["held_shift_ps"] = shift * 1e12
    figures["held_latency_ps"] = latency * 1e12
    if abs(latency - shift) > SHIFT_TOLERANCE:
        raise ValueError(f"the run shifted the reference by {shift * 1e12:.2f} ps, but its waves give a restart "
                         f"latency of {latency * 1e12:.2f} ps")
    moved = rows[SHIFT_CYCLE]["ref"] - rows[SHIFT_CYCLE - 1]["ref"] - REF_PERIOD
    figures["held_moved_ps"] = moved * 1e12
    if abs(moved - shift) > 10e-12:
        raise ValueError(f"the reference edge of cycle {SHIFT_CYCLE} moved by {moved * 1e12:.1f} ps, "
                         f"not by the shift of {shift * 1e12:.1f} ps")

    table = cycle_table(rows, model_errors)
    for line in table:
        note(line)
    _write_table(result["folder"], table)

    errors = [row["error"] for row in rows]
    fine = [row["fine"] for row in rows]
    figures["held_count_errors"] = float(sum(1 for row in rows[1:] if row["periods"] != HELD_N))
    figures["held_sign_errors"] = float(measure.sign_errors(errors, fine, STEP_CYCLE))
    figures["held_shifted_error_ps"] = errors[SHIFT_CYCLE] * 1e12

    # quiet cycles from the reference edge of the first shifted cycle
    figures["held_quiet_updates"] = float(measure.code_changes(fine[SHIFT_CYCLE:STEP_CYCLE]))
    if figures["held_quiet_updates"] < QUIET_UPDATES:
        note(f"the quiet cycles hold {figures['held_quiet_updates']:.0f} fine-code updates, fewer than "
             f"{QUIET_UPDATES}, so their period jitter is mostly the ring at a constant code")
    t_start = rows[SHIFT_CYCLE]["ref"]
    figures.update(quiet_figures(waves, vdd, t_start, QUIET_CYCLES))
    figures["held_steps_per_dco_cycle"] = steps_per_cycle(waves["time"], values["ring_edges"], t_start,
                                                          rows[-1]["ref"])

    # a missing cycle leaves the comparison out, so its row reads as not measured, while the
    # counts above still judge the lock
    try:
        figures["model_error_pct"] = measure.worst_difference_pct(errors, model_errors, STEP_CYCLE)
    except ValueError as error:
        note(f"model_error_pct not formed: {error}")
    else:
        figures["step_peak_ps"] = float(np.max(np.abs(errors[STEP_CYCLE:]))) * 1e12
        figures["step_model_peak_ps"] = float(np.max(np.abs(model_errors[STEP_CYCLE:]))) * 1e12
    return figures


def quiet_figures(waves, vdd, t_start, cycles):
    """Period jitter, reference spur and supply power over whole reference cycles from t_start."""
    times = waves["time"]
    t_end = t_start + cycles * REF_PERIOD
    if times[-1] < t_end:
        raise ValueError("the run ends inside the quiet cycles")
    stop = int(np.searchsorted(times, t_end)) + 1
    inside = (times >= t_start) & (times <= t_end)
    clock = waves["clk_out"]
    energy = np.trapezoid(-waves["i_vdd"][inside] * vdd, times[inside])
    return {
        "period_jitter_pp_ps": measure.period_jitter_pp(times[:stop], clock[:stop], vdd / 2, t_start) * 1e12,
        "ref_spur_dbc": measure.edge_spur_dbc(times, clock, vdd / 2, 1 / REF_PERIOD, t_start, cycles),
        "power_mw": energy / (times[inside][-1] - times[inside][0]) * 1e3,
    }


def steps_per_cycle(times, ring_edges, t_start, t_end):
    ring = ring_edges[(ring_edges >= t_start) & (ring_edges <= t_end)]
    if ring.size < 2:
        raise ValueError("no whole DCO cycle to count time steps in")
    points = np.sum((times > ring[0]) & (times <= ring[-1]))
    return float(points / (ring.size - 1))


def _write_table(folder, table):
    Path(folder, "cycles.md").write_text("\n".join(table) + "\n")


# the model's step run: reference edges from 10 ns, reset released at 100 ns between two of them,
# writes from the fourth edge after it; its ref_clk is not inverted, so the rising edges are the
# reference edges
MODEL_FIRST = 10e-9
MODEL_CTRL_EDGE = 13
MODEL_RELEASE_EDGE = MODEL_CTRL_EDGE + RESTORE_CYCLES


def model_edge_of_cycle(cycle):
    return MODEL_RELEASE_EDGE + FIRST_TRACKED_WINDOW - 1 + cycle


def model_schedule(cycles, latency=0.0, frequency_pct=0.0, frequency_cycle=None, shift_cycle=SHIFT_CYCLE):
    edges, edge, period = [], MODEL_FIRST, REF_PERIOD
    for index in range(model_edge_of_cycle(cycles) + 3):
        if index:
            if frequency_cycle is not None and index >= model_edge_of_cycle(frequency_cycle):
                period = REF_PERIOD / (1 + frequency_pct / 100)
            edge += period
            if index == model_edge_of_cycle(shift_cycle):
                edge += latency
        edges.append(edge)
    return edges


def model_cycles(params, codes, cycles, workdir, name, latency=0.0, frequency_pct=0.0, frequency_cycle=None):
    """The behavioural loop from the same restore in the slow gear: the reference edge of each window
    after the release and the divided edges after it."""
    from model import deck as model_deck
    from model import records
    from model import run as model_run

    edges = model_schedule(cycles, latency, frequency_pct, frequency_cycle)
    trim = int(round(REF_PERIOD / params["t_lsb"]))
    values = [(cosim.REG_TAP, int(codes["tap"])), (cosim.REG_FINE, int(codes["fine"])),
              (cosim.REG_GAIN, int(codes["gain"])), (cosim.REG_TRIM_LOW, trim & 0xFF),
              (cosim.REG_TRIM_HIGH, trim >> 8), (cosim.REG_CTRL, cosim.CTRL_RESTORE | cosim.CTRL_SLOW)]
    first = MODEL_CTRL_EDGE - len(values) + 1
    writes = [(edges[first + k], address, data) for k, (address, data) in enumerate(values)]
    stop = edges[model_edge_of_cycle(cycles)] + 5e-9
    stimulus = model_deck.Stimulus(n=HELD_N, rising=edges, period=REF_PERIOD, release=model_run.RELEASE,
                                   stop=stop, writes=writes)
    folder = Path(workdir) / name
    text = model_deck.loop_deck(params, stimulus, folder)
    model_run.checked_run(workdir, name, text, stop)
    seen, flags, _, ref_edges = model_run.read_loop(folder, stimulus)
    releases = records.falling(flags, "restart")
    if not releases:
        raise ValueError(f"{name}: the divider restart is never released")
    release = releases[-1]
    expected = edges[MODEL_RELEASE_EDGE]
    if not expected <= release < expected + REF_PERIOD / 2:
        raise ValueError(f"{name}: the release came at {release * 1e9:.2f} ns, not on the edge at {expected * 1e9:.2f} ns")
    ref_edges = np.array(ref_edges)
    div_edges = np.array([edge for edge in records.rising(seen, "div") if edge > release])
    return ref_edges[ref_edges <= release][-1], ref_edges[ref_edges > release], div_edges


def model_step(params, codes, workdir):
    """Phase error of the model in tracked cycles 0 to LAST_CYCLE on the held run's schedule, and
    the restart latency that shifted its reference."""
    # windows 1 and 2: the first divided edge and the divided period after it
    release_edge, _, div_edges = model_cycles(params, codes, 1, workdir, "model_latency")
    if div_edges.size < 2:
        raise ValueError("the model shows fewer than two divided edges after the release")
    latency = float(div_edges[0] - release_edge - (div_edges[1] - div_edges[0]))
    _, windows, div_edges = model_cycles(params, codes, LAST_CYCLE, workdir, "model_step", latency,
                                         STEP_PCT, STEP_CYCLE)
    if windows.size < LAST_CYCLE + 1:
        raise ValueError(f"the model's step run shows {windows.size} windows, {LAST_CYCLE + 1} needed")
    return measure.edge_errors(windows[:LAST_CYCLE + 1], div_edges, REF_PERIOD), latency


def transistor_lock(settled, count_errors, sign_errors):
    """loop.lock: the settling run held lock to its end, and the held run counted N DCO periods in
    every divided period and kept the code on the correcting side after its frequency step."""
    if not isinstance(settled, (bool, np.bool_)) and settled not in (0, 1):
        raise ValueError(f"settling result must be true or false, got {settled!r}")
    for name, value in (("count errors", count_errors), ("sign errors", sign_errors)):
        if value is None or not np.isfinite(value) or value < 0 or int(value) != value:
            raise ValueError(f"held run {name} must be a whole number of zero or more, got {value!r}")
    return 1.0 if (settled and count_errors == 0 and sign_errors == 0) else 0.0


def held_at_corner(name):
    """Loop inputs and the held run at one development corner, without the settling run."""
    from rangecount.bench import Report, loop_inputs
    from rangecount.spice import Corner

    corner = Corner.from_environment(name)
    workdir = Path(corner.workdir) / "loop"
    report = Report()
    inputs = loop_inputs(corner, report, workdir)
    if inputs is not None:
        state, codes = inputs
        lines = []
        figures = report.attempt("held run", held_run, corner, state, codes, workdir, lines.append)
        for line in lines:
            report.note(line)
        for figure, value in (figures or {}).items():
            report.add(figure, value)
    for failure in report.failures:
        print(f"# failure: {failure}")
    return 1 if report.failures or inputs is None else 0


def main(argv=None):
    """Plot the transient of a finished transistor run from the waves.txt in its folder, or with
    --held make the held run at a corner."""
    import argparse

    from rangecount.transistor_loop import WAVE_COLUMNS

    parser = argparse.ArgumentParser(description="plot a transistor loop run from its waves, or make the held run")
    parser.add_argument("waves", nargs="?", help="waves.txt written by a lock or closure run")
    parser.add_argument("png", nargs="?")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--held", action="store_true",
                        help="the loop inputs and the held run at --corner, without the settling run")
    parser.add_argument("--run", default="lock", help="run name for the title")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    if args.held:
        return held_at_corner(args.corner)
    if not (args.waves and args.png):
        parser.error("waves and png are needed to plot")
    waves = measure.read_wrdata(Path(args.waves), WAVE_COLUMNS)
    figures = lock_figures({"waves": waves, "cpu_s": math.nan, "timepoints": 0}, args.vdd, 12)
    plot_lock(figures, Path(args.png), args.corner, args.run)
    print(f"lock = {figures['lock']:g}, last phase error = {figures['errors'][-1][1] * 1e12:.0f} ps")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
