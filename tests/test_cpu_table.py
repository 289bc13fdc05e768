import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cpu_table  # noqa: E402


def run_folder(tmp_path, name, text):
    folder = tmp_path / "spec" / "divider" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_deck_adds_the_analysis_time_of_every_reset(tmp_path):
    log = "Total analysis time (seconds) = 65.5\nrise_a = 1e-9\nTotal analysis time (seconds) = 50.25\n" \
          "Total analysis time (seconds) = 70\n"
    seconds, source = cpu_table.run_cpu(run_folder(tmp_path, "run.log", log))
    assert seconds == 185.75
    assert "3 analyses" in source


def test_command_bench_takes_its_last_printed_cpu(tmp_path):
    log = "cpu_s = 12.0\nTotal analysis time (seconds) = 900\ncpu_seconds = 301.5\n"
    seconds, source = cpu_table.run_cpu(run_folder(tmp_path, "command.log", log))
    assert seconds == 301.5
    assert "printed" in source


def test_log_without_a_figure_gives_none(tmp_path):
    seconds, source = cpu_table.run_cpu(run_folder(tmp_path, "run.log", "Total analysis time (seconds) = \n"))
    assert seconds is None
    assert "no CPU figure" in source
