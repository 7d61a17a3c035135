"""Codes of a DC level on a code transition"""

import sys

from .blocks import Point
from .dc import stop_ns, transistors, write_assembly
from .waveforms import BenchDataError

# Input current a side on the transition from 155 to 156 at ff, 1.32 V and 0 C, found by bisection to
# 0.1 nA (0.002 LSB). The comparator decides the bit that splits the two codes from almost no input, so its
# outputs rise nearly together while the latches of that capacitor are open.
LEVEL_A = 1.3782e-6
# About 0.02 LSB a side at this corner
NUDGE_A = 1e-9
CONVERSIONS = 4


def outside(codes, below, above):
    """Steps by which the furthest code lies outside the codes either side of the level."""
    if below == above:
        raise BenchDataError(f"the inputs either side of the level both read {below}, so it lies on no transition")
    low, high = min(below, above), max(below, above)
    if high - low != 1:
        raise BenchDataError(f"the inputs either side of the level read {below} and {above}, not neighbouring codes")
    return max(0, max(codes) - high, low - min(codes))


def main():
    try:
        point = Point.from_environment()
        write_assembly(point.folder)

        # Read the codes either side of the level, then the level's own
        codes = {}
        for name, current, conversions in (("below", LEVEL_A - NUDGE_A, 1), ("above", LEVEL_A + NUDGE_A, 1),
                                           ("level", LEVEL_A, CONVERSIONS)):
            values = {"input_current": f"{current:.6e}", "stop": f"{stop_ns(conversions):.2f}n"}
            codes[name] = transistors(point, f"transition_{name}", values, conversions)
            print(f"{name}: {current * 1e6:.4f} uA a side, codes {' '.join(map(str, codes[name]))}", flush=True)
        steps = outside(codes["level"], codes["below"][0], codes["above"][0])
    except BenchDataError as error:
        print(f"transition bench: {error}", file=sys.stderr)
        return 1

    print(f"code_below = {codes['below'][0]}")
    print(f"code_above = {codes['above'][0]}")
    print(f"outside_steps = {steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
