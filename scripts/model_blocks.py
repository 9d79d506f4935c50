#!/usr/bin/env python3
"""Model parameters of one corner and mismatch sample, from operating points of the blocks."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

TEMPS_C = (0.0, 35.0, 70.0)
SUPPLIES_V = (1.62, 1.8, 1.98)
NOMINAL_V = 1.8
CS_RATIO = 14 / 6
FPTAT_27C_HZ = 280e3

ROTATOR9_STATES = 9
ROTATOR5_STATES = 5
TOGGLE_STATES = 2

FIELDS = ("vs2", "vx", "im1", "im2", "icopy", "icmp", "ifcopy", "ics2")
COLUMNS = ("state_n", "temp_c", "vdd_v", *FIELDS)
# lines of an ngspice log that make its results worthless (also read by scripts/agreement.py)
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no convergence"
                   r"|singular matrix|gmin stepping failed|source stepping failed|unable to open", re.I | re.M)


def controls(table):
    """Control blocks of four ngspice runs, which go side by side on one thread each, with the
    tables that each writes: at 1.8 V one run per temperature, a DC sweep over the ring's nine
    states; at the supply ends one run, state 0 over the three temperatures, for the supply
    coefficients."""
    columns = ["let state_n = v(state)", "let temp_c = v(temp)", "let vdd_v = v(vdd)", "let vs2 = v(s2)", "let vx = v(x)",
               "let im1 = i(vm1)", "let im2 = i(vm2)", "let icopy = i(vmc)", "let icmp = -i(vvout)",
               "let ifcopy = i(vicopy)", "let ics2 = i(vmx)"]
    start = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    end = ["rusage time", ".endc"]
    runs = []
    for temp in TEMPS_C:
        name = f"{table}.{temp:g}c"
        runs.append((start + [f"option temp={temp:g}", f"alter vdd dc={NOMINAL_V}", f"alter vftoi dc={NOMINAL_V}",
                              f"dc vstate 0 {ROTATOR9_STATES - 1} 1"] + columns
                     + [f"wrdata {name} {' '.join(COLUMNS)}"] + end, [name]))
    sweep_temps = f"temp {TEMPS_C[0]:g} {TEMPS_C[-1]:g} {TEMPS_C[1] - TEMPS_C[0]:g}"
    ends, names = start + ["alter vstate dc=0"], []
    for vdd in SUPPLIES_V:
        if vdd != NOMINAL_V:
            names.append(f"{table}.{vdd:g}v")
            ends += [f"alter vdd dc={vdd}", f"alter vftoi dc={vdd}", f"dc {sweep_temps}"] + columns
            ends.append(f"wrdata {names[-1]} {' '.join(COLUMNS)}")
    runs.append((ends + end, names))
    return runs


def deck(header, netlist, root, control):
    body = [f"* kalvin-tick model blocks", f".include {header}", f".include {netlist}",
            f".include {root}/benches/blocks/model_blocks.sp", ".option klu"]
    return "\n".join(body + control + [".end", ""])


def parse(tables):
    """Operating points of the sweep tables as {(temp, vdd): {state: fields}}; raises on
    anything missing or unread."""
    points = {}
    for table in tables:
        lines = Path(table).read_text().split("\n")
        names = lines[0].split()
        if tuple(names[1:]) != COLUMNS:
            raise ValueError(f"{table}: unexpected columns {names}")
        for line in filter(str.strip, lines[1:]):
            values = [float(word) for word in line.split()]
            if len(values) != len(names) or not all(math.isfinite(value) for value in values):
                raise ValueError(f"{table}: unreadable row: {line.strip()}")
            state, temp, vdd = round(values[1]), round(values[2], 3), round(values[3], 4)
            points.setdefault((temp, vdd), {})[state] = dict(zip(FIELDS, values[4:]))
    for temp in TEMPS_C:
        for vdd in SUPPLIES_V:
            states = sorted(points.get((temp, vdd), {}))
            wanted = list(range(ROTATOR9_STATES)) if vdd == NOMINAL_V else [0]
            if states != wanted:
                raise ValueError(f"at {temp:g} C and {vdd:g} V the states {states} were read, not {wanted}")
    return points


def means(rows):
    """Rotated means at one point. The ring's states each come once; ftoi's and the
    toggle's repeat, so their ratios are averaged per distinct state first."""
    rows = [rows[state] for state in sorted(rows)]
    mean = lambda values: sum(values) / len(values)
    dv = mean([row["vs2"] for row in rows])
    vx = mean([row["vx"] for row in rows])
    iptat = mean([row["im2"] for row in rows])
    kp = mean([row["icopy"] for row in rows]) / iptat
    by_ftoi, by_toggle = {}, {}
    for index, row in enumerate(rows):
        by_ftoi.setdefault(index % ROTATOR5_STATES, []).append(row["ifcopy"] / row["ics2"])
        by_toggle.setdefault(index % TOGGLE_STATES, []).append(row["icmp"] / row["icopy"])
    kf = mean([mean(values) for values in by_ftoi.values()])
    rc = mean([mean(values) for values in by_toggle.values()])
    return {"dv_mv": dv * 1e3, "vx_mv": vx * 1e3, "iptat_na": iptat * 1e9, "kp": kp, "rc": rc, "kf": kf}


def write_params(path, points, corner, seed):
    """The rotated means at 1.8 V, and at the supply ends the same scaled by state 0's
    change with supply at that temperature."""
    lines = [f"# kalvin-tick model parameters, written by scripts/model_blocks.py: corner {corner}, seed {seed}",
             "# operating points of every rotation state at 1.8 V, meaned per sequencer; the supply ends",
             "# scale them by the change of state 0 with supply",
             "fref_hz 1e6", f"cs_ratio {CS_RATIO:.9f}",
             "#     temp_c vdd_v dv_mv vx_mv kp rc kf"]
    names = ("dv_mv", "vx_mv", "kp", "rc", "kf")
    for temp in TEMPS_C:
        rotated = means(points[(temp, NOMINAL_V)])
        first = means({0: points[(temp, NOMINAL_V)][0]})
        for vdd in SUPPLIES_V:
            moved = means({0: points[(temp, vdd)][0]})
            values = [rotated[name] * moved[name] / first[name] for name in names]
            lines.append(f"point {temp:g} {vdd:g} " + " ".join(f"{value:.9g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file to write")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    for old in work.glob("model_blocks.table*"):
        old.unlink()
    runs = controls(work / "model_blocks.table")
    started = []
    for index, (control, _) in enumerate(runs):
        deck_path = work / f"model_blocks_{index}.sp"
        deck_path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root, control))
        started.append((deck_path, subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=work,
                                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    logs = []
    failed = None
    for deck_path, process in started:
        text = process.communicate()[0]
        logs.append(f"* {deck_path.name}\n{text}")
        found = ERROR.search(text)
        if (process.returncode != 0 or found) and failed is None:
            failed = f"{deck_path.name}: exit {process.returncode}{', ' + found[0].strip() if found else ''}"
    log = "\n".join(logs)
    (work / "model_blocks.log").write_text(log)
    if failed:
        sys.exit(f"model blocks: ngspice failed ({failed}); see {work / 'model_blocks.log'}")
    try:
        points = parse([name for _, names in runs for name in names])
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"model blocks: {error}; see {work / 'model_blocks.log'}")
    write_params(args.params, points, os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED") or "none (no mismatch)")
    for line in re.findall(r"Total analysis time.*", log):
        print(line)


if __name__ == "__main__":
    main()
