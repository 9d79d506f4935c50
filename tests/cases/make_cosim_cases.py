#!/usr/bin/env python3
"""Writes the cosim_*.vcd.txt cases (small VCD files) beside this file (run it after changing a case)."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
WINDOW = 10
CLOCK_NS = 1000
RELEASE_NS = 2200
FIRST_START = 3          # clk_ref edge whose sample opens the first window


def clock_edge(index):
    return 500 + CLOCK_NS * index


def fptat_pulses(extra_start=False):
    # 2.5 us period, high for 1 us: exactly four rising edges in every 10 us window
    pulses = [(100 + 2500 * k, 1100 + 2500 * k) for k in range(40)]
    if extra_start:
        # a pulse that rises before the first window opens and falls inside it
        opening = clock_edge(FIRST_START - 2)
        pulses = [(rise, fall) for rise, fall in pulses if fall < opening - 400 or rise > opening + 300]
        pulses.append((opening - 300, opening + 200))
    return sorted(pulses)


def write_case(name, counts, locks, pulses=None, drop=(), garble=False, unknown_at=None, clock_edges=60):
    pulses = pulses or fptat_pulses()
    events = []
    for index in range(clock_edges):
        events.append((clock_edge(index), "clk_ref", "1"))
        events.append((clock_edge(index) + CLOCK_NS // 2, "clk_ref", "0"))
    for rise, fall in pulses:
        events.append((rise, "fptat", "1"))
        events.append((fall, "fptat", "0"))
    events.append((RELEASE_NS, "rst_n", "1"))
    for window, (count, lock) in enumerate(zip(counts, locks)):
        edge = clock_edge(FIRST_START + WINDOW * (window + 1)) + 10
        events.append((edge, "valid", "1"))
        events.append((edge + CLOCK_NS, "valid", "0"))
        for bit in range(16):
            value = "1" if (count >> bit) & 1 else "0"
            if unknown_at == window and bit == 0:
                value = "x"
            events.append((edge, f"count{bit}", value))
        events.append((edge, "lock", "1" if lock else "0"))

    signals = ["clk_ref", "fptat", "rst_n", "valid", "lock"] + [f"count{bit}" for bit in range(16)]
    signals = [signal for signal in signals if signal not in drop]
    codes = {signal: chr(33 + index) for index, signal in enumerate(signals)}
    lines = ["$comment written by make_cosim_cases.py $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[signal]} {signal} $end" for signal in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{codes[signal]}" for signal in signals]
    lines.append("$end")
    current = None
    for time_ns, signal, value in sorted(events, key=lambda event: event[0]):
        if signal not in codes:
            continue
        if time_ns != current:
            lines.append(f"#{time_ns * 1000}")
            current = time_ns
        lines.append(f"{value}{codes[signal]}")
    if garble:
        lines.insert(len(lines) // 2, "this line is not VCD")
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    good_counts = [4, 4, 4, 4]
    good_locks = [0, 1, 1, 1]
    write_case("cosim_good.vcd.txt", good_counts, good_locks)
    write_case("cosim_double.vcd.txt", [4, 8, 4, 4], [0, 0, 0, 1])
    write_case("cosim_worst_late.vcd.txt", [5, 4, 1, 4], [0, 1, 1, 1])
    write_case("cosim_worst_early.vcd.txt", [1, 4, 5, 4], [0, 1, 1, 1])
    write_case("cosim_early_lock.vcd.txt", good_counts, [1, 1, 1, 1])
    # the fifth window ends on the last clock edge of the record, so it cannot be read
    write_case("cosim_trailing.vcd.txt", good_counts + [9], good_locks + [0], clock_edges=54)
    write_case("cosim_opening_pulse.vcd.txt", good_counts, good_locks, pulses=fptat_pulses(extra_start=True))
    write_case("cosim_no_lock.vcd.txt", good_counts, good_locks, drop=("lock",))
    write_case("cosim_garbled.vcd.txt", good_counts, good_locks, garble=True)
    write_case("cosim_unknown.vcd.txt", good_counts, good_locks, unknown_at=2)
    with open(os.path.join(HERE, "cosim_cut.vcd.txt"), "w") as handle:
        handle.write("$comment written by make_cosim_cases.py $end\n$timescale 1 ps $end\n$var wire 1 ! clk_ref $end\n")


if __name__ == "__main__":
    main()
