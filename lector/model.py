"""The model bench: python3 -m lector.model [--corner tt] [--seed N] [--line F] [--folder DIR]

Two decks give the real-number model its parameters. The core deck holds the line with the detector, the pump and
the registers' idle inputs in one ngspice session, so that a mismatch sample keeps its draw from the search to the
loop: the three-bit search at the mid-tap control, two secant runs towards the control at which the line delays one
period, then one run from there in which the first wave gives the taps of the line alone and the released loop gives
the locked phase error. The register deck clocks both banks from hitdrv and bisects every register's input offset
at once. The parameter file then drives the model's code-density testbench in Icarus, whose histograms give DNL and
INL without any correction.

Under signoff the corner, header and cells come from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import linearity, measure, spice
from .measure import MeasureError

PERIOD = 10e-9
LSB = PERIOD / measure.TAPS
EDGE = 150e-12
FIRST = 0.1e-9
TAPS = [f"tap{k}" for k in range(1, measure.TAPS + 1)]
CODES = 8

# core deck: every run starts from an operating point with the line flushed and ends about a nanosecond after the
# last edge that it measures
CORE_STEP = 50e-12
TRIAL_STOP = FIRST + PERIOD + 1e-9
MID_STOP = FIRST + 1.3 * PERIOD + 1e-9
SECANT_STOP = FIRST + 1.2 * PERIOD + 1e-9
SLOPE_GUESS = 20e-9
PARABOLA_REACH = 0.02
DEVIATION = 30e-12
WAVES = 8
RELEASE = FIRST + PERIOD / 2 + 1.5e-9
LOOP_STOP = FIRST + WAVES * PERIOD + 1e-9

# register deck
HIT_HIGH = 1.2e-9
CYCLES = 8
SPAN = 0.32
READ_LEAD = 20e-12
REGISTER_STEP = 50e-12
REGISTER_RELTOL = 2e-4

LEAVES = ["dline", "pfd", "chargepump", "hitdrv", "hitreg"]
MODEL_SOURCES = ["model/lector.sv", "model/density_tb.sv", "rtl/search.sv"]
MODEL_TOP = "density_tb"
HIT_SEED = 1
BANKS = ("leading", "trailing")

ECHO = re.compile(r"^(trial|mid|lock|loop|decision|clock|hit)\s+(.*\S)\s*$")


def bank_lines(name):
    """Control lines that set the bank sources from the bits of the vector name."""
    return [f"let level0 = supply * ({name} - 2 * floor({name} / 2))",
            f"let level1 = supply * (floor({name} / 2) - 2 * floor({name} / 4))",
            f"let level2 = supply * floor({name} / 4)",
            "alter vbank0 dc = $&level0", "alter vbank1 dc = $&level1", "alter vbank2 dc = $&level2"]


def core_deck(vdd):
    half = vdd / 2
    taps = " ".join(TAPS)
    waves = "v(refd) v(fbk) v(vref) " + " ".join(f"v({tap})" for tap in TAPS)
    single = f"[ 0 {vdd} {FIRST} {EDGE} {EDGE} 1 2 ]"
    running = f"[ 0 {vdd} {FIRST} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD} ]"
    delay = f"meas tran delay trig v(refd) val={half} rise=1 targ v(fbk) val={half} rise=1"
    lines = [
        "Lector model bench, core: the line with the detector and pump, from the code search to the released loop",
        ".include header.spice",
        ".include cells.spice",
        ".include registers.spice",
        "* The bank's load nodes behind off switches float at slow_cold, where no operating point converged without",
        "* the 100 Gohm shunts.",
        ".option method=gear rshunt=1e11",
        "",
        "* supply, reference and mode",
        f"vsupply vdd 0 {vdd}",
        ".nodeset " + " ".join(f"v({name})=0" for name in TAPS + ["refd", "fbk"]),
        f"vref_pin ref_src 0 pulse(0 {vdd} {FIRST} {EDGE} {EDGE} 1 2)",
        "rref_pin ref_src refo 50",
        f"vrun run_src 0 {vdd}",
        "rrun run_src run 50",
        "vlaunch launch_src 0 0",
        "rlaunch launch_src launch 50",
        "vbank0 bank0_src 0 dc 0",
        "rbank0 bank0_src bank0 50",
        "vbank1 bank1_src 0 dc 0",
        "rbank1 bank1_src bank1 50",
        "vbank2 bank2_src 0 dc 0",
        "rbank2 bank2_src bank2 50",
        "",
        "* detector reset and pump hold, as the search drives them after its trials",
        f"vreset reset_src 0 pulse({vdd} 0 1 {EDGE} {EDGE} 1 2)",
        "rreset reset_src pfd_rst 50",
        "vhold hold_src 0 0",
        "rhold hold_src hold 50",
        "",
        "* control, held by the bench until the loop is released",
        f"vcontrol control_src 0 dc {half}",
        "rcontrol control_src vctrl 100",
        "",
        f"xline vdd 0 vctrl refo run launch bank0 bank1 bank2 refd fbk {taps} vref dline",
        "xdetector vdd 0 refd fbk pfd_rst up upb dn dnb pfd",
        "xpump vdd 0 up upb dn dnb hold vctrl chargepump",
        "xlogic_refd refd_logic refd vdd 0 sg13g2_buf_1",
        "xlogic_fbk fbk_logic fbk vdd 0 sg13g2_buf_1",
        "",
        "* wire loads of the top level",
        "xwire_refd refd 0 cparasitic c=5f",
        "xwire_fbk fbk 0 cparasitic c=5f",
        "xwire_vctrl vctrl 0 cparasitic c=20f",
        "xwire_vref vref 0 cparasitic c=30f",
        "xwire_refo refo 0 cparasitic c=10f",
    ]
    lines += [f"xwire_{name} {name} 0 cparasitic c=15f" for name in ("run", "launch", "bank0", "bank1", "bank2")]
    lines += ["", "* each tap carries its two registers' idle inputs and its wire"]
    for tap in TAPS:
        lines += [f"xleading_{tap} {tap} vref vdd 0 register_idle", f"xtrailing_{tap} {tap} vref vdd 0 register_held",
                  f"xwire_{tap} {tap} 0 cparasitic c=5f"]
    lines += [
        "",
        ".control",
        f"save v(refd) v(fbk) v(vref) v(vctrl) {' '.join(f'v({tap})' for tap in TAPS)}",
        f"let period = {PERIOD}",
        f"let supply = {vdd}",
        f"let half = {half}",
        "let code = 0",
        "let trial = 0",
        "let level0 = 0",
        "let level1 = 0",
        "let level2 = 0",
        "let sample = 0",
        "let launched = 0",
        "let flushed = 0",
        "let ending = 0",
        "let delay = 0",
        "let middle = 0",
        "let delay1 = 0",
        "let delay2 = 0",
        "let control1 = 0",
        "let control2 = 0",
        "let control3 = 0",
        "let start = 0",
        "let spread = 0",
        "let parabola = 0",
        "",
        "* trials: one reference edge into a flushed line, fbk sampled one period after refd",
        f"alter @vref_pin[pulse] = {single}",
    ]
    for index, bit in enumerate((4, 2, 1), 1):
        lines += [
            f"let trial = code + {bit}",
            *bank_lines("trial"),
            f"tran 5p {TRIAL_STOP} 0 {CORE_STEP}",
            f"meas tran flushed find v(fbk) at={FIRST / 2}",
            f"meas tran launched when v(refd)={half} rise=1",
            "let sample = launched + period",
            "meas tran sample find v(fbk) at=$&sample",
            "echo trial $&trial $&sample $&flushed",
            f"wrdata trial{index}.txt {waves}",
            "if sample > half",
            f"  {delay}",
            "  let middle = delay",
            "  let code = trial",
            "end",
        ]
    lines += [
        "",
        "* code 0 is never tried, so its delay at the mid tap takes a run of its own",
        "if code < 0.5",
        *[f"  {line}" for line in bank_lines("code")],
        f"  tran 5p {MID_STOP} 0 {CORE_STEP}",
        f"  meas tran ending find v(fbk) at={MID_STOP - 20e-12}",
        "  if ending > half",
        f"    {delay}",
        "    let middle = delay",
        "  end",
        "end",
        "echo mid $&code $&middle",
        "",
        "* kept code: the control at which the line delays one period, from a guessed slope and then a secant",
        f"alter @vref_pin[pulse] = {running}",
        *bank_lines("code"),
        "if middle > 0",
        f"  let control1 = half + (middle - period) / {SLOPE_GUESS}",
        "  alter vcontrol dc = $&control1",
        f"  tran 5p {SECANT_STOP} 0 {CORE_STEP}",
        f"  meas tran ending find v(fbk) at={SECANT_STOP - 20e-12}",
        "  if ending > half",
        f"    {delay}",
        "    let delay1 = delay",
        "  end",
        "  echo lock 1 $&delay1 $&control1",
        "end",
        "if delay1 > 0",
        "  let control2 = control1",
        "  if abs(delay1 - middle) > 1e-15",
        "    let control2 = control1 - (delay1 - period) * (control1 - half) / (delay1 - middle)",
        "  end",
        "  alter vcontrol dc = $&control2",
        f"  tran 5p {SECANT_STOP} 0 {CORE_STEP}",
        f"  meas tran ending find v(fbk) at={SECANT_STOP - 20e-12}",
        "  if ending > half",
        f"    {delay}",
        "    let delay2 = delay",
        "  end",
        "  echo lock 2 $&delay2 $&control2",
        "end",
        "",
        "* The loop starts a little off the secant's lock, so that its first steps give its gain. Its first wave,",
        "* launched while the bench still holds the control, gives the taps of the line alone. The bench lets go of the",
        "* control as the detector's reset falls, once refd has fallen and before any rising edge reaches the detector.",
        "if delay2 > 0",
        "  let control3 = control2",
        "  let start = control2",
        "  if abs(delay2 - delay1) > 1e-15",
        "    let control3 = control2 - (delay2 - period) * (control2 - control1) / (delay2 - delay1)",
        f"    let start = control3 + {DEVIATION} * (control2 - control1) / (delay2 - delay1)",
        "  end",
        "  * the delay bends with the control at slow corners, so a parabola through all three points is taken when it",
        "  * lands near the secant",
        "  let spread = abs(delay2 - delay1) * abs(delay2 - middle) * abs(delay1 - middle)",
        "  if spread > 1e-36",
        "    let parabola = half * (period - delay1) * (period - delay2) / ((middle - delay1) * (middle - delay2))",
        "    let parabola = parabola + control1 * (period - middle) * (period - delay2) / ((delay1 - middle) * (delay1 - delay2))",
        "    let parabola = parabola + control2 * (period - middle) * (period - delay1) / ((delay2 - middle) * (delay2 - delay1))",
        f"    if abs(parabola - control3) < {PARABOLA_REACH}",
        "      let start = start + parabola - control3",
        "      let control3 = parabola",
        "    end",
        "  end",
        "  echo loop $&control3 $&start",
        "  alter vcontrol dc = $&start",
        f"  alter @vreset[pulse] = [ {vdd} 0 {RELEASE} {EDGE} {EDGE} 1 2 ]",
        f"  stop when time > {RELEASE}",
        f"  tran 5p {LOOP_STOP} 0 {CORE_STEP}",
        "  alter rcontrol = 1e12",
        "  delete all",
        "  resume",
        f"  wrdata loop.txt v(vctrl) {waves}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def register_front(text, name="register_front"):
    """The hitreg subcircuit in text without the latch that holds q, as `name` (ports vdd vss clk in vref). That
    latch takes its inputs after the output inverters and loads neither outin nor outref, so the decision is
    the same, and it is read from outin and outref before the clock falls."""
    kept, dropped = [], 0
    for line in spice.register_devices(text):
        words = line.split()
        if words[2] in ("set", "reset", "q", "qn"):
            dropped += 1
            continue
        kept.append(line)
    if dropped != 8 or not any(" outin " in f" {line} " for line in kept):
        raise spice.SpiceError("hitreg's output latch is not the eight devices gated by set, reset, q and qn")
    return "\n".join([f".subckt {name} vdd vss clk in vref"] + kept + [f".ends {name}"]) + "\n"


def bank_wiring(text):
    """The hit driver's line and (instance, bank, tap, clock net) of every register, from the top level's netlist."""
    drivers, registers = [], []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[-1] == "hitdrv":
            drivers.append(words)
        elif words[-1] == "hitreg":
            if len(words) != 8 or not words[4].startswith("tap") or not words[6].startswith(("snap_r", "snap_f")):
                raise spice.SpiceError(f"a register that reads no tap into a snapshot: {line}")
            bank = "leading" if words[6].startswith("snap_r") else "trailing"
            registers.append((words[0], bank, int(words[4][3:]), words[3]))
    if len(drivers) != 1 or len(drivers[0]) != 7:
        raise spice.SpiceError("the top level holds no single hit driver")
    found = sorted((bank, tap) for _, bank, tap, _ in registers)
    if found != sorted((bank, tap) for bank in BANKS for tap in range(1, measure.TAPS + 1)):
        raise spice.SpiceError("the top level does not hold one register of each bank on every tap")
    return drivers[0], registers


def register_deck(vdd, driver, registers):
    half = vdd / 2
    period = 2 * HIT_HIGH
    points = [(0, 0)]
    for cycle in range(CYCLES):
        start = FIRST + cycle * period
        points += [(start, 0), (start + EDGE, vdd), (start + HIT_HIGH, vdd), (start + HIT_HIGH + EDGE, 0)]
    stop = FIRST + CYCLES * period
    hit = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    nodes = {"vdd": "vdd", "vss": "0"}
    lines = [
        "Lector model bench, registers: both banks clocked by hitdrv, each register's input offset by bisection",
        ".include header.spice",
        ".include cells.spice",
        ".include front.spice",
        "* A looser tolerance scaled every mismatched register's offset up by a few percent.",
        f".option method=gear reltol={REGISTER_RELTOL}",
        "",
        f"vsupply vdd 0 {vdd}",
        f"vhit_pin hit_src 0 pwl({hit})",
        "rhit_pin hit_src hit 50",
        " ".join(nodes.get(word, word) for word in driver),
        "",
        "* every register has a tap and a vref source of its own, so that no decision moves another's input",
    ]
    for name, _, _, clock in registers:
        lines += [f"vin_{name} in_{name}_src 0 {half}", f"rin_{name} in_{name}_src in_{name} 50",
                  f"vvref_{name} ref_{name}_src 0 {half}", f"rvref_{name} ref_{name}_src ref_{name} 50",
                  f"{name} vdd 0 {clock} in_{name} ref_{name} register_front"]
    clocks = sorted({clock for *_, clock in registers})
    saved = " ".join(f"v({name}.outin) v({name}.outref)" for name, *_ in registers)
    lines += [
        "",
        ".control",
        f"save v(hit) {' '.join(f'v({clock})' for clock in clocks)} {saved}",
        f"let half = {half}",
        "let cycle = 0",
        "let input = 0",
        "let level = 0",
        "let moment = 0",
        f"let leading = {FIRST + HIT_HIGH - READ_LEAD}",
        f"let trailing = {FIRST + period - READ_LEAD}",
    ]
    lines += [f"let low_{name} = {-SPAN}" for name, *_ in registers]
    lines += [f"let high_{name} = {SPAN}" for name, *_ in registers]
    lines += ["stop when time > $&trailing", f"tran 5p {stop} 0 {REGISTER_STEP}",
              f"meas tran moment when v(hit)={half} rise=1", "echo hit rise $&moment",
              f"meas tran moment when v(hit)={half} fall=1", "echo hit fall $&moment"]
    lines += ["* each register is read at the end of the half period in which its own clock rose"]
    for name, _, _, clock in registers:
        lines += [f"meas tran moment when v({clock})={half} rise=1", f"echo clock {name} $&moment",
                  f"let read_{name} = leading", f"if moment > {FIRST + HIT_HIGH}", f"  let read_{name} = trailing", "end"]
    lines += [f"while cycle < {CYCLES}"]
    for name, _, _, _ in registers:
        lines += [f"  meas tran level find v({name}.outref) at=$&read_{name}",
                  f"  meas tran moment find v({name}.outin) at=$&read_{name}",
                  "  let level = level - moment",
                  f"  let input = (low_{name} + high_{name}) / 2",
                  f"  echo decision {name} $&cycle $&input $&level",
                  "  if level > 0",
                  f"    let high_{name} = input",
                  "  else",
                  f"    let low_{name} = input",
                  "  end",
                  f"  let input = (low_{name} + high_{name}) / 2",
                  "  let level = half + input / 2",
                  f"  alter vin_{name} dc = $&level",
                  "  let level = half - input / 2",
                  f"  alter vvref_{name} dc = $&level",
                  f"  let read_{name} = read_{name} + {period}"]
    lines += [
        "  let cycle = cycle + 1",
        f"  let trailing = trailing + {period}",
        "  delete all",
        f"  if cycle < {CYCLES}",
        "    stop when time > $&trailing",
        "  end",
        "  resume",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def echoes(log):
    """The deck's result lines by kind, each a list of its words after the kind."""
    found = {}
    for line in log.split("\n"):
        match = ECHO.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(match.group(2).split())
    return found


def numbers(words, count, line):
    if len(words) != count:
        raise MeasureError(f"a {line} line holds {len(words)} values, not {count}")
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"unreadable {line} line: {' '.join(words)}") from error
    if not all(np.isfinite(values)):
        raise MeasureError(f"a {line} line holds a value that is not a number: {' '.join(words)}")
    return values


def parse_core(log, vdd):
    """The search's trials, the kept code and its delay at the mid tap, the two secant runs and the loop's start,
    from the core deck's echo lines."""
    found = echoes(log)
    trials = [numbers(words, 3, "trial") for words in found.get("trial", [])]
    if len(trials) != 3:
        raise MeasureError(f"the core deck gave {len(trials)} trials, not 3")
    code = 0
    for bit, (trial, sample, flushed) in zip((4, 2, 1), trials):
        if int(round(trial)) != code + bit:
            raise MeasureError(f"trial {trial:g} does not follow from code {code} and bit {bit}")
        if flushed > 0.1 * vdd:
            raise MeasureError(f"fbk was at {flushed:g} V before trial {trial:g} launched, so the line was not flushed")
        if not -0.1 * vdd < sample < 1.1 * vdd:
            raise MeasureError(f"trial {trial:g} sampled fbk at {sample:g} V")
        if sample > vdd / 2:
            code += bit
    mids = [numbers(words, 2, "mid") for words in found.get("mid", [])]
    if len(mids) != 1 or int(round(mids[0][0])) != code:
        raise MeasureError(f"the deck kept code {mids[0][0] if mids else 'none'}, the search rule gives {code}")
    middle = mids[0][1]
    if not 0 < middle < 2 * PERIOD:
        raise MeasureError("the kept code's delay at the mid tap was not measured")
    locks = {int(round(values[0])): values[1:] for values in (numbers(words, 3, "lock") for words in found.get("lock", []))}
    if sorted(locks) != [1, 2] or len(found.get("lock", [])) != 2:
        raise MeasureError("the core deck did not give both secant runs")
    for step, (delay, _) in locks.items():
        if not 0 < delay < 2 * PERIOD:
            raise MeasureError(f"secant run {step} gave no delay from refd to fbk")
    loops = [numbers(words, 2, "loop") for words in found.get("loop", [])]
    if len(loops) != 1:
        raise MeasureError("the core deck did not release the loop")
    return {"code": code, "trials": trials, "middle": middle, "locks": locks, "control": loops[0][0], "start": loops[0][1]}


def edges(series, name, level, edge):
    return measure.crossings(series["time"], series[name], level, edge)


def vref_crossings(series, name, edge):
    """Crossings of a saved vector through vref, which moves a little with the line, and the slew there in V/s."""
    time, values = series["time"], series[name] - series["vref"]
    times = measure.crossings(time, values, 0.0, edge)
    slopes = np.gradient(series[name], time)
    return times, np.abs(np.interp(times, time, slopes))


def wave_taps(series):
    """(rise, fall, rise slew, fall slew) of every tap of a run's first wave through vref, after refd's rise through
    vref. The run starts with the line flushed, so each tap's first rise is that wave's, and tap 1, beside cell 0',
    may rise a little ahead of refd."""
    refd = vref_crossings(series, "refd", +1)[0]
    if refd.size == 0:
        raise MeasureError("refd never rises in the run of the taps")
    taps = []
    for tap in TAPS:
        rises, rise_slews = vref_crossings(series, tap, +1)
        falls, fall_slews = vref_crossings(series, tap, -1)
        if rises.size == 0 or not (falls > rises[0]).any():
            raise MeasureError(f"{tap} does not rise and fall in the run of the taps")
        fall = np.argmax(falls > rises[0])
        taps.append((rises[0] - refd[0], falls[fall] - refd[0], rise_slews[0], fall_slews[fall]))
    rises = [tap[0] for tap in taps]
    if np.any(np.diff(rises) <= 0) or abs(rises[0]) > LSB / 2:
        raise MeasureError("the taps do not rise in order along the line from refd")
    return taps


def wave_delay(series, vdd):
    """Delay from refd to fbk of the first wave of a run, through half the supply."""
    refd = edges(series, "refd", vdd / 2, +1)
    fbk = edges(series, "fbk", vdd / 2, +1)
    if refd.size == 0 or fbk.size == 0:
        raise MeasureError("the first wave reached no fbk")
    return fbk[0] - refd[0]


def trial_delay(series, vdd):
    """Delay from refd to fbk of a trial's one wave, measured where fbk rose in the run, else extrapolated along
    the line from the taps that the wave passed (fbk is the output of cell 33, tap k that of cell k)."""
    half = vdd / 2
    refd = edges(series, "refd", half, +1)
    if refd.size == 0:
        raise MeasureError("refd never rises in a trial")
    fbk = edges(series, "fbk", half, +1)
    if fbk.size:
        return fbk[0] - refd[0], True
    reached = []
    for index, tap in enumerate(TAPS, 1):
        rises = edges(series, tap, half, +1)
        if rises.size:
            reached.append((index, rises[0]))
    if len(reached) < 8:
        raise MeasureError(f"a trial's wave passed only {len(reached)} taps")
    cells, times = np.array(reached[1:], float).T
    slope, intercept = np.polyfit(cells, times, 1)
    return intercept + 33 * slope - refd[0], False


def code_delays(delays):
    """Delay at the mid-tap control of every code: those in delays as they are, the others from a straight line in
    the code through them, since the bank's bits load each cell with a half, one and two units."""
    if len(delays) < 2:
        raise MeasureError("two or more codes' delays are needed to place the others")
    codes = np.array(sorted(delays), float)
    slope, intercept = np.polyfit(codes, [delays[code] for code in sorted(delays)], 1)
    if slope <= 0:
        raise MeasureError("the line's delay does not grow with the bank code")
    return {code: delays.get(code, intercept + slope * code) for code in range(CODES)}


def ratio(steps):
    """The ratio of successive steps of a geometric decay, by least squares."""
    steps = np.asarray(steps, float)
    return float(np.dot(steps[:-1], steps[1:]) / np.dot(steps[:-1], steps[:-1]))


def settle(values, noise=2.5e-12):
    """(settled value, ratio of successive steps over the whole sequence, ratio of its tail or None). The whole ratio
    must lie between 0 and 1. The loop closes its first errors fast and its last ones slowly, so while its last
    three steps still move one way by more than noise, the last value is carried on by a geometric tail with the
    ratio of those steps alone; else it has settled, and the mean of the last three values is taken."""
    values = np.asarray(values, float)
    if values.size < 5:
        raise MeasureError(f"{values.size} cycles are too few to see the loop settle")
    steps = np.diff(values)
    whole = ratio(steps)
    if not 0 < whole < 1:
        raise MeasureError(f"the loop's error does not decay cycle by cycle (ratio {whole:.3g})")
    last = steps[-3:]
    if np.max(np.abs(last)) <= noise or not (np.all(last > 0) or np.all(last < 0)):
        return float(np.mean(values[-3:])), whole, None
    tail = ratio(last)
    if not 0 < tail < 1:
        raise MeasureError(f"the loop still moves {steps[-1] * 1e12:.3g} ps a cycle and its tail does not decay")
    return float(values[-1] + steps[-1] * tail / (1 - tail)), whole, tail


def carry(values, tail):
    """The last value carried on by a geometric tail of the given ratio, or the mean of the last three without one."""
    if tail is None:
        return float(np.mean(values[-3:]))
    return float(values[-1] + (values[-1] - values[-2]) * tail / (1 - tail))


def loop_waves(series):
    """Per wave of the released loop: tap 32's rise less the next refd rise, and tap 16's rise after its own refd rise,
    all through vref."""
    refd = vref_crossings(series, "refd", +1)[0]
    tap32 = vref_crossings(series, "tap32", +1)[0]
    tap16 = vref_crossings(series, "tap16", +1)[0]
    if refd.size != WAVES + 1:
        raise MeasureError(f"refd rose {refd.size} times in the loop run, not {WAVES + 1}")
    errors, middles = [], []
    for this, following in zip(refd[:-1], refd[1:]):
        last = tap32[(tap32 > this + PERIOD / 2) & (tap32 < following + PERIOD / 2)]
        middle = tap16[(tap16 > this) & (tap16 < following)]
        if last.size != 1 or middle.size != 1:
            raise MeasureError(f"the wave from {this * 1e9:.3f} ns has {last.size} rises of tap 32 and {middle.size} of tap 16")
        errors.append(last[0] - following)
        middles.append(middle[0] - this)
    return errors, middles


def loop_figures(series):
    """Locked phase error, tap 16 and the gain per cycle of the released loop. Both times are taken at the last wave
    and carried on by the tail of the phase error's decay, since the loop is still settling after a few waves
    where it locks far from the line's own lock (at slow corners and in some mismatch samples)."""
    errors, middles = loop_waves(series)
    if abs(errors[-1] - errors[0]) < 0.3 * DEVIATION:
        raise MeasureError(f"the loop moved only {abs(errors[-1] - errors[0]) * 1e12:.3g} ps after its release, too little "
                           "to give its gain")
    error, whole, tail = settle(errors)
    last = series["time"] >= series["time"][-1] - PERIOD
    return {"phase_error": error, "gain": 1 - whole, "mid_tap": carry(middles, tail),
            "vctrl": float(np.mean(series["vctrl"][last])), "last_step": errors[-1] - errors[-2],
            "tail": error - errors[-1]}


def parse_registers(log, registers, vdd):
    """Offset in V of every register, its clock's rise in s and the count of decisions still unresolved when read.

    Each register's input starts at 0 and steps by bisection over +-SPAN; its decision is 1 when outref is above outin
    (the tap above vref). The deck's inputs must follow the bisection, and the offset is the middle of the last
    bracket, which must lie inside the span."""
    found = echoes(log)
    names = {name for name, *_ in registers}
    clocks = {}
    for words in found.get("clock", []):
        if len(words) != 2 or words[0] not in names or words[0] in clocks:
            raise MeasureError(f"unreadable or repeated clock line: {' '.join(words)}")
        clocks[words[0]] = numbers(words[1:], 1, "clock")[0]
    if set(clocks) != names:
        raise MeasureError(f"the register deck timed {len(clocks)} of {len(names)} register clocks")
    hits = {words[0]: numbers(words[1:], 1, "hit")[0] for words in found.get("hit", []) if len(words) == 2}
    if sorted(hits) != ["fall", "rise"]:
        raise MeasureError("the register deck did not time both hit edges")
    decisions = {}
    for words in found.get("decision", []):
        if len(words) != 4 or words[0] not in names:
            raise MeasureError(f"unreadable decision line: {' '.join(words)}")
        cycle, value, level = numbers(words[1:], 3, "decision")
        listed = decisions.setdefault(words[0], [])
        if int(round(cycle)) != len(listed):
            raise MeasureError(f"register {words[0]} gave cycle {cycle:g} after {len(listed)} cycles")
        listed.append((value, level))
    offsets, unresolved = {}, 0
    for name in sorted(names):
        steps = decisions.get(name, [])
        if len(steps) != CYCLES:
            raise MeasureError(f"register {name} made {len(steps)} decisions, not {CYCLES}")
        low, high = -SPAN, SPAN
        for value, level in steps:
            if abs(value - (low + high) / 2) > 1e-6:
                raise MeasureError(f"register {name} was given {value * 1e3:.4g} mV, off its bisection")
            unresolved += abs(level) < 0.5 * vdd
            if level > 0:
                high = value
            else:
                low = value
        if low <= -SPAN or high >= SPAN:
            raise MeasureError(f"register {name}'s offset lies beyond {SPAN * 1e3:.0f} mV")
        offsets[name] = (low + high) / 2
    return offsets, clocks, hits, unresolved


def register_table(registers, offsets, clocks):
    """{(bank, tap): (skew, offset)}: each clock against the middle of its bank (the mean of taps 16 and 17)."""
    table = {}
    for bank in BANKS:
        members = {tap: name for name, own, tap, _ in registers if own == bank}
        middle = (clocks[members[16]] + clocks[members[17]]) / 2
        for tap, name in members.items():
            table[(bank, tap)] = (clocks[name] - middle, offsets[name])
    return table


def parameter_text(period, gain, phase_error, delays, taps, table, heading=""):
    """The model's parameter file: times in ps, voltages in mV, slews in mV/ps."""
    if not 0 < gain < 1:
        raise MeasureError(f"a loop gain of {gain:g} per cycle")
    if sorted(delays) != list(range(CODES)) or len(taps) != measure.TAPS or len(table) != 2 * measure.TAPS:
        raise MeasureError("the parameter file needs 8 code delays, 32 taps and 64 registers")
    lines = [f"# {heading}" if heading else "# model parameters", f"period_ps {period * 1e12:.6f}", f"gain {gain:.6f}",
             f"phase_error_ps {phase_error * 1e12:.6f}"]
    lines += [f"code_delay {code} {delays[code] * 1e12:.6f}" for code in range(CODES)]
    for index, (rise, fall, rise_slew, fall_slew) in enumerate(taps, 1):
        lines.append(f"tap {index} {rise * 1e12:.6f} {fall * 1e12:.6f} {rise_slew * 1e-9:.6f} {fall_slew * 1e-9:.6f}")
    for bank in BANKS:
        for tap in range(1, measure.TAPS + 1):
            skew, offset = table[(bank, tap)]
            lines.append(f"register {bank} {tap} {skew * 1e12:.6f} {offset * 1e3:.6f}")
    return "\n".join(lines) + "\n"


def parse_density(text):
    """hits, bubbles by bank, code counts by bank (32 each) and the model's mid tap in s, from the code-density
    testbench's output. Every entry must be there exactly once."""
    hits, mid, bubbles, counts = None, None, {}, {bank: {} for bank in BANKS}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "hits" and len(words) == 2 and hits is None:
                hits = int(words[1])
            elif words[0] == "mid_tap_ps" and len(words) == 2 and mid is None:
                mid = float(words[1]) * 1e-12
            elif words[0] == "bubbles" and len(words) == 3 and words[1] in BANKS and words[1] not in bubbles:
                bubbles[words[1]] = int(words[2])
            elif (words[0] == "code" and len(words) == 4 and words[1] in BANKS and 0 <= int(words[2]) < measure.TAPS
                  and int(words[2]) not in counts[words[1]]):
                counts[words[1]][int(words[2])] = int(words[3])
            else:
                raise MeasureError(f"unexpected line in the code-density output: {line.strip()}")
        except ValueError as error:
            raise MeasureError(f"unreadable line in the code-density output: {line.strip()}") from error
    if hits is None or mid is None or sorted(bubbles) != sorted(BANKS):
        raise MeasureError("the code-density output lacks its hits, mid tap or bubbles")
    if any(len(counts[bank]) != measure.TAPS for bank in BANKS):
        raise MeasureError("the code-density output lacks a code count")
    if not np.isfinite(mid) or hits <= 0:
        raise MeasureError("the code-density output holds no hits or no mid tap")
    for bank in BANKS:
        total = sum(counts[bank].values()) + bubbles[bank]
        if total != hits or min(counts[bank].values()) < 0:
            raise MeasureError(f"the {bank} bank's codes and bubbles add up to {total}, not {hits} hits")
    return {"hits": hits, "mid_tap": mid, "bubbles": bubbles,
            "counts": {bank: [counts[bank][code] for code in range(measure.TAPS)] for bank in BANKS}}


def cells_text(line):
    """cells.spice: signoff's netlist, or the project's schematics of the leaves (the extracted line in place of the
    line's schematic when one is named) and the kit's cells."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    leaves = [Path(line).resolve() if leaf == "dline" and line else spice.ROOT / "circuit" / f"{leaf}.sp" for leaf in LEAVES]
    for path in leaves:
        if not path.is_file():
            raise spice.SpiceError(f"{path} is missing")
    return "".join(f".include {path}\n" for path in leaves) + f".include {spice.pdk_root() / spice.KIT_CELLS}\n"


class Bench:
    def __init__(self, point, seed, folder, line):
        self.point = point
        self.vdd = float(os.environ.get("SIGNOFF_VDD", point.vdd))
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER")
        self.header = Path(header).read_text() if header else spice.header(point, seed)
        self.cells = cells_text(line)

    def figure(self, name, value, digits=4):
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.{digits}g}", flush=True)

    def stage(self, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text(self.cells)
        return folder

    def simulate(self, folder, deck, text):
        (folder / deck).write_text(text)
        start = os.times()
        try:
            log = spice.run(folder / deck, folder)
        except spice.SpiceError as error:
            raise spice.SpiceError(f"the {deck} deck failed; its log is {folder / (Path(deck).stem + '.log')}") from error
        return log, spice.children_cpu(start)

    def core(self):
        folder = self.stage("core")
        register = spice.expand(self.cells)
        (folder / "registers.spice").write_text(spice.register_networks(register))
        log, cpu = self.simulate(folder, "core.sp", core_deck(self.vdd))
        found = parse_core(log, self.vdd)
        names = ["refd", "fbk", "vref"] + TAPS

        delays, extrapolated = {}, []
        for index, (trial, _, _) in enumerate(found["trials"], 1):
            series = measure.read_wrdata(folder / f"trial{index}.txt", names)
            delays[int(round(trial))], measured = trial_delay(series, self.vdd)
            if not measured:
                extrapolated.append(int(round(trial)))
        delays[found["code"]] = found["middle"]
        estimated = sorted(set(range(CODES)) - set(delays))
        if extrapolated:
            print(f"note: codes {', '.join(map(str, sorted(extrapolated)))} outlasted their trials, so their delays are "
                  "extrapolated along the line from the taps that the wave passed", flush=True)
        if estimated:
            print(f"note: codes {', '.join(map(str, estimated))} were not tried, so their delays lie on a straight line "
                  "through the tried codes", flush=True)
        found["delays"] = code_delays(delays)
        series = measure.read_wrdata(folder / "loop.txt", ["vctrl"] + names)
        found["taps"] = wave_taps(series)
        found["wave_delay"] = wave_delay(series, self.vdd)
        found["loop"] = loop_figures(series)
        found["cpu"] = cpu
        return found

    def registers(self):
        folder = self.stage("registers")
        cells = spice.expand(self.cells)
        (folder / "front.spice").write_text(register_front(cells))
        driver, registers = bank_wiring((spice.ROOT / "circuit" / "lector.sp").read_text())
        log, cpu = self.simulate(folder, "registers.sp", register_deck(self.vdd, driver, registers))
        offsets, clocks, hits, unresolved = parse_registers(log, registers, self.vdd)
        return {"table": register_table(registers, offsets, clocks), "hits": hits, "unresolved": unresolved, "cpu": cpu,
                "clocks": clocks, "registers": registers}

    def density(self, parameters):
        folder = self.folder / "density"
        folder.mkdir(parents=True, exist_ok=True)
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise MeasureError(f"{tool} is not installed")
        sources = [spice.ROOT / source for source in MODEL_SOURCES]
        for source in sources:
            if not source.is_file():
                raise MeasureError(f"{source} is missing")
        (folder / "lector.params").write_text(parameters)
        output = folder / "density.txt"
        output.unlink(missing_ok=True)
        start = os.times()
        steps = [["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(folder / "density.vvp"), *map(str, sources)],
                 ["vvp", "-n", str(folder / "density.vvp"), f"+params={folder / 'lector.params'}", f"+seed={HIT_SEED}",
                  f"+out={output}"]]
        for step in steps:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True, check=False)
            (folder / f"{Path(step[0]).name}.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or re.search(r"\b(FATAL|ERROR|error)\b", done.stdout + done.stderr):
                raise MeasureError(f"{step[0]} failed; its output is in {folder / (Path(step[0]).name + '.log')}")
        if not output.is_file():
            raise MeasureError("the code-density testbench wrote no output")
        return parse_density(output.read_text()), spice.children_cpu(start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, help="a mismatch sample, for a hand run (signoff writes its own header)")
    parser.add_argument("--line", help="the extracted line, for a hand run (signoff names its own netlist)")
    args = parser.parse_args(argv)
    start = os.times()
    status = 0
    try:
        point = spice.corner(args.corner)
        folder = args.folder or spice.ROOT / "build" / "model" / (f"{args.corner}.seed{args.seed}" if args.seed else args.corner)
        bench = Bench(point, args.seed, folder, args.line)

        core = bench.core()
        loop = core["loop"]
        bench.figure("code", core["code"])
        bench.figure("delay_mid_periods", core["middle"] / PERIOD)
        bench.figure("lock_control_v", core["control"])
        bench.figure("tap_wave_delay_error_ps", (core["wave_delay"] - PERIOD) * 1e12)
        bench.figure("loop_gain", loop["gain"])
        bench.figure("loop_phase_error_ps", loop["phase_error"] * 1e12)
        bench.figure("loop_vctrl_v", loop["vctrl"])
        bench.figure("loop_last_step_ps", loop["last_step"] * 1e12)
        bench.figure("loop_tail_ps", loop["tail"] * 1e12)
        bench.figure("loop_mid_tap_ps", loop["mid_tap"] * 1e12)
        bench.figure("core_cpu_s", core["cpu"], 3)

        registers = bench.registers()
        skews = np.array([skew for skew, _ in registers["table"].values()])
        offsets = np.array([offset for _, offset in registers["table"].values()])
        bench.figure("hit_delay_leading_ps", (np.mean([registers["clocks"][name] for name, bank, *_ in registers["registers"]
                                                       if bank == "leading"]) - registers["hits"]["rise"]) * 1e12)
        bench.figure("register_offset_mean_mv", float(np.mean(offsets)) * 1e3)
        bench.figure("register_offset_sigma_mv", float(np.std(offsets, ddof=1)) * 1e3)
        bench.figure("register_offset_worst_mv", float(offsets[np.argmax(np.abs(offsets))]) * 1e3)
        bench.figure("register_skew_worst_ps", float(skews[np.argmax(np.abs(skews))]) * 1e12)
        bench.figure("unresolved_decisions", registers["unresolved"])
        bench.figure("register_cpu_s", registers["cpu"], 3)

        heading = f"lector.model at {point.name}" + (f", mismatch seed {args.seed}" if args.seed else "")
        parameters = parameter_text(PERIOD, loop["gain"], loop["phase_error"], core["delays"], core["taps"],
                                    registers["table"], heading)
        density, cpu = bench.density(parameters)
        for bank in BANKS:
            bench.figure(f"bubbles_{bank}", density["bubbles"][bank])
        bench.figure("mid_tap_model_ps", density["mid_tap"] * 1e12)
        bench.figure("density_cpu_s", cpu, 3)
        dnl, bank = linearity.dnl(density["counts"])
        print(f"note: the widest bin departure is in the {bank} bank", flush=True)
        bench.figure("dnl_lsb", dnl)
        bench.figure("inl_lsb", linearity.inl(density["counts"])[0])
        bench.figure("mid_tap_error_lsb", linearity.mid_tap_error(density["mid_tap"], loop["mid_tap"], PERIOD))
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {spice.children_cpu(start) / 60:.3g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
