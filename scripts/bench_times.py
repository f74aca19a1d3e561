#!/usr/bin/env python3
"""Wall and CPU time of the sign-off's bench runs"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

TIME_FILE = "run_time.txt"
FIELDS = ("wall_s", "cpu_s")


class TimeError(Exception):
    pass


# ---- marks ---------------------------------------------------------------------------------

def process_stat(pid):
    """Command name and the fields after it of /proc/PID/stat."""
    text = Path(f"/proc/{pid}/stat").read_text()
    return text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()


def ngspice_times(pid):
    """Wall and CPU seconds of the nearest ngspice process above pid, which runs its deck's shell lines."""
    tick = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        name, fields = process_stat(pid)
        if name == "ngspice":
            cpu = (int(fields[11]) + int(fields[12])) / tick
            uptime = float(Path("/proc/uptime").read_text().split()[0])
            return uptime - int(fields[19]) / tick, cpu
        pid = int(fields[1])
    raise TimeError("no ngspice process above this one: mark runs from a deck's shell line")


def write_times(folder, wall, cpu):
    (Path(folder) / TIME_FILE).write_text(f"wall_s = {wall:.2f}\ncpu_s = {cpu:.2f}\n")


def mark():
    """Record the deck's ngspice run in the run folder, which is its working folder."""
    wall, cpu = ngspice_times(os.getppid())
    write_times(Path.cwd(), wall, cpu)
    print(f"bench_times: ngspice {wall:.1f} s wall, {cpu:.1f} s CPU")


def run(command):
    """Run a command bench and record its wall time and its CPU time, children included."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TimeError("SIGNOFF_DIR is unset: run is for a command bench of signoff")
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.run(command).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    write_times(folder, wall, cpu)
    print(f"bench_times: {' '.join(command)}: {wall:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr)
    return status


# ---- table -----------------------------------------------------------------------------------

def read_times(path):
    """wall_s and cpu_s of one run's time file."""
    path = Path(path)
    if not path.is_file():
        raise TimeError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([0-9.]+)\s*", line)
        if not match or match[1] not in FIELDS or match[1] in values:
            raise TimeError(f"{path}:{number}: not a line of {' or '.join(FIELDS)}: {line.strip()[:60]}")
        values[match[1]] = float(match[2])
    if set(values) != set(FIELDS):
        raise TimeError(f"{path}: lacks {', '.join(sorted(set(FIELDS) - set(values)))}")
    return values


def run_folders(spec):
    """Every run folder under a spec folder (BENCH/RUN), by bench, with a deck's run.sp or a command's log."""
    found = {}
    for marker in ("run.sp", "command.log"):
        for path in sorted(Path(spec).glob(f"*/*/{marker}")):
            found.setdefault(path.parent.parent.name, []).append(path.parent)
    return found


def bench_rows(spec):
    """(bench, runs, longest wall, summed wall, summed CPU) for each bench of a spec folder."""
    rows = []
    for bench, folders in sorted(run_folders(spec).items()):
        times = [read_times(folder / TIME_FILE) for folder in folders]
        rows.append((bench, len(times), max(t["wall_s"] for t in times), sum(t["wall_s"] for t in times),
                     sum(t["cpu_s"] for t in times)))
    return rows


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(outputs):
    """Markdown rows of every bench and fault rerun under each signoff output folder."""
    lines = ["| configuration | bench or fault | runs | longest run (min) | wall, summed (min) | CPU (min) |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for output in outputs:
        output = Path(output)
        spec = output / "spec"
        if not spec.is_dir():
            raise TimeError(f"{spec}: no such folder: the configuration's spec check did not run")
        rows = bench_rows(spec)
        if not rows:
            raise TimeError(f"{spec}: no run folder")
        for fault in sorted((output / "faults").glob("*/run/spec")):
            for bench, *figures in bench_rows(fault):
                rows.append((f"fault {fault.parent.parent.name} ({bench})", *figures))
        for name, runs, longest, wall, cpu in rows:
            lines.append(f"| {output.name} | {name} | {runs} | {minutes(longest)} | {minutes(wall)} | {minutes(cpu)} |")
            total += cpu
    lines.append(f"| all | | | | | {minutes(total)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall and CPU time of the sign-off's bench runs")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("mark", help="from a deck's shell line: record its ngspice run")
    runner = commands.add_parser("run", help="run a command bench and record its time")
    runner.add_argument("command", nargs=argparse.REMAINDER)
    lister = commands.add_parser("table", help="the table of every run under signoff's output folders")
    lister.add_argument("outputs", nargs="+", help="signoff output folders, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        if args.action == "mark":
            mark()
        elif args.action == "run":
            command = args.command[1:] if args.command[:1] == ["--"] else args.command
            if not command:
                raise TimeError("run needs a command")
            return run(command)
        else:
            print(table(args.outputs))
    except (TimeError, OSError, ValueError) as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
