import csv
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/datasheet"

spec = importlib.util.spec_from_file_location("record_run", ROOT / "doc/record_run.py")
record_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_run)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASE / "signoff", folder)
    return folder


def record(run, output):
    return record_run.record(run, output, commit="0000000", title="the sample run of the datasheet tests", rows=CASE)


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# KNOWN ANSWER

def test_record_matches_the_committed_case(run, tmp_path):
    output = record(run, tmp_path / "record")
    expected = sorted(path.relative_to(CASE / "record") for path in (CASE / "record").rglob("*") if path.is_file())
    written = sorted(path.relative_to(output) for path in output.rglob("*") if path.is_file())
    assert written == expected
    for name in written:
        if name != Path("run.toml"):
            assert (output / name).read_bytes() == (CASE / "record" / name).read_bytes(), name


def test_reported_figures_by_corner(run, tmp_path):
    reported = rows(record(run, tmp_path / "record") / "waspclk/reported.csv")
    figures = {(row["bench"], row["corner"], row["figure"]): row["value"] for row in reported}
    assert figures[("model", "tt", "lock_us")] == "18.5"
    assert figures[("model", "ff", "lock_us_no_boost")] == "17.5"
    assert figures[("model", "ss", "lor_excursion_pct")] == "1.653"
    assert figures[("model", "ff", "locked_margin_ns")] == "-0.6924"
    assert figures[("loop", "tt", "power_mw")] == "5.7678"
    assert ("loop", "ss", "power_mw") not in figures
    assert figures[("loop", "ff", "logic_power_mw")] == "0.86244"


def test_extracted_cells_by_bench(run, tmp_path):
    benches = rows(record(run, tmp_path / "record") / "benches.csv")
    extracted = {(row["configuration"], row["bench"], row["folder"]): row["extracted"] for row in benches}
    assert extracted[("waspclk", "pump", "tt_sample_2")] == "pdvc_pump"
    assert extracted[("waspclk", "vco", "ss")] == ""
    assert extracted[("pdvc_pump", "pdvc_pump", "ff")] == "pdvc_pump"


def test_phase_noise_table_is_copied(run, tmp_path):
    (run / "waspclk/spec/model/tt/phase_noise.csv").write_text("# f_out_hz 1e9\n")
    output = record(run, tmp_path / "record")
    assert (output / "waspclk/phase_noise_tt.csv").read_text() == "# f_out_hz 1e9\n"
    assert not (output / "waspclk/phase_noise_ss.csv").exists()


def test_record_replaces_an_old_one(run, tmp_path):
    output = tmp_path / "record"
    (output / "waspclk").mkdir(parents=True)
    (output / "waspclk/stale.csv").write_text("old\n")
    record(run, output)
    assert not (output / "waspclk/stale.csv").exists()


# MISSING OR GARBLED INPUT

def damage_log(run, bench, corner, old, new):
    log = run / "waspclk/spec" / bench / corner / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("lor_excursion_pct = 1.857\n", ""),                                     # not printed
    ("lock_us_no_boost = 17.5", "lock_us_no_boost = nan"),                  # not finite
    ("locked_margin_ns = -0.6924", "locked_margin_ns = -0.69 ns"),          # garbled
    ("lock_us = 17.75\n", "lock_us = 17.75\nlock_us = 18\n"),               # printed twice
])
def test_bad_model_log_fails(run, tmp_path, old, new):
    damage_log(run, "model", "ff", old, new)
    with pytest.raises(record_run.RecordError):
        record(run, tmp_path / "record")
    assert not (tmp_path / "record").exists()


@pytest.mark.parametrize("missing", [
    "waspclk/spec/values.csv",
    "pdvc_pump/spec/values.csv",
    "waspclk/report.json",
    "waspclk/spec/loop/ss/command.log",
    "waspclk/spec/pump/tt_sample_3/cells.spice",
])
def test_missing_file_fails(run, tmp_path, missing):
    (run / missing).unlink()
    with pytest.raises(record_run.RecordError):
        record(run, tmp_path / "record")


def test_garbled_values_table_fails(run, tmp_path):
    (run / "waspclk/spec/values.csv").write_text("row;where;value\nvco_low;tt;606.6\n")
    with pytest.raises(record_run.RecordError):
        record(run, tmp_path / "record")


def test_run_outside_a_clone_needs_a_commit(run, tmp_path):
    with pytest.raises(record_run.RecordError):
        record_run.record(run, tmp_path / "record", rows=CASE)


def test_run_outside_a_clone_needs_its_rows(run, tmp_path):
    with pytest.raises(record_run.RecordError, match="the rows of the run"):
        record_run.record(run, tmp_path / "record", commit="0000000")


def test_run_inside_its_clone(tmp_path):
    clone = tmp_path / "clone"
    shutil.copytree(CASE / "signoff", clone / "build/signoff")
    (clone / "signoff").mkdir()
    for name in record_run.ROW_FILES:
        shutil.copyfile(CASE / name, clone / "signoff" / name)
    (clone / ".gitignore").write_text("build/\n")
    git = ["git", "-C", str(clone), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run([*git, "init", "-q"], check=True)
    subprocess.run([*git, "add", "-A"], check=True)
    subprocess.run([*git, "commit", "-q", "-m", "sample"], check=True)
    commit = subprocess.run([*git, "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()

    output = record_run.record(clone / "build/signoff", tmp_path / "record")
    assert (output / "run.toml").read_text().splitlines()[1:] == [
        f'commit = "{commit}"', f'title = "the clean-clone CI run of {commit}"']

    # A run made on local changes is not a run of the commit
    (clone / "signoff/waspclk.toml").write_text("changed\n")
    with pytest.raises(record_run.RecordError, match="changes to tracked files"):
        record_run.record(clone / "build/signoff", tmp_path / "record")
