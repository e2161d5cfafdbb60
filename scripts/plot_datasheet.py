#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_datasheet.py   datasheet figures from bench waveforms
# ------------------------------------------------------------------------
# Writes doc/figures/*.png from the waveform files that the channel and
# inl_high benches leave in their run folders (signoff sim, corner tt,
# schematic netlist). The PNG files are generated; rerun after a change.

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
FIGURES = ROOT / "doc" / "figures"


def read_waves(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = [[] for _ in names]
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}: row of {len(fields)} fields")
        for column, field in zip(columns, fields):
            column.append(float(field))
    return dict(zip(["time"] + names[1:], columns))


# Held outputs as the benches read them, through scripts/measure.tcl.
def held_values(paths):
    script = (f"source {{{ROOT / 'scripts' / 'measure.tcl'}}}\n"
              "foreach path $argv {\n"
              "    puts [dict get [measure::event [measure::read_waves $path] 220e-9] held]\n"
              "}\n")
    result = subprocess.run(["tclsh", "/dev/stdin", *map(str, paths)], input=script,
                            capture_output=True, text=True, check=True)
    return [float(line) for line in result.stdout.split()]


def channel_figure(run):
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    for charge, style in (("1", "-"), ("3", "--")):
        waves = read_waves(run / f"ch_{charge}pe.dat")
        time = [t * 1e9 for t in waves["time"]]
        analog.plot(time, waves["v(xdut.sh)"], style, color="tab:blue",
                    label=f"shaper, {charge} p.e.")
        analog.plot(time, waves["v(out)"], style, color="tab:red",
                    label=f"out, {charge} p.e.")
        if charge == "1":
            logic.plot(time, waves["v(trig)"], color="tab:green", label="trig")
            logic.plot(time, waves["v(xdut.charge)"], color="tab:purple", label="charge")
            logic.plot(time, waves["v(valid)"], color="tab:orange", label="valid")
    analog.set_ylabel("V")
    analog.legend(fontsize=7, ncol=2)
    analog.grid(alpha=0.3)
    logic.set_ylabel("V")
    logic.set_xlabel("time (ns)")
    logic.legend(fontsize=7, ncol=3)
    logic.grid(alpha=0.3)
    figure.suptitle("Channel, 1 and 3 p.e., hold code 30 (channel bench, tt, schematic)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "channel_tt.png", dpi=90)


def inl_figure(run):
    charges = [1, 2, 4, 6, 8, 10, 12.5]
    held = held_values([run / f"inl_{charge}.dat" for charge in charges])
    count = len(charges)
    mean_x = sum(charges) / count
    mean_y = sum(held) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(charges, held))
             / sum((x - mean_x) ** 2 for x in charges))
    residual = [1e3 * (y - (mean_y + slope * (x - mean_x))) for x, y in zip(charges, held)]
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(charges, residual, "o-", color="tab:red")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("charge (p.e.)")
    axis.set_ylabel("residual (mV)")
    axis.set_title(f"High range, {1e3 * slope:.2f} mV/p.e. "
                   "(inl_high bench, tt, schematic)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "inl_high_tt.png", dpi=90)


def main():
    channel = RUNS / "shipeak.sim.channel" / "spec" / "channel" / "tt"
    inl = RUNS / "shipeak.sim.inl_high" / "spec" / "inl_high" / "tt"
    for folder in (channel, inl):
        if not folder.is_dir():
            sys.exit(f"plot_datasheet: no run folder {folder}; run the bench first")
    FIGURES.mkdir(parents=True, exist_ok=True)
    channel_figure(channel)
    inl_figure(inl)


if __name__ == "__main__":
    main()
