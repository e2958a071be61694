import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budget import measure  # noqa: E402

BOLTZMANN = 1.380649e-23

# RING SETTINGS
RING_NODES = ("xvco.a1p", "xvco.a1n", "xvco.a2p", "xvco.a2n", "vp", "vn")
# Stages 1 and 2 drive the next stage alone, stage 3 drives stage 1 and the output buffer.
NODE_TYPES = {"internal": ("xvco.a1p", 4), "output": ("vp", 2)}
REFERENCE_NODE = "xvco.a1p"
STEADY_CURRENT = 2e-6              # into the reference node, checks the ISF mean against a frequency shift
STEADY_LIMIT = 0.1
IBIAS = 10e-6
WIRE_RING = 5e-15                  # the VCO bench's wire estimates
WIRE_OUT = 9.5e-15
START_STOP = 40e-9                 # start-up run, long enough at the lowest band
START_STEP = 4e-12
SETTLE = 30e-9                     # ring settled to 0.01 ps a period at 1 GHz

# KICK SETTINGS
KICK_CHARGE = 2e-15
KICK_RAMP = 2e-12
KICK_FLAT = 8e-12                  # charge is current times (ramp + flat)
KICK_SPACING = 8.381966            # periods, the fraction spreads the phases by the golden ratio
KICKS = 40                         # alternating between the node types
HALF_KICKS = 4                     # half charge, checked against the full kicks' fit
SETTLE_PERIODS = 3
STEPS_PER_PERIOD = 200
# The ISF has steep flanks where the ring's edges are short against its period (ff, low bands).
# Four harmonics missed them by up to 17 % of the peak, which the half kicks then showed as a
# false nonlinearity, so seven are fitted to the 20 kicks of each node type. Fitted to the first
# 20 of 30 kicks, L at 1 MHz moved by 0.06 dB or less at tt, ss and ff.
HARMONICS = 7
LINEARITY_LIMIT = 0.1              # of the largest sensitivity
RESIDUAL_LIMIT = 0.1

# NOISE SETTINGS
BIAS_POINTS = 8
NOISE_SWEEP = "dec 5 1k 10g"
CAP_FREQUENCY = 1e9
OFFSETS = np.logspace(3, 8, 51)

# PUMP SETTINGS
PUMP_VCTRL = 0.85
RESET_S = 0.5e-9                   # reset overlap of the PFD with both currents on
F_REF = 40e6
N_INT = 24
N_FRAC = 58982                     # N.f = 24.9
MASH_CYCLES = 1 << 16

LOG_ERRORS = (r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
              r"could not find a valid modelname|unable to find definition|no such vector|"
              r"has no ac value|singular matrix")


class PhaseNoiseError(RuntimeError):
    pass


# KICK ANALYSIS
def kick_phase_shifts(edges, kick_starts, kick_centres, start, settle_periods=SETTLE_PERIODS):
    """Phase (rad, 0 to 2 pi after a rising edge) and phase shift (rad) of each kick.

    Each kick is judged by the straight lines fitted to the settled edges before and after it,
    so no unkicked run is needed. A positive shift means the later edges come early.
    """
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(kick_starts, dtype=float)
    centres = np.asarray(kick_centres, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise PhaseNoiseError("kick analysis: edge times missing, too few or out of order")
    if starts.size == 0 or starts.shape != centres.shape or np.any(np.diff(starts) <= 0):
        raise PhaseNoiseError("kick analysis: kick times missing or out of order")

    period = np.median(np.diff(edges))
    bounds = np.concatenate(([start], starts, [np.inf]))
    index = np.arange(edges.size)

    def fit(low, high, what):
        chosen = (edges > low) & (edges < high)
        if chosen.sum() < 3:
            raise PhaseNoiseError(f"kick analysis: {chosen.sum()} settled edges {what}")
        slope, offset = np.polyfit(index[chosen], edges[chosen], 1)
        if abs(slope - period) > 0.05 * period:
            raise PhaseNoiseError(f"kick analysis: period {slope:.4g} s {what}, against {period:.4g} s")
        return slope, offset

    phases, shifts = [], []
    for number, (kick, centre) in enumerate(zip(starts, centres)):
        before = fit(bounds[number] + (settle_periods * period if number else 0.0), kick,
                     f"before kick {number}")
        after = fit(kick + settle_periods * period, bounds[number + 2], f"after kick {number}")
        first = np.searchsorted(edges, kick)
        delay = (after[0] * first + after[1]) - (before[0] * first + before[1])
        shifts.append(-2 * np.pi * delay / before[0])
        last = before[0] * (first - 1) + before[1]
        phases.append(np.mod(2 * np.pi * (centre - last) / before[0], 2 * np.pi))
    return np.array(phases), np.array(shifts)


def fit_isf(phases, values, harmonics=HARMONICS):
    """Fourier coefficients (a0, a1, b1, a2, b2, ...) fitted to samples of a periodic function."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 3:
        raise PhaseNoiseError(f"ISF fit: {phases.size} samples for {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise PhaseNoiseError("ISF fit: samples not finite")
    coefficients, *_ = np.linalg.lstsq(isf_basis(phases, harmonics), values, rcond=None)
    return coefficients


def isf_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.stack(columns, axis=1)


def isf_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    return isf_basis(phases, (len(coefficients) - 1) // 2) @ coefficients


def isf_rms(coefficients):
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


def node_isf(name, phases, sensitivity, half_phases, half_sensitivity, harmonics=HARMONICS):
    """ISF fit of one node type (per coulomb), its rms residual against the largest kick, and the
    largest departure of the half kicks from it, both refused above their limits."""
    coefficients = fit_isf(phases, sensitivity, harmonics)
    residual = sensitivity - isf_value(coefficients, phases)
    residual = np.sqrt(np.mean(residual ** 2)) / np.max(np.abs(sensitivity))
    if residual > RESIDUAL_LIMIT:
        raise PhaseNoiseError(f"{name} node: the ISF fit leaves {residual:.1%} of the largest kick")
    if len(half_phases) == 0 or len(half_phases) != len(half_sensitivity):
        raise PhaseNoiseError(f"{name} node: no half kicks")
    scale = np.max(np.abs(isf_value(coefficients, np.linspace(0, 2 * np.pi, 256))))
    linearity = np.max(np.abs(np.asarray(half_sensitivity) - isf_value(coefficients, half_phases))) / scale
    if not linearity <= LINEARITY_LIMIT:
        raise PhaseNoiseError(f"{name} node: half kicks differ from the full kicks by {linearity:.1%}")
    return coefficients, residual, linearity


# PHASE NOISE
def phase_noise(offsets, carrier, nodes, coherence="pairs"):
    """One-sided phase noise S_phi (rad^2/Hz) of a free-running oscillator.

    Every node type gives count, gamma (ISF at its bias points), q_max, offset_psd (current
    noise at the bias points and offsets, A^2/Hz, shape points x offsets) and carrier_psd (the
    same at the carrier). Noise near the carrier's harmonics folds down through the ISF's
    harmonics and is summed in power over the nodes. Slow noise enters through the ISF's mean.
    Its node parts are summed in power (none), in amplitude over the two sides of each
    differential stage (pairs), or in amplitude over every node (all).
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or np.any(offsets <= 0) or carrier <= 0:
        raise PhaseNoiseError("phase noise: offsets and carrier must be positive")
    if coherence not in ("none", "pairs", "all"):
        raise PhaseNoiseError(f"phase noise: unknown coherence {coherence!r}")
    folded = 0.0
    slow_power = np.zeros_like(offsets)
    slow_amplitude = np.zeros_like(offsets)
    for node in nodes:
        gamma = np.asarray(node["gamma"], dtype=float)
        offset_psd = np.asarray(node["offset_psd"], dtype=float)
        carrier_psd = np.asarray(node["carrier_psd"], dtype=float)
        if offset_psd.shape != (gamma.size, offsets.size) or carrier_psd.shape != gamma.shape:
            raise PhaseNoiseError("phase noise: noise table does not match the bias points")
        for table in (offset_psd, carrier_psd):
            if not np.all(np.isfinite(table)) or np.any(table < 0):
                raise PhaseNoiseError("phase noise: negative or non-finite noise density")
        sensitivity = gamma / node["q_max"]
        harmonics = np.mean(sensitivity ** 2 * carrier_psd) - np.mean(sensitivity * np.sqrt(carrier_psd)) ** 2
        folded += node["count"] * max(harmonics, 0.0)
        mean = np.mean(sensitivity[:, None] * np.sqrt(offset_psd), axis=0)
        slow_power += node["count"] * (2.0 if coherence == "pairs" else 1.0) * mean ** 2
        slow_amplitude += node["count"] * mean
    slow = slow_amplitude ** 2 if coherence == "all" else slow_power
    return (folded + slow) / (2 * np.pi * offsets) ** 2


def single_sideband_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def flicker_corner(offsets, s_phi):
    """Offset where S_phi turns from 30 to 20 dB a decade, taken where its slope is 25.

    For A/f^3 + B/f^2 this is exactly A/B. The lowest offset is returned where the slope is
    already shallower, and infinity where it never gets there.
    """
    offsets = np.asarray(offsets, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offsets.size < 3 or np.any(s_phi <= 0) or not np.all(np.isfinite(s_phi)):
        raise PhaseNoiseError("flicker corner: phase noise missing, zero or non-finite")
    centres = np.sqrt(offsets[:-1] * offsets[1:])
    slope = np.diff(np.log(s_phi)) / np.diff(np.log(offsets)) + 2.5
    if slope[0] >= 0:
        return float(offsets[0])
    crossing = np.nonzero((slope[:-1] < 0) & (slope[1:] >= 0))[0]
    if crossing.size == 0:
        return float("inf")
    k = crossing[0]
    fraction = -slope[k] / (slope[k + 1] - slope[k])
    return float(np.exp(np.log(centres[k]) + fraction * np.log(centres[k + 1] / centres[k])))


def log_interpolate(frequency, psd, wanted):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    wanted = np.asarray(wanted, dtype=float)
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise PhaseNoiseError("noise spectrum has zero, negative or non-finite points")
    if wanted.min() < frequency[0] * 0.999 or wanted.max() > frequency[-1] * 1.001:
        raise PhaseNoiseError("noise spectrum does not span the offsets")
    return np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(psd)))


# PUMP DUTY
def mash_errors(n_frac, cycles=MASH_CYCLES):
    """Divider edge error in VCO periods over a MASH 1-1-1 run from the odd seed, mean removed."""
    if not 0 <= n_frac < 1 << 16:
        raise PhaseNoiseError(f"fraction {n_frac} outside 16 bits")
    modulus = 1 << 16
    acc1, acc2, acc3 = 1, 0, 0
    carry2_old, carry3_old, carry3_older = 0, 0, 0
    outputs = np.empty(cycles)
    for cycle in range(cycles):
        sum1 = acc1 + n_frac
        sum2 = acc2 + sum1 % modulus
        sum3 = acc3 + sum2 % modulus
        carry1, carry2, carry3 = sum1 // modulus, sum2 // modulus, sum3 // modulus
        outputs[cycle] = carry1 + carry2 - carry2_old + carry3 - 2 * carry3_old + carry3_older
        acc1, acc2, acc3 = sum1 % modulus, sum2 % modulus, sum3 % modulus
        carry2_old, carry3_older, carry3_old = carry2, carry3_old, carry3
    error = np.cumsum(outputs - n_frac / modulus)
    return error - error.mean()


def pump_duty(n_int, n_frac, reset_s=RESET_S, f_ref=F_REF):
    """Share of each reference period with pump current on in lock."""
    t_vco = 1 / ((n_int + n_frac / 65536) * f_ref)
    on = reset_s + np.mean(np.abs(mash_errors(n_frac))) * t_vco
    return on * f_ref


# NGSPICE
def run_ngspice(folder, name, text, outputs, runs=None):
    """Runs a deck and returns its CPU seconds. Where runs is given, the deck must end with
    rusage, and its CPU and accepted time points are kept there under its name."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.cir").write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    check_log(text, done.returncode, name)
    for output in outputs:
        if not (folder / output).is_file():
            raise PhaseNoiseError(f"{name}: ngspice wrote no {output}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if runs is not None:
        accepted = re.findall(r"^\s*Accepted timepoints\s*=\s*(\d+)\s*$", text, re.M)
        if not accepted:
            raise PhaseNoiseError(f"{name}: the log gives no accepted time points")
        runs[name] = {"cpu_s": cpu, "points": int(accepted[-1])}
    return cpu


def check_log(text, returncode, name):
    errors = [line.strip() for line in text.splitlines() if re.search(LOG_ERRORS, line, re.I)]
    if returncode != 0 or errors:
        raise PhaseNoiseError(f"{name}: ngspice failed (exit {returncode}): {' | '.join(errors[:3])}")


def read_table(path, names, scale):
    """Columns of a wrdata file whose scale is not time (frequency for .noise)."""
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise PhaseNoiseError(f"{path}: no data")
    header = [name.lower() for name in lines[0].split()]
    if header[0] != scale:
        raise PhaseNoiseError(f"{path}: header does not start with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PhaseNoiseError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(row) != len(header):
            raise PhaseNoiseError(f"{path}:{number}: expected {len(header)} fields")
        rows.append(row)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PhaseNoiseError(f"{path}: non-finite value")
    result = {scale: table[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise PhaseNoiseError(f"{path}: no column {name}")
        result[name] = table[:, header.index(name.lower())]
    return result


def kit_cells(netlist_text, also=()):
    """Kit standard cells that the netlist or the bench uses and the netlist does not define."""
    from bench.blocks import BenchError, kit_cells as extracted_cells

    try:
        return extracted_cells([netlist_text, *also])
    except BenchError as error:
        raise PhaseNoiseError(str(error)) from None


# DECKS
def ring_lines(header, netlist, band, vctrl, vdd):
    """The VCO fed by the bias leaf, with the output buffer and its loads."""
    lines = [
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        kit_cells(Path(netlist).read_text(), ["sky130_fd_sc_hd__inv_2"]),
        "* SUPPLY AND BIAS LEAF",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Iref vdd iin {IBIAS}",
        "Xbias iin ivco ipump ipdvc vdd vss bias",
        "Rpump ipump vss 1k",
        "Rpdvc ipdvc vss 1k",
        "* VCO AND LOADS",
        f"Vctrl vctrl 0 {vctrl}",
        f"Ven en 0 {vdd}",
    ]
    lines += [f"Vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [
        "Xvco vctrl band3 band2 band1 band0 en vp vn ivco vdd vss vco",
        "Xbuf vp vn out vdd vss outbuf",
        f"Cwp vp 0 {WIRE_RING}",
        f"Cwn vn 0 {WIRE_RING}",
        f"Cwo out 0 {WIRE_OUT}",
        "Xdiv out vss vss vdd vdd divin sky130_fd_sc_hd__inv_2",
        "Xmux out vss vss vdd vdd muxin sky130_fd_sc_hd__inv_2",
        "Cdiv divin 0 5f",
        "Cmux muxin 0 5f",
    ]
    return lines


def transient_deck(title, header, netlist, band, vctrl, vdd, stop, step, data, kicks=(), steady=()):
    """A free run, kicked where kicks are given, then again with each steady (current, data) into the
    reference node."""
    lines = [f"* {title}"] + ring_lines(header, netlist, band, vctrl, vdd)
    if steady:
        lines.append(f"Isteady 0 {REFERENCE_NODE} dc 0")
    for number, (node, start, charge) in enumerate(kicks):
        level = charge / (KICK_RAMP + KICK_FLAT)
        points = [(0, 0), (start, 0), (start + KICK_RAMP, level), (start + KICK_RAMP + KICK_FLAT, level),
                  (start + 2 * KICK_RAMP + KICK_FLAT, 0)]
        text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
        lines.append(f"Ikick{number} 0 {node} pwl({text})")
    saved = " ".join(f"v({node})" for node in RING_NODES)
    lines += [
        f".ic v(vp)={vdd} v(vn)={vdd - 0.6:.3f}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {data} {saved}",
    ]
    for current, steady_data in steady:
        lines += [
            f"alter Isteady dc={current:.4e}",
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            f"wrdata {steady_data} {saved}",
        ]
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frozen_deck(header, netlist, band, vctrl, vdd, states):
    """The ring held at each bias point by sources on its six nodes, for .noise and a capacitance."""
    lines = ["* vco frozen at its bias points"] + ring_lines(header, netlist, band, vctrl, vdd)
    lines.append("Vnoise_in noise_in 0 dc 0 ac 1")
    for node in RING_NODES:
        lines.append(f"Vhold_{source_name(node)} {node} 0 dc {states[0][node]:.6f} ac 0")
    for name, (node, _) in NODE_TYPES.items():
        lines.append(f"Hsense_{name} sense_{name} 0 Vhold_{source_name(node)} 1")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # Every analysis is destroyed once written, so the next noise spectrum is again in plot noise1.
    for point, state in enumerate(states):
        lines += [f"alter Vhold_{source_name(node)} dc={state[node]:.6f}" for node in RING_NODES]
        for name, (node, _) in NODE_TYPES.items():
            lines += [
                f"noise v(sense_{name}) Vnoise_in {NOISE_SWEEP}",
                f"wrdata noise_{name}_{point}.dat noise1.onoise_spectrum",
                "destroy all",
                f"alter @Vhold_{source_name(node)}[acmag]=1",
                f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                f"let cap = abs(imag(i(Vhold_{source_name(node)}))) / (2 * pi * {CAP_FREQUENCY:g})",
                "let cap_re = real(cap)",
                f"print cap_re > cap_{name}_{point}.txt",
                "destroy all",
                f"alter @Vhold_{source_name(node)}[acmag]=0",
            ]
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_name(node):
    return node.replace("xvco.", "")


def read_printed(path, name):
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: no such file")
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", path.read_text(), re.M)
    if len(found) != 1:
        raise PhaseNoiseError(f"{path}: expected one value of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise PhaseNoiseError(f"{path}: unparsed value {found[0]!r}") from None
    if not np.isfinite(value):
        raise PhaseNoiseError(f"{path}: {name} is not finite")
    return value


# VCO
def differential_edges(data):
    return measure.crossings(data["time"], data["v(vp)"] - data["v(vn)"], 0.0, rising=True)


def vco_phase_noise(header, netlist, folder, band, vctrl, vdd=1.8, offsets=OFFSETS, coherence="pairs", runs=None):
    """Phase noise of the free-running VCO, an estimate from kicks and .noise.

    Returns (offsets in Hz, S_phi in rad^2/Hz one-sided, summary). The summary gives L at 1 MHz
    with the chosen coherence and with the slow noise of every node added in amplitude, which
    bounds the case where the bias chain feeds all stages alike.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    offsets = np.asarray(offsets, dtype=float)
    cpu = 0.0
    names = [f"v({node})" for node in RING_NODES]

    # PERIOD
    steady = [(STEADY_CURRENT, "vco_up.dat"), (-STEADY_CURRENT, "vco_down.dat")]
    cpu += run_ngspice(folder, "vco_start", transient_deck(
        f"vco start-up, band {band} at {vctrl} V", header, netlist, band, vctrl, vdd, START_STOP, START_STEP,
        "vco_start.dat", steady=steady), ["vco_start.dat"] + [data for _, data in steady], runs)
    frequencies = []
    for data in ["vco_start.dat"] + [data for _, data in steady]:
        edges = differential_edges(measure.read_wrdata(folder / data, names))
        settled = edges[edges > SETTLE]
        if settled.size < 6:
            raise PhaseNoiseError(f"{data}: {settled.size} settled edges, the ring may not oscillate")
        frequencies.append(1 / measure.period(settled))
    period = 1 / frequencies[0]
    steady_shift = (frequencies[1] - frequencies[2]) / 2

    # KICKS
    schedule = []
    first = SETTLE + 6 * period
    for number in range(KICKS + HALF_KICKS):
        node = list(NODE_TYPES.values())[number % 2][0]
        charge = KICK_CHARGE if number < KICKS else KICK_CHARGE / 2
        schedule.append((node, first + number * KICK_SPACING * period, charge))
    stop = schedule[-1][1] + (KICK_SPACING + 1) * period
    cpu += run_ngspice(folder, "vco_kicks", transient_deck(
        f"vco kicks, band {band} at {vctrl} V", header, netlist, band, vctrl, vdd, stop,
        period / STEPS_PER_PERIOD, "vco_kicks.dat", schedule), ["vco_kicks.dat"], runs)
    data = measure.read_wrdata(folder / "vco_kicks.dat", names)
    edges = differential_edges(data)
    starts = np.array([start for _, start, _ in schedule])
    phases, shifts = kick_phase_shifts(edges, starts, starts + KICK_RAMP + KICK_FLAT / 2, SETTLE)
    sensitivity = shifts / np.array([charge for _, _, charge in schedule])

    # BIAS POINTS
    quiet = [edge for edge in edges if SETTLE < edge < first - 0.1 * period]
    if len(quiet) < 2:
        raise PhaseNoiseError("no unkicked period before the first kick")
    cycle_start, cycle_period = quiet[-2], quiet[-1] - quiet[-2]
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = cycle_start + bias_phases / (2 * np.pi) * cycle_period
    states = [{node: float(np.interp(time, data["time"], data[f"v({node})"])) for node in RING_NODES}
              for time in times]
    outputs = [f"{kind}_{name}_{point}.{ext}" for point in range(BIAS_POINTS) for name in NODE_TYPES
               for kind, ext in (("noise", "dat"), ("cap", "txt"))]
    cpu += run_ngspice(folder, "vco_frozen", frozen_deck(header, netlist, band, vctrl, vdd, states), outputs, runs)

    # COMBINATION
    carrier = 1 / period
    nodes, summary = [], {"f_vco_hz": carrier, "period_s": period}
    for position, (name, (node, count)) in enumerate(NODE_TYPES.items()):
        own = np.arange(KICKS) % 2 == position
        half = np.arange(KICKS, KICKS + HALF_KICKS) % 2 == position
        coefficients, residual, linearity = node_isf(
            name, phases[:KICKS][own], sensitivity[:KICKS][own], phases[KICKS:][half], sensitivity[KICKS:][half])

        spectra, capacitance = [], []
        for point in range(BIAS_POINTS):
            table = read_table(folder / f"noise_{name}_{point}.dat", ["noise1.onoise_spectrum"], "frequency")
            spectra.append((table["frequency"], table["noise1.onoise_spectrum"] ** 2))
            capacitance.append(read_printed(folder / f"cap_{name}_{point}.txt", "cap_re"))
        swing = np.ptp(data[f"v({node})"][(data["time"] > SETTLE) & (data["time"] < first)])
        q_max = np.mean(capacitance) * swing
        gamma = isf_value(coefficients, bias_phases) * q_max
        nodes.append({
            "count": count,
            "gamma": gamma,
            "q_max": q_max,
            "offset_psd": np.array([log_interpolate(f, psd, offsets) for f, psd in spectra]),
            "carrier_psd": np.array([log_interpolate(f, psd, [carrier])[0] for f, psd in spectra]),
        })
        if node == REFERENCE_NODE:
            predicted = coefficients[0] * STEADY_CURRENT / (2 * np.pi)
            summary["steady_check"] = steady_shift / predicted
            if abs(summary["steady_check"] - 1) > STEADY_LIMIT:
                raise PhaseNoiseError(f"a steady {STEADY_CURRENT:g} A into {node} moves the frequency "
                                      f"{steady_shift:.4g} Hz against {predicted:.4g} Hz from the ISF mean")
        summary.update({
            f"{name}_gamma_rms": isf_rms(coefficients) * q_max,
            f"{name}_gamma_dc": coefficients[0] * q_max,
            f"{name}_q_max_c": q_max,
            f"{name}_linearity": linearity,
            f"{name}_fit_residual": residual,
        })

    s_phi = phase_noise(offsets, carrier, nodes, coherence)
    bound = phase_noise(offsets, carrier, nodes, coherence="all")
    summary["l_1mhz_dbc"] = float(single_sideband_dbc(np.interp(np.log(1e6), np.log(offsets), s_phi)))
    summary["l_1mhz_dbc_bound"] = float(single_sideband_dbc(np.interp(np.log(1e6), np.log(offsets), bound)))
    summary["flicker_corner_hz"] = flicker_corner(offsets, s_phi)
    summary["cpu_s"] = cpu
    return offsets, s_phi, summary


# PUMP AND FILTER
def loop_deck(header, netlist, vdd, vctrl):
    lines = [
        "* pump on state and filter resistor",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        kit_cells(Path(netlist).read_text()),
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vhigh high 0 {vdd}",
        "Vnoise_in noise_in 0 dc 0 ac 1",
        f"Iref vdd iin {IBIAS}",
        "Xbias iin ivco ipump ipdvc vdd vss bias",
        "Rvco ivco vss 1k",
        "* both currents on, as in the reset overlap, where the PDVC leg reaches neither boost reference",
        "Xpdvc_pump high vss high vss high ipump ipdvc pump_out pump_vint vdd vss pdvc_pump",
        f"Vhold_out pump_out 0 {vctrl}",
        f"Vhold_vint pump_vint 0 {vctrl}",
        "Hsense_out sense_out 0 Vhold_out 1",
        "Hsense_vint sense_vint 0 Vhold_vint 1",
        "* filter released, both ends held",
        "Xlpf filter_ctrl filter_int vss vss vss vdd vss lpf",
        f"Vhold_ctrl filter_ctrl 0 {vctrl}",
        f"Vhold_int filter_int 0 {vctrl}",
        "Hsense_filter sense_filter 0 Vhold_ctrl 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name in ("out", "vint", "filter"):
        lines += [
            f"noise v(sense_{name}) Vnoise_in {NOISE_SWEEP}",
            f"wrdata loop_{name}.dat noise1.onoise_spectrum",
            "destroy all",
        ]
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_noise_sources(header, netlist, folder, vdd=1.8, vctrl=PUMP_VCTRL, n_int=N_INT, n_frac=N_FRAC,
                       reset_s=RESET_S, temp_c=27.0, offsets=OFFSETS, runs=None):
    """Current noise densities (A^2/Hz one-sided) into the filter, an estimate.

    pump_ctrl enters vctrl, pump_int enters vint (boost path), and resistor lies across R
    (between vctrl and vint). The pump's densities are its on state scaled by its duty in lock.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    offsets = np.asarray(offsets, dtype=float)
    outputs = [f"loop_{name}.dat" for name in ("out", "vint", "filter")]
    cpu = run_ngspice(folder, "loop_noise", loop_deck(header, netlist, vdd, vctrl), outputs, runs)

    spectra = {}
    for name in ("out", "vint", "filter"):
        table = read_table(folder / f"loop_{name}.dat", ["noise1.onoise_spectrum"], "frequency")
        spectra[name] = log_interpolate(table["frequency"], table["noise1.onoise_spectrum"] ** 2, offsets)

    duty = pump_duty(n_int, n_frac, reset_s)
    resistor_white = np.median(spectra["filter"][offsets >= 1e6])
    sources = {
        "pump_ctrl": duty * spectra["out"],
        "pump_int": duty * spectra["vint"],
        "resistor": spectra["filter"],
    }
    summary = {
        "pump_duty": duty,
        "pump_on_1mhz_a2hz": float(np.interp(np.log(1e6), np.log(offsets), spectra["out"])),
        "resistor_ohm": 4 * BOLTZMANN * (temp_c + 273.15) / resistor_white,
        "cpu_s": cpu,
    }
    return offsets, sources, summary


# LOCAL RUN
def local_files(folder):
    """A tt header and the leaf netlists from build/xschem, for runs outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    parts = []
    for leaf in ("bias", "vco", "outbuf", "pdvc_pump"):
        path = ROOT / f"build/xschem/{leaf}.spice"
        if not path.is_file():
            raise PhaseNoiseError(f"no netlist {path}, run make netlist")
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", path.read_text())
        parts.append(re.sub(r"(?im)^\.end\s*$", "", text))
    parts.append((ROOT / "spice/lpf.spice").read_text())
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join(parts))
    return str(header), str(netlist)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=11)
    parser.add_argument("--vctrl", type=float, default=0.85)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/work/phase_noise/tt"))
    parser.add_argument("--local", action="store_true", help="tt header and build/xschem netlists")
    arguments = parser.parse_args()

    if arguments.local:
        header, netlist = local_files(arguments.folder)
        vdd, temp = 1.8, 27.0
    else:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    offsets, s_phi, summary = vco_phase_noise(header, netlist, arguments.folder, arguments.band,
                                              arguments.vctrl, vdd)
    _, sources, loop_summary = loop_noise_sources(header, netlist, arguments.folder, vdd, temp_c=temp)
    with open(Path(arguments.folder) / "vco_phase_noise.csv", "w") as handle:
        handle.write("offset_hz,s_phi_rad2_hz,l_dbc_hz\n")
        for offset, value in zip(offsets, s_phi):
            handle.write(f"{offset:.6g},{value:.6e},{single_sideband_dbc(value):.2f}\n")
    with open(Path(arguments.folder) / "loop_sources.csv", "w") as handle:
        handle.write("offset_hz," + ",".join(f"{name}_a2_hz" for name in sources) + "\n")
        for row, offset in enumerate(offsets):
            handle.write(f"{offset:.6g}," + ",".join(f"{psd[row]:.6e}" for psd in sources.values()) + "\n")
    for name, value in {**summary, **{f"loop_{key}": value for key, value in loop_summary.items()}}.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (PhaseNoiseError, ValueError, KeyError, OSError) as error:
        print(f"phase noise: {error}", file=sys.stderr)
        sys.exit(1)
