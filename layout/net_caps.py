"""Wiring capacitance of nets in an extracted netlist, with their largest partners."""

import argparse
from collections import defaultdict


def read_caps(path):
    """Capacitors of the netlist as {(net, net): fF}."""
    caps = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "Cc":
                first, second = sorted((words[1], words[2]))
                caps[first, second] += float(words[3]) * 1e15
    return caps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--partners", type=int, default=3)
    args = parser.parse_args()

    caps = read_caps(args.netlist)
    print(f"net_caps: {args.netlist}")
    print("| net | total (fF) | largest parts (fF) |")
    print("|---|---|---|")
    for net in args.nets:
        parts = {(b if a.lower() == net.lower() else a): value for (a, b), value in caps.items()
                 if net.lower() in (a.lower(), b.lower())}
        largest = sorted(parts.items(), key=lambda item: -item[1])[:args.partners]
        listed = ", ".join(f"{other} {value:.1f}" for other, value in largest)
        print(f"| {net} | {sum(parts.values()):.1f} | {listed} |")


if __name__ == "__main__":
    main()
