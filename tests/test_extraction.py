import pytest

from culflash import extraction

NETLIST = """\
* channel, extracted by Magic
.subckt channel op om vdd vss
X1 om inp ns vss sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=2u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.665p pd=3.88u as=0 ps=0 w=3.5u l=2u pre_layout=0
X3 ns inp om vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=3.5u l=2u pre_layout=0
X4 om inp ns vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=3.5u l=1u pre_layout=0
X5 op vdd vss rppd l=11.65u w=0.5u b=0
Cw0 op om 5.13e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_join_with_summed_width_and_areas():
    lines = devices(extraction.reduce(NETLIST))
    joined = [words for words in lines if words[0] == "Xinp_ns_om"][0]
    assert joined[1:6] == ["om", "inp", "ns", "vss", "sg13_lv_nmos"]
    parameters = dict(word.split("=") for word in joined[6:])
    assert parameters["ng"] == "2"
    assert float(parameters["w"]) == pytest.approx(7e-6)
    assert float(parameters["ad"]) == pytest.approx(1.165e-12)
    assert float(parameters["as"]) == pytest.approx(1.89e-12)
    assert float(parameters["pd"]) == pytest.approx(6.88e-6)
    assert parameters["l"] == "2u"


def test_shorted_dummy_goes_and_other_length_stays_apart():
    names = [words[0] for words in devices(extraction.reduce(NETLIST))]
    assert names == ["Xinp_ns_om", "Xinp_ns_om_2", "X5"]


def test_wiring_and_resistors_pass_unchanged():
    reduced = extraction.reduce(NETLIST)
    assert "Cw0 op om 5.13e-15" in reduced
    assert "X5 op vdd vss rppd l=11.65u w=0.5u b=0" in reduced


def test_netlist_without_subcircuit_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.reduce("X1 om inp ns vss sg13_lv_nmos w=3.5u l=2u\n")


def test_garbled_width_fails():
    garbled = NETLIST.replace("ad=0.5p pd=3u as=0.7p ps=4u w=3.5u l=2u", "ad=0.5p pd=3u as=0.7p ps=4u w=3.5q l=2u")
    with pytest.raises(extraction.ExtractionError):
        extraction.reduce(garbled)


def test_transistor_without_length_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.reduce(NETLIST.replace(" w=3.5u l=1u", " w=3.5u"))


def test_empty_file_fails(tmp_path):
    source = tmp_path / "channel.spice"
    source.write_text("")
    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 1
