"""Write the datasheet's linearity plots: python3 tools/datasheet_plots.py RUN_FOLDER...

Each RUN_FOLDER is one run of the model bench (under signoff, spec/model/tt_sample_N in the run's out folder), whose
density/density.txt holds the code-density histograms of both banks. The plots go to doc/bin_widths.png and
doc/inl.png, which this script generated and which are committed with it.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lector import linearity, model  # noqa: E402
from lector.measure import TAPS, MeasureError  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"


def samples(folders):
    """{label: {bank: counts}} of each run folder, labelled by its folder name."""
    found = {}
    for folder in folders:
        path = Path(folder) / "density" / "density.txt"
        try:
            found[Path(folder).name] = model.parse_density(path.read_text())["counts"]
        except OSError as error:
            raise MeasureError(f"no code-density output in {folder}: {error}") from error
    if not found:
        raise MeasureError("no run folders given")
    return found


def plot(found, values, label, title, path):
    """One panel for each bank, with a curve of values(bin widths) for every sample."""
    codes = np.arange(TAPS)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    for sample, banks in found.items():
        for axis, (bank, counts) in zip(axes, banks.items()):
            axis.plot(codes, values(linearity.widths(counts)), marker=".", linewidth=0.8, label=sample)
            axis.set_title(f"{bank} bank", fontsize=9)
    for axis in axes:
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("code")
    axes[0].legend(fontsize=6, ncol=4)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=72)


def main(argv):
    try:
        found = samples(argv)
        plot(found, lambda widths: widths, "bin width (LSB)",
             "Bin widths of the model, 2^16 hits, each mismatch sample at tt", DOC / "bin_widths.png")
        plot(found, lambda widths: np.cumsum(widths - 1), "INL (LSB)",
             "INL of the model from code 0, no correction, each mismatch sample at tt", DOC / "inl.png")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print(f"wrote {DOC / 'bin_widths.png'} and {DOC / 'inl.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
