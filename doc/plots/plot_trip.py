"""Draws doc/plots/trip.png from the residue trips that the model bench leaves in its run folders.

Usage: python3 doc/plots/plot_trip.py --run tt=build/records/model/spec/model/tt --run ss=... --run ff=...
"""

from plot_model import DPI, SIZE, arguments, log_figures

import matplotlib.pyplot as plt  # noqa: E402

from model import regfold_model as model  # noqa: E402
from model.parameters import TRIP_LEVELS  # noqa: E402
from model.spice_io import run_command  # noqa: E402


def trip_points(path):
    """(residue level in V, trip in mV) in rising level, and the fold trip at the threshold in mV."""
    names = [f"trip_{name}_mv" for name in TRIP_LEVELS] + ["trip_fold_mv"]
    figures = log_figures(path, names)
    points = sorted((level, figures[f"trip_{name}_mv"]) for name, level in TRIP_LEVELS.items())
    return points, figures["trip_fold_mv"]


def spread(points):
    trips = [trip for _, trip in points]
    return max(trips) - min(trips)


def draw(trips, path):
    figure, panel = plt.subplots(figsize=SIZE)
    for index, (corner, (points, fold_trip)) in enumerate(trips.items()):
        colour = f"C{index}"
        panel.plot([level for level, _ in points], [trip for _, trip in points], color=colour, marker="o",
                   markersize=4, linewidth=1.0, label=f"{corner}, spread {spread(points):.3f} mV")
        panel.plot([model.RAMP_HIGH], [fold_trip], color=colour, marker="D", markersize=5, fillstyle="none",
                   linestyle="none")
    panel.plot([], [], color="0.3", marker="D", markersize=5, fillstyle="none", linestyle="none",
               label="fold trip, plate rising at 1 mV/µs")
    panel.set_xlim(0, 0.52)
    panel.set_xlabel("residue level (V)")
    panel.set_ylabel("residue minus VRAMP at the rising output (mV)")
    panel.set_title("residue trip of the comparator on the falling ramp (2 mV/µs), schematic with the "
                    "drawn wiring")
    panel.grid(alpha=0.3)
    panel.legend(loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    runs, out = arguments("residue trip plot of the model bench", argv)
    trips = {corner: trip_points(folder / "trip.log") for corner, folder in runs}
    out.mkdir(parents=True, exist_ok=True)
    draw(trips, out / "trip.png")


if __name__ == "__main__":
    run_command(main)
