import csv
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from budget import measure  # noqa: E402
from bench.blocks import BenchError, kit_cells  # noqa: E402

# SETTINGS
BANDS = range(16)
WINDOW = (0.45, 0.85, 1.25)
IBIAS_UA = 10.0
IBIAS_TOLERANCE = 0.05
TSTOP = 22e-9
SETTLE = 6e-9  # start-up of the ring from its kick, checked below
TMAX = 10e-12  # about 80 steps a period in the fastest band, and within 0.05 % of 5 ps in every band
DRIFT_TEMPS = (-40, 125)
COLD = -40  # band 15 at the top of the window with 9.5 uA, the slow and cold crossing at ss
SETTLE_LIMIT = 0.003  # allowed period change between the window's halves
STARTUP_CASE = (0, 0.45, IBIAS_UA)  # least ring current, so the slowest to start
STARTUP_STOP = 30e-9
STARTUP_TOLERANCE = 0.01  # period error that counts as running at frequency
STARTUP_PERIODS = 8
STARTUP_TMAX = 5e-12  # the ring grows out of solver rounding, so start-up keeps the step it was checked at

# Wire loads are estimated as 2 fF plus 0.15 fF/um (20 um from ring to buffer, 50 um to the loads,
# 100 um on each bias line).
WIRE_RING = 2e-15 + 0.15e-15 * 20
WIRE_OUT = 2e-15 + 0.15e-15 * 50
WIRE_BIAS = 2e-15 + 0.15e-15 * 100


RUNS = {}  # CPU seconds and time points of each deck, for the CPU report


# DECK
def deck(title, cases, vdd, header, netlist, kit="", kick=True, stop=TSTOP, step=TMAX):
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        kit,
        f"Vdd vdd 0 {vdd}",
        f"Vvco vddvco 0 {vdd}",
        "Vss vss 0 0",
        f"Iref vdd iin {IBIAS_UA}u",
        "Vctrl vctrl 0 0.85",
        f"Ven en 0 {vdd}",
    ]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += [
        # bias leaf, with nMOS diodes in place of the pump and PDVC inputs
        "Xbias iin ibias ipump ipdvc vdd vss bias",
        "Xpump_in ipump ipump vss vss sky130_fd_pr__nfet_01v8 l=2 w=8",
        "Xpdvc_in ipdvc ipdvc vss vss sky130_fd_pr__nfet_01v8 l=2 w=8",
        f"Cwi iin 0 {WIRE_BIAS}",
        f"Cwb ibias 0 {WIRE_BIAS}",
        "Xvco vctrl band3 band2 band1 band0 en vp vn ibias vddvco vss vco",
        "Xbuf vp vn out vdd vss outbuf",
        f"Cwp vp 0 {WIRE_RING}",
        f"Cwn vn 0 {WIRE_RING}",
        f"Cwo out 0 {WIRE_OUT}",
        # first divider cell and clock mux, each seen as a size-2 kit inverter
        "Xdiv out vss vss vdd vdd divin sky130_fd_sc_hd__inv_2",
        "Xmux out vss vss vdd vdd muxin sky130_fd_sc_hd__inv_2",
        "Cdiv divin 0 5f",
        "Cmux muxin 0 5f",
    ]
    # kick the ring off its balanced point
    if kick:
        lines.append(f".ic v(vp)={vdd} v(vn)={vdd - 0.6:.3f}")
        # KLU left every frequency, duty and current of the tuning deck unchanged. The start-up keeps
        # the default solver, because the ring grows out of its rounding (KLU moved startup_ns from
        # 5.443 to 4.897 ns at tt).
        lines.append(".options klu")
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) i(Vvco)",
    ]
    # A case of four items runs at its own temperature, which holds for the rest of the deck.
    temperature_set = False
    for index, (band, vctrl, ibias, *temp) in enumerate(cases):
        if temp:
            lines.append(f"option temp={temp[0]}")
            temperature_set = True
        elif temperature_set:
            raise BenchError(f"{title}: case {index} would run at the temperature of the case before it")
        lines += [f"alter Vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
        lines += [
            f"alter Vctrl dc={vctrl}",
            f"alter Iref dc={ibias}u",
            f"tran {step} {stop} 0 {step}",
            f"wrdata case{index}.dat v(out) i(Vvco)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(name, text, cases, folder):
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as handle:
        handle.write(text)
    for index in range(len(cases)):
        stale = os.path.join(folder, f"case{index}.dat")
        if os.path.exists(stale):
            os.remove(stale)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {run.returncode}")
    if re.search(r"^\s*(fatal|error)", run.stdout + run.stderr, re.I | re.M):
        raise BenchError(f"{name}: ngspice reported an error, see {name}.log")

    tables = [measure.read_wrdata(os.path.join(folder, f"case{index}.dat"), ["v(out)", "i(vvco)"])
              for index in range(len(cases))]
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    RUNS[name] = (cpu, sum(table["time"].size for table in tables))
    return tables


def simulate(name, text, cases, vdd, folder):
    data = run_deck(name, text, cases, folder)
    return [evaluate(table, vdd, f"{name} case {case}") for table, case in zip(data, cases)]


# MEASUREMENT
def evaluate(data, vdd, what):
    time = data["time"]
    late = time >= SETTLE
    rises = measure.crossings(time[late], data["v(out)"][late], vdd / 2, rising=True)
    falls = measure.crossings(time[late], data["v(out)"][late], vdd / 2, rising=False)
    if rises.size < 8:
        raise BenchError(f"{what}: only {rises.size} output edges after start-up")

    half = rises.size // 2
    early_period = measure.period(rises[:half + 1])
    late_period = measure.period(rises[half:])
    if abs(early_period - late_period) > SETTLE_LIMIT * late_period:
        raise BenchError(f"{what}: frequency still moving ({early_period:.4g} s then {late_period:.4g} s)")

    span = (time >= rises[0]) & (time <= rises[-1])
    current = -np.trapezoid(data["i(vvco)"][span], time[span]) / (rises[-1] - rises[0])
    return {
        "f": 1.0 / measure.period(rises),
        "duty": measure.duty(rises, falls),
        "current": current,
    }


def startup_time(time, value, level, period, tolerance=STARTUP_TOLERANCE, least=STARTUP_PERIODS):
    """Rising edge from which every period stays within tolerance of period, or None.

    At least ``least`` such periods must follow, so a ring that has not started,
    or is still growing at the end of the run, gives None.
    """
    if not period > 0:
        raise ValueError(f"startup_time: period {period} is not positive")
    rises = measure.crossings(time, value, level, rising=True)
    if rises.size < least + 1:
        return None
    good = np.abs(np.diff(rises) / period - 1) <= tolerance
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if good.size - first < least:
        return None
    return rises[first]


# FIGURES
def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    low = IBIAS_UA * (1 - IBIAS_TOLERANCE)
    high = IBIAS_UA * (1 + IBIAS_TOLERANCE)
    cases = [(band, vctrl, IBIAS_UA) for band in BANDS for vctrl in WINDOW]
    cases += [(0, WINDOW[0], high), (15, WINDOW[-1], low), (8, WINDOW[1], low), (8, WINDOW[1], high)]
    cases += [(8, WINDOW[1], IBIAS_UA, temp) for temp in DRIFT_TEMPS]
    cold_case = (15, WINDOW[-1], low, COLD)
    cases.append(cold_case)
    with open(netlist) as handle:
        kit = kit_cells([handle.read(), "sky130_fd_sc_hd__inv_2"])
    results = dict(zip(cases, simulate("vco", deck(f"vco tuning at {corner}", cases, vdd, header, netlist, kit),
                                       cases, vdd, folder)))
    drift = [results[(8, WINDOW[1], IBIAS_UA, temp)]["f"] for temp in DRIFT_TEMPS]

    # START-UP FROM THE OPERATING POINT
    # No .ic here: the ring starts from its balanced operating point, so it must grow out of it alone.
    text = deck(f"vco start-up at {corner}", [STARTUP_CASE], vdd, header, netlist, kit, kick=False, stop=STARTUP_STOP,
                step=STARTUP_TMAX)
    start = run_deck("vco_start", text, [STARTUP_CASE], folder)[0]
    started = startup_time(start["time"], start["v(out)"], vdd / 2, 1.0 / results[STARTUP_CASE]["f"])

    def f(band, vctrl, ibias=IBIAS_UA):
        return results[(band, vctrl, ibias)]["f"]

    bottom, middle, top = WINDOW
    overlap = min((f(band, top) - f(band + 1, bottom)) / (f(band + 1, middle) - f(band, middle))
                  for band in range(15))
    kvco_f = [(f(band, top) - f(band, bottom)) / (top - bottom) / f(band, middle) for band in BANDS]
    duties = [result["duty"] for case, result in results.items() if len(case) == 3]
    sensitivity = ((f(8, middle, high) - f(8, middle, low)) / f(8, middle)) / ((high - low) / IBIAS_UA)

    with open(os.path.join(folder, "vco_tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_mhz"])
        for band in BANDS:
            for vctrl in WINDOW:
                writer.writerow([band, vctrl, f"{f(band, vctrl) / 1e6:.2f}"])

    figures = {
        "fmin_mhz": f(0, bottom, high) / 1e6,
        "fmax_mhz": f(15, top, low) / 1e6,
        "fmax_cold_mhz": results[cold_case]["f"] / 1e6,
        "overlap_pct": overlap * 100,
        "kvco_f_min": min(kvco_f),
        "kvco_f_max": max(kvco_f),
        "i_ma": results[(15, top, IBIAS_UA)]["current"] * 1e3,
        "duty_pct_min": min(duties) * 100,
        "duty_pct_max": max(duties) * 100,
        "temp_drift_pct": abs(drift[1] - drift[0]) / drift[0] * 100,
        "ibias_sens": sensitivity,
        "startup_ok": 0 if started is None else 1,
    }
    if started is not None:
        figures["startup_ns"] = started * 1e9
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # COST
    for name, (cpu, points) in RUNS.items():
        print(f"run {name}: {cpu:.1f} s of CPU, {points} time points")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"points = {sum(points for _, points in RUNS.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
