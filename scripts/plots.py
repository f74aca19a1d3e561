#!/usr/bin/env python3
"""Datasheet plots of jacana-wake"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import compression_figures
import noise_figures
import wake_figures

BAND = (100e6, 1e9)
TONE_HZ = 500e6
PORT_OHMS = 50.0
WAKE_COLUMNS = ("out", "in", "en", "ready", "clamp", "bias_en")
# Low-gain levels of bench/plots/compression_lo.sp: the sign-off's, and on to 0 dBm
LOW_GAIN_PLOT_LEVELS = (-30, -18, -12, -9, -6, -3, 0)
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan",
                  "ff_hot": "tab:orange"}


class PlotError(Exception):
    pass


# ---- data ------------------------------------------------------------------------------------

def read_columns(path, names, least=10):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != list(names):
        raise PlotError(f"{path}: expected the columns {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise PlotError(f"{path}:{number}: expected {len(names)} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) for value in values):
            raise PlotError(f"{path}:{number}: holds nan")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(lines) - 1 < least:
        raise PlotError(f"{path}: too few points ({len(lines) - 1})")
    return columns


def read_ac(path):
    return read_columns(path, ("frequency", "gain", "s11"))


def gain_step(high, low, at_hz=TONE_HZ):
    """Gain in high gain less gain in low gain at at_hz, from two ac runs on the same grid."""
    if len(high["frequency"]) != len(low["frequency"]) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(high["frequency"], low["frequency"])):
        raise PlotError("the two gain modes' runs are on different frequencies")
    at = [i for i, f in enumerate(high["frequency"]) if abs(f - at_hz) <= 1e-6 * at_hz]
    if not at:
        raise PlotError(f"no point at {at_hz:g} Hz")
    return high["gain"][at[0]] - low["gain"][at[0]]


def both_modes(curves, low_curves, what):
    """Fail unless both gain modes were run at the same corners."""
    if list(curves) != list(low_curves):
        raise PlotError(f"{what}: high gain at {', '.join(curves) or 'no corner'}, "
                        f"low gain at {', '.join(low_curves) or 'no corner'}")


def gain_steps(curves, low_curves, at_hz=TONE_HZ):
    both_modes(curves, low_curves, "gain step")
    return {corner: gain_step(curves[corner], low_curves[corner], at_hz) for corner in curves}


def flicker_corner(frequency, flicker, white):
    """Highest frequency at which the 1/f part equals the white part, interpolated on log axes.

    None when the white part is larger over the whole sweep.
    """
    if len(frequency) < 2 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise PlotError("the frequencies must rise and be two or more")
    if min(white) <= 0 or min(flicker) <= 0:
        raise PlotError("a noise part is zero or negative")
    ratio = [math.log(f / w) for f, w in zip(flicker, white)]
    above = [i for i, r in enumerate(ratio) if r >= 0]
    if not above:
        return None
    i = above[-1]
    if i == len(frequency) - 1:
        raise PlotError("the 1/f part is above the white part at the top of the sweep")
    fraction = ratio[i] / (ratio[i] - ratio[i + 1])
    return math.exp(math.log(frequency[i]) + fraction * (math.log(frequency[i + 1]) - math.log(frequency[i])))


def noise_figures_db(raw, port_ohms=PORT_OHMS):
    """Spot noise figure, and the same with the 1/f part taken out, as the sign-off script defines it."""
    return noise_figures.noise_figure_db(raw, port_ohms), noise_figures.white_noise_figure_db(raw, port_ohms)


def read_noise(folder, raw_name="plot_noise.raw", gain_name="plot_noise_gain.txt"):
    raw = noise_figures.read_raw(Path(folder) / raw_name)
    total, flicker, white = noise_figures.noise_parts(raw)
    whole, only_white = noise_figures_db(raw)
    gain = read_columns(Path(folder) / gain_name, ("frequency", "gain", "port"), least=2)
    if len(gain["frequency"]) != len(raw["frequency"]) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(gain["frequency"], raw["frequency"])):
        raise PlotError(f"{folder}: the gain and the noise runs are on different frequencies")
    return {
        "frequency": raw["frequency"],
        "total": total,
        "flicker": flicker,
        "white": white,
        "nf_db": whole,
        "nf_white_db": only_white,
        "gain_db": gain["gain"],
        "port_db": gain["port"],
        "corner_hz": flicker_corner(raw["frequency"], flicker, white),
    }


def read_noise_low(folder, raw_name="plot_noise_lo.raw"):
    """The low-gain noise run, its gain step at 500 MHz and its noise figure less the step."""
    data = read_noise(folder, raw_name, "plot_noise_gain_lo.txt")
    step = noise_figures.read_step(Path(folder) / "step.txt")
    data["step_db"] = step
    data["nf_less_step_db"] = [value - step for value in data["nf_db"]]
    return data


def band_worst(frequency, values):
    inside = noise_figures.band_indices(frequency)
    worst = max(inside, key=lambda i: values[i])
    return frequency[worst], values[worst]


def falls_below(frequency, values, reference_hz, drop_db):
    """Highest frequency under reference_hz at which the curve is drop_db below its value there."""
    at = min(range(len(frequency)), key=lambda i: abs(math.log(frequency[i] / reference_hz)))
    if abs(math.log(frequency[at] / reference_hz)) > 0.01:
        raise PlotError(f"no point at {reference_hz:g} Hz")
    level = values[at] - drop_db
    for i in range(at, 0, -1):
        if values[i - 1] < level <= values[i]:
            fraction = (values[i] - level) / (values[i] - values[i - 1])
            return math.exp(math.log(frequency[i]) - fraction * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    return None


def compression_curve(folder, levels=compression_figures.PLOT_LEVELS, tone_hz=TONE_HZ, periods=10):
    """Gain of the tone from IN to OUT at each level of a compression sweep, and the input P1dB."""
    levels, _, gains = compression_figures.sweep(folder, tone_hz, periods, levels)
    p1db, small = compression_figures.p1db(levels, gains)
    return {"levels": levels, "gains": gains, "p1db_dbm": p1db, "small_db": small}


def read_wake(folder, vdd):
    time, values = wake_figures.read_wrdata(Path(folder) / "plot_wake.txt", WAKE_COLUMNS)
    figures = wake_figures.wake_figures(time, values, vdd, TONE_HZ, 200e-9)
    en = wake_figures.rising(time, values["en"], vdd / 2)
    return time, values, figures, en


def limits(*paths):
    """Limits of the single-run rows by figure, from the sign-off configuration and its limits.

    Where two rows bound one figure, the tighter bound is drawn.
    """
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            if row.get("stretch") or row.get("samples"):
                continue
            bars = found.setdefault(row["figure"], {})
            if "min" in row:
                bars["min"] = max(bars.get("min", row["min"]), row["min"])
            if "max" in row:
                bars["max"] = min(bars.get("max", row["max"]), row["max"])
    return found


def corners(path):
    """Corners of the limits file, by name, with their settings."""
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}


def read_stamp(folder):
    """The run's commit and date, written by make beside the simulations."""
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise PlotError(f"{path}: no record of the run")
    return path.read_text().strip()


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run")
    return folder


# ---- drawing ---------------------------------------------------------------------------------

def figure(rows, height, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.color": "0.85",
                            "figure.facecolor": "white", "axes.facecolor": "white", "savefig.facecolor": "white"})
    return pyplot.subplots(rows, 1, figsize=(7.5, height), sharex=sharex, squeeze=False)


def finish(fig, title, caption, path):
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.008, caption, fontsize=7, color="0.3", ha="left", va="bottom")

    # Leave room for every line of the caption, about 0.13 inch each
    lines = caption.count("\n") + 1
    fig.tight_layout(rect=(0, (0.1 + 0.13 * lines) / fig.get_figheight(), 1, 1))
    import io

    import matplotlib.pyplot as pyplot
    from PIL import Image

    # Keep the PNGs small: 256 colours are plenty for line plots
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=100, format="png")
    pyplot.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def mode_legend(axis):
    """Grey entries that name the two line styles of the gain modes."""
    axis.plot([], [], color="0.4", label="high gain (GAIN_LO low)")
    axis.plot([], [], color="0.4", linestyle="--", label="low gain (GAIN_LO high)")


def step_text(steps, bounds):
    """The gain step of each corner, as written on the gain plot."""
    limit = f", limit {bounds[0]:g} to {bounds[1]:g} dB" if bounds else ""
    listed = ", ".join(f"{corner} {step:.1f}" for corner, step in steps.items())
    return f"gain step at {TONE_HZ / 1e6:.0f} MHz, high less low gain{limit}:\n{listed} dB"


def draw_ac(curves, low_curves, gain_min, s11_max, step_bounds, caption, path):
    steps = gain_steps(curves, low_curves)
    fig, axes = figure(2, 6.5)
    gain_axis, s11_axis = axes[0][0], axes[1][0]
    for chosen, style in ((curves, "-"), (low_curves, "--")):
        for corner, data in chosen.items():
            megahertz = [f / 1e6 for f in data["frequency"]]
            colour = CORNER_COLOURS.get(corner)
            gain_axis.plot(megahertz, data["gain"], color=colour, linestyle=style)
            label = corner if style == "-" else None
            s11_axis.plot(megahertz, data["s11"], color=colour, linestyle=style, label=label)
    mode_legend(s11_axis)

    # Limit lines, the gain's for high gain alone
    gain_axis.axhline(gain_min, color="red", linestyle="--", label=f"limit in high gain, {gain_min:g} dB least")
    s11_axis.axhline(s11_max, color="red", linestyle="--", label=f"limit, {s11_max:g} dB most")
    gains = [value for chosen in (curves, low_curves) for data in chosen.values() for value in data["gain"]]
    losses = [value for chosen in (curves, low_curves) for data in chosen.values() for value in data["s11"]]
    gain_axis.set_ylim(min(gain_min, min(gains)) - 6, max(gains) + 3)
    s11_axis.set_ylim(min(losses) - 2, max(s11_max, max(losses)) + 6)
    s11_axis.axhspan(s11_max, s11_axis.get_ylim()[1], color="red", alpha=0.06)

    # Gain step at 500 MHz
    gain_axis.axvline(TONE_HZ / 1e6, color="0.5", linestyle=":", linewidth=1)
    gain_axis.text(0.99, 0.03, step_text(steps, step_bounds), transform=gain_axis.transAxes, fontsize=7.5,
                   ha="right", va="bottom", bbox={"facecolor": "white", "edgecolor": "0.8"})

    gain_axis.set_ylabel("gain, IN pin to OUT (dB)")
    s11_axis.set_ylabel("S11 at IN (dB)")
    s11_axis.set_xlabel("frequency (MHz)")
    s11_axis.set_xlim(BAND[0] / 1e6, BAND[1] / 1e6)
    gain_axis.legend(loc="lower left", fontsize=7.5)
    s11_axis.legend(loc="upper left", fontsize=7.5, ncol=4)
    finish(fig, "Gain and input match, 50 ohm port with the 1.3 uH shunt, 500 ohm || 0.5 pF load", caption, path)


def draw_noise(curves, low_curves, nf_max, nf_less_step_max, caption, path):
    both_modes(curves, low_curves, "noise")
    if any("step_db" not in data for data in low_curves.values()):
        raise PlotError("noise: a low-gain run without its gain step")
    fig, axes = figure(4, 12.0)
    nf_axis, low_axis, gain_axis, density_axis = (row[0] for row in axes)
    for number, (corner, data) in enumerate(curves.items()):
        colour = CORNER_COLOURS.get(corner)
        frequency = data["frequency"]

        # Noise figure with and without the 1/f part
        nf_axis.semilogx(frequency, data["nf_db"], color=colour, label=corner)
        nf_axis.semilogx(frequency, data["nf_white_db"], color=colour, linestyle=":",
                         label=f"{corner}, 1/f part left out")

        # Low gain, as measured and less the step
        low = low_curves[corner]
        low_axis.semilogx(low["frequency"], low["nf_db"], color=colour, label=f"{corner}, low gain")
        low_axis.semilogx(low["frequency"], low["nf_less_step_db"], color=colour, linestyle="-.",
                          label=f"{corner}, less the {low['step_db']:.1f} dB step")

        # What shapes the low end
        gain_axis.semilogx(frequency, data["gain_db"], color=colour, label=f"{corner}, IN pin to OUT")
        gain_axis.semilogx(frequency, data["port_db"], color=colour, linestyle="--",
                           label=f"{corner}, port to IN pin, against a matched input")

        # Output noise and its parts
        for part, style in (("total", "-"), ("flicker", "--"), ("white", ":")):
            name = {"total": "total", "flicker": "1/f part", "white": "white part"}[part]
            density_axis.loglog(frequency, [math.sqrt(value) * 1e9 for value in data[part]], color=colour,
                                linestyle=style, label=f"{corner}, {name}")
        found = data["corner_hz"]
        if found:
            density_axis.axvline(found, color=colour, linewidth=0.8, alpha=0.7)
            density_axis.text(found * 0.9, 0.3 - 0.12 * number, f"{corner}: 1/f = white at {found / 1e6:.1f} MHz",
                              transform=density_axis.get_xaxis_transform(), fontsize=7.5, color=colour, ha="right")

    for axis in (nf_axis, low_axis, gain_axis, density_axis):
        axis.axvspan(*BAND, color="tab:green", alpha=0.08)
    nf_axis.hlines(nf_max, *BAND, color="red", linestyle="--", label=f"limit, {nf_max:g} dB in the band")
    nf_axis.text(1.1 * BAND[0], 0.5, "band", color="tab:green", fontsize=8)
    nf_axis.set_ylim(0, 20)
    low_axis.hlines(nf_less_step_max, *BAND, color="red", linestyle="--",
                    label=f"limit less the step, {nf_less_step_max:g} dB in the band")
    low_axis.set_ylim(-10, 30)
    first = next(iter(curves.values()))
    amplifier = falls_below(first["frequency"], first["gain_db"], BAND[0], 3)
    shunt = falls_below(first["frequency"], first["port_db"], BAND[0], 3)
    if amplifier and shunt:
        gain_axis.text(0.02, 0.96, f"{next(iter(curves))}: the gain from the IN pin is 3 dB down at {amplifier / 1e6:.0f} MHz,\n"
                       f"and the 1.3 uH shunt takes 3 dB of the port's signal at {shunt / 1e6:.1f} MHz.\n"
                       "Below the band the noise figure rises with or without the 1/f part.",
                       transform=gain_axis.transAxes, fontsize=7.5, va="top")
    nf_axis.set_ylabel("noise figure, high gain (dB)")
    nf_axis.legend(loc="upper right", fontsize=7.5)
    low_axis.set_ylabel("noise figure, low gain (dB)")
    low_axis.legend(loc="upper right", fontsize=7.5)
    gain_axis.set_ylim(-40, 30)
    gain_axis.set_ylabel("gain, high gain (dB)")
    gain_axis.legend(loc="lower right", fontsize=7.5)
    density_axis.set_ylabel("output noise at OUT, high gain (nV/rtHz)")
    density_axis.set_xlabel("frequency (Hz)")
    density_axis.set_xlim(next(iter(curves.values()))["frequency"][0], BAND[1])
    density_axis.legend(loc="lower right", fontsize=7, ncol=2)
    finish(fig, "Noise figure in both gain modes, low-end gain and output noise with its 1/f and white parts",
           caption, path)


def draw_compression(curves, low_curves, p1db_min, p1db_low_min, caption, path):
    if not low_curves or any(corner not in curves for corner in low_curves):
        raise PlotError(f"compression: low gain at {', '.join(low_curves) or 'no corner'}, "
                        f"which high gain does not cover")
    fig, axes = figure(1, 5.5)
    axis = axes[0][0]
    for chosen, mode, style, marker in ((curves, "", "-", "o"), (low_curves, ", low gain", "--", "s")):
        for corner, data in chosen.items():
            colour = CORNER_COLOURS.get(corner)
            axis.plot(data["levels"], data["gains"], color=colour, linestyle=style, marker=marker, markersize=3,
                      label=f"{corner}{mode}: P1dB {data['p1db_dbm']:.1f} dBm")
            axis.plot([data["p1db_dbm"]], [data["small_db"] - 1], color=colour, marker="D", markersize=7,
                      markerfacecolor="none")

    # Each mode's limit is drawn across that mode's curves alone
    for bound, chosen, label in ((p1db_min, curves, "high gain"), (p1db_low_min, low_curves, "low gain")):
        if bound is None:
            continue
        gains = [value for data in chosen.values() for value in data["gains"]]
        axis.vlines(bound, min(gains) - 0.5, max(gains) + 1, color="red", linestyle="--",
                    label=f"limit in {label}, P1dB {bound:g} dBm least")
    axis.set_xlabel("available input power of the 500 MHz tone (dBm)")
    axis.set_ylabel("gain, IN pin to OUT (dB)")
    # Room for the legend below the low-gain curves
    lowest = min(value for chosen in (curves, low_curves) for data in chosen.values() for value in data["gains"])
    axis.set_ylim(bottom=lowest - 10)
    axis.legend(loc="lower left", fontsize=7.5, ncol=2)
    axis.text(0.99, 0.97, "solid: high gain, dashed: low gain\ndiamond: gain 1 dB below its small-signal value",
              transform=axis.transAxes, fontsize=7.5, ha="right", va="top")
    finish(fig, "Compression at 500 MHz in both gain modes", caption, path)


def draw_wake(time, values, figures, en, caption, path):
    fig, axes = figure(3, 7.5, sharex=False)
    out_axis, logic_axis, zoom_axis = (row[0] for row in axes)
    logic_axis.sharex(out_axis)
    nano = [(t - en) * 1e9 for t in time]
    ready = figures["ready_ns"]
    settle = figures["settle_ns"]

    # Tone at OUT over the whole run
    out_axis.plot(nano, [v * 1e3 for v in values["out"]], color="tab:blue", linewidth=0.4)
    out_axis.set_ylabel("OUT (mV)")
    out_axis.set_xlim(nano[0], nano[-1])
    for axis in (out_axis, logic_axis, zoom_axis):
        axis.axvline(ready, color="tab:green", linestyle="--", linewidth=1)
        axis.axvline(settle, color="tab:purple", linestyle=":", linewidth=1)
    out_axis.text(0.01, 0.95, f"READY at {ready:.0f} ns (green), tone within 1 dB of its final amplitude\n"
                  f"from {settle:.0f} ns (purple), wake {figures['time_ns']:.0f} ns, "
                  f"gain {figures['gain_db']:.1f} dB after wake", transform=out_axis.transAxes, fontsize=7.5,
                  va="top", bbox={"facecolor": "white", "edgecolor": "0.8"})

    # Control signals, stacked
    names = (("en", "EN"), ("bias_en", "BIAS_EN"), ("clamp", "CLAMP"), ("ready", "READY"))
    for offset, (name, label) in enumerate(reversed(names)):
        logic_axis.plot(nano, [v + 2.6 * offset for v in values[name]], linewidth=1)
    logic_axis.set_yticks([2.6 * k + 0.9 for k in range(len(names))])
    logic_axis.set_yticklabels([label for _, label in reversed(names)])
    logic_axis.set_ylabel("controls, 0 to 1.8 V")
    logic_axis.set_xlabel("time from EN rising (ns)")

    # Tone around READY
    window = [(t, v) for t, v in zip(nano, values["out"]) if ready - 20 <= t <= ready + 20]
    zoom_axis.plot([t for t, _ in window], [v * 1e3 for _, v in window], color="tab:blue", linewidth=0.8)
    zoom_axis.set_xlim(ready - 20, ready + 20)
    zoom_axis.set_ylabel("OUT near READY (mV)")
    zoom_axis.set_xlabel("time from EN rising (ns)")
    out_axis.set_title("-40 dBm tone at 500 MHz from the 50 ohm port, CNT = 10, sequencer at 32 MHz", fontsize=9)
    finish(fig, "Wake from EN to READY at tt", caption, path)


# ---- commands --------------------------------------------------------------------------------

def caption_of(stamp, corners_run, what, note=None):
    caption = f"jacana-wake {stamp}; {what} at {', '.join(corners_run)}; sky130A, jw_core extracted"
    return caption if note is None else f"{caption}\n{note}"


def draw_all(args):
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    bars = limits(args.limits, args.config)
    every = list(corners(args.limits))

    # Gain and S11 in both modes
    folder = runs / "ac"
    curves = {corner: read_ac(run_folder(folder, "plot_ac", corner) / "plot_ac.txt") for corner in every}
    low_curves = {corner: read_ac(run_folder(folder, "plot_ac", corner) / "plot_ac_lo.txt") for corner in every}
    for corner, step in gain_steps(curves, low_curves).items():
        print(f"plots: {corner} gain step {step:.2f} dB at {TONE_HZ / 1e6:.0f} MHz")
    step_bars = bars.get("ac.step_db", {})
    step_bounds = (step_bars["min"], step_bars["max"]) if {"min", "max"} <= set(step_bars) else None
    s11_max = bars["ac.s11_max_db"]["max"]
    if bars.get("ac.s11_lo_max_db", {}).get("max", s11_max) != s11_max:
        raise PlotError("the two modes' S11 limits differ, and the plot draws one")
    draw_ac(curves, low_curves, bars["ac.gain_min_db"]["min"], s11_max, step_bounds,
            caption_of(read_stamp(folder), every, "bench/plots/ac.sp"), out / "gain_s11.png")

    # Noise figure and flicker corner
    folder = runs / "noise"
    chosen = [corner for corner in ("tt", "ss_hot") if corner in every]
    curves = {corner: read_noise(run_folder(folder, "plot_noise", corner)) for corner in chosen}
    low_curves = {corner: read_noise_low(run_folder(folder, "plot_noise", corner)) for corner in chosen}
    for corner, data in curves.items():
        at, worst = band_worst(data["frequency"], data["nf_db"])
        found = data["corner_hz"]
        print(f"plots: {corner} NF {worst:.2f} dB worst in the band at {at / 1e6:.0f} MHz, "
              f"1/f corner {'none' if found is None else f'{found / 1e6:.2f} MHz'}")
        low = low_curves[corner]
        at, worst = band_worst(low["frequency"], low["nf_db"])
        print(f"plots: {corner} low gain NF {worst:.2f} dB worst in the band at {at / 1e6:.0f} MHz, "
              f"step {low['step_db']:.2f} dB, NF less the step {worst - low['step_db']:.2f} dB")
    nf_less_step_max = bars["noise_lo.nf_minus_step_db_lo"]["max"]
    note = (f"In low gain the limit holds the noise figure less the gain step at {TONE_HZ / 1e6:.0f} MHz "
            f"to {nf_less_step_max:g} dB.")
    draw_noise(curves, low_curves, bars["noise.nf_max_db"]["max"], nf_less_step_max,
               caption_of(read_stamp(folder), chosen, "bench/plots/noise.sp", note), out / "noise_figure.png")

    # Compression in both modes
    folder = runs / "compression"
    curves = {corner: compression_curve(run_folder(folder, "plot_compression", corner)) for corner in every}
    low_curves = {corner: compression_curve(run_folder(folder, "plot_compression_lo", corner),
                                            LOW_GAIN_PLOT_LEVELS) for corner in every}
    for mode, chosen in (("", curves), (" low gain", low_curves)):
        for corner, data in chosen.items():
            print(f"plots: {corner}{mode} P1dB {data['p1db_dbm']:.2f} dBm, "
                  f"small-signal gain {data['small_db']:.2f} dB")
    draw_compression(curves, low_curves, bars.get("compression.p1db_in_dbm", {}).get("min"),
                     bars.get("compression_lo.p1db_in_dbm", {}).get("min"),
                     caption_of(read_stamp(folder), every, "bench/plots/compression.sp",
                                f"Low gain from bench/plots/compression_lo.sp, swept on to {LOW_GAIN_PLOT_LEVELS[-1]} dBm."),
                     out / "compression.png")

    # Wake
    folder = runs / "wake"
    vdd = corners(args.limits)["tt"]["vdd"]
    time, values, figures, en = read_wake(run_folder(folder, "plot_wake", "tt"), vdd)
    print(f"plots: tt wake {figures['time_ns']:.1f} ns, READY {figures['ready_ns']:.1f} ns")
    draw_wake(time, values, figures, en, caption_of(read_stamp(folder), ["tt"], "bench/plots/wake.sp"),
              out / "wake.png")


def print_noise(args):
    data = read_noise(args.dir)
    at, worst = band_worst(data["frequency"], data["nf_db"])
    print(f"nf_max_db = {worst:.4f}")
    print(f"nf_worst_mhz = {at / 1e6:.1f}")
    found = data["corner_hz"]
    if found is None:
        raise PlotError("the 1/f part never reaches the white part: start the sweep lower")
    print(f"flicker_corner_mhz = {found / 1e6:.4f}")
    low = noise_figures.band_indices(data["frequency"])[0]
    print(f"flicker_share_100m = {data['flicker'][low] / data['total'][low]:.4f}")

    # Low gain
    data = read_noise_low(args.dir)
    _, worst = band_worst(data["frequency"], data["nf_db"])
    print(f"nf_max_db_lo = {worst:.4f}")
    print(f"nf_minus_step_db_lo = {worst - data['step_db']:.4f}")


def print_wake(args):
    _, _, figures, _ = read_wake(args.dir, args.vdd)
    for name in ("time_ns", "ready_ns", "settle_ns", "gain_db"):
        print(f"{name} = {figures[name]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of jacana-wake from the plot runs")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("draw", help="draw every plot")
    draw.add_argument("--runs", required=True, help="folder holding ac, noise, compression and wake runs")
    draw.add_argument("--out", required=True, help="folder for the PNGs")
    draw.add_argument("--limits", default="signoff/jacana_wake.limits.toml")
    draw.add_argument("--config", default="signoff/jacana_wake.toml")
    noise = commands.add_parser("noise", help="print the noise run's figures")
    noise.add_argument("--dir", required=True)
    wake = commands.add_parser("wake", help="print the wake run's figures")
    wake.add_argument("--dir", required=True)
    wake.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        {"draw": draw_all, "noise": print_noise, "wake": print_wake}[args.command](args)
    except (PlotError, noise_figures.NoiseError, compression_figures.CompressionError,
            wake_figures.WakeError, OSError, KeyError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
