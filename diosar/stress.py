"""Voltage stress of every device in a cell"""

import argparse
import re
import sys

import numpy as np

from .waveforms import BenchDataError, read_table, run_folder

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TWO_TERMINAL_MODELS = {"cap_cmim", "rppd", "rsil", "rhigh"}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*")


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Ports and device lines of one .subckt."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise BenchDataError(f"no subcircuit {cell} in the netlist")


def instance_nodes(text, instance, cell):
    """Bench nodes of an instance, in port order."""
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == instance and words[-1] == cell:
            return words[1:-1]
    raise BenchDataError(f"no instance {instance} of {cell} in the deck")


def wiring(words):
    """True for a plain capacitor or resistor of an extraction (Cw..., Rfloat..., Rw...), which has two nodes and a value."""
    return words[0][0] in "cr" and len(words) == 4 and NUMBER.fullmatch(words[3]) is not None


def devices(ports, body, instance, nodes):
    """Name, kind and bench-level terminals of every device of the cell."""
    if len(nodes) != len(ports):
        raise BenchDataError(f"{instance} has {len(nodes)} nodes for {len(ports)} ports")
    outside = dict(zip(ports, nodes))

    def bench_node(node):
        return outside.get(node, f"{instance}.{node}")

    found = []
    for words in body:
        model = next((word for word in words[1:] if "=" not in word and word in MOS_MODELS | TWO_TERMINAL_MODELS), None)
        if model is None and wiring(words):
            continue
        if not words[0].startswith("x"):
            raise BenchDataError(f"device {words[0]} is not a kit subcircuit")
        if model is None:
            raise BenchDataError(f"device {words[0]} has a model that the stress check does not know")
        position = words.index(model)
        terminals = [bench_node(node) for node in words[1:position]]
        if model in MOS_MODELS and len(terminals) != 4:
            raise BenchDataError(f"device {words[0]} has {len(terminals)} terminals, not 4")
        if model in TWO_TERMINAL_MODELS:
            terminals = terminals[:2]
        found.append((words[0], "mos" if model in MOS_MODELS else "two", terminals))
    if not found:
        raise BenchDataError("the cell holds no device")
    return found


def node_voltage(table, node):
    if node in ("0", "gnd"):
        return np.zeros_like(table["time"])
    if node not in table:
        raise BenchDataError(f"node {node} was not written by the bench")
    return table[node]


def worst(table, found):
    """Largest gate-source, gate-drain or drain-source voltage (and the terminals of a two-terminal
    device), and separately the largest voltage from a drain or source to the bulk."""
    time = table["time"]
    stress, bulk = (0.0, "", 0.0), (0.0, "", 0.0)
    for name, kind, terminals in found:
        volts = [node_voltage(table, node) for node in terminals]
        if kind == "mos":
            drain, gate, source, body = volts
            pairs = {"g-s": gate - source, "g-d": gate - drain, "d-s": drain - source}
            junctions = {"d-b": drain - body, "s-b": source - body}
        else:
            pairs = {"a-b": volts[0] - volts[1]}
            junctions = {}
        for label, difference in pairs.items():
            index = int(np.argmax(np.abs(difference)))
            if abs(difference[index]) > stress[0]:
                stress = (float(abs(difference[index])), f"{name} {label}", float(time[index]))
        for label, difference in junctions.items():
            index = int(np.argmax(np.abs(difference)))
            if abs(difference[index]) > bulk[0]:
                bulk = (float(abs(difference[index])), f"{name} {label}", float(time[index]))
    return stress, bulk


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="sampler")
    parser.add_argument("--instance", default="xs")
    parser.add_argument("--data", default="sampler.txt")
    arguments = parser.parse_args(argv)
    folder = run_folder()
    try:
        for name in ("cells.spice", "run.sp"):
            if not (folder / name).is_file():
                raise BenchDataError(f"{folder / name} is missing")
        ports, body = subcircuit((folder / "cells.spice").read_text(), arguments.cell)
        nodes = instance_nodes((folder / "run.sp").read_text(), arguments.instance, arguments.cell)
        found = devices(ports, body, arguments.instance, nodes)
        table = read_table(folder / arguments.data, ["time"])
        stress, bulk = worst(table, found)
    except BenchDataError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"checked {len(found)} devices of {arguments.cell} over {1e9 * table['time'][-1]:.1f} ns")
    print(f"largest pair {stress[1]} at {1e9 * stress[2]:.3f} ns")
    print(f"largest junction {bulk[1]} at {1e9 * bulk[2]:.3f} ns")
    print(f"stress_max_v = {stress[0]:.4f}")
    print(f"stress_time_ns = {1e9 * stress[2]:.3f}")
    print(f"junction_max_v = {bulk[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
