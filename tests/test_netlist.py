import pytest

from hebe.netlist import NetlistError, device_count

TEXT = """
.subckt leaf a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
cw a vss 1f  $ wire
* xcomment a b sky130_fd_pr__nfet_01v8
.ends
.subckt top a b vdd vss
x1 a m vdd vss leaf
x2 m b vdd vss leaf
r1 a b 1k
.ends
"""


def test_counts_through_the_hierarchy():
    assert device_count(TEXT, "leaf") == 3
    assert device_count(TEXT, "top") == 7


def test_missing_and_broken_fail():
    with pytest.raises(NetlistError):
        device_count(TEXT, "absent")
    with pytest.raises(NetlistError):
        device_count(TEXT.replace(".ends\n.subckt top", ".subckt top", 1), "top")
    with pytest.raises(NetlistError):
        device_count(TEXT.replace("x2 m b vdd vss leaf", "x2 m b vdd vss other"), "top")
