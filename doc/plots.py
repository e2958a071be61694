#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budget import jitter, measure  # noqa: E402


def tuning(runs, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, style in (("tt", "-"), ("ss", "--"), ("ff", ":")):
        table = np.genfromtxt(runs / "vco" / corner / "vco_tuning.csv", delimiter=",", names=True)
        for band in range(16):
            rows = table[table["band"] == band]
            axes.plot(rows["vctrl_v"], rows["f_mhz"], style, color=plt.cm.viridis(band / 15),
                      label=corner if band == 8 else None)
    axes.axhspan(800, 1000, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("VCO bands 0 to 15, schematic")
    axes.legend(title="corner")
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output):
    """Settling run (stand-in VCO and divider) and ten cycles on transistors, from one loop bench run."""
    settling = measure.read_wrdata(folder / "settling.txt", ["v(xcore.vctrl)", "v(xcore.vint)"])
    settling_errors = np.loadtxt(folder / "settling_errors.txt")
    cycles = measure.read_wrdata(folder / "cycles.txt", ["v(xcore.vctrl)", "v(xcore.vint)"])
    cycles_errors = np.loadtxt(folder / "cycles_errors.txt")
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(8, 4.5), dpi=100,
                                gridspec_kw={"width_ratios": (3, 2)})
    for column, (data, errors, title) in enumerate((
            (settling, settling_errors, "settling run"),
            (cycles, cycles_errors, "ten cycles on transistors"))):
        top, bottom = axes[0, column], axes[1, column]
        top.plot(data["time"] * 1e6, data["v(xcore.vctrl)"], lw=0.5, label="vctrl")
        top.plot(data["time"] * 1e6, data["v(xcore.vint)"], label="vint")
        top.set_title(title, fontsize=9)
        bottom.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e9, ".", ms=3)
        bottom.set_xlabel("time (us)")
    for level in (4, -4):
        axes[1, 0].axhline(level, color="0.6")
    axes[0, 0].set_ylabel("V")
    axes[0, 0].legend(fontsize=8)
    axes[1, 0].set_ylabel("phase error (ns)")
    figure.suptitle("Closed loop at tt, extracted pdvc_pump, other blocks schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def phase_noise(folder, output):
    """Phase noise by source from the table that the model bench's jitter step writes."""
    table = jitter.read_table(folder / "phase_noise.csv")
    corner = folder.name
    jitter.plot_table(table, output, title=f"output phase noise at {table['f_out_hz'] / 1e6:.0f} MHz, "
                                           f"{corner}, model estimate")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", help="spec folder of a signoff run with the vco bench")
    parser.add_argument("--loop", help="run folder of the loop bench at tt")
    parser.add_argument("--noise", help="run folder of the model bench at tt, with phase_noise.csv")
    options = parser.parse_args()
    if not (options.runs or options.loop or options.noise):
        parser.error("give --runs, --loop or --noise")
    if options.runs:
        tuning(Path(options.runs), ROOT / "doc/plots/tuning.png")
    if options.loop:
        lock(Path(options.loop), ROOT / "doc/plots/lock_tt.png")
    if options.noise:
        phase_noise(Path(options.noise), ROOT / "doc/plots/phase_noise_tt.png")


if __name__ == "__main__":
    main()
