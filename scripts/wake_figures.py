#!/usr/bin/env python3
"""Wake time and gain from the wake bench"""

import argparse
import math
import sys
from pathlib import Path

COLUMNS = ("out", "in", "en", "ready")


class WakeError(Exception):
    pass


def read_wrdata(path, names=COLUMNS):
    """ngspice wrdata columns (time, value pairs), as time and {name: values}."""
    path = Path(path)
    if not path.is_file():
        raise WakeError(f"{path}: no such file")
    time, values = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WakeError(f"{path}:{number}: expected {2 * len(names)} columns, found {len(words)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WakeError(f"{path}:{number}: not a number") from None
        # ngspice repeats a time point at some breakpoints; keep the first
        if time and row[0] == time[-1]:
            continue
        if time and row[0] < time[-1]:
            raise WakeError(f"{path}:{number}: time goes back")
        time.append(row[0])
        for k, name in enumerate(names):
            values[name].append(row[2 * k + 1])
    if len(time) < 100:
        raise WakeError(f"{path}: too few points ({len(time)})")
    return time, values


def rising(time, wave, level, after=0.0):
    """First time after 'after' that the wave crosses level going up, interpolated."""
    for i in range(1, len(time)):
        if time[i] > after and wave[i - 1] < level <= wave[i]:
            return time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
    return None


def envelope(time, wave, period, origin=None):
    """Half the peak-to-peak in each whole tone period, as (window end, amplitude).

    The periods are laid from origin (default: the first sample) both ways.
    """
    origin = time[0] if origin is None else origin
    start = origin - math.floor((origin - time[0]) / period) * period
    windows, low, high = [], math.inf, -math.inf
    for t, v in zip(time, wave):
        if t < start:
            continue
        if t >= start + period:
            windows.append((start + period, (high - low) / 2))
            start, low, high = start + period, math.inf, -math.inf
        low, high = min(low, v), max(high, v)
    return windows


def settled_amplitude(windows, stretch_start, drift_db=0.1):
    final = [amplitude for end, amplitude in windows if end > stretch_start]
    if len(final) < 10:
        raise WakeError("the settled stretch holds fewer than 10 tone periods")

    # A tone still creeping towards its value must not pass for a settled one
    half = len(final) // 2
    first, second = sum(final[:half]) / half, sum(final[half:]) / (len(final) - half)
    if first <= 0 or abs(20 * math.log10(second / first)) > drift_db:
        raise WakeError("the amplitude still drifts in the settled stretch: the run is too short")
    return sum(final) / len(final)


def wake_figures(time, values, vdd, tone_hz, stretch_s, tolerance_db=1.0):
    period = 1 / tone_hz
    en = rising(time, values["en"], vdd / 2)
    if en is None:
        raise WakeError("EN never rises")
    ready = rising(time, values["ready"], vdd / 2, after=en)
    if ready is None:
        raise WakeError("READY never rises after EN")
    if values["ready"][-1] < vdd / 2:
        raise WakeError("READY is low at the end of the run")

    # Final amplitude from the settled stretch at the end of the run
    stretch_start = time[-1] - stretch_s
    if ready > stretch_start:
        raise WakeError("READY rises inside the settled stretch: the run is too short")
    out_windows = envelope(time, values["out"], period, origin=ready)
    in_windows = envelope(time, values["in"], period)
    final_out = settled_amplitude(out_windows, stretch_start)
    final_in = settled_amplitude(in_windows, stretch_start)
    if final_out <= 0 or final_in <= 0:
        raise WakeError("no tone at OUT or IN in the settled stretch")

    settled = settle_time(out_windows, final_out, tolerance_db, stretch_start, time[0])

    # The clamp holds OUT until READY, so a tone whose gain had settled before READY is within
    # 1 dB from the second tone period after READY; the first holds the clamp's release.
    return {
        "time_ns": (max(ready, settled) - en) * 1e9,
        "gain_db": 20 * math.log10(final_out / final_in),
        "ready_margin_ns": (ready + period - settled) * 1e9,
        "ready_ns": (ready - en) * 1e9,
        "settle_ns": (settled - en) * 1e9,
        "out_amplitude_mv": final_out * 1e3,
        "in_amplitude_mv": final_in * 1e3,
    }


def settle_time(windows, final, tolerance_db, stretch_start, start):
    """End of the last tone period outside the band of tolerance_db about the final amplitude."""
    low, high = final * 10 ** (-tolerance_db / 20), final * 10 ** (tolerance_db / 20)
    outside = [end for end, amplitude in windows if not low <= amplitude <= high]
    settled = max(outside) if outside else start
    if settled > stretch_start:
        raise WakeError("the tone is still outside 1 dB in the settled stretch")
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake time and gain from the wake bench's wrdata file")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--tone-hz", type=float, default=500e6)
    parser.add_argument("--stretch-ns", type=float, default=200.0, help="settled stretch at the end of the run")
    args = parser.parse_args(argv)
    try:
        print(f"wake: reading {args.file}", file=sys.stderr)
        time, values = read_wrdata(args.file)
        figures = wake_figures(time, values, args.vdd, args.tone_hz, args.stretch_ns * 1e-9)
    except WakeError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        return 1
    # Round before printing. The margin is a whole number of tone periods, and its float error must
    # not print as -0.0000.
    for name, value in figures.items():
        print(f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
