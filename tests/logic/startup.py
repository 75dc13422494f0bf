import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path[:0] = [path for path in (str(ROOT), str(HERE)) if path not in sys.path]
CORNERS = ("tt", "ss_hot", "ff_cold")
RATES = (0, 1, 2, 3)
RESET_RATE = 3
RESULTS = "results.xml"

# every ordered pair of rates once, from the reset rate back to it
CHANGES = ((3, 0), (0, 1), (1, 2), (2, 3), (3, 1), (1, 0), (0, 2), (2, 1), (1, 3), (3, 2), (2, 0), (0, 3))

CALIBRATION_LIMIT = 9000
LOCK_LIMIT = 2000
DWELL_CYCLES = 500
SETTLE_TOLERANCE = 20e-12
SETTLED_CYCLES = 20
# codes of pll_ctrl's state_t
STATE_SEARCH, STATE_HOLD = 1, 9


class StartupError(RuntimeError):
    pass


def megahertz(rate):
    return 100 * (5 + rate)


# figures from recorded edges

def settle_time(ref_edges, div_edges, start, period, tolerance=SETTLE_TOLERANCE, settled=SETTLED_CYCLES):
    """Time from start to the fref edge after the last detector offset outside tolerance of the final one.

    Offsets are taken at every fref edge after start. The final offset is the mean of the last
    settled ones, which must themselves lie within tolerance, or the run has not settled.
    """
    from model.loop import detector_offsets

    ref_edges = np.asarray(ref_edges, float)
    ref_edges = ref_edges[ref_edges > start]
    if ref_edges.size < settled + 1:
        raise StartupError(f"only {ref_edges.size} fref edges after {start:.4e} s, {settled + 1} needed")
    offsets = detector_offsets(ref_edges, div_edges, period)
    tail = offsets[-settled:]
    if not np.all(np.isfinite(tail)) or np.ptp(tail) > tolerance:
        raise StartupError(f"detector offset still moves by {np.ptp(tail) * 1e12:.1f} ps over the last "
                           f"{settled} cycles after {start:.4e} s")
    final = float(np.mean(tail))
    outside = np.nonzero(~(np.abs(offsets - final) <= tolerance))[0]
    if not outside.size:
        return float(ref_edges[0] - start)
    return float(ref_edges[outside[-1] + 1] - start)


def calibration_spans(states, released):
    """Cycles of bias settling and of each rate's calibration from the sequencer state after every edge.

    states maps an fref edge to (state, rate_cal) after it. A rate's calibration runs from the edge
    that enters its band search to the edge that enters the next search, or hold after the last.
    """
    entered = {}
    hold = None
    for edge in sorted(states):
        state, rate = states[edge]
        if state == STATE_SEARCH and rate not in entered:
            entered[rate] = edge
        if state == STATE_HOLD and hold is None:
            hold = edge
    missing = [rate for rate in RATES if rate not in entered]
    if missing or hold is None:
        raise StartupError(f"sequencer never entered the search of rates {missing} or hold ({hold})")
    ends = [entered[rate] for rate in RATES[1:]] + [hold]
    spans = {rate: ends[rate] - entered[rate] for rate in RATES}
    if any(span <= 0 for span in spans.values()):
        raise StartupError(f"calibration spans out of order: {spans}")
    return {"bias": entered[0] - released, "rates": spans, "total": hold - released}


# table

def read_record(path, corners=CORNERS):
    """Start-up figures of every corner from the record that the simulation wrote."""
    path = Path(path)
    if not path.exists():
        raise StartupError(f"no record {path}: the start-up cases did not run to their end")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StartupError(f"{path} is not a start-up record: {error}") from None
    for corner in corners:
        figures = record.get(corner)
        if not isinstance(figures, dict):
            raise StartupError(f"{path} holds no figures for {corner}")
        for key in ("period_s", "cold_start", "bias", "calibration", "total_calibration", "relock", "codes"):
            if key not in figures:
                raise StartupError(f"{path}: {corner} lacks {key}")
        changes = {(item["from"], item["to"]) for item in figures["relock"]}
        if changes != set(CHANGES):
            raise StartupError(f"{path}: {corner} holds rate changes {sorted(changes)}")
    return record


def cell(cycles, period):
    return f"{cycles * period * 1e6:.2f} us ({cycles})"


def spread(values, period):
    low, high = min(values), max(values)
    return f"{low * period * 1e6:.2f} to {high * period * 1e6:.2f} us ({low} to {high})"


def format_table(record, corners=CORNERS):
    """Markdown tables of the start-up figures, corners as columns, times in us and (reference cycles)."""
    periods = {corner: record[corner]["period_s"] for corner in corners}
    head = "| Figure | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)

    def row(name, values):
        return f"| {name} | " + " | ".join(values) + " |"

    lines = [head, rule]
    lines.append(row(f"cold start, reset release to lock at {megahertz(RESET_RATE)} MHz",
                     [cell(record[c]["cold_start"], periods[c]) for c in corners]))
    lines.append(row("bias settling", [cell(record[c]["bias"], periods[c]) for c in corners]))
    for rate in RATES:
        lines.append(row(f"calibration of {megahertz(rate)} MHz",
                         [cell(record[c]["calibration"][str(rate)], periods[c]) for c in corners]))
    lines.append(row("calibration, reset release to the load of the reset rate",
                     [cell(record[c]["total_calibration"], periods[c]) for c in corners]))
    lines.append(row("codes (band, trim) at 500 / 600 / 700 / 800 MHz",
                     [" / ".join(f"{band}, {trim}" for band, trim in record[c]["codes"]) for c in corners]))

    lines += ["", "| Rate change | " + " | ".join(f"{c} lock flag | {c} within 20 ps" for c in corners) + " |",
              "|---|" + "---|---|" * len(corners)]
    for start, end in sorted(CHANGES):
        values = []
        for corner in corners:
            item = next(i for i in record[corner]["relock"] if (i["from"], i["to"]) == (start, end))
            values += [cell(item["lock_cycles"], periods[corner]), f"{item['settle_s'] * 1e6:.2f} us"]
        lines.append(row(f"{megahertz(start)} to {megahertz(end)} MHz", values))
    for corner in corners:
        items = record[corner]["relock"]
        worst = max(items, key=lambda item: item["settle_s"])
        lines.append("")
        lines.append(f"At {corner} the lock flag followed a write after "
                     f"{spread([i['lock_cycles'] for i in items], periods[corner])}, and the slowest settling "
                     f"to 20 ps was {worst['settle_s'] * 1e6:.2f} us ({megahertz(worst['from'])} to "
                     f"{megahertz(worst['to'])} MHz).")
    return "\n".join(lines) + "\n"


def format_cases(record, corners=CORNERS, generator="tests/logic/startup.py"):
    """The figures that the package's testbench checks, as TOML."""
    lines = [f"# generated by {generator} from the start-up cases of pll_ctrl closed around the loop model"]
    for corner in corners:
        figures = record[corner]
        lines += ["", f"[{corner}]", f"period_s = {figures['period_s']!r}",
                  f"cold_start_cycles = {figures['cold_start']}",
                  f"total_calibration_cycles = {figures['total_calibration']}",
                  "calibration_cycles = [" + ", ".join(str(figures["calibration"][str(r)]) for r in RATES) + "]",
                  "codes = [" + ", ".join(f"[{band}, {trim}]" for band, trim in figures["codes"]) + "]"]
        for item in sorted(figures["relock"], key=lambda item: (item["from"], item["to"])):
            lines.append(f"relock_{item['from']}_{item['to']}_cycles = {item['lock_cycles']}")
    return "\n".join(lines) + "\n"


# simulation side

def corner_file(corner):
    return ROOT / "model" / "params" / f"{corner}.toml"


def startup_case(corner):
    import cocotb

    async def case(dut):
        from harness import Closed
        from model import load_params

        params = load_params(corner_file(corner))
        bench = Closed(dut, params)
        period = bench.period * 1e-12
        fref_seen, fdiv_seen = [], []
        run_until = bench.loop.run_until

        # the model's own edges, for the detector offsets
        def recording(t_end, ref_edges=()):
            rises = run_until(t_end, ref_edges=ref_edges)
            fref_seen.extend(ref_edges)
            fdiv_seen.extend(rises)
            return rises

        bench.loop.run_until = recording

        def internal(name):
            return int(getattr(dut, name).value)

        await bench.start(rate=RESET_RATE)
        released = bench.cycle
        states = {}
        lock_edge = None
        for _ in range(CALIBRATION_LIMIT + LOCK_LIMIT):
            await bench.step()
            states[bench.cycle] = (internal("state"), internal("rate_cal"))
            if int(dut.lock.value):
                lock_edge = bench.cycle
                break
        if lock_edge is None:
            raise StartupError(f"{corner}: no lock within {CALIBRATION_LIMIT + LOCK_LIMIT} cycles of release")
        cold_start = lock_edge - released
        spans = calibration_spans(states, released)
        codes = [(int(dut.band_store[rate].value), int(dut.trim_store[rate].value)) for rate in RATES]
        failed = int(dut.fail_store.value)
        if failed:
            raise StartupError(f"{corner}: calibration failed for rates {failed:04b}")

        async def dwell(rate):
            for _ in range(DWELL_CYCLES):
                await bench.step()
                if not int(dut.lock.value) or int(dut.lol.value) or int(dut.cal_fail.value):
                    raise StartupError(f"{corner}: at {megahertz(rate)} MHz lock {int(dut.lock.value)}, "
                                       f"lol {int(dut.lol.value)}, cal_fail {int(dut.cal_fail.value)} after lock")

        await dwell(RESET_RATE)
        relock = []
        rate = RESET_RATE
        for start, end in CHANGES:
            if start != rate:
                raise StartupError(f"rate change list breaks at {start}")
            await bench.write(end)
            write_edge = bench.cycle
            lock_edge = None
            for _ in range(LOCK_LIMIT):
                await bench.step()
                if int(dut.lock.value):
                    lock_edge = bench.cycle
                    break
            if lock_edge is None:
                raise StartupError(f"{corner}: no lock within {LOCK_LIMIT} cycles of {megahertz(start)} to "
                                   f"{megahertz(end)} MHz")
            if (int(dut.band.value), int(dut.trim.value)) != codes[end]:
                raise StartupError(f"{corner}: {megahertz(end)} MHz locked with other codes than stored")
            await dwell(end)
            stop = bench.cycle * period
            # one more cycle, so that the fdiv edge of the last fref edge is recorded where fdiv lags fref
            await bench.step()
            ref = [edge for edge in fref_seen if write_edge * period < edge <= stop]
            div = [edge for edge in fdiv_seen if write_edge * period < edge <= stop + period]
            settle = settle_time(ref, div, write_edge * period, period)
            if (lock_edge - write_edge) * period < settle:
                raise StartupError(f"{corner}: {megahertz(start)} to {megahertz(end)} MHz flagged lock after "
                                   f"{lock_edge - write_edge} cycles, before the phase settled to 20 ps "
                                   f"({settle * 1e6:.2f} us)")
            relock.append({"from": start, "to": end, "lock_cycles": lock_edge - write_edge, "settle_s": settle})
            dut._log.info(f"{corner} {megahertz(start)} to {megahertz(end)} MHz: lock flag after "
                          f"{lock_edge - write_edge} cycles, within 20 ps after {settle * 1e6:.3f} us")
            rate = end

        figures = {"period_s": period, "cold_start": cold_start, "bias": spans["bias"],
                   "calibration": {str(rate): spans["rates"][rate] for rate in RATES},
                   "total_calibration": spans["total"], "codes": codes, "relock": relock}
        record = Path(os.environ["STARTUP_RECORD"])
        stored = json.loads(record.read_text()) if record.exists() else {}
        stored[corner] = figures
        record.write_text(json.dumps(stored, indent=1))

    case.__doc__ = f"cold start, calibration and every rate change with the {corner} parameters"
    return cocotb.test(name=f"startup_{corner}")(case)


if "STARTUP_RECORD" in os.environ and __name__ != "__main__":
    for _corner in CORNERS:
        globals()[f"startup_{_corner}"] = startup_case(_corner)


def simulate(folder, corners):
    """Build pll_ctrl in Icarus and run the start-up case of each corner; return the record's path."""
    from cocotb_tools.runner import get_runner

    from hebe.logicbench import tally

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "startup.json"
    for stale in (RESULTS, record.name, "sim.log"):
        (folder / stale).unlink(missing_ok=True)
    missing = [corner for corner in corners if not corner_file(corner).exists()]
    if missing:
        raise StartupError(f"no parameter file for {', '.join(missing)}")
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "pll_ctrl.sv"], hdl_toplevel="pll_ctrl", build_dir=folder,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    names = [f"startup_{corner}" for corner in corners]
    results = runner.test(test_module="startup", hdl_toplevel="pll_ctrl", build_dir=folder, test_dir=folder,
                          results_xml=RESULTS, testcase=names, seed=1, extra_env={"STARTUP_RECORD": str(record)},
                          log_file=folder / "sim.log")
    found = tally(results, names)
    if found["failed"] or found["missing"]:
        problems = [f"{name}: {found['messages'][name]}" for name in found["failed"]]
        problems += [f"{name}: not run" for name in found["missing"]]
        raise StartupError("; ".join(problems) + f" (log in {folder / 'sim.log'})")
    return record


def main():
    parser = argparse.ArgumentParser(description="start-up timing of pll_ctrl closed around the loop model")
    parser.add_argument("--out", default=str(ROOT / "build" / "startup"))
    parser.add_argument("--table", help="markdown file for the table")
    parser.add_argument("--cases", help="TOML file of the figures that the package testbench checks")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    try:
        record = read_record(simulate(arguments.out, arguments.corners), arguments.corners)
    except Exception as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    table = format_table(record, arguments.corners)
    print(table, end="")
    if arguments.table:
        Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.table).write_text(table)
    if arguments.cases:
        Path(arguments.cases).write_text(format_cases(record, arguments.corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
