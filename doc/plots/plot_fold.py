"""Draws doc/plots/fold.png from the fold delays that the model bench leaves in its run folders.

Usage: python3 doc/plots/plot_fold.py --run tt=build/records/model/spec/model/tt --run ss=... --run ff=...
"""

from plot_model import DPI, SIZE, arguments, log_figures

import matplotlib.pyplot as plt  # noqa: E402

from model.parameters import DELAY_CHANNELS  # noqa: E402
from model.spice_io import SimulationError, run_command  # noqa: E402

LOSS_LIMIT_PCT = 0.2
LIMIT_CURRENT_NA = 136


def fold_points(path):
    """Static trip (V) and (current in A, fold delay in s) of each channel, in rising current."""
    names = ["vtrip"]
    for channel in DELAY_CHANNELS:
        names += [f"delay_{channel}_ns", f"current_{channel}_na"]
    figures = log_figures(path, names)
    points = sorted((figures[f"current_{c}_na"] * 1e-9, figures[f"delay_{c}_ns"] * 1e-9) for c in DELAY_CHANNELS)
    if figures["vtrip"] <= 0 or any(current <= 0 or delay <= 0 for current, delay in points):
        raise SimulationError(f"{path}: a trip, current or fold delay is not positive")
    return figures["vtrip"], points


def integrating_capacitance(path):
    """Total capacitance (F) that the current sees on plate 1, from the fold-and-hold run."""
    capacitance = log_figures(path, ["cap1_total_pf"])["cap1_total_pf"] * 1e-12
    if capacitance <= 0:
        raise SimulationError(f"{path}: the integrating capacitance is not positive")
    return capacitance


def fold_loss(current, delay, capacitance, v_trip):
    """Share of the fold charge that runs on during the fold delay."""
    return current * delay / (capacitance * v_trip)


def fold_period(current, capacitance, v_trip):
    return capacitance * v_trip / current


def draw(folds, path):
    figure, (delay_panel, loss_panel, period_panel) = plt.subplots(1, 3, figsize=SIZE)
    for index, (corner, (capacitance, v_trip, points)) in enumerate(folds.items()):
        currents = [1e9 * current for current, _ in points]
        style = dict(color=f"C{index}", marker="o", markersize=3.5, linewidth=1.0)
        delay_panel.plot(currents, [1e9 * delay for _, delay in points], label=corner, **style)
        loss_panel.plot(currents, [100 * fold_loss(current, delay, capacitance, v_trip)
                                   for current, delay in points],
                        label=corner, **style)
        period_panel.plot(currents, [1e6 * fold_period(current, capacitance, v_trip) for current, _ in points],
                          label=corner, **style)
    loss_panel.axhline(LOSS_LIMIT_PCT, color="0.4", linestyle="--", linewidth=0.8)
    loss_panel.annotate(f"limit at {LIMIT_CURRENT_NA} nA", (LIMIT_CURRENT_NA, LOSS_LIMIT_PCT), xytext=(0, 3),
                        textcoords="offset points", ha="right", fontsize=7, color="0.3")

    for panel, title, unit in ((delay_panel, "fold delay", "ns"), (loss_panel, "fold loss", "%"),
                               (period_panel, "fold period", "µs")):
        panel.set_xscale("log")
        panel.set_xticks([8, 20, 40, 80, 136])
        panel.set_xticklabels(["8", "20", "40", "80", "136"])
        panel.minorticks_off()
        panel.set_xlabel("integrator current (nA)")
        panel.set_ylabel(f"{title} ({unit})")
        panel.grid(alpha=0.3)
    delay_panel.legend(loc="upper right")
    loss_panel.set_ylim(0, 1.2 * LOSS_LIMIT_PCT)
    loss_panel.legend(loc="upper left")
    period_panel.set_yscale("log")
    period_panel.set_yticks([10, 20, 50, 100, 200])
    period_panel.set_yticklabels(["10", "20", "50", "100", "200"])
    period_panel.legend(loc="upper right")

    figure.suptitle("fold delay of the core's schematic, loss = I × delay / (C × Vtrip), period = C × Vtrip / I",
                    fontsize=9)
    figure.text(0.01, 0.055, "C, total on plate 1 of the drawn core in the fold-and-hold run at 0 V:  " + ",  ".join(
        f"{corner} {1e12 * capacitance:.3f} pF" for corner, (capacitance, _, _) in folds.items()), fontsize=7)
    figure.text(0.01, 0.015, "Vtrip, static trip of the comparator in the fold-delay deck:  " + ",  ".join(
        f"{corner} {v_trip:.4f} V" for corner, (_, v_trip, _) in folds.items()), fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    runs, out = arguments("fold delay, loss and period of the model bench", argv)

    folds = {}
    for corner, folder in runs:
        v_trip, points = fold_points(folder / "fold_delay.log")
        folds[corner] = (integrating_capacitance(folder / "fold_0.log"), v_trip, points)

    out.mkdir(parents=True, exist_ok=True)
    draw(folds, out / "fold.png")


if __name__ == "__main__":
    run_command(main)
