# ptat_core: n-diffusion too far from a substrate tap

The first drawn transistor array had substrate taps only in the ring around it. Magic's full rules then gave 85 LU.2 errors (n-diffusion 15 um or more from a p-tap), all in the inner units, whose 17.45 um by 20 um diffusion lies up to two units from the ring. KLayout's deck has no such rule and passed. A tap strip now runs down every gap between the unit columns and joins the ring at both ends, so each unit has a tap on either side and no diffusion is more than about 9.5 um from one. The column gap grew from 1.0 um to 1.6 um to hold the strip.
