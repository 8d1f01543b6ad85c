import math

import pytest

from model import regfold_model as m


def ideal(current, **changes):
    values = dict(current=current, c_total=4e-12, c_carry=0.0, v_trip=0.5, delay=0.0)
    values.update(changes)
    return m.Channel(**values)


def test_known_mid_scale_code():
    result = m.convert(ideal(73.2e-9))
    assert result.folds == 36
    assert result.residue == pytest.approx(0.3, abs=1e-9)
    assert result.fine == 38
    assert result.raw == 2342
    assert result.code == 2086


def test_capacitance_scales_the_fold_count():
    assert m.convert(ideal(73.2e-9, c_total=8e-12)).folds == 18


def test_delay_loses_charge_at_every_fold():
    lossless = m.convert(ideal(72e-9))
    lossy = m.convert(ideal(72e-9, delay=100e-9))
    assert lossy.raw < lossless.raw
    # 36 folds lose 36 * 100 ns of 72 nA, about 0.26 mV each on 4 pF: about 1 LSB in all
    assert lossless.raw - lossy.raw == pytest.approx(36 * 72e-9 * 100e-9 / 4e-12 / 0.5 * 64, abs=1.5)


def test_positive_comparator_offset_lowers_fine():
    base = m.convert(ideal(73.2e-9))
    shifted = m.convert(ideal(73.2e-9, residue_offset=0.02))
    assert shifted.fine < base.fine
    assert base.fine - shifted.fine == pytest.approx(0.02 / 0.5 * 64, abs=1)


def test_carried_charge_shortens_later_folds():
    base = m.convert(ideal(72.5e-9))
    carried = m.convert(ideal(72.5e-9, c_carry=16e-15))
    assert carried.raw > base.raw


def test_late_crossing_reads_as_one_more_fold():
    delay = 20e-9
    window = m.INTEGRATE_CYCLES * m.CLOCK_PERIOD
    current = 37 * 4e-12 * 0.5 / (window - 0.5 * delay - 36 * delay)
    result = m.convert(ideal(current, delay=delay))
    assert result.folds == 36
    assert result.fine == 64
    assert result.raw == 64 * 37


def test_negative_current_reads_under():
    result = m.convert(ideal(-10e-9))
    assert (result.raw, result.code, result.under, result.over) == (0, 0, True, False)


def test_overload_reads_over():
    result = m.convert(ideal(1.7e-6))
    assert result.over and result.code == 4095 and result.raw <= 8191


def test_leakage_lowers_the_code():
    assert m.convert(ideal(73.2e-9, leakage=50e-12)).raw < m.convert(ideal(73.2e-9)).raw


def test_white_noise_through_the_window():
    window = 1e-3
    frequencies = [i * 2.0 for i in range(1, 500000)]
    density = [1e-14] * len(frequencies)
    sigma = m.windowed_noise(frequencies, density, window=window, start=0.0)
    assert sigma == pytest.approx(math.sqrt(1e-14 / (2 * window)), rel=0.01)


def test_flicker_starts_at_one_hertz():
    frequencies = [10 ** (i / 100) for i in range(-200, 600)]
    density = [1e-12 / f for f in frequencies]
    from_one = m.windowed_noise(frequencies, density, start=1.0)
    from_tenth = m.windowed_noise(frequencies, density, start=0.1)
    assert from_tenth > from_one


def test_noise_needs_rising_frequencies():
    with pytest.raises(ValueError):
        m.windowed_noise([10.0, 5.0, 20.0], [1.0, 1.0, 1.0], start=1.0)
    with pytest.raises(ValueError):
        m.windowed_noise([0.5], [1.0], start=1.0)


def test_reset_noise_known_value():
    sigma = m.reset_noise(4e-12, 300.0, 1, 4e-6, 1e-3)
    assert sigma == pytest.approx(math.sqrt(m.BOLTZMANN * 300 * 4e-12) / 4e-9, rel=1e-9)


def test_constant_threshold_shift_loses_n_c_vos():
    shift = 0.01
    base = m.convert(ideal(73.2e-9))
    shifted = m.convert(ideal(73.2e-9, v_trip=0.5 + shift))
    # each fold removes C (Vth + Vos) and counts C Vth; one count is C Vth / 64 of charge
    lost_charge = shifted.folds * 4e-12 * shift
    assert base.raw - shifted.raw == pytest.approx(lost_charge / (4e-12 * 0.5 / 64), abs=1.0)


def test_slow_comparator_noise_adds_coherently():
    # all the power in a line far below the fold rate acts as a constant shift of every threshold
    shift, current, gm, window = 1e-3, 72e-9, 4e-6, 1e-3
    frequencies = [1e-4, 2e-4, 2.0000001e-4, 1e9]
    density = [shift ** 2 / 1e-4] * 2 + [0.0, 0.0]
    noise = m.comparator_noise(frequencies, density, current, gm, window=window, start=0.0)
    folds = current * window / (4e-12 * 0.5)
    assert noise.coherent == pytest.approx(folds * 4e-12 * shift / (gm * window), rel=1e-5)
    assert noise.independent == 0.0


def test_fast_comparator_noise_adds_in_power():
    current, gm, window = 72e-9, 4e-6, 1e-3
    frequencies = [1.0, 1e5, 1.00000001e5, 1e8]
    density = [0.0, 0.0, 1e-16, 1e-16]
    rms = math.sqrt(1e-16 * (1e8 - 1e5))
    noise = m.comparator_noise(frequencies, density, current, gm, window=window, start=1.0)
    folds = current * window / (4e-12 * 0.5)
    assert noise.coherent == 0.0
    assert noise.independent == pytest.approx(rms * 4e-12 * math.sqrt(folds + 1) / (gm * window), rel=1e-6)


def test_comparator_noise_splits_at_the_fold_rate():
    # white density from 1 Hz to 1 MHz; the fold rate at 72 nA is 36 kHz
    frequencies = [10 ** (i / 20) for i in range(0, 121)]
    density = [1e-12] * len(frequencies)
    noise = m.comparator_noise(frequencies, density, 72e-9, 4e-6)
    fast = math.sqrt(1e-12 * (1e6 - 36e3))
    assert noise.independent == pytest.approx(fast * 4e-12 * math.sqrt(37) / (4e-6 * 1e-3), rel=1e-6)
    assert noise.total > noise.independent


def test_band_edges_are_interpolated():
    frequencies = [1.0, 1e3, 1e6]
    density = [2e-12] * 3
    assert m.band_noise(frequencies, density, start=10.0, stop=100.0) == pytest.approx(
        math.sqrt(2e-12 * 90.0), rel=1e-9)


def test_residue_offset_follows_the_level():
    table = [(0.05, 0.004), (0.45, -0.004)]
    channel = ideal(73.2e-9, residue_offset=table)
    assert channel.offset_at(0.25) == pytest.approx(0.0)
    assert channel.offset_at(0.15) == pytest.approx(0.002)
    assert channel.offset_at(0.0) == pytest.approx(0.004)
    assert channel.offset_at(0.6) == pytest.approx(-0.004)
    # the same table in the other order
    assert ideal(73.2e-9, residue_offset=table[::-1]).offset_at(0.35) == pytest.approx(-0.002)
    # a residue of 0.3 V meets an offset of -1 mV, which lifts fine against no offset
    assert m.convert(channel).fine >= m.convert(ideal(73.2e-9)).fine


def test_empty_offset_table_fails():
    with pytest.raises(ValueError):
        m.convert(ideal(73.2e-9, residue_offset=[]))


def test_capacitors_take_turns():
    # 20 pC in the window: folds of 2 and 2.2 pC alternate, nine fit, the tenth capacitor holds the rest
    window = m.INTEGRATE_CYCLES * m.CLOCK_PERIOD
    current = 20e-12 / window
    small_first = m.integrate_window(ideal(current, c_total=4e-12, c_total_2=4.4e-12))
    assert small_first[0] == 9
    assert small_first[1] == pytest.approx((20e-12 - 5 * 2e-12 - 4 * 2.2e-12) / 4.4e-12, rel=1e-9)
    large_first = m.integrate_window(ideal(current, c_total=4.4e-12, c_total_2=4e-12))
    assert large_first[0] == 9
    assert large_first[1] == pytest.approx((20e-12 - 5 * 2.2e-12 - 4 * 2e-12) / 4e-12, rel=1e-9)


def test_equal_capacitors_need_no_second_value():
    assert m.convert(ideal(73.2e-9, c_total_2=4e-12)) == m.convert(ideal(73.2e-9))
