"""Block runs that give the model its parameters"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .cdac import GROUPS, SIDES, read_steps
from .distortion import harmonics, read_records, uniform
from .waveforms import BenchDataError, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODES = ("wide", "lownoise")
TONES = {"wide": 3e6, "lownoise": 0.8e6}


def logic_delay():
    """The d_cosim delay of the logic's outputs, as the assembly gives it."""
    match = re.search(r"d_cosim\b.*\bdelay=([0-9.]+)n\b", (ROOT / "spice" / "diosar.spice").read_text())
    if not match:
        raise BenchDataError("the assembly gives no d_cosim delay")
    return float(match[1]) * 1e-9


# The channel's own timing, which the Icarus model does not simulate: the d_cosim delay of the logic's
# outputs and half of the 50 ps edge of their bridge, from the assembly
LOGIC_DELAY = logic_delay()
BRIDGE_DELAY = 10e-12 + 25e-12

# Track lengths in clocks, for the low-noise memory
TRACK_WIDE = 2
TRACK_LOWNOISE = 32

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|error:|failed!|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such (vector|variable)|undefined parameter|cannot open", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


@dataclass
class Point:
    """The corner and sample that signoff hands to a command bench."""

    corner: str
    vdd: float
    temp: float
    seed: int
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            point = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                        int(os.environ.get("SIGNOFF_SEED") or 0), folder, Path(os.environ["SIGNOFF_HEADER"]),
                        Path(os.environ["SIGNOFF_NETLIST"]))
        except (KeyError, ValueError) as error:
            raise BenchDataError(f"signoff's environment is incomplete: {error}") from None
        for path in (point.header, point.netlist):
            if not path.is_file():
                raise BenchDataError(f"{path} does not exist")
        return point


def write_deck(name, point, values=None, text=None, run=None):
    """The deck of benches/model with the corner's header, the cells and the given parameters."""
    text = text if text is not None else (DECKS / f"{name}.sp").read_text()
    lines = text.replace("$ROOT", str(ROOT)).rstrip().split("\n")
    deck = [lines[0], f'.include "{point.header.resolve()}"', f'.include "{point.netlist.resolve()}"']
    for line in lines[1:]:
        # Put the run's own values after the deck's defaults, because the last .param wins
        if line.strip().lower() == ".control" and values:
            deck.append(".param " + " ".join(f"{key}={value}" for key, value in values.items()))
        deck.append(line)
    path = point.folder / f"{run or name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(name, point, values=None, text=None, run=None):
    """Run one deck in the point's folder and return its log. Any error fails the run."""
    deck = write_deck(name, point, values, text, run)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=point.folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchDataError(f"ngspice exited with {done.returncode} on {deck}")
    if problems := [line.strip() for line in text.split("\n") if FAILURE.search(line)]:
        raise BenchDataError(f"{deck}: {problems[0]}")
    return text


def figures(text, names):
    """The last value printed under each name, all of which must be there and finite."""
    found = {}
    for line in text.split("\n"):
        if match := FIGURE.match(line):
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise BenchDataError(f"no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def biquad(frequency, gain, f0, q, pole):
    """Transresistance of the biquad with its output pole."""
    s = 2j * np.pi * np.asarray(frequency, float)
    omega, omega_pole = 2 * np.pi * f0, 2 * np.pi * pole
    return gain * omega**2 / (s**2 + s * omega / q + omega**2) * omega_pole / (s + omega_pole)


def corner_frequency(frequency, response):
    """Frequency at which the magnitude falls 3 dB below its first point, interpolated in log frequency."""
    relative = np.abs(response) / np.abs(response[0])
    below = np.flatnonzero(relative < 1 / np.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise BenchDataError("the response never falls 3 dB")
    k = below[0]
    share = (relative[k - 1] - 1 / np.sqrt(2)) / (relative[k - 1] - relative[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def fit_filter(frequency, response):
    """Low-frequency gain, f0, Q and output pole that match the response up to its corner."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise BenchDataError("the response has too few points or unsorted frequencies")
    response = response * np.sign(response[0].real)
    corner = corner_frequency(frequency, response)
    # Fit the passband alone, where the model's tones lie. The transimpedance stage's own loop shapes the
    # response above the corner, which the three poles cannot follow, and a wider fit costs phase at 3 MHz.
    keep = frequency <= corner
    measured = response[keep]

    def residual(values):
        model = biquad(frequency[keep], np.exp(values[0]), np.exp(values[1]), values[2], np.exp(values[3]))
        error = np.log(model / measured)
        return np.concatenate([error.real, error.imag])

    start = [np.log(abs(response[0])), np.log(1.1 * corner), 0.7, np.log(1.5 * corner)]
    fit = least_squares(residual, start, bounds=([-np.inf, np.log(corner / 4), 0.2, np.log(corner / 2)],
                                                 [np.inf, np.log(corner * 4), 5.0, np.log(corner * 50)]))
    if not fit.success:
        raise BenchDataError(f"the pole fit did not converge: {fit.message}")
    gain, f0, q, pole = float(np.exp(fit.x[0])), float(np.exp(fit.x[1])), float(fit.x[2]), float(np.exp(fit.x[3]))
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(biquad(frequency[keep], gain, f0, q, pole) / measured)))))
    return {"gain": gain, "f0": f0, "q": q, "pole": pole, "f3db": corner, "fit_error_db": error_db}


def third_harmonic(time, signal, tone, start, periods):
    """Fundamental and third harmonic amplitudes over whole periods of the record."""
    stop = start + periods / tone
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchDataError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    # Resample finely enough that the sampler's edges in the record do not fold onto the harmonics
    points = 1024 * periods
    amplitudes = harmonics(uniform(time, signal, start + np.arange(points) * (stop - start) / points), periods, 3)
    return float(amplitudes[0]), float(amplitudes[2])


def curvature(fundamental, third):
    """k3 of y = x - k3*x^3 on one side, from the differential fundamental and third harmonic of y.

    Each side carries half of the differential swing, and the odd curvature gives both sides the same ratio.
    With x = A sin, y holds A - 3*k3*A^3/4 at the tone and k3*A^3/4 at its third harmonic.
    """
    if not fundamental > 0 or third < 0:
        raise BenchDataError("the tone record holds no fundamental")
    ratio = third / fundamental
    amplitude = fundamental / 2
    return 4 * ratio / (amplitude**2 * (1 + 3 * ratio) ** 3)


def filter_parameters(folder):
    """Poles, gain and curvature of each mode from the filter deck's files."""
    folder = Path(folder)
    records = read_records(folder / "filter_records.txt")
    result = {}
    for mode in MODES:
        table = read_table(folder / f"filter_ac_{mode}.txt", ["frequency", "response_real", "response_imag"])
        fit = fit_filter(table["frequency"], table["response_real"] + 1j * table["response_imag"])
        tone = records[mode]
        record = read_table(folder / f"filter_tone_{mode}.txt", ["time", "output"])
        fundamental, third = third_harmonic(record["time"], record["output"], tone.tone, tone.start, tone.periods)
        fit["hd3_db"] = 20 * np.log10(fundamental / max(third, 1e-30))
        fit["k3"] = curvature(fundamental, third)
        fit["level_v"] = fundamental
        result[mode] = fit
    return result


def run_filter(point):
    print("filter: response and third harmonic in both modes", flush=True)
    simulate("filter", point)
    return filter_parameters(point.folder)


def run_channel(point):
    print("channel: track memory, group steps and sampled noise of both modes", flush=True)
    text = simulate("channel", point)
    values = figures(text, ["memory", "cm_v", "aperture", "channel_wide_mv", "channel_lownoise_mv"])
    steps = read_steps(point.folder / "channel_steps.txt")
    if missing := [f"{side}{group}" for side in SIDES for group in range(GROUPS) if (side, group) not in steps]:
        raise BenchDataError(f"no step for group {', '.join(missing)}")
    if any(not step > 0 for step in steps.values()):
        raise BenchDataError("a group step is not positive")
    # The closed-loop output stage may overshoot within the track, which leaves a negative memory
    if not -1 < values["memory"] < 1:
        raise BenchDataError(f"the track memory {values['memory']:.4g} is out of range")
    values["steps"] = steps
    return values


def run_comparator(point):
    print("comparator: offset, decision time and noise at both common modes", flush=True)
    text = simulate("comparator", point)
    return figures(text, ["vos_v", "vos_low_v", "tdec_s", "tdec_low_s", "tdec_strong_s", "logic_delay_s",
                          "noise_cmp_v", "noise_cmp_low_v"])


def parameters(vdd, filters, channel, comparator):
    """The model's parameter set from the three block runs."""
    memory = channel["memory"]
    values = {"vdd_v": vdd}
    for mode in MODES:
        fit = filters[mode]
        values[f"gain_{mode}_ohm"] = fit["gain"]
        values[f"f0_{mode}_hz"] = fit["f0"]
        values[f"q_{mode}"] = fit["q"]
        values[f"pole_{mode}_hz"] = fit["pole"]
        values[f"k3_{mode}_per_v2"] = fit["k3"]
    values["track_memory_wide"] = memory
    values["track_memory_lownoise"] = memory ** (TRACK_LOWNOISE / TRACK_WIDE)
    values["sample_delay_s"] = comparator["logic_delay_s"] + LOGIC_DELAY + BRIDGE_DELAY + channel["aperture"]
    values["cm_v"] = channel["cm_v"]
    for side in SIDES:
        for group in range(GROUPS - 1, -1, -1):
            values[f"weight_{side}{group}_v"] = channel["steps"][side, group]
    values["vos_v"] = comparator["vos_v"]
    values["vos_cm_v"] = 0.42 * vdd
    values["vos_low_v"] = comparator["vos_low_v"]
    values["vos_low_cm_v"] = 0.42 * vdd - vdd / 4.8
    values["noise_v"] = channel["channel_wide_mv"] / 1000
    values["noise_lownoise_v"] = channel["channel_lownoise_mv"] / 1000
    values["noise_cmp_v"] = comparator["noise_cmp_v"]
    values["noise_cmp_low_v"] = comparator["noise_cmp_low_v"]
    values["tdec_s"] = comparator["tdec_s"]
    values["tdec_low_s"] = comparator["tdec_low_s"]
    values["tdec_strong_s"] = comparator["tdec_strong_s"]
    values["drive_small_v"] = vdd / 614
    values["drive_strong_v"] = 16 * vdd / 614
    return values


def measure(point):
    """Every block run of the model at the point, as the model's parameter set."""
    return parameters(point.vdd, run_filter(point), run_channel(point), run_comparator(point))
