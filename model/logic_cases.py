"""Cases of the logic testbench: request timing and the model's result for each frame."""

import argparse
import random
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import regfold_model as m  # noqa: E402

OUTPUT = ROOT / "tests" / "cases" / "logic_cases.txt"
COMMAND = "python3 -m model.logic_cases"

CAPACITANCE = 4e-12
THRESHOLD = m.RAMP_HIGH
WINDOW = m.INTEGRATE_CYCLES * m.CLOCK_PERIOD
RAMP_SLOPE = m.RAMP_HIGH / (m.RESIDUE_SAMPLES * m.CLOCK_PERIOD)
FRAME_CYCLES = 340
TRIM_MIN, TRIM_MAX = -32, 31

COLUMNS = ("name single current_na delay_ns request_cycle idle_cycles start_cycles wide trim "
           "ready raw code over under")


@dataclass
class Case:
    name: str
    current_na: float         # Gm stage current into the integrator in the case's range, before trim
    delay_ns: float = 20.0    # threshold crossing to swap, and ramp crossing to comparator rise
    single: int = 0
    request_cycle: int = 0    # cycle of the frame before at which the requests are presented, -1 after idle
    idle_cycles: int = 0      # cycles idle before START (single) or SINGLE low (continuous)
    start_cycles: int = 0     # length of the START pulse
    wide: int = 0
    trim: int = 0
    ready: int = 1            # 0: an idle stretch in which no frame may run
    raw: int = 0
    code: int = 0
    over: int = 0
    under: int = 0


def channel(current_na, trim, delay_ns):
    """Ideal channel of the testbench's stand-in.

    The stand-in's comparator rises a fixed delay after the falling ramp passes the held residue,
    which the model holds as a residue offset of that delay times the ramp's slope.
    """
    delay = delay_ns * 1e-9
    return m.Channel(current=(current_na + trim) * 1e-9, c_total=CAPACITANCE, c_carry=0.0,
                     v_trip=THRESHOLD, delay=delay, residue_offset=delay * RAMP_SLOPE)


def current_for(folds, residue, delay_ns):
    """Current in nA that swaps the given folds and leaves the given residue when the window ends."""
    delay = delay_ns * 1e-9
    return CAPACITANCE * (folds * THRESHOLD + residue) / (WINDOW - folds * delay) * 1e9


def current_for_crossing(fold, before_end_ns, delay_ns):
    """Current in nA whose crossing of the given fold lands a time before the window ends."""
    delay = delay_ns * 1e-9
    return fold * CAPACITANCE * THRESHOLD / (WINDOW - before_end_ns * 1e-9 - (fold - 1) * delay) * 1e9


def current_for_swap(fold, before_end_ns, delay_ns):
    """Current in nA whose swap of the given fold lands a time before the window ends."""
    delay = delay_ns * 1e-9
    return fold * CAPACITANCE * THRESHOLD / (WINDOW - before_end_ns * 1e-9 - fold * delay) * 1e9


def residue_for_first_high_sample(sample, delay_ns):
    """Residue at which the comparator rises halfway between two samples, first high at the given one."""
    return THRESHOLD * (1.0 - (sample - 0.5 - delay_ns * 1e-9 / m.CLOCK_PERIOD) / m.RESIDUE_SAMPLES)


def expected(case):
    result = m.convert(channel(case.current_na, case.trim, case.delay_ns))
    return result, replace(case, raw=result.raw, code=result.code, over=int(result.over),
                           under=int(result.under))


def check_margin(case):
    """The result must not move for a change of current or delay far larger than the testbench's rounding."""
    base = expected(case)[0]
    for scale, shift in ((1 + 1e-7, 0.0), (1 - 1e-7, 0.0), (1.0, 0.01), (1.0, -0.01)):
        nudged = m.convert(channel(case.current_na * scale, case.trim, case.delay_ns + shift))
        if (nudged.raw, nudged.over, nudged.under) != (base.raw, base.over, base.under):
            raise ValueError(f"case {case.name} lies on a decision edge of the model")


def validate(cases):
    if not cases or not cases[0].ready or cases[0].single:
        raise ValueError("the first case must be a continuous frame")
    names = set()
    start_falls = -FRAME_CYCLES
    for previous, case in zip([None] + cases, cases):
        if case.name in names or not case.name.replace("_", "").isalnum():
            raise ValueError(f"case name {case.name!r} is repeated or not one word")
        names.add(case.name)
        if not TRIM_MIN <= case.trim <= TRIM_MAX:
            raise ValueError(f"case {case.name}: trim {case.trim} outside {TRIM_MIN}..{TRIM_MAX}")
        if case.wide not in (0, 1) or case.single not in (0, 1) or case.ready not in (0, 1):
            raise ValueError(f"case {case.name}: wide, single and ready are 0 or 1")
        if not case.ready and not case.single:
            raise ValueError(f"case {case.name}: only single mode idles")
        after_idle = previous is not None and not previous.ready
        if after_idle:
            if case.request_cycle != -1 or case.idle_cycles < 1:
                raise ValueError(f"case {case.name}: after idle, requests come in the idle time")
        elif previous is not None and not 0 <= case.request_cycle < FRAME_CYCLES:
            raise ValueError(f"case {case.name}: request cycle {case.request_cycle} outside the frame")
        if case.ready and not case.single and case.idle_cycles and not after_idle:
            raise ValueError(f"case {case.name}: a continuous frame follows a frame at once")
        if (case.start_cycles >= 1) != bool(case.single and case.ready):
            raise ValueError(f"case {case.name}: START is pulsed for single frames only")

        # a request is a rise of START, so START must be seen low between two pulses; times count
        # in cycles from the start of this case's frame
        start_falls -= case.idle_cycles
        if case.start_cycles:
            raised = case.request_cycle - FRAME_CYCLES if case.idle_cycles == 0 else -1
            if raised <= start_falls:
                raise ValueError(f"case {case.name}: its START pulse joins the one before")
            start_falls = raised + case.start_cycles
        if case.ready:
            start_falls -= FRAME_CYCLES


def build_cases():
    cases = [
        Case("mid_scale", 72.0),
        Case("low_end", 8.0, request_cycle=200),
        Case("high_end", 136.0, request_cycle=17),
        Case("above_range", 142.0, delay_ns=25.0, request_cycle=300),
        Case("zero_current", 0.0),
        Case("negative_current", -20.0, request_cycle=55),
        Case("overload", 1700.0, delay_ns=25.0, request_cycle=12),
        Case("overload_wide", 1700.0, delay_ns=25.0, wide=1, request_cycle=250),
        # above the Gm stage's largest current (I0 and both tails, about 2.1 uA), five folds a clock;
        # the current is one that lies clear of a fine-count edge in the model
        Case("overload_full", 2385.0, delay_ns=25.0, request_cycle=40),
    ]

    # fold timing against the end of the window and the residue samples
    delay = 20.0
    cases += [
        Case("late_fold", current_for_crossing(37, 0.5 * delay, delay), delay, request_cycle=100),
        Case("fold_before_end", current_for_swap(37, 30.0, delay), delay, request_cycle=100),
        Case("residue_zero", current_for_swap(37, 3.0, delay), delay, request_cycle=100),
        Case("residue_below_threshold", current_for(36, THRESHOLD - 90e-6, delay), delay, request_cycle=100),
        Case("latency_first_sample", current_for(36, residue_for_first_high_sample(1, delay), delay), delay,
             request_cycle=100),
        Case("latency_last_sample", current_for(36, residue_for_first_high_sample(63, delay), delay), delay,
             request_cycle=100),
        Case("late_fold_slow", current_for_crossing(20, 20.0, 40.0), 40.0, request_cycle=100),
    ]

    # range and trim, each requested at the last cycle before the frame, at the first, and mid-window
    cases += [
        Case("range_to_wide_last_cycle", 52.0, wide=1, request_cycle=339),
        Case("range_to_narrow_first_cycle", 90.0, wide=0, request_cycle=0),
        Case("range_to_wide_mid_window", 100.0, wide=1, request_cycle=130),
        Case("trim_up_last_cycle", 72.0, wide=1, trim=17, request_cycle=339),
        Case("trim_down_first_cycle", 72.0, trim=-32, request_cycle=0),
        Case("trim_top_mid_window", 40.0, trim=31, request_cycle=130),
        Case("trim_negative_low_end", 20.0, trim=-9, request_cycle=260),
    ]

    # single conversions: a request during a frame, from idle, idle without a request, a long pulse
    cases += [
        Case("single_request_in_frame", 80.0, single=1, request_cycle=120, start_cycles=1),
        Case("single_request_first_cycle", 9.0, single=1, request_cycle=0, start_cycles=2, trim=3),
        Case("single_after_idle", 64.0, single=1, request_cycle=50, idle_cycles=5, start_cycles=1, trim=-5),
        Case("idle_after_single", 136.0, single=1, request_cycle=200, idle_cycles=700, ready=0),
        Case("single_long_start", 110.0, single=1, request_cycle=-1, idle_cycles=3, start_cycles=3, wide=1),
        Case("idle_after_long_start", 136.0, single=1, request_cycle=20, idle_cycles=400, ready=0),
        Case("single_from_idle", 30.0, single=1, request_cycle=-1, idle_cycles=1, start_cycles=1, trim=12),
        Case("single_request_last_cycle", 125.0, single=1, request_cycle=339, start_cycles=1),
        Case("single_negative", -5.0, single=1, request_cycle=330, start_cycles=1),
        Case("idle_before_continuous", 136.0, single=1, request_cycle=329, idle_cycles=20, ready=0),
        Case("continuous_from_idle", 72.0, request_cycle=-1, idle_cycles=2),
        Case("continuous_again", 88.0, request_cycle=5, wide=1),
    ]

    # ordinary frames over the current range, with the range, trim and request time drawn as well
    draw = random.Random(7)
    for index in range(16):
        total = draw.uniform(8.0, 136.0)
        trim = draw.randint(TRIM_MIN, TRIM_MAX)
        cases.append(Case(f"spread_{index:02d}", round(total - trim, 6), round(draw.uniform(5.0, 30.0), 3),
                          request_cycle=draw.randrange(FRAME_CYCLES), wide=draw.randint(0, 1), trim=trim))
    cases.append(Case("single_after_continuous", 60.0, single=1, request_cycle=150, idle_cycles=10,
                      start_cycles=1, trim=-3))
    cases.append(Case("back_to_continuous", 72.0, request_cycle=100))
    return cases


def resolve(cases):
    """Round the inputs as written, then fill in the model's result; an idle stretch keeps the last one."""
    validate(cases)
    resolved = []
    for case in cases:
        case = replace(case, current_na=float(f"{case.current_na:.6f}"), delay_ns=float(f"{case.delay_ns:.3f}"))
        if case.ready:
            check_margin(case)
            case = expected(case)[1]
        else:
            last = resolved[-1]
            case = replace(case, raw=last.raw, code=last.code, over=last.over, under=last.under)
        resolved.append(case)
    return resolved


def format_case(case):
    return (f"{case.name:<28} {case.single} {case.current_na:14.6f} {case.delay_ns:7.3f} "
            f"{case.request_cycle:4d} {case.idle_cycles:4d} {case.start_cycles:2d} {case.wide} {case.trim:4d} "
            f"{case.ready} {case.raw:5d} {case.code:5d} {case.over} {case.under}")


def write(path, cases=None):
    cases = resolve(build_cases() if cases is None else cases)
    lines = [f"# generated by {COMMAND} (make logic-cases) from the model; do not edit",
             f"# {COLUMNS}"]
    lines += [format_case(case) for case in cases]
    Path(path).write_text("\n".join(lines) + "\n")
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    options = parser.parse_args()
    cases = write(options.out)
    print(f"{len(cases)} cases written to {options.out}")


if __name__ == "__main__":
    main()
