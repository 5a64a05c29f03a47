import math

import numpy as np
import pytest

from cowhold.spectrum import RecordError, im3_dbc, sfdr_dbc, spectrum


def tone(length, cycles, amplitude, phase=0.3):
    samples = np.arange(length)
    return amplitude * np.sin(2.0 * np.pi * cycles * samples / length + phase)


def db(ratio):
    return 10.0 * math.log10(ratio)


# POWER SCALE

def test_sine_power_is_half_amplitude_squared():
    power = spectrum(0.2 + tone(64, 9, 0.8))

    assert power.shape == (33,)
    assert power[9] == pytest.approx(0.32, rel=1e-12)
    assert power[0] == pytest.approx(0.04, rel=1e-12)
    assert power[8] < 1e-28 and power[10] < 1e-28


# SFDR

def test_spur_60_db_down():
    record = tone(128, 13, 1.0) + tone(128, 40, 1e-3, phase=1.1)

    assert sfdr_dbc(record, 13, expected_length=128) == pytest.approx(60.0, abs=0.01)


def test_third_harmonic_folds_below_nyquist():
    record = tone(128, 47, 1.0) + tone(128, 3 * 47, 1e-3)
    power = spectrum(record)

    others = power.copy()
    others[[0, 47]] = 0.0
    assert int(np.argmax(others)) == 13
    assert sfdr_dbc(record, 47) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("large_bin, small_bin", [(25, 50), (50, 25)])
def test_larger_spur_decides(large_bin, small_bin):
    record = (
        tone(128, 11, 1.0)
        + tone(128, large_bin, 10.0 ** (-50.0 / 20.0))
        + tone(128, small_bin, 10.0 ** (-70.0 / 20.0))
    )

    assert sfdr_dbc(record, 11) == pytest.approx(50.0, abs=0.01)


# IM3

LOW_PRODUCT = 3e-4
HIGH_PRODUCT = 1e-3
IM3_EXPECTED = db((HIGH_PRODUCT**2 / 2.0) / ((0.5**2 / 2.0 + 0.4**2 / 2.0) / 2.0))


@pytest.mark.parametrize("lower_product", [LOW_PRODUCT, HIGH_PRODUCT])
@pytest.mark.parametrize("tones", [(20, 27), (27, 20)])
def test_im3_takes_worse_product(lower_product, tones):
    upper_product = HIGH_PRODUCT if lower_product == LOW_PRODUCT else LOW_PRODUCT
    record = (
        tone(256, 20, 0.5)
        + tone(256, 27, 0.4, phase=0.9)
        + tone(256, 13, lower_product, phase=2.0)
        + tone(256, 34, upper_product, phase=-0.7)
    )

    assert im3_dbc(record, *tones, expected_length=256) == pytest.approx(IM3_EXPECTED, abs=0.01)


def test_im3_product_folds_at_nyquist():
    # tones 57 and 61 give products at 53 and 65, which folds to 63
    record = (
        tone(128, 57, 0.5)
        + tone(128, 61, 0.4, phase=0.9)
        + tone(128, 53, LOW_PRODUCT)
        + tone(128, 65, HIGH_PRODUCT)
    )

    assert im3_dbc(record, 61, 57) == pytest.approx(IM3_EXPECTED, abs=0.01)


def test_im3_refuses_product_on_dc():
    record = tone(128, 10, 0.5) + tone(128, 20, 0.5)

    with pytest.raises(RecordError, match="bin 0"):
        im3_dbc(record, 10, 20)


def test_im3_refuses_adjacent_tones():
    record = tone(128, 20, 0.5) + tone(128, 21, 0.5)

    with pytest.raises(RecordError, match="2 bins apart"):
        im3_dbc(record, 20, 21)


def test_im3_refuses_leaking_tone():
    record = tone(128, 20, 0.5) + tone(128, 27.37, 0.5)

    with pytest.raises(RecordError, match="not coherent"):
        im3_dbc(record, 20, 27)


# REFUSALS

def with_value(value):
    record = tone(128, 13, 1.0)
    record[17] = value
    return record


@pytest.mark.parametrize(
    "record, signal_bin, expected_length, reason",
    [
        (tone(127, 13, 1.0), 13, 128, "expected 128"),
        (tone(8, 1, 1.0), 1, None, "minimum"),
        ([], 13, None, "empty"),
        (with_value(np.nan), 13, None, "non-finite"),
        (with_value(np.inf), 13, None, "non-finite"),
        (tone(128, 10.37, 1.0), 10, None, "not coherent"),
        (tone(128, 21, 1.0), 10, None, "not the largest"),
        (np.zeros(128), 10, None, "not the largest"),
        (tone(128, 13, 1.0), 0, None, "outside"),
        (tone(128, 13, 1.0), 64, None, "outside"),
        (tone(128, 13, 1.0), 13.0, None, "integer"),
    ],
)
def test_refused_records(record, signal_bin, expected_length, reason):
    with pytest.raises(RecordError, match=reason):
        sfdr_dbc(record, signal_bin, expected_length=expected_length)


@pytest.mark.parametrize("neighbour", [12, 14])
def test_leakage_margin_is_40_db(neighbour):
    inside = tone(128, 13, 1.0) + tone(128, neighbour, 10.0 ** (-38.0 / 20.0))
    outside = tone(128, 13, 1.0) + tone(128, neighbour, 10.0 ** (-42.0 / 20.0))

    with pytest.raises(RecordError, match="not coherent"):
        sfdr_dbc(inside, 13)
    assert sfdr_dbc(outside, 13) == pytest.approx(42.0, abs=0.01)


def test_spectrum_refuses_garbled_record():
    with pytest.raises(RecordError, match="non-finite"):
        spectrum(with_value(-np.inf))
    with pytest.raises(RecordError, match="one-dimensional"):
        spectrum(np.ones((16, 2)))
