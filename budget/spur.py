import dataclasses
import math
import os
import resource
import shutil
import subprocess
import tempfile

import numpy as np

from budget.loop_budget import Loop, transimpedances

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DUMPER = os.path.join(ROOT, "tb", "mash_dump.sv")
MASH_RTL = os.path.join(ROOT, "rtl", "mash111.sv")
CYCLES = 1 << 17
FRACTION_STEPS = 1 << 16
F_MIN_HZ = 10e3

# Fractions with short patterns and a few others, then those within 64 of an integer
FRACTIONS = (30720, 34816, 2048, 512, 33024, 16384, 49152, 21845, 43690, 4097,
             1, 17, 63, 65472, 65535)


# MASH SEQUENCE FROM THE RTL

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} not found on PATH")
    return path


def _run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"{os.path.basename(command[0])} exited with "
                           f"{result.returncode}:\n{output[-2000:]}")
    return output


def compile_dumper(folder):
    """Build the Icarus image of the MASH dumper in folder and return its path."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "mash_dump.vvp")
    for source in (DUMPER, MASH_RTL):
        if not os.path.isfile(source):
            raise FileNotFoundError(f"source not found: {source}")
    _run([_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "mash_dump",
          "-o", image, DUMPER, MASH_RTL], folder)
    if not os.path.isfile(image):
        raise RuntimeError("iverilog wrote no image")
    return image


def read_mash_dump(path, fraction, cycles):
    """Output words of one dump, checked for its header, length, range and end mark."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    header = f"# mash111 n_frac {fraction} cycles {cycles}"
    if not lines or lines[0] != header:
        raise ValueError(f"{path}: header is not {header!r}")
    if lines[-1] != "# end":
        raise ValueError(f"{path}: dump did not finish")
    body = lines[1:-1]
    if len(body) != cycles:
        raise ValueError(f"{path}: {len(body)} words, expected {cycles}")
    try:
        words = np.array([int(line) for line in body])
    except ValueError:
        raise ValueError(f"{path}: unparsed word") from None
    if words.min() < -3 or words.max() > 4:
        raise ValueError(f"{path}: word outside -3 to +4")
    return words


def mash_sequence(fraction, cycles=CYCLES, folder=None, image=None):
    """MASH output of rtl/mash111.sv after a closure on fraction, run in Icarus."""
    fraction = int(fraction)
    if not 0 <= fraction < FRACTION_STEPS:
        raise ValueError(f"fraction {fraction} outside 0 to 65535")
    if folder is None:
        folder = tempfile.mkdtemp(prefix="mash_dump_", dir=os.environ.get("TMPDIR", "/tmp"))
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    if image is None:
        image = compile_dumper(folder)

    path = os.path.join(folder, f"mash_{fraction}.txt")
    if os.path.exists(path):
        os.remove(path)
    _run([_tool("vvp"), "-n", image, f"+frac={fraction}", f"+cycles={cycles}",
          f"+out={path}"], folder)
    return read_mash_dump(path, fraction, cycles)


# DIVIDER PHASE

def divider_phase(sequence, fraction):
    """Divider phase error in VCO periods: running sum of the word less the fraction."""
    words = np.asarray(sequence, dtype=float)
    if words.ndim != 1 or words.size < 16:
        raise ValueError("MASH sequence: expected a 1-D sequence of 16 or more words")
    if not np.all(np.isfinite(words)) or np.any(words != np.round(words)):
        raise ValueError("MASH sequence: not all integers")
    if words.min() < -3 or words.max() > 4:
        raise ValueError("MASH sequence: word outside -3 to +4")
    if not 0 <= fraction < FRACTION_STEPS:
        raise ValueError(f"fraction {fraction} outside 0 to 65535")
    return np.cumsum(words - fraction / FRACTION_STEPS)


# PUMP NONLINEARITY

def pump_from_table(error_s, q_ctrl_c, q_int_c=None):
    """Charge per comparison (into vctrl, into vint) against phase error, from a table.

    The table is interpolated linearly, and an error outside it raises rather
    than extrapolates.
    """
    error_s = np.asarray(error_s, dtype=float)
    q_ctrl_c = np.asarray(q_ctrl_c, dtype=float)
    q_int_c = np.zeros_like(q_ctrl_c) if q_int_c is None else np.asarray(q_int_c, dtype=float)
    if error_s.ndim != 1 or error_s.size < 3 or q_ctrl_c.shape != error_s.shape \
            or q_int_c.shape != error_s.shape:
        raise ValueError("pump table: expected equal 1-D columns of 3 or more rows")
    if not (np.all(np.isfinite(error_s)) and np.all(np.isfinite(q_ctrl_c))
            and np.all(np.isfinite(q_int_c))):
        raise ValueError("pump table: NaN or infinite entry")
    order = np.argsort(error_s)
    error_s, q_ctrl_c, q_int_c = error_s[order], q_ctrl_c[order], q_int_c[order]
    if np.any(np.diff(error_s) <= 0.0):
        raise ValueError("pump table: repeated phase error")
    if not error_s[0] < 0.0 < error_s[-1]:
        raise ValueError("pump table: must span both signs of phase error")

    def charge(error):
        error = np.asarray(error, dtype=float)
        if error.min() < error_s[0] or error.max() > error_s[-1]:
            raise ValueError(f"phase error {error.min():.3g} to {error.max():.3g} s "
                             "leaves the pump table")
        return np.interp(error, error_s, q_ctrl_c), np.interp(error, error_s, q_int_c)

    return charge


def pump_model(gain_up_a, gain_dn_a, reset_s=0.4e-9, knee_s=4.8e-9, boost_a=350e-6,
               boost_full_s=10e-9):
    """A plain pump for sanity runs: mismatched UP and DN over the reset overlap, and
    a boost into vint that ramps from the knee to its full value by boost_full_s."""
    if not 0.0 <= reset_s < knee_s < boost_full_s:
        raise ValueError("pump model: need 0 <= reset < knee < full boost")

    def boost_charge(width):
        ramp = boost_full_s - knee_s
        rising = np.clip(width - knee_s, 0.0, ramp)
        flat = np.clip(width - boost_full_s, 0.0, None)
        return boost_a * (rising ** 2 / (2.0 * ramp) + flat)

    def charge(error):
        error = np.asarray(error, dtype=float)
        up = np.where(error > 0.0, error, 0.0) + reset_s
        down = np.where(error < 0.0, -error, 0.0) + reset_s
        q_ctrl = gain_up_a * up - gain_dn_a * down
        q_int = boost_charge(up) - boost_charge(down)
        return q_ctrl, q_int

    return charge


def _charges(pump, error):
    result = pump(error)
    if isinstance(result, tuple):
        q_ctrl, q_int = (np.asarray(part, dtype=float) for part in result)
    else:
        q_ctrl, q_int = np.asarray(result, dtype=float), np.zeros_like(error)
    if q_ctrl.shape != error.shape or q_int.shape != error.shape:
        raise ValueError("pump: charge arrays do not match the error sequence")
    if not (np.all(np.isfinite(q_ctrl)) and np.all(np.isfinite(q_int))):
        raise ValueError("pump: NaN in charge")
    return q_ctrl, q_int


def lock_offset(pump, error_s, span_s=8e-9):
    """Static phase offset at which the mean net charge into the filter is zero."""
    error_s = np.asarray(error_s, dtype=float)

    def net(offset):
        q_ctrl, q_int = _charges(pump, error_s + offset)
        return float(np.mean(q_ctrl + q_int))

    # Widen the bracket from 0.5 ns, so a short pump table is not left at once
    half = 0.5e-9
    while net(-half) > 0.0 or net(half) < 0.0:
        half *= 2.0
        if half > span_s:
            raise ValueError("pump: mean charge does not change sign within the offset span")
    low, high = -half, half
    for _ in range(40):
        middle = 0.5 * (low + high)
        if net(middle) < 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# LOOP RESPONSE

def output_phase(q_ctrl_c, q_int_c, loop):
    """Output phase (rad) of one period of a charge sequence, one word a reference cycle.

    The sequence is taken as periodic, so its FFT bins are exact lines and the
    loop's response is applied bin by bin. The mean sets the static offset only
    and is left out.
    """
    q_ctrl_c = np.asarray(q_ctrl_c, dtype=float)
    q_int_c = np.asarray(q_int_c, dtype=float)
    count = q_ctrl_c.size
    frequency = np.fft.rfftfreq(count, 1.0 / loop.fref_hz)[1:]
    s = 2j * np.pi * frequency
    z_ctrl, z_int = transimpedances(s, loop.r_ohm, loop.c1_f, loop.c2_f)

    # Charge per cycle times fref is the mean current in that cycle
    current_ctrl = np.fft.rfft(q_ctrl_c)[1:] * loop.fref_hz
    current_int = np.fft.rfft(q_int_c)[1:] * loop.fref_hz
    vctrl = z_ctrl * current_ctrl + z_int * current_int
    phase = vctrl * 2.0 * np.pi * loop.kvco_hz_v / s * loop.error_transfer(frequency)
    return np.fft.irfft(np.concatenate(([0.0], phase)), n=count)


# SPUR READING

def largest_spur(phase_rad, fs_hz, f_min_hz=F_MIN_HZ):
    """Largest line of a phase sequence (dBc, offset in Hz), DC and below f_min left out.

    The record must hold a whole number of periods of every tone, as one period
    of the MASH pattern does, because no window is applied. Narrowband phase
    modulation of peak amplitude A gives 20 log10(A / 2) dBc.
    """
    phase = np.asarray(phase_rad, dtype=float)
    if phase.ndim != 1 or phase.size < 16:
        raise ValueError("phase: expected a 1-D sequence of 16 or more samples")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase: NaN or infinite sample")
    if not fs_hz > 0.0 or not 0.0 <= f_min_hz < fs_hz / 2.0:
        raise ValueError("sample rate or lowest offset out of range")

    count = phase.size
    spectrum = np.abs(np.fft.rfft(phase)) / count
    amplitude = 2.0 * spectrum
    if count % 2 == 0:
        amplitude[-1] = spectrum[-1]
    frequency = np.fft.rfftfreq(count, 1.0 / fs_hz)
    usable = (frequency > 0.0) & (frequency >= f_min_hz)
    if not np.any(usable):
        raise ValueError("no frequency bin above the lowest offset")
    index = np.flatnonzero(usable)[np.argmax(amplitude[usable])]
    peak = amplitude[index]
    dbc = 20.0 * math.log10(peak / 2.0) if peak > 0.0 else -math.inf
    return dbc, float(frequency[index])


# FRACTIONAL SPUR

def fractional_spur(sequence, fraction, loop, pump, f_min_hz=F_MIN_HZ):
    """Worst spur (dBc, offset Hz, lock offset s) of one fraction's MASH sequence."""
    if not isinstance(loop, Loop):
        raise ValueError("loop: expected a Loop")
    period_s = 1.0 / loop.f_out_hz
    error = divider_phase(sequence, fraction) * period_s

    # Lock where the pump's mean charge is zero, so mismatch folds at the real offset
    offset = lock_offset(pump, error)
    q_ctrl, q_int = _charges(pump, error + offset)
    phase = output_phase(q_ctrl, q_int, loop)
    dbc, frequency = largest_spur(phase, loop.fref_hz, f_min_hz)
    return dbc, frequency, offset


def spur_sweep(loop, pump, n_int, fractions=FRACTIONS, cycles=CYCLES, folder=None,
               f_min_hz=F_MIN_HZ, sequences=None):
    """Fractional spur for every fraction at integer part n_int, and the worst of them.

    loop gives Kvco, gain and filter; its N is replaced by n_int plus each
    fraction. sequences may map a fraction to its MASH words, so a test can run
    without Icarus; any fraction not in it is run from the RTL.
    """
    fractions = [int(fraction) for fraction in fractions]
    if not fractions:
        raise ValueError("no fraction given")
    if folder is None:
        folder = tempfile.mkdtemp(prefix="spur_", dir=os.environ.get("TMPDIR", "/tmp"))
    sequences = dict(sequences or {})
    image = None

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = []
    for fraction in fractions:
        if fraction not in sequences:
            if image is None:
                image = compile_dumper(folder)
            sequences[fraction] = mash_sequence(fraction, cycles, folder, image)
        fraction_loop = dataclasses.replace(loop, n=n_int + fraction / FRACTION_STEPS)
        dbc, frequency, offset = fractional_spur(sequences[fraction], fraction,
                                                 fraction_loop, pump, f_min_hz)
        results.append({"fraction": fraction, "spur_dbc": dbc, "offset_hz": frequency,
                        "lock_offset_s": offset})

    worst = max(results, key=lambda result: result["spur_dbc"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    icarus_cpu = (after.ru_utime - children.ru_utime) + (after.ru_stime - children.ru_stime)
    return {"spur_dbc": worst["spur_dbc"], "fraction": worst["fraction"],
            "offset_hz": worst["offset_hz"], "results": results, "icarus_cpu_s": icarus_cpu}
