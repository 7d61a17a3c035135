"""DC linearity from the twelve levels"""

import argparse
import sys

import numpy as np

from .waveforms import BenchDataError, read_table, run_folder

CODES = 256
LEVELS = 12


def best_fit(fraction, code):
    """Offset and slope of the least-squares line through the codes."""
    slope, offset = np.polyfit(fraction, code, 1)
    return offset, slope


def evaluate(fraction, code):
    """Largest distance from the best-fit line in LSB, offset in LSB and gain error in percent.

    fraction is the input as a share of half the full scale, so ideal codes run 128 + 128 * fraction.
    """
    fraction, code = np.asarray(fraction, float), np.asarray(code, float)
    if len(fraction) != LEVELS or len(code) != LEVELS:
        raise BenchDataError(f"expected {LEVELS} levels, got {len(fraction)}")
    if np.any((code < 0) | (code > CODES - 1)) or np.any(code != np.round(code)):
        raise BenchDataError("a code is not a whole number from 0 to 255")
    if np.ptp(fraction) <= 0:
        raise BenchDataError("the levels do not span any range")
    offset, slope = best_fit(fraction, code)
    inl = float(np.max(np.abs(code - (offset + slope * fraction))))
    return inl, float(offset - (CODES / 2 - 0.5)), float((slope / (CODES / 2) - 1) * 100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=None)
    arguments = parser.parse_args(argv)
    path = arguments.file or run_folder() / "dc.txt"
    try:
        table = read_table(path, ["fraction", "code"])
        inl, offset, gain = evaluate(table["fraction"], table["code"])
    except BenchDataError as error:
        print(f"dc bench: {error}", file=sys.stderr)
        return 1
    print(f"read {LEVELS} levels from {path}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"gain_error_pct = {gain:.3f}")
    print(f"inl_lsb = {inl:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
