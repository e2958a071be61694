#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/waspclk.toml"
LIMITS = "signoff/waspclk.limits.toml"
BENCHES = ("vco", "mmd", "mux", "pump")
RECORD = "doc/crossings.txt"
FOLDER = "build/crossings"

# CROSSINGS
# Temperature and supply are crossed against the process, then the passives against the transistors.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_low_rc", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_high_rc", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]


class CrossingError(Exception):
    pass


# TOML OUT
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if isinstance(value, float) and not math.isfinite(value):
            raise CrossingError(f"non-finite value {value}")
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def toml_text(top, tables, arrays):
    lines = [f"{key} = {toml_value(value)}" for key, value in top.items()]
    for name, table in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    for name, entries in arrays.items():
        for entry in entries:
            lines += ["", f"[[{name}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


# CONFIGURATION
def bench_of(figure):
    return figure.split(".", 1)[0]


def crossing_config(config, limits, benches=BENCHES, crossings=CROSSINGS):
    """A configuration of the same cells and benches at the crossings, with their rows."""
    missing = [name for name in benches if name not in {bench["name"] for bench in config.get("bench", [])}]
    if missing:
        raise CrossingError(f"benches not in the configuration: {', '.join(missing)}")

    rows = []
    for row in limits.get("spec", []) + config.get("spec", []):
        if bench_of(row["figure"]) not in benches or "samples" in row or row.get("stretch"):
            continue
        # A crossing sets its own temperature and supply, so a row set at one is the plain row again.
        if "at" in row:
            continue
        rows.append({key: row[key] for key in ("name", "figure", "min", "max", "unit", "about") if key in row})
    if not rows:
        raise CrossingError("no rows for the chosen benches")

    top = {"kind": limits["kind"], "kit": limits["kit"]}
    tables = {key: config[key] for key in ("models", "library", "spice") if key in config}
    arrays = {
        "corner": [dict(corner) for corner in crossings],
        "cell": config.get("cell", []),
        "bench": [bench for bench in config["bench"] if bench["name"] in benches],
        "spec": rows,
    }
    return toml_text(top, tables, arrays), rows


# RESULTS
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_summary(text, benches, corners):
    """Figures and failures of each run from the lines signoff sim prints, one a run.

    A run line reads "BENCH CORNER: name=value, name=value, ..." where a value seen
    more than once in the run is a range (a..b) and is left out. A line without
    figures gives the run's failure. Returns (figures, failures), both keyed by
    (bench, corner).
    """
    figures, failures = {}, {}
    for line in text.splitlines():
        found = re.match(r"^(\w+) (\w+): (.*)$", line)
        if not found or found.group(1) not in benches or found.group(2) not in corners:
            continue
        key = (found.group(1), found.group(2))
        if key in figures or key in failures:
            raise CrossingError(f"two lines for {key[0]} at {key[1]}")
        pairs = [item.split("=", 1) for item in found.group(3).split(", ")]
        if not all(len(pair) == 2 and re.match(r"^\w+$", pair[0]) for pair in pairs):
            failures[key] = found.group(3).strip()
            continue
        figures[key] = {name: float(value) for name, value in pairs if NUMBER.match(value)}
    return figures, failures


LOG_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_run_logs(folder, benches, corners):
    """Figures that a bench printed as "name = value" lines in its run's log.

    The run line of signoff sim names only the first figures of a run, so the rest are read
    from build/crossings/run/spec/BENCH/CORNER/command.log (a command bench) or run.log (a
    deck). A name printed twice with different values is left out, as in the run line.
    """
    figures = {}
    for bench in benches:
        for corner in corners:
            logs = [Path(folder) / "spec" / bench / corner / name for name in ("command.log", "run.log")]
            seen, clashing = {}, set()
            for log in logs:
                if not log.is_file():
                    continue
                for line in log.read_text(errors="replace").splitlines():
                    found = LOG_FIGURE.match(line)
                    if not found or not NUMBER.match(found.group(2)):
                        continue
                    name, value = found.group(1), float(found.group(2))
                    if name in seen and seen[name] != value:
                        clashing.add(name)
                    seen[name] = value
            if seen:
                figures[(bench, corner)] = {name: value for name, value in seen.items() if name not in clashing}
    return figures


def merge_figures(summary, logs):
    """The run line's figures, with those it left out taken from the logs of runs that gave one."""
    merged = {}
    for key, figures in summary.items():
        merged[key] = {**logs.get(key, {}), **figures}
    return merged


def verdict(row, value):
    if value is None:
        return "no value"
    if not math.isfinite(value):
        return "missed (not finite)"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def netlists_text(config):
    """What the runs simulate: the schematics, and the extracted netlist of each drawn cell."""
    cells = config.get("cell", [])
    drawn = [cell["name"] for cell in cells if "extracted" in cell]
    text = "the schematic"
    if drawn:
        text += ", with the extracted netlist of " + ", ".join(drawn)
    if any(cell.get("parasitics") for cell in cells):
        text += ", and the kit's standard cells extracted from their layout"
    return text


def record(rows, figures, failures, crossings=CROSSINGS, netlists="the schematic"):
    lines = [
        f"Generated by bench/crossings.py (make crossings) from signoff sim runs on {netlists}. Do not edit.",
        "",
        "CROSSINGS",
    ]
    for corner in crossings:
        lines.append(f"{corner['name']:<12} {corner['process']} transistors, {corner['vdd']} V, {corner['temp']} C, "
                     f"{corner['res']} resistors, {corner['cap']} capacitors")
    lines += ["", "ROWS", f"{'row':<20} {'crossing':<12} {'value':>10} {'unit':<5} {'limit':<14} verdict"]
    missed = 0
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        for corner in crossings:
            value = figures.get((bench, corner["name"]), {}).get(name)
            result = verdict(row, value)
            missed += result != "met"
            shown = "" if value is None else f"{value:.4g}"
            lines.append(f"{row['name']:<20} {corner['name']:<12} {shown:>10} {row.get('unit', ''):<5} "
                         f"{limit_text(row):<14} {result}")
    lines += ["", "RUNS WITHOUT FIGURES"]
    silent = 0
    for bench in sorted({bench_of(row["figure"]) for row in rows}):
        for corner in crossings:
            key = (bench, corner["name"])
            if key in figures:
                continue
            silent += 1
            lines.append(f"{bench} at {corner['name']}: {failures.get(key, 'no line in the signoff sim output')}")
    if silent == 0:
        lines.append("none")
    lines += ["", f"Row readings not met: {missed} of {len(rows) * len(crossings)}. Runs without figures: {silent}."]
    return "\n".join(lines) + "\n", silent


# MAIN
def main():
    parser = argparse.ArgumentParser(description="run the block benches once at the crossings and record them")
    parser.add_argument("--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--record-only", action="store_true", help="write the record from the last run's log")
    options = parser.parse_args()
    benches = tuple(name for name in options.benches.split(",") if name)

    try:
        with open(CONFIG, "rb") as handle:
            config = tomllib.load(handle)
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
        text, rows = crossing_config(config, limits, benches)
    except (OSError, tomllib.TOMLDecodeError, KeyError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)

    folder = Path(FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    generated = folder / "crossings.toml"
    generated.write_text(text)
    out = folder / "run"
    command = ["signoff", "sim", str(generated), *benches, "--corner", ",".join(c["name"] for c in CROSSINGS),
               "--samples", "0", "-j", str(options.jobs), "--out", str(out)]
    if not options.record_only:
        print(" ".join(command))
        with open(folder / "sim.log", "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        print(f"signoff sim exited with {status}, log in {folder / 'sim.log'}")

    try:
        summary = (folder / "sim.log").read_text(errors="replace")
        names = [corner["name"] for corner in CROSSINGS]
        figures, failures = read_summary(summary, benches, names)
        figures = merge_figures(figures, read_run_logs(out, benches, names))
        text, silent = record(rows, figures, failures, netlists=netlists_text(config))
    except (OSError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
    Path(RECORD).write_text(text)
    print(text, end="")
    if silent:
        print(f"crossings: {silent} runs gave no figures (recorded in {RECORD})", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
