import pytest

from lector import capbudget
from lector.measure import MeasureError

NETLIST = """.subckt dline vdd vss tap3 tap5
X1 xcell3_tload0 bank0b tap3 vdd sg13_lv_pmos w=0.3u l=0.13u
X2 tap5 xcell5_mid xcell5_foot2 vss sg13_lv_nmos w=1.2u l=0.13u
X3 xcell21_tload2 vss cap_cmim l=2.8u w=2.8u
X4 xcell5_mid bank2 xcell5_load2 vss sg13_lv_nmos w=0.3u l=0.13u
Cw1 tap5 vss 2.3e-15
Cw2 tap3 xcell5_mid 1e-16
.ends
"""


def test_drawn_wiring_removed_keeps_every_device():
    text = capbudget.drawn_wiring_removed(NETLIST)
    assert "Cw1" not in text and "Cw2" not in text
    assert all(f"X{k} " in text for k in range(1, 5))


def test_bank_removed_drops_the_switches_and_capacitors_on_load_nodes_alone():
    text = capbudget.bank_removed(NETLIST)
    assert "X2 " in text and "Cw1" in text
    assert "X1 " not in text and "X3 " not in text and "X4 " not in text


def test_a_netlist_without_wiring_or_bank_is_refused():
    plain = capbudget.drawn_wiring_removed(NETLIST)
    with pytest.raises(MeasureError):
        capbudget.drawn_wiring_removed(plain)
    with pytest.raises(MeasureError):
        capbudget.bank_removed(capbudget.bank_removed(NETLIST))


def test_shares_are_what_each_part_takes_away_and_the_rest():
    totals = {"whole": 57e-15, "registers": 54e-15, "tap_wires": 52e-15, "drawn_wiring": 40e-15, "bank": 50e-15}
    found = capbudget.shares(totals)
    assert found["registers"] == pytest.approx(3e-15)
    assert found["tap_wires"] == pytest.approx(5e-15)
    assert found["drawn_wiring"] == pytest.approx(17e-15)
    assert found["bank"] == pytest.approx(7e-15)
    assert found["cell_devices"] == pytest.approx(25e-15)
    del totals["bank"]
    with pytest.raises(MeasureError):
        capbudget.shares(totals)


@pytest.mark.parametrize("log", ["", "charge 0 -1e-12 -1e-5\ncharge 0 -1e-12 -1e-5\n", "charge 0 -1e-12x -1e-5\n"])
def test_charge_needs_exactly_one_readable_line(log):
    with pytest.raises(MeasureError):
        capbudget.charge(log)


def test_charge_reads_the_period_and_resting_current():
    assert capbudget.charge("noise\ncharge 0 -2.5e-12 -7e-05\n") == (-2.5e-12, -7e-05)
