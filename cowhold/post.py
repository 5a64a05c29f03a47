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
SETTLED_SAMPLES = 32
SETTLED_PCT = 1.0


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


def function(folder, name="function"):
    data = read_wrdata(folder / f"{name}.txt", 6)
    time, output, source, clock = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    edges = last_edges(time, clock, FUNCTION_SAMPLES)
    frequency = FUNCTION_CYCLES / FUNCTION_SAMPLES / np.median(np.diff(edges))

    # input phase from the source over the same span
    span = time >= edges[0]
    lead = source_phase(time[span], source[span], frequency) / (2 * np.pi * frequency)
    fit = fit_sine(edges + lead, held_values(time, output, edges), frequency, FULL_SCALE)
    # The sampling instant lags the clock crossing, and aperture_ps is that lag.
    return {"fit_error_pct": fit["error_pct"], "gain": fit["gain"], "aperture_ps": -fit["delay_s"] * 1e12}


def start(folder):
    return function(folder, "start")


def enable(folder):
    data = read_wrdata(folder / "enable.txt", 10)
    # ngspice prints a few steps at breakpoints with equal times to ten digits, so the repeats go
    data = data[np.append(np.diff(data[:, 0]) != 0, True)]
    time, output, source, clock, enable_pin, mode = (data[:, column] for column in (0, 1, 3, 5, 7, 9))
    edges = hold_edges(time, clock)
    edges = edges[edges + READ_DELAY <= time[-1]]
    frequency = FUNCTION_CYCLES / FUNCTION_SAMPLES / np.median(np.diff(edges))
    lead = source_phase(time, source, frequency) / (2 * np.pi * frequency)
    held = held_values(time, output, edges)

    # EN falls and rises once, MODE leaves and comes back
    level = enable_pin.max() / 2
    falls, rises = crossings(time, enable_pin, level)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise RecordError(f"EN should fall once and then rise once, it fell {len(falls)} and rose {len(rises)} times")
    mode_edges = np.sort(np.concatenate(crossings(time, mode, level)))
    if len(mode_edges) != 2 or mode_edges[0] < rises[0]:
        raise RecordError(f"MODE should change twice after EN rises, it changed {len(mode_edges)} times")

    # MODE is judged from its return only: the clock runs at the bench's own rate, and the
    # other mode is neither specified nor fitted there.
    return {"wake_ns": settling_time(edges, held, lead, frequency, rises[0], mode_edges[0]) * 1e9,
            "mode_ns": settling_time(edges, held, lead, frequency, mode_edges[1], time[-1]) * 1e9}


def crossings(time, values, level):
    """Times where values fall below and rise above level, as two arrays."""
    above = values > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    return time[falls], time[rises]


def settling_time(edges, held, lead, frequency, event, end):
    """From event until the held samples stay within SETTLED_PCT of a fit on the last stretch before end."""
    judged = (edges > event) & (edges + READ_DELAY <= end)
    stretch = np.nonzero(judged)[0][-SETTLED_SAMPLES:]
    if len(stretch) < SETTLED_SAMPLES:
        raise RecordError(f"{np.count_nonzero(judged)} held samples after the edge, at least {SETTLED_SAMPLES} are needed")
    fit = fit_sine(edges[stretch] + lead, held[stretch], frequency, FULL_SCALE)
    if fit["error_pct"] > SETTLED_PCT:
        raise RecordError(f"the fit stretch itself is {fit['error_pct']:.3g} %FS off, so the record never settles")

    omega = 2 * np.pi * frequency
    amplitude = fit["gain"] * FULL_SCALE / 2
    expected = fit["offset"] + amplitude * np.sin(omega * (edges + lead - fit["delay_s"]))
    error_pct = 100 * np.abs(held - expected) / (FULL_SCALE * fit["gain"])
    late = np.nonzero(judged & (error_pct > SETTLED_PCT))[0]
    if len(late) == 0:
        return edges[judged][0] + READ_DELAY - event
    if late[-1] >= stretch[0]:
        raise RecordError("held samples are still off within the fit stretch")
    return edges[late[-1] + 1] + READ_DELAY - event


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


BENCHES = {"function": function, "start": start, "sfdr": sfdr, "feedthrough": feedthrough, "enable": enable}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m cowhold.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in BENCHES[argv[0]](folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
