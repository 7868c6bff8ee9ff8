import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

# The compiled benches and the sources that make rtl builds them from
BENCHES = {
    "seq_bench": ["rtl/seq.sv", "benches/seq_model.sv", "benches/seq_bench.sv"],
    "seq_reset": ["rtl/seq.sv", "benches/seq_reset.sv"],
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the sequencer's benches cannot run")
    return path


def count(output, name):
    found = re.findall(rf"^{name} = (.*)$", output, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"expected one line '{name} = N', found {len(found)}\n{output}")
    if not re.fullmatch(r"\d+", found[0]):
        pytest.fail(f"'{name} = {found[0]}' is not a count\n{output}")
    return int(found[0])


def run_bench(name):
    compiled = BUILD / f"{name}.vvp"
    if not compiled.exists():
        pytest.fail(f"{compiled.relative_to(ROOT)} is missing: run make rtl")
    for source in BENCHES[name]:
        if (ROOT / source).stat().st_mtime > compiled.stat().st_mtime:
            pytest.fail(f"{compiled.relative_to(ROOT)} is older than {source}: run make rtl")

    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True,
                         timeout=120, cwd=ROOT)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    return run.stdout, output


# CLEAN LOGIC
def test_sequencer_matches_its_model():
    stdout, output = run_bench("seq_bench")
    assert count(stdout, "failures") == 0, output
    assert "MISMATCH" not in stdout and "MODEL" not in stdout, output


def test_sequencer_outputs_known_after_reset():
    stdout, output = run_bench("seq_reset")
    assert count(stdout, "unknown_outputs") == 0, output
    assert "UNKNOWN" not in stdout, output


# COUNT LINES
def test_count_known_answer():
    assert count("checked 12 samples in 3 cases\nfailures = 7\n", "failures") == 7
    assert count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("output", [
    "checked 12 samples in 3 cases\n",
    "failures = 0\nfailures = 0\n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "",
])
def test_missing_or_garbled_count_fails(output):
    with pytest.raises(pytest.fail.Exception):
        count(output, "failures")
