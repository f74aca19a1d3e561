#!/usr/bin/env python3
"""Noise figure and cancellation shares"""

import argparse
import math
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (100e6, 1e9)
NFET = "sky130_fd_pr__nfet_01v8"


class NoiseError(Exception):
    pass


def read_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file, as {lower-case name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    names, count, at = [], None, 0
    while at < len(lines):
        line = lines[at]
        if line.startswith("No. Points:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            at += 1
            while at < len(lines) and lines[at].startswith(("\t", " ")) and lines[at].strip():
                names.append(lines[at].split()[1].lower())
                at += 1
            continue
        elif line.startswith("Values:"):
            break
        at += 1
    if not names or not count or at >= len(lines):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file")

    words = " ".join(lines[at + 1:]).split()
    columns = {name: [] for name in names}
    position = 0
    try:
        for point in range(count):
            if int(words[position]) != point:
                raise NoiseError(f"{path}: point {point} is out of order")
            position += 1
            for name in names:
                columns[name].append(float(words[position].split(",")[0]))
                position += 1
    except (IndexError, ValueError):
        raise NoiseError(f"{path}: cut off or garbled at point {point}") from None
    if any(math.isnan(value) for values in columns.values() for value in values):
        raise NoiseError(f"{path}: holds nan")
    return columns


def band_indices(frequency):
    inside = [i for i, f in enumerate(frequency) if BAND[0] * 0.999 <= f <= BAND[1] * 1.001]
    if len(inside) < 5 or frequency[inside[0]] > BAND[0] * 1.001 or frequency[inside[-1]] < BAND[1] * 0.999:
        raise NoiseError("the noise sweep does not cover 100 MHz to 1 GHz")
    return inside


def noise_figure_db(raw, port_ohms):
    """Spot noise figure at each frequency, with the port's own noise taken at 290 K.

    The port resistor is noiseless in the deck, so the input-referred density holds only the
    added noise, and F = 1 + vn^2 / (4 k T0 Rs).
    """
    reference = 4 * BOLTZMANN * T0 * port_ohms
    return [10 * math.log10(1 + density**2 / reference) for density in raw["inoise_spectrum"]]


def noise_parts(raw):
    """Output noise density squared at each frequency: total, 1/f part and white part.

    The 1/f part is the sum of every device's flicker term (MOS '.1overf', resistor '_1overf').
    """
    names = [name for name in raw if name.endswith((".1overf", "_1overf"))]
    if not names:
        raise NoiseError("the run kept no device noise: give noise a points-per-summary value")
    total = [density ** 2 for density in raw["onoise_spectrum"]]
    flicker = [sum(raw[name][i] ** 2 for name in names) for i in range(len(total))]
    if any(part > whole * (1 + 1e-6) for part, whole in zip(flicker, total)):
        raise NoiseError("the flicker terms add up to more than the total output noise")
    white = [whole - part for whole, part in zip(total, flicker)]
    return total, flicker, white


def white_noise_figure_db(raw, port_ohms):
    """Spot noise figure with every device's 1/f part taken out."""
    total, _, white = noise_parts(raw)
    only_white = {"inoise_spectrum": [density * math.sqrt(w / t) for density, w, t
                                      in zip(raw["inoise_spectrum"], white, total)]}
    return noise_figure_db(only_white, port_ohms)


def integrate(frequency, density_squared):
    return sum((frequency[i + 1] - frequency[i]) * (density_squared[i + 1] + density_squared[i]) / 2
               for i in range(len(frequency) - 1))


def source_density_squared(raw, port_ohms):
    """The port's output noise at 290 K, from the gain implied by the output and input densities."""
    return [4 * BOLTZMANN * T0 * port_ohms * (out / inp) ** 2
            for out, inp in zip(raw["onoise_spectrum"], raw["inoise_spectrum"])]


def share(raw, vectors, port_ohms):
    """Part of the total output noise over the band, port at 290 K included, due to these devices."""
    inside = band_indices(raw["frequency"])
    frequency = [raw["frequency"][i] for i in inside]
    source = source_density_squared(raw, port_ohms)
    total = [raw["onoise_spectrum"][i] ** 2 + source[i] for i in inside]
    devices = [sum(raw[name][i] ** 2 for name in vectors) for i in inside]
    return integrate(frequency, devices) / integrate(frequency, total)


def subcircuit(netlist, cell):
    """Device lines of one subcircuit, continuation lines joined."""
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"{netlist}: no .subckt {cell}")
    return [line.split() for line in match[1].split("\n") if line.strip() and line[0] not in "*."]


def find_devices(netlist, cell, gate, ends):
    """Instance names and widths of the nfets in the cell with this gate and these two other terminals.

    Drain and source are taken in either order, because an extraction names them by position.
    """
    found = []
    for words in subcircuit(netlist, cell):
        model = next((word for word in words[1:] if "=" not in word and word.lower().startswith("sky130_fd_pr__")), None)
        if model is None or model.lower() != NFET or words[0][0] not in "XxMm":
            continue
        d, g, s = (node.upper() for node in words[1:4])
        if g == gate.upper() and {d, s} == {node.upper() for node in ends}:
            widths = [word.split("=", 1)[1] for word in words if word.lower().startswith("w=")]
            try:
                width = float(widths[0])
            except (IndexError, ValueError):
                raise NoiseError(f"{netlist}: {words[0]} has no plain width") from None
            found.append((words[0], width))
    return found


def device_vectors(raw, instances, path):
    names = []
    for instance in instances:
        name = f"onoise.m.{path}.{instance}.m{NFET}".lower()
        if name not in raw:
            raise NoiseError(f"no noise vector {name} in the run")
        names.append(name)
    return names


def total_width(found, width, what):
    """Instance names, after checking that the devices found add up to the width drawn."""
    total = sum(w for _, w in found)
    if not found or abs(total - width) > 0.01 * width:
        raise NoiseError(f"found {len(found)} {what} of {total:g} um in all by their terminals, expected {width:g} um")
    return [name for name, _ in found]


def read_step(path):
    """The gain step in dB from a file with exactly one line 'step_db = N', as ngspice prints it."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    found = []
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == "step_db":
            try:
                found.append(float(words[1]))
            except ValueError:
                raise NoiseError(f"{path}: step_db is not a number") from None
        elif line.strip():
            raise NoiseError(f"{path}: unexpected line {line.strip()!r}")
    if len(found) != 1:
        raise NoiseError(f"{path}: expected one step_db line, found {len(found)}")
    if not 0 < found[0] < 40:
        raise NoiseError(f"{path}: a step of {found[0]:g} dB is not a gain step")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise figure and M1, M2 shares from the noise bench")
    parser.add_argument("--dir", required=True, help="the run folder holding noise_out.raw, noise_p.raw, noise_q.raw")
    parser.add_argument("--netlist", required=True, help="the cells' netlist of the run")
    parser.add_argument("--temp", type=float, required=True, help="circuit temperature in C (reported only)")
    parser.add_argument("--port-ohms", type=float, default=50.0)
    parser.add_argument("--core", default="xdut.xcore", help="the core's instance path in the deck")
    parser.add_argument("--m1-width", type=float, help="M1's total gate width in um")
    parser.add_argument("--m2-width", type=float, help="M2's total gate width in um")
    parser.add_argument("--flicker", action="store_true",
                        help="also the noise figure at 100 MHz with every device's 1/f part left out")
    parser.add_argument("--nf-only", action="store_true", help="only the noise figure of noise_out.raw")
    parser.add_argument("--label", action="append", default=[],
                        help="only the noise figure of noise_LABEL.raw, its names ending in _LABEL; may repeat")
    parser.add_argument("--minus-step", help="a file holding 'step_db = N': each labelled figure less the step too")
    args = parser.parse_args(argv)
    folder = Path(args.dir)

    try:
        # Noise figure of each labelled run
        for label in args.label:
            path = folder / f"noise_{label}.raw"
            print(f"noise: reading {path} at {args.temp:g} C", file=sys.stderr)
            raw = read_raw(path)
            inside = band_indices(raw["frequency"])
            figure = noise_figure_db(raw, args.port_ohms)
            worst = max(inside, key=lambda i: figure[i])
            print(f"nf_max_db_{label} = {figure[worst]:.4f}")
            print(f"nf_worst_mhz_{label} = {raw['frequency'][worst] / 1e6:.1f}")
            if args.minus_step:
                step = read_step(args.minus_step)
                print(f"noise: gain step {step:.3f} dB", file=sys.stderr)
                print(f"nf_minus_step_db_{label} = {figure[worst] - step:.4f}")
        if args.label:
            return 0

        # Noise figure over the band
        print(f"noise: reading {folder / 'noise_out.raw'} at {args.temp:g} C", file=sys.stderr)
        out = read_raw(folder / "noise_out.raw")
        inside = band_indices(out["frequency"])
        figure = noise_figure_db(out, args.port_ohms)
        worst = max(inside, key=lambda i: figure[i])
        print(f"nf_max_db = {figure[worst]:.4f}")
        print(f"nf_worst_mhz = {out['frequency'][worst] / 1e6:.1f}")
        print(f"nf_100m_db = {figure[inside[0]]:.4f}")
        if args.flicker:
            print(f"nf_100m_white_db = {white_noise_figure_db(out, args.port_ohms)[inside[0]]:.4f}")
        middle = min(inside, key=lambda i: abs(out["frequency"][i] - 500e6))
        print(f"nf_500m_db = {figure[middle]:.4f}")
        if args.nf_only:
            return 0
        if args.m1_width is None or args.m2_width is None:
            raise NoiseError("the shares need --m1-width and --m2-width")

        # Devices by their terminals
        m1 = total_width(find_devices(args.netlist, "jw_core", gate="G1", ends=("P", "IN")), args.m1_width,
                         "M1 devices (gate G1, between P and IN)")
        m2 = total_width(find_devices(args.netlist, "jw_core", gate="G2", ends=("X", "VSS")), args.m2_width,
                         "M2 fingers (gate G2, between X and VSS)")
        print(f"noise: M1 is {len(m1)} devices, M2 is {len(m2)} devices", file=sys.stderr)

        # Shares at P, Q and OUT
        at_p = read_raw(folder / "noise_p.raw")
        at_q = read_raw(folder / "noise_q.raw")
        m1_out = share(out, device_vectors(out, m1, args.core), args.port_ohms)
        m1_p = share(at_p, device_vectors(at_p, m1, args.core), args.port_ohms)
        m2_out = share(out, device_vectors(out, m2, args.core), args.port_ohms)
        m2_q = share(at_q, device_vectors(at_q, m2, args.core), args.port_ohms)
        if min(m1_out, m1_p, m2_out, m2_q) <= 0:
            raise NoiseError("a share is zero, so the device makes no noise in this run")
        print(f"m1_share_p = {m1_p:.4f}")
        print(f"m1_share_out = {m1_out:.4f}")
        print(f"m2_share_q = {m2_q:.4f}")
        print(f"m2_share_out = {m2_out:.4f}")
        print(f"m1_drop_db = {10 * math.log10(m1_p / m1_out):.4f}")
        print(f"m2_drop_db = {10 * math.log10(m2_q / m2_out):.4f}")
    except (NoiseError, OSError, KeyError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
