#!/usr/bin/env python3
"""Settling figures of a power-up run: fPTAT against its final value, and the slow nodes.

Reads a wrdata file (one time column, named vectors) with the columns fptat, supply and any
slow nodes, and prints settle_us, the tail time constant of the frequency error and the time
at which each slow node reaches its final value, all from the moment the supply reaches 1.62 V.
The final frequency is taken over the last periods of the run, and those must all follow the
last sample outside the band.
"""

import argparse
import math
import sys

SUPPLY_START = 1.62


class SettleError(Exception):
    pass


def read_columns(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error}")
    lines = [line for line in lines if not line.startswith("#")]
    if not lines:
        raise SettleError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise SettleError("the first column must be time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise SettleError(f"line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SettleError(f"line {number}: not a number: {line}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 10:
        raise SettleError("fewer than 10 time points")
    return columns


def crossing_times(time, values, level, rising=True):
    times = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        crosses = before < level <= after if rising else before > level >= after
        if crosses:
            share = (level - before) / (after - before)
            times.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return times


def box_average(time, values, start, end):
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right > left:
            total += 0.5 * (values[index - 1] + values[index]) * (right - left)
    return total / (end - start)


def settle(columns, fptat, supply, nodes, average, band_pct, final_periods, trace_step=0.0):
    for name in [fptat, supply] + nodes:
        if name not in columns:
            raise SettleError(f"missing column {name}")
    time = columns["time"]
    supply_values = columns[supply]
    level = max(supply_values) / 2
    starts = crossing_times(time, supply_values, SUPPLY_START - 1e-6)
    if not starts:
        raise SettleError("the supply never reaches 1.62 V")
    start = starts[0]

    edges = [edge for edge in crossing_times(time, columns[fptat], level) if edge > start]
    if len(edges) < final_periods + average + 2:
        raise SettleError(f"only {len(edges)} fPTAT edges after the supply reached 1.62 V")

    final = final_periods / (edges[-1] - edges[-1 - final_periods])
    samples = []
    for index in range(average, len(edges)):
        frequency = average / (edges[index] - edges[index - average])
        samples.append((edges[index], frequency / final - 1))

    band = band_pct / 100
    last_outside = start
    for moment, error in samples:
        if abs(error) > band:
            last_outside = moment
    # The final value must come from periods after the last one outside the band; a run cut
    # shorter than that would judge fPTAT against a value that it had not yet reached.
    if edges[-1 - final_periods] < last_outside:
        raise SettleError(f"fPTAT is outside the band until {(last_outside - start) * 1e6:.1f} us, "
                          f"within the last {final_periods} periods that give its final value: "
                          "the run is too short")
    figures = {
        "settle_us": (last_outside - start) * 1e6,
        "fptat_final_khz": final / 1e3,
        "settled_span_us": (edges[-1] - last_outside) * 1e6,
    }

    # the frequency error every trace_step after the start, for the datasheet's curve: the
    # first sample that ends at or after each moment
    if trace_step:
        moment = start + trace_step
        for end, error in samples:
            while end >= moment:
                figures[f"error_{round((moment - start) * 1e6):03d}us_pct"] = error * 100
                moment += trace_step

    tail = [(moment, math.log(abs(error))) for moment, error in samples
            if 3 * band < abs(error) < 30 * band and moment > start]
    if len(tail) >= 3:
        mean_t = sum(moment for moment, _ in tail) / len(tail)
        mean_y = sum(value for _, value in tail) / len(tail)
        slope = (sum((moment - mean_t) * (value - mean_y) for moment, value in tail)
                 / sum((moment - mean_t) ** 2 for moment, _ in tail))
        figures["tail_tau_us"] = -1e6 / slope if slope < 0 else -1.0
    else:
        figures["tail_tau_us"] = -1.0

    end = time[-1]
    for name in nodes:
        values = columns[name]
        final_value = box_average(time, values, end - 20e-6, end)
        reached = start
        step = 2e-6
        moment = start
        while moment + 4e-6 <= end:
            if abs(box_average(time, values, moment, moment + 4e-6) - final_value) > 5e-3:
                reached = moment + 4e-6
            moment += step
        figures[f"{name}_final_us"] = (reached - start) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--fptat", default="fptat")
    parser.add_argument("--supply", default="supply")
    parser.add_argument("--nodes", nargs="*", default=[])
    parser.add_argument("--average", type=int, default=4, help="periods in each frequency sample")
    parser.add_argument("--band-pct", type=float, default=0.3)
    parser.add_argument("--final-periods", type=int, default=20)
    parser.add_argument("--trace-us", type=float, default=0, help="print the error every so many us")
    arguments = parser.parse_args(argv)
    try:
        columns = read_columns(arguments.data)
        figures = settle(columns, arguments.fptat.lower(), arguments.supply.lower(),
                         [node.lower() for node in arguments.nodes], arguments.average,
                         arguments.band_pct, arguments.final_periods, arguments.trace_us * 1e-6)
    except SettleError as error:
        print(f"settle_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
