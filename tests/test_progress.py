import io
import sys

from bench import progress


def test_follow_prints_the_lines_of_this_run(tmp_path):
    path = tmp_path / "progress.txt"
    path.write_text("stale line of an earlier run\n")
    script = ("import time, pathlib\n"
              f"path = pathlib.Path({str(path)!r})\n"
              "for step in range(3):\n"
              "    with open(path, 'a') as handle: handle.write(f'cycles: {step} of 3\\n')\n"
              "    time.sleep(0.05)\n")
    out = io.StringIO()
    assert progress.follow(path, [sys.executable, "-c", script], interval=0.02, out=out) == 0
    assert out.getvalue().splitlines() == [f"progress: cycles: {step} of 3" for step in range(3)]


def test_follow_returns_the_command_failure(tmp_path):
    out = io.StringIO()
    assert progress.follow(tmp_path / "none.txt", [sys.executable, "-c", "raise SystemExit(3)"],
                           interval=0.01, out=out) == 3
    assert out.getvalue() == ""
