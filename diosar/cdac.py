"""DAC weights and linearity from the group steps"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .waveforms import BenchDataError, run_folder

GROUPS = 7
BITS = 8
SIDES = ("p", "n")


def read_steps(path):
    """Top-plate step of each group on each side, in volts, as {(side, group): step}."""
    if not path.is_file():
        raise BenchDataError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["side", "group", "step_v"]:
        raise BenchDataError(f"{path} does not start with its header")
    steps = {}
    for words in lines[1:]:
        try:
            side, group, step = words[0], int(float(words[1])), float(words[2])
        except (ValueError, IndexError):
            raise BenchDataError(f"{path} has a line that cannot be read: {' '.join(words)}") from None
        if len(words) != 3 or side not in SIDES or not 0 <= group < GROUPS or (side, group) in steps:
            raise BenchDataError(f"{path} has an unexpected line: {' '.join(words)}")
        steps[side, group] = step
    return steps


def weights(steps):
    """Each group's weight in LSB, where the LSB is the mean unit step over both sides."""
    if missing := [f"{side}{group}" for side in SIDES for group in range(GROUPS) if (side, group) not in steps]:
        raise BenchDataError(f"no step for group {', '.join(missing)}")
    values = np.array([steps[side, group] for side in SIDES for group in range(GROUPS)])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchDataError("a group step is not a positive number")
    lsb = values.sum() / (2 * (2**GROUPS - 1))
    return {key: value / lsb for key, value in steps.items()}


def transitions(weight):
    """Input levels, in LSB, at which each code 1 to 255 begins.

    The first decision compares the input alone. After decision k the P group k - 1 is
    switched down when the bit is 1 and the N group k - 1 when it is 0, so the level that
    ends at bit j sums the groups of the bits above j.
    """
    levels = np.zeros(2**BITS - 1)
    for code in range(1, 2**BITS):
        lowest = (code & -code).bit_length() - 1
        level = 0.0
        for bit in range(lowest + 1, BITS):
            if code >> bit & 1:
                level += weight["p", bit - 1]
            else:
                level -= weight["n", bit - 1]
        levels[code - 1] = level
    return levels


def linearity(weight):
    """Largest distance of the code transitions from their best-fit line, in LSB of that line."""
    codes = np.arange(1, 2**BITS)
    levels = transitions(weight)
    slope, offset = np.polyfit(codes, levels, 1)
    if slope <= 0:
        raise BenchDataError("the levels do not rise with the code")
    return float(np.max(np.abs(levels - (offset + slope * codes))) / slope)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=None)
    arguments = parser.parse_args(argv)
    path = run_folder() / "cdac.txt" if arguments.file is None else Path(arguments.file)
    try:
        weight = weights(read_steps(path))
        inl = linearity(weight)
    except BenchDataError as error:
        print(f"cdac bench: {error}", file=sys.stderr)
        return 1
    print(f"read {2 * GROUPS} group steps from {path}")
    for side in SIDES:
        for group in range(GROUPS - 1, -1, -1):
            print(f"weight_{side}{group} = {weight[side, group]:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
