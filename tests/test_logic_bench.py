import pytest

from bench import logic

CLOSURE = "R4 closure step_ns=+15 wide_pulses=7 locked_after_cycles=75 clean_cycles=68 locked=1"

GOOD = "\n".join(
    [f"cold_start tt nf=20.00000 band=4 expected=4 lock_us=10.15 locked=1" for _ in range(12)]
    + ["slow_count first=8 second=12"]
    + ["reference_loss high flag_periods=1.00", "reference_loss  low flag_periods=2.03"]
    + ["no_band nf=30.0 cal_fail=1", "no_band nf=27.9 corner=ss cal_fail=1"]
    + ["R4 step_ns=+10 locked_drop_cycles=3", "R4 step_ns=-10 locked_drop_cycles=4"]
    + [CLOSURE]
    + ["R5 delay_ns=0 using_pll_stayed=1", "S5 delay_ns=5 using_pll_stayed=1"]
    + ["S4 stopped=high flag_periods=1.02", "S4 stopped= low flag_periods=2.12"]
    + ["C3 corner=ss holdover_offset_pct=+1.00 bypass=1 shortest_ps=550"]
    + ["C6 corner=ss stopped=high flag_periods=1.44", "C6 corner=ss stopped= low flag_periods=2.21"]
    + ["S2 corner=tt ramp_us=200 locked_drops=0 ref_lost_flags=0 locked=1"]
    + ["C2 search corner=ff scale=1.00 nf=24.89999 false_ref_lost=0 aperture_hits=5"]
    + ["C2 search corner=ff scale=1.25 nf=19.50000 false_ref_lost=0 aperture_hits=9"]
    + ["C2 lock nf=20.53125 false_ref_lost=0", "C2 lock nf=24.90000 false_ref_lost=0"]
    + ["failures = 2", "cases = 3"]
) + "\n"


def test_counts_read():
    assert logic.parse(GOOD) == (2, 3)


def test_missing_failures_line():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("failures = 2\n", ""))


def test_garbled_cases_line():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("cases = 3", "cases = three"))


def test_repeated_failures_line():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD + "failures = 0\n")


def test_missing_case_line():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("R5 delay_ns=0 using_pll_stayed=1\n", ""))


def test_short_run_leaves_out_long_lock():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("C2 lock")) + "\n"
    assert logic.parse(text, short=True) == (2, 3)
    with pytest.raises(logic.BenchError):
        logic.parse(text)


def test_missing_review_case_line():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("C6 corner=ss stopped=high flag_periods=1.44\n", ""))


def test_missing_closure_step_line():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace(CLOSURE + "\n", ""))


def test_short_run_keeps_search_lines():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("C2")) + "\n"
    with pytest.raises(logic.BenchError):
        logic.parse(text, short=True)


def test_child_cpu_counts_a_busy_child():
    import subprocess
    import sys
    before = logic.children_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert logic.children_cpu() > before
