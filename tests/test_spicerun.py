import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAILED = ["timestep", "unknown_subckt", "no_vector", "missing_model"]


def captured(name):
    return (CASES / ("ngspice_%s.log" % name)).read_text()


def deck(name):
    return (CASES / ("ngspice_%s.sp" % name)).read_text()


def line_of(name, text):
    lines = [line for line in captured(name).splitlines() if text in line]
    assert lines, "%r is not in the captured log of %s" % (text, name)
    return lines[0]


def stand_in(folder, exit_code):
    """An ngspice on PATH that prints the clean log and exits with EXIT_CODE."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat '%s'\nexit %d\n" % (CASES / "ngspice_clean.log", exit_code))
    script.chmod(0o755)
    return str(folder) + os.pathsep + os.environ.get("PATH", "")


# captured logs

def test_clean_log_passes():
    spicerun.check_log(captured("clean"), "clean")


@pytest.mark.parametrize("name", FAILED)
def test_failed_log_raises(name):
    with pytest.raises(BenchError):
        spicerun.check_log(captured(name), name)


# Each line is caught by one alternative of FATAL alone, so dropping any
# alternative fails one of these.
@pytest.mark.parametrize("name, text", [
    ("timestep", "Timestep too small"),
    ("timestep", "tran simulation(s) aborted"),
    ("unknown_subckt", "Error: unknown subckt"),
    ("missing_model", "could not find a valid modelname"),
])
def test_abort_line_raises(name, text):
    line = line_of(name, text)
    with pytest.raises(BenchError, match=re.escape(line.strip())):
        spicerun.check_log(line, name)


def test_warning_line_passes():
    spicerun.check_log("Warning: singular matrix:  check node v1#branch", "warning")


# runs through ngspice

def test_clean_deck_runs_and_reads_back(tmp_path):
    log = spicerun.run(deck("clean"), tmp_path, "clean")
    assert "No. of Data Rows" in log
    data = spicerun.read_wrdata(tmp_path / "clean.dat", ["in", "out"], stop=500e-12)
    assert data["in"].max() == pytest.approx(0.7)
    # 20 ps RC at the end of the flat top, after a 15 ps ramp
    tau, ramp, flat = 20e-12, 15e-12, 47.5e-12
    expected = 0.7 * (1 - tau / ramp * math.exp(-(ramp + flat) / tau) * (math.exp(ramp / tau) - 1))
    out = np.interp(10e-12 + ramp + flat, data["scale"], data["out"])
    assert out == pytest.approx(expected, abs=0.005)


def test_missing_vector_raises_although_ngspice_exits_0(tmp_path):
    with pytest.raises(BenchError, match="no such vector"):
        spicerun.run(deck("no_vector"), tmp_path, "no_vector")


@pytest.mark.parametrize("name", ["timestep", "unknown_subckt", "missing_model"])
def test_failing_deck_raises(tmp_path, name):
    with pytest.raises(BenchError):
        spicerun.run(deck(name), tmp_path, name)


# exit code, with a stand-in ngspice whose log is clean

def test_stand_in_with_exit_0_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", 0))
    assert spicerun.run("* stand-in\n.end\n", tmp_path, "deck") == captured("clean")


@pytest.mark.parametrize("exit_code", [1, 134])
def test_exit_code_raises_with_a_clean_log(tmp_path, monkeypatch, exit_code):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", exit_code))
    with pytest.raises(BenchError, match="exit %d" % exit_code):
        spicerun.run("* stand-in\n.end\n", tmp_path, "deck")


def busy_stand_in(folder, seconds):
    """An ngspice on PATH that spends SECONDS of CPU time, then prints the clean log."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n'%s' -c 'import time\nwhile time.process_time() < %g: pass'\ncat '%s'\n"
                      % (sys.executable, seconds, CASES / "ngspice_clean.log"))
    script.chmod(0o755)
    return str(folder) + os.pathsep + os.environ.get("PATH", "")


def test_cpu_ledger_per_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "cpu_ledger", [])
    for name, seconds in (("short", 0.2), ("long", 0.6)):
        monkeypatch.setenv("PATH", busy_stand_in(tmp_path / name, seconds))
        spicerun.ngspice("* stand-in\n.end\n", tmp_path, name)
    assert [name for name, _ in spicerun.cpu_ledger] == ["short", "long"]
    short, long = (seconds for _, seconds in spicerun.cpu_ledger)
    assert 0.2 <= short < 0.35 and 0.6 <= long < 0.9


def test_cpu_seconds_counts_children(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", busy_stand_in(tmp_path / "bin", 0.4))
    before = spicerun.cpu_seconds()
    spicerun.ngspice("* stand-in\n.end\n", tmp_path, "busy")
    assert 0.4 <= spicerun.cpu_seconds() - before < 0.7


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on PATH"):
        spicerun.run("* nothing\n.end\n", tmp_path, "deck")


# truncated data

@pytest.fixture(scope="module")
def clean_data(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    spicerun.run(deck("clean"), folder, "clean")
    return (folder / "clean.dat").read_text().splitlines()


@pytest.mark.parametrize("cut", [
    lambda row: " ".join(row.split()[:2]),
    lambda row: row[:len(row) // 2],
    lambda row: row.split()[0] + " " + row.split()[1] + " 3.5e-",
])
def test_cut_last_row_raises(tmp_path, clean_data, cut):
    path = tmp_path / "cut.dat"
    path.write_text("\n".join(clean_data[:-1] + [cut(clean_data[-1])]) + "\n")
    with pytest.raises(BenchError):
        spicerun.read_wrdata(path, ["in", "out"])


def test_missing_rows_raise(tmp_path, clean_data):
    path = tmp_path / "short.dat"
    path.write_text("\n".join(clean_data[:-3]) + "\n")
    spicerun.read_wrdata(path, ["in", "out"], rows=len(clean_data) - 3)
    with pytest.raises(BenchError, match="rows"):
        spicerun.read_wrdata(path, ["in", "out"], rows=len(clean_data))
    with pytest.raises(BenchError, match="ends at"):
        spicerun.read_wrdata(path, ["in", "out"], stop=500e-12)


def test_aborted_transient_leaves_a_short_file_that_raises(tmp_path):
    with pytest.raises(BenchError):
        spicerun.run(deck("timestep"), tmp_path, "timestep")
    data = spicerun.read_wrdata(tmp_path / "timestep.dat", ["cap"])
    assert data["scale"][-1] < 10e-12
    with pytest.raises(BenchError, match="ends at"):
        spicerun.read_wrdata(tmp_path / "timestep.dat", ["cap"], stop=1e-9)


@pytest.mark.parametrize("text", ["", "0.0 0.1\n1e-12 0.2 0.3\n", "0.0 0.1 0.2 0.3\n"])
def test_empty_or_wrong_columns_raise(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        spicerun.read_wrdata(path, ["in", "out"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(BenchError, match="no data file"):
        spicerun.read_wrdata(tmp_path / "none.dat", ["in", "out"])
