"""Hand run of one plain bench deck at one corner: python3 -m lector.run DECK [--corner tt] [--folder DIR]."""

import argparse
import os
import sys
from pathlib import Path

from . import spice


def assemble(deck, point, seed=None):
    lines = Path(deck).read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(spice.ROOT))
    return f"{lines[0]}\n{spice.header(point, seed)}{body}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.run")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"{Path(args.deck).stem}.{point.name}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(assemble(args.deck, point))
    start = os.times()
    try:
        text = spice.run(deck, folder)
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in text.split("\n"):
        if "=" in line and not line.startswith(("Warning", "Note")):
            print(line)
    end = os.times()
    print(f"cpu_s = {end.children_user + end.children_system - start.children_user - start.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
