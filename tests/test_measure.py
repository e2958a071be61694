import numpy as np
import pytest

from budget import measure


# SYNTHETIC SIGNALS

def square(frequency, high_fraction, stop, step, delay=0.0, edge=50e-12):
    """Trapezoid clock from 0 to 1.8 V with linear edges of the given width."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, 1.0 / frequency) * frequency
    high = high_fraction
    ramp = edge * frequency
    value = np.select(
        [phase < ramp, phase < high, phase < high + ramp],
        [phase / ramp, 1.0, 1.0 - (phase - high) / ramp],
        0.0)
    return time, 1.8 * value


def write(path, text):
    path.write_text(text)
    return str(path)


# READ_WRDATA

WRDATA = (
    " time            v(ref)          v(div)         \n"
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
    " 1.00000000e-09  9.00000000e-01  1.20000000e+00 \n"
    " 2.00000000e-09  1.80000000e+00 -2.50000000e-03 \n")


def test_read_wrdata_columns(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "run.txt", WRDATA), ["v(div)", "V(REF)"])
    assert np.allclose(data["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(data["v(div)"], [1.8, 1.2, -2.5e-3])
    assert np.allclose(data["V(REF)"], [0.0, 0.9, 1.8])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["v(div)"])


def test_read_wrdata_missing_column(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "run.txt", WRDATA), ["v(up)"])


@pytest.mark.parametrize("bad", [
    " 3.00000000e-09  1.8  garbage\n",
    " 3.00000000e-09  1.8\n",
    "\n 3.00000000e-09  1.8  1.8\n",
    " time v(ref) v(div)\n",
])
def test_read_wrdata_unparsed_line(tmp_path, bad):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "run.txt", WRDATA + bad), ["v(div)"])


def test_read_wrdata_without_header(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "run.txt", WRDATA.split("\n", 1)[1]), ["v(div)"])


def test_read_wrdata_empty(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "run.txt", ""), ["v(div)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "run.txt", WRDATA.split("\n", 1)[0] + "\n"), ["v(div)"])


# CROSSINGS

def test_crossings_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.5, -0.5, 2.0])
    assert np.allclose(measure.crossings(time, value, 0.25, rising=True), [0.25, 3.3])
    assert np.allclose(measure.crossings(time, value, 0.25, rising=False), [2.25])


def test_crossings_clock_edges():
    time, value = square(100e6, 0.3, 50e-9, 1e-12, delay=1e-9, edge=100e-12)
    rises = measure.crossings(time, value, 0.9, rising=True)
    falls = measure.crossings(time, value, 0.9, rising=False)
    assert np.allclose(rises, 1e-9 + 50e-12 + np.arange(5) * 10e-9, atol=1e-13)
    assert np.allclose(falls, 1e-9 + 3e-9 + 50e-12 + np.arange(5) * 10e-9, atol=1e-13)


def test_crossings_sample_on_level_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert np.allclose(measure.crossings(time, value, 0.5), [1.0])
    assert np.allclose(measure.crossings(time, value, 0.5, rising=False), [3.0])


def test_crossings_none():
    assert measure.crossings([0.0, 1.0], [0.0, 0.1], 0.5).size == 0


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
])
def test_crossings_bad_input(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5)


# PERIOD AND DUTY

def test_period():
    assert measure.period([1e-9, 26e-9, 51e-9, 76e-9]) == pytest.approx(25e-9)
    assert measure.period([0.0, 1e-9, 3e-9]) == pytest.approx(1.5e-9)


@pytest.mark.parametrize("edges", [[0.0, 1e-9], [], [0.0, 1e-9, np.nan], [0.0, 2e-9, 1e-9]])
def test_period_bad_input(edges):
    with pytest.raises(ValueError):
        measure.period(edges)


def test_duty_from_clock():
    time, value = square(200e6, 0.3, 60e-9, 1e-12, delay=0.7e-9)
    rises = measure.crossings(time, value, 0.9, rising=True)
    falls = measure.crossings(time, value, 0.9, rising=False)
    assert measure.duty(rises, falls) == pytest.approx(0.3, abs=1e-4)
    assert measure.duty(falls, rises) == pytest.approx(0.7, abs=1e-4)


def test_duty_ignores_falls_outside_span():
    assert measure.duty([1.0, 3.0, 5.0], [0.5, 1.5, 3.5, 5.5]) == pytest.approx(0.25)


@pytest.mark.parametrize("rises, falls", [
    ([1.0], [1.5]),
    ([1.0, 3.0, 5.0], [1.5]),
    ([1.0, 3.0], [1.5, 2.5]),
    ([1.0, 3.0], []),
    ([1.0, np.nan], [1.5]),
])
def test_duty_bad_input(rises, falls):
    with pytest.raises(ValueError):
        measure.duty(rises, falls)


# PHASE ERRORS

def test_phase_errors_sign():
    ref = np.arange(10) * 25e-9
    assert np.allclose(measure.phase_errors(ref, ref + 2e-9), 2e-9)
    assert np.allclose(measure.phase_errors(ref, ref - 2e-9), -2e-9)


def test_phase_errors_nearest_edge():
    ref = np.array([0.0, 25e-9, 50e-9, 75e-9])
    div = np.array([33e-9, 42e-9, 20e-9 + 50e-9])
    assert np.allclose(measure.phase_errors(ref, div), [8e-9, -8e-9, -5e-9])
    div = np.array([17e-9, 58e-9])
    assert np.allclose(measure.phase_errors(ref, div), [-8e-9, 8e-9])


def test_phase_errors_ends_and_halfway():
    ref = np.array([10e-9, 35e-9, 60e-9])
    div = np.array([-5e-9, 5e-9, 22.5e-9, 70e-9, 80e-9])
    assert np.allclose(measure.phase_errors(ref, div), [-5e-9, 12.5e-9, 10e-9])


@pytest.mark.parametrize("ref, div", [
    ([0.0], [1e-9]),
    ([0.0, 25e-9], []),
    ([0.0, 25e-9], [100e-9]),
    ([0.0, 25e-9, 20e-9], [1e-9]),
    ([0.0, 25e-9], [np.nan]),
])
def test_phase_errors_bad_input(ref, div):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, div)


# LOCK DECISION

REF_PERIOD = 25e-9


def mash_phase(cycles, frac=58982, n_int=24):
    """Phase error of a MASH 1-1-1 divider in VCO periods, as the logic's modulator gives it."""
    size = 1 << 16
    acc1, acc2, acc3, carry2_old, carry3_old = 1, 0, 0, 0, [0, 0]
    ratios = []
    for _ in range(cycles):
        sum1 = acc1 + frac
        sum2 = acc2 + sum1 % size
        sum3 = acc3 + sum2 % size
        carry2, carry3 = sum2 >> 16, sum3 >> 16
        ratios.append(n_int + (sum1 >> 16) + carry2 - carry2_old + carry3 - 2 * carry3_old[0] + carry3_old[1])
        acc1, acc2, acc3 = sum1 % size, sum2 % size, sum3 % size
        carry2_old, carry3_old = carry2, [carry3, carry3_old[0]]
    phase = np.cumsum(np.array(ratios) - (n_int + frac / size))
    return phase - phase.mean()


def test_lock_decision_settled_mash_scatter():
    errors = 0.3e-9 + 1e-9 * mash_phase(400)
    assert np.abs(errors).max() > 1.5e-9
    assert measure.lock_decision(errors, vint_slope=0.2e3) == (True, 0)
    assert measure.lock_decision(errors, vint_slope=-0.2e3) == (True, 0)


def test_lock_decision_exponential_tail():
    # Scaled so the last 40 cycles average 1.33 ns, as run C ended.
    tail = np.exp(-np.arange(400) * REF_PERIOD / 1e-6)
    errors = 1.33e-9 * tail / tail[-40:].mean()
    assert measure.lock_decision(errors, vint_slope=0.0)[0] is False
    assert measure.lock_decision(-errors, vint_slope=0.0)[0] is False
    assert measure.lock_decision(errors, vint_slope=0.0, cycles=40, offset=1.33e-9) == (False, 334)
    assert measure.lock_decision(errors + 1e-9 * mash_phase(400), vint_slope=0.0)[0] is False


def test_lock_decision_run_b_fall():
    errors = np.linspace(3.2e-9, 1.9e-9, 40)
    assert measure.lock_decision(errors, vint_slope=0.0, cycles=40, offset=2.5e-9) == (False, 0)
    errors = np.linspace(3.2e-9, 1.9e-9, 120)
    assert measure.lock_decision(errors, vint_slope=0.0, offset=2.5e-9) == (False, 0)


def test_lock_decision_vint_still_moving():
    errors = 1e-9 * mash_phase(200)
    assert measure.lock_decision(errors, vint_slope=17.8e3) == (False, 0)
    assert measure.lock_decision(errors, vint_slope=-2e3) == (False, 0)
    assert measure.lock_decision(errors, vint_slope=0.9e3) == (True, 0)


def test_lock_decision_offset():
    errors = 1e-9 * mash_phase(200)
    assert measure.lock_decision(errors + 1.5e-9, vint_slope=0.0) == (False, 0)
    assert measure.lock_decision(errors - 1.5e-9, vint_slope=0.0) == (False, 0)
    assert measure.lock_decision(errors + 1.5e-9, vint_slope=0.0, offset=1.2e-9) == (True, 0)


def test_lock_decision_settle_index_uses_last_excursion():
    errors = np.zeros(160)
    errors[3] = 5e-9
    errors[10] = -5e-9
    assert measure.lock_decision(errors, vint_slope=0.0) == (True, 11)
    assert measure.lock_decision(np.zeros(120), vint_slope=0.0) == (True, 0)


def test_lock_decision_excursion_in_last_cycles():
    errors = np.zeros(160)
    errors[130] = 4.5e-9
    assert measure.lock_decision(errors, vint_slope=0.0) == (False, 131)
    errors[130] = -4.5e-9
    assert measure.lock_decision(errors, vint_slope=0.0) == (False, 131)
    errors = np.zeros(160)
    errors[-1] = 4.5e-9
    assert measure.lock_decision(errors, vint_slope=0.0) == (False, None)


def test_lock_decision_drift():
    rising = np.concatenate([np.full(60, -0.1e-9), np.full(60, 0.1e-9)])
    assert measure.lock_decision(rising, vint_slope=0.0) == (False, 0)
    assert measure.lock_decision(rising[::-1], vint_slope=0.0) == (False, 0)
    small = np.concatenate([np.full(60, -0.03e-9), np.full(60, 0.03e-9)])
    assert measure.lock_decision(small, vint_slope=0.0) == (True, 0)


def test_lock_decision_arguments():
    errors = np.full(12, 3e-9)
    assert measure.lock_decision(errors, 0.0, window=4e-9, cycles=10, offset=3e-9) == (True, 0)
    assert measure.lock_decision(errors, 0.0, window=2e-9, cycles=10, offset=3e-9) == (False, None)
    steps = np.concatenate([np.zeros(6), np.full(6, 3e-9)])
    assert measure.lock_decision(steps, 0.0, cycles=12, drift=4e-9, offset_band=2e-9) == (True, 0)
    assert measure.lock_decision(steps, 0.0, cycles=12, drift=2e-9, offset_band=2e-9) == (False, 0)
    assert measure.lock_decision(np.zeros(12), 3e3, cycles=12, max_slope=4e3) == (True, 0)


@pytest.mark.parametrize("errors", [np.zeros(119), np.concatenate([np.zeros(120), [np.nan]])])
def test_lock_decision_bad_input(errors):
    with pytest.raises(ValueError):
        measure.lock_decision(errors, vint_slope=0.0)


@pytest.mark.parametrize("slope", [None, np.nan, np.inf])
def test_lock_decision_without_slope(slope):
    with pytest.raises(ValueError):
        measure.lock_decision(np.zeros(120), vint_slope=slope)


# DRIFT RATE

def test_drift_rate_line():
    time = np.arange(200) * REF_PERIOD
    ripple = 0.5e-3 * np.where(np.arange(200) % 2, 1.0, -1.0)
    assert measure.drift_rate(time, 0.9 + 2e3 * time + ripple) == pytest.approx(2e3, rel=0.01)
    assert measure.drift_rate(time, 0.9 - 2e3 * time) == pytest.approx(-2e3, rel=1e-6)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
])
def test_drift_rate_bad_input(time, values):
    with pytest.raises(ValueError):
        measure.drift_rate(time, values)


def test_phase_errors_exact_tie_lags():
    assert np.allclose(measure.phase_errors([1.0, 3.0, 5.0], [2.0, 4.0]), [1.0, 1.0])
