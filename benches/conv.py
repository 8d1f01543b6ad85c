"""Whole-channel conversion bench: one frame on transistors against the model at the same corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import regfold_model as model  # noqa: E402
from model.spice_io import SimulationError, read_figures, run_deck, signoff_environment  # noqa: E402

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


def simulate_frame(folder, supply, vin=0.0, wide=0):
    logic = build_logic(folder)
    log = run_deck(DECKS / "conv_frame.sp", "frame", {
        "vin": vin, "wide": wide, "logic": logic, "stop": edge(340) + 1e-6,
        "t_edge0": edge(0), "t_frame_end": edge(340), "supply": supply,
        "plate1": PLATE1, "plate2": PLATE2,
        "probes": f"{PLATE1} {PLATE2} v(folds2) v(folds1) v(folds0) v(comp) v(integrate_in)",
    })
    results = RESULT.findall(log)
    if len(results) != 1:
        raise SimulationError(f"expected one conversion result in the frame log, found {len(results)}")
    raw, code, over, under, folds, fine = (int(x) for x in results[0])
    figures = read_figures(log, ["power_uw", "cap_swing_v"])
    return dict(raw=raw, code=code, over=over, under=under, folds=folds, fine=fine, **figures)


def channel_parameters(supply):
    """Block runs at this corner that give the model its parameters."""
    current = read_figures(run_deck(DECKS / "conv_current.sp", "current", {"vin": 0.0}),
                           ["current_na"])["current_na"] * 1e-9
    if current <= 0:
        raise SimulationError(f"the integrator current at 0 V is not positive: {current}")

    # three and a half folds, then a hold
    stop = 6e-6 + 3.5 * 4e-12 * 0.5 / current
    timing = {"current": current, "half": supply / 2, "t_stop": stop, "t_hold1": stop + 10e-6,
              "t_hold2": stop + 60e-6, "t_end": stop + 70e-6}
    fold = read_figures(run_deck(DECKS / "conv_fold.sp", "fold", timing), [
        "cap_total_pf", "cap_carry_ff", "vpeak", "injected_na", "leak_pa", "hold_step_mv"])
    fold.update(read_figures(run_deck(DECKS / "conv_trip.sp", "trip", {"half": supply / 2}),
                             ["vtrip", "residue_offset_mv"]))
    vpeak = fold["vpeak"]
    overshoot = vpeak - fold["vtrip"]
    if overshoot < -1e-3:
        raise SimulationError(f"the fold peak {vpeak} V lies below the static trip {fold['vtrip']} V")
    c_total = fold["cap_total_pf"] * 1e-12
    slope = fold["injected_na"] * 1e-9 / c_total
    return model.Channel(
        current=current,
        c_total=c_total,
        c_carry=fold["cap_carry_ff"] * 1e-15,
        v_trip=fold["vtrip"],
        delay=max(overshoot, 0.0) / slope,
        leakage=fold["leak_pa"] * 1e-12,
        hold_step=fold["hold_step_mv"] * 1e-3,
        residue_offset=fold["residue_offset_mv"] * 1e-3,
    )


def main():
    _, _, folder = signoff_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    channel = channel_parameters(supply)
    frame = simulate_frame(folder, supply)
    predicted = model.convert(channel)

    print(f"channel_raw = {frame['raw']}")
    print(f"channel_folds = {frame['folds']}")
    print(f"channel_fine = {frame['fine']}")
    print(f"model_raw = {predicted.raw}")
    print(f"model_folds = {predicted.folds}")
    print(f"model_fine = {predicted.fine}")
    print(f"model_current_na = {channel.current * 1e9:.4f}")
    print(f"model_delay_ns = {channel.delay * 1e9:.3f}")
    print(f"code_error_lsb = {frame['raw'] - predicted.raw}")
    print(f"power_uw = {frame['power_uw']:.4f}")
    print(f"cap_swing_v = {frame['cap_swing_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
