# Compression point tests

import math

import numpy as np
import pytest

from bonra import compression, twotone
from commands import fails_without_file

LEVELS = np.arange(-30.0, -4.0, 2.0)


def knee(levels, start=-20.0, slope=0.5):
    """Gain of 15 dB that falls by slope dB per dB above start."""
    return 15.0 - slope * np.maximum(levels - start, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_knee_gives_its_point(order):
    # 1 dB of drop is reached 2 dB above the knee
    assert compression.p1db(LEVELS[::order], knee(LEVELS)[::order]) == pytest.approx(-18.0)


def test_point_between_steps_is_interpolated():
    gains = knee(LEVELS, start=-21.0, slope=0.4)
    assert compression.p1db(LEVELS, gains) == pytest.approx(-18.5)


def test_no_compression_fails():
    with pytest.raises(compression.CompressionError):
        compression.p1db(LEVELS, np.full(len(LEVELS), 15.0))


def test_steep_drop_stays_between_the_first_steps():
    assert compression.p1db(LEVELS, 15.0 - 2.0 * (LEVELS - LEVELS[0])) == pytest.approx(-29.5)


@pytest.mark.parametrize("gains", [np.array([15.0, np.nan, 13.0]), np.array([15.0, 14.0])])
def test_garbled_sweep_fails(gains):
    with pytest.raises(compression.CompressionError):
        compression.p1db(LEVELS[:len(gains)] if len(gains) == 3 else LEVELS[:3], gains)


def test_tone_gain_of_known_sinusoid():
    frequency, level = 2.4e9, -30.0
    time = np.arange(0, 10e-9, 1e-12)
    # Gain is 2 V(out) / V(source), so 5 times the open-circuit amplitude reads 20 log10(10)
    amplitude = 5 * twotone.source_amplitude(level)
    values = 0.4 + amplitude * np.sin(2 * math.pi * frequency * time + 0.3)
    gain = compression.tone_gain(time, values, frequency, level, 5e-9, 5e-9 + 12 / frequency)
    assert gain == pytest.approx(20.0, abs=1e-3)


def test_command_without_run_folder_fails():
    fails_without_file("bonra.compression")
