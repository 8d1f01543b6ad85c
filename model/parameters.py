"""Block runs at one corner that give the model its parameters, through signoff's header and netlist."""

from pathlib import Path

from model import regfold_model as model
from model.spice_io import SimulationError, read_figures, read_table, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
TRIP_LEVELS = {"0p02": 0.02, "0p10": 0.10, "0p25": 0.25, "0p40": 0.40, "0p48": 0.48}
DELAY_CHANNELS = ("low", "mid", "high")
SWING_POINTS = 3


def fold_and_hold(supply, vin, wide):
    """Both capacitors, the carried capacitance, the fold peak, leakage and hold step from one transient."""
    current = read_figures(run_deck(DECKS / "conv_current.sp", f"current_{wide}",
                                    {"vin": vin, "wide_level": wide * supply}),
                           ["current_na"])["current_na"] * 1e-9
    if current <= 0:
        raise SimulationError(f"the integrator current at {vin} V is not positive: {current}")

    # three and a half folds, then a hold
    stop = 6e-6 + 3.5 * 4e-12 * 0.5 / current
    timing = {"vin": vin, "wide_level": wide * supply, "half": supply / 2, "t_stop": stop,
              "t_hold1": stop + 10e-6, "t_hold2": stop + 60e-6, "t_end": stop + 70e-6}
    return read_figures(run_deck(DECKS / "conv_fold.sp", f"fold_{wide}", timing), [
        "cap1_total_pf", "cap_total_pf", "cap_carry_ff", "vpeak", "injected_na", "leak_pa", "hold_step_mv"])


def residue_trip():
    """Held residue minus VRAMP as the comparator rises on the falling ramp, at each level, in volts."""
    names = [f"trip_{name}_mv" for name in TRIP_LEVELS]
    trip = read_figures(run_deck(ROOT / "benches" / "trip.sp", "trip"), ["trip_fold_mv"] + names)
    levels = [(level, trip[f"trip_{name}_mv"] * 1e-3) for name, level in TRIP_LEVELS.items()]
    return levels, trip["trip_fold_mv"] * 1e-3


def fold_delays():
    """Static trip of the core's comparator and the fold delay at 8, 40 and 136 nA (schematic core)."""
    names = ["vtrip"]
    for channel in DELAY_CHANNELS:
        names += [f"delay_{channel}_ns", f"current_{channel}_na"]
    figures = read_figures(run_deck(DECKS / "fold_delay.sp", "fold_delay"), names)
    points = [(figures[f"current_{c}_na"] * 1e-9, figures[f"delay_{c}_ns"] * 1e-9) for c in DELAY_CHANNELS]
    return figures["vtrip"], points


def spectrum(path):
    """Frequencies and density of a two-column wrdata spectrum."""
    rows = read_table(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def comparator_spectrum(folder):
    """The comparator's input-referred density at the 0.5 V threshold, from its own deck."""
    run_deck(DECKS / "comparator.sp", "comparator")
    return spectrum(Path(folder) / "comparator_noise.txt")


def chain_noise(folder, name, vin, window, trim_code=0):
    """Input-referred noise of the Gm stage, injection cells and trim DAC at a code, through the window from 1 Hz."""
    table = f"gm_noise_{name}.txt"
    run_deck(DECKS / "gm_noise.sp", f"gm_noise_{name}", {"vin": vin, "spectrum": table, "trim_index": trim_code % 64})
    return model.windowed_noise(*spectrum(Path(folder) / table), window=window, start=1.0)


def print_noise(terms, label=""):
    """Prints the noise terms of a conversion and their total in uVrms, each name carrying the label."""
    print(f"noise{label}_gm_stage_uvrms = {terms.gm_stage * 1e6:.4f}")
    print(f"noise{label}_reset_uvrms = {terms.reset * 1e6:.4f}")
    print(f"noise{label}_comparator_coherent_uvrms = {terms.coherent * 1e6:.4f}")
    print(f"noise{label}_comparator_independent_uvrms = {terms.independent * 1e6:.4f}")
    print(f"noise{label}_uvrms = {terms.total * 1e6:.4f}")


def swing_average(rows, points=SWING_POINTS):
    """Current against input, averaged over the capacitor levels of a nested sweep.

    Each row is (input, capacitor level, input, current) as wrdata writes it, the input swept inside
    the capacitor level, and the current is the one that the injection passes into X.
    """
    if len(rows) % points:
        raise SimulationError(f"{len(rows)} rows do not divide into {points} capacitor levels")
    length = len(rows) // points
    blocks = [rows[k * length:(k + 1) * length] for k in range(points)]
    transfer = []
    for index in range(length):
        inputs = {block[index][0] for block in blocks} | {block[index][2] for block in blocks}
        if max(inputs) - min(inputs) > 1e-9:
            raise SimulationError(f"the capacitor levels of the sweep do not share input {index}")
        current = sum(block[index][3] for block in blocks) / points
        transfer.append((blocks[0][index][0], current))
    for (v0, _), (v1, _) in zip(transfer, transfer[1:]):
        if v1 <= v0:
            raise SimulationError("the transfer's input does not rise")
    return transfer


def gm_transfer(supply, folder, wide, span, step):
    """Integrator current against the differential input over one range, from a DC sweep."""
    name = f"gm_transfer_{'wide' if wide else 'narrow'}"
    table = f"{name}.txt"
    run_deck(DECKS / "gm_transfer.sp", name, {
        "wide_level": wide * supply, "low": -span, "high": span, "step": step, "table": table})
    return swing_average(read_table(Path(folder) / table, 4))


def channel_at(current, fold, v_trip, delay, residue_offset, ramp_high=model.RAMP_HIGH):
    """The model's channel at one integrator current and fold delay, capacitors and hold from the fold run."""
    return model.Channel(
        current=current,
        c_total=fold["cap1_total_pf"] * 1e-12,
        c_total_2=fold["cap_total_pf"] * 1e-12,
        c_carry=fold["cap_carry_ff"] * 1e-15,
        v_trip=v_trip,
        delay=delay,
        leakage=fold["leak_pa"] * 1e-12,
        hold_step=fold["hold_step_mv"] * 1e-3,
        residue_offset=residue_offset,
        ramp_high=ramp_high,
    )
