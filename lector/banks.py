"""The bank bench: python3 -m lector.banks [--corner tt] [--seed N] [--folder DIR]

Both banks as the top level wires them (its lector_banks: hitdrv and 64 registers, each drawing its own mismatch)
are clocked by six hit pulses while every tap is held 150 mV above or below vref. The first two come after 2 us of
idle of both banks and the rest at the shortest high and low times of a hit. The taps change pattern in each low
half of the hit, so every register decides both ways, and each snapshot pin is read just before its bank's next
evaluation, which also shows whether q held. A register that reads its tap wrong, or whose pin sits between the
rails, is a wrong decision.

Under signoff the corner, header and cells come from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import measure, spice
from .measure import MeasureError

TAPS = measure.TAPS
BANKS = ("leading", "trailing")
PINS = {"leading": "snap_r", "trailing": "snap_f"}
SWING = 0.15
EDGE = 150e-12
SHORT = 2e-9
LONG = 2e-6
PATTERN_EDGE = 100e-12
READ_LEAD = 50e-12
TAP_RESISTANCE = 5e3
TAP_LOAD = 26e-15
VREF_RESISTANCE = 2e3
LEAVES = ["hitdrv", "hitreg"]
RESULT = re.compile(r"^read\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def patterns():
    """For each hit, whether each tap lies above vref: alternating and its inverse after a long idle of both banks,
    then both again, all above and all below at the shortest high and low times of the hit."""
    alternating = [tap % 2 == 1 for tap in range(1, TAPS + 1)]
    inverse = [not above for above in alternating]
    return [alternating, inverse, alternating, inverse, [True] * TAPS, [False] * TAPS]


def phases(count):
    """The low time before each hit and its high time. The first two hits come after 2 us of idle of each bank,
    since an idle register's tail settles a threshold below its tap or vref and must be pulled down at the edge."""
    return [(LONG, LONG) if hit < 2 else (SHORT, SHORT) for hit in range(count)]


def schedule(count):
    """Rise and fall of each hit at the pin, the instant at which the taps take each pattern (midway through the
    low time before its hit) and the end of the run, the shortest low time after the last fall."""
    rises, falls, changes = [], [], []
    moment = 0.0
    for low, high in phases(count):
        changes.append(moment + low / 2 if rises else 0.0)
        moment += low
        rises.append(moment)
        moment += high
        falls.append(moment)
    return rises, falls, changes, falls[-1] + SHORT


def reads(count):
    """(bank, hit, instant): each bank's pins are read just before the edge that would make it decide again."""
    rises, falls, _, end = schedule(count)
    found = []
    for hit in range(count):
        found.append(("leading", hit, (rises[hit + 1] if hit + 1 < count else end) - READ_LEAD))
        found.append(("trailing", hit, (falls[hit + 1] if hit + 1 < count else end) - READ_LEAD))
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def tap_wave(tap, vdd, table, changes):
    half = vdd / 2
    points = []
    for index, (change, pattern) in enumerate(zip(changes, table)):
        level = half + (SWING if pattern[tap - 1] else -SWING)
        if index:
            points.append((change, points[-1][1]))
        points.append((change + (PATTERN_EDGE if index else 0.0), level))
    return points


def deck(vdd):
    table = patterns()
    count = len(table)
    rises, falls, changes, end = schedule(count)
    half = vdd / 2
    hit = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        hit += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    taps = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
    snaps = " ".join(f"{PINS[bank]}{k}" for bank in BANKS for k in range(TAPS))
    lines = [
        "Lector bank bench: both banks clocked through hitdrv, every tap 150 mV above or below vref",
        ".include header.spice",
        ".include cells.spice",
        ".include lector.spice",
        ".option method=gear",
        "",
        f"vsupply vdd 0 {vdd:g}",
        f"vhit_pin hit_src 0 {pwl(hit)}",
        "rhit_pin hit_src hit 50",
        "",
        "* vref behind about the replica's output resistance, on the line's decoupling",
        f"vvref vref_src 0 {half:g}",
        f"rvref vref_src vref {VREF_RESISTANCE:g}",
        "xvref1 vref 0 cap_cmim w=30u l=30u",
        "xvref2 vref 0 cap_cmim w=30u l=30u",
        "xvref3 vref 0 cap_cmim w=30u l=30u",
        "xvref_wire vref 0 cparasitic c=30f",
        "",
        "* each tap behind a cell's output resistance, with the cell's node and its run to the banks",
    ]
    for tap in range(1, TAPS + 1):
        lines += [f"vtap{tap} tap{tap}_src 0 {pwl(tap_wave(tap, vdd, table, changes))}",
                  f"rtap{tap} tap{tap}_src tap{tap} {TAP_RESISTANCE:g}",
                  f"xtap_node{tap} tap{tap} 0 cparasitic c={TAP_LOAD * 1e15:g}f",
                  f"xtap_wire{tap} tap{tap} 0 cparasitic c=5f"]
    lines += ["", f"xbanks vdd 0 hit hclk_r hclk_f {taps} vref {snaps} lector_banks", "",
              "* every snapshot pin drives a kit buffer over a wire",
              ".subckt snap_load pin vdd", "xbuffer out pin vdd 0 sg13g2_buf_1", "xwire pin 0 cparasitic c=10f", ".ends"]
    lines += [f"xload_{PINS[bank]}{k} {PINS[bank]}{k} vdd snap_load" for bank in BANKS for k in range(TAPS)]
    lines += ["", "* Through the idle times the step grows to 10 ns. The pin and tap edges are breakpoints, and the decisions",
              "* read the same as with a 10 ps step (the sampling instant of the register alone, tt).",
              ".control", f"save v(vref) v(hclk_r) v(hclk_f) {' '.join(f'v({pin})' for pin in snaps.split())}",
              f"tran 1n {end:.6e} 0 10n", "let level = 0"]
    for bank, hit_index, instant in reads(count):
        for tap in range(1, TAPS + 1):
            pin = f"{PINS[bank]}{tap - 1}"
            lines += [f"meas tran level find v({pin}) at={instant:.6e}", f"echo read {bank} {tap} {hit_index} $&level"]
    lines += [f"meas tran level max v(vref) from={rises[0]:.6e} to={end:.6e}", "echo vref high $&level",
              f"meas tran level min v(vref) from={rises[0]:.6e} to={end:.6e}", "echo vref low $&level",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, vdd):
    """{(bank, tap, hit): q level} from the deck's read lines; every bank, tap and hit must be read exactly once."""
    found = {}
    for line in log.split("\n"):
        match = RESULT.match(line.strip())
        if not match:
            continue
        bank, *rest = match.groups()
        try:
            tap, hit = int(rest[0]), int(rest[1])
            level = float(rest[2])
        except ValueError as error:
            raise MeasureError(f"unreadable read line: {line.strip()}") from error
        if bank not in BANKS or not 1 <= tap <= TAPS or (bank, tap, hit) in found:
            raise MeasureError(f"unknown or repeated read line: {line.strip()}")
        if not -0.2 * vdd < level < 1.2 * vdd:
            raise MeasureError(f"a pin at {level:g} V, outside the supply: {line.strip()}")
        found[(bank, tap, hit)] = level
    expected = {(bank, tap, hit) for bank in BANKS for tap in range(1, TAPS + 1) for hit in range(len(patterns()))}
    if set(found) != expected:
        raise MeasureError(f"the deck read {len(set(found) & expected)} of {len(expected)} pins")
    return found


def judge(levels, vdd):
    """Wrong decisions (a pin on the wrong side of half the supply, or between 20% and 80% of it) as a list of
    (bank, tap, hit), and the count of those between the rails."""
    table = patterns()
    wrong, unresolved = [], 0
    for (bank, tap, hit), level in sorted(levels.items()):
        if 0.2 * vdd < level < 0.8 * vdd:
            unresolved += 1
            wrong.append((bank, tap, hit))
        elif (level > vdd / 2) != table[hit][tap - 1]:
            wrong.append((bank, tap, hit))
    return wrong, unresolved


def vref_swing(log):
    """The highest and lowest vref over the hits, in V."""
    values = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "vref" and words[1] in ("high", "low"):
            try:
                values[words[1]] = float(words[2])
            except ValueError as error:
                raise MeasureError(f"unreadable vref line: {line.strip()}") from error
    if sorted(values) != ["high", "low"]:
        raise MeasureError("the deck did not report vref's range")
    return values["high"], values["low"]


def stage(folder, point, seed):
    spice.stage(folder, point, seed, LEAVES)
    (folder / "lector.spice").write_text((spice.ROOT / "circuit" / "lector.sp").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.banks")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, help="a mismatch sample, for a hand run (signoff writes its own header)")
    args = parser.parse_args(argv)
    start = os.times()
    try:
        point = spice.corner(args.corner)
        vdd = float(os.environ.get("SIGNOFF_VDD", point.vdd))
        name = f"banks.{args.corner}" + (f".seed{args.seed}" if args.seed else "")
        folder = Path(args.folder or spice.ROOT / "build" / "runs" / name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        stage(folder, point, args.seed)
        (folder / "banks.sp").write_text(deck(vdd))
        log = spice.run(folder / "banks.sp", folder)
        faults = measure.operating_point_faults(log)
        if faults:
            raise MeasureError("the bank deck's operating point was not found directly: " + "; ".join(faults[:3]))
        wrong, unresolved = judge(parse(log, vdd), vdd)
        high, low = vref_swing(log)
        for bank, tap, hit in wrong:
            print(f"note: the {bank} register of tap {tap} read hit {hit + 1} wrong", file=sys.stderr)
        print(f"wrong_decisions = {len(wrong)}")
        print(f"unresolved_decisions = {unresolved}")
        print(f"vref_kick_mv = {max(high - vdd / 2, vdd / 2 - low) * 1e3:.4g}")
        status = 0
    except (spice.SpiceError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {spice.children_cpu(start):.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
