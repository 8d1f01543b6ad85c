"""Draws doc/plots/transfer.png and doc/plots/inl.png from the model bench's run folders.

Usage: python3 doc/plots/plot_model.py --run tt=build/records/model/spec/model/tt --run ss=... --run ff=...
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.regfold_model import worst  # noqa: E402
from model.spice_io import SimulationError, read_figures, read_table, run_command  # noqa: E402

HERE = Path(__file__).resolve().parent
RANGES = {"narrow": 16, "wide": 64}
INL_LIMIT_LSB = 3.0
SIZE = (6.4, 4.0)
DPI = 100

plt.rcParams.update({"font.size": 8, "legend.fontsize": 7, "axes.titlesize": 8})


def parse_runs(pairs):
    """(name, folder) of each NAME=FOLDER argument; every folder must exist and every name be new."""
    if not pairs:
        raise SimulationError("no run folder given: pass --run NAME=FOLDER")
    runs = []
    for pair in pairs:
        name, separator, folder = pair.partition("=")
        name = name.strip()
        if not separator or not name or not folder:
            raise SimulationError(f"--run {pair!r} is not NAME=FOLDER")
        if name in (known for known, _ in runs):
            raise SimulationError(f"run {name} is given twice")
        path = Path(folder)
        if not path.is_dir():
            raise SimulationError(f"run {name}: no folder {path}")
        runs.append((name, path))
    return runs


def arguments(description, argv):
    """Run folders and output folder from the command line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", action="append", default=[], metavar="NAME=FOLDER",
                        help="a model bench run folder (spec/model/CORNER), named by its corner")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the PNG files")
    options = parser.parse_args(argv)
    return parse_runs(options.run), options.out


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no file {path}")
    return path.read_text(errors="replace")


def log_figures(path, names):
    """Last value of each named figure in a log; a missing or garbled one names the file."""
    try:
        return read_figures(read_text(path), names)
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}") from None


def finite_table(path, columns):
    """read_table, which takes nan and inf for numbers, with those refused."""
    rows = read_table(path, columns)
    if not all(math.isfinite(value) for row in rows for value in row):
        raise SimulationError(f"{path} holds a value that is not a finite number")
    return rows


def read_transfer(path):
    """Ramp input (V) and raw result of each sample; the input must rise and the result be a count."""
    rows = finite_table(path, 2)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two samples")
    inputs = [row[0] for row in rows]
    raws = [row[1] for row in rows]
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise SimulationError(f"{path}: the ramp input does not rise")
    if any(raw != int(raw) or raw < 0 for raw in raws):
        raise SimulationError(f"{path}: a raw result is not a count")
    return inputs, [int(raw) for raw in raws]


def read_inl(path):
    """Code and INL (LSB) of each code; the codes must be whole and rise."""
    rows = finite_table(path, 2)
    codes = [row[0] for row in rows]
    if any(code != int(code) for code in codes):
        raise SimulationError(f"{path}: a code is not a whole number")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise SimulationError(f"{path}: the codes do not rise")
    return [int(code) for code in codes], [row[1] for row in rows]


def draw_transfer(transfers, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for panel, (name, span) in zip(axes, RANGES.items()):
        for index, (corner, data) in enumerate(transfers.items()):
            inputs, raws = data[name]
            panel.plot([1e3 * v for v in inputs], raws, color=f"C{index}", linewidth=0.9, label=corner)
        panel.set_title(f"±{span} mV range")
        panel.set_xlabel("input (mV)")
        panel.set_ylabel("raw result (counts)")
        panel.grid(alpha=0.3)
        panel.legend(loc="upper left")
    figure.suptitle("raw result of a slow ramp, model with block parameters from each corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_inl(inls, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for panel, (name, span) in zip(axes, RANGES.items()):
        for index, (corner, data) in enumerate(inls.items()):
            codes, values = data[name]
            panel.plot(codes, values, color=f"C{index}", linewidth=0.6,
                       label=f"{corner}, worst {worst(values):+.2f} LSB")
        for limit in (-INL_LIMIT_LSB, INL_LIMIT_LSB):
            panel.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        panel.set_ylim(-1.4 * INL_LIMIT_LSB, 1.4 * INL_LIMIT_LSB)
        panel.set_title(f"±{span} mV range (dashed: limit ±{INL_LIMIT_LSB:g} LSB)")
        panel.set_xlabel("raw result (code)")
        panel.set_ylabel("INL (LSB)")
        panel.grid(alpha=0.3)
        panel.legend(loc="lower center")
    figure.suptitle("INL against the end-point line, model with block parameters from each corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    runs, out = arguments("transfer and INL plots of the model bench", argv)

    # every file is read before anything is drawn
    transfers, inls = {}, {}
    for corner, folder in runs:
        transfers[corner] = {name: read_transfer(folder / f"transfer_{name}.txt") for name in RANGES}
        inls[corner] = {name: read_inl(folder / f"inl_{name}.txt") for name in RANGES}

    out.mkdir(parents=True, exist_ok=True)
    draw_transfer(transfers, out / "transfer.png")
    draw_inl(inls, out / "inl.png")


if __name__ == "__main__":
    run_command(main)
