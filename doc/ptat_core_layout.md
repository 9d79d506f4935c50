# ptat_core layout

ptat_core holds the PTAT pair and the two sampling capacitors. `layout/ptat_core.tcl` draws it in
Magic: the kit's generators draw one transistor unit and one capacitor unit, and the script
places them, wires them on metal1 to metal4 and labels the ports on metal. `make layout` writes
`build/gds/ptat_core.gds`, and `make picture` redraws `doc/ptat_core_layout.png` from it.

![ptat_core layout](ptat_core_layout.png)

## Floorplan

The transistor array is on the left. Every unit is nfet_01v8 with W = 80 um as four fingers of
20 um and L = 4 um, so a unit is 17.45 um by 20.88 um and nearly square. All 25 units have the
same orientation, so current runs the same way in every finger position of every unit. M1 sits
at the centre of the eight M2 units, and both have their centroid there.

    D  D  D  D  D
    D  M2 M2 M2 D
    D  M2 M1 M2 D        D: dummy, all terminals on VSS
    D  M2 M2 M2 D
    D  D  D  D  D

Four metal2 tracks run over the diffusion of each inner row (d1, d2, s2 and VSS) and a fifth over
the upper gate contacts (gate), so every M2 unit sees the same wiring. Vertical metal3 spines on
the left join the rows for gate, d1, d2 and s2. The VSS tracks tie the substrate ring at both
sides and end on a metal3 bar between the two arrays, which also feeds the capacitor array's
bottom plates. A p-tap strip runs down each gap between unit columns (see
`doc/failures/ptat_core_tap-distance.md`).

The capacitor array is on the right. Every unit is a 7 um by 7 um sky130_fd_pr__cap_mim_m3_1 at a
10 um pitch. CS1 (A, 14 units) and CS2 (B, 6 units) share the centroid of the 5 by 4 inner
array, and a ring of 22 dummies, each with its top plate tied to its bottom plate, surrounds it.

    D D D D D D D
    D A A B A A D
    D A B A B A D
    D A B A B A D
    D A A B A A D
    D D D D D D D

The bottom plates are joined on metal3 along each row and down the dummy columns. Each top plate
reaches a metal4 track in the gap above or below its row, and each gap carries one net, so the
wiring adds about in proportion to the unit count and the two nets never run side by side (see
`doc/failures/ptat_core_cap-wiring.md`). CS1 has its spine on the left edge, CS2 on the right.

## Sizes

| Part | Size |
|---|---|
| Whole cell | 183.9 um by 114.7 um, 21,088 um² |
| Transistor array with its substrate ring | 97.1 um by 113.9 um |
| Capacitor array | 68.9 um by 57.4 um |
| Transistor unit | 17.45 um by 20.88 um, 19.05 um by 22.38 um pitch |
| Capacitor unit | 7 um by 7 um MIM, 10 um pitch |

The schematic was changed to match: every transistor unit has nf = 4 (it had nf = 1), and the
capacitor array has 22 dummies (it had 5).

## Checks

`signoff run signoff/ptat_core.toml -j 1` on commit 4a7d47d passed (SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 67 devices and 7 ports match |
| Extraction, capacitance only | 495 fF of wiring in all |
| Fault: one CS1 unit unwired | caught by LVS (one top plate on a net of its own) |
| cs_ratio, at most 1 % | 0.617 % tt, 0.544 % ss_cold, 0.704 % ff_hot |

The caps bench (`benches/ptat_core_caps.sp`) drives cs1 and cs2 in turn at 100 kHz with every
other port at ground and reads the node capacitance. At tt it gives 1.536 pF on cs1 and
0.662 pF on cs2, a ratio of 2.319 against the drawn 2.333, because the extraction adds 99 fF
to cs1, 44 fF to cs2 and 4.8 fF between them. The row's limit comes from fPTAT, which is
proportional to the ratio: at tt the schematic loop sat 5 % inside either end of the 266 to
294 kHz row, and the core's wiring is given 1 % of that. Density and antenna rules were not run.

With the extracted core in every loop bench (tree of commit b0c0bbb), signoff sim of
`signoff/kalvin_tick.toml` at tt gave:

| Bench | Figure | Limit |
|---|---|---|
| line | line sensitivity 0.113 %/V (278.37 kHz at 1.62 V, 278.25 kHz at 1.98 V) | at most 1.5 %/V |
| loop | fPTAT 278.39 kHz | 266 to 294 kHz |
| loop | power 1.196 uW | at most 2.5 uW (stretch 1.2 uW) |

The commands were `signoff sim signoff/kalvin_tick.toml line --corner tt` and
`signoff sim signoff/kalvin_tick.toml loop --corner tt`. On the schematic core the loop had given
280.1 kHz and 1.15 uW. The other blocks are still simulated from their schematics, and the
wire between ptat_gen and the core is not drawn. Its 5 fF estimates on gate, d1, d2, s2 and
cs1 were taken out of the top level, because the extraction now carries the core's own wiring
on those nets, and cs2 keeps its 20 fF to ftoi.
