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

CHARACTERISTICS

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
model. A part that is not trimmed can use the nominal gain G0 = 0.0632394 K per count (the
model's nominal part at tt).

WORKED_EXAMPLE

LOCK_NOTE

## Curves

CURVES
