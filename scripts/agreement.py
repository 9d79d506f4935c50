#!/usr/bin/env python3
"""Model against the whole transistor loop: fPTAT(70 C) / fPTAT(0 C) at the corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

from model_blocks import ERROR

TEMPS_C = (0, 70)
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.M)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def run(command, log, **options):
    done = subprocess.run(command, capture_output=True, text=True, **options)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        sys.exit(f"agreement: {command[0]} exited with {done.returncode}; see {log}")
    return text


def start_loop(work, temp_c):
    """Starts the whole loop at one temperature; the two temperatures run side by side, each
    ngspice on one thread."""
    body = Path("benches/blocks/agreement_loop.sp").read_text()
    deck = work / f"loop_{temp_c}c.sp"
    deck.write_text(f"* kalvin-tick whole loop at {temp_c} C\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n.temp {temp_c}\n{body}\n.end\n")
    log = work / f"loop_{temp_c}c.log"
    with open(log, "w") as out:
        return subprocess.Popen(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT)


def loop_fptat(work, temp_c, process):
    log = work / f"loop_{temp_c}c.log"
    status = process.wait()
    text = log.read_text()
    if status != 0:
        sys.exit(f"agreement: ngspice exited with {status} at {temp_c} C; see {log}")
    if ERROR.search(text):
        sys.exit(f"agreement: the loop at {temp_c} C failed ({ERROR.search(text)[0].strip()}); see {log}")
    value = figures(text).get("loop_fptat_khz")
    if value is None or not 100 < value < 1000:
        sys.exit(f"agreement: no fPTAT from the loop at {temp_c} C; see {log}")
    for line in re.findall(r"Total analysis time.*", text):
        print(f"loop at {temp_c} C: {line}")
    return value


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    loops = {temp: start_loop(work, temp) for temp in TEMPS_C}
    try:
        report(work, vdd, loops)
    finally:
        # a failed model run leaves no loop running
        for process in loops.values():
            if process.poll() is None:
                process.kill()


def report(work, vdd, loops):
    params = work / "model.params"
    run([sys.executable, "scripts/model_blocks.py", str(params)], work / "model_blocks.out")
    model = figures(run(["vvp", "-n", "build/model/kalvin_tick_accuracy.vvp", f"+params={params}", f"+vdd={vdd}"],
                        work / "model.log"))
    nominal = figures(run(["vvp", "-n", "build/model/kalvin_tick_accuracy.vvp", f"+params={params}"],
                          work / "model_1v8.log"))
    wanted = {f"fptat_{temp}c_khz" for temp in range(0, 75, 5)}
    if not wanted <= set(model) or not {"error_0c_c", "error_35c_c", "error_70c_c"} <= set(nominal):
        sys.exit(f"agreement: the model printed no fPTAT or bow; see {work / 'model.log'}")
    model_ratio = model["fptat_70c_khz"] / model["fptat_0c_khz"]

    loop = {temp: loop_fptat(work, temp, loops[temp]) for temp in TEMPS_C}
    loop_ratio = loop[70] / loop[0]

    # the nominal part's fPTAT at the corner's supply, and the bow that the conversion leaves
    # after the trim, read at 1.8 V
    for temp in range(0, 75, 5):
        print(f"model_fptat_{temp}c_khz = {model[f'fptat_{temp}c_khz']:.4f}")
    for temp in (0, 35, 70):
        print(f"bow_{temp}c_c = {nominal[f'error_{temp}c_c']:.4f}")
    print(f"loop_fptat_0c_khz = {loop[0]:.4f}")
    print(f"loop_fptat_70c_khz = {loop[70]:.4f}")
    print(f"model_ratio = {model_ratio:.6f}")
    print(f"loop_ratio = {loop_ratio:.6f}")
    print(f"ratio_error_pct = {abs(model_ratio / loop_ratio - 1) * 100:.4f}")
    print(f"ratio_error_signed_pct = {(model_ratio / loop_ratio - 1) * 100:.4f}")


if __name__ == "__main__":
    main()
