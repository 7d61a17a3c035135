"""Codes and SNDR of the whole channel converting a tone"""

import argparse
import sys

import numpy as np

from .function import BITS, read_codes
from .spectrum import enob, sndr
from .waveforms import BenchDataError, crossings, read_table, run_folder, supply

SIGNALS = ("time", "valid", *(f"d{bit}" for bit in range(BITS)))


def codes_of(table, vdd):
    half = vdd / 2
    valids = crossings(table["time"], table["valid"], half, rising=True)
    return valids, read_codes(table, valids + 1e-9, half)


def plot(times, codes, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    top.step(times * 1e6, codes, where="post")
    top.set_xlabel("time (µs)")
    top.set_ylabel("code")
    top.set_ylim(0, 255)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    bottom.plot(np.arange(len(power_db)) / len(codes), power_db, marker=".")
    bottom.set_xlabel("frequency / sample rate")
    bottom.set_ylabel("dBc")
    bottom.set_ylim(-90, 5)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=None)
    parser.add_argument("--points", type=int, default=64, help="codes in the record")
    parser.add_argument("--png", default=None)
    arguments = parser.parse_args(argv)
    path = arguments.file or run_folder() / "tone.txt"
    try:
        times, codes = codes_of(read_table(path, SIGNALS), supply())
        if len(codes) < arguments.points:
            raise BenchDataError(f"only {len(codes)} codes, {arguments.points} needed")
        times, codes = times[-arguments.points:], codes[-arguments.points:]
        result = sndr(codes)
    except (BenchDataError, ValueError) as error:
        print(f"tone bench: {error}", file=sys.stderr)
        return 1
    png = arguments.png or run_folder() / "tone.png"
    plot(times, codes, png)
    print(f"wrote {png}")
    print(f"codes_min = {codes.min()}")
    print(f"codes_max = {codes.max()}")
    print(f"sndr_db = {result:.2f}")
    print(f"enob_bits = {enob(result):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
