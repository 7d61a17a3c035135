"""SAR logic bench and reset test in Icarus"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_logic.sv"
BENCHES = ROOT / "benches" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "logic" / "model.txt"
LOGIC_SEED = 11
RESET_SEED = 5

BITS = 8
DECISIONS = 8
FRAME = {0: 10, 1: 40}
MODES = {0: "wide", 1: "lownoise"}
UNKNOWN = -1


class LogicBenchError(RuntimeError):
    """A simulation did not build or run, or wrote output that cannot be read."""


def read_parameters(path):
    """The model's parameter file: one name and one number a line, with # comments."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"{path} was not found")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise LogicBenchError(f"{path}:{number}: expected a name and a number, found {line.strip()!r}") from None
    return parameters


@dataclass
class Converter:
    """The DAC and comparator of the model, as the parameter file gives them."""

    weights_p: list
    weights_n: list
    offset_high: float
    offset_low: float
    common_high: float
    common_low: float

    @classmethod
    def from_parameters(cls, parameters):
        try:
            return cls(
                weights_p=[parameters[f"weight_p{bit}"] for bit in range(DECISIONS - 2, -1, -1)],
                weights_n=[parameters[f"weight_n{bit}"] for bit in range(DECISIONS - 2, -1, -1)],
                offset_high=parameters["offset_high"],
                offset_low=parameters["offset_low"],
                common_high=parameters["common_high"],
                common_low=parameters["common_low"],
            )
        except KeyError as error:
            raise LogicBenchError(f"the parameter file lacks {error.args[0]}") from None

    def code(self, held):
        """Successive approximation of one held voltage, noise off."""
        residue, common, code = held, self.common_high, 0
        for index in range(DECISIONS):
            slope = (common - self.common_high) / (self.common_low - self.common_high)
            offset = self.offset_high + slope * (self.offset_low - self.offset_high)
            higher_p = residue > offset
            code = (code << 1) | int(higher_p)
            if index == DECISIONS - 1:
                break
            if higher_p:
                residue -= self.weights_p[index]
            else:
                residue += self.weights_n[index]
            common -= (self.weights_p[index] if higher_p else self.weights_n[index]) / 2
        return code


@dataclass
class Record:
    reset: int
    rst_n: int
    mode: int
    hold: int
    valid: int
    data: int
    held: float


def read_records(path):
    """One record a rising clk edge: inputs at the edge, outputs and held voltage just after it."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"{path} was not written")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        inputs, outputs = words[:3], words[3:6]
        try:
            if len(words) != 7 or not all(map(str.isdigit, inputs)) or not all(re.fullmatch(r"[0-9]+|[xXzZ]", word) for word in outputs):
                raise ValueError
            records.append(Record(*map(int, inputs), *(int(word) if word.isdigit() else UNKNOWN for word in outputs), float(words[6])))
        except ValueError:
            raise LogicBenchError(f"{path}:{number}: unreadable record {line.strip()!r}") from None
    if not records:
        raise LogicBenchError(f"{path} holds no records")
    return records


@dataclass
class Frame:
    index: int
    start: int
    mode: int
    held: float = float("nan")
    wrong: bool = False

    @property
    def length(self):
        return FRAME[self.mode]


@dataclass
class Result:
    checked: dict = field(default_factory=lambda: {mode: 0 for mode in MODES})
    wrong_frames: int = 0
    wrong_codes: int = 0
    missing_valid: int = 0
    extra_valid: int = 0
    wrong_hold: int = 0
    resets: int = 0
    mode_changes: int = 0
    lowest: int = 2**BITS
    highest: int = -1

    @property
    def failures(self):
        return self.wrong_frames + self.extra_valid


def evaluate(records, converter):
    """Follow the frames that the logic must run, and judge every conversion against the reference."""
    result = Result()
    frame, edge, sampled = None, 0, []

    for record in records:
        # Abandon the frame in progress on any reset
        result.resets += record.reset
        if record.reset or not record.rst_n:
            frame = None
        if not record.rst_n:
            result.extra_valid += record.valid != 0
            result.wrong_hold += record.hold != 0
            continue
        if frame is None:
            frame, edge, sampled = Frame(index=0, start=0, mode=0), 0, []

        edge += 1
        sampled.append(record.mode)
        step = edge - frame.start
        track = frame.length - DECISIONS

        # Check the sampler's phase on every edge
        if record.hold != int(track <= step < frame.length):
            frame.wrong = True
            result.wrong_hold += 1
        if step == frame.length - 1:
            frame.held = record.held

        if step < frame.length:
            result.extra_valid += record.valid != 0
            continue

        # Judge the end of the frame
        if frame.index == 0:
            result.extra_valid += record.valid != 0
        else:
            result.checked[frame.mode] += 1
            expected = converter.code(frame.held) if math.isfinite(frame.held) else UNKNOWN
            if expected != UNKNOWN:
                result.lowest, result.highest = min(result.lowest, expected), max(result.highest, expected)
            if record.valid != 1:
                result.missing_valid += 1
                frame.wrong = True
            elif record.data != expected or expected == UNKNOWN:
                result.wrong_codes += 1
                frame.wrong = True
        result.wrong_frames += frame.wrong

        # Take the next frame's mode as two flip-flops gave it at this edge
        mode = sampled[edge - 3] if edge >= 3 else 0
        result.mode_changes += mode != frame.mode
        frame = Frame(index=frame.index + 1, start=edge, mode=mode)

    return result


@dataclass
class ResetSummary:
    resets: int
    during_decision: int
    short_pulses: int
    samples: int
    unknown: int


def read_reset_summary(text):
    """The counts that the reset test prints when it finishes."""
    match = re.search(r"(?m)^resets (\d+) during_decision (\d+) short_pulses (\d+) samples (\d+) unknown (\d+)$", text)
    if not match or not re.search(r"(?m)^reset test done$", text):
        raise LogicBenchError("the reset test did not finish")
    summary = ResetSummary(*map(int, match.groups()))
    if summary.resets == 0 or summary.samples == 0:
        raise LogicBenchError("the reset test sampled nothing")
    return summary


def build(target, sources, folder):
    """Compile one testbench with Icarus."""
    output = folder / f"{target}.vvp"
    command = ["iverilog", "-g2012", "-s", target, "-o", str(output), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{target}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode or not output.is_file():
        lines = [line for line in (done.stdout + done.stderr).splitlines() if "sorry: constant selects" not in line]
        raise LogicBenchError(f"iverilog could not build {target}: {' '.join(lines[-3:])}")
    return output


def simulate(program, folder, plusargs):
    """Run one compiled testbench, and return what it printed."""
    command = ["vvp", "-n", str(program), *(f"+{name}={value}" for name, value in plusargs.items())]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = folder / f"{program.stem}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicBenchError(f"vvp {program.name} exited with {done.returncode}; see {log}")
    if re.search(r"(?mi)^(error|fatal)\b", done.stdout + done.stderr):
        raise LogicBenchError(f"vvp {program.name} reported an error; see {log}")
    return done.stdout


def model_sources():
    sources = sorted((ROOT / "model").glob("*.sv"))
    if not sources:
        raise LogicBenchError(f"no model sources in {ROOT / 'model'}")
    return sources


def run_reset_test(folder, rtl, seed):
    print(f"building the reset test with {rtl}")
    program = build("reset_tb", [BENCHES / "reset_tb.sv", rtl], folder)
    print(f"running the reset test with seed {seed}")
    summary = read_reset_summary(simulate(program, folder, {"seed": seed}))
    print(f"reset test: {summary.resets} resets, {summary.during_decision} during a decision, "
          f"{summary.short_pulses} shorter than a clock, {summary.samples} samples")
    return summary


def run_logic_bench(folder, rtl, parameters, seed):
    converter = Converter.from_parameters(read_parameters(parameters))
    print(f"building the logic bench with {rtl} and the model")
    program = build("logic_tb", [BENCHES / "logic_tb.sv", rtl, *model_sources()], folder)
    records = folder / "logic_records.txt"
    records.unlink(missing_ok=True)
    print(f"running the logic bench with seed {seed} and {parameters}")
    text = simulate(program, folder, {"seed": seed, "parameters": Path(parameters).resolve(), "records": records.name})
    if not re.search(r"(?m)^logic bench done$", text):
        raise LogicBenchError("the logic bench did not finish")
    result = evaluate(read_records(records), converter)
    print(f"logic bench: {result.resets} resets, {result.mode_changes} mode changes, "
          f"codes {result.lowest} to {result.highest}, {result.wrong_codes} wrong codes, "
          f"{result.missing_valid} missing and {result.extra_valid} extra valid pulses, {result.wrong_hold} edges with hold wrong")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None, help="where to build and run (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--parameters", default=str(PARAMETERS))
    parser.add_argument("--seed", type=int, default=LOGIC_SEED)
    parser.add_argument("--reset-seed", type=int, default=RESET_SEED)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        summary = run_reset_test(folder, Path(arguments.rtl).resolve(), arguments.reset_seed)
        result = run_logic_bench(folder, Path(arguments.rtl).resolve(), arguments.parameters, arguments.seed)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {result.failures}")
    print(f"checked = {sum(result.checked.values())}")
    for mode, name in MODES.items():
        print(f"checked_{name} = {result.checked[mode]}")
    print(f"unknown_outputs = {summary.unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
