"""Model bench: input-referred noise of the narrow range from block simulations at this corner.

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so the figure is
an estimate: .noise of the Gm stage weighted by the 1 ms window from 1 Hz, the kTC noise of the
capacitor resets, and the comparator's noise at every decision, its part below the fold rate added
coherently over the folds and the rest independently.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import regfold_model as model  # noqa: E402
from model.spice_io import SimulationError, read_figures, read_table, run_command, run_deck, signoff_environment  # noqa: E402

DECKS = ROOT / "benches" / "decks"
CAPACITANCE = 4e-12
GM_STEP = 4e-3


def chain_current(name, vin):
    figures = read_figures(run_deck(DECKS / "conv_current.sp", name, {"vin": vin, "wide_level": 0}),
                           ["current_na"])
    return figures["current_na"] * 1e-9


def spectrum(path):
    rows = read_table(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def estimate(folder, name, vin, comparator, temperature, window):
    """Noise terms at one input, input-referred in volts."""
    run_deck(DECKS / "gm_noise.sp", f"gm_noise_{name}", {"vin": vin, "spectrum": f"gm_noise_{name}.txt"})
    gm_stage = model.windowed_noise(*spectrum(folder / f"gm_noise_{name}.txt"), window=window, start=1.0)

    current = chain_current(f"current_{name}", vin)
    gm = (chain_current(f"current_{name}_high", vin + GM_STEP)
          - chain_current(f"current_{name}_low", vin - GM_STEP)) / (2 * GM_STEP)
    if current <= 0 or gm <= 0:
        raise SimulationError(f"the chain's current {current} A or Gm {gm} S at {vin} V is not positive")
    folds = round(current * window / (CAPACITANCE * model.RAMP_HIGH))
    resets = model.reset_noise(CAPACITANCE, temperature, folds + 1, gm, window)
    decisions = model.comparator_noise(*comparator, current, gm, CAPACITANCE, model.RAMP_HIGH, window)
    total = (gm_stage ** 2 + resets ** 2 + decisions.total ** 2) ** 0.5
    return dict(gm_stage=gm_stage, reset=resets, coherent=decisions.coherent,
                independent=decisions.independent, total=total, gm=gm, current=current)


def main():
    _, _, folder = signoff_environment()
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    window = model.INTEGRATE_CYCLES * model.CLOCK_PERIOD

    run_deck(DECKS / "comparator.sp", "comparator")
    comparator = spectrum(folder / "comparator_noise.txt")

    for name, vin in (("mid", 0.0), ("top", 0.016)):
        terms = estimate(folder, name, vin, comparator, temperature, window)
        label = "" if name == "mid" else "_16mv"
        print(f"noise{label}_gm_stage_uvrms = {terms['gm_stage'] * 1e6:.4f}")
        print(f"noise{label}_reset_uvrms = {terms['reset'] * 1e6:.4f}")
        print(f"noise{label}_comparator_coherent_uvrms = {terms['coherent'] * 1e6:.4f}")
        print(f"noise{label}_comparator_independent_uvrms = {terms['independent'] * 1e6:.4f}")
        print(f"current{label}_na = {terms['current'] * 1e9:.4f}")
        print(f"gm{label}_us = {terms['gm'] * 1e6:.4f}")
        print(f"noise{label}_uvrms = {terms['total'] * 1e6:.4f}")


if __name__ == "__main__":
    run_command(main)
