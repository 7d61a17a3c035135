"""Harmonic distortion of the filter from its coherent transient"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .waveforms import BenchDataError, read_table, run_folder, supply

MODES = ("wide", "lownoise")
DEVICES = ("m1", "m2", "m3", "mb", "ms", "m5", "m6", "mt")
BANKS = ("bank1", "bank2", "bank3")
SIGNALS = ("time", "outp", "outn", "topp", "topn", "vgp", "vgn")
POINTS_PER_PERIOD = 256
HARMONICS = 9
LEVEL_DBFS = -1.0
LEVEL_TOLERANCE_DB = 0.5


@dataclass
class Record:
    mode: str
    tone: float
    start: float
    periods: int


@dataclass
class Result:
    hd2: float = 0.0
    hd3: float = 0.0
    thd: float = 0.0
    level_dbfs: float = 0.0
    banks: dict = field(default_factory=dict)
    virtual_ground: tuple = (0.0, 0.0)
    margins: dict = field(default_factory=dict)


def read_records(path):
    """Tone, record start and period count of each mode, as the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["mode", "tone_hz", "start_s", "periods"]:
        raise BenchDataError(f"{path} lacks its header line")
    records = {}
    for words in lines[1:]:
        try:
            mode, tone, start, periods = words[0], float(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise BenchDataError(f"{path} has a line that cannot be read: {' '.join(words)}") from None
        if mode not in MODES or not tone > 0 or start < 0 or periods < 1 or periods != round(periods):
            raise BenchDataError(f"{path} has a line out of range: {' '.join(words)}")
        records[mode] = Record(mode, tone, start, int(periods))
    if missing := [mode for mode in MODES if mode not in records]:
        raise BenchDataError(f"{path} lacks the mode {', '.join(missing)}")
    return records


def uniform(time, signal, instants):
    """Signal at the given instants, through a cubic spline over the simulator's own points."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    return CubicSpline(time[keep], signal[keep])(instants)


def harmonics(samples, periods, count=HARMONICS):
    """Amplitudes of the fundamental and its harmonics in a record of whole periods."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) * 2 / len(samples)
    bins = periods * np.arange(1, count + 1)
    bins = bins[bins < len(spectrum)]
    return spectrum[bins]


def below(fundamental, harmonic):
    """How far a harmonic lies below the fundamental, in dB."""
    return float(20 * np.log10(fundamental / max(harmonic, 1e-30)))


def evaluate(table, record, vdd, devices=DEVICES):
    """HD2, HD3 and THD of the differential output, level at the sampler, bank and VG ranges, and margins."""
    time = table["time"]
    period = 1 / record.tone
    stop = record.start + record.periods * period
    if time[0] > record.start or time[-1] < stop * (1 - 1e-9):
        raise BenchDataError(f"{record.mode}: the transient does not cover {record.start:.4g} to {stop:.4g} s")

    # Resample the record on a uniform grid of whole periods
    points = record.periods * POINTS_PER_PERIOD
    instants = record.start + np.arange(points) * (stop - record.start) / points
    output = uniform(time, table["outp"] - table["outn"], instants)
    held = uniform(time, table["topp"] - table["topn"], instants)

    # Take the harmonics of the output and the level at the top plates
    amplitudes = harmonics(output, record.periods)
    fundamental = amplitudes[0]
    if not fundamental > 1e-3:
        raise BenchDataError(f"{record.mode}: the output carries no tone ({fundamental:.3g} V)")
    result = Result()
    result.hd2 = below(fundamental, amplitudes[1])
    result.hd3 = below(fundamental, amplitudes[2])
    result.thd = below(fundamental, np.sqrt(np.sum(amplitudes[1:] ** 2)))
    result.level_dbfs = float(20 * np.log10(harmonics(held, record.periods)[0] / (vdd / 1.2 / 2)))
    if abs(result.level_dbfs - LEVEL_DBFS) > LEVEL_TOLERANCE_DB:
        raise BenchDataError(f"{record.mode}: the tone reached {result.level_dbfs:.2f} dBFS at the sampler, not {LEVEL_DBFS:g} dBFS")

    # Range of every bank node over the record
    window = (time >= record.start) & (time <= stop)
    for bank in BANKS:
        sides = [table[f"{bank}{side}"][window] for side in "pn"]
        result.banks[bank] = (float(min(side.min() for side in sides)), float(max(side.max() for side in sides)))
    sides = [table[f"vg{side}"][window] for side in "pn"]
    result.virtual_ground = (float(min(side.min() for side in sides)), float(max(side.max() for side in sides)))

    # Margins at both peaks of the output, the smaller of the two sides
    peaks = {"pos": instants[np.argmax(output)], "neg": instants[np.argmin(output)]}
    for device in devices:
        for peak, instant in peaks.items():
            margin = min(float(np.interp(instant, time, table[f"sat_{device}{side}"])) for side in "pn")
            result.margins[(device, peak)] = margin
    return result


def needed(devices=DEVICES):
    columns = list(SIGNALS)
    columns += [f"{bank}{side}" for bank in BANKS for side in "pn"]
    columns += [f"sat_{device}{side}" for device in devices for side in "pn"]
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder) if arguments.folder else run_folder()
    vdd = supply()
    try:
        records = read_records(folder / "distortion.txt")
        results = {}
        for mode in MODES:
            path = folder / f"distortion_{mode}.txt"
            print(f"reading {path}")
            results[mode] = evaluate(read_table(path, needed()), records[mode], vdd)
    except BenchDataError as error:
        print(f"distortion bench: {error}", file=sys.stderr)
        return 1
    for mode, result in results.items():
        print(f"tone_{mode}_mhz = {records[mode].tone / 1e6:.4f}")
        print(f"level_{mode}_dbfs = {result.level_dbfs:.3f}")
        print(f"hd2_{mode}_db = {result.hd2:.2f}")
        print(f"hd3_{mode}_db = {result.hd3:.2f}")
        print(f"thd_{mode}_db = {result.thd:.2f}")
        print(f"vg_{mode}_min_mv = {result.virtual_ground[0] * 1e3:.1f}")
        print(f"vg_{mode}_max_mv = {result.virtual_ground[1] * 1e3:.1f}")
        for bank, (low, high) in result.banks.items():
            print(f"{bank}_{mode}_min_mv = {low * 1e3:.1f}")
            print(f"{bank}_{mode}_max_mv = {high * 1e3:.1f}")
        for (device, peak), margin in result.margins.items():
            print(f"sat_{device}_{mode}_{peak}_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
