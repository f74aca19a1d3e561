#!/usr/bin/env python3
"""IIP3 from the two-tone bench"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

LEVELS = (-50, -45, -40)
TONES_HZ = (500e6, 510e6)
BEAT_S = 100e-9
PORT_OHMS = 50.0
SLOPE_TOLERANCE = 0.3


class TwoToneError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, v(in), v(out)."""
    path = Path(path)
    if not path.is_file():
        raise TwoToneError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TwoToneError(f"{path}: {error}") from None
    if table.shape[1] != 3:
        raise TwoToneError(f"{path}: expected 3 columns, found {table.shape[1]}")
    if len(table) < 1000 or not np.all(np.isfinite(table)):
        raise TwoToneError(f"{path}: too few points or a value that is not a number")
    return table[:, 0], table[:, 1], table[:, 2]


def window(time, beats=1, beat_s=BEAT_S):
    """Indices of the last whole beat periods, the closing sample left out."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.any(np.abs(np.diff(time) - step) > 1e-3 * step):
        raise TwoToneError("the samples are not evenly spaced: linearize the run")
    count = int(round(beats * beat_s / step))
    if count < 400 * beats or count >= len(time):
        raise TwoToneError(f"the run holds less than {beats} whole beat period(s) at a fine enough step")
    return slice(len(time) - 1 - count, len(time) - 1), step


def phasors(time, wave, frequencies, beats=1):
    """Complex peak amplitude at each frequency over whole beat periods, by a single-bin DFT each."""
    span, _ = window(time, beats)
    t, v = time[span], wave[span]
    return [2 * np.mean(v * np.exp(-2j * math.pi * f * t)) for f in frequencies]


def spectrum(time, wave, tones=TONES_HZ, beats=1):
    """Phasors of the lower tone, the upper tone, 2 f1 - f2 and 2 f2 - f1."""
    low, high = sorted(tones)
    values = phasors(time, wave, (low, high, 2 * low - high, 2 * high - low), beats)
    tone_low, tone_high = abs(values[0]), abs(values[1])
    if min(tone_low, tone_high) <= 0 or max(tone_low, tone_high) > 1.5 * min(tone_low, tone_high):
        raise TwoToneError(f"the two tones differ or one is missing ({tone_low:.3g} V, {tone_high:.3g} V)")
    return values


def cubic_sign(at_in, at_out):
    """+1 where a3 has a1's sign (expansive), -1 where it opposes it (compressive).

    For y = a1 x + a3 x^3 the product at 2 f1 - f2 is 3/4 a3 X1^2 conj(X2), so dividing the output's
    product by the input tones' term and the gain at f1 leaves 3/4 a3 / a1; likewise at 2 f2 - f1.
    """
    x1, x2 = at_in[0], at_in[1]
    y1, y2, im_low, im_high = at_out
    ratio = im_low / ((y1 / x1) * x1 ** 2 * np.conj(x2)) + im_high / ((y2 / x2) * x2 ** 2 * np.conj(x1))
    return 1 if ratio.real >= 0 else -1


def level_reading(path, level_dbm, beats=1):
    """Tone and IM3 at OUT, the tones' amplitude at IN, and IM3 below the tones (dBc) for one level."""
    time, at_in, at_out = read_table(path)
    spectrum_in, spectrum_out = spectrum(time, at_in, beats=beats), spectrum(time, at_out, beats=beats)
    tone_in = (abs(spectrum_in[0]) + abs(spectrum_in[1])) / 2
    tone_out = (abs(spectrum_out[0]) + abs(spectrum_out[1])) / 2
    im3_out = (abs(spectrum_out[2]) + abs(spectrum_out[3])) / 2
    source = math.sqrt(8 * PORT_OHMS * 1e-3 * 10 ** (level_dbm / 10))
    if not 0.2 * source < tone_in < 0.8 * source:
        raise TwoToneError(f"{path}: the tone at IN ({tone_in * 1e3:.3f} mV) does not fit a source of "
                           f"{source * 1e3:.3f} mV peak behind {PORT_OHMS:g} ohm")
    if im3_out <= 0 or tone_out <= tone_in:
        raise TwoToneError(f"{path}: no gain or no third-order product at OUT")
    return {"level": level_dbm, "tone_in": tone_in, "tone_out": tone_out, "im3_out": im3_out,
            "im3_dbc": 20 * math.log10(im3_out / tone_out), "sign": cubic_sign(spectrum_in, spectrum_out)}


def a3_over_a1(reading):
    """a3 / a1 at the IN pin, 1/V^2, from IM3 / tone = 3/4 |a3 / a1| A^2 and the product's phase."""
    return reading["sign"] * 4 / 3 * (reading["im3_out"] / reading["tone_out"]) / reading["tone_in"] ** 2


def intercept(reading):
    """IIP3 as available power from the port, extrapolated from one level on a 3:1 slope."""
    return reading["level"] - reading["im3_dbc"] / 2


def slope(low, high):
    """Rise of IM3 relative to the tones, in dB per dB of input."""
    return (high["im3_dbc"] - low["im3_dbc"]) / (high["level"] - low["level"])


def iip3(readings, tolerance=SLOPE_TOLERANCE):
    """IIP3 from the lowest pair of neighbouring levels whose IM3 rises 2 dB per dB against the tones.

    Returns the intercept (mean of the pair's), the slope, the pair's two readings and the reasons
    for any lower pair passed over. A pair off the 3:1 slope means that a3 is small there and higher or
    numerical orders set IM3, so no intercept is read from it.
    """
    ordered = sorted(readings, key=lambda reading: reading["level"])
    if len(ordered) < 2:
        raise TwoToneError("IIP3 needs two levels at least")
    passed = []
    for low, high in zip(ordered, ordered[1:]):
        rise = slope(low, high)
        if abs(rise - 2.0) <= tolerance:
            return (intercept(low) + intercept(high)) / 2, rise, (low, high), passed
        passed.append(f"{low['level']:g} to {high['level']:g} dBm rises {rise:.2f} dB/dB, "
                      f"not within {tolerance:g} of 2")
    raise TwoToneError("no pair of levels rises 2 dB per dB: " + "; ".join(passed))


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 from the two-tone bench's wrdata files")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS,
                        help="available power of each tone, dBm; the files are twotone_LEVEL.txt")
    parser.add_argument("--beats", type=int, default=1, help="whole 100 ns periods read at the end")
    args = parser.parse_args(argv)
    try:
        readings = []
        for level in args.levels:
            path = Path(args.dir) / f"twotone_{level:g}.txt"
            reading = level_reading(path, level, args.beats)
            readings.append(reading)
            print(f"twotone: {level:g} dBm a tone, IN {reading['tone_in'] * 1e3:.3f} mV, "
                  f"gain {20 * math.log10(reading['tone_out'] / reading['tone_in']):.2f} dB, "
                  f"IM3 {reading['im3_dbc']:.2f} dBc, "
                  f"{'expansive' if reading['sign'] > 0 else 'compressive'}, "
                  f"IIP3 from this level {intercept(reading):.2f} dBm", file=sys.stderr)
        null = 0
        try:
            value, rise, pair, passed = iip3(readings)
        except TwoToneError as error:
            # a3 is small against the higher orders: it changes sign between the levels, or IM3
            # rises faster than 3:1 at every pair. No pair gives a cubic intercept, so the lowest
            # intercept of any level stands for IIP3, as a bound.
            ordered = sorted(readings, key=lambda reading: reading["level"])
            rises = [slope(low, high) for low, high in zip(ordered, ordered[1:])]
            if len({reading["sign"] for reading in readings}) > 1:
                cause = "a3 changes sign between the levels"
            elif all(rise > 2.0 + SLOPE_TOLERANCE for rise in rises):
                cause = "IM3 rises faster than 3:1 at every pair"
            else:
                raise
            print(f"twotone: {error}", file=sys.stderr)
            lowest = min(readings, key=intercept)
            value, rise, pair, passed, null = intercept(lowest), rises[-1], (lowest,), [], 1
            print(f"twotone: {cause}; IIP3 is the lowest intercept, from {lowest['level']:g} dBm",
                  file=sys.stderr)
        level = pair[0]["level"]
        for reason in passed:
            print(f"twotone: passed over {reason}", file=sys.stderr)
        if not null:
            print(f"twotone: read at {level:g} dBm and the next level up", file=sys.stderr)
    except TwoToneError as error:
        print(f"twotone: error: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {value:.4f}")
    print(f"im3_slope = {rise:.4f}")
    print(f"iip3_level_dbm = {level:.1f}")
    print(f"a3_sign = {pair[0]['sign']}")
    print(f"a3_null = {null}")
    for reading in readings:
        print(f"iip3_at_{abs(reading['level']):g}_dbm = {intercept(reading):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
