"""Codes of the whole channel against the held voltages"""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from .waveforms import BenchDataError, at, crossings, read_table, run_folder, supply

BITS = 8
WIDE_TRACK_S = 8e-9
LOWNOISE_TRACK_S = 128e-9
SIGNALS = ("time", "clk", "hold", "valid", *(f"d{bit}" for bit in range(BITS)), "topp", "topn", "outp", "outn")


@dataclass
class Conversion:
    sampled: float
    track: float
    held: float
    output: float
    code: int = -1
    end: float = 0.0


@dataclass
class Result:
    conversions: list = field(default_factory=list)
    missing: int = 0
    lsb: float = 0.0
    aperture: float = 0.0
    wrong: int = 0
    code_error: float = 0.0
    held_error: float = 0.0
    common_mode: float = 0.0


def ideal_code(held, lsb):
    return np.clip(np.floor(held / lsb) + 2 ** (BITS - 1), 0, 2 ** BITS - 1)


def read_codes(table, instants, threshold):
    weights = 2 ** np.arange(BITS)
    bits = np.array([at(table["time"], table[f"d{bit}"], instants) > threshold for bit in range(BITS)])
    return (weights @ bits).astype(int)


def evaluate(table, vdd, wide=8, lownoise=8):
    """Count conversions that are missing, or more than 1 LSB from the held voltage's code."""
    time, half = table["time"], vdd / 2
    held_diff = table["topp"] - table["topn"]
    out_diff = table["outp"] - table["outn"]
    result = Result(common_mode=float(np.mean((table["outp"] + table["outn"]) / 2)))

    # Find sampling edges and frame ends
    starts = crossings(time, table["hold"], half, rising=True)
    ends = crossings(time, table["hold"], half, rising=False)
    falls = crossings(time, table["clk"], half, rising=False)
    valids = crossings(time, table["valid"], half, rising=True)
    if len(starts) < 2:
        raise BenchDataError("fewer than two sampling edges: the channel never converted")

    # Hold each sample just before the first and second decisions
    steps = []
    for number, start in enumerate(starts):
        later_ends = ends[ends > start]
        later_falls = falls[falls > start]
        if len(later_ends) == 0 or len(later_falls) < 2:
            break
        earlier_ends = ends[ends < start]
        track = start - earlier_ends[-1] if len(earlier_ends) else np.nan
        first, second = later_falls[0] - 0.2e-9, later_falls[1] - 0.2e-9
        conversion = Conversion(start, track, float(at(time, held_diff, first)), float(at(time, out_diff, start)))
        steps.append(abs(float(at(time, held_diff, second)) - conversion.held))
        conversion.end = float(later_ends[0])
        if number > 0:
            result.conversions.append(conversion)
    if not result.conversions:
        raise BenchDataError("no conversion completed after the first frame")

    # Take the LSB from the MSB capacitor's step
    result.lsb = float(np.median(steps)) / 2 ** (BITS - 2)
    if not result.lsb > 0:
        raise BenchDataError("the DAC never stepped, so no LSB can be measured")

    # Read each code where valid rises at the frame end
    for conversion in result.conversions:
        near = valids[np.abs(valids - conversion.end) < 1e-9]
        if len(near) == 0:
            result.missing += 1
            continue
        conversion.code = int(read_codes(table, np.array([near[0] + 1e-9]), half)[0])

    # Count frames that never started in each mode
    started_wide = sum(1 for c in result.conversions if c.track < (WIDE_TRACK_S + LOWNOISE_TRACK_S) / 2)
    started_lownoise = len(result.conversions) - started_wide
    result.missing += max(0, wide - started_wide) + max(0, lownoise - started_lownoise)
    done = [conversion for conversion in result.conversions if conversion.code >= 0]

    # Fit one aperture delay for every sample
    slopes = np.gradient(out_diff, time)
    delays = np.linspace(-0.5e-9, 1.5e-9, 81)
    worst = [max(abs(c.held - (c.output + at(time, slopes, c.sampled) * delay)) for c in done) for delay in delays] if done else [0.0]
    result.aperture = float(delays[int(np.argmin(worst))]) if done else 0.0

    # Judge every code
    for conversion in done:
        expected = ideal_code(conversion.held, result.lsb)
        code_error = abs(conversion.code - expected)
        moved = conversion.output + at(time, slopes, conversion.sampled) * result.aperture
        held_error = abs(conversion.held - moved) / result.lsb
        result.code_error = max(result.code_error, float(code_error))
        result.held_error = max(result.held_error, float(held_error))
        if code_error > 1 or held_error > 1:
            result.wrong += 1
    result.wrong += result.missing
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=None)
    parser.add_argument("--wide", type=int, default=8, help="wide conversions expected")
    parser.add_argument("--lownoise", type=int, default=8, help="low-noise conversions expected")
    arguments = parser.parse_args(argv)
    path = arguments.file or run_folder() / "function.txt"
    try:
        result = evaluate(read_table(path, SIGNALS), supply(), arguments.wide, arguments.lownoise)
    except BenchDataError as error:
        print(f"function bench: {error}", file=sys.stderr)
        return 1
    print(f"checked {len(result.conversions)} conversions from {path}")
    print(f"converted = {len(result.conversions) - result.missing}")
    print(f"missing = {result.missing}")
    print(f"lsb_mv = {result.lsb * 1e3:.4f}")
    print(f"aperture_ps = {result.aperture * 1e12:.1f}")
    print(f"code_error_lsb = {result.code_error:.3f}")
    print(f"held_error_lsb = {result.held_error:.3f}")
    print(f"out_cm_mv = {result.common_mode * 1e3:.2f}")
    print(f"wrong_codes = {result.wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
