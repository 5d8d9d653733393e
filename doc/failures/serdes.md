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
