"""Runs outside CI at the crossings of the specification's ranges: python3 -m lector.crossings [--jobs 2] [--line F]

Each crossing runs the trim bench of the line, the precharge bench, every block bench and the lock deck of the tdc
bench, each in a folder of its own under build/runs/crossings. The figures that a row of the specification or of the
project bounds are judged against it; every other figure is printed as it came.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

# the blocks besides the line that the staged benches include
LEAVES = ["refin", "pfd", "chargepump", "hitdrv", "hitreg"]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)")

# figures held to a row, by the bench that prints them
BOUNDS = {
    "trim": {"delay_mid_periods": (0.75, 1.25), "duty_growth_ps": (-150, 150)},
    "lock": {"flag_time_ns": (None, 1000), "phase_error_ps": (None, 78), "delay_mid_periods": (0.75, 1.25),
             "vctrl_v": (0.35, 0.75), "kick_ratio": (0.0, 0.9)},
    "precharge": {"precharge_residual_mv": (-5, 5)},
}


def jobs(name, folder):
    """(label, command) of every run at one crossing."""
    runs = [("trim", ["python3", "-m", "lector.trim", "--corner", name, "--folder", str(folder / "trim")]),
            ("lock", ["python3", "-m", "lector.tdc", "--lock-only", "--corner", name, "--folder", str(folder / "tdc")]),
            ("precharge", ["python3", "-m", "lector.run", "benches/precharge.sp", "--cells", "chargepump,dline",
                           "--corner", name, "--folder", str(folder / "precharge")])]
    for deck in sorted((spice.ROOT / "benches" / "blocks").glob("*.sp")):
        runs.append((deck.stem, ["python3", "-m", "lector.run", str(deck.relative_to(spice.ROOT)), "--corner", name,
                                 "--folder", str(folder / deck.stem)]))
    return runs


def judge(label, text):
    """Lines of the figures a run printed, each marked against its bound where one applies, and the count of misses."""
    lines, misses = [], 0
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        mark = ""
        if name in BOUNDS.get(label, {}):
            low, high = BOUNDS[label][name]
            try:
                number = float(value)
                inside = (low is None or number >= low) and (high is None or number <= high)
            except ValueError:
                inside = False
            mark = "  ok" if inside else "  MISSED"
            misses += not inside
        lines.append(f"  {line.strip()}{mark}")
    return lines, misses


def staged_environment(line, base):
    """The environment of the runs: with an extracted line, SIGNOFF_NETLIST names a netlist in base that holds it,
    the other blocks' schematics and the kit's cells, so that the staged benches simulate it."""
    environment = dict(os.environ)
    if line:
        line = Path(line).resolve()
        if not line.is_file():
            raise FileNotFoundError(f"there is no extracted line {line}")
        # the kit's cells come last, as signoff's netlist gives the tdc bench its buffers
        cells = [line] + [spice.ROOT / "circuit" / f"{leaf}.sp" for leaf in LEAVES] + [spice.pdk_root() / spice.KIT_CELLS]
        base.mkdir(parents=True, exist_ok=True)
        netlist = base / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in cells))
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return environment


def execute_all(work, environment, jobs):
    """(key, label, exit status, output) of every (key, label, command) in work, jobs at a time, in work's order."""
    def execute(item):
        key, label, command = item
        done = subprocess.run(command, cwd=spice.ROOT, env=environment, capture_output=True, text=True, check=False)
        return key, label, done.returncode, done.stdout + done.stderr

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        yield from pool.map(execute, work)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", default=list(spice.CROSSINGS))
    parser.add_argument("--line", help="the extracted line (signoff extract signoff/dline.toml dline), which the "
                                       "staged benches then simulate in place of the line's schematic")
    args = parser.parse_args(argv)
    base = spice.ROOT / "build" / "runs" / "crossings"
    try:
        environment = staged_environment(args.line, base)
    except FileNotFoundError as error:
        parser.error(str(error))
    work = [(name, label, command) for name in args.only for label, command in jobs(name, base / name)]

    report, failures = [], 0
    for name, label, status, text in execute_all(work, environment, args.jobs):
        lines, misses = judge(label, text)
        errors = [line.strip() for line in text.split("\n") if line.startswith("error") or line.startswith("note:")]
        failures += misses + (status != 0)
        report.append(f"{name} {label}: exit {status}, {misses} missed")
        report += lines + [f"  {line}" for line in errors]
    summary = "\n".join(report) + "\n"
    base.mkdir(parents=True, exist_ok=True)
    (base / "summary.txt").write_text(summary)
    print(summary)
    print(f"crossings: {failures} runs failed or figures missed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
