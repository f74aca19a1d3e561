#!/usr/bin/env python3
"""Input P1dB from the compression bench"""

import argparse
import cmath
import math
import sys
from pathlib import Path

# Levels of the sign-off's sweeps in high and low gain, and the datasheet plot's, which goes on to -12 dBm
LEVELS = (-40, -30, -24, -21, -18, -15)
LOW_GAIN_LEVELS = (-30, -12, -9, -6)
PLOT_LEVELS = (-40, -34, -30, -27, -24, -21, -18, -15, -12)


class CompressionError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, v(in), v(out)."""
    path = Path(path)
    if not path.is_file():
        raise CompressionError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise CompressionError(f"{path}:{number}: expected 3 columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CompressionError(f"{path}:{number}: not a number") from None
    if len(rows) < 100:
        raise CompressionError(f"{path}: too few points ({len(rows)})")
    return rows


def tone_amplitude(time, wave, frequency, periods):
    """Peak amplitude of the tone over the last whole periods, by a single-bin DFT."""
    start = time[-1] - periods / frequency
    points = [(t, v) for t, v in zip(time, wave) if t >= start - 1e-15][:-1]
    if len(points) < 20 * periods:
        raise CompressionError("too few samples in the analysis window")
    step = (points[-1][0] - points[0][0]) / (len(points) - 1)
    if any(abs((b[0] - a[0]) - step) > 1e-3 * step for a, b in zip(points, points[1:])):
        raise CompressionError("the samples are not evenly spaced: linearize the run")
    total = sum(v * cmath.exp(-2j * math.pi * frequency * t) for t, v in points)
    return 2 * abs(total) / len(points)


def p1db(levels, gains, drop_db=1.0, flat_db=0.2):
    """Input level where the gain has fallen drop_db below its small-signal value, interpolated."""
    if len(levels) < 3 or sorted(levels) != list(levels):
        raise CompressionError("the levels must rise and be three or more")
    small = gains[0]
    if abs(gains[1] - small) > flat_db and levels[1] - levels[0] <= 6:
        raise CompressionError("the two lowest levels differ in gain: the sweep starts compressed")
    target = small - drop_db
    for k in range(1, len(levels)):
        if gains[k] <= target:
            fraction = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
            return levels[k - 1] + fraction * (levels[k] - levels[k - 1]), small
    raise CompressionError(f"the gain never falls {drop_db:g} dB within the sweep")


def level_gain(path, tone_hz=500e6, periods=10):
    """Tone amplitude at IN and gain from IN to OUT of one level's wrdata file."""
    rows = read_table(path)
    time = [row[0] for row in rows]
    at_in = tone_amplitude(time, [row[1] for row in rows], tone_hz, periods)
    at_out = tone_amplitude(time, [row[2] for row in rows], tone_hz, periods)
    if at_in <= 0 or at_out <= 0:
        raise CompressionError(f"{path}: no tone")
    return at_in, 20 * math.log10(at_out / at_in)


def sweep(folder, tone_hz=500e6, periods=10, levels=LEVELS):
    """Tone amplitude at IN and gain from IN to OUT at each level of the sweep's wrdata files."""
    readings = [level_gain(Path(folder) / f"compression_{level}.txt", tone_hz, periods) for level in levels]
    return list(levels), [at_in for at_in, _ in readings], [gain for _, gain in readings]


def main(argv=None):
    parser = argparse.ArgumentParser(description="input P1dB from the compression bench's wrdata files")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--tone-hz", type=float, default=500e6)
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--low-gain", action="store_true", help="the low-gain sweep's levels")
    args = parser.parse_args(argv)
    try:
        levels = LOW_GAIN_LEVELS if args.low_gain else LEVELS
        levels, amplitudes, gains = sweep(args.dir, args.tone_hz, args.periods, levels)
        for level, at_in, gain in zip(levels, amplitudes, gains):
            print(f"compression: {level} dBm, IN {at_in * 1e3:.3f} mV, gain {gain:.2f} dB", file=sys.stderr)
        level, small = p1db(levels, gains)
    except CompressionError as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_small_db = {small:.4f}")
    print(f"p1db_in_dbm = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
