from pathlib import Path

import pytest

from lector import spice

CASES = Path(__file__).parent / "cases"


def test_idle_network_keeps_the_tail_and_its_foot_with_the_devices_on_them():
    text = spice.register_idle_network((CASES / "hitreg_small.sp").read_text())
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt register_idle tap vref vdd vss"
    assert lines[1:-1] == ["xstop tail vdd foot vss sg13_lv_nmos w=1u l=0.13u",
                           "xtail foot vss vss vss sg13_lv_nmos w=1u l=0.13u",
                           "xin vdd tap tail vss sg13_lv_nmos w=0.7u l=0.13u",
                           "xref vdd vref tail vss sg13_lv_nmos w=0.7u l=0.13u",
                           "xdin vss tap vss vss sg13_lv_nmos w=0.3u l=0.13u"]


def test_held_network_has_the_clock_high_and_late_b_low():
    text = spice.register_networks((CASES / "hitreg_small.sp").read_text())
    held = text[text.index(".subckt register_held"):].strip().split("\n")
    assert held[0] == ".subckt register_held tap vref vdd vss"
    assert held[1:-1] == ["xstop tail vss foot vss sg13_lv_nmos w=1u l=0.13u",
                          "xtail foot vdd vss vss sg13_lv_nmos w=1u l=0.13u",
                          "xin vdd tap tail vss sg13_lv_nmos w=0.7u l=0.13u",
                          "xref vdd vref tail vss sg13_lv_nmos w=0.7u l=0.13u",
                          "xdin vdd tap vdd vss sg13_lv_nmos w=0.3u l=0.13u"]
    assert text.startswith(".subckt register_idle tap vref vdd vss")


def test_held_network_refuses_a_node_with_no_held_level():
    text = (CASES / "hitreg_small.sp").read_text().replace("xdin late in late", "xdin outin in late")
    with pytest.raises(spice.SpiceError):
        spice.register_networks(text)


def test_idle_network_refuses_an_unknown_node():
    text = (CASES / "hitreg_small.sp").read_text().replace("xin prein", "xin premid")
    with pytest.raises(spice.SpiceError):
        spice.register_idle_network(text)


@pytest.mark.parametrize("text", ["", ".subckt hitreg vdd vss clk in q\n.ends\n",
                                  ".subckt hitreg vdd vss clk in vref q\nr1 in tail 1k\n.ends\n",
                                  ".subckt hitreg vdd vss clk in vref q\nxq q clk vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends\n"])
def test_idle_network_refuses_a_garbled_register(text):
    with pytest.raises(spice.SpiceError):
        spice.register_idle_network(text)


def test_expand_follows_nested_includes(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "leaf.sp").write_text("r1 a b 1k\n")
    (tmp_path / "inner" / "mid.sp").write_text(".include leaf.sp\nr2 b c 2k\n")
    text = spice.expand(f"* top\n.include {tmp_path / 'inner' / 'mid.sp'}\nr3 c d 3k")
    assert text.split("\n") == ["* top", "r1 a b 1k", "", "r2 b c 2k", "", "r3 c d 3k"]


def test_expand_fails_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.expand(f".include {tmp_path / 'absent.sp'}\n")
