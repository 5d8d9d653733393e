# Design failures met: ser8 and des28

Each entry: what failed, its cause, the fix, and the run that showed it.

## ser8: last 2:1 stage sampled too late (d_tx_b jitter 79 ps pp, d_tx 26 ps pp, tt)
- Seen in the first tt run of the ser8 bench: the bytes decoded correctly, but d_tx_b had
  79 ps pp of data jitter and 41 ps of skew to d_tx.
- Cause: every 2:1 stage sampled on the falling edge of its own clock, assuming that its inputs
  change just after the rising edge. For the last stage the inputs come through the /2 flop, its
  clock buffer and the 4:2 mux: about 430 ps after ck_tx rises at tt, against a 625 ps half period.
  The latch for the first bit was still settling when the mux selected it, so the output edge was
  set by the data, not by the clock (and the complement path, one inverter later, worst).
  At ss_hot the stage would have failed outright.
- Fix: the last stage samples both inputs on ck_tx rising (a rising-edge flop for the first bit;
  a rising-edge flop plus a latch open while ck_tx is low for the second), so its inputs have
  the whole 1.25 ns period and the mux inputs are settled ~600 ps before the edge that selects
  them. The divider flops were also widened (x2, x1.5) with stronger clock buffers.

## Bench: the simulation ran twice
- Seen: the tt run did not end after writing its waveforms.
- Cause: in batch mode a deck with `.tran` and a `.control` block holding `run` runs the analysis
  again after the control block.
- Fix: `quit` at the end of the control block.

## ser8: mux input changing while its mux switches (d_tx ~25 ps pp data jitter, tt)
- Seen in the second tt run: bytes right, but d_tx had ~25 ps pp of jitter, of which ~10 ps was
  spread within one kind of edge (say rising after ck_tx rising) and so came from the data.
  The mux node itself (before the output inverters) already showed the spread.
- Cause: the last stage's first-bit flop released its new bit ~60-100 ps after ck_tx rose, i.e.
  while the mux was still handing over from that input to the other; the input of the clocked
  inverter that was turning off coupled into the shared mux node, by an amount that depended on
  whether the bit changed. (k8b also lagged k8 by ~6-8 ps, giving ±4 ps between edge kinds.)
- Fix: the last stage's flops run on a copy of ck_tx delayed by four inverters (~100 ps), so
  their outputs change only after the mux has switched; the complement path of the phase
  splitter was made faster to meet the true path; the muxes are fed inverted data and followed
  by two inverters, with the last one's P/N set so rise = fall.
- Slip met on the way: the delay chain was first fed from k8b (four inversions kept the wrong
  phase), so each bit flop changed while its input was selected: glitches ~600 ps after the clock
  edges. Fed from k8.

## ser8: clocked-inverter mux remembered the bit before last (~8 ps data jitter, tt)
- Seen after the fix above: d_tx still had ~17 ps pp; sorting the edges by pattern showed the
  edge into bit k moved by ~8 ps with bit k-2 (the previous bit through the same mux input).
- Cause: the stack node between the enable and data devices of a clocked inverter floats while
  it is off and keeps a charge that depends on the earlier data; when the inverter turns on
  that charge is shared with the mux node.
- Fix: static inverters driving transmission gates (no floating node). d_tx jitter fell to
  ~8 ps pp at tt, almost all of it the rise/fall difference, then set by the output stages'
  P/N ratios.

## des28: q_o sampled early in its window (fails when q_o is valid only from 650 ps)
- Seen in a stress run at ff_cold with each decision correct only 650-1200 ps after its clock
  edge (a check of the slicer row "q valid >= 500 ps before DES samples"): the q_o bits failed,
  the q_e bits passed. The normal stress window (200-1200 ps) passed at all corners.
- Cause: the q_o retimer sampled on ck_rx rising through one buffer, ~640 ps after the falling
  edge that decided q_o, while q_e is sampled ~790 ps after its edge (through the /2 flop).
- Fix: the retimer's clock goes through two more small inverters (~50 ps): q_o is sampled
  ~700 ps after its edge, mid-way in its valid window. The ff_cold 650-1200 ps run then passed.

## ser8: d_tx / d_tx_b skew at ss_hot at the 10 ps limit (open)
- Final runs: skew 3.3 ps at tt, 2.8 ps at ff_cold, 9.9 ps at ss_hot (limit 10 ps). At ss_hot
  d_tx_b leads d_tx by ~7 ps on the d_tx_b rising edges: the 3.2 kOhm dividers to ~0.75 V
  help that edge most when the devices are slow.
- Tried: a weaker complement first inverter (xoc1 1.6u/3u -> 1.4u/2.6u) moved d_tx_b only
  ~1.5 ps later (11.4 -> 9.9 ps); a smaller last PMOS (7.2u -> 6.6u) made it worse (11.1 ps),
  as it unloads the node before it and so advances both edges. Kept xoc1 1.4u/2.6u, xoc2 3.3u/7.2u.
- Next step if margin is wanted: delay only the rising edge of d_tx_b (a weaker PMOS in xoc2 with
  xoc1 sized up to keep its node's load), checked at all three corners.
