# kusk-duplex datasheet

kusk-duplex is one die-to-die data lane in IHP SG13G2 1.2 V CMOS that sends and receives at
once on a single 50 ohm wire. Each end drives its bits onto the wire while it receives the
partner's, so the wire carries three levels. A replica driver, about a quarter of the main
driver's legs on the same pre-driver nets, drives a load shaped like the pad's and so copies the
near end's own contribution. The front-end subtracts the replica from the pad before two
StrongARM slicers, which sample on both edges of the partner's forwarded half-rate clock. The
logic calibrates the replica's strength and shape first and the slicers' offsets second, one end
at a time, and then runs PRBS7 or host words.

Every figure below names its run. The blocks are hand-written transistor schematics and no block
is drawn yet, so figures come from schematic simulations, from the peak-distortion model built on
them, or from the RTL bench. None comes from an extracted layout.

## Key figures

| figure | value | source |
|---|---|---|
| data rate | 1.6 Gb/s NRZ each way at once, 0.8 Gb/s in half-rate mode | |
| clock | forwarded 800 MHz, both edges sampled | |
| supply, temperature | 1.2 V at 25 C (tt), 1.14 V at 125 C (ss_hot), 1.26 V at -40 C (ff_cold) | signoff/lane.limits.toml |
| channel | the project's 20 mm microstrip, S21 -4.0 dB and NEXT -26 dB at 800 MHz | Channel in the README |
| errors | none in 138 to 145 compared bits each way, at every corner | lane bench, schematic |
| echo rejection | 28.82 to 32.21 dB (at least 24) | lane bench, schematic |
| eye height at the slicer input | 278.9 to 377.3 mV (at least 70) | lane bench, schematic |
| voltage and timing margin at 1e-12 | 109.9 to 138.4 mV and 0.338 to 0.348 UI | model on schematic block runs |
| energy | 4.97 to 6.52 pJ/bit (at most 12) | lane bench, schematic |
| wake from idle to the first error-free word | 35 word clocks at 1.6 Gb/s, 51 at 0.8 Gb/s (at most 64) | model with the RTL |
| area of the logic | 0.467 mm^2 die, 176503 um^2 of cells | stock OpenROAD flow, Area below |

The ranges span the three corners of the sign-off run of `.ci/run` on a fresh clone of 8fee97a
([doc/results.md](results.md)). A lane run compares a few hundred bits, so it shows that the lane
works at its codes and phase, not a bit error ratio.

## Block diagram

```
 txd[7:0] --> ser8 --d_tx--> txdrv ------------ pad ---------+-- pad_esd
 ck_tx ----->  8:1            |   |                           +== channel, 20 mm ==> far end
                |      pg, ng |   | tx_ref                    |
 ck200_tx, ckw <+             v   |                           |
                          repdrv  |                           |
                              |   |                           |
                          rep |   | tx_ref                    | pad
                              v   v                           v
                          +---------------------------------------+
                          |                  fe                   |
                          +---------------------------------------+
                                              |  vsp, vsn
                                +-------------+-------------+
                                v                           v
                       slicer E (ck_rx)            slicer O (ck_rx_b)
                                |  q_e                      |  q_o
                                +----------> des28 <--------+
                                             2:8 --> rxd[7:0], ck200_rx

 ckpad --+-- pad_esd
         +--> ckrx (delay set by dly[6:0]) --> ck_rx, ck_rx_b
```

The front-end reads three nets: the pad, the replica output rep, and tx_ref. tx_ref comes from a
1/16 copy of the driver's pg stage and swings opposite to the pad, crossing with it. Both input
networks return to it, so the near end's own swing cancels at the pair's gates while pad - rep
passes. ser8's complement output d_tx_b is not used in the lane. The logic
(`rtl/lane_logic.sv`) drives txd and every code, and reads rxd on ck200_rx.

| block | file | what it is |
|---|---|---|
| ser8 | circuits/ser8.sp | 8:1 CMOS serialiser tree with flop dividers, the last 2:1 on both edges of ck_tx |
| txdrv | circuits/txdrv.sp | segmented SST driver, drv_z trim of the output resistance, modes data, park low, park mid, off |
| repdrv | circuits/repdrv.sp | replica legs on txdrv's pg and ng, 5-bit strength trim, load shaped by shp |
| pad_esd | circuits/pad_esd.sp | the kit's 2 kV ESD diodes at a pad (pad metal is a bench capacitor) |
| fe | circuits/fe.sp | level-shifting dividers from pad and rep, both referred to tx_ref, into a tailed NMOS pair |
| slicer | circuits/slicer.sp | StrongARM with a driven output latch and a 5-bit current-DAC offset trim (two instances) |
| des28 | circuits/des28.sp | 2:8 deserialiser, two 1:4 chains on dividers of ck_rx |
| ckrx | circuits/ckrx.sp | forwarded-clock receiver, AC-coupled with a 50 ohm termination, switched-load delay line |
| lane | circuits/lane.sp | the top that wires the blocks and both pads' ESD (not a sign-off cell) |

## Ports

Every block has vdd and vss. Digital inputs are CMOS levels.

### ser8

| port | direction | function |
|---|---|---|
| txd0..txd7 | in | byte to send, sampled on the internal 200 MHz clock; txd0 is sent first |
| ck_tx | in | 800 MHz transmit clock; one bit is sent on each half period |
| ser_en | in | serialiser enable; 0 sends zeros |
| rst | in | reset of the dividers, high active |
| d_tx, d_tx_b | out | serial data at 1.6 Gb/s and its complement |
| ck200_tx | out | 200 MHz clock of the transmit logic |
| ckw | out | 100 MHz word clock |

### txdrv

| port | direction | function |
|---|---|---|
| d_tx | in | serial data |
| mode1, mode0 | in | 00 data, 01 park low, 10 park mid, 11 off |
| drv_z3..drv_z0 | in | output-resistance trim |
| pad | inout | data pad, the driver's output and the line |
| pg, ng | out | pre-driver gate nets of the legs, shared with repdrv |
| tx_ref | out | reference for the front-end, crossing with the pad |

### repdrv

| port | direction | function |
|---|---|---|
| pg, ng | in | txdrv's pre-driver nets |
| rep_en | in | replica enable; 0 holds rep at vdd/2 |
| trim4..trim0 | in | strength trim, code 16 = 45 legs |
| shp2..shp0 | in | shape code: shp2 the node level (level 1 also adds branch), shp1 and shp0 the branch index |
| mode1, mode0 | in | driver mode; the legs switch in data mode only |
| rep | out | replica output |

### pad_esd

| port | direction | function |
|---|---|---|
| pad | inout | the pad node |

The two diodes load the pad with 52 fF at tt, 55 fF at ss_hot and 49 fF at ff_cold (schematic, at
mid-supply and 100 MHz, from the model bench's drvz run at each corner in the sign-off run of
04f0bc7). The benches add pad metal to make 150 fF in all.

### fe

| port | direction | function |
|---|---|---|
| pad | in | data pad |
| rep | in | replica output |
| tx_ref | in | txdrv's reference, loaded by a copy of the replica's branch |
| shp2..shp0 | in | shape code, the same as repdrv's, for the reference's copy of the branch |
| fe_en | in | enable; 0 turns the tail off |
| ibias | in | 50 uA reference current into the bias diode; the slicers mirror its gate |
| vsp, vsn | out | differential output to both slicers |

### slicer

| port | direction | function |
|---|---|---|
| vsp, vsn | in | differential input from fe |
| ck | in | decides on the rising edge, resets while low |
| os4..os0 | in | offset trim, offset binary; 16 = no trim, a higher code raises the threshold |
| ibias | in | gate net of fe's bias diode |
| q, qb | out | decision, q = 1 when vsp - vsn is above the threshold, held until the next one |

### des28

| port | direction | function |
|---|---|---|
| q_e | in | slicer E's decisions (ck_rx rising) |
| q_o | in | slicer O's decisions (ck_rx_b rising) |
| ck_rx | in | sampling clock from ckrx |
| rst | in | reset of its dividers, high active |
| rxd0..rxd7 | out | received byte, rxd0 the oldest bit; changes after ck200_rx falls |
| ck200_rx | out | 200 MHz clock of the received bytes |

### ckrx

| port | direction | function |
|---|---|---|
| ckpad | in | forwarded-clock pad, 50 ohm terminated to an AC ground |
| ck_en | in | enable; 0 holds both clocks still |
| dly6..dly0 | in | delay code, 127 load units |
| ck_rx, ck_rx_b | out | sampling clocks for slicer E and slicer O |

### lane (circuits/lane.sp)

The lane top brings out the block ports above under the same names: txd0..txd7, ck_tx, ser_en,
rst, mode1, mode0, drv_z3..drv_z0, rep_en, trim4..trim0, shp2..shp0, fe_en, ibias, ose4..ose0
(slicer E), oso4..oso0 (slicer O), ck_en, dly6..dly0, pad, ckpad, rxd0..rxd7, ck200_rx, ck200_tx
and ckw. The pad metal (98 fF beside the ESD's 52 fF at tt) is added by the bench, because the
kit's bondpad model is empty.

### lane_logic (rtl/lane_logic.sv)

| port | direction | width | function |
|---|---|---|---|
| reset | in | 1 | asynchronous reset, synchronised to each clock |
| ckw | in | 1 | 100 MHz word clock from ser8; registers and calibration run on it |
| ck200_tx | in | 1 | 200 MHz clock from ser8; drives txd |
| ck200_rx | in | 1 | 200 MHz clock from des28; writes the elastic buffer |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 16 | register write data |
| reg_we | in | 1 | register write, one ckw cycle |
| reg_rdata | out | 16 | register read data, combinational on reg_addr |
| tx_data, tx_valid, tx_ready | in, in, out | 16, 1, 1 | host words to send in host mode |
| rx_data, rx_valid, rx_ready | out, out, in | 16, 1, 1 | received words in host mode |
| txd | out | 8 | byte to ser8 |
| mode1, mode0 | out | 1, 1 | driver mode |
| drv_z | out | 4 | driver trim |
| rep_en | out | 1 | replica enable |
| trim | out | 5 | replica strength trim |
| shp | out | 3 | replica node level (bit 2) and branch index (bits 1:0) |
| os_e, os_o | out | 5, 5 | slicer offset trims |
| fe_en, ck_en | out | 1, 1 | receiver enables, low in idle |
| dly | out | 7 | sampling-clock delay |
| ser_en | out | 1 | serialiser enable, held at 1 because ser8 clocks this logic |
| rxd | in | 8 | byte from des28 |
| lane_seed | in | 7 | strap, different for neighbouring lanes; SEED takes it at reset until the host writes one |

## Registers

The registers sit in the ckw domain (`rtl/lane_regs.sv`, constants in `rtl/lane_pkg.sv`). Unused
bits read 0, and address 0xF reads 0. While a calibration turn drives the line, host
writes to TRIM, SHP, OS_E and OS_O are ignored, and the turn writes its results there.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CONTROL | write (partner reads back) | 3:0 | 0x0000 |
| 0x1 | MODE | read/write | 4:0 | 0x0004 |
| 0x2 | DRV_Z | read/write | 3:0 | 0x0008 |
| 0x3 | TRIM | read/write | 4:0 | 0x0010 |
| 0x4 | SHP | read/write | 2:0 | 0x0002 |
| 0x5 | OS_E | read/write | 4:0 | 0x0010 |
| 0x6 | OS_O | read/write | 4:0 | 0x0010 |
| 0x7 | DLY | read/write | 6:0 | 0x0040 |
| 0x8 | STATUS | read | 15:0 | 0x0000 |
| 0x9 | ERRORS | read | 15:0 | 0x0000 |
| 0xA | SEED | read/write | 6:0 | the lane_seed strap |
| 0xB | DELAY | read | 7:0 | 0x0000 |
| 0xC | STRENGTH | read | 15:0 | 0x0000 |
| 0xD | SHAPE | read | 15:0 | 0x0000 |
| 0xE | RESIDUAL | read | 15:0 | 0x0000 |

The logic does not train DLY. The host sets it to the middle of the codes that give zero ERRORS, and
changes it only with ck_en low (idle) or with a word left for the disturbance, as the clock receiver
note says. The reset code is not centred at every corner.

The logic does not train DRV_Z either, because the slice holds no absolute resistance to trim the
driver against. The host sets it to the code nearest 50 ohm from the chip's impedance reference,
since the partner's echo needs that (7, 13 and 2 at tt, ss_hot and ff_cold in the txdrv bench of the
sign-off runs on 5047ed8 and 8fee97a, schematic), and
it sets DRV_Z on both ends before either calibration turn. The echo codes depend on both ends'
DRV_Z, so a later write to DRV_Z on either end needs both turns again. With the specification's far
end the echo calibration also meets its row at the reset code 8 (hybrid bench, row
hybrid_echo_spec_far_end). Between two slices left at code 8 the partner's driver is 43 to 59 ohm,
and the hybrid bench then gives 26.01 dB at ss_hot and 28.21 dB at ff_cold (schematic, development
runs on 847a5c0, doc/hybrid.md).

| register | bits | field | meaning |
|---|---|---|---|
| CONTROL | 0 | start | begin a calibration turn (pulse) |
| CONTROL | 1 | partner | taken with start, the turn belongs to the other end and this end parks mid throughout |
| CONTROL | 2 | end_turn | leave the turn (pulse) |
| CONTROL | 3 | clear | clear ERRORS, prbs_lost, rx_drop and buffer_flag (pulse) |
| MODE | 0 | half | 0.8 Gb/s, each bit sent twice |
| MODE | 1 | idle | driver parked low and receiver off, codes held. On clearing it the receiver and the driver come back at once, and the buffer's release, the aligner's hunt and the marker burst wait 8 word clocks (WAKE_WORDS). Both ends must leave idle in the same word clock, since each realigns on the other's marker. After a large change of die temperature the held echo codes miss the echo rejection row, so a new calibration turn is needed |
| MODE | 3:2 | park | driver mode outside a turn (00 data, 01 park low, 10 park mid, 11 off) |
| MODE | 4 | host | host words in place of PRBS7 |
| DRV_Z, TRIM, OS_E, OS_O, DLY | all | code | the code of that name, driven to the lane (os_e and os_o follow the sweep while a threshold is measured) |
| SHP | 2 | node level | replica node capacitance on rep, 0 small and 1 large. A calibration turn sets it at the end of each strength run to 1 exactly when (29 + TRIM) * 125 > (148 + 5 * DRV_Z) * 34, that is when the replica's scale (enabled replica legs over enabled driver legs) is above 0.272 |
| SHP | 1:0 | branch index | replica branch capacitance behind its resistor, 114, 189, 239 and 294 fF at 0 to 3 (50 fF more at node level 1). The shape loop measures every index and keeps the one whose residual swings around the echo's crossing have the least total variation |
| STATUS | 0 | done | the last turn finished |
| STATUS | 1 | echo_timeout | echo calibration ended without a match (time-out, a trim end, the iteration limit, or at branch index 0 or 3 a residual past the echo budget) |
| STATUS | 2 | offset_timeout | an offset search timed out or saturated, and the held codes stay |
| STATUS | 3 | buffer_flag | elastic buffer over- or underflow since its pointers started |
| STATUS | 4 | aligned | word alignment locked on the marker |
| STATUS | 5 | busy | a turn is driving the line |
| STATUS | 6 | in_turn | from start until end_turn |
| STATUS | 7 | prbs_locked | the PRBS7 checker is seeded |
| STATUS | 8 | prbs_lost | a word with more than half its bits wrong forced a reseed |
| STATUS | 9 | rx_drop | a host word was lost because rx_ready was low |
| STATUS | 10 | running | elastic buffer running |
| STATUS | 11 | waking | set in idle and for the wait after idle exit, until the buffer's release and the marker burst |
| STATUS | 15:12 | slip | bit slip found by the word alignment |
| ERRORS | 15:0 | errors | PRBS7 bit errors since clear, saturating |
| SEED | 6:0 | seed | seed of the calibration pattern's inversions |
| DELAY | 7:0 | own_delay | received bit n holds own bit n - own_delay |
| STRENGTH | 15:0 | last_strength | c1 - c0 at the last trim code read, in 1/16 of a DAC code. A strength run ends on a sign change between neighbouring codes and keeps the one of smaller magnitude, so this code can be the neighbour of TRIM. A reading of exactly zero counts as positive (as negative at code 31), so the run reads one code past it |
| SHAPE | 15:0 | last_shape | total variation of the residual swings at the branch index kept, in 1/16 of a DAC code |
| RESIDUAL | 15:0 | last_residual | the residual's swing around the echo's crossing when the shape loop ends at branch index 0 or 3, in 1/16 of a DAC code |

## Modes

The host selects the mode in MODE and starts calibration turns in CONTROL. The modes below are
those of the present RTL (`rtl/lane_logic.sv`).

### Full rate and half rate

With MODE.park at 00 (data) and MODE.idle at 0 the lane sends 1.6 Gb/s each way. Each time data
mode starts, or MODE.half changes, the transmit side sends a burst of 16 marker words (0xF2A4)
and then PRBS7, or host words when MODE.host is set. The receiver hunts for the marker
(STATUS.aligned, STATUS.slip), seeds its PRBS7 checker (STATUS.prbs_locked) and counts bit errors
in ERRORS. With MODE.half at 1 each bit is sent twice, which gives 0.8 Gb/s on the same 800 MHz
clocks.

### Calibration turns

A turn calibrates one end while the partner parks its driver mid. The host sets DRV_Z on both ends
first and runs the turns in this order:

1. On the partner, write CONTROL = 0x3 (partner and start). It parks mid until end_turn.
2. On this end, write CONTROL = 0x1 (start). STATUS.busy and STATUS.in_turn rise.
3. Wait for STATUS.done, then read STATUS.echo_timeout and STATUS.offset_timeout.
4. Write CONTROL = 0x4 (end_turn) on both ends, and repeat from step 1 with the roles swapped.

A turn runs the echo strength (TRIM, stepped until c1 - c0 changes sign), the echo edges (the
replica off while the calibration pattern is learnt), the shape (each of the four branch indices
in SHP), the strength again, the residual at a branch end, and last the slicer offsets (OS_E,
OS_O). The turn in the training trace below takes 11282 word clocks (113 us), and the logic bench
allows a turn 60000.

### Idle

MODE.idle = 1 parks the driver low, turns off the front-end and the clock receiver (fe_en and ck_en
low) and holds the elastic buffer's pointers in reset. Every trained code and DRV_Z and DLY stay as
they are. The replica stays enabled, so its load and the front-end's arms still draw about 1 mW (an
estimate, no bench prints idle power yet). The held echo codes need a new turn after a large change
of die temperature (MODE.idle above), and the window they tolerate is not measured yet.

### Wake

The host clears MODE.idle on both ends in the same word clock. The front-end, the clock receiver
and the driver come back at once, and after a wait of 8 word clocks for them to settle the
elastic buffer restarts at half depth, the word aligner hunts and each end sends its marker
burst. The first error-free PRBS7 word arrives 35 word clocks after the idle exit at 1.6 Gb/s and
51 at 0.8 Gb/s, on codes trained at 1.6 Gb/s, at tt, ss_hot and ff_cold (model bench, the RTL in
Verilator on the decision-level model with settling times from schematic block runs; rows
wake_full_rate and wake_half_rate allow 64). The sequence, the settling times and the idle
lengths that the count covers are in [doc/wake.md](wake.md).

## Results

The results at each corner are in [doc/results.md](results.md), a table of every row of the
specification and of the project with its limit, status, source and bench. `tools/results.py`
generates it from the report of `signoff run signoff/lane.toml`. The committed table is that of
`.ci/run` on a fresh clone of 8fee97a, whose verdict is OPEN. The rows missed there are listed with
their reasons in `signoff/pending`: slicer_offset_trimmed at tt over mismatch, hybrid_shaping at
tt, slicer_trim_step_carries and driver_power at every corner. The stretch row echo_rejection_30db
is missed at ss_hot and ff_cold.

## Power and energy

Power at each block's own bench, schematic, in mW:

| block | tt | ss_hot | ff_cold | limit | bench, row |
|---|---|---|---|---|---|
| txdrv | 4.867 | 4.274 | 5.471 | 3.6 | txdrv, driver_power |
| repdrv | 1.469 | 1.344 | 1.853 | 3.2 | replica, replica_power |
| fe | 0.6257 | 0.5442 | 0.7484 | 0.8 | fe, fe_power |
| slicer, both | 0.3494 | 0.3102 | 0.398 | 0.4 | slicer_timing, slicer_power |
| ser8 | 0.4514 | 0.3417 | 0.4813 | 1.5 | timing, ser8_power |
| des28 | 0.1519 | 0.1354 | 0.1716 | 0.6 | timing, des28_power |
| ckrx | 0.7344 | 0.6486 | 0.8491 | | delay, power_mw (no row) |

The figures come from the sign-off run of `.ci/run` on 8fee97a ([doc/results.md](results.md)).
The ckrx figures are the delay bench's mean over the 128 delay codes with the clock at 800 MHz
(its power_mw, which has no row). Each bench has its own loads and pattern, so the blocks add up to
8.65 mW at tt and not exactly to the lane's figure. The logic is RTL and has no power figure yet.

The lane bench measures the slice's supply and its 50 uA bias while both directions send, with
the far end on a supply of its own ([doc/lane.md](lane.md)):

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| power, mW | 9.06 | 7.95 | 10.43 | |
| energy, pJ/bit | 5.665 | 4.971 | 6.518 | 12 |

The energy is the power over 1.6 Gb/s (sign-off run of `.ci/run` on 8fee97a, schematic). The
driver takes more than half of it, and its row (driver_power) is missed at every corner.

## Area

The logic (`lane_logic`) holds 11268 cells, 1076 of them flip-flops, in 176503 um^2 of cell area.
Placed at 42 % utilisation it takes a 683.6 um square die (0.467 mm^2). These figures come from
the kit's stock OpenROAD flow on the sources of 8fee97a, which also met the flow's slack and
routing rows ([doc/flow.md](flow.md)). The hybrid (repdrv and fe with their trims) is the first
analog block to be drawn, by a script, and its area is not known until then (`signoff/pending`,
hybrid-drawn). The other analog blocks have no layout.

## Plots

Each plot names the run that made it. None comes from an extracted layout.

![channel](img/channel.png)

The channel plot gives the loss (S21 of the single line) and the NEXT from line 1 into line 2 of the
coupled three, both with 50 ohm ends and no pad capacitance, and the series impedance of the RLGC
ladder against the law it is fitted to. The channel generator computes them from its own ladder
(`python3 channel/channel_gen.py --plot doc/img/channel.png`, that is `make channel`, on e95d8c3),
and `tests/test_channel.py` checks the netlist against ngspice. It is a model of the channel, with
no circuit of the lane in it.

![eye at tt](img/eye_tt.png)
![eye at ss_hot](img/eye_ss_hot.png)
![eye at ff_cold](img/eye_ff_cold.png)

The eyes at the slicer input come from the lanes of the sign-off run of `.ci/run` on a fresh clone
of 8fee97a, with the partner's driver as the far end and both neighbours sending (schematic). Each
folds the calibrated run about the sampling instants and marks the worse slicer's inner eye.

![margin scan at tt](img/margin_tt.png)

The bathtub of both slicers at tt is a model estimate. Each curve is the log10 error ratio of the
worst-case pattern against the sampling offset from the slicer's instant. The model gives half the
worst-case eye less the trimmed offset, with the far end's eye, the calibrated echo and every
neighbour end at their worst, at the delay code it chooses and worst over the 64 relative phases of
own edges. The script (`tools/plot_margins.py`) adds 1.5 mV rms of Gaussian noise at the slicer
input and spreads the instant by 4 ps rms of Gaussian jitter. At 1e-12 both slicers are open over
0.735 UI (E from -0.370 to +0.365 UI, O from -0.371 to +0.364 UI). The model's timing margin row
(0.348 UI at tt) is smaller, because it subtracts 7.03 times the jitter and half the largest delay
step from each side. The parameters come from the schematic block runs of `signoff sim
signoff/lane.toml model --corner tt --samples 0 -j 2 --out build/ds-model-tt` on ea9a70b (voltage
margin 132.43 mV, timing margin 0.3484 UI and dly 79, as in the sign-off run), and the plot from
`python3 tools/plot_margins.py build/ds-model-tt/spec/model/tt/model_params.json --run "model bench
of ea9a70b"`.

![training trace](img/training.png)

The training trace shows TRIM, SHP, OS_E and OS_O against word clocks through one calibration turn
of the RTL, with the turn's steps shaded. It is the logic bench's case block_tt at its first phase,
0.8125 UI, which is the worst of the lane's 16 phases. The RTL runs in Verilator around the
decision-level model with 1.5 mV rms of noise (seed 1), on `tests/cases/logic/params_tt.json`. Those
parameters come from schematic block runs, and every value in them equals that of the
model_params.json of the model bench run above. The first strength run steps TRIM from 16 to 18, the
shape loop probes branch indices 0 to 3 at node level 0 and keeps 0, the second strength run steps
to 17 and keeps 18, the residual at branch index 0 is within the budget, and the offsets end at 13
and 13. The case was run by `python3 rtl/tb/run.py --only block_tt --parts 1 --build build/logic` on
4c1d08a, and the plot made by `python3 tools/plot_training.py build/logic/part0.json --run "logic
bench of 4c1d08a"`. It is an RTL bench on the model, not a circuit simulation.
