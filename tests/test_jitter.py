import math

import numpy as np
import pytest

from budget import jitter
from budget.loop_budget import Loop

FREF = 40e6


def nominal(n):
    # Kvco/f of 0.2 /V at the output frequency
    return Loop(0.2 * n * FREF, n, 100e-6, 6.3e3, 200e-12, 4e-12, FREF)


def flat(value, low=1e3, high=1e8):
    frequency = np.geomspace(low, high, 101)
    return frequency, np.full(frequency.shape, value)


# MASH TERM

def test_mash_psd_closed_form():
    # At fref/6 the shaping |2 sin(pi f / fref)|^4 is exactly 1
    value = jitter.mash_phase_psd([FREF / 6], FREF)[0]
    assert value == pytest.approx((2 * math.pi) ** 2 / 12 * 2 / FREF, rel=1e-12)
    assert jitter.mash_phase_psd([FREF / 2], FREF)[0] == pytest.approx(16 * value, rel=1e-12)


@pytest.mark.parametrize("n, expected_ps", [(25, 21.0), (20, 26.0)])
def test_mash_jitter_of_nominal_loop(n, expected_ps):
    budget = jitter.jitter_budget(nominal(n))
    assert budget["sources"] == ["mash"]
    assert budget["jitter_ps"]["mash"] == pytest.approx(expected_ps, rel=0.15)
    assert budget["total_ps"] == pytest.approx(budget["jitter_ps"]["mash"], rel=1e-12)


def test_mash_jitter_rises_with_smaller_c2():
    small = Loop(200e6, 25, 100e-6, 6.3e3, 200e-12, 2.5e-12, FREF)
    assert jitter.jitter_budget(small)["total_ps"] > 1.2 * jitter.jitter_budget(nominal(25))["total_ps"]


# INTEGRATION

def test_flat_psd_jitter():
    frequency = np.linspace(1e6, 3e6, 11)
    psd = np.full(frequency.shape, 1e-12)
    expected = math.sqrt(1e-12 * 2e6) / (2 * math.pi * 1e9) * 1e12
    assert jitter.jitter_ps(frequency, psd, 1e9) == pytest.approx(expected, rel=1e-12)


# TRANSFERS

@pytest.mark.parametrize("node", ["vctrl", "vint"])
def test_pump_noise_in_band(node):
    # Deep in band the loop cancels the noise current with the pump, so the output
    # phase is 2 pi N / Ib radians per ampere
    loop = nominal(25)
    transfer = jitter.current_transfer(loop, [100.0], node)[0]
    assert abs(transfer) == pytest.approx(2 * math.pi * 25 / 100e-6, rel=1e-3)


def test_resistor_noise_is_high_passed():
    loop = nominal(25)
    lower, low, middle = np.abs(jitter.current_transfer(loop, [10.0, 100.0, 1e6], "across"))
    assert lower / low == pytest.approx(0.1, rel=0.01)
    assert low < 2e-3 * middle


def test_vco_noise_passes_above_bandwidth_only():
    loop = nominal(25)
    budget = jitter.jitter_budget(loop, vco=flat(1e-10))
    psd = budget["psd"]["vco"]
    assert psd[-1] == pytest.approx(1e-10, rel=0.02)
    assert psd[0] < 1e-3 * 1e-10


def test_sources_add_in_quadrature():
    loop = nominal(25)
    budget = jitter.jitter_budget(loop, vco=flat(1e-11), pump=flat(1e-22),
                                  resistor=jitter.resistor_noise(6.3e3, 27.0, flat(1.0)[0]))
    assert budget["sources"] == ["mash", "pump", "resistor", "vco"]
    parts = budget["jitter_ps"]
    assert budget["total_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in parts.values())))
    assert all(value > 0.0 for value in parts.values())


# GARBLED INPUT

@pytest.mark.parametrize("pair", [
    (np.geomspace(1e3, 1e8, 11), np.full(11, math.nan)),
    (np.geomspace(1e3, 1e8, 11), np.full(10, 1e-10)),
    (np.geomspace(1e5, 1e8, 11), np.full(11, 1e-10)),
    (np.geomspace(1e3, 1e7, 11), np.full(11, 1e-10)),
    (np.geomspace(1e3, 1e8, 11)[::-1], np.full(11, 1e-10)),
    (np.geomspace(1e3, 1e8, 11), np.full(11, -1e-10)),
    (np.geomspace(1e3, 1e8, 11),),
    None,
])
def test_garbled_source_raises(pair):
    loop = nominal(25)
    with pytest.raises(ValueError):
        jitter.jitter_budget(loop, vco=pair if pair is not None else "garbage")


def test_band_beyond_nyquist_raises():
    with pytest.raises(ValueError):
        jitter.jitter_budget(nominal(25), f_high=30e6)


# PLOT

def test_plot_writes_png(tmp_path):
    budget = jitter.jitter_budget(nominal(25), vco=flat(1e-11))
    path = jitter.plot_budget(budget, str(tmp_path / "noise.png"))
    with open(path, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


# TABLE

def test_table_keeps_levels_and_jitter(tmp_path):
    budget = jitter.jitter_budget(nominal(25), vco=flat(1e-11))
    path = jitter.write_table(budget, str(tmp_path / "phase_noise.csv"), points=41)
    table = jitter.read_table(path)
    assert list(table["levels"]) == ["mash", "vco", "total"]
    assert table["frequency"][0] == pytest.approx(jitter.F_LOW_HZ, rel=1e-6)
    assert table["frequency"][-1] == pytest.approx(jitter.F_HIGH_HZ, rel=1e-6)
    assert table["frequency"].size == 41

    # At the last offset the VCO passes the loop: 1e-11 rad^2/Hz is -113.0 dBc/Hz single sideband
    index = -1
    expected = 10 * math.log10((budget["psd"]["mash"][index] + budget["psd"]["vco"][index]) / 2)
    assert table["levels"]["total"][index] == pytest.approx(expected, abs=1e-3)
    assert table["levels"]["vco"][index] == pytest.approx(-113.0, abs=0.5)
    assert table["jitter_ps"]["total"] == pytest.approx(budget["total_ps"], rel=1e-3)
    assert table["jitter_ps"]["vco"] == pytest.approx(budget["jitter_ps"]["vco"], rel=1e-3)
    assert table["f_out_hz"] == pytest.approx(nominal(25).f_out_hz, rel=1e-6)


def test_table_plot_writes_png(tmp_path):
    budget = jitter.jitter_budget(nominal(25), vco=flat(1e-11))
    table = jitter.read_table(jitter.write_table(budget, str(tmp_path / "phase_noise.csv")))
    path = jitter.plot_table(table, str(tmp_path / "noise.png"))
    with open(path, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("damage", ["header", "number", "column", "jitter"])
def test_garbled_table_raises(tmp_path, damage):
    budget = jitter.jitter_budget(nominal(25), vco=flat(1e-11))
    path = tmp_path / "phase_noise.csv"
    jitter.write_table(budget, str(path), points=11)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "# output 1e9"
    elif damage == "number":
        lines[5] = lines[5].replace(",", ",x", 1)
    elif damage == "column":
        lines[6] = lines[6].rsplit(",", 1)[0]
    else:
        lines[1] = lines[1].replace(" vco=", " pump=")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        jitter.read_table(str(path))


def test_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        jitter.read_table(str(tmp_path / "phase_noise.csv"))
