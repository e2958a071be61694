import os
import stat

import numpy as np
import pytest

from budget import phase_noise as pn


# SYNTHETIC EDGE TRAINS

PERIOD = 1e-9
CENTRE = 6e-12


def edge_train(shape, kicks=24, spacing=10.381966, count=300, ringing=0.3):
    """Rising edges of a ring kicked at spread phases, with the phase step each kick gives.

    Each kick moves every later edge by -shift * T / (2 pi) and adds a ringing part that dies
    by e^-2 a period, as a real ring does while its amplitude settles.
    """
    starts = 5.3 * PERIOD + spacing * PERIOD * np.arange(kicks)
    offset = 0.0
    phases, shifts = [], []
    edges = []
    kick = 0
    ringing_terms = []
    for number in range(count):
        line = number * PERIOD - offset
        while kick < kicks and starts[kick] < line:
            last = (number - 1) * PERIOD - offset
            phase = np.mod(2 * np.pi * (starts[kick] + CENTRE - last) / PERIOD, 2 * np.pi)
            shift = shape(phase)
            phases.append(phase)
            shifts.append(shift)
            offset += shift * PERIOD / (2 * np.pi)
            ringing_terms.append((number, ringing * shift * PERIOD / (2 * np.pi)))
            kick += 1
            line = number * PERIOD - offset
        extra = sum(size * np.exp(-2.0 * (number - first)) for first, size in ringing_terms)
        edges.append(line - extra)
    return np.array(edges), starts, np.array(phases), np.array(shifts)


def isf_shape(phase):
    return 0.02 * np.cos(phase) + 0.008 * np.sin(2 * phase) + 0.004


@pytest.mark.parametrize("spacing", [10.381966, pn.KICK_SPACING])
@pytest.mark.parametrize("scale", [1.0, 2.0, -1.0])
def test_kick_shifts_follow_the_train(scale, spacing):
    edges, starts, phases, shifts = edge_train(lambda phase: scale * isf_shape(phase), spacing=spacing)
    found_phases, found_shifts = pn.kick_phase_shifts(edges, starts, starts + CENTRE, start=0.0)
    assert np.allclose(found_phases, phases, atol=1e-6)
    assert np.allclose(found_shifts, shifts, atol=0.01 * 0.03)


def test_kick_shift_sign_and_size():
    edges, starts, _, shifts = edge_train(isf_shape)
    _, found = pn.kick_phase_shifts(edges, starts, starts + CENTRE, start=0.0)
    assert not np.allclose(found, 2 * shifts, atol=0.01 * 0.03)
    assert not np.allclose(found, -shifts, atol=0.01 * 0.03)
    assert np.corrcoef(found, shifts)[0, 1] > 0.999


def test_kick_shifts_refuse_bad_edges():
    edges, starts, _, _ = edge_train(isf_shape)
    with pytest.raises(pn.PhaseNoiseError):
        pn.kick_phase_shifts(edges[:5], starts[:1], starts[:1] + CENTRE, start=0.0)
    with pytest.raises(pn.PhaseNoiseError):
        pn.kick_phase_shifts(edges[::-1], starts, starts + CENTRE, start=0.0)
    with pytest.raises(pn.PhaseNoiseError):
        pn.kick_phase_shifts(np.where(np.arange(edges.size) == 50, np.nan, edges), starts, starts + CENTRE,
                             start=0.0)
    # kicks too close to leave settled edges
    with pytest.raises(pn.PhaseNoiseError):
        pn.kick_phase_shifts(edges, starts[0] + PERIOD * np.arange(5), starts[0] + PERIOD * np.arange(5) + CENTRE,
                             start=0.0)


# ISF FIT

def test_isf_fit_and_rms():
    rng = np.random.default_rng(7)
    phases = rng.uniform(0, 2 * np.pi, 24)
    coefficients = pn.fit_isf(phases, isf_shape(phases))
    grid = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(pn.isf_value(coefficients, grid), isf_shape(grid), atol=1e-12)
    assert pn.isf_rms(coefficients) == pytest.approx(np.sqrt(0.004 ** 2 + 0.02 ** 2 / 2 + 0.008 ** 2 / 2))
    with pytest.raises(pn.PhaseNoiseError):
        pn.fit_isf(phases[:6], isf_shape(phases[:6]))


# Odd harmonics up to the seventh give the steep flanks of a ring with short edges.
def steep_shape(phase):
    return 1e13 * (0.1 + sum(np.sin(order * phase) / order for order in (1, 3, 5, 7)))


def spread_phases(count, offset=0.3):
    return np.mod(offset + 2 * np.pi * 0.381966 * np.arange(count), 2 * np.pi)


def test_node_isf_follows_steep_flanks():
    phases = spread_phases(30)
    half_phases = np.array([np.pi / 8, 1.2, 4.0])
    coefficients, residual, linearity = pn.node_isf("internal", phases, steep_shape(phases), half_phases,
                                                    steep_shape(half_phases))
    assert residual < 1e-9 and linearity < 1e-9
    assert coefficients[0] == pytest.approx(1e12)
    assert pn.isf_rms(coefficients) == pytest.approx(1e13 * np.sqrt(0.01 + sum(1 / order ** 2 / 2
                                                                               for order in (1, 3, 5, 7))))
    # four harmonics leave the flanks out and refuse the same linear kicks
    with pytest.raises(pn.PhaseNoiseError):
        pn.node_isf("internal", phases, steep_shape(phases), half_phases, steep_shape(half_phases), harmonics=4)


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_node_isf_catches_nonlinear_half_kicks(factor):
    phases = spread_phases(30)
    half_phases = np.array([np.pi / 8, 4.0])
    half = steep_shape(half_phases)
    half[0] *= factor
    with pytest.raises(pn.PhaseNoiseError, match="half kicks"):
        pn.node_isf("output", phases, steep_shape(phases), half_phases, half)


def test_node_isf_refuses_a_poor_fit_and_missing_half_kicks():
    phases = spread_phases(30)
    noisy = steep_shape(phases) * np.where(np.arange(30) % 2, 1.4, 0.6)
    with pytest.raises(pn.PhaseNoiseError, match="fit leaves"):
        pn.node_isf("internal", phases, noisy, [1.0], steep_shape(np.array([1.0])))
    with pytest.raises(pn.PhaseNoiseError, match="no half kicks"):
        pn.node_isf("internal", phases, steep_shape(phases), [], [])


# HAJIMIRI'S FORMULA

OFFSETS = np.logspace(3, 8, 11)
Q_MAX = 50e-15
POINTS = 2 * np.pi * np.arange(8) / 8


def node(gamma, offset_psd, carrier_psd, count=1):
    return {"count": count, "gamma": gamma, "q_max": Q_MAX,
            "offset_psd": offset_psd, "carrier_psd": carrier_psd}


def test_white_noise_sinusoidal_isf():
    gamma0, gamma1, white = 0.1, 0.6, 4e-23
    gamma = gamma0 + gamma1 * np.cos(POINTS)
    offset_psd = np.full((POINTS.size, OFFSETS.size), white)
    s_phi = pn.phase_noise(OFFSETS, 1e9, [node(gamma, offset_psd, np.full(POINTS.size, white))], "none")
    gamma_rms2 = gamma0 ** 2 + gamma1 ** 2 / 2
    closed = 10 * np.log10(gamma_rms2 * white / (2 * Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2))
    assert np.allclose(pn.single_sideband_dbc(s_phi), closed, atol=1e-9)


def test_nodes_add_in_power():
    gamma = 0.5 * np.sin(POINTS)
    offset_psd = np.full((POINTS.size, OFFSETS.size), 1e-22)
    carrier_psd = np.full(POINTS.size, 1e-22)
    for coherence in ("none", "pairs", "all"):
        one = pn.phase_noise(OFFSETS, 1e9, [node(gamma, offset_psd, carrier_psd)], coherence)
        six = pn.phase_noise(OFFSETS, 1e9, [node(gamma, offset_psd, carrier_psd, count=6)], coherence)
        assert np.allclose(six, 6 * one)
    with pytest.raises(pn.PhaseNoiseError):
        pn.phase_noise(OFFSETS, 1e9, [node(gamma, offset_psd, carrier_psd)], "some")


def test_flicker_through_isf_mean():
    gamma_dc, flicker = 0.05, 1e-17
    gamma = gamma_dc + 0.6 * np.cos(POINTS)
    offset_psd = np.tile(flicker / OFFSETS, (POINTS.size, 1))
    zero = np.zeros(POINTS.size)
    s_phi = pn.phase_noise(OFFSETS, 1e9, [node(gamma, offset_psd, zero)], "none")
    closed = gamma_dc ** 2 * flicker / OFFSETS / (Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2)
    assert np.allclose(s_phi, closed, rtol=1e-9)
    paired = pn.phase_noise(OFFSETS, 1e9, [node(gamma, offset_psd, zero, count=2)], "pairs")
    assert np.allclose(paired, 4 * closed, rtol=1e-9)


def test_slow_noise_in_amplitude_over_every_node():
    flicker = 1e-17
    offset_psd = np.tile(flicker / OFFSETS, (POINTS.size, 1))
    zero = np.zeros(POINTS.size)
    internal = node(0.05 + 0.6 * np.cos(POINTS), offset_psd, zero, count=4)
    output = node(0.02 + 0.6 * np.cos(POINTS), offset_psd, zero, count=2)
    s_phi = pn.phase_noise(OFFSETS, 1e9, [internal, output], "all")
    closed = (4 * 0.05 + 2 * 0.02) ** 2 * flicker / OFFSETS / (Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2)
    assert np.allclose(s_phi, closed, rtol=1e-9)
    apart = pn.phase_noise(OFFSETS, 1e9, [internal, output], "none")
    assert np.allclose(apart, (4 * 0.05 ** 2 + 2 * 0.02 ** 2) / (4 * 0.05 + 2 * 0.02) ** 2 * closed, rtol=1e-9)


@pytest.mark.parametrize("corner", [3e4, 1e6, 2e7])
def test_flicker_corner(corner):
    offsets = np.logspace(3, 8, 51)
    s_phi = 1e-3 * (corner / offsets + 1) / offsets ** 2
    assert pn.flicker_corner(offsets, s_phi) == pytest.approx(corner, rel=0.01)


def test_flicker_corner_outside_the_offsets():
    offsets = np.logspace(3, 8, 51)
    assert pn.flicker_corner(offsets, 1 / offsets ** 3) == float("inf")
    assert pn.flicker_corner(offsets, 1 / offsets ** 2) == offsets[0]
    with pytest.raises(pn.PhaseNoiseError):
        pn.flicker_corner(offsets, np.where(offsets > 1e5, 0.0, 1 / offsets ** 2))


def test_negative_noise_refused():
    gamma = 0.5 * np.cos(POINTS)
    offset_psd = np.full((POINTS.size, OFFSETS.size), 1e-22)
    offset_psd[3, 4] = -1e-22
    with pytest.raises(pn.PhaseNoiseError):
        pn.phase_noise(OFFSETS, 1e9, [node(gamma, offset_psd, np.full(POINTS.size, 1e-22))])
    with pytest.raises(pn.PhaseNoiseError):
        pn.log_interpolate([1e3, 1e4], [1e-20, np.nan], [5e3])


# PUMP DUTY

def test_mash_error_size():
    # The accumulated error is the second difference of a uniform residue, so its rms is
    # sqrt(6/12) and its mean magnitude 7/12 of a VCO period.
    errors = pn.mash_errors(58982)
    assert np.sqrt(np.mean(errors ** 2)) == pytest.approx(np.sqrt(0.5), rel=0.02)
    expected = (0.5e-9 + 7 / 12 / (24.9 * 40e6)) * 40e6
    assert pn.pump_duty(24, 58982, reset_s=0.5e-9) == pytest.approx(expected, rel=0.02)
    assert pn.pump_duty(24, 58982, reset_s=1e-9) == pytest.approx(expected + 0.02, rel=0.02)


# NGSPICE OUTPUT

NOISE_TABLE = (
    " frequency       noise1.onoise_spectrum\n"
    " 1.00000000e+03  1.78391304e-09\n"
    " 1.00000000e+06  1.09766344e-10\n")


def test_read_table(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(NOISE_TABLE)
    table = pn.read_table(path, ["noise1.onoise_spectrum"], "frequency")
    assert np.allclose(table["frequency"], [1e3, 1e6])
    assert np.allclose(table["noise1.onoise_spectrum"], [1.78391304e-09, 1.09766344e-10])


@pytest.mark.parametrize("text", [
    "",
    " frequency       noise1.onoise_spectrum\n",
    NOISE_TABLE + " 1.00000000e+07  garbage\n",
    NOISE_TABLE + " 1.00000000e+07\n",
    NOISE_TABLE + " 1.00000000e+07  nan\n",
    NOISE_TABLE.replace("frequency", "time"),
    NOISE_TABLE.replace("onoise_spectrum", "inoise_spectrum"),
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(pn.PhaseNoiseError):
        pn.read_table(path, ["noise1.onoise_spectrum"], "frequency")


def test_read_table_missing(tmp_path):
    with pytest.raises(pn.PhaseNoiseError):
        pn.read_table(tmp_path / "absent.dat", ["noise1.onoise_spectrum"], "frequency")


@pytest.mark.parametrize("text", ["", "cap_re = nan\n", "cap_re = 1e-15\ncap_re = 2e-15\n", "cap_re = x\n"])
def test_read_printed_garbled(tmp_path, text):
    path = tmp_path / "cap.txt"
    path.write_text(text)
    with pytest.raises(pn.PhaseNoiseError):
        pn.read_printed(path, "cap_re")


def test_read_printed(tmp_path):
    path = tmp_path / "cap.txt"
    path.write_text("cap_re = 6.623e-14\n")
    assert pn.read_printed(path, "cap_re") == pytest.approx(6.623e-14)


def fake_ngspice(tmp_path, monkeypatch, script):
    binary = tmp_path / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script", [
    "exit 1\n",
    "echo 'Error: no such vector onoise_spectrum'\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\n",
    "echo 'noise simulation(s) aborted'\n",
    "exit 0\n",
])
def test_ngspice_failures_raise(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(pn.PhaseNoiseError):
        pn.run_ngspice(tmp_path, "deck", "* deck\n.end\n", ["noise.dat"])


def test_ngspice_success(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo ok > noise.dat\n")
    assert pn.run_ngspice(tmp_path, "deck", "* deck\n.end\n", ["noise.dat"]) >= 0.0


def test_ngspice_run_kept_with_its_points(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo ok > noise.dat\necho 'Accepted timepoints = 1234'\n")
    runs = {}
    pn.run_ngspice(tmp_path, "deck", "* deck\n.end\n", ["noise.dat"], runs)
    assert runs["deck"]["points"] == 1234
    assert runs["deck"]["cpu_s"] >= 0.0


@pytest.mark.parametrize("line", ["", "echo 'Accepted timepoints = many'\n"])
def test_ngspice_run_without_points_fails(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, "echo ok > noise.dat\n" + line)
    with pytest.raises(pn.PhaseNoiseError, match="time points"):
        pn.run_ngspice(tmp_path, "deck", "* deck\n.end\n", ["noise.dat"], {})
