import pytest

from model import trim


def test_ramp_level_for_a_span_inverse_in_the_level():
    # a span of 4600 counts at 0.5 V, as at ff, needs 0.5 * 4600 / 4032 V
    level, span = trim.ramp_for_span(lambda level: 2300.0 / level)
    assert level == pytest.approx(0.5 * 4600 / trim.SPAN_RAW, rel=1e-3)
    assert abs(span - trim.SPAN_RAW) <= 2


def test_narrow_span_lowers_the_level():
    level, _ = trim.ramp_for_span(lambda level: 1800.0 / level)
    assert level < 0.5


def test_span_that_never_meets_the_target_fails():
    with pytest.raises(ValueError):
        trim.ramp_for_span(lambda level: 3000.0)
    with pytest.raises(ValueError):
        trim.ramp_for_span(lambda level: -10.0)


def test_best_code_centres_mid_scale():
    # 32 raw counts a code, 0 V reads 2304 + 100 at code 0
    raw = lambda code: trim.MID_RAW + 100 + 32 * code
    assert trim.best_code(raw, range(-32, 32)) == -3
    raw = lambda code: trim.MID_RAW - 100 + 32 * code
    assert trim.best_code(raw, range(-32, 32)) == 3


def test_best_code_tie_goes_to_the_smaller_code():
    raw = lambda code: trim.MID_RAW + 16 + 32 * code
    assert trim.best_code(raw, range(-32, 32)) == 0
    assert trim.best_code(raw, reversed(range(-32, 32))) == 0


def test_residual_offset_known_answer_and_sign():
    # 126 counts a mV, reading 63 counts high at 0 V: mid-scale lies at -0.5 mV
    assert trim.residual_offset(trim.MID_RAW + 63, 288, 4320, 16.0) == pytest.approx(-0.5)
    assert trim.residual_offset(trim.MID_RAW - 63, 288, 4320, 16.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        trim.residual_offset(trim.MID_RAW, 4320, 288, 16.0)


def load_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def chain_log(skip=None, garble=None):
    lines = ["current_zero_na = 72.0"]
    for unsigned in range(64):
        if unsigned == skip:
            continue
        signed = unsigned - 64 if unsigned >= 32 else unsigned
        value = garble if unsigned == 3 and garble else f"{72.0 + signed:.6e}"
        lines.append(f"trim_point {unsigned} {value}")
    return "\n".join(lines)


def test_trim_points_map_twos_complement():
    currents = load_bench().dac_currents(chain_log(), range(-32, 32))
    assert currents[0] == pytest.approx(72e-9)
    assert currents[31] == pytest.approx(103e-9)
    assert currents[-1] == pytest.approx(71e-9)
    assert currents[-32] == pytest.approx(40e-9)


def test_missing_or_garbled_trim_point_fails():
    bench = load_bench()
    from model.spice_io import SimulationError
    with pytest.raises(SimulationError):
        bench.dac_currents(chain_log(skip=40), range(-32, 32))
    for garble in ("nan?", "nan", "1.0e"):
        with pytest.raises(SimulationError):
            bench.dac_currents(chain_log(garble=garble), range(-32, 32))
    with pytest.raises(SimulationError):
        bench.dac_currents("trim_point 64 1.0\n" + chain_log(), range(-32, 32))


def test_residual_steps_against_the_neighbouring_code():
    # 2304 lies 10 counts above the result and the next code is 30 counts up
    assert trim.residual_steps(trim.MID_RAW - 10, trim.MID_RAW + 20) == pytest.approx(1 / 3)
    assert trim.residual_steps(trim.MID_RAW + 10, trim.MID_RAW - 20) == pytest.approx(-1 / 3)
    # a code past mid-scale against a neighbour on the wrong side reads beyond half a step
    assert trim.residual_steps(trim.MID_RAW - 20, trim.MID_RAW - 50) == pytest.approx(2 / 3)
    with pytest.raises(ValueError):
        trim.residual_steps(trim.MID_RAW, trim.MID_RAW)
