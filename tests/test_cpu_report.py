import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from budget import cpu_report

SCRIPT = Path(__file__).resolve().parents[1] / "budget" / "cpu_report.py"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def deck_log(elapsed, points):
    return (f"No. of Data Rows : 10\nTotal elapsed time (seconds) = {elapsed} \n"
            f"Transient timepoints = {points}\nAccepted timepoints = {points}\nRejected timepoints = 0\n")


def test_sums_decks_and_commands(tmp_path):
    write(tmp_path / "pump/tt/run.log", deck_log(12.5, 1000))
    write(tmp_path / "pump/ss/run.log", deck_log(30.0, 3000))
    write(tmp_path / "loop/tt/command.log", "locked = 1\ncpu_s = 600.0\npoints = 40000\n")
    benches = cpu_report.bench_costs(tmp_path)
    assert benches["pump"]["seconds"] == pytest.approx(42.5)
    assert benches["pump"]["points"] == 4000
    assert benches["pump"]["runs"] == 2
    assert benches["loop"]["seconds"] == pytest.approx(600.0)
    text, total = cpu_report.report(benches)
    assert total == pytest.approx(642.5)
    assert "10.7 core-minutes" in text


def test_last_rusage_counts(tmp_path):
    write(tmp_path / "mux/tt/run.log", deck_log(1.0, 10) + deck_log(9.0, 90))
    assert cpu_report.bench_costs(tmp_path)["mux"]["seconds"] == pytest.approx(9.0)


def test_missing_cpu_line_fails(tmp_path):
    write(tmp_path / "model/tt/command.log", "lock_us = 20\npoints = 10\n")
    with pytest.raises(cpu_report.ReportError, match="cpu_s"):
        cpu_report.bench_costs(tmp_path)


def test_deck_without_rusage_fails(tmp_path):
    write(tmp_path / "mmd/tt/run.log", "ratio_errors = 0\n")
    with pytest.raises(cpu_report.ReportError, match="rusage"):
        cpu_report.bench_costs(tmp_path)


def test_garbled_number_fails(tmp_path):
    write(tmp_path / "logic/tt/command.log", "cpu_s = 1.2.3\npoints = 0\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.bench_costs(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.bench_costs(tmp_path / "absent")


def test_deck_points_line_counts_every_transient(tmp_path):
    write(tmp_path / "mmd/tt/run.log", deck_log(50.0, 17741) + deck_log(95.0, 4778) + "points = 22519\n")
    cost = cpu_report.bench_costs(tmp_path)["mmd"]
    assert cost["points"] == 22519
    assert cost["seconds"] == pytest.approx(95.0)


# FAULT RERUNS
def lvs_report(seconds):
    return json.dumps({"verdict": "FAIL", "checks": {"lvs": {"status": "fail", "seconds": seconds, "items": []}}})


def fault_tree(folder):
    write(folder / "logic_farther_band/run/spec/logic/tt/command.log", "failures = 7\ncpu_s = 30.5\npoints = 0\n")
    for corner, elapsed in (("tt", 20.0), ("ss", 40.0), ("ff", 15.0)):
        write(folder / f"vco_band_leg/run/spec/vco/{corner}/command.log",
              f"overlap_pct = -250\ncpu_s = {elapsed}\npoints = 1000\n")
    write(folder / "layout_boost_short/run/report.json", lvs_report(8.5))
    write(folder / "layout_boost_short/patch.log", "patching file layout/pdvc_pump.tcl\n")


def test_faults_summed_per_fault(tmp_path):
    fault_tree(tmp_path)
    faults = cpu_report.fault_costs(tmp_path)
    assert list(faults) == ["layout_boost_short", "logic_farther_band", "vco_band_leg"]
    assert faults["vco_band_leg"]["seconds"] == pytest.approx(75.0)
    assert faults["vco_band_leg"]["runs"] == 3
    assert faults["vco_band_leg"]["points"] == 3000
    assert faults["vco_band_leg"]["benches"] == ["vco"]
    assert faults["logic_farther_band"]["seconds"] == pytest.approx(30.5)
    assert faults["layout_boost_short"]["seconds"] == pytest.approx(8.5)
    assert faults["layout_boost_short"]["kinds"] == {"wall"}


def test_fault_lines_and_total_with_benches(tmp_path):
    write(tmp_path / "spec/mux/tt/run.log", deck_log(60.0, 500))
    fault_tree(tmp_path / "faults")
    text, bench_seconds = cpu_report.report(cpu_report.bench_costs(tmp_path / "spec"))
    more, fault_seconds = cpu_report.fault_report(cpu_report.fault_costs(tmp_path / "faults"), bench_seconds)
    assert fault_seconds == pytest.approx(114.0)
    assert "bench CPU total: 1.0 core-minutes" in text
    assert "fault CPU total: 1.9 core-minutes" in more
    assert "bench and fault CPU total: 2.9 core-minutes" in more
    assert re.search(r"^vco_band_leg\s+vco\s+3\s+75\.0\s+3000\s+cpu$", more, re.M)


def test_command_line_keeps_bench_lines(tmp_path):
    write(tmp_path / "spec/mux/tt/run.log", deck_log(60.0, 500))
    fault_tree(tmp_path / "faults")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "spec"), "--faults", str(tmp_path / "faults")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "bench CPU total: 1.0 core-minutes" in result.stdout
    assert "bench and fault CPU total: 2.9 core-minutes" in result.stdout


def test_missing_faults_folder_fails_on_the_command_line(tmp_path):
    write(tmp_path / "spec/mux/tt/run.log", deck_log(60.0, 500))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "spec"), "--faults", str(tmp_path / "faults")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such folder" in result.stderr


def test_fault_without_run_fails(tmp_path):
    fault_tree(tmp_path)
    write(tmp_path / "pump_mirror_unit/patch.log", "patching file xschem/pdvc_pump.sch\n")
    with pytest.raises(cpu_report.ReportError, match="pump_mirror_unit"):
        cpu_report.fault_costs(tmp_path)


def test_fault_bench_without_cpu_line_fails(tmp_path):
    fault_tree(tmp_path)
    write(tmp_path / "vco_band_leg/run/spec/vco/ss/command.log", "overlap_pct = -250\npoints = 1000\n")
    with pytest.raises(cpu_report.ReportError, match="cpu_s"):
        cpu_report.fault_costs(tmp_path)


def test_fault_deck_without_rusage_fails(tmp_path):
    fault_tree(tmp_path)
    write(tmp_path / "pump_mirror_unit/run/spec/pump/tt/run.log", "mismatch_pct = 14\n")
    with pytest.raises(cpu_report.ReportError, match="rusage"):
        cpu_report.fault_costs(tmp_path)


@pytest.mark.parametrize("text", ["{", json.dumps({"checks": {"lvs": {"status": "fail"}}}),
                                  json.dumps({"checks": {"lvs": {"seconds": "8.5 s"}}}), json.dumps({"checks": {}})])
def test_garbled_check_report_fails(tmp_path, text):
    write(tmp_path / "layout_boost_short/run/report.json", text)
    with pytest.raises(cpu_report.ReportError, match="report.json"):
        cpu_report.fault_costs(tmp_path)


def test_empty_faults_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError, match="no fault folders"):
        cpu_report.fault_costs(tmp_path)
