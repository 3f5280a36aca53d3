"""Ring phase noise of the DCO at one setting, from charge kicks (the ISF) and .noise."""

import math
import re
import time
from pathlib import Path

import numpy as np

from .dco_bench import LINE_EDGE, SOURCE_OHMS, line_levels, line_names
from .measure import crossings
from .netlist import tap_count
from .spice import LEVELS, SPICE, SimulationError, run

TOP = "dco"
GROUPS = ("ring cells", "head", "fine bank", "header switches")
OFFSETS_HZ = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 2.5e7, 1e8)

# transient: kicks four periods apart, edges read from 1.5 periods after each kick. At a 4 ps
# step the edge offsets after a kick wandered by about 0.05 ps with the step sequence, which
# read as a 14% nonlinearity at ff
MAX_STEP = 2e-12
WARM_UP = 12e-9
REFERENCE_PERIODS = 6
KICK_SPACING = 4
SETTLED_AFTER = 1.5
KICK_RAMP = 2e-12
# 0.2 fC is about 1% of the charge swing of a cell node. The bank node carries the fine loads
# and m0 the 14/21 um bank driver's gates, so they take 2 fC to move the edges well clear of
# the edge fit's residual
KICK_CHARGE = 0.2e-15
HEAVY_KICK_CHARGE = 2e-15
HEAVY_NODES = ("bank", "m0_xhead")
LINEAR_TOLERANCE = 0.1
LINEAR_FLOOR = 0.05

# bias points: a uniform grid and a finer one across each of the node's own edges
UNIFORM_PHASES = 24
EDGE_PHASES = 8
NOISE_DECADES = 5


# flattening of the project's subcircuits

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    """Ports and element lines of every .subckt in the given files."""
    found = {}
    for path in paths:
        current = None
        for line in _logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                if any("=" in word for word in words[2:]):
                    raise SimulationError(f"{path}: subcircuit {current} has parameters, which the flattening "
                                          "does not carry")
                found[current] = {"ports": [word.lower() for word in words[2:]], "lines": []}
            elif head == ".ends":
                current = None
            elif current is not None:
                found[current]["lines"].append(line)
    return found


def _node_count(words, definitions):
    """Number of node fields of an element line, or None for an instance of a kit subcircuit."""
    letter = words[0][0].lower()
    if letter in "rcl":
        return 2
    if letter in "vi":
        return 2
    if letter == "x":
        for index, word in enumerate(words[1:], start=1):
            if "=" in word:
                return index - 2
        return len(words) - 2
    raise SimulationError(f"element {words[0]} of a kind the flattening does not know")


def flatten(definitions, name, connections, path=""):
    """Element lines of subcircuit name with its internal nodes and elements renamed by path.

    Instances of the project's own subcircuits are expanded; kit devices stay as they are.
    """
    definition = definitions[name]
    if len(connections) != len(definition["ports"]):
        raise SimulationError(f"{name}: {len(connections)} connections for {len(definition['ports'])} ports")
    mapping = dict(zip(definition["ports"], connections))
    mapping.update({"0": "0", "gnd": "0"})

    def node(word):
        word = word.lower()
        return mapping.get(word, f"{word}_{path}" if path else word)

    lines = []
    for line in definition["lines"]:
        words = line.split()
        count = _node_count(words, definitions)
        nodes = [node(word) for word in words[1:1 + count]]
        model = words[1 + count].lower() if words[0][0].lower() == "x" else None
        element = f"{words[0]}_{path}" if path else words[0]
        if model in definitions:
            inner = f"{words[0].lower()}_{path}" if path else words[0].lower()
            lines += flatten(definitions, model, nodes, inner)
        else:
            lines.append(" ".join([element] + nodes + words[1 + count:]))
    return lines


def dco_definitions():
    paths = sorted(SPICE.glob("*.spice")) + [LEVELS / "dco.spice"]
    definitions = subcircuits(paths)
    if TOP not in definitions:
        raise SimulationError("no dco subcircuit in the DCO level")
    return definitions


def dco_ports(definitions):
    return definitions[TOP]["ports"]


def element_nodes(lines, definitions):
    """Element name, node list and model of every flattened line."""
    elements = []
    for line in lines:
        words = line.split()
        count = _node_count(words, definitions)
        model = words[1 + count].lower() if words[0][0].lower() == "x" else None
        elements.append((words[0].lower(), [word.lower() for word in words[1:1 + count]], model))
    return elements


# the ring at a tap

def ring_kinds(tap):
    """Node kinds of the ring at a tap: flattened node and how many ring nodes it stands for.

    Cells 0 to tap are in the ring; the last of them drives the tap node through its tap gate,
    so its nodes are a kind of their own, and one inner cell stands for the others.
    """
    kinds = {
        "tap": ("tap", 1), "nand": ("nand_xhead", 1), "m0": ("m0_xhead", 1), "bank": ("bank", 1),
        "m1": ("m1_xhead", 1), "first": ("c0", 1),
    }
    if tap >= 1:
        inner = (tap - 1) // 2
        kinds["mid"] = (f"mid_xc{inner}", tap)
        kinds["out"] = (f"c{inner + 1}", tap)
    kinds["last_mid"] = (f"mid_xc{tap}", 1)
    kinds["last_out"] = (f"c{tap + 1}", 1)
    return kinds


def held_nodes(tap):
    """Every node of the active ring, held at its transient voltage for .noise."""
    nodes = ["tap", "nand_xhead", "m0_xhead", "bank", "m1_xhead", "c0"]
    for cell in range(tap + 1):
        nodes += [f"mid_xc{cell}", f"c{cell + 1}"]
    return nodes


def device_group(element):
    name = element.lower()
    if "_xfine" in name:
        return "fine bank"
    if "_xhead" in name:
        return "head"
    if name.startswith("xh_xc"):
        return "header switches"
    if "_xc" in name:
        return "ring cells"
    raise SimulationError(f"device {element} belongs to no group")


def _port_connections(ports, taps):
    names = line_names(taps)
    mapping = {"en": "en", "vdd": "vdco", "vss": "vss", "ck_div": "ck_div", "ck_out": "ck_out"}
    mapping.update({name: name for name in names})
    missing = [port for port in ports if port not in mapping]
    if missing:
        raise SimulationError(f"DCO level ports {missing} are not driven by the ring noise bench")
    return [mapping[port] for port in ports]


LOADS = [
    "cw_ckdiv ck_div vss 5f",
    "xdiv_n div_x ck_div vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xdiv_p div_x ck_div vdig vdig sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "cdiv_x div_x vss 2f",
    "cw_ckout ck_out vss 3f",
    "xout_n out_x ck_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
    "xout_p out_x ck_out vdig vdig sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.27 as=0.27 pd=2.42 ps=2.42",
    "cout_x out_x vss 5f",
]


def _ring_lines(definitions, taps):
    return flatten(definitions, TOP, _port_connections(dco_ports(definitions), taps))


def kick_pwl(kicks, node):
    """PWL of the kicks at one node: (time, charge) trapezoids of KICK_RAMP edges and top."""
    pairs = [(0.0, 0.0)]
    for start, charge in sorted((t, q) for n, t, q in kicks if n == node):
        level = charge / (2 * KICK_RAMP)
        pairs += [(start, 0.0), (start + KICK_RAMP, level), (start + 2 * KICK_RAMP, level),
                  (start + 3 * KICK_RAMP, 0.0)]
    return " ".join(f"{t:.12g} {i:.6g}" for t, i in pairs)


def transient_deck(corner, tap, code, kicks, stop, saved, definitions=None):
    definitions = definitions or dco_definitions()
    taps = tap_count()
    vdd = corner.vdd
    lines = [f"* ring noise: {len(kicks)} charge kicks on the dco at tap {tap} code {code}",
             corner.includes(kit=True), ".options method=trap klu cshunt=1e-18",
             f"vdco vdco 0 {vdd}", f"vdig vdig 0 {vdd}", "vss vss 0 0", ""]
    lines.append(f"ven sen 0 pwl(0 0 200p 0 {200e-12 + LINE_EDGE:.6g} {vdd})")
    lines.append(f"rsen sen len {SOURCE_OHMS}")
    lines.append("xb_en len vss vss vdig vdig en sky130_fd_sc_hd__buf_1")
    for name, level in zip(line_names(taps), line_levels(taps, tap, code)):
        lines.append(f"v{name} s{name} 0 {vdd * level:g}")
        lines.append(f"rs{name} s{name} l{name} {SOURCE_OHMS}")
        lines.append(f"xb_{name} l{name} vss vss vdig vdig {name} sky130_fd_sc_hd__buf_1")
    lines += [""] + _ring_lines(definitions, taps) + [""] + LOADS + [""]
    for node in sorted({node for node, _, _ in kicks}):
        lines.append(f"ik_{node} 0 {node} pwl({kick_pwl(kicks, node)})")
    vectors = " ".join(f"v({node})" for node in saved)
    lines += [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save {vectors} i(vdco)",
        f"tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
        f"wrdata ring.dat {vectors} i(vdco)",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def read_columns(path, names, until):
    """Named columns of a wrdata file with one scale (time first)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        body = handle.read()
    expected = ["time"] + list(names)
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise SimulationError(f"{path}: columns {header[:4]}... are not {expected[:4]}...")
    values = np.array(body.split(), dtype=float)
    if values.size == 0 or values.size % len(expected):
        raise SimulationError(f"{path}: {values.size} numbers do not fill rows of {len(expected)}")
    data = values.reshape(-1, len(expected))
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: non-finite value or time going backwards")
    if data[-1, 0] < until:
        raise SimulationError(f"{path}: ends at {data[-1, 0]:.4g} s, before {until:.4g} s")
    return data


# reference period and the edges of each node kind

def node_edges(times, wave, vdd, period, origin):
    """Phase (s after origin, within a period) of the 50% crossings and the 20 to 80% times."""
    found = {}
    for sense in ("rising", "falling"):
        at = crossings(times, wave, vdd / 2, sense)
        low = crossings(times, wave, 0.2 * vdd if sense == "rising" else 0.8 * vdd, sense)
        high = crossings(times, wave, 0.8 * vdd if sense == "rising" else 0.2 * vdd, sense)
        if len(at) < 2 or len(low) < 2 or len(high) < 2:
            raise SimulationError(f"fewer than two {sense} edges in the reference periods")
        # the latest edge whose 20 and 80% crossings both lie in the record
        for edge in at[::-1]:
            if np.any(low <= edge) and np.any(high >= edge):
                start, end = low[low <= edge][-1], high[high >= edge][0]
                if end - start < period / 2:
                    break
        else:
            raise SimulationError(f"{sense} edge without its 20 and 80% crossings")
        found[sense] = ((edge - origin) % period, end - start)
    return found


def reference_period(times, wave, vdd, start):
    edges = crossings(times, wave, vdd / 2, "rising")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise SimulationError(f"{len(edges)} rising edges after {start:.3g} s, at least 3 needed")
    return float(np.mean(np.diff(edges))), float(edges[0]), edges


def _placed(placed, period, origin, first_kick, expected=None):
    kicks = []
    drift = 0.0
    for number, (kind, node, phase, charge) in enumerate(placed):
        slot = first_kick + number * KICK_SPACING * period
        # the trapezoid's middle lands on the planned phase of the ring as moved by the kicks before
        cycle = math.ceil((slot - origin - phase - drift) / period)
        centre = origin + phase + drift + cycle * period
        kicks.append((kind, node, centre - 1.5 * KICK_RAMP, charge, phase))
        if expected is not None:
            drift += expected[number]
    return kicks


def plan_kicks(kinds, edges, period, origin, first_kick, charges):
    """Kicks as (kind, node, start time, charge, planned phase in s after the origin).

    Each kind is kicked at the middle of its rising and falling edges, half a 20 to 80% time
    ahead of each, and on the high level between them.
    """
    placed = []
    for kind, (node, _) in kinds.items():
        (rise, rise_time), (fall, fall_time) = edges[kind]["rising"], edges[kind]["falling"]
        high = (rise + ((fall - rise) % period) / 2) % period
        offsets = (rise, rise - rise_time / 2, fall, fall - fall_time / 2, high)
        placed += [(kind, node, offset % period, charges[kind]) for offset in offsets]
    return _placed(placed, period, origin, first_kick)


def plan_doubled(targets, period, origin, first_kick):
    """Kicks at twice the charge on the phases that the ISF run's kicks met.

    targets holds (kind, node, phase met, charge, edge offset step of that kick). Each kick
    is moved by the offsets that the doubled kicks before it are expected to leave, so that
    it meets the ring at the same phase.
    """
    placed = [(kind, node, phase % period, 2 * charge) for kind, node, phase, charge, _ in targets]
    expected = [2 * step for *_, step in targets]
    return _placed(placed, period, origin, first_kick, expected)


def edge_shifts(trains, kick_times, period, settled=SETTLED_AFTER):
    """Lasting edge offset after each kick (s), against the edges before the first kick.

    trains holds the crossing times of each edge train. Every train is fitted with one
    period and one offset between each pair of kicks, from SETTLED_AFTER periods after a kick
    up to the next kick. Returns the offsets after kicks 1..K and the rms residual.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must rise")
    bounds = [(-np.inf, kick_times[0])]
    bounds += [(start + settled * period, end) for start, end in zip(kick_times, list(kick_times[1:]) + [np.inf])]
    rows, targets = [], []
    count = len(trains)
    windows = len(kick_times)
    for index, edges in enumerate(trains):
        edges = np.asarray(edges, dtype=float)
        if len(edges) == 0:
            raise ValueError(f"edge train {index} is empty")
        for edge in edges:
            window = next((w for w, (low, high) in enumerate(bounds) if low <= edge < high), None)
            if window is None:
                continue
            row = np.zeros(count + 1 + windows)
            row[index] = 1.0
            row[count] = round((edge - edges[0]) / period)
            if window > 0:
                row[count + window] = 1.0
            rows.append(row)
            targets.append(edge - edges[0])
    matrix, target = np.array(rows), np.array(targets)
    seen = matrix[:, count + 1:].sum(axis=0)
    if np.any(seen < 2):
        raise ValueError(f"kicks {list(np.nonzero(seen < 2)[0] + 1)} leave fewer than two settled edges")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
    return solution[count + 1:], residual


def kick_sensitivities(offsets, charges, period):
    """h = d(phase)/d(charge) (rad/C) of each kick from the offsets after each kick.

    A later edge is a phase lag, so the phase moves by -2 pi (offset step) / period.
    """
    offsets = np.asarray(offsets, dtype=float)
    steps = np.diff(np.concatenate([[0.0], offsets]))
    charges = np.asarray(charges, dtype=float)
    if steps.shape != charges.shape or np.any(charges == 0):
        raise ValueError("one non-zero charge a kick is needed")
    return -2 * np.pi * steps / period / charges


# isf shape from the node's own slew

def periodic_interp(phase, grid, values, period):
    return np.interp(np.asarray(phase, dtype=float) % period, grid, values, period=period)


def slew_shapes(times, wave, origin, period):
    """Rising and falling slew of one reference period over a phase grid, each peaking at 1."""
    inside = (times >= origin) & (times <= origin + period)
    grid, values = times[inside] - origin, wave[inside]
    if len(grid) < 20:
        raise SimulationError("too few time points in the reference period")
    slope = np.gradient(values, grid)
    rising, falling = np.clip(slope, 0, None), np.clip(-slope, 0, None)
    if rising.max() <= 0 or falling.max() <= 0:
        raise SimulationError("a node of the ring does not toggle")
    return grid, rising / rising.max(), falling / falling.max()


def isf_curve(phases, amplitudes, lead, shapes, widths, period):
    """h at the given phases: each edge's slew shape, moved earlier by lead times its 20 to 80% time."""
    grid, rising, falling = shapes
    return (amplitudes[0] * periodic_interp(np.asarray(phases) + lead * widths[0], grid, rising, period)
            + amplitudes[1] * periodic_interp(np.asarray(phases) + lead * widths[1], grid, falling, period))


def fit_isf(phases, samples, shapes, widths, period):
    """Rising and falling amplitudes and the advance of h over the node's slew shapes.

    A kick counts most a little ahead of the node's 50% crossing, so the shapes are moved
    earlier by a share of each edge's 20 to 80% time, the one that fits the kicks best.
    Returns the amplitudes, the advance and the rms residual over the largest |h|.
    """
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)) or not np.any(samples):
        raise ValueError("kick sensitivities are missing or all zero")
    best = None
    for lead in np.linspace(-0.5, 1.5, 201):
        basis = np.column_stack([isf_curve(phases, unit, lead, shapes, widths, period)
                                 for unit in ((1.0, 0.0), (0.0, 1.0))])
        amplitudes, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ amplitudes - samples) ** 2)) / np.max(np.abs(samples)))
        if best is None or residual < best[2] - 1e-12:
            best = (amplitudes, float(lead), residual)
    return best


def phase_weights(phases, period):
    """Trapezoid weights of a periodic grid of phases, summing to 1."""
    phases = np.asarray(phases, dtype=float) % period
    order = np.argsort(phases)
    ordered = phases[order]
    if len(ordered) < 3 or np.any(np.diff(ordered) <= 0):
        raise ValueError("phase grid needs three or more distinct phases")
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + period]]))
    weights = np.empty_like(ordered)
    weights[:] = (gaps + np.roll(gaps, 1)) / (2 * period)
    result = np.empty_like(weights)
    result[order] = weights
    return result


def isf_phase_noise(frequency_hz, sources, flicker_exponent=1.0):
    """L(f) (one-sided, linear) of uncorrelated cyclostationary sources through their ISF.

    Each source is (weights, h, white, flicker, count) over a phase grid: quadrature weights
    that sum to 1, h in rad/C, white current noise in A^2/Hz and the flicker coefficient in
    A^2 Hz^(e-1), whose density is flicker / f^e. count identical nodes add their power.
    S_phi = [mean(h^2 white) + mean(h sqrt(flicker))^2 / f^e] / (2 pi f)^2 and L = S_phi / 2.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.size == 0 or np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("offsets must be finite and positive")
    if not np.isfinite(flicker_exponent) or flicker_exponent <= 0:
        raise ValueError(f"flicker exponent {flicker_exponent} is not positive")
    white_sum = flicker_sum = 0.0
    count_sources = 0
    for weights, h, white, flicker, count in sources:
        arrays = [np.asarray(value, dtype=float) for value in (weights, h, white, flicker)]
        if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
            raise ValueError("weights, h, white and flicker of a source must be equal rows")
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise ValueError("a source holds a missing or non-finite value")
        weights, h, white, flicker = arrays
        if np.any(white < 0) or np.any(flicker < 0) or abs(weights.sum() - 1) > 1e-6 or count < 1:
            raise ValueError("negative noise, weights not summing to 1 or no node in a source")
        white_sum += count * float(np.sum(weights * h ** 2 * white))
        flicker_sum += count * float(np.sum(weights * h * np.sqrt(flicker))) ** 2
        count_sources += 1
    if count_sources == 0:
        raise ValueError("no noise source")
    omega2 = (2 * np.pi * frequency) ** 2
    white_l = white_sum / omega2 / 2
    flicker_l = flicker_sum / frequency ** flicker_exponent / omega2 / 2
    return {"white": white_l, "flicker": flicker_l, "total": white_l + flicker_l,
            "white_coefficient": white_sum, "flicker_coefficient": flicker_sum}


def flicker_corner_hz(white_coefficient, flicker_coefficient, flicker_exponent=1.0):
    """Offset where the 1/f^(2+e) part meets the 1/f^2 part."""
    if white_coefficient <= 0 or flicker_coefficient < 0:
        raise ValueError("white part must be positive and flicker part not negative")
    return (flicker_coefficient / white_coefficient) ** (1 / flicker_exponent)


def whole_cycle_power(times, current, vdd, edges):
    """Supply power (W) averaged between the first and last of the given edges."""
    if len(edges) < 2:
        raise ValueError("power needs two edges")
    inside = (times >= edges[0]) & (times <= edges[-1])
    grid = np.concatenate([[edges[0]], times[inside], [edges[-1]]])
    drawn = np.interp(grid, times, -np.asarray(current, dtype=float))
    return float(vdd * np.trapezoid(drawn, grid) / (edges[-1] - edges[0]))


# .noise at the bias points

SUPPLIES = {"vdco", "vdig", "vss", "0", "en"}


def neighbourhood(elements, node, held, fixed, depth=3):
    """Kit devices whose noise can reach node with every held node shorted.

    Devices on node, then devices on the nodes of those devices that are neither held nor
    fixed, to the given depth. The depth reaches the tap gates' select nodes, whose noise
    couples into the tap node through the gate capacitance.
    """
    devices = [(name, nodes, model) for name, nodes, model in elements if model and len(nodes) == 4]
    found, frontier, seen = set(), [node], {node}
    for _ in range(depth):
        following = []
        for current in frontier:
            for name, nodes, model in devices:
                if current not in nodes:
                    continue
                found.add((name, model))
                for other in nodes:
                    if other not in seen and other not in held and other not in fixed:
                        seen.add(other)
                        following.append(other)
        frontier = following
    return sorted(found)


def noise_vectors(devices):
    names = []
    for name, model in devices:
        base = f"onoise.m.{name}.m{model}"
        names += [base, base + ".1overf"]
    return names + ["onoise_spectrum"]


def noise_deck(corner, tap, code, held, points, definitions, f0):
    """One ngspice run of every (output node, bias, file, vectors) point, one .noise each."""
    taps = tap_count()
    vdd = corner.vdd
    lines = [f"* ring noise: .noise of the dco at tap {tap} code {code} at {len(points)} bias points",
             corner.includes(), ".options method=trap",
             f"vdco vdco 0 dc {vdd} ac 1", f"vdig vdig 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}"]
    for name, level in zip(line_names(taps), line_levels(taps, tap, code)):
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    lines += [""] + _ring_lines(definitions, taps) + [""] + LOADS + [""]
    # noisy=0: the 1 ohm holds must add no noise of their own
    for node in held:
        lines.append(f"rh_{node} {node} h_{node} 1 noisy=0")
        lines.append(f"vh_{node} h_{node} 0 dc {vdd / 2:g}")
    low = f0 / 10 ** NOISE_DECADES
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for output, bias, file_name, vectors in points:
        lines += [f"alter vh_{node} dc={bias[node]:.6g}" for node in held]
        lines += [f"noise v({output}) vdco dec 1 {low:.6g} {f0:.6g} 1", "setplot noise1",
                  f"wrdata {file_name} {' '.join(vectors)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_noise(path, vectors, f0):
    """Rows of one .noise output: frequencies and each vector in V/sqrt(Hz) over 1 ohm."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no .noise output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty .noise output")
    header = [word.lower() for word in lines[0].split()]
    if header != ["frequency"] + [vector.lower() for vector in vectors]:
        missing = sorted(set(vector.lower() for vector in vectors) - set(header))
        raise SimulationError(f"{path}: columns do not match the requested vectors (missing {missing[:3]})")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape != (NOISE_DECADES + 1, len(header)):
        raise SimulationError(f"{path}: {data.shape} values, expected {(NOISE_DECADES + 1, len(header))}")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise SimulationError(f"{path}: non-finite or negative noise")
    if abs(data[-1, 0] / f0 - 1) > 1e-3:
        raise SimulationError(f"{path}: last frequency {data[-1, 0]:.4g} Hz is not {f0:.4g} Hz")
    return data


def quiet_hold_deck(corner):
    """A 1 kohm noise source read through a 1 ohm hold, which must add nothing."""
    return "\n".join([
        "* ring noise: check that a noisy=0 hold adds no noise", corner.includes(),
        "vin in 0 dc 0 ac 1", "rsource in node 1k", "rh node h 1 noisy=0", "vh h 0 0",
        ".control", "set num_threads=1", "noise v(node) vin lin 1 1e6 1e6",
        "setplot noise1", "print onoise_spectrum", ".endc", ".end", ""])


def check_quiet_hold(corner, temperature_c):
    """Fails unless the hold reads exactly the 1 kohm source's current over 1 ohm."""
    values, _ = run(corner, "ring_noise_hold", quiet_hold_deck(corner), timeout=120)
    found = values.get("onoise_spectrum")
    if found is None:
        raise SimulationError("ring_noise_hold: no onoise_spectrum printed")
    kelvin = temperature_c + 273.15
    expected = math.sqrt(4 * 1.380649e-23 * kelvin / 1e3) * 1.0
    if abs(found / expected - 1) > 0.02:
        raise SimulationError(f"ring_noise_hold: {found:.4g} V/rtHz through the hold, expected {expected:.4g}; "
                              "the 1 ohm hold is not noiseless")
    return found


# the bench

def _reference(corner, tap, code, period_guess, definitions, held):
    stop = WARM_UP + REFERENCE_PERIODS * period_guess
    saved = held + ["ck_div"]
    _, folder = run(corner, "ring_reference", transient_deck(corner, tap, code, [], stop, saved, definitions))
    data = read_columns(folder / "ring.dat", [f"v({node})" for node in saved] + ["i(vdco)"], stop * 0.999)
    return data, saved, stop


def _bias_phases(edges, period):
    phases = list(np.arange(UNIFORM_PHASES) * period / UNIFORM_PHASES)
    for sense in ("rising", "falling"):
        middle, width = edges[sense]
        phases += list(middle + np.linspace(-1.5, 1.5, EDGE_PHASES) * width)
    phases = np.unique(np.round(np.asarray(phases) % period, 16))
    return phases


def _kick_run(corner, tap, code, kicks, period, origin, name, definitions, held):
    stop = kicks[-1][2] + KICK_SPACING * period
    pairs = [(node, start, charge) for _, node, start, charge, _ in kicks]
    _, folder = run(corner, name, transient_deck(corner, tap, code, pairs, stop, held, definitions), timeout=3000)
    data = read_columns(folder / "ring.dat", [f"v({node})" for node in held] + ["i(vdco)"], stop * 0.999)
    trains = []
    for column in range(len(held)):
        for sense in ("rising", "falling"):
            edges = crossings(data[:, 0], data[:, column + 1], corner.vdd / 2, sense)
            trains.append(edges[edges >= WARM_UP])
    centres = [start + 1.5 * KICK_RAMP for _, _, start, _, _ in kicks]
    offsets, residual = edge_shifts(trains, centres, period)
    h = kick_sensitivities(offsets, [charge for _, _, _, charge, _ in kicks], period)
    before = np.concatenate([[0.0], offsets[:-1]])
    phases = np.asarray(centres) - origin - before
    return h, phases % period, residual, offsets


def ring_noise_figures(corner, tap, code, period_guess):
    """ISF, bias-point noise and L(f) of the DCO at one tap and fine code."""
    began = time.process_time()
    children = _child_cpu()
    definitions = dco_definitions()
    kinds = ring_kinds(tap)
    held = held_nodes(tap)
    vdd = corner.vdd
    check_quiet_hold(corner, corner.temp)

    # reference periods, edges of each kind, power
    data, saved, reference_stop = _reference(corner, tap, code, period_guess, definitions, held)
    times = data[:, 0]
    column = {node: index + 1 for index, node in enumerate(saved)}
    period, _, first_edges = reference_period(times, data[:, column["c0"]], vdd, WARM_UP)
    origin = float(first_edges[-2])
    edges = {kind: node_edges(times[times >= WARM_UP], data[times >= WARM_UP, column[node]], vdd, period, origin)
             for kind, (node, _) in kinds.items()}
    power = whole_cycle_power(times, data[:, -1], vdd, first_edges)
    shapes = {kind: slew_shapes(times, data[:, column[node]], origin, period) for kind, (node, _) in kinds.items()}

    # isf from the kicks, then the same kicks at twice the charge
    charges = {kind: HEAVY_KICK_CHARGE if node in HEAVY_NODES else KICK_CHARGE for kind, (node, _) in kinds.items()}
    first_kick = reference_stop + period
    kicks = plan_kicks(kinds, edges, period, origin, first_kick, charges)
    if not 20 <= len(kicks) <= 50:
        raise SimulationError(f"{len(kicks)} kicks planned, the ISF run takes 20 to 50")
    h, phases, residual, offsets = _kick_run(corner, tap, code, kicks, period, origin, "ring_isf", definitions,
                                            held)
    steps = np.diff(np.concatenate([[0.0], offsets]))
    firsts = [next(index for index, kick in enumerate(kicks) if kick[0] == kind) for kind in kinds]
    doubled = plan_doubled([(kicks[index][0], kicks[index][1], phases[index], kicks[index][3], steps[index])
                            for index in firsts], period, origin, first_kick)
    h_double, phases_double, residual_double, _ = _kick_run(corner, tap, code, doubled, period, origin,
                                                            "ring_isf_double", definitions, held)
    mismatch = np.abs((phases_double - phases[firsts] + period / 2) % period - period / 2)

    isf, fit_residuals, linearity = {}, {}, {}
    for kind in kinds:
        picked = [index for index, kick in enumerate(kicks) if kick[0] == kind]
        widths = (edges[kind]["rising"][1], edges[kind]["falling"][1])
        amplitudes, lead, fit_residuals[kind] = fit_isf(phases[picked], h[picked], shapes[kind], widths, period)
        isf[kind] = (amplitudes, lead, widths)
        single = h[picked[0]]
        twice = h_double[list(kinds).index(kind)]
        linearity[kind] = abs(twice - single) / max(np.max(np.abs(h[picked])), 1e-300)
    worst_linear = max(linearity.values())
    if worst_linear > LINEAR_TOLERANCE:
        raise SimulationError(f"kicks are not small enough to be linear: h moves by {worst_linear:.1%} at twice "
                              f"the charge ({max(linearity, key=linearity.get)})")

    # .noise at the bias points of each kind
    elements = element_nodes(_ring_lines(definitions, tap_count()), definitions)
    fixed = SUPPLIES | set(line_names(tap_count()))
    f0 = 1 / period
    points, layout = [], []
    for kind, (node, _) in kinds.items():
        devices = neighbourhood(elements, node, set(held), fixed)
        vectors = noise_vectors(devices)
        grid = _bias_phases(edges[kind], period)
        for index, phase in enumerate(grid):
            bias = {other: float(np.interp(origin + phase, times, data[:, column[other]])) for other in held}
            file_name = f"noise_{kind}_{index}.dat"
            points.append((node, bias, file_name, vectors))
            layout.append((kind, index, phase, devices, vectors, file_name))
    _, folder = run(corner, "ring_noise", noise_deck(corner, tap, code, held, points, definitions, f0),
                    timeout=3000)

    rows = {}
    captured = []
    for kind, index, phase, devices, vectors, file_name in layout:
        table = read_noise(folder / file_name, vectors, f0)
        total = table[:, 1:-1:2] ** 2
        flicker = table[:, 2:-1:2] ** 2
        captured.append(float(np.min(total.sum(axis=1) / np.maximum(table[:, -1] ** 2, 1e-300))))
        rows.setdefault(kind, []).append((phase, devices, total, flicker, table[:, 0]))
    least_captured = float(min(captured))
    if least_captured < 0.98:
        raise SimulationError(f"the devices read at a node hold only {least_captured:.1%} of its noise")

    frequency = rows[next(iter(rows))][0][4]
    low_sum = sum(flicker[0].sum() for entries in rows.values() for _, _, _, flicker, _ in entries)
    ref_sum = sum(flicker[2].sum() for entries in rows.values() for _, _, _, flicker, _ in entries)
    if not (low_sum > 0 and ref_sum > 0):
        raise SimulationError("no flicker noise in the .noise outputs")
    exponent = float(np.log10(low_sum / ref_sum) / np.log10(frequency[2] / frequency[0]))

    sources, groups = [], {group: [] for group in GROUPS}
    split = {group: [0.0, 0.0] for group in GROUPS}
    for kind, entries in rows.items():
        grid = np.array([entry[0] for entry in entries])
        weights = phase_weights(grid, period)
        amplitudes, lead, widths = isf[kind]
        curve = isf_curve(grid, amplitudes, lead, shapes[kind], widths, period)
        devices = entries[0][1]
        count = kinds[kind][1]
        for number, (name, _) in enumerate(devices):
            white = np.array([entry[2][-1, number] for entry in entries])
            flicker = np.array([entry[3][2, number] for entry in entries]) * frequency[2] ** exponent
            source = (weights, curve, white, flicker, count)
            sources.append(source)
            group = device_group(name)
            groups[group].append(source)
            split[group][0] += count * float(np.sum(weights * white))
            split[group][1] += count * float(np.sum(weights * flicker)) / 1e6 ** exponent

    offsets = np.asarray(OFFSETS_HZ)
    level = isf_phase_noise(offsets, sources, exponent)
    corner_hz = flicker_corner_hz(level["white_coefficient"], level["flicker_coefficient"], exponent)
    at_1mhz = {group: float(10 * np.log10(isf_phase_noise([1e6], members, exponent)["total"][0]))
               for group, members in groups.items() if members}
    cpu = time.process_time() - began + _child_cpu() - children
    return {
        "ring_pn_1mhz_dbc": float(10 * np.log10(np.interp(1e6, offsets, level["total"]))),
        "ring_flicker_corner_khz": corner_hz / 1e3,
        "dco_power_mw": power * 1e3,
        "ring_noise_cpu_s": cpu,
        "ring_white_1mhz_dbc": float(10 * np.log10(level["white_coefficient"] / (2 * (2 * np.pi * 1e6) ** 2))),
        "table": [(float(f), float(10 * np.log10(value))) for f, value in zip(offsets, level["total"])],
        "period_ps": period * 1e12,
        "isf": {kind: (float(amplitudes[0]), float(amplitudes[1])) for kind, (amplitudes, _, _) in isf.items()},
        "isf_lead": {kind: lead for kind, (_, lead, _) in isf.items()},
        "fit_residual": fit_residuals,
        "linearity": linearity,
        "edge_residual_ps": max(residual, residual_double) * 1e12,
        "doubled_phase_mismatch_ps": float(np.max(mismatch)) * 1e12,
        "kicks": len(kicks),
        "flicker_exponent": exponent,
        "captured": least_captured,
        "groups_1mhz_dbc": at_1mhz,
        "group_noise": split,
    }


def _child_cpu():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
