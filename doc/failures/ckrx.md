# Clock receiver (ckrx): design failures

Failures met while designing `circuits/ckrx.sp` and its benches, with cause and fix.

1. **AC coupling settled too slowly.** With a 154 fF coupling capacitor and 20 kΩ feedback
   resistor, the self-biased input took ~1.8 ns per time constant to follow the pad's mean (which
   moves from its operating-point value to mid-swing as the termination capacitor charges), and
   ck_rx's duty was still 57 ps off at 5.3 ns. Fix: 97 fF and 10 kΩ; the duty is within a few ps
   of its final value by ~5 ns.
2. **A bare inverter's delay per fF spreads 2.7× between ss_hot and ff_cold** (MOS drive, MIM
   capacitance ±10 %): with 127 codes the step at ss_hot would have been too close to 20 ps once
   the range at ff_cold reached 625 ps. Fix: each delay stage drives its node through a series
   rhigh resistor (~3.9 kΩ), whose sheet corner is offset by its temperature coefficient; the
   spread of a node's delay per unit fell to ~1.9×.
3. **Steps backwards at every carry of 16 (−10 ps at ff_cold, −13 ps at ss_hot).** The last loaded
   node drove the output inverter, the first was driven from a sharp edge: those nodes gave more
   delay per unit than the others, so 15 units on them outweighed 16 on two middle nodes. Fix:
   an unloaded delay stage before the first and after the last loaded node, each with 8 dummy
   units switched off, so every loaded node has the same neighbours.
4. **Duty error grew with the code at ss_hot (17 ps at code 0, 32 ps at code 127).** The enable
   NAND after the second input inverter added ~14 ps of duty error at ss_hot, and slow RC nodes that
   do not settle fully in half a period amplify an incoming duty error by ~5 % per pair of nodes.
   Fix: the NAND left the clock path; x1 and x2 carry the enable devices and a small PMOS holds
   their output high when disabled. The line's duty change from code 0 to 127 is now < 1 ps.
5. **Output skew and pair error of 10–20 ps.** The pass gate and inverter of the ck_rx_b path were
   faster than the two inverters of the ck_rx path, and weak cross-coupling between them made the
   ck_rx duty worse (it slowed one edge polarity). Fix: no cross-coupling; the pass gate, the
   ck_rx_b driver and the ck_rx driver's PMOS sized from a sweep at all three corners, so that both
   paths have equal delays for both edges (each within 2 ps).
6. **Delay bench read edges that entered the line before the code changed.** At ss_hot the
   longest delay (~3.5 ns) exceeded the time from the code change to the edge read. Fix: the bench
   follows one launched pad edge per window to its own ck_rx edge and checks that both lie in the
   window; a failed check prints no figures.
7. **Steps of up to 18.5 ps at ss_hot at the carries 48, 96, 112.** A loaded node after a loaded
   node adds ~8 ps (8 x 8 units, ss_hot) because its driver sees a slow edge; with the groups in bit
   order (dly6 on n1..n8, dly5 on n9..n12, ...) the number of such neighbours changed at those
   carries. Fix: a model fitted to the sweep (delay per unit, its square, and the neighbour
   product) chose the order of the eight node pairs that keeps those neighbours the same across
   every carry: dly5, dly4, dly3..0, dly5, dly6 x 4. Largest step at ss_hot 15.0 ps (was 18.5).
8. **A code change while the clock runs disturbs the line for about one period** (the switched
   bottom plates' charge kicks the nodes; a pulse can be swallowed). The bench read edges launched
   0.45 ns after the change and saw 15 ps false steps and 20 ps duty errors at codes 64, 96, 112.
   Fix in the benches: windows of 5 periods, the edge read is launched >= 1.4 ns after the change.
   The circuit keeps the behaviour: change dly with ck_en low (noted in the header).
9. **The block run's own line read 12 ps short at ss_hot and 15 ps long at ff_cold** (a 5-section
   equivalent with one or two skin branches: too much third and fifth harmonic). Fix: the block run
   writes out chan1's per-mm ladder (20 sections, without its 0.04 dB dielectric branches); its
   table is within 4 ps of the full sweep at all three corners.
10. **Editing slip**: a text replacement whose end marker (`.ends ckrx`) also matched
   `.ends ckrx_eninv` inserted a block between every character of the file. Recovered by removing
   the inserted block; the end marker now includes the newline.
