"""An rms jitter estimate at tap 32 from .noise: python3 -m lector.jitter [--corner tt] [--vctrl V] [--code N]

ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate takes each inverter
of a cell at its switching threshold, where both starve devices and both core devices conduct. The output noise
density of that node, from .noise with the inverter's input held by a noiseless source, is integrated over the
node's own transition (a rectangular window as long as the stage delay, so a sinc-squared weight), and divided by
the node's slew at mid-rail from a transient of the same fixture. A tap 32 edge passes 32 inverters of each kind
and the noise of the stages is uncorrelated, so the variances add. Both starve devices conduct at the threshold
while one does during a real edge, so the estimate reads high.

The fixture is the schematic cell with the drawn line's wiring (8.6 fF on mid, 8.9 fF on the tap), each tap's two
register input networks, its 5 fF run to the banks and the next cell's input.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import spice
from .measure import MeasureError

PERIOD = 10e-9
STAGES = 32
MID_WIRE = 8.6e-15
TAP_WIRE = 8.9e-15
BANK_RUN = 5e-15
RESULT = re.compile(r"^(threshold|slew|delay)\s+(\S+)\s+(\S+)\s*$")


def fixture(vdd, vctrl, code):
    """The noise fixtures a and b and a transient chain c, all at the same control and bank code."""
    banks = [vdd if (code >> bit) & 1 else 0.0 for bit in range(3)]
    lines = [
        "Lector jitter estimate: one cell's two inverters at their threshold, and a short chain for slew and delay",
        ".include header.spice",
        ".include cells.spice",
        ".include registers.spice",
        "* the bank's load nodes behind off switches float, as in the trim bench",
        ".option method=gear rshunt=1e11",
        "",
        f"vsupply vdd 0 {vdd}",
        f"vcontrol vctrl 0 {vctrl}",
        *(f"vbank{bit} bank{bit} 0 {level}" for bit, level in enumerate(banks)),
        *(f"vbank{bit}b bank{bit}b 0 {vdd - level}" for bit, level in enumerate(banks)),
        "xbias vdd 0 vctrl vp vref dline_bias",
        "",
        "* a: the first inverter, its input held; b: the second inverter, mid held",
        f"vina ina 0 dc {vdd / 2} ac 1",
        "xa vdd 0 vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b ina outa dline_cell",
        f"vholdb xb.mid 0 dc {vdd / 2} ac 1",
        f"vinb inb 0 {vdd / 2}",
        "xb vdd 0 vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b inb outb dline_cell",
    ]
    for name in ("a", "b"):
        lines += loads(f"x{name}", f"out{name}", f"next{name}")
    lines += ["", "* c: four cells from an edge through 50 ohm",
              f"vstep step_src 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)", "rstep step_src in1 50"]
    for cell in range(1, 5):
        lines += [f"xc{cell} vdd 0 vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b in{cell} in{cell + 1} dline_cell"]
        lines += loads(f"xc{cell}", f"in{cell + 1}", None)
    lines += [f"xc5 vdd 0 vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b in5 end dline_cell", ""]
    half = vdd / 2
    lines += [
        ".control",
        "set xtrtol=7",
        f"dc vina {half - 0.2} {half + 0.2} 0.5m",
        f"meas dc ta when v(xa.mid)=v(ina)",
        "echo threshold a $&ta",
        "let level = ta",
        "alter vina dc = $&level",
        f"dc vholdb {half - 0.2} {half + 0.2} 0.5m",
        "meas dc tb when v(outb)=v(xb.mid)",
        "echo threshold b $&tb",
        "let level = tb",
        "alter vholdb dc = $&level",
        "op",
        "noise v(xa.mid) vina dec 40 1e3 1e13",
        "setplot previous",
        "wrdata noise_a.txt onoise_spectrum",
        "noise v(outb) vholdb dec 40 1e3 1e13",
        "setplot previous",
        "wrdata noise_b.txt onoise_spectrum",
        "tran 2p 10n 0 10p",
        "* ngspice's deriv measure fails here, so each slew is taken across 10% of the supply about mid-rail",
    ]
    band = 0.05 * vdd
    for name, node, first, second in (("a", "xc3.mid", "fall", "rise"), ("b", "in4", "rise", "fall")):
        for edge in (first, second):
            low, high = (half + band, half - band) if edge == "fall" else (half - band, half + band)
            lines += [f"meas tran early when v({node})={low} {edge}=1", f"meas tran late when v({node})={high} {edge}=1",
                      f"let result = {2 * band} / (late - early)", f"echo slew {name} $&result"]
    lines += [
        f"meas tran da trig v(in3) val={half} rise=1 targ v(xc3.mid) val={half} fall=1",
        f"meas tran db trig v(xc3.mid) val={half} fall=1 targ v(in4) val={half} rise=1",
        f"meas tran ea trig v(in3) val={half} fall=1 targ v(xc3.mid) val={half} rise=1",
        f"meas tran eb trig v(xc3.mid) val={half} rise=1 targ v(in4) val={half} fall=1",
        "echo delay a $&da",
        "echo delay a $&ea",
        "echo delay b $&db",
        "echo delay b $&eb",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loads(cell, tap, follower):
    """The drawn wiring on mid and the tap, the tap's two register inputs, its run to the banks and, for a noise
    fixture, the next cell's input."""
    lines = [f"cmid_{cell} {cell}.mid 0 {MID_WIRE}", f"ctap_{cell} {tap} 0 {TAP_WIRE}",
             f"xleading_{cell} {tap} vref vdd 0 register_idle", f"xtrailing_{cell} {tap} vref vdd 0 register_held",
             f"xrun_{cell} {tap} 0 cparasitic c={BANK_RUN}"]
    if follower:
        lines += [f"x{follower} vdd 0 vctrl vp bank0 bank1 bank2 bank0b bank1b bank2b {tap} {follower}_out dline_cell"]
    return lines


def parse(log):
    """Thresholds, slews and delays of the two inverters from the deck's echo lines."""
    found = {"threshold": {}, "slew": {}, "delay": {}}
    for line in log.split("\n"):
        match = RESULT.match(line.strip())
        if match:
            kind, name, value = match.groups()
            try:
                found[kind].setdefault(name, []).append(float(value))
            except ValueError as error:
                raise MeasureError(f"unreadable result line: {line.strip()}") from error
    for kind, count in (("threshold", 1), ("slew", 2), ("delay", 2)):
        for name in ("a", "b"):
            values = found[kind].get(name, [])
            if len(values) != count:
                raise MeasureError(f"the jitter deck gave {len(values)} {kind} lines for inverter {name}, not {count}")
    return found


def read_spectrum(path):
    """(frequency, output noise density in V/sqrt(Hz)) from wrdata's two columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"no noise spectrum in {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise MeasureError(f"the noise spectrum in {path} has {data.shape[0]} points")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError(f"the noise spectrum in {path} is not a density over rising frequencies")
    return frequency, density


def window_rms(frequency, density, window):
    """The rms of the noise seen through a rectangular average of length window: the density squared weighted by
    sinc squared of pi f window, integrated by the trapezoid rule."""
    if window <= 0:
        raise MeasureError(f"a window of {window:g} s")
    weighted = density ** 2 * np.sinc(frequency * window) ** 2
    return math.sqrt(float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))))


def stage_jitter(frequency, density, window, slew):
    """One inverter's edge jitter: its windowed noise over its slew at mid-rail."""
    if slew <= 0:
        raise MeasureError(f"a slew of {slew:g} V/s")
    return window_rms(frequency, density, window) / slew


def tap_jitter(first, second, stages=STAGES):
    """The rms jitter of a tap reached through stages cells, each with one inverter of either kind."""
    return math.sqrt(stages * (first ** 2 + second ** 2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.jitter")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vctrl", type=float, required=True, help="the locked control, from a tdc run")
    parser.add_argument("--code", type=int, required=True, help="the kept bank code, from the same run")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 7:
        raise SystemExit("the bank code is 0 to 7")
    point = spice.corner(args.corner)
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"jitter.{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.stage(folder, point, None, ["dline_cell", "dline_bias"])
    register = (spice.ROOT / "circuit" / "hitreg.sp").read_text()
    (folder / "registers.spice").write_text(spice.register_networks(register))
    (folder / "jitter.sp").write_text(fixture(point.vdd, args.vctrl, args.code))
    try:
        found = parse(spice.run(folder / "jitter.sp", folder))
        results = {}
        for name in ("a", "b"):
            frequency, density = read_spectrum(folder / f"noise_{name}.txt")
            slews = [abs(value) for value in found["slew"][name]]
            delays = found["delay"][name]
            if min(delays) <= 0 or max(delays) > PERIOD:
                raise MeasureError(f"inverter {name} has stage delays {delays}")
            edges = [stage_jitter(frequency, density, delay, slew) for delay, slew in zip(delays, slews)]
            results[name] = (math.sqrt(sum(edge ** 2 for edge in edges) / len(edges)), delays, slews,
                             found["threshold"][name][0])
    except (spice.SpiceError, MeasureError) as error:
        print(f"error: {error}")
        return 1
    for name, label in (("a", "first inverter (mid)"), ("b", "second inverter (tap)")):
        jitter, delays, slews, threshold = results[name]
        print(f"{label}: threshold {threshold:.4f} V, delays {delays[0] * 1e12:.1f}/{delays[1] * 1e12:.1f} ps, "
              f"slews {slews[0] * 1e-9:.2f}/{slews[1] * 1e-9:.2f} mV/ps, edge jitter {jitter * 1e15:.1f} fs rms")
    total = tap_jitter(results["a"][0], results["b"][0])
    print(f"tap 32 jitter estimate: {total * 1e15:.0f} fs rms ({args.corner}, vctrl {args.vctrl} V, code {args.code})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
