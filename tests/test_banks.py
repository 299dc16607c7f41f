import pytest

from lector import banks
from lector.measure import MeasureError

VDD = 1.2


def levels(wrong=(), between=()):
    """Pin levels of a run in which every register decides right, except those listed."""
    table = banks.patterns()
    found = {}
    for bank in banks.BANKS:
        for tap in range(1, banks.TAPS + 1):
            for hit in range(len(table)):
                right = VDD if table[hit][tap - 1] else 0.0
                if (bank, tap, hit) in wrong:
                    right = VDD - right
                if (bank, tap, hit) in between:
                    right = 0.55
                found[(bank, tap, hit)] = right
    return found


def log_text(found):
    return "\n".join(f"read {bank} {tap} {hit} {level:g}" for (bank, tap, hit), level in found.items())


def test_patterns_give_every_tap_both_sides():
    table = banks.patterns()
    assert table[0][0] and not table[0][1]
    for tap in range(banks.TAPS):
        assert {pattern[tap] for pattern in table} == {True, False}
    assert all(table[4]) and not any(table[5])


def test_both_banks_idle_long_before_the_first_two_hits():
    rises, falls, _, _ = banks.schedule(6)
    assert rises[0] == pytest.approx(2e-6)
    assert falls[0] - rises[0] == pytest.approx(2e-6) and rises[1] - falls[0] == pytest.approx(2e-6)
    assert falls[1] - rises[1] == pytest.approx(2e-6)
    assert rises[2] - falls[1] == pytest.approx(2e-9) and falls[5] - rises[5] == pytest.approx(2e-9)


def test_taps_change_only_while_both_banks_hold():
    rises, falls, changes, end = banks.schedule(6)
    for hit in range(1, 6):
        assert falls[hit - 1] < changes[hit] < rises[hit]
        assert changes[hit] + banks.PATTERN_EDGE < rises[hit]
    for bank, hit, instant in banks.reads(6):
        edge = rises[hit] if bank == "leading" else falls[hit]
        following = [moment for moment in rises + falls + [end] if moment > edge]
        assert 0 < instant - edge and min(following) <= instant + banks.READ_LEAD
        assert instant < end


def test_tap_wave_follows_its_patterns():
    _, _, changes, _ = banks.schedule(6)
    points = banks.tap_wave(2, VDD, banks.patterns(), changes)
    assert points[0] == (0.0, pytest.approx(0.45))
    assert points[-1][1] == pytest.approx(0.45)
    assert [level for _, level in points[2::2]] == pytest.approx([0.75, 0.45, 0.75, 0.75, 0.45])


def test_a_clean_run_has_no_wrong_decision():
    found = banks.parse(log_text(levels()), VDD)
    assert banks.judge(found, VDD) == ([], 0)


def test_a_register_stuck_at_one_level_is_caught_on_each_side():
    table = banks.patterns()
    stuck = {("leading", 14, hit) for hit in range(len(table)) if not table[hit][13]}
    wrong, unresolved = banks.judge(banks.parse(log_text(levels(wrong=stuck)), VDD), VDD)
    assert wrong == sorted(stuck) and len(wrong) == 3 and unresolved == 0
    flipped = {("trailing", 29, 0), ("trailing", 29, 2), ("leading", 3, 1)}
    assert banks.judge(levels(wrong=flipped), VDD)[0] == sorted(flipped)


def test_a_pin_between_the_rails_is_wrong_and_counted():
    wrong, unresolved = banks.judge(levels(between={("trailing", 7, 3)}), VDD)
    assert wrong == [("trailing", 7, 3)] and unresolved == 1


@pytest.mark.parametrize("change", ["missing", "repeated", "garbled", "bank", "rail"])
def test_a_missing_or_garbled_read_fails(change):
    lines = log_text(levels()).split("\n")
    if change == "missing":
        lines = lines[1:]
    elif change == "repeated":
        lines.append(lines[0])
    elif change == "garbled":
        lines[5] = "read leading 6 1 nan_value"
    elif change == "bank":
        lines[5] = "read middle 6 1 1.2"
    else:
        lines[5] = "read leading 6 1 2.5"
    with pytest.raises(MeasureError):
        banks.parse("\n".join(lines), VDD)


def test_vref_range_is_read_and_required():
    assert banks.vref_swing("vref high 0.607\nvref low 0.598\n") == pytest.approx((0.607, 0.598))
    with pytest.raises(MeasureError):
        banks.vref_swing("vref high 0.607\n")
    with pytest.raises(MeasureError):
        banks.vref_swing("vref high 0.607\nvref low abc\n")


def test_deck_wires_the_top_level_banks_and_reads_every_pin():
    text = banks.deck(VDD)
    assert " lector_banks" in text
    assert text.count("echo read ") == 2 * banks.TAPS * len(banks.patterns())
    assert text.count("cap_cmim") == 3
    assert "rtap32 tap32_src tap32 5000" in text
