"""Mismatch runs at tt, outside CI: python3 -m lector.mismatch [--seeds 1-8] [--jobs 4] [--line F]

Each seed runs the trim bench of the line (per-tap delays at the locked control), the precharge bench (the mid tap
against vctrl) and the register's offset bench, each in a folder of its own under build/runs/mismatch. The figures
that the model takes are summed up over the seeds as mean, sigma and the worst sample.
"""

import argparse
import math
import sys

from . import spice
from .crossings import FIGURE, execute_all, staged_environment

# figures summed up over the seeds, by bench
SUMMED = {
    "trim": ["line_dnl_lsb", "lock_control_v", "delay_mid_periods"],
    "precharge": ["precharge_residual_mv", "mid_offset_mv", "pump_mismatch_pct"],
    "offset": ["offset_mv", "offset_ps", "offset_lsb"],
}


class SpreadError(ValueError):
    pass


def spread(values):
    """(mean, sigma, worst) of the samples, sigma with n - 1, worst the sample furthest from zero with its sign."""
    numbers = [float(value) for value in values]
    if len(numbers) < 2 or not all(math.isfinite(number) for number in numbers):
        raise SpreadError(f"a spread needs two or more finite samples, not {values!r}")
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    worst = max(numbers, key=abs)
    return mean, sigma, worst


def figures(text):
    """name: value of every figure line a run printed; a figure printed twice or unreadable is an error."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise SpreadError(f"figure {name} was printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise SpreadError(f"figure {name} is not a number: {value}") from error
    return found


def jobs(seed, folder):
    """(label, command) of every run of one seed."""
    return [
        ("trim", ["python3", "-m", "lector.trim", "--corner", "tt", "--seed", str(seed), "--folder", str(folder / "trim")]),
        ("precharge", ["python3", "-m", "lector.run", "benches/precharge.sp", "--cells", "chargepump,dline",
                       "--corner", "tt", "--seed", str(seed), "--folder", str(folder / "precharge")]),
        ("offset", ["python3", "-m", "lector.offset", "--corner", "tt", "--seed", str(seed),
                    "--folder", str(folder / "offset")]),
    ]


def seeds(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lector.mismatch")
    parser.add_argument("--seeds", default="1-8")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--line", help="the extracted line, simulated in place of the line's schematic")
    args = parser.parse_args(argv)
    base = spice.ROOT / "build" / "runs" / "mismatch"
    base.mkdir(parents=True, exist_ok=True)
    try:
        environment = staged_environment(args.line, base)
    except FileNotFoundError as error:
        parser.error(str(error))
    work = [(seed, label, command) for seed in seeds(args.seeds) for label, command in jobs(seed, base / f"seed{seed}")]

    report, samples, failures = [], {}, 0
    for seed, label, status, text in execute_all(work, environment, args.jobs):
        report.append(f"seed {seed} {label}: exit {status}")
        try:
            found = figures(text)
        except SpreadError as error:
            found, status = {}, status or 1
            report.append(f"  error: {error}")
        failures += status != 0
        for name in SUMMED[label]:
            if name in found:
                samples.setdefault(name, []).append(found[name])
                report.append(f"  {name} = {found[name]:g}")
            else:
                failures += 1
                report.append(f"  {name} missing")
        report += [f"  {line.strip()}" for line in text.split("\n") if line.startswith("error")]
    report.append("over the seeds: mean, sigma, worst")
    for name, values in samples.items():
        try:
            mean, sigma, worst = spread(values)
            report.append(f"  {name}: {mean:.4g}, {sigma:.4g}, {worst:.4g} ({len(values)} samples)")
        except SpreadError as error:
            failures += 1
            report.append(f"  {name}: {error}")
    summary = "\n".join(report) + "\n"
    (base / "summary.txt").write_text(summary)
    print(summary)
    print(f"mismatch: {failures} runs failed or figures missing")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
