import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "tb_rangecount.sv"

pytestmark = pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "-CFLAGS", "-O0", "-j", "4", "--top-module", "tb_rangecount",
        "-Mdir", str(folder), "-o", "tb", str(BENCH), *map(str, RTL),
    ]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-4000:] + built.stderr[-4000:]
    return folder / "tb"


def simulate(bench, test, ratio, seed=1):
    done = subprocess.run([str(bench), f"+test={test}", f"+ratio={ratio}", f"+seed={seed}"],
                          capture_output=True, text=True, timeout=60)
    text = done.stdout
    print(text)
    found = re.search(r"DONE failures=(\d+)", text)
    assert found, text
    assert int(found.group(1)) == 0, text
    return {(m.group(1), int(m.group(2))): dict(re.findall(r"(\w+)=(-?[\d.]+)", m.group(0)))
            for m in re.finditer(r"RESULT test=(\w+) ratio=(\d+).*", text)}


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


def test_lint_is_clean():
    linted = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rangecount_cosim",
                             *map(str, RTL)], capture_output=True, text=True)
    assert linted.returncode == 0, linted.stderr
    assert "%Warning" not in linted.stderr
