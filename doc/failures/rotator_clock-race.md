# rotator: flops stepped twice or not at all on one clock edge

The first sequencer flop was a static transmission-gate master-slave flop on ck and its inverse ckb, one inverter apart. In a hand run at tt the toggle missed edges and rotator9 left its cycle, because in the skew between ckb and ck both latches were transparent and the new data ran through. A second version of clocked inverters on ck and ckb still failed: with the ckb edge slowed by 36 gate loads, the master's input stage pulled X down while the slave's clocked PMOS was still on, so the slave took the new value at the falling edge. Each flop now runs on two non-overlapping phases made in the leaf (a while the clock is low, b while it is high, each a NOR of the clock and the delayed other phase), so that master and slave are never open together, and the q inverter has L = 1 um as a margin for hold. With a 1 ns step at tt, rotator9, rotator5 and the toggle each step once for every rising edge over 20 edges, and every state has exactly one select low for each unit.
