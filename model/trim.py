"""Offset and gain trim of the channel: the trim code that centres 0 V and the VRAMP level that sets the span."""

from model.regfold_model import CODE_MAX, CODE_OFFSET

MID_RAW = CODE_OFFSET + (CODE_MAX + 1) // 2
# the narrow range is set to span all but one fold's worth of codes, half a fold spare at each end
SPAN_RAW = CODE_MAX + 1 - 64


def ramp_for_span(span_at, target=SPAN_RAW, start=0.5, tolerance=2, iterations=12):
    """VRAMP level at which the raw span across the range meets the target.

    The fold charge and the fine step both follow the level, so the span goes as its inverse and the
    level is scaled by span over target until the span lies within the tolerance. Returns the level
    and its span.
    """
    level = start
    for _ in range(iterations):
        span = span_at(level)
        if span <= 0:
            raise ValueError(f"the range spans {span} raw counts at a level of {level} V")
        if abs(span - target) <= tolerance:
            return level, span
        level *= span / target
    raise ValueError(f"no level met a span of {target} within {iterations} steps (last {span} at {level} V)")


def best_code(raw_at_code, codes, target=MID_RAW):
    """Trim code whose raw result at 0 V lies closest to mid-scale; the smaller code wins a tie."""
    codes = sorted(codes, key=abs)
    if not codes:
        raise ValueError("no trim codes")
    return min(codes, key=lambda code: abs(raw_at_code(code) - target))


def residual_offset(raw_zero, raw_low, raw_high, span_input, target=MID_RAW):
    """Input, in the unit of span_input, at which the trimmed channel reads mid-scale, from three points."""
    gain = (raw_high - raw_low) / (2 * span_input)
    if gain <= 0:
        raise ValueError("the trimmed transfer does not rise")
    return (target - raw_zero) / gain


def residual_steps(raw_zero, raw_neighbour, target=MID_RAW):
    """Distance of mid-scale from the trimmed result at 0 V, in steps to the neighbouring code towards it.

    The search keeps the nearest code, so this lies within half a step whenever the DAC is monotonic
    there. Positive where mid-scale lies above the trimmed result.
    """
    step = abs(raw_neighbour - raw_zero)
    if step == 0:
        raise ValueError("the neighbouring trim code reads the same result")
    return (target - raw_zero) / step
