import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "bench" / "pdvc_pump_drawn.sp").read_text()
STANDIN = ROOT / "tests" / "cases" / "pdvc_pump_drawn_standin.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(tmp_path, deck=DECK, i_up="450u", i_dn="420u"):
    title, rest = deck.split("\n", 1)
    text = (f"{title}\n.param vdd=1.8\n.include {STANDIN}\n"
            f".param i_up_standin={i_up} i_dn_standin={i_dn}\n{rest}")
    (tmp_path / "drawn.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "drawn.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = {}
    for name, value in re.findall(r"^(i_\w+_ua) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures, result.stdout


# KNOWN CURRENTS
def test_reads_both_currents(tmp_path):
    figures, _ = run_deck(tmp_path, i_up="450u", i_dn="420u")
    assert figures["i_up_10ns_ua"] == pytest.approx(450, rel=0.01)
    assert figures["i_dn_10ns_ua"] == pytest.approx(420, rel=0.01)


def test_smaller_current_in_either_order(tmp_path):
    up_low, _ = run_deck(tmp_path, i_up="380u", i_dn="460u")
    down_low, _ = run_deck(tmp_path, i_up="460u", i_dn="380u")
    assert up_low["i_10ns_ua"] == pytest.approx(380, rel=0.01)
    assert down_low["i_10ns_ua"] == pytest.approx(380, rel=0.01)


# MISSING OR WRONG INPUT
def test_no_figure_without_a_dn_pulse(tmp_path):
    deck = DECK.replace("xdn_drive dn_n vss", "xdn_drive vdd vss", 1)
    assert deck != DECK
    figures, output = run_deck(tmp_path, deck)
    assert "i_10ns_ua" not in figures
    assert "measurements missing" in output


def test_no_figure_when_dn_sources(tmp_path):
    figures, _ = run_deck(tmp_path, i_up="450u", i_dn="-420u")
    assert "i_10ns_ua" not in figures


def test_no_figure_when_the_run_ends_before_the_dn_reading(tmp_path):
    deck = DECK.replace("tran 50p 51.5n 0 100p", "tran 50p 50.5n 0 100p", 1)
    assert deck != DECK
    figures, output = run_deck(tmp_path, deck)
    assert "i_10ns_ua" not in figures
    assert "measurements missing" in output
