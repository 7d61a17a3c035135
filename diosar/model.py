"""Run the real-number model of the channel"""

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .blocks import MODES, ROOT, Point, biquad, parameters, run_channel, run_comparator, run_filter
from .cdac import GROUPS, SIDES
from .spectrum import sndr
from .waveforms import BenchDataError

SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "diosar_model.sv", ROOT / "model" / "model_tb.sv"]
NAMES = (["vdd_v"]
         + [f"{key}_{mode}{unit}" for mode in MODES
            for key, unit in (("gain", "_ohm"), ("f0", "_hz"), ("q", ""), ("pole", "_hz"), ("k3", "_per_v2"))]
         + ["track_memory_wide", "track_memory_lownoise", "sample_delay_s", "cm_v"]
         + [f"weight_{side}{group}_v" for side in SIDES for group in range(GROUPS - 1, -1, -1)]
         + ["vos_v", "vos_cm_v", "vos_low_v", "vos_low_cm_v", "noise_v", "noise_lownoise_v", "noise_cmp_v", "noise_cmp_low_v",
            "tdec_s", "tdec_low_s", "tdec_strong_s", "drive_small_v", "drive_strong_v"])

# The low-noise mode's sampled noise may be left out, and is then the wide mode's
OPTIONAL = {"noise_lownoise_v": "noise_v"}

CLOCK_HZ = 250e6
FRAME_CLOCKS = {"wide": 10, "lownoise": 40}
CYCLES = {"wide": 123, "lownoise": 131}
SKIP = {"wide": 16, "lownoise": 8}
CONVERSIONS = 1024
LEVEL_DBFS = -1.0


def write_parameters(path, values, comment):
    """Write a parameter file, every name once, after its comment lines."""
    if missing := [name for name in NAMES if name not in values]:
        raise BenchDataError(f"no value for {', '.join(missing)}")
    if bad := [name for name in NAMES if not math.isfinite(values[name])]:
        raise BenchDataError(f"{', '.join(bad)} is not a number")
    lines = [f"# {line}" for line in comment.split("\n")] + [f"{name} {values[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter set of a file, which must hold every name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            name, value = words[0], float(words[1])
        except (IndexError, ValueError):
            raise BenchDataError(f"{path} has a line that cannot be read: {line}") from None
        if len(words) != 2 or name not in NAMES or name in values:
            raise BenchDataError(f"{path} has an unexpected line: {line}")
        values[name] = value
    if missing := [name for name in NAMES if name not in values and name not in OPTIONAL]:
        raise BenchDataError(f"{path} lacks {', '.join(missing)}")
    for name, default in OPTIONAL.items():
        values.setdefault(name, values[default])
    return values


def compile_model(folder):
    """Compile the logic, the model and the testbench with Icarus."""
    image = Path(folder) / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchDataError(f"iverilog failed on the model, see {folder}/iverilog.log")
    return image


def convert(parameter_file, mode="wide", tone_hz=None, amplitude_a=None, levels_a=None, conversions=CONVERSIONS,
            skip=None, seed=1, noise=True, folder=None, image=None):
    """Codes and held voltages of the model for a tone or for DC levels (differential current, A).

    Give either tone_hz with amplitude_a (peak differential current) or levels_a. Each DC level is converted
    once from its own settled start in wide mode.
    """
    if (tone_hz is None) == (levels_a is None):
        raise ValueError("give either a tone or DC levels")
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder or scratch).resolve()
        work.mkdir(parents=True, exist_ok=True)
        image = Path(image).resolve() if image else compile_model(work)
        codes = work / f"codes_{mode if levels_a is None else 'dc'}.txt"
        arguments = ["vvp", "-n", str(image), f"+params={Path(parameter_file).resolve()}", f"+seed={seed}", f"+codes={codes}"]
        if not noise:
            arguments.append("+noise=0")
        if levels_a is not None:
            levels = work / "levels.txt"
            levels.write_text("".join(f"{level:.9e}\n" for level in levels_a))
            arguments.append(f"+levels={levels}")
            expected = len(levels_a)
        else:
            arguments += [f"+mode={MODES.index(mode)}", f"+tone_hz={tone_hz:.12g}", f"+amplitude_a={amplitude_a:.9g}",
                          f"+conversions={conversions}", f"+skip={SKIP[mode] if skip is None else skip}"]
            expected = conversions
        done = subprocess.run(arguments, capture_output=True, text=True, cwd=work)
        (work / f"vvp_{codes.stem}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout.upper() or not codes.is_file():
            raise BenchDataError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
        table = np.loadtxt(codes, ndmin=2)
    if table.shape != (expected, 2):
        raise BenchDataError(f"the model wrote {len(table)} conversions, not {expected}")
    return table[:, 0].astype(int), table[:, 1]


def full_scale(values):
    """Differential full scale (V peak to peak): 256 of the mean unit step of both sides."""
    total = sum(values[f"weight_{side}{group}_v"] for side in SIDES for group in range(GROUPS))
    return 256 * total / (2 * (2**GROUPS - 1))


def input_full_scale(values, mode):
    """Peak input current a side (A) that reaches the full scale through the mode's fitted gain."""
    return full_scale(values) / 4 / values[f"gain_{mode}_ohm"]


def tone(values, mode):
    """Coherent tone near the mode's frequency and the current that puts it at -1 dBFS at the sampler."""
    rate = CLOCK_HZ / FRAME_CLOCKS[mode]
    frequency = rate * CYCLES[mode] / CONVERSIONS
    gain = abs(biquad(frequency, values[f"gain_{mode}_ohm"], values[f"f0_{mode}_hz"], values[f"q_{mode}"],
                      values[f"pole_{mode}_hz"]))
    memory = values[f"track_memory_{mode}"]
    gain *= (1 - memory) / abs(1 - memory * np.exp(-2j * np.pi * frequency / rate))
    amplitude = 10 ** (LEVEL_DBFS / 20) * full_scale(values) / 2 / gain
    return frequency, amplitude


def level_dbfs(held, values):
    """Level of the held voltages against the full scale, from the largest bin."""
    spectrum = np.abs(np.fft.rfft(held - held.mean())) * 2 / len(held)
    return float(20 * np.log10(spectrum.max() / (full_scale(values) / 2)))


def sndr_of(parameter_file, mode, seed=1, noise=True, folder=None, image=None):
    values = read_parameters(parameter_file)
    frequency, amplitude = tone(values, mode)
    codes, held = convert(parameter_file, mode, frequency, amplitude, seed=seed, noise=noise, folder=folder, image=image)
    return sndr(codes), level_dbfs(held, values), frequency, codes


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    return done.stdout.strip() or "unknown"


def print_parameters(values, filters=None):
    """The parameters as figures in the units of the block benches."""
    lsb = full_scale(values) / 256
    for mode in MODES:
        print(f"gain_{mode}_kohm = {values[f'gain_{mode}_ohm'] / 1e3:.3f}")
        print(f"f0_{mode}_mhz = {values[f'f0_{mode}_hz'] / 1e6:.4f}")
        print(f"q_{mode} = {values[f'q_{mode}']:.4f}")
        print(f"pole_{mode}_mhz = {values[f'pole_{mode}_hz'] / 1e6:.4f}")
        print(f"k3_{mode}_per_v2 = {values[f'k3_{mode}_per_v2']:.5f}")
        if filters:
            print(f"f3db_{mode}_mhz = {filters[mode]['f3db'] / 1e6:.4f}")
            print(f"fit_error_{mode}_db = {filters[mode]['fit_error_db']:.3f}")
            print(f"hd3_{mode}_db = {filters[mode]['hd3_db']:.2f}")
    print(f"track_memory = {values['track_memory_wide']:.4f}")
    print(f"sample_delay_ps = {values['sample_delay_s'] * 1e12:.1f}")
    print(f"cm_mv = {values['cm_v'] * 1e3:.1f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"full_scale_v = {full_scale(values):.4f}")
    for mode in MODES:
        print(f"input_full_scale_{mode}_ua = {1e6 * input_full_scale(values, mode):.3f}")
    for side in SIDES:
        for group in range(GROUPS - 1, -1, -1):
            print(f"weight_{side}{group} = {values[f'weight_{side}{group}_v'] / lsb:.4f}")
    print(f"vos_mv = {values['vos_v'] * 1e3:.3f}")
    print(f"vos_low_mv = {values['vos_low_v'] * 1e3:.3f}")
    print(f"noise_mv = {values['noise_v'] * 1e3:.4f}")
    print(f"noise_lownoise_mv = {values['noise_lownoise_v'] * 1e3:.4f}")
    print(f"noise_cmp_mv = {values['noise_cmp_v'] * 1e3:.4f}")
    print(f"noise_cmp_low_mv = {values['noise_cmp_low_v'] * 1e3:.4f}")
    print(f"tdec_ps = {values['tdec_s'] * 1e12:.1f}")
    print(f"tdec_low_ps = {values['tdec_low_s'] * 1e12:.1f}")
    print(f"tdec_strong_ps = {values['tdec_strong_s'] * 1e12:.1f}")


def bench():
    """Block runs at signoff's point, the parameter file, and the SNDR of both modes."""
    point = Point.from_environment()
    filters = run_filter(point)
    values = parameters(point.vdd, filters, run_channel(point), run_comparator(point))
    path = point.folder / "model_parameters.txt"
    sample = f"sample {point.seed}" if point.seed else "nominal sample"
    write_parameters(path, values, f"generated by the model bench (python3 -m diosar.model bench, run by signoff sim or make model-parameters) "
                                   f"from commit {commit()}\n{point.corner} at {point.vdd:g} V and {point.temp:g} C, {sample}")
    print(f"wrote {path}", flush=True)
    image = compile_model(point.folder)
    results = {}
    for mode in MODES:
        print(f"model: {CONVERSIONS} conversions of a -1 dBFS tone in {mode} mode", flush=True)
        results[mode] = sndr_of(path, mode, seed=point.seed or 1, folder=point.folder, image=image)
    print_parameters(values, filters)
    for mode, (ratio, level, frequency, _) in results.items():
        print(f"tone_{mode}_mhz = {frequency / 1e6:.4f}")
        print(f"level_{mode}_dbfs = {level:.3f}")
        print(f"sndr_{mode}_db = {ratio:.2f}")


def demo(parameter_file, out, image=None):
    """Spectrum of the model's wide-mode tone at the parameters of the file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"model: wide-mode tone with {parameter_file}", flush=True)
    ratio, level, frequency, codes = sndr_of(parameter_file, "wide", folder=out, image=image)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(len(codes)))) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    rate = CLOCK_HZ / FRAME_CLOCKS["wide"]
    bins = np.arange(len(power)) * rate / len(codes) / 1e6
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.plot(bins, power_db, linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB below the tone)")
    axis.set_ylim(-120, 5)
    axis.set_title(f"model, wide mode, {frequency / 1e6:.3f} MHz at {level:.2f} dBFS: SNDR {ratio:.2f} dB")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    picture = out / "model_spectrum.png"
    figure.savefig(picture, dpi=120)
    print(f"sndr_wide_db = {ratio:.2f}")
    print(f"wrote {picture}")


# Each part of the SNDR budget and the parameter values that take it out of the model
PARTS = {
    "sampled noise": lambda values: {"noise_v": 0.0, "noise_lownoise_v": 0.0},
    "comparator": lambda values: {"vos_v": 0.0, "vos_low_v": 0.0, "noise_cmp_v": 0.0, "noise_cmp_low_v": 0.0},
    "DAC weights": lambda values: ideal_weights(values),
    "HD3": lambda values: {"k3_wide_per_v2": 0.0, "k3_lownoise_per_v2": 0.0},
    "track memory": lambda values: {"track_memory_wide": 0.0, "track_memory_lownoise": 0.0},
}


def ideal_weights(values):
    """Binary group weights of the same full scale."""
    unit = full_scale(values) / 256
    return {f"weight_{side}{group}_v": unit * 2**group for side in SIDES for group in range(GROUPS)}


def budget(parameter_file, out, seed=1):
    """SNDR of both modes with every part, with each part alone taken out, and with all of them out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    values = read_parameters(parameter_file)
    image = compile_model(out)
    cases = {"all parts": {}}
    cases.update({f"without {name}": change(values) for name, change in PARTS.items()})
    cases["quantisation alone"] = {key: value for change in PARTS.values() for key, value in change(values).items()}
    results = {}
    for case, edits in cases.items():
        path = out / f"parameters_{case.replace(' ', '_')}.txt"
        write_parameters(path, {**values, **edits}, f"{parameter_file} with {case}")
        for mode in MODES:
            ratio, level, _, _ = sndr_of(path, mode, seed=seed, folder=out, image=image)
            results[case, mode] = ratio
            print(f"{case}, {mode}: SNDR {ratio:.2f} dB at {level:.2f} dBFS", flush=True)
    print(f"{'case':28s} {'wide dB':>8s} {'share':>6s} {'low-noise dB':>13s} {'share':>6s}")
    for case in cases:
        row = f"{case:28s}"
        for mode in MODES:
            total = 10 ** (-results["all parts", mode] / 10)
            width = 8 if mode == "wide" else 13
            share = f"{100 * (1 - 10 ** (-results[case, mode] / 10) / total):5.1f}%" if case.startswith("without") else ""
            row += f" {results[case, mode]:{width}.2f} {share:>6s}"
        print(row)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs and SNDR at signoff's corner and sample")
    plot = commands.add_parser("demo", help="spectrum of a wide-mode tone from a parameter file")
    plot.add_argument("parameters")
    plot.add_argument("--out", default="build/demo")
    plot.add_argument("--image", help="the compiled model, made by make model")
    parts = commands.add_parser("budget", help="SNDR of both modes with each part of the budget taken out")
    parts.add_argument("parameters")
    parts.add_argument("--out", default="build/budget")
    parts.add_argument("--seed", type=int, default=1, help="the noise seed, which the model bench takes from the sample")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            bench()
        elif arguments.command == "budget":
            budget(arguments.parameters, arguments.out, arguments.seed)
        else:
            demo(arguments.parameters, arguments.out, arguments.image)
    except BenchDataError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
