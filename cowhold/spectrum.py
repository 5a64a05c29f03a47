import math
import operator

import numpy as np

MIN_LENGTH = 16
LEAKAGE_MARGIN_DB = 40.0


class RecordError(ValueError):
    """A record that cannot give a trustworthy figure."""


def _checked_record(record, expected_length=None):
    values = np.asarray(record, dtype=float)
    if values.ndim != 1:
        raise RecordError(f"record must be one-dimensional, got shape {values.shape}")
    if values.size == 0:
        raise RecordError("record is empty")
    if values.size < MIN_LENGTH:
        raise RecordError(f"record length {values.size} is below the minimum of {MIN_LENGTH}")
    if expected_length is not None and values.size != expected_length:
        raise RecordError(f"record length {values.size} differs from the expected {expected_length}")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"record holds {np.count_nonzero(~np.isfinite(values))} non-finite values")
    return values


def _checked_bin(bin_index, length, name):
    try:
        index = operator.index(bin_index)
    except TypeError:
        raise RecordError(f"{name} must be an integer, got {bin_index!r}") from None
    if not 1 <= index <= length // 2 - 1:
        raise RecordError(f"{name} {index} lies outside 1..{length // 2 - 1}")
    return index


def _power(values):
    length = values.size
    power = np.abs(np.fft.rfft(values) / length) ** 2

    # fold negative frequencies, except DC and an even record's Nyquist bin
    top = power.size if length % 2 else power.size - 1
    power[1:top] *= 2.0
    return power


def _check_tones(power, tones):
    others = np.ones(power.size, dtype=bool)
    others[0] = False
    others[list(tones)] = False
    largest_other = power[others].max()

    # tone presence
    for tone in tones:
        if not power[tone] > largest_other:
            spur = int(np.flatnonzero(others)[np.argmax(power[others])])
            raise RecordError(
                f"bin {tone} is not the largest non-DC bin (bin {spur} is larger), "
                "so the tone is missing or in the wrong bin"
            )

    # Leakage skirt. A harmonic or IM3 product that folds onto the bin next
    # to a tone and sits within the margin is refused as leakage as well, so
    # benches must choose bins that keep their distortion off those neighbours.
    limit = 10.0 ** (-LEAKAGE_MARGIN_DB / 10.0)
    for tone in tones:
        for neighbour in (tone - 1, tone + 1):
            if 1 <= neighbour < power.size and power[neighbour] > limit * power[tone]:
                level = 10.0 * math.log10(power[neighbour] / power[tone])
                raise RecordError(
                    f"record is not coherent: bin {neighbour} is at {level:.1f} dB "
                    f"from the tone in bin {tone}, within {LEAKAGE_MARGIN_DB:g} dB"
                )


def _folded(bin_index, length):
    folded = bin_index % length
    return length - folded if folded > length // 2 else folded


def spectrum(record, expected_length=None):
    """Single-sided power per bin 0..N/2, a sine of amplitude A giving A**2/2."""
    return _power(_checked_record(record, expected_length))


def sfdr_dbc(record, signal_bin, expected_length=None):
    """Signal power over the largest other non-DC bin, in dB."""
    values = _checked_record(record, expected_length)
    signal = _checked_bin(signal_bin, values.size, "signal bin")
    power = _power(values)
    _check_tones(power, (signal,))

    spurs = np.delete(power[1:], signal - 1)
    worst = spurs.max()
    if worst == 0.0:
        return math.inf
    return 10.0 * math.log10(power[signal] / worst)


def im3_dbc(record, bin1, bin2, expected_length=None):
    """Worse third-order product relative to the mean tone power, in dB."""
    values = _checked_record(record, expected_length)
    length = values.size
    first = _checked_bin(bin1, length, "first tone bin")
    second = _checked_bin(bin2, length, "second tone bin")

    # Adjacent tones sit on each other's leakage neighbour, and their IM3
    # products would too, so the test cannot tell distortion from leakage.
    if abs(first - second) < 2:
        raise RecordError(f"tones in bins {first} and {second} must be at least 2 bins apart")

    products = (_folded(2 * first - second, length), _folded(2 * second - first, length))
    for product in products:
        if product == 0 or product in (first, second):
            raise RecordError(
                f"IM3 product folds onto bin {product}, where it cannot be measured"
            )

    power = _power(values)
    _check_tones(power, (first, second))

    tone_power = 0.5 * (power[first] + power[second])
    worst = max(power[product] for product in products)
    if worst == 0.0:
        return -math.inf
    return 10.0 * math.log10(worst / tone_power)
