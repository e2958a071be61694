import pytest

from bench import logic

GOOD = "\n".join(
    [f"cold_start tt nf=20.00000 band=4 expected=4 lock_us=10.15 locked=1" for _ in range(12)]
    + ["slow_count first=8 second=12"]
    + ["reference_loss high flag_periods=1.00", "reference_loss  low flag_periods=2.03"]
    + ["no_band nf=30.0 cal_fail=1", "no_band nf=27.9 corner=ss cal_fail=1"]
    + ["R4 step_ns=+10 locked_drop_cycles=3", "R4 step_ns=-10 locked_drop_cycles=4"]
    + ["R5 delay_ns=0 using_pll_stayed=1", "S5 delay_ns=5 using_pll_stayed=1"]
    + ["C2 nf=20.53125 false_ref_lost=0", "C2 nf=24.90000 false_ref_lost=0"]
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
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("C2")) + "\n"
    assert logic.parse(text, short=True) == (2, 3)
    with pytest.raises(logic.BenchError):
        logic.parse(text)
