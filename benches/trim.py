"""Trim search: the trim code that centres 0 V and the VRAMP level that spans the narrow range.

The chain with the trim DAC is simulated at both ends of the range at code 0 and at 0 V for the end
codes, which give the step. The model then names the code, and a second run takes the codes around it
and both ends at that code. The DAC adds its current to OUTA, where the injection loop holds the node, so
the ends at a neighbouring code take the same added current. The fold, hold and comparator trips come from the same run's block
decks, and the model converts. The offsets of the comparator are taken as measured with VRAMP at
0.5 V at every level that the search tries.

With --noise the bench also prints the noise estimate at the code and VRAMP level that it keeps, built
as in the model bench from the chain's .noise with the DAC at that code.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import parameters  # noqa: E402
from model import regfold_model as model  # noqa: E402
from model import trim  # noqa: E402
from model.spice_io import SimulationError, read_figures, run_command, run_deck, signoff_environment  # noqa: E402

SPAN = 0.016
CODES = range(-32, 32)
# codes simulated on each side of the one that a straight DAC would take
NEAR = 3
ROUNDS = 3
TRIM_POINT = re.compile(r"^trim_point\s+(\S+)\s+(\S+)\s*$")


def dac_currents(log, codes):
    """Integrator current at 0 V for each of the given trim codes, from the deck's trim_point lines."""
    currents = {}
    for line in log.splitlines():
        match = TRIM_POINT.match(line)
        if not match:
            continue
        try:
            unsigned, current = int(float(match.group(1))), float(match.group(2)) * 1e-9
        except ValueError:
            raise SimulationError(f"unreadable trim point: {line!r}") from None
        if not math.isfinite(current):
            raise SimulationError(f"trim point without a current: {line!r}")
        if not 0 <= unsigned < 64:
            raise SimulationError(f"trim point outside the code range: {line!r}")
        currents[unsigned - 64 if unsigned >= 32 else unsigned] = current
    missing = [code for code in codes if code not in currents]
    if missing:
        raise SimulationError(f"{len(missing)} trim codes missing from the chain run, first {missing[0]}")
    return currents


def chain(supply, name, codes, end_code=0):
    """Currents at both range ends at the end code, and at 0 V for the given codes."""
    indices = " ".join(str(code % 64) for code in codes)
    log = run_deck(ROOT / "benches" / "decks" / "trim_chain.sp", name,
                   {"supply": supply, "indices": indices, "end_index": end_code % 64})
    ends = read_figures(log, ["current_low_na", "current_zero_na", "current_high_na"])
    return ends, dac_currents(log, codes)


@dataclass
class Trim:
    code: int
    level: float           # VRAMP during integration
    fold: dict             # the fold run's capacitors, carry, peak and hold
    low: float             # integrator currents at -16 mV, 0 V and +16 mV at the code
    zero: float
    high: float
    figures: dict          # what the bench prints of the search


def search(supply):
    """The trim code and VRAMP level at this corner or sample, with the currents at the code."""
    fold = parameters.fold_and_hold(supply, 0.0, 0)
    residue_offset, _ = parameters.residue_trip()
    ends, at_code = chain(supply, "trim_chain_ends", [0, -32, 31])
    untrimmed = at_code[0]
    low, high = ends["current_low_na"] * 1e-9, ends["current_high_na"] * 1e-9
    step = (at_code[31] - at_code[-32]) / 63
    if step <= 0:
        raise SimulationError(f"the trim DAC's step is not positive: {step * 1e9} nA")

    # The fold run's own peak stands for the trip plus the delay at mid-scale. Under mismatch the trip
    # bench's comparator is another draw than the core's, so the two are not subtracted.
    peak_offset = fold["vpeak"] - model.RAMP_HIGH

    def raw(current, level):
        channel = parameters.channel_at(current, fold, level + peak_offset, 0.0, residue_offset,
                                        ramp_high=level)
        return model.convert(channel)

    def span_at(code):
        return lambda level: raw(high + added[code], level).raw - raw(low + added[code], level).raw

    # first the code for a straight DAC, then the measured codes around it
    added = {code: code * step for code in CODES}
    code = 0
    for _ in range(2):
        level, span = trim.ramp_for_span(span_at(code))
        code = trim.best_code(lambda c: raw(at_code[0] + added[c], level).raw, CODES)
    # the ends again at the code, because an end that clips at code 0 takes no added current, and the
    # codes around it, until the best of them lies inside them
    for _ in range(ROUNDS):
        near = [c for c in range(code - NEAR, code + NEAR + 1) if c in CODES]
        ends, measured = chain(supply, f"trim_chain_{code % 64}", near, end_code=code)
        low, high = ends["current_low_na"] * 1e-9, ends["current_high_na"] * 1e-9
        added = {c: measured[c] - measured[code] for c in near}
        at_code = {c: measured[c] for c in near}
        level, span = trim.ramp_for_span(span_at(code))
        best = trim.best_code(lambda c: raw(at_code[c], level).raw, near)
        inside = best not in (near[0], near[-1]) or best in (CODES[0], CODES[-1])
        code = best
        if inside:
            # a neighbour of the measured code takes its ends from the added current
            break
    else:
        raise SimulationError(f"the trim search did not settle within {ROUNDS} runs, last code {code}")
    level, span = trim.ramp_for_span(span_at(code))

    zero = raw(at_code[code], level)
    # the step that the trim could still take, towards mid-scale
    toward = code + 1 if zero.raw < trim.MID_RAW else code - 1
    if toward not in at_code:
        raise SimulationError(f"trim code {code} has no neighbour towards mid-scale in the DAC's range")
    neighbour = raw(at_code[toward], level)
    bottom = raw(low + added[code], level)
    top = raw(high + added[code], level)
    residual_mv = trim.residual_offset(zero.raw, bottom.raw, top.raw, SPAN * 1e3)
    gm = (high - low) / (2 * SPAN)
    step_mv = step / gm * 1e3
    flags = sum(int(result.over) + int(result.under) for result in (bottom, top))

    figures = {
        "trim_code": code,
        "trim_added_na": f"{(at_code[code] - untrimmed) * 1e9:.4f}",
        "vramp_v": f"{level:.5f}",
        "span_raw": span,
        "raw_zero": zero.raw,
        "code_low": bottom.code,
        "code_high": top.code,
        "end_flags": flags,
        "step_mv": f"{step_mv:.5f}",
        "residual_offset_mv": f"{residual_mv:.5f}",
        "residual_mean_steps": f"{residual_mv / step_mv:.4f}",
        "residual_steps": f"{trim.residual_steps(zero.raw, neighbour.raw):.4f}",
    }
    return Trim(code, level, fold, low + added[code], at_code[code], high + added[code], figures)


def trimmed_noise(folder, found):
    """Noise estimate at 0 V and +16 mV with the trim code and VRAMP level in place.

    The fold charge is the capacitance that the fold run reads times the trimmed level, and the chain's
    Gm is the slope across the range at the code.
    """
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    window = model.INTEGRATE_CYCLES * model.CLOCK_PERIOD
    capacitance = found.fold["cap1_total_pf"] * 1e-12
    gm = (found.high - found.low) / (2 * SPAN)
    comparator = parameters.comparator_spectrum(folder)
    for name, vin, current in (("mid", 0.0, found.zero), ("top", SPAN, found.high)):
        chain_noise = parameters.chain_noise(folder, f"trimmed_{name}", vin, window, found.code)
        terms = model.conversion_noise(chain_noise, comparator, current, gm, temperature, capacitance,
                                       found.level, window)
        label = "" if name == "mid" else "_16mv"
        parameters.print_noise(terms, label)
    print(f"gm_us = {gm * 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise", action="store_true", help="also the noise estimate at the trimmed code")
    noise = parser.parse_args().noise
    supply = float(os.environ["SIGNOFF_VDD"])
    _, _, folder = signoff_environment()
    found = search(supply)
    for name, value in found.figures.items():
        print(f"{name} = {value}")
    if noise:
        trimmed_noise(folder, found)


if __name__ == "__main__":
    run_command(main)
