import importlib.util
from pathlib import Path

import numpy as np
import pytest

from budget import jitter
from budget.loop_budget import Loop

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_phase_noise_plot_from_a_run_folder(tmp_path):
    loop = Loop(0.2 * 25 * 40e6, 25, 100e-6, 6.3e3, 200e-12, 4e-12, 40e6)
    frequency = np.geomspace(1e3, 1e8, 101)
    budget = jitter.jitter_budget(loop, vco=(frequency, np.full(frequency.shape, 1e-11)))
    folder = tmp_path / "tt"
    folder.mkdir()
    jitter.write_table(budget, str(folder / "phase_noise.csv"))
    output = tmp_path / "phase_noise_tt.png"
    plots.phase_noise(folder, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_phase_noise_plot_needs_its_table(tmp_path):
    with pytest.raises(OSError):
        plots.phase_noise(tmp_path, tmp_path / "phase_noise_tt.png")
