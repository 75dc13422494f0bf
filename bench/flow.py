import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = "sky130hd/pll_ctrl/base"
FLOW_MINUTES = 50
# a guard against a hung proof; 5 minutes was passed beside the other CI runs on 2,407 cells
EQUIVALENCE_MINUTES = 30

FIGURES = "pll_ctrl_figures.rpt"
ROUTE_LOG = "5_2_route.log"
ROUTE_DRC = "5_route_drc.rpt"
EQUIVALENCE = "pll_ctrl_equivalence.rpt"

NUMBER = r"[-+]?\d+(?:\.\d+)?"
FIGURE_LINES = {
    "setup_slack_ns": re.compile(rf"setup_slack_ns slow ({NUMBER})"),
    "hold_slack_ns": re.compile(rf"hold_slack_ns fast ({NUMBER})"),
    "antenna_nets": re.compile(r"antenna_nets (\d+)"),
    "cell_area_um2": re.compile(rf"cell_area_um2 ({NUMBER})"),
    "cell_count": re.compile(r"cell_count (\d+)"),
    "die_um": re.compile(rf"die_um ({NUMBER}) ({NUMBER})"),
}
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
DRC_ENTRY = re.compile(r"violation type:")
DRC_DETAIL = re.compile(r"\s+(srcs:|bbox\s*=|comment:)")
EQUIVALENCE_COUNT = re.compile(r"Of those cells (\d+) are proven and (\d+) are unproven\.")


class FlowError(Exception):
    pass


def parse_figures(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key = line.split()[0]
        pattern = FIGURE_LINES.get(key)
        match = pattern.fullmatch(line.strip()) if pattern else None
        if not match:
            raise FlowError(f"{FIGURES} line {number} not understood: {line!r}")
        if key in found:
            raise FlowError(f"{FIGURES} gives {key} twice")
        found[key] = [float(value) for value in match.groups()]
    missing = sorted(set(FIGURE_LINES) - set(found))
    if missing:
        raise FlowError(f"{FIGURES} has no {', '.join(missing)}")
    return found


def route_violations(log_text, drc_text):
    counts = [int(match.group(1)) for match in ROUTE_COUNT.finditer(log_text)]
    if not counts:
        raise FlowError(f"{ROUTE_LOG} reports no violation count from the detailed router")

    entries = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif not (entries and DRC_DETAIL.match(line)):
            raise FlowError(f"{ROUTE_DRC} line {number} not understood: {line!r}")

    # the log counts the last iteration, the report holds its markers
    if entries != counts[-1]:
        raise FlowError(f"{ROUTE_LOG} counts {counts[-1]} routing violations but {ROUTE_DRC} lists {entries}")
    return counts[-1]


def proven_registers(text):
    counts = EQUIVALENCE_COUNT.findall(text)
    if len(counts) != 1:
        raise FlowError(f"{EQUIVALENCE} holds no single count of proven points")
    proven, unproven = (int(value) for value in counts[0])
    if unproven or not proven:
        raise FlowError(f"the routed netlist differs from the synthesized one at {unproven} of "
                        f"{proven + unproven} registers and outputs, see {EQUIVALENCE}")
    return proven


def read_results(reports, logs):
    texts = {}
    for name, folder in ((FIGURES, reports), (ROUTE_DRC, reports), (ROUTE_LOG, logs)):
        path = Path(folder) / name
        if not path.is_file():
            raise FlowError(f"{path} is missing")
        texts[name] = path.read_text(errors="replace")

    figures = parse_figures(texts[FIGURES])
    routing = route_violations(texts[ROUTE_LOG], texts[ROUTE_DRC])
    return {
        "setup_slack_ns": figures["setup_slack_ns"][0],
        "hold_slack_ns": figures["hold_slack_ns"][0],
        "violations": routing + int(figures["antenna_nets"][0]),
        "routing": routing,
        "antenna": int(figures["antenna_nets"][0]),
        "cell_area_um2": figures["cell_area_um2"][0],
        "cell_count": int(figures["cell_count"][0]),
        "die_um": figures["die_um"],
    }


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")

    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    # abc hangs on a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]
    log_path = folder / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes, see {log_path}")
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow exited with {status} after {minutes:.1f} min, see {log_path}:\n"
                        + "\n".join(tail))
    return minutes


def check_equivalence(results):
    # resynthesis rewrites cones after synthesis, so the routed netlist is proven against synthesis
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    environment = dict(os.environ, RESULTS_DIR=str(results), LIBERTY_FILE=str(liberty))
    report = results / EQUIVALENCE
    report.unlink(missing_ok=True)
    with open(results / "equivalence.log", "w") as log:
        try:
            status = subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "equivalence.tcl")], stdout=log,
                                    stderr=subprocess.STDOUT, env=environment, timeout=EQUIVALENCE_MINUTES * 60
                                    ).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"the equivalence check ran past {EQUIVALENCE_MINUTES} minutes")
    if status != 0 or not report.is_file():
        raise FlowError(f"the equivalence check exited with {status}, see {results / 'equivalence.log'}")
    return proven_registers(report.read_text(errors="replace"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        minutes = run_flow(folder)
        results = read_results(folder / "reports" / STAGES, folder / "logs" / STAGES)
        proven = check_equivalence(folder / "results" / STAGES)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"pll_ctrl: {results['cell_count']} cells, {results['cell_area_um2']:.0f} um2 of cells, "
          f"die {results['die_um'][0]:g} x {results['die_um'][1]:g} um, {results['routing']} routing and "
          f"{results['antenna']} antenna violations, {proven} registers and outputs proven equal to synthesis, "
          f"{minutes:.1f} min", file=sys.stderr)
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"violations = {results['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
