"""SAR logic bench, reset test and overlap test in Icarus"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_logic.sv"
MODEL = ROOT / "model" / "diosar_model.sv"
BENCHES = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"
PARAMETERS = (CASES / "model.txt", CASES / "model_slow.txt")
LOGIC_SEED = 11
RESET_SEED = 5

BITS = 8
DECISIONS = 8
GROUPS = 7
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
    """The model's DAC and comparator, with the parameters that the model is given.

    Weights are indexed by DAC group (0 is the smallest), voltages are in V and times in ns.
    The arithmetic follows the model's own order, so that a decision on the edge of a
    threshold or of the clock goes the same way in both.
    """

    weights_p: list
    weights_n: list
    common: float
    offset: float
    offset_common: float
    offset_low: float
    offset_low_common: float
    decision: float
    decision_low: float
    decision_strong: float
    drive_small: float
    drive_strong: float
    half_period: float = 2.0

    @classmethod
    def from_parameters(cls, parameters):
        try:
            return cls(
                weights_p=[parameters[f"weight_p{group}_v"] for group in range(GROUPS)],
                weights_n=[parameters[f"weight_n{group}_v"] for group in range(GROUPS)],
                common=parameters["cm_v"],
                offset=parameters["vos_v"],
                offset_common=parameters["vos_cm_v"],
                offset_low=parameters["vos_low_v"],
                offset_low_common=parameters["vos_low_cm_v"],
                decision=parameters["tdec_s"] * 1e9,
                decision_low=parameters["tdec_low_s"] * 1e9,
                decision_strong=parameters["tdec_strong_s"] * 1e9,
                drive_small=parameters["drive_small_v"],
                drive_strong=parameters["drive_strong_v"],
            )
        except KeyError as error:
            raise LogicBenchError(f"the parameter file lacks {error.args[0]}") from None

    def across(self, level, high, low):
        """Interpolate between the two measured common modes, held at the ends."""
        share = (self.offset_common - level) / (self.offset_common - self.offset_low_common)
        return high + min(max(share, 0.0), 1.0) * (low - high)

    def decision_time(self, drive, level):
        tau = (self.decision - self.decision_strong) / math.log(self.drive_strong / self.drive_small)
        start = self.across(level, self.decision, self.decision_low)
        if drive >= self.drive_strong:
            return start - tau * math.log(self.drive_strong / self.drive_small)
        return start + tau * math.log(self.drive_small / drive)

    def in_time(self, drive, level):
        """A decision counts if it lands, rounded to the simulator's 1 ps, before the next rising edge."""
        delay = self.decision_time(drive, level)
        return delay < self.half_period and math.floor(delay * 1000 + 0.5) < round(self.half_period * 1000)

    def convert(self, held):
        """Successive approximation of one held voltage, noise off: the code and the decisions lost."""
        switched_p, switched_n = [False] * GROUPS, [False] * GROUPS
        code, lost = 0, 0
        for index in range(DECISIONS):
            residue, level = held, self.common
            for group in range(GROUPS):
                step_p = self.weights_p[group] if switched_p[group] else 0.0
                step_n = self.weights_n[group] if switched_n[group] else 0.0
                residue = residue - step_p + step_n
                level = level - 0.5 * (step_p + step_n)
            drive = residue - self.across(level, self.offset, self.offset_low)
            decided = drive != 0.0 and self.in_time(abs(drive), level)
            lost += not decided
            code = (code << 1) | int(decided and drive > 0.0)
            if index < GROUPS:
                (switched_p if decided and drive > 0.0 else switched_n)[GROUPS - 1 - index] = True
        return code, lost

    def code(self, held):
        return self.convert(held)[0]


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
    late_decisions: int = 0
    lowest: int = 2**BITS
    highest: int = -1

    @property
    def failures(self):
        return self.wrong_frames + self.extra_valid

    def add(self, other):
        for mode in MODES:
            self.checked[mode] += other.checked[mode]
        for name in ("wrong_frames", "wrong_codes", "missing_valid", "extra_valid", "wrong_hold", "resets", "mode_changes", "late_decisions"):
            setattr(self, name, getattr(self, name) + getattr(other, name))
        self.lowest, self.highest = min(self.lowest, other.lowest), max(self.highest, other.highest)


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
            expected, lost = converter.convert(frame.held) if math.isfinite(frame.held) else (UNKNOWN, 0)
            result.late_decisions += lost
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


@dataclass
class OverlapSummary:
    decisions: int
    overlapping: int
    both_latches: int
    dac_wrong: int
    code_wrong: int
    frames: int
    failures: int


def read_overlap_summary(text):
    """The counts that the overlap test prints when it finishes."""
    match = re.search(r"(?m)^decisions (\d+) overlapping (\d+) both_latches (\d+) dac_wrong (\d+) code_wrong (\d+) "
                      r"frames (\d+) failures (\d+)$", text)
    if not match or not re.search(r"(?m)^overlap test done$", text):
        raise LogicBenchError("the overlap test did not finish")
    summary = OverlapSummary(*map(int, match.groups()))
    if summary.overlapping == 0 or summary.frames == 0:
        raise LogicBenchError("the overlap test raised no overlapping outputs")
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


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(program, folder, plusargs, name=None):
    """Run one compiled testbench, and return what it printed."""
    command = ["vvp", "-n", str(program), *(f"+{name}={value}" for name, value in plusargs.items())]
    before = child_seconds()
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    name = name or program.stem
    print(f"{name} took {child_seconds() - before:.1f} CPU seconds")
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicBenchError(f"vvp {program.name} exited with {done.returncode}; see {log}")
    if re.search(r"(?mi)^(error|fatal)\b", done.stdout + done.stderr):
        raise LogicBenchError(f"vvp {program.name} reported an error; see {log}")
    return done.stdout


def model_sources():
    if not MODEL.is_file():
        raise LogicBenchError(f"{MODEL} was not found")
    return [MODEL]


def run_reset_test(folder, rtl, seed):
    print(f"building the reset test with {rtl}")
    program = build("reset_tb", [BENCHES / "reset_tb.sv", rtl], folder)
    print(f"running the reset test with seed {seed}")
    summary = read_reset_summary(simulate(program, folder, {"seed": seed}))
    print(f"reset test: {summary.resets} resets, {summary.during_decision} during a decision, "
          f"{summary.short_pulses} shorter than a clock, {summary.samples} samples")
    return summary


def run_overlap_test(folder, rtl):
    print(f"building the overlap test with {rtl}")
    program = build("overlap_tb", [BENCHES / "overlap_tb.sv", rtl], folder)
    print("running the overlap test")
    summary = read_overlap_summary(simulate(program, folder, {}))
    print(f"overlap test: {summary.decisions} decisions, {summary.overlapping} with both outputs high, "
          f"{summary.both_latches} with both latches set, {summary.dac_wrong} with the DAC wrong, "
          f"{summary.code_wrong} wrong codes in {summary.frames} frames")
    return summary


def full_scale_current(parameters):
    """Differential input current that reaches the P side's full DAC range in wide mode."""
    try:
        span = sum(parameters[f"weight_p{group}_v"] for group in range(GROUPS)) + parameters["weight_p0_v"]
        return span / parameters["gain_wide_ohm"]
    except (KeyError, ZeroDivisionError) as error:
        raise LogicBenchError(f"the parameter file gives no full scale: {error}") from None


def run_logic_bench(folder, rtl, parameter_files, seed):
    print(f"building the logic bench with {rtl} and the model")
    program = build("logic_tb", [BENCHES / "logic_tb.sv", rtl, *model_sources()], folder)
    total = Result()
    for index, parameters in enumerate(map(Path, parameter_files)):
        values = read_parameters(parameters)
        converter = Converter.from_parameters(values)
        records = folder / f"records_{parameters.stem}.txt"
        records.unlink(missing_ok=True)

        # Run the bench with this parameter file and its own seed
        print(f"running the logic bench with seed {seed + index} and {parameters}")
        plusargs = {"seed": seed + index, "params": parameters.resolve(), "noise": 0, "records": records.name,
                    "full_scale": f"{full_scale_current(values):.6e}"}
        text = simulate(program, folder, plusargs, f"logic_tb_{parameters.stem}")
        if not re.search(r"(?m)^logic bench done$", text):
            raise LogicBenchError(f"the logic bench did not finish with {parameters}")

        result = evaluate(read_records(records), converter)
        print(f"{parameters.name}: {sum(result.checked.values())} conversions, {result.resets} resets, {result.mode_changes} mode changes, "
              f"codes {result.lowest} to {result.highest}, {result.late_decisions} decisions too late for their window, "
              f"{result.wrong_codes} wrong codes, {result.missing_valid} missing and {result.extra_valid} extra valid pulses, "
              f"{result.wrong_hold} edges with hold wrong")
        total.add(result)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None, help="where to build and run (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--parameters", nargs="+", default=[str(path) for path in PARAMETERS])
    parser.add_argument("--seed", type=int, default=LOGIC_SEED)
    parser.add_argument("--reset-seed", type=int, default=RESET_SEED)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        summary = run_reset_test(folder, Path(arguments.rtl).resolve(), arguments.reset_seed)
        overlap = run_overlap_test(folder, Path(arguments.rtl).resolve())
        result = run_logic_bench(folder, Path(arguments.rtl).resolve(), arguments.parameters, arguments.seed)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {result.failures + overlap.failures}")
    print(f"overlap_failures = {overlap.failures}")
    print(f"checked = {sum(result.checked.values())}")
    for mode, name in MODES.items():
        print(f"checked_{name} = {result.checked[mode]}")
    print(f"late_decisions = {result.late_decisions}")
    print(f"unknown_outputs = {summary.unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
