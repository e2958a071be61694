import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bench import blocks
from budget import measure

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/params.sv", "model/filter.sv", "model/vco.sv", "model/divider.sv", "model/pfd_pump.sv",
                 "tb/agree.sv"]

F_REF = 40e6
T_REF = 1 / F_REF
WINDOW = (0.45, 0.85, 1.25)         # control voltages the model's reader wants in every band
LOCK_WINDOW = 4e-9                  # the loop bench's lock window
PFD_WIDE = 5e-9
PFD_MISS = 6e-9

# Charge sweep: zero, the base gain on both sides, the PDVC knee and the boost
ERRORS_NS = (2, 4, 8, 10, 15)
LEVEL_COPY = 0.1                    # spacing of the copied rows that pad the table to three levels
LEVEL_MERGE = 0.01

WORD_SLACK = 0.35                   # stand-in cycles, as with the earlier stand-in's edge placement
VCO_EDGES = 10


class AgreeError(ValueError):
    pass


# TRANSISTOR RUNS

def read_run(path, columns):
    try:
        data = measure.read_wrdata(path, columns)
    except ValueError as error:
        raise AgreeError(str(error)) from None
    keep = np.concatenate([[True], np.diff(data["time"]) > 0])
    return {key: values[keep] for key, values in data.items()}


def read_table(path, width, what):
    path = Path(path)
    if not path.is_file():
        raise AgreeError(f"no {what} file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise AgreeError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != width:
        raise AgreeError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {width} columns")
    if not np.all(np.isfinite(table)):
        raise AgreeError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise AgreeError(f"{path}: edge times do not increase")
    return table


def rises(data, column, vdd):
    return measure.crossings(data["time"], data[column], 0.5 * vdd)


def reference_grid(ref):
    """First edge and period of the reference, by a least-squares line through its edges."""
    if ref.size < 3:
        raise AgreeError(f"{ref.size} reference edges")
    index = np.round((ref - ref[0]) / T_REF)
    if np.any(np.diff(index) != 1):
        raise AgreeError("the reference edges are not one a period")
    period, first = np.polyfit(index, ref, 1)
    return first, period


def comparison_start(handover, error, ref, up_before=None):
    """Reference edge that the first pumped comparison pairs with the handed-over divided edge.

    The tristate PFD pairs the edge with the reference edge before it where UP is high at
    the edge, else with the one after it. Where the run saved no UP, the nearest reference
    edge is taken, which is what the ten-cycle run's placement of its step intends.
    """
    before, after = ref[ref <= handover], ref[ref > handover]
    lead = error > 0 if up_before is None else up_before
    if lead and before.size:
        return before[-1]
    if not lead and after.size:
        return after[0]
    raise AgreeError(f"no reference edge on the {'leading' if lead else 'lagging'} side of {handover:.4e} s")


@dataclass
class Case:
    band: int
    handover: float                 # divided edge of the first pumped comparison
    pump_on: float
    state: tuple                    # time, vctrl, vint
    reference: tuple                # first edge, period
    words: list                     # ratio of each period after the handover
    edges: np.ndarray               # transistor divided edges from the handover on
    errors: np.ndarray
    notes: dict = field(default_factory=dict)


def start_case(data, vdd, band, edges, errors, words, up_before=None):
    ref = rises(data, "v(ref_clk)", vdd)
    enable = rises(data, "v(pump_en_out)", vdd)
    if enable.size == 0:
        raise AgreeError("pump_en never rose")
    handover = edges[0]
    div = rises(data, "v(div)", vdd)
    if div.size == 0 or np.min(np.abs(div - handover)) > 1e-12:
        raise AgreeError(f"no divided edge of the run at {handover:.6e} s")
    # The model's PFD starts idle, so its reference starts at the edge of the first pumped
    # comparison. An earlier edge would open a comparison that the transistor PFD never had.
    paired = comparison_start(handover, errors[0], ref, up_before)
    start = min(paired, handover, enable[0]) - 1e-9
    first, period = reference_grid(ref[ref >= paired])
    time = data["time"]
    state = (start, float(np.interp(start, time, data["v(xcore.vctrl)"])),
             float(np.interp(start, time, data["v(xcore.vint)"])))
    return Case(band, handover, float(enable[0]), state, (first, period), list(words), edges, errors)


def cycles_case(folder, vdd, band):
    table = read_table(Path(folder) / "cycles_errors.txt", 4, "ten-cycle error")
    edges, errors, ratios, counts = table.T
    if np.any(ratios != np.round(ratios)) or np.any(counts != ratios):
        raise AgreeError("cycles_errors.txt: the VCO periods of a divided period differ from its ratio")
    columns = ["v(ref_clk)", "v(div)", "v(pump_en_out)", "v(xcore.clk_pll)", "v(xcore.vctrl)", "v(xcore.vint)"]
    data = read_run(Path(folder) / "cycles.txt", columns)
    case = start_case(data, vdd, band, edges, errors, ratios[1:].astype(int))

    # The ring over the last divided period before closure, with the pump still off
    div = rises(data, "v(div)", vdd)
    earlier = div[div < case.handover]
    if earlier.size < 2 or earlier[-1] > case.pump_on:
        raise AgreeError("no whole divided period before the pump's enable")
    begin, end = earlier[-2], earlier[-1]
    vco = rises(data, "v(xcore.clk_pll)", vdd)
    inside = vco[(vco >= begin) & (vco <= end)]
    if inside.size < VCO_EDGES:
        raise AgreeError(f"{inside.size} VCO edges in the divided period before closure")
    window = (data["time"] >= begin) & (data["time"] <= end)
    time = data["time"][window]
    vctrl = data["v(xcore.vctrl)"][window]
    case.notes["vco_hz"] = 1 / measure.period(inside)
    case.notes["vco_vctrl"] = float(np.trapezoid(vctrl, time) / (time[-1] - time[0]))

    delays = [edge - vco[vco < edge][-1] for edge in earlier[-3:]]
    case.notes["div_delay"] = float(np.median(delays))
    if not 0 < case.notes["div_delay"] < 1 / case.notes["vco_hz"]:
        raise AgreeError(f"divided-edge delay of {case.notes['div_delay']:.3e} s is not inside one VCO period")
    return case


def stand_in_curve(curve):
    """The fitted curve as the settling run's stand-in reads it."""
    return [(round(vctrl, 4), round(frequency / 1e9, 6) * 1e9) for vctrl, frequency in curve]


def stand_in_frequency(level, curve):
    """Frequency of the stand-in's d_osc at each control voltage.

    d_osc carries its end segments on past the curve's ends, so a control voltage outside the
    window is extrapolated in the same way here, not held at the end point.
    """
    vctrl, frequency = np.array(curve).T
    level = np.asarray(level, dtype=float)
    result = np.interp(level, vctrl, frequency)
    below, above = level < vctrl[0], level > vctrl[-1]
    low_slope = (frequency[1] - frequency[0]) / (vctrl[1] - vctrl[0])
    high_slope = (frequency[-1] - frequency[-2]) / (vctrl[-1] - vctrl[-2])
    result[below] = frequency[0] + (level[below] - vctrl[0]) * low_slope
    result[above] = frequency[-1] + (level[above] - vctrl[-1]) * high_slope
    return result


def stand_in_words(data, edges, curve):
    """Ratio of each stand-in period between the edges, from its phase integral over vctrl.

    The stand-in's oscillator integrates the curve at each time point, not on the saved trace's
    trapezoids, so a period's count read here may be off by a fraction of a cycle that the next
    period gives back. Each period's count is
    therefore rounded with the remainder of the period before, and that remainder, the
    placement error of the edge in cycles, must stay under the slack.
    """
    time = data["time"]
    cycles = stand_in_frequency(data["v(xcore.vctrl)"], curve)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (cycles[1:] + cycles[:-1]) / 2)])
    counts = np.diff(np.interp(edges, time, integral))
    words = np.zeros(counts.size)
    slack = np.zeros(counts.size)
    remainder = 0.0
    for index, count in enumerate(counts):
        target = count + remainder
        words[index] = np.round(target)
        remainder = target - words[index]
        slack[index] = abs(remainder)
    if slack.max() > WORD_SLACK:
        worst = int(np.argmax(slack))
        raise AgreeError(f"settling run: period {worst} holds {counts[worst]:.3f} stand-in cycles, "
                         f"{slack[worst]:.3f} from a whole ratio with the period before")
    if words.min() < 16 or words.max() > 31:
        raise AgreeError(f"settling run: ratios {int(words.min())} to {int(words.max())} outside 16 to 31")
    return words.astype(int), float(slack.max())


def settling_case(folder, vdd, band, curve):
    table = read_table(Path(folder) / "settling_errors.txt", 2, "settling error")
    edges, errors = table.T
    columns = ["v(ref_clk)", "v(div)", "v(pump_en_out)", "v(xcore.vctrl)", "v(xcore.vint)", "v(xcore.up)"]
    data = read_run(Path(folder) / "settling.txt", columns)
    words, slack = stand_in_words(data, edges, stand_in_curve(curve))
    up_before = float(np.interp(edges[0] - 20e-12, data["time"], data["v(xcore.up)"])) > 0.5 * vdd
    case = start_case(data, vdd, band, edges, errors, words, up_before)
    case.notes["word_slack"] = slack
    return case


# MODEL PARAMETERS

def model_curve(curve, scale=1.0):
    """Points of the curve in the model's window, with 0.85 V put in on the line where missing."""
    vctrl, frequency = (np.array(values, dtype=float) for values in zip(*curve))
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise AgreeError("the VCO curve does not rise with vctrl")
    points = {round(float(v), 6): float(f) * scale for v, f in zip(vctrl, frequency)}
    for level in WINDOW:
        if not vctrl[0] <= level <= vctrl[-1]:
            raise AgreeError(f"the VCO curve from {vctrl[0]:.3f} to {vctrl[-1]:.3f} V misses {level} V")
        points.setdefault(level, float(np.interp(level, vctrl, frequency)) * scale)
    if len(points) > 8:
        raise AgreeError(f"{len(points)} VCO points, the model holds 8 a band")
    return sorted(points.items())


def charge_levels(levels):
    """Control voltages of the sweep, near ones merged."""
    merged = []
    for level in sorted(round(level, 3) for level in levels):
        if not merged or level - merged[-1] > LEVEL_MERGE:
            merged.append(level)
    return merged


def charge_rows(sweeps, errors):
    """Table rows on the planned errors, padded to the three control voltages the reader wants."""
    rows = []
    for level, measured in sorted(sweeps.items()):
        taken = np.array([row["error"] for row in measured])
        order = np.argsort(taken)
        if np.any(np.diff(taken[order]) <= 0):
            raise AgreeError(f"two comparisons at {level} V share a phase error")
        q_ctrl = np.array([row["q_ctrl"] for row in measured])[order]
        q_int = np.array([row["q_int"] for row in measured])[order]
        rows.append((level, [(error, float(np.interp(error, taken[order], q_ctrl)),
                              float(np.interp(error, taken[order], q_int))) for error in errors]))
    while len(rows) < 3:
        level, grid = rows[-1]
        rows.append((round(level + LEVEL_COPY, 3), grid))
    return rows


def parameter_text(source, corner, temp, vdd, curve, rows, reset, leak, filter_values, taps, preset_tau, delay):
    lines = [
        f"# Measured by bench/agree.py at {corner} in run folder {source}.",
        f"corner {corner}",
        f"temp_c {temp:g}",
        f"vdd_v {vdd:g}",
        f"fref_hz {F_REF:g}",
        f"window_v {WINDOW[0]:g} {WINDOW[-1]:g}",
        "",
        "# VCO",
        "# Every band repeats the run's own band, because the reader wants all 16.",
        *(f"vco_point {band} {vctrl:g} {frequency:.9e}" for band in range(16) for vctrl, frequency in curve),
        "# The runs stay at the corner's temperature, so the drift term is zero.",
        "vco_tempco_per_c 0",
        "",
        "# PUMP",
        "# Rows past the measured control voltages repeat the last, as the model's clamp would.",
        f"pump_reset_s {reset:.4e}",
    ]
    for level, grid in rows:
        lines += [f"pump_q {level:g} {error:.4e} {q_ctrl:.5e} {q_int:.5e}" for error, q_ctrl, q_int in grid]
    lines += [
        f"pump_leak_a {leak['corner']:.4e}",
        f"pump_leak_hot_a {leak['hot']:.4e}",
        "",
        "# FILTER",
        f"filter_r_ohm {filter_values['r']:.5g}",
        f"filter_c1_f {filter_values['c1']:.5e}",
        f"filter_c2_f {filter_values['c2']:.5e}",
        *(f"preset_v {code} {taps[code]:.5g}" for code in (1, 2, 3)),
        f"preset_tau_s {preset_tau:.4e}",
        "",
        "# DIVIDER AND PFD",
        "# The delay is read in the ten-cycle run. The model's ring starts this much before the",
        "# handed-over edge, so the delay drops out of every later edge.",
        f"div_delay_s {delay:.4e}",
        "# The PFD's flag thresholds are its design values. Neither flag acts in these runs.",
        f"pfd_wide_s {PFD_WIDE:g}",
        f"pfd_miss_s {PFD_MISS:g}",
    ]
    return "\n".join(lines) + "\n"


def case_text(case, source):
    first, period = case.reference
    count = int((case.edges[-1] - first) / period) + 8
    lines = [
        f"# Start of the transistor run {source}, for tb/agree.sv.",
        f"band {case.band}",
        f"state {case.state[0]:.12e} {case.state[1]:.6f} {case.state[2]:.6f}",
        f"pump_on {case.pump_on:.12e}",
        f"handover {case.handover:.12e}",
        f"reference {first:.12e} {period:.12e} {count}",
        *(f"word {word}" for word in case.words),
    ]
    return "\n".join(lines) + "\n"


# BLOCK MEASUREMENTS

def charge_sweep(simulator, levels):
    """Charge per comparison into vctrl and vint on the reduced errors, one transient a level."""
    vdd = simulator.vdd
    errors = blocks.comparison_plan(ERRORS_NS)
    ref_pwl, div_pwl, starts = blocks.clock_sources(errors, vdd)
    saved = " ".join(blocks.SWEEP_VECTORS)
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vhold dc={level}", f"tran {blocks.PUMP_STEP:.3g} {starts[-1]:.5e} 0 "
                    f"{blocks.PUMP_STEP:.3g}", f"wrdata agree_charge{index}.dat {saved}", "destroy all"]
    simulator.run("agree_charge", f"charge per comparison for the agreement at {simulator.corner}",
                  blocks.pump_body(vdd, ref_pwl, div_pwl, True), "\n".join(control),
                  outputs=[f"agree_charge{index}.dat" for index in range(len(levels))])
    return {level: blocks.read_sweep(os.path.join(simulator.folder, f"agree_charge{index}.dat"), starts, errors,
                                     vdd) for index, level in enumerate(levels)}


def block_values(folder, header, netlist, corner, vdd, temp, levels):
    simulator = blocks.Simulator(str(folder), str(header), str(netlist), vdd, corner, temp)
    try:
        sweeps = charge_sweep(simulator, levels)
        leak = blocks.pump_leakage(simulator, levels)
        filter_values = blocks.filter_values(simulator)
        taps, preset_tau = blocks.preset_taps(simulator)
    except blocks.BenchError as error:
        raise AgreeError(f"block measurement: {error}") from None
    aligned = [min(row["up_width"], row["dn_width"]) for rows in sweeps.values() for row in rows
               if row["planned"] == 0]
    if not aligned or min(aligned) <= 0:
        raise AgreeError("no reset pulse in the aligned comparisons")
    errors = sorted({row["planned"] for rows in sweeps.values() for row in rows})
    rejected = 0
    for name in ("agree_charge", "pump_leak", "filter_ac", "preset_taps", "preset_step"):
        found = re.findall(r"Rejected timepoints\s*=\s*(\d+)", (Path(folder) / f"{name}.log").read_text())
        rejected += int(found[-1]) if found else 0
    return {"rows": charge_rows(sweeps, errors), "reset": float(np.mean(aligned)), "leak": leak,
            "filter": filter_values, "taps": taps, "preset_tau": preset_tau, "points": simulator.points,
            "rejected": rejected}


# MODEL RUNS

def compile_model(folder):
    image = Path(folder) / "agree.vvp"
    missing = [path for path in MODEL_SOURCES if not (ROOT / path).is_file()]
    if missing:
        raise AgreeError(f"no {', '.join(missing)}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "agree", "-o", str(image),
                           *(str(ROOT / path) for path in MODEL_SOURCES)], capture_output=True, text=True)
    (Path(folder) / "agree_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise AgreeError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return image


def run_case(image, case_path, params, count, vco_scale=None, boost=True):
    """Divided edges of the model from a case file, one for each of its count words."""
    case_path = Path(case_path)
    command = ["vvp", "-n", str(image), f"+params={params}", f"+case={case_path.name}"]
    if vco_scale is not None:
        command.append(f"+vco_scale={vco_scale:.9f}")
    if not boost:
        command.append("+no_boost")
    done = subprocess.run(command, cwd=case_path.parent, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log = case_path.with_suffix(".log")
    log.write_text(output)
    if done.returncode != 0 or re.search(r"^\s*(FATAL|ERROR)", output, re.M) or not re.search(r"^done$", output,
                                                                                             re.M):
        raise AgreeError(f"model run {case_path.name} failed (exit {done.returncode}), see {log}")
    edges = np.array([float(value) for value in re.findall(r"^edge (\S+)", output, re.M)])
    if edges.size != count:
        raise AgreeError(f"model run {case_path.name}: {edges.size} divided edges for {count} words")
    return edges


def run_model(image, folder, name, params, case, vco_scale=None, source="given", boost=True):
    """Divided edges of the model from the case's start, the handed-over edge first."""
    path = Path(folder) / f"{name}.case"
    path.write_text(case_text(case, source))
    return np.concatenate([[case.handover], run_case(image, path, params, len(case.words), vco_scale, boost)])


def model_settle_us(case, edges, enable):
    """Settling time of a model run from the pump's enable, None if it ends outside the lock window."""
    index = settle_index(model_errors(case, edges))
    return None if index is None else (edges[index] - enable) * 1e6


def model_errors(case, edges):
    first, period = case.reference
    grid = first + period * np.arange(-2, int((edges[-1] - first) / period) + 3)
    return measure.phase_errors(grid, edges)


# FIGURES
# The figures compare responses from one start. step_error_pct, the specification's figure,
# is the larger of agree_cycles_pct (ten-cycle run) and agree_settle_pct (settling run).

def cycles_agreement(transistor, model):
    """Largest difference of the phase errors over the cycles after the step, in percent of the step.

    The step is the first pumped phase error, which both runs share.
    """
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.size != model.size or transistor.size < 2:
        raise AgreeError(f"{transistor.size} transistor and {model.size} model phase errors")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise AgreeError("a phase error is not finite")
    if transistor[0] == 0:
        raise AgreeError("the ten-cycle run has no phase step")
    return 100 * float(np.max(np.abs(transistor[1:] - model[1:]))) / abs(transistor[0])


def settle_index(errors, window=LOCK_WINDOW):
    """First comparison from which every phase error stays within the window, None if the last is outside."""
    outside = np.nonzero(np.abs(errors) > window)[0]
    if outside.size and outside[-1] == errors.size - 1:
        return None
    return int(outside[-1]) + 1 if outside.size else 0


def settling_agreement(transistor_edges, model_edges, transistor_errors, model_errors, enable, period=T_REF):
    """Path and settling-time differences of the settling run, in percent.

    agree_path_pct is the largest difference between the divided edge times of the two, over
    the transistor run's largest distance from its final phase (its divided edges less one
    reference period each, from the shared first edge). Edge times are compared, not phase
    errors, because a phase error wraps at half a period. agree_time_pct is the difference
    of the settling times, counted from the pump's enable to the first edge from which every
    phase error stays inside the lock window, over the transistor's.
    """
    transistor_edges = np.asarray(transistor_edges, dtype=float)
    model_edges = np.asarray(model_edges, dtype=float)
    if transistor_edges.size != model_edges.size or transistor_edges.size < 2:
        raise AgreeError(f"{transistor_edges.size} transistor and {model_edges.size} model divided edges")
    if transistor_edges[0] != model_edges[0]:
        raise AgreeError("the two settling runs do not start from the same divided edge")
    steps = np.arange(transistor_edges.size)
    phase = transistor_edges - transistor_edges[0] - steps * period
    excursion = float(np.max(np.abs(phase - phase[-1])))
    if excursion == 0:
        raise AgreeError("the settling run's phase never moves")
    path = 100 * float(np.max(np.abs(transistor_edges - model_edges))) / excursion

    times = []
    for edges, errors, who in ((transistor_edges, transistor_errors, "transistor"),
                               (model_edges, model_errors, "model")):
        errors = np.asarray(errors, dtype=float)
        if errors.size != edges.size:
            raise AgreeError(f"{who}: {errors.size} phase errors for {edges.size} edges")
        index = settle_index(errors)
        if index is None:
            raise AgreeError(f"{who}: the phase error is outside the lock window at the end of the run")
        times.append(edges[index] - enable)
    if times[0] <= 0:
        raise AgreeError("the transistor run settles before the pump's enable")
    return {"agree_path_pct": path, "agree_time_pct": 100 * abs(times[1] - times[0]) / times[0],
            "model_settle_us": times[1] * 1e6, "agree_settle_us": times[0] * 1e6}


def step_error(figures):
    if "agree_cycles_pct" not in figures:
        raise AgreeError("no ten-cycle agreement")
    return max(figures[name] for name in ("agree_cycles_pct", "agree_settle_pct") if name in figures)


# ENTRY

def judge(setup, fit, figures, temp):
    """Agreement figures of the loop bench's runs in setup.folder.

    setup gives folder, header, cells (the leaf netlist), corner and vdd. fit is the loop
    bench's VCO fit (band and curve of each run). figures holds the runs' own figures, and the settling run
    is judged where it printed settle_us. The CPU and time points go into setup.runs["agree"].
    """
    folder = Path(setup.folder)
    work = folder / "agree"
    work.mkdir(exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    band, curve = int(fit["band"]), list(fit["curve"])
    cycles_band, cycles_curve = int(fit["cycles_band"]), list(fit["cycles_curve"])
    settle = "settle_us" in figures

    cycles = cycles_case(folder, setup.vdd, cycles_band)
    settling = settling_case(folder, setup.vdd, band, curve) if settle else None
    levels = charge_levels([cycles.state[1]] + ([settling.state[1]] if settling else []))
    values = block_values(work, setup.header, setup.cells, setup.corner, setup.vdd, temp, levels)

    def parameters(name, points):
        path = work / f"{name}.params"
        path.write_text(parameter_text(folder.name, setup.corner, temp, setup.vdd, points, values["rows"],
                                       values["reset"], values["leak"], values["filter"], values["taps"],
                                       values["preset_tau"], cycles.notes["div_delay"]))
        return path

    # The open-loop scan runs the ring with fewer fine steps than the loop deck, so the model's
    # ring is scaled to the transistor ring's frequency over the last period before closure.
    scale = cycles.notes["vco_hz"] / float(np.interp(cycles.notes["vco_vctrl"], *zip(*cycles_curve)))
    image = compile_model(work)
    edges = run_model(image, work, "agree_cycles", parameters("agree_cycles", model_curve(cycles_curve, scale)), cycles,
                      source=f"{folder.name}/cycles.txt")
    errors = model_errors(cycles, edges)
    result = {
        "agree_levels": len(levels),
        "agree_vco_scale_pct": (scale - 1) * 100,
        "agree_cycles_pct": cycles_agreement(cycles.errors, errors),
        "model_cycles_end_error_ns": errors[-1] * 1e9,
    }
    if settling:
        params = parameters("agree_settling", model_curve(stand_in_curve(curve)))
        edges = run_model(image, work, "agree_settling", params, settling, source=f"{folder.name}/settling.txt")
        result.update(settling_agreement(settling.edges, edges, settling.errors, model_errors(settling, edges),
                                         settling.pump_on))
        result["agree_settle_pct"] = max(result["agree_path_pct"], result["agree_time_pct"])
        result["agree_word_slack"] = settling.notes["word_slack"]

        # The same start with the PDVC's boost off, for what the boost buys. It gates nothing.
        edges = run_model(image, work, "agree_settling_no_boost", params, settling,
                          source=f"{folder.name}/settling.txt", boost=False)
        # A run that ends outside the window prints its length, a lower bound, with settled 0.
        no_boost = model_settle_us(settling, edges, settling.pump_on)
        result["model_no_boost_settled"] = int(no_boost is not None)
        result["model_settle_no_boost_us"] = (no_boost if no_boost is not None
                                              else (edges[-1] - settling.pump_on) * 1e6)
    result["step_error_pct"] = step_error(result)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.runs["agree"] = {"cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
                           "points": values["points"], "rejected": values["rejected"]}
    return result
