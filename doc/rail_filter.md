# Rail filter

Every block of kalvin_tick runs from vdd_core, which rail_filter makes from VDD with one
res_high_po_0p35 resistor (L = 8.5 um, about 10 kohm) and eleven 30 × 30 um MIM units (about
20 pF). The corner sits near 0.8 MHz, so the 4.7 MHz square wave of the injection row reaches
the blocks at about a quarter of its amplitude. This page puts the filter's three costs on
record: its drop, its noise and its area. The filter was added because ptat_gen rectifies
supply ripple; the largest rectifier found there is described in the failure note "ptat_gen:
the start detector rectified supply ripple".

## Drop

The inject bench prints the mean of VDD − vdd_core over its measurement window in the clean
run, with the whole IP as the load (benches of commit 85b7d1a, schematic netlists with the
schematic core):

| Corner | Drop | Run |
|---|---|---|
| tt (1.8 V, 27 C) | 6.04 mV | `signoff sim signoff/kalvin_tick.toml inject --corner tt` |
| ss_cold (1.62 V, 0 C) | 6.27 mV | `signoff sim signoff/kalvin_tick.toml inject --corner ss_cold` |
| ff_hot (1.98 V, 70 C) | 6.89 mV | `signoff sim signoff/kalvin_tick.toml inject --corner ff_hot` |

At ff and 70 C the IP draws more current, but res_low puts the resistor at 8.5 kohm. With
res_high at the same point the resistor is 11.3 kohm (rail_filter_check, ff_hot_rchigh), so the
drop there is about 11.3/8.5 times the ff_hot figure, about 9.2 mV (estimated, not run with the
whole IP). Every drop is well inside the 250 mV that the ss_cold stack leaves over.

## Noise into the loop

`benches/blocks/rail_filter_check.sp` runs .noise on the filter alone at the crossing corners
(`make crossings`). The kit's resistor model gives thermal noise only: the density is flat from
1 to 10 kHz and equals 4kTR within 0.3 %.

| Corner | R | Density at vdd_core, 1 kHz | Total, 10 Hz to 10 MHz |
|---|---|---|---|
| ss, 0 C, 1.98 V, res and cap high | 10.25 kohm | 12.5 nV/√Hz | 12.7 uV rms |
| ss, 0 C, 1.62 V, res and cap low | 7.70 kohm | 10.8 nV/√Hz | 14.0 uV rms |
| ff, 70 C, 1.62 V, res and cap low | 8.50 kohm | 12.7 nV/√Hz | 15.8 uV rms |
| ff, 70 C, 1.98 V, res and cap high | 11.33 kohm | 14.7 nV/√Hz | 14.2 uV rms |

The total is close to kT/C of the 20 pF, as expected for a single RC.

The effect on a reading is an estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. We take the loop's supply sensitivity as the line figure,
0.011 %/V at tt (line bench in the README's results table, not rerun here). The counter
averages over a window of 16384 fREF cycles (16.4 ms), whose noise bandwidth is about 30 Hz, so
the filter puts 14.7 nV/√Hz × √30 Hz ≈ 80 nV rms on vdd_core over one window, or about
1e-9 % of fPTAT. Even the whole 15.8 uV rms, times a sensitivity a hundred times the line figure,
gives 2e-5 %, against 0.022 % for one count. The filter's noise is therefore negligible. The
loop's sensitivity to supply ripple between its crossover (about 10 kHz) and the filter corner
was not measured.

## Area

| Device | Size | Area |
|---|---|---|
| XCF1 to XCF11, cap_mim_m3_1 | 11 × 30 × 30 um | 9,900 um² |
| XRF, res_high_po_0p35 | 0.35 × 8.5 um body | 3 um² plus its two contact heads |

The filter therefore costs about 9,900 um² of MIM, a third of the IP's MIM (about 30,400 um²
with the filter). The MIM lies between metal 3 and metal 4, so devices can be placed beneath it,
but it blocks metal 3 routing there.
