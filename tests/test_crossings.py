import pytest

from culflash import crossings

LOG = """\
r_os_max            =  1.694700e+04
r_loop_os_kohm = 16.947
Note: Simulation executed from .control section
pm_a1_deg = 63.9
pm_a1_deg = 71.2
"""


def test_figures_keep_echoed_lines_in_order():
    assert crossings.figures(LOG) == [("r_loop_os_kohm", "16.947"), ("pm_a1_deg", "63.9"), ("pm_a1_deg", "71.2")]


def test_figures_garbled_value_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figures("gain_ch6 = nan(x)\n")


def test_table_marks_failed_runs_and_missing_figures():
    results = {"slow_cold": (0, [("gain", "9.1")]), "fast_hot_low_supply": (1, [])}
    lines = crossings.table("preamp", ["slow_cold", "fast_hot_low_supply"], results)
    assert "| run | ran | failed (1) |" in lines
    assert "| gain | 9.1 | not printed |" in lines


def test_plan_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('kind = "models"\n[[bench]]\nname = "gates"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.plan(config)
