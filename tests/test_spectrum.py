"""Known answers of the spectrum measurement"""

import numpy as np
import pytest

from diosar.spectrum import coherent_tone, enob, sndr


def quantised(bits, points=256, cycles=31, amplitude=0.5 - 1e-9):
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.3
    levels = 2 ** bits
    return np.floor((amplitude * np.sin(phase) + 0.5) * levels).clip(0, levels - 1)


def test_eight_bit_quantiser_gives_about_fifty_db():
    assert sndr(quantised(8, points=4096, cycles=127)) == pytest.approx(49.9, abs=1.0)


def test_one_bit_less_loses_six_db():
    difference = sndr(quantised(8, points=4096, cycles=127)) - sndr(quantised(7, points=4096, cycles=127))
    assert difference == pytest.approx(6.02, abs=0.8)


def test_added_harmonic_lowers_sndr():
    n = np.arange(1024)
    clean = np.sin(2 * np.pi * 31 * n / 1024)
    distorted = clean + 0.01 * np.sin(2 * np.pi * 93 * n / 1024)
    assert sndr(distorted) == pytest.approx(40.0, abs=0.1)
    assert sndr(clean) > 200


def test_enob():
    assert enob(49.92) == pytest.approx(8.0, abs=0.01)


def test_coherent_tone():
    assert coherent_tone(25e6, 64, 7) == pytest.approx(2.734375e6)


def test_short_record_fails():
    with pytest.raises(ValueError):
        sndr(np.arange(8))
