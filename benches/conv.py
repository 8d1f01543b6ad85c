"""Whole-channel conversion bench: one frame on transistors against the model at the same corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import parameters  # noqa: E402
from model import regfold_model as model  # noqa: E402
from model.spice_io import SimulationError, read_figures, run_command, run_deck, signoff_environment  # noqa: E402

DECKS = ROOT / "benches" / "decks"
PERIOD = model.CLOCK_PERIOD
FIRST_EDGE = 1e-6
RESULT = re.compile(r"regfold result .*raw=(\d+) code=(\d+) over=(\d) under=(\d) folds=(\d+) fine=(\d+)")

PLATE1 = "v(xchannel.xcore.plate1)"
PLATE2 = "v(xchannel.xcore.plate2)"


def edge(cycle):
    """Time of the clock edge that starts a frame cycle (reset is released before cycle 1)."""
    return FIRST_EDGE + (cycle + 2) * PERIOD


def build_logic(folder):
    program = folder / "regfold_cosim"
    sources = [ROOT / "rtl" / "regfold_logic.sv", ROOT / "tb" / "regfold_cosim.sv"]
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in sources],
                       check=True, timeout=120)
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(f"the logic did not build: {error}") from None
    return program


def simulate_frames(folder, supply, vin, wide_source, frames):
    logic = build_logic(folder)
    log = run_deck(DECKS / "conv_frame.sp", "frame", {
        "vin": vin, "wide_source": wide_source, "logic": logic, "stop": edge(340 * frames) + 1e-6,
        "t_edge0": edge(0), "t_frame_end": edge(340), "supply": supply,
        "plate1": PLATE1, "plate2": PLATE2,
        "probes": f"{PLATE1} {PLATE2} v(folds2) v(folds1) v(folds0) v(comp) v(integrate_in)",
    })
    results = RESULT.findall(log)
    if len(results) != frames:
        raise SimulationError(f"expected {frames} conversion results in the frame log, found {len(results)}")
    figures = read_figures(log, ["power_uw", "cap_swing_v"])
    converted = []
    for raw, code, over, under, folds, fine in results:
        converted.append(dict(raw=int(raw), code=int(code), over=int(over), under=int(under),
                              folds=int(folds), fine=int(fine)))
    return converted, figures


def channel_parameters(supply, vin, wide):
    """Block runs at this corner that give the model its parameters."""
    fold = parameters.fold_and_hold(supply, vin, wide)
    residue_offset, fold_trip = parameters.residue_trip()
    v_trip = model.RAMP_HIGH + fold_trip
    overshoot = fold["vpeak"] - v_trip
    if overshoot < -1e-3:
        raise SimulationError(f"the fold peak {fold['vpeak']} V lies below the static trip {v_trip} V")
    # the current and capacitances from one transient, so that their ratio is the channel's own
    current = fold["injected_na"] * 1e-9
    slope = current / (fold["cap_total_pf"] * 1e-12)
    return parameters.channel_at(current, fold, v_trip, max(overshoot, 0.0) / slope, residue_offset)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vin", type=float, default=0.0, help="differential input in volts")
    parser.add_argument("--wide", action="store_true", help="the +-64 mV range")
    parser.add_argument("--range-change", action="store_true",
                        help="two frames, the wide range requested during the first")
    options = parser.parse_args()
    _, _, folder = signoff_environment()
    supply = float(os.environ["SIGNOFF_VDD"])

    if options.range_change:
        # the request lands in the middle of the first integration, the range changes at the next frame
        request = edge(130)
        wide_source = f"pwl(0 0 {request} 0 {request + 2e-9} {supply})"
        ranges = [0, 1]
    else:
        wide_source = f"{supply if options.wide else 0.0}"
        ranges = [1 if options.wide else 0]

    frames, figures = simulate_frames(folder, supply, options.vin, wide_source, len(ranges))
    for index, (frame, wide) in enumerate(zip(frames, ranges)):
        predicted = model.convert(channel_parameters(supply, options.vin, wide))
        prefix = "" if len(ranges) == 1 else f"frame{index + 1}_"
        print(f"{prefix}channel_raw = {frame['raw']}")
        print(f"{prefix}channel_folds = {frame['folds']}")
        print(f"{prefix}channel_fine = {frame['fine']}")
        print(f"{prefix}channel_code = {frame['code']}")
        print(f"{prefix}model_raw = {predicted.raw}")
        print(f"{prefix}model_folds = {predicted.folds}")
        print(f"{prefix}model_fine = {predicted.fine}")
        print(f"{prefix}code_error_lsb = {frame['raw'] - predicted.raw}")
    print(f"power_uw = {figures['power_uw']:.4f}")
    print(f"cap_swing_v = {figures['cap_swing_v']:.4f}")


if __name__ == "__main__":
    run_command(main)
