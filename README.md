# kusk-duplex

A simultaneous bidirectional die-to-die data slice in IHP SG13G2 1.2 V CMOS: 1.6 Gb/s NRZ
each way at once on one 50 ohm single-ended wire, sampled on the partner's forwarded half-rate
800 MHz clock. The wire carries the sum of both drivers (three levels); a replica driver with a
shaped load copies the near end's own contribution, and a front-end subtracts it before two
StrongARM slicers. This repository holds the lane's seven blocks as hand-written transistor
subcircuits, the channel model, the bench parts and the lane bench.

## Block diagram

```
 txd[7:0] --> ser8 (8:1) --d_tx--> txdrv (SST, drv_z) --pg/ng--+-- pad --[pad_esd]--+== chan3: 3 coupled lines, 20 mm ==[far end, 50 ohm]
   ck_tx 800M      \--d_tx_b--+                                \-> repdrv (1/4 legs, trim) --> rep (shaped load)
                              v
              pad, rep, d_tx_b --> fe (CM-cancelling dividers, tailed pair) --> vsp/vsn
                                      --> slicer E (ck_rx), slicer O (ck_rx_b) --> des28 (2:8) --> rxd[7:0], ck200_rx
 ckpad --[pad_esd]--> ckrx (50 ohm, AC-coupled receiver, 7-bit switched-load delay) --> ck_rx, ck_rx_b
```

| block | file | what it is |
|---|---|---|
| ser8 | circuits/ser8.sp | 8:1 CMOS serialiser tree with flop dividers; last 2:1 on both phases of ck_tx |
| txdrv | circuits/txdrv.sp | segmented SST driver, drv_z trim of R_out, modes data / park low / park mid / off |
| repdrv | circuits/repdrv.sp | the main leg scaled 1/4 on the same pre-driver nets, 5-bit strength trim, shaped load |
| pad_esd | circuits/pad_esd.sp | the kit's ESD diodes at a pad (pad metal is a bench capacitor) |
| fe | circuits/fe.sp | level-shift dividers returning to d_tx_b, tailed NMOS pair, bias from ibias |
| slicer | circuits/slicer.sp | StrongARM, SR latch, 5-bit current-DAC offset trim (two instances) |
| des28 | circuits/des28.sp | 2:8 deserialiser, two 1:4 chains on ck_rx dividers |
| ckrx | circuits/ckrx.sp | forwarded-clock receiver and switched-load delay line set by dly[6:0] |
| lane | circuits/lane.sp | the top that wires them (not a listed cell) |

## Results

RESULTS-TABLE

## Set-up and running

Two commands do all the set-up and running on a fresh machine (with the tools below):

    make lane     # the transistor lane at tt: block runs, codes, PRBS7 both ways; prints its
                  # figures and writes doc/img/eye_tt.png
    make test     # what CI runs (.ci/run): the project's tests, then 'signoff run' on every
                  # configuration in signoff/

Tools the project needs: ngspice (45) with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
numpy, scipy, matplotlib and pytest (pinned in `.ci/run`), and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that fails is listed, with its reason, in `signoff/pending`, which CI
prints.

## Layout of the repository

- `circuits/`: the blocks, one hand-written subcircuit a file, with the reason for each size.
- `bench/`: the channel generator and its generated netlist, the lane's block runs
  (`bench/blockruns/`, which choose the codes at each corner), and behavioural stand-ins
  (`bench/behavioural/`, development only, never used by a sign-off bench).
- `benches/`: decks of the blocks' own rows and tests.
- `kusk/`: the lane bench (`kusk/lane.py`) and the project's measurements, each with tests in
  `tests/`.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `doc/`: the design review table, the design failures met, and plots.
