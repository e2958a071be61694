#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb" / "reset_check.sv"
RTL = [ROOT / "rtl" / name for name in ("mash111.sv", "waspclk_ctrl.sv", "waspclk_regs.sv", "waspclk_logic.sv")]
TIMEOUT_S = 300


def parse_result(text):
    """Outputs left unknown after reset, from the testbench's printout.

    Exactly one ``reset_unknown`` line and one ``reset_checks`` line with at least one
    check must be present, or the run did not finish.
    """
    unknown = re.findall(r"^reset_unknown = (\d+)\s*$", text or "", re.MULTILINE)
    checks = re.findall(r"^reset_checks = (\d+)\s*$", text or "", re.MULTILINE)
    if len(unknown) != 1:
        raise ValueError(f"expected one reset_unknown line, found {len(unknown)}")
    if len(checks) != 1:
        raise ValueError(f"expected one reset_checks line, found {len(checks)}")
    if int(checks[0]) == 0:
        raise ValueError("the testbench made no check")
    return int(unknown[0])


def parse_false_lost(text):
    """Releases with pll_en high that raised ``ref_lost``, from the testbench's printout."""
    lost = re.findall(r"^reset_false_lost = (\d+)\s*$", text or "", re.MULTILINE)
    releases = re.findall(r"^reset_releases = (\d+)\s*$", text or "", re.MULTILINE)
    if len(lost) != 1:
        raise ValueError(f"expected one reset_false_lost line, found {len(lost)}")
    if len(releases) != 1 or int(releases[0]) == 0:
        raise ValueError("the testbench made no release with pll_en high")
    return int(lost[0])


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} not found on PATH")
    return path


def _run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"{Path(command[0]).name} exited with {result.returncode}:\n{output[-2000:]}")
    return output


def run_reset(folder, rtl=None):
    """Compile and run the reset testbench under Icarus and return its printout."""
    sources = [Path(path) for path in (rtl or RTL)] + [TESTBENCH]
    for path in sources:
        if not path.is_file():
            raise FileNotFoundError(f"source not found: {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    _run([_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_check",
          "-o", "reset_check.vvp"] + [str(path) for path in sources], folder)
    output = _run([_tool("vvp"), "-n", "reset_check.vvp"], folder)
    (folder / "reset_check.log").write_text(output)
    return output


def reset_unknown(folder, rtl=None):
    """Count of outputs left unknown after reset."""
    return parse_result(run_reset(folder, rtl))


def reset_false_lost(folder, rtl=None):
    """Count of releases with pll_en high that raised ref_lost."""
    return parse_false_lost(run_reset(folder, rtl))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of waspclk_ctrl and waspclk_logic.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or
                        str(ROOT / "build" / "work" / "logic_reset"))
    parser.add_argument("--rtl", nargs="+", default=None, help="RTL sources in place of rtl/")
    args = parser.parse_args(argv)

    try:
        output = run_reset(args.folder, args.rtl)
        unknown = parse_result(output)
        false_lost = parse_false_lost(output)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown = {unknown}")
    print(f"reset_false_lost = {false_lost}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
