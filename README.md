# kusk-duplex

kusk-duplex is a simultaneous bidirectional die-to-die data slice in IHP SG13G2 1.2 V CMOS. It
sends 1.6 Gb/s NRZ each way at once on one 50 ohm single-ended wire, and samples on the partner's
forwarded half-rate 800 MHz clock. A half-speed mode runs at 0.8 Gb/s, and an idle state holds
every trained code.

The wire carries the sum of both drivers as three levels. A replica driver, about a quarter of the
main driver's legs on the same pre-driver nets, drives a load shaped like the pad's, so it copies the near
end's own contribution. The front-end subtracts the replica from the pad before two StrongARM
slicers, which sample on both edges of the forwarded clock. The logic calibrates the replica's
strength and shape first and the slicers' offsets second, then runs PRBS7 or host words.

The repository holds the seven blocks as hand-written transistor subcircuits, the lane top that
wires them, the channel model, the SystemVerilog logic, the peak-distortion model and the
benches that the sign-off command runs.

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
| rst | in | reset of the dividers, high active |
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
sign-off run on 5047ed8, schematic), and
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
| MODE | 1 | idle | driver parked low and receiver off, codes held. After a large change of die temperature the held echo codes miss the echo rejection row, so a new calibration turn is needed |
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
| STATUS | 15:12 | slip | bit slip found by the word alignment |
| ERRORS | 15:0 | errors | PRBS7 bit errors since clear, saturating |
| SEED | 6:0 | seed | seed of the calibration pattern's inversions |
| DELAY | 7:0 | own_delay | received bit n holds own bit n - own_delay |
| STRENGTH | 15:0 | last_strength | c1 - c0 at the last trim code read, in 1/16 of a DAC code. A strength run ends on a sign change between neighbouring codes and keeps the one of smaller magnitude, so this code can be the neighbour of TRIM. A reading of exactly zero counts as positive (as negative at code 31), so the run reads one code past it |
| SHAPE | 15:0 | last_shape | total variation of the residual swings at the branch index kept, in 1/16 of a DAC code |
| RESIDUAL | 15:0 | last_residual | the residual's swing around the echo's crossing when the shape loop ends at branch index 0 or 3, in 1/16 of a DAC code |

## Channel

The channel model is written by `channel/channel_gen.py` into `channel/channel.sp`. It holds
three coupled 20 mm microstrips (chan3, the lane on the middle line) and one line alone (chan1)
as RLGC ladders of 20 sections, with skin-effect and dielectric branches. It is fitted to
Z0 = 50 ohm and 125 ps, an S21 of -4 dB and a NEXT of -26 dB at 800 MHz. The figures below are
stated by the generator in the netlist's header, with 50 ohm ends and no pad capacitance.
`tests/test_channel.py` compares them with ngspice runs of the netlist.

| figure | value |
|---|---|
| DC resistance over 20 mm, strip and return | 55.1 ohm (42.3 + 12.8) |
| S21 at 800 MHz | -4.00 dB, of which DC resistance 3.91 dB, skin 0.04 dB, dielectric 0.04 dB |
| Zin with 50 ohm at the far end, DC | 105.1 ohm |
| Zin at 400 MHz | 103.0 ohm at -7.8 deg |
| Zin at 800 MHz | 96.9 ohm at -15.3 deg |
| Zin at 1200 MHz | 86.5 ohm at -21.1 deg |
| group delay of S21 at 100 MHz | 158.7 ps |

No compliance with any standard is claimed. The channel is the project's own model.

## Sign-off

The sign-off is the machine's `signoff` command, a tool the project needs. Its configuration is
`signoff/lane.toml`, which includes the locked limits of `signoff/lane.limits.toml`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure
is listed, with its reason, in `signoff/pending`.

Results are in [doc/results.md](doc/results.md), a table of every row at each corner with its
limit, status, source and bench. It is generated by `python3 tools/results.py` from the report
that `signoff run signoff/lane.toml` leaves in `build/signoff/lane/report.json`. The committed table
comes from `.ci/run` on a fresh clone of commit 5047ed8, whose verdict was OPEN: every row it failed
is listed in `signoff/pending`. The eye plot `doc/img/eye_tt.png` is that run's tt lane. The
commits after it changed documents, the pending list, a check of the logic bench, the hybrid
post's phase loop and the calibration logic's strength run at an exact zero (doc/failures.md,
logic 9), and no circuit or deck. `.ci/run` on a fresh clone of 6d136c5, which holds that logic,
gave the same table and the same verdict.

The logic goes through the kit's stock OpenROAD flow in the bench `flow`, which runs `flow/run`
and reads the figures from the flow's final reports (doc/flow.md). The sign-off command does not
time the logic itself, because its checks for kind models hold no timing group.

| row | limit | figure (`signoff sim signoff/lane.toml flow` on 9e7f05c, extracted layout) |
|---|---|---|
| flow_setup_slack | at least 0 ns | 0.614 ns, worst of the slow and fast corners |
| flow_hold_slack | at least 0 ns | 0.044 ns |
| flow_route_violations | at most 0 | 0 |

## Set-up and running

Two commands set up and run everything on a fresh machine:

    make lane     # the transistor lane at tt into build/: prints its figures, writes build/plots/tt/eye.png
    make test     # the project's tests, then 'signoff run' on every configuration in signoff/

`make plots` regenerates the committed plots (`doc/img/channel.png` from the channel generator,
`doc/img/eye_tt.png` from the tt lane run). One bench at one corner is run by hand with

    signoff sim signoff/lane.toml BENCH --corner tt

which prints every figure of the bench and leaves its deck and log under `build/signoff/`.

The tools needed are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13,
Yosys, Verilator, `signoff`, OpenROAD-flow-scripts at `$FLOW_HOME` with OpenROAD and KLayout, and
Python 3.11 with the packages pinned in the Makefile (`make setup`).

The logic alone goes through the stock flow with `flow/run` (every output under `build/flow`),
and `python3 flow/figures.py` prints the figures of its final reports.

## Notes

- [doc/lane.md](doc/lane.md): the lane bench, its timeline, codes and figures.
- [doc/hybrid.md](doc/hybrid.md): replica load, reference path and trims, and the hybrid bench.
- [doc/slicer.md](doc/slicer.md): the slicer's latch, reset, trim DAC and bench.
- [doc/ckrx.md](doc/ckrx.md): the clock receiver and delay line.
- [doc/corners.md](doc/corners.md): supply and temperature crossed with the process corners.
- [doc/flow.md](doc/flow.md): the logic through the stock OpenROAD flow, its clocks, crossings and figures.
- [doc/failures.md](doc/failures.md): design failures met, with cause and fix.
- [doc/design_review.rst](doc/design_review.rst): findings of the plan's review and what covers each.

## Repository

- `circuits/`: the blocks, one hand-written subcircuit a file, and the lane top.
- `channel/`: the channel generator and its generated netlist.
- `testbenches/`: block decks and their post-processing scripts, run by the sign-off command.
- `kusk/`: the lane bench (`kusk/lane.py`) and the project's measurements.
- `model/`: the peak-distortion model, its block decks and its bench.
- `rtl/`: the logic, and in `rtl/tb/` its self-checking bench around the decision-level model.
- `flow/`: the script, configuration, SDC and hooks that take the logic through the kit's stock
  OpenROAD flow, and the reader of its reports.
- `standins/`: behavioural stand-ins for development, never used by a sign-off bench.
- `tools/`: design scripts (the replica shaping fit) and the results table.
- `tests/`: the project's tests, with their hand-written inputs in `tests/cases/`.
- `signoff/`: the configuration, the locked limits and the pending list.
- `doc/`: notes and plots.
