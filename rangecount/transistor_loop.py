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
# KLU cuts the CPU a time step with the DCO running by about 1.6 times and bypass the DCO-off
# setup by a further fifth; a DCO deck at these settings (trtol 1, 8.3 ps step limit) gives the
# DCO bench's periods within 0.11%
OPTIONS = "method=trap klu bypass=1"
# reference input: 1 ns 10-90% edges
RAMP = 1.25e-9

# held and step runs: the TDC and divider at their own pins, the ring output that clocks the
# divider, the logic side of the boundary, and the supply
CYCLE_PROBES = (
    ("clk_out", "v(clk_out)"), ("ref", "v(xtop.ref)"), ("div", "v(xtop.div)"), ("ring", "v(xtop.ck_div)"),
    ("restart", "v(xtop.restart)"), ("l_ref", "v(l_ref)"), ("l_en", "v(l_en)"), ("l_lead", "v(l_lead)"),
    *((f"l_cnt{j}", f"v(l_cnt{j})") for j in range(7)),
    *((f"l_ph{j}", f"v(l_ph{j})") for j in range(7)),
    *((f"l_ft{j}", f"v(l_ft{j})") for j in range(7)),
    *((f"l_fb{j}", f"v(l_fb{j})") for j in range(5)),
    ("lock", "v(lock)"), ("i_vdd", "i(vdd)"),
)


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
    ctrl: int = cosim.CTRL_RESTORE
    # (rise, fall) or (rise, fall, ramp) of every ref_in pulse, in place of the steps above; the
    # register writes then fall on its first edges, which must be evenly spaced
    reference: list | None = None
    t_stop: float | None = None
    # named probes; waves.txt then holds one time column and a header
    probes: tuple = ()
    # control lines that run the analysis, in place of a plain run
    control: list | None = None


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


def reference_pwl(pulses, t_stop, vdd):
    """ref_in from (rise, fall) pairs, each edge a full ramp of RAMP, or (rise, fall, ramp)."""
    points = [(0.0, 0.0)]
    for pulse in pulses:
        rise, fall = pulse[:2]
        ramp = pulse[2] if len(pulse) > 2 else RAMP
        if rise + ramp >= t_stop:
            break
        if not points[-1][0] < rise < rise + ramp < fall:
            raise ValueError(f"reference pulse at {rise:.4g} s overlaps the one before or is too short")
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return cosim.pwl(points)


def deck(corner, run_spec):
    vdd = corner.vdd
    t_stop = run_spec.t_stop or (run_spec.cycles + 1) * REF_PERIOD
    f_dco = run_spec.n / REF_PERIOD
    t_max = 1 / f_dco / run_spec.steps_per_dco_cycle
    if run_spec.reference:
        edges = [pulse[0] for pulse in run_spec.reference]
        source = reference_pwl(run_spec.reference, t_stop, vdd)
        write_period = edges[1] - edges[0]
    else:
        edges = reference_edges(run_spec, t_stop)
        source = cosim.reference(edges, REF_PERIOD / 2, t_stop, vdd)
        write_period = REF_PERIOD
    writes = [(3, cosim.REG_TAP, run_spec.tap), (4, cosim.REG_FINE, run_spec.fine),
              (5, cosim.REG_GAIN, run_spec.gain)]
    optional = [(cosim.REG_RHO, run_spec.rho), (cosim.REG_HEAD, run_spec.head)]
    if run_spec.trim is not None:
        optional += [(cosim.REG_TRIM_LOW, run_spec.trim & 0xFF), (cosim.REG_TRIM_HIGH, run_spec.trim >> 8)]
    for address, value in optional:
        if value is not None:
            writes.append((writes[-1][0] + 1, address, value))
    writes.append((writes[-1][0] + 1, cosim.REG_CTRL, run_spec.ctrl))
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
        f"vref refsrc 0 {source}",
        "rsrc refsrc ref_in 50",
        "xtop ref_in clk_out " + " ".join(p for p in _analog_ports()) + " vdd 0 rangecount_analog",
        "xload clk_out vdd_tree 0 clock_tree_load",
        "",
        cosim.bit_source("rst", "rst_a", [(release, 1)], vdd),
    ]
    for index in range(4):
        level = (run_spec.n >> index) & 1
        lines.append(f"vratio{index} ratio{index} 0 {level * vdd}")
    lines += cosim.register_writes(_cycles_to_edges(writes, edges, write_period), write_period, vdd)
    lines += cosim.logic_block(TAPS, vdd)
    lines += run_spec.extra
    lines += [
        "",
        f".tran {t_max:.4e} {t_stop:.4e} 0 {t_max:.4e} uic",
        f".options {OPTIONS}",
        ".control",
        "set num_threads=1",
    ]
    if run_spec.probes:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  "save " + " ".join(vector for _, vector in run_spec.probes)]
    else:
        lines.append("save v(clk_out) v(l_ref) v(l_div) v(lock) v(cal_err) i(vdd)")
    if run_spec.stop_after_lock:
        # end the run once the lock flag has held the cycles that the judgement needs; a flag
        # that never rises runs to the end
        lines += hold_after_lock(vdd, t_stop, (run_spec.stop_after_lock + 0.5) * REF_PERIOD)
    elif run_spec.control:
        lines += run_spec.control
    else:
        lines.append("run")
    if run_spec.probes:
        lines.append("wrdata waves.txt " + " ".join(vector for _, vector in run_spec.probes))
    else:
        lines.append("wrdata waves.txt v(clk_out) v(l_ref) v(l_div) v(lock) i(vdd)")
    lines += [
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_after_lock(vdd, t_stop, held):
    """Control lines that run until the lock flag rises, then for held seconds more."""
    return [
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


def _analog_ports():
    from rangecount.netlist import ports
    return ports(TAPS)[2:-2]


def _cycles_to_edges(writes, edges, period=REF_PERIOD):
    # register_writes changes lines half a period before a cycle; here that is the rising
    # edge of ref_in numbered by the write's cycle
    last = max(cycle for cycle, _, _ in writes) + 1
    spacing = [later - earlier for earlier, later in zip(edges[:last], edges[1:last + 1])]
    if len(spacing) < last or max(abs(gap - period) for gap in spacing) > 1e-15:
        raise ValueError("the register writes need evenly spaced reference edges")
    offset = edges[0] / period + 0.5
    return [(cycle + offset, address, data) for cycle, address, data in writes]


def written_stop(t_stop):
    """The stop time as the deck's .tran line writes it."""
    return float(f"{t_stop:.4e}")


def simulate(corner, run_spec, timeout=6000):
    start = time.time()
    values, folder = run(corner, f"loop_{run_spec.name}", deck(corner, run_spec), timeout=timeout)
    log = (folder / f"loop_{run_spec.name}.log").read_text()
    if run_spec.probes:
        # the deck gives ngspice the stop time to five digits, so the run ends there
        until = written_stop(run_spec.t_stop) * (1 - 1e-6) if run_spec.t_stop else None
        waves = read_probes(folder / "waves.txt", run_spec.probes, until)
    else:
        waves = measure.read_wrdata(folder / "waves.txt", WAVE_COLUMNS)
    result = {"folder": folder, "wall_s": time.time() - start, "waves": waves, "measures": values}
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    result["cpu_s"] = float(match.group(1)) if match else float("nan")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    result["timepoints"] = int(points.group(1)) if points else 0
    return result


def read_probes(path, probes, until=None):
    """Named columns of a single-scale wrdata file; a missing or renamed vector fails."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    with path.open() as stream:
        header = stream.readline().split()
    expected = ["time"] + [vector for _, vector in probes]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise ValueError(f"{path}: vectors {header[:4]}... do not match the probes {expected[:4]}...")
    data = measure.read_wrdata(path, len(expected), header=True, until=until)
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, index + 1] for index, (name, _) in enumerate(probes)})
    return waves
