import pytest

from model.gray import SEQUENCE, fold_steps, gray_next, read_fold_waveform
from model.spice_io import SimulationError


def waveform(codes, spacing=10e-6, high=1.8):
    times, samples = [], []
    for index, code in enumerate(codes):
        times.append(index * spacing)
        samples.append(tuple(high if code >> shift & 1 else 0.0 for shift in (2, 1, 0)))
    return times, samples


def test_gray_sequence_wraps():
    assert [gray_next(code) for code in SEQUENCE] == list(SEQUENCE[1:]) + [SEQUENCE[0]]


def test_clean_count_has_no_invalid_step():
    times, samples = waveform(list(SEQUENCE) * 2 + [0])
    assert fold_steps(times, samples, 0.9, 1e-6) == (16, 0)


def test_backward_and_skipped_steps_are_invalid():
    # 001 back to 000, then 000 to 011 skipping 001
    times, samples = waveform([0b000, 0b001, 0b000, 0b011])
    assert fold_steps(times, samples, 0.9, 1e-6) == (3, 2)


def test_double_count_is_invalid():
    # two valid steps 100 ns apart count one fold twice
    times, samples = waveform([0b000, 0b001, 0b011], spacing=100e-9)
    assert fold_steps(times, samples, 0.9, 1e-6) == (2, 1)
    # the same steps 10 us apart are two folds
    times, samples = waveform([0b000, 0b001, 0b011], spacing=10e-6)
    assert fold_steps(times, samples, 0.9, 1e-6) == (2, 0)


def test_window_limits_the_count():
    times, samples = waveform([0b000, 0b001, 0b011, 0b010], spacing=10e-6)
    assert fold_steps(times, samples, 0.9, 1e-6, start=15e-6) == (1, 0)


def test_threshold_sets_the_level():
    times, samples = waveform([0b000, 0b001], high=0.8)
    assert fold_steps(times, samples, 0.9, 1e-6) == (0, 0)
    assert fold_steps(times, samples, 0.4, 1e-6) == (1, 0)


def test_empty_or_garbled_waveform_fails():
    with pytest.raises(SimulationError):
        fold_steps([], [], 0.9, 1e-6)
    with pytest.raises(SimulationError):
        read_fold_waveform([[0.0, 1.0, 0.0, 1.0, 1e-9, 0.0]])
    with pytest.raises(SimulationError):
        read_fold_waveform([[0.0, 1.0, 0.0]])


def test_reads_three_vectors():
    times, samples = read_fold_waveform([[0.0, 1.8, 0.0, 0.0, 0.0, 1.8], [1e-6, 0.0, 1e-6, 0.0, 1e-6, 1.8]])
    assert times == [0.0, 1e-6]
    assert fold_steps(times, samples, 0.9, 1e-7) == (1, 1)
