#!/usr/bin/env python3
"""Settling of a tone after a GAIN_LO edge, from the gain_edge bench"""

import argparse
import cmath
import math
import sys
from pathlib import Path

import compression_figures


class EdgeError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, v(out), v(gain_lo)."""
    try:
        return compression_figures.read_table(path)
    except compression_figures.CompressionError as error:
        raise EdgeError(str(error)) from None


def edge_time(time, control, rising):
    """Time where the control crosses half its swing, in the expected direction; exactly one edge."""
    low, high = min(control), max(control)
    if high - low < 0.5:
        raise EdgeError("GAIN_LO does not switch")
    half = (low + high) / 2
    crossings = []
    for k in range(1, len(time)):
        a, b = control[k - 1] - half, control[k] - half
        if a == 0 or a * b >= 0:
            continue
        crossings.append((time[k - 1] - a * (time[k] - time[k - 1]) / (b - a), b > a))
    if len(crossings) != 1:
        raise EdgeError(f"GAIN_LO crosses its midpoint {len(crossings)} times, expected once")
    when, went_up = crossings[0]
    if went_up != rising:
        raise EdgeError(f"GAIN_LO {'falls' if rising else 'rises'}, expected it to {'rise' if rising else 'fall'}")
    return when


def period_amplitudes(time, wave, frequency, start):
    """Peak amplitude of the tone over each whole period from start, by a single-bin DFT."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if any(abs((b - a) - step) > 1e-3 * step for a, b in zip(time, time[1:])):
        raise EdgeError("the samples are not evenly spaced: linearize the run")
    per_period = 1 / frequency / step
    if abs(per_period - round(per_period)) > 1e-6 or per_period < 10:
        raise EdgeError("the time step must divide the tone period into 10 or more samples")
    per_period = int(round(per_period))
    first = int(math.ceil((start - time[0]) / step - 1e-9))
    amplitudes = []
    while first + per_period <= len(time):
        total = sum(wave[k] * cmath.exp(-2j * math.pi * frequency * time[k]) for k in range(first, first + per_period))
        amplitudes.append((time[first], 2 * abs(total) / per_period))
        first += per_period
    return amplitudes


def settling(path, lower, frequency=500e6, within_db=1.0, final_ns=40.0, flat_db=0.2):
    """Time from the edge to the start of the first whole period after which every period stays
    within within_db of the final amplitude, the mean of the last final_ns, which must be flat
    within flat_db; and the step in dB, the amplitude over the last final_ns before the edge
    against the final one."""
    rows = read_table(path)
    time = [row[0] for row in rows]
    edge = edge_time(time, [row[2] for row in rows], rising=lower)
    periods = period_amplitudes(time, [row[1] for row in rows], frequency, time[0])
    after = [(t, a) for t, a in periods if t >= edge]
    before = [a for t, a in periods if t + 1 / frequency <= edge and t >= edge - final_ns * 1e-9]
    count = max(1, int(round(final_ns * 1e-9 * frequency)))
    if len(after) < 2 * count or not before:
        raise EdgeError(f"{path}: too few whole periods before or after the edge")
    final = sum(a for _, a in after[-count:]) / count
    drift_db = 20 * math.log10(after[-1][1] / after[-count][1])
    if abs(drift_db) > flat_db:
        raise EdgeError(f"{path}: the tone still moves {drift_db:.2f} dB over the final window, so it does not settle")
    initial = sum(before) / len(before)
    if final <= 0 or initial <= 0:
        raise EdgeError(f"{path}: no tone")
    step_db = 20 * math.log10(initial / final)
    if (step_db > 0) != lower:
        raise EdgeError(f"{path}: the gain {'rose' if step_db < 0 else 'fell'} across an edge that should {'lower' if lower else 'raise'} it")
    settled = None
    for k, (t, a) in enumerate(after):
        if all(abs(20 * math.log10(b / final)) <= within_db for _, b in after[k:]):
            settled = t
            break
    if settled is None or settled > after[-count][0]:
        raise EdgeError(f"{path}: the tone does not settle before the final window")
    return (settled - edge) * 1e9, step_db


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling after a GAIN_LO edge, from the gain_edge bench")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--tone-hz", type=float, default=500e6)
    args = parser.parse_args(argv)
    try:
        down_ns, down_db = settling(Path(args.dir) / "edge_down.txt", True, args.tone_hz)
        up_ns, up_db = settling(Path(args.dir) / "edge_up.txt", False, args.tone_hz)
    except EdgeError as error:
        print(f"gain_edge: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_edge: high to low settles in {down_ns:.2f} ns, step {down_db:.2f} dB", file=sys.stderr)
    print(f"gain_edge: low to high settles in {up_ns:.2f} ns, step {up_db:.2f} dB", file=sys.stderr)
    print(f"settle_down_ns = {down_ns:.3f}")
    print(f"settle_up_ns = {up_ns:.3f}")
    print(f"step_down_db = {down_db:.3f}")
    print(f"step_up_db = {-up_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
