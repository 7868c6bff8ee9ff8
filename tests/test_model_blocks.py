import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_blocks"
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402

TT_MISMATCH_SEED_7 = """\
* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=7
.temp 27
.param vdd=1.2
"""


# HEADER

def test_tt_header_switched_to_mismatch():
    text = (CASES / "header_tt.spice").read_text()
    assert blocks.mismatch_header(text, 7) == TT_MISMATCH_SEED_7


def test_ss_cold_mismatch_header_left_alone_but_its_seed():
    text = (CASES / "header_ss_cold_sample.spice").read_text()
    rewritten = blocks.mismatch_header(text, 9).splitlines()
    original = text.splitlines()
    assert len(rewritten) == len(original)
    changed = [(old, new) for old, new in zip(original, rewritten) if old != new]
    assert changed == [(".option seed=2 ", ".option seed=9")]


def test_header_without_seed_gets_one():
    text = "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n"
    assert blocks.mismatch_header(text, 3) == (
        "* tt\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n.option seed=3\n"
    )


@pytest.mark.parametrize("text, message", [
    ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt_stat\n", "statistical"),
    ("* tt\n.lib /kit/cornerRES.lib res_typ\n.option seed=1\n", "no MOS"),
])
def test_unusable_header_raises(text, message):
    with pytest.raises(BlockError, match=message):
        blocks.mismatch_header(text, 1)


def test_sections_checked_against_library(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    blocks.check_sections(f".lib {library} mos_tt_mismatch\n")
    with pytest.raises(BlockError, match="no section mos_ss_mismatch"):
        blocks.check_sections(f".lib {library} mos_ss_mismatch\n")
    with pytest.raises(BlockError, match="no library file"):
        blocks.check_sections(f".lib {tmp_path / 'nokit.lib'} mos_tt\n")


def test_supply_checked_against_corner():
    text = (CASES / "header_tt.spice").read_text()
    blocks.check_supply(text, 1.2)
    with pytest.raises(BlockError, match="the corner's is 1.08 V"):
        blocks.check_supply(text, 1.08)
    with pytest.raises(BlockError, match="found 0"):
        blocks.check_supply(text.replace(".param vdd=1.2", ""), 1.2)


# LOGS

def test_log_figures_read():
    figures = blocks.read_log(CASES / "log_good.log")
    assert figures == {
        "threshold_ch6_mv": 149.045,
        "gain_ch6": 7.8779,
        "gain_cos_ch6": 0.841413,
        "offset_before_ch6_mv": -8.3426,
    }


@pytest.mark.parametrize("name, message", [
    ("log_garbled.log", "not a number"),
    ("log_error.log", "no such vector"),
    ("no_such.log", "no such log"),
])
def test_bad_log_raises(name, message):
    with pytest.raises(BlockError, match=message):
        blocks.read_log(CASES / name)


def test_figure_printed_twice_raises(tmp_path):
    log = tmp_path / "twice.log"
    log.write_text("gain_ch0 = 7.9\ngain_ch0 = 8.1\n")
    with pytest.raises(BlockError, match="twice"):
        blocks.read_log(log)


def test_missing_figure_raises():
    figures = blocks.read_log(CASES / "log_good.log")
    with pytest.raises(BlockError, match="no figure gain_ch0"):
        blocks.figure(figures, "gain_ch0", "log_good.log")


def test_iterations_read(tmp_path):
    log = tmp_path / "latch.log"
    log.write_text("undecided = 0\nTransient iterations = 3609\nTransient analysis time = 2.1\n")
    assert blocks.iterations(log) == 3609
    log.write_text("undecided = 0\n")
    with pytest.raises(BlockError, match="found 0"):
        blocks.iterations(log)


# CHECKS

def preamp_figures(**changes):
    figures = {}
    for k in range(7):
        figures[f"residual_ch{k}_mv"] = 1e-9
        figures[f"offset_residual_ch{k}_mv"] = -1e-9
        figures[f"common_residual_ch{k}_mv"] = 2e-5
    figures.update(changes)
    return figures


def test_converged_preamp_passes():
    blocks.check_preamp(preamp_figures(), "preamp.log")


@pytest.mark.parametrize("name, value", [
    ("residual_ch5_mv", -0.0012),
    ("offset_residual_ch0_mv", 0.002),
    ("common_residual_ch4_mv", -0.28),
])
def test_unconverged_preamp_raises(name, value):
    with pytest.raises(BlockError, match="did not converge"):
        blocks.check_preamp(preamp_figures(**{name: value}), "preamp.log")


def latch_figures(**changes):
    figures = {f"latch_offset_ch{k}_mv": 10.0 * (k - 3) for k in range(7)}
    figures["one_sided"] = 0
    figures["silent"] = 0
    figures.update(changes)
    return figures


def test_latch_within_search_passes():
    blocks.check_latch(latch_figures(), "latch.log")


@pytest.mark.parametrize("changes, message", [
    ({"latch_offset_ch2_mv": 79.98}, "edge"),
    ({"latch_offset_ch6_mv": -79.98}, "edge"),
    ({"one_sided": 1}, "no decision of one kind"),
    ({"silent": 2}, "did not fire"),
])
def test_latch_outside_search_raises(changes, message):
    with pytest.raises(BlockError, match=message):
        blocks.check_latch(latch_figures(**changes), "latch.log")


def test_latch_missing_figure_raises():
    figures = latch_figures()
    del figures["latch_offset_ch3_mv"]
    with pytest.raises(BlockError, match="no figure latch_offset_ch3_mv"):
        blocks.check_latch(figures, "latch.log")


# NOISE

def test_noise_totals_by_channel():
    channels = blocks.noise_totals(CASES / "noise_channels.log")
    assert sorted(channels) == [0, 6]
    assert channels[0][""] == pytest.approx(2.0e-3)
    assert channels[0]["n.xs0.xpre.xrl3.nr1_body thermal noise"] == pytest.approx(9.0e-4)


def test_resistor_share_known_answer():
    channels = blocks.noise_totals(CASES / "noise_channels.log")
    assert blocks.resistor_share(channels[0]) == pytest.approx(1.0 / (9.0 + 1.0))


def test_silent_resistors_raise():
    channels = blocks.noise_totals(CASES / "noise_channels.log")
    with pytest.raises(BlockError, match="make no noise"):
        blocks.resistor_share(channels[6])


def test_no_resistor_raises():
    totals = {"": 1e-3, "n.x.m1.nsg13_lv_nmos": 1e-3, "n.x.m1.nsg13_lv_nmos_idid": 1e-3}
    with pytest.raises(BlockError, match="no resistor"):
        blocks.resistor_share(totals)


@pytest.mark.parametrize("values, worst", [
    ({0: 250.0, 6: 240.0}, 0),
    ({0: 240.0, 6: 250.0}, 6),
])
def test_worst_channel_either_order(values, worst):
    assert blocks.worst_channel(values) == worst


# PRINTING

def test_figure_names():
    result = {
        "gain": {j: 8.0 + j for j in blocks.CHANNELS},
        "latch_offset_mv": {j: -1.5 * j for j in blocks.CHANNELS},
        "resistor_noise_share": 0.017,
    }
    lines = blocks.figure_lines(result)
    assert "gain_p3 = 11" in lines
    assert "gain_m3 = 5" in lines
    assert "gain_0 = 8" in lines
    assert "latch_offset_m3_mv = 4.5" in lines
    assert "latch_offset_p2_mv = -3" in lines
    assert "resistor_noise_share = 0.017" in lines


# NGSPICE

def test_ngspice_error_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n")
    with pytest.raises(BlockError):
        blocks.read_log(blocks.simulate(deck))


def test_ngspice_exit_status_raises(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "any.sp"
    deck.write_text("any\n.end\n")
    with pytest.raises(BlockError, match="exited with 1"):
        blocks.simulate(deck)


def test_missing_header_raises(tmp_path):
    with pytest.raises(BlockError, match="no header"):
        blocks.run(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path, 1.2)


def test_noise_with_seed_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_tt.spice").read_text())
    with pytest.raises(BlockError, match="no seed"):
        blocks.run(header, header, tmp_path, 1.2, seed=1, noise=True)


# DECKS AT TT

@pytest.fixture
def kit(tmp_path, monkeypatch):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = tmp_path / "init"
    init.mkdir()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_tt.spice").read_text().replace("/opt/pdk", pdk))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(
        (ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("ladder", "bias", "preamp", "ota_a1")
    ))
    return header, netlist


def test_a1_deck_matches_a1_offset_bench(kit, tmp_path):
    # The a1_offset bench prints offset_mv = -0.18325 at tt with no mismatch.
    header, netlist = kit
    figures = blocks.read_log(blocks.simulate(blocks.write_deck(tmp_path, "a1", header, netlist, ["a1"])))
    for k in range(7):
        assert figures[f"a1_offset_ch{k}_mv"] == pytest.approx(-0.183, abs=0.002)


def test_preamp_deck_matches_preamp_bench(kit, tmp_path):
    # The preamp bench gives a gain of 7.88 at the +-150 mV thresholds at tt. It steps C_cm
    # together with C_os and reads 0.85 from C_os. This deck steps C_os alone.
    header, netlist = kit
    deck = blocks.write_deck(tmp_path, "preamp", header, netlist, ["preamp"])
    figures = blocks.read_log(blocks.simulate(deck))
    blocks.check_preamp(figures, deck)
    for k in (0, 6):
        assert figures[f"gain_ch{k}"] == pytest.approx(7.88, abs=0.02)
        assert figures[f"gain_cos_ch{k}"] == pytest.approx(0.84, abs=0.01)
        assert abs(figures[f"offset_before_ch{k}_mv"]) < 1e-3
    assert figures["threshold_ch6_mv"] == pytest.approx(149.05, abs=0.05)
    assert figures["threshold_ch0_mv"] == pytest.approx(-149.05, abs=0.05)
    assert figures["gain_ch3"] > figures["gain_ch6"]
