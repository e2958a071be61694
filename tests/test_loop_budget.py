import math

import numpy as np
import pytest

from budget import loop_budget
from budget.loop_budget import Loop

R, C1, C2 = 6.3e3, 200e-12, 4e-12
FREF = 40e6


def type2_crossover(kvco, n, current, r, c1):
    # |L| = K sqrt(1 + (w R C1)^2) / w^2 with K = I Kvco / (N C1), solved for |L| = 1
    gain = current * kvco / (n * c1)
    tau = r * c1
    square = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4.0 * gain ** 2)) / 2.0
    return math.sqrt(square)


def band_table(bands):
    """Rows of (band, vctrl, f) for bands given as {band: (f at 0.45, 0.85, 1.25 V)}."""
    return [(band, vctrl, frequency) for band, values in bands.items()
            for vctrl, frequency in zip((0.45, 0.85, 1.25), values)]


# FILTER

def test_transimpedances_against_nodal_solution():
    s = 2j * math.pi * 1.3e6
    z_ctrl, z_int = loop_budget.transimpedances(s, R, C1, C2)
    matrix = np.array([[s * C2 + 1 / R, -1 / R], [-1 / R, s * C1 + 1 / R]])
    into_ctrl = np.linalg.solve(matrix, [1.0, 0.0])
    into_int = np.linalg.solve(matrix, [0.0, 1.0])
    assert z_ctrl == pytest.approx(into_ctrl[0], rel=1e-12)
    assert z_int == pytest.approx(into_int[0], rel=1e-12)
    assert abs(z_ctrl) > abs(z_int)


# MARGIN AND BANDWIDTH

def test_plain_type2_loop():
    loop = Loop(200e6, 25, 100e-6, R, C1, 0.0, FREF, sampling_delay=False)
    omega = type2_crossover(200e6, 25, 100e-6, R, C1)
    assert loop.crossover_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * R * C1)),
                                                    abs=1e-4)


def test_sampling_delay_subtracts_half_a_period():
    plain = Loop(200e6, 25, 100e-6, R, C1, 0.0, FREF, sampling_delay=False)
    delayed = Loop(200e6, 25, 100e-6, R, C1, 0.0, FREF, sampling_delay=True)
    omega = type2_crossover(200e6, 25, 100e-6, R, C1)
    expected = math.atan(omega * R * C1) - omega / FREF / 2.0
    assert delayed.crossover_hz() == pytest.approx(plain.crossover_hz(), rel=1e-9)
    assert delayed.phase_margin_deg() == pytest.approx(math.degrees(expected), abs=1e-4)


def test_boost_enters_integral_path_only():
    # With C2 = 0 a boost into vint moves the zero to R C1 Ib / (Ib + Ibst)
    base, boost = 100e-6, 300e-6
    loop = Loop(200e6, 25, base, R, C1, 0.0, FREF, boost_a=boost, sampling_delay=False)
    tau = R * C1 * base / (base + boost)
    omega = type2_crossover(200e6, 25, base + boost, tau / C1, C1)
    assert loop.crossover_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)


def test_boost_share_enters_proportional_path():
    # With C2 = 0 the share adds to the proportional path, so the zero sits at R C1 (Ib + Is) / Itotal
    base, share, boost = 100e-6, 30e-6, 300e-6
    loop = Loop(200e6, 25, base, R, C1, 0.0, FREF, boost_a=boost, sampling_delay=False, boost_ctrl_a=share)
    total = base + share + boost
    tau = R * C1 * (base + share) / total
    omega = type2_crossover(200e6, 25, total, tau / C1, C1)
    assert loop.crossover_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)


def test_boost_share_raises_the_boosted_margin():
    without = Loop(200e6, 25, 75e-6, R, C1, C2, FREF, boost_a=400e-6)
    with_share = Loop(200e6, 25, 75e-6, R, C1, C2, FREF, boost_a=400e-6, boost_ctrl_a=35e-6)
    assert with_share.phase_margin_deg() > without.phase_margin_deg() + 5.0
    assert with_share.crossover_hz() > without.crossover_hz()


@pytest.mark.parametrize("share", [math.nan, -100e-6, -150e-6])
def test_garbled_share_raises(share):
    with pytest.raises(ValueError):
        Loop(200e6, 25, 100e-6, R, C1, C2, FREF, boost_a=300e-6, boost_ctrl_a=share)


def test_nominal_loop_matches_loop_equations():
    base = Loop(200e6, 25, 100e-6, R, C1, C2, FREF)
    boost = Loop(200e6, 25, 100e-6, R, C1, C2, FREF, boost_a=300e-6)
    assert base.crossover_hz() == pytest.approx(0.79e6, rel=0.02)
    assert 65.0 < base.phase_margin_deg() < 72.0
    assert 38.0 < boost.phase_margin_deg() < 50.0
    assert boost.crossover_hz() > base.crossover_hz()


@pytest.mark.parametrize("field, value", [
    ("c1_f", -200e-12), ("c2_f", -1e-12), ("r_ohm", 0.0), ("kvco_hz_v", math.nan),
    ("pump_a", -1e-6), ("boost_a", math.inf), ("n", "25x"),
])
def test_garbled_loop_raises(field, value):
    values = dict(kvco_hz_v=200e6, n=25, pump_a=100e-6, r_ohm=R, c1_f=C1, c2_f=C2)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


# OPERATING POINTS

def test_kvco_taken_at_the_lock_voltage():
    # Band 3 meets 1000 MHz at 0.65 V on its lower segment (150 MHz/V) and band 4
    # meets it at 1.05 V on its upper segment (250 MHz/V)
    table = band_table({3: (970e6, 1030e6, 1130e6), 4: (900e6, 950e6, 1050e6)})
    points = loop_budget.operating_points(table, FREF, [25.0])
    found = {band: (vctrl, kvco) for band, _, vctrl, kvco in points}
    assert found[3] == pytest.approx((0.65, 150e6))
    assert found[4] == pytest.approx((1.05, 250e6))


def test_kvco_on_a_table_point_is_the_mean_slope():
    table = band_table({5: (900e6, 1000e6, 1200e6)})
    points = loop_budget.operating_points(table, FREF, [25.0])
    assert len(points) == 1
    assert points[0][2:] == pytest.approx((0.85, 375e6))


def test_band_outside_window_is_left_out():
    table = band_table({0: (700e6, 740e6, 780e6), 9: (960e6, 1000e6, 1040e6)})
    points = loop_budget.operating_points(table, FREF, [24.0])
    assert [point[0] for point in points] == [9]


# WORST CASE

def figures_for(table, gain_up, gain_dn):
    return loop_budget.loop_figures(table, gain_up, gain_dn, 300e-6, R, C1, C2,
                                    band=8, n=25.0, fref_hz=FREF, n_values=[24.0, 25.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_in_either_order(order):
    bands = {8: (900e6, 1000e6, 1100e6), 9: (880e6, 950e6, 1250e6)}
    table = band_table(dict(list(bands.items())[::order]))
    figures = figures_for(table, 100e-6, 100e-6)

    # Band 9 meets 960 and 1000 MHz on its 750 MHz/V segment, and N = 24 has the higher Kvco/N
    expected = Loop(750e6, 24.0, 100e-6, R, C1, C2, FREF, boost_a=300e-6).phase_margin_deg()
    assert figures["pm_boost_deg"] == pytest.approx(expected, abs=1e-6)
    assert (figures["pm_boost_worst"]["band"], figures["pm_boost_worst"]["n"]) == (9, 24.0)
    nominal = Loop(250e6, 25.0, 100e-6, R, C1, C2, FREF)
    assert figures["bw_base_mhz"] == pytest.approx(nominal.crossover_hz() / 1e6, rel=1e-9)
    assert figures["bw_base_max_mhz"] > figures["bw_base_mhz"]


@pytest.mark.parametrize("gains", [(90e-6, 130e-6), (130e-6, 90e-6)])
def test_worst_gain_in_either_order(gains):
    table = band_table({8: (900e6, 1000e6, 1100e6)})
    figures = figures_for(table, *gains)
    margins = [Loop(250e6, n, gain, R, C1, C2, FREF, boost_a=300e-6).phase_margin_deg()
               for n in (24.0, 25.0) for gain in gains]
    assert max(margins) - min(margins) > 1.0
    assert figures["pm_boost_deg"] == pytest.approx(min(margins), abs=1e-6)
    nominal = Loop(250e6, 25.0, 110e-6, R, C1, C2, FREF)
    assert figures["bw_base_mhz"] == pytest.approx(nominal.crossover_hz() / 1e6, rel=1e-9)


# GARBLED INPUT

@pytest.mark.parametrize("table", [
    [],
    [(8, 0.45, 900e6)],
    [(8, 0.45, 900e6), (8, 0.85, math.nan), (8, 1.25, 1100e6)],
    [(8, 0.45, 900e6), (8, 0.85, -1e9), (8, 1.25, 1100e6)],
    [(8, 0.45, 900e6), (8, 0.45, 1000e6), (8, 1.25, 1100e6)],
    [(8.5, 0.45, 900e6), (8.5, 0.85, 1000e6), (8.5, 1.25, 1100e6)],
    [(8, 0.45, 900e6, 1.0)],
])
def test_garbled_vco_table_raises(table):
    with pytest.raises(ValueError):
        figures_for(table, 100e-6, 100e-6)


def test_unreachable_n_raises():
    table = band_table({8: (900e6, 1000e6, 1100e6)})
    with pytest.raises(ValueError):
        loop_budget.loop_figures(table, 100e-6, 100e-6, 300e-6, R, C1, C2, band=8, n=25.0,
                                 fref_hz=FREF, n_values=[20.0, 25.0])


@pytest.mark.parametrize("change", [
    {"gain_up_a": math.nan}, {"gain_dn_a": -1e-6}, {"boost_a": -1e-6}, {"c1_f": -1e-12},
    {"band": 5}, {"n": 24.5},
])
def test_garbled_figure_inputs_raise(change):
    values = dict(vco_table=band_table({8: (900e6, 1000e6, 1100e6)}), gain_up_a=100e-6,
                  gain_dn_a=100e-6, boost_a=300e-6, r_ohm=R, c1_f=C1, c2_f=C2, band=8, n=25.0,
                  fref_hz=FREF, n_values=[24.0, 25.0])
    values.update(change)
    with pytest.raises(ValueError):
        loop_budget.loop_figures(**values)


def test_slowest_pole_of_the_second_order_loop():
    # With C2 at zero the loop is s^2 + (K I R) s + K I / C1, whose roots are known
    loop = Loop(kvco_hz_v=2e8, n=25, pump_a=70e-6, r_ohm=8.2e3, c1_f=200e-12, c2_f=0.0)
    gain = 2e8 / 25 * 70e-6
    roots = np.roots([1.0, gain * 8.2e3, gain / 200e-12])
    assert loop.slowest_time_constant_s() == pytest.approx(1 / np.min(-roots.real), rel=1e-6)
    assert loop.slowest_time_constant_s() == pytest.approx(1.3815e-6, rel=1e-3)


def test_slowest_pole_nears_the_zero_as_the_gain_grows():
    # Past critical damping the slow pole tends to the zero at 1 / (R C1) from above
    taus = [Loop(kvco_hz_v=kvco, n=25, pump_a=70e-6, r_ohm=8.2e3, c1_f=200e-12, c2_f=4e-12).slowest_time_constant_s()
            for kvco in (2e8, 4e8, 8e8)]
    assert taus[0] < taus[1] < taus[2] < 8.2e3 * 200e-12


def test_slowest_pole_refuses_an_unstable_loop():
    with pytest.raises(ValueError):
        Loop(kvco_hz_v=2e8, n=25, pump_a=70e-6, r_ohm=8.2e3, c1_f=200e-12, c2_f=4e-12,
             boost_ctrl_a=-69e-6, boost_a=5e-3).slowest_time_constant_s()
