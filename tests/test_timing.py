import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from culflash import timing  # noqa: E402


def deck(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_simulated_time_units(tmp_path):
    assert timing.simulated_ns(deck(tmp_path, "title\n.control\ntran 20p 1170n 0 100p\n.endc\n")) == pytest.approx(1170)
    assert timing.simulated_ns(deck(tmp_path, "title\ntran 20p 2.45u 0 100p uic\n")) == pytest.approx(2450)
    assert timing.simulated_ns(deck(tmp_path, "title\ntran 1p 500p\n")) == pytest.approx(0.5)
    assert timing.simulated_ns(deck(tmp_path, "title\ntran 1n 4e-7\n")) == pytest.approx(400)


def test_deck_without_transient(tmp_path):
    assert timing.simulated_ns(deck(tmp_path, "title\nop\nac dec 10 1k 1g\n")) is None
    assert timing.simulated_ns(None) is None


def test_garbled_stop_time_fails(tmp_path):
    with pytest.raises(ValueError):
        timing.simulated_ns(deck(tmp_path, "title\ntran 20p tstop\n"))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        timing.simulated_ns(tmp_path / "absent.sp")


def test_bench_list_from_the_configuration():
    names = [name for name, _ in timing.benches(ROOT / "signoff" / "culflash.toml")]
    assert names[:3] == ["ramp", "ramp_500", "sine"]
    assert "trip" in names and "hold" in names


def test_side_by_side_gives_each_job_its_own_code():
    python = sys.executable
    jobs = [("busy", [python, "-c", "sum(range(3_000_000))"]),
            ("failing", [python, "-c", "raise SystemExit(3)"]),
            ("quiet", [python, "-c", "pass"])]
    results = timing.run_side_by_side(jobs, workers=2)
    assert set(results) == {"busy", "failing", "quiet"}
    assert results["busy"][0] == 0 and results["quiet"][0] == 0
    assert results["failing"][0] == 3
    assert results["busy"][1] > results["quiet"][1]


def test_side_by_side_missing_command_fails():
    with pytest.raises(OSError):
        timing.run_side_by_side([("absent", ["/nonexistent/command"])], workers=1)
