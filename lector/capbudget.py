"""The line's capacitance budget: python3 -m lector.capbudget --line NETLIST [--corner slow_cold] [--control V]

The trim bench's charge run at code 0 is repeated with one part of the load left out at a time: the registers'
input networks on the taps, the taps' wires to the banks, the drawn wiring (the extracted netlist's capacitors) and
the bank (its switches and capacitors). Each part's share is the switched capacitance a cell that the line loses
without it, and the cell's own devices with their crowbar charge are the rest of the total.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import spice, trim
from .measure import MeasureError

PARTS = ("registers", "tap_wires", "drawn_wiring", "bank")
BANK_NODE = re.compile(r"^xcell\d+_t?load\d$")


def drawn_wiring_removed(text):
    """The netlist without its wiring capacitors (the C elements that extraction adds)."""
    kept = [line for line in text.split("\n") if not line[:1] in ("C", "c")]
    if len(kept) == len(text.split("\n")):
        raise MeasureError("the netlist holds no wiring capacitor; it is not an extracted line")
    return "\n".join(kept)


def bank_removed(text):
    """The netlist without the devices on the bank's load nodes: its switches and capacitors."""
    kept, dropped = [], 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][:1] in ("X", "x") and any(BANK_NODE.match(word) for word in words[1:5]):
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise MeasureError("the netlist has no device on a bank load node")
    return "\n".join(kept)


def deck(vdd, control, registers=True, wires=True):
    lines = trim.circuit(vdd, "Lector capacitance budget: the line at code 0 and a fixed control", registers, wires)
    lines += [".control", f"let period = {trim.PERIOD}", "let code = 0", f"alter vcontrol dc = {control}",
              *trim.charge_run(vdd), ".endc", ".end", ""]
    return "\n".join(lines)


def charge(log):
    """(cycle, rest) from the deck's one charge line."""
    found = trim.parse_charges(log)
    if len(found) != 1:
        raise MeasureError(f"the deck gave {len(found)} charge lines, not 1")
    return found[0][1], found[0][2]


def shares(totals):
    """Each part's share of the whole, and the rest, from the switched capacitance with everything (whole) and
    with each part left out."""
    missing = {"whole", *PARTS} - set(totals)
    if missing:
        raise MeasureError(f"no run without {', '.join(sorted(missing))}")
    found = {part: totals["whole"] - totals[part] for part in PARTS}
    found["cell_devices"] = totals["whole"] - sum(found.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.capbudget")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--control", type=float, required=True, help="vctrl, in V (the trim bench's lock_control_v)")
    parser.add_argument("--line", required=True, help="the extracted line's netlist (signoff extract)")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    start = os.times()
    try:
        point = spice.corner(args.corner)
        vdd = point.vdd
        line = Path(args.line).read_text()
        register = (spice.ROOT / "circuit" / "hitreg.sp").read_text()
        folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"capbudget.{args.corner}").resolve()
        variants = {"whole": (line, True, True), "registers": (line, False, True), "tap_wires": (line, True, False),
                    "drawn_wiring": (drawn_wiring_removed(line), True, True), "bank": (bank_removed(line), True, True)}
        header, networks = spice.header(point), spice.register_networks(register)
        totals = {}
        for name, (netlist, registers, wires) in variants.items():
            where = folder / name
            where.mkdir(parents=True, exist_ok=True)
            (where / "header.spice").write_text(header)
            (where / "cells.spice").write_text(netlist + f"\n.include {spice.pdk_root() / spice.KIT_CELLS}\n")
            (where / "registers.spice").write_text(networks)
            (where / "budget.sp").write_text(deck(vdd, args.control, registers, wires))
            totals[name] = trim.switched_capacitance(*charge(spice.run(where / "budget.sp", where)), vdd)
        print(f"switched_cap_code0_ff = {totals['whole'] * 1e15:.4g}")
        for part, value in shares(totals).items():
            print(f"{part}_ff = {value * 1e15:.4g}")
        status = 0
    except (spice.SpiceError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {spice.children_cpu(start) / 60:.3g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
