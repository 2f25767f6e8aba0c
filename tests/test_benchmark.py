import json

import pytest

from albsizer import FlowError
from albsizer import benchmark

REPORT = {"checks": {"drc": {"seconds": 5.3, "status": "pass"}, "lvs": {"seconds": 0.5, "status": "pass"}}}


def test_times_every_step_and_check(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    steps = (("write report", ["sh", "-c", f"mkdir -p build && echo '{json.dumps(REPORT)}' > build/report.json"]),)
    text = benchmark.run(steps, report="build/report.json", out="build/times.txt")
    assert text.splitlines()[0].startswith("cores usable")
    assert text.splitlines()[1].startswith("write report")
    assert "signoff drc                  5.3 s  pass" in text
    assert (tmp_path / "build" / "times.txt").read_text() == text


def test_failing_step_is_named(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(FlowError, match="make layout failed"):
        benchmark.run((("make layout", ["false"]),), report="build/report.json")


@pytest.mark.parametrize("text", [None, "{", '{"checks": {"drc": {"status": "pass"}}}'])
def test_missing_or_garbled_report_fails(tmp_path, text):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(FlowError, match="report"):
        benchmark.check_times(report)
