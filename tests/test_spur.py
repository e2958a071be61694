import math

import numpy as np
import pytest

from budget import spur
from budget.loop_budget import Loop

FREF = 40e6
COUNT = 1 << 14


def nominal():
    return Loop(200e6, 25, 100e-6, 6.3e3, 200e-12, 4e-12, FREF)


def tone(amplitude, bins, count=COUNT, phase=0.3):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * bins * index / count + phase)


def first_order(fraction, count):
    """Words of a first-order modulator, 0 or 1, as a short synthetic pattern."""
    accumulator, words = 0, []
    for _ in range(count):
        accumulator += fraction
        words.append(accumulator >> 16)
        accumulator &= 0xFFFF
    return np.array(words)


# SPUR READING

def test_sinusoid_gives_its_dbc():
    dbc, frequency = spur.largest_spur(tone(0.01, 410), FREF)
    assert dbc == pytest.approx(20 * math.log10(0.005), abs=0.5)
    assert frequency == pytest.approx(410 * FREF / COUNT)


def test_double_amplitude_reads_6_db_more():
    low, _ = spur.largest_spur(tone(0.01, 410), FREF)
    high, _ = spur.largest_spur(tone(0.02, 410), FREF)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_dc_and_low_offsets_are_left_out():
    # A tone at 2 bins (4.9 kHz) and a DC offset, both larger than the 1 MHz tone
    phase = 5.0 + tone(0.1, 2) + tone(0.001, 410)
    dbc, frequency = spur.largest_spur(phase, FREF)
    assert dbc == pytest.approx(20 * math.log10(0.0005), abs=0.5)
    assert frequency == pytest.approx(410 * FREF / COUNT)


@pytest.mark.parametrize("amplitudes", [(0.01, 0.004), (0.004, 0.01)])
def test_largest_tone_in_either_order(amplitudes):
    phase = tone(amplitudes[0], 100) + tone(amplitudes[1], 3000)
    dbc, frequency = spur.largest_spur(phase, FREF)
    assert dbc == pytest.approx(20 * math.log10(0.005), abs=0.5)
    assert frequency == pytest.approx((100 if amplitudes[0] > amplitudes[1] else 3000) * FREF / COUNT)


@pytest.mark.parametrize("phase", [
    np.array([]), np.zeros(8), np.full(64, math.nan), np.zeros((64, 2)),
    np.where(np.arange(64) == 5, math.inf, 0.0),
])
def test_garbled_phase_raises(phase):
    with pytest.raises(ValueError):
        spur.largest_spur(phase, FREF)


# LOOP RESPONSE

def test_linear_pump_follows_closed_loop():
    # A sinusoidal divider phase of A VCO periods through a linear pump must come
    # out as 2 pi A |H| radians, with H the closed loop at that offset
    loop = nominal()
    bins = 200
    amplitude = 0.05
    error = tone(amplitude, bins) / loop.f_out_hz
    phase = spur.output_phase(loop.pump_a * error, np.zeros(COUNT), loop)
    dbc, frequency = spur.largest_spur(phase, FREF)
    expected = 2 * math.pi * amplitude * abs(loop.closed_loop(frequency))
    assert dbc == pytest.approx(20 * math.log10(expected / 2), abs=0.05)


def test_charge_into_vint_has_no_proportional_step():
    loop = nominal()
    error = tone(1e-9, 3000)
    into_ctrl = spur.largest_spur(spur.output_phase(error * 1e-4, 0 * error, loop), FREF)[0]
    into_int = spur.largest_spur(spur.output_phase(0 * error, error * 1e-4, loop), FREF)[0]
    assert into_ctrl > into_int + 10.0


# DIVIDER PHASE

def test_divider_phase_is_running_sum():
    words = np.array([0, 1, 0, 1] * 8)
    phase = spur.divider_phase(words, 32768)
    assert phase[:4] == pytest.approx([-0.5, 0.0, -0.5, 0.0])


@pytest.mark.parametrize("words", [
    np.zeros(8), np.array([0, 1, 5] * 8), np.array([0.5, 1.0] * 16),
    np.array([0.0, math.nan] * 16), np.zeros((16, 2)),
])
def test_garbled_sequence_raises(words):
    with pytest.raises(ValueError):
        spur.divider_phase(words, 100)


# PUMP

def test_lock_offset_cancels_overlap_mismatch():
    # With no MASH error the UP excess over the reset overlap is paid back by a
    # DN pulse of (Iup - Idn) tr / Idn, so the divided edge leads
    pump = spur.pump_model(105e-6, 95e-6, reset_s=0.4e-9)
    offset = spur.lock_offset(pump, np.zeros(32))
    assert offset == pytest.approx(-10e-6 * 0.4e-9 / 95e-6, rel=1e-6)


def test_one_sided_pump_raises():
    def leaky(error):
        return 1e-13 + 1e-4 * np.clip(error, 0.0, None), np.zeros_like(error)
    with pytest.raises(ValueError):
        spur.lock_offset(leaky, np.zeros(32))


def test_pump_model_boosts_past_the_knee_only():
    pump = spur.pump_model(100e-6, 100e-6, reset_s=0.4e-9, knee_s=4.8e-9, boost_a=350e-6)
    _, q_int = pump(np.array([3e-9, 4.3e-9, 20e-9, -20e-9]))
    assert q_int[:2] == pytest.approx([0.0, 0.0])
    assert q_int[2] == pytest.approx(350e-6 * (2.6e-9 + 10.4e-9), rel=1e-9)
    assert q_int[3] == pytest.approx(-q_int[2])


def test_pump_table_interpolates_and_refuses_extrapolation():
    pump = spur.pump_from_table([-2e-9, 0.0, 2e-9], [-2e-13, 1e-15, 2.2e-13], [0, 0, 1e-15])
    q_ctrl, q_int = pump(np.array([1e-9, -1e-9]))
    assert q_ctrl == pytest.approx([1.105e-13, -0.995e-13])
    assert q_int == pytest.approx([0.5e-15, 0.0])
    with pytest.raises(ValueError):
        pump(np.array([3e-9]))


@pytest.mark.parametrize("table", [
    ([-1e-9, 1e-9], [0, 0]),
    ([-1e-9, 0, 1e-9], [0, math.nan, 0]),
    ([-1e-9, 1e-9, 1e-9], [0, 0, 0]),
    ([1e-9, 2e-9, 3e-9], [0, 0, 0]),
    ([-1e-9, 0, 1e-9], [0, 0]),
])
def test_garbled_pump_table_raises(table):
    with pytest.raises(ValueError):
        spur.pump_from_table(*table)


# SWEEP

@pytest.mark.parametrize("order", [1, -1])
def test_worst_fraction_in_either_order(order):
    # Patterns of 16 and 1024 cycles: the slower one lands nearer the loop bandwidth
    sequences = {fraction: first_order(fraction, COUNT) for fraction in (4096, 64)}
    pump = spur.pump_model(100e-6, 100e-6)
    fractions = [4096, 64][::order]
    result = spur.spur_sweep(nominal(), pump, 24, fractions, sequences=sequences)
    levels = {item["fraction"]: item["spur_dbc"] for item in result["results"]}
    assert abs(levels[4096] - levels[64]) > 3.0
    worst = max(levels, key=levels.get)
    assert result["fraction"] == worst
    assert result["spur_dbc"] == levels[worst]


def test_table_pump_matches_its_model(tmp_path):
    # The bench's error points with zero added, sampled from the 5 % model
    model = spur.pump_model(102.5e-6, 97.5e-6)
    points = np.array([0.0, 0.2, 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20]) * 1e-9
    errors = np.concatenate((-points[:0:-1], points))
    table = spur.pump_from_table(errors, *model(errors))
    words = spur.mash_sequence(2048, folder=str(tmp_path))
    from_model = spur.spur_sweep(nominal(), model, 24, [2048], sequences={2048: words})
    from_table = spur.spur_sweep(nominal(), table, 24, [2048], sequences={2048: words})
    assert from_table["spur_dbc"] == pytest.approx(from_model["spur_dbc"], abs=0.5)
    assert from_model["spur_dbc"] > -50.0


# ICARUS

def test_rtl_sequence_sums_to_the_fraction(tmp_path):
    words = spur.mash_sequence(30721, folder=str(tmp_path))
    assert words.size == spur.CYCLES
    assert words.sum() == 2 * 30721
    assert -3 <= words.min() and words.max() <= 4
    assert np.any(words < 0) and np.any(words > 1)


def test_icarus_failure_raises(tmp_path):
    with pytest.raises(RuntimeError):
        spur.mash_sequence(5, cycles=0, folder=str(tmp_path))


def test_broken_dumper_raises(tmp_path, monkeypatch):
    broken = tmp_path / "mash_dump.sv"
    broken.write_text("module mash_dump;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(spur, "DUMPER", str(broken))
    with pytest.raises(RuntimeError):
        spur.compile_dumper(str(tmp_path / "build"))


@pytest.mark.parametrize("text", [
    "# mash111 n_frac 7 cycles 3\n0\n1\n# end\n",
    "# mash111 n_frac 7 cycles 3\n0\n1\n2\n",
    "# mash111 n_frac 7 cycles 3\n0\nx\n2\n# end\n",
    "# mash111 n_frac 7 cycles 3\n0\n9\n2\n# end\n",
    "# mash111 n_frac 8 cycles 3\n0\n1\n2\n# end\n",
    "",
])
def test_garbled_dump_raises(tmp_path, text):
    path = tmp_path / "dump.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spur.read_mash_dump(str(path), 7, 3)


def test_missing_dump_raises(tmp_path):
    with pytest.raises(ValueError):
        spur.read_mash_dump(str(tmp_path / "absent.txt"), 7, 3)
