"""Benches blocks and loop at one corner.

blocks: every leaf on transistors, the behavioural model fitted to them, its cold starts,
loop dynamics from the gains that the logic calibrates, and the model's reference steps.
loop: the benches and the model again as far as the codes need, then the settling and held runs
of the loop on transistors, started from the model's codes. At tt the fit is also held against
the logic bench's committed parameters.
Each figure is printed as 'name = number'; a simulation that fails makes the command exit 1.
"""

import argparse
import json
import math
import sys
import threading
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from model import fit as model_fit
from model import loop as model_loop
from model import run as model_run
from rangecount import dco_bench
from rangecount.dco_bench import dco_figures
from rangecount.div_bench import div_figures
from rangecount.io_bench import io_figures
from rangecount.spice import Corner, SimulationError
from rangecount.tdc_bench import model_inputs as tdc_model_inputs
from rangecount.tdc_bench import tdc_figures, tdc_trim_figures

RATIOS = range(6, 13)
# corners whose loop bench makes the transistor runs in sign-off
TRANSISTOR_CORNERS = ("tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
# the corner of the logic bench's committed parameters
COMMITTED_CORNER = "tt_027C_1v80"


class Report:
    """Figures in print order; failures are kept and make the command fail at the end."""

    def __init__(self):
        self.figures = {}
        self.failures = []

    def add(self, name, value):
        self.figures[name] = float(value)
        print(f"{name} = {float(value):.6g}", flush=True)

    def note(self, text):
        print(f"# {text}", flush=True)

    def attempt(self, label, function, *args, required=False):
        """A simulation that fails fails the bench; a figure that cannot be formed is left out,
        so its row reads as not measured. With required, any error fails the bench."""
        try:
            return function(*args)
        except SimulationError as error:
            self.failures.append(f"{label}: {error}")
            self.note(f"{label} FAILED: {error}")
            traceback.print_exc(file=sys.stderr)
        except Exception as error:
            if required:
                self.failures.append(f"{label}: {error}")
                self.note(f"{label} FAILED: {error}")
            else:
                self.note(f"{label} gave no figures: {error}")
            traceback.print_exc(file=sys.stderr)
        return None


def block_benches(corner, report):
    # one at a time: at sign-off every corner's benches run side by side on the same cores
    results = {}
    for name, function in (("dco", dco_figures), ("tdc", tdc_figures), ("io", io_figures)):
        results[name] = report.attempt(name, function, corner)
        for figure, value in (results[name] or {}).items():
            if figure == "long_window_reads":
                report.note("TDC long windows (ns, read): " + ", ".join(
                    f"{delay * 1e9:+.2f} {label}" for delay, label in value))
            elif figure != "table":
                report.add(figure, value)
    dco, tdc = results["dco"], results["tdc"]
    div = None
    if dco:
        div = report.attempt("divider", div_figures, corner, dco["dco_f_max_mhz"])
        for name, value in (div or {}).items():
            report.add(name, value)
    return dco, tdc, div


def fitted_parameters(corner, dco, tdc, div):
    # the table and the sweep runs both measure some points; the fit takes their mean
    points = {}
    for tap, code, period in dco["table"]:
        points.setdefault((int(tap), int(code)), []).append(period * 1e-12)
    table = [(tap, code, sum(values) / len(values)) for (tap, code), values in sorted(points.items())]

    # the law is fitted on the taps in use, found from the table's own band edges
    from rangecount.dco_bench import taps_in_use

    periods = {(tap, code): period for tap, code, period in table}
    banded = [tap for tap, code, _ in table if code == 0 and (tap, model_fit.CODES - 1) in periods]
    try:
        first, last = taps_in_use([periods[(tap, 0)] * 1e12 for tap in banded],
                                  [periods[(tap, model_fit.CODES - 1)] * 1e12 for tap in banded])
    except SimulationError as error:
        raise model_fit.FitError(f"DCO table: {error}") from error

    delays = {"delay": div["div_delay_ps"] * 1e-12, "retime_delay": div["retime_clock_to_q_ps"] * 1e-12}
    params = model_fit.fit(table, {"t_lsb": tdc["tdc_lsb_ps"] * 1e-12}, delays, (banded[first], banded[last]))
    params["fit_first_tap"], params["fit_last_tap"] = float(banded[first]), float(banded[last])
    params["vdd"] = corner.vdd
    return params


def k_true(params, n, tap, code):
    """Phase step per fine code per reference cycle, in LSB, of the fitted DCO at a setting."""
    code = min(max(code, 1), 254)
    step = (model_fit.period_law(params, tap, code + 1) - model_fit.period_law(params, tap, code - 1)) / 2
    return n * float(step) / params["t_lsb"]


def _period_step(params, tap, low, high):
    return float(model_fit.period_law(params, tap, high) - model_fit.period_law(params, tap, low)) / (high - low)


def visited_k(params, n, tap, codes):
    """K over the fine-code changes of a locked run, in LSB per code per reference cycle.

    Each change between successive reference cycles contributes the period step per code of
    the fitted law across it, so a loop that dithers across a carry sees that carry's step. A
    code that never moves gives the mean of the two steps around it.
    """
    codes = [int(code) for code in codes]
    if not codes:
        raise ValueError("no locked fine codes to weight K by")
    if any(not 0 <= code <= 255 for code in codes):
        raise ValueError(f"fine code outside 0 to 255 in {codes}")
    steps = []
    for before, after in zip(codes, codes[1:]):
        if before != after:
            low, high = sorted((before, after))
            steps.append(_period_step(params, tap, low, high))
    if not steps:
        low, high = max(codes[-1] - 1, 0), min(codes[-1] + 1, 255)
        steps.append(_period_step(params, tap, low, high))
    return n * float(np.mean(steps)) / params["t_lsb"]


def model_cold_starts(corner, params, report, workdir):
    cold = model_run.lock_time_worst(params, corner.name, workdir / "cold", ratios=(6, 12), phases=8,
                                     processes=3)
    for item in cold["runs"]:
        report.note("model " + item.describe())
    if math.isfinite(cold["lock_time"]):
        report.add("lock_time_us", cold["lock_time"] * 1e6)
    else:
        # no lock within the run: the run length is a lower bound, and fails the row
        report.note(f"{len(cold['failures'])} cold starts did not lock; lock_time_us is the run length")
        report.add("lock_time_us", (model_run.COLD_STOP + model_run.RELEASE) * 1e6)
    report.add("model_cold_failures", len(cold["failures"]))
    return {run.n: run for run in cold["runs"] if run.locked and run.start_phase_ns == 0}


def model_dynamics(corner, params, calibrated, report, workdir):
    """Bandwidth and peaking from the gains the logic calibrates at every N from 6 to 12."""
    for n in RATIOS:
        if n not in calibrated:
            run = model_run.cold_start(params, corner.name, n, 0.0, workdir / "ratios")
            report.note("model " + run.describe())
            if run.locked:
                calibrated[n] = run
    missing = [n for n in RATIOS if n not in calibrated]
    if missing:
        raise RuntimeError(f"no calibration at N = {missing}")
    measured = []
    for n in RATIOS:
        run = calibrated[n]
        measured.append((n, run.gain / 256, visited_k(params, n, run.tap, run.lock_codes)))
        report.note(f"N={n}: GAIN {run.gain} measured K {run.gain / 256:.4f}, K over the locked codes "
                    f"{measured[-1][2]:.4f} (codes {min(run.lock_codes)} to {max(run.lock_codes)}), "
                    f"K at the final code {k_true(params, n, run.tap, run.fine):.4f}")
    dynamics = model_loop.worst_dynamics(measured, terms=True)
    report.add("bandwidth_min_mhz", dynamics["bandwidth_min_mhz"])
    report.add("bandwidth_max_mhz", dynamics["bandwidth_max_mhz"])
    report.add("peaking_db", dynamics["peaking_max_db"])


def ring_noise_budget(corner, params, calibrated, tdc, report):
    """Ring phase noise at the lock code of N = 12 and rj_ps from the linear budget.

    rj_ps is an estimate from simulated sensitivities and device noise: the ring's L(f) from
    its ISF and .noise, the TDC's mid-riser LSB, the fine code's shaped error at the fitted
    step of the lock code, and the reference buffer and divider at the ring's own jitter per
    unit of delay, through the z-domain loop at the gains the logic calibrated.
    """
    from rangecount.ring_noise import ring_noise_figures

    run = calibrated[12]
    period = float(model_fit.period_law(params, run.tap, run.fine))
    figures = ring_noise_figures(corner, run.tap, run.fine, period)
    report.note(f"ring noise at the model's lock at N = 12: tap {run.tap}, fine code {run.fine}, period "
                f"{figures['period_ps']:.1f} ps on transistors ({period * 1e12:.1f} ps by the fitted law), "
                f"{figures['kicks']} kicks, {figures['ring_noise_cpu_s']:.0f} s of CPU")
    for name in ("ring_pn_1mhz_dbc", "ring_flicker_corner_khz", "dco_power_mw"):
        report.add(name, figures[name])
    report.note("ring L(f) (Hz, dBc/Hz): " + ", ".join(f"{f:.3g} {level:.1f}" for f, level in figures["table"]))
    report.note("ring ISF amplitudes at the rising and falling slew (rad/fC), lead (share of the 20 to 80% "
                "time) and fit residual: "
                + ", ".join(f"{kind} {rise * 1e-15:.3g} {fall * 1e-15:.3g} {figures['isf_lead'][kind]:.2f} "
                            f"({figures['fit_residual'][kind]:.0%})" for kind, (rise, fall) in figures["isf"].items()))
    report.note(f"ring ISF at twice the kick charge moves by at most {max(figures['linearity'].values()):.1%} "
                f"of the kind's largest h ({figures['doubled_phase_mismatch_ps']:.2f} ps apart in phase at most); "
                f"edge fit residual {figures['edge_residual_ps']:.4f} ps; flicker "
                f"exponent {figures['flicker_exponent']:.3f}; devices read hold {figures['captured']:.1%} "
                "of each node's noise")
    report.note("ring L at 1 MHz by device group (dBc/Hz): " + ", ".join(
        f"{group} {level:.1f}" for group, level in figures["groups_1mhz_dbc"].items()))

    from model import noise as model_noise

    frequency, level = zip(*figures["table"])
    ring = model_noise.tabulated_ring(frequency, level)
    step = (model_fit.period_law(params, run.tap, min(run.fine + 1, 255))
            - model_fit.period_law(params, run.tap, max(run.fine - 1, 0)))
    dt_fine_ps = float(step) / (min(run.fine + 1, 255) - max(run.fine - 1, 0)) * 1e12
    for name in ("refbuf_delay_ns", "div_delay_ps", "tdc_lsb_ps"):
        if name not in report.figures:
            raise RuntimeError(f"no {name} for the jitter budget")
    delay = report.figures["refbuf_delay_ns"] * 1e-9 + report.figures["div_delay_ps"] * 1e-12
    refdiv_ps = model_noise.delay_jitter_ps(figures["ring_white_1mhz_dbc"], 1e6, delay)
    budget = model_noise.rj_budget(tdc["tdc_lsb_ps"], ring, run.gain, 12, dt_fine_ps, refdiv_ps)
    report.note(f"rj budget: GAIN {run.gain} (K {run.gain / 256:.4f}), LSB {tdc['tdc_lsb_ps']:.2f} ps, fine step "
                f"{dt_fine_ps:.3f} ps at code {run.fine}, reference buffer and divider {refdiv_ps:.3f} ps a "
                f"reference edge over {delay * 1e12:.0f} ps of delay")
    report.add("rj_ps", budget["rj_ps"])
    for name in ("tdc", "ring", "fine", "refdiv"):
        report.add(f"rj_{name}_ps", budget[f"{name}_ps"])
    return budget


def model_steps(corner, params, calibrated, report, workdir):
    """Reference steps of +1% and -1% at N = 6 and 12: the loop must keep tracking."""
    failures = 0
    for n in (6, 12):
        run = calibrated[n]
        for step in (1.0, -1.0):
            response = model_run.restore_step(params, n, {"tap": run.tap, "fine": run.fine, "gain": run.gain},
                                              step, workdir / "steps")
            peak = max(abs(error) for cycle, error in zip(response.cycles, response.errors) if cycle >= 0)
            report.note(f"model N={n} step {step:+g}%: tracking {response.tracking}, peak {peak * 1e9:.3f} ns")
            failures += 0 if response.tracking and response.locked_before else 1
    report.add("model_step_failures", failures)


def fit_model(corner, dco, tdc, div, report, plots=None):
    """The tuning-curve plot and the model fitted to the block benches, or None with a note."""
    if plots and dco:
        from rangecount.plots import tuning_curves
        tuning_curves(dco["table"], Path(plots) / "tuning_curves.png", corner.name)
    if not (dco and tdc and div):
        report.note("the model is not fitted, because a block bench gave no figures")
        return None

    # a law that misses the table by more than its bound still prints its residual
    def fit_with_residual():
        try:
            return fitted_parameters(corner, dco, tdc, div)
        except model_fit.FitError as error:
            if error.residual is not None:
                report.add("dco_fit_residual_ps", error.residual * 1e12)
            raise

    params = report.attempt("fit", fit_with_residual)
    if params is not None:
        report.add("dco_fit_residual_ps", params["fit_residual"] * 1e12)
        report.note("fitted " + json.dumps({k: v for k, v in params.items() if isinstance(v, float)}))
    return params


def committed_model(params, report, path=None):
    """The logic bench's committed parameters against this run's fit, as the largest relative
    difference in percent."""
    from rangecount.logic_bench import PARAMS

    path = Path(path or PARAMS)
    committed = json.loads(path.read_text())
    if not isinstance(committed, dict):
        raise model_fit.FitError(f"{path.name} holds no table of parameters")
    made_by = committed.pop("generated_by", "no generated_by entry")
    difference, where = model_fit.committed_difference(params, committed)
    report.note(f"{path.name} ({made_by}) against this run's fit: largest difference {difference:.3%} "
                f"({where})")
    report.add("committed_model_difference_pct", 100 * difference)
    return difference


def loop_inputs(corner, report, workdir, plots=None, slots=None):
    """Fitted parameters and the model's cold-start codes at N = 12 for the transistor runs.

    Benches share no results, so the DCO and divider benches and the TDC's two trim windows run
    again here, the DCO's decks beside the TDC's; their rows are judged on bench blocks. slots
    limits the decks that run at once.
    """
    slots = slots or threading.BoundedSemaphore(dco_bench.DECKS)

    def trim():
        with slots:
            return tdc_trim_figures(corner)

    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_job = pool.submit(report.attempt, "dco", dco_figures, corner, slots)
        tdc_job = pool.submit(report.attempt, "tdc trim", trim)
        dco, tdc = dco_job.result(), tdc_job.result()
    for name, value in (tdc or {}).items():
        report.add(name, value)
    div = report.attempt("divider", div_figures, corner, dco["dco_f_max_mhz"]) if dco else None
    params = fit_model(corner, dco, tdc, div, report, plots)
    if params is None:
        return None
    if corner.name == COMMITTED_CORNER:
        report.attempt("committed model", committed_model, params, report)
    run = model_run.cold_start(params, corner.name, 12, 0.0, workdir / "cold")
    report.note("model " + run.describe())
    if not run.locked:
        report.note("no transistor loop run: the model did not lock at N = 12, so there are no codes to restore")
        return None
    codes = {"tap": run.tap, "fine": run.fine, "gain": run.gain, "trim": int(round(tdc["tdc_trim_count"]))}
    state = {"calibrated": {12: run}, "tdc": tdc, "params": params}
    return state, codes


def _add_all(report, figures, skip=()):
    for name, value in (figures or {}).items():
        if name not in skip and isinstance(value, (int, float)):
            report.add(name, value)


def _transistor_pair(corner, state, codes, workdir, report):
    """The held run: its figures, or None, and its note lines, to print once it has ended."""
    from rangecount import loop_bench

    lines = []
    figures = report.attempt("held run", loop_bench.held_run, corner, state, codes, workdir, lines.append)
    return figures, lines


def report_settling(report, settling, corner, plots=None):
    _add_all(report, settling)
    report.note("settling run phase errors (us, ps): "
                + ", ".join(f"{t * 1e6:.3f} {e * 1e12:.0f}" for t, e in settling["errors"]))
    if plots:
        from rangecount.settling_run import plot_settling

        Path(plots).mkdir(parents=True, exist_ok=True)
        plot_settling(settling, Path(plots) / "settling_transient.png", corner.name)


def loop(corner, report, workdir, plots=None, whole=False, every_corner=False):
    """The loop on transistors in the specification's two runs.

    The settling run (dco.va and the XSPICE divider fitted to this corner, every other block on
    transistors) runs beside the held run (transistors alone, with the +1% reference step), and
    both start from the codes of the model's cold start at N = 12. The held run would start from
    the settling run's codes in a sequence, but settling and held in a row do not fit CI's time,
    so the settling run's codes are printed for comparison. Each run's figures are printed as it ends,
    so a run that fails or hangs leaves the other's figures in the log. With whole, the whole
    transistor lock run is made instead, which takes about 90 minutes of CPU.
    """
    from rangecount import loop_bench, settling_run

    if corner.name not in TRANSISTOR_CORNERS and not (whole or every_corner):
        report.note(f"no transistor runs at {corner.name} in sign-off, which makes them at "
                    f"{', '.join(TRANSISTOR_CORNERS)}; make loop CORNER=NAME runs them at any corner")
        report.add("transistor_runs", 0)
        return
    inputs = loop_inputs(corner, report, workdir, plots)
    if inputs is None:
        return
    state, codes = inputs
    if whole:
        loop_bench.transistor_runs(corner, state, report, workdir, plots)
        return

    report.add("transistor_runs", 1)
    settling, held = None, None
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling_job = pool.submit(report.attempt, "settling run", settling_run.settling_figures, corner,
                                   state["params"], codes, workdir / "settling")
        held_job = pool.submit(report.attempt, "transistor runs", _transistor_pair, corner, state, codes, workdir,
                               report, required=True)
        for job in as_completed((settling_job, held_job)):
            if job is settling_job:
                settling = job.result()
                if settling is not None:
                    report_settling(report, settling, corner, plots)
            else:
                held, held_lines = job.result() or (None, [])
                for line in held_lines:
                    report.note(line)
                _add_all(report, held)
    if settling is not None and held is not None:
        report.add("lock", loop_bench.transistor_lock(bool(settling["settling_lock"]), held["held_count_errors"],
                                                      held["held_sign_errors"]))


def blocks(corner, report, workdir, plots=None):
    dco, tdc, div = block_benches(corner, report)
    params = fit_model(corner, dco, tdc, div, report, plots)
    if params is None:
        return

    # the model's TDC takes the bench's transfer sign, load and clear
    timing = report.attempt("TDC model timing", lambda: model_fit.tdc_fit(tdc_model_inputs(tdc)), required=True)
    if timing is None:
        return
    params.update(timing)
    report.note("TDC model " + json.dumps(timing))
    calibrated = report.attempt("model cold starts", model_cold_starts, corner, params, report, workdir)
    if calibrated is None:
        return
    if 12 in calibrated:
        report.attempt("ring noise", ring_noise_budget, corner, params, calibrated, tdc, report, required=True)
    else:
        report.failures.append("ring noise: no locked cold start at N = 12")
        report.note("ring noise FAILED: no locked cold start at N = 12 to take the lock code from")
    report.attempt("model dynamics", model_dynamics, corner, params, calibrated, report, workdir)
    report.attempt("model steps", model_steps, corner, params, calibrated, report, workdir)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rangecount benches at one corner")
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--corner", help="development corner name; signoff sets the corner otherwise")
    parser.add_argument("--plots", help="folder for the plots of the main job")
    parser.add_argument("--every-corner", action="store_true",
                        help="loop: the transistor runs at this corner even where sign-off leaves them out")
    parser.add_argument("--whole", action="store_true",
                        help="loop: the whole transistor lock run (about 90 minutes of CPU) in place of the two runs")
    args = parser.parse_args(argv)
    corner = Corner.from_environment(args.corner)
    workdir = Path(corner.workdir) / args.bench
    report = Report()
    try:
        if args.bench == "loop":
            loop(corner, report, workdir, args.plots, args.whole, args.every_corner)
        else:
            blocks(corner, report, workdir, plots=args.plots)
    except Exception as error:
        report.failures.append(str(error))
        report.note(f"FAILED: {error}")
        traceback.print_exc(file=sys.stderr)
    if report.failures:
        for failure in report.failures:
            print(f"# failure: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
