"""Reset test of the logic in Icarus, the sign-off bench logic_reset.

An output bit that reads x or z at any sample counts once, whichever phase it is seen in. Anything
that keeps the count from being formed makes the command exit 1 with no figure.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
TOP = "rangecount_logic"
PHASES = ("reset", "release")

SCOPE = re.compile(r'^(S_0x[0-9a-fA-F]+) \.scope module, "[^"]*" "([^"]+)"')
PORT = re.compile(r'^\s*\.port_info \d+ /(INPUT|OUTPUT|INOUT) (\d+) "([^"]+)";')
SAMPLE = re.compile(r"^OUT (\w+) (\d+) (\w+) ([01xzXZ]+)$")
DONE = re.compile(r"^DONE reset=(\d+) release=(\d+)$")


class ResetTestError(Exception):
    pass


def output_ports(vvp_text, module=TOP):
    """Output names and widths of the first instance of module, as Icarus compiled it."""
    ports = {}
    inside = False
    for line in vvp_text.splitlines():
        scope = SCOPE.match(line)
        if scope:
            if inside:
                break
            inside = scope.group(2) == module
            continue
        port = PORT.match(line) if inside else None
        if port and port.group(1) == "OUTPUT":
            ports[port.group(3)] = int(port.group(2))
    if not ports:
        raise ResetTestError(f"no outputs of {module} in the compiled testbench")
    return ports


def parse(log_text, ports):
    """Unknown bits of each output over every sample: {name: {bit: set of phases}}, for outputs
    with at least one unknown bit. Every output must be sampled the number of times that the
    DONE line gives for each phase."""
    counts = {(name, phase): 0 for name in ports for phase in PHASES}
    unknown = {}
    done = None
    for number, line in enumerate(log_text.splitlines(), 1):
        line = line.strip()
        if line.startswith("OUT"):
            sample = SAMPLE.match(line)
            if not sample:
                raise ResetTestError(f"line {number} is garbled: {line!r}")
            phase, _, name, value = sample.groups()
            if phase not in PHASES:
                raise ResetTestError(f"line {number} names no phase of the test: {line!r}")
            if name not in ports:
                raise ResetTestError(f"line {number} names {name}, which is no output of {TOP}")
            if len(value) != ports[name]:
                raise ResetTestError(f"line {number} gives {len(value)} bits of {name}, "
                                     f"which has {ports[name]}")
            counts[(name, phase)] += 1
            for position, bit in enumerate(value.lower()):
                if bit in "xz":
                    unknown.setdefault(name, {}).setdefault(len(value) - 1 - position, set()).add(phase)
        elif line.startswith("DONE"):
            found = DONE.match(line)
            if not found or done is not None:
                raise ResetTestError(f"line {number} is a garbled or second DONE line: {line!r}")
            done = dict(zip(PHASES, map(int, found.groups())))
    if done is None:
        raise ResetTestError("the testbench did not finish (no DONE line)")
    for phase, expected in done.items():
        if expected < 1:
            raise ResetTestError(f"no samples {'after' if phase == 'release' else 'in'} {phase}")
        short = sorted(name for name in ports if counts[(name, phase)] != expected)
        if short:
            raise ResetTestError(f"{', '.join(short)} not sampled {expected} times in {phase}")
    return unknown


def unknown_bits(unknown):
    return sum(len(bits) for bits in unknown.values())


def bit_ranges(bits):
    """Bit indices as Verilog ranges, highest first: {0, 1, 2, 5} gives '[5] [2:0]'."""
    runs = []
    for bit in sorted(bits, reverse=True):
        if runs and runs[-1][1] == bit + 1:
            runs[-1][1] = bit
        else:
            runs.append([bit, bit])
    return " ".join(f"[{high}]" if high == low else f"[{high}:{low}]" for high, low in runs)


def describe(unknown):
    lines = []
    for name in sorted(unknown):
        phases = sorted(set().union(*unknown[name].values()), key=PHASES.index)
        lines.append(f"unknown output {name}{bit_ranges(unknown[name])} in {' and '.join(phases)}")
    return lines


def taps():
    from rangecount.netlist import TAPS

    return TAPS


def simulate(folder, rtl=RTL, tap_count=None):
    """Compile and run the testbench; returns (ports, log text)."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no RTL in {rtl}")
    compiled = folder / "tb_reset.vvp"
    compiled.unlink(missing_ok=True)
    tap_count = taps() if tap_count is None else tap_count

    built = subprocess.run(["iverilog", "-g2012", "-P", f"tb_reset.TAPS={tap_count}", "-s", "tb_reset",
                            "-o", str(compiled), str(TESTBENCH), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not compiled.exists():
        raise ResetTestError("the RTL does not compile in Icarus:\n" + (built.stdout + built.stderr)[-3000:])
    ports = output_ports(compiled.read_text())

    # the testbench ends itself after a fixed count of cycles; the time-out only catches a hang
    ran = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp exited with {ran.returncode}:\n" + (ran.stdout + ran.stderr)[-3000:])
    return ports, ran.stdout


def count(folder, rtl=RTL, tap_count=None):
    ports, log = simulate(folder, rtl, tap_count)
    return parse(log, ports)


def main():
    started = time.monotonic()
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset"
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        unknown = count(folder)
    except (ResetTestError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    for line in describe(unknown):
        print(f"# {line}")
    print(f"# Icarus reset test of {TOP}, {time.monotonic() - started:.1f} s, files in {folder}")
    print(f"unknown_outputs = {unknown_bits(unknown)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
