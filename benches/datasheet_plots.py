#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's outputs."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOUNDARIES = ("m3", "m1", "p1", "p3")
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE_FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)_sample_(\d+)$")


class PlotError(Exception):
    """A run output that a plot needs and cannot read."""


def say(text):
    print(f"datasheet_plots: {text}", flush=True)


def read_csv(path):
    """Rows of a CSV file as dictionaries of numbers and words."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def figure(width=5.0, height=3.2):
    return plot.subplots(figsize=(width, height), dpi=110)


def save(axes_figure, name, out):
    path = out / name
    axes_figure.tight_layout()
    axes_figure.savefig(path)
    plot.close(axes_figure)
    say(f"wrote {path}")


def transfer(run, out):
    """Codes and channels over the input, model and transistors."""
    ramp = read_csv(run / "spec" / "model" / "tt" / "ramp.csv")
    points = read_csv(run / "spec" / "model" / "tt" / "agreement.csv")
    picture, axes = figure()
    inputs = [float(row["input_v"]) for row in ramp]
    axes.step(inputs, [int(row["code"]) for row in ramp], where="post", color="black",
              label="code, model")
    axes.plot([float(row["input_v"]) for row in points],
              [int(row["stage_code"]) for row in points], "o", color="tab:red", markersize=3,
              label="code, transistors")
    flag = [int(row["flag"]) for row in ramp]
    axes.fill_between(inputs, -0.5, 4.5, where=[value == 1 for value in flag], color="tab:blue",
                      alpha=0.12, step="post", label="auxiliary channel")
    axes.set_xlabel("input (V, differential)")
    axes.set_ylabel("stage code")
    axes.set_ylim(-0.5, 4.5)
    axes.legend(loc="upper left", fontsize=7)
    axes.grid(alpha=0.3)
    save(picture, "transfer.png", out)


def residue(run, out):
    """Residue over a slow ramp, model against the transistors' 33 points."""
    ramp = read_csv(run / "spec" / "model" / "tt" / "ramp.csv")
    points = read_csv(run / "spec" / "model" / "tt" / "agreement.csv")
    picture, (top, bottom) = plot.subplots(2, 1, figsize=(5.0, 4.2), dpi=110, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    for channel, color in ((0, "tab:green"), (1, "tab:blue")):
        inputs = [float(row["input_v"]) if int(row["flag"]) == channel else float("nan")
                  for row in ramp]
        top.plot(inputs, [float(row["residue_v"]) for row in ramp], color=color,
                 label="auxiliary channel, model" if channel else "main channel, model")
    top.plot([float(row["input_v"]) for row in points],
             [float(row["stage_residue_v"]) for row in points], "o", color="tab:red",
             markersize=3, label="transistors")
    for level in (-0.5, 0.5):
        top.axhline(level, color="gray", linestyle="--", linewidth=0.8)
    top.set_ylabel("residue (V)")
    top.legend(loc="lower right", fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot([float(row["input_v"]) for row in points],
                [(float(row["model_residue_v"]) - float(row["stage_residue_v"])) * 1e3
                 for row in points], "o-", color="black", markersize=3)
    bottom.set_xlabel("input (V, differential)")
    bottom.set_ylabel("model - stage (mV)")
    bottom.grid(alpha=0.3)
    save(picture, "residue.png", out)


def trim_steps(run, out):
    """Each boundary's step at the corner, before and after the per-code correction."""
    folders = sorted(path for path in (run / "spec" / "trim").glob("*_sample_*")
                     if SAMPLE_FOLDER.match(path.name))
    if not folders:
        raise PlotError(f"no trim samples under {run / 'spec' / 'trim'}")
    picture, axes = figure()
    colors = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    seen = set()
    for folder in folders:
        corner = SAMPLE_FOLDER.match(folder.name).group(1)
        text = (folder / "command.log").read_text()
        for index, name in enumerate(BOUNDARIES):
            before = re.search(rf"^step_{name}_mv = (\S+)$", text, re.MULTILINE)
            after = re.search(rf"^step_corrected_{name}_mv = (\S+)$", text, re.MULTILINE)
            if not before or not after:
                raise PlotError(f"{folder / 'command.log'} lacks the steps of {name}")
            label = corner if corner not in seen else None
            seen.add(corner)
            axes.plot(index - 0.15, float(before.group(1)), "o", color=colors[corner],
                      markersize=3, alpha=0.5)
            axes.plot(index + 0.15, float(after.group(1)), "s", color=colors[corner],
                      markersize=3, label=label)
    axes.axhspan(-0.25, 0.25, color="tab:green", alpha=0.15, label="+-0.25 mV budget")
    axes.set_xticks(range(4))
    axes.set_xticklabels(["-3Vref/4", "-Vref/4", "+Vref/4", "+3Vref/4"])
    axes.set_xlabel("boundary (circles before, squares after correction)")
    axes.set_ylabel("step of rebuilt input (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(picture, "trim_steps.png", out)


def settling(run, out):
    """Residue after a full-scale step and its distance from the final value."""
    picture, axes = figure()
    for corner, color in (("tt", "black"), ("ss_cold", "tab:blue"), ("ff_hot", "tab:red")):
        path = run / "spec" / "settle" / corner / "settle.dat"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        times, values = [], []
        for line in path.read_text().split("\n"):
            fields = line.split()
            if len(fields) == 2:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
        # Take the first stretched hold, from phi2 rising in period 21 to its end 1089 ns later.
        start, end = 21 * 200e-9 + 100e-9, 21 * 200e-9 + 1189e-9
        window = [(t - start, v) for t, v in zip(times, values) if start <= t <= end]
        if not window:
            raise PlotError(f"{path} has no samples in the stretched hold")
        final = window[-1][1]
        axes.semilogy([t * 1e9 for t, _ in window if t <= 120e-9],
                      [max(abs(v - final), 1e-7) for t, v in window if t <= 120e-9],
                      color=color, label=corner)
    axes.axhline(250e-6, color="gray", linestyle="--", linewidth=0.8, label="0.25 mV")
    axes.axvline(89.5, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time into hold (ns)")
    axes.set_ylabel("|residue - final| (V)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(picture, "settling.png", out)


def multicarrier(folder, out):
    """SNDR and MTPR against input level, with and without the auxiliary channel."""
    rows = read_csv(folder / "multicarrier.csv")
    picture, axes = figure()
    for mode, color in (("dual", "tab:blue"), ("plain", "tab:green")):
        name = "with" if mode == "dual" else "without"
        for frames, style in (("16", dict(linestyle="-", linewidth=0.8, marker=".")),
                              ("64", dict(linestyle="none", marker="o", markersize=3))):
            chosen = sorted((float(row["level_dbfs"]), float(row["sndr_db"]),
                             float(row["mtpr_db"]))
                            for row in rows if row["mode"] == mode and row["frames"] == frames)
            if not chosen:
                raise PlotError(f"{folder / 'multicarrier.csv'} has no {mode} points on {frames} "
                                f"frames")
            levels, sndr, mtpr = zip(*chosen)
            axes.plot(levels, sndr, color=color, label=f"SNDR {name} auxiliary, {frames} frames",
                      **style)
            if frames == "16":
                axes.plot(levels, mtpr, color=color, linestyle="--", linewidth=0.8,
                          label=f"MTPR {name}, {frames} frames")
    axes.set_xlabel("input level (dBFS, 0 dBFS = power of a 1.25 V peak sine)")
    axes.set_ylabel("dB")
    axes.set_ylim(bottom=20)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(picture, "sndr.png", out)


PLOTS = {"transfer": transfer, "residue": residue, "trim_steps": trim_steps,
         "settling": settling, "multicarrier": multicarrier}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "hoksam",
                        help="sign-off output folder (default build/signoff/hoksam)")
    parser.add_argument("--model", type=Path,
                        help="folder of the model command's run at tt for the multi-carrier plot "
                             "(default RUN/spec/model/tt)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw these plots alone")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.only or PLOTS:
            if name == "multicarrier":
                multicarrier(arguments.model or arguments.run / "spec" / "model" / "tt",
                             arguments.out)
            else:
                PLOTS[name](arguments.run, arguments.out)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
