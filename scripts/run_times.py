#!/usr/bin/env python3
"""Runs and minutes of each bench of a sign-off run"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    """Minutes from a run folder's first file to its last, which bounds the run's CPU time from above."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        return None
    return (max(times) - min(times)) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/diosar")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.folder) / "spec"
    if not spec.is_dir():
        print(f"{spec} does not exist", file=sys.stderr)
        return 1

    # Collect the run folders of each bench, one for each corner and sample, with whatever they hold
    runs = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            minutes = run_minutes(point)
            if minutes is None:
                print(f"{point} holds too few files to time", file=sys.stderr)
                return 1
            runs[bench.name].append(minutes)

    # Print the table, longest total first
    total = 0.0
    print(f"{'Bench':16s} {'Runs':>5s} {'CPU minutes':>12s} {'Longest run':>12s}")
    for name, minutes in sorted(runs.items(), key=lambda item: -sum(item[1])):
        total += sum(minutes)
        print(f"{name:16s} {len(minutes):5d} {sum(minutes):12.1f} {max(minutes):12.1f}")
    print(f"{'total':16s} {sum(len(m) for m in runs.values()):5d} {total:12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
