from pathlib import Path

import pytest

from lector import flow
from lector.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def groups(report):
    """The report's path groups as separate blocks, each starting at its header."""
    blocks = []
    for line in report.split("\n"):
        if flow.GROUP.match(line):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
    return ["\n".join(block) for block in blocks]


def test_route_violations_are_the_last_iteration_plus_the_last_antenna_check():
    assert flow.route_violations(case("flow_route.log")) == 3 + 2


@pytest.mark.parametrize("cut", [flow.ROUTED, "[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_route_log_without_its_end_count_or_antenna_check_fails(cut):
    text = "\n".join(line for line in case("flow_route.log").split("\n") if cut not in line)
    with pytest.raises(MeasureError):
        flow.route_violations(text)


def test_worst_slacks_keep_the_sign_of_a_violation():
    slacks = flow.worst_slacks(case("flow_timing.rpt"))
    assert slacks == {"setup": pytest.approx(-0.1234), "hold": pytest.approx(0.0654)}


def test_worst_slack_does_not_depend_on_the_order_of_the_groups():
    blocks = groups(case("flow_timing.rpt"))
    assert len(blocks) == 7
    forward = flow.worst_slacks("\n".join(blocks))
    backward = flow.worst_slacks("\n".join(reversed(blocks)))
    assert forward == backward == {"setup": pytest.approx(-0.1234), "hold": pytest.approx(0.0654)}


def test_setup_and_hold_are_not_swapped():
    blocks = groups(case("flow_timing.rpt"))
    holds = [block for block in blocks if block.startswith("min_delay")]
    setups = [block for block in blocks if block.startswith("max_delay")]
    assert flow.worst_slacks("\n".join(setups[1:] + holds[::-1]))["setup"] == pytest.approx(-0.1234)
    assert flow.worst_slacks("\n".join(setups[:2] + setups[3:] + holds))["setup"] == pytest.approx(1.5557)


@pytest.mark.parametrize("old, new", [
    ("0.0654 (MET)", "0.06x4 (MET)"),
    ("-0.1234 (VIOLATED)", "0.1234 (VIOLATED)"),
    ("0.1586 (MET)", "-0.1586 (MET)"),
    ("min_delay/hold group gated clock", ""),
])
def test_garbled_timing_report_fails(old, new):
    text = case("flow_timing.rpt")
    assert old in text
    with pytest.raises(MeasureError):
        flow.worst_slacks(text.replace(old, new, 1))


def test_timing_report_without_hold_paths_fails():
    setups = [block for block in groups(case("flow_timing.rpt")) if block.startswith("max_delay")]
    with pytest.raises(MeasureError):
        flow.worst_slacks("\n".join(setups))
    with pytest.raises(MeasureError):
        flow.worst_slacks("No paths found.\n")


def test_power_is_the_total_in_watts():
    assert flow.power_watts(case("flow_power.rpt")) == pytest.approx(56.084e-6)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated     3"),
    ("vcd           674\n", ""),
    ("5.6084e-05 100.0%", "nan 100.0%"),
    ("Total ", "Sum "),
])
def test_power_report_with_missing_activities_or_total_fails(old, new):
    text = case("flow_power.rpt")
    assert old in text
    with pytest.raises(MeasureError):
        flow.power_watts(text.replace(old, new))


def finished(folder):
    tail = Path(flow.PLATFORM, flow.DESIGN, flow.VARIANT)
    (folder / "logs" / tail).mkdir(parents=True)
    (folder / "reports" / tail).mkdir(parents=True)
    (folder / "logs" / tail / "5_2_route.log").write_text(case("flow_route.log"))
    blocks = groups(case("flow_timing.rpt"))
    (folder / "reports" / tail / "timing_slow.rpt").write_text("\n".join(blocks))
    fast = "\n".join(blocks).replace("-0.1234 (VIOLATED)", "0.2345 (MET)")
    (folder / "reports" / tail / "timing_fast.rpt").write_text(fast)
    (folder / "reports" / tail / "power_typ.rpt").write_text(case("flow_power.rpt"))
    return folder / "reports" / tail


def test_figures_of_a_finished_run(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    finished(tmp_path / "run")
    found = flow.Flow(tmp_path / "run").figures()
    assert found == {
        "route_violations": 5,
        "setup_slack_slow_ns": pytest.approx(-0.1234),
        "hold_slack_slow_ns": pytest.approx(0.0654),
        "setup_slack_fast_ns": pytest.approx(0.2345),
        "hold_slack_fast_ns": pytest.approx(0.0654),
        "logic_power_uw": pytest.approx(56.084),
    }


def test_a_missing_report_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    reports = finished(tmp_path / "run")
    (reports / "timing_fast.rpt").unlink()
    with pytest.raises(MeasureError):
        flow.Flow(tmp_path / "run").figures()


def test_flow_home_must_hold_the_stock_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.Flow(tmp_path / "run")


def test_recorded_power_reads_its_one_line(tmp_path):
    path = tmp_path / "locked_power.txt"
    flow.record(21.37, path)
    assert flow.recorded_power(path) == pytest.approx(21.37)
    assert path.read_text().startswith("# generated by")


def test_recorded_power_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.recorded_power(tmp_path / "none.txt")
    path = tmp_path / "locked_power.txt"
    for text in ("logic_power_uw 12 uW\n", "logic_power_uw -3\n", "logic_power_uw 3\nlogic_power_uw 4\n", "power 3\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            flow.recorded_power(path)
