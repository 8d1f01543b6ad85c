"""Analog blocks alone over one frame, the sequencer's phases from bench sources.

Counts the Gray steps of the fold count and the invalid ones, under the integration method given
as the first argument (gear or trap).
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import regfold_model as model  # noqa: E402
from model.gray import fold_steps, read_fold_waveform  # noqa: E402
from model.spice_io import SimulationError, read_table, run_command, run_deck, signoff_environment  # noqa: E402

PERIOD = model.CLOCK_PERIOD
OPTIONS = {
    "gear": ".options method=gear reltol=1e-4",
    "trap": ".options method=trap",
}
FOLDS = "v(folds2) v(folds1) v(folds0)"
# the count clock by its name in the extracted core, which benches/records.toml simulates
CLOCKS = "v(comp) v(xchannel.xcore.xintegrator_count_clock)"


def main():
    method = sys.argv[1] if len(sys.argv) > 1 else ""
    if method not in OPTIONS:
        raise SimulationError(f"integration method must be one of {sorted(OPTIONS)}, not {method!r}")
    _, _, folder = signoff_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    run_deck(ROOT / "benches" / "decks" / "frame_analog.sp", "frame_analog", {
        "vin": 0.0, "options": OPTIONS[method], "stop": 1e-6 + 342 * PERIOD,
        "probes": f"{FOLDS} {CLOCKS}",
    })
    rows = read_table(folder / "frame_analog.txt", 10)
    times, samples = read_fold_waveform([row[:6] for row in rows])
    start, stop = 1e-6 + 6 * PERIOD, 1e-6 + 263 * PERIOD
    steps, invalid = fold_steps(times, samples, supply / 2, 1e-6, start=start, stop=stop)

    # clock levels at every change of the count, to tell a runt or slow clock from a flop upset
    previous = None
    for row in rows:
        code = tuple(value > supply / 2 for value in (row[1], row[3], row[5]))
        if previous is not None and code != previous and start <= row[0] <= stop:
            print(f"step at {row[0] * 1e6:.4f} us: comp {row[7]:.3f} V, count clock {row[9]:.3f} V")
        previous = code
    print(f"gray_steps = {steps}")
    print(f"gray_invalid_steps = {invalid}")


if __name__ == "__main__":
    run_command(main)
