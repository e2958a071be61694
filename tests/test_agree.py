import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import agree
from budget import measure

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/model_tt.params"
# Copied from the loop bench's run folder at tt of the last clean-clone CI run, with the
# case and parameters that bench/agree.py wrote from it.
TT = ROOT / "tests/cases/agree_tt"
T = 25e-9


# TEN-CYCLE FIGURE

def full_correction(step=2.5e-9, cycles=10):
    return step * (1 - np.arange(cycles + 1) / cycles)


def scaled(errors, scale):
    return errors[0] - scale * (errors[0] - errors)


def test_cycles_against_itself_is_zero():
    errors = full_correction()
    assert agree.cycles_agreement(errors, errors.copy()) == 0


@pytest.mark.parametrize("step", [2.5e-9, -2.3e-9])
@pytest.mark.parametrize("scale", [1.25, 0.75])
def test_cycles_scaled_correction_gives_its_scale(step, scale):
    errors = full_correction(step)
    assert agree.cycles_agreement(errors, scaled(errors, scale)) == pytest.approx(25.0)


@pytest.mark.parametrize("first, last", [(0.3e-9, -0.1e-9), (-0.1e-9, 0.3e-9)])
def test_cycles_worst_cycle_in_either_place(first, last):
    errors = full_correction(2e-9)
    model = errors.copy()
    model[1] += first
    model[-1] += last
    assert agree.cycles_agreement(errors, model) == pytest.approx(15.0)


def test_cycles_refuses_bad_input():
    errors = full_correction()
    with pytest.raises(agree.AgreeError):
        agree.cycles_agreement(errors, errors[:-1])
    with pytest.raises(agree.AgreeError):
        agree.cycles_agreement(errors, np.where(np.arange(errors.size) == 4, np.nan, errors))
    with pytest.raises(agree.AgreeError):
        agree.cycles_agreement(np.zeros(11), errors)


# SETTLING FIGURES

def pull_in(count=60, start=-12e-9, settle=20):
    """Divided edges whose phase decays from start, and errors that leave the window at settle - 1."""
    steps = np.arange(count)
    phase = start * np.exp(-steps / 8)
    edges = 1e-6 + steps * T + phase
    errors = np.where(steps < settle, 5e-9, 1e-9)
    return edges, errors, phase


def test_settling_against_itself_is_zero():
    edges, errors, _ = pull_in()
    figures = agree.settling_agreement(edges, edges.copy(), errors, errors.copy(), 0.9e-6)
    assert figures["agree_path_pct"] == 0
    assert figures["agree_time_pct"] == 0


@pytest.mark.parametrize("shift", [0.6e-9, -0.6e-9])
def test_settling_path_over_excursion(shift):
    edges, errors, phase = pull_in()
    model = edges.copy()
    model[5] += shift
    figures = agree.settling_agreement(edges, model, errors, errors, 0.9e-6)
    excursion = np.max(np.abs(phase - phase[-1]))
    assert figures["agree_path_pct"] == pytest.approx(100 * 0.6e-9 / excursion)


@pytest.mark.parametrize("model_settle", [25, 15])
def test_settling_time_either_way(model_settle):
    edges, errors, _ = pull_in(settle=20)
    _, model_errors, _ = pull_in(settle=model_settle)
    enable = edges[0] - 10e-9
    figures = agree.settling_agreement(edges, edges, errors, model_errors, enable)
    expected = abs(edges[model_settle] - edges[20]) / (edges[20] - enable) * 100
    assert figures["agree_time_pct"] == pytest.approx(expected)
    assert figures["model_settle_us"] == pytest.approx((edges[model_settle] - enable) * 1e6)


def test_settling_refuses_unsettled_and_unlike_starts():
    edges, errors, _ = pull_in()
    late = errors.copy()
    late[-1] = 5e-9
    with pytest.raises(agree.AgreeError):
        agree.settling_agreement(edges, edges, errors, late, 0.9e-6)
    moved = edges.copy()
    moved[0] += 1e-12
    with pytest.raises(agree.AgreeError):
        agree.settling_agreement(edges, moved, errors, errors, 0.9e-6)


def test_settle_index_both_signs():
    assert agree.settle_index(np.array([5e-9, -5e-9, 3e-9, -1e-9])) == 2
    assert agree.settle_index(np.array([-5e-9, 1e-9, 2e-9])) == 1
    assert agree.settle_index(np.array([1e-9, 2e-9])) == 0
    assert agree.settle_index(np.array([1e-9, -4.5e-9])) is None


@pytest.mark.parametrize("cycles, settle", [(12.0, 30.0), (30.0, 12.0)])
def test_step_error_takes_the_worse_run(cycles, settle):
    assert agree.step_error({"agree_cycles_pct": cycles, "agree_settle_pct": settle}) == 30.0


def test_step_error_needs_the_ten_cycles():
    assert agree.step_error({"agree_cycles_pct": 7.0}) == 7.0
    with pytest.raises(agree.AgreeError):
        agree.step_error({"agree_settle_pct": 7.0})


# TRANSISTOR RUN FILES

VDD = 1.8
VCO_HZ = 960e6
DELAY = 0.2e-9
STEP = 2e-9
ENABLE = 176e-9                  # a reference edge of the DN case falls between it and the handover
COLUMNS = ["v(ref_clk)", "v(div)", "v(pump_en_out)", "v(xcore.clk_pll)", "v(xcore.vctrl)", "v(xcore.vint)"]


def square(time, rises, high, edge=20e-12):
    """Pulses with straight 20 ps edges whose midpoints fall on the given rises, so crossings are exact."""
    level = np.zeros_like(time)
    for rise in rises:
        inside = (time > rise - edge) & (time < rise + high + edge)
        ramp = np.minimum(time[inside] - rise, rise + high - time[inside]) / edge + 0.5
        level[inside] = np.maximum(level[inside], VDD * np.clip(ramp, 0, 1))
    return level


def synthetic_cycles(folder, counts=None, step=STEP):
    """A ten-cycle run of an ideal 960 MHz ring at N = 24, its divided edges a step behind the reference."""
    time = np.arange(0, 470e-9, 5e-12)
    vco = (np.arange(int(470e-9 * VCO_HZ)) + 0.5) / VCO_HZ
    div = vco[23::24] + DELAY
    ref = np.arange(div[0] - step, 470e-9, T)
    ref = np.concatenate([ref[0] - T * np.arange(1, 10)[::-1], ref])
    ref = ref[ref > 0]
    columns = [square(time, ref, 0.5 * T), square(time, div, 8e-9), np.where(time >= ENABLE, VDD, 0.0),
               square(time, vco, 0.5 / VCO_HZ), 0.86 - 2e4 * time, 0.855 + 1e4 * time]
    header = "time " + " ".join(COLUMNS)
    np.savetxt(folder / "cycles.txt", np.column_stack([time, *columns]), header=header, comments="")
    ref, div = (measure.crossings(time, column, 0.5 * VDD) for column in columns[:2])
    pumped = div[div > ENABLE + 0.5e-9][:11]
    errors = measure.phase_errors(ref, pumped)
    ratios = np.full(11, 24)
    counts = ratios if counts is None else counts
    np.savetxt(folder / "cycles_errors.txt", np.column_stack([pumped, errors, ratios, counts]),
               header="edge error ratio vco_periods, each of the period that ends at the edge")
    return ref, div, pumped


@pytest.mark.parametrize("step", [STEP, -STEP])
def test_cycles_case_known_start(tmp_path, step):
    ref, div, pumped = synthetic_cycles(tmp_path, step=step)
    case = agree.cycles_case(tmp_path, VDD, 10)
    assert case.handover == pumped[0]
    assert case.errors[0] == pytest.approx(step, abs=1e-12)
    assert case.pump_on == pytest.approx(ENABLE, abs=3e-12)
    assert case.state[0] == pytest.approx(ENABLE - 1e-9, abs=3e-12)
    assert case.state[1] == pytest.approx(0.86 - 2e4 * case.state[0], abs=1e-6)
    assert case.state[2] == pytest.approx(0.855 + 1e4 * case.state[0], abs=1e-6)
    assert case.reference[0] == pytest.approx(pumped[0] - step, abs=3e-12)
    assert case.reference[1] == pytest.approx(T, rel=1e-6)
    assert case.words == [24] * 10
    assert case.notes["vco_hz"] == pytest.approx(VCO_HZ, rel=1e-5)
    assert case.notes["div_delay"] == pytest.approx(DELAY, abs=3e-12)


def test_cycles_case_refuses_counts_off_the_ratio(tmp_path):
    synthetic_cycles(tmp_path, counts=np.array([24] * 10 + [25]))
    with pytest.raises(agree.AgreeError):
        agree.cycles_case(tmp_path, VDD, 10)


def test_cycles_case_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.cycles_case(tmp_path, VDD, 10)
    synthetic_cycles(tmp_path)
    errors = (tmp_path / "cycles_errors.txt").read_text().splitlines()
    (tmp_path / "cycles_errors.txt").write_text("\n".join(errors[:4] + [errors[4].replace("e", "x", 1)] + errors[5:]))
    with pytest.raises(agree.AgreeError):
        agree.cycles_case(tmp_path, VDD, 10)

    synthetic_cycles(tmp_path)
    lines = (tmp_path / "cycles.txt").read_text().splitlines()
    (tmp_path / "cycles.txt").write_text("\n".join(lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:]))
    with pytest.raises(agree.AgreeError):
        agree.cycles_case(tmp_path, VDD, 10)

    synthetic_cycles(tmp_path)
    lines = (tmp_path / "cycles.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(xcore.vint)", "v(xcore.vx)")
    (tmp_path / "cycles.txt").write_text("\n".join(lines))
    with pytest.raises(agree.AgreeError):
        agree.cycles_case(tmp_path, VDD, 10)


@pytest.mark.parametrize("up_before, expected", [(True, 100e-9), (False, 125e-9)])
def test_comparison_start_follows_up(up_before, expected):
    ref = np.arange(0, 300e-9, T)
    assert agree.comparison_start(112e-9, -10e-9, ref, up_before) == expected


@pytest.mark.parametrize("error, expected", [(2e-9, 100e-9), (-2e-9, 125e-9)])
def test_comparison_start_from_the_step(error, expected):
    ref = np.arange(0, 300e-9, T)
    assert agree.comparison_start(102e-9 if error > 0 else 123e-9, error, ref) == expected


CURVE = [(0.45, 0.88e9), (0.65, 0.92e9), (0.85, 0.96e9), (1.05, 1.0e9), (1.25, 1.04e9)]


def stand_in_run(words, placement, middle=0.85, swing=0.1):
    time = np.arange(0, 2e-6, 20e-12)
    vctrl = middle + swing * np.sin(2 * np.pi * time / 1.3e-6)
    low, high = (CURVE[1][1] - CURVE[0][1]) / 0.2, (CURVE[-1][1] - CURVE[-2][1]) / 0.2
    frequency = np.interp(vctrl, *zip(*CURVE))
    frequency = np.where(vctrl < 0.45, CURVE[0][1] + (vctrl - 0.45) * low, frequency)
    frequency = np.where(vctrl > 1.25, CURVE[-1][1] + (vctrl - 1.25) * high, frequency)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)])
    counts = 30 + np.concatenate([[0], np.cumsum(words)]) + placement
    edges = np.interp(counts, phase, time)
    return {"time": time, "v(xcore.vctrl)": vctrl}, edges


def test_stand_in_words_despite_edge_placement():
    words = np.array([23, 23, 26, 23, 24, 25, 22, 26, 24, 24] * 3)
    placement = 0.15 * np.cos(np.arange(words.size + 1) * 2.1)
    data, edges = stand_in_run(words, placement)
    found, slack = agree.stand_in_words(data, edges, CURVE)
    assert list(found) == list(words)
    assert slack <= 0.31


@pytest.mark.parametrize("middle", [0.45, 1.25])
def test_stand_in_words_outside_the_window(middle):
    # d_osc carries its end segments on, so a run below or above the curve keeps whole ratios
    words = np.array([23, 23, 26, 23, 24, 25, 22, 26, 24, 24] * 3)
    data, edges = stand_in_run(words, np.zeros(words.size + 1), middle=middle, swing=0.15)
    found, slack = agree.stand_in_words(data, edges, CURVE)
    assert list(found) == list(words)
    assert slack < 0.05


def test_stand_in_words_refuse_half_cycles():
    words = np.array([24] * 12)
    placement = np.zeros(words.size + 1)
    placement[6] = 0.45
    data, edges = stand_in_run(words, placement)
    with pytest.raises(agree.AgreeError):
        agree.stand_in_words(data, edges, CURVE)


# MODEL PARAMETERS

def test_model_curve_puts_in_the_middle_point_on_the_line():
    curve = [(0.45, 0.88e9), (0.65, 0.92e9), (0.8347, 0.953e9), (0.8947, 0.967e9), (1.25, 1.04e9)]
    points = dict(agree.model_curve(curve, 1.01))
    assert points[0.85] == pytest.approx(1.01 * np.interp(0.85, *zip(*curve)))
    assert points[0.45] == pytest.approx(1.01 * 0.88e9)
    with pytest.raises(agree.AgreeError):
        agree.model_curve([(0.5, 0.88e9), (0.85, 0.96e9), (1.25, 1.04e9)])


def test_charge_rows_pad_to_three_levels():
    rows = [{"error": error * 1.01, "q_ctrl": error * 1e-4, "q_int": 0.0} for error in (-2e-9, 0.0, 2e-9)]
    table = agree.charge_rows({0.62: rows, 0.86: rows}, [-2e-9, 0.0, 2e-9])
    assert [level for level, _ in table] == [0.62, 0.86, 0.96]
    assert table[2][1] == table[1][1]
    assert table[0][1][0][1] == pytest.approx(-2e-9 / 1.01 * 1e-4)
    assert agree.charge_levels([0.861, 0.6204, 0.8655]) == [0.62, 0.861]


# MODEL RUNS

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return agree.compile_model(tmp_path_factory.mktemp("agree"))


def table_case(step=2.5e-9, count=10):
    """A start at the tt test table's lock value for 960 MHz in band 10, with the step given."""
    vco = [(0.45, 8.9063e8), (0.85, 9.7539e8)]
    lock = np.interp(24 * 40e6, [vco[0][1], vco[1][1]], [vco[0][0], vco[1][0]])
    handover = 300e-9 + step
    edges = handover + T * np.arange(count + 1)
    return agree.Case(10, handover, 280e-9, (279e-9, lock, lock), (300e-9, T), [24] * count, edges,
                      np.full(count + 1, step))


def model_run(image, folder, case, scale=None):
    edges = agree.run_model(image, folder, "case", TABLE, case, scale)
    return agree.model_errors(case, edges)


@pytest.mark.parametrize("step", [2.5e-9, -2.2e-9])
def test_model_against_itself_is_zero(image, tmp_path, step):
    case = table_case(step)
    errors = model_run(image, tmp_path, case)
    assert errors[0] == pytest.approx(step, abs=1e-15)
    assert abs(errors[-1]) < 0.5 * abs(step)
    assert agree.cycles_agreement(errors, model_run(image, tmp_path, case)) == 0


@pytest.mark.parametrize("scale", [1.005, 0.995])
def test_model_vco_offset_fails(image, tmp_path, scale):
    case = table_case()
    base = model_run(image, tmp_path, case)
    assert agree.cycles_agreement(base, model_run(image, tmp_path, case, scale)) > 20


def fixture_run(image, tmp_path, scale=None):
    """The tt ten-cycle run's errors and the model's from the case that bench/agree.py wrote for it."""
    table = np.loadtxt(TT / "cycles_errors.txt")
    case_path = tmp_path / "agree_cycles.case"
    case_path.write_text((TT / "agree_cycles.case").read_text())
    reference = next(line for line in case_path.read_text().splitlines() if line.startswith("reference"))
    first, period = (float(value) for value in reference.split()[1:3])
    edges = agree.run_case(image, case_path, TT / "agree_cycles.params", table.shape[0] - 1, scale)
    grid = first + period * np.arange(-2, 20)
    return table[:, 1], measure.phase_errors(grid, np.concatenate([[table[0, 0]], edges]))


def test_model_follows_tt_transistor_run(image, tmp_path):
    transistor, model = fixture_run(image, tmp_path)
    assert model[0] == pytest.approx(transistor[0], abs=2e-12)
    assert agree.cycles_agreement(transistor, model) == pytest.approx(6.1, abs=0.5)


@pytest.mark.parametrize("scale", [1.005, 0.995])
def test_tt_transistor_run_fails_a_vco_offset(image, tmp_path, scale):
    transistor, model = fixture_run(image, tmp_path, scale)
    assert agree.cycles_agreement(transistor, model) > 20


@pytest.mark.parametrize("drop", ["handover", "word", "reference", "state"])
def test_model_refuses_incomplete_case(image, tmp_path, drop):
    lines = agree.case_text(table_case(), "test").splitlines()
    (tmp_path / "bad.case").write_text("\n".join(line for line in lines if not line.startswith(drop)) + "\n")
    with pytest.raises(agree.AgreeError):
        agree.run_case(image, tmp_path / "bad.case", TABLE, 10)


def test_model_refuses_garbled_and_missing_files(image, tmp_path):
    case = table_case()
    text = agree.case_text(case, "test").replace("word 24", "word 2x4", 1)
    (tmp_path / "garbled.case").write_text(text)
    with pytest.raises(agree.AgreeError):
        agree.run_case(image, tmp_path / "garbled.case", TABLE, 10)
    with pytest.raises(agree.AgreeError):
        agree.run_model(image, tmp_path, "case", tmp_path / "none.params", case)
    with pytest.raises(agree.AgreeError):
        agree.run_case(image, tmp_path / "none.case", TABLE, 10)


def test_model_refuses_a_short_run(image, tmp_path):
    (tmp_path / "short.case").write_text(agree.case_text(table_case(), "test"))
    with pytest.raises(agree.AgreeError):
        agree.run_case(image, tmp_path / "short.case", TABLE, 11)


# MODEL PUMP

@pytest.mark.parametrize("error", [2e-9, 8e-9, 15e-9, -8e-9, -15e-9])
def test_model_pump_delivers_the_table_for_long_pulses(tmp_path, error):
    image = tmp_path / "pulse.vvp"
    sources = [ROOT / path for path in ("model/params.sv", "model/filter.sv", "model/pfd_pump.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "pump_pulse", "-o", str(image), *sources,
                           ROOT / "tests/cases/pump_pulse.sv"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(image), f"+params={TABLE}", f"+error={error}", "+level=0.85"],
                          capture_output=True, text=True)
    found = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("charge ")]
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    charge, measured = (float(value) for value in found[0])
    rows = [line.split()[2:] for line in TABLE.read_text().splitlines() if line.startswith("pump_q 0.85 ")]
    errors, q_ctrl, q_int = (np.array(column, dtype=float) for column in zip(*rows))
    expected = np.interp(error, errors, q_ctrl + q_int)
    assert measured == pytest.approx(error, abs=1e-15)
    assert charge == pytest.approx(expected, rel=0.002)



def settle_case(first=0.0, period=25e-9):
    return agree.Case(band=10, handover=first, pump_on=first - 1e-9, state=(0.0, 0.8, 0.8),
                      reference=(first, period), words=[24] * 6, edges=np.zeros(6), errors=np.zeros(6))


def test_model_settle_time_known_answer():
    case = settle_case()
    lags = np.array([10e-9, 8e-9, 5e-9, 3e-9, 1e-9, 0.5e-9])
    edges = np.arange(6) * 25e-9 + lags
    assert agree.model_settle_us(case, edges, case.pump_on) == pytest.approx((75e-9 + 3e-9 + 1e-9) * 1e6)


def test_model_settle_time_unsettled_is_none():
    case = settle_case()
    edges = np.arange(6) * 25e-9 + np.array([10e-9, 8e-9, 5e-9, 3e-9, 1e-9, 6e-9])
    assert agree.model_settle_us(case, edges, case.pump_on) is None
