#!/usr/bin/env python3
"""Writes the settle_*.txt cases beside this file (run it after changing a case)."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
FINAL_HZ = 280e3
TAU = 20e-6
RAMP_END = 10e-6     # the supply reaches 1.62 V here
RUN_END = 400e-6


def frequency(moment, sign):
    if moment < RAMP_END:
        return FINAL_HZ * (1 + sign * 0.1)
    return FINAL_HZ * (1 + sign * 0.1 * math.exp(-(moment - RAMP_END) / TAU))


def write_case(name, sign=1, drop_supply=False, garble=False, run_end=RUN_END):
    rows = []
    moment = 0.0
    while moment < run_end:
        period = 1 / frequency(moment, sign)
        supply = min(1.62, 1.62 * moment / RAMP_END) if moment < RAMP_END else 1.62
        # a slow node settling with the same time constant from 0.6 V to 0.5 V
        slow = 0.5 + 0.1 * math.exp(-max(moment - RAMP_END, 0) / TAU)
        for share, level in ((0.0, 0.0), (0.02, 1.62), (0.5, 1.62), (0.52, 0.0)):
            rows.append((moment + share * period, level, supply, slow))
        moment += period
    header = "time fptat slow" if drop_supply else "time fptat supply slow"
    lines = ["# written by make_settle_cases.py", header]
    for time, level, supply, slow in rows:
        values = [time, level, slow] if drop_supply else [time, level, supply, slow]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    if garble:
        lines[len(lines) // 2] = "1.0e-4 nan? 1.62"
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    write_case("settle_from_above.txt", sign=1)
    write_case("settle_from_below.txt", sign=-1)
    write_case("settle_no_supply.txt", drop_supply=True)
    write_case("settle_garbled.txt", garble=True)
    # ends 130 us after the ramp: the 20 final periods (71 us) begin before the band is reached
    write_case("settle_short.txt", run_end=140e-6)


if __name__ == "__main__":
    main()
