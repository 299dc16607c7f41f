"""The hit register's input offset: python3 -m lector.offset [--corner tt] [--seed N] [--slew 3] [--folder DIR]

One register is clocked every 4 ns while a slow differential ramp on its tap and vref passes the flip point: a
coarse pass over +-250 mV in 10 mV steps, a pass in 1 mV steps, then 0.2 mV steps up and down through the bracket
of the second. The offset is the tap's excess over vref at which the decision flips, the mean of the two
directions, and the tap slew at vref turns it into time. All passes run in one ngspice session, so a mismatch sample
keeps its draw throughout.

Under signoff the corner, header and cells come from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import spice
from .measure import MeasureError

DECK = spice.ROOT / "benches" / "hitreg_offset.sp"
LSB = 10e-9 / 32
RESOLUTION = 0.5e-3
DITHER = 1e-3
PASSES = (1, 2, 3, 4)
RESULT = re.compile(r"^decision\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse(log):
    """The decisions of each pass as (input, q level) in clock order, from the deck's echo lines."""
    found = {}
    for line in log.split("\n"):
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            numbers = [float(word) for word in match.groups()]
        except ValueError as error:
            raise MeasureError(f"unreadable decision line: {line.strip()}") from error
        passage, index = int(round(numbers[0])), int(round(numbers[1]))
        samples = found.setdefault(passage, [])
        if index != len(samples):
            raise MeasureError(f"pass {passage} gave edge {index} after {len(samples)} edges")
        samples.append((numbers[2], numbers[3]))
    if sorted(found) != list(PASSES):
        raise MeasureError(f"the offset deck gave passes {sorted(found)}, not {list(PASSES)}")
    for passage, samples in found.items():
        if len(samples) < 3:
            raise MeasureError(f"pass {passage} gave {len(samples)} decisions")
    return found


def decisions(samples, vdd):
    """q levels as 0 or 1. A level between 20% and 80% of the supply is an unresolved decision and fails."""
    result = []
    for value, level in samples:
        if level > 0.8 * vdd:
            result.append(1)
        elif level < 0.2 * vdd:
            result.append(0)
        else:
            raise MeasureError(f"q was at {level:.3g} V after the decision at {value * 1e3:.4g} mV")
    return result


def flip(samples, vdd, rising=True):
    """The input at which the decision flips, its input step and the width of the band in which the decisions mix.

    The input must move one way, and the decision must start low while the input rises (rising) or high while it
    falls, and change. A register whose last decision nudges the next mixes its decisions near the flip, so the flip
    is where the count of decisions of the starting value ends (midway between the two clock edges around a single
    change), and the band, from the first decision of the new value to the last of the old, must be at most DITHER."""
    values = [value for value, _ in samples]
    steps = [after - before for before, after in zip(values, values[1:])]
    if not steps or (any(step <= 0 for step in steps) and any(step >= 0 for step in steps)):
        raise MeasureError("the input does not move one way")
    if (steps[0] > 0) != rising:
        raise MeasureError("the input moves against the direction asked for")
    bits = decisions(samples, vdd)
    old = 0 if rising else 1
    if bits[0] != old:
        raise MeasureError("the decision starts at the value it should change to")
    if old not in bits or 1 - old not in bits:
        raise MeasureError(f"the decision stays {bits[0]} from {values[0] * 1e3:.4g} to {values[-1] * 1e3:.4g} mV")
    first_new = bits.index(1 - old)
    last_old = len(bits) - 1 - bits[::-1].index(old)
    band = abs(values[last_old] - values[first_new]) if last_old > first_new else 0.0
    if band > DITHER:
        changes = sum(1 for index in range(1, len(bits)) if bits[index] != bits[index - 1])
        raise MeasureError(f"the decision changes {changes} times over {band * 1e3:.3g} mV")
    step = (values[-1] - values[0]) / (len(values) - 1)
    return values[0] + step * (bits.count(old) - 0.5), abs(step), band


def offset(found, vdd, resolution=RESOLUTION):
    """The flip points of the rising and falling fine passes, each found to resolution or better, and the wider of
    their bands. Each coarser pass must flip too, within the span of the pass after it."""
    coarse, *_ = flip(found[1], vdd, rising=True)
    medium, *_ = flip(found[2], vdd, rising=True)
    up, up_step, up_band = flip(found[3], vdd, rising=True)
    down, down_step, down_band = flip(found[4], vdd, rising=False)
    if max(up_step, down_step) > resolution:
        raise MeasureError(f"the fine passes step by {max(up_step, down_step) * 1e3:.3g} mV, over {resolution * 1e3:.3g} mV")
    for name, point, after in (("coarse", coarse, found[2]), ("second", medium, found[3])):
        if not min(after[0][0], after[-1][0]) < point < max(after[0][0], after[-1][0]):
            raise MeasureError(f"the {name} pass flips at {point * 1e3:.4g} mV, outside the pass after it")
    return up, down, max(up_band, down_band)


def figures(up, down, slew):
    """Offset in mV, ps and LSB (slew in mV/ps), and the gap between the rising and falling flip points in mV."""
    if slew <= 0:
        raise MeasureError(f"a tap slew of {slew:g} mV/ps")
    offset_mv = (up + down) / 2 * 1e3
    offset_ps = offset_mv / slew
    return {"offset_mv": offset_mv, "offset_ps": offset_ps, "offset_lsb": offset_ps * 1e-12 / LSB,
            "hysteresis_mv": (up - down) * 1e3}


def deck(vdd):
    text = DECK.read_text()
    return text.replace("$SUPPLY", f"{vdd:g}").replace("$HALF", f"{vdd / 2:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.offset")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, help="a mismatch sample, for a hand run (signoff writes its own header)")
    parser.add_argument("--slew", type=float, default=3.0, help="tap slew at vref in mV/ps")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", point.vdd))
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"offset.{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.stage(folder, point, args.seed, ["hitreg"])
    (folder / "offset.sp").write_text(deck(vdd))

    start = os.times()
    try:
        log = spice.run(folder / "offset.sp", folder)
        up, down, band = offset(parse(log), vdd)
        print(f"slew_mv_per_ps = {args.slew:.4g}")
        for name, value in figures(up, down, args.slew).items():
            print(f"{name} = {value:.4g}")
        print(f"dither_mv = {band * 1e3:.4g}")
        status = 0
    except (spice.SpiceError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {spice.children_cpu(start):.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
