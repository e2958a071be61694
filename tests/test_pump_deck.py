import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "bench" / "pump.sp").read_text()
VDD = 1.8

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control(text):
    lines = text.split(".control", 1)[1].split(".endc", 1)[0].splitlines()
    return [line.strip() for line in lines if line.strip() and not line.strip().startswith("*")]


def netlist(text):
    """Netlist lines with their continuations joined."""
    joined = []
    for line in text.split(".control", 1)[0].splitlines()[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def structure_errors(text):
    """Rules that keep every run of the deck counted and parsed once."""
    lines = control(text)
    errors = []
    for word in ("reset", "alterparam"):
        if any(line.split()[0] == word for line in lines):
            errors.append(f"{word} in the control block")
    runs = [line for line in lines if line.startswith("tran ")]
    if not runs:
        errors.append("no tran")
    errors += [f"no largest step: {line}" for line in runs if len(line.split()) != 5]
    if len({line.split()[4] for line in runs if len(line.split()) == 5}) > 1:
        errors.append("runs differ in largest step")
    if not lines or lines[-1] != "rusage all":
        errors.append("rusage all is not the last command")
    if "set num_threads=1" not in lines:
        errors.append("num_threads not set to 1")
    saves = [line for line in lines if line.startswith("save ")]
    if not saves or (runs and lines.index(saves[0]) > lines.index(runs[0])):
        errors.append("no save before the first tran")
    else:
        saved = set(saves[0].split()[1:])
        read = set(re.findall(r"\b[vi]\([a-z_]+\)", "\n".join(lines[lines.index(saves[0]) + 1:])))
        errors += [f"{vector} is read but not saved" for vector in sorted(read - saved)]
    return errors


# DECK STRUCTURE
def test_deck_keeps_its_structure():
    assert structure_errors(DECK) == []


def test_reset_is_caught():
    broken = DECK.replace("  alter ipump $bias\n", "  reset\n  alter ipump $bias\n", 1)
    assert "reset in the control block" in structure_errors(broken)


def test_unsaved_vector_is_caught():
    broken = DECK.replace("let i_total = $sign*(i(vmeter_out)", "let i_total = $sign*(i(vmeter_cout)", 1)
    assert "i(vmeter_cout) is read but not saved" in structure_errors(broken)


def test_tran_without_largest_step_is_caught():
    broken = DECK.replace("tran 50p 135n 0 100p", "tran 50p 135n", 1)
    assert any(error.startswith("no largest step") for error in structure_errors(broken))


def test_leakage_sweeps_at_configuration_tolerance():
    lines = control(DECK)
    sweeps = [index for index, line in enumerate(lines) if line.startswith("dc ")]
    tolerance = lines.index("option reltol=1e-4")
    assert len(sweeps) == 2 and tolerance < sweeps[0]


# MISMATCH SAMPLES
def sampled_figures():
    """Figures of the pump bench that rows with samples judge."""
    limits = tomllib.loads((ROOT / "signoff" / "waspclk.limits.toml").read_text())
    return sorted({row["figure"].split(".", 1)[1] for row in limits["spec"]
                   if row["figure"].startswith("pump.") and row.get("samples")})


def block_end(lines, start):
    """Index of the end that closes the control block opened at start."""
    depth = 0
    for index, line in enumerate(lines[start:], start):
        word = line.split()[0]
        depth += (word in ("if", "while", "foreach", "repeat", "dowhile")) - (word == "end")
        if depth == 0:
            return index
    return len(lines)


def sample_errors(text):
    """A sample must print every sampled figure, and may run nothing after the lead runs."""
    lines = control(text)
    nominal = [index for index, line in enumerate(lines) if line == "if sampled eq 0"]
    if len(nominal) != 2:
        return [f"{len(nominal)} nominal-only blocks, 2 expected"]
    loop_end = block_end(lines, next(index for index, line in enumerate(lines) if line.startswith("foreach bias ")))
    skipped = range(nominal[0], block_end(lines, nominal[0]) + 1)
    errors = [f"{line} runs in a sample" for index, line in enumerate(lines[loop_end + 1:], loop_end + 1)
              if line.split()[0] in ("tran", "dc") and index not in skipped]
    printed = {found[1] for line in lines[lines.index("if $bad eq 0"):nominal[1]]
               if (found := re.fullmatch(r'echo "(\w+) = .*"', line))}
    errors += [f"{name} is not printed in a sample" for name in sampled_figures() if name not in printed]
    return errors


def test_sampled_rows_name_pump_figures():
    assert sampled_figures() == ["base_err_pct", "i_10ns_ua", "i_4ns_ua", "mismatch_pct"]


def test_sample_prints_its_rows_and_skips_nominal_runs():
    assert sample_errors(DECK) == []


def test_sampled_figure_in_nominal_block_is_caught():
    moved = DECK.replace('  echo "mismatch_pct = $mismatch"\n', "", 1)
    moved = moved.replace('  if sampled eq 0\n    echo', '  if sampled eq 0\n    echo "mismatch_pct = $mismatch"\n    echo', 1)
    assert moved != DECK
    assert sample_errors(moved) == ["mismatch_pct is not printed in a sample"]


def test_run_outside_nominal_block_is_caught():
    moved = DECK.replace("set supply = \"$&supply\"\n", "set supply = \"$&supply\"\ntran 50p 110n 0 100p\n", 1)
    assert moved != DECK
    assert sample_errors(moved) == ["tran 50p 110n 0 100p runs in a sample"]


def test_run_after_nominal_block_is_caught():
    moved = DECK.replace("* FIGURES\n", "* FIGURES\ndc vhold 0.45 1.25 0.4\n", 1)
    assert moved != DECK
    assert sample_errors(moved) == ["dc vhold 0.45 1.25 0.4 runs in a sample"]


# SOURCES ALONE
def sources_deck(commands, stop, probes, switch=0):
    """The deck's parameters and stimulus sources, each node loaded by 1 MOhm, with the given control lines."""
    wanted = ("vref_", "vdiv_", "vhold ", ".param", ".csparam")
    lines = [line for line in netlist(DECK) if line.startswith(wanted)]
    loads = [f"r{index} {node} 0 1meg" for index, node in enumerate(["ref_a", "ref_src", "div_a", "div_src", "hold"])]
    body = ["pump deck sources", f".param vdd={VDD} mc_mm_switch={switch}", *lines, *loads, ".control", *commands,
            f"tran 10p {stop} 0 100p", f"wrdata sources.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(body) + "\n"


def simulate(tmp_path, commands, stop, probes):
    (tmp_path / "sources.sp").write_text(sources_deck(commands, stop, probes))
    result = subprocess.run(["ngspice", "-b", "-n", "sources.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rror" not in result.stdout + result.stderr, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "sources.dat")
    return data[:, 0], {probe: data[:, 2 * index + 1] for index, probe in enumerate(probes)}


@needs_ngspice
@pytest.mark.parametrize("switch", [0, 1])
def test_sampled_follows_kit_mismatch_switch(tmp_path, switch):
    (tmp_path / "sources.sp").write_text(sources_deck(["echo sampled $&sampled"], "1n", ["v(hold)"], switch))
    result = subprocess.run(["ngspice", "-b", "-n", "sources.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^sampled (\S+)", result.stdout, re.M)[1] == str(switch)


def at(time, values, instant):
    return float(np.interp(instant, time, values))


def schedule():
    lead, swap, rest, lead1 = 21e-9, 13.5e-9, 20e-9, 13e-9
    down1 = lead1
    up1 = down1 + lead + swap
    down2 = up1 + lead + rest
    up2 = down2 + lead + swap
    down3 = up2 + lead + rest
    up3 = down3 + lead + swap
    return [down1, up1, down2, up2, down3, up3]


def bias_commands():
    lines = control(DECK)
    start = lines.index("else")
    return [line for line in lines[start + 1:lines.index("end", start)] if line.startswith(("let ", "alter @"))]


def missing_commands():
    text = DECK.split("* MISSING REFERENCE EDGE", 1)[1].split("tran 50p 135n", 1)[0]
    return [line.strip() for line in text.splitlines() if line.strip().startswith(("let ", "alter @"))]


def pump_off_commands():
    text = DECK.split("* PULSES WITH THE PUMP OFF", 1)[1].split("tran 50p 110n", 1)[0]
    return [line.strip() for line in text.splitlines() if line.strip().startswith(("let ", "alter @"))]


@needs_ngspice
def test_window_run_visits_three_levels(tmp_path):
    time, probe = simulate(tmp_path, [], "232n", ["v(hold)"])
    levels = [at(time, probe["v(hold)"], start + 1e-9) for start in schedule()]
    assert levels == pytest.approx([0.45, 0.45, 0.85, 0.85, 1.25, 1.25], abs=1e-6)


@needs_ngspice
def test_bias_runs_visit_window_ends(tmp_path):
    commands = bias_commands()
    assert any(line.startswith("alter @vhold[pwl]") for line in commands)
    time, probe = simulate(tmp_path, commands, "150n", ["v(hold)"])
    levels = [at(time, probe["v(hold)"], start + 1e-9) for start in schedule()[:4]]
    assert levels == pytest.approx([0.45, 0.45, 1.25, 1.25], abs=1e-6)
    assert at(time, probe["v(hold)"], 149e-9) == pytest.approx(1.25, abs=1e-6)


@needs_ngspice
def test_lead_runs_leave_missing_edge_sources_at_zero(tmp_path):
    time, probe = simulate(tmp_path, [], "232n", ["v(ref_src,ref_a)", "v(div_src,div_a)"])
    assert np.max(np.abs(probe["v(ref_src,ref_a)"])) < 1e-9
    assert np.max(np.abs(probe["v(div_src,div_a)"])) < 1e-9


def assert_clock_windows(time, probe, ref_high, div_high):
    """Each source is low while its clock is high. Samples within 0.1 ns of an edge are skipped."""
    for pulses, node in ((ref_high, "v(ref_src)"), (div_high, "v(div_src)")):
        edges = np.array([edge for pulse in pulses for edge in pulse])
        settled = np.min(np.abs(time[:, None] - edges[None, :]), axis=1) > 0.1e-9
        clock_high = np.zeros(time.size, bool)
        for first, last in pulses:
            clock_high |= (time > first) & (time < last)
        assert np.all(probe[node][clock_high & settled] < 1e-6), node
        assert np.all(probe[node][~clock_high & settled] > VDD - 1e-6), node


@needs_ngspice
def test_missing_edge_clocks(tmp_path):
    time, probe = simulate(tmp_path, missing_commands(), "135n", ["v(ref_src)", "v(div_src)", "v(ref_a)", "v(hold)"])
    assert np.max(np.abs(probe["v(ref_a)"])) < 1e-9
    assert np.max(np.abs(probe["v(hold)"] - 0.85)) < 1e-9

    ref_high = [(1e-9, 13.5e-9), (30e-9, 42.5e-9)]
    div_high = [(3e-9 + 25e-9 * cycle, 15.5e-9 + 25e-9 * cycle) for cycle in range(6)]
    assert_clock_windows(time, probe, ref_high, div_high)


@needs_ngspice
def test_pump_off_clocks(tmp_path):
    """A clearing edge on both clocks, then 22 ns of UP and 22 ns of DN lead, with the pulse sources silent."""
    commands = missing_commands() + pump_off_commands()
    assert "alter ven $supply" in DECK.split("* PULSES WITH THE PUMP OFF", 1)[1].split("tran 50p 110n", 1)[0]
    time, probe = simulate(tmp_path, commands, "110n", ["v(ref_src)", "v(div_src)", "v(ref_a)", "v(div_a)"])
    assert np.max(np.abs(probe["v(ref_a)"])) < 1e-9
    assert np.max(np.abs(probe["v(div_a)"])) < 1e-9

    # Edges at the middle of each 80 ps ramp. The div pulse width counts from the end of its fall.
    ref_high = [(0.24e-9, 11.04e-9), (18.24e-9, 29.04e-9), (102.24e-9, 110e-9)]
    div_high = [(0.24e-9, 11.12e-9), (40.24e-9, 51.12e-9), (80.24e-9, 91.12e-9)]
    assert_clock_windows(time, probe, ref_high, div_high)


# KNEE READING
def knee_deck(current_pwl, start):
    """The deck's own knee lines run on a synthetic lead current, 1 V standing for 1 A."""
    lines = control(DECK)
    integral = next(line for line in lines if line.startswith("let q_total ="))
    first = lines.index("let q_base = 0")
    last = next(index for index, line in enumerate(lines) if line.startswith("meas tran knee "))
    body = ["knee reading", f"vlead lead 0 pwl({current_pwl})", "rlead lead 0 1k", ".control",
            "tran 10p 30n 0 10p", "let i_total = v(lead)", integral, f"let start = {start}",
            "let to_2ns = start + 2.5n", "let i_2ns = 100e-6", "let knee = -1", *lines[first:last + 1],
            "let knee_ns = 1e9*(knee - start)", "print knee_ns", ".endc", ".end"]
    return "\n".join(body) + "\n"


def knee_reading(tmp_path, current_pwl, start=1e-9):
    (tmp_path / "knee.sp").write_text(knee_deck(current_pwl, start))
    result = subprocess.run(["ngspice", "-b", "knee.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^knee_ns\s*=\s*(\S+)", result.stdout, re.M)
    assert found, result.stdout
    return float(found[1])


@needs_ngspice
@pytest.mark.parametrize("boost, expected", [(200e-6, 5.25), (100e-6, 5.5)])
def test_knee_is_where_boost_charge_reaches_50_fc(tmp_path, boost, expected):
    # 100 uA from 1 ns, and the boost stepping on 5 ns into the lead
    pwl = f"0 0 1n 0 1.01n 100e-6 6n 100e-6 6.01n {100e-6 + boost} 30n {100e-6 + boost}"
    assert knee_reading(tmp_path, pwl) == pytest.approx(expected, abs=0.03)


@needs_ngspice
def test_knee_left_unset_without_boost(tmp_path):
    # The reading stays at -1 s, which the deck counts as a failed measurement.
    assert knee_reading(tmp_path, "0 0 1n 0 1.01n 100e-6 30n 100e-6") < 0
