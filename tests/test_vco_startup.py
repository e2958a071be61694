import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco = load("vco")

PERIOD = 1.25e-9
STEP = 5e-12


def ring(start_ns=0.0, stop_ns=40.0, period=PERIOD):
    """Output held low until start_ns, then a full swing sine about 0.9 V."""
    time = np.arange(0.0, stop_ns * 1e-9, STEP)
    running = time >= start_ns * 1e-9
    value = np.where(running, 0.9 + 0.9 * np.sin(2 * np.pi * (time - start_ns * 1e-9) / period - np.pi / 2), 0.0)
    return time, value


def test_steady_ring_starts_at_first_edge():
    time, value = ring()
    started = vco.startup_time(time, value, 0.9, PERIOD)
    assert started == pytest.approx(PERIOD / 4, abs=2 * STEP)


def test_late_start_gives_its_own_edge():
    time, value = ring(start_ns=17.0)
    started = vco.startup_time(time, value, 0.9, PERIOD)
    assert started == pytest.approx(17e-9 + PERIOD / 4, abs=2 * STEP)


def test_ring_off_frequency_never_starts():
    time, value = ring(period=PERIOD * 1.05)
    assert vco.startup_time(time, value, 0.9, PERIOD) is None


def test_frequency_step_gives_the_edge_after_it():
    time = np.arange(0.0, 40e-9, STEP)
    phase = np.where(time < 10e-9, time / (2 * PERIOD), 10e-9 / (2 * PERIOD) + (time - 10e-9) / PERIOD)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    started = vco.startup_time(time, value, 0.9, PERIOD)
    assert 10e-9 <= started <= 10e-9 + PERIOD + 2 * STEP


def test_flat_balanced_point_never_starts():
    time = np.arange(0.0, 40e-9, STEP)
    value = np.full(time.size, 0.9 - 1e-3)
    assert vco.startup_time(time, value, 0.9, PERIOD) is None


def test_too_few_periods_at_frequency():
    time, value = ring(stop_ns=8.0)
    assert vco.startup_time(time, value, 0.9, PERIOD) is None


def test_bad_period_fails():
    time, value = ring()
    with pytest.raises(ValueError):
        vco.startup_time(time, value, 0.9, 0.0)


def test_garbled_waveform_fails():
    time, value = ring()
    value[100] = np.nan
    with pytest.raises(ValueError):
        vco.startup_time(time, value, 0.9, PERIOD)
