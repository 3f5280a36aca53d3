import math
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from rangecount.spice import SimulationError, run

from model import deck, records
from model.fit import gain_code

REF_PERIOD = 20e-9
RELEASE = 100e-9
COLD_STOP = 5e-6
LOCK_HELD = 0.5e-6
WORKDIR = deck.ROOT / "build" / "dev" / "model"


@dataclass
class ColdStart:
    corner: str
    n: int
    start_phase_ns: float
    locked: bool
    lock_time: float
    reason: str
    tap: int
    fine: int
    cal_err: bool
    final_error: float
    seconds: float
    folder: str = ""
    dco_phase: float = 0.0
    gain: int = 0
    lock_codes: list = field(default_factory=list)

    def describe(self):
        state = f"lock {self.lock_time * 1e6:.3f} us" if self.locked else f"NO LOCK ({self.reason})"
        return (f"{self.corner} N={self.n:2d} phase {self.start_phase_ns:5.2f} ns ring {self.dco_phase:.3f}: "
                f"{state}, tap {self.tap} fine {self.fine} gain {self.gain}, {self.seconds:.1f} s")


@dataclass
class StepResponse:
    n: int
    step_pct: float
    step_time: float
    locked_before: bool
    tracking: bool
    cycles: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    seconds: float = 0.0


def checked_run(folder, name, text, stop):
    values, path = run(SimpleNamespace(workdir=Path(folder)), name, text, required=["t_end"])

    # a co-simulation library that fails to load leaves the logic outputs low without an error
    log = (path / f"{name}.log").read_text()
    if re.search(r"cannot open shared|could not load|cannot find", log, re.I):
        raise SimulationError(f"{name}: a library did not load, see {path / (name + '.log')}")
    # a dco.va built before a change of its law takes the new parameters with a warning only
    if re.search(r"unrecognized parameter", log, re.I):
        raise SimulationError(f"{name}: a model parameter was not recognised (stale build?), see {path / (name + '.log')}")
    # ngspice prints seven significant digits, so the end is compared to a part in a million
    if values["t_end"] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: transient stopped at {values['t_end']:.4g} s of {stop:.4g} s")
    return values


def reference_start(start_phase_ns, period=REF_PERIOD):
    offset = (RELEASE + start_phase_ns * 1e-9) % period
    return offset if offset > 1e-9 else offset + period


def codes_of(values):
    tap = sum(values[line] or 0 for line in deck.THERMO)
    fine = sum((values[f"ft{j}"] or 0) * 32 for j in range(deck.FINE_THERMO))
    fine += sum((values[f"fb{j}"] or 0) << j for j in range(deck.FINE_BINARY))
    return tap, fine


def register_of(values):
    """The register that the port addresses between writes (GAIN in a cold start)."""
    return sum((values[f"rdata{j}"] or 0) << j for j in range(8))


def read_loop(folder, stimulus):
    folder = Path(folder)
    edges = records.read_table(folder / "edges.txt", deck.LOOP_PROBES["edges"])
    flags = records.read_table(folder / "flags.txt", deck.LOOP_PROBES["flags"])
    codes = records.read_table(folder / "codes.txt", deck.LOOP_PROBES["codes"])
    ref_edges = records.rising(edges, "ref")
    expected = sum(1 for edge in stimulus.rising if edge < stimulus.stop - 1e-9)
    if abs(len(ref_edges) - expected) > 1:
        raise SimulationError(f"{folder.name}: {len(ref_edges)} reference edges seen, {expected} driven")
    return edges, flags, codes, ref_edges


def cold_start(params, corner_name, n, start_phase_ns, workdir=WORKDIR, stop=COLD_STOP, cosim=deck.COSIM,
               dco_phase=0.0):
    """Cold start from reset release; lock time runs to the last rise of the lock flag.

    dco_phase (in cycles) is where the ring stands when it is first enabled.
    """
    began = time.time()
    name = f"cold_{corner_name}_n{n}_p{start_phase_ns:05.2f}_d{dco_phase:.3f}".replace(".", "_")
    folder = Path(workdir) / name
    rising = deck.reference_edges(REF_PERIOD, reference_start(start_phase_ns), RELEASE + stop + REF_PERIOD)
    stimulus = deck.Stimulus(n=n, rising=rising, period=REF_PERIOD, release=RELEASE, stop=RELEASE + stop,
                             dco_phase=dco_phase)
    text = deck.loop_deck(params, stimulus, folder, cosim=cosim)
    checked_run(workdir, name, text, stimulus.stop)

    edges, flags, codes, ref_edges = read_loop(folder, stimulus)
    tap, fine = codes_of(records.final(codes))
    gain = register_of(records.final(codes))
    div_edges = records.rising(edges, "div")
    errors = records.phase_errors(ref_edges, div_edges, REF_PERIOD)
    final_error = errors[-1][1] if errors else math.nan
    cal_err = any(values["cal_err"] == 1 for _, values in flags)
    reason, lock_time = judge_lock(flags, div_edges, RELEASE, stimulus.stop)
    lock_codes = [] if reason else locked_codes(codes, ref_edges, RELEASE + lock_time)
    return ColdStart(corner_name, n, start_phase_ns, not reason, lock_time, reason, tap, fine, cal_err,
                     final_error, time.time() - began, str(folder), dco_phase, gain, lock_codes)


def locked_codes(codes, ref_edges, lock_rise):
    """Fine code at each reference edge from the lock flag's rise to the end of the run."""
    sampled = []
    for edge in ref_edges:
        if edge < lock_rise:
            continue
        values = {line: records.value_at(codes, line, edge) for line in deck.FINE}
        if any(value is None for value in values.values()):
            raise SimulationError(f"fine code unknown at {edge:.4g} s")
        sampled.append(codes_of({**values, **{line: 0 for line in deck.THERMO}})[1])
    return sampled


def judge_lock(flags, div_edges, release, stop):
    """Failure reason (empty when locked) and lock time; the flag must rise and stay up to the end."""
    lock_rises = records.rising(flags, "lock")
    reason = ""
    if any(values["cal_err"] == 1 for _, values in flags):
        reason = "cal_err raised"
    elif not div_edges:
        reason = "no divided clock"
    elif not lock_rises:
        reason = "lock flag never rose"
    elif records.final(flags)["lock"] != 1:
        reason = "lock flag fell again"
    elif stop - lock_rises[-1] < LOCK_HELD:
        reason = f"lock rose {(stop - lock_rises[-1]) * 1e9:.0f} ns before the end, too late to judge"
    return reason, (math.inf if reason else lock_rises[-1] - release)


def _cold_start(arguments):
    return cold_start(*arguments)


def lock_time_worst(params, corner_name, workdir=WORKDIR, ratios=(6, 12), phases=8, processes=4,
                    cosim=deck.COSIM):
    """Cold starts at each ratio from evenly spread start phases; the worst lock time and every run.

    The reset is synchronised to the reference and the ring starts on a logic edge, so the
    reference phase alone only shifts the run in time. Each start therefore also moves the
    ring's starting phase by the same fraction of a cycle. A run that does not lock counts
    as an infinite lock time.
    """
    jobs = [(params, corner_name, n, REF_PERIOD * 1e9 * k / phases, workdir, COLD_STOP, cosim, k / phases)
            for n in ratios for k in range(phases)]
    workers = max(1, min(processes, 4, len(jobs), os.cpu_count() or 1))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(_cold_start, jobs))
    worst = max(runs, key=lambda result: result.lock_time)
    return {"lock_time": worst.lock_time, "worst": worst, "runs": runs,
            "failures": [result for result in runs if not result.locked]}


def restore_step(params, n, codes, step_pct, workdir=WORKDIR, settle_cycles=100, after_cycles=40,
                 start_phase_ns=0.0, name=None, cosim=deck.COSIM):
    """Phase error a cycle around a reference frequency step, starting from restored codes.

    codes holds tap and fine, and gain unless the fitted value is to be used.
    """
    began = time.time()
    tap, fine = int(codes["tap"]), int(codes["fine"])
    gain = int(codes.get("gain", gain_code(params, n)))
    if not 0 <= tap < deck.TAPS or not 0 <= fine < 256 or not 0 < gain < 256:
        raise ValueError(f"codes out of range: {codes}")

    first = reference_start(start_phase_ns)
    write_edges = [first + REF_PERIOD * (k + math.ceil((RELEASE - first) / REF_PERIOD) + 4) for k in range(4)]
    step_time = write_edges[-1] + settle_cycles * REF_PERIOD + 0.5 * REF_PERIOD
    stop = step_time + (after_cycles + 0.5) * REF_PERIOD / (1.0 + step_pct / 100.0)
    rising = deck.reference_edges(REF_PERIOD, first, stop + REF_PERIOD, step_time, step_pct)
    writes = [(write_edges[0], deck.REGISTERS["tap"], tap), (write_edges[1], deck.REGISTERS["fine"], fine),
              (write_edges[2], deck.REGISTERS["gain"], gain), (write_edges[3], deck.REGISTERS["ctrl"], 1)]
    stimulus = deck.Stimulus(n=n, rising=rising, period=REF_PERIOD, release=RELEASE, stop=stop, writes=writes)

    name = name or f"step_n{n}_{'up' if step_pct >= 0 else 'down'}{abs(step_pct):g}".replace(".", "_")
    folder = Path(workdir) / name
    text = deck.loop_deck(params, stimulus, folder, cosim=cosim)
    checked_run(workdir, name, text, stop)

    edges, flags, _, ref_edges = read_loop(folder, stimulus)
    errors = records.phase_errors(ref_edges, records.rising(edges, "div"), REF_PERIOD)
    if not errors:
        raise SimulationError(f"{name}: no divided edge near a reference edge")
    step_edge = min(edge for edge in ref_edges if edge >= step_time)
    step_index = ref_edges.index(step_edge)
    cycles, values = [], []
    for ref_time, error in errors:
        cycles.append(ref_edges.index(ref_time) - step_index)
        values.append(error)
    locked_before = records.value_at(flags, "lock", step_time) == 1
    restarts_after = [t for t in records.rising(flags, "restart") if t > step_time]
    trims_after = [t for t in records.rising(flags, "trim") if t > step_time]
    tracking = not restarts_after and not trims_after and records.final(flags)["cal_err"] != 1
    return StepResponse(n, step_pct, step_time, locked_before, tracking, cycles, values,
                        time.time() - began)


def main(argv=None):
    import argparse

    from model.fit import plan_parameters

    parser = argparse.ArgumentParser(description="behavioural loop runs")
    parser.add_argument("what", choices=["cold", "worst", "step"])
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--n", type=int, nargs="+", default=[6, 12])
    parser.add_argument("--phase", type=float, default=0.0, help="start phase in ns")
    parser.add_argument("--phases", type=int, default=8)
    parser.add_argument("--tap", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--step", type=float, default=1.0, help="reference step in percent")
    parser.add_argument("--cosim", default=str(deck.COSIM))
    parser.add_argument("--workdir", default=str(WORKDIR))
    args = parser.parse_args(argv)
    params = plan_parameters(args.corner)
    workdir = Path(args.workdir) / args.corner

    if args.what == "cold":
        for n in args.n:
            print(cold_start(params, args.corner, n, args.phase, workdir, cosim=args.cosim).describe())
    elif args.what == "worst":
        began = time.time()
        result = lock_time_worst(params, args.corner, workdir, tuple(args.n), args.phases, cosim=args.cosim)
        for item in result["runs"]:
            print(item.describe())
        print(f"worst lock time {result['lock_time'] * 1e6:.3f} us ({result['worst'].describe()}), "
              f"{time.time() - began:.0f} s wall")
    else:
        for n in args.n:
            response = restore_step(params, n, {"tap": args.tap, "fine": args.fine}, args.step, workdir,
                                    cosim=args.cosim)
            print(f"N={n} step {args.step:+g}%: locked before {response.locked_before}, "
                  f"tracking {response.tracking}, {response.seconds:.1f} s")
            for cycle, error in zip(response.cycles, response.errors):
                if cycle >= -3:
                    print(f"{cycle:4d} {error * 1e12:9.1f} ps")


if __name__ == "__main__":
    main()
