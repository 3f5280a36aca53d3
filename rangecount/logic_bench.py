"""Bench logic: the RTL through d_cosim in the behavioural loop, judged case by case.

The loop is the model's (dco.va, the XSPICE divider and TDC) with the committed tt parameters
in model/params_tt.json, which are not fitted again here. failures counts failed checks, a case
that could not run or be judged counting as one, and cases counts the cases that ran.
"""

import argparse
import bisect
import fnmatch
import json
import os
import resource
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from model import deck, records
from model.fit import period_law
from model.run import checked_run

ROOT = deck.ROOT
PARAMS = ROOT / "model" / "params_tt.json"
WORKDIR = ROOT / "build" / "dev" / "logic"

REF_PERIOD = 20e-9
RELEASE = 100e-9
PROCESSES = 2

# rules of the specification and the architecture
LOCK_LIMIT = 4e-6
LOCK_CYCLES = 32
LOSS_LIMIT = 1.5e-9
LOSS_CYCLES = 4
TRACK_TIMEOUT = 256
SEARCH_WINDOWS = 4
GAIN_TOLERANCE = 0.10
MONITOR_PERIODS = 4

# a lock flag must have held this long before the end of a run to count
LOCK_HELD = 0.5e-6

# register map of the logic
CTRL, TAP, FINE, GAIN, RHO, HEAD = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
STATUS, CAUSE, TRIM_LOW, TRIM_HIGH, WINDOWS = 0x6, 0x7, 0x8, 0x9, 0xC
RESTORE, RESTORE_SLOW = 0x01, 0x03

PROBES = {
    "edges": ["ref", "div"],
    "flags": ["ref", "lock", "cal_err", "restart", "trim", "dco_en"],
    "codes": ["ref"] + deck.THERMO + deck.FINE + deck.RDATA + ["p0", "p1", "p2", "s"],
}


class CaseError(RuntimeError):
    """A case whose records cannot be judged."""


# judging functions

def phase_record(ref_edges, div_edges, period):
    """(reference edge, divided edge minus it) for each reference edge; None where no divided
    edge lies within half a period of it."""
    record = []
    for ref in ref_edges:
        index = bisect.bisect_left(div_edges, ref)
        near = [div_edges[i] for i in (index - 1, index) if 0 <= i < len(div_edges)]
        error = min((edge - ref for edge in near), key=abs, default=None)
        record.append((ref, error if error is not None and abs(error) <= period / 2 else None))
    return record


def lock_violations(record, flag_rows, t_lsb, cycles=LOCK_CYCLES, loss=LOSS_LIMIT, loss_cycles=LOSS_CYCLES,
                    skew=0.0):
    """Each disagreement of the lock flag with the true phase error.

    The flag may rise only after the given number of reference cycles within one TDC step, and
    must be low one cycle after loss_cycles readings past the loss limit (a missing divided edge
    counts as past it). Both bounds are widened by the model TDC's skew (tdc_skew) and no more.
    """
    if not record:
        raise CaseError("no reference edges to judge the lock flag by")
    if not 0 <= skew < t_lsb / 2:
        raise CaseError(f"TDC skew {skew!r} s is not between 0 and half a step")
    step, limit = t_lsb + skew, loss + skew
    found = []
    for rise in records.rising(flag_rows, "lock"):
        # the edge that the logic raises the flag on carries no reading yet
        before = [error for edge, error in record if edge < rise - 1e-9][-cycles:]
        good = len(before) - max((i + 1 for i, error in enumerate(before)
                                  if error is None or abs(error) > step), default=0)
        if good < cycles:
            found.append(f"lock rose at {rise * 1e6:.3f} us after {good} cycles within one TDC step")
    beyond = 0
    for index, (edge, error) in enumerate(record):
        beyond = beyond + 1 if error is None or abs(error) > limit else 0
        late = index + 2
        if beyond >= loss_cycles and late < len(record):
            when = record[late][0] + 2e-9
            if records.value_at(flag_rows, "lock", when) == 1:
                found.append(f"lock high at {when * 1e6:.3f} us after {beyond} cycles past {loss * 1e9:.1f} ns")
                break
    return found


def locked_within(flag_rows, start, limit, stop, held=LOCK_HELD):
    """Time from start to the lock flag's last rise, and the failure ('' when met).

    The flag must rise after start, no later than start + limit, and stay high to the end of a
    run that goes on at least held past start + limit.
    """
    if stop < start + limit + held:
        raise CaseError(f"run ends {(stop - start) * 1e6:.2f} us after its start, too short to judge "
                        f"a lock within {limit * 1e6:.1f} us")
    rises = [edge for edge in records.rising(flag_rows, "lock") if edge > start]
    if not rises:
        return None, "lock flag did not rise"
    took = rises[-1] - start
    if records.final(flag_rows)["lock"] != 1:
        return took, "lock flag fell again"
    if took > limit:
        return took, f"lock after {took * 1e6:.3f} us, past {limit * 1e6:.1f} us"
    return took, ""


def rises_within(flag_rows, name, start, latest, earliest=0.0):
    """Time from start to the flag's first rise, and the failure ('' when it rises between
    earliest and latest)."""
    rises = [edge for edge in records.rising(flag_rows, name) if edge > start]
    if records.value_at(flag_rows, name, start) == 1:
        return 0.0, f"{name} already high"
    if not rises:
        return None, f"{name} did not rise"
    took = rises[0] - start
    if took > latest:
        return took, f"{name} rose {took * 1e6:.3f} us after the start, past {latest * 1e6:.3f} us"
    if took < earliest:
        return took, f"{name} rose {took * 1e6:.3f} us after the start, before {earliest * 1e6:.3f} us"
    return took, ""


def falls_within(flag_rows, name, start, latest):
    """Time from start to the flag's first fall, and the failure ('' when it falls by latest and
    stays low to then)."""
    falls = [edge for edge in records.falling(flag_rows, name) if edge > start]
    if records.value_at(flag_rows, name, start) != 1:
        return None, f"{name} was not high at the start"
    if not falls or falls[0] - start > latest:
        return None, f"{name} still high {latest * 1e9:.0f} ns after the start"
    if records.value_at(flag_rows, name, start + latest) != 0:
        return falls[0] - start, f"{name} high again {latest * 1e9:.0f} ns after the start"
    return falls[0] - start, ""


def windows_violation(windows, limit=SEARCH_WINDOWS):
    """Failure ('' when met) for the search windows that the WINDOWS register counted."""
    if windows is None:
        return "WINDOWS not read"
    if not 1 <= windows <= limit:
        return f"{windows} search windows, not 1 to {limit}"
    return ""


def gain_violation(gain, model, tolerance=GAIN_TOLERANCE):
    """Failure ('' when met) for the GAIN register (256 K) against the model's K."""
    if gain is None:
        return "GAIN not read"
    if not model > 0:
        raise CaseError(f"model K {model} is not positive")
    error = gain / 256 / model - 1
    if abs(error) > tolerance:
        return f"GAIN {gain} is K {gain / 256:.3f}, {error * 100:+.1f}% from the model's {model:.3f}"
    return ""


def timeout_violations(flag_rows, period, stop, timeout=TRACK_TIMEOUT, slack=16):
    """Stretches with the divider running and lock, cal_err and restart low past the timeout.

    A stretch starts where a divider restart ends, which is only with the DCO running, and ends at
    the next restart (a search, or the DCO's stop), at a rise of lock or cal_err, or at the stop.
    """
    found = []
    for start in records.falling(flag_rows, "restart"):
        ends = [stop]
        for name in ("restart", "lock", "cal_err"):
            ends += [edge for edge in records.rising(flag_rows, name) if edge > start][:1]
        cycles = (min(ends) - start) / period
        if cycles > timeout + slack:
            found.append(f"tracked {cycles:.0f} cycles from {start * 1e6:.3f} us with lock and cal_err low")
    return found


def seed_tap(trim, n, rho, head, taps=deck.TAPS):
    """First tap of a search, (8C - 4 N HEAD) / (N RHO) rounded and clamped to the taps."""
    numerator = max(8 * trim - 4 * n * head, 0) + (n * rho) // 2
    return min(numerator // (n * rho), taps - 1)


# model plant

def load_params(path=PARAMS):
    params = json.loads(Path(path).read_text())
    params.pop("generated_by", None)
    return params


def k_model(params, n, tap):
    """K between fine codes 64 and 192 at a tap, as the logic's two ramps measure it."""
    step = (period_law(params, tap, 192) - period_law(params, tap, 64)) / 128
    return n * float(step) / params["t_lsb"]


def lock_point(params, n, period=REF_PERIOD):
    """Tap and fine code of the model nearest N times the reference, the code nearest mid-range."""
    target = period / n
    best = None
    for tap in range(deck.TAPS):
        periods = period_law(params, tap, np.arange(256))
        if not periods[0] <= target <= periods[-1]:
            continue
        code = int(np.argmin(np.abs(periods - target)))
        if best is None or abs(code - 128) < abs(best[1] - 128):
            best = (tap, code)
    if best is None:
        raise CaseError(f"no tap of the model reaches {target * 1e12:.1f} ps")
    return best


# The lock judge allows the model TDC's skew on top of one step and the loss limit. It is measured
# in a run of its own on windows of known width around one step and around the loss limit's step
# count, of both signs, as the largest distance from that count of steps of a window read on either
# side of it. The windows lie a quarter of a ps apart, so an exact TDC reads that much. The run ends
# before 1 us, because the sources' edge times are written to 7 digits, which past 1 us rounds them
# to whole ps.
SKEW_SPAN = 2e-12
SKEW_SPACING = 0.25e-12
SKEW_PERIOD = 10e-9


def skew_windows(t_lsb, loss=LOSS_LIMIT, span=SKEW_SPAN, spacing=SKEW_SPACING):
    """Divided edge minus reference edge of each window, and the step count it straddles."""
    count = int(round(span / spacing))
    windows = []
    for steps in (1, int(round(loss / t_lsb))):
        for sign in (1, -1):
            windows += [(sign * (steps * t_lsb + k * spacing), steps) for k in range(-count, count + 1)]
    return windows


def skew_of(readings, t_lsb):
    """TDC skew from (window, steps straddled, stages read, lead) of each window; a window lost,
    a wrong lead flag or a reading that does not rise with the window fails."""
    groups = {}
    for window, steps, stages, lead in readings:
        if stages is None or lead is None:
            raise CaseError(f"no TDC reading of the {window * 1e12:+.2f} ps window")
        if lead != (window > 0):
            raise CaseError(f"the {window * 1e12:+.2f} ps window read lead {lead}")
        groups.setdefault((steps, window > 0), []).append((abs(window), stages))
    if not groups:
        raise CaseError("no TDC windows to measure the skew by")
    skew = 0.0
    for (steps, _), group in groups.items():
        short = [width for width, stages in group if stages < steps]
        long = [width for width, stages in group if stages >= steps]
        if not short or not long or max(short) >= min(long):
            raise CaseError(f"the TDC's reading of windows around {steps} steps does not rise through "
                            f"{steps} stages")
        skew = max(skew, abs(max(short) - steps * t_lsb), abs(min(long) - steps * t_lsb))
    return skew


def tdc_skew(params, workdir, osdi=deck.OSDI):
    """The model TDC's skew against windows timed on the same reference and divided lines that
    the lock judge reads."""
    t_lsb = params["t_lsb"]
    windows = skew_windows(t_lsb)
    rising = [(index + 1) * SKEW_PERIOD for index in range(len(windows))]
    stop = rising[-1] + SKEW_PERIOD
    names = ["ref", "div", "lead"] + deck.COUNT + deck.PHASE
    stimulus = SimpleNamespace(rising=rising, edge=200e-12, stop=stop, dco_phase=0.0)
    # the DCO off and the divider left out, so only the two sources open and close the windows
    text = deck.open_loop_deck(params, stimulus, Path(workdir) / "tdc_skew", [(0.0, {})], {"skew": names},
                               osdi=osdi, div_rising=[edge + window for edge, (window, _) in zip(rising, windows)])
    checked_run(workdir, "tdc_skew", text, stop)
    rows = records.read_table(Path(workdir) / "tdc_skew" / "skew.txt", names)
    ref_edges, div_edges = records.rising(rows, "ref"), records.rising(rows, "div")
    if len(ref_edges) != len(windows) or len(div_edges) != len(windows):
        raise CaseError(f"the skew run shows {len(ref_edges)} reference and {len(div_edges)} divided edges "
                        f"of {len(windows)} windows")
    readings = []
    for ref, div, (_, steps) in zip(ref_edges, div_edges, windows):
        values = {name: records.value_at(rows, name, max(ref, div) + SKEW_PERIOD / 2) for name in names[2:]}
        bits = [values[name] for name in deck.COUNT + deck.PHASE]
        stages = None if None in bits else records.tdc_stages(bits[:deck.COUNT_BITS], bits[deck.COUNT_BITS:])
        readings.append((div - ref, steps, stages, values["lead"]))
    return skew_of(readings, t_lsb)


# stimulus

@dataclass
class Case:
    name: str
    kind: str
    n: int
    stop: float
    rising: list
    events: list
    reads: list = field(default_factory=list)
    period: float = REF_PERIOD
    dco_phase: float = 0.0
    plant: dict = field(default_factory=dict)
    about: dict = field(default_factory=dict)


def reference_edges(first, stop, period=REF_PERIOD, step_time=None, step_pct=0.0, gaps=()):
    edges = deck.reference_edges(period, first, stop, step_time, step_pct)
    return [edge for edge in edges if not any(begin <= edge < end for begin, end in gaps)]


def first_edge(phase_ns=0.0, period=REF_PERIOD):
    offset = (RELEASE + phase_ns * 1e-9) % period
    return offset if offset > 1e-9 else offset + period


def after_release(rising, index):
    return [edge for edge in rising if edge > RELEASE][index]


class Port:
    """Reset, divide ratio and register port of one case as source events."""

    def __init__(self, n, address=GAIN):
        self.events = [(0.0, {"rst_n": 0, **self._bits(deck.RATIO, n), **self._bits(deck.ADDRESS, address)}),
                       (RELEASE, {"rst_n": 1})]
        self.reads = []

    @staticmethod
    def _bits(names, value):
        return {name: (value >> j) & 1 for j, name in enumerate(names)}

    def write(self, edge, period, address, data):
        """A write sampled at edge; lines change half a period before it, the strobe falls a
        quarter after it."""
        self.events.append((edge - period / 2, {**self._bits(deck.ADDRESS, address),
                                                **self._bits(deck.WDATA, data), "wr": 1}))
        self.events.append((edge + period / 4, {"wr": 0}))

    def read(self, label, edge, period, address):
        """The register on the port from a quarter period after edge, sampled half a period later."""
        self.events.append((edge + period / 4, self._bits(deck.ADDRESS, address)))
        self.reads.append((label, address, edge + 3 * period / 4))

    def ratio(self, time, n):
        self.events.append((time, self._bits(deck.RATIO, n)))


def read_out(port, rising, start, period, registers):
    """Reads of several registers on successive edges from start; the time after the last."""
    edges = [edge for edge in rising if edge >= start]
    if len(edges) < len(registers) + 1:
        raise CaseError("too few reference edges for the reads")
    for edge, (label, address) in zip(edges, registers):
        port.read(label, edge, period, address)
    return edges[len(registers)] + period / 2


CALIBRATION_READS = [("gain", GAIN), ("windows", WINDOWS), ("cause", CAUSE)]


def cold_case(name, n, phase_ns=0.0, dco_phase=0.0, period=REF_PERIOD, kind="cold", about=None):
    first = first_edge(phase_ns, period)
    stop = RELEASE + LOCK_LIMIT + LOCK_HELD + period
    rising = reference_edges(first, stop + 4 * period, period)
    port = Port(n)
    end = read_out(port, rising, stop, period, CALIBRATION_READS)
    rising = [edge for edge in rising if edge < end + period]
    return Case(name, kind, n, end, rising, port.events, port.reads, period, dco_phase,
                about={"lock_from": RELEASE, "judged_to": stop, **(about or {})})


def cold_starts(ratios=(6, 9, 12), phases=8):
    """Reference and ring start phases swept together over one period, as the model's cold starts do."""
    return [cold_case(f"cold_n{n:02d}_p{k}", n, REF_PERIOD * 1e9 * k / phases, k / phases)
            for n in ratios for k in range(phases)]


def band_cases(params, ratios=(6, 9, 12), eighths=8):
    """Target moved from the centre of the nearest tap's fine range towards the next tap in eighths."""
    cases = []
    for n in ratios:
        centre = {tap: float(period_law(params, tap, 128)) for tap in range(deck.TAPS)}
        tap = min(centre, key=lambda t: abs(centre[t] - REF_PERIOD / n))
        if tap + 1 >= deck.TAPS:
            raise CaseError(f"no tap above {tap} at N = {n}")
        for k in range(eighths):
            target = centre[tap] + k / eighths * (centre[tap + 1] - centre[tap])
            cases.append(cold_case(f"band_n{n:02d}_e{k}", n, period=n * target, kind="band",
                                   about={"tap": tap, "eighth": k}))
    return cases


def restore_writes(port, rising, period, codes, ctrl=RESTORE, first=3):
    """TAP, FINE, GAIN, TRIM and CTRL written back to back from the given edge after release."""
    writes = [(TAP, codes["tap"]), (FINE, codes["fine"]), (GAIN, codes["gain"]),
              (TRIM_LOW, codes["trim"] & 0xFF), (TRIM_HIGH, codes["trim"] >> 8), (CTRL, ctrl)]
    for index, (address, data) in enumerate(writes):
        port.write(after_release(rising, first + index), period, address, data)
    port.events.append((after_release(rising, first + len(writes)) + period / 4,
                        Port._bits(deck.ADDRESS, GAIN)))
    return after_release(rising, first + len(writes) - 1)


def restored_codes(params, n, period=REF_PERIOD):
    tap, fine = lock_point(params, n, period)
    return {"tap": tap, "fine": fine, "gain": int(round(256 * k_model(params, n, tap))),
            "trim": int(round(period / params["t_lsb"]))}


def restore_cases(params):
    cases, n = [], 12
    for ctrl, gear in ((RESTORE, "fast"), (RESTORE_SLOW, "slow")):
        stop = RELEASE + LOCK_LIMIT + LOCK_HELD + REF_PERIOD
        rising = reference_edges(first_edge(), stop + 8 * REF_PERIOD)
        port = Port(n)
        codes = restored_codes(params, n)
        written = restore_writes(port, rising, REF_PERIOD, codes, ctrl)
        end = read_out(port, rising, stop, REF_PERIOD, [("tap", TAP), ("gain", GAIN), ("cause", CAUSE)])
        cases.append(Case(f"restore_{gear}", "restore", n, end, [e for e in rising if e < end + REF_PERIOD],
                          port.events, port.reads,
                          about={"codes": codes, "written": written, "judged_to": stop, "lock_from": RELEASE}))
    return cases


# Lock falls about 5 cycles into a 2% or 5% step, the fast gear then runs for 40 cycles and the
# flag needs 32 more, which is the rule's relock within about 60 cycles. The bound adds one more
# fast-gear run of 40 cycles for a tracked tap step, and stays well inside the TRACK timeout.
RELOCK_LIMIT = 100 * REF_PERIOD


def step_taps(params, n, tap, step_pct, period=REF_PERIOD):
    """Taps that tracking may end at after a step: the restored tap when codes 8 to 247 of it
    reach the new target, the next tap towards it when none does, both near an end."""
    target = period / (1 + step_pct / 100) / n
    reach = period_law(params, tap, np.array([0, 8, 247, 255]))
    neighbour = tap - 1 if target < reach[1] else tap + 1
    if reach[1] <= target <= reach[2]:
        return {tap}
    if reach[0] <= target <= reach[3]:
        return {tap, neighbour}
    return {neighbour}


def step_cases(params, steps=((6, 1.0), (6, -1.0), (12, 1.0), (12, -1.0), (6, 2.0), (6, -2.0), (12, 2.0),
                              (12, -2.0), (6, 5.0), (6, -5.0), (12, 5.0), (12, -5.0))):
    """Reference frequency steps from a restored lock, 3 us after release. Steps of 2% and more
    are judged for a relock by tracking, run on past a whole TRACK timeout after the step."""
    cases = []
    for n, step in steps:
        step_time = RELEASE + 3e-6
        after = TRACK_TIMEOUT * REF_PERIOD + LOCK_HELD if abs(step) >= 2 else 2e-6
        stop = step_time + after
        rising = reference_edges(first_edge(), stop + 4 * REF_PERIOD, step_time=step_time, step_pct=step)
        port = Port(n)
        codes = restored_codes(params, n)
        restore_writes(port, rising, REF_PERIOD, codes)
        about = {"step_time": step_time, "step_pct": step}
        if abs(step) >= 2:
            port.read("windows_before", [edge for edge in rising if edge < step_time][-2], REF_PERIOD, WINDOWS)
            stop = read_out(port, rising, stop, REF_PERIOD, [("windows", WINDOWS)])
            rising = [edge for edge in rising if edge < stop + REF_PERIOD]
            about.update(relock_limit=RELOCK_LIMIT, judged_to=step_time + after,
                         taps=sorted(step_taps(params, n, codes["tap"], step)))
        name = f"step_n{n:02d}_{'up' if step > 0 else 'down'}{abs(step):g}"
        cases.append(Case(name, "step", n, stop, rising, port.events, port.reads, about=about))
    return cases


def reference_lost_in_lock(params, n=12):
    begin = RELEASE + 3e-6
    end = begin + 2e-6
    stop = end + 0.5e-6
    first = first_edge()
    rising = reference_edges(first, stop + REF_PERIOD, gaps=[(begin, end)])
    port = Port(n)
    restore_writes(port, rising, REF_PERIOD, restored_codes(params, n))
    return Case("reference_lost_lock", "lost_lock", n, stop, rising, port.events,
                about={"begin": begin, "end": end})


def reference_lost_in_search(n=12):
    begin = RELEASE + 0.5e-6
    end = begin + 0.4e-6
    stop = end + LOCK_LIMIT + LOCK_HELD + REF_PERIOD
    rising = reference_edges(first_edge(), stop + 4 * REF_PERIOD, gaps=[(begin, end)])
    port = Port(n)
    done = read_out(port, rising, stop, REF_PERIOD, CALIBRATION_READS)
    return Case("reference_lost_search", "lost_search", n, done, [e for e in rising if e < done + REF_PERIOD],
                port.events, port.reads, about={"begin": begin, "end": end, "lock_from": end, "judged_to": stop})


def no_reference(n=12):
    stop = RELEASE + 1.5e-6
    return Case("no_reference", "no_reference", n, stop, [], Port(n).events, about={"earliest": 0.5e-6,
                                                                                  "latest": 1.5e-6})


def ratio_change(old=9, new=12):
    change = RELEASE + 3.5e-6
    stop = change + LOCK_LIMIT + LOCK_HELD + REF_PERIOD
    rising = reference_edges(first_edge(), stop + 8 * REF_PERIOD)
    port = Port(old, address=TAP)
    port.ratio(change, new)
    done = read_out(port, rising, stop, REF_PERIOD,
                    [("trim_low", TRIM_LOW), ("trim_high", TRIM_HIGH), ("rho", RHO), ("head", HEAD), ("cause", CAUSE)])
    return Case(f"ratio_change_{old}_{new}", "ratio_change", new, done, [e for e in rising if e < done + REF_PERIOD],
                port.events, port.reads, about={"change": change, "judged_to": stop, "old": old})


def ratio_invalid(bad=13, good=12):
    """Power-up with a ratio out of range, then a valid one."""
    change = RELEASE + 0.6e-6
    stop = change + LOCK_LIMIT + LOCK_HELD + REF_PERIOD
    rising = reference_edges(first_edge(), stop + REF_PERIOD)
    port = Port(bad)
    port.ratio(change, good)
    return Case(f"ratio_invalid_{bad}", "ratio_invalid", good, stop, rising, port.events,
                about={"change": change, "bad": bad})


def slow_plant(params, n=12, margin=1.05):
    """The ring's fixed delay raised until the shortest tap at fine code 0 runs 5% slow of N times
    the reference."""
    shortfall = margin * REF_PERIOD / n - float(period_law(params, 0, 0))
    return {"t_0": params["t_0"] + max(shortfall, 0.0) / 2}


def cannot_calibrate(params, n=12):
    stop = RELEASE + LOCK_LIMIT
    rising = reference_edges(first_edge(), stop + 4 * REF_PERIOD)
    port = Port(n)
    done = read_out(port, rising, stop, REF_PERIOD, [("cause", CAUSE), ("tap", TAP)])
    return Case("cannot_calibrate", "cannot_calibrate", n, done, [e for e in rising if e < done + REF_PERIOD],
                port.events, port.reads, plant=slow_plant(params, n), about={"latest": LOCK_LIMIT})


def register_case(params, n=12):
    """Cold start, then in tracking every writable register back to back and a restore."""
    start = RELEASE + 3e-6
    rising = reference_edges(first_edge(), start + 1e-6)
    codes = restored_codes(params, n)
    trim = codes["trim"] + 4
    writes = [("rho", RHO, 43), ("head", HEAD, 65), ("trim_low", TRIM_LOW, trim & 0xFF),
              ("trim_high", TRIM_HIGH, trim >> 8), ("tap", TAP, codes["tap"]), ("fine", FINE, codes["fine"]),
              ("gain", GAIN, codes["gain"]), ("ctrl", CTRL, RESTORE)]
    port = Port(n)
    edges = [edge for edge in rising if edge >= start]
    for edge, (_, address, data) in zip(edges, writes):
        port.write(edge, REF_PERIOD, address, data)
    # the restored codes are in use while the gains are solved, the rest hold
    reads = [("tap", TAP), ("fine", FINE), ("gain", GAIN), ("rho", RHO), ("head", HEAD),
             ("trim_low", TRIM_LOW), ("trim_high", TRIM_HIGH)]
    done = read_out(port, rising, edges[len(writes) + 2], REF_PERIOD, reads)
    expected = {label: data for label, _, data in writes if label != "ctrl"}
    return Case("registers", "registers", n, done, [e for e in rising if e < done + REF_PERIOD], port.events,
                port.reads, about={"expected": expected})


def gain_plant(params, factor=3.0):
    """Binary fine bits weighted by factor: the two ramps, between thermometer codes, measure the
    fitted gain, while the loop dithers inside a unit at factor times it."""
    return {f"w_b{j}": factor * params[f"w_b{j}"] for j in range(deck.FINE_BINARY)}


def gain_mismatch(params, n=12):
    stop = RELEASE + 14e-6
    rising = reference_edges(first_edge(), stop + REF_PERIOD)
    return Case("gain_three_times", "gain_mismatch", n, stop, rising, Port(n, address=STATUS).events,
                plant=gain_plant(params))


def gain_after_lock(params, n=12, factor=4):
    """A cold start to lock, then a restore of the model's lock codes with GAIN written as a quarter
    of the model's K, so that in tracking the plant's gain is four times its calibration."""
    restore = RELEASE + 3.5e-6
    stop = restore + 14e-6
    rising = reference_edges(first_edge(), stop + REF_PERIOD)
    port = Port(n, address=STATUS)
    codes = restored_codes(params, n)
    codes["gain"] = int(round(codes["gain"] / factor))
    first = sum(1 for edge in rising if RELEASE < edge < restore)
    restore_writes(port, rising, REF_PERIOD, codes, first=first)
    return Case("gain_four_times_after_lock", "gain_mismatch", n, stop, rising, port.events)


def all_cases(params):
    return (cold_starts() + band_cases(params) + step_cases(params) + restore_cases(params)
            + [reference_lost_in_lock(params), reference_lost_in_search(), no_reference(), ratio_change(),
               ratio_invalid(), cannot_calibrate(params), register_case(params), gain_mismatch(params),
               gain_after_lock(params)])


# simulation

@dataclass
class Run:
    edges: list
    flags: list
    codes: list
    ref_edges: list
    div_edges: list
    record: list
    reads: dict


def case_deck(case, params, folder, cosim=deck.COSIM, osdi=deck.OSDI):
    for path, target in ((osdi, "osdi"), (cosim, "cosim")):
        if not Path(path).exists():
            raise FileNotFoundError(f"{path} is missing (make {target})")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.vector_file(folder / "port.txt", deck.PORT_SOURCES, case.events)
    plant = {**params, **case.plant}
    # the reference is low between edges that a gap leaves out
    reference = deck.reference_pwl(case.rising, plant["vdd"], 200e-12, case.stop, width=case.period / 2)
    return (f"* rangecount logic bench {case.name}\n" + reference + deck.digital_models() + deck.bridges(plant)
            + deck.source_part(deck.PORT_SOURCES, "port.txt") + deck.logic_part(plant, Path(cosim).resolve())
            + deck.retime_part(plant) + deck.dco_part(plant, case.dco_phase) + deck.divider_part(plant)
            + deck.tdc_part(plant) + deck.control(SimpleNamespace(stop=case.stop), Path(osdi).resolve(), PROBES,
                                                  plant["max_step"]))


def register_value(rows, time):
    bits = [records.value_at(rows, line, time) for line in deck.RDATA]
    if any(bit is None for bit in bits):
        return None
    return sum(bit << j for j, bit in enumerate(bits))


def tap_at(rows, time):
    lines = [records.value_at(rows, line, time) for line in deck.THERMO]
    return None if None in lines else sum(lines)


def fine_at(rows, time):
    units = [records.value_at(rows, f"ft{j}", time) for j in range(deck.FINE_THERMO)]
    bits = [records.value_at(rows, f"fb{j}", time) for j in range(deck.FINE_BINARY)]
    if None in units or None in bits:
        return None
    return 32 * sum(units) + sum(bit << j for j, bit in enumerate(bits))


def ratio_at(rows, time):
    lines = [records.value_at(rows, line, time) for line in ("s", "p0", "p1", "p2")]
    return None if None in lines else lines[0] + 2 * (lines[1] + 2 * lines[2] + 4 * lines[3])


def load_run(folder, case):
    """Records of a case; a missing file, a garbled row or a record that stops short fails."""
    folder = Path(folder)
    tables = {name: records.read_table(folder / f"{name}.txt", names) for name, names in PROBES.items()}
    driven = [edge for edge in case.rising if edge < case.stop - 1e-9]
    for name, rows in tables.items():
        seen = records.rising(rows, "ref")
        if abs(len(seen) - len(driven)) > 1:
            raise CaseError(f"{name}.txt holds {len(seen)} reference edges of {len(driven)} driven")
        if rows[-1][0] > case.stop * (1 + 1e-6):
            raise CaseError(f"{name}.txt runs past the stop time")
    ref_edges = records.rising(tables["edges"], "ref")
    div_edges = records.rising(tables["edges"], "div")
    reads = {label: register_value(tables["codes"], when) for label, _, when in case.reads}
    return Run(tables["edges"], tables["flags"], tables["codes"], ref_edges, div_edges,
               phase_record(ref_edges, div_edges, case.period), reads)


# case judges: each gives its failures and a short summary

def cause(run):
    value = run.reads.get("cause")
    return "not read" if value is None else f"{value:#04x}"


def judge_calibration(case, run, params):
    failures, notes = [], []
    took, reason = locked_within(run.flags, case.about["lock_from"], LOCK_LIMIT, case.about["judged_to"])
    failures += [reason] if reason else []
    notes.append(f"lock {took * 1e6:.3f} us" if took is not None else "no lock")
    cal, _ = rises_within(run.flags, "cal_err", 0.0, case.stop)
    if cal is not None:
        failures.append(f"cal_err rose at {cal * 1e6:.3f} us (CAUSE {cause(run)})")
    failures += [reason for reason in [windows_violation(run.reads.get("windows"))] if reason]
    tap = tap_at(run.codes, case.about["judged_to"])
    if tap is None:
        failures.append("tap unknown at the end")
    else:
        k = k_model(params, case.n, tap)
        reason = gain_violation(run.reads.get("gain"), k)
        failures += [reason] if reason else []
        notes.append(f"tap {tap}, windows {run.reads.get('windows')}, GAIN {run.reads.get('gain')} "
                     f"(model {256 * k:.0f})")
    return failures, notes


def judge_restore(case, run, params):
    failures, notes = [], []
    took, reason = locked_within(run.flags, case.about["lock_from"], LOCK_LIMIT, case.about["judged_to"])
    failures += [reason] if reason else []
    notes.append(f"lock {took * 1e6:.3f} us" if took is not None else "no lock")
    if records.rising(run.flags, "cal_err"):
        failures.append(f"cal_err rose (CAUSE {cause(run)})")
    written = case.about["written"]
    if [edge for edge in records.rising(run.flags, "trim") if edge > written]:
        failures.append("a trim window after the restore")
    tap = run.reads.get("tap")
    if tap is None or abs(tap - case.about["codes"]["tap"]) > 1:
        failures.append(f"tap {tap} at the end, restored {case.about['codes']['tap']}")
    if run.reads.get("gain") != case.about["codes"]["gain"]:
        failures.append(f"GAIN {run.reads.get('gain')}, restored {case.about['codes']['gain']}")
    notes.append(f"tap {tap}, GAIN {run.reads.get('gain')}")
    return failures, notes


def judge_step(case, run, params):
    failures, notes = [], []
    step_time = case.about["step_time"]
    if records.value_at(run.flags, "lock", step_time) != 1:
        failures.append("not locked before the step")
    after = [(edge, error) for edge, error in run.record if edge > step_time]
    errors = [abs(error) for _, error in after if error is not None]
    notes.append(f"peak {max(errors) * 1e9:.3f} ns" if errors else "no divided edges after the step")
    searched = [edge for edge in records.rising(run.flags, "restart") if edge > step_time]
    if abs(case.about["step_pct"]) < 2:
        # tracking carries through a 1% step with the flag high
        if searched:
            failures.append(f"searched again at {searched[0] * 1e6:.3f} us")
        falls = [edge for edge in records.falling(run.flags, "lock") if edge > step_time]
        if falls:
            failures.append(f"lock fell at {falls[0] * 1e6:.3f} us")
    else:
        # tracking relocks with no search, the tap moved only by tracking's own steps
        missing = sum(1 for _, error in after if error is None)
        slipped = missing > 0 or any(abs(error) > case.period / 2 * 0.9 for error in errors)
        notes.append("slipped" if slipped else "no slip")
        if searched:
            failures.append(f"searched again {(searched[0] - step_time) * 1e6:.3f} us after the step")
        if [edge for edge in records.falling(run.flags, "lock") if edge > step_time]:
            took, reason = locked_within(run.flags, step_time, case.about["relock_limit"], case.about["judged_to"])
            failures += [reason] if reason else []
            if took is not None:
                notes.append(f"lock again {took / case.period:.0f} cycles after the step")
        else:
            notes.append("lock held")
        tap = tap_at(run.codes, case.about["judged_to"])
        notes.append(f"tap {tap_at(run.codes, step_time)} to {tap}")
        if tap not in case.about["taps"]:
            failures.append(f"tap {tap} at the end, not {' or '.join(map(str, case.about['taps']))}")
        windows = run.reads.get("windows_before"), run.reads.get("windows")
        if None in windows or windows[0] != windows[1]:
            failures.append(f"WINDOWS read {windows[0]} before the step and {windows[1]} at the end")
    if records.rising(run.flags, "cal_err"):
        failures.append("cal_err rose")
    return failures, notes


def last_edge_before_gap(ref_edges, begin, end):
    """The last reference edge before a gap in the reference, which ends at end.

    No edge lies inside the gap, so it is the last one before end. An edge placed at begin itself
    is still sent, and is recorded a little after it."""
    before = [edge for edge in ref_edges if edge < end]
    if not before:
        raise CaseError("no reference edge before the gap")
    if any(begin + 1e-9 < edge < end for edge in before):
        raise CaseError(f"a reference edge inside the gap from {begin * 1e6:.3f} to {end * 1e6:.3f} us")
    return before[-1]


def judge_lost_lock(case, run, params):
    failures, notes = [], []
    begin, end = case.about["begin"], case.about["end"]
    before = [last_edge_before_gap(run.ref_edges, begin, end)]
    if records.value_at(run.flags, "lock", before[-1]) != 1:
        failures.append("not locked when the reference stopped")
    divided = [edge for edge in run.div_edges if before[-1] - 10 * case.period < edge < before[-1]]
    if len(divided) < 2:
        raise CaseError("no divided clock before the reference stopped")
    div_period = (divided[-1] - divided[0]) / (len(divided) - 1)
    missing = before[-1] + case.period
    # the flag's own clock-to-output is allowed on top of the four periods
    took, reason = falls_within(run.flags, "lock", missing, MONITOR_PERIODS * div_period + 1e-9)
    failures += [reason] if reason else []
    if took is not None:
        notes.append(f"lock low {took / div_period:.1f} divided periods after the first missing edge")
    if [edge for edge in records.rising(run.flags, "lock") if missing < edge < end]:
        failures.append("lock rose with no reference")
    held = {tap_at(run.codes, t) for t in (missing + 0.1e-6, end - 1e-9)}
    codes = {fine_at(run.codes, t) for t in (missing + 0.1e-6, end - 1e-9)}
    if len(held) != 1 or len(codes) != 1 or None in held | codes:
        failures.append(f"codes moved with no reference (taps {sorted(held, key=str)}, fine {sorted(codes, key=str)})")
    notes.append(f"cal_err {records.final(run.flags)['cal_err']} at the end")
    return failures, notes


def judge_lost_search(case, run, params):
    failures, notes = judge_calibration(case, run, params)
    notes.insert(0, f"reference off {case.about['begin'] * 1e6:.2f} to {case.about['end'] * 1e6:.2f} us")
    return failures, notes


def judge_no_reference(case, run, params):
    failures, notes = [], []
    took, reason = rises_within(run.flags, "cal_err", RELEASE, case.about["latest"], case.about["earliest"])
    failures += [reason] if reason else []
    if took is not None:
        notes.append(f"cal_err {took * 1e6:.3f} us after release")
    running = [edge for edge in records.rising(run.flags, "dco_en") if edge > RELEASE]
    if not running:
        failures.append("DCO not started")
    else:
        tap = tap_at(run.codes, running[0] + 1e-9)
        notes.append(f"DCO started at tap {tap}")
        if tap != deck.TAPS - 1:
            failures.append(f"DCO started at tap {tap}, not the longest {deck.TAPS - 1}")
    if records.rising(run.flags, "lock"):
        failures.append("lock rose with no reference")
    return failures, notes


def judge_ratio_change(case, run, params):
    failures, notes = [], []
    change = case.about["change"]
    if records.value_at(run.flags, "lock", change) != 1:
        failures.append(f"not locked at N = {case.about['old']} before the change")
    took, reason = falls_within(run.flags, "lock", change, 8 * case.period)
    failures += [reason] if reason else []

    # the seed of the new N, with the integrator cleared to code 128
    trim = run.reads.get("trim_low"), run.reads.get("trim_high")
    rho, head = run.reads.get("rho"), run.reads.get("head")
    if None in trim or rho is None or head is None:
        failures.append("TRIM, RHO or HEAD not read")
    else:
        seed = seed_tap(trim[0] + 256 * trim[1], case.n, rho, head)
        after = [edge for edge in run.ref_edges if change < edge < change + 20 * case.period]
        states = [(tap_at(run.codes, edge), fine_at(run.codes, edge)) for edge in after]
        if (seed, 128) not in states:
            failures.append(f"no restart at seed tap {seed} with code 128 within 20 cycles "
                            f"(taps {sorted({tap for tap, _ in states}, key=str)})")
        notes.append(f"seed {seed}")
    took, reason = locked_within(run.flags, change, LOCK_LIMIT, case.about["judged_to"])
    failures += [reason] if reason else []
    notes.append(f"lock {took * 1e6:.3f} us after the change" if took is not None else "no lock after the change")
    ratio = ratio_at(run.codes, case.about["judged_to"])
    if ratio != case.n:
        failures.append(f"divider set to {ratio}, not {case.n}")
    if records.rising(run.flags, "cal_err"):
        failures.append(f"cal_err rose (CAUSE {cause(run)})")
    return failures, notes


def judge_ratio_invalid(case, run, params):
    failures, notes = [], []
    change = case.about["change"]
    took, reason = rises_within(run.flags, "cal_err", RELEASE, 0.5e-6)
    failures += [reason] if reason else []
    if took is not None:
        notes.append(f"cal_err {took * 1e6:.3f} us after release")
    # rst_n alone runs the DCO at N = 8 until the first reference edges hand over, so the DCO may
    # start before the ratio is judged, but the bad ratio must never reach the divider and the
    # DCO must stay off from cal_err to the change
    if any(ratio_at(run.codes, time) == case.about["bad"] for time, _ in run.codes if time < change):
        failures.append(f"divider set to {case.about['bad']}")
    raised = [edge for edge in records.rising(run.flags, "cal_err") if edge < change]
    if raised and (records.value_at(run.flags, "dco_en", raised[0]) != 0
                   or [edge for edge in records.rising(run.flags, "dco_en") if raised[0] < edge < change]):
        failures.append(f"DCO ran after cal_err with N = {case.about['bad']}")
    fell = [edge for edge in records.falling(run.flags, "cal_err") if edge > change]
    if not fell or fell[0] - change > 0.5e-6:
        failures.append("cal_err held after a valid ratio")
    took, reason = locked_within(run.flags, change, LOCK_LIMIT, case.stop - REF_PERIOD)
    failures += [reason] if reason else []
    notes.append(f"lock {took * 1e6:.3f} us after a valid ratio" if took is not None else "no lock after a valid ratio")
    return failures, notes


def judge_cannot_calibrate(case, run, params):
    failures, notes = [], []
    took, reason = rises_within(run.flags, "cal_err", RELEASE, case.about["latest"])
    failures += [reason] if reason else []
    if took is not None:
        notes.append(f"cal_err {took * 1e6:.3f} us after release, CAUSE {cause(run)}")
    if records.rising(run.flags, "lock"):
        failures.append("lock rose")
    return failures, notes


def judge_registers(case, run, params):
    failures = [f"{label} read {run.reads.get(label)}, written {value}"
                for label, value in case.about["expected"].items() if run.reads.get(label) != value]
    return failures, [", ".join(f"{label} {run.reads.get(label)}" for label in case.about["expected"])]


def judge_gain_mismatch(case, run, params):
    failures = timeout_violations(run.flags, case.period, case.stop)
    notes = []
    locked = records.rising(run.flags, "lock")
    if locked:
        notes.append(f"lock at {locked[-1] * 1e6:.3f} us")
    elif records.final(run.flags)["cal_err"] != 1:
        failures.append("neither lock nor cal_err by the end")
    notes.append(f"{len(records.rising(run.flags, 'restart'))} divider restarts, "
                 f"cal_err {records.final(run.flags)['cal_err']} at the end")
    return failures, notes


JUDGES = {
    "cold": judge_calibration, "band": judge_calibration, "restore": judge_restore, "step": judge_step,
    "lost_lock": judge_lost_lock, "lost_search": judge_lost_search, "no_reference": judge_no_reference,
    "ratio_change": judge_ratio_change, "ratio_invalid": judge_ratio_invalid,
    "cannot_calibrate": judge_cannot_calibrate, "registers": judge_registers, "gain_mismatch": judge_gain_mismatch,
}


@dataclass
class Outcome:
    name: str
    ran: bool
    failures: list
    notes: list
    cpu: float
    wall: float
    judged: bool = True


def run_case(case, params, workdir, cosim=deck.COSIM, skew=0.0):
    began, used = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    ran = judged = False
    try:
        folder = Path(workdir) / case.name
        text = case_deck(case, params, folder, cosim)
        checked_run(workdir, case.name, text, case.stop)
        run = load_run(folder, case)
        ran = True
        failures, notes = JUDGES[case.kind](case, run, params)
        if case.rising:
            failures += lock_violations(run.record, run.flags, params["t_lsb"], skew=skew)
        judged = True
    except Exception as error:
        failures, notes = [f"could not be judged: {error}"], []
        traceback.print_exc(file=sys.stderr)
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime
    return Outcome(case.name, ran, failures, notes, cpu, time.time() - began, judged)


def _run_case(arguments):
    return run_case(*arguments)


def describe(outcome):
    """A case's line; FAIL only for a judged failure, so a fault judged by its text is never
    caught by a case that crashed or could not run."""
    if not (outcome.ran and outcome.judged):
        verdict = "NOT JUDGED"
    else:
        verdict = "PASS" if not outcome.failures else "FAIL"
    text = f"case {outcome.name} {verdict}"
    if outcome.notes:
        text += ": " + "; ".join(outcome.notes)
    if outcome.failures:
        text += " | " + "; ".join(outcome.failures)
    return text + f" ({outcome.cpu:.1f} s CPU)"


def params_from_log(log, made_by):
    """The fitted parameters of a blocks bench log (its note line), with what made them."""
    lines = [line for line in Path(log).read_text().splitlines() if line.startswith("# fitted ")]
    if len(lines) != 1:
        raise ValueError(f"{log} holds {len(lines)} fitted note lines, not one")
    params = json.loads(lines[0][len("# fitted "):])
    for name in ("t_lsb", "t_cell", "t_0", "div_delay", "retime_delay", "logic_delay", "max_step", "vdd"):
        if not isinstance(params.get(name), float):
            raise ValueError(f"{log}: fitted parameters lack {name}")
    return {"generated_by": made_by, **params}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic's self-checking bench around the behavioural model")
    parser.add_argument("--case", action="append", help="run the cases whose names match this pattern")
    parser.add_argument("--list", action="store_true", help="list the cases and stop")
    parser.add_argument("--fail-on-miss", action="store_true", help="exit 1 when any case fails, as a fault's own test")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--cosim", default=str(deck.COSIM))
    parser.add_argument("--workdir")
    parser.add_argument("--processes", type=int, default=PROCESSES)
    parser.add_argument("--params-from", metavar="LOG", help="write the parameters from a blocks bench log and stop")
    parser.add_argument("--made-by", help="with --params-from: the run that the log comes from")
    args = parser.parse_args(argv)

    if args.params_from:
        if not args.made_by:
            parser.error("--params-from needs --made-by")
        Path(args.params).write_text(json.dumps(params_from_log(args.params_from, args.made_by), indent=1) + "\n")
        return 0

    params = load_params(args.params)
    cases = all_cases(params)
    if args.case:
        cases = [case for case in cases if any(fnmatch.fnmatch(case.name, pattern) for pattern in args.case)]
        if not cases:
            parser.error(f"no case matches {args.case}")
    if args.list:
        for case in cases:
            print(f"{case.name}: N = {case.n}, {case.stop * 1e6:.2f} us")
        return 0

    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or WORKDIR)
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.time()
    try:
        skew = tdc_skew(params, workdir)
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        print(f"# the model TDC's skew could not be measured, so no case is judged: {error}", flush=True)
        return 1
    print(f"# model TDC skew {skew * 1e12:.2f} ps, from windows of {len(skew_windows(params['t_lsb']))} widths "
          f"around one step and {LOSS_LIMIT * 1e9:.1f} ns; the lock flag is judged against "
          f"{(params['t_lsb'] + skew) * 1e12:.2f} ps and {(LOSS_LIMIT + skew) * 1e9:.4f} ns", flush=True)

    # longest first, so the pool ends together
    order = sorted(cases, key=lambda case: -case.stop * case.n)
    with ProcessPoolExecutor(max_workers=max(1, args.processes)) as pool:
        outcomes = {outcome.name: outcome for outcome in
                    pool.map(_run_case, [(case, params, workdir, args.cosim, skew) for case in order])}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    for case in cases:
        print(f"# {describe(outcomes[case.name])}", flush=True)
    failed = [outcomes[case.name] for case in cases if outcomes[case.name].failures]
    print(f"# {len(cases) - len(failed)} of {len(cases)} cases pass; "
          f"{used.ru_utime + used.ru_stime:.0f} s CPU, {time.time() - began:.0f} s wall on {args.processes} processes")
    print(f"failures = {sum(len(outcome.failures) for outcome in failed)}")
    print(f"cases = {sum(1 for outcome in outcomes.values() if outcome.ran)}")
    # a case that could not run or be judged fails the bench's simulation as well as its figure
    if any(not (outcome.ran and outcome.judged) for outcome in outcomes.values()):
        return 1
    return 1 if args.fail_on_miss and failed else 0


if __name__ == "__main__":
    sys.exit(main())
