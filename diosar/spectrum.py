"""SNDR of a coherently sampled tone"""

import numpy as np


def sndr(codes, bins_around=1):
    """SNDR in dB of a record that holds a whole number of tone periods, without a window."""
    codes = np.asarray(codes, float)
    if len(codes) < 16:
        raise ValueError(f"a record of {len(codes)} codes is too short for a spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    tone = int(np.argmax(power))
    band = slice(max(tone - bins_around + 1, 1), tone + bins_around)
    signal = power[band].sum()
    rest = power.sum() - signal
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def coherent_tone(sample_rate, points, cycles):
    """Tone frequency that puts a prime number of cycles into the record."""
    return sample_rate * cycles / points
