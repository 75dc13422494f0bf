import xml.etree.ElementTree as ElementTree
from pathlib import Path


class LogicBenchError(RuntimeError):
    pass


def tally(path, expected):
    """Failed and missing cases of a cocotb results file, against the names that must have run."""
    path = Path(path)
    if not path.exists():
        raise LogicBenchError(f"no results file {path}: the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{path} is not a results file: {error}") from None
    cases = root.iter("testcase")
    ran, failed, messages = [], [], {}
    for case in cases:
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"{path} holds a test case with no name")
        ran.append(name)
        problem = next((case.find(tag) for tag in ("failure", "error", "skipped") if case.find(tag) is not None), None)
        if problem is not None:
            failed.append(name)
            messages[name] = problem.get("message") or problem.tag
    if not ran:
        raise LogicBenchError(f"{path} records no test case")
    missing = sorted(set(expected) - set(ran))
    unexpected = sorted(set(ran) - set(expected))
    return {"ran": ran, "failed": failed, "messages": messages, "missing": missing, "unexpected": unexpected}


def read_count(path):
    """A single non-negative integer written by a case."""
    path = Path(path)
    if not path.exists():
        raise LogicBenchError(f"no record {path}: the case that writes it did not run to its end")
    text = path.read_text().strip()
    if not text.isdigit():
        raise LogicBenchError(f"{path} holds {text!r}, not a count")
    return int(text)
