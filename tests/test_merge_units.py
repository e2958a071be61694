import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_units  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*devices):
    return "\n".join([".subckt cell a b c vdd vss", *devices, "Cw1 a vss 1.5e-15", ".ends cell"]) + "\n"


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XU")]


def fields(words):
    return dict(word.split("=", 1) for word in words[6:])


# MERGING
def test_parallel_units_become_one_instance():
    text, dropped, units, count = merge_units.merge(netlist(
        f"X1 a b vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5",
        f"X2 a b vss vss {NFET} ad=3 pd=8 as=2 ps=6 w=5 l=0.5"))
    [device] = instances(text)
    assert (units, count, dropped) == (2, 1, 0)
    assert fields(device)["m"] == "2" and fields(device)["mult"] == "2"
    assert float(fields(device)["ad"]) == pytest.approx(2.0)
    assert float(fields(device)["pd"]) == pytest.approx(6.0)


def test_swapped_unit_swaps_its_junctions():
    text, _, _, count = merge_units.merge(netlist(
        f"X1 a b vss vss {NFET} ad=1 pd=4 as=3 ps=8 w=5 l=0.5",
        f"X2 vss b a vss {NFET} ad=3 pd=8 as=1 ps=4 w=5 l=0.5"))
    [device] = instances(text)
    assert count == 1
    drain, source = device[1], device[3]
    values = fields(device)
    expected = {"a": (1.0, 4.0), "vss": (3.0, 8.0)}
    assert (float(values["ad"]), float(values["pd"])) == pytest.approx(expected[drain])
    assert (float(values["as"]), float(values["ps"])) == pytest.approx(expected[source])


@pytest.mark.parametrize("other", [
    f"X2 a b vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=4 l=0.5",
    f"X2 a b vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=1",
    f"X2 a c vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5",
    f"X2 a b vss vdd {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5",
    f"X2 a b vss vss {PFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5",
])
def test_unlike_devices_stay_apart(other):
    first = f"X1 a b vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5"
    for pair in ((first, other), (other, first)):
        text, _, units, count = merge_units.merge(netlist(*pair))
        assert (units, count) == (2, 2)
        assert all("m" not in fields(device) for device in instances(text))


def test_dummy_is_dropped_and_tied_gate_is_kept():
    text, dropped, units, count = merge_units.merge(netlist(
        f"X1 vss vss vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5",
        f"X2 vdd vdd vdd vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5"))
    assert (dropped, units, count) == (1, 1, 1)
    assert instances(text)[0][1:5] == ["vdd", "vdd", "vdd", "vss"]


def test_other_lines_are_kept_in_place():
    text, _, _, _ = merge_units.merge(netlist(
        "X9 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5", f"X1 a b vss vss {NFET} w=5 l=0.5"))
    lines = text.splitlines()
    assert lines[0].startswith(".subckt") and lines[-1] == ".ends cell"
    assert "X9 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in lines and "Cw1 a vss 1.5e-15" in lines


# BAD INPUT
@pytest.mark.parametrize("line", [
    f"X1 a b vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=5",
    f"X1 a b vss vss {NFET} ad=1 pd=4 as=2 ps=6 w=five l=0.5",
    f"X1 a b vss vss {NFET} w=5 l=0.5 m=2",
    f"X1 a b vss vss {NFET} w=5 l=0.5 stray",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(netlist(line))


def test_file_without_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing here\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_units.py"), str(tmp_path / "empty.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_file_without_devices_fails(tmp_path):
    (tmp_path / "caps.spice").write_text(netlist())
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_units.py"), str(tmp_path / "caps.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
