# Common post-script code tests

import re

import pytest

from measure import MeasureError
from measure import post


def test_run_reports_cpu_time(capsys):
    post.run("measure.example", lambda arguments: sum(range(200000)))
    found = re.search(r"^measure\.example: CPU time ([\d.]+) s", capsys.readouterr().err, re.M)
    assert found and float(found.group(1)) >= 0


def test_cpu_time_grows_with_work():
    before = post.cpu_seconds()
    sum(value * value for value in range(2000000))
    assert post.cpu_seconds() > before


def test_failed_body_exits_without_cpu_time(capsys):
    def body(arguments):
        raise MeasureError("no such table")

    with pytest.raises(SystemExit) as stop:
        post.run("measure.example", body)
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert "measure.example: no such table" in error
    assert "CPU time" not in error
