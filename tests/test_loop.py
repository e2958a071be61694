import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "bench", "loop.py"))
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


# LOCK VALUE

def test_lock_voltage_quadratic():
    points = [(v, 1e9 * (1 + 0.2 * (v - 0.9) - 0.05 * (v - 0.9) ** 2)) for v in (0.84, 0.9, 0.96)]
    assert loop.lock_voltage(points, 1e9) == pytest.approx(0.9, abs=1e-6)
    assert loop.lock_voltage(points, 1.004e9) == pytest.approx(0.92010, abs=1e-4)
    assert loop.lock_voltage(points, 0.996e9) == pytest.approx(0.88010, abs=1e-4)


def test_lock_voltage_out_of_reach():
    points = [(0.84, 0.98e9), (0.9, 0.99e9), (0.96, 1.0e9)]
    with pytest.raises(loop.LoopError):
        loop.lock_voltage(points, 1.2e9)


# PFD PAIRING

def test_pairs_up_from_last_periods():
    assert loop.pairs_up(11, 2 * 25e-9 * 1.01)
    assert not loop.pairs_up(11, 2 * 25e-9 * 0.99)


def test_pairs_up_from_bypass_band():
    assert loop.pairs_up(11, 2 * 25e-9 * 1.001)
    assert not loop.pairs_up(7, 2 * 25e-9 * 0.999)
    with pytest.raises(loop.LoopError):
        loop.pairs_up(8, 2 * 25e-9)


# PULSES

def test_pulses_widths_and_unfinished():
    time = np.arange(0, 100e-9, 10e-12)
    value = np.where(((time > 10e-9) & (time < 13e-9)) | ((time > 40e-9) & (time < 52e-9)) | (time > 90e-9),
                     1.8, 0.0)
    widths, starts = loop.pulses({"time": time, "up": value}, "up", 0.9)
    assert np.allclose(widths, [3e-9, 12e-9, 100e-9 - 10e-12 - 90e-9], atol=20e-12)
    assert np.allclose(starts, [10e-9, 40e-9, 90e-9], atol=20e-12)


# SETTLING CORE

def test_settling_core_replaces_clock_blocks():
    curve = [(0.45, 0.9e9), (0.65, 0.95e9), (0.8, 0.98e9), (0.85, 0.99e9), (0.9, 1.0e9), (1.05, 1.03e9),
             (1.25, 1.07e9)]
    text = loop.settling_core(curve)
    assert ".subckt waspclk_settling_core" in text
    for name in ("xvco ", "xoutbuf ", "xmmd ", "cw_vp ", "cw_vn "):
        assert name not in text
    assert "settling_clock v1=0.4500 f1=0.900000" in text
    assert "v7=1.2500 f7=1.070000" in text
    assert "xpump " in text and "xpfd " in text and "xlpf " in text and "xbias " in text


def test_settling_core_refuses_changed_core(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/waspclk_core.spice").write_text(".subckt waspclk_core a b\nxvco a b vco\n.ends\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.LoopError):
        loop.settling_core([(0.45, 0.9e9)])


# LOGIC WRAPPER

def test_logic_width(tmp_path):
    wrapper = tmp_path / "wrapper.sv"
    wrapper.write_text("module w (input logic [31:0] in, output logic [19:0] out);\nendmodule\n")
    assert loop.logic_width(wrapper) == 20
    wrapper.write_text("module w (input logic [31:0] in, output logic [18:0] out);\nendmodule\n")
    assert loop.logic_width(wrapper) == 19
    wrapper.write_text("module w (input logic [31:0] in);\nendmodule\n")
    with pytest.raises(loop.LoopError):
        loop.logic_width(wrapper)
