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


def bowed_ramp(bow, step=1.0 / 16000):
    """Ramp over -1..1 V of a 1000 code/V transfer with a quadratic bow of the given codes at the ends."""
    points = int(round(2.0 / step)) + 1
    codes = [math.floor(1000.0 * v + bow * v * v + 2000.3) for v in (-1.0 + k * step for k in range(points))]
    return m.ramp_levels(-1.0, step, codes)


def test_linear_transfer_has_no_inl():
    levels = bowed_ramp(0.0)
    for line in ("best", "ends"):
        inl = [value for _, value in m.inl_from_levels(levels, line)]
        assert abs(m.worst(inl)) < 0.05


def test_quadratic_bow_gives_its_known_inl():
    levels = bowed_ramp(6.0)
    # x^2 on -1..1 against its best-fit line (1/3) is 2/3 high at the ends and 1/3 low in the middle
    best = [value for _, value in m.inl_from_levels(levels, "best")]
    assert m.worst(best) == pytest.approx(4.0, abs=0.1)
    assert min(best) == pytest.approx(-2.0, abs=0.1)
    ends = [value for _, value in m.inl_from_levels(levels, "ends")]
    assert m.worst(ends) == pytest.approx(-6.0, abs=0.1)


def test_bow_of_the_other_sign_turns_the_inl():
    best = [value for _, value in m.inl_from_levels(bowed_ramp(-6.0), "best")]
    assert m.worst(best) == pytest.approx(-4.0, abs=0.1)


def test_ramp_levels_of_a_known_staircase():
    # codes 5, 5, 6, 6, 6, 7, 8, 8 sampled every 0.1 V from 1 V
    levels = m.ramp_levels(1.0, 0.1, [5, 5, 6, 6, 6, 7, 8, 8])
    assert [code for code, _ in levels] == [6, 7, 8]
    assert [level for _, level in levels] == pytest.approx([1.15, 1.45, 1.55])


def test_missing_code_shares_its_level():
    levels = dict(m.ramp_levels(0.0, 1.0, [1, 1, 3, 3, 4, 4]))
    assert levels[2] == levels[3]


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert m.worst([1.0, -3.0, 2.0]) == -3.0
    assert m.worst([2.0, -3.0, 1.0]) == -3.0
    assert m.worst([-1.0, 3.0, -2.0]) == 3.0
    assert m.worst([-2.0, 3.0, -1.0]) == 3.0


@pytest.mark.parametrize("step, codes", [(0.0, [1, 2, 3, 4]), (-0.1, [1, 2, 3, 4]), (0.1, [2, 2, 2]),
                                         (0.1, [1, 2])])
def test_bad_ramps_fail(step, codes):
    with pytest.raises(ValueError):
        m.ramp_levels(0.0, step, codes)


def test_falling_transfer_and_unknown_line_fail():
    with pytest.raises(ValueError):
        m.inl_from_levels([(1, 0.3), (2, 0.2), (3, 0.1)])
    with pytest.raises(ValueError):
        m.inl_from_levels([(1, 0.1), (2, 0.2)], "middle")
    with pytest.raises(ValueError):
        m.worst([])


def test_interpolation_between_points_and_outside():
    points = [(-1.0, 10.0), (0.0, 20.0), (1.0, 40.0)]
    assert m.interpolate(points, 0.5) == pytest.approx(30.0)
    assert m.interpolate(points, -0.5) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        m.interpolate(points, 1.5)
    with pytest.raises(ValueError):
        m.interpolate([(0.0, 1.0), (0.0, 2.0)], 0.0)


def test_delay_is_straight_in_log_log():
    points = [(100e-9, 20e-9), (10e-9, 40e-9)]
    assert m.delay_at(points, math.sqrt(10e-9 * 100e-9)) == pytest.approx(math.sqrt(20e-9 * 40e-9))
    # below the lowest current the slower ramp keeps lengthening the delay
    assert m.delay_at(points, 1e-9) == pytest.approx(80e-9)
    assert m.delay_at(points, 1000e-9) == pytest.approx(10e-9)
    with pytest.raises(ValueError):
        m.delay_at([(10e-9, 40e-9)], 10e-9)
    with pytest.raises(ValueError):
        m.delay_at([(10e-9, 40e-9), (100e-9, -1e-9)], 10e-9)


def test_longer_fold_delay_bows_the_transfer_down():
    def raw(vin, delay_scale):
        current = 72e-9 + 4e-6 * vin
        delay = delay_scale * m.delay_at([(8e-9, 29e-9), (136e-9, 18e-9)], current)
        return m.convert(ideal(current, delay=delay)).raw

    def inl(delay_scale):
        step = 16e-3 / 4000
        codes = [raw(-16e-3 + k * step / 8, delay_scale) for k in range(8 * 8000 + 1)]
        levels = m.ramp_levels(-16e-3, step / 8, codes)
        return m.worst([value for _, value in m.inl_from_levels(levels, "best")])

    assert abs(inl(10.0)) > 3 * abs(inl(1.0))


def test_conversion_noise_adds_its_terms_in_power():
    # a white comparator density, all of it above the fold rate, and 3 uV from the chain
    frequencies, density = [1.0, 1e6, 1.00000001e6, 1e8], [0.0, 0.0, 1e-16, 1e-16]
    noise = m.conversion_noise(3e-6, (frequencies, density), 72e-9, 4e-6, 300.0)
    resets = m.reset_noise(4e-12, 300.0, 37, 4e-6, 1e-3)
    fast = math.sqrt(1e-16 * (1e8 - 1e6)) * 4e-12 * math.sqrt(37) / (4e-6 * 1e-3)
    assert noise.reset == pytest.approx(resets, rel=1e-9)
    assert noise.independent == pytest.approx(fast, rel=1e-6)
    assert noise.total == pytest.approx(math.sqrt(9e-12 + resets ** 2 + fast ** 2), rel=1e-9)


def test_lower_threshold_raises_the_decision_terms():
    # half the threshold doubles the folds and the coherent factor I / (Gm Vth)
    frequencies, density = [1.0, 1e3, 1.000001e3, 1e9], [1e-12, 1e-12, 0.0, 0.0]
    full = m.conversion_noise(0.0, (frequencies, density), 72e-9, 4e-6, 300.0, threshold=0.5)
    half = m.conversion_noise(0.0, (frequencies, density), 72e-9, 4e-6, 300.0, threshold=0.25)
    assert full.coherent > 0
    assert half.coherent == pytest.approx(2 * full.coherent, rel=1e-6)
    assert half.reset == pytest.approx(full.reset * math.sqrt(73 / 37), rel=1e-9)
    assert half.gm_stage == full.gm_stage == 0.0
