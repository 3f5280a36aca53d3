"""Transistor runs of the loop bench, started from the codes of the model's cold start."""

import math

import numpy as np

from rangecount import measure
from rangecount.transistor_loop import REF_PERIOD, LoopRun, simulate

# a run ends once lock has held this many reference cycles
LOCK_HELD_CYCLES = 4
# reference cycles of reset, synchroniser and register writes; the restore is written in the last
SETUP_CYCLES = 8
# after the restore the logic solves its gains with the DCO off (about eight cycles), then
# restarts the divider and tracks; the reference phase step comes a few cycles into tracking
STEP_AFTER_SETUP = 14
# edges before this are the buffers settling at power-up, not clock edges
POWER_UP = REF_PERIOD / 2
# the closure run that sign-off makes: the lock run's first cycles, through the closure (about
# cycle 18) and the phase step (cycle 22). 30 cycles took 31 minutes of CPU alone and over 41
# beside the block benches, past the bench's 60 minutes, so sign-off stops at 24
CLOSURE_CYCLES = 24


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


def closure_run(corner, state, report, workdir):
    """The first CLOSURE_CYCLES of the lock run: restore, loop closure and early tracking.

    The whole lock run takes about 90 minutes of CPU at tt, more than CI can give it beside the
    other benches, so sign-off runs this part: it checks that the whole deck simulates, times its
    steps, and prints the phase error at the run's last reference edge.
    """
    spec = lock_run_spec(state, CLOSURE_CYCLES)
    spec.name, spec.stop_after_lock = "closure", 0
    report.note(f"transistor closure run: N = 12, tap {spec.tap}, fine {spec.fine}, gain {spec.gain}, "
                f"trim {spec.trim}, {spec.cycles} reference cycles")
    result = simulate(corner.with_workdir(workdir), spec)
    errors = run_errors(result["waves"], corner.vdd / 2)
    if not errors:
        raise ValueError("the closure run shows no divided edge near a reference edge")
    report.add("closure_cpu_s", result["cpu_s"])
    report.add("closure_timepoints", result["timepoints"])
    if result["timepoints"]:
        report.add("closure_step_ms", 1e3 * result["cpu_s"] / result["timepoints"])
    report.add("closure_last_error_ps", errors[-1][1] * 1e12)
    report.note("closure run phase errors (us, ps): "
                + ", ".join(f"{t * 1e6:.3f} {e * 1e12:.0f}" for t, e in errors))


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


def main(argv=None):
    """Plot the transient of a finished transistor run from the waves.txt in its folder."""
    import argparse
    from pathlib import Path

    from rangecount.transistor_loop import WAVE_COLUMNS

    parser = argparse.ArgumentParser(description="plot a transistor loop run from its waves")
    parser.add_argument("waves", help="waves.txt written by a lock or closure run")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--run", default="lock", help="run name for the title")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    waves = measure.read_wrdata(Path(args.waves), WAVE_COLUMNS)
    figures = lock_figures({"waves": waves, "cpu_s": math.nan, "timepoints": 0}, args.vdd, 12)
    plot_lock(figures, Path(args.png), args.corner, args.run)
    print(f"lock = {figures['lock']:g}, last phase error = {figures['errors'][-1][1] * 1e12:.0f} ps")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
