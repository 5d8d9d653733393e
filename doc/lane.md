# Lane bench

The lane bench (`kusk/lane.py`, bench `lane`) simulates the whole lane at one corner in
ngspice: serialiser, driver, replica, pad and ESD, front-end, both slicers, deserialiser and
clock receiver as schematic transistors, with the project channel, the partner's driver as the
far end, and two neighbouring duplex lanes as bench sources. The codes it runs with come from
the same path as in the product. Block runs at the corner feed the model, the RTL calibrates on
that model, and the lane takes the logic's codes. The lane then sends PRBS7 both ways at once.

## How a corner runs

1. **Block runs and model.** `model.bench.run_model` runs the model's block decks at the corner
   and analyses the margins over 64 relative phases of own edges to sampling instants. The
   model chooses `drv_z` and `dly`, and gives the pad metal, the clock's flight and the delay
   table. The model bench at the same corner runs the same block decks again, because benches
   share no results.
2. **Calibration by the logic.** The model's `calibrate` hook is the RTL's calibration turn in
   Verilator around the decision-level model (`rtl/tb/calibrate.py`). The RTL is built once a
   corner, and the turn runs at 16 phases a UI, split over two simulations of 8 turns each, with
   a reset before every turn. The bench writes the model's drv_z into DRV_Z before each turn,
   because the turn sets the node level shp[2] from the trim and DRV_Z. Each of the other 48
   phases takes the codes of the nearest calibrated phase (a tie goes to the smaller phase). The
   lane prints `calibration_phases = 16`.
   `calibrate.py --simulator icarus` runs the same turn in Icarus.
3. **Lane codes.** The model's worst phase for the calibrated echo (`model_worst_phase_ui`) is
   calibrated once more on its own, unless it is one of the 16. That turn gives `trim`, `shp`,
   `os_e` and `os_o`, on the same build. `drv_z` and `dly` come from the model. The bench fails
   if that turn does not finish.
4. **Timing run.** A 13.5 ns run of `ser8` alone, sending 0x55, beside the forwarded clock's
   path (line, pad with ESD and metal, `ckrx` at the model's `dly`, the slicers' and the
   deserialiser's clock inputs as estimated capacitors). It gives ck200_tx's first rising edge
   after reset (the txd sources change on it), where d_tx's crossings sit in the UI, and the time
   from the far clock source's start to slicer E's instants.
5. **Lane and replica-off runs.** Both start alike and run side by side. The replica-off run
   (rep_en = 0) stops at the end of the echo window, while the far end is still parked.

## Setting the relative phase

The far clock's start is placed within one UI after ck_tx's, so that slicer E's instants (ck_rx
rising at mid-supply) fall `model_worst_phase_ui` after the near end's d_tx crossings. Both the
d_tx crossings and the clock path come from the timing run. The far end's d_tx changes half a
UI after its clock source's edges, as the model assumes.

The lane then measures the phase it actually ran at (`own_edge_to_sample_ui` for E,
`own_edge_to_sample_o_ui` for O) as the circular mean of E's ck_rx crossings less that of the
d_tx crossings, modulo one UI. What remains between the two comes from the clock loads that the
timing run only estimates. `clock_path_model_error_ps` is the model's clock path (its
`clock_flight` and `delay[dly]`) less the timing run's, modulo one UI.

## Far end

The far end is the partner's transmit side, `far_end` in `model/decks/far_end.sp`: a txdrv at
the corner's drv_z code with pad_esd and pad metal, and its own replica (trim 16, shp 4) loading
pg and ng, so that its edges are those of a driver working in its own lane. It runs from a
supply of its own, outside the slice's power figure. A bench source with 60 ps edges drives its
d_tx through 200 ohm in place of the partner's serialiser. The model's far pulses come from the
same subcircuit driven the same way (`far_next.sp`), and its own-echo and level runs park the
same driver mid, so the model and the lane see one far end.

The far end is parked mid (mode 10) until the end of the echo window and then switches to data
mode. Its driver pulls the wrong way for about 300 ps while its legs change mode, so it holds its
first data bit for 2 UI (`LEAVE_PARK_UI`) before the compared PRBS starts. Those two bits are
left out of the error counts and both eyes.

The forwarded clock is still a bench source (0 / vdd through 50 ohm, 150 fF, 60 ps edges). The
far end's d_tx changes half a UI after that source's edges, so its pad data lags by the
driver's own delay as well (about 300 ps at tt). The model's far pulse starts at the same d_tx
source, so its choice of dly includes that delay.

The far end's receiver is ideal. It reads the far pad once a UI at its best phase and subtracts
the far end's own transmit, which it computes like an echo canceller with a known pulse: the far
end's own pulse at its pad, superposed on the bits the far end sent. That pulse comes from the
model's far_next runs, as the mean over the near end's two static states. The two states' pulses
differ by up to `far_pad_pulse_near_diff_mv` (37 mV at tt), because the driver's legs are not
linear resistors, and what the canceller leaves shows in the far receiver's eye. A second copy
of the far end driving a matched copy of the line would subtract more exactly, but it would add
about 540 MOS transistors to the lane's 1625.

The far receiver compares only while both ends send, from 2 UI after the first compared far bit.
Both ends send PRBS7, which is one sequence at two shifts, so the alignment is searched over 0 to
16 UI of the near end's latency only. A wider search could align the near end's bits with what is
left of the far end's own.

## Timeline

| window | length | near end | far end | neighbours |
|---|---|---|---|---|
| start-up | reset at 1.06 ns, first own word about 6 ns later | static, then PRBS7 | parked mid | resting low |
| own echo settles | 8 UI | PRBS7 | parked mid | resting low |
| echo window | 32 UI | PRBS7 | parked mid | resting low |
| data | 152 UI | PRBS7 | first bit held 2 UI, then PRBS7 | PRBS7 at both ends |

The replica-off run ends with the echo window. Both runs use `.tran 10p` with a 10 ps largest
step and KLU, and the bench's clocks, txd bytes, far d_tx and neighbours are behavioural
sources of time (see CPU below).

## Figures

| figure | meaning |
|---|---|
| `errors` | `errors_near_to_far` + `errors_far_to_near` |
| `errors_far_to_near`, `bits_far_to_near` | rxd0..rxd7 read 20 ps before each ck200_rx rising edge, rxd0 first, against the far end's PRBS at the best alignment |
| `errors_near_to_far`, `bits_near_to_far` | the bench's ideal far receiver (fpad less the far end's own transmit, from its pad pulse), sampled once a UI at its best phase while both ends send, against the near end's bits |
| `bits_each` | the smaller of the two compared counts (the rows ask for at least 127) |
| `far_rx_eye_mv` | the far receiver's inner eye at its best phase, after its canceller |
| `rxd0_from_slicer_o` | 1 when rxd0 carries slicer O's decision, as the RTL expects (bit 0 first, from O, odd bits from E) |
| `echo_rejection_db` | slicer input (vsp - vsn) at both slicers' instants in the echo window, peak to peak with the replica off over calibrated |
| `eye_height_mv` | inner eye at the slicer input once all ends send, worse of the two slicers (`eye_e_mv`, `eye_o_mv`) |
| `eye_model_mv`, `eye_model_error_pct` | the model's eye (`model.eye.model_eye`) at the lane's own instants, with the lane's own far, near (read back from d_tx) and neighbour sequences, and 100 |model - lane| / lane |
| `scan_eye_best_mv`, `scan_best_offset_ps`, `scan_open_ui` | the lane's eye with both slicers' instants moved across one UI in 25 steps: the largest eye, where it lies from the actual instants, and the share of the UI where the eye is open |
| `energy_pj_per_bit` | the slice's supply and its 50 uA bias while both directions send, over 1.6 Gb/s |
| `model_worst_phase_ui`, `own_edge_to_sample_ui` | the phase asked for and the phase run |
| `calibration_*` | the flags of the lane's own turn, and in how many of the 16 phases the echo loop flagged or the turn did not finish |
| `cpu_s_per_bit` | CPU seconds of the lane transient over the UIs it simulated |
| `cpu_*_s`, `cpu_s` | CPU seconds of each step, and of the whole bench with its children |

The scan reads the slicer input at instants where no slicer decided, so the slicers' kickback
at their own instants is not moved with them. It places the model's sampling instant in the
transistor eye without another run, with the near end, the far end and the neighbours all
sending. The eye plot (`build/plots/CORNER/eye.png` under `make lane`) shows the folded slicer
input, the samples coloured by the far bit they decide, and the worse slicer's inner eye with
its height.

A lane run compares a few hundred bits. It proves that the lane works at the phase it ran, not
a low error rate.

## CPU

The bench runs two ngspice or Verilator processes at a time. Loading the devices takes about
90 % of a lane transient (ngspice's own statistics), and the serialiser and deserialiser hold
more than half of the lane's 1617 MOS transistors; the far end adds 352. Every lane run takes
steps of at most 10 ps. In the first 14 ns of the tt lane deck, ngspice took 1414 time points
(none rejected) and 3.9 Newton iterations a point, and 89 % of the transient went into loading
the devices. An absolute current tolerance of 1e-10 A cut the iterations by 2 % only, so the
tolerances stay at ngspice's defaults. These settings were chosen on tt runs:

- The bench's clocks, txd bytes, far d_tx and neighbours are behavioural sources of time
  (`b... v=pwl(time, ...)`), not PWL or PULSE voltage sources. ngspice sets a breakpoint at
  every corner of a voltage source and starts the step after it at a tenth of the last, so each
  of the lane's 8 to 16 corners a ns cost about four extra time points. The pwl function goes on
  along its end segments, so each source is held flat for 1 us at both ends. We reran the
  sign-off run's tt lane and replica-off decks (commit eb32803) with such sources: the lane took
  15397 time points against 20664 (1456 CPU-s against 1870 in the sign-off run), with 0 + 0
  errors over the same 149 and 141 bits. Echo rejection came to 30.44 dB against 30.18
  (calibrated echo 26.43 against 27.21 mV pp, replica off 878.6 against 878.8 mV pp), the eye
  to 354.46 against 354.43 mV, the model error to 0.562 against 0.561 %, the far receiver's eye
  to 350.1 against 348.7 mV and the power to 9.305 against 9.304 mW. Over the first 30 ns of
  the same deck against a run with a 5 ps step, the calibrated echo's samples (peak to peak over
  the part of the window covered) came out 0.24 mV from it with the new sources and 0.95 mV with
  the old, and ck_rx crossed 2.0 and 1.8 ps late, so the echo figure moved toward the finer run.
- A 15, 20 or 25 ps largest step was measured and not taken. Over the first 30 ns against the
  5 ps run, ck_rx crossed 5.1 ps late at 15 ps (behavioural sources), and 7.1 and 9.4 ps late at
  20 and 25 ps (voltage sources). Over the whole tt deck a 15 ps step saved only 4 % more, because
  the truncation error sets the step for much of the data window.
- `.options klu` saves 9 to 19 % of the transient. In a study of an earlier tt deck it settled
  some bistable start-up nodes into another state than the default solver, and the front-end's
  common mode then differed by 13 to 40 mV for tens of ns. We reran the ff_cold lane and
  replica-off decks of that revision to the end of the echo window both ways: the slicer input
  at the instants agreed within 10 nV and the echo figure within 0.0001 dB, and KLU took 15 %
  less CPU.
- The start-up is as short as the circuit allows. The operating point of the tt lane deck with
  KLU and with the default solver differs only in slicer O's latch (q_o, qb_o) and in des28's
  demultiplexing and retiming latches, which sit at 0 V in one and 1.2 V in the other. These are
  clocked latches that the first clock edges overwrite, so no `.nodeset` or `.ic` is needed. In
  the tt lane of the sign-off run of e5717b5, the slicer input at each slicer's instants held
  within 0.05 mV (calibrated) and 0.9 mV (replica off) from 5.1 ns until the first own bits
  arrived at about 9.4 ns, and ck_rx's instants were within 0.7 ps of their final grid from 8.2
  ns, once the receiver's coupling had settled. The serialiser's reset is asynchronous, so it is
  released in ck_tx's first low phase (1.06 ns) rather than its second (2.31 ns), and the echo
  window opens 8 UI after the first own word rather than 12. The model's calibrated echo pulse
  at tt (the sign-off run's parameters) stays below 0.5 mV in each UI from its sixth on, with
  0.8 mV of slow tail in all. The echo window then opens at about 12.1 ns at tt. The near
  sequence starts 4 bits and the far and neighbour sequences 6 bits further into their PRBS7
  (`NEAR_LEAD`, `FAR_LEAD`), so that every window holds the same bits as before the cut. The
  timing run with the earlier reset, 13.5 ns long, placed ck200_tx's first edge 1.2500 ns
  earlier, d_tx's crossings 0.02 ps earlier and the clock path 0.008 ps shorter than the 16 ns
  run with the reset at 2.31 ns (tt, the sign-off run's codes, both on the same sources).
- The far end sends 152 UI of PRBS. That left 145 and 141 bits at tt and 145 and 140 at ff_cold
  (near to far, far to near), where 156 UI gave 149 and 140 to 142 at the three corners, so the
  rxd stream keeps more than a byte above the 127 bits that the rows ask for. After the shorter
  start-up (9926e5a) tt left 145 and 139 bits, ss_hot 145 and 140 and ff_cold 145 and 138.
- The replica-off run stops at the end of the echo window and takes the far driver without its
  replica, which is off in park. The scan needs no run of its own.
- The replica-off run takes steps of at most 20 ps. We reran the tt replica-off deck of the
  sign-off run of 0912f06 by hand at 20 and 40 ps. Against the 10 ps run, the replica-off echo
  came to 874.9 and 872.1 mV pp against 878.6, the echo figure to 32.942 and 32.914 dB against
  32.979, and the sampling instants moved by up to 8.5 and 34.5 ps. The 20 ps run took 138 CPU-s
  (the 40 ps run 129, beside it at a load of about 3), where the sign-off run's took 229 at a load
  of 8 to 11. The calibrated lane keeps its 10 ps limit.
- The logic's Verilator build starts with the block runs, so that it is ready when the
  calibration needs it.
- A cache of the model's block runs, shared with the model bench, was built and then taken out,
  because benches share no results (doc/failures.md, Lane 15). The model bench runs its nine
  block runs itself, about 8 CPU-min a corner.
- The block runs are the model's decks (doc/model.md has their settings and CPU). Since e5ecc8f
  they take about 384 CPU-s at tt and 374 at ff_cold, against 505 and 526 on the decks of
  00416d6: clock windows sized from code 0's delay, rep_gain in one DC sweep, shorter threshold
  trials and pulse runs, and four fixed gmin decades before source stepping.
- The serialiser and the deserialiser hold 493 MOS since 5c9082b, against 886 (doc/serdes.md).
  Over the first 40 ns of the tt lane deck, side by side at one load, the transient took 19 %
  less CPU and the whole run 13 % less, because the reset devices at held nodes make the
  operating point slower.
- The calibration runs in Verilator. One build a corner, a single C++ file at -O1 of about 45
  CPU-s, serves both simulations of 8 turns and the lane's own turn. A turn takes about 5 CPU-s
  against 13 in Icarus, and most of it goes into the testbench's Python model. Verilator's
  default split -Os build took 57 CPU-s and 5.8 CPU-s a turn, and a -O0 build 32 CPU-s and
  18 CPU-s a turn. The logic bench makes the same -O1 build (rtl/tb/run.py). On the LaneParams files of the sign-off run of e5717b5 at tt, ss_hot and
  ff_cold (the RTL and the decision model have not changed since), every turn in Verilator ended
  with the same codes, flags, delay, strength, shape, residual and step counts as that run's
  Icarus turns: 16 phases at each corner and the lane's own turn at tt and ff_cold. A test
  holds the two simulators equal on one turn of a synthetic model. The model's margins at every
  phase and its worst phase read those codes, so the number of phases stays.

On commit 00416d6 the tt bench took 2665 CPU-s (lane transient 1461, replica-off run 364, timing
run 53, block runs 510, calibration 267) and 32 min of wall time, against 3078 CPU-s and 46 min
in the sign-off run of eb32803, while three other lane transients ran on the machine (load 4 to
14 on 8 cores). ff_cold took 2529 CPU-s and 31 min at load 1 to 2, against 3199 CPU-s and 40 min
on cbed232. The model bench after each took 10 to 11 CPU-s. On commit 9926e5a the tt bench took
2482 CPU-s, ss_hot 2421 and ff_cold 2841 (Results).

In the sign-off run of `.ci/run` on a fresh clone of 0912f06 (with the serialiser and
deserialiser of 493 MOS and the model's present decks), alone on the machine at a load of about
8 to 11, the bench took 1874, 1818 and 2021 CPU-s at tt, ss_hot and ff_cold (lane transient 1127,
1050 and 1180, replica-off run 229, 220 and 279, block runs 381, 381 and 418, calibration 106,
136 and 105), and 1684, 1621 and 1771 s of wall time. The whole CI took 200.4 CPU-min and 31.0 min.
On 949e708 (the replica-off run at 20 ps, the build beside the block runs, and the tests beside
the sign-off run, since taken back) the replica-off runs took 187, 168 and 236 CPU-s, but every
other part took 5 to 10 % more at the higher load, and the whole CI 217.1 CPU-min and 31.1 min.
The ff_cold lane is the CI's critical path, and the budget of 200 CPU-min is still missed
(doc/failures.md, lane bench, entry 10).

## Results

The sign-off run of `.ci/run` on a fresh clone of 8fee97a (schematic, doc/results.md), with the
partner's driver as far end and the codes of the logic's turn at the model's worst phase:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| errors (near to far + far to near) | 0 + 0 | 0 + 0 | 0 + 0 |
| bits compared (near to far, far to near) | 145, 138 | 145, 140 | 145, 145 |
| echo rejection (dB) | 32.21 | 29.10 | 28.82 |
| echo, replica off / calibrated (mV pp) | 877.2 / 21.5 | 766.6 / 26.9 | 944.2 / 34.2 |
| eye height, E / O (mV) | 358.5 / 346.7 | 301.1 / 278.9 | 377.3 / 404.9 |
| model eye (mV), eye_model_error_pct | 363.7, 4.89 | 289.5, 3.79 | 408.0, 8.13 |
| far receiver's eye (mV) | 353.0 | 346.0 | 354.7 |
| energy (pJ/bit), power (mW) | 5.66, 9.06 | 4.97, 7.95 | 6.52, 10.43 |
| model's worst phase, phase run (UI) | 0.719, 0.722 | 0.984, 0.986 | 0.688, 0.690 |
| codes: drv_z, trim, shp, os_e, os_o, dly | 7, 18, 0, 13, 13, 79 | 13, 27, 0, 14, 14, 22 | 2, 17, 4, 13, 13, 51 |
| echo_timeout at the lane's phase | 0 | 0 | 0 |
| bench (CPU-s), lane transient (CPU-s a UI) | 825, 2.6 | 775, 2.4 | 883, 2.6 |

The run on 5047ed8 gave the same figures at tt and ff_cold. At ss_hot its turn ended on trim 26,
with 20.0 mV pp of calibrated echo, 31.66 dB and an O eye of 279.4 mV. Between the two the logic
gained the wake sequence (doc/wake.md) and takes the raw word into the own-bit search and the
threshold sums one word later (doc/flow.md), and the turn at ss_hot now ends a code higher. The
two changes were not run apart. The CPU figures of 8fee97a are 2.2 to 2.4 times lower than those
of 5047ed8 (1922, 1823 and 2118 CPU-s) on the same lane decks, because the machine was faster: the
model bench's block runs took 189 CPU-s at tt in this run, two wake runs of about 20 CPU-s among
them, against 384 to 505 CPU-s without those on the machines of earlier runs (doc/model.md).

Every binding row of the lane is met at all three corners, on the schematic. The 30 dB stretch row
is met at tt and missed at ss_hot and ff_cold. A run of a
few hundred bits proves no error rate. Runs of earlier revisions are in doc/failures.md.
