#!/usr/bin/env python3
"""Writes the model_*.params cases beside this file (run it after changing a case).

Each case has CS1/CS2 = 2.5, VX = 0.5 V, fREF = 1 MHz and copies of exactly 1/4, so that
fPTAT = 5000 Hz per mV of dV. dV is 0.2 mV per kelvin of the temperature that the node's
conversion (C1 = 1.34e-4 per K about 308.15 K) turns back into the wanted reading, plus
the reading errors that a case plants at 0 and 70 C.
"""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
C1 = 1.34e-4
TRIM_K = 308.15
KELVIN = 273.15
TEMPS = (0, 35, 70)
SUPPLIES = (1.62, 1.8, 1.98)


def gained(reading_c):
    """The trimmed G*count x whose conversion reads reading_c."""
    wanted = reading_c + KELVIN
    # x + C1*x*(x - TRIM_K) = wanted
    a, b, c = C1, 1 - C1 * TRIM_K, -wanted
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def write(name, errors=None, flat=False, lines=None):
    """errors: {supply: (error at 0 C, at 35 C, at 70 C)}; flat: dV of 60 mV everywhere."""
    text = [f"# model case {name}: written by tests/cases/make_model_cases.py",
            "fref_hz 1e6", "cs_ratio 2.5"]
    for index, temp in enumerate(TEMPS):
        for vdd in SUPPLIES:
            planted = (errors or {}).get(vdd, (0, 0, 0))[index]
            dv = 60.0 if flat else 0.2 * gained(temp + planted)
            text.append(f"point {temp} {vdd} {dv:.9f} 500.0 0.25 1.0 0.25")
    if lines:
        text = lines(text)
    with open(os.path.join(HERE, f"model_{name}.params"), "w") as out:
        out.write("\n".join(text) + "\n")


COLUMNS = "v-sweep state_n temp_c vdd_v vs2 vx im1 im2 icopy icmp ifcopy ics2"


def write_table(name, drop_state=None, garble=False):
    """Operating-point tables as scripts/model_blocks.py reads them, one file a supply.
    At 1.8 V: dV 60 mV + 1 mV per state about state 4, the IPTAT/4 copy 1/4 + 1 % per state
    about state 4, ftoi's copy 1/4 + 2 % per state about state 2 of its five, the comparator
    1 + 1 % in odd toggle states and 1 - 1 % in even ones, so that every rotated mean is
    exact only where each sequencer's states are weighed alike. At the supply ends state 0
    alone, with dV 1 % higher at 1.98 V and 1 % lower at 1.62 V."""
    for index, vdd in enumerate(SUPPLIES):
        rows = [COLUMNS]
        states = range(9) if vdd == 1.8 else [0]
        for temp in TEMPS:
            for state in states:
                if state == drop_state and vdd == 1.8:
                    continue
                scale = {1.62: 0.99, 1.8: 1.0, 1.98: 1.01}[vdd]
                vs2 = (0.060 + 0.001 * (state - 4)) * scale
                im2 = 90e-9
                icopy = im2 * 0.25 * (1 + 0.01 * (state - 4))
                icmp = icopy * (1 + 0.01 * (1 if state % 2 else -1))
                ics2 = 80e-9
                ifcopy = ics2 * 0.25 * (1 + 0.02 * (state % 5 - 2))
                values = [state, state, temp, vdd, vs2, 0.5, im2 * 1.001, im2, icopy, icmp, ifcopy, ics2]
                rows.append(" ".join(f"{value:.10e}" for value in values))
        if garble and vdd == 1.8:
            rows[3] = rows[3].replace("e-08", "e-0x", 1)
        with open(os.path.join(HERE, f"model_table_{name}.{index}"), "w") as out:
            out.write("\n".join(rows) + "\n")


def main():
    write_table("known")
    write_table("missing_state", drop_state=5)
    write_table("garbled", garble=True)
    write("flat", flat=True)
    write("exact")
    write("worst_cold", errors={1.62: (1.0, 0, -0.5), 1.8: (1.0, 0, -0.5), 1.98: (1.3, 0, -0.5)})
    write("worst_hot", errors={1.62: (0.5, 0, -1.0), 1.8: (0.5, 0, -1.0), 1.98: (0.5, 0, -1.0)})
    write("garbled", lines=lambda text: [line.replace("0.25 1.0", "0.25 one") if line.startswith("point 35 1.8")
                                         else line for line in text])
    write("short", lines=lambda text: text[:-1])
    write("unknown_constant", lines=lambda text: text + ["vref_v 0.5"])


if __name__ == "__main__":
    main()
