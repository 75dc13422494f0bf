import importlib.util
from pathlib import Path

import pytest

from hebe.sim import SimulationError


def noise_bench():
    spec = importlib.util.spec_from_file_location("noise", Path(__file__).resolve().parent.parent / "bench" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


EXTRACTED = """* pll_vco, extracted by Magic
.subckt pll_vco vctrl band0 band1 band2 band3 n0 n1 n2 n3 n4 n5 n6 n7 vdda vssa
X0 n2 sb1n2 sky130_fd_pr__cap_mim_m3_1 l=6.26 w=3.1
X1 vssa vctrl vsn vssa sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.35
X2 vsn n5 n1 vssa sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=0.15
X3 n5 n0 vdda vdda sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.15
X4 vsn vctrl vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.35
X5 sb3n6 band3 n6 vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 vssa bandb3 sb3n6 vssa sky130_fd_pr__nfet_01v8 ad=2.552 pd=18.18 as=2.552 ps=18.18 w=8.8 l=0.15
X7 bandb2 band2 vdda vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 vssa band2 bandb2 vssa sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X9 vsn vdda vssa vssa sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X10 n7 n3 vdda vdda sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X11 n3 n6 vsn vssa sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
Cw0 n0 n1 1e-15
.ends pll_vco
"""


def names(netlist):
    inside = netlist.split(".subckt pll_vco", 1)[1].split(".ends", 1)[0]
    return [line.split()[0] for line in inside.splitlines()[1:] if line[:1] in "Xx"]


def test_extracted_ring_devices_take_their_schematic_names():
    renamed = noise_bench().schematic_names(EXTRACTED)
    assert names(renamed) == ["xcb1n2", "xmctl0", "xln1", "xmp5", "xmctl1", "xmh3n6", "xms3n6",
                              "xbp2", "xbn2", "xmfix", "xlp7", "xmn3"]
    assert "Cw0 n0 n1 1e-15" in renamed
    assert renamed.split("\n", 3)[2].endswith("w=3.1")


def test_schematic_netlist_is_left_alone():
    schematic = EXTRACTED.replace("X3 ", "xmp5 ")
    schematic = "\n".join(line.replace("X", "x", 1) if line.startswith("X") else line for line in schematic.splitlines())
    schematic = schematic.replace("x0 ", "xcb1n2 ", 1)
    assert noise_bench().schematic_names(schematic) == schematic


def test_device_with_no_role_fails():
    with pytest.raises(SimulationError, match="no schematic role"):
        noise_bench().schematic_names(EXTRACTED.replace("X9 vsn vdda", "X9 vsn band0"))


def test_two_devices_of_one_ring_role_fail():
    with pytest.raises(SimulationError, match="take the role xmp5"):
        noise_bench().schematic_names(EXTRACTED.replace("X11 n3 n6 vsn vssa sky130_fd_pr__nfet_01v8",
                                                        "X11 n5 n0 vdda vdda sky130_fd_pr__pfet_01v8"))
