#!/usr/bin/env python3
"""The datasheet's curves, from the spec/values.csv of a signoff run of signoff/kalvin_tick.toml.

Writes fptat_temperature.png (the nominal part's fPTAT from the model, with the whole loop
at 0 and 70 C), trimmed_error.png (every mismatch sample after the 35 C trim, from the
model) and settling.png (fPTAT's error after a 10 us supply ramp, whole loop). Each plot
names the run that the values came from.
"""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPS = range(0, 80, 10)
TRACE_US = range(20, 320, 20)


class PlotError(Exception):
    pass


def read(path):
    """{row: [(where, value)]}"""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    rows = {}
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path} line {number}: no number in {line}")
        rows.setdefault(line["row"], []).append((line["where"], value))
    return rows


def pick(rows, row, corner, sample=None):
    """The value of a row at a corner, or of one sample there."""
    for where, value in rows.get(row, []):
        words = where.split()
        if words[0] != corner:
            continue
        match = re.search(r"sample (\d+)", where)
        if (sample is None and not match) or (match and int(match[1]) == sample):
            return value
    raise PlotError(f"no value of {row} at {corner}" + (f", sample {sample}" if sample else ""))


def samples(rows, row, corner):
    found = sorted({int(match[1]) for where, _ in rows.get(row, []) if where.split()[0] == corner
                    for match in [re.search(r"sample (\d+)", where)] if match})
    if not found:
        raise PlotError(f"no mismatch samples of {row} at {corner}")
    return found


def figure(label):
    fig, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig, axes


def fptat_temperature(rows, label, path):
    fig, axes = figure(label)
    for corner in CORNERS:
        model = [pick(rows, f"fptat_model_{temp}c", corner) for temp in TEMPS]
        axes.plot(list(TEMPS), model, color=COLOURS[corner], label=f"{corner}, model")
        loop = [pick(rows, f"fptat_loop_{temp}c", corner) for temp in (0, 70)]
        axes.plot([0, 70], loop, "o", color=COLOURS[corner], label=f"{corner}, whole loop")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("fPTAT (kHz)")
    axes.set_title("fPTAT of the nominal part at each corner's supply", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def trimmed_error(rows, label, path):
    fig, axes = figure(label)
    # signoff draws the samples of a row without corners at the typical corner alone
    sampled = [corner for corner in CORNERS
               if any(where.split()[0] == corner and "sample" in where for where, _ in rows.get("trimmed_error_0c", []))]
    if not sampled:
        raise PlotError("no mismatch samples of trimmed_error_0c")
    for corner in sampled:
        for index, sample in enumerate(samples(rows, "trimmed_error_0c", corner)):
            errors = [pick(rows, f"trimmed_error_{temp}c", corner, sample) for temp in TEMPS]
            axes.plot(list(TEMPS), errors, color=COLOURS[corner], alpha=0.5, linewidth=0.8,
                      label=corner if index == 0 else None)
    for limit in (-2.5, 2.5):
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim at 35 C (C)")
    axes.set_title(f"Trimmed error of every mismatch sample at {', '.join(sampled)}, 1.8 V (model)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def settling(rows, label, path):
    fig, axes = figure(label)
    for corner in CORNERS:
        errors = [pick(rows, f"settling_trace_{moment:03d}us", f"{corner}") for moment in TRACE_US]
        axes.plot(list(TRACE_US), errors, "o-", color=COLOURS[corner], markersize=3, label=corner)
    for band in (-0.3, 0.3):
        axes.axhline(band, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_yscale("symlog", linthresh=0.3)
    axes.set_xlabel("time after VDD reaches 1.62 V (us)")
    axes.set_ylabel("fPTAT error against final (%)")
    axes.set_title("Settling after a 10 us supply ramp (whole loop, 8-period means)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--run", required=True, help="the run's name for the plots, e.g. 'CI of 1a2b3c4'")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        rows = read(arguments.values)
        label = f"{arguments.run}; scripts/datasheet_plots.py"
        fptat_temperature(rows, label, os.path.join(arguments.out, "fptat_temperature.png"))
        trimmed_error(rows, label, os.path.join(arguments.out, "trimmed_error.png"))
        settling(rows, label, os.path.join(arguments.out, "settling.png"))
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
