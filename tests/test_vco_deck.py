import importlib.util
import os
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco = load("vco")

CASES = [(0, 0.45, 10.0), (15, 1.25, 10.0), (8, 0.85, 10.0, -40), (8, 0.85, 10.0, 125)]


def control(text):
    return text.split(".control", 1)[1].splitlines()


def test_temperature_goes_before_its_own_case():
    lines = control(vco.deck("t", CASES, 1.8, "header.spice", "cells.spice"))
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    temps = [index for index, line in enumerate(lines) if line.startswith("option temp=")]
    assert len(runs) == 4
    assert [lines[index] for index in temps] == ["option temp=-40", "option temp=125"]
    assert runs[1] < temps[0] < runs[2] < temps[1] < runs[3]


def test_case_at_corner_temperature_after_a_heated_one_fails():
    cases = [CASES[2], CASES[0]]
    with pytest.raises(vco.BenchError):
        vco.deck("t", cases, 1.8, "header.spice", "cells.spice")


def test_tuning_and_startup_steps():
    kicked = vco.deck("t", CASES[:1], 1.8, "header.spice", "cells.spice")
    assert f"tran {vco.TMAX} {vco.TSTOP} 0 {vco.TMAX}" in kicked
    assert ".ic v(vp)=1.8" in kicked

    start = vco.deck("t", [vco.STARTUP_CASE], 1.8, "header.spice", "cells.spice", kick=False,
                     stop=vco.STARTUP_STOP, step=vco.STARTUP_TMAX)
    assert f"tran {vco.STARTUP_TMAX} {vco.STARTUP_STOP} 0 {vco.STARTUP_TMAX}" in start
    assert ".ic" not in start
    assert vco.STARTUP_TMAX < vco.TMAX


def test_only_the_written_vectors_are_saved():
    lines = control(vco.deck("t", CASES[:1], 1.8, "header.spice", "cells.spice"))
    assert "save v(out) i(Vvco)" in lines
    assert lines.index("save v(out) i(Vvco)") < next(i for i, line in enumerate(lines) if line.startswith("tran "))


# FAKE SIMULATOR
def fake_ngspice(folder, rows, cases):
    """An ngspice stand-in on PATH that writes `rows` data rows to each case file."""
    body = ["#!/bin/sh"]
    for index in range(cases):
        body.append(f"printf 'time v(out) i(vvco)\\n' > case{index}.dat")
        for row in range(rows):
            body.append(f"printf '{row}e-12 0.9 -1e-3\\n' >> case{index}.dat")
    script = folder / "ngspice"
    script.write_text("\n".join(body) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def fake_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(vco, "RUNS", {})
    return tmp_path


def test_run_deck_counts_points_of_every_case(fake_path):
    fake_ngspice(fake_path, rows=7, cases=2)
    tables = vco.run_deck("two", "* deck\n", CASES[:2], str(fake_path))
    assert [table["time"].size for table in tables] == [7, 7]
    assert vco.RUNS["two"][1] == 14
    assert vco.RUNS["two"][0] >= 0


def test_run_deck_fails_on_a_missing_case(fake_path):
    fake_ngspice(fake_path, rows=7, cases=1)
    with pytest.raises(ValueError):
        vco.run_deck("short", "* deck\n", CASES[:2], str(fake_path))


def test_only_the_kicked_deck_uses_klu():
    kicked = vco.deck("t", CASES[:1], 1.8, "header.spice", "cells.spice")
    start = vco.deck("t", [vco.STARTUP_CASE], 1.8, "header.spice", "cells.spice", kick=False,
                     stop=vco.STARTUP_STOP, step=vco.STARTUP_TMAX)
    assert ".options klu" in kicked.splitlines()
    assert "klu" not in start
