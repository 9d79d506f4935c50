# vco: NU units as the ring's NMOS starve

The first ring used NU units (W = 2 um, L = 8 um at vbn) as the NMOS starve devices. With three units per stage between the stage output and the NMOS switch, the ring ran at 90 kHz instead of about 280 kHz at tt with vout at 0.9 V, and every rising edge started with a slow ramp of about 40 mV/us. With the units at the rail and the switch above them (two per stage), the ring reached 4.5 MHz at tt with vout at VSS, above the 3 MHz ceiling, because each falling output dropped to 0.7 V at once. The cause is the unit's channel charge at vbn. At VDS = 0 a unit shows about 50 fF at its drain and 110 fF with source and drain tied, against 2 fF once it is saturated. Between output and switch that charge loads the rising edge, and at the rail the idle drain node sits at VSS with that charge and takes the output down when the switch closes. The NMOS limiter is now three W = 1 um, L = 1 um devices at vbn in each stage (1.5 to 2.1 IU each over the corners, 3 fF at VDS = 0), placed between the output and the switch, and the ceiling with vout at VSS is 0.9 to 1.6 MHz over the corners.
