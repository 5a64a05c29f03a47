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
