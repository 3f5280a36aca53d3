"""Settling run of the loop bench: dco.va and the XSPICE divider fitted to the corner's benches,
every other block on transistors, from restored codes until the lock flag has held.

The behavioural parts replace the transistor ring and the divider's prescaler and counter only.
dco.va stands in for the ring up to node m1 of dco_head, which drives a copy of the head's clock
taps, so outbuf and the clock-tree load see a real edge. The XSPICE divider counts the ring's own
edges and stands in for the divider up to its flop node q3, which a bridge drives into a copy of
the divider's output buffer, so the TDC window sees the divider's own edge and wire load. The
divider bench's delay already holds that buffer, so the divided edge comes late by the buffer's
own delay, a fixed offset that the loop takes out.
"""

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import deck as model_deck
from rangecount import cosim, measure
from rangecount.div_bench import q3_edge
from rangecount.loop_bench import POWER_UP, SETUP_CYCLES, STEP_AFTER_SETUP, edge_times, phase_errors
from rangecount.netlist import TAPS, settling_ports, tap_line_ports
from rangecount.spice import SimulationError, run
from rangecount.transistor_loop import LOAD, REF_PERIOD, LoopRun, _cycles_to_edges, hold_after_lock, reference_edges

N = 12
LEVEL = "rangecount_settling"
LEVELS = ("tdc", LEVEL)
# the flag must hold this many reference cycles to the end of the run
HELD_CYCLES = 8
# after the restore the logic solves its gains, then closes the loop (about ten cycles)
CLOSURE_CYCLES = 10
# tracked cycles before the run gives up on the flag; the run at tt locked 49 cycles after the
# closure, and a corner that has not locked by the cap ends as a settling failure with its
# figures, well inside the loop bench's time
TRACK_CAP = 70
# the loop bench has 100 minutes, of which its inputs take up to 10; a run past this fails on its
# own, so the held run's figures are still printed
TIMEOUT = 4800
# the TDC bench's step cap; dco.va lands a time point on each of its own edges, so its period
# follows the fitted law at any cap (the model's period test runs at this one)
MAX_STEP = 100e-12
# KLU as in the TDC bench; device bypass is left out, because no TDC bench has measured it
OPTIONS = "method=trap klu"

# wrdata columns: time and value of l_ref, l_div, lock and clk_out
WAVES = ("l_ref", "l_div", "lock", "clk_out")
FINE_LINES = [f"ft{j}" for j in range(7)] + [f"fb{j}" for j in range(5)]
EVENTS = ["l_restart", "l_en", "lock"] + [f"l_th{i}" for i in range(TAPS - 1)] + [f"l_{name}" for name in FINE_LINES]

SOURCE = "dco.va and XSPICE divider fitted to the DCO and divider benches, other blocks on transistors"


def run_spec(codes, phase_step_ns=0.5):
    for name, low, high in (("tap", 0, TAPS - 1), ("fine", 0, 255), ("gain", 8, 255), ("trim", 200, 1700)):
        value = codes.get(name)
        if value is None or value != int(value) or not low <= value <= high:
            raise ValueError(f"code {name} = {value!r} is not a whole number from {low} to {high}")
    return LoopRun(name="settling", n=N, tap=int(codes["tap"]), fine=int(codes["fine"]), gain=int(codes["gain"]),
                   trim=int(codes["trim"]), cycles=SETUP_CYCLES + CLOSURE_CYCLES + TRACK_CAP,
                   phase_step_ns=phase_step_ns, step_cycle=SETUP_CYCLES + STEP_AFTER_SETUP,
                   stop_after_lock=HELD_CYCLES)


def behavioural_part(params, vdd, q3_rise):
    """dco.va on the cells' lines, and the XSPICE divider from the ring to the q3 bridge, whose
    ramp gives q3_rise (10-90%)."""
    retimed = [f"{name}_q" for name in FINE_LINES]
    thermometer = [f"th{i}" for i in range(TAPS - 1)]
    controls = ["restart", "p0", "p1", "p2", "s"]
    lines = [model_deck.dco_analog_part(params, "en", thermometer, retimed, "ring").rstrip()]
    lines += [
        model_deck.digital_models().rstrip(),
        # the ring's mid-rail crossings fall on time points that dco.va places, so the bridge
        # switches there without a step of delay
        f".model ring_adc adc_bridge(in_low={0.497 * vdd:.6g} in_high={0.497 * vdd:.6g} "
        f"rise_delay={model_deck.TICK} fall_delay={model_deck.TICK})",
        f".model control_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
        f"rise_delay={model_deck.TICK} fall_delay={model_deck.TICK})",
        f".model q3_dac dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
        f"t_rise={q3_rise / 0.8:.3e} t_fall={q3_rise / 0.8:.3e})",
        "aring [ring] [dck] ring_adc",
        f"acontrol [{' '.join(name + '_a' for name in controls)}] [{' '.join(controls)}] control_adc",
        model_deck.divider_part(params).rstrip(),
        "aq3 [div] [q3_a] q3_dac",
    ]
    return lines


def top_instance():
    """xtop and xtaplines on the deck's nets: ports by name, the divider's lines with _a."""
    renamed = {"q3": "q3_a", **{name: f"{name}_a" for name in ("restart", "p0", "p1", "p2", "s")}}
    nets = [renamed.get(port, port) for port in settling_ports(TAPS)[:-2]]
    return ["xtop " + " ".join(nets) + f" vdd 0 {LEVEL}",
            "xtaplines " + " ".join(tap_line_ports(TAPS)[:-2]) + " vdd 0 settling_tap_lines"]


def deck(corner, params, codes, q3, osdi=model_deck.OSDI):
    """The settling deck; q3 is the divider's measured q3 edge."""
    spec = run_spec(codes)
    vdd = corner.vdd
    t_stop = (spec.cycles + 1) * REF_PERIOD
    edges = reference_edges(spec, t_stop)
    writes = [(3, cosim.REG_TAP, spec.tap), (4, cosim.REG_FINE, spec.fine), (5, cosim.REG_GAIN, spec.gain),
              (6, cosim.REG_TRIM_LOW, spec.trim & 0xFF), (7, cosim.REG_TRIM_HIGH, spec.trim >> 8),
              (8, cosim.REG_CTRL, cosim.CTRL_RESTORE)]
    held = (spec.stop_after_lock + 0.5) * REF_PERIOD
    lines = [
        f"* rangecount settling run at {corner.name}",
        corner.includes(levels=LEVELS, kit=True).rstrip(),
        f".include {LOAD}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vtree vdd_tree 0 {vdd}",
        f"vref refsrc 0 {cosim.reference(edges, REF_PERIOD / 2, t_stop, vdd)}",
        "rsrc refsrc ref_in 50",
        *top_instance(),
        "xload clk_out vdd_tree 0 clock_tree_load",
        "",
        cosim.bit_source("rst", "rst_a", [(edges[1], 1)], vdd),
    ]
    lines += [f"vratio{k} ratio{k} 0 {((spec.n >> k) & 1) * vdd}" for k in range(4)]
    lines += cosim.register_writes(_cycles_to_edges(writes, edges), REF_PERIOD, vdd)
    lines += cosim.logic_block(TAPS, vdd)
    lines += [""] + behavioural_part(params, vdd, q3)
    lines += [
        "",
        f".tran {MAX_STEP:.4e} {t_stop:.4e} 0 {MAX_STEP:.4e} uic",
        f".options {OPTIONS}",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in WAVES),
        # stop once the flag has held the cycles that the judgement needs; a flag that never
        # rises runs to the cap
        *hold_after_lock(vdd, t_stop, held),
        "wrdata waves.txt " + " ".join(f"v({name})" for name in WAVES),
        "eprint " + " ".join(f"d_{name}" for name in EVENTS) + " > events.txt",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", spec, t_stop


def read_events(path):
    """Event rows (time, {line: 0, 1 or None}) of the logic's outputs."""
    from model import records
    return records.read_table(path, EVENTS)


def codes_at(rows, moment):
    """Tap and fine code on the logic's outputs just after a moment."""
    from model import records
    values = {name: records.value_at(rows, name, moment) for name in EVENTS}
    missing = [name for name in EVENTS[3:] if values[name] is None]
    if missing:
        raise ValueError(f"no level on {', '.join(missing)} at {moment:.4g} s")
    tap = sum(values[f"l_th{i}"] for i in range(TAPS - 1))
    fine = sum(values[f"l_ft{j}"] for j in range(7)) * 32 + sum(values[f"l_fb{j}"] << j for j in range(5))
    return tap, fine


def closure_time(rows, before=math.inf):
    """End of the last divider restart before a time: the loop closes there."""
    from model import records
    falls = [edge for edge in records.falling(rows, "l_restart") if edge < before]
    if not falls:
        raise ValueError("the logic never ended a divider restart, so the loop never closed")
    return falls[-1]


def settling_measure(waves, rows, vdd, t_stop, step_time=None):
    """Figures of a settling run from its waves (columns of WAVES) and the logic's event rows.

    A phase step (at step_time) that comes before the loop closes fails, because the run would
    then start from the restart's own error instead.
    """
    times = waves[:, 0]
    half = vdd / 2
    ref, div, lock, clock = (waves[:, 2 * k + 1] for k in range(len(WAVES)))
    rise, high_to_end = measure.lock_detect(times, lock, half)
    held = (times[-1] - rise) / REF_PERIOD if rise is not None else 0.0
    locked = rise is not None and high_to_end and held >= HELD_CYCLES
    if not locked and times[-1] < t_stop * 0.999:
        raise ValueError(f"the run ended at {times[-1]:.4g} s, before its cap at {t_stop:.4g} s, without a held lock")

    errors = phase_errors(edge_times(times, ref, half, POWER_UP), edge_times(times, div, half, POWER_UP))
    if not errors:
        raise ValueError("no divided edge near a reference edge")
    closure = closure_time(rows, rise if rise is not None else math.inf)
    if step_time is not None and closure > step_time:
        raise ValueError(f"the loop closed at {closure * 1e6:.3f} us, after the phase step at {step_time * 1e6:.3f} us")
    figures = {
        "settling_lock": 1.0 if locked else 0.0,
        # without a lock the cycles run to the end, a lower bound
        "settling_lock_cycles": ((rise if locked else times[-1]) - closure) / REF_PERIOD,
        "settling_final_error_ps": errors[-1][1] * 1e12,
    }

    # codes in lock: tap at the end, fine as the mean of its noise-shaped values over the held cycles
    ref_edges = edge_times(times, ref, half, POWER_UP)
    count = HELD_CYCLES if locked else min(HELD_CYCLES, len(ref_edges))
    samples = [codes_at(rows, edge + REF_PERIOD / 2) for edge in ref_edges[-count - 1:-1]]
    if not samples:
        raise ValueError("no reference cycle to read the codes in")
    figures["settling_final_tap"] = float(codes_at(rows, times[-1])[0])
    figures["settling_final_fine"] = float(round(np.mean([fine for _, fine in samples])))

    # DCO periods a reference cycle at clk_out, after the outbuf and the load
    start, end = ref_edges[-count - 1], ref_edges[-1]
    clock_edges = edge_times(times, clock, half, start)
    figures["settling_clk_out_ratio"] = float(np.sum(clock_edges < end)) / count
    figures["errors"] = errors
    figures["lock_rise_us"] = rise * 1e6 if rise is not None else math.nan
    figures["closure_us"] = closure * 1e6
    return figures


def settling_figures(corner, params, codes, workdir, osdi=model_deck.OSDI, timeout=TIMEOUT):
    """Run the settling deck at a corner and measure it; codes holds tap, fine, gain and trim."""
    if not Path(osdi).exists():
        raise FileNotFoundError(f"{osdi} is missing (make osdi)")
    q3 = q3_edge(corner.with_workdir(workdir))
    text, spec, t_stop = deck(corner, params, codes, q3, osdi)
    began = time.time()
    _, folder = run(corner.with_workdir(workdir), "settling", text, timeout=timeout)
    log = (folder / "settling.log").read_text()
    if re.search(r"cannot open shared|could not load|cannot find", log, re.I):
        raise SimulationError(f"settling: a library did not load, see {folder / 'settling.log'}")
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not cpu or not points:
        raise SimulationError("settling: no CPU time or time point count in the log")
    waves = measure.read_wrdata(folder / "waves.txt", 2 * len(WAVES))
    step_time = reference_edges(spec, t_stop)[spec.step_cycle]
    figures = settling_measure(waves, read_events(folder / "events.txt"), corner.vdd, t_stop, step_time)
    figures["settling_q3_edge_ps"] = q3 * 1e12
    figures["settling_cpu_s"] = float(cpu.group(1))
    figures["settling_timepoints"] = float(points.group(1))
    figures["wall_s"] = time.time() - began
    figures["folder"] = str(folder)
    return figures


def plot_settling(figures, path, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors = figures["errors"]
    fig, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    axis.plot([t * 1e6 for t, _ in errors], [e * 1e9 for _, e in errors], ".-", label="divided minus reference edge")
    if not math.isnan(figures["lock_rise_us"]):
        axis.axvline(figures["lock_rise_us"], color="tab:red", linestyle="--", label="lock flag rises")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error (ns)")
    axis.set_title(f"Settling run, N = {N}, {corner_name}\n({SOURCE})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="best", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def bench_inputs(corner, workdir, decks=None):
    """Fitted parameters and the model's cold-start codes at N = 12, from the loop bench's inputs."""
    import threading

    from rangecount.bench import Report, loop_inputs

    slots = threading.BoundedSemaphore(decks) if decks else None
    began = time.time()
    inputs = loop_inputs(corner, Report(), Path(workdir), slots=slots)
    print(f"# inputs took {time.time() - began:.0f} s of wall time", flush=True)
    if inputs is None:
        raise SimulationError("the loop inputs gave no codes to restore")
    state, codes = inputs
    return state["params"], codes


PRINTED = ("settling_lock", "settling_lock_cycles", "settling_cpu_s", "settling_timepoints",
           "settling_final_tap", "settling_final_fine", "settling_final_error_ps", "settling_clk_out_ratio")


def replot(folder, png, corner_name, vdd):
    """The settling plot of a finished run, from the files its deck wrote."""
    waves = measure.read_wrdata(folder / "waves.txt", 2 * len(WAVES))
    figures = settling_measure(waves, read_events(folder / "events.txt"), vdd, waves[-1, 0])
    plot_settling(figures, png, corner_name)
    for name in ("settling_lock", "settling_lock_cycles", "settling_final_error_ps"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


def main(argv=None):
    from rangecount.spice import Corner

    parser = argparse.ArgumentParser(description="settling run of the loop bench at one corner")
    parser.add_argument("--corner", help="development corner name; signoff sets the corner otherwise")
    parser.add_argument("--inputs", help="JSON with params and codes; the block benches run without it")
    parser.add_argument("--save", help="write the benches' params and codes to this JSON")
    parser.add_argument("--plot", help="PNG of the phase error")
    parser.add_argument("--replot", metavar="FOLDER",
                        help="draw --plot from a finished run's folder (waves.txt and events.txt) and simulate nothing")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run that --replot reads")
    parser.add_argument("--decks", type=int, help="decks of the inputs at a time (the bench's limit otherwise)")
    args = parser.parse_args(argv)
    if args.replot:
        if not args.plot:
            parser.error("--replot needs --plot")
        return replot(Path(args.replot), Path(args.plot), args.corner or "tt_027C_1v80", args.vdd)
    corner = Corner.from_environment(args.corner)
    workdir = Path(corner.workdir) / "settling"
    if args.inputs:
        inputs = json.loads(Path(args.inputs).read_text())
        params, codes = inputs["params"], inputs["codes"]
    else:
        params, codes = bench_inputs(corner, workdir, args.decks)
        if args.save:
            Path(args.save).write_text(json.dumps({"corner": corner.name, "params": params, "codes": codes}, indent=1))
    print(f"# settling run at {corner.name} ({SOURCE}): tap {codes['tap']}, fine {codes['fine']}, "
          f"gain {codes['gain']}, trim {codes['trim']}", flush=True)
    figures = settling_figures(corner, params, codes, workdir)
    for name in PRINTED:
        print(f"{name} = {figures[name]:.6g}")
    print(f"# wall time {figures['wall_s']:.0f} s, in {figures['folder']}")
    print("# phase errors (us, ps): " + ", ".join(f"{t * 1e6:.3f} {e * 1e12:.0f}" for t, e in figures["errors"]))
    if args.plot:
        plot_settling(figures, Path(args.plot), corner.name)
    return 0 if figures["settling_lock"] else 1


if __name__ == "__main__":
    sys.exit(main())
