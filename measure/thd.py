"""Harmonic distortion of a periodic record over whole cycles."""

import numpy as np

from .waveform import check_finite, check_trace

SAMPLES_PER_CYCLE = 1024


def harmonics(t, y, frequency, cycles, count=10):
    """Amplitudes of harmonics 1 to count over the last whole cycles of the record.

    The record is resampled evenly over exactly `cycles` periods that end at its last sample,
    so every harmonic falls on an FFT bin and no window is needed.
    """
    t, y = check_trace(t, y)
    frequency = check_finite(frequency, "frequency")
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number, at least 1, got {cycles!r}")
    if int(count) != count or count < 2:
        raise ValueError(f"count must be a whole number, at least 2, got {count!r}")
    period = 1.0 / frequency
    start = t[-1] - cycles * period
    if start < t[0]:
        raise ValueError(
            f"the record lasts {t[-1] - t[0]:.6g} s, shorter than {int(cycles)} cycles of {frequency:.6g} Hz"
        )
    points = int(cycles) * SAMPLES_PER_CYCLE
    if count >= points // (2 * int(cycles)):
        raise ValueError(f"{int(count)} harmonics do not fit {SAMPLES_PER_CYCLE} samples a cycle")

    grid = start + np.arange(points) * (cycles * period / points)
    spectrum = np.fft.rfft(np.interp(grid, t, y)) / points
    bins = int(cycles) * np.arange(1, int(count) + 1)
    return 2 * np.abs(spectrum[bins])


def thd_pct(t, y, frequency, cycles, count=10):
    """Total harmonic distortion in percent of the fundamental, from harmonics 2 to count."""
    amplitudes = harmonics(t, y, frequency, cycles, count)
    if not amplitudes[0] > 0:
        raise ValueError("the record holds no fundamental")
    return 100.0 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
