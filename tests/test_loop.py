import importlib.util
import os
import subprocess
import sys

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
    text = loop.settling_core(curve, 0.22e-9)
    assert ".subckt waspclk_settling_core" in text
    assert "delay=2.2000e-10" in text
    assert ".model divider_next d_genlut" in text
    for name in ("xvco ", "xoutbuf ", "xmmd ", "xmux ", "cw_vp ", "cw_vn ", "cw_clk_out ", "cw_used_pll ",
                 "cw_mod0 ", "cw_mod4 "):
        assert name not in text
    assert "settling_clock v1=0.4500 f1=0.900000" in text
    assert "v7=1.2500 f7=1.070000" in text
    assert "xpdvc_pump " in text and "xpfd " in text and "xlpf " in text and "xbias " in text


def test_settling_core_refuses_changed_core(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/waspclk_core.spice").write_text(".subckt waspclk_core a b\nxvco a b vco\n.ends\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.LoopError):
        loop.settling_core([(0.45, 0.9e9)], 0.2e-9)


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


# REFERENCE WITH A PHASE STEP

@pytest.mark.parametrize("sign", [1, -1])
def test_stepped_reference_holds_then_steps(sign):
    first, previous, delay = 239.33e-9, 214.22e-9, 0.15e-9
    edges = loop.stepped_reference(first, previous, sign, delay, 502e-9) + delay
    held = edges[np.argmin(np.abs(edges - previous))]
    stepped = edges[np.argmin(np.abs(edges - first))]
    assert previous - held == pytest.approx(sign * loop.HELD_ERROR, abs=1e-13)
    assert first - stepped == pytest.approx(sign * loop.STEP, abs=1e-13)
    before, after = edges[edges <= held], edges[edges >= stepped]
    assert np.allclose(np.diff(before), loop.T_REF) and np.allclose(np.diff(after), loop.T_REF)
    assert 0 <= edges[0] - delay < loop.T_REF and after[-1] < 502e-9 + delay


def test_reference_source_forms():
    assert loop.reference_source(1e-9).startswith("vref ref_src 0 pulse 0 {vdd} 1.000000e-09 100p 100p")
    line = loop.reference_source([5e-9, 30e-9])
    assert line.split()[4:8] == ["0", "0", "5.000000e-09", "0"]
    assert "1.750000e-08 {vdd} 1.760000e-08 0" in line
    with pytest.raises(loop.LoopError):
        loop.reference_source([5e-9, 12e-9])
    with pytest.raises(loop.LoopError):
        loop.reference_source([-1e-9, 30e-9])


# DRIVEN RUNS

class Folder:
    def __init__(self, path):
        self.folder = path
        self.runs = {}


def driven(tmp_path, body):
    deck = "\n".join(["driven run", "vclock a 0 pulse 0 1 10n 1n 1n 8n 20n", "ra a 0 1k", *body, ".end"])
    return loop.Session(Folder(tmp_path), "driven", deck, 100e-9, 0.5e-9)


def test_session_stops_on_events_and_counts(tmp_path):
    session = driven(tmp_path, [])
    assert session.run_until("v(a) > 0.5") == pytest.approx(10.5e-9, abs=0.6e-9)
    assert session.run_until("v(a) < 0.5") == pytest.approx(19.5e-9, abs=0.6e-9)
    assert session.run_until("time > 42n") == pytest.approx(42e-9, abs=0.6e-9)
    session.write(["v(a)"])
    assert session.run_until("v(a) > 5") is None
    run = session.close()
    assert run["points"] > 0 and run["cpu_s"] >= 0
    data = loop.read(Folder(tmp_path), "driven", ["v(a)"])
    assert data["time"][-1] == pytest.approx(42e-9, abs=0.6e-9)


def test_session_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(loop.LoopError, match="unknown subckt"):
        session = driven(tmp_path, ["xmissing a 0 nothing_here"])
        session.run_until(None)
        session.close()


# SETTLING FIGURES

def settling_data(errors, vint_slope, enable=200e-9, step=50e-12):
    """Square clocks at 1.8 V whose divided edges lag the reference by the given errors after closure."""
    period = loop.T_REF
    ref_edges = np.arange(int(enable / period) + len(errors) + 2) * period + 1e-9
    closed = np.nonzero(ref_edges > enable + 0.5e-9)[0][:len(errors)]
    div_edges = ref_edges[:closed[-1] + 1].copy()
    div_edges[closed] += errors
    time = np.arange(0, ref_edges[-1] + 0.5 * period, step)

    def square(edges, width=0.5 * period):
        high = np.zeros_like(time, dtype=bool)
        for edge in edges:
            high |= (time >= edge) & (time < edge + width)
        return np.where(high, 1.8, 0.0)

    after = np.clip(time - enable, 0, None)
    return {
        "time": time,
        "v(ref_clk)": square(ref_edges),
        "v(div)": square(div_edges),
        "v(pump_en_out)": np.where(time > enable, 1.8, 0.0),
        "v(xcore.vint)": 0.84 + vint_slope * after,
        "v(xcore.up)": np.where((time > 230e-9) & (time < 242e-9), 1.8, 0.0),
        "v(xcore.dn)": np.zeros_like(time),
        "v(xcore.xpfd.dn_raw)": square(div_edges + 0.1e-9, 0.5e-9),
        "v(ref_miss)": np.zeros_like(time),
        "v(wide)": np.zeros_like(time),
        "v(locked_mon)": np.where(time > enable + 60 * period, 1.8, 0.0),
    }


FIT = {"settle_ratio": (23, 58982), "curve": [(0.45, 0.9e9), (0.85, 0.96e9), (1.25, 1.02e9)]}


def test_settling_figures_settled_and_pulling_in(tmp_path):
    setup = Folder(tmp_path)
    setup.vdd = 1.8
    errors = np.concatenate([np.linspace(6e-9, 1e-9, 20), np.full(140, -0.1e-9)])
    figures = loop.settling_figures(setup, FIT, settling_data(errors, 0.2e3))
    assert figures["settle_locked"] == 1
    assert figures["settle_final_error_ns"] == pytest.approx(-0.1, abs=0.01)
    assert figures["settle_longest_pulse_ns"] == pytest.approx(12, abs=0.1)
    assert figures["settle_boosted"] == 1
    assert figures["settle_vint_slope_mv_us"] == pytest.approx(0.2, rel=0.02)
    assert figures["settle_us"] == pytest.approx(0.2049, abs=1e-3)
    assert figures["settle_div_edges"] == figures["settle_dn_pulses"] == 160
    assert figures["settle_flag_us"] == pytest.approx(60 * 25e-3, abs=0.03)
    assert figures["settle_flag_error_ns"] == pytest.approx(-0.1, abs=0.01)
    assert figures["settle_wide_in_window"] == 0 and figures["settle_miss_in_window"] == 0

    # vint still moving 2 mV/us, or the errors still drifting by 0.5 ns over the window
    assert loop.settling_figures(setup, FIT, settling_data(errors, 2e3))["settle_locked"] == 0
    drifting = np.concatenate([errors[:40], np.linspace(-0.6e-9, 0.4e-9, 120)])
    assert loop.settling_figures(setup, FIT, settling_data(drifting, 0.2e3))["settle_locked"] == 0
    assert np.loadtxt(tmp_path / "settling_errors.txt").shape == (160, 2)


def test_settling_figures_refuse_a_short_run(tmp_path):
    setup = Folder(tmp_path)
    setup.vdd = 1.8
    with pytest.raises(loop.LoopError):
        loop.settling_figures(setup, FIT, settling_data(np.full(60, 0.1e-9), 0.0))
    with pytest.raises(loop.LoopError):
        loop.settling_figures(setup, FIT, settling_data(np.concatenate([np.full(130, 0.1e-9), [5e-9]]), 0.0))


# STAND-IN DIVIDER

def divide(table, ratios, cycles):
    """Clock the table's counter through VCO cycles, the ratio read at each cycle; rising divided edges."""
    entries = len(table) // 6
    count, high, edges = 0, 0, []
    for cycle in range(cycles):
        index = count + 32 * ratios(cycle)
        following = sum(int(table[bit * entries + index]) << bit for bit in range(5))
        rising = int(table[5 * entries + index])
        if rising and not high:
            edges.append(cycle)
        count, high = following, rising
    return np.array(edges)


def test_divider_table_divides_by_each_ratio():
    table = loop.divider_table()
    assert len(table) == 6 * 1024 and set(table) == {"0", "1"}
    for ratio in (16, 17, 24, 25, 31):
        # the first edge comes one cycle after reset, then every ratio
        assert np.all(np.diff(divide(table, lambda cycle: ratio, 20 * ratio))[1:] == ratio)
    # high for the first eight VCO periods of each period
    entries = len(table) // 6
    highs = [int(table[5 * entries + count + 32 * 25]) for count in range(25)]
    assert highs == [1] * 7 + [0] * 17 + [1]


def test_divider_table_takes_a_ratio_loaded_after_the_edge():
    # The next ratio is loaded two cycles after each divided edge, as the logic does
    words = [20, 27, 17, 31, 24, 24]
    table = loop.divider_table()
    entries = len(table) // 6
    count, high, edges, ratio, pending = 0, 0, [], words[0], []
    for cycle in range(200):
        if pending and pending[0][0] == cycle:
            ratio = pending.pop(0)[1]
        index = count + 32 * ratio
        following = sum(int(table[bit * entries + index]) << bit for bit in range(5))
        rising = int(table[5 * entries + index])
        if rising and not high:
            edges.append(cycle)
            if len(edges) < len(words):
                pending.append((cycle + 2, words[len(edges)]))
        count, high = following, rising
    assert list(np.diff(edges[1:6])) == words[2:6]


def test_divided_delay_from_edges():
    clock = np.arange(0, 200e-9, 1e-9)
    divided = clock[25::25] + 0.3e-9
    assert loop.divided_delay(clock, divided, 10e-9) == pytest.approx(0.3e-9)
    with pytest.raises(loop.LoopError):
        loop.divided_delay(clock, divided[:1], 10e-9)
    spread = divided + np.array([0, 0.2e-9, 0, 0, 0, 0, 0][:divided.size])
    with pytest.raises(loop.LoopError):
        loop.divided_delay(clock, spread, 10e-9)


# CYCLE CAP

def expected_cap(kvco):
    tau = loop.Loop(kvco, 24 + 58982 / 65536, loop.PUMP_GAIN_FLOOR, *loop.FILTER).slowest_time_constant_s()
    tail = tau * np.log(loop.SETTLE_DROP / (tau * loop.VINT_SLOPE))
    return int(np.ceil(tail / loop.T_REF)) + loop.LOCK_CYCLES + loop.SETTLE_HOLD * loop.SETTLE_CHECK


def test_settle_cap_takes_kvco_at_the_lock_value():
    curve = [(0.45, 0.9e9), (0.85, 0.98e9), (1.25, 1.3e9)]
    low = {"curve": curve, "settle_lock": 0.6, "settle_ratio": (24, 58982)}
    high = dict(low, settle_lock=1.0)
    assert loop.settle_cap(low) == expected_cap(0.2e9)
    assert loop.settle_cap(high) == expected_cap(0.8e9)
    assert loop.settle_cap(low) != loop.settle_cap(high)
    assert 300 < loop.settle_cap(low) < 700


# EDGE COUNT

def edge_data(lost_at=None, step=20e-12):
    time = np.arange(0, 400e-9, step)
    divided = np.arange(30e-9, 390e-9, 25e-9)
    div = np.zeros_like(time)
    dn = np.zeros_like(time)
    for edge in divided:
        div[(time >= edge) & (time < edge + 12e-9)] = 1.8
        if lost_at is None or abs(edge - lost_at) > 1e-9:
            dn[(time >= edge + 0.1e-9) & (time < edge + 0.6e-9)] = 1.8
    return {"time": time, "v(div)": div, "v(xcore.xpfd.dn_raw)": dn, "v(ref_miss)": np.zeros_like(time),
            "v(hold_en_out)": np.where(time > 200e-9, 1.8, 0.0)}


def test_edge_count_counts_and_reads_the_largest_step():
    figures = loop.edge_count(edge_data(), 20e-9, 0.9)
    assert figures["settle_div_edges"] == 15 and figures["settle_dn_pulses"] == 15
    assert figures["settle_div_step_v"] == pytest.approx(1.8)


def test_edge_count_fails_on_the_latch_set_with_hold_en_low():
    data = edge_data()
    time = data["time"]
    data["v(ref_miss)"] = np.where((time > 150e-9) & (time < 160e-9), 1.8, 0.0)
    with pytest.raises(loop.LoopError, match="hold_en low at 150"):
        loop.edge_count(data, 20e-9, 0.9)
    data["v(ref_miss)"] = np.where((time > 250e-9) & (time < 260e-9), 1.8, 0.0)
    assert loop.edge_count(data, 20e-9, 0.9)["settle_div_edges"] == 15


def test_step_guard_reads_the_three_ramps():
    text = "\n".join(loop.step_guard_lines())
    for node in ("timer", "div_rc", "ref_rc"):
        assert f"v(xcore.xpfd.{node})" in text
    assert "{0.36*vdd}" in text and "{0.5*vdd}" in text and "dac_bridge" in text


def test_edge_count_fails_on_a_lost_edge():
    with pytest.raises(loop.LoopError, match="1 divided edges lost"):
        loop.edge_count(edge_data(lost_at=130e-9), 20e-9, 0.9)


# Frequencies at the middle tap of the clean-clone CI run's VCO scans, MHz by band
AT_TAP_TT = [630, 674, 716, 753, 792, 825, 859, 886, 916, 943, 968, 990, 1017, 1039, 1060, 1082]
AT_TAP_SS = [625, 664, 700, 729, 762, 789, 815, 839, 858, 879, 900, 919, 939, 956, 974, 989]


def scan(values):
    return {band: value * 1e6 for band, value in enumerate(values)}


def test_cycles_pair_takes_25_at_the_power_tolerance():
    assert loop.cycles_pair(scan(AT_TAP_TT), loop.POWER_NEAR) == (25, 11)
    assert loop.cycles_pair(scan(AT_TAP_TT), loop.CYCLES_NEAR) == (22, 7)


def test_cycles_pair_falls_back_to_the_closest_ratio():
    assert loop.cycles_pair(scan(AT_TAP_SS), loop.CYCLES_NEAR) == (23, 11)


def test_cycles_pair_never_takes_the_bypass_band():
    values = list(AT_TAP_TT)
    values[8] = 1000
    assert loop.cycles_pair(scan(values), loop.CYCLES_NEAR)[1] != loop.BYPASS_BAND


def test_logic_lines_leave_out_unbuffered_outputs(tmp_path):
    setup = Folder(tmp_path)
    setup.logic = tmp_path / "ctrl.vvp"
    setup.out_bits = 20
    every = "\n".join(loop.logic_lines(setup, 7, 21, 58982))
    trimmed = "\n".join(loop.logic_lines(setup, 7, 21, 58982, loop.STAND_IN_PORTS))
    assert "xbuf_mod4 " in every and "xbuf_band0 " in every and "xbuf_sel " in every
    for name in ("xbuf_mod4 ", "xbuf_band0 ", "xbuf_sel ", "adrive_mod0 "):
        assert name not in trimmed
    for name in ("xbuf_pump_en ", "xbuf_preset1 ", "xbuf_hold_en ", "xbuf_vco_en "):
        assert name in trimmed


# OPTIONS

@pytest.mark.parametrize("arguments", [["--ratio", "25"], ["--band", "15"], ["--ibias", "0"], ["--ibias", "10"]])
def test_bad_options_fail(arguments, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("LOOP_", "SIGNOFF_"))}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "loop.py"), "--folder", str(tmp_path),
                          *arguments], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert run.stderr.startswith("loop: ")
    assert not any(tmp_path.iterdir())
