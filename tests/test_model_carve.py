import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from model import carve  # noqa: E402
from model.carve import CarveError  # noqa: E402


def carved():
    return carve.drawn_latch((CASES / "extracted_channel.spice").read_text())


def test_latch_devices_and_their_capacitors_only():
    text, devices, capacitors = carved()
    lines = text.splitlines()
    assert lines[0] == ".subckt latch_drawn inp inm clk d vdd vss"
    assert lines[-1] == ".ends"
    assert devices == 4
    assert capacitors == 4
    assert "Xop_xlatch_tail_xlatch_xm xm inp tail vss sg13_lv_nmos w=1.2e-06 l=0.5u ng=2" in lines
    assert "Xom_xlatch_tail_xlatch_xp xp inm tail vss sg13_lv_nmos w=1.2e-06 l=0.5u ng=2" in lines
    assert "Xck_vss_xlatch_tail vss clk tail vss sg13_lv_nmos w=2e-06 l=0.13u ng=2" in lines
    assert not any(line.startswith(("Xinp_om", "X0 ", "Rfloat", "Cw3 ")) for line in lines)


def test_coupling_to_other_blocks_goes_to_vss():
    lines = carved()[0].splitlines()
    assert "Cw2 vss xm 1e-16" in lines
    assert "Cw5 inp xp 3.6e-16" in lines
    assert "Cw4 d vss 2e-15" in lines


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends", ""), "no .ends"),
    (lambda text: text.replace(".subckt channel", ".subckt other"), "0 subcircuits"),
    (lambda text: text.replace("xlatch_", "ylatch_"), "no device"),
    (lambda text: text.replace("Cw1 xlatch_xm xlatch_xp 2.5e-15", "Cw1 xlatch_xm xlatch_xp"), "unreadable capacitor"),
    (lambda text: text.replace("Rfloat0 net_1", "Rfloat0 xlatch_xm"), "resistor"),
    (lambda text: text.replace("sg13_lv_pmos", "nokit_pmos"), "no known device model"),
])
def test_garbled_netlist_fails(change, message):
    text = change((CASES / "extracted_channel.spice").read_text())
    with pytest.raises(CarveError, match=message):
        carve.drawn_latch(text)
