"""The logic bench: python3 -m lector.logic [--folder DIR]

The self-checking bench runs the search RTL inside the real-number model, and the reset test runs the search alone,
both in Icarus. Under signoff the folder is SIGNOFF_DIR.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice
from .measure import MeasureError

TOOLS = ("iverilog", "vvp")
BENCHES = {
    "logic_tb": ["rtl/search.sv", "model/lector.sv", "benches/logic/logic_tb.sv"],
    "reset_tb": ["rtl/search.sv", "benches/logic/reset_tb.sv"],
}
FAILURE_PREFIX = "fail at "


def count(output, name):
    """N of the one line 'name N' in a bench's output, a whole number."""
    lines = [line.split() for line in output.split("\n") if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines of {name} in the bench's output, not one")
    fields = lines[0]
    if len(fields) != 2 or not fields[1].isdigit():
        raise MeasureError(f"unreadable line: {' '.join(fields)}")
    return int(fields[1])


def failures(output):
    """Failed checks of the logic bench. Each failure prints its own line, and the bench must have run checks."""
    found = count(output, "failures")
    listed = sum(line.startswith(FAILURE_PREFIX) for line in output.split("\n"))
    if listed != found:
        raise MeasureError(f"the bench counts {found} failures and lists {listed}")
    if count(output, "checks") == 0:
        raise MeasureError("the bench ran no checks")
    return found


def unknown_outputs(output):
    return count(output, "unknown_outputs")


def simulate(top, sources, folder):
    """Compile one bench with Icarus and run it in folder, returning what it printed."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program)]
                              + [str(spice.ROOT / source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"{top} does not compile:\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"{top} stopped with status {ran.returncode}:\n{(ran.stdout + ran.stderr).strip()[-2000:]}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.logic")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = os.times()
    status = 0
    for top, name, judge in (("logic_tb", "failures", failures), ("reset_tb", "unknown_outputs", unknown_outputs)):
        try:
            value = judge(simulate(top, BENCHES[top], folder))
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}", flush=True)
    print(f"cpu_seconds = {spice.children_cpu(start):.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
