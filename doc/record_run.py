import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIGURATIONS = ("waspclk", "pdvc_pump")
CORNERS = ("tt", "ss", "ff")

# The rows as the run knew them, so that a row added later is not read as missing from this run
ROW_FILES = ("waspclk.limits.toml", "pdvc_pump.limits.toml", "waspclk.toml")

# Figures the benches print that are not rows, by bench. Each must be printed once at every corner.
REPORTED = {
    "model": (
        "lock_us", "lock_us_no_boost",
        "lor_flag_periods", "lor_excursion_pct", "lor_drift_pct", "lor_band", "lor_nf_worst",
        "locked_pulse_ns", "locked_margin_ns", "locked_wide", "locked_miss",
        "pfd_wide_ns", "pfd_miss_ns", "pump_reset_ns",
        "vco_l_1mhz_dbc", "jitter_ps",
    ),
    "loop": (
        "settle_start_pct", "settle_boosted", "settle_longest_pulse_ns",
        "agree_settle_us", "model_settle_us", "model_settle_no_boost_us",
        "analog_power_mw", "logic_power_mw", "power_freq_mhz",
    ),
    "vco": ("kvco_f_min", "kvco_f_max", "i_ma", "duty_pct_min", "duty_pct_max"),
}

# Printed at typical alone: the ten cycles run at 1 GHz there.
REPORTED_AT_TT = {"loop": ("power_mw",)}

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
EXTRACTED_LINE = re.compile(r"^\* (\S+), extracted by .+$")


class RecordError(Exception):
    pass


# READING A RUN

def printed_figures(log):
    """Every `name = value` line of a command log, each name once."""
    if not log.is_file():
        raise RecordError(f"no {log}")
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        name, value = found.groups()
        if name in figures:
            raise RecordError(f"{log}: {name} is printed twice")
        figures[name] = value
    return figures


def checked_value(log, name, figures):
    if name not in figures:
        raise RecordError(f"{log}: {name} is not printed")
    try:
        number = float(figures[name])
    except ValueError:
        raise RecordError(f"{log}: {name} = {figures[name]} is not a number") from None
    if not math.isfinite(number):
        raise RecordError(f"{log}: {name} = {figures[name]} is not finite")
    return figures[name]


def reported_rows(spec):
    rows = []
    for bench, names in REPORTED.items():
        for corner in CORNERS:
            log = spec / bench / corner / "command.log"
            figures = printed_figures(log)
            wanted = names + (REPORTED_AT_TT.get(bench, ()) if corner == "tt" else ())
            rows += [(bench, corner, name, checked_value(log, name, figures)) for name in wanted]
    return rows


def extracted_cells(run, configuration):
    """Cells that each bench folder simulated from an extraction, from its cells.spice."""
    spec = run / configuration / "spec"
    rows = []
    folders = sorted(path for path in spec.glob("*/*") if path.is_dir())
    if not folders:
        raise RecordError(f"{spec} holds no bench folders")
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise RecordError(f"no {cells}")
        names = [found.group(1) for found in map(EXTRACTED_LINE.match, cells.read_text().splitlines()) if found]
        rows.append((configuration, folder.parent.name, folder.name, " ".join(names)))
    return rows


def values_table(path):
    if not path.is_file():
        raise RecordError(f"no {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise RecordError(f"{path}: not a values table of row, where, value, unit and netlist")
    return rows


def clone_of(run):
    return run.resolve().parent.parent


def commit_of(run):
    clone = clone_of(run)
    done = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short=7", "HEAD"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"{clone} is not a git clone, so give the run's commit")
    changed = subprocess.run(["git", "-C", str(clone), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    if changed.returncode != 0 or changed.stdout.strip():
        raise RecordError(f"{clone} has changes to tracked files, so its run is not of {done.stdout.strip()}")
    return done.stdout.strip()


# WRITING THE RECORD

def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def record(run, output, commit=None, title=None, rows=None):
    run, output = Path(run), Path(output)
    rows = Path(rows) if rows else clone_of(run) / "signoff"
    commit = commit or commit_of(run)
    title = title or f"the clean-clone CI run of {commit}"

    # Everything is read before anything is written, so a bad run leaves no partial record.
    spec = run / "waspclk" / "spec"
    files = {}
    for name in ROW_FILES:
        if not (rows / name).is_file():
            raise RecordError(f"no {rows / name}, the rows of the run")
        files[f"rows/{name}"] = rows / name
    for name in CONFIGURATIONS:
        values_table(run / name / "spec" / "values.csv")
        report = run / name / "report.json"
        if not report.is_file():
            raise RecordError(f"no {report}")
        files[f"{name}/values.csv"] = run / name / "spec" / "values.csv"
        files[f"{name}/report.json"] = report
    reported = reported_rows(spec)
    benches = [row for name in CONFIGURATIONS for row in extracted_cells(run, name)]
    for corner in CORNERS:
        noise = spec / "model" / corner / "phase_noise.csv"
        if noise.is_file():
            files[f"waspclk/phase_noise_{corner}.csv"] = noise

    if output.exists():
        shutil.rmtree(output)
    for name in (*CONFIGURATIONS, "rows"):
        (output / name).mkdir(parents=True)
    for target, source in files.items():
        shutil.copyfile(source, output / target)
    write_csv(output / "waspclk" / "reported.csv", ("bench", "corner", "figure", "value"), reported)
    write_csv(output / "benches.csv", ("configuration", "bench", "folder", "extracted"), benches)
    (output / "run.toml").write_text("".join(f"{key} = {json.dumps(value)}\n" for key, value in
                                          (("name", output.name), ("commit", commit), ("title", title))))
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="build/signoff folder of a finished run, with waspclk and pdvc_pump")
    parser.add_argument("output", help="record folder, doc/runs/NAME")
    parser.add_argument("--commit", help="the run's commit, when the run is not inside its clone")
    parser.add_argument("--title", help="how the docs name the run")
    parser.add_argument("--rows", help="signoff folder of the run's configuration, when the run is not inside "
                                       "its clone")
    options = parser.parse_args()
    try:
        folder = record(options.run, options.output, options.commit, options.title, options.rows)
    except RecordError as error:
        print(f"record-run: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"recorded {options.run} in {folder}")


if __name__ == "__main__":
    main()
