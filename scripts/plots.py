#!/usr/bin/env python3
"""Datasheet curves from one signoff run: plots.py RUN_FOLDER OUTDIR"""
import argparse
import datetime
import json
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

OUTPUTS = ["isnk_lna", "isnk_mix", "isnk_vco", "isnk_bb", "isrc_lna", "isrc_mix", "isrc_vco", "isrc_bb"]
CURRENTS = [f"i(vm_{name})" for name in OUTPUTS]

# folder, process, supply as the trim bench names its box files, temperature, colour
CORNERS = [
    ("typ_1p20V_27C", "tt", "1.2", 27, "black"),
    ("slow_1p08V_0C", "ss", "1.08", 0, "tab:blue"),
    ("fast_1p32V_70C", "ff", "1.32", 70, "tab:red"),
]

class DataError(Exception):
    pass


def read_table(path, sweep, columns):
    if not os.path.isfile(path):
        raise DataError(f"no file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header = lines[0]
    if header[0] != sweep:
        raise DataError(f"{path}: first column is {header[0]}, expected {sweep}")
    if len(set(header)) != len(header):
        raise DataError(f"{path}: repeated column names in {' '.join(header)}")
    missing = [name for name in [sweep] + columns if name not in header]
    if missing:
        raise DataError(f"{path}: no column {' '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if not values or not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number}: not a number in {' '.join(fields)}")
        rows.append(values)
    return {name: [row[header.index(name)] for row in rows] for name in [sweep] + columns}


# A later .param overrides an earlier one in ngspice, and the last value wins here too
def deck_params(path):
    if not os.path.isfile(path):
        raise DataError(f"no file {path}")
    params = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                params.update(re.findall(r"(\w+)=(\S+)", line))
    return params


def deck_param(path, name):
    params = deck_params(path)
    if name not in params:
        raise DataError(f"{path}: no .param {name}")
    return params[name]


# Magnitudes in nA, whatever the sign convention of sinks and sources
def spread(table):
    rows = list(zip(*[[abs(value) * 1e9 for value in table[name]] for name in CURRENTS]))
    return [sum(row) / len(row) for row in rows], [min(row) for row in rows], [max(row) for row in rows]


def trim_code(folder):
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise DataError(f"no file {path}")
    with open(path) as handle:
        match = re.search(r"^code = (\d+)$", handle.read(), re.M)
    if not match:
        raise DataError(f"{path}: no line 'code = N'")
    return int(match.group(1))


def new_figure(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, run_line, path):
    figure.text(0.01, 0.01, run_line, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# Mean of the eight outputs with a band from the least to the greatest
def plot_band(axes, x, table, colour, label):
    mean, low, high = spread(table)
    axes.plot(x, mean, color=colour, marker="o", markersize=3, label=label)
    axes.fill_between(x, low, high, color=colour, alpha=0.15, linewidth=0)


def plot_temperature(run, run_line, path):
    figure, axes = new_figure("Output current against temperature after trim, extracted", "Temperature (C)", "Output current (nA)")
    for corner, process, supply, _, colour in CORNERS:
        folder = os.path.join(run, "spec", "trim", corner)
        table = read_table(os.path.join(folder, f"box_{supply}.dat"), "temp-sweep", CURRENTS)
        plot_band(axes, table["temp-sweep"], table, colour, f"{process}, {supply} V, code {trim_code(folder)}")
    axes.set_xlim(0, 70)
    axes.legend(title="mean of eight, band least to greatest", title_fontsize=7, fontsize=8)
    save(figure, run_line, path)


def plot_supply(run, run_line, path):
    figure, axes = new_figure("Output current against supply before trim, extracted", "Supply (V)", "Output current (nA)")
    for corner, process, _, temperature, colour in CORNERS:
        folder = os.path.join(run, "spec", "line", corner)
        table = read_table(os.path.join(folder, "line.dat"), "v-sweep", ["v(vdd)"] + CURRENTS)
        code = deck_param(os.path.join(folder, "run.sp"), "code")
        plot_band(axes, table["v(vdd)"], table, colour, f"{process}, {temperature} C, code {code}")
    axes.set_xlim(1.08, 1.32)
    axes.legend(title="mean of eight, band least to greatest", title_fontsize=7, fontsize=8)
    save(figure, run_line, path)


def plot_code(run, run_line, path):
    figure, axes = new_figure("Mean output current against trim code, 27 C, 1.2 V", "Trim code", "Output current (nA)")
    for corner, process, _, _, colour in CORNERS:
        data = os.path.join(run, "spec", "model", corner, "codes.dat")
        table = read_table(data, "v-sweep", CURRENTS)
        codes = table["v-sweep"]
        if len(codes) < 2 or codes != sorted(set(codes)) or codes[0] < 0 or codes[-1] > 63:
            raise DataError(f"{data}: v-sweep is not a rising list of codes from 0 to 63")
        mean, _, _ = spread(table)
        axes.plot(codes, mean, color=colour, marker="o", markersize=3, label=process)
    axes.set_xlim(0, 63)
    axes.legend(title="codes the model bench simulated", title_fontsize=7, fontsize=8)
    save(figure, run_line, path)


def plot_model(run, run_line, path):
    figure, axes = new_figure("Model against transistors over temperature", "Temperature (C)", "Output current (nA)")
    for corner, process, supply, _, colour in CORNERS:
        folder = os.path.join(run, "spec", "model", corner)
        transistors = read_table(os.path.join(folder, "temperature.dat"), "temp-sweep", CURRENTS)
        model = read_table(os.path.join(folder, "model.dat"), "temp", OUTPUTS)
        axes.plot(transistors["temp-sweep"], [abs(value) * 1e9 for value in transistors[CURRENTS[0]]],
                  color=colour, linestyle="none", marker="o", markersize=3, label=f"{process}, {supply} V, extracted")
        axes.plot(model["temp"], [value * 1e9 for value in model[OUTPUTS[0]]], color=colour, linewidth=1,
                  label=f"{process}, model")
    axes.set_xlim(0, 70)
    axes.legend(title="isnk_lna at the bench's trim code", title_fontsize=7, fontsize=7, ncol=2)
    save(figure, run_line, path)


def plot_startup(run, run_line, path):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100)
    for axes, bench, title in zip(panels, ["startup_fast", "startup_slow"], ["10 us supply ramp", "1 ms supply ramp"]):
        supply_axes = axes.twinx()
        for corner, process, _, temperature, colour in CORNERS:
            table = read_table(os.path.join(run, "spec", bench, corner, "startup.dat"), "time", ["v(vdd)"] + CURRENTS)
            mean, _, _ = spread(table)
            time = [value * 1e6 for value in table["time"]]
            axes.plot(time, mean, color=colour, linewidth=1, label=f"{process}, {temperature} C")
            supply_axes.plot(time, table["v(vdd)"], color=colour, linewidth=0.8, linestyle="--")
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("Time (us)")
        axes.set_xlim(0, time[-1])
        axes.grid(True, linewidth=0.4, alpha=0.5)
        supply_axes.set_ylim(0, 1.6)
        supply_axes.tick_params(labelsize=8)
        axes.tick_params(labelsize=8)
        if bench == "startup_fast":
            axes.set_ylabel("Mean output current (nA), solid")
        else:
            supply_axes.set_ylabel("vdd (V), dashed")
    panels[0].legend(fontsize=7, loc="lower right")
    save(figure, run_line, path)


# iptat and the reading after a one-point calibration at 27 C, as the ptat bench fits it
def plot_ptat(run, run_line, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.8), dpi=100)
    left.set_title("iptat against temperature, extracted", fontsize=10)
    left.set_xlabel("Temperature (C)")
    left.set_ylabel("iptat (nA)")
    right.set_title("Reading error after calibration at 27 C", fontsize=10)
    right.set_xlabel("Temperature (C)")
    right.set_ylabel("Error (C)")
    for axes in (left, right):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    for corner, process, supply, _, colour in CORNERS:
        folder = os.path.join(run, "spec", "ptat", corner)
        table = read_table(os.path.join(folder, "ptat_temp.dat"), "temp-sweep", ["i(vm_iptat)"])
        temps = table["temp-sweep"]
        currents = table["i(vm_iptat)"]
        pairs = list(zip(temps, currents))
        below = [pair for pair in pairs if pair[0] <= 27]
        above = [pair for pair in pairs if pair[0] >= 27]
        if not below or not above:
            raise DataError(f"{folder}: the sweep does not hold 27 C")
        (t0, i0), (t1, i1) = below[-1], above[0]
        i27 = i0 if t1 == t0 else i0 + (i1 - i0) * (27 - t0) / (t1 - t0)
        errors = [current / i27 * 300.15 - (temp + 273.15) for temp, current in pairs]
        label = f"{process}, {supply} V"
        left.plot(temps, [current * 1e9 for current in currents], color=colour, label=label)
        right.plot(temps, errors, color=colour, label=label)
    for axes in (left, right):
        axes.set_xlim(0, 70)
    right.axhspan(-1, 1, color="gray", alpha=0.1, linewidth=0)
    left.legend(fontsize=8)
    figure.text(0.01, 0.01, run_line, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def describe_run(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise DataError(f"no file {path}")
    with open(path) as handle:
        report = json.load(handle)
    for key in ("name", "version"):
        if key not in report:
            raise DataError(f"{path}: no key {key}")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return f"signoff run signoff/{report['name']}.toml, {stamp:%Y-%m-%d %H:%M} UTC, signoff {report['version']}"


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from one signoff run")
    parser.add_argument("run", help="signoff run folder, such as build/signoff/fantail_bias")
    parser.add_argument("outdir", help="folder for the PNG files")
    args = parser.parse_args()
    if not os.path.isdir(args.outdir):
        sys.exit(f"no folder {args.outdir}")

    try:
        line = describe_run(args.run)
    except DataError as error:
        sys.exit(f"plots.py: {error}")
    print(line)

    # Draw every plot the data allows, then fail if any could not be drawn
    failed = 0
    plots = [
        ("plot_temperature.png", plot_temperature),
        ("plot_supply.png", plot_supply),
        ("plot_code.png", plot_code),
        ("plot_model.png", plot_model),
        ("plot_startup.png", plot_startup),
        ("plot_ptat.png", plot_ptat),
    ]
    for name, draw in plots:
        path = os.path.join(args.outdir, name)
        try:
            draw(args.run, line, path)
        except DataError as error:
            plt.close("all")
            print(f"plots.py: {name} not written: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {path}")
    if failed:
        sys.exit(f"plots.py: {failed} of {len(plots)} plots not written")
    write_captions(args.outdir, line)


CAPTIONS = [
    ("plot_temperature.png", "Output current against temperature after trim, extracted layout, at each corner's own supply "
     "and the code the trim bench chose (bench trim)."),
    ("plot_supply.png", "Output current against supply at code 32, before trim, extracted layout (bench line)."),
    ("plot_code.png", "Mean output current against trim code at 27 C and 1.2 V, extracted layout (bench model)."),
    ("plot_startup.png", "Mean output current after a 10 us and a 1 ms supply ramp, extracted layout "
     "(benches startup_fast and startup_slow). The dashed lines are vdd."),
    ("plot_model.png", "The model against the extracted layout over temperature, isnk_lna at each corner's supply and code "
     "(bench model)."),
    ("plot_ptat.png", "iptat against temperature at each corner's supply, extracted layout, and the reading after a "
     "one-point calibration at 27 C, iptat = k T (bench ptat). The band is the 1 C limit."),
]


# Figure blocks for the datasheet, each caption naming the run
def write_captions(outdir, run_line):
    path = os.path.join(outdir, "plots.rst")
    with open(path, "w") as handle:
        handle.write(f".. Generated by scripts/plots.py (make plots) from {run_line}.\n\n")
        for name, caption in CAPTIONS:
            handle.write(f".. figure:: {name}\n\n   {caption} From {run_line}.\n\n")
        handle.write(".. figure:: layout_fb_core.png\n\n   Layout of fb_core as drawn by layout/fb_core.tcl, "
                     "pictured by make layout-png.\n\n")
        handle.write(".. figure:: layout_fb_ptat.png\n\n   Layout of fb_ptat as drawn by layout/fb_ptat.tcl, "
                     "pictured by make layout-png: the PTAT pair's array of thick-oxide units with dummies, the sink, "
                     "follower and output-mirror rows, a substrate tie beside every unit of the 50 um sinks, and the rppd resistor of 40 segments at the right.\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
