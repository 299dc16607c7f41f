from pathlib import Path

import pytest

from lector import area
from lector.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_footprints():
    # two fingers of 1 um by 0.13 um: (1 + 0.6) x (2 x 0.51 + 0.6)
    assert area.footprint("sg13_lv_nmos", {"w": 2.0, "l": 0.13, "ng": 2}) == pytest.approx(1.6 * 1.62)
    assert area.footprint("cap_cmim", {"w": 4.0, "l": 4.0}) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        area.footprint("sg13_hv_nmos", {"w": 1.0, "l": 1.0})
    with pytest.raises(MeasureError):
        area.footprint("sg13_lv_pmos", {"w": 1.0})


def test_hierarchy_sums_each_instance_and_skips_kit_cells():
    circuits = area.parse((CASES / "area_small.sp").read_text())
    pair = 1.6 * 1.62 + 25.0
    assert area.total(circuits, "pair") == pytest.approx(pair)
    assert area.total(circuits, "top") == pytest.approx(2 * pair)


def test_scale_comes_from_the_drawn_line():
    circuits = area.parse((CASES / "area_small.sp").read_text())
    circuits["dline"] = circuits["pair"]
    scale, areas = area.estimate(circuits, 3 * area.total(circuits, "pair"), ["top"])
    assert scale == pytest.approx(3.0)
    assert areas["top"] == pytest.approx(6 * area.total(circuits, "pair"))


def test_unknown_cell_and_bad_units_fail():
    text = (CASES / "area_small.sp").read_text()
    with pytest.raises(MeasureError):
        area.total(area.parse(text.replace("x2 b a vss pair", "x2 b a vss nowhere")), "top")
    with pytest.raises(MeasureError):
        area.parse(text.replace("w=4u l=4u", "w=4 l=4u"))
