"""Hand run of one plain bench deck at one corner: python3 -m lector.run DECK [--corner tt] [--seed N] [--folder DIR]

A deck that includes header.spice and cells.spice gets both written beside it (the project's schematics of the
leaves it names with --cells); any other deck gets the header put in after its title line."""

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
    parser.add_argument("--seed", type=int, help="a mismatch sample")
    parser.add_argument("--cells", default="", help="leaf cells for cells.spice, separated by commas")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"{Path(args.deck).stem}.{point.name}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    text = Path(args.deck).read_text()
    if ".include cells.spice" in text:
        spice.stage(folder, point, args.seed, [leaf for leaf in args.cells.split(",") if leaf])
        deck.write_text(text.replace("$ROOT", str(spice.ROOT)))
    else:
        deck.write_text(assemble(args.deck, point, args.seed))
    start = os.times()
    try:
        text = spice.run(deck, folder)
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in text.split("\n"):
        if "=" in line and not line.startswith(("Warning", "Note")):
            print(line)
    print(f"cpu_s = {spice.children_cpu(start):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
