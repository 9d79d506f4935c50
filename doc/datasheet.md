# kalvin-tick datasheet

kalvin-tick is a temperature sensor for SKY130 sensor nodes. It turns temperature into a
clock, fPTAT, of about 280 kHz at 27 C that rises by about 0.33 %/C, and its counter reads
that clock against the node's 1 MHz reference. The analog part runs from the node's logic
rail (1.62 to 1.98 V) and draws under 2.5 uW. After one gain trim at 35 C the node reads
temperature from 0 to 70 C within ±2.5 C.

The analog part is a frequency-locked loop. A switched-capacitor beta multiplier makes
IPTAT = fREF·CS1·ΔV, with ΔV = η·UT·ln 8 across the source of an 8:1 weak-inversion pair, a
frequency-to-current converter draws IOUT = fPTAT·CS2·VREF, and the loop moves a ring VCO
until the two are equal:

    fPTAT = (CS1/CS2) · (fREF/VREF) · η · (kT/q) · ln 8

so the slope rests on the capacitor ratio CS1:CS2 = 14:6, on fREF and on VREF. Every current
copy between the two sides rotates over its units, so the copies' mismatch averages out.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, the node's logic rail; the blocks run behind an on-chip RC filter |
| VSS | supply | ground |
| FREF | input | 1 MHz, full swing; the switched capacitors and the CS1 rotation run on it |
| VREF | input | 0.5 V, high impedance (the benches drive it through 10 kΩ) |
| FPTAT | output | fPTAT, full swing, for one counter input and 20 fF of wiring |

The counter, `rtl/tick_counter.sv`, is synthesisable SystemVerilog in the node's digital
domain:

| Port | Direction | Description |
|---|---|---|
| clk_ref | input | fREF, the node's 1 MHz clock |
| rst_n | input | asynchronous reset, active low, released synchronously |
| fptat | input | FPTAT |
| tm | input | test mode: a window of 4N cycles |
| count[15:0] | output | fPTAT edges in the last window, saturating at 65535 |
| valid | output | one clk_ref cycle at the end of each window |
| lock | output | two successive valid counts in the same mode agree within one |

N is 2^WINDOW_LOG2 = 16384 by default, so a count is about 4,600 at 27 C.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| fREF | 1 MHz, full swing |
| VREF | 0.5 V |
| Process corners covered | tt at 1.8 V, 27 C; ss with high R and C at 1.62 V, 0 C; ff with low R and C at 1.98 V, 70 C |

## Characteristics

Figures name their source: the model (operating points of the blocks with the kit's mismatch,
`doc/model.md`), or the whole loop in transistors with ptat_core extracted from its layout and
the sequencers' logic views. They come from CI of commit d4f3c42, except where a row says
otherwise.

| Parameter | Conditions | Figure | Limit | Source, run |
|---|---|---|---|---|
| fPTAT | tt, 1.8 V, 27 C, mean of 40 periods | 278.31 kHz | 266 to 294 kHz | whole loop |
| Sensitivity | nominal part, tt, 0 to 70 C | 0.924 kHz/C (0.33 %/C at 27 C), 15.1 counts/C at N = 16,384 | | model (265.08 kHz at 0 C, 329.78 kHz at 70 C) |
| Trimmed error, 3σ of 20 parts | 0 to 70 C, 1.62 to 1.98 V, trim at 35 C and 1.8 V | model: 0.51 C tt, 0.47 C ss_cold, 0.67 C ff_hot; whole loop at tt and 1.8 V, 0 and 70 C only: 1.08 C | ±2.5 C (stretch ±1.5 C) | model, which misses its agreement row, so its figures are not the circuit's; whole loop from `make mismatch` on commit 079ff99 with this trim and conversion (doc/mismatch.md) |
| Residual bow of the conversion | nominal parts, 1.8 V | model: 0.20 to 0.27 C at 0 C, 0.06 to 0.24 C at 70 C; whole loop at tt, mean of 20 mismatch samples: +0.02 C at 0 C, +0.60 C at 70 C | | model (rows bow_0c to bow_70c), not the circuit's, as in the row above; whole loop from `make mismatch` on commit 079ff99 (doc/mismatch.md) |
| Untrimmed error, 3σ of 20 parts | the model's parts, read with G0 = 0.0632394 K per count, the trim gain of the model's nominal part at tt | −0.8 to +3.8 C tt, −1.6 to +5.1 C ss_cold, −1.7 to +5.2 C ff_hot | reported only | model; relative to the model's own nominal part, which the whole loop runs about 4 % below (Trim and conversion), so not the circuit's untrimmed error |
| Model against the loop, fPTAT(70 C)/fPTAT(0 C) | each corner's process and supply | −0.275 % tt, −0.311 % ss_cold, −1.335 % ff_hot | 0.3 % | model and whole loop; missed at ss_cold and ff_hot, and at ff_hot the whole loop with the sequencers' logic views sits on fREF/4 at 0 C (doc/model.md) |
| Line sensitivity | tt, 27 C, 1.62 to 1.98 V | 0.272 %/V (own noise 0.11 %/V, 1σ) | 1.5 %/V | whole loop |
| Supply injection, two phases | 100 mV p-p, 4.7 MHz square wave on VDD through 50 Ω | 0.102 / 0.078 % tt, 0.121 / 0.118 % ss_cold, 0.168 / 0.164 % ff_hot | 0.15 % | whole loop; missed at ff_hot (signoff/pending) |
| Power | tt, 1.8 V, 27 C | 1.899 uW | 2.5 uW (stretch 1.2 uW, missed) | whole loop with the views' energy at tt |
| Settling to 0.3 % | 10 us / 100 us supply ramp, fPTAT in means of 8 periods against the mean of the run's last 20 (single periods carry the rotation's ripple) | 109.5 / 100.4 us tt, 124.5 / 110.2 us ss_cold, 98.1 / 88.9 us ff_hot | 300 us | whole loop |
| PTAT generator start-up to 1 % | 10 us / 100 us ramp | 55 / 31 us tt, 61 / 47 us ss_cold, 39 / 18 us ff_hot | 100 us | ptat_gen bench |
| OTA loop phase margin | | 67.2 deg tt, 69.7 ss_cold, 63.8 ff_hot | 55 deg | OTA loop bench |
| Counter against the VCO's edges, lock | whole loop with the counter, N = 64, every corner | 0 counts, 0 windows, locked | 0, 0, locked | co-simulation |
| Counter bench and reset test | Icarus, model's fPTAT | 0 failures, 0 unknown outputs | 0, 0 | logic |
| Counter timing after the stock flow, 5 % derate | sky130hd, slow and fast | setup 323.95 / 330.67 ns, hold 0.172 / 0.132 ns, 0 route violations | ≥ 0 ns, 0 | flow |
| Lock time | after settling | three windows at most, 49 ms at N = 16,384 | | from the lock rule |

## Trim and conversion

The node trims each part once, at 35 C, with a gain factor, and converts every later reading
with one formula whose constant is the same for every part and corner.

1. Hold the part at 35.0 C with VDD at 1.8 V, and let the loop settle (under 0.3 ms).
2. Raise tm. The counter restarts its window and uses 4N = 65,536 cycles.
3. Wait for lock, then read count_tm.
4. Store G = 4 × 308.15 K / count_tm.
5. Lower tm. In normal mode, with count the count of a valid window,

       x = G · count,   T = x · (1 + C1 · (x − 308.15 K)) − 273.15,   C1 = 1.34e-4 /K

C1 takes out the bow of the core's η, which falls by 0.9 % from 0 to 70 C in the kit's
model. A part must be trimmed before it is read. The gain G0 of the untrimmed-error row is the
model's, and the circuit runs about 4 % below the model, so G0 reads the circuit's nominal part
at 35 C as 22.1 C (285.42 kHz in `make lockin` on commit 4999512, doc/lockin.md).

A worked example with the model's nominal part at tt (`tests/cases/model_typical.params`,
which reads 297.41 kHz at 35 C and 1.8 V; the transistor loop runs about 4 % slower, which
the trim absorbs):

| Step | Value |
|---|---|
| count_tm at 35 C, 4N = 65,536 cycles | ⌊65,536 × 297.41 kHz / 1 MHz⌋ = 19,491 |
| G | 4 × 308.15 K / 19,491 = 0.0632394 K per count |
| count at 35 C, N = 16,384 | ⌊16,384 × 0.29741⌋ = 4,872 |
| x, T | 0.0632394 × 4,872 = 308.103 K, so T = 34.95 C |
| count at 25 C (288.17 kHz) | 4,721, so x = 298.553 K and T = 25.02 C |

The readings differ from the true temperature by the count's quantisation, up to one count
(0.065 C).

Lock is asserted after two complete windows that agree within one count, so a reading is
available within three windows after the loop has settled (49 ms at N = 16,384, and 197 ms in
test mode). The loop can be pulled onto a ratio of fREF near some temperatures, 1/4 of fREF
(250 kHz) near 0 C and 2/7 (285.7 kHz) close to the trim point, as the project's lock-in
records of the whole loop with the sequencers' logic views show (doc/lockin.md); the size and
place of that pull are not yet characterised over the corners, and the node should trim and
read only after lock.

## Curves

The plots are made by `scripts/datasheet_plots.py` (`make plots`) from the spec/values.csv of
CI of commit d4f3c42.

![fPTAT against temperature](fptat_temperature.png)

![Trimmed error of the model's mismatch samples](trimmed_error.png)

![Settling after a 10 us supply ramp](settling.png)

The drawn core (ptat_core) is shown in `doc/ptat_core_layout.md`.

![ptat_core layout](ptat_core_layout.png)
