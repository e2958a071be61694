import math
from dataclasses import dataclass

import numpy as np

WINDOW_V = (0.45, 1.25)
N_VALUES = tuple(np.round(np.arange(20.0, 25.0 + 1e-9, 0.25), 6))


def _finite(name, value, low=None, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite: {value}")
    if low is not None:
        if value < low or (value == low and not allow_zero):
            raise ValueError(f"{name}: {value} out of range")
    return value


# FILTER

def transimpedances(s, r_ohm, c1_f, c2_f):
    """Z_ctrl = Vctrl / I into vctrl and Z_int = Vctrl / I into vint.

    R joins vctrl and vint, C1 sits at vint and C2 at vctrl, both to ground.
    """
    s = np.asarray(s, dtype=complex)
    conductance = 1.0 / r_ohm
    determinant = s * s * c1_f * c2_f + s * conductance * (c1_f + c2_f)
    return (s * c1_f + conductance) / determinant, conductance / determinant


# LOOP

@dataclass(frozen=True)
class Loop:
    kvco_hz_v: float
    n: float
    pump_a: float           # base current into vctrl
    r_ohm: float
    c1_f: float
    c2_f: float
    fref_hz: float = 40e6
    boost_a: float = 0.0    # boost current into vint
    sampling_delay: bool = True
    boost_ctrl_a: float = 0.0   # share of the boost into vctrl

    def __post_init__(self):
        for name in ("kvco_hz_v", "n", "pump_a", "r_ohm", "c1_f", "fref_hz"):
            _finite(name, getattr(self, name), low=0.0)
        _finite("c2_f", self.c2_f, low=0.0, allow_zero=True)
        _finite("boost_a", self.boost_a, low=0.0, allow_zero=True)
        # The base current may dip while the boost runs, so the share may be a little negative
        if _finite("boost_ctrl_a", self.boost_ctrl_a) + self.pump_a <= 0.0:
            raise ValueError("boost_ctrl_a: the current into vctrl is not positive while boosting")

    @property
    def f_out_hz(self):
        return self.n * self.fref_hz

    def charge_gain(self, s):
        """Vctrl per unit phase error rate: (Ib + Ishare) * Z_ctrl + Ibst * Z_int."""
        z_ctrl, z_int = transimpedances(s, self.r_ohm, self.c1_f, self.c2_f)
        return (self.pump_a + self.boost_ctrl_a) * z_ctrl + self.boost_a * z_int

    def _delay(self, s):
        if not self.sampling_delay:
            return np.ones_like(s)
        return np.exp(-s / (2.0 * self.fref_hz))

    def open_loop(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return self.kvco_hz_v / self.n * self.charge_gain(s) / s * self._delay(s)

    def closed_loop(self, frequency_hz):
        """Output phase per divider-referred phase (tends to 1 in band)."""
        gain = self.open_loop(frequency_hz)
        return gain / (1.0 + gain)

    def error_transfer(self, frequency_hz):
        return 1.0 / (1.0 + self.open_loop(frequency_hz))

    def crossover_hz(self):
        # |L| falls monotonically for every filter of this shape (the zero lies
        # below the pole), so one bracketed bisection finds the single crossing.
        low, high = 1.0, 100.0 * self.fref_hz
        if abs(self.open_loop(low)) < 1.0 or abs(self.open_loop(high)) > 1.0:
            raise ValueError("loop gain does not cross unity between 1 Hz and 100 fref")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1.0:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def slowest_time_constant_s(self):
        """1 / |Re| of the closed-loop pole nearest the axis, the sampling delay left out.

        With G = 1/R the characteristic polynomial of 1 + L(s) is
        C1 C2 s^3 + G (C1 + C2) s^2 + K Ic C1 s + K G (Ic + Ib), where K = Kvco / N, Ic is the
        current into vctrl and Ib the boost into vint.
        """
        conductance = 1.0 / self.r_ohm
        gain = self.kvco_hz_v / self.n
        into_ctrl = self.pump_a + self.boost_ctrl_a
        poles = np.roots([self.c1_f * self.c2_f, conductance * (self.c1_f + self.c2_f),
                          gain * into_ctrl * self.c1_f, gain * conductance * (into_ctrl + self.boost_a)])
        if np.any(poles.real >= 0.0):
            raise ValueError(f"closed loop has a pole in the right half plane: {poles}")
        return float(1.0 / np.min(-poles.real))

    def phase_margin_deg(self):
        frequency = self.crossover_hz()
        s = 2j * math.pi * frequency

        # Take the phase of s * Z, which stays inside +-90 deg, so nothing wraps
        margin = np.angle(s * self.charge_gain(s))
        if self.sampling_delay:
            margin -= math.pi * frequency / self.fref_hz
        return math.degrees(float(margin))


# VCO OPERATING POINTS

def _vco_bands(vco_table):
    rows = np.asarray(vco_table, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] == 0:
        raise ValueError("VCO table: expected rows of (band, vctrl, f)")
    if not np.all(np.isfinite(rows)):
        raise ValueError("VCO table: NaN or infinite entry")
    if np.any(rows[:, 2] <= 0.0):
        raise ValueError("VCO table: frequency not positive")

    bands = {}
    for band in np.unique(rows[:, 0]):
        if band != int(band):
            raise ValueError(f"VCO table: band {band} not an integer")
        points = rows[rows[:, 0] == band]
        points = points[np.argsort(points[:, 1])]
        if points.shape[0] < 2:
            raise ValueError(f"VCO table: band {int(band)} has one point")
        if np.any(np.diff(points[:, 1]) <= 0.0):
            raise ValueError(f"VCO table: band {int(band)} repeats a control voltage")
        bands[int(band)] = (points[:, 1], points[:, 2])
    return bands


def _crossings(vctrl, frequency, target, window):
    """(vctrl, Kvco) where the band's piecewise-linear curve meets the target."""
    slopes = np.diff(frequency) / np.diff(vctrl)
    found = []
    for index, slope in enumerate(slopes):
        f_low, f_high = frequency[index], frequency[index + 1]
        if slope <= 0.0 or not f_low <= target <= f_high:
            continue
        point = vctrl[index] + (target - f_low) / slope

        # On a table point the slope is the mean of the two segments beside it
        if target == f_high and index + 1 < slopes.size:
            if slopes[index + 1] <= 0.0:
                continue
            slope = 0.5 * (slope + slopes[index + 1])
        elif target == f_low and index > 0:
            continue
        if window[0] <= point <= window[1]:
            found.append((point, slope))
    return found


def operating_points(vco_table, fref_hz=40e6, n_values=N_VALUES, window_v=WINDOW_V):
    """Every (band, N, vctrl, Kvco) where a band can lock N * fref inside the window.

    Kvco is the slope of the band's curve at its own lock voltage. A band with a
    falling segment there is left out, because the loop cannot lock on it.
    """
    bands = _vco_bands(vco_table)
    window = (_finite("window low", window_v[0]), _finite("window high", window_v[1]))
    if window[0] >= window[1]:
        raise ValueError("window: low end above high end")
    n_values = [_finite("N", n, low=0.0) for n in n_values]
    if not n_values:
        raise ValueError("no N given")
    fref_hz = _finite("fref", fref_hz, low=0.0)

    points = []
    for n in n_values:
        reached = False
        for band, (vctrl, frequency) in bands.items():
            for point, slope in _crossings(vctrl, frequency, n * fref_hz, window):
                points.append((band, n, point, slope))
                reached = True
        if not reached:
            raise ValueError(f"N = {n}: no band reaches {n * fref_hz / 1e6:.1f} MHz "
                             "inside the window")
    return points


# FIGURES

def loop_figures(vco_table, gain_up_a, gain_dn_a, boost_a, r_ohm, c1_f, c2_f,
                 band, n, fref_hz=40e6, n_values=N_VALUES, window_v=WINDOW_V, boost_ctrl_a=0.0):
    """Margins and bandwidths of the loop at one corner.

    Gains are the pump's charge per comparison divided by the phase error (A),
    read separately for UP and DN. The boost is the largest extra current into
    vint at any pulse width, and boost_ctrl_a the share of it that the pump sends
    into vctrl at the same time. Margins are the least over both gains and every
    (band, N) that can lock inside the window. The nominal bandwidths take the
    mean gain at the named band and N, and the ranges cover every case.
    The nominal loops are returned too (base_loop, boost_loop) for the jitter
    and spur budgets.
    """
    gains = [_finite("gain_up_a", gain_up_a, low=0.0), _finite("gain_dn_a", gain_dn_a, low=0.0)]
    boost_a = _finite("boost_a", boost_a, low=0.0, allow_zero=True)
    boost_ctrl_a = _finite("boost_ctrl_a", boost_ctrl_a)
    boosts = {"base": (0.0, 0.0), "boost": (boost_a, boost_ctrl_a)}
    points = operating_points(vco_table, fref_hz, n_values, window_v)

    cases = {"base": [], "boost": []}
    for point_band, point_n, vctrl, kvco in points:
        for gain in gains:
            for mode, (boost, share) in boosts.items():
                loop = Loop(kvco, point_n, gain, r_ohm, c1_f, c2_f, fref_hz, boost, boost_ctrl_a=share)
                cases[mode].append({"band": point_band, "n": point_n, "vctrl_v": vctrl,
                                    "kvco_hz_v": kvco, "gain_a": gain,
                                    "pm_deg": loop.phase_margin_deg(),
                                    "bw_hz": loop.crossover_hz()})

    nominal = [point for point in points
               if point[0] == int(band) and abs(point[1] - float(n)) < 1e-9]
    if not nominal:
        raise ValueError(f"band {band} cannot lock N = {n} inside the window")
    if len(nominal) > 1:
        raise ValueError(f"band {band} meets N = {n} at more than one control voltage")
    _, _, nominal_vctrl, nominal_kvco = nominal[0]
    mean_gain = 0.5 * (gains[0] + gains[1])

    figures = {"nominal_vctrl_v": nominal_vctrl, "nominal_kvco_hz_v": nominal_kvco}
    for mode, (boost, share) in boosts.items():
        worst = min(cases[mode], key=lambda case: case["pm_deg"])
        bandwidths = [case["bw_hz"] for case in cases[mode]]
        loop = Loop(nominal_kvco, float(n), mean_gain, r_ohm, c1_f, c2_f, fref_hz, boost, boost_ctrl_a=share)
        figures[f"pm_{mode}_deg"] = worst["pm_deg"]
        figures[f"pm_{mode}_worst"] = worst
        figures[f"bw_{mode}_mhz"] = loop.crossover_hz() / 1e6
        figures[f"bw_{mode}_min_mhz"] = min(bandwidths) / 1e6
        figures[f"bw_{mode}_max_mhz"] = max(bandwidths) / 1e6
        figures[f"pm_{mode}_nominal_deg"] = loop.phase_margin_deg()
        figures[f"{mode}_loop"] = loop
    return figures
