"""An area estimate of the blocks that are not drawn: python3 -m lector.area [--drawn UM2]

Each device's footprint is taken from its size the way the kit's PCells grow (a MOS finger is w/ng tall and
l + 0.38 um wide in a 0.6 um frame, a cap_cmim plate grows by 1 um, an rppd body by its head and tail), summed over
the instances of a subcircuit, and scaled by the ratio of the drawn line's area to its own footprint sum, which
carries the wiring, wells, taps and spacing of a real drawing. The kit's standard cells and wire loads count as
nothing, so the estimate reads low for the blocks rich in them.
"""

import argparse
import re
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuit"
SIZE = re.compile(r"\b(w|l|ng)=([0-9.]+)(u?)\b")
IGNORED = ("cparasitic",)


def footprint(model, parameters):
    """Area in um2 of one kit device from its model name and w, l, ng (um)."""
    w, l, fingers = parameters.get("w"), parameters.get("l"), parameters.get("ng", 1)
    if w is None or l is None or w <= 0 or l <= 0 or fingers < 1:
        raise MeasureError(f"a {model} without a usable w, l and ng: {parameters}")
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return (w / fingers + 0.6) * (fingers * (l + 0.38) + 0.6)
    if model == "cap_cmim":
        return (w + 1.0) * (l + 1.0)
    if model == "rppd":
        return (w + 0.8) * (l + 1.0)
    raise MeasureError(f"no footprint for the device model {model}")


def parse(text):
    """{subcircuit: [(kind, name, parameters)]} of a netlist, where kind is 'device' or 'instance'."""
    found, current = {}, None
    for raw in text.split("\n"):
        line = re.split(r"\s[;$]\s?", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise MeasureError(f"an instance without a model: {line}")
            model = plain[-1]
            parameters = {}
            for key, value, unit in SIZE.findall(line):
                if (key == "ng") == bool(unit):
                    raise MeasureError(f"{key}={value}{unit} is not in um (w, l) or a count (ng): {line}")
                parameters[key] = int(value) if key == "ng" else float(value)
            kind = "device" if model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd") else "instance"
            found[current].append((kind, model, parameters))
    return found


def total(circuits, name, depth=0):
    """Summed device footprint of subcircuit name and everything it instantiates, in um2. Cells that are not among
    circuits (the kit's standard cells) and wire loads count as nothing."""
    if depth > 20:
        raise MeasureError(f"the hierarchy under {name} does not end")
    area = 0.0
    for kind, model, parameters in circuits[name]:
        if kind == "device":
            area += footprint(model, parameters)
        elif model in circuits:
            area += total(circuits, model, depth + 1)
        elif model in IGNORED or model.startswith("sg13g2_"):
            continue
        else:
            raise MeasureError(f"{name} instantiates {model}, which no netlist defines")
    return area


def estimate(circuits, drawn, blocks):
    """Estimated area of each of blocks, scaled by the drawn line's area over its own footprint sum."""
    scale = drawn / total(circuits, "dline")
    return scale, {block: scale * total(circuits, block) for block in blocks}


def load():
    text = "\n".join(path.read_text() for path in sorted(CIRCUITS.glob("*.sp")))
    return parse(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.area")
    parser.add_argument("--drawn", type=float, required=True, help="the drawn line's area in um2 (dline.area_um2)")
    args = parser.parse_args(argv)
    try:
        circuits = load()
        blocks = ["refin", "pfd", "chargepump", "hitdrv", "hitreg"]
        scale, areas = estimate(circuits, args.drawn, blocks)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"scale from the drawn line: {scale:.2f}")
    rest = 0.0
    for block in blocks:
        count = 64 if block == "hitreg" else 1
        rest += count * areas[block]
        print(f"{block}: {areas[block]:.0f} um2" + (f" each, {count * areas[block]:.0f} um2 for {count}" if count > 1 else ""))
    print(f"blocks not drawn, estimate: {rest:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
