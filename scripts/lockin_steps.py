#!/usr/bin/env python3
"""Looks for a staircase in fPTAT against temperature, from fine temperature steps.

Reads the values.csv that signoff writes for a row measured at several temperatures
("tt temp=33.25"), splits the temperatures into spans of equal steps, fits a straight line to
each span and prints, for every span, the slope, each step against that slope and the
largest residual in C. A loop pulled to a fixed frequency shows as steps far below the
slope, then one far above it.
"""

import argparse
import re
import sys

from signoff_values import ValuesError, read_row

WHERE = re.compile(r"^(?P<corner>\S+) temp=(?P<temp>-?[0-9.]+)$")


class StepError(Exception):
    pass


def read_values(path, row):
    """fPTAT by temperature, in ascending temperature."""
    try:
        figures = read_row(path, row)
    except ValuesError as error:
        raise StepError(str(error))
    values = {}
    for where, value in figures:
        match = WHERE.match(where)
        if not match:
            raise StepError(f"{path}: cannot read where: {where!r}")
        temp = float(match["temp"])
        if temp in values:
            raise StepError(f"{path}: {temp:g} C given twice")
        values[temp] = value
    return sorted(values.items())


def spans(points, step):
    """Runs of points spaced by step; a larger gap starts a new run."""
    runs = [[points[0]]]
    for point in points[1:]:
        if abs(point[0] - runs[-1][-1][0] - step) < 1e-6:
            runs[-1].append(point)
        elif point[0] - runs[-1][-1][0] > step:
            runs.append([point])
        else:
            raise StepError(f"{point[0]:g} C is off the {step:g} C grid")
    for run in runs:
        if len(run) < 3:
            raise StepError(f"the span from {run[0][0]:g} C has fewer than 3 points")
    return runs


def fit_line(points):
    count = len(points)
    mean_t = sum(temp for temp, _ in points) / count
    mean_f = sum(value for _, value in points) / count
    slope = (sum((temp - mean_t) * (value - mean_f) for temp, value in points)
             / sum((temp - mean_t) ** 2 for temp, _ in points))
    return slope, mean_f - slope * mean_t


def span_figures(run):
    slope, offset = fit_line(run)
    if slope <= 0:
        raise StepError(f"fPTAT does not rise from {run[0][0]:g} to {run[-1][0]:g} C")
    ratios = [((after - before) / (t_after - t_before)) / slope
              for (t_before, before), (t_after, after) in zip(run, run[1:])]
    residual_c = max(abs(value - (slope * temp + offset)) / slope for temp, value in run)
    mean_f = sum(value for _, value in run) / len(run)
    return {"start": run[0][0], "end": run[-1][0], "slope_pct": 100 * slope / mean_f,
            "ratios": ratios, "residual_c": residual_c}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="values.csv written by signoff")
    parser.add_argument("--row", default="fptat_lockin", help="row whose figure is fPTAT")
    parser.add_argument("--step", type=float, default=0.25, help="temperature step in C")
    args = parser.parse_args(argv)

    try:
        points = read_values(args.values, args.row)
        figures = [span_figures(run) for run in spans(points, args.step)]
    except StepError as error:
        print(f"lockin_steps: {error}", file=sys.stderr)
        return 1

    for span in figures:
        tag = f"{span['start']:g}_{span['end']:g}c".replace(".", "p").replace("-", "m")
        print(f"slope_pct_per_c_{tag} = {span['slope_pct']:.4f}")
        print(f"step_ratio_min_{tag} = {min(span['ratios']):.3f}")
        print(f"step_ratio_max_{tag} = {max(span['ratios']):.3f}")
        print(f"residual_max_c_{tag} = {span['residual_c']:.4f}")
    print(f"step_ratio_min = {min(min(span['ratios']) for span in figures):.3f}")
    print(f"step_ratio_max = {max(max(span['ratios']) for span in figures):.3f}")
    print(f"residual_max_c = {max(span['residual_c'] for span in figures):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
