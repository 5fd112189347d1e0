#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import argparse
import csv
import datetime
import json
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bhars import snm  # noqa: E402
from bhars.figures import figures as log_figures  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [0.0, 85.0]
WIDTH_INCHES = 6.4
DPI = 100
SIZE_LIMIT = 100_000

SETTING = re.compile(r"_([A-Za-z]\w*?)_([-+]?[0-9.]+)$")


class PlotError(Exception):
    pass


def need_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def figures_in(path):
    """Every "name = number" line of a log, the last value of each name."""
    return log_figures(need_file(path).read_text(errors="replace"))


def figure(path, name):
    figures = figures_in(path)
    if name not in figures:
        raise PlotError(f"{path}: no line '{name} = ...'")
    return figures[name]


# Run folders

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        report = need_file(self.folder / "report.json")
        try:
            self.name = json.loads(report.read_text())["name"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise PlotError(f"{report}: no run name ({error})") from None

        # report.json holds no date, so its own time stamp stands for the run's
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        self.date = stamp.strftime("%Y-%m-%d")

    @property
    def label(self):
        return f"run {self.name}, {self.date}"

    def folders(self, bench):
        """One record for each run of a bench: corner, temp, vdd, vlow, sample and folder."""
        base = self.spec / bench
        if not base.is_dir():
            raise PlotError(f"{base}: no runs of bench {bench}")
        records = []
        for folder in sorted(path for path in base.iterdir() if path.is_dir()):
            records.append(describe(folder))
        if not records:
            raise PlotError(f"{base}: no run folders")
        return records

    def find(self, bench, corner, temp, sample=None, vdd=None):
        matches = [record for record in self.folders(bench)
                   if record["corner"] == corner
                   and math.isclose(record["temp"], temp)
                   and record["sample"] == sample
                   and (vdd is None or math.isclose(record["vdd"], vdd))]
        where = f"{corner}, {temp:g} C" + (f", sample {sample}" if sample else "") + (f", {vdd:g} V" if vdd else "")
        if not matches:
            raise PlotError(f"{self.spec / bench}: no run at {where}")
        if len(matches) > 1:
            names = ", ".join(record["folder"].name for record in matches)
            raise PlotError(f"{self.spec / bench}: several runs at {where}: {names}")
        return matches[0]


def describe(folder):
    """Corner and settings of one run folder, from its name and its deck or header."""
    name = folder.name
    settings = {}
    while True:
        match = SETTING.search(name)
        if not match:
            break
        settings[match.group(1)] = match.group(2)
        name = name[:match.start()]

    deck = folder / "run.sp"
    if not deck.is_file():
        deck = folder / "header.spice"
    text = need_file(deck).read_text(errors="replace")
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    lows = re.findall(r"^\.param\s+vlow\s*=\s*(\S+)", text, re.MULTILINE)
    if not temps or not supplies:
        raise PlotError(f"{deck}: no .temp or no .param vdd")
    return {
        "folder": folder,
        "corner": name,
        "temp": float(temps[-1]),
        "vdd": float(supplies[-1]),
        "vlow": float(lows[-1]) if lows else None,
        "sample": int(settings["sample"]) if "sample" in settings else None,
    }


def spec_values(run):
    """{row: {(corner, temp): [values]}} from the run's values.csv."""
    path = need_file(run.spec / "values.csv")
    rows = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            where = line["where"].split(",")[0].split()
            settings = dict(word.split("=", 1) for word in where[1:] if "=" in word)
            temp = float(settings["temp"]) if "temp" in settings else None
            try:
                value = float(line["value"])
            except ValueError:
                raise PlotError(f"{path}: row {line['row']} at {line['where']}: value '{line['value']}'") from None
            rows.setdefault(line["row"], {}).setdefault((where[0], temp), []).append(value)
    return rows


# Plot helpers

def new_figure(height, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_INCHES, height), dpi=DPI, **options)


def caption(fig, text):
    """Caption under the axes; returns the share of the height that it takes."""
    # Keep each number on the line of its unit
    text = re.sub(r"(\d) (C|V|mV|ns)\b", "\\1\u00a0\\2", text)
    lines = textwrap.wrap(text, 105)
    fig.text(0.015, 0.015, "\n".join(lines), fontsize=7.5, ha="left", va="bottom", linespacing=1.3)
    return (0.05 + 0.15 * len(lines)) / fig.get_figheight()


def save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path}: {size} bytes, more than {SIZE_LIMIT}")
    print(f"plots: wrote {path} ({size // 1024} kB)")


# Butterfly

def squares(sweep, first, second):
    """Largest square of each lobe as (left, bottom, side), by the diagonal search of bhars.snm."""
    snm.check_curve(sweep, first, "a")
    snm.check_curve(sweep, second, "b")
    first = np.minimum.accumulate(np.asarray(first)).tolist()
    second = np.minimum.accumulate(np.asarray(second)).tolist()
    offset_first = [x - y for x, y in zip(sweep, first)]
    offset_second = [x - y for x, y in zip(sweep, second)]
    low = max(-offset_first[-1], offset_second[0])
    high = min(-offset_first[0], offset_second[-1])
    candidates = sorted({-value for value in offset_first} | set(offset_second) | {low, high})

    best = {"upper_left": (0.0, None), "lower_right": (0.0, None)}
    for c in (value for value in candidates if low <= value <= high):
        x_first = snm.interpolate(offset_first, sweep, -c)
        y_second = snm.interpolate(offset_second, sweep, c)
        x_second = y_second - c
        distance = x_first - x_second
        lobe = "upper_left" if distance > 0 else "lower_right"
        if abs(distance) > best[lobe][0]:
            corner = (min(x_first, x_second), min(x_first + c, y_second))
            best[lobe] = (abs(distance), corner)
    return [(corner[0], corner[1], side) for side, corner in best.values() if corner is not None]


def draw_butterfly(axis, path, title):
    try:
        sweep, first, second = snm.read_butterfly(path)
        upper_left, lower_right = snm.lobes(sweep, first, second)
        found = squares(sweep, first, second)
    except snm.CurveError as error:
        raise PlotError(str(error)) from None
    sides = sorted(side for _, _, side in found)
    expected = sorted([upper_left, lower_right])
    if len(found) != 2 or not all(math.isclose(a, b, abs_tol=1e-6) for a, b in zip(sides, expected)):
        raise PlotError(f"{path}: squares found here ({sides}) differ from bhars.snm's lobes")

    axis.plot(sweep, first, color="tab:blue", linewidth=1.2, label="half a")
    axis.plot(second, sweep, color="tab:orange", linewidth=1.2, label="half b, mirrored")
    smallest = min(side for _, _, side in found)
    for left, bottom, side in found:
        weight = 1.6 if side == smallest else 0.9
        axis.add_patch(plt.Rectangle((left, bottom), side, side, fill=False, edgecolor="black", linewidth=weight))
        axis.text(left + side / 2, bottom + side / 2, f"{side * 1e3:.0f} mV", ha="center", va="center", fontsize=8)
    supply = sweep[-1]
    axis.set_xlim(0, supply)
    axis.set_ylim(0, supply)
    axis.set_aspect("equal")
    axis.set_xlabel("q (V)")
    axis.set_title(f"{title}\nRSNM {smallest * 1e3:.1f} mV", fontsize=9)
    axis.grid(alpha=0.3)
    return smallest


def butterfly(run, doc, corner, temp, sample):
    cells = [("rsnm", "BHARS 12T cell"), ("rsnm_dp", "OpenRAM dual-port cell")]
    records = [run.find(bench, corner, temp, sample) for bench, _ in cells]
    supplies = {record["vdd"] for record in records}
    if len(supplies) != 1:
        raise PlotError(f"butterflies at different supplies: {sorted(supplies)}")
    supply = supplies.pop()

    fig, axes = new_figure(4.4, 1, 2, sharey=True)
    for axis, record, (bench, title) in zip(axes, records, cells):
        path = need_file(record["folder"] / "butterfly.txt")
        margin = draw_butterfly(axis, path, title)

        # Check the square against the bench's own figure
        printed = figure(record["folder"] / "post.log", "rsnm_mv")
        if abs(printed - margin * 1e3) > 0.01:
            raise PlotError(f"{path}: square of {margin * 1e3:.2f} mV, but post.log gives {printed:.2f} mV")
    axes[0].set_ylabel("qb (V)")
    axes[0].legend(loc="upper right", fontsize=7)
    sample_text = f"mismatch sample {sample}" if sample else "no mismatch"
    fig.suptitle(f"Read butterflies, {corner}, {temp:g} C, {supply:g} V, {sample_text} ({run.label})", fontsize=9)
    bottom = caption(fig, "Both cells run through the read-margin bench at the same corner, temperature and "
                          "mismatch sample, with one word line high (WL of the 12T cell, wl1 of the dual-port "
                          "cell). Each lobe holds its largest square, and the smaller square is the read static "
                          "noise margin.")
    fig.tight_layout(rect=(0, bottom + 0.02, 1, 0.95))
    save(fig, doc / "butterfly.png")


def rsnm_table(run, doc):
    values = spec_values(run)
    columns = [("rsnm", "bhars_12t_mv"), ("rsnm_openram_dp", "openram_dp_mv")]
    lines = []
    missing = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            line = {"corner": corner, "temp_c": f"{temp:g}"}
            for row, column in columns:
                found = values.get(row, {}).get((corner, temp))
                if not found:
                    missing.append(f"{row} at {corner}, {temp:g} C")
                    continue

                # A 3-sigma row lists the mean less and plus 3 sigma
                line[column] = f"{min(found):.1f}"
            lines.append(line)
    if missing:
        raise PlotError(f"{run.spec / 'values.csv'}: no value for " + "; ".join(missing))

    path = doc / "rsnm_table.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by scripts/datasheet_plots.py (make plots) from {run.label}\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "temp_c"] + [column for _, column in columns])
        writer.writeheader()
        writer.writerows(lines)
    print(f"plots: wrote {path}")
    for line in lines:
        print(f"plots:   {line['corner']} {line['temp_c']:>2} C  "
              f"{line['bhars_12t_mv']:>6} mV  {line['openram_dp_mv']:>6} mV")


# Write trip

def read_columns(path, names):
    """Named columns of a wrdata file with vector names on its first line."""
    lines = need_file(path).read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise PlotError(f"{path}: no column {name} in '{lines[0].strip()}'")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise PlotError(f"{path}: expected rows of {len(header)} numbers")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: value is not finite")
    return {name: table[:, header.index(name)] for name in names}


def write_trip(run, doc, temp, sample):
    record = run.find("wm", "ss", temp, sample)
    folder = record["folder"]
    supply = record["vdd"]
    steps = read_columns(folder / "trip.txt", ["level", "q", "qb"])
    margin = figure(folder / "run.log", "wm_mv")

    level, q, qb = steps["level"], steps["q"], steps["qb"]
    writes = (q < supply / 2) & (qb > supply / 2)
    failing = level[~writes].max() if np.any(~writes) else 0.0
    if abs((supply - failing) * 1e3 - margin) > 0.01:
        raise PlotError(f"{folder}: trip.txt puts the trip at {failing:g} V, but run.log gives wm_mv = {margin:g}")

    fig, axis = new_figure(3.6)
    order = np.argsort(level)
    axis.plot(level[order], q[order], color="tab:blue", linewidth=0.8)
    axis.plot(level[order], qb[order], color="tab:orange", linewidth=0.8)
    for mask, marker, text in ((writes, "o", "writes"), (~writes, "x", "fails")):
        axis.plot(level[mask], q[mask], marker, color="tab:blue", label=f"q, {text}")
        axis.plot(level[mask], qb[mask], marker, color="tab:orange", label=f"qb, {text}")
    axis.axvline(failing, color="gray", linestyle="--", linewidth=0.8)
    axis.text(failing, supply * 0.3, f"highest failing level {failing:.3f} V ", ha="right", fontsize=8)
    axis.axvline(supply, color="gray", linewidth=0.8)
    axis.annotate("", xy=(failing, supply * 0.5), xytext=(supply, supply * 0.5),
                  arrowprops={"arrowstyle": "<->", "color": "black"})
    axis.text((failing + supply) / 2, supply * 0.53, f"write margin {margin:.1f} mV", ha="center", fontsize=8)
    axis.set_xlim(min(level.min(), failing) - 0.1 * supply, supply * 1.02)
    axis.set_ylim(-0.05 * supply, supply * 1.08)
    axis.set_xlabel("WL and WWL level (V)")
    axis.set_ylabel("storage node at 30 ns (V)")
    axis.legend(loc="center left", fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title(f"Write trip, ss, {record['temp']:g} C, {supply:g} V, mismatch sample {sample} ({run.label})",
                   fontsize=9)
    bottom = caption(fig, "Row 15 holds 1 and is written with 0 while WL and WWL share one lowered level. "
                          "Each point is one step of the bench's bisection. The margin is the supply less the "
                          "highest level that fails.")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, doc / "write_trip.png")


# Read waveforms

def read_waveforms(run, doc, temp):
    record = run.find("access", "ss", temp)
    folder = record["folder"]
    supply = record["vdd"]
    waves = read_columns(folder / "read.txt", ["time", "clk", "wl", "sbl", "sblb", "sae", "dout"])
    figures = figures_in(folder / "run.log")
    for name in ("rise_s", "fall_s", "access_ns"):
        if name not in figures:
            raise PlotError(f"{folder / 'run.log'}: no line '{name} = ...'")

    # Show the slower read, the one that sets access_ns
    direction = "rise" if figures["rise_s"] >= figures["fall_s"] else "fall"
    access = figures[f"{direction}_s"]
    time = waves["time"]
    half = supply / 2
    edges = crossings(time, waves["clk"], half, rising=True)
    outputs = crossings(time, waves["dout"], half)
    starts = [edge for edge in edges if any(abs(edge + access - output) < 0.2e-9 for output in outputs)]
    if not starts:
        raise PlotError(f"{folder / 'read.txt'}: no clk edge that dout follows {access * 1e9:.2f} ns later")
    start = starts[0]
    window = (time >= start - 1e-9) & (time <= start + max(6e-9, access + 2e-9))
    if np.count_nonzero(window) < 20:
        raise PlotError(f"{folder / 'read.txt'}: too few points around the read at {start * 1e9:.1f} ns")
    nanoseconds = (time[window] - start) * 1e9

    fig, (signals, pair) = new_figure(4.6, 2, 1, sharex=True, height_ratios=[3, 2])
    for name, label, color in (("clk", "clk", "black"), ("wl", "WL15", "tab:green"),
                               ("sae", "SAE", "tab:red"), ("dout", "dout3", "tab:purple")):
        signals.plot(nanoseconds, waves[name][window], color=color, linewidth=1.1, label=label)
    signals.annotate("", xy=(0, half), xytext=(access * 1e9, half),
                     arrowprops={"arrowstyle": "<->", "color": "gray"})
    signals.text(access * 1e9 / 2, half * 1.06, f"access {access * 1e9:.2f} ns", ha="center", fontsize=8)
    signals.set_ylabel("V")
    signals.legend(loc="center right", fontsize=7)
    signals.grid(alpha=0.3)

    pair.plot(nanoseconds, waves["sbl"][window], color="tab:blue", linewidth=1.1, label="sbl3")
    pair.plot(nanoseconds, waves["sblb"][window], color="tab:orange", linewidth=1.1, label="sblb3")
    split = waves["sbl"][window] - waves["sblb"][window]
    fires = crossings(nanoseconds, waves["sae"][window], half, rising=True)
    if fires:
        fire = fires[0]
        at_fire = np.interp(fire, nanoseconds, split)
        pair.axvline(fire, color="tab:red", linestyle="--", linewidth=0.8)
        pair.text(fire, 0.12, f" split {abs(at_fire) * 1e3:.0f} mV at SAE", fontsize=8, color="tab:red",
                  transform=pair.get_xaxis_transform())
    pair.set_ylabel("V")
    pair.set_xlabel(f"time from clk rising at {start * 1e9:.0f} ns (ns)")
    pair.legend(loc="center right", fontsize=7)
    pair.grid(alpha=0.3)

    signals.set_title(f"Read of row 15, word 0, dout {'rising' if direction == 'rise' else 'falling'}, "
                      f"ss, {record['temp']:g} C, {supply:g} V ({run.label})", fontsize=9)
    bottom = caption(fig, "Access bench on the extracted core. The core is extracted with capacitance only, "
                          "so WL15 is one node and its far end at bit 3 is the same net. The sense pair is that "
                          "of bit 3, and the split is read where SAE crosses half the supply.")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, doc / "read_waveforms.png")


def crossings(time, values, level, rising=None):
    """Times at which a sampled waveform crosses a level, linearly interpolated."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        if rising is not None and above[index + 1] != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return found


# Access against supply

def slow_runs(run, bench):
    records = [record for record in run.folders(bench) if record["corner"] == "ss"]
    if not records:
        raise PlotError(f"{run.spec / bench}: no run at ss")
    return records


def access_supply(run, doc):
    points = []
    for bench in ("access", "access_low"):
        for record in slow_runs(run, bench):
            value = figure(record["folder"] / "run.log", "access_ns")
            points.append((f"{bench} bench", record["vdd"], record["temp"], value))
    for record in slow_runs(run, "model"):
        figures = figures_in(record["folder"] / "command.log")
        if record["vlow"] is None:
            raise PlotError(f"{record['folder']}: no .param vlow in header.spice")
        for name, supply, source in (("access_sim_ns", record["vdd"], "model bench, macro"),
                                     ("access_sim_low_ns", record["vlow"], "model bench, macro"),
                                     ("access_model_ns", record["vdd"], "model bench, estimate"),
                                     ("access_model_low_ns", record["vlow"], "model bench, estimate")):
            if name not in figures:
                raise PlotError(f"{record['folder'] / 'command.log'}: no line '{name} = ...'")
            points.append((source, supply, record["temp"], figures[name]))

    fig, axis = new_figure(3.8)
    styles = {"access bench": ("o", "tab:blue"), "access_low bench": ("s", "tab:blue"),
              "model bench, macro": ("^", "tab:green"), "model bench, estimate": ("v", "tab:gray")}

    # Set the sources side by side, because the bench and the model's macro run give the same time
    shifts = {"access bench": -0.02, "access_low bench": -0.02,
              "model bench, macro": 0.0, "model bench, estimate": 0.02}
    shown = set()
    for source, supply, temp, value in sorted(points, key=lambda point: (point[0], point[2])):
        marker, color = styles[source]
        filled = temp <= 0
        label = f"{source}, {temp:g} C"
        axis.plot(supply + shifts[source], value, marker, color=color, markersize=7,
                  markerfacecolor=color if filled else "white",
                  label=None if label in shown else label)
        shown.add(label)
    supplies = sorted({supply for _, supply, _, _ in points})
    axis.set_xticks(supplies)
    axis.set_xlim(supplies[0] - 0.1, supplies[-1] + 0.1)
    axis.set_ylim(0, max(value for *_, value in points) * 1.15)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("clk to dout (ns)")
    axis.legend(fontsize=7, loc="upper center")
    axis.grid(alpha=0.3)
    axis.set_title(f"Access time at ss ({run.label})", fontsize=9)
    names = [f"{supply:g} V" for supply in supplies]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    bottom = caption(fig, f"Only {listed} were run, so no curve is drawn between them. Filled markers are 0 C "
                          "and open ones 85 C. The access benches and the model's macro run simulate the extracted "
                          "core. The estimate is the model's sum of its terms.")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, doc / "access_supply.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the folder of a sign-off run")
    parser.add_argument("run", help="folder of the run, such as build/signoff/bhars")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the plots and the table")
    parser.add_argument("--corner", default="tt", help="corner of the butterflies")
    parser.add_argument("--temp", type=float, default=0.0, help="temperature of every plot but the last, C")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the butterflies and the write trip")
    arguments = parser.parse_args(argv)

    doc = Path(arguments.doc)
    failures = 0
    try:
        run = Run(arguments.run)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print(f"plots: {run.label} from {run.folder}")

    # Draw each plot on its own, so that one missing file leaves the others
    steps = [
        ("butterfly", lambda: butterfly(run, doc, arguments.corner, arguments.temp, arguments.sample)),
        ("rsnm table", lambda: rsnm_table(run, doc)),
        ("write trip", lambda: write_trip(run, doc, arguments.temp, arguments.sample)),
        ("read waveforms", lambda: read_waveforms(run, doc, arguments.temp)),
        ("access against supply", lambda: access_supply(run, doc)),
    ]
    for name, step in steps:
        try:
            step()
        except PlotError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"plots: {failures} of {len(steps)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
