import pytest

from hebe.logicbench import LogicBenchError, read_count, tally

PASSED = '<testcase classname="cases" name="{}" time="1.0"><properties /></testcase>'
FAILED = '<testcase classname="cases" name="{}" time="1.0"><failure message="assert 1 == 0" /></testcase>'
ERROR = '<testcase classname="cases" name="{}" time="1.0"><error message="SimFailure" /></testcase>'
SKIPPED = '<testcase classname="cases" name="{}" time="1.0"><skipped /></testcase>'


def results(tmp_path, *cases):
    path = tmp_path / "results.xml"
    path.write_text('<?xml version="1.0"?><testsuites><testsuite name="cases">' + "".join(cases)
                    + "</testsuite></testsuites>")
    return path


def test_counts_failures_and_errors(tmp_path):
    path = results(tmp_path, PASSED.format("a"), FAILED.format("b"), ERROR.format("c"), PASSED.format("d"))
    found = tally(path, ["a", "b", "c", "d"])
    assert found["failed"] == ["b", "c"]
    assert found["messages"] == {"b": "assert 1 == 0", "c": "SimFailure"}
    assert found["missing"] == [] and len(found["ran"]) == 4


def test_skipped_case_is_a_failure(tmp_path):
    found = tally(results(tmp_path, SKIPPED.format("a"), PASSED.format("b")), ["a", "b"])
    assert found["failed"] == ["a"]


def test_case_not_run_is_missing(tmp_path):
    found = tally(results(tmp_path, PASSED.format("b")), ["a", "b", "c"])
    assert found["missing"] == ["a", "c"] and found["failed"] == []


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(LogicBenchError):
        tally(tmp_path / "absent.xml", ["a"])
    cut = tmp_path / "cut.xml"
    cut.write_text('<testsuites><testsuite name="cases"><testcase name="a"')
    with pytest.raises(LogicBenchError):
        tally(cut, ["a"])
    with pytest.raises(LogicBenchError):
        tally(results(tmp_path), ["a"])


def test_reset_record(tmp_path):
    path = tmp_path / "count.txt"
    path.write_text("3\n")
    assert read_count(path) == 3
    path.write_text("0\n")
    assert read_count(path) == 0
    for garbled in ("", "-1", "2.5", "x"):
        path.write_text(garbled)
        with pytest.raises(LogicBenchError):
            read_count(path)
    with pytest.raises(LogicBenchError):
        read_count(tmp_path / "absent.txt")
