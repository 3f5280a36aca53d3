import math
from types import SimpleNamespace

import pytest

from rangecount import spice
from rangecount.spice import SimulationError, parse_measures, run

CASES = spice.ROOT / "tests" / "cases"


def _workdir(tmp_path):
    return SimpleNamespace(workdir=tmp_path)


def test_run_returns_a_known_rc_delay(tmp_path):
    values, folder = run(_workdir(tmp_path), "rc", (CASES / "rc_delay.cir").read_text(), required=["rc_delay"])
    assert values["rc_delay"] == pytest.approx(math.log(2) * 1e-9, rel=0.01)
    assert (folder / "rc.log").exists()


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = (CASES / "rc_delay.cir").read_text().replace(".control", ".meas tran never when v(out)=5 rise=1\n.control")
    with pytest.raises(SimulationError):
        run(_workdir(tmp_path), "rc", deck, required=["rc_delay", "never"])


def test_run_fails_on_a_name_that_was_never_printed(tmp_path):
    with pytest.raises(SimulationError, match="absent"):
        run(_workdir(tmp_path), "rc", (CASES / "rc_delay.cir").read_text(), required=["absent"])


def test_run_fails_on_an_error_line(tmp_path):
    deck = (CASES / "rc_delay.cir").read_text().replace("r1 in out 1k", "x1 in out no_such_subcircuit")
    with pytest.raises(SimulationError, match="ngspice failed") as failure:
        run(_workdir(tmp_path), "rc", deck)
    assert "error" in str(failure.value).lower().split("ngspice failed")[1]


def test_parse_measures_keeps_the_last_value_and_skips_words():
    log = "rc_delay = 1.0e-9\nnote = text\nrc_delay = 6.93e-10 \n  period =  -2.5E-12 ps\n"
    assert parse_measures(log) == {"rc_delay": 6.93e-10, "period": -2.5e-12}


def test_kit_path_fails_without_a_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        spice.kit_path(spice.CELLS_NETLIST)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="not found"):
        spice.kit_path(spice.CELLS_NETLIST)
