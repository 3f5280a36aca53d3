"""The logic through the stock OpenROAD flow to the routed design, the sign-off bench logic_flow.

The flow runs once on sky130hd and repairs and times the kit's slow and fast Liberty itself. The
bench prints the routed design's violations (detailed router DRC, antenna and unrouted nets, each
also on its own) and the worst setup and hold slack at each Liberty corner. A flow that fails or
runs out of time, and a report that cannot be read in full, make the command exit 1 with no figure.
"""

import argparse
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "sky130hd/rangecount_logic/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 3
MINUTES = 60

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"
ENDPOINT = re.compile(rf"^(\S+)(?: \([\w.]+\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
SECTION = re.compile(r"^(setup|hold) slack, (slow|fast)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
HEADER = re.compile(r"^(Required\s+(Actual|Arrival)|Endpoint\s+(Delay|Time)\s+(Delay|Time)\s+Slack|Time\s+Time|-+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ROUTED = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
UNROUTED = re.compile(r"^unrouted nets (\S+)$")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.")


class FlowError(Exception):
    pass


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} is not a count: {text!r}")
    return int(text)


def slacks(report):
    """{(check, corner): (worst slack in ns, endpoint)} from the sections that report.tcl prints
    ahead of 'end of checks'. Every section must be there once, with at least one endpoint."""
    found, section = {}, None
    lines = report.splitlines()
    if "end of checks" not in (line.strip() for line in lines):
        raise FlowError("the report does not reach 'end of checks'")
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if line == "end of checks":
            break
        if line == "antenna check":
            section = None
            continue
        heading = SECTION.match(line)
        if heading:
            section = (heading.group(1), heading.group(2))
            if section in found:
                raise FlowError(f"line {number}: a second section for {' '.join(section)} slack")
            found[section] = []
            continue
        if section is None or not line or GROUP.match(line) or HEADER.match(line):
            continue
        endpoint = ENDPOINT.match(line)
        if not endpoint:
            raise FlowError(f"line {number} of the {' '.join(section)} section is not an endpoint: {line!r}")
        slack = float(endpoint.group(4))
        if (slack < 0) != (endpoint.group(5) == "VIOLATED"):
            raise FlowError(f"line {number}: slack {slack} is marked {endpoint.group(5)}")
        found[section].append((slack, endpoint.group(1)))
    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in found:
                raise FlowError(f"the report has no {check} slack section at the {corner} corner")
            if not found[(check, corner)]:
                raise FlowError(f"the {check} slack section at the {corner} corner has no endpoint")
            worst[(check, corner)] = min(found[(check, corner)])
    return worst


def router_violations(log):
    """DRC violations left by the detailed router: its last count, after 'Complete detail routing'."""
    counts = [(number, match.group(1)) for number, line in enumerate(log.splitlines())
              if (match := VIOLATIONS.search(line))]
    finished = [number for number, line in enumerate(log.splitlines()) if ROUTED.search(line)]
    if not counts:
        raise FlowError("the route log gives no count of violations")
    if not finished or finished[-1] < counts[-1][0]:
        raise FlowError("the route log does not show the detailed router finishing after its last count")
    return count(counts[-1][1], "the detailed router's violations")


def antenna_violations(report):
    found = [match.group(1) for match in map(ANTENNA.search, report.splitlines()) if match]
    if len(found) != 1:
        raise FlowError(f"the report gives {len(found)} antenna net counts, not one")
    return count(found[0], "the antenna violations")


def unrouted_nets(report):
    found = [match.group(1) for match in map(UNROUTED.match, report.splitlines()) if match]
    if len(found) != 1:
        raise FlowError(f"the report gives {len(found)} counts of unrouted nets, not one")
    return count(found[0], "the unrouted nets")


def stage_times(logs):
    """(step, seconds) of every step log that ends with the flow's elapsed line, in flow order."""
    times = []
    for path in sorted(Path(logs).glob("*.log")):
        for line in path.read_text(errors="replace").splitlines():
            elapsed = ELAPSED.match(line.strip())
            if elapsed:
                hours, minutes, seconds = elapsed.groups()
                times.append((path.stem, int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)))
    return times


def figures(report, route_log):
    drc, antenna, unrouted = router_violations(route_log), antenna_violations(report), unrouted_nets(report)
    worst = slacks(report)
    values = {"drc_violations": drc, "antenna_violations": antenna, "unrouted_nets": unrouted,
              "violations": drc + antenna + unrouted}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = worst[(check, corner)][0]
    endpoints = {f"{check} {corner}": worst[(check, corner)][1] for corner in CORNERS for check in CHECKS}
    return values, endpoints


def make(work, target, taps, cores, extra=(), timeout=None, log=None):
    """Run the flow's make in work; its output goes to log, or is returned without one."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"TAPS={taps}", f"WORK_HOME={work}", f"NUM_CORES={cores}", *extra, target]
    sink = open(log, "w") if log else None
    try:
        process = subprocess.Popen(command, cwd=work, stdout=sink or subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
        try:
            output, _ = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            # the flow's tools run under make in their own group
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"make {target} had not finished after {timeout / 60:.0f} minutes") from None
    finally:
        if sink:
            sink.close()
    if process.returncode != 0:
        raise FlowError(f"make {target} exited with {process.returncode}:\n{tail(log) if log else output[-3000:]}")
    return output


def setting(work, name, taps, deadline):
    output = make(work, f"print-{name}", taps, 1, extra=("-s",), timeout=remaining(deadline, f"print-{name}"))
    found = re.search(rf"^{name} = ?(.*)$|^{name}: (.*)$", output, re.M)
    if not found:
        raise FlowError(f"make print-{name} printed no value")
    return (found.group(1) or found.group(2) or "").strip()


def remaining(deadline, what):
    left = deadline - time.monotonic()
    if left <= 0:
        raise FlowError(f"no time was left for {what}")
    return left


def tail(path, lines=30):
    path = Path(path)
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:]) if path.exists() else ""


def run(work, cores=CORES, minutes=MINUTES, stage="finish"):
    """Run the flow in work and the report after it; returns (figures, endpoints, step times)."""
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").exists():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    from rangecount.netlist import TAPS

    # one deadline for the flow, its settings and the report, so that the time-out of the sign-off
    # configuration is never reached: it kills only this process group, and the flow runs in its own
    deadline = time.monotonic() + minutes * 60
    make(work, stage, TAPS, cores, timeout=minutes * 60, log=work / "flow.log")
    logs = work / "logs" / DESIGN
    environment = dict(os.environ, RESULTS_DIR=str(work / "results" / DESIGN),
                       STAGE="cts" if stage == "cts" else "final")
    for name in ("PLATFORM_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"):
        environment[name] = setting(work, name, TAPS, deadline)
    with open(work / "report.log", "w") as sink:
        try:
            done = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")], cwd=work, env=environment,
                                  stdout=sink, stderr=subprocess.STDOUT, timeout=remaining(deadline, "the report"))
        except subprocess.TimeoutExpired:
            raise FlowError("the report had not finished in the time left") from None
    if done.returncode != 0:
        raise FlowError(f"the report exited with {done.returncode}:\n{tail(work / 'report.log')}")
    report = (work / "report.log").read_text(errors="replace")
    if stage == "cts":
        worst = slacks(report)
        values = {f"{check}_slack_{corner}_ns": worst[(check, corner)][0] for corner in CORNERS for check in CHECKS}
        endpoints = {f"{check} {corner}": worst[(check, corner)][1] for corner in CORNERS for check in CHECKS}
    else:
        route_log = logs / "5_2_route.log"
        if not route_log.exists():
            raise FlowError(f"no route log at {route_log}")
        values, endpoints = figures(report, route_log.read_text(errors="replace"))
    return values, endpoints, stage_times(logs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow, with its routed checks")
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=CORES, help="NUM_CORES of the flow")
    parser.add_argument("--minutes", type=float, default=MINUTES, help="time-out of the flow and its report")
    parser.add_argument("--cts", action="store_true",
                        help="stop after clock tree synthesis and print slacks on placement parasitics only")
    args = parser.parse_args(argv)
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    started = time.monotonic()
    try:
        values, endpoints, times = run(work, args.cores, args.minutes, "cts" if args.cts else "finish")
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for step, seconds in times:
        print(f"# step {step} {seconds:.0f} s")
    for name, endpoint in endpoints.items():
        print(f"# worst {name} endpoint {endpoint}")
    print(f"# flow and report {time.monotonic() - started:.0f} s on {args.cores} cores, files in {work}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
