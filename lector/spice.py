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


def corner(name):
    known = corners()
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


def spiceinit(folder):
    root = pdk_root()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((root / OSDI).glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, minutes=60):
    """Run a deck file in its folder. Returns the log text; raises on any ngspice error or time-out."""
    deck, folder = Path(deck), Path(folder)
    spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / (deck.stem + ".log")
    try:
        with open(log, "w") as out:
            subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                           env=environment, timeout=minutes * 60, check=False)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck.name}: ngspice ran over {minutes} minutes") from error
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if bad:
        raise SpiceError(f"{deck.name}: " + "; ".join(bad[:3]))
    return text
