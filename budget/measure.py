import os

import numpy as np


# WRDATA FILES

def read_wrdata(path, names):
    """Read the named columns of an ngspice ``wrdata`` file.

    The file must be written with ``wr_singlescale`` and ``wr_vecnames`` set, so
    it has one header line of vector names and one scale column (``time``).
    Names are matched without regard to case, as ngspice lowers them. The result
    maps each requested name to its column, and always holds ``time`` as well.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    keys = [name.lower() for name in header]
    if not header or keys[0] != "time":
        raise ValueError(f"{path}: header does not start with time: {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} fields: {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line: {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)

    wanted = list(names)
    if "time" not in [name.lower() for name in wanted]:
        wanted.append("time")
    result = {}
    for name in wanted:
        matches = [index for index, key in enumerate(keys) if key == name.lower()]
        if not matches:
            raise ValueError(f"{path}: no column {name!r} in {header}")
        if len(matches) > 1:
            raise ValueError(f"{path}: column {name!r} appears {len(matches)} times")
        result[name] = table[:, matches[0]].copy()
    return result


# EDGES

def _edge_array(edges, least, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what}: expected a 1-D array")
    if np.isnan(edges).any():
        raise ValueError(f"{what}: NaN in edge times")
    if edges.size < least:
        raise ValueError(f"{what}: {edges.size} edges, need at least {least}")
    if edges.size > 1 and np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what}: edge times not increasing")
    return edges


def crossings(time, value, level, rising=True):
    """Times where ``value`` crosses ``level``, interpolated linearly.

    A rising crossing goes from below the level to at or above it, a falling
    one from above to at or below, so a sample exactly on the level counts once.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("crossings: expected 1-D arrays")
    if time.size == 0:
        raise ValueError("crossings: empty input")
    if time.size != value.size:
        raise ValueError(f"crossings: {time.size} times but {value.size} values")
    if np.isnan(time).any() or np.isnan(value).any() or np.isnan(level):
        raise ValueError("crossings: NaN in input")
    if np.any(np.diff(time) <= 0):
        raise ValueError("crossings: time not increasing")

    before, after = value[:-1], value[1:]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def period(edges):
    """Mean period of successive edges of one polarity."""
    edges = _edge_array(edges, 3, "period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def duty(rises, falls):
    """High fraction of the cycle, from rising and falling edges.

    Each cycle runs from one rising edge to the next and must hold exactly one
    falling edge. Falls outside the rising edges' span are ignored.
    """
    rises = _edge_array(rises, 2, "duty rises")
    falls = _edge_array(falls, 1, "duty falls")

    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls <= stop)]
        if inside.size != 1:
            raise ValueError(
                f"duty: {inside.size} falling edges between rises at {start:g} and {stop:g}")
        high += inside[0] - start
    return high / (rises[-1] - rises[0])


# PHASE AND LOCK

def phase_errors(ref_edges, div_edges):
    """Divided edge time minus the nearest reference edge time, one per cycle.

    Positive when the divided clock lags. A divided edge more than half a
    reference period outside the reference edges' span has no reference cycle
    and is dropped. A divided edge exactly halfway counts as lagging.
    """
    ref = _edge_array(ref_edges, 2, "phase_errors reference")
    div = _edge_array(div_edges, 1, "phase_errors divided")

    first = ref[0] - 0.5 * (ref[1] - ref[0])
    last = ref[-1] + 0.5 * (ref[-1] - ref[-2])
    div = div[(div >= first) & (div <= last)]
    if div.size == 0:
        raise ValueError("phase_errors: no divided edge inside the reference span")

    later = np.clip(np.searchsorted(ref, div, side="left"), 1, ref.size - 1)
    lag = div - ref[later - 1]
    lead = div - ref[later]
    return np.where(np.abs(lag) <= np.abs(lead), lag, lead)


def drift_rate(time, values):
    """Least-squares slope of ``values`` against ``time``, in units per second."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError("drift_rate: expected 1-D arrays")
    if time.size != values.size:
        raise ValueError(f"drift_rate: {time.size} times but {values.size} values")
    if time.size < 3:
        raise ValueError(f"drift_rate: {time.size} samples, need at least 3")
    if np.isnan(time).any() or np.isnan(values).any():
        raise ValueError("drift_rate: NaN in input")
    if np.any(np.diff(time) <= 0):
        raise ValueError("drift_rate: time not increasing")
    centred = time - time.mean()
    return float(np.sum(centred * (values - values.mean())) / np.sum(centred ** 2))


def lock_decision(errors, vint_slope, window=4e-9, cycles=120, drift=80e-12, max_slope=1e3,
                  offset=0.0, offset_band=1e-9):
    """Decide lock from phase errors and the slope of ``vint``.

    Locked means settled. The last ``cycles`` errors all lie within
    +-``window``, the means of the first and second half of them differ by less
    than ``drift``, ``vint`` moves by at most ``max_slope`` (V/s) in either
    direction, and the mean error lies within ``offset_band`` of the expected
    static ``offset``. Half means of MASH 1-1-1 scatter over 60 cycles differ by
    up to about 50 ps, hence the defaults. ``settle_index`` is the first cycle
    from which every error stays within the window, or None when the last
    error is outside it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("lock_decision: expected a 1-D array")
    if np.isnan(errors).any():
        raise ValueError("lock_decision: NaN in errors")
    if cycles < 2:
        raise ValueError(f"lock_decision: cycles must be at least 2, got {cycles}")
    if errors.size < cycles:
        raise ValueError(f"lock_decision: {errors.size} errors, need at least {cycles}")
    if vint_slope is None or not np.isfinite(vint_slope):
        raise ValueError(f"lock_decision: no usable vint slope ({vint_slope})")

    inside = np.abs(errors) <= window
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        settle_index = 0
    elif outside[-1] == errors.size - 1:
        settle_index = None
    else:
        settle_index = int(outside[-1]) + 1

    tail = errors[-cycles:]
    half = cycles // 2
    shift = abs(tail[:half].mean() - tail[half:].mean())
    locked = bool(inside[-cycles:].all() and shift < drift and abs(vint_slope) <= max_slope
                  and abs(tail.mean() - offset) <= offset_band)
    return locked, settle_index
