"""The trim bench of the line alone: python3 -m lector.trim [--corner tt] [--folder DIR]

The three-bit code search runs as the search logic runs it, with the control at the mid tap (vdd/2): each trial
sets its bit, measures the delay from refd to fbk of one wave and keeps the bit if that delay is under one period.
At the kept code a secant search then finds the control at which the delay is one period, as the loop locks it, and
the taps' delays there give each bin of the line alone. All of it runs in one ngspice session, so a mismatch sample
keeps its draw throughout.

Under signoff the corner, header and cells come from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError

PERIOD = 10e-9
EDGE = 150e-12
FIRST = 1e-9
WAVE = 2
SECANT_STEPS = 5
STOP = FIRST + (WAVE + 1) * PERIOD
TRIAL_STOP = FIRST + PERIOD + 3e-9
TAPS = [f"tap{k}" for k in range(1, measure.TAPS + 1)]
RESULT = re.compile(r"^(flushed|trial|mid|lock|tap|high|charge)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
STATIC_FROM = 0.2e-9
STATIC_TO = 0.9e-9


def bank_lines(name, indent):
    """Control lines that set the bank sources from the bits of the vector name."""
    return [f"{indent}let level0 = supply * ({name} - 2 * floor({name} / 2))",
            f"{indent}let level1 = supply * (floor({name} / 2) - 2 * floor({name} / 4))",
            f"{indent}let level2 = supply * floor({name} / 4)",
            f"{indent}alter vbank0 dc = $&level0", f"{indent}alter vbank1 dc = $&level1", f"{indent}alter vbank2 dc = $&level2"]


def charge_lines(code):
    """Control lines that echo the supply charge over the period from the last run's start and the supply current
    before its first reference edge, while the line still rests."""
    return ["let result = start + period",
            "meas tran cycle integ i(vsupply) from=$&start to=$&result",
            f"meas tran rest avg i(vsupply) from={STATIC_FROM} to={STATIC_TO}",
            f"echo charge $&{code} $&cycle $&rest"]


def charge_run(vdd):
    """Control lines of one run of the line at its present code and control, which echo its supply charge."""
    return [f"tran 5p {STOP} 0 20p", f"meas tran start when v(refd)={vdd / 2} rise={WAVE} td={FIRST / 2}",
            *charge_lines("code")]


def circuit(vdd, title, registers=True, wires=True):
    """The deck's title and circuit: the line with its pins, control and bank sources, and the loads on its taps
    (each tap's two register input networks and its wire, unless left out) and on refd, fbk and vctrl."""
    half = vdd / 2
    taps = " ".join(TAPS)
    lines = [
        title,
        ".include header.spice",
        ".include cells.spice",
        ".include registers.spice",
        "* The bank's load nodes behind off switches float at slow_cold, where no operating point converged without",
        "* the 100 Gohm shunts.",
        ".option method=gear rshunt=1e11",
        "",
        "* supply, reference and mode",
        "* A supply ramp left the far taps high for about one line delay, so every run starts from the operating point",
        "* with the line flushed. Without the nodeset that point took gmin and source stepping.",
        f"vsupply vdd 0 {vdd}",
        f"vloads vdd_loads 0 {vdd}",
        ".nodeset " + " ".join(f"v({name})=0" for name in TAPS + ["refd", "fbk"]),
        f"vref_pin ref_src 0 pulse(0 {vdd} {FIRST} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rref_pin ref_src refo 50",
        f"vrun run_src 0 {vdd}",
        "rrun run_src run 50",
        "vlaunch launch_src 0 0",
        "rlaunch launch_src launch 50",
        "",
        "* control at the mid tap, and the bank code",
        f"vcontrol control_src 0 dc {half}",
        "rcontrol control_src vctrl 100",
        "vbank0 bank0_src 0 dc 0",
        "rbank0 bank0_src bank0 50",
        "vbank1 bank1_src 0 dc 0",
        "rbank1 bank1_src bank1 50",
        "vbank2 bank2_src 0 dc 0",
        "rbank2 bank2_src bank2 50",
        "",
        f"xline vdd 0 vctrl refo run launch bank0 bank1 bank2 refd fbk {taps} vref dline",
        "",
        "* each tap carries its two registers' idle inputs and its wire",
    ]
    for tap in TAPS:
        if registers:
            lines += [f"xleading_{tap} {tap} vref vdd 0 register_idle", f"xtrailing_{tap} {tap} vref vdd 0 register_held"]
        if wires:
            lines.append(f"xwire_{tap} {tap} 0 cparasitic c=5f")
    return lines + [
        "",
        "* refd and fbk drive the detector and the search's input buffer, on a supply of their own so that vsupply",
        "* carries the line's charge alone",
        "xdetector_refd refd_pfd refd vdd_loads 0 sg13g2_inv_1",
        "xbuffer_refd refd_logic refd vdd_loads 0 sg13g2_buf_1",
        "xwire_refd refd 0 cparasitic c=5f",
        "xdetector_fbk fbk_pfd fbk vdd_loads 0 sg13g2_inv_1",
        "xbuffer_fbk fbk_logic fbk vdd_loads 0 sg13g2_buf_1",
        "xwire_fbk fbk 0 cparasitic c=5f",
        "xwire_vctrl vctrl 0 cparasitic c=20f",
        ""]


def deck(vdd):
    half = vdd / 2
    td = FIRST / 2
    measure_delay = (f"meas tran delay trig v(refd) val={half} td={td} rise={WAVE} "
                     f"targ v(fbk) val={half} td={td} rise={WAVE}")
    lines = circuit(vdd, "Lector trim bench: the line alone, code search at the mid-tap control, then the locked control")
    lines += [
        ".control",
        "* vectors made before the first analysis stay visible through every later one",
        f"let period = {PERIOD}",
        f"let supply = {vdd}",
        "let code = 0",
        "let bit = 4",
        "let trial = 0",
        "let level0 = 0",
        "let level1 = 0",
        "let level2 = 0",
        "let sample = 0",
        "let result = 0",
        f"let control0 = {half}",
        f"let control1 = {half + 0.03}",
        "let control2 = 0",
        "let delay0 = 0",
        "let delay1 = 0",
        "let step = 0",
        "",
        "* trials: one reference edge into a flushed line, fbk sampled one period after refd",
        f"alter @vref_pin[pulse] = [ 0 {vdd} {FIRST} {EDGE} {EDGE} 1 2 ]",
        "while bit > 0.5",
        "  let trial = code + bit",
        *bank_lines("trial", "  "),
        f"  tran 5p {TRIAL_STOP} 0 20p",
        f"  meas tran flushed find v(fbk) at={td}",
        "  let result = flushed",
        "  echo flushed $&trial $&result 0",
        f"  meas tran launched when v(refd)={half} rise=1 td={td}",
        "  let result = launched + period",
        "  meas tran sample find v(fbk) at=$&result",
        "  let result = sample",
        "  echo trial $&trial $&result 0",
        f"  if result > {half}",
        "    let code = trial",
        "  end",
        "  let bit = bit / 2",
        "end",
        "",
        "* kept code, running: the delay at the mid tap, then the control that gives one period",
        f"alter @vref_pin[pulse] = [ 0 {vdd} {FIRST} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD} ]",
        *bank_lines("code", ""),
        f"tran 5p {STOP} 0 20p",
        measure_delay,
        "let delay0 = delay",
        "echo mid $&code $&delay0 $&control0",
        "if delay0 < period",
        f"  let control1 = {half - 0.03}",
        "end",
        f"while step < {SECANT_STEPS + 1}",
        "  alter vcontrol dc = $&control1",
        f"  tran 5p {STOP} 0 20p",
        "  " + measure_delay,
        "  let delay1 = delay",
        "  echo lock $&step $&delay1 $&control1",
        "  * a converged step repeats its delay, and the secant through two equal points has no slope",
        "  let control2 = control1",
        "  if abs(delay1 - delay0) > 1e-15",
        "    let control2 = control1 - (delay1 - period) * (control1 - control0) / (delay1 - delay0)",
        "  end",
        "  let control0 = control1",
        "  let delay0 = delay1",
        "  let control1 = control2",
        "  let step = step + 1",
        "end",
        "",
        "* taps of the last run",
        f"meas tran start when v(refd)={half} rise={WAVE} td={td}",
        *charge_lines("code"),
    ]
    for index, tap in enumerate(TAPS, 1):
        lines += [f"meas tran at{index} when v({tap})={half} rise={WAVE} td={td}", f"let result = at{index} - start",
                  f"echo tap {index} $&result 0"]
    lines += ["* high time of the first and last tap, whose difference is what the line adds to the pulse"]
    for index in (1, measure.TAPS):
        lines += [f"meas tran drop{index} when v(tap{index})={half} fall={WAVE} td={td}",
                  f"let result = drop{index} - at{index}", f"echo high {index} $&result 0"]
    lines += [
        "",
        "* code 0 at the same control, for its switched charge",
        "let code = 0",
        *bank_lines("code", ""),
        *charge_run(vdd),
        ".endc", ".end", ""]
    return "\n".join(lines) + "\n"


def parse(log):
    """Trials, the delay at the mid tap, the secant steps and the taps of the last step, from the deck's echo lines."""
    found = {"flushed": [], "trial": [], "mid": [], "lock": [], "tap": [], "high": [], "charge": []}
    for line in log.split("\n"):
        match = RESULT.match(line.strip())
        if match:
            kind, first, second, third = match.groups()
            try:
                found[kind].append((float(first), float(second), float(third)))
            except ValueError as error:
                raise MeasureError(f"unreadable result line: {line.strip()}") from error
    expected = {"flushed": 3, "trial": 3, "mid": 1, "lock": SECANT_STEPS + 1, "tap": measure.TAPS, "high": 2,
                "charge": 2}
    if any(len(found[kind]) != count for kind, count in expected.items()):
        counts = ", ".join(f"{len(found[kind])} {kind}" for kind in expected)
        raise MeasureError(f"the trim deck gave {counts} lines, not {', '.join(f'{count} {kind}' for kind, count in expected.items())}")
    for kind in ("mid", "lock"):
        for _, delay, _ in found[kind]:
            if not 0 < delay < 3 * PERIOD:
                raise MeasureError(f"a {kind} run gave no delay from refd to fbk ({delay:g} s)")
    return found


def parse_charges(log):
    """(code, supply charge over a period, resting supply current) of each charge line."""
    found = []
    for line in log.split("\n"):
        match = RESULT.match(line.strip())
        if match and match.group(1) == "charge":
            try:
                found.append(tuple(float(word) for word in match.groups()[1:]))
            except ValueError as error:
                raise MeasureError(f"unreadable charge line: {line.strip()}") from error
    return found


def kept_code(trials, flushed, vdd):
    """The code that the search keeps: each trial sets its bit on the code kept so far, and keeps it when fbk is high
    one period after the launched edge at refd, that is, when the line is faster than one period."""
    code = 0
    flushed = {trial: level for trial, level, _ in flushed}
    for bit, (trial, level, _) in zip((4, 2, 1), trials):
        if int(round(trial)) != code + bit:
            raise MeasureError(f"trial {trial:g} does not follow from code {code} and bit {bit}")
        if flushed[trial] > 0.1 * vdd:
            raise MeasureError(f"fbk was at {flushed[trial]:g} V before trial {trial:g} launched, so the line was not flushed")
        if not -0.1 * vdd < level < 1.1 * vdd:
            raise MeasureError(f"trial {trial:g} sampled fbk at {level:g} V")
        if level > vdd / 2:
            code += bit
    return code


def switched_capacitance(cycle, rest, vdd, period=PERIOD, cells=measure.TAPS):
    """The capacitance a cell that the running line switches, from the supply source's current integrated over one
    period (cycle, in C) and its mean current while the line rests (rest, in A), both as ngspice gives them for a
    source that delivers current (negative). Whatever the supply gives beyond its resting current charges the
    line's nodes once a period."""
    delivered, resting = -cycle, -rest * period
    if not delivered > 0 or resting < 0:
        raise MeasureError(f"the supply delivered {delivered:g} C over a period and {resting:g} C at rest")
    switched = delivered - resting
    if switched <= 0:
        raise MeasureError("the running line drew no more charge than the resting one")
    return switched / (vdd * cells)


def duty_growth(highs, period=PERIOD):
    """High time of tap 32 less that of tap 1: what rise and fall delays that differ add to the pulse along the line."""
    times = {int(round(tap)): high for tap, high, _ in highs}
    if set(times) != {1, measure.TAPS}:
        raise MeasureError(f"the high times of taps 1 and {measure.TAPS} are needed, not of taps {sorted(times)}")
    if not all(0 < high < period for high in times.values()):
        raise MeasureError(f"a tap's high time lies outside one period: {times}")
    return times[measure.TAPS] - times[1]


def bins(tap_delays, period=PERIOD):
    """Bin widths between consecutive taps of one wave, the last being the wrap from tap 32 to tap 1 of the next."""
    delays = np.asarray(tap_delays, float)
    if delays.size != measure.TAPS or np.any(np.diff(delays) <= 0):
        raise MeasureError("the taps' delays are not 32 rising in order")
    return np.append(np.diff(delays), period - (delays[-1] - delays[0]))


def dnl(widths, period=PERIOD):
    """The largest departure of a bin from T/32, in LSB, either way."""
    lsb = period / measure.TAPS
    return float(np.max(np.abs(np.asarray(widths) / lsb - 1)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.trim")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, help="a mismatch sample, for a hand run (signoff writes its own header)")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", point.vdd))
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"trim.{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.stage(folder, point, args.seed, ["dline"])
    register = (spice.ROOT / "circuit" / "hitreg.sp").read_text()
    (folder / "registers.spice").write_text(spice.register_networks(register))
    (folder / "trim.sp").write_text(deck(vdd))

    start = os.times()
    try:
        log = spice.run(folder / "trim.sp", folder)
        found = parse(log)
        code = kept_code(found["trial"], found["flushed"], vdd)
        if code != int(round(found["mid"][0][0])):
            raise MeasureError(f"the deck kept code {found['mid'][0][0]:g}, the search rule gives {code}")
        print(f"code = {code}")
        print(f"delay_mid_periods = {found['mid'][0][1] / PERIOD:.4g}")
        _, delay, control = found["lock"][-1]
        print(f"lock_control_v = {control:.4g}")
        print(f"lock_delay_error_ps = {(delay - PERIOD) * 1e12:.4g}")
        widths = bins([after for _, after, _ in found["tap"]])
        for index, width in enumerate(widths, 1):
            print(f"bin{index}_ps = {width * 1e12:.4g}")
        print(f"line_dnl_lsb = {dnl(widths):.4g}")
        print(f"duty_growth_ps = {duty_growth(found['high']) * 1e12:.4g}")
        charges = {int(round(code_run)): (cycle, rest) for code_run, cycle, rest in found["charge"]}
        if sorted(charges) != sorted({0, code}):
            raise MeasureError(f"the charge runs were at codes {sorted(charges)}, not 0 and {code}")
        print(f"switched_cap_code0_ff = {switched_capacitance(*charges[0], vdd) * 1e15:.4g}")
        print(f"switched_cap_kept_ff = {switched_capacitance(*charges[code], vdd) * 1e15:.4g}")
        print(f"line_rest_current_ua = {-charges[code][1] * 1e6:.4g}")
        status = 0
    except (spice.SpiceError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {spice.children_cpu(start) / 60:.3g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
