#!/usr/bin/env python3
"""Input level where an AGC should lower the gain, from the sign-off's rows"""

import argparse
import csv
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = ("nf", "iip3_transistors", "nf_lo", "gain_step", "iip3_lo", "p1db", "p1db_lo")
KT_DBM_HZ = -173.98


class AgcError(Exception):
    pass


def read_rows(path):
    """Values of the needed rows at each corner from signoff's values.csv: {row: {corner: value}}."""
    path = Path(path)
    if not path.is_file():
        raise AgcError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") in ROWS and line.get("where") in CORNERS:
                try:
                    found.setdefault(line["row"], {})[line["where"]] = float(line["value"])
                except (TypeError, ValueError):
                    raise AgcError(f"{path}: {line.get('row')} at {line.get('where')} is not a number") from None
    for row in ROWS:
        for corner in CORNERS:
            if corner not in found.get(row, {}):
                raise AgcError(f"{path}: no value of {row} at {corner}")
    return found


def sndr_db(level_dbm, noise_dbm, iip3_dbm):
    """Signal to noise and third-order distortion of one of two equal tones at level_dbm."""
    snr = level_dbm - noise_dbm
    sir = 2 * (iip3_dbm - level_dbm)
    return -10 * math.log10(10 ** (-snr / 10) + 10 ** (-sir / 10))


def crossing(noise_hi, iip3_hi, noise_lo, iip3_lo, low=-120.0, high=10.0):
    """Lowest input level above which low gain gives the better SNDR, by bisection on their difference."""
    if not (noise_lo > noise_hi and iip3_lo > iip3_hi):
        raise AgcError("low gain must have the higher noise floor and the higher IIP3")

    def better_low(level):
        return sndr_db(level, noise_lo, iip3_lo) - sndr_db(level, noise_hi, iip3_hi)

    if better_low(low) >= 0 or better_low(high) <= 0:
        raise AgcError("the two modes' SNDR do not cross between the search limits")
    for _ in range(100):
        middle = (low + high) / 2
        if better_low(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def switch_points(rows, bandwidth_hz):
    """Per corner: the noise floors, the crossing, and the SNDR there."""
    floor = KT_DBM_HZ + 10 * math.log10(bandwidth_hz)
    points = {}
    for corner in CORNERS:
        nf_hi = rows["nf"][corner]
        nf_lo = rows["nf_lo"][corner] + rows["gain_step"][corner]
        noise_hi, noise_lo = floor + nf_hi, floor + nf_lo
        iip3_hi, iip3_lo = rows["iip3_transistors"][corner], rows["iip3_lo"][corner]
        level = crossing(noise_hi, iip3_hi, noise_lo, iip3_lo)
        points[corner] = {"nf_hi": nf_hi, "nf_lo": nf_lo, "iip3_hi": iip3_hi, "iip3_lo": iip3_lo,
                          "level": level, "sndr": sndr_db(level, noise_hi, iip3_hi),
                          "p1db_hi": rows["p1db"][corner], "p1db_lo": rows["p1db_lo"][corner]}
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="AGC switch level per corner from signoff's values.csv")
    parser.add_argument("values", help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--bandwidth-hz", type=float, default=1e6)
    args = parser.parse_args(argv)
    try:
        points = switch_points(read_rows(args.values), args.bandwidth_hz)
    except AgcError as error:
        print(f"agc: error: {error}", file=sys.stderr)
        return 1
    print(f"| corner | NF high / low (dB) | IIP3 high / low (dBm) | P1dB high / low (dBm) | switch at (dBm) | SNDR there ({args.bandwidth_hz / 1e6:g} MHz, dB) |")
    print("|---|---|---|---|---|---|")
    for corner, point in points.items():
        print(f"| {corner} | {point['nf_hi']:.2f} / {point['nf_lo']:.2f} | {point['iip3_hi']:.2f} / {point['iip3_lo']:.2f} "
              f"| {point['p1db_hi']:.2f} / {point['p1db_lo']:.2f} | {point['level']:.1f} | {point['sndr']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
