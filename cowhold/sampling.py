import math
from pathlib import Path

import numpy as np

from cowhold.spectrum import RecordError

MIN_FIT_POINTS = 8
MAX_DELAY_S = 100e-12
FAILED_ERROR_PCT = 100.0


def read_wrdata(path, columns):
    """Table from an ngspice wrdata file, one row per line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if len(row) != columns:
            raise RecordError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)

    if not rows:
        raise RecordError(f"{path} holds no data")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds non-finite values")
    return table


def sample_at(t, v, times):
    """Values of v(t) at the given times, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)

    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise RecordError(f"t and v must be equal 1-D arrays of 2 or more points, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(times))):
        raise RecordError("non-finite time or value")
    if np.any(np.diff(t) <= 0.0):
        raise RecordError("t is not strictly increasing")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise RecordError(f"sample times fall outside the record {t[0]:g}..{t[-1]:g} s")
    return np.interp(times, t, v)


def fit_sine(times, values, freq, full_scale):
    """Gain, delay and offset of a sampled copy of full_scale/2*sin(2*pi*freq*t)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)

    if times.ndim != 1 or times.shape != values.shape:
        raise RecordError(f"times and values differ in shape, {times.shape} and {values.shape}")
    if times.size < MIN_FIT_POINTS:
        raise RecordError(f"{times.size} points, at least {MIN_FIT_POINTS} are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise RecordError("non-finite time or value")
    if not (math.isfinite(freq) and freq > 0.0):
        raise RecordError(f"frequency must be positive, got {freq!r}")
    if not (math.isfinite(full_scale) and full_scale > 0.0):
        raise RecordError(f"full scale must be positive, got {full_scale!r}")

    # linear fit
    omega = 2.0 * math.pi * freq
    basis = np.column_stack((np.ones_like(times), np.sin(omega * times), np.cos(omega * times)))
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise RecordError("sample times cannot separate the offset, sine and cosine terms")
    offset, sine, cosine = coefficients

    # gain sign for the smallest delay
    amplitude = full_scale / 2.0
    gain = math.hypot(sine, cosine) / amplitude
    phase = math.atan2(cosine, sine)
    if abs(phase) > math.pi / 2.0:
        gain = -gain
        phase -= math.copysign(math.pi, phase)
    delay = -phase / omega

    residual = values - basis @ coefficients
    if gain <= 0.0 or abs(delay) > MAX_DELAY_S:
        error_pct = FAILED_ERROR_PCT
    else:
        error_pct = 100.0 * float(np.max(np.abs(residual))) / (full_scale * gain)

    return {
        "gain": float(gain),
        "delay_s": float(delay),
        "offset": float(offset),
        "error_pct": float(error_pct),
    }
