import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from bench import blocks  # noqa: E402

FREF = 40e6
WINDOW = (0.45, 1.25)
LOCKED_ENDS = (0.47, 1.23)          # lock voltages of the locked-pulse cases, just inside the window
N_STEPS = 1 << 16

# N.f of the cold starts: 20.0, 21.0, 22.5, 23.3, 24.2, 24.9 and 25.0
LOCK_CASES = ((20, 0), (21, 0), (22, 32768), (23, 19661), (24, 13107), (24, 58982), (25, 0))
NOMINAL_N = 22.5
LOR_OFFSETS = range(-64, 65, 16)   # fraction codes about the chosen one: the held pulse follows the MASH phase
MODEL_SOURCES = ["model/params.sv", "model/filter.sv", "model/vco.sv", "model/divider.sv", "model/pfd_pump.sv",
                 "model/clkmux.sv", "model/waspclk_model.sv", "rtl/mash111.sv", "rtl/waspclk_ctrl.sv",
                 "tb/model_figures.sv"]


class ModelError(Exception):
    pass


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# PARAMETER FILE
def pump_grid(rows, errors):
    """Charges on the planned errors, interpolated between the errors measured at the PFD."""
    measured = np.array([row["error"] for row in rows])
    order = np.argsort(measured)
    measured = measured[order]
    q_ctrl = np.array([row["q_ctrl"] for row in rows])[order]
    q_int = np.array([row["q_int"] for row in rows])[order]
    if np.any(np.diff(measured) <= 0):
        raise ModelError("two comparisons of the sweep share a phase error")
    return [(error, float(np.interp(error, measured, q_ctrl)), float(np.interp(error, measured, q_int)))
            for error in errors]


def parameter_text(corner, temp, vdd, table, tempco, sweeps, reset, leak, filter_values, taps, preset_tau,
                   divider_delay, timers, run_name):
    lines = [
        f"# Measured by bench/model.py at {corner} in run folder {run_name}.",
        f"corner {corner}",
        f"temp_c {temp:g}",
        f"vdd_v {vdd:g}",
        f"fref_hz {FREF:g}",
        f"window_v {WINDOW[0]:g} {WINDOW[1]:g}",
        "",
        "# VCO through the bias leaf",
    ]
    lines += [f"vco_point {band} {vctrl:g} {frequency:.6e}" for (band, vctrl), frequency in sorted(table.items())]
    lines += [f"vco_tempco_per_c {tempco:.5e}", "", "# PUMP",
              "# Charges are interpolated onto the planned errors from the measured edges at the PFD.",
              f"pump_reset_s {reset:.4e}"]
    errors = sorted({row["planned"] for rows in sweeps.values() for row in rows})
    for level, rows in sorted(sweeps.items()):
        lines += [f"pump_q {level:g} {error:.4e} {q_ctrl:.5e} {q_int:.5e}"
                  for error, q_ctrl, q_int in pump_grid(rows, errors)]
    lines += [
        f"pump_leak_a {leak['corner']:.4e}",
        f"pump_leak_hot_a {leak['hot']:.4e}",
        "",
        "# FILTER",
        f"filter_r_ohm {filter_values['r']:.5g}",
        f"filter_c1_f {filter_values['c1']:.5e}",
        f"filter_c2_f {filter_values['c2']:.5e}",
        *[f"preset_v {code} {taps[code]:.5g}" for code in (1, 2, 3)],
        f"preset_tau_s {preset_tau:.4e}",
        "",
        "# DIVIDER AND PFD",
        f"div_delay_s {divider_delay:.4e}",
        "# The PFD's flags, measured as the lead at which each fires. The model's wide flag",
        "# counts the reset pulse too, so the reset is added to its lead.",
        f"pfd_wide_s {timers['wide'] + reset:.4e}",
        f"pfd_miss_s {timers['miss']:.4e}",
    ]
    return "\n".join(lines) + "\n"


def hot_leak_text(text, leak_hot):
    """The same parameters with the pump's 125 C leakage in place of the corner's."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["pump_leak_a"]]
    if len(found) != 1:
        raise ModelError("parameter text holds no single pump_leak_a record")
    lines[found[0]] = f"pump_leak_a {leak_hot:.4e}  # the 125 C leakage, for the holdover case"
    return "\n".join(lines) + "\n"


# ICARUS RUNS
class Icarus:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0
        self.image = None

    def run(self, command, log):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        output = done.stdout + done.stderr
        with open(os.path.join(self.folder, log), "w") as handle:
            handle.write(output)
        if done.returncode != 0 or re.search(r"^\s*(FATAL|ERROR)", output, re.M):
            raise ModelError(f"{command[0]} failed (exit {done.returncode}), see {log}")
        return output

    def compile(self):
        missing = [path for path in MODEL_SOURCES if not os.path.isfile(os.path.join(ROOT, path))]
        if missing:
            raise ModelError(f"no {', '.join(missing)}")
        self.image = os.path.join(self.folder, "model_figures.vvp")
        self.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", os.path.join(ROOT, "tb"), "-s",
                  "model_figures", "-o", self.image,
                  *[os.path.join(ROOT, path) for path in MODEL_SOURCES]], "model_compile.log")

    def case(self, name, params, temp, cases, values, extra=()):
        output = self.run(["vvp", "-n", self.image, f"+params={params}", f"+temp_c={temp:g}", f"+cases={cases}",
                           f"+nf={values}", *extra], f"{name}.log")
        if not re.search(r"^done\s*$", output, re.M):
            raise ModelError(f"model case {name} did not run to its end, see {name}.log")
        return output


def lock_time(icarus, params, temp, boost=True):
    """Longest lock time over the cold starts, in us."""
    worst = 0.0
    for integer_part, fraction in LOCK_CASES:
        name = f"lock_{integer_part}_{fraction}" + ("" if boost else "_no_boost")
        output = icarus.case(name, params, temp, "lock", f"{integer_part},{fraction}",
                             () if boost else ("+no_boost",))
        found = re.findall(r"^lock n_int=(\d+) n_frac=(\d+) lock_us=(\S+) band=(\d+) cal_fail=(\S+)", output, re.M)
        if len(found) != 1:
            raise ModelError(f"{name}: {len(found)} lock lines")
        lock_us = float(found[0][2])
        if lock_us < 0:
            raise ModelError(f"N.f {integer_part + fraction / N_STEPS:.4f} was not locked and settled 40 us after pll_en")
        worst = max(worst, lock_us)
    return worst


def locked_cases(table, ends=LOCKED_ENDS):
    """At each end of the window, the band and N.f with the longest VCO period that lock there."""
    cases = []
    for level in ends:
        best = None
        for band in sorted({band for band, _ in table}):
            levels = sorted(vctrl for other, vctrl in table if other == band)
            frequency = float(np.interp(level, levels, [table[(band, vctrl)] for vctrl in levels]))
            ratio = frequency / FREF
            if 20.0 <= ratio <= 25.0 and (best is None or ratio < best[1]):
                best = (band, ratio)
        if best is None:
            raise ModelError(f"no band locks N.f 20 to 25 at {level:g} V")
        band, ratio = best
        code = int(round(ratio * N_STEPS))
        cases.append((level, band, code // N_STEPS, code % N_STEPS))
    return cases


def locked_pulses(icarus, params, temp, cases):
    """Longest locked lead over both window ends, and the wide and missing-edge counts."""
    figures = {"longest": 0.0, "wide": 0, "miss": 0}
    for level, band, integer_part, fraction in cases:
        name = f"locked_{integer_part}_{fraction}"
        output = icarus.case(name, params, temp, "locked", f"{integer_part},{fraction},{band}")
        found = re.findall(r"^locked band=(\d+) lock_us=(\S+) vctrl=(\S+) hold_en=(\S) comparisons=(\d+) "
                           r"longest_ns=(\S+) wide=(\d+) miss=(\d+)\s*$", output, re.M)
        if len(found) != 1:
            raise ModelError(f"{name}: {len(found)} locked lines, see {name}.log")
        _, _, vctrl, hold_en, count, longest_ns, wide, miss = found[0]
        if hold_en != "1":
            raise ModelError(f"{name}: hold_en is {hold_en} in lock, so the missing-edge latch cannot act")
        if int(count) < 10000:
            raise ModelError(f"{name}: {count} comparisons, fewer than 10000")
        if abs(float(vctrl) - level) > 0.05:
            raise ModelError(f"{name}: locked at {vctrl} V, not near {level:g} V")
        figures["longest"] = max(figures["longest"], float(longest_ns) * 1e-9)
        figures["wide"] += int(wide)
        figures["miss"] += int(miss)
    return figures


def lor_case(table, kvco):
    """Band of highest Kvco/f that can lock inside 20 to 25, and the N.f that puts it mid-window."""
    for band in sorted(kvco, key=kvco.get, reverse=True):
        ratio = table[(band, 0.85)] / FREF
        ratio = min(max(ratio, 20.0), 25.0)
        low, high = table[(band, WINDOW[0])] / FREF, table[(band, WINDOW[1])] / FREF
        if low + 0.1 * (high - low) <= ratio <= high - 0.1 * (high - low):
            integer_part = int(math.floor(ratio))
            fraction = int(round((ratio - integer_part) * N_STEPS)) % N_STEPS
            return band, integer_part, fraction
    raise ModelError("no band reaches N.f 20 to 25 inside its window")


def loss_of_reference(icarus, params, temp, band, integer_part, fraction, name="lor"):
    output = icarus.case(name, params, temp, "lor", f"{integer_part},{fraction},{band}")
    found = re.findall(r"^lor\s+(high|low) band=(\d+) lock_us=\S+ flag_periods=(\S+) excursion_pct=(\S+) "
                       r"drift_pct=(\S+) pump_en=(\S)", output, re.M)
    if sorted(item[0] for item in found) != ["high", "low"]:
        raise ModelError(f"loss-of-reference cases printed {len(found)} of 2 lines, see {name}.log")
    for stop, _, _, _, _, pump_en in found:
        if pump_en != "0":
            raise ModelError(f"reference stopped {stop}: the pump is still enabled after the flag")
    return {
        "lor_flag_periods": max(float(item[2]) for item in found),
        "lor_excursion_pct": max(float(item[3]) for item in found),
        "lor_drift_pct": max(float(item[4]) for item in found),
    }


def loss_of_reference_nearby(icarus, params, temp, band, integer_part, fraction, offsets=LOR_OFFSETS):
    """Worst of each loss-of-reference figure over the fractions about the chosen one, with the N.f of the worst drift."""
    worst, worst_nf = {}, None
    chosen = integer_part * N_STEPS + fraction

    # The codes are moved as a group to stay inside N.f 20 to 25
    shift = max(0, 20 * N_STEPS - (chosen + min(offsets))) - max(0, chosen + max(offsets) - 25 * N_STEPS)
    for offset in offsets:
        code = chosen + offset + shift
        figures = loss_of_reference(icarus, params, temp, band, code // N_STEPS, code % N_STEPS,
                                    name=f"lor_{code // N_STEPS}_{code % N_STEPS}")
        if worst_nf is None or figures["lor_drift_pct"] > worst["lor_drift_pct"]:
            worst_nf = code / N_STEPS
        worst = {key: max(value, worst.get(key, value)) for key, value in figures.items()}
    if worst_nf is None:
        raise ModelError("no loss-of-reference fraction given")
    return worst, worst_nf


def timing_window(longest, timers, sweep):
    """The PFD's timing window as OR pulse widths (reset overlap included), each against the longest locked pulse.

    The timers are leads, so the reset is added to each. The knee is already a pulse width.
    """
    reset = sweep["reset"]
    locked = longest + reset
    wide, miss = timers["wide"] + reset, timers["miss"] + reset
    return {
        "locked_pulse_ns": locked * 1e9,
        "locked_lead_ns": longest * 1e9,
        "wide_pulse_ns": wide * 1e9,
        "wide_margin_ns": (wide - locked) * 1e9,
        "miss_pulse_ns": miss * 1e9,
        "miss_margin_ns": (miss - locked) * 1e9,
        "knee_margin_ns": (sweep["knee"] - locked) * 1e9,
        "locked_margin_ns": (min(wide, miss) - locked) * 1e9,
    }


# LOOP BUDGET
def loop_budget(table, sweep, filter_values):
    from budget import loop_budget as budget

    rows = [(band, vctrl, frequency) for (band, vctrl), frequency in table.items()]
    return budget.loop_figures(rows, sweep["gain_up"], sweep["gain_dn"], sweep["boost"], filter_values["r"],
                               filter_values["c1"], filter_values["c2"], nominal_band(table), NOMINAL_N, FREF,
                               window_v=WINDOW, boost_ctrl_a=sweep["share"] * sweep["boost"])


def nominal_band(table):
    """Band whose lock voltage for the middle N.f lies nearest the middle of the window."""
    from budget import loop_budget as budget

    rows = [(band, vctrl, frequency) for (band, vctrl), frequency in table.items()]
    points = budget.operating_points(rows, FREF, [NOMINAL_N], WINDOW)
    return min(points, key=lambda point: abs(point[2] - 0.85))[0]


def main():
    try:
        header, netlist, folder, vdd, temp, corner = blocks.signoff_environment()
    except (KeyError, ValueError) as error:
        fail(f"signoff environment: {error}")
    os.makedirs(folder, exist_ok=True)

    # BLOCK MEASUREMENTS
    simulator = blocks.Simulator(folder, header, netlist, vdd, corner, temp)
    try:
        table = blocks.vco_table(simulator)
        drift = blocks.vco_drift(simulator)
        sweeps = blocks.pump_sweep(simulator)
        sweep = blocks.sweep_figures(sweeps)
        leak = blocks.pump_leakage(simulator)
        filter_values = blocks.filter_values(simulator)
        taps, preset_tau = blocks.preset_taps(simulator)
        divider_delay = blocks.divider_delay(simulator, os.path.join(ROOT, "spice/mmd.spice"))
        timers = blocks.pfd_timers(simulator)
    except (blocks.BenchError, ValueError, OSError) as error:
        fail(str(error))

    kvco = blocks.kvco_over_f(table)
    middle = table[(blocks.DRIFT_BAND, blocks.DRIFT_LEVEL)]
    tempco = (drift[blocks.DRIFT_TEMPS[1]] - drift[blocks.DRIFT_TEMPS[0]]) / middle / (
        blocks.DRIFT_TEMPS[1] - blocks.DRIFT_TEMPS[0])
    text = parameter_text(corner, temp, vdd, table, tempco, sweeps, sweep["reset"], leak, filter_values, taps,
                          preset_tau, divider_delay, timers, os.path.basename(folder))
    params = os.path.join(folder, "model.params")
    with open(params, "w") as handle:
        handle.write(text)

    figures = {
        "pump_gain_up_ua": sweep["gain_up"] * 1e6,
        "pump_gain_dn_ua": sweep["gain_dn"] * 1e6,
        "pump_gain_gap_pct": sweep["gain_gap"] * 100,
        "pump_offset_ns": sweep["offset"] * 1e9,
        "pump_knee_ns": sweep["knee"] * 1e9,
        "pump_knee_up_ns": sweep["knee_up"] * 1e9,
        "pump_knee_dn_ns": sweep["knee_dn"] * 1e9,
        "pump_int_reverse_fc": sweep["reverse"] * 1e15,
        "pump_boost_max_ua": sweep["boost"] * 1e6,
        "pump_share_pct": sweep["share"] * 100,
        "pump_share_max_pct": sweep["share_max"] * 100,
        "pump_bend_fc": sweep["bend"] * 1e15,
        **{f"pump_bend_{name}_fc": bend * 1e15 for name, bend in zip(("bottom", "middle", "top"), sweep["bend_levels"])},
        "pump_reset_ns": sweep["reset"] * 1e9,
        "leak_na": abs(leak["hot"]) * 1e9,
        "kvco_f_min": min(kvco.values()),
        "kvco_f_max": max(kvco.values()),
        "vco_tempco_ppm": tempco * 1e6,
        "filter_r_kohm": filter_values["r"] / 1e3,
        "filter_c1_pf": filter_values["c1"] * 1e12,
        "filter_c2_pf": filter_values["c2"] * 1e12,
        "div_delay_ps": divider_delay * 1e12,
        "pfd_wide_ns": timers["wide"] * 1e9,
        "pfd_miss_ns": timers["miss"] * 1e9,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.4g}")

    # MODEL FIGURES
    missing = []
    icarus = Icarus(folder)

    def attempt(names, work):
        try:
            values = work()
        except Exception as error:  # a budget part that fails loses its figures, and the rest still print
            missing.append((names, f"{type(error).__name__}: {error}"))
            return
        for name in names:
            print(f"{name} = {values[name]:.4g}")

    margins = {}

    def loop_margins():
        margins.update(loop_budget(table, sweep, filter_values))
        return margins

    attempt(["pm_base_deg", "pm_boost_deg", "bw_base_mhz", "bw_boost_mhz"], loop_margins)
    try:
        icarus.compile()
    except ModelError as error:
        missing.append((["lock_us", "lock_us_no_boost", "lor_flag_periods", "lor_drift_pct", "lor_excursion_pct"],
                        str(error)))
    else:
        attempt(["lock_us"], lambda: {"lock_us": lock_time(icarus, params, temp)})
        attempt(["lock_us_no_boost"], lambda: {"lock_us_no_boost": lock_time(icarus, params, temp, boost=False)})

        def holdover():
            hot = os.path.join(folder, "model_hot_leak.params")
            with open(hot, "w") as handle:
                handle.write(hot_leak_text(text, leak["hot"]))
            band, integer_part, fraction = lor_case(table, kvco)
            print(f"lor_band = {band}")
            print(f"lor_nf = {integer_part + fraction / N_STEPS:.5f}")
            figures, worst_nf = loss_of_reference_nearby(icarus, hot, temp, band, integer_part, fraction)
            print(f"lor_nf_worst = {worst_nf:.5f}")
            return figures

        attempt(["lor_flag_periods", "lor_drift_pct", "lor_excursion_pct"], holdover)

        def locked():
            found = locked_pulses(icarus, params, temp, locked_cases(table))
            return {**timing_window(found["longest"], timers, sweep), "locked_wide": found["wide"],
                    "locked_miss": found["miss"]}

        attempt(["locked_pulse_ns", "locked_wide", "locked_miss", "locked_margin_ns", "wide_pulse_ns",
                 "wide_margin_ns", "miss_pulse_ns", "miss_margin_ns", "knee_margin_ns", "locked_lead_ns"], locked)

    # NOISE AND SPURS
    def loops():
        if "base_loop" not in margins:
            raise ModelError("the loop budget gave no loop")
        return margins["base_loop"]

    def spur():
        from budget import spur as spurs

        loop = loops()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spur_folder = os.path.join(folder, "spur")
        os.makedirs(spur_folder, exist_ok=True)
        image = spurs.compile_dumper(spur_folder)
        words = {fraction: spurs.mash_sequence(fraction, spurs.CYCLES, spur_folder, image)
                 for fraction in spurs.FRACTIONS}
        worst = -math.inf
        for name, (level, rows) in zip(("bottom", "middle", "top"), sorted(sweeps.items())):
            grid = pump_grid(rows, sorted(row["planned"] for row in rows))
            pump = spurs.pump_from_table(*(np.array(column) for column in zip(*grid)))
            result = spurs.spur_sweep(loop, pump, int(loop.n), folder=spur_folder, sequences=words)
            print(f"spur_dbc_{name} = {result['spur_dbc']:.4g}")
            worst = max(worst, result["spur_dbc"])
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        icarus_runs["spur_words"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return {"spur_dbc": worst}

    def jitter():
        from budget import jitter as budget_jitter
        from budget import phase_noise

        loop = loops()
        band = nominal_band(table)
        noise_folder = os.path.join(folder, "noise")
        offsets, s_phi, summary = phase_noise.vco_phase_noise(header, netlist, noise_folder, band, 0.85, vdd,
                                                              runs=noise_runs)
        _, sources, loop_summary = phase_noise.loop_noise_sources(header, netlist, noise_folder, vdd,
                                                                  temp_c=temp, runs=noise_runs)
        print(f"vco_l_1mhz_dbc = {summary['l_1mhz_dbc']:.4g}")
        result = budget_jitter.jitter_budget(loop, vco=(offsets, s_phi), pump=(offsets, sources["pump_ctrl"]),
                                             pdvc=(offsets, sources["pump_int"]),
                                             resistor=(offsets, sources["resistor"]))
        budget_jitter.write_table(result, os.path.join(folder, "phase_noise.csv"))
        return {"jitter_ps": result["total_ps"]}

    noise_runs = {}
    icarus_runs = {}
    attempt(["spur_dbc"], spur)
    attempt(["jitter_ps"], jitter)

    # CPU AND TIME POINTS
    runs = {**simulator.runs, **noise_runs}
    for name, run in runs.items():
        print(f"{name}_cpu_s = {run['cpu_s']:.1f}")
        print(f"{name}_points = {run['points']}")
    print(f"blocks_cpu_s = {simulator.cpu:.1f}")
    print(f"model_cpu_s = {icarus.cpu:.1f}")
    for name, cpu in icarus_runs.items():
        print(f"{name}_cpu_s = {cpu:.1f}")

    # Every ngspice and Icarus run is a child of this script, those of the budgets included.
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"points = {sum(run['points'] for run in runs.values())}")
    for names, reason in missing:
        print(f"model: {', '.join(names)} not computed: {reason}", file=sys.stderr)


if __name__ == "__main__":
    main()
