#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_datasheet.py   datasheet figures from bench waveforms
# ------------------------------------------------------------------------
# Writes doc/figures/*.png from the files that the channel, inl_high,
# inl_low, model and spectrum benches leave in their run folders at tt.
# The argument is the folder that holds spec/BENCH/tt, that of a signoff
# run by default. The PNG files are generated; rerun after a change.

import math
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


def inl_panel(axis, residual_axis, run, charges, label):
    times = settings(run)
    held = held_values(run / "inl_events.dat",
                       [times["first"] + index * times["pitch"] for index in range(len(charges))])
    count = len(charges)
    mean_x = sum(charges) / count
    mean_y = sum(held) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(charges, held))
             / sum((x - mean_x) ** 2 for x in charges))
    residual = [1e3 * (y - (mean_y + slope * (x - mean_x))) for x, y in zip(charges, held)]
    axis.plot(charges, [1e3 * value for value in held], "o", color="tab:blue")
    axis.plot([0, charges[-1]], [1e3 * (mean_y - slope * mean_x), 1e3 * (mean_y + slope * (charges[-1] - mean_x))],
              color="black", linewidth=0.6)
    axis.set_title(f"{label}, {1e3 * slope:.2f} mV/p.e.", fontsize=9)
    axis.set_ylabel("held output (mV)")
    axis.grid(alpha=0.3)
    residual_axis.plot(charges, residual, "o-", color="tab:red")
    residual_axis.axhline(0, color="black", linewidth=0.5)
    residual_axis.set_xlabel("charge (p.e.)")
    residual_axis.set_ylabel("residual (mV)")
    residual_axis.grid(alpha=0.3)


def inl_figure(high, low):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.6), sharex="col",
                                gridspec_kw={"height_ratios": [2, 1]})
    inl_panel(axes[0][0], axes[1][0], high, [1, 2, 4, 6, 8, 10, 12.5], "High range")
    inl_panel(axes[0][1], axes[1][1], low, [8, 20, 40, 60, 80, 100], "Low range")
    figure.suptitle("Held output against charge (inl_high and inl_low benches, tt, "
                    "extracted peak detector)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "held_charge_tt.png", dpi=90)


def noise_figure(run):
    waves = read_waves(run / "front_noise_high.dat")
    density = waves[[name for name in waves if name != "time"][0]]
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.loglog(waves["time"], [1e9 * value for value in density], color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (nV/√Hz)")
    axis.set_title("Noise at the shaper output, high range\n(.noise in the model bench's "
                   "front-end run, tt, extracted peak detector as load)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(FIGURES / "noise_tt.png", dpi=90)


def spectrum_figure(run):
    sys.path.insert(0, str(ROOT / "scripts"))
    import spectrum_fit

    values = spectrum_fit.read_values(run / "held.txt")
    result = spectrum_fit.fit_spectrum(values)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    millivolts = [1e3 * value for value in values]
    counts, edges, _ = axis.hist(millivolts, bins=240, color="tab:blue", alpha=0.7,
                                 label="model, held output")
    width = edges[1] - edges[0]
    # the fitted peaks, as Gaussians of their fitted events
    for events, centre, sigma in zip(result["peak_events"], result["peak_mv"], result["sigma_mv"]):
        x = [centre + sigma * step / 10 for step in range(-40, 41)]
        y = [events * width / (sigma * math.sqrt(2 * math.pi))
             * math.exp(-0.5 * ((value - centre) / sigma) ** 2) for value in x]
        axis.plot(x, y, color="tab:red", linewidth=1.0)
    axis.plot([], [], color="tab:red", label=f"fitted peaks, {result['gain_mv_pe']:.2f} mV/p.e.")
    axis.set_yscale("log")
    axis.set_ylim(bottom=0.5)
    axis.set_xlabel("held output (mV)")
    axis.set_ylabel("events")
    axis.legend(fontsize=7)
    axis.set_title(f"Dark counts at 500 kHz, 8% cross-talk, hold code 255, {len(values)} events\n"
                   "(spectrum bench, tt, model)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "dark_spectrum_tt.png", dpi=90)


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) == 2 else RUNS / "shipeak"
    folders = {bench: runs / "spec" / bench / "tt"
               for bench in ("channel", "inl_high", "inl_low", "model", "spectrum")}
    for folder in folders.values():
        if not folder.is_dir():
            sys.exit(f"plot_datasheet: no run folder {folder}; run the bench first")
    FIGURES.mkdir(parents=True, exist_ok=True)
    channel_figure(folders["channel"])
    inl_figure(folders["inl_high"], folders["inl_low"])
    noise_figure(folders["model"])
    spectrum_figure(folders["spectrum"])


if __name__ == "__main__":
    main()
