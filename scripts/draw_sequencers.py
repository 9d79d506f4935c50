#!/usr/bin/env python3
"""Draws the three sequencer leaves of the copy rotation as xschem schematics and symbols.

    python3 scripts/draw_sequencers.py          writes xschem/{rotator9,rotator5,toggle}.{sch,sym}

The sequencers are regular logic: the same two-phase flop fifteen times, with feedback and
decoding gates around it. They are described here once, gate by gate, and drawn from that
description, so the schematics and the symbols are generated files: edit this script, not
them.

Every gate is a vertical stack of devices, top (VDD side) to bottom (VSS side). A stack
node shared by two neighbouring devices is a wire; every other terminal carries a label
with its net, so the netlist follows from the nets written below.

The flop is a master-slave pair of static latches, each a clocked inverter into a node that
a second clocked inverter holds while the first is off, so that a latch input is always a
gate (doc/failures/rotator_keeper-fight.md, rotator_pass-gate-kickback.md and
rotator_dynamic-leakage.md give the variants that failed). The master is open while ph1 is
high and the slave while ph2 is high; ph1 and ph2 are the non-overlapping phases of the
leaf's clock generator (clkgen on fREF, clkgen_ptat on fPTAT), so the output moves at the
rising edge of ph2. ngspice computes these latches right with a 1 ns largest step and
wrongly at times with the 10 ns step of the whole-loop decks (rotator_coarse-step.md), so
benches/blocks/sequencers.sp checks the leaves at 0.2 ns against their logic views
(spice/sequencer_logic.spice), which the whole-loop decks run in their place.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "xschem"

N = "nfet_01v8"
P = "pfet_01v8"
DEV_ATTRS = (
    "nf=1 mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

# Sizes. Everything switches once per clock cycle at most and drives a few gate loads, so
# minimum devices are fast enough by two orders; they also keep the clock load and the
# switching power of the sequencers small (DR-15).
WMIN, LMIN = 0.42, 0.15


class Gate:
    """One stack: a list of rows, each row one device or several in parallel."""

    def __init__(self, title, rows):
        self.title = title
        self.rows = rows


def dev(kind, name, d, g, s, w=WMIN, l=LMIN, note=None):
    return {"kind": kind, "name": name, "d": d, "g": g, "s": s, "w": w, "l": l, "note": note}


def inverter(name, a, y, note=None):
    return Gate(f"{name}: {y} = not {a}", [
        [dev(P, f"MP{name}", y, a, "VDD", note=note)],
        [dev(N, f"MN{name}", y, a, "VSS")],
    ])


def nand2(name, a, b, y):
    return Gate(f"{name}: {y} = nand({a}, {b})", [
        [dev(P, f"MP{name}a", y, a, "VDD"), dev(P, f"MP{name}b", y, b, "VDD")],
        [dev(N, f"MN{name}a", y, a, f"{name}_n", w=2 * WMIN, note="W x2: the stack drives as one device")],
        [dev(N, f"MN{name}b", f"{name}_n", b, "VSS", w=2 * WMIN)],
    ])


def aoi21(name, a, b, c, y):
    """y = not(a or (b and c))"""
    return Gate(f"{name}: {y} = not({a} or ({b} and {c}))", [
        [dev(P, f"MP{name}a", f"{name}_p", a, "VDD", w=2 * WMIN, note="W x2: the stack drives as one device")],
        [dev(P, f"MP{name}b", y, b, f"{name}_p", w=2 * WMIN), dev(P, f"MP{name}c", y, c, f"{name}_p", w=2 * WMIN)],
        [dev(N, f"MN{name}a", y, a, "VSS"), dev(N, f"MN{name}b", y, b, f"{name}_n")],
        [None, dev(N, f"MN{name}c", f"{name}_n", c, "VSS")],
    ])


def nor4(name, ins, y):
    a, b, c, e = ins
    return Gate(f"{name}: {y} = not({a} or {b} or {c} or {e})", [
        [dev(P, f"MP{name}a", f"{name}_p1", a, "VDD", w=4 * WMIN, note="W x4: the stack drives as one device")],
        [dev(P, f"MP{name}b", f"{name}_p2", b, f"{name}_p1", w=4 * WMIN)],
        [dev(P, f"MP{name}c", f"{name}_p3", c, f"{name}_p2", w=4 * WMIN)],
        [dev(P, f"MP{name}d", y, e, f"{name}_p3", w=4 * WMIN)],
        [dev(N, f"MN{name}a", y, a, "VSS"), dev(N, f"MN{name}b", y, b, "VSS"),
         dev(N, f"MN{name}c", y, c, "VSS"), dev(N, f"MN{name}d", y, e, "VSS")],
    ])


def nor2(name, a, b, y):
    return Gate(f"{name}: {y} = nor({a}, {b})", [
        [dev(P, f"MP{name}a", f"{name}_p", a, "VDD", w=2 * WMIN, note="W x2: the stack drives as one device")],
        [dev(P, f"MP{name}b", y, b, f"{name}_p", w=2 * WMIN)],
        [dev(N, f"MN{name}a", y, a, "VSS"), dev(N, f"MN{name}b", y, b, "VSS")],
    ])


def keeper(name, a, y, phase, phaseb):
    """Clocked inverter that holds a latch node while its transmission gate is open:
    y = not a while phase is low. It is off while the gate writes, so nothing fights."""
    return Gate(f"{name}: {y} = not {a} while {phase} is low", [
        [dev(P, f"MP{name}a", f"{name}_p", a, "VDD")],
        [dev(P, f"MP{name}k", y, phase, f"{name}_p")],
        [dev(N, f"MN{name}k", y, phaseb, f"{name}_n")],
        [dev(N, f"MN{name}a", f"{name}_n", a, "VSS")],
    ])


def clocked_inverter(name, a, y, on, onb):
    """y = not a while on is high (onb low); y floats otherwise."""
    return Gate(f"{name}: {y} = not {a} while {on} is high", [
        [dev(P, f"MP{name}a", f"{name}_p", a, "VDD")],
        [dev(P, f"MP{name}k", y, onb, f"{name}_p")],
        [dev(N, f"MN{name}k", y, on, f"{name}_n")],
        [dev(N, f"MN{name}a", f"{name}_n", a, "VSS")],
    ])


def flop(name, d, q, qb, start_mode):
    """Two-phase master-slave flop: q takes d at the rising edge of ph2, qb = not q.

    Each latch is a clocked inverter into a node that a second clocked inverter holds while
    the first is off. A latch input is always a gate, never a pass device, so a latch never
    shares charge with the node that feeds it. start_mode is None, 'set' (q = 1 while start
    is high) or 'clear' (q = 0 while start is high), so that the sequencer takes its first
    state within one clock cycle of start."""
    m, mb, sl = f"{name}_m", f"{name}_mb", f"{name}_s"
    if start_mode is None:
        gates = [clocked_inverter(f"{name}i", d, m, "ph1", "ph1b")]
    elif start_mode == "set":
        gates = [Gate(f"{name}i: {m} = not({d} or start) while ph1 is high", [
            [dev(P, f"MP{name}ia", f"{name}i_p1", d, "VDD", w=2 * WMIN,
                 note="W x2: the stack drives as one device")],
            [dev(P, f"MP{name}is", f"{name}i_p2", "start", f"{name}i_p1", w=2 * WMIN)],
            [dev(P, f"MP{name}ik", m, "ph1b", f"{name}i_p2", w=2 * WMIN)],
            [dev(N, f"MN{name}ik", m, "ph1", f"{name}i_n")],
            [dev(N, f"MN{name}ia", f"{name}i_n", d, "VSS"),
             dev(N, f"MN{name}is", f"{name}i_n", "start", "VSS")],
        ])]
    elif start_mode == "clear":
        gates = [Gate(f"{name}i: {m} = nand({d}, startb) while ph1 is high", [
            [dev(P, f"MP{name}ia", f"{name}i_p", d, "VDD"),
             dev(P, f"MP{name}is", f"{name}i_p", "startb", "VDD")],
            [dev(P, f"MP{name}ik", m, "ph1b", f"{name}i_p")],
            [dev(N, f"MN{name}ik", m, "ph1", f"{name}i_n1", w=2 * WMIN,
                 note="W x2: the stack drives as one device")],
            [dev(N, f"MN{name}ia", f"{name}i_n1", d, f"{name}i_n2", w=2 * WMIN)],
            [dev(N, f"MN{name}is", f"{name}i_n2", "startb", "VSS", w=2 * WMIN)],
        ])]
    else:
        raise ValueError(start_mode)
    gates.append(inverter(f"{name}m", m, mb))
    gates.append(keeper(f"{name}ka", mb, m, "ph1", "ph1b"))
    gates.append(clocked_inverter(f"{name}s", mb, sl, "ph2", "ph2b"))
    gates.append(inverter(f"{name}q", sl, q))
    gates.append(keeper(f"{name}kb", q, sl, "ph2", "ph2b"))
    gates.append(inverter(f"{name}o", q, qb, note="output driver: qb line"))
    return gates


def clock_inputs():
    return [
        inverter("ck1", "ph1", "ph1b", note="one inverter for every master gate"),
        inverter("ck2", "ph2", "ph2b", note="one inverter for every slave gate"),
        inverter("st", "start", "startb"),
    ]


def rotator9():
    """Nine units: four on the M1 side, four on the M2 side, one on the IPTAT/4 copy.

    Nine flops in a shift register (q(j) takes q(j-1)); the first takes
    d1 = not(q4 or (q5 and q6)), which leaves one cycle of nine states with four adjacent
    ones and reaches it from any of the 512 states. Start sets flops 1 to 4 and clears the
    rest. Unit j is on the M1 side while q(j) is high, on the copy while q(j) is low and
    q(j+1) high, and on the M2 side otherwise (flop 1 after flop 9). Each unit has one
    switch to each side, low-active: qb(j) to M1, b(j) = nand(qb(j), qb(j+1)) to M2 and
    c(j) = nand(qb(j), q(j+1)) to the copy, so every unit has one destination in every
    state, and at each step one copy switch opens as another closes."""
    rows = [clock_inputs() + [aoi21("fb", "q4", "q5", "q6", "d1")]]
    for j in range(1, 10):
        d = "d1" if j == 1 else f"q{j - 1}"
        mode = "set" if j <= 4 else "clear"
        rows.append(flop(f"f{j}", d, f"q{j}", f"qb{j}", mode))
    decode = []
    for j in range(1, 10):
        n = j % 9 + 1
        decode.append(nand2(f"b{j}", f"qb{j}", f"qb{n}", f"b{j}"))
        decode.append(nand2(f"c{j}", f"qb{j}", f"q{n}", f"c{j}"))
    rows += [decode[:6], decode[6:12], decode[12:]]
    ports = (["VDD", "VSS"], ["ph1", "ph2", "start"],
             [f"q{j}" for j in range(1, 10)] + [f"qb{j}" for j in range(1, 10)]
             + [f"b{j}" for j in range(1, 10)] + [f"c{j}" for j in range(1, 10)])
    return "rotator9", rows, ports


def rotator5():
    """Five ftoi units: one on the IOUT/4 copy, four on the diode.

    A one-hot ring of five flops; the first takes d1 = not(q1 or q2 or q3 or q4), which
    also clears any extra one from a power-up state. Start sets flop 1 and clears the rest.
    Unit j is the copy while q(j) is high: its diode switch takes q(j), its copy switch
    qb(j)."""
    rows = [clock_inputs() + [nor4("fb", ["q1", "q2", "q3", "q4"], "d1")]]
    for j in range(1, 6):
        d = "d1" if j == 1 else f"q{j - 1}"
        mode = "set" if j == 1 else "clear"
        rows.append(flop(f"f{j}", d, f"q{j}", f"qb{j}", mode))
    ports = (["VDD", "VSS"], ["ph1", "ph2", "start"],
             [f"q{j}" for j in range(1, 6)] + [f"qb{j}" for j in range(1, 6)])
    return "rotator5", rows, ports


def toggle():
    """One flop that takes its own inverse, so that q and qb trade places every cycle.
    Start clears it (q low: half a of the comparator on the diode)."""
    rows = [clock_inputs(), flop("f1", "qb", "q", "qb", "clear")]
    ports = (["VDD", "VSS"], ["ph1", "ph2", "start"], ["q", "qb"])
    return "toggle", rows, ports


# ---------------------------------------------------------------- drawing

HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"
PITCH_X, PITCH_Y = 140, 100
GATE_GAP_X, ROW_GAP_Y = 80, 160


# a node inside one stack that joins only two series devices is a wire with no label
STACK_NODE = re.compile(r"_[pn][0-9]?$")


class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def label(self, x, y, net, flip=False):
        self.nlab += 1
        rot = "0 1" if flip else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.nlab} sig_type=std_logic lab={net}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def device(self, x, y, d):
        sym = f"sky130_fd_pr/{d['kind']}.sym"
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={d['name']} L={d['l']} W={d['w']} {DEV_ATTRS} "
            f"model={d['kind']} spiceprefix=X}}")
        self.label(x - 20, y, d["g"])
        self.label(x + 20, y, "VDD" if d["kind"] == P else "VSS", flip=True)
        if d["note"]:
            self.text(x + 60, y - 20, d["note"])

    @staticmethod
    def top_bottom(d):
        # PMOS: source up; NMOS: drain up
        return (d["s"], d["d"]) if d["kind"] == P else (d["d"], d["s"])

    def gate(self, x0, y0, g):
        """Draws one stack; returns its width."""
        ncol = max(len(r) for r in g.rows)
        uses = {}
        for row in g.rows:
            for d in row:
                if d is not None:
                    for net in (d["d"], d["s"]):
                        uses[net] = uses.get(net, 0) + 1
        self.text(x0 - 30, y0 - 90, g.title)
        for i, row in enumerate(g.rows):
            y = y0 + i * PITCH_Y
            for c, d in enumerate(row):
                if d is None:
                    continue
                x = x0 + c * PITCH_X
                self.device(x, y, d)
                top, bot = self.top_bottom(d)
                above = self._at(g, i - 1, c)
                if above is not None and self.top_bottom(above)[1] == top:
                    self.wire(x + 20, y - 70, x + 20, y - 30, top)
                    if uses.get(top, 0) > 2 or not STACK_NODE.search(top):
                        self.label(x + 20, y - 30, top, flip=True)
                else:
                    self.label(x + 20, y - 30, top, flip=True)
                below = self._at(g, i + 1, c)
                if not (below is not None and self.top_bottom(below)[0] == bot):
                    self.label(x + 20, y + 30, bot, flip=True)
        return ncol * PITCH_X

    @staticmethod
    def _at(g, i, c):
        if 0 <= i < len(g.rows) and c < len(g.rows[i]):
            return g.rows[i][c]
        return None


def draw(name, rows, ports, doc):
    sh = Sheet()
    sh.text(-400, -400, name, 0.4)
    sh.text(-400, -340, "generated by scripts/draw_sequencers.py; edit that script, not this file")
    for k, line in enumerate(doc.strip().splitlines()):
        sh.text(-400, -300 + 22 * k, line.strip().replace("{", "(").replace("}", ")"), 0.15)
    inout, ins, outs = ports
    y = 0
    pin = 0
    for net in inout:
        pin += 1
        sh.lines.append(f"C {{iopin.sym}} -400 {y} 0 0 {{name=p{pin} lab={net}}}")
        y += 40
    for net in ins:
        pin += 1
        sh.lines.append(f"C {{ipin.sym}} -400 {y} 0 0 {{name=p{pin} lab={net}}}")
        y += 40
    for net in outs:
        pin += 1
        sh.lines.append(f"C {{opin.sym}} -400 {y} 0 0 {{name=p{pin} lab={net}}}")
        y += 40
    y0 = 0
    for row in rows:
        x = 0
        depth = 0
        for g in row:
            x += sh.gate(x, y0, g) + GATE_GAP_X
            depth = max(depth, len(g.rows))
        y0 += depth * PITCH_Y + ROW_GAP_Y
    text = HEADER + "G {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(sh.lines) + "\n"
    (OUT / f"{name}.sch").write_text(text)
    (OUT / f"{name}.sym").write_text(symbol(name, ports))


def symbol(name, ports):
    inout, ins, outs = ports
    left = inout + ins
    n = max(len(left), len(outs))
    h = 20 * n + 20
    lines = [HEADER.rstrip("\n"), "K {type=subcircuit", 'format="@name @pinlist @symname"',
             'template="name=x1"', "}", "G {}", "V {}", "S {}", "E {}",
             f"T {{generated by scripts/draw_sequencers.py}} -120 {h // 2 + 30} 0 0 0.15 0.15 {{}}",
             f"B 4 -120 {-h // 2} 120 {h // 2} {{}}",
             f"T {{@symname}} -120 {-h // 2 - 30} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} -120 {h // 2 + 5} 0 0 0.2 0.2 {{}}"]
    y = -h // 2 + 20
    for net in left:
        kind = "inout" if net in inout else "in"
        lines += [f"L 7 -140 {y} -120 {y} {{}}",
                  f"B 5 -142.5 {y - 2.5} -137.5 {y + 2.5} {{name={net} dir={kind}}}",
                  f"T {{{net}}} -115 {y - 6} 0 0 0.15 0.15 {{}}"]
        y += 20
    y = -h // 2 + 20
    for net in outs:
        lines += [f"L 7 140 {y} 120 {y} {{}}",
                  f"B 5 137.5 {y - 2.5} 142.5 {y + 2.5} {{name={net} dir=out}}",
                  f"T {{{net}}} 115 {y - 6} 0 1 0.15 0.15 {{}}"]
        y += 20
    return "\n".join(lines) + "\n"


def main():
    for build in (rotator9, rotator5, toggle):
        name, rows, ports = build()
        draw(name, rows, ports, build.__doc__)
    return 0


if __name__ == "__main__":
    sys.exit(main())
