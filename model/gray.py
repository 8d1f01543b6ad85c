"""Reading the core's Gray fold count from simulated waveforms."""

from model.spice_io import SimulationError

SEQUENCE = (0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100)


def gray_next(code):
    return SEQUENCE[(SEQUENCE.index(code) + 1) % len(SEQUENCE)]


def digitise(bits, threshold):
    """Code of one time point from the voltages of FOLDS2, FOLDS1, FOLDS0."""
    code = 0
    for voltage in bits:
        code = (code << 1) | (1 if voltage > threshold else 0)
    return code


def fold_steps(times, samples, threshold, shortest_fold, start=0.0, stop=float("inf")):
    """Count changes of the fold count between start and stop, and the invalid ones among them.

    A change is invalid when it is not the next Gray code, or when it comes sooner than the
    shortest fold after the change before it (one fold counted twice).
    """
    if len(times) != len(samples) or len(times) < 2:
        raise SimulationError("the fold count waveform is empty or its columns differ in length")
    previous_code = None
    previous_time = None
    steps = 0
    invalid = 0
    for time, bits in zip(times, samples):
        if time < start or time > stop:
            continue
        code = digitise(bits, threshold)
        if previous_code is not None and code != previous_code:
            steps += 1
            if code != gray_next(previous_code):
                invalid += 1
            elif previous_time is not None and time - previous_time < shortest_fold:
                invalid += 1
            previous_time = time
        previous_code = code
    return steps, invalid


def read_fold_waveform(rows):
    """Times and FOLDS2..0 voltages from wrdata rows of three vectors (time, value pairs)."""
    times, samples = [], []
    for row in rows:
        if len(row) != 6 or not (row[0] == row[2] == row[4]):
            raise SimulationError(f"fold waveform row is not three vectors on one time scale: {row}")
        times.append(row[0])
        samples.append((row[1], row[3], row[5]))
    return times, samples
