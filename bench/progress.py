#!/usr/bin/env python3
"""Runs a command and prints the lines that a bench adds to its progress file while it runs."""

import argparse
import subprocess
import sys
import time
from pathlib import Path


def follow(path, command, interval=2.0, out=sys.stdout):
    """Exit code of the command. The file is removed first, so only this run's lines are printed."""
    path = Path(path)
    path.unlink(missing_ok=True)
    process = subprocess.Popen(command)
    printed = 0
    while True:
        finished = process.poll() is not None
        lines = path.read_text().splitlines() if path.exists() else []
        if len(lines) < printed:
            printed = 0
        for line in lines[printed:]:
            print(f"progress: {line}", file=out, flush=True)
        printed = len(lines)
        if finished:
            return process.returncode
        time.sleep(interval)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("progress", help="the bench's progress file")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    options = parser.parse_args()
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command given")
    sys.exit(follow(options.progress, command))


if __name__ == "__main__":
    main()
