"""Invalid steps of the Gray fold count in the fold bench's two channels."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.gray import fold_steps, read_fold_waveform  # noqa: E402
from model.spice_io import SimulationError, read_table, run_command  # noqa: E402

# the shortest fold in the bench is 14.8 us at 136 nA
SHORTEST_FOLD = 1e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    steps = invalid = 0
    for name in ("fold_gray_high.txt", "fold_gray_low.txt"):
        times, samples = read_fold_waveform(read_table(folder / name, 6))
        counted, wrong = fold_steps(times, samples, threshold, SHORTEST_FOLD)
        steps += counted
        invalid += wrong
    if steps == 0:
        raise SimulationError("the fold count never moved")
    print(f"gray_steps = {steps}")
    print(f"gray_invalid_steps = {invalid}")


if __name__ == "__main__":
    run_command(main)
