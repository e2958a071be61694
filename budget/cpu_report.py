#!/usr/bin/env python3
import argparse
import json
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


# FAULTS
# signoff reruns each fault's check in a copy, with its own output under faults/NAME/run. A fault
# on a spec row leaves bench runs there, read as above. Any other check (LVS, say) leaves only its
# report, whose seconds are wall time: it stands in for CPU because those tools run on one thread.
def check_seconds(report_file):
    try:
        checks = json.loads(report_file.read_text())["checks"]
        seconds = [float(check["seconds"]) for check in checks.values()]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"{report_file}: no check seconds ({error})") from None
    if not seconds:
        raise ReportError(f"{report_file}: no check was run")
    return sum(seconds)


def fault_costs(faults_folder):
    """Every fault's rerun under faults/NAME/run, summed per fault."""
    faults_folder = Path(faults_folder)
    if not faults_folder.is_dir():
        raise ReportError(f"{faults_folder}: no such folder")
    faults = {}
    for fault in sorted(path for path in faults_folder.iterdir() if path.is_dir()):
        run = fault / "run"
        if (run / "spec").is_dir():
            benches = bench_costs(run / "spec")
            faults[fault.name] = {
                "benches": list(benches),
                "runs": sum(cost["runs"] for cost in benches.values()),
                "seconds": sum(cost["seconds"] for cost in benches.values()),
                "points": sum(cost["points"] for cost in benches.values()),
                "kinds": set().union(*(cost["kinds"] for cost in benches.values())),
            }
        elif (run / "report.json").is_file():
            faults[fault.name] = {"benches": [], "runs": 1, "seconds": check_seconds(run / "report.json"),
                                  "points": 0.0, "kinds": {"wall"}}
        else:
            raise ReportError(f"{fault}: no spec runs and no report.json under run")
    if not faults:
        raise ReportError(f"{faults_folder}: no fault folders")
    return faults


def fault_report(faults, bench_seconds):
    width = max(len("fault"), *(len(name) for name in faults))
    lines = [f"{'fault':<{width}} {'bench':<10} {'runs':>5} {'seconds':>9} {'time points':>12}  measured as"]
    for name, cost in faults.items():
        benches = ", ".join(cost["benches"]) or "-"
        lines.append(f"{name:<{width}} {benches:<10} {cost['runs']:>5} {cost['seconds']:>9.1f} "
                     f"{cost['points']:>12.0f}  {', '.join(sorted(cost['kinds']))}")
    seconds = sum(cost["seconds"] for cost in faults.values())
    points = sum(cost["points"] for cost in faults.values())
    lines.append(f"{'total':<{width}} {'':<10} {sum(c['runs'] for c in faults.values()):>5} {seconds:>9.1f} "
                 f"{points:>12.0f}")
    lines.append(f"fault CPU total: {seconds / 60:.1f} core-minutes")
    lines.append(f"bench and fault CPU total: {(bench_seconds + seconds) / 60:.1f} core-minutes")
    return "\n".join(lines), seconds


def main():
    parser = argparse.ArgumentParser(description="CPU seconds and time points of every bench run of a signoff run")
    parser.add_argument("spec_folder", help="build/signoff/NAME/spec")
    parser.add_argument("--faults", help="build/signoff/NAME/faults, whose reruns are added to the benches")
    options = parser.parse_args()
    try:
        text, seconds = report(bench_costs(options.spec_folder))
        if options.faults:
            more, _ = fault_report(fault_costs(options.faults), seconds)
            text += "\n" + more
    except ReportError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        sys.exit(1)
    print(text)


if __name__ == "__main__":
    main()
