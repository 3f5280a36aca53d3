import shutil
import subprocess
from pathlib import Path

import pytest

from rangecount import logic_reset
from rangecount.logic_reset import ResetTestError, bit_ranges, describe, output_ports, parse, unknown_bits

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "logic_reset_code_unreset.patch"
PORTS = {"lock": 1, "code": 4, "rdata": 3}


def listing(samples, done=None):
    """samples: (phase, index, name, value) in print order."""
    lines = [f"OUT {phase} {index} {name} {value}" for phase, index, name, value in samples]
    resets = len({index for phase, index, _, _ in samples if phase == "reset"})
    releases = len({index for phase, index, _, _ in samples if phase == "release"})
    lines.append(done or f"DONE reset={resets} release={releases}")
    return "\n".join(lines) + "\n"


def clean(phase, index):
    return [(phase, index, "lock", "0"), (phase, index, "code", "0101"), (phase, index, "rdata", "000")]


# parser

def test_known_listing_gives_known_count():
    samples = (clean("reset", 0)
               + [("reset", 1, "lock", "0"), ("reset", 1, "code", "1x0z"), ("reset", 1, "rdata", "000")]
               + [("release", 0, "lock", "0"), ("release", 0, "code", "10x0"), ("release", 0, "rdata", "000")])
    unknown = parse(listing(samples), PORTS)
    assert unknown == {"code": {0: {"reset"}, 1: {"release"}, 2: {"reset"}}}
    assert unknown_bits(unknown) == 3


def test_bit_unknown_in_both_phases_counts_once():
    samples = ([("reset", 0, "lock", "X"), ("reset", 0, "code", "0000"), ("reset", 0, "rdata", "000")]
               + [("release", 0, "lock", "z"), ("release", 0, "code", "0000"), ("release", 0, "rdata", "000")])
    unknown = parse(listing(samples), PORTS)
    assert unknown == {"lock": {0: {"reset", "release"}}}
    assert unknown_bits(unknown) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_two_unknown_outputs_in_either_order(order):
    reset = [("reset", 0, "lock", "0"), ("reset", 0, "code", "0x00"), ("reset", 0, "rdata", "xx1")]
    release = [("release", 0, "lock", "0"), ("release", 0, "code", "0000"), ("release", 0, "rdata", "x00")]
    unknown = parse(listing(reset[::order] + release[::order]), PORTS)
    assert unknown == {"code": {2: {"reset"}}, "rdata": {2: {"reset", "release"}, 1: {"reset"}}}
    assert unknown_bits(unknown) == 3
    assert describe(unknown) == ["unknown output code[2] in reset",
                                 "unknown output rdata[2:1] in reset and release"]


def test_clean_listing_counts_zero():
    assert parse(listing(clean("reset", 0) + clean("release", 0) + clean("release", 1)), PORTS) == {}


@pytest.mark.parametrize("text", [
    "",
    "VCD info: nothing here\n",
    listing(clean("reset", 0) + clean("release", 0)).replace("DONE reset=1 release=1\n", ""),
    listing(clean("reset", 0) + clean("release", 0)).replace("0101", "01q1"),
    listing(clean("reset", 0) + clean("release", 0)).replace("0101", "101"),
    listing(clean("reset", 0) + clean("release", 0)).replace("OUT release 0 rdata", "OUT release 0 rdat"),
    listing(clean("reset", 0) + clean("release", 0)).replace("OUT release", "OUT running"),
    listing(clean("reset", 0) + clean("release", 0)).replace("OUT reset 0 lock 0\n", ""),
    listing(clean("reset", 0) + clean("release", 0)).replace("DONE reset=1", "DONE reset=one"),
    listing(clean("reset", 0) + clean("release", 0)) + "DONE reset=1 release=1\n",
    listing(clean("reset", 0), done="DONE reset=1 release=0"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ResetTestError):
        parse(text, PORTS)


def test_output_ports_of_the_named_module_only():
    text = "\n".join([
        'S_0x1 .scope module, "tb_reset" "tb_reset" 3 3;',
        '    .port_info 0 /OUTPUT 2 "probe";',
        'S_0x2 .scope module, "dut" "rangecount_logic" 3 33, 4 1 0, S_0x1;',
        '    .port_info 0 /INPUT 1 "ref_clk";',
        '    .port_info 1 /OUTPUT 29 "tap_therm";',
        '    .port_info 2 /OUTPUT 1 "lock";',
        'S_0x3 .scope module, "lock_detect" "rangecount_lock_detect" 4 231, 5 1 0, S_0x2;',
        '    .port_info 0 /OUTPUT 1 "slip";',
    ])
    assert output_ports(text) == {"tap_therm": 29, "lock": 1}
    with pytest.raises(ResetTestError):
        output_ports(text.replace('"rangecount_logic"', '"nologic"'))


def test_bit_ranges():
    assert bit_ranges({0, 1, 2, 5}) == "[5] [2:0]"
    assert bit_ranges({7}) == "[7]"


# the real testbench

def test_icarus_reset_test_on_the_rtl(tmp_path):
    unknown = logic_reset.count(tmp_path)
    figure = unknown_bits(unknown)
    print(f"unknown_outputs = {figure}", *describe(unknown), sep="\n")
    assert figure == 0


@pytest.mark.parametrize("patch, outputs", [
    (PATCH, {"fine_bin", "fine_therm"}),
    (ROOT / "faults" / "dco_enable_unreset.patch", {"dco_en", "div_restart"}),
])
def test_planted_unreset_register_is_found(tmp_path, patch, outputs):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    unknown = logic_reset.count(tmp_path, rtl=tmp_path / "rtl")
    assert outputs <= set(unknown)
    assert all("reset" in phases for name in outputs for phases in unknown[name].values())


def test_rtl_that_does_not_compile_fails(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    top = tmp_path / "rtl" / "rangecount_logic.sv"
    top.write_text(top.read_text().replace("endmodule", "", 1))
    with pytest.raises(ResetTestError, match="does not compile"):
        logic_reset.count(tmp_path, rtl=tmp_path / "rtl")


def test_missing_icarus_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_reset.main() == 1
    captured = capsys.readouterr()
    assert "unknown_outputs" not in captured.out
    assert "iverilog is not installed" in captured.err


def test_simulator_that_aborts_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    aborting = tools / "vvp"
    aborting.write_text("#!/bin/sh\necho 'OUT reset 0 lock 0'\nexit 134\n")
    aborting.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path(shutil.which('python3')).parent}")
    with pytest.raises(ResetTestError, match="vvp exited with 134"):
        logic_reset.count(tmp_path)
