import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import record  # noqa: E402


def make_run(folder, bench, run, text, name="command.log"):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / name).write_text(text)


def test_figures_takes_the_last_value_of_each_name():
    text = "f_code0_ghz = 4.8\nnoise line\nf_code0_ghz = 3.9\n op_failures = 0 \n"
    assert record.figures(text) == {"f_code0_ghz": "3.9", "op_failures": "0"}


def test_table_lists_runs_in_order_and_marks_missing(tmp_path):
    make_run(tmp_path, "centres", "tt_0p70v_25c_temp_125.0", "f_code0_ghz = 3.968\nf_code63_ghz = 11.589\n")
    make_run(tmp_path, "centres", "ss_0p665v_125c", "f_code0_ghz = 3.287\n", name="run.log")
    text = record.table(tmp_path, "centres", ["f_code0_ghz", "f_code63_ghz"])
    lines = text.splitlines()
    assert lines[2] == "| ss_0p665v_125c | 3.287 | missing (see the log) |"
    assert lines[3] == "| tt_0p70v_25c_temp_125.0 | 3.968 | 11.589 |"


def test_table_fails_without_runs_or_logs(tmp_path):
    with pytest.raises(record.RecordError):
        record.table(tmp_path, "centres", ["f_code0_ghz"])
    (tmp_path / "spec" / "centres" / "tt").mkdir(parents=True)
    with pytest.raises(record.RecordError):
        record.table(tmp_path, "centres", ["f_code0_ghz"])


def test_command_line_fails_on_bad_arguments(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "record.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 2
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "record.py"), str(tmp_path), "centres", "x"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no runs" in done.stderr
