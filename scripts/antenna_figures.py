#!/usr/bin/env python3
"""Antenna violations from Magic's antennacheck log"""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"

# Lines of one violation in antennacheck's debug report, in order
BLOCK = (
    r"Antenna violation detected at plane (\S+(?: contact)?)",
    rf"Effective antenna ratio ({NUMBER}) > limit ({NUMBER})",
    rf"Gate rect {RECT}",
    rf"Antenna rect {RECT}",
)


class AntennaError(Exception):
    pass


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such log")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise AntennaError(f"{path}: empty log")
    return lines


def section(lines, path, start, end):
    """Indices of the start and end lines, each expected exactly once and in order."""
    found = []
    for marker in (start, end):
        hits = [k for k, line in enumerate(lines) if line.strip() == marker]
        if len(hits) != 1:
            raise AntennaError(f"{path}: {len(hits)} lines {marker!r}, expected one; Magic did not finish")
        found.append(hits[0])
    if found[0] > found[1]:
        raise AntennaError(f"{path}: {end!r} comes before {start!r}")
    return found


def antenna_report(path):
    """Devices extracted, violations as (plane, ratio, limit, gate rect) and gate nets by rect."""
    lines = read_lines(path)
    running, finished = section(lines, path, "Running antenna checks.", "antennacheck finished.")

    # Take the device count that the check script prints after extraction
    counts = [re.fullmatch(r"antenna: extracted (\d+) devices", line.strip()) for line in lines[:running]]
    counts = [int(match[1]) for match in counts if match]
    if len(counts) != 1 or counts[0] == 0:
        raise AntennaError(f"{path}: no devices extracted before the check")

    # Read the violations, one block of four lines each
    violations, block = [], []
    for number, line in enumerate(lines[running + 1:finished], running + 2):
        text = line.strip()
        if not block and re.fullmatch(r"Cell: \S+|\d+ gates analyzed\.", text):
            continue
        match = re.fullmatch(BLOCK[len(block)], text)
        if not match:
            raise AntennaError(f"{path}:{number}: cannot read {line!r}")
        block.append(match)
        if len(block) == len(BLOCK):
            plane, ratio, gate = block[0][1], block[1], tuple(int(word) for word in block[2].groups())
            violations.append((plane, float(ratio[1]), float(ratio[2]), gate))
            block = []
    if block:
        raise AntennaError(f"{path}: a violation cut short before 'antennacheck finished.'")

    # Read the gate nets and the final line
    nets, areas = {}, None
    for number, line in enumerate(lines[finished + 1:], finished + 2):
        text = line.strip()
        if not text or areas is None and re.fullmatch(r"Feedback #\d+: Antenna error at plane \S+", text):
            continue
        match = re.fullmatch(r"antenna: gate (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)", text)
        if match and areas is None:
            nets[tuple(int(word) for word in match.groups()[:4])] = match[5]
            continue
        match = re.fullmatch(r"antenna: checked \S+, (\d+) feedback areas", text)
        if match and areas is None:
            areas = int(match[1])
            continue
        raise AntennaError(f"{path}:{number}: cannot read {line!r}")
    if areas is None:
        raise AntennaError(f"{path}: no final line 'antenna: checked'; Magic did not finish")
    if bool(areas) != bool(violations):
        raise AntennaError(f"{path}: {len(violations)} violations but {areas} feedback areas")

    # Name each violation by the net of its gate
    named = []
    for plane, ratio, limit, gate in violations:
        if gate not in nets:
            raise AntennaError(f"{path}: no net found for the gate at {gate}")
        named.append((nets[gate], plane, ratio, limit))
    return counts[0], named


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="Magic's log of layout/antenna.tcl")
    args = parser.parse_args(argv)
    try:
        devices, violations = antenna_report(args.log)
    except AntennaError as error:
        print(f"antenna_figures: {error}", file=sys.stderr)
        return 1
    for net, plane, ratio, limit in violations:
        print(f"antenna: {net} at {plane}, ratio {ratio:g} over {limit:g}", file=sys.stderr)
    nets = sorted({violation[0] for violation in violations})
    print(f"devices = {devices}")
    print(f"violations = {len(violations)}")
    print(f"nets = {' '.join(nets) if nets else 'none'}")
    if violations:
        print(f"antenna_figures: {len(violations)} violations on {' '.join(nets)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
