"""Short tests of the flow and logic benches' figures: known answers, bad and missing input."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import bench_figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "measure", "bench_figures.py")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


SINGLE = "slack_ns = 0.127\nviolations = 0\ncells = 352\narea_um2 = 5000.0\n"
FOUR = "slack_ns = -0.050\nviolations = 3\ncells = 1200\narea_um2 = 15000.0\n"


# --- flow --------------------------------------------------------------------------------------
def test_flow_names_and_area_ratio(tmp_path):
    runs = {1: bench_figures.read_figures(write(tmp_path, "one.txt", SINGLE)),
            4: bench_figures.read_figures(write(tmp_path, "four.txt", FOUR))}
    figures = dict(bench_figures.flow_figures(runs))
    assert figures["slack_ns"] == "0.127"                  # the single run keeps its names
    assert figures["violations"] == "0"
    assert figures["pairs4_slack_ns"] == "-0.050"          # a negative slack keeps its sign
    assert figures["pairs4_violations"] == "3"
    assert float(figures["pairs4_area_ratio"]) == pytest.approx(0.75)   # 15000 / (4 x 5000)
    assert "area_ratio" not in figures


def test_flow_ratio_is_not_inverted(tmp_path):
    runs = {1: {"area_um2": "1000"}, 4: {"area_um2": "8000"}}
    assert float(dict(bench_figures.flow_figures(runs))["pairs4_area_ratio"]) == pytest.approx(2.0)


def test_flow_without_single_run_fails():
    with pytest.raises(ValueError):
        bench_figures.flow_figures({4: {"area_um2": "8000"}})


def test_flow_without_area_fails():
    with pytest.raises(KeyError):
        bench_figures.flow_figures({1: {"area_um2": "1000"}, 4: {"slack_ns": "0.1"}})


@pytest.mark.parametrize("text", ["slack_ns = \n", "slack_ns 0.1\n", "slack_ns = fast\n",
                                  "slack_ns = 0.1\nslack_ns = 0.2\n", "", "\n\n"])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(ValueError):
        bench_figures.read_figures(write(tmp_path, "figures.txt", text))


def test_missing_figures_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "flow", f"1={tmp_path}/none.txt",
                             f"4={write(tmp_path, 'four.txt', FOUR)}"], capture_output=True, text=True)
    assert result.returncode != 0 and "pairs4_area_ratio" not in result.stdout


def test_flow_script_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "flow", f"1={write(tmp_path, 'one.txt', SINGLE)}",
                             f"4={write(tmp_path, 'four.txt', FOUR)}"], capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "slack_ns = 0.127" in lines and "pairs4_area_ratio = 0.750" in lines


# --- logic -------------------------------------------------------------------------------------
def test_logic_sum_and_renamed_lines(tmp_path):
    single = write(tmp_path, "single.log", "FAIL at 1 us: x\nfailures = 2\n")
    pairs = write(tmp_path, "pairs.log", "draw 0: code 12\nfailures = 5\n")
    result = subprocess.run([sys.executable, SCRIPT, "logic", f"single={single}", f"pairs={pairs}"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "failures_single = 2" in lines and "failures_pairs = 5" in lines
    assert [line for line in lines if line.startswith("failures =")] == ["failures = 7"]


@pytest.mark.parametrize("text", ["no count here\n", "failures = 1\nfailures = 0\n",
                                  "failures = -1\n", "failures = \n", "failures = x\n"])
def test_logic_without_one_count_fails(text):
    with pytest.raises(ValueError):
        bench_figures.logic_failures("pairs", text)


def test_logic_missing_log_fails(tmp_path):
    single = write(tmp_path, "single.log", "failures = 0\n")
    result = subprocess.run([sys.executable, SCRIPT, "logic", f"single={single}",
                             f"pairs={tmp_path}/none.log"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
