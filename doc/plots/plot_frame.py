"""Draws doc/plots/frame.png from the waveform that the conversion bench leaves in its run folder.

Usage: python3 doc/plots/plot_frame.py build/signoff/regfold/spec/conv/tt
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["plate 1", "plate 2", "FOLDS2", "FOLDS1", "FOLDS0", "COMP", "INTEGRATE"]


def main(folder):
    data = np.loadtxt(Path(folder) / "frame_wave.txt")
    time = data[:, 0] * 1e3
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=False,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, columns["plate 1"], linewidth=0.6, label="C1 top plate")
    top.plot(time, columns["plate 2"], linewidth=0.6, label="C2 top plate")
    top.set_ylabel("V")
    top.set_xlabel("ms")
    top.set_title("one conversion frame at tt, 0 V input (conversion bench, extracted core)", fontsize=9)
    top.legend(fontsize=7, loc="upper right")

    window = (time > 0.3) & (time < 0.42)
    for offset, name in enumerate(["FOLDS0", "FOLDS1", "FOLDS2"]):
        bottom.plot(time[window], columns[name][window] / 1.8 + 1.3 * offset, linewidth=0.7, label=name)
    bottom.set_yticks([])
    bottom.set_xlabel("ms")
    bottom.legend(fontsize=7, loc="upper right", ncol=3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("frame.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv[1])
