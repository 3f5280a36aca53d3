"""The whole loop on transistors: analog top, clock-tree load and the logic through d_cosim."""

import re
import time
from dataclasses import dataclass, field

from rangecount import cosim, measure
from rangecount.netlist import TAPS
from rangecount.spice import ROOT, run

REF_PERIOD = 20e-9
# wrdata writes a time and a value column for each of clk_out, l_ref, l_div, lock and i(vdd)
WAVE_COLUMNS = 10
LOAD = ROOT / "benches" / "clock_tree_load.spice"
LEVELS = ("dco", "tdc", "divider", "rangecount_analog")


@dataclass
class LoopRun:
    """One transistor run: restored codes, a reference with a phase or frequency step."""

    name: str
    n: int
    tap: int
    fine: int
    gain: int
    cycles: int
    phase_step_ns: float = 0.0
    frequency_step_pct: float = 0.0
    step_cycle: int = 8
    steps_per_dco_cycle: int = 50
    stop_after_lock: int = 0
    trim: int | None = None
    rho: int | None = None
    head: int | None = None
    extra: list = field(default_factory=list)


def reference_edges(run_spec, t_stop, t_first=10e-9):
    """Rising reference edges, with the phase or frequency step after step_cycle."""
    edges, t, cycle = [], t_first, 0
    period = REF_PERIOD
    while t < t_stop:
        edges.append(t)
        cycle += 1
        if cycle == run_spec.step_cycle:
            t += run_spec.phase_step_ns * 1e-9
            period = REF_PERIOD / (1 + run_spec.frequency_step_pct / 100)
        t += period
    return edges


def deck(corner, run_spec):
    vdd = corner.vdd
    t_stop = (run_spec.cycles + 1) * REF_PERIOD
    f_dco = run_spec.n / REF_PERIOD
    t_max = 1 / f_dco / run_spec.steps_per_dco_cycle
    edges = reference_edges(run_spec, t_stop)
    writes = [(3, cosim.REG_TAP, run_spec.tap), (4, cosim.REG_FINE, run_spec.fine),
              (5, cosim.REG_GAIN, run_spec.gain)]
    optional = [(cosim.REG_RHO, run_spec.rho), (cosim.REG_HEAD, run_spec.head)]
    if run_spec.trim is not None:
        optional += [(cosim.REG_TRIM_LOW, run_spec.trim & 0xFF), (cosim.REG_TRIM_HIGH, run_spec.trim >> 8)]
    for address, value in optional:
        if value is not None:
            writes.append((writes[-1][0] + 1, address, value))
    writes.append((writes[-1][0] + 1, cosim.REG_CTRL, cosim.CTRL_RESTORE))
    # refbuf inverts, so ref_clk rises on the falling edges of ref_in; reset and register
    # lines change on the rising edges of ref_in, half a cycle clear of the logic's clock
    release = edges[1]
    lines = [
        f"* rangecount transistor loop: {run_spec.name} at {corner.name}",
        corner.includes(levels=LEVELS, kit=True).rstrip(),
        f".include {LOAD}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vtree vdd_tree 0 {vdd}",
        f"vref refsrc 0 {cosim.reference(edges, REF_PERIOD / 2, t_stop, vdd)}",
        "rsrc refsrc ref_in 50",
        "xtop ref_in clk_out " + " ".join(p for p in _analog_ports()) + " vdd 0 rangecount_analog",
        "xload clk_out vdd_tree 0 clock_tree_load",
        "",
        cosim.bit_source("rst", "rst_a", [(release, 1)], vdd),
    ]
    for index in range(4):
        level = (run_spec.n >> index) & 1
        lines.append(f"vratio{index} ratio{index} 0 {level * vdd}")
    lines += cosim.register_writes(_cycles_to_edges(writes, edges), REF_PERIOD, vdd)
    lines += cosim.logic_block(TAPS, vdd)
    lines += run_spec.extra
    lines += [
        "",
        f".tran {t_max:.4e} {t_stop:.4e} 0 {t_max:.4e} uic",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(clk_out) v(l_ref) v(l_div) v(lock) v(cal_err) i(vdd)",
    ]
    if run_spec.stop_after_lock:
        # end the run once the lock flag has held the cycles that the judgement needs; a flag
        # that never rises runs to the end
        held = (run_spec.stop_after_lock + 0.5) * REF_PERIOD
        lines += [
            f"stop when v(lock) > {vdd / 2:.4g}",
            "run",
            "let t_last = time[length(time) - 1]",
            f"if t_last < {t_stop * 0.999:.6e}",
            f"  let t_hold = t_last + {held:.6e}",
            "  delete all",
            "  stop when time > $&t_hold",
            "  resume",
            "end",
        ]
    else:
        lines.append("run")
    lines += [
        "wrdata waves.txt v(clk_out) v(l_ref) v(l_div) v(lock) i(vdd)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _analog_ports():
    from rangecount.netlist import ports
    return ports(TAPS)[2:-2]


def _cycles_to_edges(writes, edges):
    # register_writes changes lines half a period before a cycle; here that is the rising
    # edge of ref_in numbered by the write's cycle
    offset = edges[0] / REF_PERIOD + 0.5
    return [(cycle + offset, address, data) for cycle, address, data in writes]


def simulate(corner, run_spec, timeout=6000):
    start = time.time()
    values, folder = run(corner, f"loop_{run_spec.name}", deck(corner, run_spec), timeout=timeout)
    log = (folder / f"loop_{run_spec.name}.log").read_text()
    waves = measure.read_wrdata(folder / "waves.txt", WAVE_COLUMNS)
    result = {"folder": folder, "wall_s": time.time() - start, "waves": waves}
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    result["cpu_s"] = float(match.group(1)) if match else float("nan")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    result["timepoints"] = int(points.group(1)) if points else 0
    return result
