import math
import os
import re
import resource
import subprocess

import numpy as np

from budget import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The kit's standard cells are the leaves that signoff extracts from their layout, so the blocks
# built of them are included by the benches. make kit-cells writes the same extractions for runs
# outside signoff.
LEVELS_ABOVE = ("pfd", "clkmux")
EXTRACTED = os.path.join(ROOT, "build/extracted")

# VCO TABLE
BANDS = range(16)
VCO_LEVELS = (0.45, 0.85, 1.25)
IBIAS = 10e-6
VCO_SETTLE = 5e-9            # start-up from the kick, checked by the halves below
# Four cycles moved the tt frequencies by 1.3e-4 at most, but the loss-of-reference case takes its N.f
# from the table to one code of the fraction, and at ff its excursion went from 2.67 to 3.36 % with
# the 28 codes that this moved. The runs keep eight cycles until that case is chosen less finely.
VCO_CYCLES = 8
VCO_STEPS = 50               # steps a cycle at the largest step, 0.05 % from 400
VCO_SETTLE_LIMIT = 0.003
DRIFT_BAND = 8
DRIFT_LEVEL = 0.85
DRIFT_TEMPS = (-40.0, 125.0)

# CHARGE SWEEP
PUMP_LEVELS = (0.45, 0.85, 1.25)
# The boost is at or near its limit from 10 to 20 ns, so no comparison lies between them. Filled in
# from those two, the charges at 12 and 15 ns were within 1.2 % at tt, ss and ff.
ERRORS_NS = (0.1, 0.2, 0.3, 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 20)
WARMUP = 2                   # aligned comparisons before the table, to clear the power-up state
LEAD = 3e-9                  # first edge after the start of its slot
CLOCK_HIGH = 10.8e-9         # as in the pump bench, so the PFD's delayed clocks rise at ss
EDGE = 80e-12
HOLD_OHM = 1500              # 0.3 us with C1, slow against one comparison
GAIN_SPAN = (0.15e-9, 3.05e-9)
BASE_SPAN = (1.95e-9, 3.05e-9)    # long pulses still under the knee
BOOST_SPAN = (9.5e-9, 20.5e-9)    # pulses well past the knee
BEND_SPAN = 0.55e-9               # where the MASH phase spends its time in lock
KNEE_CHARGE = 50e-15         # vint charge that marks the boost's start (350 uA for 0.15 ns)
BOOST_AVERAGE = 1e-9         # trap integration rings on the held node, so currents are averaged
PUMP_STEP = 200e-12          # gains within 0.1 % of a 50 ps step, at half the CPU
# The sweep keeps the blocks' reltol of 1e-4. At 1e-3 it ran in 55 % of the CPU, but the small-error
# charges moved enough to raise the spur estimate at ss from -39 to -27 dBc.
SWEEP_VECTORS = ["v(ref)", "v(div)", "v(up)", "v(dn)", "i(vmeter_out)", "i(vmeter_vint)"]
LEAK_TEMP = 125.0
TIMER_ERRORS_NS = tuple(4.0 + 0.5 * step for step in range(9))   # 4 to 8 ns
# The flags are read on a 0.5 ns grid of leads, so the timer run takes a looser tolerance and
# step than the blocks. At tt, ss and ff both flags kept their grid interval and moved by
# 0.01 ns or less against reltol 1e-4 and a 100 ps step, at a third of the CPU.
TIMER_STEP = 200e-12
TIMER_RELTOL = 1e-3
DRIVER_GATES = 50e-15       # the pump's switch drivers on each PFD output, about 25 um of 0.15 um gate
TIMER_VECTORS = ["v(ref)", "v(div)", "v(up)", "v(dn)", "v(wide)", "v(ref_miss)"]
PRESET_START = 100e-9
PRESET_STOP = 6e-6
PRESET_STEP = 10e-9

# Wire loads are estimated as 2 fF plus 0.15 fF/um, as in the core.
WIRE = {"ring": 6.5e-15, "out": 9.5e-15, "bias": 17e-15, "clock": 32e-15, "pulse": 17e-15,
        "filter": 17e-15}


def signoff_environment():
    """Header, netlist, run folder, vdd, temperature and corner that signoff gives a command bench.

    Raises KeyError or ValueError where one is missing or unreadable.
    """
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.path.abspath(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])


class BenchError(Exception):
    pass


# NETLISTS
def levels_above():
    """Netlists of the blocks built of kit cells."""
    paths = [os.path.join(ROOT, f"build/xschem/{name}.spice") for name in LEVELS_ABOVE]
    if missing := [path for path in paths if not os.path.isfile(path)]:
        raise BenchError(f"no netlist {', '.join(missing)}; run make netlist")
    return paths


def kit_cells(texts):
    """Kit cells that the texts use and do not define, extracted from the kit's layout."""
    defined = {name.lower() for text in texts for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    wanted = {name.lower() for text in texts for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text)} - defined
    found = []
    for name in sorted(wanted):
        path = os.path.join(EXTRACTED, f"{name}.spice")
        if not os.path.isfile(path):
            raise BenchError(f"no extracted kit cell {path}; run make kit-cells")
        with open(path) as handle:
            found.append(handle.read())
    return "\n".join(found)


class Simulator:
    """Runs decks in one folder and keeps the CPU seconds and time points of every run."""

    def __init__(self, folder, header, netlist, vdd, corner, temp):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.corner = corner
        self.temp = temp
        self.cpu = 0.0
        self.points = 0
        self.runs = {}               # name: cpu_s and points of each run
        with open(netlist) as handle:
            self.cells = handle.read()
        self.above = levels_above()
        self.above_texts = []
        for path in self.above:
            with open(path) as handle:
                self.above_texts.append(handle.read())

    def run(self, name, title, body, control, temp=None, outputs=()):
        """Writes the deck, runs it, checks the log and the outputs, and returns the log."""
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in self.above]
        extra = kit_cells([self.cells, *self.above_texts, body])
        if extra:
            with open(os.path.join(self.folder, f"{name}_kit.spice"), "w") as handle:
                handle.write(extra)
            lines.append(f".include {name}_kit.spice")
        if temp is not None:
            lines.append(f".temp {temp}")
        lines += [body, ".option method=trap", ".control", "set num_threads=1", "set wr_singlescale",
                  "set wr_vecnames", control, "rusage all", "quit", ".endc", ".end"]
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        with open(os.path.join(self.folder, f"{name}.cir"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=self.folder, capture_output=True, text=True,
                              env=environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu += cpu

        output = done.stdout + done.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(output)
        errors = [line for line in output.splitlines()
                  if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                               r"could not find a valid modelname|unable to find definition", line, re.I)]
        if done.returncode != 0 or errors:
            raise BenchError(f"ngspice run {name} failed (exit {done.returncode}): {' | '.join(errors[:3])}")
        accepted = re.findall(r"Accepted timepoints\s*=\s*(\d+)", output)
        if not accepted:
            raise BenchError(f"run {name} reported no accepted time points")
        self.points += int(accepted[-1])
        self.runs[name] = {"cpu_s": cpu, "points": int(accepted[-1])}
        for output_name in outputs:
            if not os.path.isfile(os.path.join(self.folder, output_name)):
                raise BenchError(f"run {name} wrote no {output_name}")
        return output


def driver_lines(name, source, node, vdd, wire):
    """A kit inverter between a bench source and a block input, with its wire."""
    return [f"x{name}_drive {source} vss vss vdd vdd {node} sky130_fd_sc_hd__inv_2", f"c{name}_wire {node} 0 {wire}"]


# VCO THROUGH THE BIAS LEAF
# The guess sizes each run's step and length only. A ring slower than 0.8 of it gives too few
# edges, which ring_frequency refuses.
def frequency_guess(band, vctrl):
    return (600e6 + 30e6 * band) * (1 + 0.2 * (vctrl - 0.45))


def vco_body(vdd):
    lines = [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iin vdd iin {IBIAS}",
        "xbias iin ivco ipump ipdvc vdd vss bias",
        "* The pump and PDVC copies go into diodes of their own input size.",
        "xpump_in ipump ipump vss vss sky130_fd_pr__nfet_01v8 l=2 w=8",
        "xpdvc_in ipdvc ipdvc vss vss sky130_fd_pr__nfet_01v8 l=2 w=8",
        "vctrl vctrl 0 0.85",
        f"ven en 0 {vdd}",
        *[f"vband{bit} band{bit} 0 0" for bit in range(4)],
        "xvco vctrl band3 band2 band1 band0 en vp vn ivco vdd vss vco",
        "xbuf vp vn out vdd vss outbuf",
        f"cw_ivco ivco 0 {WIRE['bias']}",
        f"cw_vp vp 0 {WIRE['ring']}",
        f"cw_vn vn 0 {WIRE['ring']}",
        f"cw_out out 0 {WIRE['out']}",
        "* first divider cell and clock mux, each seen as a size-2 kit inverter",
        "xdiv_load out vss vss vdd vdd divin sky130_fd_sc_hd__inv_2",
        "xmux_load out vss vss vdd vdd muxin sky130_fd_sc_hd__inv_2",
        "cdiv divin 0 5f",
        "cmux muxin 0 5f",
        f".ic v(vp)={vdd} v(vn)={vdd - 0.6:.3f}",
    ]
    return "\n".join(lines)


def vco_control(cases, vdd, prefix):
    lines = []
    for index, (band, vctrl) in enumerate(cases):
        guess = frequency_guess(band, vctrl)
        step = 1 / (VCO_STEPS * 1.2 * guess)
        stop = VCO_SETTLE + (VCO_CYCLES + 2) / (0.8 * guess)
        lines += [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"alter vctrl dc={vctrl}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {prefix}{index}.dat v(out)", "destroy all"]
    return "\n".join(lines)


def ring_frequency(time, out, vdd, what):
    """Frequency of a ring's output from its rising edges after start-up."""
    time, out = unique_times(time, out)
    late = time >= VCO_SETTLE
    rises = measure.crossings(time[late], out[late], vdd / 2, rising=True)
    if rises.size < VCO_CYCLES + 1:
        raise BenchError(f"{what}: {rises.size} rising edges after start-up, need {VCO_CYCLES + 1}")
    half = rises.size // 2
    early, late_period = measure.period(rises[:half + 1]), measure.period(rises[half:])
    if abs(early - late_period) > VCO_SETTLE_LIMIT * late_period:
        raise BenchError(f"{what}: frequency still moving ({early:.4g} s then {late_period:.4g} s)")
    return 1 / measure.period(rises)


def vco_table(simulator, bands=BANDS, levels=VCO_LEVELS):
    """Output frequency of each band and control voltage, with the VCO fed by the bias leaf."""
    vdd = simulator.vdd
    cases = [(band, vctrl) for band in bands for vctrl in levels]
    simulator.run("vco_table", f"vco table through the bias leaf at {simulator.corner}", vco_body(vdd),
                  vco_control(cases, vdd, "vco"), outputs=[f"vco{index}.dat" for index in range(len(cases))])
    table = {}
    for index, case in enumerate(cases):
        data = measure.read_wrdata(os.path.join(simulator.folder, f"vco{index}.dat"), ["v(out)"])
        table[case] = ring_frequency(data["time"], data["v(out)"], vdd, f"band {case[0]} at {case[1]} V")
    return table


def vco_drift(simulator):
    """Frequency of the drift band at the ends of the temperature range."""
    vdd = simulator.vdd
    frequencies = []
    for temp in DRIFT_TEMPS:
        name = f"vco_drift_{temp:.0f}".replace("-", "m")
        simulator.run(name, f"vco band {DRIFT_BAND} at {temp:.0f} C", vco_body(vdd),
                      vco_control([(DRIFT_BAND, DRIFT_LEVEL)], vdd, name), temp=temp, outputs=[f"{name}0.dat"])
        data = measure.read_wrdata(os.path.join(simulator.folder, f"{name}0.dat"), ["v(out)"])
        frequencies.append(ring_frequency(data["time"], data["v(out)"], vdd, f"drift run at {temp:.0f} C"))
    return dict(zip(DRIFT_TEMPS, frequencies))


def kvco_over_f(table, levels=VCO_LEVELS):
    """Kvco/f of each band over the whole window, in 1/V."""
    bottom, middle, top = levels[0], levels[len(levels) // 2], levels[-1]
    bands = sorted({band for band, _ in table})
    return {band: (table[(band, top)] - table[(band, bottom)]) / (top - bottom) / table[(band, middle)]
            for band in bands}


# CHARGE PER COMPARISON
def comparison_plan(levels_errors=ERRORS_NS):
    """Phase errors of the sweep in order, signs alternating, after the aligned warm-up."""
    errors = [0.0] * WARMUP + [0.0]
    for size in levels_errors:
        errors += [size * 1e-9, -size * 1e-9]
    return errors


def slot_length(error):
    return max(25e-9, abs(error) + CLOCK_HIGH + 6e-9)


def clock_sources(errors, vdd):
    """PWL sources for the two clocks, each the inverse of its clock, and the slot starts."""
    starts, ref_edges, div_edges = [], [], []
    start = 0.0
    for error in errors:
        starts.append(start)
        ref_edges.append(start + LEAD + max(0.0, -error))
        div_edges.append(start + LEAD + max(0.0, error))
        start += slot_length(error)
    starts.append(start)

    def pwl(edges):
        points = [(0.0, vdd)]
        for edge in edges:
            points += [(edge, vdd), (edge + EDGE, 0.0), (edge + CLOCK_HIGH, 0.0), (edge + CLOCK_HIGH + EDGE, vdd)]
        return " ".join(f"{time:.5e} {value:.4g}" for time, value in points)

    return pwl(ref_edges), pwl(div_edges), np.array(starts)


def pump_body(vdd, ref_pwl, div_pwl, enable):
    lines = [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iin vdd iin {IBIAS}",
        "xbias iin ivco ipump ipdvc vdd vss bias",
        "xvco_in ivco ivco vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.5",
        f"cw_ipump ipump 0 {WIRE['bias']}",
        f"cw_ipdvc ipdvc 0 {WIRE['bias']}",
        "",
        "* CLOCKS",
        f"vref_src ref_src 0 pwl({ref_pwl})",
        f"vdiv_src div_src 0 pwl({div_pwl})",
        *driver_lines("ref", "ref_src", "ref", vdd, WIRE["clock"]),
        *driver_lines("div", "div_src", "div", vdd, WIRE["clock"]),
        "",
        "* CONTROLS",
        f"ven en_n 0 {0 if enable else vdd}",
        f"vhold_en hold_n 0 {vdd}",
        "xen_drive en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_1",
        "xhold_drive hold_n vss vss vdd vdd hold_en sky130_fd_sc_hd__inv_1",
        "vpreset preset 0 0",
        "",
        "* DEVICE UNDER TEST",
        "xpfd ref div hold_en up up_b dn dn_b wide ref_miss vdd vss pfd",
        "xdut up up_b dn dn_b en ipump ipdvc pump_out pump_vint vdd vss pdvc_pump",
        "vmeter_out pump_out vctrl 0",
        "vmeter_vint pump_vint vint 0",
        "xlpf vctrl vint preset preset ref_miss vdd vss lpf",
        *[f"c{node} {node} 0 {WIRE['pulse']}" for node in ("up", "up_b", "dn", "dn_b")],
        f"cout pump_out 0 {WIRE['filter']}",
        f"cvint pump_vint 0 {WIRE['filter']}",
        "",
        "* WEAK HOLD",
        "vhold hold 0 0.85",
        f"rhold hold vint {HOLD_OHM}",
    ]
    return "\n".join(lines)


def pump_sweep(simulator, levels=PUMP_LEVELS, step=PUMP_STEP):
    """Net charge into vctrl and vint per comparison over the sweep, one transient a control voltage."""
    vdd = simulator.vdd
    errors = comparison_plan()
    ref_pwl, div_pwl, starts = clock_sources(errors, vdd)
    saved = " ".join(SWEEP_VECTORS)
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vhold dc={level}", f"tran {step:.3g} {starts[-1]:.5e} 0 {step:.3g}",
                    f"wrdata charge{index}.dat {saved}", "destroy all"]
    simulator.run("pump_charge", f"charge per comparison at {simulator.corner}",
                  pump_body(vdd, ref_pwl, div_pwl, True), "\n".join(control),
                  outputs=[f"charge{index}.dat" for index in range(len(levels))])

    return {level: read_sweep(os.path.join(simulator.folder, f"charge{index}.dat"), starts, errors, vdd)
            for index, level in enumerate(levels)}


def read_sweep(path, starts, errors, vdd):
    data = measure.read_wrdata(path, SWEEP_VECTORS)
    return comparisons(data, starts, errors, vdd, os.path.basename(path))


def unique_times(time, *columns):
    """Drops repeated time points, which ngspice writes at breakpoints."""
    keep = np.concatenate([[True], np.diff(time) > 0])
    if np.any(np.diff(time) < 0):
        raise BenchError("time runs backwards in a wrdata file")
    return (time[keep], *(column[keep] for column in columns))


def slot_charges(time, current, starts):
    """Charge of a current over each slot between successive starts, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.ndim != 1 or time.size != current.size or time.size < 2:
        raise BenchError("slot_charges: time and current must be 1-D and of equal length")
    if np.isnan(time).any() or np.isnan(current).any():
        raise BenchError("slot_charges: NaN in input")
    if np.any(np.diff(time) <= 0):
        raise BenchError("slot_charges: time not increasing")
    if starts.size < 2 or np.any(np.diff(starts) <= 0):
        raise BenchError("slot_charges: slot starts must increase")
    if starts[0] < time[0] or starts[-1] > time[-1] * (1 + 1e-9):
        raise BenchError(f"slot_charges: slots {starts[0]:.4g} to {starts[-1]:.4g} s outside the run "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")
    starts = np.minimum(starts, time[-1])
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    at_starts = np.interp(starts, time, cumulative)
    return np.diff(at_starts)


def pulse_width(time, signal, level, start, stop):
    """Width of the first high pulse that starts inside the slot, 0 if none."""
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], signal[inside], level, rising=True)
    falls = measure.crossings(time[inside], signal[inside], level, rising=False)
    if rises.size == 0:
        return 0.0
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError(f"a pulse from {rises[0]:.4g} s does not end inside its slot")
    return falls[0] - rises[0]


def slot_errors(time, ref, div, starts, errors, vdd, what):
    """Measured phase error of each slot, the divided edge less the reference edge, checked against the plan."""
    ref_edges = measure.crossings(time, ref, vdd / 2, rising=True)
    div_edges = measure.crossings(time, div, vdd / 2, rising=True)
    measured = []
    for index, planned in enumerate(errors):
        start, stop = starts[index], starts[index + 1]
        ref_here = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
        div_here = div_edges[(div_edges >= start) & (div_edges < stop)]
        if ref_here.size != 1 or div_here.size != 1:
            raise BenchError(f"{what}: slot {index} has {ref_here.size} reference and {div_here.size} divided edges")
        error = div_here[0] - ref_here[0]
        if abs(error - planned) > 0.1e-9 + 0.02 * abs(planned):
            raise BenchError(f"{what}: slot {index} error {error:.4g} s against {planned:.4g} s planned")
        measured.append(error)
    return measured


def comparisons(data, starts, errors, vdd, what):
    """Per comparison: measured error, charges into vctrl and vint, pulse widths, peak vint current."""
    time, *columns = unique_times(data["time"], data["v(ref)"], data["v(div)"], data["v(up)"], data["v(dn)"],
                                  data["i(vmeter_out)"], data["i(vmeter_vint)"])
    ref, div, up, dn, i_ctrl, i_int = columns
    q_ctrl = slot_charges(time, i_ctrl, starts)
    q_int = slot_charges(time, i_int, starts)
    boost = moving_average(time, i_int, BOOST_AVERAGE)
    measured = slot_errors(time, ref, div, starts, errors, vdd, what)
    rows = []
    for index, (planned, error) in enumerate(zip(errors, measured)):
        start, stop = starts[index], starts[index + 1]
        inside = (time >= start) & (time < stop)
        rows.append({
            "planned": planned,
            "error": error,
            "q_ctrl": q_ctrl[index],
            "q_int": q_int[index],
            "up_width": pulse_width(time, up, vdd / 2, start, stop),
            "dn_width": pulse_width(time, dn, vdd / 2, start, stop),
            "boost_peak": float(np.max(np.abs(boost[inside]))),
        })
    return rows[WARMUP:]


def moving_average(time, value, span):
    """Average of value over the span that ends at each time point."""
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    earlier = np.maximum(time - span, time[0])
    before = np.interp(earlier, time, cumulative)
    width = time - earlier
    with np.errstate(invalid="ignore", divide="ignore"):
        average = np.where(width > 0, (cumulative - before) / np.where(width > 0, width, 1), value)
    return average


# SWEEP FIGURES
def paired(name, errors, charges):
    """Errors and charges as arrays of one length without NaN."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size:
        raise BenchError(f"{name}: errors and charges differ in length")
    if np.isnan(errors).any() or np.isnan(charges).any():
        raise BenchError(f"{name}: NaN in input")
    return errors, charges


def side_gain(errors, charges, sign, span=GAIN_SPAN, least=3):
    """Charge per second of error on one side of zero, by a least-squares line over the span."""
    errors, charges = paired("side_gain", errors, charges)
    chosen = (sign * errors >= span[0]) & (sign * errors <= span[1])
    if np.count_nonzero(chosen) < least:
        raise BenchError(f"side_gain: {np.count_nonzero(chosen)} points on the {'+' if sign > 0 else '-'} side, "
                         f"need {least}")
    slope, _ = np.polyfit(errors[chosen], charges[chosen], 1)
    return slope


def static_offset(errors, charges):
    """Phase error at which the net charge crosses zero, by linear interpolation."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size or errors.size < 2:
        raise BenchError("static_offset: need two or more points of equal length")
    if np.isnan(errors).any() or np.isnan(charges).any():
        raise BenchError("static_offset: NaN in input")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    crossings = []
    for index in range(errors.size - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0:
            crossings.append(errors[index])
        elif low * high < 0:
            crossings.append(errors[index] - low * (errors[index + 1] - errors[index]) / (high - low))
    if charges[-1] == 0:
        crossings.append(errors[-1])
    if not crossings:
        raise BenchError("static_offset: the net charge never changes sign")
    return min(crossings, key=abs)


def line_departure(errors, charges, span=BEND_SPAN):
    """Largest distance of the charge from its least-squares line over errors within the span."""
    errors, charges = paired("line_departure", errors, charges)
    chosen = np.abs(errors) <= span
    if np.count_nonzero(errors[chosen] > 0) < 2 or np.count_nonzero(errors[chosen] < 0) < 2:
        raise BenchError("line_departure: need two points on each side of zero")
    slope, intercept = np.polyfit(errors[chosen], charges[chosen], 1)
    return float(np.max(np.abs(charges[chosen] - slope * errors[chosen] - intercept)))


def boost_share(errors, q_ctrl, q_int, sign):
    """Boost current into vctrl as a share of that into vint, on one side of zero.

    On long pulses the vctrl charge rises by the base current plus the share, so the base slope
    taken on long pulses under the knee is removed first.
    """
    base = side_gain(errors, q_ctrl, sign, BASE_SPAN, least=2)
    boosted = side_gain(errors, q_ctrl, sign, BOOST_SPAN, least=2) - base
    into_int = side_gain(errors, q_int, sign, BOOST_SPAN, least=2)
    if into_int <= 0:
        raise BenchError(f"boost_share: no boost into vint on the {'+' if sign > 0 else '-'} side")
    return boosted / into_int


def knee_width(widths, charges, threshold=KNEE_CHARGE):
    """Pulse width at which the charge, signed along the pulse, first passes the threshold, interpolated."""
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.size != charges.size or widths.size < 2:
        raise BenchError("knee_width: need two or more points of equal length")
    order = np.argsort(widths)
    widths, charges = widths[order], charges[order]
    above = np.nonzero(charges > threshold)[0]
    if above.size == 0:
        raise BenchError("knee_width: the charge never passes the threshold")
    first = above[0]
    if first == 0:
        raise BenchError("knee_width: the charge passes the threshold at the shortest pulse")
    low, high = charges[first - 1], charges[first]
    return widths[first - 1] + (threshold - low) * (widths[first] - widths[first - 1]) / (high - low)


def sweep_figures(sweeps):
    """Gains, offset, knee, largest boost and its share into vctrl over every control voltage of the sweep."""
    figures = {"gain_up": [], "gain_dn": [], "offset": [], "knee_up": [], "knee_dn": [], "reverse": [],
               "boost": [], "reset": [], "share": [], "bend": []}
    for level, rows in sweeps.items():
        errors = np.array([row["error"] for row in rows])
        q_ctrl = np.array([row["q_ctrl"] for row in rows])
        q_int = np.array([row["q_int"] for row in rows])
        total = q_ctrl + q_int
        figures["share"] += [boost_share(errors, q_ctrl, q_int, sign) for sign in (+1, -1)]
        figures["bend"].append(line_departure(errors, total))
        figures["gain_up"].append(side_gain(errors, total, +1))
        figures["gain_dn"].append(side_gain(errors, total, -1))
        figures["offset"].append(static_offset(errors, total))
        for sign, name in ((+1, "knee_up"), (-1, "knee_dn")):
            side = [row for row in rows if sign * row["planned"] > 0]
            figures[name].append(knee_width([max(row["up_width"], row["dn_width"]) for row in side],
                                            [sign * row["q_int"] for row in side]))
            figures["reverse"].append(max(0.0, *(-sign * row["q_int"] for row in side)))
        figures["boost"].append(max(row["boost_peak"] for row in rows))
        aligned = [row for row in rows if row["planned"] == 0]
        figures["reset"] += [min(row["up_width"], row["dn_width"]) for row in aligned]
    if not figures["reset"] or min(figures["reset"]) <= 0:
        raise BenchError("no reset pulse in the aligned comparisons")
    return {
        "gain_up": min(figures["gain_up"]),
        "gain_dn": min(figures["gain_dn"]),
        "gain_gap": max(abs(up - dn) / (up + dn) * 2 for up, dn in zip(figures["gain_up"], figures["gain_dn"])),
        "offset": max(figures["offset"], key=abs),
        "knee": min(figures["knee_up"] + figures["knee_dn"]),
        "knee_up": min(figures["knee_up"]),
        "knee_dn": min(figures["knee_dn"]),
        "reverse": max(figures["reverse"]),
        "boost": max(figures["boost"]),
        "share": min(figures["share"]),
        "share_max": max(figures["share"]),
        "bend": max(figures["bend"]),
        "bend_levels": figures["bend"],
        "reset": float(np.mean(figures["reset"])),
    }


# PFD TIMERS
def timer_plan(sizes_ns=TIMER_ERRORS_NS):
    """Errors of the timer run: the sizes rising on one sign, then on the other after an aligned comparison.

    Only the first rise of each flag on a side counts, because the wide flag is held for a period.
    """
    errors = [0.0] * WARMUP
    for sign in (+1, -1):
        errors += [0.0] + [sign * size * 1e-9 for size in sizes_ns]
    return errors


def timer_body(vdd, ref_pwl, div_pwl):
    lines = [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vref_src ref_src 0 pwl({ref_pwl})",
        f"vdiv_src div_src 0 pwl({div_pwl})",
        *driver_lines("ref", "ref_src", "ref", vdd, WIRE["clock"]),
        *driver_lines("div", "div_src", "div", vdd, WIRE["clock"]),
        "vhold_n hold_n 0 0",
        "xhold_drive hold_n vss vss vdd vdd hold_en sky130_fd_sc_hd__inv_1",
        "xpfd ref div hold_en up up_b dn dn_b wide ref_miss vdd vss pfd",
        *[f"c{node} {node} 0 {WIRE['pulse'] + DRIVER_GATES:.4g}" for node in ("up", "up_b", "dn", "dn_b")],
        f"cwide wide 0 {WIRE['pulse']}",
        f"cref_miss ref_miss 0 {WIRE['pulse']}",
    ]
    return "\n".join(lines)


def flag_threshold(errors, fired, sign):
    """Error of one sign at which the flag first fires, halfway from the largest one below it."""
    errors = np.asarray(errors, dtype=float)
    fired = np.asarray(fired, dtype=bool)
    side = sign * errors > 0
    sizes = sign * errors[side]
    hits = fired[side]
    order = np.argsort(sizes)
    sizes, hits = sizes[order], hits[order]
    if not hits.any():
        return math.inf
    first = int(np.argmax(hits))
    if first == 0:
        raise BenchError(f"flag_threshold: the flag fires at the smallest error of the {'+' if sign > 0 else '-'} side")
    return 0.5 * (sizes[first - 1] + sizes[first])


def pfd_timers(simulator):
    """Errors at which the PFD's wide flag and missing-edge latch fire, the smaller of the two signs."""
    vdd = simulator.vdd
    errors = timer_plan()
    ref_pwl, div_pwl, starts = clock_sources(errors, vdd)
    saved = " ".join(TIMER_VECTORS)
    control = f"tran {TIMER_STEP:.3g} {starts[-1]:.5e}\nwrdata timers.dat {saved}"
    body = timer_body(vdd, ref_pwl, div_pwl) + f"\n.option reltol={TIMER_RELTOL:g}"
    simulator.run("pfd_timers", f"PFD timers at {simulator.corner}", body, control, outputs=["timers.dat"])
    data = measure.read_wrdata(os.path.join(simulator.folder, "timers.dat"), TIMER_VECTORS)
    return timer_figures(data, starts, errors, vdd)


def timer_figures(data, starts, errors, vdd):
    time, ref, div, wide, miss = unique_times(data["time"], data["v(ref)"], data["v(div)"], data["v(wide)"],
                                              data["v(ref_miss)"])
    measured = slot_errors(time, ref, div, starts, errors, vdd, "timers")
    wide_rises = measure.crossings(time, wide, vdd / 2, rising=True)
    miss_rises = measure.crossings(time, miss, vdd / 2, rising=True)
    wide_fired, miss_fired = [], []
    for index in range(len(errors)):
        start, stop = starts[index], starts[index + 1]
        wide_fired.append(bool(np.any((wide_rises >= start) & (wide_rises < stop))))
        miss_fired.append(bool(np.any((miss_rises >= start) & (miss_rises < stop))))
    aligned = [index for index, planned in enumerate(errors) if planned == 0.0]
    if any(miss_fired[index] for index in aligned) or any(wide_fired[index] for index in aligned[:WARMUP + 1]):
        raise BenchError("timers: a flag fired on an aligned comparison")
    figures = {}
    for name, fired in (("wide", wide_fired), ("miss", miss_fired)):
        figures[name] = min(flag_threshold(measured, fired, sign) for sign in (+1, -1))
        if not math.isfinite(figures[name]):
            raise BenchError(f"timers: the {name} flag never fired up to {max(TIMER_ERRORS_NS):g} ns")
    return figures


# FILTER AND LEAKAGE
def filter_body(vdd):
    lines = [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vpreset1 preset1 0 0",
        "vpreset0 preset0 0 0",
        "xlpf vctrl vint preset1 preset0 vss vdd vss lpf",
        "vdrive_ctrl vctrl 0 dc 0.85 ac 0",
        "vdrive_int vint 0 dc 0.85 ac 0",
    ]
    return "\n".join(lines)


def filter_values(simulator, frequency=1e6):
    """R, C1 and C2 from the admittances seen at each node with the other node held."""
    vdd = simulator.vdd
    control = [
        "alter vdrive_ctrl ac=1",
        f"ac lin 1 {frequency} {frequency}",
        "let y_ctrl = -i(vdrive_ctrl)",
        "print real(y_ctrl) imag(y_ctrl)",
        "alter vdrive_ctrl ac=0",
        "alter vdrive_int ac=1",
        f"ac lin 1 {frequency} {frequency}",
        "let y_int = -i(vdrive_int)",
        "print real(y_int) imag(y_int)",
    ]
    output = simulator.run("filter_ac", f"filter values at {simulator.corner}", filter_body(vdd), "\n".join(control))
    found = re.findall(r"^\s*real\(y_(ctrl|int)\)\s*=\s*(\S+)\s*$\s*^\s*imag\(y_\1\)\s*=\s*(\S+)", output, re.M)
    values = {name: (float(real), float(imag)) for name, real, imag in found}
    if set(values) != {"ctrl", "int"}:
        raise BenchError(f"filter run printed {sorted(values)} admittances, expected ctrl and int")
    omega = 2 * np.pi * frequency
    conductance = (values["ctrl"][0] + values["int"][0]) / 2
    if conductance <= 0 or values["ctrl"][1] <= 0 or values["int"][1] <= 0:
        raise BenchError(f"filter admittances out of sign: {values}")
    return {"r": 1 / conductance, "c2": values["ctrl"][1] / omega, "c1": values["int"][1] / omega}


def preset_taps(simulator):
    """Tap voltage on vctrl and vint for preset codes 1 to 3, the pump off."""
    vdd = simulator.vdd
    body = "\n".join([
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vpreset1 preset1 0 0",
        "vpreset0 preset0 0 0",
        "xlpf vctrl vint preset1 preset0 vss vdd vss lpf",
    ])
    control = []
    for code in (1, 2, 3):
        control += [f"alter vpreset1 dc={vdd if code & 2 else 0}", f"alter vpreset0 dc={vdd if code & 1 else 0}",
                    "op", f"echo tap{code} $&v(vctrl) $&v(vint)"]
    output = simulator.run("preset_taps", f"preset taps at {simulator.corner}", body, "\n".join(control))
    taps = {}
    for code, ctrl, vint in re.findall(r"^tap(\d)\s+(\S+)\s+(\S+)\s*$", output, re.M):
        if abs(float(ctrl) - float(vint)) > 1e-3:
            raise BenchError(f"preset {code}: vctrl {ctrl} V and vint {vint} V differ")
        taps[int(code)] = float(ctrl)
    if sorted(taps) != [1, 2, 3]:
        raise BenchError(f"preset taps printed for codes {sorted(taps)}, expected 1 to 3")

    # Preset time constant from a step of the preset from the bottom to the top tap
    step_body = body.replace("vpreset1 preset1 0 0", f"vpreset1 preset1 0 pwl(0 0 {PRESET_START:g} 0 "
                             f"{PRESET_START + EDGE:g} {vdd})").replace("vpreset0 preset0 0 0",
                                                                        f"vpreset0 preset0 0 {vdd}")
    control = f"tran {PRESET_STEP:g} {PRESET_STOP:g} 0 {PRESET_STEP:g}\nwrdata preset.dat v(vint)"
    simulator.run("preset_step", f"preset time constant at {simulator.corner}", step_body, control,
                  outputs=["preset.dat"])
    data = measure.read_wrdata(os.path.join(simulator.folder, "preset.dat"), ["v(vint)"])
    time, vint = unique_times(data["time"], data["v(vint)"])
    return taps, time_constant(time, vint, PRESET_START, taps[1], taps[3])


def time_constant(time, value, start, initial, final):
    """Time from start to 63.2 % of a step from initial to final."""
    level = initial + (1 - math.exp(-1)) * (final - initial)
    after = time >= start
    found = measure.crossings(time[after], value[after], level, rising=final > initial)
    if found.size == 0:
        raise BenchError(f"the step from {initial:.3g} V never reaches {level:.3g} V")
    return found[0] - start


def pump_leakage(simulator, levels=PUMP_LEVELS):
    """Net tristated pump current out of the filter, largest over the window, at the corner and hot."""
    vdd = simulator.vdd
    idle = f"0 {vdd}"
    body = pump_body(vdd, idle, idle, False).replace(f"rhold hold vint {HOLD_OHM}",
                                                      "rhold hold vint 1\nrhold_ctrl hold vctrl 1")
    control = []
    for tag, temp in (("corner", None), ("hot", LEAK_TEMP)):
        if temp is not None:
            control.append(f"option temp={temp}")
        for level in levels:
            control += [f"alter vhold dc={level}", "op",
                        f"echo leak_{tag} {level} $&i(vmeter_out) $&i(vmeter_vint)"]
    output = simulator.run("pump_leak", f"pump leakage at {simulator.corner}", body, "\n".join(control))
    leaks = {"corner": [], "hot": []}
    for tag, _, i_out, i_int in re.findall(r"^leak_(corner|hot)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", output, re.M):
        leaks[tag].append(-(float(i_out) + float(i_int)))
    for tag, values in leaks.items():
        if len(values) != len(levels):
            raise BenchError(f"leakage at the {tag} temperature: {len(values)} of {len(levels)} points")
    return {tag: max(values, key=abs) for tag, values in leaks.items()}


# DIVIDED-EDGE DELAY
DIVIDER_CLOCK = 1e9
DIVIDER_PERIODS = 3          # divided periods at ratio 16


def divider_delay(simulator, mmd_path):
    """Delay from the VCO edge that ends a divided period to the divided rising edge, at ratio 16."""
    vdd = simulator.vdd
    period = 1 / DIVIDER_CLOCK
    body = "\n".join([
        f".include {mmd_path}",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})",
        "xclk_drive clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkinv_4",
        f"cw_clk clk 0 {WIRE['out']}",
        "xdut clk mod4 mod3 mod2 mod1 mod0 div vdd vss mmd",
        "xtie vss vss vdd vdd mod4 low sky130_fd_sc_hd__conb_1",
        *[f"xtie{bit} vss vss vdd vdd high{bit} mod{bit} sky130_fd_sc_hd__conb_1" for bit in range(4)],
        f"cw_div div 0 {WIRE['clock']}",
        "xdiv_load div vss vss vdd vdd div_tree sky130_fd_sc_hd__clkbuf_2",
    ])
    stop = (DIVIDER_PERIODS + 1) * 16 * period
    step = period / 50
    control = f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\nwrdata divider.dat v(clk) v(div)"
    simulator.run("divider_delay", f"divided-edge delay at {simulator.corner}", body, control,
                  outputs=["divider.dat"])
    data = measure.read_wrdata(os.path.join(simulator.folder, "divider.dat"), ["v(clk)", "v(div)"])
    time, clock, divided = unique_times(data["time"], data["v(clk)"], data["v(div)"])
    return edge_delay(measure.crossings(time, clock, vdd / 2, rising=True),
                      measure.crossings(time, divided, vdd / 2, rising=True), 16)


def edge_delay(clock_edges, divided_edges, ratio):
    """Delay of each divided edge after the clock edge before it, checked for the ratio and for spread."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    divided_edges = divided_edges[divided_edges > clock_edges[0]]
    if divided_edges.size < 3:
        raise BenchError(f"edge_delay: {divided_edges.size} divided edges, need 3")
    spacing = np.diff(divided_edges) / measure.period(clock_edges)
    if np.any(np.abs(spacing - ratio) > 0.05):
        raise BenchError(f"edge_delay: divided periods of {np.round(spacing, 2)} clock periods, expected {ratio}")
    before = np.searchsorted(clock_edges, divided_edges) - 1
    delays = divided_edges - clock_edges[before]
    if np.ptp(delays) > 0.05 * measure.period(clock_edges):
        raise BenchError(f"edge_delay: delays spread over {np.ptp(delays):.3g} s")
    return float(np.mean(delays))
