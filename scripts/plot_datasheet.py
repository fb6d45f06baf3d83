"""Datasheet curves from finished runs (make datasheet-curves)."""

import argparse
import csv
import re
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import uvlo  # noqa: E402

GENERATOR = "scripts/plot_datasheet.py"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
TEMPS = (-40, 27, 85)
IQ_CORNERS = ("tt", "ss_cold", "ff_hot")
RATE_CORNER = "tt"
WAVE_CORNER = "tt"
DPI = 80
SIZE_LIMIT = 100_000
COLOURS = dict(zip(CORNERS, ("C0", "C1", "C2", "C3", "C4")))

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FALLING = re.compile(r"^note: falling threshold ([\d.]+) V", re.M)
CODE_RISE = re.compile(r"^note: code (\d+) rising threshold ([\d.]+) V$", re.M)
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt (\w+)", re.M | re.I)
WRDATA = re.compile(r"^wrdata \S+ (.+)$", re.M)


class Missing(SystemExit):
    pass


# sources

def bench_folder(run, bench, point):
    return Path(run) / "spec" / bench / point


def required(signoff, curves, iq_corners):
    """Every file that the curves read, for the check before drawing."""
    paths = [Path(signoff) / "report.json"]
    for corner in CORNERS:
        for temp in TEMPS:
            paths.append(bench_folder(signoff, "trim", f"{corner}_temp_{temp}") / "command.log")
        paths.append(bench_folder(signoff, "trimrange", corner) / "command.log")
    for bench in ("ramp", "fall"):
        folder = bench_folder(signoff, bench, WAVE_CORNER)
        paths += [folder / f"{bench}.txt", folder / f"{bench}.sp", folder / "command.log"]
    paths.append(bench_folder(Path(curves) / "rate", "rate", RATE_CORNER) / "command.log")
    for corner in iq_corners:
        paths.append(bench_folder(Path(curves) / "iq_sweep", "iq_sweep", corner) / "iq_levels.csv")
    paths += [path.parent / "cells.spice" for path in paths if path.name != "report.json"]
    return list(dict.fromkeys(paths))


def check_sources(paths):
    missing = [path for path in paths if not path.is_file()]
    if missing:
        folders = sorted({str(path.parent) for path in missing})
        raise Missing("plot_datasheet: missing input, nothing drawn:\n  "
                      + "\n  ".join(str(path) for path in missing[:12])
                      + (f"\n  and {len(missing) - 12} more" if len(missing) > 12 else "")
                      + f"\nin {len(folders)} folder(s); make datasheet-curves runs them")


def figures(log):
    values = {name: float(value) for name, value in FIGURE.findall(Path(log).read_text())}
    if not values:
        raise Missing(f"plot_datasheet: no figures in {log}")
    return values


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise Missing(f"plot_datasheet: no figure {name} in {log}")
    return values[name]


def falling_note(log):
    found = FALLING.findall(Path(log).read_text())
    if not found:
        raise Missing(f"plot_datasheet: no 'falling threshold' note in {log}")
    return float(found[-1])


def netlist(folders):
    """Which blocks the runs in folders simulated extracted and which as schematic."""
    kinds = set()
    for folder in folders:
        text = (Path(folder) / "cells.spice").read_text()
        extracted = tuple(sorted(set(EXTRACTED.findall(text))))
        schematic = tuple(sorted(set(SUBCIRCUIT.findall(text)) - set(extracted)))
        kinds.add((extracted, schematic))
    if len(kinds) != 1:
        return "runs on different netlists"
    extracted, schematic = kinds.pop()
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return "; ".join(parts)


def run_day(path):
    return time.strftime("%Y-%m-%d", time.gmtime(Path(path).stat().st_mtime))


def footer(fig, run, day, folders):
    text = (f"{GENERATOR}, from the run in {run} of {day}\n"
            f"{netlist(folders)}")
    fig.text(0.01, 0.01, text, fontsize=6, color="0.3", va="bottom")


def save(fig, out, name):
    path = Path(out) / name
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot_datasheet: {path} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {path} ({size // 1000} kB)")


def waves(folder, bench):
    """A bench's waveforms, named after uvlo.VECTORS and the extra vectors its deck saved."""
    deck = (Path(folder) / f"{bench}.sp").read_text()
    found = WRDATA.findall(deck)
    if len(found) != 1:
        raise Missing(f"plot_datasheet: expected one wrdata line in {folder}/{bench}.sp")
    by_vector = {vector: name for name, vector in uvlo.VECTORS.items()}
    names = []
    for vector in found[0].split():
        name = by_vector.get(vector)
        if name is None:
            # an extra vector: v(xdut.xcore.xbias.nr) is named nr
            name = re.sub(r"\W+", "_", vector.rsplit(".", 1)[-1]).strip("_")
        names.append(name)
    return measure.read_wrdata(Path(folder) / f"{bench}.txt", names)


# curves

def trim_temp(signoff, out, day):
    fig, (rise_axes, fall_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    folders = []
    for corner in CORNERS:
        rises, falls = [], []
        for temp in TEMPS:
            folder = bench_folder(signoff, "trim", f"{corner}_temp_{temp}")
            folders.append(folder)
            rises.append(figure(folder / "command.log", "rise_v"))
            falls.append(falling_note(folder / "command.log"))
        rise_axes.plot(TEMPS, rises, marker="o", color=COLOURS[corner], label=corner)
        fall_axes.plot(TEMPS, falls, marker="o", color=COLOURS[corner], label=corner)
    rise_axes.axhline(3.0, color="grey", linewidth=0.8)
    rise_axes.set(xlabel="temperature (C)", ylabel="V", title="Rising threshold, trimmed at 27 C")
    fall_axes.set(xlabel="temperature (C)", ylabel="V", title="Falling threshold, same code")
    for axes in (rise_axes, fall_axes):
        axes.set_xticks(TEMPS)
        axes.grid(alpha=0.3)
    rise_axes.legend(fontsize=7)
    footer(fig, signoff, day, folders)
    save(fig, out, "datasheet_trim_temp.png")


def trim_code(signoff, out, day):
    fig, axes = plt.subplots(figsize=(6, 3.6))
    folders = []
    for corner in CORNERS:
        folder = bench_folder(signoff, "trimrange", corner)
        folders.append(folder)
        found = CODE_RISE.findall((folder / "command.log").read_text())
        if len(found) != 32:
            raise Missing(f"plot_datasheet: {len(found)} code thresholds in {folder}/command.log, "
                          f"expected 32")
        axes.plot([int(code) for code, _ in found], [float(volts) for _, volts in found],
                  marker=".", color=COLOURS[corner], label=corner)
    axes.axhline(3.0, color="grey", linewidth=0.8)
    axes.set(xlabel="trim code", ylabel="V", title="Rising threshold against trim code, 27 C")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    footer(fig, signoff, day, folders)
    save(fig, out, "datasheet_trim_code.png")


def rate(curves, out):
    run = Path(curves) / "rate"
    folder = bench_folder(run, "rate", RATE_CORNER)
    values = figures(folder / "command.log")
    readings = {}
    for name, volts in values.items():
        found = re.fullmatch(r"(rise|fall)_(\w+)_v", name)
        if found:
            rate_mv_us = float(found[2].replace("p", "."))
            readings.setdefault(rate_mv_us, {})[found[1]] = volts
    rates = sorted(rate for rate, pair in readings.items() if len(pair) == 2)
    if len(rates) < 2:
        raise Missing(f"plot_datasheet: fewer than two rates with both thresholds in "
                      f"{folder}/command.log")
    rises = [readings[rate]["rise"] for rate in rates]
    falls = [readings[rate]["fall"] for rate in rates]

    fig, (volts_axes, hyst_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    volts_axes.semilogx(rates, rises, marker="o", label="rising")
    volts_axes.semilogx(rates, falls, marker="o", label="falling")
    volts_axes.set(xlabel="VBAT ramp rate (mV/us)", ylabel="V",
                   title=f"Thresholds at code 16, {RATE_CORNER}")
    volts_axes.legend(fontsize=7)
    hyst_axes.semilogx(rates, [(rise - fall) * 1e3 for rise, fall in zip(rises, falls)],
                       marker="o", color="C2")
    hyst_axes.set(xlabel="VBAT ramp rate (mV/us)", ylabel="mV", title="Hysteresis")
    for axes in (volts_axes, hyst_axes):
        axes.grid(alpha=0.3, which="both")
    footer(fig, run, run_day(folder / "command.log"), [folder])
    save(fig, out, "datasheet_rate.png")
    return rates, rises, falls


def transient(signoff, out, day):
    ramp_folder = bench_folder(signoff, "ramp", WAVE_CORNER)
    fall_folder = bench_folder(signoff, "fall", WAVE_CORNER)
    ramp = waves(ramp_folder, "ramp")
    fall = waves(fall_folder, "fall")
    threshold = falling_note(fall_folder / "command.log")
    delay = figure(fall_folder / "command.log", "delay_us")
    code = re.findall(r"^note: trim code (\d+)$", (ramp_folder / "command.log").read_text(), re.M)
    if not code:
        raise Missing(f"plot_datasheet: no trim code in {ramp_folder}/command.log")

    fig, (ramp_axes, fall_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    ramp_us = ramp["time"] * 1e6
    for name, label in (("vbat", "VBAT"), ("vreg", "VREG"), ("out", "OUT")):
        ramp_axes.plot(ramp_us, ramp[name], label=label)
    ramp_axes.set(xlabel="time (us)", ylabel="V",
                  title=f"Power-up, 0 to 3.6 V in 100 us, code {code[0]}")
    ramp_axes.legend(fontsize=7, loc="upper left")

    # the fall starts after the part has settled high; show it from 5 us before
    vbat = fall["vbat"]
    start = measure.crossing(fall["time"], vbat, vbat.max() - 0.01, "fall")
    if start is None:
        raise Missing(f"plot_datasheet: no falling edge of VBAT in {fall_folder}/fall.txt")
    shown = (fall["time"] > start - 5e-6)
    fall_us = (fall["time"][shown] - start) * 1e6
    for name, label in (("vbat", "VBAT"), ("vreg", "VREG"), ("out", "OUT")):
        fall_axes.plot(fall_us, fall[name][shown], label=label)
    fall_axes.axhline(threshold, color="grey", linewidth=0.8, linestyle="--")
    fall_axes.set(xlabel="time from the start of the fall (us)", ylabel="V",
                  title=f"3.2 to 2.5 V in 1 us, delay {delay:.2f} us")
    fall_axes.legend(fontsize=7, loc="upper right")
    for axes in (ramp_axes, fall_axes):
        axes.grid(alpha=0.3)
    footer(fig, signoff, day, [ramp_folder, fall_folder])
    save(fig, out, "datasheet_transient.png")


def iq(curves, out, corners):
    run = Path(curves) / "iq_sweep"
    fig, axes = plt.subplots(figsize=(6.5, 3.8))
    folders = []
    marked = False
    for corner in corners:
        folder = bench_folder(run, "iq_sweep", corner)
        folders.append(folder)
        with (folder / "iq_levels.csv").open() as stream:
            rows = list(csv.DictReader(stream))
        if not rows:
            raise Missing(f"plot_datasheet: no levels in {folder}/iq_levels.csv")
        colour = COLOURS.get(corner, None)
        for direction, style in (("up", "-"), ("down", "--")):
            leg = [row for row in rows if row["direction"] == direction]
            axes.plot([float(row["vbat_v"]) for row in leg], [float(row["iq_ua"]) for row in leg],
                      style, color=colour, linewidth=1,
                      label=f"{corner}, VBAT {'rising' if direction == 'up' else 'falling'}")
            odd = [row for row in leg
                   if row["settled"] == "no" or float(row["ripple_ua"]) > 0.1]
            if odd:
                axes.plot([float(row["vbat_v"]) for row in odd], [float(row["iq_ua"]) for row in odd],
                          "x", color="k", markersize=5,
                          label=None if marked else "not settled or oscillating")
                marked = True
    axes.set(xlabel="VBAT (V)", ylabel="uA", title="Quiescent current, code 16")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    footer(fig, run, run_day(folders[0] / "iq_levels.csv"), folders)
    save(fig, out, "datasheet_iq.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="folder of a whole run of signoff/ascul.toml")
    parser.add_argument("--curves", required=True, help="folder of the datasheet benches' runs")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--iq-corners", default=",".join(IQ_CORNERS),
                        help="corners of the iq_sweep run to draw, with commas")
    args = parser.parse_args(argv)
    iq_corners = [corner for corner in args.iq_corners.split(",") if corner]
    for label, folder in (("--signoff", args.signoff), ("--curves", args.curves), ("--out", args.out)):
        if not Path(folder).is_dir():
            raise Missing(f"plot_datasheet: {label} {folder} is not a folder")
    check_sources(required(args.signoff, args.curves, iq_corners))

    day = run_day(Path(args.signoff) / "report.json")
    trim_temp(args.signoff, args.out, day)
    trim_code(args.signoff, args.out, day)
    rates, rises, falls = rate(args.curves, args.out)
    transient(args.signoff, args.out, day)
    iq(args.curves, args.out, iq_corners)
    print(f"rates (mV/us) {rates}: rising {rises[0]:.4f} to {rises[-1]:.4f} V, "
          f"falling {falls[0]:.4f} to {falls[-1]:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
