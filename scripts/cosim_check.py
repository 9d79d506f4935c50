#!/usr/bin/env python3
"""Compare tick_counter's windows in a co-simulation VCD with the fPTAT edges that ngspice saw."""

import argparse
import sys

COUNT_BITS = 16
REQUIRED = ["clk_ref", "fptat", "rst_n", "valid", "lock"] + [f"count{bit}" for bit in range(COUNT_BITS)]

# The counter samples its Gray count two clk_ref edges before the edge that raises valid.
SAMPLE_LAG = 2


class VcdError(Exception):
    pass


def read_vcd(path):
    """Return {name: [(time_ps, value)]} for one-bit wires; value is '0', '1', 'x' or 'z'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise VcdError(f"cannot read {path}: {error}")

    names = {}
    changes = {}
    time = None
    in_header = True
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        if in_header:
            words = line.split()
            if words[0] == "$var":
                if len(words) < 6 or words[2] != "1":
                    raise VcdError(f"line {number}: only one-bit wires are read: {line}")
                names[words[3]] = words[4]
                changes[words[4]] = []
            elif words[0] == "$enddefinitions":
                in_header = False
            continue
        if line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                new_time = int(line[1:])
            except ValueError:
                raise VcdError(f"line {number}: bad time: {line}")
            if time is not None and new_time < time:
                raise VcdError(f"line {number}: time runs backwards")
            time = new_time
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in names:
            raise VcdError(f"line {number}: unreadable change: {line}")
        changes[names[code]].append((time if time is not None else 0, value))

    if in_header:
        raise VcdError("no $enddefinitions: the file is cut short")
    missing = [name for name in REQUIRED if name not in changes]
    if missing:
        raise VcdError("missing signals: " + " ".join(missing))
    return changes


def rising_edges(trace):
    edges = []
    previous = None
    for time, value in trace:
        if value == "1" and previous == "0":
            edges.append(time)
        previous = value
    return edges


def value_before(trace, time):
    """Value of a wire just before time."""
    value = "x"
    for change_time, change_value in trace:
        if change_time >= time:
            break
        value = change_value
    return value


def count_between(edges, start, end):
    return sum(1 for edge in edges if start <= edge < end)


def compare(changes, window):
    clock = rising_edges(changes["clk_ref"])
    fptat = rising_edges(changes["fptat"])
    release = rising_edges(changes["rst_n"])
    if not release:
        raise VcdError("rst_n is never released")
    release_time = release[-1]
    least = window // 8

    windows = []
    for valid_time in rising_edges(changes["valid"]):
        if valid_time < release_time:
            continue
        edge_index = max(index for index, time in enumerate(clock) if time <= valid_time)
        start_index = edge_index - window - SAMPLE_LAG
        if start_index < 0:
            raise VcdError(f"window ending at {valid_time} ps starts before the clock record")
        if edge_index + 1 >= len(clock):
            # the run ends before the outputs of this last window can be read
            break
        read_time = clock[edge_index + 1]
        bits = [value_before(changes[f"count{bit}"], read_time) for bit in range(COUNT_BITS)]
        lock = value_before(changes["lock"], read_time)
        if any(bit not in "01" for bit in bits) or lock not in "01":
            raise VcdError(f"unknown counter output at {read_time} ps")
        count = sum(1 << bit for bit, value in enumerate(bits) if value == "1")
        reference = count_between(fptat, clock[start_index], clock[edge_index - SAMPLE_LAG])
        windows.append((valid_time, count, reference, int(lock)))

    if len(windows) < 2:
        raise VcdError(f"only {len(windows)} complete windows after reset")

    count_error = 0
    lock_error = 0
    previous = None
    for valid_time, count, reference, lock in windows:
        count_error = max(count_error, abs(count - reference))
        implied = (previous is not None and abs(reference - previous) <= 1
                   and least <= reference < 0xFFFF and least <= previous < 0xFFFF)
        if int(implied) != lock:
            lock_error += 1
        previous = reference

    locked = value_before(changes["lock"], float("inf"))
    return {
        "windows": len(windows),
        "count_error": count_error,
        "lock_error": lock_error,
        "locked": 1 if locked == "1" else 0,
        "last_count": windows[-1][1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd")
    parser.add_argument("--window", type=int, required=True, help="clk_ref cycles per window")
    arguments = parser.parse_args(argv)
    try:
        changes = read_vcd(arguments.vcd)
        result = compare(changes, arguments.window)
    except VcdError as error:
        print(f"cosim_check: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
