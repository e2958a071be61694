import pytest

from budget import cpu_report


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
