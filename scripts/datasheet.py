#!/usr/bin/env python3
"""Datasheet curves and tables"""

import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from diosar import model
from diosar.blocks import biquad
from diosar.spectrum import sndr

MODES = {"wide": "wide, 25 MS/s", "lownoise": "low-noise, 6.25 MS/s"}
POINTS = 1024
TONE_CYCLES = [11, 43, 83, 123, 163, 211, 251, 293, 331, 373, 409]
LEVELS_DBFS = [-40, -30, -20, -12, -6, -3, -2, -1, -0.5]
RAMP_POINTS = 8192
EDGES_HZ = {"wide": 10e6, "lownoise": 2.5e6}


def read_response(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise SystemExit(f"{path}: no response in it")
    return data[:, 0], data[:, 1]


# Draw the filter response of both netlists
def plot_filter(runs, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, mode in zip(axes, MODES):
        for label, folder in runs.items():
            frequency, gain = read_response(folder / f"response_{mode}.txt")
            axis.semilogx(frequency, 20 * np.log10(gain / gain[0]), label=label)
        axis.set_title(MODES[mode], fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(1e5, 1e8)
        axis.set_ylim(-40, 3)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("differential transimpedance (dB)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)
    print(f"wrote {output}")


class Model:
    """The model at one parameter file, compiled once."""

    def __init__(self, parameters, folder):
        self.parameters = parameters
        self.values = model.read_parameters(parameters)
        self.folder = folder
        self.image = model.compile_model(folder)
        self.full_scale = model.full_scale(self.values)

    def rate(self, mode):
        return model.CLOCK_HZ / model.FRAME_CLOCKS[mode]

    def amplitude(self, mode, frequency, level_dbfs):
        """Peak differential current that puts a tone at level_dbfs at the sampler."""
        values = self.values
        gain = abs(biquad(frequency, values[f"gain_{mode}_ohm"], values[f"f0_{mode}_hz"], values[f"q_{mode}"],
                          values[f"pole_{mode}_hz"]))
        memory = values[f"track_memory_{mode}"]
        gain *= (1 - memory) / abs(1 - memory * np.exp(-2j * np.pi * frequency / self.rate(mode)))
        return 10 ** (level_dbfs / 20) * self.full_scale / 2 / gain

    def tone(self, mode, cycles, level_dbfs=-1.0):
        """Codes of a coherent tone with the given cycles in the record."""
        frequency = self.rate(mode) * cycles / POINTS
        codes, _ = model.convert(self.parameters, mode, frequency, self.amplitude(mode, frequency, level_dbfs),
                                 conversions=POINTS, folder=self.folder, image=self.image)
        return frequency, codes

    def ramp(self):
        """Codes of a slow ramp over 1.02 times full scale, noise off."""
        levels = np.linspace(-1.02, 1.02, RAMP_POINTS) * self.full_scale / 2 / self.values["gain_wide_ohm"]
        codes, _ = model.convert(self.parameters, "wide", levels_a=levels, noise=False, folder=self.folder,
                                 image=self.image)
        return codes


# Draw the spectrum of both modes
def plot_spectrum(channel, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    figures = {}
    for axis, mode in zip(axes, MODES):
        cycles = model.CYCLES[mode]
        frequency, codes = channel.tone(mode, cycles)
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-12)) - 1.0
        bins = np.arange(len(power)) * channel.rate(mode) / POINTS
        figures[mode] = sndr(codes)
        axis.plot(bins / 1e6, power_db, linewidth=0.6)
        axis.set_title(f"{MODES[mode]}, {frequency / 1e6:.2f} MHz: SNDR {figures[mode]:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(-110, 5)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("power (dBFS)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)
    print(f"wrote {output}: SNDR {figures['wide']:.2f} dB wide, {figures['lownoise']:.2f} dB low-noise")
    return figures


# Sweep SNDR over input frequency and level
def plot_sweeps(channel, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    table = []
    for mode in MODES:
        points = [channel.tone(mode, cycles) for cycles in TONE_CYCLES]
        ratios = [sndr(codes) for _, codes in points]
        axes[0].plot([frequency / 1e6 for frequency, _ in points], ratios, "o-", markersize=3, label=MODES[mode])
        table += [(mode, "frequency", frequency, ratio) for (frequency, _), ratio in zip(points, ratios)]
        print(f"SNDR over frequency, {mode}: {' '.join(f'{ratio:.1f}' for ratio in ratios)} dB")
    axes[0].set_xscale("log")
    axes[0].set_xlabel("input frequency (MHz), -1 dBFS")
    axes[0].set_ylabel("SNDR (dB)")
    axes[0].legend(fontsize=8)

    for mode in MODES:
        ratios = []
        for level in LEVELS_DBFS:
            ratios.append(sndr(channel.tone(mode, model.CYCLES[mode], level)[1]))
        axes[1].plot(LEVELS_DBFS, ratios, "o-", markersize=3, label=MODES[mode])
        table += [(mode, "level", level, ratio) for level, ratio in zip(LEVELS_DBFS, ratios)]
        print(f"SNDR over level, {mode}: {' '.join(f'{ratio:.1f}' for ratio in ratios)} dB")
    axes[1].set_xlabel("input level (dBFS)")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)
    print(f"wrote {output}")
    return table


# Draw DNL and INL from a slow ramp
def plot_linearity(channel, output):
    codes = channel.ramp()
    counts = np.bincount(codes, minlength=256).astype(float)
    inner = counts[1:255]
    if inner.min() == 0:
        print(f"missing codes: {np.flatnonzero(inner == 0) + 1}")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.polyval(np.polyfit(np.arange(len(inl)), inl, 1), np.arange(len(inl)))
    figure, axes = plt.subplots(2, 1, figsize=(8, 3.6), sharex=True)
    axes[0].plot(np.arange(1, 255), dnl, linewidth=0.7)
    axes[1].plot(np.arange(1, 255), inl, linewidth=0.7)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)
    print(f"wrote {output}: DNL {dnl.min():.3f} to {dnl.max():.3f} LSB, INL {inl.min():.3f} to {inl.max():.3f} LSB")
    return dnl, inl


# Write every row at every corner as a table
def results_table(files, output, source):
    rows = {}
    places = []
    for record in (record for values in files for record in csv.DictReader(open(values))):
        for key in ("row", "where", "value", "unit"):
            if key not in record:
                raise SystemExit(f"{', '.join(map(str, files))}: no column {key}")
        place = re.sub(r",? sample \d+", "", record["where"]).strip()
        if place not in places:
            places.append(place)
        rows.setdefault((record["row"], record["unit"]), {}).setdefault(place, []).append(float(record["value"]))
    if not rows:
        raise SystemExit(f"{', '.join(map(str, files))}: no rows")

    lines = [f".. Generated by scripts/datasheet.py from {source}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Unit", "     - Where", "     - Value"]
    for (row, unit), where in rows.items():
        for place, figures in where.items():
            if len(figures) == 1:
                text = f"{figures[0]:.4g}"
            else:
                text = f"{min(figures):.4g} to {max(figures):.4g} ({len(figures)} samples)"
            lines += [f"   * - {row}", f"     - {unit}", f"     - {place}", f"     - {text}"]
    pathlib.Path(output).write_text("\n".join(lines) + "\n")
    print(f"wrote {len(rows)} rows to {output}")


# Give the input full scale from the gain that the model bench fitted at each point, over its samples
def full_scale_table(folder, output, source):
    points = {}
    for path in sorted(folder.glob("*/model_parameters.txt")):
        values = model.read_parameters(path)
        scale = model.full_scale(values)
        currents = [1e6 * model.input_full_scale(values, mode) for mode in MODES]
        point = re.sub(r"_sample_\d+$", "", path.parent.name).replace("_temp_", ", ").replace("_", " ")
        points.setdefault(point, []).append((values["vdd_v"], scale, *currents))
    if not points:
        raise SystemExit(f"{folder}: no model_parameters.txt of any point")

    def span(column, rows, digits):
        low, high = min(row[column] for row in rows), max(row[column] for row in rows)
        return f"{low:.{digits}f}" if round(low, digits) == round(high, digits) else f"{low:.{digits}f} to {high:.{digits}f}"

    lines = [f".. Generated by scripts/datasheet.py from {source}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner, temperature (C)", "     - Samples", "     - vdd (V)",
             "     - Full scale (Vpp)", "     - Wide (µA peak a side)", "     - Low-noise (µA peak a side)"]
    for point, rows in points.items():
        lines += [f"   * - {point}", f"     - {len(rows)}", f"     - {span(0, rows, 2)}", f"     - {span(1, rows, 3)}",
                  f"     - {span(2, rows, 2)}", f"     - {span(3, rows, 2)}"]
        print(f"full scale at {point}: {span(1, rows, 3)} Vpp, {span(2, rows, 2)} and {span(3, rows, 2)} uA a side")
    pathlib.Path(output).write_text("\n".join(lines) + "\n")
    print(f"wrote {len(points)} points to {output}")


# Give the jitter that costs 1 dB of SNDR at each band edge
def jitter_budget(sndr_db, response_folder, neighbour=3.0):
    """The sigma that costs 1 dB at the band edge, and what a full-scale neighbour at neighbour times the edge asks."""
    lines = []
    for mode, edge in EDGES_HZ.items():
        allowed_snr = sndr_db[mode] - 10 * math.log10(10 ** 0.1 - 1)
        sigma = 10 ** (-allowed_snr / 20) / (2 * math.pi * edge)
        frequency, gain = read_response(response_folder / f"response_{mode}.txt")
        relative = gain / gain[0]
        at_edge = float(np.interp(edge, frequency, relative))
        at_neighbour = float(np.interp(neighbour * edge, frequency, relative))
        filtered = sigma * at_edge / (neighbour * at_neighbour)
        direct = sigma / neighbour
        lines.append((mode, edge, sndr_db[mode], allowed_snr, sigma, at_edge, at_neighbour, filtered, direct))
        print(f"jitter, {mode}: worst SNDR {sndr_db[mode]:.2f} dB, jitter SNR for 1 dB {allowed_snr:.2f} dB, "
              f"sigma {sigma * 1e12:.1f} ps at the {edge / 1e6:g} MHz edge; response {at_edge:.3f} at the edge and "
              f"{at_neighbour:.4f} at {neighbour:g} times it; a full-scale neighbour there asks {filtered * 1e12:.0f} ps "
              f"behind the filter and {direct * 1e12:.1f} ps sampled directly")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter-schematic", type=pathlib.Path, help="filter bench run with the schematic DAC")
    parser.add_argument("--filter-extracted", type=pathlib.Path, help="filter bench run with the extracted DAC")
    parser.add_argument("--values", type=pathlib.Path, nargs="+", help="spec/values.csv of each configuration's run")
    parser.add_argument("--source", default="a signoff run", help="the run that made --values")
    parser.add_argument("--parameters", type=pathlib.Path, help="parameter file of the model")
    parser.add_argument("--model-runs", type=pathlib.Path, help="spec/model folder of the channel's sign-off run")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args()

    if arguments.filter_schematic and arguments.filter_extracted:
        print("drawing the filter response")
        plot_filter({"schematic DAC": arguments.filter_schematic, "extracted DAC": arguments.filter_extracted},
                    arguments.out / "datasheet_filter.png")
    if arguments.parameters:
        folder = pathlib.Path("build/datasheet")
        folder.mkdir(parents=True, exist_ok=True)
        channel = Model(arguments.parameters, folder)
        print("running the model")
        plot_spectrum(channel, arguments.out / "datasheet_spectrum.png")
        plot_sweeps(channel, arguments.out / "datasheet_sndr.png")
        plot_linearity(channel, arguments.out / "datasheet_linearity.png")
    if arguments.model_runs:
        print("writing the input full scale")
        full_scale_table(arguments.model_runs, arguments.out / "datasheet_full_scale.rst", arguments.source)
    if arguments.values:
        print("writing the results table")
        results_table(arguments.values, arguments.out / "datasheet_results.rst", arguments.source)
        if arguments.filter_extracted:
            worst = {}
            for record in (record for values in arguments.values for record in csv.DictReader(open(values))):
                for mode in MODES:
                    if record["row"] == f"sndr_{mode}":
                        worst[mode] = min(worst.get(mode, math.inf), float(record["value"]))
            if set(worst) != set(MODES):
                raise SystemExit("no sndr_wide or sndr_lownoise figures in the values")
            jitter_budget(worst, arguments.filter_extracted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
