"""Model bench: INL of both ranges and the input-referred noise, from block simulations at this corner.

The INL comes from a slow ramp across each range through the model, whose parameters are the Gm
stage's transfer with both injection cells, the fold delay against current, the capacitors, carried
charge, leakage and hold step of the drawn core, and the comparator's residue trip against level. INL is
taken from the line through the end points of the code transition levels of the raw result, because
the trim sets offset and gain from the ends of the range.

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

from model import parameters  # noqa: E402
from model import regfold_model as model  # noqa: E402
from model.spice_io import SimulationError, read_figures, run_command, run_deck, signoff_environment  # noqa: E402

DECKS = ROOT / "benches" / "decks"
CAPACITANCE = 4e-12
GM_STEP = 4e-3
RANGES = {"narrow": (0, 0.016, 1e-3), "wide": (1, 0.064, 4e-3)}
SAMPLES_PER_CODE = 8
INL_LINE = "ends"


def chain_current(name, vin):
    figures = read_figures(run_deck(DECKS / "conv_current.sp", name, {"vin": vin, "wide_level": 0}),
                           ["current_na"])
    return figures["current_na"] * 1e-9


def estimate(folder, name, vin, comparator, temperature, window):
    """Noise terms at one input with the trim DAC at code 0, and the chain's current and Gm there."""
    gm_stage = parameters.chain_noise(folder, name, vin, window)
    current = chain_current(f"current_{name}", vin)
    gm = (chain_current(f"current_{name}_high", vin + GM_STEP)
          - chain_current(f"current_{name}_low", vin - GM_STEP)) / (2 * GM_STEP)
    if current <= 0 or gm <= 0:
        raise SimulationError(f"the chain's current {current} A or Gm {gm} S at {vin} V is not positive")
    return model.conversion_noise(gm_stage, comparator, current, gm, temperature, CAPACITANCE, model.RAMP_HIGH,
                                  window), current, gm


def ramp(channel_at_input, start, stop, per_code=SAMPLES_PER_CODE):
    """Raw results of a slow ramp from start to stop, with at least per_code samples a code."""
    span = abs(model.convert(channel_at_input(stop)).raw - model.convert(channel_at_input(start)).raw)
    points = max(per_code * span, 16) + 1
    step = (stop - start) / (points - 1)
    return step, [model.convert(channel_at_input(start + k * step)).raw for k in range(points)]


def linearity(supply, folder):
    """Prints the INL of both ranges, with the block parameters."""
    fold = parameters.fold_and_hold(supply, 0.0, 0)
    residue_offset, trip_fold = parameters.residue_trip()
    v_trip, delays = parameters.fold_delays()
    for current, delay in delays:
        print(f"fold_delay_{current * 1e9:.0f}na_ns = {delay * 1e9:.3f}")
    print(f"static_trip_mv = {(v_trip - model.RAMP_HIGH) * 1e3:.4f}")
    print(f"fold_trip_ramp_mv = {trip_fold * 1e3:.4f}")
    print(f"carried_ff = {fold['cap_carry_ff']:.3f}")
    print(f"leak_pa = {fold['leak_pa']:.3f}")

    for name, (wide, span, step) in RANGES.items():
        transfer = parameters.gm_transfer(supply, folder, wide, span, step)

        def channel_at_input(vin):
            current = model.interpolate(transfer, vin)
            return parameters.channel_at(current, fold, v_trip, model.delay_at(delays, current), residue_offset)

        ramp_step, codes = ramp(channel_at_input, -span, span)
        levels = model.ramp_levels(-span, ramp_step, codes)
        inl = model.inl_from_levels(levels, INL_LINE)
        worst = model.worst([value for _, value in inl])
        (folder / f"inl_{name}.txt").write_text("".join(f"{code} {value:.5f}\n" for code, value in inl))
        (folder / f"transfer_{name}.txt").write_text(
            "".join(f"{-span + k * ramp_step:.9e} {code}\n" for k, code in enumerate(codes)))
        print(f"current_{name}_low_na = {transfer[0][1] * 1e9:.4f}")
        print(f"current_{name}_high_na = {transfer[-1][1] * 1e9:.4f}")
        print(f"raw_{name}_low = {codes[0]}")
        print(f"raw_{name}_high = {codes[-1]}")
        print(f"inl_{name}_signed_lsb = {worst:.4f}")
        print(f"inl_{name}_lsb = {abs(worst):.4f}")


def main():
    _, _, folder = signoff_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    linearity(supply, folder)
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    window = model.INTEGRATE_CYCLES * model.CLOCK_PERIOD

    comparator = parameters.comparator_spectrum(folder)

    for name, vin in (("mid", 0.0), ("top", 0.016)):
        terms, current, gm = estimate(folder, name, vin, comparator, temperature, window)
        label = "" if name == "mid" else "_16mv"
        parameters.print_noise(terms, label)
        print(f"current{label}_na = {current * 1e9:.4f}")
        print(f"gm{label}_us = {gm * 1e6:.4f}")


if __name__ == "__main__":
    run_command(main)
