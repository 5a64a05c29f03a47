from pathlib import Path

import numpy as np
import pytest

from cowhold.sampling import fit_sine, read_wrdata, sample_at
from cowhold.spectrum import RecordError

CASES = Path(__file__).resolve().parent / "cases"
FREQ = 100e6
FULL_SCALE = 1.0
TIMES = np.arange(200) * (2.0 / FREQ) / 200


def held(gain, delay, offset=0.01, times=TIMES):
    return offset + gain * FULL_SCALE / 2.0 * np.sin(2.0 * np.pi * FREQ * (times - delay))


# SINE FIT

def test_clean_sine_is_recovered():
    fit = fit_sine(TIMES, held(0.5, 30e-12), FREQ, FULL_SCALE)

    assert fit["gain"] == pytest.approx(0.5, abs=1e-9)
    assert fit["delay_s"] == pytest.approx(30e-12, abs=1e-16)
    assert fit["offset"] == pytest.approx(0.01, abs=1e-12)
    assert fit["error_pct"] < 1e-6


def test_added_error_is_reported():
    # second harmonic is orthogonal to the fit over whole periods, so the residual is exactly the error
    error = 0.005 * FULL_SCALE * 0.5 * np.cos(4.0 * np.pi * FREQ * TIMES)
    fit = fit_sine(TIMES, held(0.5, 30e-12) + error, FREQ, FULL_SCALE)

    assert fit["gain"] == pytest.approx(0.5, abs=1e-9)
    assert fit["error_pct"] == pytest.approx(0.5, abs=0.05)


def test_negative_delay_keeps_its_sign():
    fit = fit_sine(TIMES, held(0.5, -40e-12), FREQ, FULL_SCALE)

    assert fit["delay_s"] == pytest.approx(-40e-12, abs=1e-16)
    assert fit["error_pct"] < 1e-6


def test_inverted_output_fails():
    fit = fit_sine(TIMES, held(-0.5, 30e-12), FREQ, FULL_SCALE)

    assert fit["gain"] == pytest.approx(-0.5, abs=1e-9)
    assert fit["delay_s"] == pytest.approx(30e-12, abs=1e-16)
    assert fit["error_pct"] == 100.0


def test_late_output_fails():
    fit = fit_sine(TIMES, held(0.5, 150e-12), FREQ, FULL_SCALE)

    assert fit["delay_s"] == pytest.approx(150e-12, abs=1e-16)
    assert fit["error_pct"] == 100.0


@pytest.mark.parametrize(
    "times, values, freq, reason",
    [
        (TIMES[:7], held(0.5, 0.0)[:7], FREQ, "at least 8"),
        (TIMES, np.where(TIMES > 5e-9, np.nan, held(0.5, 0.0)), FREQ, "non-finite"),
        (TIMES, held(0.5, 0.0), 0.0, "positive"),
        (TIMES, held(0.5, 0.0), -FREQ, "positive"),
    ],
)
def test_fit_refusals(times, values, freq, reason):
    with pytest.raises(RecordError, match=reason):
        fit_sine(times, values, freq, FULL_SCALE)


# INTERPOLATION

def test_sample_at_interpolates():
    assert sample_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], [0.5, 1.5, 2.0]) == pytest.approx([5.0, 20.0, 30.0])


@pytest.mark.parametrize(
    "t, times, reason",
    [
        ([0.0, 1.0, 2.0], [2.5], "outside"),
        ([0.0, 1.0, 2.0], [-0.1], "outside"),
        ([0.0, 1.0, 1.0], [0.5], "increasing"),
    ],
)
def test_sample_at_refusals(t, times, reason):
    with pytest.raises(RecordError, match=reason):
        sample_at(t, [0.0, 10.0, 30.0], times)


# WRDATA FILES

def test_good_wrdata():
    table = read_wrdata(CASES / "good.wrdata", 4)

    assert table.shape == (11, 4)
    assert np.array_equal(table[:, 0], table[:, 2])
    assert table[1, 0] == pytest.approx(10e-12, rel=1e-12)
    assert table[:, 3] == pytest.approx(0.5 * table[:, 1] + 0.01, abs=1e-15)

    fit = fit_sine(table[:, 0], table[:, 3], 1e9, 0.5)
    assert fit["gain"] == pytest.approx(0.5, abs=1e-9)
    assert fit["delay_s"] == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize(
    "name, columns, reason",
    [
        ("bad_line.wrdata", 4, "cannot parse"),
        ("wrong_columns.wrdata", 4, "3 columns"),
        ("good.wrdata", 2, "4 columns"),
        ("missing.wrdata", 4, "cannot read"),
    ],
)
def test_garbled_wrdata(name, columns, reason):
    with pytest.raises(RecordError, match=reason):
        read_wrdata(CASES / name, columns)


def test_empty_and_non_finite_wrdata(tmp_path):
    empty = tmp_path / "empty.wrdata"
    empty.write_text("")
    with pytest.raises(RecordError, match="no data"):
        read_wrdata(empty, 2)

    infinite = tmp_path / "infinite.wrdata"
    infinite.write_text(" 0.0 1.0\n 1.0e-12 inf\n")
    with pytest.raises(RecordError, match="non-finite"):
        read_wrdata(infinite, 2)
