import shutil
from pathlib import Path

import pytest

from rangecount import transistor_loop
from rangecount.spice import Corner, SimulationError, run
from rangecount.transistor_loop import REF_PERIOD, LoopRun

CASES = Path(__file__).resolve().parent / "cases"


def spec(**changes):
    values = dict(name="t", n=12, tap=4, fine=187, gain=120, cycles=10)
    values.update(changes)
    return LoopRun(**values)


def test_reference_edges_hold_the_phase_step_after_its_cycle():
    edges = transistor_loop.reference_edges(spec(phase_step_ns=0.5, step_cycle=3), 10 * REF_PERIOD)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert gaps[2] == pytest.approx(REF_PERIOD + 0.5e-9)
    assert all(gap == pytest.approx(REF_PERIOD) for k, gap in enumerate(gaps) if k != 2)


def test_reference_edges_step_the_frequency_up_by_a_percent():
    edges = transistor_loop.reference_edges(spec(frequency_step_pct=1.0, step_cycle=2), 8 * REF_PERIOD)
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert gaps[0] == pytest.approx(REF_PERIOD)
    assert gaps[-1] == pytest.approx(REF_PERIOD / 1.01)


def test_check_trtol_takes_only_the_override():
    transistor_loop.check_trtol("Override trtol to 7 for xspice 'A' devices\n")
    for log in ("Reducing trtol to 1 for xspice 'A' devices\n", "", "Override trtol to 1 for xspice 'A' devices"):
        with pytest.raises(SimulationError):
            transistor_loop.check_trtol(log)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_writes_the_spiceinit_that_ngspice_reads(tmp_path):
    corner = Corner("tt_027C_1v80", 1.8, 27.0, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    deck = (CASES / "xspice_trtol.cir").read_text()
    _, folder = run(corner, "with_init", deck, init=[f"set xtrtol={transistor_loop.TRTOL}"])
    transistor_loop.check_trtol((folder / "with_init.log").read_text())
    _, folder = run(corner, "without_init", deck)
    assert not (folder / ".spiceinit").exists()
    with pytest.raises(SimulationError):
        transistor_loop.check_trtol((folder / "without_init.log").read_text())
