#!/usr/bin/env python3
"""Temperature error of each mismatch sample after a one-point gain trim, from fPTAT values.

Reads the values.csv that signoff writes for a row measured at several temperatures and
samples ("tt temp=35 sample 4"), trims each sample's gain at the trim temperature, and prints
the error at every other temperature with its mean, sigma and 3-sigma bounds.
"""

import argparse
import math
import re
import sys

from signoff_values import ValuesError, read_row

KELVIN = 273.15
WHERE = re.compile(r"^(?P<corner>\S+) temp=(?P<temp>-?[0-9.]+) sample (?P<sample>[0-9]+)$")


class TrimError(Exception):
    pass


def read_values(path, row):
    """fPTAT by sample and temperature: {sample: {temp: value}}."""
    try:
        figures = read_row(path, row)
    except ValuesError as error:
        raise TrimError(str(error))
    samples = {}
    for where, value in figures:
        match = WHERE.match(where)
        if not match:
            raise TrimError(f"{path}: cannot read where: {where!r}")
        temp = float(match["temp"])
        sample = int(match["sample"])
        if temp in samples.setdefault(sample, {}):
            raise TrimError(f"{path}: sample {sample} at {temp:g} C given twice")
        samples[sample][temp] = value
    return samples


def trimmed_errors(samples, trim_temp):
    """Error in C of every sample at every temperature: {sample: {temp: error}}.

    The gain G = (trim_temp + 273.15) / f(trim_temp) is found per sample, and the reading is
    G * f(T) - 273.15. Every sample must be measured at the same temperatures."""
    temps = sorted({temp for readings in samples.values() for temp in readings})
    if trim_temp not in temps:
        raise TrimError(f"no value at the trim temperature {trim_temp:g} C")
    if len(temps) < 2:
        raise TrimError("values at the trim temperature only")

    errors = {}
    for sample, readings in sorted(samples.items()):
        missing = [temp for temp in temps if temp not in readings]
        if missing:
            lost = ", ".join(f"{temp:g} C" for temp in missing)
            raise TrimError(f"sample {sample} has no value at {lost}")
        gain = (trim_temp + KELVIN) / readings[trim_temp]
        errors[sample] = {temp: gain * readings[temp] - KELVIN - temp for temp in temps}
    return errors


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return mean, sigma


def summary(samples, errors, trim_temp):
    """Per temperature: mean, sigma and the 3-sigma bounds of the error; the worst bound."""
    temps = sorted(next(iter(errors.values())))
    rows = []
    for temp in temps:
        if temp == trim_temp:
            continue
        mean, sigma = statistics([errors[sample][temp] for sample in errors])
        rows.append({"temp": temp, "mean": mean, "sigma": sigma,
                     "low": mean - 3 * sigma, "high": mean + 3 * sigma,
                     "least": min(errors[sample][temp] for sample in errors),
                     "greatest": max(errors[sample][temp] for sample in errors)})
    worst = max(rows, key=lambda row: max(abs(row["low"]), abs(row["high"])))
    trim_values = [samples[sample][trim_temp] for sample in samples]
    trim_mean, trim_sigma = statistics(trim_values)
    return rows, worst, trim_mean, trim_sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="values.csv written by signoff")
    parser.add_argument("--row", default="fptat_mismatch", help="row whose figure is fPTAT")
    parser.add_argument("--trim", type=float, default=35.0, help="trim temperature in C")
    parser.add_argument("--markdown", action="store_true", help="print the tables as Markdown")
    args = parser.parse_args(argv)

    try:
        samples = read_values(args.values, args.row)
        errors = trimmed_errors(samples, args.trim)
        rows, worst, trim_mean, trim_sigma = summary(samples, errors, args.trim)
    except TrimError as error:
        print(f"trim_error: {error}", file=sys.stderr)
        return 1

    temps = sorted(next(iter(errors.values())))
    if args.markdown:
        print("| Sample | " + " | ".join(f"fPTAT {temp:g} C (kHz)" for temp in temps)
              + " | " + " | ".join(f"error {temp:g} C" for temp in temps if temp != args.trim) + " |")
        print("|---" * (2 * len(temps)) + "|")
        for sample in sorted(errors):
            print(f"| {sample} | " + " | ".join(f"{samples[sample][temp]:.2f}" for temp in temps)
                  + " | " + " | ".join(f"{errors[sample][temp]:+.2f}" for temp in temps
                                       if temp != args.trim) + " |")
        print()
        print("| Temperature | Mean (C) | Sigma (C) | Mean − 3σ | Mean + 3σ | Least | Greatest |")
        print("|---|---|---|---|---|---|---|")
        for row in rows:
            print(f"| {row['temp']:g} C | {row['mean']:+.2f} | {row['sigma']:.2f} | {row['low']:+.2f}"
                  f" | {row['high']:+.2f} | {row['least']:+.2f} | {row['greatest']:+.2f} |")
        print()

    for row in rows:
        tag = f"{row['temp']:g}".replace("-", "m").replace(".", "p")
        print(f"error_mean_{tag}c = {row['mean']:.4f}")
        print(f"error_sigma_{tag}c = {row['sigma']:.4f}")
        print(f"error_3sigma_low_{tag}c = {row['low']:.4f}")
        print(f"error_3sigma_high_{tag}c = {row['high']:.4f}")
    print(f"samples = {len(errors)}")
    print(f"fptat_trim_mean_khz = {trim_mean:.3f}")
    print(f"fptat_trim_sigma_pct = {100 * trim_sigma / trim_mean:.3f}")
    print(f"trimmed_error_3sigma_c = {max(abs(worst['low']), abs(worst['high'])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
