import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_bench()


def read(case):
    return flow.read_results(CASES / case, CASES / case)


def test_clean_run():
    results = read("clean")
    assert results["setup_slack_ns"] == pytest.approx(0.4125)
    assert results["hold_slack_ns"] == pytest.approx(0.0634)
    assert results["violations"] == 0
    assert results["cell_count"] == 2206
    assert results["cell_area_um2"] == pytest.approx(17166.5)


def test_violations_add_routing_and_antenna():
    results = read("violations")
    assert results["routing"] == 3
    assert results["antenna"] == 2
    assert results["violations"] == 5
    assert results["setup_slack_ns"] == pytest.approx(-0.1699)
    assert results["hold_slack_ns"] == pytest.approx(-0.0210)


def test_last_router_iteration_counts():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 2.\n"
    report = "violation type: Short\n\tsrcs: net:a net:b\n" * 2
    assert flow.route_violations(log, report) == 2


@pytest.mark.parametrize("case", ["no_hold", "garbled", "drc_mismatch", "drc_garbled", "no_route_count"])
def test_broken_reports_fail(case):
    with pytest.raises(flow.FlowError):
        read(case)


@pytest.mark.parametrize("name", ["pll_ctrl_figures.rpt", "5_route_drc.rpt", "5_2_route.log"])
def test_missing_report_fails(tmp_path, name):
    shutil.copytree(CASES / "clean", tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(flow.FlowError):
        flow.read_results(tmp_path, tmp_path)


def test_repeated_figure_fails():
    text = (CASES / "clean" / "pll_ctrl_figures.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.parse_figures(text + "hold_slack_ns fast 0.5000\n")


def test_equivalence_proven():
    text = (CASES / "equivalence_proven.rpt").read_text()
    assert flow.proven_registers(text) == 272


@pytest.mark.parametrize("text", [
    (CASES / "equivalence_unproven.rpt").read_text(),
    "Found 272 $equiv cells in equiv:\n",
    "Of those cells 0 are proven and 0 are unproven.\n",
])
def test_equivalence_refuses_unproven_or_missing(text):
    with pytest.raises(flow.FlowError):
        flow.proven_registers(text)
