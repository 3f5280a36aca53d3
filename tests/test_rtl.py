import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import loop as model_loop

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "tb_rangecount.sv"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert shutil.which("verilator"), "verilator is not installed"
    folder = tmp_path_factory.mktemp("rtl")
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "-CFLAGS", "-O0", "-j", "2", "--top-module", "tb_rangecount",
        "-Mdir", str(folder), "-o", "tb", str(BENCH), *map(str, RTL),
    ]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-4000:] + built.stderr[-4000:]
    return folder / "tb"


def run_bench(bench, test, ratio, seed=1, **options):
    arguments = [f"+test={test}", f"+ratio={ratio}", f"+seed={seed}"]
    arguments += [f"+{name}={value}" for name, value in options.items()]
    done = subprocess.run([str(bench), *arguments], capture_output=True, text=True, timeout=60)
    text = done.stdout
    print(text)
    found = re.search(r"DONE failures=(\d+)", text)
    assert found, text
    assert int(found.group(1)) == 0, text
    return [(m.group(1), int(m.group(2)), dict(re.findall(r"(\w+)=(-?[\d.]+)", m.group(0))))
            for m in re.finditer(r"RESULT test=(\w+) ratio=(\d+).*", text)]


def simulate(bench, test, ratio, seed=1, **options):
    return {(name, n): values for name, n, values in run_bench(bench, test, ratio, seed, **options)}


@pytest.mark.parametrize("ratio", [6, 12])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_cold_start_locks(bench, ratio, seed):
    results = simulate(bench, "cold", ratio, seed)
    lock_ns = float(results[("cold", ratio)]["lock_ns"])
    print(f"cold start N={ratio} seed={seed}: lock after {lock_ns:.0f} ns")
    assert 0 < lock_ns < 4000


@pytest.mark.parametrize("ratio", [6, 12])
def test_restore_locks(bench, ratio):
    results = simulate(bench, "restore", ratio, seed=3)
    lock_ns = float(results[("restore", ratio)]["lock_ns"])
    print(f"restore N={ratio}: lock {lock_ns:.0f} ns after the CTRL write")
    assert 0 < lock_ns < 2000


def test_invalid_ratio_raises_cal_err(bench):
    results = simulate(bench, "bad_ratio", 5)
    assert results[("bad_ratio", 5)]["cal_err"] == "1"
    assert results[("bad_ratio", 5)]["dco_en"] == "0"


def test_lost_reference_drops_lock(bench):
    results = simulate(bench, "ref_loss", 6, seed=2)
    assert float(results[("ref_loss", 6)]["drop_ns"]) <= 81.0
    assert results[("ref_return", 6)]["cal_err"] == "1"


@pytest.mark.parametrize("ratio, seed", [(6, 3), (12, 1)])
def test_back_to_back_register_writes_read_back(bench, ratio, seed):
    bursts = [values for name, _, values in run_bench(bench, "registers", ratio, seed) if name == "registers"]
    # low byte first, then high byte first; the trim counts are 29 and 200 below the measured one
    assert [burst["order"] for burst in bursts] == ["1", "9"]
    # the plant's trim count, 20 ns over 30 ps stages
    measured = 666
    assert [int(burst["trim"]) for burst in bursts] == [measured - 29, measured - 200]
    assert all(0 < float(burst["lock_ns"]) < 2000 for burst in bursts)


@pytest.mark.parametrize("first", [3, 4, 5, 6, 7, 8])
def test_restore_burst_after_the_trim_keeps_its_count(bench, first):
    # eight writes from the given edge after release put CTRL on edge first + 7, the trim step's
    # own load falling on the 11th edge when the port is quiet
    bursts = [values for name, _, values in run_bench(bench, "registers", 6, 3, first_edge=first)
              if name == "registers"]
    assert bursts[0]["first"] == str(first) and bursts[0]["order"] == "1"
    assert int(bursts[0]["trim"]) == 666 - 29
    assert 0 < float(bursts[0]["lock_ns"]) < 2000


@pytest.mark.parametrize("ratio", [6, 12])
def test_no_reference_raises_cal_err(bench, ratio):
    results = simulate(bench, "no_ref", ratio, seed=ratio)
    no_reference = results[("no_ref", ratio)]
    # 29 divided edges at the plant's longest tap, 8 x 4.96 ns each, from reset release
    assert no_reference["edges"] == "29"
    assert 1.1 < float(no_reference["cal_err_ns"]) / 1000 < 1.2
    assert abs(float(no_reference["cal_err_ns"]) - float(no_reference["expected_ns"])) < 0.2
    assert results[("late_ref", ratio)]["cal_err"] == "1"
    assert results[("reset_ref", ratio)]["cal_err"] == "0"


@pytest.mark.parametrize("ratio", [6, 12])
@pytest.mark.parametrize("edge", [24, 25, 26, 27, 28])
def test_reference_starting_before_the_timeout_raises_no_cal_err(bench, ratio, edge):
    # the timeout rises on the 29th divided edge; the reference starts 1 ns after the given one
    race = simulate(bench, "ref_race", ratio, seed=edge, start_edge=edge)[("ref_race", ratio)]
    assert race["edge"] == str(edge)
    assert race["cal_err_rises"] == "0" and race["cause"] == "0"
    assert 0 < float(race["lock_ns"]) < 4000 + 1200


@pytest.mark.parametrize("ratio", [6, 12])
@pytest.mark.parametrize("edge", [3, 5, 8, 11, 14, 17])
def test_reference_stopping_before_the_search_raises_cal_err(bench, ratio, edge):
    # the reference stops after the given edge after release, in idle (3, 5), trim (8), seed (11)
    # or while the seed is divided (14, 17)
    results = simulate(bench, "early_stop", ratio, seed=edge, start_edge=edge)
    stop = results[("early_stop", ratio)]
    assert stop["state"] in ("0", "1", "2", "5")
    assert stop["cause"] == "64" and stop["dco_en"] == "1" and stop["longest"] == "1"
    # 29 divided edges of 39.7 ns after the synchronised reference count stops changing
    assert 1.15 < float(stop["cal_err_ns"]) / 1000 < 1.35
    assert results[("early_return", ratio)]["cal_err"] == "1"
    assert 0 < float(results[("early_return", ratio)]["lock_ns"]) < 4000


@pytest.mark.parametrize("ratio, seed, cycle", [(6, 1, 3), (6, 1, 7), (6, 1, 11), (6, 1, 12), (12, 2, 7), (12, 2, 11)])
def test_reference_lost_in_search_restarts_window(bench, ratio, seed, cycle):
    results = simulate(bench, "search_loss", ratio, seed, loss_cycle=cycle)
    loss = results[("search_loss", ratio)]
    assert loss["seen"] == "1" and 0 < int(loss["restart_cycles"]) <= 4
    if cycle < 12:
        assert loss["tap_restart"] == loss["tap_lost"]
    assert 0 < float(results[("cold", ratio)]["lock_ns"]) < 4000 + 20 * int(loss["gap"])


@pytest.mark.parametrize("ratio", [6, 12])
def test_reference_lost_with_divider_in_restart_goes_unseen(bench, ratio):
    # the monitor counts on divided edges, which the window's restart cycle holds off
    results = simulate(bench, "search_loss", ratio, seed=1, loss_cycle=1)
    assert results[("search_loss", ratio)]["seen"] == "0"
    assert 0 < float(results[("cold", ratio)]["lock_ns"]) < 4000 + 20 * int(results[("search_loss", ratio)]["gap"])


@pytest.mark.parametrize("ratio", [6, 12])
def test_track_timeout_raises_cal_err(bench, ratio):
    # with four times the calibrated gain the loop locked at none of seeds 1 to 12 at N = 12;
    # with three times it often can, for example 200 cycles after its second closure at seed 2
    results = simulate(bench, "track_timeout", ratio, seed=ratio // 6, boosted=2, boost=4)
    timeout = results[("track_timeout", ratio)]
    assert timeout["closures"] == "2" and timeout["unlocked"] == "256"
    assert timeout["cal_err"] == "1" and timeout["cause"] == "128" and timeout["state"] == "9"
    assert timeout["dco_en"] == "0" and timeout["lock"] == "0"


@pytest.mark.parametrize("ratio", [6, 12])
def test_gain_raised_after_lock_times_out(bench, ratio):
    # four times the calibrated gain from 40 cycles after the first lock: lock falls, the re-armed
    # timeout searches again 256 cycles later, and the second closure's timeout raises cal_err
    late = simulate(bench, "late_gain", ratio, seed=1, boost=4)[("late_gain", ratio)]
    assert float(late["fell_cycles"]) > 0 and late["lock"] == "0"
    assert late["longest_unlocked"] == "256" and late["closures"] == "1"
    assert late["cal_err"] == "1" and late["cause"] == "128"


def test_track_timeout_searches_again(bench):
    results = simulate(bench, "track_timeout", 6, seed=1, boosted=1)
    timeout = results[("track_timeout", 6)]
    assert timeout["closures"] == "2" and timeout["lock"] == "1" and timeout["cal_err"] == "0"


# Plant heads at N = 12. With RHO 48 and HEAD 64 the search accepts tap 4 at 0.62 of the
# plant's tap step, so the ramp of its window runs past half a period. With RHO 36 its tap step is 864 half steps
# against the plant's 896, and a target halfway between taps 4 and 5 reads more than half a
# step from both.
LONG_RAMP_HEAD = 548.73
MIDPOINT_HEAD = 470.33


@pytest.mark.parametrize("seed", range(1, 9))
def test_search_reads_a_ramp_past_half_a_period(bench, seed):
    results = simulate(bench, "search", 12, seed, head_ps=LONG_RAMP_HEAD, rho=48, head=64)
    search = results[("search", 12)]
    assert search["tap"] == "4" and search["windows"] == "1"
    # 0.62 of the plant's 140 ps step a period, over 96 periods in 15 ps half steps
    assert abs(float(search["expected"]) - 555.5) < 1
    assert abs(float(search["error"]) / float(search["expected"]) - 1) < 0.04
    assert abs(int(search["gain"]) / 76.8 - 1) < 0.1


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_search_ends_at_a_midpoint(bench, seed):
    results = simulate(bench, "search", 12, seed, head_ps=MIDPOINT_HEAD, rho=36)
    search = results[("search", 12)]
    assert search["tap"] in ("4", "5")
    assert abs(abs(float(search["expected"])) - 448) < 1
    assert search["cal_err"] == "0" and 1 <= int(search["windows"]) <= 4
    assert abs(int(search["gain"]) / 76.8 - 1) < 0.1


@pytest.mark.parametrize("cycle", [7, 12])
def test_reference_lost_in_a_midpoint_window(bench, cycle):
    # the second window, at tap 5, reads the midpoint and ramps at its own tap
    results = simulate(bench, "search_loss", 12, 2, loss_cycle=cycle, loss_window=1, head_ps=MIDPOINT_HEAD, rho=36)
    loss = results[("search_loss", 12)]
    assert loss["seen"] == "1" and loss["tap_lost"] == "5"
    if cycle < 12:
        # a loss inside the window runs it again at its own tap
        assert loss["restart_cycles"] == "4" and loss["tap_restart"] == "5" and loss["state_restart"] == "3"
    else:
        # the window's last reading is on the first edge after the gap and it is judged on the
        # next, from readings taken before the gap, so its ramp stands and restarts after the loss
        assert loss["restart_cycles"] == "4" and loss["tap_restart"] == "5" and loss["state_restart"] == "4"
    assert 0 < float(results[("cold", 12)]["lock_ns"]) < 4000 + 20 * int(loss["gap"])


def test_lint_is_clean():
    assert shutil.which("verilator"), "verilator is not installed"
    linted = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rangecount_cosim",
                             *map(str, RTL)], capture_output=True, text=True)
    assert linted.returncode == 0, linted.stderr
    assert "%Warning" not in linted.stderr


def test_loop_gains_within_shift_tolerance(bench):
    # every GAIN from 8 to 255, each restored in the fast and then the slow gear
    results = simulate(bench, "gains", 6, seed=1)
    gains = results[("gains", 6)]
    assert gains["checked"] == str(2 * 248)
    assert float(gains["kp_worst_pct"]) <= 2.3 and float(gains["ki_worst_pct"]) <= 2.3
    # three terms cannot hit every gain, so the worst is well above zero
    assert float(gains["kp_worst_pct"]) > 1.0
    # the model's copy of the term choice gives the same worst gain and miss
    worst = max((abs(model_loop.gains_from_code(code, gear)[0] * code / 256 / model_loop.GEARS[gear][0] - 1) * 100,
                 code) for code in range(8, 256) for gear in ("fast", "slow"))
    assert float(gains["kp_worst_pct"]) == pytest.approx(worst[0], abs=1e-3)
    assert int(gains["kp_worst_gain"]) == worst[1]
    # the sweep's restores pin the output, so the integrator's hold and the clamps are compared too
    check = results[("filter", 6)]
    assert check["misses"] == "0" and int(check["pinned"]) > 100 and int(check["updates"]) >= 2 * 248


def test_filter_matches_its_equations_through_the_gear_change(bench):
    results = simulate(bench, "cold", 12, seed=1)
    check = results[("filter", 12)]
    assert check["misses"] == "0" and check["gear_changes"] == "1" and int(check["updates"]) > 100
