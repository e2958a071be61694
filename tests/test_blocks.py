import math
import os

import numpy as np
import pytest

from bench import blocks
from bench import model


# SYNTHETIC SIGNALS

def pulse_current(starts, widths, amplitude, lead=3e-9, step=7e-12):
    """A current of the given amplitude for the given width from lead into each slot, on an uneven grid."""
    time = np.arange(starts[0], starts[-1], step)
    time = np.union1d(time, np.linspace(starts[0], starts[-1], 997))
    current = np.zeros_like(time)
    for start, width in zip(starts[:-1], widths):
        on = (time >= start + lead) & (time < start + lead + width)
        current[on] = amplitude
    return time, current


def write(path, text):
    path.write_text(text)
    return str(path)


# CHARGE PER SLOT

def test_slot_charges_known_pulses():
    starts = np.array([0.0, 25e-9, 50e-9, 80e-9])
    widths = [2e-9, 10e-9, 20e-9]
    time, current = pulse_current(starts, widths, 100e-6)
    charges = blocks.slot_charges(time, current, starts)
    assert charges == pytest.approx([100e-6 * width for width in widths], rel=0.01)


def test_slot_charges_follow_their_slots():
    starts = np.array([0.0, 25e-9, 50e-9])
    time, current = pulse_current(starts, [1e-9, 4e-9], -100e-6)
    charges = blocks.slot_charges(time, current, starts)
    assert charges[0] == pytest.approx(-100e-15, rel=0.02)
    assert charges[1] == pytest.approx(-400e-15, rel=0.02)


@pytest.mark.parametrize("starts", [[0.0, 30e-9, 20e-9], [0.0, 200e-9], [-1e-9, 10e-9], [5e-9]])
def test_slot_charges_bad_slots(starts):
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(blocks.BenchError):
        blocks.slot_charges(time, np.ones_like(time), starts)


def test_slot_charges_nan():
    time = np.linspace(0.0, 100e-9, 101)
    current = np.ones_like(time)
    current[40] = np.nan
    with pytest.raises(blocks.BenchError):
        blocks.slot_charges(time, current, [0.0, 50e-9])


# GAINS, OFFSET AND KNEE

ERRORS = np.array([0.2, -0.2, 0.5, -0.5, 1, -1, 2, -2, 3, -3, 8, -8]) * 1e-9


def charges(up, down, offset=0.0, errors=ERRORS):
    """Net charge of a pump with separate UP and DN gains and a static offset."""
    shifted = errors - offset
    return np.where(shifted > 0, up * shifted, down * shifted)


@pytest.mark.parametrize("up, down", [(100e-6, 90e-6), (90e-6, 100e-6)])
def test_side_gain_each_sign(up, down):
    total = charges(up, down)
    assert blocks.side_gain(ERRORS, total, +1) == pytest.approx(up, rel=1e-6)
    assert blocks.side_gain(ERRORS, total, -1) == pytest.approx(down, rel=1e-6)


def test_side_gain_ignores_long_pulses():
    total = charges(100e-6, 100e-6)
    total[np.abs(ERRORS) > 5e-9] *= 4
    assert blocks.side_gain(ERRORS, total, +1) == pytest.approx(100e-6, rel=1e-6)


def test_side_gain_needs_points():
    with pytest.raises(blocks.BenchError):
        blocks.side_gain(ERRORS[:4], charges(1e-4, 1e-4)[:4], +1)


@pytest.mark.parametrize("offset", [0.3e-9, -0.3e-9])
def test_static_offset_sign(offset):
    assert blocks.static_offset(ERRORS, charges(100e-6, 100e-6, offset)) == pytest.approx(offset, abs=1e-12)


def test_static_offset_without_crossing():
    with pytest.raises(blocks.BenchError):
        blocks.static_offset(ERRORS, np.abs(charges(1e-4, 1e-4)) + 1e-15)


def test_knee_width_interpolates():
    widths = np.array([2, 3, 4, 5, 6, 8]) * 1e-9
    boost = np.array([0, 0, 0, 100e-15, 300e-15, 700e-15])
    assert blocks.knee_width(widths, boost, threshold=50e-15) == pytest.approx(4.5e-9, rel=1e-6)


def test_knee_width_counts_only_the_pulse_direction():
    widths = np.array([2, 4, 6, 8, 10]) * 1e-9
    boost = np.array([0, 0, -200e-15, -100e-15, 500e-15])
    assert blocks.knee_width(widths, boost, threshold=50e-15) == pytest.approx(8.5e-9, rel=1e-6)


def test_knee_width_never_reached():
    with pytest.raises(blocks.BenchError):
        blocks.knee_width([1e-9, 2e-9], [0.0, 10e-15], threshold=50e-15)


LONG_ERRORS = np.concatenate([ERRORS, np.array([10, -10, 20, -20]) * 1e-9])


def sweep_rows(up, down, offset, boost, share=0.0):
    rows = []
    for error, total in zip(LONG_ERRORS, charges(up, down, offset, LONG_ERRORS)):
        width = abs(error) + 0.5e-9
        extra = boost * max(0.0, width - 4.5e-9) * np.sign(error)
        rows.append({"planned": error, "error": error, "q_ctrl": total + share * extra, "q_int": extra,
                     "up_width": width if error > 0 else 0.5e-9, "dn_width": width if error < 0 else 0.5e-9,
                     "boost_peak": boost})
    aligned = (up if offset < 0 else down) * -offset
    rows.append({"planned": 0.0, "error": 0.0, "q_ctrl": aligned, "q_int": 0.0, "up_width": 0.5e-9,
                 "dn_width": 0.5e-9, "boost_peak": 0.0})
    return rows


@pytest.mark.parametrize("order", [(0.45, 1.25), (1.25, 0.45)])
def test_sweep_figures_take_the_worst_level(order):
    levels = {0.45: sweep_rows(100e-6, 90e-6, 0.1e-9, 300e-6), 1.25: sweep_rows(95e-6, 105e-6, -0.2e-9, 450e-6)}
    figures = blocks.sweep_figures({level: levels[level] for level in order})
    assert figures["gain_up"] == pytest.approx(95e-6, rel=1e-6)
    assert figures["gain_dn"] == pytest.approx(90e-6, rel=1e-6)
    assert figures["offset"] == pytest.approx(-0.2e-9, abs=1e-12)
    assert figures["boost"] == pytest.approx(450e-6)
    assert figures["reset"] == pytest.approx(0.5e-9)
    assert figures["gain_gap"] == pytest.approx(10 / 95, rel=1e-6)


@pytest.mark.parametrize("order", [(0.45, 1.25), (1.25, 0.45)])
def test_sweep_figures_boost_share(order):
    levels = {0.45: sweep_rows(100e-6, 90e-6, 0.0, 300e-6, share=0.12),
              1.25: sweep_rows(95e-6, 105e-6, 0.0, 450e-6, share=0.06)}
    figures = blocks.sweep_figures({level: levels[level] for level in order})
    assert figures["share"] == pytest.approx(0.06, rel=1e-6)
    assert figures["share_max"] == pytest.approx(0.12, rel=1e-6)


def test_line_departure_of_a_bump_at_zero():
    # A 3 fC bump at zero among seven symmetric points lifts the fitted line by 3/7 fC
    errors = np.array([0.0, 0.1, -0.1, 0.2, -0.2, 0.3, -0.3, 0.5, -0.5, 1.0, -1.0]) * 1e-9
    charges = 75e-6 * errors + 2e-15 + np.where(errors == 0.0, 3e-15, 0.0)
    assert blocks.line_departure(errors, charges) == pytest.approx(3e-15 * (1 - 1 / 9), rel=1e-6)
    assert blocks.line_departure(errors, 75e-6 * errors) == pytest.approx(0.0, abs=1e-21)


def test_line_departure_of_a_gain_gap():
    # Slopes of 80 and 70 uA each side: on errors 0, +-0.2, +-0.5 the line leaves 5 uA times |e| less its mean
    errors = np.array([0.0, 0.2, -0.2, 0.5, -0.5]) * 1e-9
    charges = np.where(errors > 0, 80e-6, 70e-6) * errors
    bent = 5e-6 * np.abs(errors)
    expected = np.max(np.abs(bent - bent.mean()))
    assert blocks.line_departure(errors, charges) == pytest.approx(expected, rel=1e-6)
    assert blocks.line_departure(errors[::-1], charges[::-1]) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("errors", [[0.0, 0.2e-9, 0.5e-9, -0.2e-9], [0.0, 1e-9, -1e-9, 2e-9, -2e-9]])
def test_line_departure_needs_points_each_side(errors):
    with pytest.raises(blocks.BenchError):
        blocks.line_departure(errors, np.array(errors) * 75e-6)


def test_line_departure_refuses_nan():
    with pytest.raises(blocks.BenchError):
        blocks.line_departure([0.0, 0.1e-9, -0.1e-9, 0.2e-9, -0.2e-9], [0.0, 1e-14, math.nan, 2e-14, -2e-14])


@pytest.mark.parametrize("sign", [+1, -1])
def test_boost_share_each_side(sign):
    rows = sweep_rows(100e-6, 80e-6, 0.0, 400e-6, share=0.08)
    errors = np.array([row["error"] for row in rows])
    q_ctrl = np.array([row["q_ctrl"] for row in rows])
    q_int = np.array([row["q_int"] for row in rows])
    assert blocks.boost_share(errors, q_ctrl, q_int, sign) == pytest.approx(0.08, rel=1e-6)
    assert blocks.boost_share(errors, q_ctrl + 0.5 * q_int, q_int, sign) == pytest.approx(0.58, rel=1e-6)


def test_boost_share_needs_long_pulses():
    errors = np.array(ERRORS)
    total = charges(100e-6, 100e-6)
    with pytest.raises(blocks.BenchError):
        blocks.boost_share(errors, total, np.zeros_like(total), +1)


def test_boost_share_needs_a_boost():
    rows = sweep_rows(100e-6, 100e-6, 0.0, 0.0)
    errors = np.array([row["error"] for row in rows])
    q_ctrl = np.array([row["q_ctrl"] for row in rows])
    with pytest.raises(blocks.BenchError):
        blocks.boost_share(errors, q_ctrl, np.zeros_like(q_ctrl), -1)


# WAVEFORM FILES

def sweep_file(tmp_path, errors, amplitude=100e-6, vdd=1.8):
    """A wrdata file of the charge sweep with ideal clocks and pump currents."""
    _, _, starts = blocks.clock_sources(errors, vdd)
    time = np.union1d(np.arange(0.0, starts[-1], 10e-12), [starts[-1]])
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    current = np.zeros_like(time)
    for start, error in zip(starts[:-1], errors):
        ref_edge = start + blocks.LEAD + max(0.0, -error)
        div_edge = start + blocks.LEAD + max(0.0, error)
        ref[(time >= ref_edge) & (time < ref_edge + 5e-9)] = vdd
        div[(time >= div_edge) & (time < div_edge + 5e-9)] = vdd
        end = max(ref_edge, div_edge) + 0.5e-9
        up[(time >= ref_edge) & (time < end)] = vdd
        dn[(time >= div_edge) & (time < end)] = vdd
        current[(time >= ref_edge) & (time < end)] += amplitude
        current[(time >= div_edge) & (time < end)] -= amplitude
    columns = [time, ref, div, up, dn, current, 0.5 * current]
    lines = ["time " + " ".join(blocks.SWEEP_VECTORS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    return write(tmp_path / "charge.dat", "\n".join(lines) + "\n"), starts


def test_read_sweep_known_charges(tmp_path):
    errors = [0.0, 0.0, 0.0, 2e-9, -2e-9, 10e-9, -10e-9]
    path, starts = sweep_file(tmp_path, errors)
    rows = blocks.read_sweep(path, starts, errors, 1.8)
    assert len(rows) == len(errors) - blocks.WARMUP
    by_error = {round(row["planned"] * 1e9): row for row in rows}
    assert by_error[2]["error"] == pytest.approx(2e-9, abs=20e-12)
    assert by_error[2]["q_ctrl"] == pytest.approx(200e-15, rel=0.02)
    assert by_error[-10]["q_ctrl"] == pytest.approx(-1000e-15, rel=0.02)
    assert by_error[-10]["q_int"] == pytest.approx(-500e-15, rel=0.02)
    assert by_error[10]["up_width"] == pytest.approx(10.5e-9, abs=20e-12)
    assert by_error[10]["dn_width"] == pytest.approx(0.5e-9, abs=20e-12)


def test_read_sweep_missing_file(tmp_path):
    with pytest.raises(ValueError):
        blocks.read_sweep(str(tmp_path / "absent.dat"), [0.0, 25e-9], [0.0], 1.8)


def test_read_sweep_garbled(tmp_path):
    errors = [0.0, 0.0, 0.0, 2e-9]
    path, starts = sweep_file(tmp_path, errors)
    lines = open(path).read().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    with pytest.raises(ValueError):
        blocks.read_sweep(write(tmp_path / "garbled.dat", "\n".join(lines) + "\n"), starts, errors, 1.8)


def test_read_sweep_missing_column(tmp_path):
    errors = [0.0, 0.0, 0.0, 2e-9]
    path, starts = sweep_file(tmp_path, errors)
    text = open(path).read().replace("i(vmeter_vint)", "i(vmeter_other)", 1)
    with pytest.raises(ValueError):
        blocks.read_sweep(write(tmp_path / "renamed.dat", text), starts, errors, 1.8)


def test_read_sweep_wrong_error(tmp_path):
    errors = [0.0, 0.0, 0.0, 2e-9]
    path, starts = sweep_file(tmp_path, errors)
    with pytest.raises(blocks.BenchError):
        blocks.read_sweep(path, starts, [0.0, 0.0, 0.0, -2e-9], 1.8)


def test_unique_times_drops_repeats():
    time, value = blocks.unique_times(np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 1.5, 2.0]))
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(value) == [0.0, 1.0, 2.0]


# RING, DIVIDER AND PRESET

def test_ring_frequency_known():
    time = np.arange(0.0, 20e-9, 5e-12)
    out = 0.9 + 0.9 * np.sin(2 * math.pi * 850e6 * time)
    assert blocks.ring_frequency(time, out, 1.8, "sine") == pytest.approx(850e6, rel=1e-4)


def test_ring_frequency_too_few_edges():
    time = np.arange(0.0, 8e-9, 5e-12)
    out = 0.9 + 0.9 * np.sin(2 * math.pi * 600e6 * time)
    with pytest.raises(blocks.BenchError):
        blocks.ring_frequency(time, out, 1.8, "short")


def test_ring_frequency_still_moving():
    time = np.arange(0.0, 30e-9, 5e-12)
    phase = 2 * math.pi * (800e6 * time + 0.5 * 8e15 * time ** 2)
    with pytest.raises(blocks.BenchError):
        blocks.ring_frequency(time, 0.9 + 0.9 * np.sin(phase), 1.8, "chirp")


def test_edge_delay_known():
    clock = np.arange(0.0, 70e-9, 1e-9)
    divided = clock[5::16] + 220e-12
    assert blocks.edge_delay(clock, divided, 16) == pytest.approx(220e-12, rel=1e-6)


def test_edge_delay_wrong_ratio():
    clock = np.arange(0.0, 70e-9, 1e-9)
    with pytest.raises(blocks.BenchError):
        blocks.edge_delay(clock, clock[5::17] + 220e-12, 16)


def test_time_constant_known():
    time = np.linspace(0.0, 6e-6, 6001)
    start, tau = 100e-9, 1.2e-6
    value = np.where(time < start, 0.45, 1.25 - 0.8 * np.exp(-(time - start) / tau))
    assert blocks.time_constant(time, value, start, 0.45, 1.25) == pytest.approx(tau, rel=2e-3)


def test_kvco_over_f():
    table = {(0, 0.45): 600e6, (0, 0.85): 650e6, (0, 1.25): 700e6, (1, 0.45): 700e6, (1, 0.85): 800e6,
             (1, 1.25): 900e6}
    kvco = blocks.kvco_over_f(table)
    assert kvco[0] == pytest.approx(100e6 / 0.8 / 650e6)
    assert kvco[1] == pytest.approx(200e6 / 0.8 / 800e6)


# PARAMETER FILE

def parameter_file():
    table = {(band, vctrl): 600e6 + 30e6 * band + 150e6 * (vctrl - 0.45) for band in range(16)
             for vctrl in (0.45, 0.85, 1.25)}
    sweeps = {level: sweep_rows(100e-6, 98e-6, 0.0, 350e-6) for level in (0.45, 0.85, 1.25)}
    return model.parameter_text("tt", 27, 1.8, table, -2e-4, sweeps, 0.5e-9, {"corner": 1e-12, "hot": 3e-9},
                                {"r": 6.3e3, "c1": 200e-12, "c2": 4.6e-12}, {1: 0.47, 2: 0.89, 3: 1.31}, 1.3e-6,
                                220e-12, {"wide": 4.1e-9, "miss": 5.3e-9}, "run")


def test_parameter_file_holds_every_key():
    keys = {line.split()[0] for line in parameter_file().splitlines() if line and not line.startswith("#")}
    assert keys == {"corner", "temp_c", "vdd_v", "fref_hz", "window_v", "vco_point", "vco_tempco_per_c",
                    "pump_q", "pump_reset_s", "pump_leak_a", "pump_leak_hot_a", "filter_r_ohm", "filter_c1_f",
                    "filter_c2_f", "preset_v", "preset_tau_s", "div_delay_s", "pfd_wide_s", "pfd_miss_s"}


def test_parameter_file_timers():
    records = {line.split()[0]: float(line.split()[1]) for line in parameter_file().splitlines()
               if line.startswith("pfd_")}
    assert records == {"pfd_wide_s": pytest.approx(4.6e-9), "pfd_miss_s": pytest.approx(5.3e-9)}


def test_parameter_file_pump_grid():
    records = [line.split() for line in parameter_file().splitlines() if line.startswith("pump_q")]
    assert len(records) == 3 * (len(LONG_ERRORS) + 1)
    errors = {level: sorted(float(record[2]) for record in records if record[1] == level)
              for level in ("0.45", "0.85", "1.25")}
    assert errors["0.45"] == errors["0.85"] == errors["1.25"]
    assert 0.0 in errors["0.85"]


def test_pump_grid_interpolates_measured_errors():
    rows = [{"error": error + 5e-12, "q_ctrl": 100e-6 * (error + 5e-12), "q_int": 0.0}
            for error in (-1e-9, 0.0, 1e-9)]
    grid = model.pump_grid(rows, [0.0])
    assert grid[0][1] == pytest.approx(0.0, abs=1e-18)


def test_hot_leak_replaces_the_corner_leakage():
    text = model.hot_leak_text(parameter_file(), 3e-9)
    leaks = [line.split() for line in text.splitlines() if line.startswith("pump_leak_a")]
    assert len(leaks) == 1 and float(leaks[0][1]) == pytest.approx(3e-9)


def test_hot_leak_without_record():
    with pytest.raises(model.ModelError):
        model.hot_leak_text("corner tt\n", 3e-9)


# MODEL CASES

class FakeIcarus:
    """Stands in for the Icarus runs, answering each case with a given text."""

    def __init__(self, answers):
        self.answers = answers

    def case(self, name, params, temp, cases, values, extra=()):
        return self.answers(values, extra)


def test_lock_time_keeps_the_worst():
    times = {f"{i},{f}": 10.0 + index for index, (i, f) in enumerate(model.LOCK_CASES)}
    times["22,32768"] = 30.0

    def answers(values, extra):
        i, f = values.split(",")
        return f"lock n_int={i} n_frac={f} lock_us={times[values]:.4f} band=7 cal_fail=0\ndone\n"

    assert model.lock_time(FakeIcarus(answers), "p", 27) == pytest.approx(30.0)


def test_lock_time_unlocked_case_fails():
    def answers(values, extra):
        i, f = values.split(",")
        lock_us = -1.0 if values == "25,0" else 12.0
        return f"lock n_int={i} n_frac={f} lock_us={lock_us:.4f} band=7 cal_fail=0\ndone\n"

    with pytest.raises(model.ModelError):
        model.lock_time(FakeIcarus(answers), "p", 27)


def test_lock_time_garbled_line_fails():
    with pytest.raises(model.ModelError):
        model.lock_time(FakeIcarus(lambda values, extra: "lock n_int=20 lock_us=12\ndone\n"), "p", 27)


LOR_TEXT = ("lor high band=6 lock_us=2.1 flag_periods=1.0760 excursion_pct=2.2806 drift_pct=0.5 pump_en=0\n"
            "lor  low band=6 lock_us=2.0 flag_periods=1.9940 excursion_pct=1.5836 drift_pct=1.2 pump_en=0\n")


def test_loss_of_reference_takes_the_worst_stop():
    figures = model.loss_of_reference(FakeIcarus(lambda values, extra: LOR_TEXT), "p", 27, 6, 21, 0)
    assert figures == {"lor_flag_periods": pytest.approx(1.994), "lor_excursion_pct": pytest.approx(2.2806),
                       "lor_drift_pct": pytest.approx(1.2)}


@pytest.mark.parametrize("text", [LOR_TEXT.splitlines()[0] + "\n", LOR_TEXT.replace("pump_en=0\nlor", "pump_en=1\nlor"),
                                  LOR_TEXT.replace("drift_pct=0.5", "drift_pct=")])
def test_loss_of_reference_bad_output(text):
    with pytest.raises(model.ModelError):
        model.loss_of_reference(FakeIcarus(lambda values, extra: text), "p", 27, 6, 21, 0)


@pytest.mark.parametrize("worst", [-64, 0, 48])
def test_loss_of_reference_nearby_keeps_the_worst(worst):
    asked = []

    def answers(values, extra):
        integer_part, fraction, band = (int(value) for value in values.split(","))
        asked.append((integer_part, fraction))
        offset = integer_part * model.N_STEPS + fraction - (21 * model.N_STEPS + 30)
        drift = 1.9 if offset == worst else 0.4 + 0.001 * offset
        flag = 2.5 if offset == -worst else 2.0
        return (f"lor high band={band} lock_us=2.1 flag_periods={flag} excursion_pct=2.0 drift_pct={drift} pump_en=0\n"
                f"lor  low band={band} lock_us=2.0 flag_periods=1.9 excursion_pct=1.5 drift_pct=0.1 pump_en=0\n")

    figures, worst_nf = model.loss_of_reference_nearby(FakeIcarus(answers), "p", 27, 6, 21, 30)
    assert len(asked) == len(model.LOR_OFFSETS)
    assert (20, model.N_STEPS - 34) in asked and (21, 94) in asked
    assert figures["lor_drift_pct"] == pytest.approx(1.9)
    assert figures["lor_flag_periods"] == pytest.approx(2.5)
    assert worst_nf == pytest.approx(21 + (30 + worst) / model.N_STEPS)


@pytest.mark.parametrize("integer_part, fraction", [(20, 0), (25, 0), (24, 65530)])
def test_loss_of_reference_nearby_stays_in_range(integer_part, fraction):
    asked = []

    def answers(values, extra):
        asked.append(tuple(int(value) for value in values.split(",")[:2]))
        return LOR_TEXT

    model.loss_of_reference_nearby(FakeIcarus(answers), "p", 27, 6, integer_part, fraction)
    codes = [i * model.N_STEPS + f for i, f in asked]
    assert len(set(codes)) == len(model.LOR_OFFSETS)
    assert min(codes) >= 20 * model.N_STEPS and max(codes) <= 25 * model.N_STEPS


def test_loss_of_reference_nearby_fails_on_a_bad_case():
    def answers(values, extra):
        return LOR_TEXT if values != "21,46,6" else LOR_TEXT.replace("pump_en=0", "pump_en=1")

    with pytest.raises(model.ModelError):
        model.loss_of_reference_nearby(FakeIcarus(answers), "p", 27, 6, 21, 30)


def test_lor_case_picks_the_steepest_band_that_locks():
    table = {}
    for band in range(16):
        middle = 700e6 + 25e6 * band
        spread = 0.05 if band != 9 else 0.08
        for vctrl in (0.45, 0.85, 1.25):
            table[(band, vctrl)] = middle * (1 + spread * (vctrl - 0.85) / 0.4)
    band, integer_part, fraction = model.lor_case(table, blocks.kvco_over_f(table))
    assert band == 9
    assert integer_part + fraction / model.N_STEPS == pytest.approx(925e6 / 40e6, abs=1e-4)


# RUN ACCOUNTING

def simulator_with_fake_ngspice(tmp_path, monkeypatch, script):
    binary = tmp_path / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dummy a b\nr1 a b 1k\n.ends\n")
    return blocks.Simulator(str(tmp_path), str(tmp_path / "header.spice"), str(netlist), 1.8, "tt", 27.0)


def test_simulator_keeps_each_run(tmp_path, monkeypatch):
    simulator = simulator_with_fake_ngspice(tmp_path, monkeypatch, "echo 'Accepted timepoints = 77'\n")
    simulator.run("first", "first deck", "r1 a 0 1k", "op")
    simulator.run("second", "second deck", "r1 a 0 1k", "op")
    assert simulator.runs["first"]["points"] == 77
    assert set(simulator.runs) == {"first", "second"}
    assert simulator.points == 154


def test_simulator_refuses_a_run_without_points(tmp_path, monkeypatch):
    simulator = simulator_with_fake_ngspice(tmp_path, monkeypatch, "echo done\n")
    with pytest.raises(blocks.BenchError, match="time points"):
        simulator.run("deck", "deck", "r1 a 0 1k", "op")


# PFD TIMERS

SIZES = np.array([2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0]) * 1e-9


@pytest.mark.parametrize("flip", [False, True])
def test_flag_threshold_each_side(flip):
    errors = np.concatenate([SIZES, -SIZES])
    fired = np.concatenate([SIZES >= 4.5e-9, SIZES >= 5e-9])
    if flip:
        errors, fired = errors[::-1], fired[::-1]
    assert blocks.flag_threshold(errors, fired, +1) == pytest.approx(4.25e-9)
    assert blocks.flag_threshold(errors, fired, -1) == pytest.approx(4.75e-9)


def test_flag_threshold_never_fired():
    assert blocks.flag_threshold(SIZES, np.zeros(SIZES.size, dtype=bool), +1) == math.inf


def test_flag_threshold_takes_the_first_rise():
    fired = (SIZES == 4e-9) | (SIZES == 5.5e-9)
    assert blocks.flag_threshold(SIZES, fired, +1) == pytest.approx(3.75e-9)


def test_flag_threshold_refuses_a_flag_at_the_smallest_error():
    with pytest.raises(blocks.BenchError):
        blocks.flag_threshold(SIZES, SIZES >= 1e-9, +1)


def timer_data(errors, wide_ns, miss_ns, vdd=1.8, shift=0.0):
    """Waveforms of the timer run: each flag rises 0.3 ns after the lead passes its threshold.

    A threshold may be a pair, for positive and negative errors.
    """
    _, _, starts = blocks.clock_sources(errors, vdd)
    time = np.union1d(np.arange(0.0, starts[-1], 20e-12), [starts[-1]])
    columns = {name: np.zeros_like(time) for name in blocks.TIMER_VECTORS}
    for start, error in zip(starts[:-1], errors):
        ref_edge = start + blocks.LEAD + max(0.0, -error)
        div_edge = start + blocks.LEAD + max(0.0, error) + shift
        columns["v(ref)"][(time >= ref_edge) & (time < ref_edge + 5e-9)] = vdd
        columns["v(div)"][(time >= div_edge) & (time < div_edge + 5e-9)] = vdd
        lead_start = min(ref_edge, div_edge)
        for name, threshold in (("v(wide)", wide_ns), ("v(ref_miss)", miss_ns)):
            if isinstance(threshold, tuple):
                threshold = threshold[0] if error > 0 else threshold[1]
            if abs(error) > threshold * 1e-9:
                rise = lead_start + threshold * 1e-9 + 0.3e-9
                columns[name][(time >= rise) & (time < rise + 8e-9)] = vdd
    return {"time": time, **columns}, starts


def test_timer_figures_known_thresholds():
    errors = blocks.timer_plan()
    data, starts = timer_data(errors, 4.6, 5.4)
    figures = blocks.timer_figures(data, starts, errors, 1.8)
    assert figures["wide"] == pytest.approx(4.75e-9, abs=0.02e-9)
    assert figures["miss"] == pytest.approx(5.25e-9, abs=0.02e-9)


@pytest.mark.parametrize("wide, miss", [((4.6, 6.1), (5.4, 5.9)), ((6.1, 4.6), (5.9, 5.4))])
def test_timer_figures_take_the_earlier_side(wide, miss):
    errors = blocks.timer_plan()
    data, starts = timer_data(errors, wide, miss)
    figures = blocks.timer_figures(data, starts, errors, 1.8)
    assert figures["wide"] == pytest.approx(4.75e-9, abs=0.02e-9)
    assert figures["miss"] == pytest.approx(5.25e-9, abs=0.02e-9)


def test_timer_figures_flag_never_fires():
    errors = blocks.timer_plan()
    data, starts = timer_data(errors, 4.6, 9.0)
    with pytest.raises(blocks.BenchError):
        blocks.timer_figures(data, starts, errors, 1.8)


def test_timer_figures_refuse_a_flag_at_the_smallest_lead():
    errors = blocks.timer_plan()
    data, starts = timer_data(errors, 3.8, 5.4)
    with pytest.raises(blocks.BenchError, match="smallest"):
        blocks.timer_figures(data, starts, errors, 1.8)


def test_timer_figures_wrong_error():
    errors = blocks.timer_plan()
    data, starts = timer_data(errors, 4.6, 5.4, shift=0.3e-9)
    with pytest.raises(blocks.BenchError):
        blocks.timer_figures(data, starts, errors, 1.8)


# LOCKED PULSES

def test_locked_cases_take_the_longest_period_at_each_end():
    table = {}
    for band in range(16):
        for vctrl in (0.45, 0.85, 1.25):
            table[(band, vctrl)] = 700e6 + 25e6 * band + 200e6 * (vctrl - 0.45)
    cases = model.locked_cases(table)
    low, high = cases
    assert low[:2] == (0.47, 4) and high[:2] == (1.23, 0)
    assert low[2] + low[3] / model.N_STEPS == pytest.approx((800e6 + 4e6) / 40e6, abs=1e-4)
    assert high[2] + high[3] / model.N_STEPS == pytest.approx((700e6 + 156e6) / 40e6, abs=1e-4)


def test_locked_cases_refuse_an_unreachable_end():
    table = {(band, vctrl): 600e6 + 5e6 * band for band in range(16) for vctrl in (0.45, 0.85, 1.25)}
    with pytest.raises(model.ModelError):
        model.locked_cases(table)


def locked_line(vctrl=0.47, longest=2.1, wide=0, miss=0, hold_en=1, count=10000):
    return (f"locked band=3 lock_us=4.2 vctrl={vctrl} hold_en={hold_en} comparisons={count} "
            f"longest_ns={longest} wide={wide} miss={miss}\ndone\n")


def test_locked_pulses_keep_the_longest_and_count():
    texts = {"20,100,3": locked_line(0.47, 3.2, 2, 1), "24,7,9": locked_line(1.23, 2.5, 1, 0)}
    cases = [(0.47, 3, 20, 100), (1.23, 9, 24, 7)]
    for order in (cases, cases[::-1]):
        figures = model.locked_pulses(FakeIcarus(lambda values, extra: texts[values]), "p", 27, order)
        assert figures == {"longest": pytest.approx(3.2e-9), "wide": 3, "miss": 1}


@pytest.mark.parametrize("text", [locked_line(hold_en=0), locked_line(count=9999), locked_line(vctrl=0.6),
                                  "locked lock_us=-1\ndone\n", locked_line().replace("wide=0", "wide=")])
def test_locked_pulses_bad_output(text):
    with pytest.raises(model.ModelError):
        model.locked_pulses(FakeIcarus(lambda values, extra: text), "p", 27, [(0.47, 3, 20, 100)])


def test_signoff_environment_reads_and_refuses(monkeypatch, tmp_path):
    values = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125", "SIGNOFF_CORNER": "ss"}
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    assert blocks.signoff_environment() == ("h.spice", "n.spice", str(tmp_path), 1.71, 125.0, "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(ValueError):
        blocks.signoff_environment()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(KeyError):
        blocks.signoff_environment()


# TIMING WINDOW

def test_timing_window_as_pulse_widths():
    window = model.timing_window(3.0e-9, {"wide": 5.0e-9, "miss": 6.5e-9}, {"reset": 0.5e-9, "knee": 7.0e-9})
    assert window["locked_pulse_ns"] == pytest.approx(3.5)
    assert window["locked_lead_ns"] == pytest.approx(3.0)
    assert window["wide_pulse_ns"] == pytest.approx(5.5)
    assert window["wide_margin_ns"] == pytest.approx(2.0)
    assert window["miss_pulse_ns"] == pytest.approx(7.0)
    assert window["miss_margin_ns"] == pytest.approx(3.5)
    assert window["knee_margin_ns"] == pytest.approx(3.5)
    assert window["locked_margin_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("wide, miss", [(5.0e-9, 4.0e-9), (4.0e-9, 5.0e-9)])
def test_timing_window_takes_the_earlier_timer(wide, miss):
    window = model.timing_window(4.5e-9, {"wide": wide, "miss": miss}, {"reset": 0.4e-9, "knee": 6.0e-9})
    assert window["locked_margin_ns"] == pytest.approx(-0.5)
    assert min(window["wide_margin_ns"], window["miss_margin_ns"]) == pytest.approx(-0.5)
