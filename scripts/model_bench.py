#!/usr/bin/env python3
"""Real-number model benches: parameters from the transistors, then the model"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import compression_figures
import edge_figures
import noise_figures
import twotone_figures
import wake_figures

BOLTZMANN = 1.380649e-23
T0 = 290.0
PORT_OHMS = 50.0
TONE_HZ = 500e6
CLOCK_NS = 31.25
STEP_NS = 0.05
NOISE_SAMPLES = 1 << 20
NOISE_SEED = 20261223

# Sharpness of the model's soft limit. From 2 up it adds no cubic term; on the drawn core at tt, 2 put
# the model's IIP3 at -40 dBm 0.36 dB above the transistors' and 3 put it 0.04 dB above.
LIMIT_SHARPNESS = 3

# ngspice settings of signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Wake runs (deck, sequencer, CNT): the sequencer as built at CNT 0 and 10, and its floor-1 copy for
# holds below the floor
WAKE_RUNS = {
    "hold1": ("bench/wake.sp", "sweep", 1),
    "hold2": ("bench/wake.sp", "sweep", 2),
    "cnt0": ("bench/wake_cnt0.sp", "built", None),
    "cnt10": ("bench/wake.sp", "built", None),
}

# Each bench's wake runs, shortest hold first. The last one runs to 1 us and its settled stretch
# gives the tone's final amplitude; the others stop at 800 ns, once every hold has settled.
MODEL_WAKES = ("hold1", "hold2", "cnt0", "cnt10")
SEQ_WAKES = ("hold2", "cnt0")

# Low-gain compression levels for the soft limit: the sweep up to its first level past P1dB at tt
# (-8.7 dBm). P1dB is read between the last level within 1 dB and the first one past it, so the
# sweep's -18 and -3 dBm change no figure here and are left out to save their runs.
LOW_GAIN_LIMIT_LEVELS = (-30, -9, -6)
# Low-gain two-tone levels: a3 from the lowest pair, the model's IIP3 checked at the level above;
# the sign-off's twotone_lo bench reads only the pair
LOW_GAIN_TONE_LEVELS = (-30, -25, -20)

# The ac deck prints the low-gain gain at 500 MHz; the port's transfer to IN is added for the model
AC_LOW_GAIN_EDIT = (r"^(meas ac gain_lo_500m_db find gain at=500meg)$", r"\1\nmeas ac in_lo_500m_db find vdb(in) at=500meg")


class ModelError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ---- decks ---------------------------------------------------------------------------------

def inline(path, root, seen=()):
    """A deck's text with its $ROOT includes read in; the leaves' netlists come from signoff."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = []
    for line in path.read_text().split("\n"):
        line = line.replace("$ROOT", str(root))
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            target = Path(match[1])
            if "build/netlist/" in str(target):
                continue
            if target in seen:
                raise ModelError(f"{path}: {target} includes itself")
            lines.append(inline(target, root, seen + (target,)))
            continue
        lines.append(line)
    return "\n".join(lines)


def make_deck(bench, root, header, netlist, edits=()):
    """The bench deck on signoff's models and cells, with each edit (pattern, text) made once."""
    body = inline(Path(root) / bench, root).split("\n", 1)[1]
    for pattern, text in edits:
        body, count = re.subn(pattern, text, body, flags=re.M)
        if count != 1:
            raise ModelError(f"{bench}: the edit {pattern!r} matched {count} times")
    return f"* {bench} for the model bench\n.include {header}\n.include {netlist}\n{body}\n"


def cnt_bits(count):
    return " ".join("vdd" if (count >> bit) & 1 else "0" for bit in range(4))


def wake_edits(root, library, count, stop):
    edits = [
        (r"^tran 10p 1\.1u 0 40p$", f"tran 10p {stop} 0 40p"),
        (r"^(wrdata wake\.txt .*)$", r"\1\nwrdata wake_ctl.txt v(bias_en) v(clamp)"),
    ]
    if count is not None:
        edits.append((r"^(xseq clk rst_n en)( \S+){4} ", rf"\1 {cnt_bits(count)} "))
    if library == "sweep":
        edits.append((r'simulation="[^"]*/build/seq/jw_seq_cosim\.so"',
                      f'simulation="{root}/build/wake_sweep/seq/jw_seq_cosim.so"'))
    return edits


def printed(text):
    """Every 'name = number' line of a log."""
    figures = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    return figures


def run_decks(runs, jobs):
    """Run each (folder, deck) in ngspice, a few at a time; fail on an error or a missing log.

    A slot is refilled as soon as any run ends, so that a long run holds only its own slot.
    """
    waiting, running = list(runs), {}
    while waiting or running:
        while waiting and len(running) < jobs:
            folder, deck = waiting.pop(0)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(deck)
            (folder / ".spiceinit").write_text(SPICEINIT)
            log(f"ngspice {folder.name} started")
            output = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
            running[process.pid] = (folder, output, process)
        pid, wait_status = os.wait()
        if pid not in running:
            continue
        folder, output, process = running.pop(pid)
        status = process.returncode = os.waitstatus_to_exitcode(wait_status)
        output.close()
        text = (folder / "run.log").read_text(errors="replace")
        if status != 0 or re.search(r"(?im)^\s*error", text) or "simulation(s) aborted" in text:
            raise ModelError(f"ngspice failed in {folder} (status {status}), see its run.log")
        log(f"ngspice {folder.name} done")


def figure(figures, name, where):
    if name not in figures:
        raise ModelError(f"{where}: no {name} printed")
    return figures[name]


# ---- parameters -----------------------------------------------------------------------------

def gain_from_ac(figures, mode=""):
    """a1 (IN to OUT) and the port's transfer to the IN pin, both at 500 MHz; mode "_lo" for low gain."""
    a1 = 10 ** (figure(figures, f"gain{mode}_500m_db", "ac") / 20)
    port_to_in = 10 ** (figure(figures, f"in{mode}_500m_db", "ac") / 20)
    if not 0 < port_to_in < 1:
        raise ModelError(f"ac: the port's transfer to IN is {port_to_in:g}")
    return a1, port_to_in


def ac_deck(root, header, netlist):
    return make_deck("bench/ac.sp", root, header, netlist, [AC_LOW_GAIN_EDIT])


def noise_at(raw, frequency):
    """Output and input-referred noise densities of a .noise run at one frequency, interpolated."""
    grid = raw["frequency"]
    for i in range(len(grid) - 1):
        if grid[i] <= frequency <= grid[i + 1]:
            share = (frequency - grid[i]) / (grid[i + 1] - grid[i])
            return tuple(raw[name][i] + share * (raw[name][i + 1] - raw[name][i])
                         for name in ("onoise_spectrum", "inoise_spectrum"))
    raise ModelError(f"the noise run does not reach {frequency / 1e6:g} MHz")


def noise_reference(onoise, inoise, a1, port_ohms=PORT_OHMS):
    """The IN pin's added noise, the port's noise at the IN pin, and .noise's output total.

    The port resistor is noiseless in the deck, so onoise is the amplifier's own output noise and
    onoise / inoise the port's gain to OUT. Both input densities are referred to the IN pin through
    a1, the IN-to-OUT gain.
    """
    port = math.sqrt(4 * BOLTZMANN * T0 * port_ohms)
    vn_in = onoise / a1
    port_at_in = port * (onoise / inoise) / a1
    total_out = math.sqrt(onoise ** 2 + (port * onoise / inoise) ** 2)
    return vn_in, port_at_in, total_out


def a3_from_twotone(files):
    """a3 / a1 at the IN pin from the transistors' IM3 at the two lowest levels that rise 3:1, and
    every level's reading, from (level, wrdata file) pairs."""
    readings = [twotone_figures.level_reading(path, level) for level, path in files]
    _, _, pair, passed = twotone_figures.iip3(readings)
    for reason in passed:
        log(f"two tones: passed over {reason}")
    return sum(twotone_figures.a3_over_a1(reading) for reading in pair) / 2, readings


def transfer(x, a1, a3, v_lim, sharpness=LIMIT_SHARPNESS):
    """The model's transfer from the IN pin to OUT, as rtl/jw_lna_rnm.sv computes it."""
    if a3 < 0:
        peak = math.sqrt(a1 / (-3 * a3))
        x = np.clip(x, -peak, peak)
    u = a1 * x + a3 * x ** 3
    return u / (1 + (np.abs(u) / v_lim) ** (2 * sharpness)) ** (1 / (2 * sharpness))


def tone_gain(amplitude, a1, a3, v_lim, points=1024):
    """Gain of a tone of this amplitude through the transfer: its fundamental over its amplitude."""
    phase = 2 * math.pi * np.arange(points) / points
    output = transfer(amplitude * np.sin(phase), a1, a3, v_lim)
    return 2 * float(np.mean(output * np.sin(phase))) / amplitude


def soft_limit(a1, a3, amplitude_1db, drop_db=1.0):
    """The limit v_lim whose transfer loses drop_db of gain at amplitude_1db, by bisection in log scale.

    Returns None where the cubic alone loses that much already, so that no limit is needed.
    """
    target = a1 * 10 ** (-drop_db / 20)
    low, high = 0.01 * a1 * amplitude_1db, 100 * a1 * amplitude_1db
    if tone_gain(amplitude_1db, a1, a3, high) <= target:
        return None
    if tone_gain(amplitude_1db, a1, a3, low) >= target:
        raise ModelError("no soft limit compresses the gain by 1 dB at the transistors' P1dB")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if tone_gain(amplitude_1db, a1, a3, middle) > target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def switching_time(down_path, up_path):
    """The transistors' switching time in ns, the longer settling of the gain_edge bench's two
    edges, and the steps down and up in dB."""
    down_ns, down_db = edge_figures.settling(down_path, lower=True)
    up_ns, up_db = edge_figures.settling(up_path, lower=False)
    log(f"GAIN_LO edges: high to low settles in {down_ns:.2f} ns ({down_db:.2f} dB), "
        f"low to high in {up_ns:.2f} ns ({-up_db:.2f} dB)")
    return max(down_ns, up_ns), down_db, -up_db


def amplitude_at(levels, amplitudes, level):
    """IN-pin amplitude at an available level, interpolated on the dB scale."""
    for k in range(len(levels) - 1):
        if levels[k] <= level <= levels[k + 1]:
            low, high = (20 * math.log10(amplitudes[j]) for j in (k, k + 1))
            value = low + (level - levels[k]) / (levels[k + 1] - levels[k]) * (high - low)
            return 10 ** (value / 20)
    raise ModelError(f"{level:g} dBm lies outside the compression sweep")


def falling(time, wave, level, after=0.0):
    inverted = [-v for v in wave]
    return wake_figures.rising(time, inverted, -level, after)


def wake_run(folder, vdd):
    """Edges and the OUT envelope of one transistor wake run."""
    time, values = wake_figures.read_wrdata(folder / "wake.txt")
    ctl_time, ctl = wake_figures.read_wrdata(folder / "wake_ctl.txt", names=("bias_en", "clamp"))
    en = wake_figures.rising(time, values["en"], vdd / 2)
    bias = wake_figures.rising(ctl_time, ctl["bias_en"], vdd / 2)
    if en is None or bias is None:
        raise ModelError(f"{folder}: EN or BIAS_EN never rises")
    clamp = falling(ctl_time, ctl["clamp"], vdd / 2, after=bias)
    ready = wake_figures.rising(time, values["ready"], vdd / 2, after=en)
    if clamp is None or ready is None:
        raise ModelError(f"{folder}: CLAMP never falls or READY never rises")
    return {"time": time, "values": values, "en": en, "bias": bias, "clamp": clamp, "ready": ready}


def settled_at(run, final, tolerance_db=1.0, period=1 / TONE_HZ):
    """End of the last tone period at OUT outside 1 dB of the final amplitude, or None."""
    windows = wake_figures.envelope(run["time"], run["values"]["out"], period, origin=run["ready"])
    if not windows:
        raise ModelError("no tone period in the run")
    low, high = final * 10 ** (-tolerance_db / 20), final * 10 ** (tolerance_db / 20)
    outside = [end for end, amplitude in windows if not low <= amplitude <= high]
    if outside and outside[-1] == windows[-1][0]:
        return None
    return max(outside) if outside else run["time"][0]


def settled_in_time(ready, settled, period=1 / TONE_HZ):
    """The tone is within 1 dB from the second tone period after READY.

    Settled times fall on whole tone periods from READY, so 1 ps covers their rounding.
    """
    return settled is not None and settled <= ready + period + 1e-12


def wake_timing(holds, period=1 / TONE_HZ, clock=CLOCK_NS * 1e-9):
    """Settle, release and early-release times from runs of (hold from BIAS_EN to CLAMP, CLAMP fall,
    READY, settled), settled being None for a tone that never settles in its run.

    A run has settled gain when the tone is within 1 dB from the second tone period after READY, as
    in the wake rows. The settle time is the shortest hold from which every longer hold settles, in
    whole clock cycles as the sequencer holds it; the release time is the longest from CLAMP falling
    to the settled tone among those holds. The early-release time is the longest from BIAS_EN to the
    settled tone among the other holds.

    When even the longest hold is released early, its settle time comes from that run as the
    model's early release reads it: the tone settles one release after the settle time, the release
    being one tone period, the shortest that a settled run shows.
    """
    if len(holds) < 2:
        raise ModelError("the wake timing needs two holds at least")
    ordered = sorted(holds)
    good = [settled_in_time(ready, settled, period) for _, _, ready, settled in ordered]
    if any(settled is None for _, _, _, settled in ordered):
        raise ModelError("the tone never settles in a hold swept: the run is too short")
    if not good[-1]:
        hold, clamp, _, settled = ordered[-1]
        settle, release = settled - (clamp - hold) - period, period
        first = len(good)
    else:
        first = len(good) - 1
        while first > 0 and good[first - 1]:
            first -= 1
        settle = round(ordered[first][0] / clock) * clock
        release = max(0.0, max(settled - clamp for _, clamp, _, settled in ordered[first:]))
    early = max([settled - (clamp - hold) for hold, clamp, _, settled in ordered[:first]], default=0.0)
    return settle, release, max(early, settle + release), good


# ---- model runs -----------------------------------------------------------------------------

def early_disagrees(name, run, flagged, model_ok, period=1 / TONE_HZ):
    """The model and a transistor run disagree on an early release, or the model's gain comes first."""
    unsettled = not settled_in_time(run["ready"], run["settled"])
    ahead = model_ok < run["settled"] - period - 1e-12
    log(f"{name}: transistors {'unsettled' if unsettled else 'settled'} at READY and settled at "
        f"{run['settled'] * 1e9:.2f} ns, model {'flags' if flagged else 'does not flag'} an early release "
        f"and gives gain at {model_ok * 1e9:.2f} ns")
    return unsettled != flagged or ahead


def write_params(path, params, sources):
    lines = ["# jw_lna_rnm parameters, written by scripts/model_bench.py from the transistor runs"]
    for name, value in params.items():
        lines.append(f"# {name}: {sources[name]}")
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_bench(target, root, testbench, options=()):
    """Compile the model and the sequencer with a testbench in Icarus."""
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(target), *options,
               f"{root}/rtl/jw_lna_rnm.sv", f"{root}/rtl/jw_seq.sv", f"{root}/{testbench}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {testbench}: {result.stderr.strip()}")
    return target


def build_model(folder, root, noise=True):
    return compile_bench(folder / ("model.vvp" if noise else "model_quiet.vvp"), root, "tb/model/jw_lna_rnm_tb.sv",
                         [f"-Pjw_lna_rnm_tb.NOISE={1 if noise else 0}"])


def run_model(folder, program, **plusargs):
    command = ["vvp", "-n", str(program)] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"the model run {plusargs.get('mode')} failed: {text.strip()[-400:]}")
    for line in text.split("\n"):
        if line.startswith("jw_lna_rnm:"):
            log(line)
    return printed(text)


def psd_at(samples, step_s, frequency, span_hz, segment=4096):
    """One-sided density of a sampled record about a frequency, by averaged Hann periodograms."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples) // segment
    if count < 8:
        raise ModelError("the noise record is too short")
    window = np.hanning(segment)
    blocks = samples[:count * segment].reshape(count, segment) * window
    power = (np.abs(np.fft.rfft(blocks, axis=1)) ** 2).mean(axis=0)
    density = 2 * power * step_s / (window ** 2).sum()
    bins = np.fft.rfftfreq(segment, step_s)
    inside = np.abs(bins - frequency) <= span_hz / 2
    if inside.sum() < 5:
        raise ModelError("too few bins about the frequency")
    return float(np.sqrt(density[inside].mean()))


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        values = np.loadtxt(path)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: not one column of numbers")
    return values


def noise_difference_db(model, reference):
    """Distance in dB between two noise densities, either way round."""
    if model <= 0 or reference <= 0:
        raise ModelError("a noise density is not positive")
    return abs(20 * math.log10(model / reference))


def iip3_dbm(tone_v, im3_v, amplitude_in, port_to_in, port_ohms=PORT_OHMS):
    """IIP3 as available power from the port, from one two-tone run at IN-pin amplitude amplitude_in."""
    if tone_v <= 0 or im3_v <= 0:
        raise ModelError("no tone or no third-order product in the two-tone run")
    intercept_in = amplitude_in * math.sqrt(tone_v / im3_v)
    source = intercept_in / port_to_in
    return 10 * math.log10(source ** 2 / (8 * port_ohms) / 1e-3)


def available_to_in(dbm, port_to_in, port_ohms=PORT_OHMS):
    return port_to_in * math.sqrt(8 * port_ohms * 1e-3 * 10 ** (dbm / 10))


# ---- the bench ------------------------------------------------------------------------------

def deck_levels(bench, root):
    """The levels of a swept deck's foreach line, in dBm."""
    path = Path(root) / bench
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = re.findall(r"(?m)^foreach dbm ([-+0-9. ]+)$", path.read_text())
    if len(found) != 1:
        raise ModelError(f"{bench}: {len(found)} foreach lines of levels, expected one")
    try:
        levels = [float(word) for word in found[0].split()]
    except ValueError:
        raise ModelError(f"{bench}: a level is not a number") from None
    if len(levels) < 2 or sorted(levels) != levels:
        raise ModelError(f"{bench}: the levels must rise and be two or more")
    return [int(level) if level == int(level) else level for level in levels]


def level_decks(bench, root, header, netlist, levels, prefix, folder):
    """One run of a swept deck for each level, so that the levels run side by side."""
    return [(folder / f"{prefix}_{level:g}", make_deck(bench, root, header, netlist, [(r"^foreach dbm .*$", f"foreach dbm {level:g}")]))
            for level in levels]


def fit_mode(a1, twotone_files, compression_files, levels):
    """a3 and the soft limit of one gain mode, from its two-tone and compression runs.

    a3 comes from IM3 at the two lowest levels that rise 3:1, given as (level, wrdata file) pairs,
    and v_lim from the settled input P1dB of the compression levels, one wrdata file a level.
    """
    a3_per_v2, twotone = a3_from_twotone(twotone_files)
    a3 = a1 * a3_per_v2
    readings = [compression_figures.level_gain(path, TONE_HZ, 10) for path in compression_files]
    amplitudes, gains = [at_in for at_in, _ in readings], [gain for _, gain in readings]
    p1db, small = compression_figures.p1db(list(levels), gains)
    amplitude_1db = amplitude_at(levels, amplitudes, p1db)
    v_lim = soft_limit(a1, a3, amplitude_1db)
    if v_lim is None:
        log("the cubic alone compresses 1 dB before the transistors' P1dB: no soft limit")
        v_lim = 1e3
    return a3, v_lim, {"levels": list(levels), "amplitudes": amplitudes, "p1db": p1db, "amplitude_1db": amplitude_1db,
                       "twotone": twotone, "tran_gain_db": small}


def linearity_runs(root, folder, header, netlist, jobs):
    """The transistors' gain, IM3 and compression at 500 MHz in both modes, their GAIN_LO edges,
    and the model's a1, a3 and soft limit of each mode and its switching time.

    The model's wake timing plays no part in these runs, since each tone starts with the model on
    and settled; the model_wake bench times the wake.
    """
    levels = compression_figures.LEVELS
    low_tones = LOW_GAIN_TONE_LEVELS
    missing = set(LOW_GAIN_LIMIT_LEVELS) - set(deck_levels("bench/compression_lo.sp", root))
    if missing:
        raise ModelError(f"bench/compression_lo.sp does not sweep {sorted(missing)} dBm")

    # Start the longest runs first: the high-gain two tones at their 10 ps step, the compression
    # levels that the decks read after 380 ns (above -28 dBm) and the two edges, then the short runs
    def compression_decks(bench, prefix, chosen, long):
        chosen = [level for level in chosen[::-1] if (level > -28) == long]
        return level_decks(bench, root, header, netlist, chosen, prefix, folder)

    runs = level_decks("bench/twotone.sp", root, header, netlist, twotone_figures.LEVELS, "twotone", folder)
    runs += compression_decks("bench/compression.sp", "compression", levels, long=True)
    runs += [(folder / "gain_edge", make_deck("bench/gain_edge.sp", root, header, netlist))]
    runs += level_decks("bench/twotone_lo.sp", root, header, netlist, low_tones, "twotone_lo", folder)
    runs += compression_decks("bench/compression_lo.sp", "compression_lo", LOW_GAIN_LIMIT_LEVELS, long=True)
    runs += compression_decks("bench/compression.sp", "compression", levels, long=False)
    runs += compression_decks("bench/compression_lo.sp", "compression_lo", LOW_GAIN_LIMIT_LEVELS, long=False)
    runs += [(folder / "ac", ac_deck(root, header, netlist))]
    run_decks(runs, jobs)

    ac = printed((folder / "ac" / "run.log").read_text())
    a1, port_to_in = gain_from_ac(ac)
    a1_lo, port_to_in_lo = gain_from_ac(ac, "_lo")
    a3, v_lim, high = fit_mode(a1, [(level, folder / f"twotone_{level:g}" / f"twotone_{level:g}.txt") for level in twotone_figures.LEVELS],
                               [folder / f"compression_{level:g}" / f"compression_{level}.txt" for level in levels], levels)
    a3_lo, v_lim_lo, low = fit_mode(a1_lo, [(level, folder / f"twotone_lo_{level:g}" / f"twotone_{level:g}.txt") for level in low_tones],
                                    [folder / f"compression_lo_{level:g}" / f"compression_{level}.txt" for level in LOW_GAIN_LIMIT_LEVELS],
                                    LOW_GAIN_LIMIT_LEVELS)
    t_switch, step_down, step_up = switching_time(folder / "gain_edge" / "edge_down.txt", folder / "gain_edge" / "edge_up.txt")

    params = {"a1": a1, "a3": a3, "v_lim_v": v_lim, "a1_lo": a1_lo, "a3_lo": a3_lo, "v_lim_lo_v": v_lim_lo,
              "t_switch_ns": t_switch, "vn_in_v_rthz": 0.0, "i_on_a": 0.0, "i_off_a": 0.0,
              "t_settle_ns": 0.0, "t_release_ns": 0.0, "t_early_ns": 0.0}
    unused = "not used: the tone runs here have the noise off and start with the model on and settled"
    sources = {name: unused for name in params}
    sources |= {
        "a1": "ac, gain from the IN pin to OUT at 500 MHz",
        "a3": "twotone, IM3 below the tones at the two lowest levels that rise 3:1, with its sign",
        "v_lim_v": f"compression, the soft limit that gives the transistors' settled input P1dB ({high['p1db']:.2f} dBm, "
                   f"{high['amplitude_1db'] * 1e3:.2f} mV at IN)",
        "a1_lo": "ac, low-gain gain from the IN pin to OUT at 500 MHz",
        "a3_lo": "twotone_lo, as a3 in low gain",
        "v_lim_lo_v": f"compression_lo, as v_lim in low gain ({low['p1db']:.2f} dBm, {low['amplitude_1db'] * 1e3:.2f} mV at IN)",
        "t_switch_ns": f"gain_edge, the longer settling within 1 dB after a GAIN_LO edge (steps {step_down:.2f} dB down, "
                       f"{step_up:.2f} dB up)",
    }
    high["port_to_in"], low["port_to_in"] = port_to_in, port_to_in_lo
    return params, sources, {"high": high, "low": low}


def wake_runs(root, folder, header, netlist, vdd, jobs, names, noise=True):
    """The transistors' gain, noise and supply current, and the wake runs that time the model.

    The model is linear here (a3 0, no limit): its wake runs read timing at -40 dBm, and the model
    bench reads its linearity. Without noise the supply and noise runs are left out too, for the
    sequencer's bench, whose model runs quiet and whose checks read no supply current.
    """
    runs = [(folder / "ac", ac_deck(root, header, netlist))]
    if noise:
        runs += [(folder / "noise", make_deck("bench/noise.sp", root, header, netlist)),
                 (folder / "supply", make_deck("bench/supply.sp", root, header, netlist))]
    for name in names:
        deck, library, count = WAKE_RUNS[name]
        stop = "1u" if name == names[-1] else "800n"
        runs.insert(0, (folder / name, make_deck(deck, root, header, netlist, wake_edits(root, library, count, stop))))
    run_decks(runs, jobs)

    ac = printed((folder / "ac" / "run.log").read_text())
    a1, port_to_in = gain_from_ac(ac)
    a1_lo, _ = gain_from_ac(ac, "_lo")
    bench = {"port_to_in": port_to_in}
    if noise:
        raw = noise_figures.read_raw(folder / "noise" / "noise_out.raw")
        onoise, inoise = noise_at(raw, TONE_HZ)
        vn_in, bench["port_at_in"], bench["total_out"] = noise_reference(onoise, inoise, a1)
        supply = printed((folder / "supply" / "run.log").read_text())
        i_on = figure(supply, "active_ma", "supply") * 1e-3
        i_off = figure(supply, "sleep_ua", "supply") * 1e-6
    else:
        vn_in, i_on, i_off = 0.0, 0.0, 0.0

    wakes = {name: wake_run(folder / name, vdd) for name in names}
    last = wakes[names[-1]]
    reference = wake_figures.wake_figures(last["time"], last["values"], vdd, TONE_HZ, 200e-9)
    final = reference["out_amplitude_mv"] * 1e-3
    holds = []
    for name, run in wakes.items():
        run["settled"] = settled_at(run, final)
        holds.append((run["clamp"] - run["bias"], run["clamp"], run["ready"], run["settled"]))
        state = "not settled" if run["settled"] is None else f"settled {(run['settled'] - run['en']) * 1e9:.2f} ns after EN"
        log(f"{name}: hold {(run['clamp'] - run['bias']) * 1e9:.2f} ns, READY {(run['ready'] - run['en']) * 1e9:.2f} ns, {state}")
    t_settle, t_release, t_early, _ = wake_timing(holds)
    bench["wakes"] = wakes

    params = {
        "a1": a1, "a3": 0.0, "v_lim_v": 1e3, "a1_lo": a1_lo, "a3_lo": 0.0, "v_lim_lo_v": 1e3, "t_switch_ns": 0.0,
        "vn_in_v_rthz": vn_in, "i_on_a": i_on, "i_off_a": i_off,
        "t_settle_ns": t_settle * 1e9, "t_release_ns": t_release * 1e9, "t_early_ns": t_early * 1e9,
    }
    unused = "not used: the sequencer's bench runs the model quiet and reads no supply current"
    sources = {
        "a1": "ac, gain from the IN pin to OUT at 500 MHz",
        "a3": "none: a linear model, since these runs read timing and noise",
        "v_lim_v": "none: a linear model, since these runs read timing and noise",
        "a1_lo": "ac, low-gain gain from the IN pin to OUT at 500 MHz",
        "a3_lo": "none: a linear model, since these runs read timing and noise",
        "v_lim_lo_v": "none: a linear model, since these runs read timing and noise",
        "t_switch_ns": "none: the mode changes at once, since these runs check the wake and READY, not the gain's edge",
        "vn_in_v_rthz": "noise at 500 MHz, output noise without the port's share over the IN-to-OUT gain" if noise else unused,
        "i_on_a": "supply, active" if noise else unused,
        "i_off_a": "supply, BIAS_EN low" if noise else unused,
        "t_settle_ns": "wake runs, shortest BIAS_EN-to-CLAMP hold that gives settled gain",
        "t_release_ns": "wake runs, CLAMP fall to the tone within 1 dB",
        "t_early_ns": "wake runs released early, BIAS_EN to the tone within 1 dB",
    }
    return params, sources, bench


def mode_figures(folder, program, run, gain_lo):
    """Run the model's tones in one gain mode and print its gain, IIP3 and P1dB against the
    transistors'; the low-gain figures carry _lo in their names."""
    mode = "_lo" if gain_lo else ""
    clamp_ns, start_ns = 10.0, 30.0

    def tone_gain_db(amplitude, tones="gain"):
        result = run_model(folder, program, mode=tones, gain_lo=gain_lo, amp_v=f"{amplitude:.6e}", clamp_ns=clamp_ns, start_ns=start_ns)
        return result, 20 * math.log10(figure(result, "out_500m_v", "gain run") / figure(result, "in_amplitude_v", "gain run"))

    # Gain of a tone at the sweep's lowest level, against the transistors' settled gain there
    _, model_gain = tone_gain_db(available_to_in(run["levels"][0], run["port_to_in"]))
    print(f"model_gain{mode}_db = {model_gain:.4f}")
    print(f"tran_gain{mode}_db = {run['tran_gain_db']:.4f}")
    print(f"gain{mode}_error_db = {abs(model_gain - run['tran_gain_db']):.4f}")

    # IIP3 from two tones at the transistors' highest level
    reading = max(run["twotone"], key=lambda item: item["level"])
    amplitude = available_to_in(reading["level"], run["port_to_in"])
    tones, _ = tone_gain_db(amplitude, "twotone")
    tone_v = (figure(tones, "out_500m_v", "two-tone run") + figure(tones, "out_510m_v", "two-tone run")) / 2
    im3_v = (figure(tones, "out_490m_v", "two-tone run") + figure(tones, "out_520m_v", "two-tone run")) / 2
    model_iip3 = iip3_dbm(tone_v, im3_v, amplitude, run["port_to_in"])
    tran_iip3 = twotone_figures.intercept(reading)
    print(f"iip3{mode}_dbm = {model_iip3:.4f}")
    print(f"tran_iip3{mode}_dbm = {tran_iip3:.4f}")
    print(f"iip3{mode}_error_db = {abs(model_iip3 - tran_iip3):.4f}")

    # Input P1dB of one tone, at the IN amplitudes of the transistors' compression sweep
    gains = [tone_gain_db(at_in)[1] for at_in in run["amplitudes"]]
    model_p1db, _ = compression_figures.p1db(run["levels"], gains)
    print(f"model_p1db{mode}_dbm = {model_p1db:.4f}")
    print(f"tran_p1db{mode}_dbm = {run['p1db']:.4f}")
    print(f"p1db{mode}_error_db = {abs(model_p1db - run['p1db']):.4f}")


def linearity_figures(root, folder, params, bench):
    """Run the model's tones in both modes and print its figures against the transistors'."""
    quiet = build_model(folder, root, noise=False)
    mode_figures(folder, quiet, bench["high"], gain_lo=0)
    mode_figures(folder, quiet, bench["low"], gain_lo=1)


def wake_model_figures(root, folder, params, bench):
    """Run the model's noise and wake and print them against the transistors'."""
    program = build_model(folder, root, noise=True)
    quiet = build_model(folder, root, noise=False)
    clamp_ns = params["t_settle_ns"] + 10.0
    start_ns = clamp_ns + params["t_release_ns"] + 20.0

    # Output noise at 500 MHz with the port's noise at the IN pin, against .noise
    step_s = STEP_NS * 1e-9
    sigma = bench["port_at_in"] * math.sqrt(1 / (2 * step_s))
    run_model(folder, program, mode="noise", noise_v=f"{sigma:.6e}", seed=NOISE_SEED, samples=NOISE_SAMPLES,
              out="noise_out.txt", clamp_ns=clamp_ns, start_ns=start_ns)
    # The model's noise is white, so a span of 400 MHz only steadies the estimate
    density = psd_at(read_samples(folder / "noise_out.txt"), step_s, TONE_HZ, 400e6)
    print(f"model_noise_nv_rthz = {density * 1e9:.4f}")
    print(f"tran_noise_nv_rthz = {bench['total_out'] * 1e9:.4f}")
    print(f"noise_diff_db = {noise_difference_db(density, bench['total_out']):.4f}")
    (folder / "noise_out.txt").unlink()

    # Early release: each transistor run's edges into the model, long enough for a late gain
    late_ns = 600 + params["t_early_ns"]
    misses = 0
    for name, run in bench["wakes"].items():
        result = run_model(folder, quiet, mode="edges", bias_ns=f"{run['bias'] * 1e9:.3f}",
                           clamp_ns=f"{run['clamp'] * 1e9:.3f}", stop_ns=f"{run['clamp'] * 1e9 + late_ns:.1f}")
        misses += early_disagrees(name, run, figure(result, "early", "edges run") > 0,
                                  figure(result, "ok_ns", "edges run") * 1e-9)
    print(f"early_misses = {misses}")

    # Wake through the sequencer at CNT = 0, against the transistors' wake at CNT = 0
    run = bench["wakes"]["cnt0"]
    tran_wake = (max(run["ready"], run["settled"]) - run["en"]) * 1e9
    wake = run_model(folder, program, mode="wake", amp_v=f"{available_to_in(-40, bench['port_to_in']):.6e}",
                     cnt=0, stop_ns=f"{late_ns:.1f}")
    model_wake = max(figure(wake, "ready_ns", "wake run"), figure(wake, "ok_ns", "wake run"))
    print(f"model_wake_cnt0_ns = {model_wake:.4f}")
    print(f"tran_wake_cnt0_ns = {tran_wake:.4f}")
    print(f"wake_error_ns = {abs(model_wake - tran_wake):.4f}")


def counted(text, name, where):
    """The one 'name = N' line of a test's output."""
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(found) != 1:
        raise ModelError(f"{where}: {len(found)} lines of {name}, expected one")
    return int(found[0])


def sequencer_figures(root, folder, params, bench):
    """The sequencer's own tests, then its bench around the model, with the failures summed."""
    result = subprocess.run(["make", "-s", "seq-bench"], cwd=root, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "seq_bench.log").write_text(text)
    if result.returncode != 0:
        raise ModelError(f"make seq-bench failed: {text.strip()[-400:]}")
    own = counted(text, "bench_failures", "the Verilator testbench")
    reset = counted(text, "reset_x_outputs", "the Icarus reset test")
    log(f"Verilator testbench: {own} failures, Icarus reset test: {reset} unknown outputs")

    program = compile_bench(folder / "seq_model.vvp", root, "tb/seq/jw_seq_model_tb.sv")
    amplitude = available_to_in(-40, bench["port_to_in"])
    run = subprocess.run(["vvp", "-n", str(program), f"+amp_v={amplitude:.6e}",
                          f"+a1_db={20 * math.log10(params['a1']):.6f}", f"+release_ns={params['t_release_ns']:.4f}",
                          f"+a1_lo_db={20 * math.log10(params['a1_lo']):.6f}", f"+switch_ns={params['t_switch_ns']:.4f}"],
                         cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "seq_model.log").write_text(text)
    if run.returncode != 0 or "FATAL" in text:
        raise ModelError(f"the bench around the model stopped: {text.strip()[-400:]}")
    for line in text.split("\n"):
        if line.startswith("jw_seq_model_tb:") or line.startswith("jw_lna_rnm:"):
            log(line)
    around = counted(text, "model_bench_failures", "the bench around the model")

    print(f"own_bench_failures = {own}")
    print(f"model_bench_failures = {around}")
    print(f"bench_failures = {own + around}")
    print(f"reset_x_outputs = {reset}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the real-number model's benches")
    parser.add_argument("part", choices=("linearity", "wake", "seq"),
                        help="the model's gain and linearity, its noise and wake, or the sequencer's bench around it")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        log(f"{args.part} at corner {os.environ['SIGNOFF_CORNER']}, runs in {folder}")

        # Transistor runs
        if args.part == "linearity":
            params, sources, bench = linearity_runs(root, folder, header, netlist, args.jobs)
        else:
            build = subprocess.run(["make", "-s", "seq-cosim", "seq-cosim-sweep"], cwd=root, capture_output=True, text=True)
            if build.returncode != 0:
                raise ModelError(f"the sequencer's d_cosim builds failed: {build.stdout[-400:]}{build.stderr[-400:]}")
            wakes = MODEL_WAKES if args.part == "wake" else SEQ_WAKES
            params, sources, bench = wake_runs(root, folder, header, netlist, vdd, args.jobs, wakes,
                                               noise=args.part == "wake")
        write_params(folder / "jw_lna_rnm.params", params, sources)
        log(f"wrote {folder / 'jw_lna_rnm.params'}")

        # Model runs
        if args.part == "seq":
            sequencer_figures(root, folder, params, bench)
        elif args.part == "linearity":
            print(f"a1_db = {20 * math.log10(params['a1']):.4f}")
            print(f"a3_per_v2 = {params['a3'] / params['a1']:.4f}")
            print(f"v_lim_v = {params['v_lim_v']:.5f}")
            print(f"a1_lo_db = {20 * math.log10(params['a1_lo']):.4f}")
            print(f"a3_lo_per_v2 = {params['a3_lo'] / params['a1_lo']:.4f}")
            print(f"v_lim_lo_v = {params['v_lim_lo_v']:.5f}")
            print(f"t_switch_ns = {params['t_switch_ns']:.3f}")
            linearity_figures(root, folder, params, bench)
        else:
            print(f"vn_in_nv_rthz = {params['vn_in_v_rthz'] * 1e9:.4f}")
            print(f"i_on_ma = {params['i_on_a'] * 1e3:.4f}")
            print(f"i_off_ua = {params['i_off_a'] * 1e6:.4f}")
            print(f"settle_ns = {params['t_settle_ns']:.4f}")
            print(f"release_ns = {params['t_release_ns']:.4f}")
            print(f"early_ns = {params['t_early_ns']:.4f}")
            wake_model_figures(root, folder, params, bench)
    except (ModelError, OSError, noise_figures.NoiseError, compression_figures.CompressionError,
            twotone_figures.TwoToneError, wake_figures.WakeError, edge_figures.EdgeError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
