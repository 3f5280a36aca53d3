import os
import time
from pathlib import Path

import pytest

from rangecount import logic_flow
from rangecount.logic_flow import FlowError, antenna_violations, figures, router_violations, slacks, stage_times
from rangecount.logic_flow import unrouted_nets

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "logic_flow_report.txt").read_text()
ROUTE = (CASES / "logic_flow_route.log").read_text()


def section(report, title):
    """The lines of one slack section, its title included."""
    lines = report.splitlines(keepends=True)
    start = lines.index(title + "\n")
    end = next(index for index in range(start + 1, len(lines))
               if logic_flow.SECTION.match(lines[index].strip()) or lines[index].strip() == "antenna check")
    return "".join(lines[start:end])


# slack sections

def test_known_report_gives_known_slacks():
    worst = slacks(REPORT)
    assert worst == {("setup", "slow"): (-12.594, "sequencer.tap[2]$_DFFE_PN0P_/D"),
                     ("hold", "slow"): (0.329, "sequencer.slow_terms[13]$_DFFE_PN0P_/RESET_B"),
                     ("setup", "fast"): (2.565, "sequencer.tap[2]$_DFFE_PN0P_/D"),
                     ("hold", "fast"): (0.122, "sequencer.slow_terms[13]$_DFFE_PN0P_/RESET_B")}


def test_corners_and_checks_land_on_their_own_figures():
    values, endpoints = figures(REPORT, ROUTE)
    assert values["setup_slack_slow_ns"] == -12.594
    assert values["setup_slack_fast_ns"] == 2.565
    assert values["hold_slack_slow_ns"] == 0.329
    assert values["hold_slack_fast_ns"] == 0.122
    assert endpoints["hold slow"] == "sequencer.slow_terms[13]$_DFFE_PN0P_/RESET_B"


def test_sections_in_either_corner_order_give_the_same_slacks():
    slow = section(REPORT, "setup slack, slow") + section(REPORT, "hold slack, slow")
    fast = section(REPORT, "setup slack, fast") + section(REPORT, "hold slack, fast")
    assert slacks(fast + slow + "end of checks\n") == slacks(REPORT)


def group(check, clock, endpoint, slack):
    kind = "max_delay/setup" if check == "setup" else "min_delay/hold"
    return (f"{kind} group {clock}\n\n"
            "                                     Required   Actual\n"
            "Endpoint                                Delay    Delay    Slack\n"
            "---------------------------------------------------------------\n"
            f"{endpoint} (sky130_fd_sc_hd__dfrtp_1)    1.000    1.000   {slack:.3f} "
            f"({'VIOLATED' if slack < 0 else 'MET'})\n\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_is_taken_in_either_order(order):
    groups = [group("hold", "ref_clk", "a/D", 0.25), group("hold", "div_clk", "b/D", -0.125)]
    text = REPORT.replace(section(REPORT, "hold slack, slow"), "hold slack, slow\n" + "".join(groups[::order]))
    assert slacks(text)[("hold", "slow")] == (-0.125, "b/D")
    assert slacks(text)[("hold", "fast")] == (0.122, "sequencer.slow_terms[13]$_DFFE_PN0P_/RESET_B")


@pytest.mark.parametrize("title", ["setup slack, slow", "hold slack, slow", "setup slack, fast", "hold slack, fast"])
def test_missing_section_fails(title):
    with pytest.raises(FlowError, match="no (setup|hold) slack section"):
        slacks(REPORT.replace(section(REPORT, title), ""))


@pytest.mark.parametrize("body", ["", "No paths found.\n"])
def test_section_without_endpoint_fails(body):
    with pytest.raises(FlowError, match="no endpoint|not an endpoint"):
        slacks(REPORT.replace(section(REPORT, "hold slack, fast"), "hold slack, fast\n" + body))


@pytest.mark.parametrize("old, new", [("-12.594 (VIOLATED)", "-12.5.94 (VIOLATED)"),
                                      ("0.122 (MET)", "nan (MET)"),
                                      ("2.565 (MET)", "2.565"),
                                      ("0.329 (MET)", "-0.329 (MET)"),
                                      ("-12.594 (VIOLATED)", "12.594 (VIOLATED)"),
                                      ("min_delay/hold group div_clk\n", "No paths found.\n")])
def test_garbled_line_fails(old, new):
    assert old in REPORT
    with pytest.raises(FlowError):
        slacks(REPORT.replace(old, new, 1))


def test_report_cut_short_fails():
    with pytest.raises(FlowError, match="end of checks"):
        slacks(REPORT.split("hold slack, fast")[0])
    with pytest.raises(FlowError):
        figures("", ROUTE)


def test_second_section_for_a_corner_fails():
    with pytest.raises(FlowError, match="second section"):
        slacks(section(REPORT, "setup slack, slow") + REPORT)


# violations

def test_router_count_is_the_last_one():
    assert router_violations(ROUTE) == 0
    assert "Number of violations = 7720." in ROUTE
    left = ROUTE.replace("[INFO DRT-0199]   Number of violations = 0.", "[INFO DRT-0199]   Number of violations = 7.")
    assert router_violations(left) == 7


@pytest.mark.parametrize("old, new, match", [
    ("[INFO DRT-0199]   Number of violations = 0.", "[INFO DRT-0199]   Number of violations = O.", "not a count"),
    ("[INFO DRT-0198] Complete detail routing.", "", "finishing"),
])
def test_garbled_or_unfinished_route_log_fails(old, new, match):
    assert old in ROUTE
    with pytest.raises(FlowError, match=match):
        router_violations(ROUTE.replace(old, new))


def test_route_log_cut_after_its_last_count_fails():
    cut = ROUTE[:ROUTE.rindex("Number of violations = 0.")] + "Number of violations = 0.\n"
    with pytest.raises(FlowError, match="finishing"):
        router_violations(cut)


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        router_violations("\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line))


def test_antenna_and_unrouted_counts():
    assert antenna_violations(REPORT) == 0
    assert unrouted_nets(REPORT) == 0
    other = REPORT.replace("Found 0 net violations", "Found 2 net violations").replace("unrouted nets 0", "unrouted nets 1")
    assert antenna_violations(other) == 2
    assert unrouted_nets(other) == 1


@pytest.mark.parametrize("old, new", [("Found 0 net violations", "Found x net violations"),
                                      ("[INFO ANT-0002] Found 0 net violations.\n", ""),
                                      ("unrouted nets 0", "unrouted nets -1"),
                                      ("unrouted nets 0\n", "")])
def test_garbled_or_missing_counts_fail(old, new):
    assert old in REPORT
    with pytest.raises(FlowError):
        figures(REPORT.replace(old, new), ROUTE)


def test_violations_add_up_and_each_is_printed():
    report = REPORT.replace("Found 0 net violations", "Found 2 net violations").replace("unrouted nets 0", "unrouted nets 5")
    route = ROUTE.replace("[INFO DRT-0199]   Number of violations = 0.", "[INFO DRT-0199]   Number of violations = 11.")
    values, _ = figures(report, route)
    assert (values["drc_violations"], values["antenna_violations"], values["unrouted_nets"]) == (11, 2, 5)
    assert values["violations"] == 18


# step times

def test_stage_times(tmp_path):
    (tmp_path / "4_1_cts.log").write_text("repair\nElapsed time: 2:26.11[h:]min:sec. CPU time: user 273.70\n")
    (tmp_path / "5_2_route.log").write_text("Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 1.0\n")
    (tmp_path / "5_3_fillcell.tmp.log").write_text("still running\n")
    assert stage_times(tmp_path) == [("4_1_cts", pytest.approx(146.11)), ("5_2_route", pytest.approx(3723.5))]


# a flow that fails or runs out of time prints no figure

FAKE_FLOW = """\
finish:
\t{finish}
print-%:
\t@echo "$*: /nonexistent"
"""


def fake_flow(tmp_path, monkeypatch, finish):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_FLOW.format(finish=finish))
    monkeypatch.setenv("FLOW_HOME", str(home))
    return tmp_path / "work"


@pytest.mark.parametrize("finish, minutes, says", [("@exit 2", 5, "exited with 2"),
                                                   ("@sleep 60", 0.02, "had not finished"),
                                                   ("@true", 5, "report exited")])
def test_failed_flow_exits_non_zero_with_no_figures(tmp_path, monkeypatch, capsys, finish, minutes, says):
    work = fake_flow(tmp_path, monkeypatch, finish)
    assert logic_flow.main(["--work", str(work), "--minutes", str(minutes)]) == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert says in printed.err


def test_report_gets_only_the_time_left(tmp_path, monkeypatch, capsys):
    work = fake_flow(tmp_path, monkeypatch, "@true")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "openroad").write_text("#!/bin/sh\nexec sleep 60\n")
    (tools / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    started = time.monotonic()
    assert logic_flow.main(["--work", str(work), "--minutes", "0.05"]) == 1
    assert time.monotonic() - started < 20
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert "report had not finished" in printed.err


def test_missing_flow_home_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert logic_flow.main(["--work", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_command_is_the_bench_entry():
    import tomllib

    config = tomllib.loads((Path(logic_flow.ROOT) / "signoff" / "rangecount.toml").read_text())
    entry = next(bench for bench in config["bench"] if bench["name"] == "logic_flow")
    assert entry["command"] == f"python3 -m {logic_flow.__name__}"
    assert entry["minutes"] > logic_flow.MINUTES
