from pathlib import Path

import numpy as np
import pytest

from lector import model, spice
from lector.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = model.PERIOD
LSB = model.LSB


def case(name):
    return (CASES / name).read_text()


def pulses(time, edges, level=VDD, width=100e-12):
    """A waveform of straight edges, each (rise, fall) crossing half the swing at the times given."""
    values = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / width + 0.5, 0, 1)
        down = np.clip((fall - time) / width + 0.5, 0, 1)
        values = np.maximum(values, np.minimum(up, down))
    return level * values


def core_log(trials, middle=9.2e-9, locks=((1, 10.02e-9, 0.5616), (2, 9.99e-9, 0.5626)), flushed=2e-7):
    code = 0
    lines = ["Circuit: core"]
    for bit, sample in zip((4, 2, 1), trials):
        lines.append(f"trial {code + bit} {sample} {flushed}")
        if sample > VDD / 2:
            code += bit
    lines.append(f"mid {code} {middle}")
    lines += [f"lock {step} {delay} {control}" for step, delay, control in locks]
    lines.append("loop 0.5624 0.5613")
    return "\n".join(lines) + "\n"


# core deck

def test_core_log_gives_the_search_the_secant_and_the_start():
    found = model.parse_core(case("model_core.log"), VDD)
    assert found["code"] == 2
    assert found["middle"] == pytest.approx(9.23213e-9)
    assert found["locks"][1] == pytest.approx([1.00207e-8, 0.561607])
    assert found["locks"][2] == pytest.approx([9.99284e-9, 0.562614])
    assert found["control"] == pytest.approx(0.562355)
    assert found["start"] == pytest.approx(0.56127)


def test_search_keeps_the_bits_whose_line_is_faster_than_a_period():
    assert model.parse_core(core_log([1.2, 0.0, 1.19]), VDD)["code"] == 5
    assert model.parse_core(core_log([0.0, 1.2, 0.01]), VDD)["code"] == 2
    assert model.parse_core(core_log([0.0, 0.0, 0.0]), VDD)["code"] == 0


@pytest.mark.parametrize("text", [
    "",
    case("model_core.log").replace("trial 2 ", "trial 6 "),
    case("model_core.log").replace("mid 2 ", "mid 3 "),
    case("model_core.log").replace("lock 2 9.99284E-09", "lock 2 0"),
    case("model_core.log").replace("lock 1 1.00207E-08", "lock 1 1.00207E-08x"),
    "\n".join(line for line in case("model_core.log").split("\n") if not line.startswith("loop")),
    "\n".join(line for line in case("model_core.log").split("\n") if not line.startswith("lock 2")),
    core_log([0.0, 1.2, 0.01], flushed=0.9),
    core_log([0.0, 0.0, 0.0], middle=0),
])
def test_core_log_refuses_a_missing_garbled_or_inconsistent_result(text):
    with pytest.raises(MeasureError):
        model.parse_core(text, VDD)


def test_trial_delay_is_measured_at_fbk_or_extrapolated_along_the_taps():
    time = np.arange(0, 12e-9, 1e-12)
    refd, cell = 0.6e-9, 290e-12
    series = {"time": time, "refd": pulses(time, [(refd, 1)])}
    for k in range(1, 33):
        series[f"tap{k}"] = pulses(time, [(refd + 0.01e-9 + (k - 1) * cell, 1)])
    series["fbk"] = pulses(time, [(refd + 0.01e-9 + 32 * cell, 1)])
    measured, direct = model.trial_delay(series, VDD)
    assert direct and measured == pytest.approx(0.01e-9 + 32 * cell, abs=1e-13)

    slow = 340e-12
    series["fbk"] = np.zeros_like(time)
    for k in range(1, 33):
        series[f"tap{k}"] = pulses(time, [(refd + 0.01e-9 + (k - 1) * slow, 1)]) if (k - 1) * slow < 10.5e-9 else np.zeros_like(time)
    extrapolated, direct = model.trial_delay(series, VDD)
    assert not direct and extrapolated == pytest.approx(0.01e-9 + 32 * slow, abs=1e-13)


def test_untried_codes_lie_on_the_line_through_the_tried_ones():
    delays = model.code_delays({4: 12e-9, 2: 9e-9, 3: 10.5e-9})
    assert delays[2] == pytest.approx(9e-9)
    assert delays[0] == pytest.approx(6e-9)
    assert delays[7] == pytest.approx(16.5e-9)
    with pytest.raises(MeasureError):
        model.code_delays({4: 9e-9, 2: 10e-9, 1: 11e-9})
    with pytest.raises(MeasureError):
        model.code_delays({0: 9e-9})


def test_taps_are_taken_through_vref_after_refd():
    time = np.arange(0, 17e-9, 1e-12)
    vref = 0.58
    refd = 0.6e-9
    series = {"time": time, "vref": np.full_like(time, vref), "refd": pulses(time, [(refd, refd + PERIOD / 2)])}
    width = 100e-12
    # with vref below half the supply a rising edge crosses it early and a falling edge late
    shift = (vref / VDD - 0.5) * width
    for k in range(1, 33):
        rise = refd + (k - 1) * LSB
        series[f"tap{k}"] = pulses(time, [(rise, rise + PERIOD / 2 + (20e-12 if k == 32 else 0))])
    series["tap1"] = pulses(time, [(refd - 5e-12, refd + PERIOD / 2)])
    taps = model.wave_taps(series)
    assert taps[0][0] == pytest.approx(-5e-12, abs=0.5e-12)
    assert taps[15][0] == pytest.approx(15 * LSB, abs=0.5e-12)
    assert taps[31][1] == pytest.approx(31 * LSB + PERIOD / 2 + 20e-12 - 2 * shift, abs=0.5e-12)
    assert taps[4][2] == pytest.approx(VDD / width, rel=0.02)
    assert taps[4][3] == pytest.approx(VDD / width, rel=0.02)


def test_taps_out_of_order_fail():
    time = np.arange(0, 17e-9, 1e-12)
    series = {"time": time, "vref": np.full_like(time, 0.6), "refd": pulses(time, [(0.6e-9, 5.6e-9)])}
    for k in range(1, 33):
        rise = 0.6e-9 + (k - 1) * LSB if k != 9 else 0.6e-9 + 6.5 * LSB
        series[f"tap{k}"] = pulses(time, [(rise, rise + PERIOD / 2)])
    with pytest.raises(MeasureError):
        model.wave_taps(series)


# released loop

@pytest.mark.parametrize("sign", [+1, -1])
def test_a_geometric_decay_gives_its_end_and_ratio(sign):
    values = [-300e-12 + sign * 40e-12 * 0.75 ** k for k in range(6)]
    end, ratio, tail = model.settle(values)
    assert end == pytest.approx(-300e-12, abs=1e-16)
    assert ratio == pytest.approx(0.75)
    assert tail == pytest.approx(0.75)
    assert model.carry([4700e-12 + sign * 20e-12 * 0.75 ** k for k in range(6)], tail) == pytest.approx(4700e-12)


def test_the_tail_follows_the_last_steps_and_a_settled_loop_stays_put():
    fast = [-300e-12 + 50e-12 * 0.4 ** k for k in range(3)]
    slow = [fast[-1] - 12e-12 * (1 - 0.7 ** k) for k in range(1, 5)]
    end, ratio, _ = model.settle(fast + slow)
    assert end == pytest.approx(fast[-1] - 12e-12, abs=1e-16)
    assert 0.3 < ratio < 0.7
    settled = [-310e-12, -305e-12, -301e-12, -300.2e-12, -300.4e-12, -300.1e-12]
    end, _, tail = model.settle(settled)
    assert end == pytest.approx((-300.2e-12 - 300.4e-12 - 300.1e-12) / 3)
    assert tail is None
    assert model.carry([1.0, 2.0, 3.0, 4.0], None) == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0, 5.0], [1.0, -1.0, 1.0, -1.0, 1.0], [1.0, 0.5, 0.25, 0.125],
                                    [0.0, 40e-12, 50e-12, 54e-12, 58e-12, 62e-12]])
def test_a_loop_that_does_not_decay_fails(values):
    with pytest.raises(MeasureError):
        model.settle(values)


def loop_series(errors, middles, vref=0.6):
    time = np.arange(0, model.LOOP_STOP, 1e-12)
    starts = [0.6e-9 + k * PERIOD for k in range(len(errors) + 1)]
    series = {"time": time, "vref": np.full_like(time, vref), "vctrl": np.full_like(time, 0.55)}
    series["refd"] = pulses(time, [(start, start + PERIOD / 2) for start in starts])
    series["tap32"] = pulses(time, [(after + error, after + error + PERIOD / 2) for after, error in zip(starts[1:], errors)])
    series["tap16"] = pulses(time, [(start + middle, start + middle + PERIOD / 2) for start, middle in zip(starts, middles)])
    return series


def test_loop_gives_its_settled_phase_error_mid_tap_and_gain():
    errors = [-300e-12 + 80e-12 * 0.8 ** k for k in range(model.WAVES)]
    middles = [4690e-12 + 60e-12 * 0.8 ** k for k in range(model.WAVES)]
    found = model.loop_figures(loop_series(errors, middles))
    assert found["phase_error"] == pytest.approx(-300e-12, abs=0.2e-12)
    assert found["mid_tap"] == pytest.approx(4690e-12, abs=0.2e-12)
    assert found["gain"] == pytest.approx(0.2, abs=0.01)
    assert found["vctrl"] == pytest.approx(0.55)


def test_loop_that_hardly_moves_or_misses_a_wave_fails():
    errors = [-300e-12 + 4e-12 * 0.55 ** k for k in range(model.WAVES)]
    middles = [4690e-12] * model.WAVES
    with pytest.raises(MeasureError):
        model.loop_figures(loop_series(errors, middles))
    errors = [-300e-12 + 40e-12 * 0.55 ** k for k in range(model.WAVES - 1)]
    with pytest.raises(MeasureError):
        model.loop_figures(loop_series(errors, middles[:-1]))


# registers

def register_log(offsets, clocks=None, tamper=None):
    """A register deck's echo lines for registers whose decisions flip at the given offsets."""
    lines = ["hit rise 1.75e-10", "hit fall 1.675e-09"]
    lines += [f"clock {name} {(clocks or {}).get(name, 4.6e-10)}" for name in offsets]
    bounds = {name: [-model.SPAN, model.SPAN] for name in offsets}
    for cycle in range(model.CYCLES):
        for name, offset in offsets.items():
            low, high = bounds[name]
            value = (low + high) / 2
            level = VDD if value > offset else -VDD
            if tamper == (name, cycle):
                value += 1e-3
            lines.append(f"decision {name} {cycle} {value} {level}")
            bounds[name] = [low, value] if level > 0 else [value, high]
    return "\n".join(lines) + "\n"


def wiring():
    return [(f"xreg_{side}{tap}", bank, tap, f"hclk_{side}") for side, bank in (("r", "leading"), ("f", "trailing"))
            for tap in range(1, 33)]


def test_bisection_finds_every_register_within_its_last_bracket():
    registers = wiring()
    truth = {name: 0.003 * (index - 31.5) + 1e-4 for index, (name, *_) in enumerate(registers)}
    offsets, clocks, hits, unresolved = model.parse_registers(register_log(truth), registers, VDD)
    bracket = 2 * model.SPAN / 2 ** model.CYCLES
    for name, offset in truth.items():
        assert abs(offsets[name] - offset) <= bracket / 2
    assert offsets["xreg_f32"] > offsets["xreg_r1"]
    assert hits == {"rise": pytest.approx(1.75e-10), "fall": pytest.approx(1.675e-9)}
    assert unresolved == 0


def test_a_simulated_register_log_keeps_its_offsets():
    registers = wiring()
    offsets, clocks, _, _ = model.parse_registers(case("model_registers.log"), registers, VDD)
    values = np.array(list(offsets.values()))
    assert len(values) == 64
    assert 20e-3 < values.std() < 150e-3
    assert all(abs(value) < model.SPAN for value in values)


@pytest.mark.parametrize("change", ["tamper", "missing", "beyond", "clock", "garbled"])
def test_register_log_refuses_a_wrong_or_missing_decision(change):
    registers = wiring()
    truth = {name: 0.01 for name, *_ in registers}
    if change == "beyond":
        truth["xreg_r7"] = 0.4
    text = register_log(truth, tamper=("xreg_f3", 4) if change == "tamper" else None)
    if change == "missing":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("decision xreg_r12 7 "))
    if change == "clock":
        text += "clock xreg_r1 4.6e-10\n"
    if change == "garbled":
        text = text.replace("decision xreg_r2 3 ", "decision xreg_r2 3x ")
    with pytest.raises(MeasureError):
        model.parse_registers(text, registers, VDD)


def test_skew_is_each_clock_less_the_middle_of_its_bank():
    registers = wiring()
    clocks = {name: 460e-12 for name, *_ in registers}
    clocks["xreg_r16"], clocks["xreg_r17"] = 458e-12, 462e-12
    clocks["xreg_r3"] = 467e-12
    clocks["xreg_f30"] = 455e-12
    table = model.register_table(registers, {name: 0.0 for name in clocks}, clocks)
    assert table[("leading", 3)][0] == pytest.approx(7e-12)
    assert table[("leading", 16)][0] == pytest.approx(-2e-12)
    assert table[("trailing", 30)][0] == pytest.approx(-5e-12)
    assert table[("trailing", 1)][0] == pytest.approx(0.0)


def test_register_front_leaves_out_only_the_output_latch():
    text = (spice.ROOT / "circuit" / "hitreg.sp").read_text()
    front = model.register_front(text)
    lines = front.strip().split("\n")
    assert lines[0] == ".subckt register_front vdd vss clk in vref"
    devices = [line.split() for line in lines[1:-1]]
    assert len(devices) == sum(1 for line in text.split("\n") if "sg13_lv_" in line) - 8
    assert not any(words[2] in ("set", "reset", "q", "qn") for words in devices)
    assert any(words[0] == "xsetp" for words in devices)
    with pytest.raises(spice.SpiceError):
        model.register_front(text.replace("xqna q reset", "xqna q outin"))


def test_banks_are_read_from_the_top_level():
    driver, registers = model.bank_wiring((spice.ROOT / "circuit" / "lector.sp").read_text())
    assert driver[-1] == "hitdrv"
    assert len(registers) == 64
    assert ("xreg_r5", "leading", 5, "hclk_r") in registers
    assert ("xreg_f32", "trailing", 32, "hclk_f") in registers
    text = "\n".join(line for line in (spice.ROOT / "circuit" / "lector.sp").read_text().split("\n")
                     if not line.startswith("xreg_f9 "))
    with pytest.raises(spice.SpiceError):
        model.bank_wiring(text)


# parameter file and code density

def parameters(gain=0.4, registers=64):
    taps = [((k - 1) * LSB, (k - 1) * LSB + PERIOD / 2, 3e9, 2.5e9) for k in range(1, 33)]
    table = {(bank, tap): (1e-12 * tap, 1e-3 * tap) for bank in model.BANKS for tap in range(1, 33)}
    table = dict(list(table.items())[:registers])
    delays = {code: 7e-9 + 1e-9 * code for code in range(8)}
    return model.parameter_text(PERIOD, gain, -312.5e-12, delays, taps, table, "test")


def test_parameter_file_holds_every_entry_in_ps_mv_and_mv_per_ps():
    lines = parameters().strip().split("\n")
    assert lines[0] == "# test"
    assert "period_ps 10000.000000" in lines
    assert "gain 0.400000" in lines
    assert "phase_error_ps -312.500000" in lines
    assert "code_delay 3 10000.000000" in lines
    assert "tap 2 312.500000 5312.500000 3.000000 2.500000" in lines
    assert "register leading 5 5.000000 5.000000" in lines
    assert "register trailing 32 32.000000 32.000000" in lines
    keys = [line.split()[0] for line in lines[1:]]
    assert [keys.count(key) for key in ("code_delay", "tap", "register")] == [8, 32, 64]


@pytest.mark.parametrize("arguments", [{"gain": 0.0}, {"gain": 1.2}, {"registers": 63}])
def test_parameter_file_refuses_a_bad_gain_or_a_missing_register(arguments):
    with pytest.raises(MeasureError):
        parameters(**arguments)


def test_density_output_gives_both_histograms_and_the_mid_tap():
    found = model.parse_density(case("model_density.txt"))
    assert found["hits"] == 65536
    assert found["bubbles"] == {"leading": 0, "trailing": 0}
    assert sum(found["counts"]["leading"]) == 65536
    assert found["counts"]["leading"][0] > found["counts"]["leading"][1]
    assert found["mid_tap"] == pytest.approx(4694e-12, abs=1e-12)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("mid_tap_ps", "# mid_tap_ps"),
    lambda text: text + "bubbles leading 0\n",
    lambda text: text.replace("code trailing 7 ", "code trailing 7 1"),
    lambda text: text.replace("code leading 3 ", "code leading 3 x"),
    lambda text: text.replace("code leading 31 ", "code middle 31 "),
    lambda text: text.replace("hits 65536", "hits 65536 65536"),
    lambda text: "",
])
def test_density_output_refuses_a_missing_repeated_or_garbled_line(change):
    with pytest.raises(MeasureError):
        model.parse_density(change(case("model_density.txt")))
