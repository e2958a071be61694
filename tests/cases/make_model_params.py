import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ("tt", "ss", "ff")

# PUMP ESTIMATE
# No charge sweep exists yet, so the table is built from the pump bench's current figures at tt.
BASE_A = 100e-6
BOOST_A = 350e-6         # 450 uA total 10 ns into a pulse, less the base
KNEE_S = 4e-9
FULL_S = 10e-9
RESET_S = 0.43e-9        # PFD reset overlap of the transistor loop at tt
PUMP_LEVELS = (0.45, 0.85, 1.25)
PUMP_ERRORS_NS = [0, 0.25, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 7, 8, 9, 10, 11, 12, 14, 16, 20, 25]

# LEAKAGE ESTIMATE
# 1 nA at 125 C is the plan's budget, taken as a factor of ten per 70 C below that.
LEAK_HOT_A = 1e-9

# PFD
WIDE_S = 5e-9
MISS_S = {"tt": 6.2e-9, "ss": 8.5e-9, "ff": 4.4e-9}   # held pulse after a missing edge, pump bench
DIV_DELAY_S = 0.2e-9

# Band 8 at the middle tap is scaled to 870 MHz, so division by 25 gives 0.87 of the reference.
FOLD_TARGET_HZ = 870e6


class GeneratorError(Exception):
    pass


# RUN FOLDERS
def corner_folder(run, corner):
    folder = os.path.join(run, "spec", "vco", corner)
    if not os.path.isdir(folder):
        raise GeneratorError(f"{folder}: no vco bench folder")
    return folder


def read_table(folder):
    path = os.path.join(folder, "vco_tuning.csv")
    points = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            points.append((int(row["band"]), float(row["vctrl_v"]), float(row["f_mhz"]) * 1e6))
    if len(points) < 48:
        raise GeneratorError(f"{path}: {len(points)} points, expected 48")
    return points


def read_figures(folder):
    path = os.path.join(folder, "command.log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
    if "temp_drift_pct" not in figures:
        raise GeneratorError(f"{path}: no temp_drift_pct")
    return figures


def read_header(folder):
    path = os.path.join(folder, "header.spice")
    text = open(path).read()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.M)
    if not temp or not vdd:
        raise GeneratorError(f"{path}: no .temp or vdd")
    return path, float(temp.group(1)), float(vdd.group(1))


# FILTER RUN
def filter_deck(header, vdd):
    lpf = os.path.join(ROOT, "spice", "lpf.spice")
    return f"""* lpf values for the model
.include {header}
.include {lpf}
vsupply vdd 0 {vdd}
vpreset1 p1 0 0
vpreset0 p0 0 0
vctrl vctrl 0 dc 0.85 ac 1
vint vint 0 dc 0.80 ac 0
xlpf vctrl vint p1 p0 0 vdd 0 lpf
.control
set num_threads=1
op
let r = 0.05/abs(i(vctrl))
echo "filter_r_ohm = $&r"
ac lin 1 1e6 1e6
let c2 = abs(imag(i(vctrl)))/(2*pi*1e6)
echo "filter_c2_f = $&c2"
alter vctrl ac 0
alter vint ac 1
ac lin 1 1e6 1e6
let c1 = abs(imag(i(vint)))/(2*pi*1e6)
echo "filter_c1_f = $&c1"
quit
.endc
.end
"""


def preset_deck(header, vdd, code):
    lpf = os.path.join(ROOT, "spice", "lpf.spice")
    bit1 = vdd if code & 2 else 0
    bit0 = vdd if code & 1 else 0
    return f"""* lpf preset {code} for the model
.include {header}
.include {lpf}
vsupply vdd 0 {vdd}
vpreset1 p1 0 {bit1}
vpreset0 p0 0 {bit0}
xlpf vctrl vint p1 p0 0 vdd 0 lpf
.ic v(vctrl)=0 v(vint)=0
.control
set num_threads=1
option method=trap
tran 10n 12u uic
let final = v(vint)[length(v(vint))-1]
let mark = 0.632*final
let crossing = -1
meas tran crossing when v(vint)=$&mark rise=1
echo "preset_v = $&final"
echo "preset_tau_s = $&crossing"
quit
.endc
.end
"""


def run_deck(text, folder, name):
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if run.returncode != 0:
        raise GeneratorError(f"{name}: ngspice exited with {run.returncode}")
    values = {}
    for line in output.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def measure_filter(header, vdd, folder):
    values = run_deck(filter_deck(header, vdd), folder, "filter")
    for key in ("filter_r_ohm", "filter_c1_f", "filter_c2_f"):
        if key not in values or not values[key] > 0:
            raise GeneratorError(f"filter run: {key} not measured")
    presets = {}
    taus = []
    for code in (1, 2, 3):
        found = run_deck(preset_deck(header, vdd, code), folder, f"preset{code}")
        if "preset_v" not in found or found.get("preset_tau_s", -1) <= 0:
            raise GeneratorError(f"preset {code}: not measured")
        presets[code] = found["preset_v"]
        taus.append(found["preset_tau_s"])
    values["preset_v"] = presets
    values["preset_tau_s"] = max(taus)
    return values


# PUMP TABLE
def boost_charge(length):
    rise = min(max(length - KNEE_S, 0.0), FULL_S - KNEE_S)
    charge = BOOST_A * rise * rise / (2 * (FULL_S - KNEE_S))
    if length > FULL_S:
        charge += BOOST_A * (length - FULL_S)
    return charge


def pump_rows():
    rows = []
    errors = sorted({sign * value * 1e-9 for value in PUMP_ERRORS_NS for sign in (-1, 1)})
    for level in PUMP_LEVELS:
        for error in errors:
            sign = 1 if error > 0 else -1 if error < 0 else 0
            q_ctrl = BASE_A * error + 0.0
            q_int = sign * boost_charge(abs(error) + RESET_S) + 0.0
            rows.append((level, error, q_ctrl, q_int))
    return rows


def leak_at(temp):
    return LEAK_HOT_A * 10 ** ((temp - 125) / 70)


# WRITER
def frequency_at(table, band, vctrl):
    points = sorted((v, f) for b, v, f in table if b == band)
    if vctrl <= points[0][0]:
        return points[0][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if vctrl <= v1:
            return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
    return points[-1][1]


def write_params(path, corner, run, table, drift_pct, temp, vdd, lpf, scale=1.0, name=None, note=None):
    lines = [
        f"# vco table from signoff sim signoff/waspclk.toml vco --corner {corner} ({run}), schematic;"
        f" filter and presets from a DC, AC and transient run of the lpf schematic with that run's header",
        "# Generated by tests/cases/make_model_params.py; edit the generator, not this file.",
    ]
    if note:
        lines.append(f"# {note}")
    lines += [
        f"corner {name or corner}",
        f"temp_c {temp:g}",
        f"vdd_v {vdd:g}",
        "fref_hz 40e6",
        "window_v 0.45 1.25",
        "",
        "# VCO",
    ]
    for band, vctrl, freq in table:
        lines.append(f"vco_point {band} {vctrl:g} {freq * scale:.6e}")
    lines += [
        "# The vco bench gives the drift of band 8 at mid-window from -40 to 125 C as a magnitude.",
        "# Its sign is taken as rising with temperature, which the 125 C run shows against the corner table.",
        f"vco_tempco_per_c {drift_pct / 100 / 165:.4e}",
        "",
        "# PUMP",
        "# Estimate, not a measured sweep: 100 uA base, boost from 4 ns to 350 uA at 10 ns (450 uA total),",
        "# the same at every control voltage, from the pump bench figures at tt.",
        f"pump_reset_s {RESET_S:g}",
    ]
    for level, error, q_ctrl, q_int in pump_rows():
        lines.append(f"pump_q {level:g} {error:.3e} {q_ctrl:.5e} {q_int:.5e}")
    lines += [
        "# Estimate: the plan's 1 nA at 125 C, falling tenfold every 70 C.",
        f"pump_leak_a {leak_at(temp):.3e}",
        f"pump_leak_hot_a {LEAK_HOT_A:.3e}",
        "",
        "# FILTER",
        f"filter_r_ohm {lpf['filter_r_ohm']:.5g}",
        f"filter_c1_f {lpf['filter_c1_f']:.5g}",
        f"filter_c2_f {lpf['filter_c2_f']:.5g}",
    ]
    for code in (1, 2, 3):
        lines.append(f"preset_v {code} {lpf['preset_v'][code]:.4f}")
    lines += [
        f"preset_tau_s {lpf['preset_tau_s']:.4g}",
        "",
        "# DIVIDER AND PFD",
        "# div_delay_s is an estimate of the retiming flip-flop and driver, pfd_miss_s the held pulse of the pump bench.",
        f"div_delay_s {DIV_DELAY_S:g}",
        f"pfd_wide_s {WIDE_S:g}",
        f"pfd_miss_s {MISS_S[corner]:g}",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="write the model parameter files from the vco runs")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "runs"),
                        help="folder holding vco-tt, vco-ss and vco-ff")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args()

    work = tempfile.mkdtemp(prefix="model_params_", dir="/tmp")
    for corner in CORNERS:
        run = os.path.join(args.runs, f"vco-{corner}")
        folder = corner_folder(run, corner)
        table = read_table(folder)
        figures = read_figures(folder)
        header, temp, vdd = read_header(folder)
        lpf = measure_filter(header, vdd, work)
        label = os.path.relpath(run, ROOT)
        write_params(os.path.join(args.out, f"model_{corner}.params"), corner, label, table,
                     figures["temp_drift_pct"], temp, vdd, lpf)
        if corner == "tt":
            scale = FOLD_TARGET_HZ / frequency_at(table, 8, lpf["preset_v"][2])
            write_params(os.path.join(args.out, "model_fold.params"), corner, label, table,
                         figures["temp_drift_pct"], temp, vdd, lpf, scale=scale, name="tt_fold",
                         note=f"Every frequency is scaled by {scale:.4f}, so band 8 runs at 870 MHz at the middle tap.")
        print(f"{corner}: written")


if __name__ == "__main__":
    try:
        main()
    except (GeneratorError, OSError, ValueError, KeyError) as error:
        print(f"make_model_params: {error}", file=sys.stderr)
        sys.exit(1)
