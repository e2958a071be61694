import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_reset", ROOT / "bench" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_reset)

GOOD = ("unknown ref_lost at 37400\nreset_checks = 49\nreset_unknown = 2\n"
        "reset_releases = 25\nreset_false_lost = 3\n")


# PARSING

def test_count_read():
    assert logic_reset.parse_result(GOOD) == 2


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 49\n",
    "reset_unknown = 0\n",
    "reset_checks = 0\nreset_unknown = 0\n",
    "reset_checks = 49\nreset_unknown = x\n",
    "reset_checks = 49\nreset_unknown = 0\nreset_unknown = 0\n",
])
def test_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic_reset.parse_result(text)


def test_false_lost_read():
    assert logic_reset.parse_false_lost(GOOD) == 3


@pytest.mark.parametrize("text", [
    "",
    "reset_releases = 25\n",
    "reset_false_lost = 0\n",
    "reset_releases = 0\nreset_false_lost = 0\n",
    "reset_releases = 25\nreset_false_lost = -1\n",
    "reset_releases = 25\nreset_false_lost = 0\nreset_false_lost = 0\n",
])
def test_false_lost_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic_reset.parse_false_lost(text)


# LIVE RUNS

def edited_rtl(tmp_path, old, new, *more, name="waspclk_ctrl.sv"):
    text = (ROOT / "rtl" / name).read_text()
    edits = [(old, new)] + list(zip(more[::2], more[1::2]))
    for before, after in edits:
        assert before in text
        text = text.replace(before, after, 1)
    copy = tmp_path / name
    copy.write_text(text)
    return [str(copy) if path.name == name else str(path) for path in logic_reset.RTL]


def test_clean_reset(tmp_path):
    output = logic_reset.run_reset(tmp_path)
    assert logic_reset.parse_result(output) == 0
    assert logic_reset.parse_false_lost(output) == 0


def test_unarmed_comparison(tmp_path):
    # counter reset with the samples and the comparison live from the first edge: a release
    # with no falling edge before the first divided edge reads equal counts
    rtl = edited_rtl(tmp_path,
                     "always_ff @(negedge \\ref or negedge rst_n) begin",
                     "always_ff @(negedge \\ref or negedge reset_n) begin",
                     "        if (!rst_n) ref_gray <= '0;",
                     "        if (!reset_n) ref_gray <= '0;",
                     "    assign monitor = armed && (enable_sync[0] || state != BYPASS);",
                     "    assign monitor = 1'b1;")
    assert logic_reset.reset_false_lost(tmp_path, rtl) > 0


# An edit to waspclk_ctrl shows in the testbench's own instance and in the top's.

def test_undriven_output(tmp_path):
    # using_pll reaches the top's outputs only through the status read
    rtl = edited_rtl(tmp_path, "assign using_pll = sel;", "")
    assert logic_reset.reset_unknown(tmp_path, rtl) == 2


def test_unreset_register(tmp_path):
    # mod left out of reset is unknown until the synchronised reset ends
    rtl = edited_rtl(tmp_path, "if (!reset_n)             mod <= 5'd20;", "if (!reset_n) mod <= mod;")
    assert logic_reset.reset_unknown(tmp_path, rtl) == 2


def test_unreset_read_data(tmp_path):
    rtl = edited_rtl(tmp_path, "if (!port_reset_n) reg_rdata <= '0;", "if (!port_reset_n) reg_rdata <= reg_rdata;",
                     name="waspclk_regs.sv")
    assert logic_reset.reset_unknown(tmp_path, rtl) == 1


def test_unreset_setting(tmp_path):
    rtl = edited_rtl(tmp_path, "written_n_frac      <= '0;", "written_n_frac      <= written_n_frac;",
                     name="waspclk_regs.sv")
    assert logic_reset.reset_unknown(tmp_path, rtl) == 1


def test_unreset_status_band(tmp_path):
    # the band is copied only when it moves, which the search does not do within the check
    rtl = edited_rtl(tmp_path, "band_read         <= BAND_BYPASS;", "band_read         <= band_read;",
                     name="waspclk_regs.sv")
    assert logic_reset.reset_unknown(tmp_path, rtl) == 1


def test_undriven_top_output(tmp_path):
    rtl = edited_rtl(tmp_path, ".hold_en     (hold_en),", ".hold_en     (),", name="waspclk_logic.sv")
    assert logic_reset.reset_unknown(tmp_path, rtl) == 1


def test_compile_error_fails(tmp_path):
    rtl = edited_rtl(tmp_path, "endmodule", "")
    with pytest.raises(RuntimeError):
        logic_reset.reset_unknown(tmp_path, rtl)


def test_missing_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_reset.reset_unknown(tmp_path, [str(tmp_path / "absent.sv")])


def test_command_line(tmp_path, capsys):
    assert logic_reset.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "reset_unknown = 0\nreset_false_lost = 0\n"
