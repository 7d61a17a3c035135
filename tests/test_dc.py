"""Known answers of the dc bench's measurement"""

import numpy as np
import pytest

from diosar import dc
from diosar.waveforms import BenchDataError

FRACTIONS = np.linspace(-0.8, 0.8, 12)


def ideal(fraction, gain=1.0, shift=0.0):
    return np.clip(np.floor(fraction * gain * 128 + 128 + shift), 0, 255)


def test_ideal_codes_are_within_half_an_lsb():
    inl, offset, gain = dc.evaluate(FRACTIONS, ideal(FRACTIONS))
    assert inl <= 0.5 + 1e-9
    assert abs(offset) < 0.5
    assert abs(gain) < 0.5


def test_gain_and_offset_are_reported():
    inl, offset, gain = dc.evaluate(FRACTIONS, ideal(FRACTIONS, gain=1.05, shift=3))
    assert gain == pytest.approx(5.0, abs=0.3)
    assert offset == pytest.approx(3.0, abs=0.6)
    assert inl <= 0.6


def test_bowed_transfer_fails():
    bowed = np.round(128 + FRACTIONS * 128 + 3 * (1 - (FRACTIONS / 0.8) ** 2))
    inl, _, _ = dc.evaluate(FRACTIONS, bowed)
    assert inl > 1.0


def test_one_bad_code_is_seen_in_either_order():
    codes = ideal(FRACTIONS)
    codes[3] += 4
    forward = dc.evaluate(FRACTIONS, codes)[0]
    backward = dc.evaluate(FRACTIONS[::-1], codes[::-1])[0]
    assert forward == pytest.approx(backward)
    assert forward > 3


def test_sign_of_offset():
    assert dc.evaluate(FRACTIONS, ideal(FRACTIONS, shift=-5))[1] < -4
    assert dc.evaluate(FRACTIONS, ideal(FRACTIONS, shift=5))[1] > 4


def test_wrong_count_fails():
    with pytest.raises(BenchDataError):
        dc.evaluate(FRACTIONS[:11], ideal(FRACTIONS[:11]))


def test_code_out_of_range_fails():
    codes = ideal(FRACTIONS)
    codes[0] = -1
    with pytest.raises(BenchDataError):
        dc.evaluate(FRACTIONS, codes)
