import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "buf_match.sp"


def measures():
    return [line for line in DECK.read_text().splitlines() if line.startswith(".meas")]


def run(tmp_path, fall_delay, rise_delay):
    """The deck's own measures on an ideal node and output whose delays are known."""
    # p crosses half the supply at 1.06 ns rising and 1.685 ns falling, every 1.25 ns
    start = 1e-9 + rise_delay
    width = 505e-12 + fall_delay - rise_delay
    lines = ["* known delays", ".param vdd = 1.8",
             "vp p 0 pulse(0 {vdd} 1n 120p 120p 505p 1.25n)",
             f"vout php 0 pulse(0 {{vdd}} {start:.4e} 120p 120p {width:.4e} 1.25n)",
             "rp p 0 1k", "rout php 0 1k",
             ".tran 1p 6n 0 1p", *measures(), ".end"]
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


def test_deck_measures_known_delays(tmp_path):
    figures = run(tmp_path, 50e-12, 62e-12)
    assert figures["fall_delay_ps"] == pytest.approx(50.0, abs=0.2)
    assert figures["rise_delay_ps"] == pytest.approx(62.0, abs=0.2)
    assert figures["buf_match_ps"] == pytest.approx(12.0, abs=0.3)


def test_match_is_the_distance_whichever_edge_is_slower(tmp_path):
    figures = run(tmp_path, 70e-12, 66e-12)
    assert figures["buf_match_ps"] == pytest.approx(4.0, abs=0.3)
    assert figures["buf_match_ps"] > 0


def test_output_edge_before_its_input_edge_in_the_window(tmp_path):
    # the falling output of the previous cycle lands just after 3.2 ns, before the falling input
    figures = run(tmp_path, 280e-12, 290e-12)
    assert figures["fall_delay_ps"] == pytest.approx(280.0, abs=0.2)
    assert figures["rise_delay_ps"] == pytest.approx(290.0, abs=0.2)
    assert figures["buf_match_ps"] == pytest.approx(10.0, abs=0.3)


def test_deck_measures_the_node_edges(tmp_path):
    # a 120 ps ramp crosses 20 and 80% of the supply 72 ps apart
    figures = run(tmp_path, 50e-12, 62e-12)
    assert figures["in_rise_ps"] == pytest.approx(72.0, abs=0.5)
    assert figures["in_fall_ps"] == pytest.approx(72.0, abs=0.5)
