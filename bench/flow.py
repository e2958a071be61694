import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from budget.logic_power import default_liberty  # noqa: E402

DESIGN = "waspclk_logic"
CORNERS = ("slow", "fast")
TIMEOUT_S = 3600


class FlowError(Exception):
    pass


# The views named in flow/config.mk
LIBERTY = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}


# REPORT PARSING

def parse_slack(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text or "", re.M)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unparsed worst slack {side}: {found[0]!r}") from None
        # OpenSTA prints a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"worst slack {side} {found[0]} is no constrained path")
        slack[side] = value
    return slack["max"], slack["min"]


def check_constrained(text):
    """Fail where check_setup found an endpoint that no constraint reaches."""
    found = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", text or "", re.M)
    if found:
        raise FlowError(f"{found.group(1)} unconstrained endpoints")


def worst_slack(reports):
    """Worst setup and hold slack over the corners' reports, given as {corner: text}."""
    if set(reports) != set(CORNERS):
        raise FlowError(f"reports of corners {sorted(reports)}, expected {list(CORNERS)}")
    for text in reports.values():
        check_constrained(text)
    slacks = {corner: parse_slack(text) for corner, text in reports.items()}
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    return setup, hold, slacks


def parse_route_violations(text):
    """Violations left after detailed routing, from the route step's log."""
    marker = "[INFO DRT-0198] Complete detail routing."
    if not text or marker not in text:
        raise FlowError("the route log has no end of detailed routing")
    routed = text.rsplit(marker, 1)[0]
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", routed, re.M)
    if not found:
        raise FlowError("the route log has no violation count")
    match = re.fullmatch(r"(\d+)\.?\s*", found[-1])
    if not match:
        raise FlowError(f"unparsed violation count {found[-1]!r}")
    return int(match.group(1))


def parse_cells(text):
    """Standard cells and their area in um2 from the timing session's design line."""
    found = re.findall(r"^design cells (\d+) area_um2 ([0-9.]+)\s*$", text or "", re.M)
    if len(found) != 1:
        raise FlowError(f"expected one design line, found {len(found)}")
    cells, area = int(found[0][0]), float(found[0][1])
    if cells == 0 or area <= 0.0:
        raise FlowError("the routed design has no cells")
    return cells, area


# TOOL RUNS

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log, env=None):
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def main():
    parser = argparse.ArgumentParser(description="control logic through the stock OpenROAD flow")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/work/flow/run")))
    parser.add_argument("--reuse", action="store_true", help="report on the routed result already in the folder")
    args = parser.parse_args()

    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if name not in os.environ:
            raise FlowError(f"{name} is not set")
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)
    work = os.path.join(folder, "orfs")
    results = os.path.join(work, "results", "sky130hd", DESIGN, "base")
    logs = os.path.join(work, "logs", "sky130hd", DESIGN, "base")
    cpu_before = children_cpu()

    # FLOW
    if not args.reuse:
        shutil.rmtree(work, ignore_errors=True)
        env = dict(os.environ, FLOW_WORK=work)
        run([os.path.join(ROOT, "flow", "orfs.sh")], folder, "orfs.log", env)

    # TIMING AT EACH CORNER
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad not found on PATH")
    reports = {}
    for corner in CORNERS:
        env = dict(os.environ, FLOW_RESULTS=results, FLOW_LIBERTY=default_liberty(LIBERTY[corner]),
                   FLOW_CORNER=corner,
                   LOGIC_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
                   FLOW_PATHS=os.path.join(folder, f"paths_{corner}.rpt"))
        reports[corner] = run([openroad, "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "timing.tcl")],
                              folder, f"timing_{corner}.log", env)
        errors = [line for line in reports[corner].splitlines() if re.match(r"\s*(\[ERROR|Error)", line)]
        if errors:
            raise FlowError(f"timing at {corner} reported errors: {errors[0]}")
    setup, hold, slacks = worst_slack(reports)
    cells, area = parse_cells(reports["slow"])
    violations = parse_route_violations(read(os.path.join(logs, "5_2_route.log")))

    for corner in CORNERS:
        print(f"* {corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"cpu_s = {children_cpu() - cpu_before:.1f}")
    print("points = 0")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
