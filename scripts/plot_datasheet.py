#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_datasheet.py   datasheet figures from bench waveforms
# ------------------------------------------------------------------------
# Writes doc/figures/*.png from the waveform files that the channel and
# inl_high benches leave in their run folders at tt (signoff sim, or the
# folders of a signoff run given as arguments). The PNG files are
# generated; rerun after a change.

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


# Times that the deck wrote to settings.txt in its run folder.
def settings(run):
    values = {}
    for line in (run / "settings.txt").read_text().split("\n"):
        fields = line.split()
        if len(fields) != 2:
            continue
        values[fields[0]] = float(fields[1])
    return values


# Held outputs of the events of one run as the benches read them, through
# scripts/measure.tcl.
def held_values(path, pulse_times):
    script = (f"source {{{ROOT / 'scripts' / 'measure.tcl'}}}\n"
              "set waves [measure::read_waves [lindex $argv 0]]\n"
              "foreach time [lrange $argv 1 end] {\n"
              "    puts [dict get [measure::event $waves $time] held]\n"
              "}\n")
    result = subprocess.run(["tclsh", "/dev/stdin", str(path), *map(str, pulse_times)],
                            input=script, capture_output=True, text=True, check=True)
    return [float(line) for line in result.stdout.split()]


def channel_figure(run):
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    waves = read_waves(run / "ch_events.dat")
    times = settings(run)
    for charge, pulse, style in (("1", times["pulse_1pe"], "-"), ("3", times["pulse_3pe"], "--")):
        keep = [i for i, t in enumerate(waves["time"]) if 0 <= t - pulse <= 900e-9]
        time = [(waves["time"][i] - pulse) * 1e9 for i in keep]

        def trace(name):
            return [waves[name][i] for i in keep]

        analog.plot(time, trace("v(xdut.sh)"), style, color="tab:blue",
                    label=f"shaper, {charge} p.e.")
        analog.plot(time, trace("v(out)"), style, color="tab:red",
                    label=f"out, {charge} p.e.")
        if charge == "1":
            logic.plot(time, trace("v(trig)"), color="tab:green", label="trig")
            logic.plot(time, trace("v(xdut.charge)"), color="tab:purple", label="charge")
            logic.plot(time, trace("v(valid)"), color="tab:orange", label="valid")
    analog.set_ylabel("V")
    analog.legend(fontsize=7, ncol=2)
    analog.grid(alpha=0.3)
    logic.set_ylabel("V")
    logic.set_xlabel("time from the pulse (ns)")
    logic.legend(fontsize=7, ncol=3)
    logic.grid(alpha=0.3)
    figure.suptitle("Channel, 1 and 3 p.e., hold code 30 (channel bench, tt, "
                    "extracted peak detector, logic co-simulated)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "channel_tt.png", dpi=90)


def inl_figure(run):
    charges = [1, 2, 4, 6, 8, 10, 12.5]
    times = settings(run)
    held = held_values(run / "inl_events.dat",
                       [times["first"] + index * times["pitch"] for index in range(len(charges))])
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
    axis.set_title(f"High range, {1e3 * slope:.2f} mV/p.e. (inl_high bench, tt, "
                   "extracted peak detector)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "inl_high_tt.png", dpi=90)


def main():
    if len(sys.argv) == 3:
        channel, inl = map(Path, sys.argv[1:])
    else:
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
