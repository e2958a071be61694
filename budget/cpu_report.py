#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# A command bench prints its own CPU seconds and time points. A deck ends with ngspice's
# "rusage all", whose elapsed time stands in for CPU because every run keeps to one thread.
# A deck with several transients prints its own "points =" total, since rusage counts only
# the last one.
COMMAND_CPU = re.compile(r"^\s*cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
COMMAND_POINTS = re.compile(r"^\s*points\s*=\s*([-+0-9.eE]+)\s*$", re.M)
DECK_ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*([-+0-9.eE]+)", re.M)
DECK_POINTS = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.M)


class ReportError(Exception):
    pass


def last_number(pattern, text, what, path):
    found = pattern.findall(text)
    if not found:
        raise ReportError(f"{path}: no {what}")
    try:
        return float(found[-1])
    except ValueError:
        raise ReportError(f"{path}: unparsed {what} {found[-1]!r}") from None


def run_cost(folder):
    """CPU seconds and time points of one bench run folder."""
    command = folder / "command.log"
    deck = folder / "run.log"
    if command.is_file():
        text = command.read_text(errors="replace")
        return (last_number(COMMAND_CPU, text, "cpu_s line", command),
                last_number(COMMAND_POINTS, text, "points line", command), "cpu")
    if deck.is_file():
        text = deck.read_text(errors="replace")
        points = COMMAND_POINTS if COMMAND_POINTS.search(text) else DECK_POINTS
        return (last_number(DECK_ELAPSED, text, "rusage elapsed time", deck),
                last_number(points, text, "rusage time points", deck), "elapsed")
    raise ReportError(f"{folder}: no command.log or run.log")


def bench_costs(spec_folder):
    """Every run under spec/BENCH/..., summed per bench."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise ReportError(f"{spec_folder}: no such folder")
    benches = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted({log.parent for pattern in ("command.log", "run.log") for log in bench.rglob(pattern)})
        if not runs:
            raise ReportError(f"{bench}: no run folder")
        seconds = points = 0.0
        kinds = set()
        for run in runs:
            cpu, count, kind = run_cost(run)
            seconds += cpu
            points += count
            kinds.add(kind)
        benches[bench.name] = {"runs": len(runs), "seconds": seconds, "points": points, "kinds": kinds}
    if not benches:
        raise ReportError(f"{spec_folder}: no bench folders")
    return benches


def report(benches):
    lines = [f"{'bench':<10} {'runs':>5} {'seconds':>9} {'time points':>12}  measured as"]
    for name, cost in benches.items():
        lines.append(f"{name:<10} {cost['runs']:>5} {cost['seconds']:>9.1f} {cost['points']:>12.0f}  "
                     f"{', '.join(sorted(cost['kinds']))}")
    seconds = sum(cost["seconds"] for cost in benches.values())
    points = sum(cost["points"] for cost in benches.values())
    lines.append(f"{'total':<10} {sum(c['runs'] for c in benches.values()):>5} {seconds:>9.1f} {points:>12.0f}")
    lines.append(f"bench CPU total: {seconds / 60:.1f} core-minutes")
    return "\n".join(lines), seconds


def main():
    parser = argparse.ArgumentParser(description="CPU seconds and time points of every bench run of a signoff run")
    parser.add_argument("spec_folder", help="build/signoff/NAME/spec")
    options = parser.parse_args()
    try:
        text, _ = report(bench_costs(options.spec_folder))
    except ReportError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        sys.exit(1)
    print(text)


if __name__ == "__main__":
    main()
