#!/usr/bin/env python3
"""Build and run the counter's Icarus benches, and print their figures.

Runs tb/counter_bench.sv (self-checking, around the model's clock source) at WINDOW_LOG2 = 14
(the product's window: part of the temperature profile from the model at 1.8 V, and the mode,
reset, dead-VCO, ceiling and saturation cases on bench clocks) and at 8 and 6 (every case, the
profile at 1.62, 1.8 and 1.98 V), and tb/counter_reset_test.sv, all five at once. Prints

    failures = N          the sum of the bench runs' failed checks
    unknown_outputs = N   the reset test's unknown output samples

and exits 0 when every run reached its summary line. A build error, a crash, a time-out or a run
without its summary line as its last figure exits 1 (and prints no figure).
"""

import argparse
import os
import re
import subprocess
import sys
import time

BENCH_RUNS = [
    # name, parameters of counter_bench
    # the product's window: part of the profile from the model (0, 35 and 70 C and a ramp back
    # at 1.8 V); then tm, reset, the dead VCO, the ceiling and saturation on bench clocks
    ("bench_w14_model", {"WINDOW_LOG2": 14, "ALL_SUPPLIES": 0, "STEP_C": 35.0, "RAMP_WINDOWS": 4,
                         "MODES": 0, "DEAD_VCO": 0, "CLOCKS": 0}),
    ("bench_w14_clocks", {"WINDOW_LOG2": 14, "USE_MODEL": 0, "PROFILE": 0}),
    # shorter windows: everything, with the profile from the model at 1.62, 1.8 and 1.98 V
    ("bench_w8", {"WINDOW_LOG2": 8}),
    ("bench_w6", {"WINDOW_LOG2": 6, "RAMP_WINDOWS": 64}),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?\d+)\s*$")


def last_figure(text, name):
    """The value of the last 'name = N' line of text, if that is the last figure it prints."""
    figures = [FIGURE.match(line) for line in text.splitlines()]
    figures = [match for match in figures if match]
    if not figures or figures[-1].group(1) != name:
        return None
    return int(figures[-1].group(2))


def compile_run(out, name, top, sources, parameters=None, defines=None):
    """Compile one top with iverilog; the vvp file, or None after printing the error."""
    vvp = os.path.join(out, name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", vvp]
    for key, value in (parameters or {}).items():
        command.append("-P%s.%s=%s" % (top, key, value))
    for key, value in (defines or {}).items():
        command.append("-D%s=%s" % (key, value))
    command += sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print("%s: iverilog failed (exit %d)" % (name, result.returncode))
        print(result.stdout + result.stderr)
        return None
    return vvp


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/counter",
                        help="folder for the builds and logs (default $SIGNOFF_DIR or build/counter)")
    parser.add_argument("--rtl", default="rtl/tick_counter.sv")
    parser.add_argument("--model", default=os.environ.get("COUNTER_MODEL")
                        or "model/kalvin_tick_model.sv",
                        help="the model's source, with module kalvin_tick_fptat "
                             "(default $COUNTER_MODEL or model/kalvin_tick_model.sv)")
    parser.add_argument("--model-params", default=os.environ.get("COUNTER_MODEL_PARAMS"),
                        help="parameter file for the model (default $COUNTER_MODEL_PARAMS, "
                             "or else the model's own default)")
    parser.add_argument("--timeout", type=float, default=900.0,
                        help="wall seconds each simulation may take")
    parser.add_argument("--only", choices=[name for name, _ in BENCH_RUNS] + ["reset"],
                        action="append", help="run only these (while working)")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    for path in (args.rtl, args.model):
        if not os.path.isfile(path):
            print("counter bench: missing %s" % path)
            return 1

    defines = {}
    if args.model_params:
        defines["MODEL_PARAMS"] = '"%s"' % args.model_params

    runs = []   # name, vvp, figure
    for name, parameters in BENCH_RUNS:
        if args.only and name not in args.only:
            continue
        vvp = compile_run(args.out, name, "counter_bench",
                          ["tb/counter_bench.sv", args.rtl, args.model], parameters, defines)
        if vvp is None:
            return 1
        runs.append((name, vvp, "failures"))
    if not args.only or "reset" in args.only:
        vvp = compile_run(args.out, "reset_test", "counter_reset_test",
                          ["tb/counter_reset_test.sv", args.rtl])
        if vvp is None:
            return 1
        runs.append(("reset_test", vvp, "unknown_outputs"))

    started = time.time()
    processes = []
    for name, vvp, figure in runs:
        log = open(os.path.join(args.out, name + ".log"), "w")
        process = subprocess.Popen(["vvp", "-n", vvp], stdout=log, stderr=subprocess.STDOUT)
        processes.append((name, figure, process, log))

    totals = {}
    broken = False
    for name, figure, process, log in processes:
        remaining = max(1.0, args.timeout - (time.time() - started))
        try:
            status = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            status = None
        log.close()
        with open(log.name) as handle:
            text = handle.read()
        value = last_figure(text, figure)
        summary = [line for line in text.splitlines()
                   if line.startswith(("counter_bench:", "counter_reset_test:", "coverage:"))]
        if status is None:
            print("%s: timed out after %.0f s (log %s)" % (name, args.timeout, log.name))
            broken = True
        elif status != 0:
            print("%s: exit %d (log %s)" % (name, status, log.name))
            print("\n".join(text.splitlines()[-20:]))
            broken = True
        elif value is None:
            print("%s: no '%s' summary as its last figure (log %s)" % (name, figure, log.name))
            broken = True
        else:
            failed = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
            for line in failed[:10]:
                print("%s: %s" % (name, line))
            for line in summary:
                print("%s: %s" % (name, line.split(": ", 1)[-1]))
            print("%s: %d %s" % (name, value, figure.replace("_", " ")))
            totals[figure] = totals.get(figure, 0) + value
    print("counter bench: %.1f s wall for %d simulations at once" % (time.time() - started,
                                                                    len(runs)))
    if broken:
        return 1
    for figure in ("failures", "unknown_outputs"):
        if figure in totals:
            print("%s = %d" % (figure, totals[figure]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
