#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT", Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(ROOT))
from budget import measure  # noqa: E402
from budget.logic_power import NETLIST, default_liberty, logic_power_mw  # noqa: E402
from budget.loop_budget import Loop  # noqa: E402
from bench import agree, blocks  # noqa: E402
from bench.blocks import BenchError, kit_cells, levels_above  # noqa: E402

BLOCKS = ["bias", "pfd", "pdvc_pump", "lpf", "vco", "outbuf", "mmd", "clkmux"]

# LOOP SETTINGS
F_REF = 40e6
T_REF = 1 / F_REF
IBIAS = 10e-6                       # reference current into the bias leaf
SETTLE_FRACTION = 58982             # settling and whole runs at N.f = n_int - 0.1 unless a ratio is given
CYCLES_RATIO = (25, 0)              # 1000 MHz, every divided period is 25 VCO periods
CYCLES_OTHER = (24, 23, 22, 21, 20) # where no band locks at 1000 MHz near the tap
CYCLES_NEAR = 0.003                 # keep 25 while some band is this close at the tap
POWER_CORNERS = ("tt",)             # the specification gives power at 1 GHz, at typical
POWER_NEAR = 0.012                  # there, keep 25 while some band is this close at the tap
TAP_FRACTION = 0.85 / 1.71          # middle preset tap, a fixed fraction of vdd
SETTLE_DROP = 0.35                  # settling run starts this far under the tap, about 6 % in frequency
PUMP_GAIN_FLOOR = 70e-6             # lowest base gain the charge sweep has read, for the cycle cap
FILTER = (8.2e3, 200e-12, 4e-12)    # R, C1 and C2 of the loop filter, nominal
SETTLE_CHECK = 20                   # cycles between lock checks of the settling run
SETTLE_HOLD = 2                     # checks in a row that must read locked before it stops
LOGIC_LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}  # nearest kit corners
RELEASE = 20e-9                     # rst_n rises
# The two-run form builds the logic with a manual-band wait of 4 divided cycles in place of 8,
# which brings closure 100 ns sooner in each transistor run. The wait is not what it tests.
TWO_RUN_PRESET_CYCLES = 4
STEP = 2e-9                         # phase step of the ten-cycle run, under the 4 ns PDVC knee
# Error held before the step. It has the sign of the PFD's pairing and is short enough that a DN
# pulse and the PFD's reset end before pump_en reaches the pump, 1.4 ns after a divided edge.
HELD_ERROR = 0.3e-9
# The start correction also moves the divided edges before closure, by about 0.8 of the held
# run's frequency error times the time since release (0.51 and 0.06 ns at tt and ss).
EDGE_SHIFT = 0.8
TEN_CYCLES = 10

# Time step. The transistor runs use the loop deck's reltol of 1e-3 and 50 ps largest step,
# and take their lock value from a VCO run at the same tolerances.
MAX_STEP = 50e-12
SETTLE_MAX_STEP = 1e-9              # every divided edge of the stand-in is a breakpoint
DIVIDED_HIGH = 8                    # VCO periods, as the chain's output at ratios 20 to 25
GUARD_NODES = ("timer", "div_rc", "ref_rc")   # the PFD's three timer ramps
GUARD_BAND = (0.36, 0.5)            # of vdd, about each ramp's threshold stage
GUARD_RATE = 2.5e9                  # guard edges every 200 ps inside the band
DN_WINDOW = 2e-9                    # a divided edge must set the DN flip-flop within this

# Open-loop VCO runs
SCAN_BANDS = range(16)
BYPASS_BAND = 8                     # the logic's band in bypass
SEGMENT = 12e-9                     # one band or control voltage
SEGMENT_SKIP = 4e-9                 # start-up and band switching, left out of the frequency
CURVE_POINTS = (0.45, 0.65, 1.05, 1.25)
LOCK_SPAN = 0.06                    # control voltages either side of the tap for the lock value

# Lock decision
LOCK_WINDOW = 4e-9
LOCK_CYCLES = 120
LOCK_DRIFT = 80e-12
VINT_SLOPE = 1e3                    # 1 mV/us
OFFSET_BAND = 1e-9                  # the pump's own static offset is not measured here
VINT_BAND = 5e-3                    # 0.1 % of frequency at Kvco/f = 0.2 /V
BOOST_PULSE = 10e-9

# Bit map of waspclk_ctrl_cosim. d_cosim takes each vector most significant bit first.
LOGIC_IN_BITS = 32
OUT_TO_CORE = {"mod4": 4, "mod3": 3, "mod2": 2, "mod1": 1, "mod0": 0, "band3": 8, "band2": 7, "band1": 6,
               "band0": 5, "pump_en": 9, "preset1": 11, "preset0": 10, "hold_en": 12, "sel": 13}
VCO_EN_BIT = 19
LOCKED_BIT = 14
# In the settling core the VCO, divider and mux are gone, so the band and sel lines load
# nothing and the stand-in reads the ratio from the logic's own outputs.
STAND_IN_PORTS = {"mod4": "dout4", "mod3": "dout3", "mod2": "dout2", "mod1": "dout1", "mod0": "dout0",
                  "band3": "0", "band2": "0", "band1": "0", "band0": "0", "sel": "0"}

CORE_PORTS = ("ref_clk ibias mod4 mod3 mod2 mod1 mod0 band3 band2 band1 band0 vco_en pump_en preset1 preset0 "
              "hold_en sel div wide ref_miss clk_out used_pll avdd 0 dvdd 0")


class LoopError(Exception):
    pass


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


# NETLISTS

def own_netlist():
    """The leaf cells when the bench runs outside signoff."""
    parts = []
    for block in BLOCKS:
        leaf = "div23" if block == "mmd" else block
        path = ROOT / "spice/lpf.spice" if leaf == "lpf" else ROOT / f"build/xschem/{leaf}.spice"
        if not path.is_file():
            raise LoopError(f"no netlist {path} for block {block}; run make netlist")
        parts.append(path.read_text())
    return "\n".join(parts)


def own_header(corner):
    if corner != "tt":
        raise LoopError("outside signoff the bench runs at tt only")
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    return f".lib {lib} tt\n.option reltol=1e-4\n.temp 27\n.param vdd=1.8\n"


def divider_table():
    """Next-state table of the stand-in's divider for d_genlut, inputs count[4:0] then mod[4:0].

    The count wraps to 0 when it reaches the ratio, and the output is high while the next count
    is under DIVIDED_HIGH. Each output's 1024 entries follow in turn, input 0 the lowest bit.
    """
    outputs = [[0] * 1024 for _ in range(6)]
    for index in range(1024):
        count, ratio = index & 31, index >> 5
        following = 0 if count + 1 >= ratio else count + 1
        for bit in range(5):
            outputs[bit][index] = following >> bit & 1
        outputs[5][index] = int(following < DIVIDED_HIGH)
    return "".join("".join(map(str, values)) for values in outputs)


def settling_core(curve, delay):
    """waspclk_core with the VCO, output buffer and divider replaced by the settling stand-in.

    The output mux is left out as well, because with clk_pll tied off it only loads ref_clk.
    Without it the reference edge comes 22 ps sooner at tt, the phase errors, read at ref_clk,
    stay within 25 ps rms over the first 1.9 us, and the run takes a quarter less CPU.
    """
    text = (ROOT / "spice/waspclk_core.spice").read_text()
    text, renamed = re.subn(r"(?im)^\.subckt\s+waspclk_core\b", ".subckt waspclk_settling_core", text)
    dropped = 0
    for pattern in (r"xvco\s", r"xoutbuf\s", r"xmmd\s", r"xmux\s", r"cw_vp\s", r"cw_vn\s", r"cw_clk_out\s",
                    r"cw_used_pll\s", r"cw_mod[0-4]\s"):
        text, count = re.subn(rf"(?im)^{pattern}.*\n", "", text)
        dropped += count
    if renamed != 1 or dropped != 13:
        raise LoopError("spice/waspclk_core.spice no longer has the instances the settling run replaces")
    points = " ".join(f"v{index}={vctrl:.4f} f{index}={f / 1e9:.6f}" for index, (vctrl, f) in enumerate(curve, 1))
    table = (".model divider_next d_genlut rise_delay=[1p] fall_delay=[1p] input_delay=[0]\n"
             f'+ table_values="{divider_table()}"\n\n')
    stand_in = ("* SETTLING-RUN CLOCK\n"
                f"xclock vctrl vco_en ivco mod4 mod3 mod2 mod1 mod0 div dvdd dvss settling_clock {points} "
                f"delay={delay:.4e}\n"
                "rclk_pll clk_pll avss 10k\n"
                "rclk_out clk_out dvss 10k\n"
                "rused_pll used_pll dvss 10k\n")
    return table + re.sub(r"(?im)^\.ends\b", stand_in + ".ends", text, count=1)


# SETUP

@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    header: Path
    cells: Path
    logic: Path
    out_bits: int
    preset_cycles: int
    ibias: float = IBIAS
    runs: dict = field(default_factory=dict)

    def closure(self):
        """Time by which the logic has closed the loop and the next divided edge has come."""
        return RELEASE + (self.preset_cycles + 9) * T_REF + 50e-9

    def includes(self, *extra):
        return [self.header, self.cells, ROOT / "spice/mmd.spice", ROOT / "spice/waspclk_core.spice",
                ROOT / "spice/settling.spice", *extra, self.folder / "kit_cells.spice"]


def logic_width(path):
    found = re.search(r"output\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*out\b", path.read_text())
    if not found:
        raise LoopError(f"no output vector 'out' in {path}")
    return int(found[1]) + 1


def prepare(folder, corner, vdd, header=None, netlist=None, preset_cycles=8, ibias=IBIAS):
    """Run folder, leaf netlists, kit cells and the compiled logic for one corner."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = folder / "header.spice"
        header.write_text(own_header(corner))
        cells = own_netlist()
    else:
        cells = "\n".join([Path(netlist).read_text(), *(Path(path).read_text() for path in levels_above())])
    (folder / "cells.spice").write_text(cells)

    wrapper = ROOT / "rtl/waspclk_ctrl_cosim.sv"
    setup = Setup(corner, vdd, folder, Path(header), folder / "cells.spice", folder / "ctrl.vvp",
                  logic_width(wrapper), preset_cycles, ibias)
    texts = [cells, *(path.read_text() for path in setup.includes()[2:-1]), "\n".join(logic_lines(setup, 24, 0, 0))]
    try:
        (folder / "kit_cells.spice").write_text(kit_cells(texts))
    except BenchError as error:
        raise LoopError(str(error)) from None

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "waspclk_ctrl_cosim",
                               f"-Pwaspclk_ctrl_cosim.PRESET_CYCLES={preset_cycles}", "-o", str(setup.logic),
                               *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LoopError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    return setup


# SIMULATION

ERROR_LINE = (r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|could not find a valid modelname|"
              r"unable to find definition")


def simulate(setup, name, text):
    folder = setup.folder
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=environment)
        returncode, cpu = reap(process)
    return account(setup, name, log, returncode, cpu)


def reap(process):
    """Exit code and CPU seconds of one finished child, apart from runs going on beside it."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def progress(setup, message):
    """A line in the run folder's progress.txt, which make loop-tt prints while the bench runs."""
    line = f"{getattr(setup, 'corner', '')} {message}".strip()
    with open(setup.folder / "progress.txt", "a") as handle:
        handle.write(line + "\n")
    print(line, file=sys.stderr, flush=True)


def account(setup, name, log, returncode, cpu):
    """Failure check, time points and CPU of a finished ngspice run."""
    output = log.read_text(errors="replace")
    errors = [line for line in output.split("\n") if re.search(ERROR_LINE, line, re.I)]
    if returncode != 0 or errors:
        raise LoopError(f"ngspice run {name} failed (exit {returncode}): {' | '.join(errors[:3])}; see {log}")
    points = {}
    for key in ("Accepted timepoints", "Rejected timepoints"):
        found = re.findall(rf"{key}\s*=\s*(\d+)", output)
        if not found:
            raise LoopError(f"run {name} reported no '{key}'; see {log}")
        points[key] = int(found[-1])
    setup.runs[name] = {"cpu_s": cpu, "points": points["Accepted timepoints"],
                        "rejected": points["Rejected timepoints"]}
    return setup.runs[name]


class Session:
    """An ngspice run driven through its pipe, so that a transient can stop on an event or a count.

    Each stop is a condition of ngspice's stop command, met at the first time point past it.
    """

    def __init__(self, setup, name, text, stop, max_step):
        self.setup, self.name, self.stop = setup, name, stop
        self.max_step = max_step
        setup.folder.joinpath(f"{name}.sp").write_text(text)
        self.log_path = setup.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=setup.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.marks = 0
        self.started = False
        progress(setup, f"{name}: started, to run {stop * 1e9:.0f} ns")
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        self.marks += 1
        mark = f"session_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail("ngspice closed its input")
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                self.log.flush()
                text = "".join(output)
                if errors := [item for item in output if re.search(ERROR_LINE, item, re.I)]:
                    self.fail(" | ".join(item.strip() for item in errors[:3]))
                return text
            output.append(line)
        self.fail("ngspice ended without finishing its commands")

    def fail(self, message):
        self.process.kill()
        reap(self.process)
        self.log.close()
        raise LoopError(f"ngspice run {self.name} failed: {message}; see {self.log_path}")

    def now(self):
        found = re.findall(r"=\s*([-+0-9.eE]+)", self.send(["print time[length(time)-1]"]))
        if not found:
            self.fail("no time reported")
        return float(found[-1])

    def run_until(self, condition):
        """Run on until the condition is met. Returns the time reached, or None at the end of the run."""
        stop = "" if condition is None else f"stop when {condition}"
        if self.started:
            self.send(["delete all", *([stop] if stop else []), "resume"])
        else:
            self.send([*([stop] if stop else []), f"tran 10p {self.stop:.6e} 0 {self.max_step:.6e}"])
            self.started = True
        reached = self.now()
        progress(self.setup, f"{self.name}: {reached * 1e9:.0f} of {self.stop * 1e9:.0f} ns simulated")
        return None if reached >= self.stop * (1 - 1e-9) else reached

    def run_through(self, saved, pieces=10):
        """The whole transient in equal pieces, each reported as progress, then its data."""
        for piece in range(1, pieces):
            if self.run_until(f"time > {self.stop * piece / pieces:.6e}") is None:
                break
        else:
            self.run_until(None)
        self.write(saved)
        return self.close()

    def write(self, saved):
        self.send([f"wrdata {self.name}.txt {' '.join(saved)}"])

    def close(self):
        self.send(["rusage all"])
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.log.write(line)
        returncode, cpu = reap(self.process)
        self.log.close()
        return account(self.setup, self.name, self.log_path, returncode, cpu)


def read(setup, name, columns):
    data = measure.read_wrdata(setup.folder / f"{name}.txt", columns)
    # ngspice can write a breakpoint twice, so repeated times are dropped.
    keep = np.concatenate([[True], np.diff(data["time"]) > 0])
    return {key: values[keep] for key, values in data.items()}


def rises(data, name, level):
    return measure.crossings(data["time"], data[name], level)


def control(saved, stop, max_step, data, sparse=False, session=False):
    options = [
        ".option method=trap",
        ".option reltol=1e-3",
        *([
            "* KLU ran the settling run at tt 15 % faster with the same phase errors within 0.1 ns.",
            ".option klu",
        ] if sparse else []),
        "* ngspice cuts trtol to 1 when XSPICE devices are present. Here they are bridges and the",
        "* stand-in's oscillator, whose edges are breakpoints, so the usual value is restored.",
        ".option xtrtol=7",
        "* The start's operating point at ff and -40 C with the extracted pump took more than the",
        "* default 100 Newton iterations of a gmin step, and the transient that followed ngspice's",
        "* fallback lost the filter's .ic (vctrl 0.11 V against 0.59 V). The limit holds for every",
        "* deck here, so every operating point may take another route: with no other change to its",
        "* deck, the VCO scan at tt then led the bench to band 7 and N 22 in place of 10 and 24.",
        ".option itl1=1000",
    ]
    if session:
        return [*options, f".save {' '.join(saved)}", ".end"]
    return [
        *options,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran 10p {stop:.6e} 0 {max_step:.6e}",
        f"wrdata {data} {' '.join(saved)}",
        "rusage all",
        ".endc",
        ".end",
    ]


# OPEN-LOOP VCO

def pwl(values, segment, edge=100e-12):
    points = [f"0 {values[0]:.6g}"]
    for index in range(1, len(values)):
        start = index * segment
        points += [f"{start:.6e} {values[index - 1]:.6g}", f"{start + edge:.6e} {values[index]:.6g}"]
    return "pwl " + " ".join(points)


def open_loop_deck(setup, segments, data):
    """VCO through the bias leaf, with the output buffer, divider and mux as its loads."""
    vdd = setup.vdd
    segments = [segments[0], *segments]     # the ring takes about 10 ns to start
    bands = [band for band, _ in segments]
    lines = [f"waspclk open-loop VCO at {setup.corner}", *(f'.include "{path}"' for path in setup.includes()), ""]
    lines += [
        "* SUPPLIES AND BIAS",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {vdd}",
        f"iibias avdd ibias dc {setup.ibias:.4g}",
        "",
        "* CONTROLS",
        f"vctrl vctrl 0 {pwl([vctrl for _, vctrl in segments], SEGMENT)}",
        "ven vco_en 0 pwl 0 0 1n 0 1.1n {vdd}",
    ]
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 {pwl([vdd * (band >> bit & 1) for band in bands], SEGMENT)}")
    for bit in range(5):
        lines.append(f"vmod{bit} mod{bit} 0 {vdd * (CYCLES_RATIO[0] >> bit & 1)}")
    lines += [
        "vref ref_clk 0 0",
        "vsel sel 0 0",
        "",
        "* BLOCKS AND WIRE LOADS AS IN THE CORE",
        "xbias ibias ivco ipump ipdvc avdd 0 bias",
        "xvco vctrl band3 band2 band1 band0 vco_en vp vn ivco avdd 0 vco",
        "xoutbuf vp vn clk_pll avdd 0 outbuf",
        "xmmd clk_pll mod4 mod3 mod2 mod1 mod0 div dvdd 0 mmd",
        "xmux ref_clk clk_pll sel clk_out used_pll dvdd 0 clkmux",
        "cw_ivco ivco 0 17f",
        "cw_vp vp 0 6.5f",
        "cw_vn vn 0 6.5f",
        "cw_clk_pll clk_pll 0 14f",
        "cw_div div 0 24.5f",
        "",
        *control(["v(clk_pll)", "v(div)"], len(segments) * SEGMENT, MAX_STEP, data),
    ]
    return "\n".join(lines) + "\n"


def segment_frequencies(setup, name, count):
    data = read(setup, name, ["v(clk_pll)"])
    edges = rises(data, "v(clk_pll)", 0.5 * setup.vdd)
    result = []
    for index in range(count):
        begin = (index + 1) * SEGMENT
        inside = edges[(edges > begin + SEGMENT_SKIP) & (edges < begin + SEGMENT)]
        if inside.size < 5:
            raise LoopError(f"run {name}: {inside.size} VCO edges in segment {index}")
        result.append(1 / measure.period(inside))
    return result


def divided_delay(clock_edges, divided_edges, start):
    """Mean delay from the VCO edge before each divided edge after start, checked for spread."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    divided_edges = divided_edges[(divided_edges > max(start, clock_edges[0])) & (divided_edges <= clock_edges[-1])]
    if divided_edges.size < 2:
        raise LoopError(f"{divided_edges.size} divided edges after {start * 1e9:.0f} ns, need 2")
    before = np.searchsorted(clock_edges, divided_edges) - 1
    delays = divided_edges - clock_edges[before]
    period = np.median(np.diff(clock_edges))
    if np.ptp(delays) > 0.05 * period:
        raise LoopError(f"divided-edge delays spread over {np.ptp(delays) * 1e12:.0f} ps")
    return float(np.mean(delays))


def lock_voltage(points, target):
    """Control voltage of a quadratic through the points at the target frequency."""
    vctrl, frequency = np.array(points).T
    fit = np.polyfit(vctrl - vctrl.mean(), frequency / target - 1, 2)
    roots = [root.real + vctrl.mean() for root in np.roots(fit) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if vctrl.min() - 0.1 <= root <= vctrl.max() + 0.1]
    if not inside:
        raise LoopError(f"no lock value for {target / 1e6:.1f} MHz near {vctrl.min():.2f} to {vctrl.max():.2f} V")
    return min(inside, key=lambda root: abs(root - vctrl.mean()))


def cycles_pair(at_tap, near):
    """Ratio and band of the ten-cycle run: N = 25 where a band comes within near of it at the
    tap, else the integer ratio and band that come closest."""
    def miss(pair):
        return abs(np.log(at_tap[pair[1]] / (pair[0] * F_REF)))

    # Band 8 is left out because it is also the bypass band, which leaves the PFD's pairing
    # at closure unknown when the divided clock matches the reference.
    bands = [band for band in SCAN_BANDS if band != BYPASS_BAND]
    pairs = [(CYCLES_RATIO[0], band) for band in bands]
    if min(map(miss, pairs)) > near:
        pairs += [(n_int, band) for n_int in CYCLES_OTHER for band in bands]
    return min(pairs, key=miss)


def fit_vco(setup, ratio=None, band=None):
    """Bands, lock values and curves from the transistor VCO at this corner.

    The ten-cycle run wants its lock value at the middle tap, where the logic's preset holds
    the filter until closure. It takes N = 25 where a band comes that close, else the integer
    ratio and band that come closest, and the settling run takes the same band. At the power
    corners the ten-cycle run accepts a band further off, so that the power is read at 1 GHz,
    while the settling run keeps its band, whose run is capped by settle_cap.

    A given ratio (a whole N.f) and band replace that choice for both runs, which then run
    at exactly that N.f.
    """
    tap = TAP_FRACTION * setup.vdd
    scan = [(band, tap) for band in SCAN_BANDS]
    simulate(setup, "vco_scan", open_loop_deck(setup, scan, "vco_scan.txt"))
    at_tap = dict(zip(SCAN_BANDS, segment_frequencies(setup, "vco_scan", len(scan))))

    if ratio is None:
        n_int, band = cycles_pair(at_tap, CYCLES_NEAR)
        cycles_n, cycles_band = (cycles_pair(at_tap, POWER_NEAR) if setup.corner in POWER_CORNERS
                                 else (n_int, band))
        settle_ratio = (n_int - 1, SETTLE_FRACTION)
    else:
        if band is None or band not in SCAN_BANDS or band == BYPASS_BAND:
            raise LoopError(f"a given ratio needs a band other than {BYPASS_BAND}, not {band}")
        if ratio != round(ratio):
            raise LoopError(f"the ten-cycle run needs a whole ratio, not {ratio}")
        n_int = cycles_n = int(round(ratio))
        cycles_band = band
        settle_ratio = (n_int, 0)

    near = (tap - LOCK_SPAN, tap, tap + LOCK_SPAN)
    points = sorted({*CURVE_POINTS, *near})

    def band_curve(name, chosen):
        simulate(setup, name, open_loop_deck(setup, [(chosen, vctrl) for vctrl in points], f"{name}.txt"))
        curve = list(zip(points, segment_frequencies(setup, name, len(points))))
        if np.any(np.diff([f for _, f in curve]) <= 0):
            raise LoopError(f"band {chosen}: frequency does not rise with vctrl: {[f for _, f in curve]}")
        return curve

    curve = band_curve("vco_curve", band)
    data = read(setup, "vco_curve", ["v(clk_pll)", "v(div)"])
    delay = divided_delay(rises(data, "v(clk_pll)", 0.5 * setup.vdd), rises(data, "v(div)", 0.5 * setup.vdd),
                          SEGMENT)
    cycles_curve = curve if cycles_band == band else band_curve("vco_curve_cycles", cycles_band)
    frequencies = [f for _, f in curve]

    settle_target = (settle_ratio[0] + settle_ratio[1] / 65536) * F_REF
    if not frequencies[0] < settle_target < frequencies[-1]:
        raise LoopError(f"band {band} does not reach {settle_target / 1e6:.1f} MHz inside the window")
    return {
        "tap": tap,
        "at_tap": at_tap,
        "band": band,
        "curve": curve,
        "divider_delay": delay,
        "settle_lock": float(np.interp(settle_target, frequencies, points)),
        "settle_ratio": settle_ratio,
        "cycles_band": cycles_band,
        "cycles_curve": cycles_curve,
        "cycles_n": cycles_n,
        "cycles_lock": lock_voltage([point for point in cycles_curve if point[0] in near], cycles_n * F_REF),
    }


# CLOSED LOOP

def logic_lines(setup, band, n_int, n_frac, unbuffered=()):
    """The co-simulated control logic with its input and output bridges.

    Outputs named in unbuffered get no bridge or kit buffer, for a core whose loads on them
    are gone."""
    inputs = {0: "ddiv", 1: "dref", 2: "drst_n", 3: "one", 4: "one", 5: "dwide", 6: "dref_miss"}
    for bit in range(4):
        inputs[7 + bit] = "one" if band >> bit & 1 else "zero"
    for bit in range(5):
        inputs[11 + bit] = "one" if n_int >> bit & 1 else "zero"
    for bit in range(16):
        inputs[16 + bit] = "one" if n_frac >> bit & 1 else "zero"
    bit_names = {bit: f"dout{bit}" for bit in range(setup.out_bits)}
    in_list = " ".join(inputs[bit] for bit in reversed(range(LOGIC_IN_BITS)))
    out_list = " ".join(bit_names[bit] for bit in reversed(range(setup.out_bits)))

    lines = [
        "* LOGIC",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{setup.logic}"]',
        ".model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p",
        ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p",
        "vrst rst_src 0 pwl 0 0 {0:.4g} 0 {1:.4g} {{vdd}}".format(RELEASE, RELEASE + 100e-12),
        "asense [div ref_clk rst_src wide ref_miss lvdd 0] [ddiv dref drst_n dwide dref_miss one zero] sense",
        f"actrl [{in_list}]",
        f"+ [{out_list}] ctrl",
    ]

    # Every logic output reaches the core through a kit buffer, so each input sees a real edge.
    ports = {port: bit for port, bit in OUT_TO_CORE.items() if port not in unbuffered}
    if setup.out_bits > VCO_EN_BIT:
        ports["vco_en"] = VCO_EN_BIT
    for port, bit in ports.items():
        lines.append(f"adrive_{port} [{bit_names[bit]}] [{port}_logic] drive")
        lines.append(f"xbuf_{port} {port}_logic 0 0 lvdd lvdd {port}_out sky130_fd_sc_hd__buf_2")
    lines.append(f"adrive_locked [{bit_names[LOCKED_BIT]}] [locked_mon] drive")
    lines.append("rlocked_mon locked_mon 0 100k")
    if "vco_en" not in ports:
        lines.append("* This logic has no vco_en output, so a buffer tied high enables the VCO.")
        lines.append("xbuf_vco_en lvdd 0 0 lvdd lvdd vco_en_out sky130_fd_sc_hd__buf_2")
    return lines


def reference_source(reference):
    """The reference source, periodic from a delay, or a PWL through the given rising edges."""
    if np.isscalar(reference):
        return f"vref ref_src 0 pulse 0 {{vdd}} {reference:.6e} 100p 100p {0.5 * T_REF - 100e-12:.6e} {T_REF:.6e}"
    edges = np.asarray(reference, dtype=float)
    if edges[0] < 0 or np.any(np.diff(edges) < 0.6 * T_REF):
        raise LoopError("reference edges must start at or after 0 and lie at least 0.6 periods apart")
    points = ["0 0"] if edges[0] > 0 else []
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 100e-12:.6e} {{vdd}}", f"{edge + 0.5 * T_REF:.6e} {{vdd}}",
                   f"{edge + 0.5 * T_REF + 100e-12:.6e} 0"]
    return "vref ref_src 0 pwl " + " ".join(points)


def loop_deck(setup, title, core, ratio, band, reference, start, stop, max_step, saved, data,
              hold_pump=False, session=False, stand_in=False):
    ports = CORE_PORTS
    unbuffered = STAND_IN_PORTS if stand_in else {}
    for port in [*OUT_TO_CORE, "vco_en"]:
        ports = re.sub(rf"\b{port}\b", unbuffered.get(port, f"{port}_out"), ports)
    if hold_pump:
        ports = ports.replace("pump_en_out", "pump_held")
    lines = [title, *(f'.include "{path}"' for path in setup.includes()), ""]
    lines += [
        "* SUPPLIES",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {vdd}",
        "vlvdd lvdd 0 {vdd}",
        "",
        "* REFERENCE AND BIAS",
        reference_source(reference),
        "rref ref_src ref_in 100",
        "xbuf_ref ref_in 0 0 lvdd lvdd ref_clk sky130_fd_sc_hd__buf_2",
        f"iibias avdd ibias dc {setup.ibias:.4g}",
        "",
        f"xcore {ports} {core}",
        *(["* The pump stays off, so the run shows the loop's start up to closure alone.",
            "xbuf_pump_held 0 0 0 lvdd lvdd pump_held sky130_fd_sc_hd__buf_2"] if hold_pump else []),
        "",
        *logic_lines(setup, band, *ratio, unbuffered),
        "",
        "* The filter starts at the given value. The logic presets it to the middle tap until closure.",
        f".ic v(xcore.vctrl)={start:.5f} v(xcore.vint)={start:.5f}",
        *control(saved, stop, max_step, data, True, session),
    ]
    return "\n".join(lines) + "\n"


def place_reference(setup, name, ratio, band, start):
    """Divided edges up to the first pumped comparison, from a run with the pump held off.

    The logic closes the loop at a fixed divided cycle, so this run shows the divided edges up
    to that comparison, and it stops one nanosecond after it. The step's sign follows the
    PFD's history there. The run also gives the VCO's frequency at the start value over the
    two divided periods before that comparison.
    """
    saved = ["v(ref_clk)", "v(div)", "v(pump_en_logic)", "v(xcore.clk_pll)"]
    level = 0.5 * setup.vdd
    session = Session(setup, name, loop_deck(setup, f"waspclk start up to closure at {setup.corner}",
                                             "waspclk_core", ratio, band, 0.0, start, setup.closure(), MAX_STEP,
                                             saved, f"{name}.txt", hold_pump=True, session=True),
                      setup.closure(), MAX_STEP)
    reached = None
    for condition in (f"v(pump_en_logic) > {level}", f"v(div) < {level}", f"v(div) > {level}"):
        reached = session.run_until(condition)
        if reached is None:
            break
    if reached is not None:
        session.run_until(f"time > {reached + 1e-9:.6e}")
    session.write(saved)
    session.close()

    data = read(setup, name, saved)
    ref, div, enable, vco = (rises(data, column, level) for column in saved)
    if enable.size == 0:
        raise LoopError(f"run {name}: pump_en never rose within {setup.closure() * 1e9:.0f} ns")
    if ref.size < 3:
        raise LoopError(f"run {name}: no reference edges")
    buffer_delay = float(np.median(np.mod(ref, T_REF)))
    pumped = div[div > enable[0] + 0.5e-9]
    if pumped.size == 0:
        raise LoopError(f"run {name}: no divided edge after closure")
    first = pumped[0]
    earlier = div[div < first]
    if earlier.size < 2:
        raise LoopError(f"run {name}: fewer than two divided periods before closure")
    inside = vco[(vco >= earlier[-2]) & (vco <= first)]
    if inside.size < 10:
        raise LoopError(f"run {name}: {inside.size} VCO edges before closure")
    frequency = 1 / measure.period(inside)

    sign = 1 if pairs_up(band, first - earlier[-2]) else -1
    if first - sign * STEP <= enable[0]:
        raise LoopError(f"run {name}: closure comes less than {STEP * 1e9:.0f} ns before its first comparison")
    return {"first": first, "previous": earlier[-1], "sign": sign, "buffer_delay": buffer_delay,
            "frequency": frequency}


def stepped_reference(first, previous, sign, buffer_delay, stop):
    """Source edges that hold a small error of the pairing's sign up to the edge before the first
    pumped comparison and then step the reference by the rest of STEP."""
    before = previous - sign * HELD_ERROR - buffer_delay
    after = first - sign * STEP - buffer_delay
    edges = [*np.arange(before % T_REF, before + 1e-12, T_REF), *np.arange(after, stop, T_REF)]
    return np.round(edges, 15)


def pairs_up(band, last_two):
    """Whether the PFD pairs each divided edge with the reference edge before it at closure.

    A divided clock slower than the reference leaves the PFD issuing UP pulses, a faster one
    DN pulses, and the pairing holds while the two run at the same rate. Before closure the
    logic runs band 8 in bypass and then the chosen band, so where the last two periods match
    the reference, band 8's speed decides. The first pumped comparison must keep that pairing,
    or the PFD reads a step of a whole period less the step.
    """
    mismatch = last_two / (2 * T_REF) - 1
    if abs(mismatch) > 0.003:
        return mismatch > 0
    if band == BYPASS_BAND:
        raise LoopError("band 8 is also the bypass band, so the PFD's pairing at closure is unknown")
    return band > BYPASS_BAND


# TEN CYCLES ON TRANSISTORS

def cycles_run(setup, fit):
    """Ten reference cycles of the whole transistor loop, started in lock with a phase step."""
    band, start = fit["cycles_band"], fit["cycles_lock"]
    ratio = (fit["cycles_n"], 0)
    target = ratio[0] * F_REF
    placed = place_reference(setup, "cycles_start", ratio, band, start)
    held = placed["frequency"]

    # The open-loop runs see fewer fine time steps than the loop, whose ring runs a little
    # faster at the same vctrl, so the start is moved by the error the held run reads.
    near = np.array([point for point in fit["cycles_curve"] if abs(point[0] - fit["tap"]) <= LOCK_SPAN + 1e-6])
    gain = np.polyfit(near[:, 0], near[:, 1], 1)[0]
    start = start - (held - target) / gain
    shift = EDGE_SHIFT * (held / target - 1) * (placed["first"] - RELEASE)
    first_expected = placed["first"] + shift

    saved = ["v(ref_clk)", "v(div)", "v(pump_en_out)", "v(xcore.clk_pll)", "v(xcore.vctrl)", "v(xcore.vint)",
             *(f"v(mod{bit}_out)" for bit in range(5)), "i(vavdd)", "i(vdvdd)"]
    stop = first_expected + (TEN_CYCLES + 0.5) * T_REF
    reference = stepped_reference(first_expected, placed["previous"] + shift, placed["sign"],
                                  placed["buffer_delay"], stop)
    Session(setup, "cycles", loop_deck(setup, f"waspclk ten cycles at {setup.corner}", "waspclk_core", ratio, band,
                                       reference, start, stop, MAX_STEP, saved, "cycles.txt", session=True),
            stop, MAX_STEP).run_through(saved)
    data = read(setup, "cycles", saved)
    level = 0.5 * setup.vdd
    ref, div, enable = (rises(data, column, level) for column in saved[:3])
    vco = rises(data, "v(xcore.clk_pll)", level)
    if enable.size == 0:
        raise LoopError("run cycles: pump_en never rose")
    pumped = div[div > enable[0] + 0.5e-9]
    if pumped.size < TEN_CYCLES + 1:
        raise LoopError(f"run cycles: {pumped.size} divided edges after closure")
    if abs(pumped[0] - first_expected) > 1e-9:
        raise LoopError(f"run cycles: first pumped edge at {pumped[0] * 1e9:.2f} ns, "
                        f"{first_expected * 1e9:.2f} ns in the start-up run")
    edges = pumped[:TEN_CYCLES + 1]
    before = div[div < edges[0]][-1]
    errors = measure.phase_errors(ref, edges)
    held_error = measure.phase_errors(ref, [before])[0]

    time = data["time"]
    counts, ratios, frequencies = [], [], []
    for begin, end in zip(np.concatenate([[before], edges[:-1]]), edges):
        middle = np.searchsorted(time, 0.5 * (begin + end))
        ratios.append(sum((data[f"v(mod{bit}_out)"][middle] > level) << bit for bit in range(5)))
        counts.append(int(np.count_nonzero((vco >= begin) & (vco < end))))
        frequencies.append(counts[-1] / (end - begin))
    count_ok = counts == ratios
    first_error = frequencies[0] / target - 1
    change = np.mean(frequencies[1:]) - frequencies[0]
    sign_ok = bool(np.sign(change) == np.sign(errors[0]) and abs(errors[-1]) < abs(errors[0]))

    window = (time >= edges[0]) & (time <= edges[-1])
    current = -(data["i(vavdd)"] + data["i(vdvdd)"])
    power = setup.vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    np.savetxt(setup.folder / "cycles_errors.txt", np.column_stack([edges, errors, ratios, counts]),
               header="edge error ratio vco_periods, each of the period that ends at the edge")
    return {
        "cycles_n": ratio[0],
        "cycles_band": band,
        "cycles_fit_lock_v": fit["cycles_lock"],
        "cycles_held_freq_error_pct": (held / target - 1) * 100,
        "cycles_start_v": start,
        "cycles_held_error_ns": held_error * 1e9,
        "cycles_step_ns": errors[0] * 1e9,
        "cycles_end_error_ns": errors[-1] * 1e9,
        "cycles_count_ok": int(count_ok),
        "cycles_sign_ok": int(sign_ok),
        "cycles_first_freq_error_pct": first_error * 100,
        "cycles_freq_change_pct": change / target * 100,
        "analog_power_mw": power * 1e3,
        "period_s": T_REF,
    }


# SETTLING RUN

def pulses(data, name, level):
    high = measure.crossings(data["time"], data[name], level)
    low = measure.crossings(data["time"], data[name], level, rising=False)
    widths = []
    for rise in high:
        after = low[low > rise]
        widths.append(after[0] - rise if after.size else data["time"][-1] - rise)
    return np.array(widths), high


def settle_cap(fit):
    """Cycle cap of the settling and whole runs from the corner's slowest closed-loop pole.

    The tail of vint falls from the start's drop to the lock decision's slope in
    tau * ln(drop / (tau * slope)), and the decision then needs its window and its checks.
    The Kvco is the curve's slope at the lock value, and the pump is taken at its lowest gain.
    """
    vctrl, frequency = (np.array(values) for values in zip(*fit["curve"]))
    upper = int(np.clip(np.searchsorted(vctrl, fit["settle_lock"]), 1, vctrl.size - 1))
    kvco = (frequency[upper] - frequency[upper - 1]) / (vctrl[upper] - vctrl[upper - 1])
    ratio = fit["settle_ratio"][0] + fit["settle_ratio"][1] / 65536
    tau = Loop(kvco, ratio, PUMP_GAIN_FLOOR, *FILTER).slowest_time_constant_s()
    tail = tau * np.log(SETTLE_DROP / (tau * VINT_SLOPE))
    return int(np.ceil(tail / T_REF)) + LOCK_CYCLES + SETTLE_HOLD * SETTLE_CHECK


def step_guard_lines():
    """Bench lines that hold the step near 100 ps while a PFD timer ramp passes its threshold.

    Each timer's threshold stage clocks a kit flip-flop, and a 1 ns step can take that clock
    from 0 to vdd at once, which sets the missing-edge latch with its D input low. The guard
    reads the three ramps and runs an event oscillator, whose bridge edges are breakpoints,
    while any ramp lies inside GUARD_BAND of vdd. It loads no node of the circuit.
    """
    bumps = [f"(v(xcore.xpfd.{node}) - {{{GUARD_BAND[0]}*vdd}})*({{{GUARD_BAND[1]}*vdd}} - v(xcore.xpfd.{node}))"
             for node in GUARD_NODES]
    return [
        "* STEP GUARD, A BENCH AID",
        f"bguard guard 0 v=max({bumps[0]}, max({bumps[1]}, {bumps[2]}))",
        f".model guard_ring d_osc cntl_array=[-1 0 1e-3 1] freq_array=[1 1 {GUARD_RATE:.3g} {GUARD_RATE:.3g}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
        "aguard_ring guard guard_clock guard_ring",
        ".model guard_drive dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p",
        "aguard_drive [guard_clock] [guard_edges] guard_drive",
        "rguard guard_edges 0 1meg",
    ]


def edge_count(data, enable, level):
    """Divided edges and DN flip-flop pulses from closure on; a divided edge that finds the DN
    flip-flop low and leaves it low is lost, and fails the run, as does the missing-edge latch
    setting while hold_en is low."""
    time = data["time"]
    divided = rises(data, "v(div)", level)
    divided = divided[divided > enable]
    down = rises(data, "v(xcore.xpfd.dn_raw)", level)
    down = down[down > enable]
    lost = []
    for edge in divided[divided < time[-1] - DN_WINDOW]:
        before = np.interp(edge, time, data["v(xcore.xpfd.dn_raw)"])
        if before < level and not np.any((down >= edge) & (down <= edge + DN_WINDOW)):
            lost.append(edge)
    if lost:
        raise LoopError(f"run settling: {len(lost)} divided edges lost by the DN flip-flop, the first at "
                        f"{lost[0] * 1e9:.2f} ns")
    set_low = [edge for edge in rises(data, "v(ref_miss)", level)
               if np.interp(edge, time, data["v(hold_en_out)"]) < level]
    if set_low:
        raise LoopError(f"run settling: the missing-edge latch set with hold_en low at {set_low[0] * 1e9:.2f} ns")
    after = time > enable
    return {"settle_div_edges": int(divided.size), "settle_dn_pulses": int(down.size),
            "settle_div_step_v": float(np.max(np.diff(data["v(div)"][after])))}


def settling_run(setup, fit, cycles=None):
    """Settling with the stand-in clock and every other block on transistors."""
    cycles = cycles or settle_cap(fit)
    band = fit["band"]
    core = setup.folder / "settling_core.spice"
    core.write_text(settling_core(fit["curve"], fit["divider_delay"]))
    saved = ["v(ref_clk)", "v(div)", "v(pump_en_out)", "v(xcore.vint)", "v(xcore.vctrl)", "v(xcore.up)",
             "v(xcore.dn)", "v(xcore.xpfd.up_raw)", "v(xcore.xpfd.dn_raw)", "v(ref_miss)", "v(wide)",
             "v(hold_en_out)", "v(locked_mon)"]
    stop = setup.closure() + cycles * T_REF
    ratio = tuple(fit["settle_ratio"])
    text = loop_deck(setup, f"waspclk settling run at {setup.corner}", "waspclk_settling_core", ratio,
                     band, 0.0, fit["tap"] - SETTLE_DROP, stop, SETTLE_MAX_STEP, saved, "settling.txt",
                     session=True, stand_in=True)
    text = text.replace(f'.include "{setup.folder / "kit_cells.spice"}"',
                        f'.include "{core}"\n.include "{setup.folder / "kit_cells.spice"}"')
    text = text.replace("* The filter starts at the given value.", "\n".join(step_guard_lines()) +
                        "\n\n* The filter starts at the given value.", 1)

    # The run stops once the lock decision has held at SETTLE_HOLD checks in a row. The figures
    # are read from the data where it stopped, as at the end of a full run.
    session = Session(setup, "settling", text, stop, SETTLE_MAX_STEP)
    held = 0
    check = setup.closure() + LOCK_CYCLES * T_REF
    while check < stop - 0.5 * T_REF:
        if session.run_until(f"time > {check:.6e}") is None:
            break
        session.write(saved)
        data = read(setup, "settling", saved)
        enable = rises(data, "v(pump_en_out)", 0.5 * setup.vdd)
        if enable.size:
            edge_count(data, enable[0], 0.5 * setup.vdd)
        try:
            held = held + 1 if settling_figures(setup, fit, data)["settle_locked"] else 0
        except (LoopError, ValueError):
            held = 0
        if held >= SETTLE_HOLD:
            break
        check += SETTLE_CHECK * T_REF
    else:
        session.run_until(None)
    session.write(saved)
    session.close()
    return settling_figures(setup, fit, read(setup, "settling", saved))


def settling_figures(setup, fit, data):
    ratio = tuple(fit["settle_ratio"])
    level = 0.5 * setup.vdd
    ref, div, enable = (rises(data, column, level) for column in ("v(ref_clk)", "v(div)", "v(pump_en_out)"))
    if enable.size == 0:
        raise LoopError("run settling: pump_en never rose")
    closed = div[div > enable[0] + 0.5e-9]
    errors = measure.phase_errors(ref, closed)
    if errors.size < LOCK_CYCLES:
        raise LoopError(f"run settling: {errors.size} comparisons after closure")
    time = data["time"]
    window = time >= closed[errors.size - LOCK_CYCLES]
    slope = measure.drift_rate(time[window], data["v(xcore.vint)"][window])
    locked, settle_index = measure.lock_decision(errors, slope, LOCK_WINDOW, LOCK_CYCLES, LOCK_DRIFT, VINT_SLOPE,
                                                 0.0, OFFSET_BAND)

    vint = data["v(xcore.vint)"]
    final = vint[window].mean()
    target = (ratio[0] + ratio[1] / 65536) * F_REF
    at_closure = np.interp(enable[0], time, vint)
    start_error = np.interp(at_closure, *zip(*fit["curve"])) / target - 1
    away = np.nonzero((np.abs(vint - final) > VINT_BAND) & (time > enable[0]))[0]
    vint_settled = time[away[-1]] if away.size else enable[0]

    widths = []
    for name in ("v(xcore.up)", "v(xcore.dn)"):
        width, start = pulses(data, name, level)
        widths.append(width[start > enable[0]])
    widths = np.concatenate(widths)
    if widths.size == 0:
        raise LoopError("run settling: no PFD pulse after closure")
    np.savetxt(setup.folder / "settling_errors.txt", np.column_stack([closed[:errors.size], errors]),
               header="time error")
    if settle_index is None:
        raise LoopError("run settling: the phase error is outside the window at the end of the run")
    figures = edge_count(data, enable[0], level)

    # The logic's locked flag against the settle rule, and the PFD's flags over the settled window
    flagged = rises(data, "v(locked_mon)", level)
    flagged = flagged[flagged > enable[0]]
    if flagged.size:
        recent = np.nonzero(closed[:errors.size] <= flagged[0])[0][-SETTLE_CHECK:]
        if recent.size >= 3:
            span = (time >= closed[recent[0]]) & (time <= flagged[0])
            figures["settle_flag_us"] = (flagged[0] - enable[0]) * 1e6
            figures["settle_flag_error_ns"] = errors[recent].mean() * 1e9
            figures["settle_flag_vint_slope_mv_us"] = measure.drift_rate(time[span], vint[span]) * 1e-3
    settled = time >= closed[errors.size - LOCK_CYCLES]
    for name, column in (("wide", "v(wide)"), ("miss", "v(ref_miss)")):
        figures[f"settle_{name}_in_window"] = int(np.count_nonzero(rises(data, column, level) >= time[settled][0]))
    return {
        **figures,
        "settle_start_pct": start_error * 100,
        "settle_locked": int(locked),
        "settle_us": (closed[settle_index] - enable[0]) * 1e6,
        "settle_freq_us": (vint_settled - enable[0]) * 1e6,
        "settle_longest_pulse_ns": widths.max() * 1e9,
        "settle_boosted": int(np.count_nonzero(widths > BOOST_PULSE)),
        "settle_final_error_ns": errors[-LOCK_CYCLES:].mean() * 1e9,
        "settle_drift_ps": abs(errors[-LOCK_CYCLES:-LOCK_CYCLES // 2].mean()
                               - errors[-LOCK_CYCLES // 2:].mean()) * 1e12,
        "settle_vint_slope_mv_us": slope * 1e-3,
        "settle_vint_v": final,
    }


# WHOLE TRANSISTOR LOOP

def whole_run(setup, fit, cycles=None):
    """The whole transistor loop at the settling run's N.f from near its lock value, until settled."""
    cycles = cycles or settle_cap(fit)
    ratio = tuple(fit["settle_ratio"])
    target = (ratio[0] + ratio[1] / 65536) * F_REF
    band = fit["band"]
    near = np.array([point for point in fit["curve"] if abs(point[0] - fit["tap"]) <= LOCK_SPAN + 1e-6])
    start = lock_voltage(near, target)
    placed = place_reference(setup, "whole_start", ratio, band, start)
    held = placed["frequency"]
    delay = (placed["first"] - placed["sign"] * STEP - placed["buffer_delay"]) % T_REF
    start = start - (held - target) / np.polyfit(near[:, 0], near[:, 1], 1)[0]
    saved = ["v(ref_clk)", "v(div)", "v(pump_en_out)", "v(xcore.vint)"]
    stop = setup.closure() + cycles * T_REF
    Session(setup, "whole", loop_deck(setup, f"waspclk whole loop at {setup.corner}", "waspclk_core", ratio, band,
                                      delay, start, stop, MAX_STEP, saved, "whole.txt", session=True),
            stop, MAX_STEP).run_through(saved, pieces=40)
    data = read(setup, "whole", saved)
    level = 0.5 * setup.vdd
    ref, div, enable = (rises(data, column, level) for column in saved[:3])
    if enable.size == 0:
        raise LoopError("run whole: pump_en never rose")
    closed = div[div > enable[0] + 0.5e-9]
    errors = measure.phase_errors(ref, closed)
    time = data["time"]
    window = time >= closed[errors.size - LOCK_CYCLES]
    slope = measure.drift_rate(time[window], data["v(xcore.vint)"][window])
    locked, settle_index = measure.lock_decision(errors, slope, LOCK_WINDOW, LOCK_CYCLES, LOCK_DRIFT, VINT_SLOPE,
                                                 0.0, OFFSET_BAND)
    np.savetxt(setup.folder / "whole_errors.txt", np.column_stack([closed[:errors.size], errors]),
               header="time error")
    if settle_index is None:
        raise LoopError("run whole: the phase error is outside the window at the end of the run")
    return {
        "whole_locked": int(locked),
        "whole_start_v": start,
        "whole_initial_error_ns": errors[0] * 1e9,
        "whole_final_error_ns": errors[-LOCK_CYCLES:].mean() * 1e9,
        "whole_vint_slope_mv_us": slope * 1e-3,
        "whole_settle_us": (closed[settle_index] - enable[0]) * 1e6,
    }


# FIGURES

def logic_power(setup, period):
    """The logic's share, from OpenSTA on the synthesised netlist at the divided clock."""
    try:
        return logic_power_mw(NETLIST, default_liberty(LOGIC_LIBERTY[setup.corner]), period_ns=period * 1e9,
                              folder=str(setup.folder / "logic_power"))
    except (OSError, RuntimeError, ValueError) as error:
        raise LoopError(f"logic power: {error}") from None


def report(figures, setup):
    for name, value in figures.items():
        if name.startswith("_"):
            continue
        if isinstance(value, float) and not np.isfinite(value):
            raise LoopError(f"figure {name} is not finite")
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    for name, run in setup.runs.items():
        print(f"{name}_cpu_s = {run['cpu_s']:.1f}")
        print(f"{name}_points = {run['points']}")
        print(f"{name}_rejected = {run['rejected']}")
    print(f"cpu_s = {sum(run['cpu_s'] for run in setup.runs.values()):.1f}")
    print(f"points = {sum(run['points'] for run in setup.runs.values())}")


def two_run(setup, settle=True, ratio=None, band=None):
    fit = fit_vco(setup, ratio, band)
    figures = {"band": fit["band"], "tap_v": fit["tap"], "settle_lock_v": fit["settle_lock"]}
    # The settling run and the ten cycles share nothing but the fit, so they run side by side.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, setup, fit) if settle else None
        cycles = pool.submit(cycles_run, setup, fit)
        if settling is not None:
            figures.update(settling.result())
        figures.update(cycles.result())
    figures.update(agree.judge(setup, fit, figures, float(os.environ.get("SIGNOFF_TEMP", "27"))))
    logic_mw = logic_power(setup, figures.pop("period_s"))
    figures["logic_power_mw"] = logic_mw
    figures["power_freq_mhz"] = figures["cycles_n"] * F_REF / 1e6

    # The power row speaks of 1 GHz, so a run below it leaves the row without a figure.
    if figures["cycles_n"] >= CYCLES_RATIO[0]:
        figures["power_mw"] = figures["analog_power_mw"] + logic_mw
    elif setup.corner in POWER_CORNERS:
        print(f"loop: the ten cycles ran at {figures['power_freq_mhz']:.0f} MHz, so no power_mw", file=sys.stderr)
    if settle:
        figures["locked"] = int(figures["settle_locked"] and figures["cycles_count_ok"]
                                and figures["cycles_sign_ok"])
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Closed-loop bench of waspclk. Outside signoff it runs at tt in build/work/loop/run, "
                    "with the leaf netlists from build/xschem.")
    parser.add_argument("--form", choices=["two-run", "whole"], default=os.environ.get("LOOP_FORM", "two-run"),
                        help="two-run: settling run with the stand-in clock and ten transistor cycles; "
                             "whole: the whole transistor loop until settled (default: $LOOP_FORM, else two-run)")
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles after closure in the settling or whole run (default: by corner)")
    parser.add_argument("--settle-corners", default=os.environ.get("LOOP_SETTLE_CORNERS", "tt ss ff"),
                        help="corners, separated by spaces or commas, at which the two-run form makes its "
                             "settling run; elsewhere it makes the ten-cycle run alone and prints no locked "
                             "figure (default: $LOOP_SETTLE_CORNERS, else %(default)s)")
    parser.add_argument("--folder", default=str(ROOT / "build/work/loop/run"), help="run folder outside signoff")
    parser.add_argument("--ibias", type=float, default=os.environ.get("LOOP_IBIAS", IBIAS),
                        help="reference current into the bias leaf in A (default: $LOOP_IBIAS, else %(default)g)")
    parser.add_argument("--ratio", type=float, default=os.environ.get("LOOP_RATIO"),
                        help="whole N.f of every run, in place of the bench's choice; needs --band "
                             "(default: $LOOP_RATIO, else the bench chooses)")
    parser.add_argument("--band", type=int, default=os.environ.get("LOOP_BAND"),
                        help="band of every run, with --ratio (default: $LOOP_BAND)")
    options = parser.parse_args()
    if (options.ratio is None) != (options.band is None):
        fail("--ratio and --band go together")
    if not 0 < options.ibias < 1e-3:
        fail(f"--ibias {options.ibias} A is not a bias current")
    # The agreement's block runs feed the bias leaf with the same current.
    blocks.IBIAS = options.ibias

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = os.environ.get("SIGNOFF_DIR", options.folder)
    preset_cycles = 8 if options.form == "whole" else TWO_RUN_PRESET_CYCLES
    try:
        if "SIGNOFF_NETLIST" in os.environ:
            setup = prepare(folder, corner, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            preset_cycles, options.ibias)
        else:
            setup = prepare(folder, corner, vdd, preset_cycles=preset_cycles, ibias=options.ibias)
        if options.form == "whole":
            fit = fit_vco(setup, options.ratio, options.band)
            figures = whole_run(setup, fit, options.cycles)
            figures["locked"] = figures["whole_locked"]
        else:
            settle = corner in options.settle_corners.replace(",", " ").split()
            if not settle:
                print(f"loop: no settling run at {corner} (corners: {options.settle_corners}), so no locked "
                      "figure", file=sys.stderr)
            figures = two_run(setup, settle, options.ratio, options.band)
        report(figures, setup)
    except (LoopError, ValueError, OSError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
