import numpy as np
import pytest

from cowhold import post
from cowhold.spectrum import RecordError

PERIOD = 500e-12


def clock(time):
    """Differential clock, high (track) for the first half of each period."""
    return np.where((time % PERIOD) < PERIOD / 2, 0.5, -0.5)


def test_hold_edges_are_the_falling_crossings():
    time = np.linspace(0, 4 * PERIOD, 4001)
    edges = post.hold_edges(time, clock(time))
    assert len(edges) == 4
    assert np.allclose(edges, PERIOD / 2 + PERIOD * np.arange(4), atol=PERIOD / 2000)


def test_hold_edges_ignore_rising_crossings():
    time = np.linspace(0, 4 * PERIOD, 4001)
    edges = post.hold_edges(time, -clock(time))
    assert np.allclose(edges, PERIOD * np.arange(1, 5), atol=PERIOD / 2000)


def test_no_clock_edge_is_refused():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(RecordError):
        post.hold_edges(time, np.ones_like(time))


def test_source_phase_known_answer_and_sign():
    frequency = 312.5e6
    time = np.linspace(0, 20e-9, 20001)
    for shift in (-0.7, 0.4, 2.5):
        values = 0.3 * np.sin(2 * np.pi * frequency * time + shift) + 1.65
        phase = post.source_phase(time, values, frequency)
        assert np.angle(np.exp(1j * (phase - shift))) == pytest.approx(0, abs=1e-9)


def test_source_phase_refuses_a_flat_record():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(RecordError):
        post.source_phase(time, np.full_like(time, 1.65), 312.5e6)


def test_tone_amplitude_with_droop_line():
    time = np.linspace(0, 2e-9, 4001)
    values = 1e-3 * np.sin(2 * np.pi * 1e9 * time + 0.3) + 0.05 - 2e6 * time
    assert post.tone_amplitude(time, values, 1e9, line=True) == pytest.approx(1e-3, rel=1e-6)
    assert abs(post.tone_amplitude(time, values, 1e9, line=False) - 1e-3) > 1e-4


def test_last_edges_counts():
    time = np.linspace(0, 10 * PERIOD, 10001)
    with pytest.raises(RecordError):
        post.last_edges(time, clock(time), 20)
    assert len(post.last_edges(time, clock(time), 8)) == 8


def test_tone_phasor_ratio_catches_a_phase_slip():
    time = np.linspace(0, 2e-9, 4001)
    base = 0.1 * np.sin(2 * np.pi * 1e9 * time + 0.5) + 2.1
    slipped = 0.1 * np.sin(2 * np.pi * 1e9 * time + 0.52) + 1.5 - 1e6 * time
    ratio = post.tone_phasor(time, slipped, 1e9) / post.tone_phasor(time, base, 1e9)
    assert 100 * abs(ratio - 1) == pytest.approx(2.0, abs=0.01)
    assert post.tone_phasor(time, base, 1e9) == pytest.approx(0.1 * np.exp(0.5j), abs=1e-9)


# ENABLE AND MODE TIMES

EN_FALL = 10e-9
EN_RISE = 40e-9
MODE_AWAY = 100e-9
MODE_BACK = 120e-9
RECORD_END = 170e-9
TONE = 5 / 32 / PERIOD
FULL_SCALE_OUT = 0.3    # 0.6 V full scale at a gain of 0.5


def enable_record(wake_tau=10e-9, mode_tau=5e-9, ripple=0):
    """A held output that is 5 %FS off after EN rises and 3 %FS off after MODE returns, each decaying."""
    time = np.arange(0, RECORD_END, 5e-12)
    source = 0.3 * np.sin(2 * np.pi * TONE * time + 0.4)
    # read 180 ps after the edge, so a continuous output late by that much looks sampled 25 ps late
    output = 0.15 * np.sin(2 * np.pi * TONE * (time - post.READ_DELAY - 25e-12) + 0.4) + 0.01
    error = np.zeros_like(time)
    woken = time > EN_RISE
    error[woken] += 0.05 * FULL_SCALE_OUT * np.exp(-(time[woken] - EN_RISE) / wake_tau)
    error[time < EN_RISE] = 0.2
    error[(time > MODE_AWAY) & (time < MODE_BACK)] = 0.1
    back = time > MODE_BACK
    error[back] += 0.03 * FULL_SCALE_OUT * np.exp(-(time[back] - MODE_BACK) / mode_tau)
    # alternate samples 2 %FS apart, which no fit can take up
    error[back] += ripple * 0.02 * FULL_SCALE_OUT * np.sign(np.sin(np.pi * time[back] / PERIOD))
    enable = np.where((time > EN_FALL) & (time < EN_RISE), 0.0, 3.3)
    mode = np.where((time > MODE_AWAY) & (time < MODE_BACK), 3.3, 0.0)
    columns = [output + error, source, clock(time), enable, mode]
    return np.column_stack([column for values in columns for column in (time, values)])


def write_record(folder, table):
    np.savetxt(folder / "enable.txt", table, fmt="%.12e")


def test_enable_times_known_answer(tmp_path):
    write_record(tmp_path, enable_record())
    times = post.enable(tmp_path)
    # 5 %FS decaying with 10 ns reaches 1 %FS after 16.1 ns, 3 %FS with 5 ns after 5.5 ns, within a clock period
    assert times["wake_ns"] == pytest.approx(16.1, abs=1e9 * PERIOD)
    assert times["mode_ns"] == pytest.approx(5.5, abs=1e9 * PERIOD)


def test_enable_times_follow_the_decay(tmp_path):
    write_record(tmp_path, enable_record(wake_tau=5e-9, mode_tau=10e-9))
    times = post.enable(tmp_path)
    assert times["wake_ns"] == pytest.approx(8.05, abs=1e9 * PERIOD)
    assert times["mode_ns"] == pytest.approx(11.0, abs=1e9 * PERIOD)


def test_enable_refuses_a_missing_record(tmp_path):
    with pytest.raises(RecordError):
        post.enable(tmp_path)


def test_enable_refuses_a_garbled_record(tmp_path):
    write_record(tmp_path, enable_record())
    lines = (tmp_path / "enable.txt").read_text().splitlines()
    lines[1000] = lines[1000][:40]
    (tmp_path / "enable.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        post.enable(tmp_path)


def test_enable_refuses_a_record_without_the_mode_return(tmp_path):
    table = enable_record()
    table[:, 9] = np.where(table[:, 8] > MODE_AWAY, 3.3, 0.0)
    write_record(tmp_path, table)
    with pytest.raises(RecordError):
        post.enable(tmp_path)


def test_enable_refuses_a_record_that_never_settles(tmp_path):
    write_record(tmp_path, enable_record(ripple=1))
    with pytest.raises(RecordError):
        post.enable(tmp_path)


def test_enable_drops_repeated_times(tmp_path):
    table = enable_record()
    table = np.insert(table, 5000, table[5000], axis=0)
    write_record(tmp_path, table)
    assert post.enable(tmp_path)["wake_ns"] == pytest.approx(16.1, abs=1e9 * PERIOD)
