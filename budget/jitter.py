import math

import numpy as np

from budget.loop_budget import Loop, transimpedances

BOLTZMANN = 1.380649e-23
F_LOW_HZ = 10e3
F_HIGH_HZ = 20e6
SOURCES = ("mash", "vco", "pump", "pdvc", "resistor")


# INPUT CHECKS

def _spectrum(name, pair, f_low, f_high):
    """One-sided PSD arrays, checked to cover the integration band."""
    try:
        frequency, psd = pair
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a (frequency, psd) pair") from None
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape or frequency.size < 2:
        raise ValueError(f"{name}: frequency and PSD must be equal 1-D arrays of 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError(f"{name}: NaN or infinite value")
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError(f"{name}: frequencies must be positive and increasing")
    if np.any(psd <= 0.0):
        raise ValueError(f"{name}: PSD must be positive")
    if frequency[0] > f_low * (1 + 1e-9) or frequency[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"{name}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {f_low:.3g} to {f_high:.3g} Hz")
    return frequency, psd


def _resample(frequency, psd, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))


# SOURCES

def mash_phase_psd(frequency_hz, fref_hz, order=3):
    """One-sided phase PSD (rad^2/Hz) of a MASH quantiser, referred to the output.

    A uniform quantiser of unit step, shaped by (1 - z^-1)^order on the division
    ratio, gives (1 - z^-1)^(order - 1) on the divider phase in VCO cycles.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if np.any(frequency_hz <= 0.0) or np.any(frequency_hz > fref_hz / 2.0):
        raise ValueError("MASH PSD is defined from 0 to fref/2 only")
    shaping = (2.0 * np.sin(np.pi * frequency_hz / fref_hz)) ** (2 * (order - 1))
    return (2.0 * np.pi) ** 2 / 12.0 * 2.0 / fref_hz * shaping


def resistor_noise(r_ohm, temp_c, frequency_hz):
    """Norton current PSD of the filter resistor (A^2/Hz), for a flat source."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    value = 4.0 * BOLTZMANN * (temp_c + 273.15) / r_ohm
    return frequency_hz, np.full(frequency_hz.shape, value)


# TRANSFERS

def current_transfer(loop, frequency_hz, node):
    """Output phase (rad) per ampere of noise current at a filter node.

    The node is vctrl (base pump), vint (boost path) or across (the resistor's
    Norton current, into vctrl and out of vint).
    """
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    z_ctrl, z_int = transimpedances(s, loop.r_ohm, loop.c1_f, loop.c2_f)
    impedance = {"vctrl": z_ctrl, "vint": z_int, "across": z_ctrl - z_int}[node]
    return impedance * 2.0 * np.pi * loop.kvco_hz_v / s * loop.error_transfer(frequency_hz)


def jitter_ps(frequency_hz, psd, f_out_hz):
    """RMS jitter (ps) of a one-sided phase PSD, trapezoidal in frequency."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    variance = np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(frequency_hz))
    return math.sqrt(variance) / (2.0 * math.pi * f_out_hz) * 1e12


# BUDGET

def jitter_budget(loop, vco=None, pump=None, pdvc=None, resistor=None,
                  f_low=F_LOW_HZ, f_high=F_HIGH_HZ, points=4000):
    """Output phase noise and integrated jitter by source.

    The MASH term is always computed. vco is the free-running VCO phase PSD
    (rad^2/Hz, one-sided); pump, pdvc and resistor are current PSDs (A^2/Hz,
    one-sided) into vctrl, into vint and across R. A source left as None is
    not in the total, and the result lists which sources were used.
    """
    if not isinstance(loop, Loop):
        raise ValueError("loop: expected a Loop")
    if not (0.0 < f_low < f_high <= loop.fref_hz / 2.0):
        raise ValueError("integration band must lie inside 0 to fref/2")

    grid = np.geomspace(f_low, f_high, points)
    psd = {"mash": mash_phase_psd(grid, loop.fref_hz) * np.abs(loop.closed_loop(grid)) ** 2}
    if vco is not None:
        frequency, values = _spectrum("vco", vco, f_low, f_high)
        psd["vco"] = _resample(frequency, values, grid) * np.abs(loop.error_transfer(grid)) ** 2
    for name, pair, node in (("pump", pump, "vctrl"), ("pdvc", pdvc, "vint"),
                             ("resistor", resistor, "across")):
        if pair is None:
            continue
        frequency, values = _spectrum(name, pair, f_low, f_high)
        gain = np.abs(current_transfer(loop, grid, node)) ** 2
        psd[name] = _resample(frequency, values, grid) * gain

    jitter = {name: jitter_ps(grid, values, loop.f_out_hz) for name, values in psd.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return {"frequency": grid, "psd": psd, "jitter_ps": jitter, "total_ps": total,
            "f_out_hz": loop.f_out_hz, "sources": sorted(psd)}


# TABLE

def write_table(budget, path, points=121):
    """Phase noise by source and in total (dBc/Hz) at log-spaced offsets, as CSV.

    The two comment lines give the output frequency and each source's integrated
    jitter over the whole grid, since the table keeps only every few points.
    """
    frequency = budget["frequency"]
    names = [name for name in SOURCES if name in budget["psd"]]
    total = sum(budget["psd"][name] for name in names)
    picks = np.unique(np.round(np.linspace(0, frequency.size - 1, points)).astype(int))
    jitter = " ".join(f"{name}={budget['jitter_ps'][name]:.4g}" for name in names)
    lines = [f"# f_out_hz {budget['f_out_hz']:.6e}",
             f"# jitter_ps {jitter} total={budget['total_ps']:.4g}",
             ",".join(["offset_hz", *names, "total"])]
    for index in picks:
        levels = [10.0 * np.log10(budget["psd"][name][index] / 2.0) for name in names]
        levels.append(10.0 * np.log10(total[index] / 2.0))
        lines.append(",".join([f"{frequency[index]:.6e}", *(f"{level:.3f}" for level in levels)]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def read_table(path):
    """The table of write_table: offsets, levels by name (total included) and jitter by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 5 or not lines[0].startswith("# f_out_hz ") or not lines[1].startswith("# jitter_ps "):
        raise ValueError(f"{path}: not a phase noise table")
    try:
        f_out_hz = float(lines[0].split()[2])
        jitter = {key: float(value) for key, value in
                  (item.split("=") for item in lines[1].split()[2:])}
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[3:]])
    except ValueError:
        raise ValueError(f"{path}: a line is not numbers") from None
    names = lines[2].split(",")
    if names[0] != "offset_hz" or names[-1] != "total" or not set(names[1:-1]) <= set(SOURCES):
        raise ValueError(f"{path}: columns {names}")
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: rows do not match the columns")
    if set(jitter) != set(names[1:]):
        raise ValueError(f"{path}: jitter is given for {sorted(jitter)}, columns are {names[1:]}")
    if np.any(np.diff(rows[:, 0]) <= 0.0):
        raise ValueError(f"{path}: offsets must increase")
    return {"frequency": rows[:, 0], "levels": {name: rows[:, column] for column, name in enumerate(names) if column},
            "jitter_ps": jitter, "f_out_hz": f_out_hz}


# PLOT

def _draw(frequency, levels, jitter, f_out_hz, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in SOURCES:
        if name in levels:
            axes.semilogx(frequency, levels[name], label=f"{name} {jitter[name]:.1f} ps")
    axes.semilogx(frequency, levels["total"], "k", lw=1.5, label=f"total {jitter['total']:.1f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title or f"output phase noise at {f_out_hz / 1e6:.0f} MHz, estimate")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def plot_budget(budget, path, title=None):
    """Single-sideband phase noise by source and in total, as a PNG."""
    names = [name for name in SOURCES if name in budget["psd"]]
    total = sum(budget["psd"][name] for name in names)
    levels = {name: 10.0 * np.log10(budget["psd"][name] / 2.0) for name in names}
    levels["total"] = 10.0 * np.log10(total / 2.0)
    jitter = {**budget["jitter_ps"], "total": budget["total_ps"]}
    return _draw(budget["frequency"], levels, jitter, budget["f_out_hz"], path, title)


def plot_table(table, path, title=None):
    """The same plot from a table written by write_table."""
    return _draw(table["frequency"], table["levels"], table["jitter_ps"], table["f_out_hz"], path, title)
