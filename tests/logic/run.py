import argparse
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RESULTS = "results.xml"
RESET_RECORD = "reset_unknowns.txt"
CASES = ("reset_outputs", "constants_match_model", "rate_between_bands", "lowest_band", "highest_band",
         "rate_out_of_reach", "trim_saturation", "gain_side", "writes_during_calibration",
         "write_during_acquisition", "writes_repeated", "rate_change_500_to_800", "reference_stopped",
         "off_frequency_0p5", "off_frequency_2", "fdiv_edge_sweep", "pause_in_counts",
         "reference_returns", "reference_returns_stale", "reference_returns_after_slip", "relock_slips", "slip_relock_settled",
         "acquisition_timeout",
         "drift_monitor", "band_lost_recovered", "warmed_at_500",
         "synchronous_writer", "illegal_state")


def expected_cases():
    """Every case that must run: the fixed ones and a start-up for each parameter file present."""
    sys.path.insert(0, str(HERE))
    from reference import corner_files, settling_files

    return (list(CASES) + [f"startup_{name}" for name in corner_files()]
            + [f"lock_settled_{name}" for name in settling_files()])


def simulate(folder, cases=None):
    """Build pll_ctrl in Icarus and run the cocotb cases; return the results file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (RESULTS, RESET_RECORD, "sim.log"):
        (folder / stale).unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "pll_ctrl.sv"], hdl_toplevel="pll_ctrl", build_dir=folder,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder_on_path in (str(ROOT), str(HERE)):
        if folder_on_path not in sys.path:
            sys.path.insert(0, folder_on_path)
    return runner.test(test_module="cases", hdl_toplevel="pll_ctrl", build_dir=folder, test_dir=folder,
                       results_xml=RESULTS, testcase=cases, seed=1,
                       extra_env={"LOGIC_RESET_RECORD": str(folder / RESET_RECORD)}, log_file=folder / "sim.log")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("cases", nargs="*")
    arguments = parser.parse_args()
    print(simulate(arguments.out, arguments.cases or None))
    sys.exit(0)
