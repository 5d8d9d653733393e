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
   longest delay (~3.3 ns) exceeded the time from the code change to the edge read. Fix: the bench
   now follows one launched pad edge per window to its own ck_rx edge and checks that both lie in
   the window; a failed check prints no figures.
7. **Editing slip**: a text replacement whose end marker (`.ends ckrx`) also matched
   `.ends ckrx_eninv` inserted a block between every character of the file. Recovered by removing
   the inserted block; the end marker now includes the newline.
