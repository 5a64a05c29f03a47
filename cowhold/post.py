import os
import sys
from pathlib import Path

import numpy as np

from .sampling import fit_sine, read_wrdata, sample_at
from .spectrum import RecordError, sfdr_dbc

READ_DELAY = 180e-12
FULL_SCALE = 0.6
FUNCTION_SAMPLES = 32
FUNCTION_CYCLES = 5
SFDR_SAMPLES = 128
SFDR_BIN = 61


def hold_edges(time, clock):
    """Times where the differential clock falls through zero (the hold edges)."""
    above = clock > 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise RecordError("the clock record has no hold edge")
    t0, t1 = time[falls], time[falls + 1]
    v0, v1 = clock[falls], clock[falls + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def held_values(time, output, edges):
    return sample_at(time, output, edges + READ_DELAY)


def last_edges(time, clock, count):
    edges = hold_edges(time, clock)
    edges = edges[edges + READ_DELAY <= time[-1]]
    if len(edges) < count:
        raise RecordError(f"the record holds {len(edges)} usable hold edges, not {count}")
    return edges[-count:]


def function(folder):
    data = read_wrdata(folder / "function.txt", 6)
    time, output, source, clock = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    edges = last_edges(time, clock, FUNCTION_SAMPLES)
    frequency = FUNCTION_CYCLES / FUNCTION_SAMPLES / np.median(np.diff(edges))

    # input phase from the source over the same span
    span = time >= edges[0]
    lead = source_phase(time[span], source[span], frequency) / (2 * np.pi * frequency)
    fit = fit_sine(edges + lead, held_values(time, output, edges), frequency, FULL_SCALE)
    # The sampling instant lags the clock crossing, and aperture_ps is that lag.
    return {"fit_error_pct": fit["error_pct"], "gain": fit["gain"], "aperture_ps": -fit["delay_s"] * 1e12}


def source_phase(time, values, frequency):
    """Phase of a sine record, taken as A*sin(2*pi*f*t + phase)."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.sin(omega * time), np.cos(omega * time), np.ones_like(time)))
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    if np.hypot(sine, cosine) < 1e-6:
        raise RecordError("the source record holds no tone")
    return float(np.arctan2(cosine, sine))


def sfdr(folder):
    data = read_wrdata(folder / "sfdr.txt", 4)
    time, output, clock = data[:, 0], data[:, 1], data[:, 3]
    edges = last_edges(time, clock, SFDR_SAMPLES)
    record = held_values(time, output, edges)
    return {"sfdr_dbc": sfdr_dbc(record, SFDR_BIN, expected_length=SFDR_SAMPLES)}


def feedthrough(folder):
    data = read_wrdata(folder / "feedthrough.txt", 8)
    time, output, clock = data[:, 0], data[:, 1], data[:, 3]
    base, replica_base = data[:, 5], data[:, 7]
    edge = hold_edges(time, clock)[-1]
    frequency = 1e9
    track = (time > edge - 3e-9) & (time < edge - 0.1e-9)
    hold = time > edge + 0.2e-9
    if track.sum() < 100 or hold.sum() < 100:
        raise RecordError("the feedthrough record is too short on either side of the hold edge")
    track_gain = tone_amplitude(time[track], output[track], frequency, line=False)
    held_tone = tone_amplitude(time[hold], output[hold], frequency, line=True)

    # B' against B in hold, in gain and phase together
    drive = tone_phasor(time[hold], replica_base[hold], frequency) / tone_phasor(time[hold], base[hold], frequency)
    return {"ft_db": 20 * np.log10(held_tone / track_gain), "track_tone_v": track_gain,
            "bprime_match_pct": 100 * abs(drive - 1)}


def tone_phasor(time, values, frequency):
    """Complex amplitude of one tone, fitted with an offset and a line."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), time - time.mean()])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    if not np.all(np.isfinite(solution)):
        raise RecordError("the tone fit did not converge")
    if np.hypot(solution[0], solution[1]) == 0:
        raise RecordError("the record holds no tone")
    return complex(solution[0], solution[1])


def tone_amplitude(time, values, frequency, line):
    """Amplitude of one tone fitted by least squares with an offset, and a line where the hold droops."""
    phase = 2 * np.pi * frequency * time
    columns = [np.sin(phase), np.cos(phase), np.ones_like(time)] + ([time - time.mean()] if line else [])
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if not np.all(np.isfinite(solution)):
        raise RecordError("the tone fit did not converge")
    return float(np.hypot(solution[0], solution[1]))


BENCHES = {"function": function, "sfdr": sfdr, "feedthrough": feedthrough}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m cowhold.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in BENCHES[argv[0]](folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
