"""Running ngspice on the kit's models at one of the specification's corners."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lector.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# a log line of any of these voids the run
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|could not find a valid modelname", re.M)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(**{key: entry[key] for key in Corner.__dataclass_fields__ if key in entry})
            for entry in table["corner"]}


# the specification's ranges crossed where its three corners do not go, for runs outside CI
CROSSINGS = {
    "slow_cold_high": Corner("slow_cold_high", "ss", 1.32, -10, "wcs", "wcs", "wcs"),
    "slow_hot": Corner("slow_hot", "ss", 1.08, 85, "wcs", "wcs", "wcs"),
    "fast_hot_low": Corner("fast_hot_low", "ff", 1.08, 85, "bcs", "bcs", "bcs"),
    "fast_wcs": Corner("fast_wcs", "ff", 1.32, 85, "wcs", "wcs", "wcs"),
    "slow_bcs": Corner("slow_bcs", "ss", 1.08, -10, "bcs", "bcs", "bcs"),
    # at the mid tap the fast end of the line's range is cold, where the high supply meets the fast devices
    "fast_cold_high": Corner("fast_cold_high", "ff", 1.32, -10, "bcs", "bcs", "bcs"),
}


def corner(name):
    known = corners() | CROSSINGS
    if name not in known:
        raise SpiceError(f"no corner {name!r}: the corners are {', '.join(known)}")
    return known[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SpiceError("PDK_ROOT does not hold ihp-sg13g2's ngspice models")
    return Path(root)


def header(point, seed=None):
    """Model cards, temperature and supply for a hand run, as signoff writes them for its own."""
    folder = pdk_root() / MODELS
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{point.process}{end}", "MOShv": f"mos_{point.process}{end}", "RES": f"res_{point.res}{end}",
                "CAP": f"cap_{point.cap}{end}", "HBT": f"hbt_{point.hbt}{end}",
                "DIO": f"dio_{point.process if point.process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {point.temp}", f".param vdd={point.vdd}"]
    return "\n".join(lines) + "\n"


KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def stage(folder, point, seed=None, leaves=()):
    """Write header.spice and cells.spice into folder for a deck that includes them: signoff's own header and
    netlist where SIGNOFF_HEADER and SIGNOFF_NETLIST name them, else the kit's models at point (a mismatch sample
    when seed is given) and the project's schematics of leaves. The kit's standard cells come last in both cases."""
    models, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    Path(folder, "header.spice").write_text(Path(models).read_text() if models else header(point, seed))
    if netlist:
        cells = Path(netlist).read_text()
    else:
        cells = "".join(f".include {ROOT / 'circuit' / (leaf + '.sp')}\n" for leaf in leaves)
    Path(folder, "cells.spice").write_text(cells + f".include {pdk_root() / KIT_CELLS}\n")


def children_cpu(since):
    """User plus system CPU seconds of the child processes reaped since the os.times() reading since."""
    now = os.times()
    return now.children_user + now.children_system - since.children_user - since.children_system


def spiceinit(folder):
    root = pdk_root()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((root / OSDI).glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder):
    """Run a deck file in its folder. Returns the log text; raises on any ngspice error.

    No wall-clock limit is set here: under signoff the bench's minutes is the one time-out, and a deck bounds its own
    length by simulated time."""
    deck, folder = Path(deck), Path(folder)
    spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=environment, check=False)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if bad:
        raise SpiceError(f"{deck.name}: " + "; ".join(bad[:3]))
    if done.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with status {done.returncode}")
    return text


def expand(text, folder=".", depth=0):
    """Netlist text with its .include lines replaced by the files they name, as far as they nest. A relative path is
    taken from folder, the including file's own folder."""
    if depth > 8:
        raise SpiceError("the netlist's .include lines nest more than 8 deep")
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(folder, words[1].strip("\"'"))
            if not path.is_file():
                raise SpiceError(f"the netlist includes {path}, which is missing")
            lines.append(expand(path.read_text(errors="replace"), path.parent, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


# nodes of a hit register while its clock is low: precharged high, or held low by the clock
IDLE_LEVELS = {"clk": "vss", "late": "vss", "late_b": "vdd", "prein": "vdd", "preref": "vdd", "outin": "vdd",
               "outref": "vdd"}

# The pair's tail and the node below it float while the clock is low, so the idle network keeps them as its own
# nodes, with every device on them, instead of tying them to a rail.
IDLE_INNER = ("tail", "foot")

# The same nodes once a decision has settled with the clock high. The preamplifier's nodes then hold a level a
# little below vdd, which is taken as vdd.
HELD_LEVELS = {"clk": "vdd", "late": "vdd", "late_b": "vss", "prein": "vdd", "preref": "vdd"}
HELD_INNER = ("tail", "foot")


def register_devices(text):
    """The device lines of the hitreg subcircuit in text, comments stripped, after its ports and devices are checked."""
    lines = [line.split(";")[0].split("$")[0].strip() for line in text.split("\n")]
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt hitreg ")]
    if len(heads) != 1:
        raise SpiceError("no single .subckt hitreg in the register's netlist")
    ports = lines[heads[0]].split()[2:]
    if ports != ["vdd", "vss", "clk", "in", "vref", "q"]:
        raise SpiceError(f"hitreg's ports are {' '.join(ports)}, not vdd vss clk in vref q")
    devices = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) < 6 or not words[5].startswith("sg13_lv_"):
            raise SpiceError(f"hitreg holds a line that is not a kit MOS device: {line}")
        devices.append(line)
    return devices


def register_idle_network(text, name="register_idle", levels=None, inner=None):
    """A subcircuit `name` (ports tap vref vdd vss) holding the devices of the hitreg subcircuit in text that touch its
    input or one of its inner nodes, which it keeps as its own nodes, with every other node at its level in levels
    (those while the register's clock is low by default). It loads a tap as an idle register does, at a small share
    of the register's devices."""
    levels = IDLE_LEVELS if levels is None else levels
    inner = IDLE_INNER if inner is None else inner
    kept = []
    for line in register_devices(text):
        words = line.split()
        nodes = words[1:5]
        if not ({"in"} | set(inner)) & set(nodes[:3]):
            continue
        mapped = []
        for node in nodes:
            if node in ("in", "vref", "vdd", "vss") or node in inner:
                mapped.append({"in": "tap"}.get(node, node))
            elif node in levels:
                mapped.append(levels[node])
            else:
                raise SpiceError(f"hitreg's node {node} has no known level in the register's idle state")
        kept.append(" ".join([words[0]] + mapped + words[5:]))
    if not any(" tap " in f" {line} " for line in kept):
        raise SpiceError("no device of hitreg has its gate on the input")
    return "\n".join([f".subckt {name} tap vref vdd vss"] + kept + [f".ends {name}"]) + "\n"


def register_networks(text):
    """The idle input networks of both banks: the leading bank waits with its clock low, the trailing bank, clocked
    by the inverted hit, with its clock high and its last decision held."""
    return register_idle_network(text) + register_idle_network(text, "register_held", HELD_LEVELS, HELD_INNER)
