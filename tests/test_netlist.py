import pytest

from rangecount import netlist

CELLS = """
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ pull-down
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84
+ l=0.15
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
c1 y vss 1f
.ends pair
.subckt four a y vdd vss
x1 a m vdd vss pair
x2 m y vdd vss pair
.ends four
"""


def test_counts_through_levels():
    assert netlist.transistor_count("inv", [CELLS]) == 2
    assert netlist.transistor_count("pair", [CELLS]) == 4
    assert netlist.transistor_count("four", [CELLS]) == 8


def test_unknown_subcircuit_fails():
    with pytest.raises(KeyError):
        netlist.transistor_count("top", [CELLS + ".subckt top a y vdd vss\nx1 a y vdd vss missing\n.ends\n"])
    with pytest.raises(KeyError):
        netlist.transistor_count("absent", [CELLS])


def test_loop_deck_within_budget():
    count = netlist.loop_deck_transistors()
    assert 1000 < count <= 2000


def test_gate_loads_count_every_copy_of_a_device():
    text = (".subckt one a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends one\n"
            ".subckt four a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4\n.ends four\n")
    single = netlist.gate_loads("one", [text])["a"]
    assert single > 0 and netlist.gate_loads("four", [text])["a"] == pytest.approx(4 * single)
