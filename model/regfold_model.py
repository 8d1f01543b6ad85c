"""Behavioural model of the regfold channel: fold count, residue and noise."""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23

CLOCK_PERIOD = 1.0 / 256e3
INTEGRATE_CYCLES = 256
SETTLE_CYCLES = 4
RESIDUE_SAMPLES = 64
RAMP_HIGH = 0.5
CODE_OFFSET = 256
CODE_MAX = 4095
FOLD_MAX = 127
RAW_MAX = 8191


@dataclass
class Channel:
    """Block parameters at one corner, all in SI units."""

    current: float          # integrator current into X
    c_total: float          # X, C1 and sense node together
    c_carry: float          # part of c_total on X, carried into the empty capacitor
    v_trip: float           # static rising trip of the comparator with VRAMP at the threshold
    delay: float            # threshold crossing to swap at this current
    leakage: float = 0.0    # current lost from the integrating node
    hold_step: float = 0.0  # capacitor step as its integrate switch opens
    residue_offset: object = 0.0  # held residue minus VRAMP when the comparator rises on the ramp,
                                  # one value or (level, offset) pairs rising in level
    window: float = INTEGRATE_CYCLES * CLOCK_PERIOD
    c_total_2: float = None  # the same with C2 active, when it differs from C1
    ramp_high: float = RAMP_HIGH  # VRAMP during integration, where the residue ramp starts

    def capacitance(self, fold):
        """Total capacitance while the capacitor of the given fold (0 for the first) integrates."""
        if fold % 2 and self.c_total_2 is not None:
            return self.c_total_2
        return self.c_total

    def offset_at(self, level):
        """Residue trip offset at a residue level, straight between the given levels."""
        if isinstance(self.residue_offset, (int, float)):
            return float(self.residue_offset)
        points = sorted(self.residue_offset)
        if not points:
            raise ValueError("the residue offset table is empty")
        if level <= points[0][0]:
            return points[0][1]
        for (l0, o0), (l1, o1) in zip(points, points[1:]):
            if level <= l1:
                return o0 + (o1 - o0) * (level - l0) / (l1 - l0)
        return points[-1][1]


@dataclass
class Result:
    folds: int
    residue: float
    fine: int
    raw: int
    code: int
    over: bool
    under: bool


def integrate_window(channel):
    """Folds swapped inside the window and the active capacitor voltage when it ends.

    The first fold starts from an empty node, and C1 and C2 take turns. At every swap the full
    capacitor takes its charge at v_peak away, and X carries c_carry * v_peak into the empty one.
    """
    net = channel.current - channel.leakage
    if net <= 0.0:
        return 0, 0.0
    time = 0.0
    v_start = 0.0
    folds = 0
    while True:
        slope = net / channel.capacitance(folds)
        if v_start >= channel.v_trip:
            raise ValueError(f"the carried charge starts a capacitor at {v_start} V, above the trip")
        swap = time + (channel.v_trip - v_start) / slope + channel.delay
        if swap >= channel.window:
            return folds, v_start + slope * (channel.window - time)
        v_peak = channel.v_trip + slope * channel.delay
        folds += 1
        time = swap
        v_start = channel.c_carry * v_peak / channel.capacitance(folds)


def residue_count(channel, residue, folds=0):
    """Samples of the falling ramp during which the comparator is high."""
    c_hold = channel.capacitance(folds) - channel.c_carry
    fine = 0
    for sample in range(RESIDUE_SAMPLES):
        held_for = (SETTLE_CYCLES + sample) * CLOCK_PERIOD
        voltage = residue + channel.hold_step - channel.leakage * held_for / c_hold
        ramp = channel.ramp_high * (1.0 - sample / RESIDUE_SAMPLES)
        if voltage - channel.offset_at(voltage) > ramp:
            fine += 1
    return fine


def convert(channel):
    folds, residue = integrate_window(channel)
    fine = residue_count(channel, residue, folds)
    counted = min(folds, FOLD_MAX)
    total = 64 * counted + fine
    raw = min(total, RAW_MAX)
    over = folds > FOLD_MAX or total > CODE_OFFSET + CODE_MAX
    under = not over and total < CODE_OFFSET
    code = CODE_MAX if over else (0 if under else total - CODE_OFFSET)
    return Result(folds, residue, fine, raw, code, over, under)


def window_weight(frequency, window):
    """Power gain of averaging over the window: |sin(pi f T) / (pi f T)|^2."""
    x = math.pi * frequency * window
    return 1.0 if x == 0.0 else (math.sin(x) / x) ** 2


def _log_interpolate(frequencies, density, frequency):
    """Density at a frequency between two points, straight in log-log."""
    for (f0, s0), (f1, s1) in zip(zip(frequencies, density), zip(frequencies[1:], density[1:])):
        if f0 <= frequency <= f1:
            if s0 <= 0.0 or s1 <= 0.0:
                return s0 + (s1 - s0) * (frequency - f0) / (f1 - f0)
            share = math.log(frequency / f0) / math.log(f1 / f0)
            return math.exp(math.log(s0) + share * math.log(s1 / s0))
    raise ValueError(f"{frequency} Hz lies outside the noise spectrum")


def band_noise(frequencies, density, start=1.0, stop=math.inf, window=None):
    """RMS of a one-sided density (V^2/Hz) between start and stop, through the window if one is given.

    Trapezoidal sum on the given points, which must rise in frequency; the band edges are
    interpolated when they fall between points.
    """
    for f0, f1 in zip(frequencies, frequencies[1:]):
        if f1 <= f0:
            raise ValueError("noise frequencies must rise")
    points = [(f, s) for f, s in zip(frequencies, density) if start <= f <= stop]
    for edge in (start, stop):
        if frequencies[0] < edge < frequencies[-1] and all(f != edge for f, _ in points):
            points.append((edge, _log_interpolate(frequencies, density, edge)))
    points.sort()
    if len(points) < 2:
        raise ValueError("the noise spectrum has fewer than two points in the band")
    if window is not None:
        points = [(f, s * window_weight(f, window)) for f, s in points]
    total = 0.0
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        total += 0.5 * (s0 + s1) * (f1 - f0)
    return math.sqrt(total)


def windowed_noise(frequencies, density, window=INTEGRATE_CYCLES * CLOCK_PERIOD, start=1.0):
    """RMS of an input-referred one-sided density (V^2/Hz) seen through the window, from start on."""
    return band_noise(frequencies, density, start=start, window=window)


def reset_noise(capacitance, temperature, resets, transconductance, window):
    """Input-referred kTC noise of the capacitor resets in one conversion."""
    charge = math.sqrt(BOLTZMANN * temperature * capacitance) * math.sqrt(resets)
    return charge / (transconductance * window)


@dataclass
class DecisionNoise:
    coherent: float      # input-referred, from comparator noise below the fold rate
    independent: float   # input-referred, from comparator noise above it

    @property
    def total(self):
        return math.hypot(self.coherent, self.independent)


def comparator_noise(frequencies, density, current, transconductance, capacitance=4e-12,
                     threshold=RAMP_HIGH, window=INTEGRATE_CYCLES * CLOCK_PERIOD, start=1.0):
    """Input-referred effect of the comparator's noise (density at its input, V^2/Hz) on a conversion.

    Each fold removes C (Vth + vn) and counts C Vth. Noise slower than the fold rate shifts every
    threshold of the window alike, so its window average adds over the N folds into N C vn, which is
    I / (Gm Vth) times vn at the input. Faster noise is independent from one decision to the next,
    and the N folds and the residue decision add in power.
    """
    fold_rate = current / (capacitance * threshold)
    folds = current * window / (capacitance * threshold)
    slow = band_noise(frequencies, density, start=start, stop=fold_rate, window=window)
    fast = band_noise(frequencies, density, start=fold_rate)
    coherent = slow * current / (transconductance * threshold)
    independent = fast * capacitance * math.sqrt(folds + 1) / (transconductance * window)
    return DecisionNoise(coherent, independent)


@dataclass
class ConversionNoise:
    gm_stage: float      # input-referred, the chain's .noise through the window
    reset: float         # kTC of the capacitor resets
    coherent: float      # comparator below the fold rate
    independent: float   # comparator above it

    @property
    def total(self):
        return math.sqrt(self.gm_stage ** 2 + self.reset ** 2 + self.coherent ** 2 + self.independent ** 2)


def conversion_noise(gm_stage, comparator_spectrum, current, transconductance, temperature, capacitance=4e-12,
                     threshold=RAMP_HIGH, window=INTEGRATE_CYCLES * CLOCK_PERIOD):
    """Input-referred noise terms of one conversion at an integrator current.

    The fold charge is the capacitance times the threshold, which the trim sets through VRAMP, so the
    number of resets and decisions follows both.
    """
    folds = round(current * window / (capacitance * threshold))
    resets = reset_noise(capacitance, temperature, folds + 1, transconductance, window)
    decisions = comparator_noise(*comparator_spectrum, current, transconductance, capacitance, threshold, window)
    return ConversionNoise(gm_stage, resets, decisions.coherent, decisions.independent)


def interpolate(points, x):
    """Value at x, straight between (x, y) points that rise in x; x must lie within them."""
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if x1 <= x0:
            raise ValueError("interpolation points must rise")
    if not points[0][0] <= x <= points[-1][0]:
        raise ValueError(f"{x} lies outside {points[0][0]} to {points[-1][0]}")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def delay_at(points, current):
    """Fold delay at a current, straight in log-log between (current, delay) points.

    Beyond the measured currents the end segment is extended, so a current below the lowest point
    gets the longer delay of a slower ramp.
    """
    if len(points) < 2:
        raise ValueError("the fold delay needs at least two currents")
    points = sorted(points)
    if any(i <= 0 or d <= 0 for i, d in points):
        raise ValueError("fold delays and their currents must be positive")
    if current <= 0:
        return points[0][1]
    segment = 0
    while segment < len(points) - 2 and current > points[segment + 1][0]:
        segment += 1
    (i0, d0), (i1, d1) = points[segment], points[segment + 1]
    share = math.log(current / i0) / math.log(i1 / i0)
    return math.exp(math.log(d0) + share * math.log(d1 / d0))


def ramp_levels(start, step, codes):
    """Code transition levels from a slow ramp sampled every step from start (ramp histogram).

    The level of code k is where the ramp has spent all its samples below k. The first and last codes
    seen are cut by the ramp's ends, so levels are given from the second code to the last.
    """
    if step <= 0:
        raise ValueError("the ramp must rise")
    if len(codes) < 3:
        raise ValueError("the ramp holds fewer than three samples")
    first, last = min(codes), max(codes)
    if last - first < 2:
        raise ValueError("the ramp spans fewer than three codes")
    counts = [0] * (last - first + 1)
    for code in codes:
        counts[code - first] += 1
    levels = []
    below = counts[0]
    for code in range(first + 1, last + 1):
        levels.append((code, start + step * (below - 0.5)))
        below += counts[code - first]
    return levels


def inl_from_levels(levels, line="best"):
    """INL of each code in LSB, positive where the code lies above the line.

    The line is the least-squares fit of the transition levels ("best") or runs through the first and
    last of them ("ends"); its slope is the LSB.
    """
    if len(levels) < 2:
        raise ValueError("INL needs at least two transition levels")
    codes = [code for code, _ in levels]
    inputs = [level for _, level in levels]
    if line == "best":
        mean_code = sum(codes) / len(codes)
        mean_input = sum(inputs) / len(inputs)
        spread = sum((c - mean_code) ** 2 for c in codes)
        lsb = sum((c - mean_code) * (v - mean_input) for c, v in zip(codes, inputs)) / spread
        offset = mean_input - lsb * mean_code
    elif line == "ends":
        lsb = (inputs[-1] - inputs[0]) / (codes[-1] - codes[0])
        offset = inputs[0] - lsb * codes[0]
    else:
        raise ValueError(f"unknown INL line {line!r}")
    if lsb <= 0:
        raise ValueError("the transfer does not rise")
    return [(code, (offset + lsb * code - level) / lsb) for code, level in levels]


def worst(values):
    """Largest magnitude of a list of numbers, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
