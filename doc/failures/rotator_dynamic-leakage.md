# rotator: dynamic latches that leaked away within one phase

To cut the device count (each MOSFET of the kit carries three body nodes, so every device costs simulation time) the flops were tried as dynamic latches: a clocked inverter into a node that only its charge holds, 12 devices a flop instead of 20. In a hand run at ff, 70 C and 1.98 V on fREF phases, a low master node rose by 0.5 V and a low slave node by 0.33 V within one 0.5 us phase, rotator9 skipped states and rotator5 lost its one; rotator5's phases on fPTAT are three times longer. Dynamic storage is out at ff_hot; the flops keep their clocked keepers.
