"""Draws doc/plots/noise.png from the noise spectra and terms that the model bench leaves in its run folders.

Usage: python3 doc/plots/plot_noise.py --run tt=build/records/model/spec/model/tt --run ss=... --run ff=...
"""

import math

from plot_model import DPI, SIZE, arguments, finite_table, log_figures

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import regfold_model as model  # noqa: E402
from model.spice_io import SimulationError, run_command  # noqa: E402

WINDOW = model.INTEGRATE_CYCLES * model.CLOCK_PERIOD
START_HZ = 1.0
TABLE_CORNER = "tt"

# rows of the table: label and the figure's name between "noise{input}_" and "_uvrms"
TERMS = [("Gm stage", "gm_stage"), ("kTC resets", "reset"), ("comparator, slow", "comparator_coherent"),
         ("comparator, fast", "comparator_independent"), ("total", None)]
INPUTS = [("0 V", ""), ("16 mV", "_16mv")]


def term_name(term, suffix):
    return f"noise{suffix}_{term}_uvrms" if term else f"noise{suffix}_uvrms"


def read_spectrum(path):
    """Frequency (Hz) and one-sided density (V^2/Hz) from a wrdata file that starts at or below 1 Hz."""
    rows = finite_table(path, 2)
    frequencies = np.array([row[0] for row in rows])
    density = np.array([row[1] for row in rows])
    if len(rows) < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise SimulationError(f"{path}: the frequencies are not positive and rising")
    if np.any(density <= 0):
        raise SimulationError(f"{path}: a noise density is not positive")
    if frequencies[0] > START_HZ:
        raise SimulationError(f"{path}: the spectrum starts at {frequencies[0]:g} Hz, above {START_HZ:g} Hz")
    return frequencies, density


def noise_terms(path):
    """The printed noise terms in uVrms, keyed by (term label, input label)."""
    names = [term_name(term, suffix) for _, term in TERMS for _, suffix in INPUTS]
    figures = log_figures(path, names)
    return {(label, where): figures[term_name(term, suffix)] for label, term in TERMS for where, suffix in INPUTS}


def windowed_density(frequencies, density, grid, window=WINDOW):
    """Density on the grid, straight in log-log between the points, times the window's power gain."""
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequencies[0] or grid.max() > frequencies[-1]:
        raise SimulationError("the weighting grid lies outside the noise spectrum")
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    return values * np.array([model.window_weight(f, window) for f in grid])


def weighting_grid(stop):
    """Log spacing up to 1/T, then 32 points a lobe, so that every null of the window is drawn."""
    lobe = 1.0 / WINDOW
    low = np.logspace(math.log10(START_HZ), math.log10(lobe), 200, endpoint=False)
    high = np.arange(lobe, stop, lobe / 32)
    return np.concatenate([low, high])


def nv(density):
    return 1e9 * np.sqrt(density)


def draw(gm_spectra, comparator_spectra, terms, path):
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, width_ratios=[1.35, 1], height_ratios=[1.25, 1])
    gm_panel = figure.add_subplot(grid[:, 0])
    comparator_panel = figure.add_subplot(grid[0, 1])
    table_panel = figure.add_subplot(grid[1, 1])

    for index, (corner, (frequencies, density)) in enumerate(gm_spectra.items()):
        gm_panel.loglog(frequencies, nv(density), color=f"C{index}", linewidth=1.0, label=corner)
    frequencies, density = gm_spectra[TABLE_CORNER]
    weighted = weighting_grid(min(100e3, frequencies[-1]))
    gm_panel.fill_between(weighted, nv(windowed_density(frequencies, density, weighted)), 1e-3,
                          color="C0", alpha=0.25, linewidth=0, label=f"{TABLE_CORNER} weighted by the 1 ms window (sinc²)")
    gm_panel.set_xlim(START_HZ, frequencies[-1])
    gm_panel.set_ylim(1, 3 * max(nv(density).max() for _, density in gm_spectra.values()))
    gm_panel.set_title("Gm stage at 0 V, referred to the input")
    gm_panel.set_xlabel("frequency (Hz)")
    gm_panel.set_ylabel("density (nV/√Hz)")
    gm_panel.grid(alpha=0.3)
    gm_panel.legend(loc="lower left")

    for index, (corner, (frequencies, density)) in enumerate(comparator_spectra.items()):
        comparator_panel.loglog(frequencies, nv(density), color=f"C{index}", linewidth=1.0, label=corner)
    comparator_panel.set_title("comparator, referred to its input")
    comparator_panel.set_xlabel("frequency (Hz)")
    comparator_panel.set_ylabel("density (nV/√Hz)")
    comparator_panel.grid(alpha=0.3)
    comparator_panel.legend(loc="lower left")

    table_panel.axis("off")
    cells = [[f"{terms[(label, where)]:.2f}" for where, _ in INPUTS] for label, _ in TERMS]
    table = table_panel.table(cellText=cells, rowLabels=[label for label, _ in TERMS],
                              colLabels=[where for where, _ in INPUTS], bbox=[0.42, 0.0, 0.58, 0.92])
    table.auto_set_font_size(False)
    table.set_fontsize(7)
    table_panel.set_title(f"noise terms of {TABLE_CORNER} at the input (µVrms)", pad=2)

    figure.suptitle("input-referred noise estimate from .noise (ngspice devices are silent in transient)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    runs, out = arguments("noise plot of the model bench", argv)
    if TABLE_CORNER not in (corner for corner, _ in runs):
        raise SimulationError(f"the table of noise terms needs a run named {TABLE_CORNER}")

    gm_spectra, comparator_spectra = {}, {}
    for corner, folder in runs:
        gm_spectra[corner] = read_spectrum(folder / "gm_noise_mid.txt")
        comparator_spectra[corner] = read_spectrum(folder / "comparator_noise.txt")
    terms = noise_terms(dict(runs)[TABLE_CORNER] / "command.log")

    out.mkdir(parents=True, exist_ok=True)
    draw(gm_spectra, comparator_spectra, terms, out / "noise.png")


if __name__ == "__main__":
    run_command(main)
