# Receive front (fe, slicer): design failures met

Each entry: what failed, why, and the fix. All runs are ngspice on the schematic (dev headers).

1. **FE common-mode step turned into 50-130 mV of differential output.** The first input networks
   were series chains of one 2 kohm rppd unit (pad side 1 + 2 + 2 units, replica side 4 + 8 + 8).
   Each path into np/nr then had its own distributed RC delay (the replica side's 16 kohm chains
   most), so the pad and d_tx_b edges reached the node at different times and each near edge left
   a glitch, larger on nr than on np. Fix: one unit per side (4 kohm / 16 kohm), the half-value
   branch as two units in parallel, so every path into a node is the same two-port and the
   weights hold at every frequency; rhigh units (short, nearly lumped). CM-to-diff 1.7 mV pp at tt.
2. **Bench artefact: 2 mV of static CM-to-diff from source impedances.** pad and rep were both
   driven through 50 ohm, but the replica side is 4x the impedance; the network's loading then
   differed by a factor 2 between the sides. Fix: rep through 100 ohm (4 x the pad's 25 ohm), as
   the replica's own impedance scales.
3. **Slicer hysteresis of +-17 mV.** The StrongARM's xp/xn drove the NAND SR latch directly; the
   NANDs' gate capacitance depends on the latch state, so the previous decision loaded one side
   more. Fix: one small inverter on each of xp and xn (both in the same state at every decision
   start), then a second inverter into the SR latch. Hysteresis gone with one slicer.
4. **-11 mV systematic offset from the slicers' common-mode kickback.** The slicer's clock edge
   kicked the FE outputs' CM by 120 mV; through the pair's Cgd the kick reached np and nr, whose
   capacitances differ 4:1 by design (equal time constants), so it became +24 mV differential
   inside the integration window. Fix: cascode the FE pair (gate at vdd): the output no longer
   couples to np/nr. Also raised the FE bandwidth (no Miller).
5. **Trim range depended on history (code-0 threshold -72 mV single-shot against -50 mV in steady
   clocking, E and O differing by 15 mV).** The trim nodes had 37 fF to vss each; the aux pair's
   common-mode kick recovered through RB (13.6 kohm) too slowly, so each decision saw a different
   trim common mode and aux-pair gm. Fix: the cap goes across tp-tn only (differential hold, tau
   about 130 ps), the CM recovers through RB and parasitics within a cycle; the bench's trials
   make two warm-up decisions (E, O) before the two judged ones so that they see the steady state.
6. **Bench bookkeeping (ngspice):** a `meas` named like a node (vsp) shadowed v(vsp) in later
   `wrdata`; a parameter named like a source (vx) broke the PWL; vectors made by `let` live in the
   plot that was current, so results are copied into a plot of the bench's own after each
   analysis and each analysis plot is destroyed (names tran1/op1 are then reused); `repeat` takes
   no vector count (a `while` counter instead); the last `meas ... at=` at the end time failed, so
   the transient runs a little past the last read.
7. **Mismatch: the near state moved the offset by 60-80 mV (threshold codes 12 against 30).** The
   rhigh units of the input networks (0.56 um2) differ by 8-10 % between instances in the kit's
   mismatch model, so the d_tx_b weights of np and nr differed and the near end's 0.3 V CM step
   became differential; the midpoint trim of DR-6 cannot cover it. Fix: rppd units of about
   34 um2 (1 % apart at 7.5 um2 was measured). Two tt mismatch seeds then gave threshold codes
   2-4 apart and 3.4 / 5.6 mV after trim.
8. **Open: CM-to-diff rose to 7.5 mV pp at tt (14 mV at ss_hot) with the larger rppd units.** Their
   distributed capacitance is larger on the 16 kohm side, so the replica node's response is more
   delay-like than the pad node's; more cap_cmim on np matches the phase at 1 GHz but not the
   shape (7x7 um still 3.6 mV, and the bandwidth falls to 1.15 GHz). Not fixed.
