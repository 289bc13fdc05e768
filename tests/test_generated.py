import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "generate" / "cdac.py"


def run_generator(*arguments):
    return subprocess.run(
        [sys.executable, str(GENERATOR), *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_cdac_schematic_matches_generator(tmp_path):
    output = tmp_path / "cdac.sch"
    result = run_generator(str(output))
    assert result.returncode == 0, result.stderr
    assert output.read_bytes() == (ROOT / "cells" / "cdac.sch").read_bytes(), (
        "cells/cdac.sch differs from its generator: run python3 cells/generate/cdac.py cells/cdac.sch"
    )


def test_cdac_generator_needs_output_path():
    result = run_generator()
    assert result.returncode != 0
    assert "output" in result.stderr
