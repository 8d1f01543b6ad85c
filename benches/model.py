"""Model bench: input-referred noise of the narrow range from block simulations at this corner.

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so the figure is
an estimate: .noise of the Gm stage weighted by the 1 ms window from 1 Hz, plus the kTC noise of the
capacitor resets and the comparator noise at every fold decision.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import regfold_model as model  # noqa: E402
from model.spice_io import SimulationError, read_figures, read_table, run_deck, signoff_environment  # noqa: E402

DECKS = ROOT / "benches" / "decks"
CAPACITANCE = 4e-12


def transconductance():
    """Narrow-range Gm of the chain from the current at +-4 mV."""
    step = 4e-3
    high = read_figures(run_deck(DECKS / "conv_current.sp", "current_high", {"vin": step}), ["current_na"])
    low = read_figures(run_deck(DECKS / "conv_current.sp", "current_low", {"vin": -step}), ["current_na"])
    gm = (high["current_na"] - low["current_na"]) * 1e-9 / (2 * step)
    if gm <= 0:
        raise SimulationError(f"the chain's Gm is not positive: {gm}")
    return gm


def main():
    _, _, folder = signoff_environment()
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    window = model.INTEGRATE_CYCLES * model.CLOCK_PERIOD

    run_deck(DECKS / "gm_noise.sp", "gm_noise")
    spectrum = read_table(folder / "gm_noise.txt", 2)
    frequencies = [row[0] for row in spectrum]
    density = [row[1] for row in spectrum]
    gm_stage = model.windowed_noise(frequencies, density, window=window, start=1.0)

    comparator = read_figures(run_deck(DECKS / "comparator.sp", "comparator"), ["comp_noise_uv"])
    gm = transconductance()
    folds = round(72e-9 * window / (CAPACITANCE * model.RAMP_HIGH))
    resets = model.reset_noise(CAPACITANCE, temperature, folds + 1, gm, window)
    decisions = model.comparator_noise(comparator["comp_noise_uv"] * 1e-6, folds, CAPACITANCE, gm, window)

    total = (gm_stage ** 2 + resets ** 2 + decisions ** 2) ** 0.5
    print(f"noise_gm_stage_uvrms = {gm_stage * 1e6:.4f}")
    print(f"noise_reset_uvrms = {resets * 1e6:.4f}")
    print(f"noise_comparator_uvrms = {decisions * 1e6:.4f}")
    print(f"gm_narrow_us = {gm * 1e6:.4f}")
    print(f"noise_uvrms = {total * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
