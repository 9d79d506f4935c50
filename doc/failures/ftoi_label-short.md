# ftoi: replica shorted to an Mf unit by overlapping labels

The first ftoi netlist showed MR connected to pg, gate_f and x. MR had been placed at the same coordinates as MF7, and xschem joins every label that sits on one point, so the replica's drain, gate and source were merged with Mf's nets. The replica group was moved clear of the Mf row. No automatic check for labels that share a point was added. The leaves have since been redrawn with wires, and labels remain only on the rails and the long bias, clock and select lines.
