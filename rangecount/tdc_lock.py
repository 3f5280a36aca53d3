"""The model's cold start at N = 12, fitted to short transistor runs of the TDC, the DCO at the taps
that the search visits, the divider and the retime register.

Each figure comes from the schematic at the corner given; the command exits 1, printing SAYS, when
the model does not lock.
"""

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import fit as model_fit
from model import run as model_run
from rangecount import dco_bench, div_bench, tdc_bench
from rangecount.logic_bench import seed_tap
from rangecount.netlist import tap_count
from rangecount.spice import ROOT, Corner, SimulationError

RATIO = 12
SAYS = "model cold start at N = 12 did not lock"
REGISTERS = ROOT / "rtl" / "rangecount_registers.sv"

# every fine line switched on its own at the seed tap, where the search starts; the search moves
# at most a tap or two at tt (tap 5 to 4 at N = 12)
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 96, 128, 160, 192, 224, 255)

# the divider's delay is taken at 1.15 times the top of the range, as the divider bench takes it
# at 1.15 times the DCO's top frequency
DIVIDER_MHZ = 1.15 * 600.0


def register_default(name, text=None):
    """A register's reset value from the RTL (RHO_DEFAULT or HEAD_DEFAULT)."""
    text = REGISTERS.read_text() if text is None else text
    found = re.search(rf"\b{name}\s*=\s*8'd(\d+)", text)
    if not found:
        raise ValueError(f"no {name} in the registers' RTL")
    return int(found.group(1))


def table_points(seed, taps):
    """(tap, code) points: every code of CODES at the seed tap and code 255 at the other taps of
    a run of four, from two below the seed to one above, moved inside the taps at either end."""
    low = min(max(seed - 2, 0), taps - 4)
    return [(seed, code) for code in CODES] + [(tap, CODES[-1]) for tap in range(low, low + 4) if tap != seed]


def dco_table(corner, points):
    """Periods in seconds at the points, in two runs side by side."""
    taps = tap_count()
    halves = [points[0::2], points[1::2]]
    expected = [[dco_bench.guessed_period(corner.name, tap, code) for tap, code in half] for half in halves]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(dco_bench.periods, corner, f"dco_table_{k}", taps, half, guess, dco_bench.MAX_STEP)
                for k, (half, guess) in enumerate(zip(halves, expected))]
        found = [job.result() for job in jobs]
    return [(tap, code, period * 1e-12) for half, values in zip(halves, found)
            for (tap, code), period in zip(half, values)]


def divider_delays(corner):
    _, delay, _ = div_bench.divider_errors(corner, DIVIDER_MHZ * 1e6)
    retime = div_bench.retime_figures(corner)
    return {"delay": delay, "retime_delay": retime["retime_clock_to_q_ps"] * 1e-12}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's cold start at N = 12 from short block runs")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--workdir", help="run folder (default build/dev/CORNER/tdc_lock)")
    args = parser.parse_args(argv)
    began = time.time()
    corner = Corner.from_environment(args.corner)
    corner = corner.with_workdir(Path(args.workdir) if args.workdir else corner.workdir / "tdc_lock")

    # TDC beside the divider and retime register, then the DCO at the taps the search visits
    with ThreadPoolExecutor(max_workers=2) as pool:
        tdc_job = pool.submit(tdc_bench.tdc_model_figures, corner)
        div_job = pool.submit(divider_delays, corner)
        tdc, div = tdc_job.result(), div_job.result()
    print("# TDC windows (ns, code): " + ", ".join(
        f"{delay * 1e9:+.2f} {code:+.1f}" for delay, code in zip(tdc["tdc_delays"], tdc["tdc_codes"])))
    for name in ("tdc_trim_count", "tdc_lsb_ps", "tdc_sign", "tdc_load_end_ns", "tdc_clear_start_ns",
                 "tdc_clear_end_ns"):
        print(f"{name} = {tdc[name]:.6g}")
    print(f"div_delay_ps = {div['delay'] * 1e12:.6g}\nretime_clock_to_q_ps = {div['retime_delay'] * 1e12:.6g}")

    taps = tap_count()
    seed = seed_tap(round(tdc["tdc_trim_count"]), RATIO, register_default("RHO_DEFAULT"),
                    register_default("HEAD_DEFAULT"), taps)
    table = dco_table(corner, table_points(seed, taps))
    print(f"# DCO table at seed tap {seed} and around it (tap, code, ps): "
          + ", ".join(f"{tap} {code} {period * 1e12:.1f}" for tap, code, period in table))

    params = model_fit.fit(table, {"t_lsb": tdc["tdc_lsb_ps"] * 1e-12, **tdc_bench.model_inputs(tdc)}, div)
    params["vdd"] = corner.vdd
    print("# fitted for the cold start " + json.dumps({k: v for k, v in params.items() if isinstance(v, float)}))
    run = model_run.cold_start(params, corner.name, RATIO, 0.0, corner.workdir / "cold")
    print("# model " + run.describe())
    print(f"tdc_lock_seconds = {time.time() - began:.0f}")
    if not run.locked:
        print(f"{SAYS}: {run.reason}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"# FAILED: {error}")
        sys.exit(2)
