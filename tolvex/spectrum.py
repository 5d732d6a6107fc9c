"""Spurious-free dynamic range of a coherently sampled record."""

import math

import numpy as np

from . import MeasurementError


def power_spectrum(samples, cycles):
    """One-sided power of every bin from DC to Nyquist, and the fundamental's."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) < 8:
        raise MeasurementError("a record needs at least 8 samples")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not finite")
    if int(cycles) != cycles or not 0 < cycles < len(record) / 2:
        raise MeasurementError(f"{cycles} cycles do not fall in a bin below Nyquist of {len(record)} samples")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    # one-sided spectrum: every bin but DC and Nyquist stands for two
    power[1:(len(record) + 1) // 2] *= 2
    fundamental = power[int(cycles)]
    if fundamental <= 0:
        raise MeasurementError("the record has no power at the fundamental")
    return power, fundamental


def sfdr_dbc(samples, cycles):
    """Fundamental power over the largest other bin up to Nyquist, in dB. DC is left out."""
    power, fundamental = power_spectrum(samples, cycles)
    others = np.delete(power[1:], int(cycles) - 1)
    spur = max(others.max(), fundamental * 1e-30)
    return 10 * math.log10(fundamental / spur)


def tone_codes(cycles, length, phase, bits=8):
    """A full-scale tone quantised to offset-binary codes."""
    top = 2 ** bits - 1
    index = np.arange(length)
    ideal = top / 2 * (1 + np.sin(2 * math.pi * cycles * index / length + phase))
    return np.clip(np.round(ideal), 0, top).astype(int)


def best_phase(cycles, length, target_dbc, bits=8, steps=3600):
    """The first phase on a fixed grid whose ideal record reaches the target, and that record's SFDR."""
    for step in range(steps):
        phase = 2 * math.pi * step / steps
        figure = sfdr_dbc(tone_codes(cycles, length, phase, bits), cycles)
        if figure >= target_dbc:
            return phase, figure
    raise MeasurementError(f"no phase on a grid of {steps} reaches {target_dbc} dBc")
