import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = [
    "model/params.sv", "model/filter.sv", "model/vco.sv", "model/divider.sv", "model/pfd_pump.sv",
    "model/clkmux.sv", "model/waspclk_model.sv", "rtl/mash111.sv", "rtl/waspclk_ctrl.sv",
    "tb/logic_bench.sv",
]
TABLES = {corner: f"tests/cases/model_{corner}.params" for corner in ("tt", "ss", "ff", "fold")}

# Lines the bench must print, with the number of times each appears. A short run leaves out
# the two C2 lines of the 1 ms lock.
EXPECTED = {
    "cold_start": 12,
    "slow_count": 1,
    "reference_loss": 2,
    "no_band": 2,
    "R4": 3,
    "R5": 1,
    "S5": 1,
    "S4": 2,
    "C3": 1,
    "C6": 2,
    "S2": 1,
    "C2": 4,
}


class BenchError(Exception):
    pass


def parse(text, short=False):
    failures = re.findall(r"^failures = (\d+)$", text, re.M)
    cases = re.findall(r"^cases = (\d+)$", text, re.M)
    if len(failures) != 1 or len(cases) != 1:
        raise BenchError("the bench printed no single failures and cases line")
    counts = {}
    for line in text.splitlines():
        word = line.split(" ", 1)[0]
        if word in EXPECTED:
            counts[word] = counts.get(word, 0) + 1
    for word, wanted in EXPECTED.items():
        if short and word == "C2":
            wanted -= 2
        if counts.get(word, 0) != wanted:
            raise BenchError(f"expected {wanted} '{word}' lines, found {counts.get(word, 0)}")
    return int(failures[0]), int(cases[0])


def children_cpu():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, command, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench on the model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/work/logic/run")))
    parser.add_argument("--short", action="store_true", help="leave out the two 1 ms lock cases")
    args = parser.parse_args()

    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    args.folder = os.path.abspath(args.folder)
    os.makedirs(args.folder, exist_ok=True)
    cpu_before = children_cpu()

    # LOGIC BENCH
    compiled = os.path.join(args.folder, "logic_bench.vvp")
    run(args.folder, ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", os.path.join(ROOT, "tb"),
                      "-s", "logic_bench", "-o", compiled] + [os.path.join(ROOT, path) for path in SOURCES],
        "compile.log")
    plusargs = [f"+params={os.path.join(ROOT, TABLES['tt'])}"]
    plusargs += [f"+table_{corner}={os.path.join(ROOT, path)}" for corner, path in TABLES.items()]
    if args.short:
        plusargs.append("+short")
    text = run(args.folder, ["vvp", "-n", compiled] + plusargs, "logic_bench.log")
    failures, cases = parse(text, args.short)
    for line in text.splitlines():
        if line.split(" ", 1)[0] in EXPECTED or line.startswith("FAIL"):
            print(f"* {line}")

    # RESET TEST
    reset = os.path.join(ROOT, "bench", "logic_reset.py")
    if not os.path.exists(reset):
        raise BenchError("bench/logic_reset.py is missing, so the reset test cannot run")
    output = run(args.folder, [sys.executable, reset], "logic_reset.log")
    found = re.findall(r"^reset_unknown = (\d+)$", output, re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed no reset_unknown line")

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown = {found[0]}")
    print(f"cpu_s = {children_cpu() - cpu_before:.1f}")
    print("points = 0")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
