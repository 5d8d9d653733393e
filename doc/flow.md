# Logic through the stock flow

The logic (`rtl/`, top `lane_logic`) is taken from SystemVerilog to a routed block by the kit's
stock OpenROAD-flow-scripts on its ihp-sg13g2 platform. `flow/run` calls the stock Makefile from
`build/flow`, with WORK_HOME there, so every output stays under `build/flow` and nothing is
written into the flow's own tree. `flow/config.mk` holds the settings, `flow/lane_logic.sdc` the
constraints, and three short Tcl hooks sit beside them. The bench `flow` in `signoff/lane.toml`
runs the script and prints the figures that `flow/figures.py` reads from the flow's final reports.

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog with a package; Yosys reads it with its built-in read_slang |
| ABC_CLOCK_PERIOD_IN_PS | 5000 | synthesis maps for the 200 MHz clocks, the fastest in the block |
| CORNERS | slow fast | repair and the final timing see the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | margin for the change from placement and global-route parasitics to the extracted ones |
| SKIP_CTS_REPAIR_TIMING | 1 | timing repair runs in POST_CTS_TCL (`flow/post_cts.tcl`) after the SDC is read again with the tree built, so that the clocks are propagated |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the tree's leaves |
| CTS_BUF_DISTANCE | 100 um | the root's run across the block needs buffers along it |
| MAKE_TRACKS | `flow/tracks.tcl` | 0.48 um across and 0.42 um up on Metal1 to Metal5, the cells' own grid, which the platform's tracks miss |
| FASTROUTE_TCL | `flow/fastroute.tcl` | a layer adjustment of 0.5 on Metal2, where every cell pin is reached, and 0.3 on Metal3 to Metal5; it takes a quarter off the flow's CPU time (doc/failures.md, Flow 4) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells among the fill |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | a small block with room for repair buffers and the router |
| CELL_PAD_IN_SITES (global and detailed placement) | 1 | a site on either side of every cell eases pin access |
| POST_FINAL_REPORT_TCL | `flow/final_corners.tcl` | the stock report gives the worst slack over both corners only, so each corner's is written beside it |
| NUM_CORES | 2 | the machine's share |

## Clocks and crossings

ser8 makes the word clock ckw (100 MHz) by dividing its 200 MHz clock ck200_tx by two, with every
ckw rise on a ck200_tx rise, so the SDC states both as clocks from time 0 of one family. The
offset between their buffers in ser8 is budgeted as 0.2 ns of clock uncertainty between them, on
top of 0.1 ns (setup) and 0.05 ns (hold) on every clock. Flops that pass data between the two
load on the mid-period ck200_tx edges alone (`rtl/word_phase.sv`). ckw reads four such flops on
the ck200_tx side (the raw word with its valid bit, and the buffer's running and flag copies),
so their hold check against the ckw edge that falls on a ck200_tx edge is false, and a
multicycle of one ck200_tx period moves it back. Setup keeps its half word period.

ck200_rx comes from des28 on the partner's clock, at the same frequency and an unknown phase.
Only the elastic buffer crosses between ck200_rx and ck200_tx, and the SDC bounds every crossing
path with `set_max_delay -ignore_clock_latency` and removes its hold check:

| crossing | bound | reason |
|---|---|---|
| Gray write pointer and clock-activity toggle into their two-flop synchronisers | 2.5 ns | every pointer bit lands in the same read, so the pointer is seen the two or three reads late that the buffer's thresholds assume |
| an entry's data into byte_out | 5 ns | an entry is read at least two reads after the pointer that covers it is seen |
| the buffer's resets into the write side (its reset synchroniser and the toggle) | 5 ns | removal has no fixed phase, and the release is synchronised on ck200_rx |

No path between ck200_rx and ckw exists. The reset input is asynchronous and reaches only the two
reset synchronisers, so it has a 5 ns bound and no hold check. lane_seed is a strap and is a
false path.

## Port budgets

| ports | clock | input or output delay (max / min) | reason |
|---|---|---|---|
| reg_addr, reg_wdata, reg_we, tx_data, tx_valid, rx_ready | ckw | 2.0 / 0.1 ns | the host's flops and wires beside the lane |
| reg_rdata, tx_ready, rx_data, rx_valid | ckw | 2.0 / 0 ns | the same, which leaves 6 ns for the combinational read of reg_rdata |
| txd | ck200_tx | 3.2 / 0 ns | ser8 takes a byte that settles within 2.03 ns of ck200_tx rising (ser8_setup at ss_hot), and holds the old byte far past the rise |
| rxd | ck200_rx | 3.70 / 2.36 ns | des28 changes rxd from 2.43 ns after ck200_rx rises to 1.37 ns before the next rise (des28_hold, des28_setup), less 0.07 ns for the wires |
| mode, drv_z, rep_en, trim, shp, os_e, os_o, fe_en, ck_en, dly | ckw | 5.0 / 0 ns | levels that the blocks settle on over many words; half a word period only bounds the wires |

Inputs are driven by sg13g2_buf_4, and outputs carry 10 fF. ser_en is tied high and has no path.

## Results

The figures below come from the stock flow's own final reports on its extracted layout (OpenRCX
with the platform's rules), read by `flow/figures.py`, from a plain `flow/run` with `python3
flow/figures.py` on the sources of 8fee97a with the present `flow/fastroute.tcl`. The flow
extracts one set of parasitics with its rules and times both libraries on it, with no maximum
and minimum RC.

| figure | value | row |
|---|---|---|
| worst setup slack, slow and fast corners, 5 % derate | 0.578 ns | flow_setup_slack, at least 0: met |
| worst hold slack, slow and fast corners, 5 % derate | 0.051 ns | flow_hold_slack, at least 0: met |
| detailed-route and antenna violations | 0 | flow_route_violations, at most 0: met |
| cells, fill left out | 11268, 1076 of them flip-flops | |
| cell area | 176503 um^2 | |
| utilisation of the core | 42 % | |
| core and die | 418854 um^2 in a 683.6 um square die (0.467 mm^2) | |

The run took 1254 CPU-s (user 1197 s, system 57 s) and 11.5 min of wall time on two threads, of
which detailed routing took 927 CPU-s. The same flow with a layer adjustment of 0.3 on every
layer, run beside it, took 1670 CPU-s, 1342 of them in detailed routing, and gave 0.599 ns and
0.053 ns, as in the sign-off run of `.ci/run` on 8fee97a. An earlier run on 9e7f05c, before the
wake sequence, gave 0.614 and 0.044 ns with 11851 cells.

The worst setup path of the run on 9e7f05c ran from the buffer's flag copy on the ck200_tx side
through the register read mux to reg_rdata, in half a word period less the host's 2 ns. The next
groups were txd into ser8 (0.67 ns) and rxd into the buffer's entries (0.78 ns), all at the slow
corner.

The sign-off command does not time the logic. The configuration is of kind models, whose checks
(`signoff help checks`) hold no timing group, so the flow's rows are the logic's only timing
judgement.
