import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "seq.sv", ROOT / "tests" / "seq_r5_r8_tb.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the sequencer test cannot run")
    return path


def test_seq_ready_alignment_and_grant(tmp_path):
    compiled = tmp_path / "seq_r5_r8_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        [tool("vvp"), "-n", str(compiled)],
        capture_output=True, text=True, timeout=300, cwd=tmp_path,
    )
    output = run.stdout + run.stderr
    counts = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert len(counts) == 1, "no failure count printed\n" + output
    assert int(counts[0]) == 0, output
    assert run.returncode == 0, output
    assert "FAIL" not in run.stdout, output
