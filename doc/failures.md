# Design failures

Each design failure met while building the lane, with its cause and fix. Figures are from
schematic ngspice runs at the corner named (development headers equal to the sign-off
command's). Sections: the lane bench, then each block.

## Lane bench (kusk/lane.py, standins/)

1. **Behavioural serialiser sent the wrong bits.** The first stand-in (XSPICE dividers, retiming
   registers and a mux tree) sent bits 0 and 1 of every byte from the previous byte; a second
   (a UI clock from both edges of ck_tx, a ripple counter and a loading shift register) did not
   count in order. Cause: not found (the event order of the XSPICE dividers and registers at a
   shared edge was the suspect). Fix: the stand-in was dropped and the lane was closed with the
   transistor `ser8` from the start, the other six blocks as stand-ins; then each block was
   swapped in. The lane's far-end checker found both faults (errors once a byte), which is how
   they were seen.
2. **txd changed on the serialiser's sampling edge.** The bench first changed txd half a period
   before ck200_tx rising, taking rising edges as the sampling ones; `ser8` samples on the falling
   edge, so txd moved exactly when it was sampled (it passed at tt by luck). Fix: txd changes on
   ck200_tx's rising edges and is sampled half a period later (a test holds it).
3. **The lane ran for hours.** With `.tran 2p ... 5p` every run took steps of at most 5 ps: the
   serialiser alone took 48 s for 20 ns. Fix: `.tran 10p` with the step left to the truncation
   error (the serialiser then takes 14 s for 20 ns); the replica-off run beside the lane, not in
   series; the sampling-phase scan as a small deck without serialiser, deserialiser and slicers.
   The whole transistor lane at tt then takes about 20 minutes.
4. **A behavioural controlled source named `ng` was read as a device.** ngspice takes a leading
   N as an OSDI device. Fix: renamed `eng`.
5. **The delay table's block run carried its own copy of the line.** It drifted 20 ps from the
   channel netlist. Fix: the block run includes `channel/channel.sp` (found on ngspice's source
   path), like the other block runs.
6. **`make lane` failed after a good lane run.** `signoff sim` exits non-zero while any row is
   missed or not yet measured (model_agreement has no model yet), so make stopped before copying
   the eye plot. Fix: the target counts the lane as run when it printed its figures line and wrote
   its plot afresh; a lane that crashes still fails the target.
7. **Corner figures moved between two runs.** The lane read clock and data crossings at 0.6 V at
   every corner; at 1.14 V and 1.26 V that is not mid-supply. Fix: crossings at vdd/2; the
   ss_hot echo figure moved from 19.9 to 19.7 dB, and the README and pending list carry the new run.
8. **The lane ran 22 ps away from the model's worst phase.** With the far clock placed from the
   model's clock flight and delay table, slicer E's instants in the tt lane came 20 ps earlier
   than planned at dly 118, so the lane ran at 0.168 UI against the model's 0.203 UI
   (schematic). Cause: the model's clock path is 23 ps longer than the same path simulated with
   a 10 ps largest step (its clock run takes steps up to 50 ps, and dly 118 is interpolated
   between codes measured 8 apart). Fix: a timing run of the serialiser and the clock path at
   the chosen code places the far clock. The tt lane then ran at 0.205 UI, and the bench prints
   the model's path error (`clock_path_model_error_ps`, 23 ps at tt). The model's clock run now
   takes a 10 ps largest step and reads every code's duty error (model, entries 7, 8 and
   11), and the path error came to 4.5 ps at tt and 4.0 ps at ss_hot.
9. **Echo rejection of 16.8 dB at tt with the logic's codes.** The RTL's calibration on the tt
   model ends at trim 12 and shp 7 with echo_timeout at all 16 phases, and the lane's calibrated
   residual is 126 mV pp against 877 mV pp with the replica off (schematic). Cause: on these
   parameters the shape error rises with shp (model.codes.shape_error at trim 12 and 0.203 UI:
   +29.5 codes at shp 0, +42.5 at shp 7), while the sequencer steps shp up when d is positive,
   so it walks to the far end. The static strength match (trim 12) is also 6 codes from the
   model's best transient match (trim 18, shp 0, 27.4 dB in the model). A turn that flags at a
   shp end finishes before the offset step, so os_e and os_o stay at 16 while the model puts
   the best codes at 15 (tt) and 12 (ff_cold, 8.8 mV untrimmed). ss_hot gives 15.0 dB and
   ff_cold 24.1 dB with shp 7 as well. Fix: open. The bench runs what the logic finds and prints
   the flags; the shape step's direction and the replica's shape range are not the lane
   bench's to change.
   With later revisions of the logic's shape step (96a7cc8, 17a1237) and of the hybrid
   (852cf4b), and the partner's txdrv as the far end, the lane gives 30.4, 30.1 and 29.0 dB at
   tt, ss_hot and ff_cold, with no echo_timeout at the lane's phase (doc/lane.md), so the row
   is met.
10. **The ff_cold lane took 30 CPU-min.** tt took 22.5 and ss_hot 19.9 CPU-min against a budget
   of about 25 (schematic, three runs one after another on a shared machine). Cause: ff_cold
   takes about 156 time points a ns against about 133 at tt, and the machine was busier. The
   same timing run cost 45 CPU-s against 20 to 23 at the other corners, and the same 16
   calibration turns 209 CPU-s against 120 to 135. A later tt run with newer revisions of the
   front-end and replica took 2288 CPU-s, with about 164 time points a ns in the lane against
   about 133 in an earlier tt study, and the same timing run at 44 CPU-s against 23 in the
   first tt run. A 20 ps largest step would save about a quarter but moves the ck_rx
   crossings by up to 8 ps, so it was not taken. With the partner's txdrv as the far end
   (entry 11) the tt bench took 3306 CPU-s: lane transient 2006 (9.4 CPU-s a UI), replica-off
   run 515, calibration 351, block runs 380, timing run 48, at a machine load of about 8 on 8
   cores. The far end adds 352 MOS transistors to the lane's 1625. Attempt 2: the replica-off
   run, which ends while the far end is parked, takes the far driver without its replica (its
   replica is off in park). On commit 5ed8287 the bench took 3108 CPU-s at ss_hot (replica-off
   run 373) and 3473 at ff_cold (replica-off run 500). The budget is still missed after
   attempt 2 (best figure 1806 CPU-s at ff_cold with the ideal far end, 3108 CPU-s at ss_hot
   with the txdrv far end). Attempt 3: the bench's clocks, txd bytes, far d_tx and neighbours
   are behavioural sources of time, which set no breakpoints (entry 14 and doc/lane.md, CPU),
   the far PRBS is 152 UI long, and the model's block runs went through a cache that the model
   bench at the same corner copied (model, entry 11; the cache is out again, entry 15). On commit 00416d6 the tt bench took
   2665 CPU-s and 32 min of wall time (lane transient 1461, replica-off 364, timing 53, block
   runs 510, calibration 267; machine load 4 to 14), against 3078 CPU-s in the sign-off run of
   eb32803, and the model bench after it 10 CPU-s. ff_cold took 2529 CPU-s against 3199 on
   cbed232. The budget is still missed after attempt 3 (best figure 2529 CPU-s at ff_cold).
   Attempt 4: the calibration runs in Verilator on one build a corner, the serialiser's reset is
   released one ck_tx period earlier, the echo window opens 8 UI after the first own word rather
   than 12, and the timing run is 13.5 ns long (doc/lane.md, CPU). On commit 9926e5a the tt
   bench took 2482 CPU-s and 35 min of wall time (lane transient 1532, replica-off 316, timing 38,
   block runs 467, calibration 121) and ss_hot 2421 CPU-s, both at once at a machine load of 6 to
   10, and ff_cold 2841 CPU-s at a load of 3 to 9, with the tt and ff_cold figures within 0.05 dB
   and 0.2 mV of those before. The parts the lane bench owns took 2006 CPU-s at tt against 2145,
   and the lane transient 67 time points a UI against 72. The budget is still missed after
   attempt 4 (best figure 2421 CPU-s at ss_hot). With the serialiser and deserialiser of 5c9082b
   (493 MOS against 886) and the model decks of e5ecc8f as well, the sign-off run of `.ci/run` on
   a fresh clone of 0912f06, alone on the machine, gave the lane 1874 / 1818 / 2021 CPU-s at tt /
   ss_hot / ff_cold (transient 1127 / 1050 / 1180, replica-off 229 / 220 / 279) and the whole run
   200.4 CPU-min and 31.0 min of wall time against 200 and 30. The ff_cold lane, 1771 s of wall
   time, is the run's critical path.
   Attempt 5: the replica-off run takes steps of at most 20 ps (doc/lane.md, CPU), the logic's
   Verilator build starts beside the block runs, and `make test` ran the tests beside the
   sign-off run. On 949e708 the replica-off runs took 187 / 168 / 236 CPU-s against 229 / 220 /
   279, but the machine's load rose, every other part took 5 to 10 % more CPU (lane transient
   1176 / 1101 / 1252, block runs 425 / 417 / 464), and the whole run took 217.1 CPU-min and
   31.1 min. The tests run before the sign-off again. On 04f0bc7, which also builds the logic at
   -O1 in one C++ file, the whole run took 210.9 CPU-min and 31.7 min, the lane 1863 / 1808 /
   2017 CPU-s. The budget is still missed after attempt 5 (best figure 200.4 CPU-min and 31.0 min
   on 0912f06); the main lane deck was the same in all three runs and took 1127, 1176 and 1163 CPU-s
   at tt.
11. **The far end was an ideal source.** It was 0 / vdd through 50 ohm with 150 fF, and the far
   receiver subtracted its own transmit with a copy of the same source into a quiet copy of the
   line. A real partner's R_out and edges change the echo and the eye (DR-9). Fix: the far end
   is `far_end` (model/decks/far_end.sp), the partner's txdrv at the corner's drv_z code with
   its replica on pg and ng. The far receiver subtracts the far end's own pad pulse from the
   model's far_next runs, superposed on the bits it sent, because a second far end and line
   would add another 540 MOS transistors to the deck. At tt the far receiver's eye is 349 mV.
12. **The far driver pulls the wrong way while it leaves park.** In a short tt run of the lane
   deck by hand (sign-off header), the far pad fell from 0.41 V to 0.07 V for about 300 ps
   after the switch from park mid to data mode, while the first data bit was a 1. Fix: the far
   end holds its first data bit for 2 UI after it leaves park, and those bits are not compared.
   The glitch is the driver's, on a mode change that data never sees.
13. **The far receiver could align to the far end's own bits.** Both ends send PRBS7, one
   sequence at two shifts, and the far receiver searched 160 alignments, more than the 127 of
   a period. In its known-answer test with nothing subtracted, that search found the far end's
   own bits at one of them and reported 0 errors over 127 bits. Fix: the alignment is searched
   over 0 to 16 UI of the near end's latency only, and the test now fails that receiver.
14. **A behavioural source ran away after its last point.** In a development run of the lane
   with its clocks, txd bytes, far d_tx and neighbours as behavioural `pwl(time, ...)` sources
   (tt, 40 UI of far PRBS), txd0 climbed to hundreds of volts after its last change, the near end
   sent other bits than the bench compared, and the far receiver saw one error in 33 bits with an
   eye of 5 mV. Cause: ngspice's `pwl` function goes on along its last segment beyond its last
   point, where a PWL voltage source holds. Fix: each such source gets a flat segment of 1 us at
   both ends, and a test reads one in ngspice 2 ns after its last point.
15. **A run cache shared between benches.** The model's block runs went through a cache keyed by
   what ngspice reads, so that the model bench copied the lane bench's runs at the same corner
   (commit 883090b; the model bench then took 10 CPU-s at tt instead of about 500). Cause of the
   removal: in this project's sign-off, benches share no results and write no cache, so that
   every bench's figures come from its own runs. Fix: the cache was reverted; the model bench
   runs its block decks again.

## Channel

Failures met while building `channel/channel_gen.py` and `channel/channel.sp`, with cause and fix.

1. **Loss counted twice.** The first model put R = R_dc + K·R_s/W (DC resistance plus a pure
   sqrt(f) skin term). For a 4 µm trace the skin depth at 800 MHz (2.3 µm) is half the thickness,
   so both terms described the same current and the trace came out too wide. Fix: the strip's
   internal impedance is a copper slab fed from its face towards the ground,
   ρ·k·coth(kT)/W, whose DC limit is R_dc and whose high-frequency limit is R_s(1+j)/W, plus the
   ground return R_s(1+j)/(W+2h). The ladder (R_dc and three R||L branches) is fitted to that.
2. **Skin branches poor at the band edges.** Three R||L branches with corners only inside the band
   missed sqrt(f)·(1+j) by 20 % at both ends. Fix: corners placed beyond the band (15.85 MHz,
   1 GHz, 12.59 GHz); the ladder is within 6 % of the internal impedance from 10 MHz to 6 GHz.
   Two dielectric R-C branches did the opposite: corners beyond the band left G 36 % low in the
   middle; corners at 0.3 and 3.5 GHz hold G within 9 % from 200 MHz to 5 GHz.
3. **The internal reactance was missing from the review's echo.** The review computed Zin
   87 Ω ∠−21° at 800 MHz from R alone with 4 Ω DC resistance. A trace that really loses 4 dB in
   20 mm has 22.7 Ω DC, and its skin effect brings an internal reactance as large as its
   resistance: Zin is 72.7 Ω at DC and 124.8 Ω ∠−6.2° at 800 MHz (121.3 Ω ∠−10.8° with 150 fF at
   each end); the echo share Zin/(Zin+50) runs 0.59 → 0.72 rather than 0.52 → 0.64. Not a fault of
   the model; the hybrid's replica shaping is to be fitted to this channel, not to the review's
   figures.
4. **A TDR cannot show Z0 on this line.** With R about 1.8 ωL at 800 MHz and more above, the
   step's reflected level climbs from the first picoseconds (64 Ω 10 ps after a 10 ps edge).
   Fix: Z0 = sqrt(L/C) is checked on a copy with the conductor loss shorted (input impedance at
   800 MHz with 50 Ω at the far end, 49.8 Ω, and delay 125.0 ps).
5. **Input impedance sign.** The first Zin helper took the source's 50 Ω off twice and gave a
   negative resistance. Fix: with 1 V through 50 Ω, V = Zin/(Zin+50), so Zin = 50·V/(1−V); the
   test holds the header's figures against ngspice's.
6. **DC in the nodal solver.** The generator's own AC solver inverts the inductors' admittance and
   is singular at 0 Hz. Fix: 1 kHz stands for DC (the test reads DC from an ngspice operating
   point and agrees to 0.1 Ω).
7. **ngspice `ac lin 2` writes a single point.** A two-point test sweep silently had one
   frequency. Fix: sweeps of three or more points, and the test checks the row count.
8. **The ground return had no low-frequency limit.** The return was the thick-plane form
   R_s(1+j)/(W+2h), whose inductance grows as 1/√f, and the lowest skin branch (15.85 MHz)
   carried it down: the ladder's series inductance was 10.9 times the external L at 10 MHz and
   13.8 times at 1 MHz, and the group delay of S21 at 100 MHz was 236.9 ps against 125 ps (old
   generator's nodal analysis, rerun). Cause: a semi-infinite conductor has no DC limit. Fix: the
   return is a copper plane 3 µm thick over the loss-equivalent width of the image current
   (8.96 µm), ρ·k·coth(k·t)/W_r, which tends to R_dc plus μ0·t/(3·W_r) at DC. The series
   inductance at 10 MHz is now 1.61 times the external L and the group delay 158.7 ps (ladder,
   own nodal analysis and ngspice).
9. **The slab overstated the strip's internal inductance.** The strip was a one-dimensional slab
   fed from one face, whose DC internal inductance μ0·T/(3·W) was 442 nH/m for the 3.79 × 4 µm
   strip, against about 50 nH/m for a square bar. Fix: the strip is a round wire of equal area
   (Bessel law), which keeps R_dc exact and gives μ0/8π. With both fixes the ladder's R and X per
   length follow the law within 0.25 % and 0.12 % from 10 MHz to 6 GHz (ngspice, open and
   shorted far end).
10. **The refit moved the loss to DC resistance, and with it the echo.** Once the internal
   impedance is bounded, 4.0 dB at 800 MHz needs 55.1 Ω of DC resistance over 20 mm (W 2.71 µm,
   T 3 µm): the loss splits into 3.91 dB of DC resistance, 0.04 dB of skin effect and 0.04 dB of
   dielectric, and S21 is already −3.81 dB at DC. Zin with a 50 Ω far end is 105.1 Ω at DC and
   96.9 Ω ∠−15.3° at 800 MHz (93.3 Ω ∠−19.1° with 150 fF at each end), so the echo share
   Zin/(Zin+50) runs 0.678 → 0.665 instead of 0.59 → 0.72. Not a fault of the model: the replica's
   equaliser and the front end's weights were fitted to entry 3's figures and must be refitted:
   on this channel `hybrid_ac` reads 9.3 dB of shaping rejection at tt with the trim at code 31
   (schematic, dev configuration), where the README gives 19.2 dB on the old channel.
11. **A skin branch fitted to zero during the width search.** The non-negative fit of the three
   R||L branches dropped a branch for trial widths far from the result (0.5 µm and 50 µm), and a
   zero resistor cannot be written. Fix: the width is bracketed on the law's continuous line
   first and then solved on the ladder within ±10 %; the generator stops if a branch is zero.

## Transmit side of the hybrid: txdrv, repdrv, pad_esd

Each entry: what failed, the cause, the fix (or why it is still open). Runs are schematic
(ngspice, IHP SG13G2 models, dev corner headers tt / ss_hot / ff_cold).

1. **Pull-up legs missing from half the base segment (R_pu 88 ohm against R_pd 50 ohm).**
   Cause: the base half-A PMOS enable was driven from `not mode0` buffered twice, i.e. high in data
   mode (enable off). Fix: the PU-A enable gate is `mode0` (low in data and park mid).

2. **drv_z could not reach 50 ohm at ss_hot with 4-leg steps (code 15 gave 49.3 ohm, no margin).**
   Cause: R_out moves -12.5 % / +14.5 % over the corners (82 % poly, 18 % MOS); 152 + 4..60 legs
   covered too little. Fix: 148 base legs and steps of 5 legs (2.8 %): tt code 7, ss_hot 13,
   ff_cold 2, with two codes of margin at each end.

3. **Pre-driver 3x slower than hand estimates (pg 20-80 % in 140-180 ps, d_tx to pad 350 ps).**
   Cause: wide single-finger devices (ng = 1, 64-176 um) are slow in the kit model (a 176/64 um
   inverter into 1 pF: 110 ps with one finger, 31 ps with 8-16 fingers). Fix: every pre-driver
   device gets fingers of about 4 um (`ng` from the width). pg now 35-40 ps, pad edge 57-76 ps.

4. **pg load larger than the gate count suggests (1.9 pC a transition with 3.3 um data PMOS).**
   Cause: Miller charge of the legs' gate-drain overlap. Fix: data devices narrowed to 2.2 um (P)
   / 0.8 um (N) with enables twice as wide (static, no load on pg/ng); the poly shortened to keep
   ~9 kohm a leg. PU-PD mismatch stays within 1.5 % at every corner.

5. **AC "gate-drive" trick for E(f) measured feed-through, not the echo.** Cause: with the legs in
   a static state the data devices are in deep triode; an AC signal on pg reaches the pad mostly
   through Cgd and a tiny gm*Vds, which depends on the replica's own Vds. Fix: the fit uses output
   admittances (E = Zin/(Zin + Z_out)); the bench measures E_rep/E_pad from isolated switching
   edges (spectra of d(pad)/dt and d(rep)/dt).

6. **Shaping fit stalls near -35 dB (linearised model).** Cause: the channel's input impedance
   rises over decades (DC resistance 22.7 ohm, skin corner near 16 MHz) and no one- or two-pole RC
   section copies the slow rise at 10-50 MHz without tens of pF at a 4x impedance level; the
   optimiser prefers a high-impedance load (Rt 2 kohm) to keep the capacitors small. Kept: Rt
   1 kohm (between the 4x scale and the high-impedance optimum), two R||C sections.
   Open: three sections or a tapped RC line for the low end.

7. **Switching replica leads the pad by ~15 ps near 1.2 GHz (shaping error -17 dB, PRBS
   residual 185 mV pp at tt = 10 dB rejection).** Cause: the series shaping resistors put the
   replica legs at a different Vds swing than the main legs (x swings 0.13-1.06 V against the pad's
   0.24-0.95 V), so the legs' switching transient differs from the linearised model the fit used;
   the linear fit also matched the static-state admittances only. Partial fix: C1 halved
   (0.74 -> 0.38 pF): -18 dB. Still open (blocks DR-1's -36 dB and the 24 dB echo row): fit against
   the switching response (iterate the network with the edge-FFT ratio as the target), keep the
   replica legs at the pad's voltage swing (shaping after a unity-scale copy of the load, or a
   replica load whose DC part equals 4x Zin and a separate RC equaliser at rep), then re-run the
   phase sweep (DR-2) and the corners.

8. **Replica trim used the whole range for corner drift (rep_trim codes tt 18, ss_hot 3, ff_cold 31;
   calibrated echo 252 mV pp at ss_hot, one bit error).** It looked like a replica whose echo share
   moves +-30 % against the pad's, but the replica tracks: with the main driver at 50 ohm the static
   echo difference at code 16 is +3.2 / +5.4 / -0.9 mV (tt / ss_hot / ff_cold) and the codes are
   18 / 19 / 16. Cause: the lane script puts `.param drvz=<code>` in front of the block run, and the
   deck's own `.param drvz=7` came later; ngspice keeps the last of two .param lines of one name, so
   every corner was trimmed at drv_z 7, where the main driver is 58 ohm at ss_hot and 44 ohm at
   ff_cold, and the trim copied that R_out; the lane then sent at drv_z 13 / 2 with those codes.
   Fix: the block run sets no drvz of its own (a hand run adds the .param). Echo residual at the fe
   output, far end parked mid, near end PRBS7, worst over 16 sampling phases: ss_hot 380 -> 226 mV
   pp, ff_cold 228 -> 182 mV pp, tt unchanged (181 mV pp, same code).

9. **Open: the replica's lead over the pad depends on the corner.** Spectra of isolated edges at tt
   show the replica leading by 9-13 ps from 700 MHz to 1.2 GHz with |E_rep/E_pad| up to 1.04
   (shaping error -19 dB); at ss_hot it is -27 dB without change. A 41 fF cap_cmim from rep to vss
   (about 10 ps with the node's ~230 ohm) gave -30 dB at tt but -20 dB at ss_hot: the shaping
   network's RC (rppd and cap_cmim) moves with the resistor and capacitor corners (slow at
   res/cap wcs), while the channel, pad capacitance and the main driver's 50 ohm do not (ff_cold
   -19 dB with the cap). Worse, the same cap raised the residual at the fe output (worst phase) from
   181 to 267 mV pp at tt and from 226 to 299 mV pp at ss_hot: the residual at the slicer input is
   dominated by the fe's own response to the near edge (a -40 mV dip when d_tx_b switches about
   220 ps before the pad, then the pad's common-mode step through unequal np/nr paths), and the
   replica's lead partly offsets it. Not committed. The shaping target should be the residual at
   the fe output over the sampling phase, not E_rep/E_pad alone; a corner-proof delay match also
   needs time constants that do not move with the resistor and capacitor corners.

10. **tx_ref from a chain of two small inverters did not track the pad.** With loads sized to meet
   the pad at one corner, tx_ref's crossing error was +24 / +57 / +4 ps (tt / ss_hot / ff_cold): the
   small stages' delay moves with the MOS corner far more than the pad's delay after pg (51-56, 62,
   43-53 ps). An rppd and MIM delay after one small inverter then put the two edges 30 ps apart.
   Cause: a slow edge into the second stage made its delay depend on its threshold. Fix: tx_ref is a
   1/16 copy of the pg driver, fed from p2, followed by one rppd and MIM delay; -4 / -2 / -11 ps worst
   into a 3.4 kohm probe load (schematic, development runs).

11. **A series equaliser between the leg node and rep lost a quarter of the swing.** With x - 1 kohm -
   rep and the front-end's input on rep, rep swung 0.28 .. 0.97 V against the pad's 0.15 .. 1.05 V and
   the residual at the slicer input was 212 mV pp at the worst phase (11.5 dB, tt, PRBS run).
   Cause: the front-end's 8 kohm input divides with the series arm. Fix: on the refitted channel the
   load falls with frequency, so the leg node itself carries the load at 4x impedance, with the RC
   branch for the shape, and is rep (doc/hybrid.md). 18.8 dB in the same run.

12. **The far driver's output capacitance sets a slow echo tail.** The RC branch fitted with an ideal
   50 ohm far end (314 ohm, 144 fF) left the pad 25-37 mV below rep for 0.5 ns after each edge; the
   same step with an ideal far end settled in 0.4 ns. Cause: the parked driver's legs give it about
   2 pF of output capacitance (41.6 ohm at -21 deg at 800 MHz). Fix: refit with the driver far end
   (1 kohm, 256 fF): 22.3 dB worst over 16 phases on a PRBS run at tt (development deck).

13. **Front-end gate common mode 100 mV apart between near states.** The reference node e swung less
   than the pad, so equal arms (6 kohm) left np at 0.73 V sending 0 and 0.83 V sending 1. Fix: the
   reference arms are 4.3 kohm, set from the measured swings.

14. **Bench: the first 0.5 ns of the hybrid transient was not at rest.** The slicer held in
   evaluation starts from a balanced operating point and resolves in the first picoseconds; its kick
   moved the slicer input by 246 mV, settling in 0.5 ns, and the first step read it as residual
   (11.3 dB). Fix: the pattern starts at 1 ns.

15. **Echo row, attempt 1: echo rejection below 24 dB (hybrid bench, schematic, no mismatch).** tt 21.2 dB (75.4 mV pp
   calibrated against 861 mV pp off, worst phase 0.5 UI, drv_z 8, trim 14, shp 0); ss_hot 16.1 dB
   (113.8 mV pp against 727 mV pp, drv_z 15, trim 16, shp 0); ff_cold 23.6 dB (60.3 mV pp against
   917 mV pp, drv_z 3, trim 12, shp 4). The shape search ends on code 0 at tt and ss_hot
   so the bank's nominal C is too large for the search's criterion, and at ss_hot the far
   driver sits at the end of its drv_z range (60.3 ohm at code 7). The residual is largest within
   0.2 UI of the pad's crossing. Analysis and the following attempts: entries 16 to 20.

16. **Shape search ended on code 0 at tt and ss_hot, and the residual was 75 mV pp at tt.** The
   split of the tt residual (development decks on the bench's circuit, schematic): the AC admittance
   of rep against the pad's, scaled by the legs' ratio, was 10 % low near 1.2 GHz; a static-state
   linear model of that mismatch alone predicted 98 mV pp, the switching difference 48 mV pp of the
   opposite sign, the front-end's own response 9 mV pp, the static step 5 mV. The tx_ref path moved
   pad - rep by under 3 mV. Cause: disabled legs. A disabled leg loads its node with 10.5 / 8.1 fF
   (sending 1 / 0) against about 3.5 fF enabled, and the replica had 17 disabled of 60 where a
   scaled copy of the main's 35 of 223 would have 8. Removing 11 disabled replica legs in a probe
   deck took the tt residual from 76.8 to 41.0 mV pp, the largest single item. Because the main's
   disabled count follows drv_z (0 at ss_hot, 60 at ff_cold), the capacitance rep needs moves by
   about 100 fF between corners, beyond a branch-only trim. Fix: entries 17 to 21.

17. **Echo row, attempt 2: legs with the enable next to the poly, R_x in rhigh.** With the enable
   between the data device and the poly a disabled leg shows 7.3 fF. With R_x and R2 in rhigh and the
   node and branch capacitance refitted: 29.2 dB at tt, 29.1 dB at ss_hot, 23.9 dB at ff_cold
   (development runs, trim from operating points, best shp). Cause of the miss at ff_cold: node
   capacitance short by about 80 fF, which the branch bank does not reach (23.3 to 23.9 dB over all
   codes). The leg order was dropped as well: it doubled pg to pad (55 to 105 ps) and the 20-80 %
   pad edge at tt, because the internal node must charge through an enable whose gate drive follows it.

18. **Echo row, attempt 3: node and branch banks on shp, open steps floating.** A node bank on rep
   and a branch bank, both thermometer-switched MIM steps to vss, sized from per-corner transient
   fits of plain capacitors: 25.0 dB at tt, 23.0 dB at ss_hot, 30.5 dB at ff_cold (development runs).
   Cause: an open step's plate floats, follows rep down on each falling edge and clamps on its
   switch's drain junction, so the step acts as connected on falling edges only. Fix: a small PMOS
   keeper per step holds an open plate at a mid-rail divider; 30.8 / 26.8 / 30.5 dB with the same
   steps. The open steps' series parasitics (about 1.5 fF per um of switch) raised code 0's node
   capacitance from 24 to 50 fF, so the banks were redesigned from their effective values.

19. **Echo row, attempt 4: codes where the logic's search lands.** The logic's offset-free
   difference picks the branch, not the node capacitance (its thresholds are 1.25 UI and more after
   the edge), so at ff_cold it stopped at code 5 where the node bank gave 49 to 75 mV pp. The node
   table was placed on the codes the difference chooses at each corner (tt 2, ss_hot 0, ff_cold 5),
   with the front-end's weights of entry 2 of the front-end section: hybrid bench 30.67 dB at tt,
   27.77 dB at ss_hot, and 30.35 dB at ff_cold (development run).

20. **Echo row, attempt 5: banks re-centred on the tt code.** Both banks moved down one code so that
   tt lands on 3, ss_hot on 1 and ff_cold on 6, each with a code of range on either side: hybrid
   bench 31.36 dB at tt (25.5 mV pp, trim 19, shp 3), 28.59 dB at ss_hot (30.1 mV pp, trim 28, shp 1),
   30.28 dB at ff_cold (30.9 mV pp, trim 18, shp 6), the slicers' kick included (schematic).
   What is left at tt: pad - rep through the front-end 24.0 mV pp, the front-end's own part 1.9 mV,
   the static step 2.6 mV; the replica crosses within 0.5 ps of the pad. Most of it is a ringing
   of 300 to 400 ps period after each own edge, the line's round trip against the far driver's
   capacitance, which a lumped RC replica cannot copy. With the front-end's short tail (front-end
   entry 3) the bench gives 31.30 dB at tt, 28.94 dB at ss_hot and 30.59 dB at ff_cold; 16 mismatch samples at tt give 29.28 to 32.05 dB.

21. **Bench: an operating point after a transient started from a wrong state.** Every transient
   after the first began with the pad at 2.18 V and settled in about 0.5 ns, and an operating point
   after a transient gave c1 - c0 = 1370 mV. Cause: the three-line channel's coupled inductors.
   After a transient the operating point is wrong with source stepping and with gmin stepping alike,
   and the line's own nodes disagree at DC (far pad 1.29 V against 0.79 V, the near end of line 2
   0.49 V against 1.00 V), while on the single-line channel of the replica bench, which has no K
   elements, a transient after a transient matches a fresh run at the same codes within 0.3 uV. We
   take it that ngspice keeps the last transient's integration state in the coupled inductors' DC
   load (not checked in its source). Fix: the bench sets codes by alterparam and runs `reset` before
   every analysis that follows a transient. reset also drops options set in the control block, which
   had made each operating point 5 s instead of 1.6 s; the options (klu, gminsteps=0, reltol=2e-3)
   are now in the netlist. gminsteps=0 gives the same operating points within 2 uV at three corners,
   and reltol=2e-3 the same residual within 0.1 mV at tt.

22. **Bench: the first kick measure was the slicer loading the echo.** The slicers' kick was first
   read on the replica-off run (clocked against held): 3.6 mV with the input at -430 mV and -4.8 mV
   at +380 mV, a share of the input rather than a kick. Fix: the kick run uses the calibrated codes;
   its spread at each slicer's instants is 0.07 mV at tt.

23. **DR-9: the far driver at its drv_z ends misses the echo row (hybrid bench, tt,
   `--at farz=0,15`, schematic).** Far code 0 (63.2 ohm): 22.37 dB, trim 25, shp 7; far code 15
   (41.9 ohm): 22.54 dB, trim 15, shp 0; at the code nearest 50 ohm (49.7 ohm) 31.30 dB. Cause: a far
   end 26 % or 16 % off 50 ohm reflects part of the echo after the round trip, a delayed echo that the
   lumped replica cannot copy; the shape search runs to its ends. Not a fault of the hybrid: drv_z
   holds the far R_out within 3 % (0.03 to 1.3 % in the txdrv bench), which is the plan's answer to
   DR-9. Recorded as run by hand.

24. **The pad's falling edge took 80.7 ps at ss_hot (txdrv bench, row 40 to 80 ps).** With pg and ng
   switching in 50 to 60 ps, the pad fell in 80 ps and rose in 60 ps, and ng rose at the same instant
   as pg, so the legs' NMOS turned on while their PMOS were still on. Fix: ng's last PMOS 80 um (from
   64 um) and p2's NMOS 34 um (from 24 um), so ng rises faster and pg rises earlier: 77.3 ps at ss_hot,
   73.7 ps at tt, 74.0 ps at ff_cold (development runs of the bench's pattern at the bench's codes).
   Tried and dropped: ng's PMOS alone at 96 um (79.1 ps), and pg's PMOS at 220 um with ng's at 80 um
   (79.6 ps, tx_ref 13 ps off the pad at ss_hot).

25. **Driver power, attempt 1: the pre-driver trimmed (row at most 3.6 mW).** The sign-off run gave
   4.27 to 5.45 mW, worst at ff_cold. pg's last NMOS at 48 um, p2's stage at 16 / 44 um and p1's at
   5.5 / 14 um (fan-out near 4 after the pg driver) gave 4.21 mW at ss_hot against 4.27 mW, with the pad's
   rise slowed from 67 to 71 ps (development run of the bench's pattern). Not kept.

26. **Driver power, attempt 2: where the power goes.** The bench's near driver was split onto three
   supplies (legs, the pg chain's last three stages, the ng chain's last three) in a development copy
   of the bench, same pattern and window:

   | Part, mW | tt | ss_hot | ff_cold |
   |---|---|---|---|
   | legs | 3.04 | 2.69 | 3.38 |
   | pg chain | 1.13 | 0.99 | 1.30 |
   | ng chain | 0.48 | 0.42 | 0.55 |
   | decode, first gates, tx_ref copy | 0.21 | 0.18 | 0.23 |

   Sending 1, the legs drive vdd/2 of the parked far end through 50 + 55 + 50 ohm (the line's DC
   resistance included), about 4 mA; half the window at that current is 2.3 to 2.6 mW, and the rest
   of the legs' share is the line's and the pad's charge after each rising edge. The legs alone leave
   0.56, 0.91 and 0.22 mW for the pre-driver at tt, ss_hot and ff_cold, while pg and ng carry about
   1.45 pF of leg gates (223 main and 60 replica legs, Miller included), which takes at least 0.9 mW at
   1.26 V and four transitions in eight UI. The row cannot be met by trimming the pre-driver.

27. **Driver power, attempt 3: fan-out about 4.5 in both chains.** p1 5 / 12.5 um, p2 24 / 44 um, pg's
   NMOS 56 um, n1 2.2 / 5.6 um, n2 7 / 18 um: 5.37 mW at ff_cold against 5.47 mW, and tx_ref's crossing
   moved to 21.8 ps off the pad's there (development run). Not kept. Still missed: 4.27 mW at ss_hot,
   4.87 at tt and 5.47 at ff_cold on the kept driver (entry 24). Meeting 3.6 mW needs far less gate
   charge on pg and ng (a larger MOS share of each leg, with fewer gates and a new replica fit), or a
   budget that counts the line's static share apart.

28. **Rep crossed 2.5 ps ahead of the pad at ss_hot at the searched codes (replica bench, row 2 ps).**
   Once the replica bench used the searched codes (block benches, entry 8), the skew was 0.6 ps at tt
   (shp 3), 2.5 ps at ss_hot (shp 1, rep early on both edges) and 1.6 ps at ff_cold (shp 6). Fix: node
   step 1 from 7 to 28 fF and step 5 from 32 to 11 fF, so codes 1 to 4 gain about 19 fF and codes 5 to
   7 keep their totals. Rep now crosses 0.94 / 0.26 ps (falling / rising, tt), -0.05 / -0.96 ps
   (ss_hot) and -0.01 / 1.47 ps (ff_cold) from the pad, and the hybrid bench gives 30.54, 32.50 and
   30.57 dB. A step of 16 fF (the first try) left 1.96 ps at ss_hot. The AC rows moved the other way
   (entry 31).

29. **AC rows, attempt 1: the code that was best in AC (hybrid_ac; shaping at least 36 dB at tt,
   rep/pad within -30 dB of E(f) at every corner).** With shp scanned over its eight codes at near 0,
   the best code scored 29.7 dB at tt, and rep/pad reached -27.7 dB at ss_hot (sign-off run of the
   previous revision). The trim was three codes low at ss_hot (block benches, entry 9).

30. **AC rows, attempt 2: the searched codes.** With trim and shp searched as in the hybrid bench
   (block benches, entries 8 and 9) and the node bank as fitted, rep/pad came within -31.2, -33.0
   and -37.4 dB of E(f) (tt, ss_hot, ff_cold), so the transfer row was met, and the shaping figure at
   tt was 32.7 dB (39.0 dB at near 0). At near 1 rep/pad droops above 700 MHz (0.968 at 1.1 GHz
   against 0.984 at near 0, with a phase lag of 1.3 against 0.6 degrees; development copy of the
   bench at the same codes). A likely cause, not yet checked by a run without them: the replica has 12
   disabled legs at trim 19 where the main's 35 scaled by 188 / 48 would be 9, and a disabled leg's
   hidden node behind its 7.8 kohm poly is lossy near 1 GHz and larger when the near end sends 1
   (10.5 against 8.1 fF). This node bank left rep 2.5 ps ahead of the pad at ss_hot (entry 28).

31. **AC rows, attempt 3: node step 1 raised (entry 28).** hybrid_ac at the searched codes: shaping
   29.3 dB at tt (shp 2), rep/pad -28.3, -29.5 and -37.5 dB against E(f) (tt, ss_hot, ff_cold). At the
   hybrid bench's tt code (3) a development copy gives 28.7 dB and -27.8 dB. The node step that puts
   rep's edge on the pad's at ss_hot, and raises the hybrid bench's echo rejection there from 28.9 to
   32.5 dB, moves the small-signal match at the static states the other way. Kept for the crossing and
   echo rows. Still missed: hybrid_shaping (best 32.7 dB, attempt 2) and hybrid_transfer at tt and
   ss_hot (best met, attempt 2, with rep 2.5 ps ahead at ss_hot). Meeting all of them needs a replica
   whose disabled legs and junctions follow the main's at every corner, not only a linear node bank.

32. **Bench: a hybrid run took 85 CPU-s at tt and 120 with three shp probes (CI leaves it 60).** A tt
   run alone took 84.5 CPU-s: four netlist loads of about 3.2 s, mostly the kit's MOS subcircuits,
   each of which carries its own model cards; four DC analyses of two points, about 2 s each, whose
   operating points meet a singular matrix and fall back to source stepping; and four transients of
   about 6000 Newton iterations at 10 ms. Fix, in the transients:
   - The held slicer clocks are plain sources (`.if` on ckick). A pulse source with equal levels still
     cut the time step at each of its corners, 557 time points against 483 in 9.2 ns.
   - abstol 1 nA and vntol 10 uV. A time point then takes 2.4 Newton iterations in place of 2.9, and
     the residual at every phase stays within 0.1 mV.
   - The replica-off run has an 80 ps step limit. Its worst-phase span is 907.1 mV at 80 ps, 20 ps
     and 5 ps alike.
   - The trim search starts at code 18, one DC analysis fewer at tt and in its samples.

   Run one after the other under similar load (load average 4 to 6), tt took 60.7 against
   93.0 CPU-s and ss_hot 79.3 against 128.3 CPU-s; a second tt pair under more load took 85.0
   against 105.6 CPU-s. A tt run now takes about 4700 Newton iterations against 7000, about
   61 CPU-s alone by that count, so the row of the budget is not yet shown to be met. The figures
   before and after are in the hybrid note. Tried and dropped:
   - A 40 ps step limit on the shape probes. The tt residual moved 0.3 mV further from a run at 5 ps
     (27.21 mV), and each shape difference by 0.2 mV, more than ss_hot's -0.13 mV at shp 1.
   - A 40 ps step limit on the kick run. The kick is read where a clock crosses mid-rail, on the
     slicer's own kickback, and its spread read 1.2 mV against 0.15 mV at 20 ps.
   - The pattern starting at 0.4 ns. The evaluating slicer has not settled by then (entry 14), and
     the residual read 25.25 mV.
   - ngspice's optran in place of the reloads (the operating point diverged), srcsteps = 8 (no
     operating point) and rshunt = 1e12 (still singular).

   The reloads stay. Entry 21's cause is now checked against ngspice's source: the inductor load
   stamps each coupling as M times the integration coefficient ag0 in every analysis, DC included,
   and ag0 keeps the value of the last transient step. A later ngspice source clears it when a
   transient ends.

33. **Bench: the retries never ran, and the replica bench found no operating point at ss_cold.** The
   hybrid, replica and hybrid_ac benches ran an analysis again with gmin stepping when it left no
   plot. An aborted DC sweep still leaves one, so the retry was skipped and the control block went on
   with missing vectors. At ss and -40 C (a crossing outside CI) the replica bench's first operating
   point of the bench circuit fails with source stepping, also with gmin raised to 1e-10 or 1e-11 S.
   After that failed try gmin stepping failed as well, while on a fresh load it converged. signoff
   voids a run on any ngspice error, so a retry cannot rescue a sign-off run in any case. Fix: each
   check counts the points of the analysis's plot, and below 0 C at the low supply the hybrid and
   replica benches use gmin stepping from the start (their control blocks read the temperature and
   the supply). The replica bench at ss_cold then gives trim 8 and shp 0, swing error 6.65 %, skew
   19.87 ps, rep off 31.1 mV and 0.94 mW in 214 CPU-s (`signoff sim CONFIG replica --corner ss_cold`,
   a copy with the crossed corners). Gmin stepping at every corner was not kept: the replica bench
   took 184 CPU-s at tt with it against 74 CPU-s without, with the same figures. Still open: the
   hybrid bench at ss_cold now passes its first operating point but stops at the first trim probe,
   whose near-0 point (the second of its DC sweep) finds none on the replica's junction
   (d.xrep.xjn.d1).

34. **Echo row with the specification's far end and DRV_Z at its reset code: 19.1 to 23.7 dB.**
   The hybrid bench with the specification's far end (vdd/2 through 50 ohm with 150 fF) in place of
   the partner's parked driver gave 23.71, 22.98 and 19.07 dB at tt, ss_hot and ff_cold with the near
   driver at drv_z 8, and 24.12, 22.72 and 18.44 dB at the codes nearest 50 ohm (7, 13, 2). The shape
   search ended on shp 0 at every corner. Cause: one shp code moved the node and the branch
   capacitance together, fitted to the driver far end, whose legs put about 1.5 pF on its pad. With
   the specification's far end the branch must fall to about 60 fF while the node stays, and at
   ff_cold the node must stay about 80 fF above tt's, so no code served. A plain-capacitor grid
   (`tools/fit_replica.py search` and its development copies, both far ends, three corners) showed
   that the node needed follows the replica's scale s = (29 + trim) / (148 + 5 drv_z) alone (about
   60 fF at s = 0.255, 150 fF at 0.29), and the branch the far end alone. Fix: shp2 is a node level
   that the logic sets from s after each strength loop, and the shape loop searches the branch index
   shp1 shp0 over 60, 109, 198 and 278 fF. Hybrid bench after the fix: 27.92, 28.87 and 30.14 dB with
   the specification's far end at drv_z 8, and 30.20, 29.82 and 30.14 dB with the driver far end at
   the codes nearest 50 ohm (development runs, schematic; doc/hybrid.md).

35. **Bench: the replica bench found no first operating point at ff_cold after the bank change.**
   With the node level and branch banks of entry 34, the first operating point of the trim search
   at ff_cold failed without gmin stepping (source stepping, then the transient operating point),
   and signoff voided the run, although the retry with gmin stepping converged and the search went
   on. The operating point started from shp 3, 2 and 6 alike failed. Fix: the replica bench uses
   gmin stepping from the start below 0 C at any supply, as it did at ss -40 C. The ff_cold run then
   took 61 CPU-s and gave trim 18, shp 7, swing error 2.22 % and skew 1.44 ps (development run,
   schematic).

36. **Lane echo row at ff_cold, 23.60 dB, on the first branch steps (60, 109, 198, 278 fF).**
   The sign-off run of .ci/run on 0074360 missed echo_rejection at ff_cold (23.60 dB; tt 26.63,
   ss_hot 24.23). The logic, calibrating on the model at its worst phase, ended on branch index 1
   at ff_cold and tt and on 0 at ss_hot, where the hybrid bench's search ends on 3, 2 and 2. Cause:
   the logic's early thresholds sit 1 to 3 UI after the echo's crossing, where most of the branch's
   part of the residual has decayed (R2 times the branch is 0.1 to 0.45 ns), so at some phases d
   changes sign one or two indices low. With indices 1.8 times apart that cost up to 6.5 dB (index 1
   at ff_cold gives 23.60 dB in the hybrid bench as in the lane). A reading of the bench's own
   waveforms at the logic's positions had not shown it, because the pattern's rising edge comes 6 UI
   after the falling one and the late thresholds of the second early position fell after it. Fix
   tried: the branch indices placed where a low landing costs least, 59, 187, 237 and 297 fF (index
   0 for the specification's far end, indices 1 to 3 for the driver far end), and the extra node of
   the small branch on index 0 alone; entry 37 gives what it left. The slicer bench's shape code
   moves from 4 to 2, the code the fe bench holds. The same sign-off run gave 2.614 mV as the
   smallest trim step of the slicer's mismatch run (sample 17, row at least 2.67), with 2.614 mV
   again at shp 2: the front-end's new bank comes before the slicers in the netlist, so ngspice
   drew other dies for the 24 samples (the slicer's previous switch sizes give 2.49 mV on them).

37. **Logic bench, block_ff_cold at 22.98 dB, on the second branch steps (59, 187, 237, 297 fF).**
   With those steps (entry 36) the hybrid bench gave 29.31, 28.58 and 29.14 dB with the driver far
   end and 27.87, 29.03 and 30.06 dB with the specification's far end, hybrid_shaping 36.43 dB at tt,
   but the logic on the model walked down to index 0 at some phases with the driver far end: 22.98 dB
   in the model at ff_cold (phase 0.375), 24.55 dB at tt and 24.86 dB at ss_hot. Cause: the same
   low landing as entry 36, now onto 59 fF. Fix: index 0 at 114 fF and 50 fF more branch at every
   index of level 1 (114, 189, 239, 294 fF at level 0; 164, 239, 289, 344 fF at level 1). Hybrid
   bench: 29.98, 30.55 and 30.03 dB with the driver far end, 30.72, 30.18 and 28.62 dB with the
   specification's far end at drv_z 8; logic bench 0 failures, its block cases 27.1 dB or more in
   the model. hybrid_shaping fell back to 34.86 dB at tt. The sign-off run of .ci/run on c90b71b
   then met the lane's echo row at every corner (26.92, 27.43 and 26.41 dB), with the logic landing
   on index 0 at the model's worst phase at all three. The front-end's bank drew new dies for the
   slicer's mismatch run once more: the smallest trim step came to 2.681 mV (met) and the offset after
   trim to 12.41 mV in sample 8 (row at most 12, 10.91 mV on the draw before).

38. **Lane echo at 26.4 to 27.4 dB: the logic's shape difference landed on branch index 0.**
   The sign-off runs of .ci/run on c90b71b and 34af7cc met the echo row but missed the 30 dB
   stretch at tt and ss_hot, where it had held (32.9 and 32.1 dB on the single-code banks). Reading
   the RTL's codes of the 34af7cc run at all 16 phases on that run's lane parameters, the logic kept
   index 0 at 13 of 16 phases at tt and at every phase at ss_hot, and the model gave 27.0, 28.0 and
   26.3 dB at the worst phase against 32.7, 32.7 and 29.5 dB at each phase's best index. Cause: the
   difference d reads 1 to 3 UI after the crossing, where the branch's part of the residual has
   mostly gone and the line's slow tail decides its sign. Fix: the shape loop measures all four
   indices with the peak classes (the last instant before the crossing and three after) and keeps
   the least total variation of the four swings, with zero on either side. That sum is the
   residual's worst-case span at the phase. In the stand-in on those files it keeps the best index
   at 64 of 64 phases at tt and ss_hot and 63 of 64 at ff_cold (0.09 dB short at the other). The three decks follow the same rule at one phase, and the hybrid
   post applies it at each of its 16 phases. Lane bench on b3d78ba (schematic, the bank of entry
   37): 32.75, 34.41 and 29.38 dB at tt, ss_hot and ff_cold, 0 + 0 errors.

39. **Replica skew 4.90 ps at ff_cold after the search change (row at most 2 ps).** On the bank of
   entry 37 the replica bench's new search keeps index 0 at every corner, and at ff_cold that is
   shp 4, whose node carried 40 fF more than the other indices at level 1 (160 against 119 fF).
   rep then crossed 4.21 and 4.90 ps after the pad. Attempts at ff_cold, replica and hybrid
   benches (schematic): no level-1 step gave 1.25 ps but 27.12 dB with the specification's far end
   (and 27.04 and 27.25 dB at tt and ss_hot with the level-0 step removed too); a 12 fF step gave
   2.28 ps and 29.57 dB. Fix: the 12 fF step now switches at level 0 only, and level 1 has a 6 fF
   step of its own: 1.86 ps, swing error 2.32 %, hybrid bench 30.74 dB with the driver far end and
   28.46 dB with the specification's far end.

40. **hybrid_transfer at ss_hot, -29.18 dB (row at most -30), on index 0 at level 0.** The sign-off
   run of .ci/run on 3f1028b met every echo row (lane 32.42, 31.37 and 28.91 dB) but hybrid_ac's
   search now keeps index 0 at ss_hot, where rep/pad's error against E(f) rises to 1.2 GHz: rep is
   slow at its fast edge (the replica bench's skew at index 0 read 1.85 ps at tt and 1.61 ps at
   ss_hot). Fix: the level-0 step of index 0's node from 12 to 6 fF. hybrid_ac (development runs,
   schematic): -31.25 dB at ss_hot, -33.72 dB at tt, hybrid_shaping 35.73 dB at tt; 9 fF gave
   -30.19 dB. The hybrid bench with the specification's far end fell from 30.66 and 30.22 dB to
   28.77 and 29.20 dB at tt and ss_hot.

## Receive front: fe, slicer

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

## Clock receiver: ckrx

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
11. **Duty error of 193 ps at code 127 at ss 1.14 V -40 C (crossed corner ss_cold); the delay bench
   printed no figures there.** Runs at fixed codes (ckrx alone with the bench's pad and loads,
   30 ns) gave 20 ps at code 0 and 193 ps at code 127, pair error 197 ps, delay 2.73 to 4.28 ns.
   Cause: rhigh at its wcs sheet and -40 C is 4.5 kohm (3.1 kohm at ss_hot), so the loaded nodes did
   not settle in half a period (highs 1.00-1.14 V, lows 0.01-0.17 V), and each loaded node
   multiplied the duty error it received by about 1.15. Each 1.2/2.4 um stage also lengthened its
   output's high time by about 10 ps. At the input, x1 (1/2 um) sits near threshold at its trip
   point there and swung b by 0.29 V for 0.41 V at node a. In the sweep the fall of ck_rx at high
   codes left the window, and the steps read jumped (27.7 ps into code 65, -2.4 ps into code 97),
   since the line still carried each code change's disturbance 1.4 ns later. Fix: an rppd stage
   resistor (0.5/6.6 um, 3.1 to 3.9 kohm at every corner and crossing), stages of 1.6/2.8 um and
   x1 of 2/4 um (b then swings 0.75 V). ss_cold now gives step 13.8 ps, range 1415 ps, duty
   11.5 ps, pair 14.6 ps and 380 ps of window slack, with the delay bench unchanged. At the
   locked corners the largest step is 14.1 ps (ss_hot, was 14.4) and the smallest range 722.8 ps
   (ff_cold, was 737.6); doc/corners.md has every figure.

12. **The delay bench took 250 to 370 CPU-s a corner, over the 60 CPU-s a run aimed at.** The sweep
   held 128 windows of 5 periods (805 ns) at 20 ps steps: at tt 52 000 time points, 3.8 Newton
   iterations each, 87 % of the time in the devices' load. Each window was sized for the slowest
   corner. Runs of the first 16 codes at tt (development copies of the deck, sign-off headers) show
   why the steps stay: against 5 ps steps (largest step 8.40 ps, duty error 1.19 ps), 20 ps steps read
   8.41 and 1.58 ps, 50 ps steps 17.2 and 11.0 ps, 100 ps steps 27.5 and 26.0 ps; trtol 1 with 50 or
   100 ps limits took twice the CPU and read 9.4 ps and 2.8 to 3.1 ps, gear integration 9.0 and
   1.4 ps with more CPU. Reading codes closer together moved the figures too. Code changes placed
   between two reads two periods apart, while the earlier read's edges had passed n6 and before the
   later one reached n5 (0.8 ns of margin both ways), gave per-code delays 0.7 ps (sd) and up to
   2.5 ps off the bench's at tt in counting order (largest step 10.3 against 9.0 ps, smallest 4.7
   against 6.8 ps), and in Gray order up to 7 ps of delay and 9 ps of high time off at ss_hot. Runs with windows of
   8 periods and chosen code sequences also show how far the bench's own reads can be trusted: an
   edge launched 1.41 ns after a change of every bit (0 to 127) read 4.4 ps of delay and 6.1 ps of
   high time off the settled value at ss_hot (0.4 ps at tt), and code 0 read 3.2 ps longer after
   code 127 than from the start of the run at tt. Fix: the run reads code 0 first and sizes every
   later window from its delay (doc/ckrx.md, delay bench), 4 instead of 5 periods where the delay
   allows, and saves only the vectors it reads. `signoff sim` on private copies of
   signoff/lane.toml (load average 1 to 3 on 8 cores):

   | corner | CPU-s before | CPU-s after | step_ps | range_ps | duty_err_ps | pair_err_ps | window_slack_ps |
   |---|---|---|---|---|---|---|---|
   | tt | 255 | 225 | 9.0 / 9.1 | 995.09 / 995.09 | 2.3 / 2.3 | 1.9 / 1.9 | 1443 / 414 |
   | ss_hot | 298 | 267 | 14.1 / 14.1 | 1319.75 / 1319.8 | 4.9 / 4.9 | 5.711 / 5.711 | 626 / 288 |
   | ff_cold | not run | 236 | 6.7 / 6.8 | 722.83 / 722.83 | 1.2 / 1.2 | 1.6 / 1.6 | 2077 / 217 |

   Figures are before / after, the ff_cold ones before from the last sign-off run; skew_ps,
   min_step_ps and the delays of codes 0 and 127 are unchanged, and power_mw moved from 0.73406
   to 0.7344 mW (tt), from 0.64855 to 0.64865 mW (ss_hot) and from 0.84856 to 0.84908 mW
   (ff_cold). The 0.1 ps of step at tt and ff_cold is the quantum of the edge times read late in
   the run. Still missed (attempt 1): with one code in flight at a time, a code costs its
   settling, its delay and its high time, 3 to 5 periods at 20 ps steps.

13. **The delay bench still takes 160 to 200 CPU-s a run (attempt 2).** The CPU target is 120.
   ngspice's statistics on the tt run (a copy of the bench's deck, sign-off headers) give 43624
   time points over 681 ns (1091 rejected), 3.8 Newton iterations a point and 152 of 170 s in
   the devices' load, so the cost follows the simulated time. Each code needs its settling, its
   delay and its high time, 4 to 5 periods at tt, and the 20 ps step (entry 12). Runs of the same
   deck cut to its first 25 codes (tt) measured three cheaper settings, and none was taken. KLU
   read the same delays to the last digit and took no less CPU (41.2 against 38.5 s at another
   load). A relative tolerance of 2e-3 took 8 % fewer iterations and moved the delays by up to
   0.5 ps. The clock as a behavioural source of time (no breakpoints at its corners) took 22 %
   fewer time points and 7 % less CPU, and moved the delays by -0.9 to +1.2 ps and the steps by
   up to 0.7 ps. A tighter bound on the windows would save at most 3 % at tt. `signoff sim` of
   the unchanged bench gave 199.5 CPU-s at tt (step_ps 9.1, range_ps 995.087) and 160.0 CPU-s at
   ff_cold (6.8, 722.83). Still missed (attempt 2): best figure 160 CPU-s at ff_cold.

## Serialiser and deserialiser: ser8, des28

Entries 1 to 5, and the 9.9 ps of entry 6, are from the first lane's own serialiser and
deserialiser decks (schematic, since replaced by the timing bench). The rest are from the timing
bench (testbenches/timing.sp, schematic), run by hand with the sign-off command's headers or by
`signoff sim`.

1. **ser8's last 2:1 stage sampled too late (d_tx_b 79 ps pp of jitter, d_tx 26 ps pp, tt).**
   The bytes decoded right, but the edges followed the data. Cause: every 2:1 stage sampled on
   the falling edge of its own clock, assuming that its inputs change just after the rising
   edge; the last stage's inputs arrive through the /2 flop, its buffer and the 4:2 mux about
   430 ps after ck_tx rises, against a 625 ps half period, so the first bit's latch was still
   settling when the mux selected it. Fix: the last stage samples both inputs on ck_tx rising
   (a rising-edge flop for the first bit, a flop and a latch open while ck_tx is low for the
   second), so they settle ~600 ps before the edge that selects them; the divider flops were
   widened with stronger clock buffers.
2. **Bench: the simulation ran twice.** Cause: in batch mode a deck with `.tran` and a control
   block holding `run` runs the analysis again after the block. Fix: `quit` at its end (the
   timing bench has no `.tran` line).
3. **A mux input changed while its mux switched (d_tx ~25 ps pp, tt).** About 10 ps of it was
   spread within one kind of edge, so it came from the data. Cause: the first-bit flop released
   its new bit 60-100 ps after ck_tx rose, while the mux was still handing over, and the input of
   the clocked inverter turning off coupled into the shared node. Fix: the last stage's flops run
   on ck_tx delayed by four inverters (~100 ps); the splitter's complement path was made faster;
   the muxes take inverted data and are followed by two inverters. The delay chain was first fed
   from k8b, which kept the wrong phase and glitched ~600 ps after each edge; it is fed from k8.
4. **The clocked-inverter mux remembered the bit before last (~8 ps of d_tx jitter, tt).** Cause:
   the stack node between the enable and data devices floats while the inverter is off and keeps
   a charge set by earlier data, which it shares with the mux node on turning on. Fix: static
   inverters into transmission gates, which have no floating node.
5. **des28 sampled q_o early in its window.** With each decision right only 650-1200 ps after its
   edge (ff_cold), the q_o bits failed. Cause: the q_o retimer sampled ~640 ps after the ck_rx
   fall that decided q_o, q_e being sampled ~790 ps after its edge. Fix: two more small inverters
   (~50 ps) in the retimer's clock; q_o is sampled ~700 ps after its edge.
6. **d_tx to d_tx_b skew of 9.9 ps at ss_hot against the first lane's 10 ps.** Cause: d_tx_b then
   drove the front-end's 3.2 kohm dividers to ~0.75 V, which sped its rising edge most at ss_hot;
   resizing xoc1 and xoc2 moved it by 1.5 ps at most. Fix: the front-end now returns to the
   driver's tx_ref, and d_tx_b has no load in the lane. Its path (xdca to xoc2) is now a copy of
   d_tx's, so the two match under equal loads. Unloaded, as in the lane, d_tx_b leads d_tx by
   19.6 ps at tt, 26.6 ps at ss_hot and 18.0 ps at ff_cold (timing bench, printed as
   `ser8_skew_ps` with no row).
7. **Bench: d_tx jitter read 10.9 ps pp at tt and 13.4 ps at ss_hot.** The deviations drifted
   steadily by 12 ps over the 72 bits. Cause: the bit time came from the median spacing of
   ck200_tx's rises, 0.2 ps a UI off with 20 ps steps. Fix: the jitter is taken against a clock
   fitted to d_tx's own edges (phase and period); on one stream the figure was then 3.24 ps with
   2 ps and 5 ps steps, 3.11 ps with `trtol=1` and 3.38 ps with the bench's 20 ps steps.
8. **Bench: the first setup and hold searches ran off their bracket.** A bracket of ±250 ps
   around the internal sampling clock (k2t falling) held the boundary for rising txd (changes
   placed 175 ps before k2t falls, tt) but not for falling txd, where every probe failed. Cause:
   falling data needs the latch's PMOS path, which k2c shuts about 75 ps before k2t falls, so
   falling txd had to be placed 240 ps (tt) to 340 ps (ss_hot) before k2t falls. The offsets are
   as placed, ahead of the bench driver's own ~55 ps. Fix: setup probes over -500..0 ps and hold
   probes over 0..500 ps; a search that never passes or never fails stops the bench.
9. **Bench: 90 s a corner, over the budget.** Cause: the deck first held both blocks in one netlist
   (each run paid for both), and the control block's arithmetic searched every saved vector of
   the ser8 run (~1700) at each statement, 13 s in all. Fix: `.if` on a parameter holds one block
   at a time (alterparam and reset switch them), `save` keeps only the vectors read, and the
   deserialiser's inputs switch once a decision instead of twice. A corner then takes 64-73 CPU-s.
10. **d_tx jitter of 11.1 ps pp at ff 1.14 V 125 C (crossed corner ff_hot_low).** The same edges
   read 10.2 ps with 2 ps time steps and 10.6 ps with 20 ps, each mux input settled at least
   280 ps before its selection, and the bench's supply is a plain source, so neither the measure
   nor a race nor droop made it. Runs of ser8 alone on a fixed byte (0x96) split the deviations by
   edge polarity and by the ck_tx edge that launched them: rising edges came about 3 ps early and
   falling ones about 3 ps late, and the bits sent while ck_tx was high were about 3 ps short.
   Cause: xot2's pull-up is 5 to 8 ps faster than its pull-down at every corner, and the slow
   rising edge of the mux node (a high passed by the transmission gate) with xot1 made up about
   6 ps of that at tt but only 2 ps at ff_hot_low (10 ps at ss -40 C). The splitter's two phases met 100.7 ps
   after a ck_tx rise against 97.6 ps after a fall. Fix: the mux buffers and gates twice as wide,
   so the mux node's rising edge is short and its spread over corners smaller, and xot2 and xoc2
   with 4.3 um PMOS to centre the rest. Timing bench after: ff_hot_low 6.23 ps, ss_cold 5.90,
   tt 3.87, ss_hot 3.59, ff_cold 3.22 ps pp. The splitter is unchanged. A cross-coupled pair
   between mt and mc was tried first and did not change the rise-fall difference; a fourth stage
   after the mux (balanced PMOS and NMOS count, same sizes) widened that spread to 14 ps.
11. **The last stage's mux inputs settled only 96 ps before selection at ss_hot.** The kd chain
   put kd 245 ps (tt) to 345 ps (ss_hot) after ck_tx, not the ~100 ps intended, and dta changed
   616 to 675 ps after a ck_tx rise at ss_hot against its selection ~771 ps after it; with the
   wider mux (more load on k8) 9 ps were left and a fixed-byte run at ss_hot read 7.5 ps pp. Fix: kd
   from two inverters, the last latches (xla2, xlb3) and xqai, xqbi twice as wide. A mux input now
   settles 171 ps (ss_hot) to 300 ps (tt) before selection, and still changes at least 356 ps
   after the ck_tx edge that closes its gate.

12. **Open: the timing bench takes 110 to 140 CPU-s a run on a loaded machine (67 to 77 on a quiet
   one), over the 60 CPU-s aimed at.** A development copy at tt spends 79 s on the 53 ns ser8 run
   (3262 time points, 20 ps steps nearly throughout) and 42 s on the 32 ns des28 run. No cut kept the
   figures: step limits of 30 and 40 ps saved 30 % but moved ser8_jitter_pp_ps from 3.87 to 6.91 and
   4.95 ps and d_tx_b's jitter from 4.75 to 7.15 and 13.96 ps; des28 alone read setup 2367.2, 2366.5
   and 2361.1 ps with 10, 20 and 30 ps steps (hold 2503.1, 2504.0, 2505.0 ps). Neither run has time
   to spare: the last label leaves d_tx 0.37 to 0.52 ns before the ser8 run ends, and des28's last
   checked hold ends on data edges 0.9 to 1.3 ns before its run ends. Dropping a probe byte would
   need a bracket half as wide, but the boundaries the searches found in the last sign-off run span
   -133 ps (ff_cold) to -336 ps (ss_hot). Attempt 1. Closed by the keeperless latches of
   doc/serdes.md (886 MOS in both blocks down to 493), with the deck's steps unchanged: a tt run
   took 64.7 CPU-s against 107.1 CPU-s for the earlier circuits, the two run at once on the same
   load (ngspice alone on the bench's deck at tt).
13. **ser8's last stage with one latch for gb sent each second bit from the next pair (tt).** The
   first pass of the keeperless design passed gb through one latch open while kd is low, to save
   its flop, and d_tx sent 0x66 as 0011 0011. Cause: ga arrives too late to be sent in its own
   ck_tx period, so its flop sends it one period later, while a latch open during kd low passes gb
   in the period it arrives. Fix: gb goes through a flop on kd rising and then the latch, as in the
   static design, which costs two more clocked inverters (8 MOS).
14. **Bench: a first-stage read at ss_hot disagreed with d_tx (byte 8 bit 4, bisection step 6).**
   The b flop's master closed within a few ps of txd4's edge and kept 0.60 V (mid-supply 0.57 V).
   Its slave gave 0.38 V, read as 0, while the stages after it resolved the bit to 1, so the post
   script stopped. Cause: a keeperless latch does not regenerate, so a probe right at the
   boundary leaves a mid-supply level that a later stage decides. Fix: the deck writes each level
   beside its read, and a read within a quarter of the supply of mid-supply is undecided, so d_tx's
   bit counts (the margins always came from d_tx). A read outside that band must still agree with
   d_tx.
15. **des28's capture edges came earlier without the keepers' load (slicer_timing, ss_hot).** k4t
   came 25 ps and rdt 8 ps earlier after ck_rx, and slicer O's q_valid_margin_ps fell from 34.97
   to 25.93 ps (row slicer_q_valid, at least 0 ps). Fix: xdl1 at 0.3u/0.6u and xb4a at 0.7u/1.4u.
   In a deck of des28 alone at ss 1.14 V 125 C, rdt then rises 198.5 ps after ck_rx (197.0 ps
   before) and k4t 406.9 ps after its fall (407.9 ps before). slicer_timing at ss_hot gives 34.47
   ps for O and 241.7 ps for E with the circuits of entry 16 (34.97 and 239.3 ps in the sign-off
   run of e5717b5).
16. **The timing bench's des28 operating point failed at ss 1.14 V -40 C (crossed corner ss_cold).**
   gmin and source stepping both failed, and at ff_cold one of the bench's two operating points
   needed source stepping. Cause: in reset the 400 and 200 MHz clocks stand still, and a closed
   keeperless latch leaves its node tied to off devices only, whose leakage at -40 C sets no
   level (in an operating point that did converge, e_n sat at 0.70 V). With 1 Tohm resistors
   from those nodes to vss (a diagnostic copy, not committed) gmin stepping finished at once.
   Fix: a minimum NMOS on rst at every held node, 15 in ser8 and 16 in des28, which also keeps the
   next gates off mid-supply through a long reset. Both operating points at ss_cold and at
   ff_cold then converge by dynamic gmin stepping, and so does the lane deck's at ff_cold (the
   deck of a tt lane run with the ff_cold header, run for 0.3 ns). A reset device of 0.15u/0.5u was tried first and let a held high
   fall by a tenth of the supply in 20 ns at ff 1.14 V 125 C, against 52 ns for 0.15u/0.13u.

## Logic

Figures are from the logic bench (`python3 rtl/tb/run.py`), the RTL with its loops closed
around the decision-level model on synthetic parameters (tests/cases/logic/cases.toml). The
entries below were found with every case in Icarus. The cases now run in Verilator and the reset
test alone in Icarus, because only that test needs X and Z. The bench run on commit 5b5e336
(every case in Icarus) and the run after the move gave the same codes and checks in all 51 cases.

1. **The shape loop ended on the wrong code (shp 1 for an echo matching at 3.5, tt).** Every
   shape measurement read d within 8/16 of a code of zero, so the loop stepped on by noise.
   Cause: the search for the delay of the own echo compared each candidate over 4 received
   words. The calibration pattern's inversion PRBS7 repeats a bit up to 7 times, so during
   such a run a delay one pattern period (16 UI) off matched all 64 bits, and the search kept
   the first perfect candidate. The early and late classes then mixed rising and falling own
   edges and cancelled. Fix: 8 words a candidate, since no 7 inversion bits repeat at a shift
   inside the sequence; cal_tt then ended on shp 4 with d changing sign between 3 and 4.
2. **The elastic buffer ran five to six entries deep instead of half depth.** Logging the seen
   occupancy at the 8 phases of ck200_rx gave 3 at every phase. Cause: reading started once
   the synchronised write pointer was seen 2 entries ahead, and it is seen two or three reads
   late. Fix: reading starts at a seen occupancy of 1 (steady at 2, half depth), and the flag
   rises once it leaves 1 to 3. The case buffer_flag_on_slip (two ck200_rx cycles lost after
   lock) checks that the flag rises.
3. **No data case locked (bench).** Cause: the bench's far-end source sent its marker burst
   once, right after reset, instead of when the link left park, so the receiver hunted for a
   marker that had already passed. Fix: the source starts its burst when the near end enters
   data mode, as a partner commanded by the same host does.
4. **A shp end raised echo_timeout by d's size, not by the residual (block-run parameters).** On
   the model's block-run parameter files (tests/cases/logic/params_*.json, schematic block runs
   whose own-echo deck parks the far end as 50 ohm and 150 fF) every turn ends on shp 0. The logic
   bench run on commit 96a7cc8 (`signoff sim CONFIG logic`) flagged two turns that meet the echo
   budget and missed two that do not, by the model's rejection at the codes the RTL reached: tt at
   0.875 UI (27.53 dB) and ff_cold at 0.625 UI (24.06 dB) flagged, tt at 0.1875 UI (22.53 dB) and
   ss_hot at 0.5625 UI (20.00 dB) did not. Cause: the end rule compared |d| with 4 DAC codes. d is
   read 1 to 3 UI after the echo crosses, while the residual of these parameters is largest within
   1 UI of the crossing and has mostly decayed by the early position, so at tt |d| read 2.6 codes
   at 0.1875 UI with a 20-code residual swing and 6.6 codes at 0.875 UI with an 11-code swing.
   Fix: at a shp end strength runs again, then one more sweep reads each slicer's rising-less-
   falling threshold at the positions on either side of the crossing and at the early one
   (own_align now hands over 24 own bits, one past the received word). The flag rises when the
   largest of these swings exceeds (trim + 23) / 4.5 times the mean change of c1 - c0 over the
   trim codes crossed in both strength runs. The change per trim code is the echo times the
   replica's share step, which falls from 1.2 % to 0.47 % a code across the trim in the block runs
   of all three corners, hence the trim term. After the fix the flag is up at exactly the turns
   under 24 dB. The cases shape_beyond_trim_within_budget (28.2 dB at shp 0, d about 10 codes) and
   shape_end_residual_at_crossing (21.1 dB, d 2.4 codes) fail on the earlier RTL and pass now.
   shape_beyond_trim and offsets_after_shape_flag were within the budget on their old figures
   (27.5 dB), so they now carry a slow part of 0.5 that puts them past it, as their expectation
   says. The synthetic cases at a shp end use the block runs' share step of 0.8 % a code, since
   the budget is read in trim steps.
5. **Echo rejection under 24 dB on the block-run parameters (attempt 1, open).** The model's
   rejection at the RTL's codes is 22.53 dB for tt at 0.1875 UI and 17.71, 20.00 and 19.21 dB for
   ss_hot at 0.25, 0.5625 and 0.9375 UI, all at shp 0 with echo_timeout up and the offsets
   trimmed. These four checks are the only ones the logic bench run on the fix (`signoff sim
   CONFIG logic`, 51 cases and the synthesis check) left failed. Cause: the parameters. The
   model's own d (model.codes) is positive at every shp code at all 16 phases of the three files,
   and the rejection at the trim matching the static echo is highest at shp 0 at every phase
   except three ff_cold phases that meet the budget anyway, so the shape these parameters ask for
   lies below code 0. They come from runs whose far end was 50 ohm and 150 fF, while the replica
   was fitted against a parked driver far end. At ss_hot no code reaches the budget at these
   phases (21.7 dB at best over every trim at shp 0, 0.25 UI). The RTL's codes equal the model's
   own search (model.codes) at all nine turns. The rows stay open until the parameter files are
   made again from block runs with the txdrv far end.
6. **Every lane reset its calibration seed to the same value.** The seed register took its reset
   value from a parameter whose default (0x5B) a lane instance did not have to override, so
   neighbouring lanes could send the same inverted periods together and the RR-3 averaging
   would fail. Fix: a lane_seed strap input gives each lane its seed until the host writes one,
   and a reset brings the strap back. The case seeds_per_lane reads both ends' seed registers
   after reset (their straps 0x5B and 0x26), checks that each end's calibration pattern starts
   from its own seed and not the other's, and checks a host write and the reset after it.
7. **Echo rejection 23.57 dB without a flag at ff_cold's worst phase (block-run parameters,
   open).** With shp split into the node level (bit 2) and the branch index (bits 1:0), the
   logic bench run on commit 86da2ea (`python3 rtl/tb/run.py`, 54 cases and the synthesis check)
   left two checks failed, both in block_ff_cold at its worst phase, 0.6875 UI. The turn ended on
   trim 18 and shp 4 (large node, branch index 0) with echo_timeout down, and the model's
   rejection there is 23.57 dB against the 24 dB budget. d changed sign between branch indices 1
   and 0 (+0.96 and -0.90 codes in the model), so the loop did not end at a branch end and no
   residual was judged. The model's own search gives the same codes and rejection. Trim 18 is the
   static match (residual -2.96 mV against 3.96 mV at trim 17), while the turn before the split
   ended on trim 17, where shp 4 gives 24.13 dB. Cause: the parameter files. They come from block
   runs of circuits that moved the node and the branch capacitance together on one shape code,
   and the bench reads their codes 0 to 3 as the small node's branch indices and 4 to 7 as the
   large node's (ff_cold runs at drv_z 2, a replica scale of 0.297 at trim 18, so the large
   node). The files have since been made again from block runs of the split circuits (dafe713,
   and 1b1bb3b after the shape step changed), and block_ff_cold passes at 27.69 dB in the model
   at its worst phase.

8. **A swapped order of the shape step's four swings passed the logic bench.** A copy of the RTL
   with E's and O's positions exchanged in the total variation passed every case, because the
   block cases judged only the 24 dB budget and the synthetic cases accept an index within one
   of the match. Fix: block_tt and block_ff_cold also hold the branch index to the model's search
   at each of their phases; the swapped copy then fails three phases, the shipped RTL none.
   block_ss_hot is left out, since there the RTL's first strength run ends one trim code above
   the search's and the index can differ (doc/model.md).
9. **echo_timeout on a matched replica when both strength runs ended on an exact zero.** A
   strength run ended when c1 - c0 read exactly zero as well as on a sign change, and only a sign
   change gave the echo budget its step (strength_steps, crossings). With both runs ending on a
   zero, crossings stayed 0, and a shape loop that kept branch index 0 or 3 flagged whatever the
   residual, since over_budget was true at crossings == 0. On the bench's synthetic tt figures
   with the shape below index 0 (match_shp -1.29, 0.8 % a trim code) and 1.5 mV of noise, 5 of
   900 turns (seeds 1 to 300 at match_trim 16.9, 17.0 and 17.1, the RTL of 3454ee9) read zero
   at the end of both runs and flagged at 28.6 to 28.8 dB in the model. Fix: a run ends only on a
   sign change. A zero counts as positive, and as negative at code 31, so the run reads one code
   past it, and the smaller magnitude keeps the zero's code; model.codes walks the same way. New
   cases, which fail with echo_timeout on the RTL of 3454ee9 and pass now: zero_on_start_code,
   zero_after_steps and zero_on_last_code (noise off, the match on codes 16, 17 and 31, the
   bench's record of every strength reading showing the zero in both runs) and zero_with_noise
   (seed 124, one of the five). The full bench (`python3 rtl/tb/run.py`, 58 cases, the
   reset test and the synthesis check) passes, and every case that expects echo_timeout still
   flags. Only node_level_small, mismatch_16p00 and the new cases changed their codes or
   readings; node_level_small had read zero at both ends too, at branch index 2, where no
   residual is judged, and now keeps index 1 after its noise draws moved.
   On the model bench's parameter files of the present circuits at tt, ss_hot and ff_cold
   (`signoff sim signoff/lane.toml model`, schematic), the lane's calibration turn (Verilator,
   seed 1) at its 16 phases and its worst phase gave the same codes and flags before and after,
   and model.codes the same codes at 64 phases, so the lane's figures are not expected to move.
10. **A cocotb test that failed after its cases had written their results passed the bench.** A
   trace recorder that raised once the cases were done made cocotb's test fail, and
   `rtl/tb/run.py` still printed failures = 0. Cause: outside pytest, cocotb's runner returns
   without reading its results file, and the bench judged only the cases' own JSON and the
   worker's exit code. Fix: `run.passed` reads the results file after every run of the logic
   bench, the wake count and the calibration runs, and fails the run on a missing file, no test,
   a failure or an error (tests in tests/test_logic_bench.py).

## Front-end

1. **Tail node 0.10-0.14 V at ss_hot with a mirror tail.** The tail mirrored the bias diode's
   1 x 2 um unit at 3.1 uA a square, so its Vdsat was near 0.1 V and the gates' common mode left it
   little room. Fix: a local diode at 0.5 uA a square (25 uA from the reference through a PMOS
   mirror) and a tail of 400 fingers of 2 x 1 um, 12 um input devices; tail node 0.16-0.22 V at tt
   through own edges (development deck).

2. **Gate common mode moved 83 mV with own data (tail 154 / 209 mV at tt, 120 / 167 mV at
   ss_hot).** Cause: e swings 0.78 V against the pad's 0.89 V, and the 4.3 kohm reference arms gave it
   a larger weight than the pad's, so np rose by 83 mV whenever the near end sent 0. Fix: 5.9 kohm
   reference arms and a 6.5 kohm arm to vdd; np 0.805 / 0.815 V, tail 171 / 176 mV at ss_hot and at
   least 163 mV through own edges (development runs, schematic).

3. **Output common mode swung 74 mV pp at ss_hot (fe bench, schematic), and the power reached
   0.812 mW at ff_cold.** Cause: the tail node's capacitance, about 0.9 pF with the 1 um tail and
   the pair's sources, is charged by every common-mode move of np through own edges, and the
   output common mode follows that current; the power rose with the 6.5 kohm arm to vdd and the
   shape bank's bias. Fix: tail and local diode 0.3 um long at the same current density (tail
   drain a quarter of the area), the bank's bias divider at 390 kohm. Output CM swing 33 / 49 / 32
   mV pp, power 0.63 / 0.54 / 0.75 mW (tt / ss_hot / ff_cold); the gain at ss_hot fell from 1.16 to
   1.09.

4. **Output common mode 64 mV pp at ss_hot when tx_ref came 4 to 8 ps later (fe bench, schematic).**
   With txdrv's faster ng and earlier pg (transmit side, entry 24), tx_ref's copy was first re-delayed
   (PMOS 10 um, delay cap 8.4 um) to centre its crossing at 1.9 / 7.7 / 9.0 ps (tt / ss_hot /
   ff_cold). tx_ref then crossed after the pad at ss_hot, and the output CM swing rose from 49.1 to
   63.9 mV pp. The likely cause: e moves after the pad on each edge, so np and nr carry a common-mode
   spike that the tail node's capacitance turns into output CM. Fix: the copy is kept as it was, so tx_ref leads
   the pad by 0.5 to 5 ps at ss_hot and 8 to 15 ps at ff_cold: output CM swing 41.8, 44.9 and 39.5 mV
   pp (tt, ss_hot, ff_cold; fe bench on the present revision). The crossing at ff_cold (14.7 ps
   against a 15 ps row) is the price.

## Slicer

Runs are ngspice on the schematic (the sign-off command's headers, `signoff sim` or the same
header by hand) at the corner named, with fe and both slicers as in testbenches/slicer.sp.
Thresholds in mV of pad - rep are noted "x"; the fe gain is 1.0 to 1.4 with the corner and the
fe's revision. "Probe" marks private development decks (fe and both slicers, thresholds read as
vsp - vsn at the instant from a staircase of x).

1. **The partner's reset moved a threshold by 2-4 mV x (RV-4).** With the first lane's slicer at
   tt, O's threshold moved by 2 to 4 mV x between E deciding 1 and 0 (staircase trials, 2 mV x
   grid). Cause: at the reset the latch node of the winning side starts from 0 V and the other
   from vdd, so the input pair's drains rise at different rates and the difference reaches
   vsp - vsn through Cgd just as the partner samples. Fix: NMOS switches on ck between the input
   drains and the latch; the partner shift fell to 0.25 mV x at tt (0.34 mV at the input in the
   bench).
2. **With the switches and the reset on the same clock, 1 mV was left at the partner's
   instant.** The reset PMOS devices turn on at about 0.8 V of a falling ck, the switches turn off
   only near 0.35 V, so for a few ps the reset still reached the input drains. Fix: the reset
   runs on ckd, ck through two small inverters (about 65 ps at tt).
3. **The tail and the input drains floated 0.22 V below vss during reset.** With a clocked tail
   and open switches those nodes had no path, and the clock's falling edge pulled them down.
   Fix: no tail switch, the input sources go to vss and the switches are the clocked tail; the
   drains then sit at 0 V through the input devices, whatever was decided.
4. **The trim range doubled with the isolation (code 0 at -75 mV x with 3 um trim devices).**
   The trim pair no longer shares a floating tail whose kick reduced its drive. Fix: trim devices
   of 2.4 um (0.6 of the input width): range 48 mV, step 3.3 mV at tt.
5. **Step above 4 mV in 8 of 24 mismatch samples (RV-7).** A binary DAC of single bias fingers
   scatters the 15/16 step by about 18 %. Fix: the two MSBs drive three thermometer elements of 8
   units, and every unit is four bias fingers (2 series, 2 parallel); see doc/slicer.md.
6. **Half-current DAC units made the carries 13 % larger than the average step (tt).** Units of
   four series fingers at ibias/64, with RB and RD doubled, were tried to bring the pair's power
   at ff_cold (0.405 mW) under 0.4 mW: power 0.33 mW, but the 7/8, 15/16 and 23/24 steps came
   out 2.45 mV x against 2.14 mV x for the other steps, and the range at ff_cold fell to 39.7 mV.
   Cause: the taller stacks have too little headroom under the steering switches. Not kept; the
   power row is open (first attempt).
7. **The x steps of the bench leak into the next instant.** The fe leaves 1.4 % of a step in
   pad - rep 455 ps later (tt), so forcing the partner with +-20 mV x moved the tested threshold
   by 0.3 mV x by itself. Fix: the partner is forced only 4 mV x beyond its own threshold, and
   it is set to the same code as the tested slicer, so that the leak is common to both polarities
   and to both codes of a carry.
8. **Bench bookkeeping in ngspice's control language.** `ne` is an operator, so a vector of that
   name broke every comparison; `floor(16/2^4)` is 0 (2^4 is not exact), so code bits need a small
   offset; arguments of `define` are substituted as text, so they need names that appear nowhere
   else; a destroyed plot's name is not reused (read the name from `$curplot`); `interpolate`
   needs a monotonic scale (one read plot for each kind of read); assigning to a slice of a
   vector fails; `linearize` ignored the step of the transient.
9. **Open: the trimmed offset is 8-9 mV at tt and ff_cold with the present fe.** The thresholds
   at near static 0 and 1 differ by about 11 mV x (tt), so the midpoint code leaves about half of
   that at each state. Cause (in fe, not in the slicer): fe's pad and rep networks are equal
   (6 kohm), while the pad is driven from about 25 ohm and the replica from 4 times that, so the
   two weights differ by about 1.2 % and the near end's own 0.7 V step is not cancelled. The
   bench keeps rep's source at 100 ohm.
10. **Open: raw offsets of 30-37 mV sigma in the tt mismatch run, beyond the trim range.**
   `signoff sim` of bench slicer (a development copy of signoff/lane.toml) with `--corner tt --samples 24` (20 samples gave
   figures; 4 left a search unresolved, fixed afterwards and rerun by hand for samples 9 and 13):
   raw offset from -88 to +76 mV, trimmed offset 6.2 to 49.9 mV (11 of 22 samples above 12 mV),
   largest step up to 5.57 mV, smallest step down to -0.08 mV, partner shift up to 1.10 mV. The
   slicers differ from each other by up to 80 mV, so most of it is the slicer's own. Suspected
   cause: with the input sources at vss and the drains held at 0 V in reset, the input devices
   start every decision in triode, so the isolation switches (4 um x 0.13 um) and the trim pair
   set the early current split and their mismatch is not divided by the input pair's gain. Next
   step: give the input drains a precharge that ends before the partner samples (or a tail
   switch with the drains precharged on ckd), and size the isolation switches as cascodes.

11. **The first pass's raw offset came from the triode start (10 confirmed).** Probe, tt, 8 seeds:
   the first pass's slicer put E and O between -54 and +44 mV; the same sizes as a plain StrongARM
   with a clocked tail, the input drains reset to vdd and the reset delayed (entry 15) gave -24 to
   +24 mV (12.5 mV sigma). Fix: clocked tail, input drains reset to vdd, isolation switches
   removed; the reset's kick is kept off the partner's instant by timing instead.
12. **A double-tail latch lost the input before its second stage moved.** The first stage took
   both drains from vdd to 0 V in about 50 ps at tt, before the second stage had a difference to
   work on; the latch then sat near its trip point for 200 ps, and a staircase from below read
   21 mV at nominal (memory). Not kept.
13. **A preamplifier in front of the latch made the step follow the fe's output common mode.**
   Cascoded resistive pair from fe's bias unit (25 to 50 uA, 8 to 11.7 kohm) with the trim pair in
   it, a small StrongARM behind: gain 1.5 to 3.3, slicer offset 9.4 to 14.7 mV sigma (probe, 12
   seeds). Both pairs work in weak inversion, so their gm ratio follows the exponential of the
   gate common-mode difference: 0.17, 0.36 and 0.62 at ss_hot, tt and ff_cold (operating points),
   a step varying 3.6 times over the corners. Not kept.
14. **The latch's own pairs set half of the StrongARM's offset.** Mismatch on one group of devices
   at a time (probe, 8 seeds): input pair 4u/0.2u 7.6 mV, trim pair 5.4, latch NMOS 2u/0.13u 8.0,
   latch PMOS and resets 1.9, DAC 0.5. Fix: input 6u/0.2u, trim 3.2u/0.3u, latch NMOS 3u/0.15u:
   7.5 mV (24 values); E - O over the 24-sample bench run below gives 6.8 mV for one slicer.
15. **Weak series resets left a memory.** With 1u + 1u PMOS the latch nodes did not reset within
   the half period (8 mV of hysteresis, tt); with 2u + 2u, xp - xn still differed by 2.8 mV at
   the next instant at ss_hot. Fix: 3u + 3u on xp and xn, 1.5u + 1.5u on dp and dn (both start
   from 0 V): 0.3 mV at ss_hot. A ckd four inverters deep left too little reset time at ss_hot
   (swings of 1.5 mV in vsp - vsn between instants); not kept.
16. **Power 0.44 mW at ff_cold with the full-current DAC.** Both slicers, probe: drain and tail
   precharge 121 uW, latch nodes 74, local clock 67, DAC 126, buffers 58. Fix: DAC units at
   ibias/64 (four series fingers twice in parallel: the first pass's current density on twice
   the area), smaller buffers and output latch: 0.398 mW at ff_cold (bench, below).
17. **The bench never read the decisions.** In ngspice's control language `let a = b > c` is an
   output redirection, so the first pass's decision vectors stayed 0 and its brackets were
   accepted on the partner check alone. Also: `compose` reads `-48e-3 -32e-3` as a subtraction,
   and `no` is an operator like `ne`. Fix: `gt`, vectors built by arithmetic, other names.
18. **A slicer's first decisions after the operating point are off by several mV.** The trim nodes
   sit about 0.12 V above their DC level once the latch kicks them, most at a trim end (sample 14
   of the run below, trimmed to code 0, failed its search). Fix: two pairs without tests, three
   before the trimmed-code chain.
19. **Wide brackets misplaced thresholds by up to 1.1 mV x (ss_hot).** The latch state is not
   linear over a 6 mV bracket, and at ss_hot its zero had not settled on the decision threshold
   by the last read at 160 ps: E and O, equal at nominal, differed by 1.1 mV x at code 24. Fix:
   brackets narrowed to 2 mV (6 mV at codes 0 and 31), reads to 300 ps: within 0.3 mV x at
   ss_hot, and repeatable within 0.1 mV x when the search takes another path (tt).
20. **The step follows the trim nodes' kick level and the fe's output common mode.** 2 fF of wire
   load on tp and tn moved the largest step at tt from 3.29 to 3.90 mV; 20 fF from each to vss
   made the transfer uneven (2.70, 3.40, 3.76 mV x at the three carries, tt); the fe's revision
   (output common mode 0.819 to 0.876 V at tt) moved the range from 52 to 41.5 mV. Fix for the
   committed fe: RD 4.5 load units. Open: in the mismatch run the carries scatter beyond what the
   DAC's units explain, most likely through the kick level on tp and tn. (Entry 27.)
21. **The partner's decision reached the next instant through the fe (ss_hot).** Before entry 19
   the bench read 1.06 to 1.63 mV at ss_hot. The partner's decision kicks vsp - vsn by up to 16 mV
   at ss_hot (probe) and the fe's slow tail leaves 0.3 to 0.9 mV of it at the next instant.
   Cross-coupled 4 fF capacitors from each input drain to the opposite input cut that kick to 2.4
   mV and its effect on the latch state twenty times (probe), for about 15 uW more, which the
   power at ff_cold has no room for; not kept. With the bench of entry 19 and the committed fe:
   0.19, 0.62 and 0.48 mV (tt, ss_hot, ff_cold), at most 0.51 mV in the mismatch run.
22. **q settles too late for 500 ps before the next ck_rx edge (new measure).** 23 mV beyond the
   threshold, q crosses vdd/2 238 ps after ck at tt, 348 ps at ss_hot and 177 ps at ff_cold:
   margin -113, -223 and -52 ps. Attempts: the first pass's NAND latch after two inverters (235 to
   320 ps at tt, probe); an output latch driven from both sides (190 to 220 ps, probe, kept); a
   preamplifier with a small latch (entry 13, 182 to 203 ps at tt). Cause: the StrongARM alone
   takes about 125 ps to mid-rail at tt with a 0.85 V input common mode. Open; des28 samples q_e
   on its divided clock and q_o after a delayed retimer, both later than the ck_rx edge.
23. **Mismatch run: four samples miss (schematic).** `signoff sim` of bench slicer (a copy of
   signoff/lane.toml) with `--corner tt --samples 24 -j 2`, all 24 resolved: raw offset -24 to +55 mV (17.1 mV sigma, E;
   20.7 mV, O), one slicer's own 6.8 mV, the rest common to both, so the fe's; trimmed offset 4.4
   to 14.4 mV (sample 4: 14.4, O's thresholds at near static 0 and 1 about 22 mV apart at the input); range 43.0 to 50.7 mV; largest step
   3.16 to 4.15 mV (sample 11: 4.15); smallest 2.48 to 3.31 mV (samples 10, 22, 24 below 2.67);
   partner shift 0.16 to 0.51 mV; kickback up to 0.82 mV; power 0.35 mW. Open: the carry scatter
   (entry 20); sample 4's trimmed offset is the fe's near-state difference (entry 9).
24. **The q timing row measured against the wrong edge.** slicer_q_valid took q's settling to the
   next edge of the other clock, but des28 captures q_e on the first edge of its divided clock k4t
   after ck_rx falls (290 to 470 ps later, tt to ss_hot) and q_o in its retimer on rdt (140 to
   200 ps after ck_rx rises). Fix: the bench's last run puts des28 on q_e, q_o and ck as in the
   lane and the post script times q against those edges (row name kept, its meaning now the one
   the architecture gives: q valid 500 ps before des28 samples). On the committed slicer of entry
   23 this gave +16 ps for q_o at tt (the timing run alone, thresholds assumed) and -12 ps at ss_hot
   (probe with des28).
25. **q_o too slow for des28's retimer at ss_hot.** Probe with des28 and fixed levels, ss_hot: the
   losing latch node reaches mid-rail 151 ps after the clock, the first small inverter follows
   76 ps later, the second 47 ps and q 58 ps. Attempts, worst q_o margin at ss_hot (probe, -12 ps
   as committed): larger buffers and drivers 0 to +6 ps, at 0.425 mW for the pair at ff_cold; q's
   PMOS gate taken from xp directly (one stage) +45 ps, but 1.7 mV of own-decision memory at tt,
   because that gate's capacitance follows q; a dynamic first stage (a PMOS from xp onto a node
   reset low) +5 ps, because the ss PMOS turns on only below about 0.5 V; latch PMOS 3 um -32 ps;
   tail 8 um +8 ps. Fix: only q driven, both first inverters skewed to trip early and the second
   the other way, a 1.6 um pull-up: +35 ps at ss_hot in the bench; memory of the own previous
   decision 0.29 mV x at tt and 0.98 mV x at ss_hot against 0.31 and 1.2 mV x before (probe, code
   16, latch state at 100 to 140 ps); power 0.398 mW at ff_cold.
26. **Bench: a search stuck at ff_cold on the DAC's settling.** E at near static 0 and code 16
   stayed unresolved after six rounds: the first test came right after a forced slot at code 0,
   and a 16-code change leaves 0.3 mV at the input at the next instant (tt), so the same x decided
   1 as a low test and 0 as a high one, and the brackets kept meeting at that x. Fix: the free
   slot before a slicer's first test takes that test's code. Then at ss_hot a trimmed-code search
   failed its partner check in every round: a slicer's threshold moves by up to 1 mV with its
   history there, more than the 1 mV by which the forced partner stood off its threshold. Fix:
   forced partners 2.5 mV off. Then at ff_cold O's code-8 search stuck in the same way after a
   1-code change: a bracket that decided alike moved so that its new low test sat exactly on the
   old high one, and that x (within 0.3 mV of the threshold) decided 0 after a 0 and 1 after a 1.
   Fix: a moved bracket overlaps the old one by a quarter of its new half-width.
27. **Larger DAC units halved the carries' static scatter but not the measured one (entry 20).**
   Probe: operating points of tp - tn at codes 7, 8, 15, 16, 23, 24 in the 24 mismatch samples
   (tt, clock stopped): with the committed units a carry scattered by 4.3 % of a step within a
   slicer and 5.1 % between slicers, enough for the 2.48 to 4.15 mV of entry 23. Units of eight
   series fingers four times in parallel (same W/L, four times the area) gave 2.5 % and 2.3 %;
   2 um wide RD strips did not change the scatter. In the bench, though, those units raised the
   step by 9 % and the code-16 threshold by 4 mV at tt (their sink drains sit on tp and tn through
   the switches: the kick level of entry 20), and with RD shortened to 4.2 load units the 24-sample
   run (`--corner tt --samples 24 -j 2`) gave a largest step of 3.22 to 4.38 mV (1 sample above 4)
   and a smallest of 2.31 to 3.23 mV (7 below 2.67), worse than entry 23. The measured carries
   scatter by up to 1.4 mV around a slicer's mean step while its static carries stay within 0.3
   mV, so the measured scatter is dynamic. Likely cause: the trim nodes' common mode settles over
   several ns after each transient's operating point (the larger sinks made it slower), so a
   test's error depends on its slot, and the slots change with the search's path. 2 um RD strips
   also added enough capacitance for 4.08 mV at ff_cold and a partner shift of 1.63 mV at ss_hot.
   Not kept; the committed units stay. Next: carry the state from one transient to the next, or
   more untested pairs, and a bench test of that error at nominal.
28. **Sample 4: the near-state difference is the fe's, widened by the trim's common-mode
   dependence.** Probe operating points (tt, x = 0) of the 24 samples: the fe's output at near
   static 0 less that at near static 1 is -13.1 mV mean and 3.2 mV sigma (sample 4: -14.8 mV), and
   its output common mode moves by 40 to 44 mV between the near states (840 against 881 mV, sample
   1). Sample 4's fe output is also 41.7 mV off at near static 1, so its trim sits far from code 16.
   The trim's weight against the input pair follows the input common mode: at tt the step
   between codes 16 and 14 is 3.4 mV at near static 0 and 3.1 mV at near static 1 (bench), so a
   trim n codes from 16 adds about 0.3 n mV to the near-state difference. The midpoint code
   leaves half of that difference at each near state and up to half a step of rounding, so the
   fe's mean difference alone spends 6.5 mV of the 12 mV before any mismatch or rounding. Open;
   see entry 29 for the run.
29. **Mismatch run of the present slicer: rows still missed (schematic).** `signoff sim` of bench
   slicer (a copy of signoff/lane.toml) with `--corner tt --samples 24 -j 2`, all 24 resolved:
   offset after trim 4.3 to 13.6 mV, above 12 mV in samples 4, 8 and 17 (12.6, 13.5, 13.6, all
   O; third attempt after entry 23 at 14.4 mV and entry 27 at 16.1 mV); largest step 3.09 to
   3.98 mV (met); smallest step 2.55 to 3.30 mV, below 2.67 in samples 4 and 15 (2.55, 2.63,
   both at 7/8; fourth attempt after entries 5, 23 and 27); range 44.0
   to 50.8 mV; partner shift 0.05 to 0.44 mV; kickback up to 0.87 mV; power 0.348 to 0.351 mW;
   q_o margin 56 to 68 ps. The three offset misses trim above code 16 (codes 20 to 24), where
   the near-state difference grows from 15.8 to 20.1 mV at code 16 to 19.5 to 22.7 mV at the
   trimmed code (entry 28). About 140 CPU-s a sample.
30. **CPU of the slicer bench above its 40 s budget (second attempt, still above).** The bench
   took 99 to 153 CPU-s a run (tt, ss_hot, ff_cold; about 140 a mismatch sample), 24 of them at tt
   for kickback and the des28 timing run, which the 24 samples repeated although no row with
   samples reads them. Most of the rest was the transfer search in transients that each started
   from an operating point with two untested pairs: 59 % of the time points at tt were its two
   rounds (34 and 22 pairs). The first attempt's schedule, in which high tests serve as the
   partners of the other slicer's tests, was not written: the committed fe leaves 5.5 % of a
   16 mV x step at the next instant (tt, fe alone with both slicers, one slot at 16 mV), so a test
   right after the other slicer's test would take the two slicers' offset difference (up to
   15 mV x in the mismatch run) as an x step of its own. Second attempt: kickback, power and q
   timing moved to the bench slicer_timing, which runs the same deck switched over; the searches
   run as chunks of three transients with a pause between chunks instead of a new operating
   point; codes 0 and 31 start from one probe each and codes 7, 8, 23 and 24 from the lines
   through the measured codes 0, 16 and 31; the near-static-0 trimmed codes start from the
   near-static-1 ones (doc/slicer.md, Bench). `signoff sim` of bench slicer (a copy of
   signoff/lane.toml) with `--samples 0 -j 1`: 58, 66 and 71 CPU-s (tt, ss_hot, ff_cold), and about
   70 a mismatch sample; slicer_timing 61 to 78, 79 and 86 CPU-s. Open: the searches
   still need about 70 pairs at 0.75 CPU-s each (26 thresholds, each a bracket of two tests with a
   forced partner slot before each test, on about 60 time points a pair).
31. **A probe placed before a low test moved a carry by 0.25 mV x (tt).** In the chunked bench's
   first version the probe at code 0 (deciding 0) came just before code 15's low test of the same
   slicer, which otherwise always follows the high test of the bracket before it (a 1): code 15
   moved by 0.25 mV x and the largest step at tt from 3.28 to 3.56 mV. A slicer's threshold moves
   with its own previous decision (entry 25). Fix: probes after a slicer's brackets, and a chunk's
   first test of each slicer after a free slot forced to 1; the step went back to 3.28 mV.
32. **A carry split over two chunks at ss_hot.** O's code-24 bracket missed in its round and was
   found alone two chunks later: O's 23/24 step came out 3.79 mV x against E's 3.13 (the slicers
   are equal at a corner), and the largest step at ss_hot 3.70 mV against 3.19 in the previous
   bench. Fix: where one code of a carry still needs a round, its done partner is searched again
   beside it; 3.13 mV at ss_hot.
33. **Twins of a trimmed code seeded apart (ff_cold).** The near-static-0 seeds first came from
   each partner state's own near-static-1 threshold, so the two tests of a pair had different
   levels and no longer shared the x steps before them: partner shift 0.81 mV at ff_cold. Fix:
   one seed for both. The partner shift still moves with the bracket's placement: 0.75 mV at
   ff_cold, 0.63 mV with the seed 0.5 mV higher or lower, 0.57 mV in the previous bench (O at
   near static 0 in each); at tt and ss_hot it agrees within 0.08 mV with the previous bench.
34. **Mismatch run on the chunked bench (schematic).** `signoff sim` of bench slicer (a copy of
   signoff/lane.toml) with `--corner tt --samples 24 -j 2`, all 24 resolved: offset after trim 4.3
   to 13.5 mV, above 12 mV in samples 4, 8, 17 and 18 (12.7, 13.4, 13.5 and 12.3 mV, all O at near
   static 0); sample 18 is new among them because O's midpoint code, 21.52 against 21.47 in entry
   29, now rounds up to 22. Largest step 3.02 to 4.01 mV, above 4 mV in sample 17 (O's 23/24
   carry, 3.98 mV in entry 29); smallest step 2.65 to 3.22 mV, below 2.67 in samples 4 and 15
   (2.65 and 2.67 mV, both at 7/8); range 43.9 to 50.7 mV; partner shift 0.13 to 0.37 mV; raw
   offset 17.2 mV sigma (E). No design change since entry 29: the moves are the bench's own spread
   with the search's history and bracket placement (doc/slicer.md, Figures). About 70 CPU-s a
   sample.

35. **Largest step in sample 17 above 4 mV: the carries were not centred (RV-7, second attempt of
   slicer_trim_step_mismatch).** In the bench at tt (no mismatch) the 7/8, 15/16 and 23/24 carries
   came out 1.01, 1.02 to 1.05 and 1.06 times the mean step within the binary runs (codes 0 to 7, 8
   to 15, 16 to 23, 24 to 31), while operating points (clock stopped) give 0.99 at all three. Each
   element's steering switches set its own carry, the other way round from their small effect at DC:
   all three at 0.5 um gave 1.18 to 1.22 and a largest step of 3.67 mV, all at 1.5 um 0.91 to 0.97
   and 2.86 mV smallest (one tt run each, the bench deck of `signoff sim` run by hand with the
   circuit changed). In sample 17 the operating points put O's 23/24 carry at 1.15 times its binary
   step (DAC mismatch) and the bench at 1.26, about that plus the 0.07 which the bench adds at
   nominal. Fix: the switches of t1, t2 and t3 are 0.9, 1 and 1.15 um, for carries of 1.02 to 1.05
   at tt. `signoff sim` of bench slicer (a copy of signoff/lane.toml) at every corner and with 24
   samples, `-j 1`: largest step 3.02 to 3.90 mV over the samples (sample 17: 3.90 against 4.01;
   met), smallest step 2.72 to 3.22 mV (samples 4 and 15: 2.72 and 2.74 against 2.65 and 2.67; met,
   fifth attempt of slicer_trim_step_min_mismatch), offset after trim 4.3 to 13.6 mV (above 12 in
   samples 4, 8, 17 and 18 as before; sample 17 13.6 against 13.5), range 43.9 to 50.7 mV, partner
   shift 0.12 to 0.47 mV (sample 14, 0.37 before), raw offset 17.2 mV sigma (E). At tt, ss_hot and
   ff_cold: range 46.2, 47.1 and 49.2 mV, largest step 3.21, 3.09 and 3.73 mV, smallest 3.14, 2.90
   and 3.47 mV, trimmed offset 6.7, 5.9 and 8.4 mV, partner shift 0.14, 0.50 and 0.75 mV. Bench
   slicer_timing at the three corners: kickback 0.22, 0.74 and 0.78 mV, power 0.349, 0.310 and 0.398
   mW, q_o margin 61, 35 and 81 ps, as before. The fe bench at tt gives the same figures as with the
   previous slicer (cm_to_diff 0.0942 mV, power 0.626 mW). The model bench at tt (its block runs one
   at a time, `signoff sim` of a development entry) runs on this slicer: voltage margin 133.46
   against 133.57 mV with the previous slicer on the same model code, timing margin 0.3567 against
   0.3564 UI. Its threshold table, built from single bits toggled at code 16, has the same mean step
   (2.22 against 2.23 mV) and a largest step of 2.69 against 2.45 mV, but its os0 step moved by 0.24
   mV as well, which the switches do not touch, so that deck's thresholds carry a spread like the
   bench's. The lane was not run on this slicer.

36. **CPU of the slicer bench above its budget of 45 CPU-s a run (third attempt, nothing kept).**
   ngspice's own statistics for the tt run (the deck of `signoff sim`, run by hand with `rusage
   all`): 70 pairs of instants (87.5 ns), 4272 time points, 16178 Newton iterations in the
   transients and 1141 in seven operating points, 50 of 56 s of analysis in loading the devices (268
   MOS instances, 44 poly resistors and 10 MIM capacitors, 1277 equations). That is about 61 time
   points and 0.75 CPU-s a pair, and the chunked searches of entry 30 already need close to the
   fewest pairs that brackets of two tests allow. Measured at tt against the same deck (1 um
   switches unless noted), iterations and points against 16178 and 4272: largest step 100 ps instead
   of 50 ps, -2.4 % and -7.5 %; reltol 2e-3, -7.9 % and -5.5 %; trtol 10, -4.6 % and -5.2 %; both of
   the first two (switches of entry 35, against 16216 and 4276), -14 % and -16 %; abstol 1e-10 and
   vntol 1e-5, -2.4 % and none; KLU, none (factoring takes 4 % of the time); Gear, +21 % and +14 %;
   the clocks as behavioural sources without breakpoints, +11 % and -4.5 %, with one search left
   unresolved; saving only the vectors that are read, none. Each change of step or tolerance moved
   single thresholds by 0.1 to 0.3 mV x through the brackets' placement, and the partner shift most:
   0.14 mV at tt became 0.38 (100 ps), 0.26 (reltol), 0.39 (trtol), 0.44 (Gear) and 0.77 mV (100 ps
   with reltol 2e-3). None was kept, so the bench's CPU is that of entry 30. A run of 45 CPU-s needs
   about 20 pairs fewer, which means thresholds from one test each: a test would then need its own
   previous decision forced as well as the partner's (three slots a test), and its threshold would
   come from the latch state's slope taken elsewhere. That bench was not written.

37. **The bench never read the os2 carries or near static 0.** trim_step_mv took 7/8, 15/16 and
   23/24 at near static 1 only. A schematic deck outside the benches, wired as in the lane at
   ff_cold (txdrv static, repdrv at trim 18 and shp 6, pad_esd, 101 fF of pad metal, the far end
   ramped through 105 ohm, each code held for 50 decisions), put the os2 carries (os0 and os1 off,
   os2 on: 3/4, 11/12, 19/20, 27/28) at 3.97 to 4.17 mV at near static 0, against a mean step of
   3.45 mV. Fix: the carry run of the slicer bench and row slicer_trim_step_carries (doc/slicer.md,
   Bench). On the slicer of entry 35 (`signoff sim` of bench slicer with `--at carries=1`, commit
   f8a4eaf): 4.12, 4.11 and 4.46 mV at tt, ss_hot and ff_cold, each at an os2 carry of near static 0
   (19/20, 27/28, 3/4), with a mean step over codes 3 to 28 of 3.60, 3.89 and 3.51 mV at near static
   0 and 3.09, 3.08 and 3.27 mV at near static 1. The first version searched no codes 0 and 31 at
   near static 0, and the last search of each slicer (code 28) came out 0.2 to 0.4 mV x apart in E
   and O in every run. Moving the code changes from 200 to 320 ps after the instant, past the last
   latch read, left that unchanged (ff_cold), so the likely cause is the large x steps to and from
   the other slicer's run of tests; codes 0 and 31 now take the ends.

38. **A wider os2 switch alone raised the other carries (first attempt at the carry row).** With
   every binary switch at 0.5 um the os2 carries stood 1.02 to 1.15 times the mean step at tt and
   1.16 to 1.27 times at ff_cold. The os2 switch at 0.8, 1.0 and 1.2 um (tt) and 0.65, 0.75, 0.85
   and 1.0 um (ff_cold), carry runs on development copies of signoff/lane.toml: each 0.1 um
   lowered the os2 carries by about 0.016 times the mean step at tt and 0.035 at ff_cold, and
   raised 7/8, 15/16 and 23/24 by 0.018 at tt and 0.04 to 0.07 at ff_cold, because every large
   carry takes os2 off tp. At ss_hot 1 um moved no carry by more than E and O differ there (up
   to 0.07 times the mean step). At 0.65 um the 7/8 carry at ff_cold and near static 0 came to
   1.26 times the mean step, 4.43 mV. Not kept.

39. **Wider thermometer switches alone lowered the large carries at tt too (second attempt).** t1,
   t2 and t3 at 1.2, 1.3 and 1.45 um with os2 at 0.5 um took 7/8, 15/16 and 23/24 at ff_cold and
   near static 0 from 1.03 to 1.19 down to 0.92 to 1.02 times the mean step, but at tt to 0.92 to
   0.98, with 7/8 at near static 1 3.04 mV against 3.20. Entry 35 showed that a 7/8 carry that
   small takes the smallest step of the mismatch run under 2.67 mV. The os2 carries stayed:
   4.18 and 4.31 mV at tt and ff_cold. Not kept.

40. **Both together leave the carry row 0.09 mV short (third attempt, kept).** os2 at 0.8 um with
   t1, t2 and t3 at 1.2, 1.3 and 1.45 um (commit 37f3f73). The carry run gives 4.00, 4.09 and 4.01
   mV at tt, ss_hot and ff_cold (4.12, 4.11 and 4.46 before): at tt 19/20 at near static 0 (1.10
   times a mean step of 3.64 mV), at ss_hot 11/12 and 27/28 at near static 0 (1.04 and 1.05 times
   3.90 mV), at ff_cold 7/8 at near static 0 (1.13 times 3.53 mV). At tt and near static 1, 7/8,
   15/16 and 23/24 stay within 0.04 mV of entry 35's. Mismatch run (`signoff sim` of a copy of
   signoff/lane.toml with `--corner tt --samples 24 -j 3`): largest step 3.01 to 3.91 mV, smallest
   2.70 to 3.18 mV (2.72 to 3.22 before), offset after trim 4.5 to 13.4 mV, above 12 mV in samples
   4, 8, 17 and 18 as before (12.8, 13.4, 13.2, 12.4 against 12.7, 13.5, 13.6, 12.5), range 44.6 to
   51.6 mV, partner shift 0.06 to 0.46 mV. slicer_timing: kickback 0.21, 0.69 and 0.77 mV, power
   0.349, 0.310 and 0.398 mW, q_o margin 60, 35 and 79 ps. Switch widths can't close the row. At
   ss_hot they move no carry, and the mean step at near static 0 is already 3.90 mV, so every carry
   there must stay within 2.6 % of it; 11/12 sits at 1.03 to 1.04 with every sizing tried. At
   ff_cold any switch moves 7/8 about twice as far as at tt, while tt's 7/8 holds the smallest step
   of the mismatch run at 2.70 mV against 2.67. A smaller DAC step takes that row under too. Open;
   the near-state dependence of the trim's weight is the next thing to reduce (doc/slicer.md, Trim).

41. **A tail of its own for the trim pair (fourth attempt at the carry row, not kept).** With one
   tail, a higher input common mode lifts the tail node and takes overdrive from the trim pair,
   so the trim weighs more at near static 0. The trim pair was put on a clocked tail of its own.
   Carry runs on development copies of the slicer (schematic, `signoff sim signoff/lane.toml
   slicer --at carries=1`), the ratio being the mean of the seven carry steps at near static 0
   over that at near static 1 (on the kept circuit 1.17, 1.25 and 1.06 at tt, ss_hot and ff_cold
   in the carry runs of the sign-off run of .ci/run on ae370ca):
   - input tail 3 um, trim tail 1 um, RD as kept: 1.07 at tt, but every step about 1.9 to 2.1 mV;
   - RD at 8.3 units (l = 31.1 um) to restore the step: 4.13 mV at tt (ratio 1.11) and 3.58 mV at
     ff_cold; at ss_hot the search left a threshold unresolved;
   - the same with the capacitor across tp and tn cut to about 4.4 fF, so that a new code settles
     as fast as before: 3.67, 4.74 and 3.35 mV at tt, ss_hot and ff_cold (ratios 1.07, 1.20 and
     0.98). At ss_hot the steps at near static 0 grow from 3.6 mV at 3/4 to 4.7 mV at 23/24;
   - input tail 4 um, trim tail 1 or 1.33 um, RD at 8.3 units: 4.03 and 4.47 mV at tt (ratios
     1.13 and 1.12).
   A separate tail removes the trim pair's part of the dependence only. The input pair's own
   transconductance still follows the common mode, most at ss_hot (1.20 against 1.25 with one
   tail), and it is the spread between ss_hot and ff_cold, not the level at tt, that keeps the
   row open. A wider trim pair was not tried: the slicer's power at ff_cold is 0.398 mW against
   0.4. Power, kickback and q timing were not run on these copies. Open; the trim's weight
   would have to follow the input pair's transconductance, for example a DAC current drawn
   from the input's common mode, which is a new circuit.

## Model

Figures in this section are from the model's block runs (schematic, ngspice) at the corner
named, while the hybrid, slicer and channel were being redesigned, so they date the failure
rather than the final design.

1. **An operating point after a transient gave the wrong DC through the coupled channel.** The
   far end's whole step at the slicer input came out 597 mV from an `op` after the pulse run,
   while the same run's transient settled at 505 mV (tt). Cause: an `op` that follows a `tran`
   in one ngspice session starts from the coupled inductors' transient state; with chan3's K
   elements the line's DC resistance came out 37.7 ohm instead of 55.1 ohm (a deck of the
   channel alone shows 0.436 V against 0.387 V at the near pad). Fix: a `reset` before the
   operating points in far_next.sp, and own.sp, which loops over shaping codes, runs on chan1
   (no K elements), since the quiet neighbours' reaction on the lane is second order.
2. **A figure went missing at ff_cold.** The run stopped on a missing `rep_swing_t26`. Cause:
   ngspice writes its notes to stderr unbuffered and its echoes to a buffered stdout, so in a log
   that takes both, a note landed inside the figure's line. Fix: every deck keeps its figures
   in vectors and echoes them after its last analysis.
3. **Slicer O's threshold stuck at slicer E's.** In the first threshold deck the partner slicer
   decided beside the searched one, and O's thresholds at codes 15, 16 and 17 all came out
   0.51 mV, E's threshold at code 16 (tt). Cause: E's decision kicks the shared input before O
   samples, so near E's threshold E's decision made O's. Fix: the searched slicer decides with
   its partner held in reset. The partner's shift is the slicer bench's own row, and O takes E's
   thresholds, since both are the same cell under the same conditions here.
4. **The delay table lost an edge at ss_hot.** Pad and ck_rx edges paired by count gave a
   delay jump of about one period partway through the codes, and the code-0 window showed a
   duty error of 43 ps against 4 to 15 ps at every other code. Cause: a code change can swallow
   an edge in the line, and the first window read the receiver before its AC-coupled bias had
   settled. Fix: after the first window each edge is followed from the last code's delay and a
   jump of more than 0.4 periods stops the run; the first code change comes 5 ns after the
   start, and each code gets 7.5 ns so that the code-127 edge (3.5 ns at ss_hot) lands before
   the next change.
5. **The block runs took 342 CPU-s at tt against a budget of 240.** Cause: each operating point
   of the front-end and slicers spent 100 plain Newton iterations before gmin stepping (about
   280 iterations a point, and the threshold search takes one a trial), and the own-echo runs
   took 21 CPU-s per shaping code. Fix: `.options noopiter` in the decks that hold the
   front-end; the own echo at shaping codes 0, 4 and 7 with the others straight between (in a
   tt run with all eight codes measured, a code's pulse differed from the mean of its two
   neighbours by 0.13 mV at most); the thresholds away from code 16 searched in a window set by
   the measured step, with seven halvings instead of nine. The runs then took 162 CPU-s at tt,
   138 at ss_hot and 163 at ff_cold.
6. **The front-end's output kept moving long after a far step.** The far step at the slicer
   input reached 514 mV 2 ns after the edge and crept to 505 mV over about 80 ns, with the pad
   flat after 3 ns (tt). Cause: a slow mode inside the front-end. Fix in the model: each step's
   final value comes from an operating point and the rest of the tail is lumped into the pulse's
   last UI (-6.7 mV with the near end at 0 and -7.7 mV at 1, tt), so the analysis counts it as
   ISI. The slow mode itself is the front-end's to remove.
7. **The clock table lost window 4 at ss_hot.** The lane bench stopped in the model's block
   runs with "the ck_rx edge of window 4 falls outside its window". Cause: the first window
   paired pad and ck_rx edges by count, but at ss_hot the code-0 delay is 2216 ps, more than a
   period, and the receiver swallows its first edges while its AC coupling settles. The count
   paired edges two periods apart (4717 ps), and by window 4 the edge it followed had left the
   window. Fix: the first window's edge is followed hop by hop through the delay line's nodes
   n4, n8, n12 and n16, each hop shorter than 0.75 periods, and the window's end is judged at
   the ck_rx_b edge. On the clock waveforms of an ss_hot model run (schematic, `signoff sim`
   with a development copy of the configuration) the new table gives 2216 to 3538 ps over the
   codes, where the old one still fails.
8. **One duty error stood for every delay code.** The worst duty error over the codes went into
   O's instant at every code, while at ss_hot it runs from +6.4 ps at code 0 to -3.5 ps at code
   127 (the waveforms of entry 7). Fix: a duty error per code, straight between the measured
   codes; the calibration, which runs before a code is chosen, takes the median.
9. **Shaping codes 5 and 6 were taken between their neighbours.** The node bank of the replica
   steps from 53 to 80 to 121 fF at codes 4 to 6, so a straight line misses. In a tt run with
   every code measured (`signoff sim` bench model, dev configuration), the replica's share at
   code 6 differs from the mean of codes 5 and 7 by 8.4 mV and code 5's by 3.1 mV, against
   0.25 and 0.74 mV at codes 1 and 3. Fix: codes 0, 2, 4, 5, 6 and 7 are measured in two runs
   of three codes, and only 1 and 3 are taken between their neighbours.
10. **The model's far end was ideal.** levels, own and far_next parked or drove the far end as
   0, vdd/2 or vdd through 50 ohm with 150 fF. Fix: model/decks/far_end.sp holds the partner's
   end, a txdrv at the corner's drv_z code with pad_esd, pad metal and its replica loading pg
   and ng. It is parked mid in levels and own, and driven through 200 ohm from a bench d_tx in
   far_next. far_next also records the far end's own pulse at its pad, which the lane bench's
   far receiver subtracts.
11. **The block runs take more than 4 CPU-min.** The model bench's ngspice runs took 373 CPU-s
   at ss_hot and 450 CPU-s at tt with every shp code measured (load about 14 to 16 on 8 cores)
   against a budget of 240. Cause: the clock run takes 69 to 80 CPU-s at its 10 ps step limit,
   which keeps the model's clock path within 5 ps of the lane's (lane bench, entry 8). The far
   ends are now txdrvs, and the own-echo runs cost about 24 CPU-s a code. Attempt 1: the
   operating points of own.sp come ahead of its loop, once a run, with KLU and no gmin steps,
   and six shaping codes are measured instead of eight (entry 9). The tt run then took
   401 CPU-s (own 142 against 201, load about 7), and on commit 5ed8287 the runs took 479, 420
   and 511 CPU-s at tt, ss_hot and ff_cold (load 5 to 8). The budget is still missed after
   attempt 1 (best figure 401 CPU-s at tt); CPU seconds on this machine also grow with its load.
   With gmin stepping back on (entry 12) the runs took 842 CPU-s at tt and 716 at ff_cold. Attempt
   2: ngspice's dynamic gmin stepping took about 2100 Newton iterations for the own run's first
   point at tt, and ten fixed decades of gmin (gminsteps=10) about 300 for the same point, so
   own, far_next, levels and rep_gain step gmin so; thresholds keeps the dynamic stepping, which
   cost no more there. At the default relative tolerance the far end's whole step at ff_cold
   then came out 0.28 mV from the dynamic stepping's (0.509437 against 0.509161 V), and at a
   tolerance of 1e-5 both schemes give 0.509161 V, so far_next and levels solve their static
   points to 1e-5. Against the decks before (`signoff sim` bench model at tt and ff_cold) the
   margins moved by at most 0.004 mV and 1e-5 UI, and no code or phase changed. The lane bench
   then took 510 CPU-s of block runs at tt. A cache that let the model bench copy the lane's
   block runs was taken out again (Lane 15), so they are paid twice a corner. The budget is
   still missed after attempt 2 (best figure 510 CPU-s at tt).
12. **The own run found no operating point at ff_cold after the slicer's output latch changed.**
   The sign-off run of the lane bench stopped in the model's block runs: "Transient op failed,
   timestep too small" in own_0 at ff_cold (commit eb32803). Cause: the block decks ran their
   operating points with `noopiter` and `gminsteps=0`, so ngspice went from source stepping
   straight to a transient operating point, which failed; the crossed corners had shown the same
   in levels.sp at ss_cold. Fix: gmin stepping back on in far_next, levels, own, rep_gain and
   thresholds, at the cost of about four times the time of each operating point.
13. **A threshold fell outside its search window at ff_cold.** With gmin stepping back on, the
   lane bench's block runs at ff_cold stopped in thresholds.sp ("1 thresholds lie outside the
   search window"); the crossed corners had shown 2 of 7 at ff_hot_low. Cause: each code's window
   was centred on the step from code 16 to 17 times the distance, within 3 mV plus a tenth of the
   move, and that step is 1.4 to 1.6 mV against about 2.1 mV on average, because the DAC's upper
   bits are thermometer units. Fix: 3 mV plus 0.4 of the move, eight halvings. `signoff sim` of
   bench model (a copy of signoff/lane.toml) at ff_cold then gives 129.5 mV and 0.326 UI in
   595 CPU-s (machine load about 10).

14. **The block runs took about 500 CPU-s at tt, and every corner pays them twice.** The model
   and lane benches each make the nine runs, against a target of 300 CPU-s a corner. ngspice's
   statistics on the tt runs showed where the time went. Each own run spent five operating points
   of about 290 Newton iterations, each started by ten gmin decades that end on a singular matrix
   before source stepping finds the point. The clock run simulated 17 windows of 7.5 ns at 10 ps
   steps, although at tt every code after the first fits in 4 or 5 periods. The threshold trials
   spent a third of their steps waiting for the clock at 0.3 ns, and rep_gain took about 140
   iterations for each of its 32 operating points. Attempt 3: rep_gain sweeps one code source in
   quarter codes in a DC analysis; the clock run sizes its windows from code 0's delay and prints
   them for the clock table; the threshold trials raise the clock 0.1 ns in; own, far_next and
   levels step gmin in four decades; own reads its static 0 level from its first transient's
   operating point; the pulse runs start their steps 0.25 ns in. Run side by side with the decks before, the changed
   runs at tt took about 400 CPU-s in all against about 500 (doc/model.md has each run). The
   margins moved by at most +0.022 mV and -0.00014 UI at tt and ff_cold, and no code or phase
   changed. Still missed (attempt 3): best figures 384 CPU-s at tt and 374 at ff_cold in bench runs. A 100 ps step limit in
   the pulse runs and a 20 ps limit in the threshold trials were measured and not taken, because
   they moved the margin by 0.22 mV and a threshold by 0.3 mV.
15. **A threshold fell on its window's edge at ff 1.14 V 125 C.** The model bench at the crossed
   corner ff_hot_low stopped in thresholds.sp with one threshold outside its window. The step from
   code 16 to 17 is 1.35 mV there, so code 0's window was centred at -18.9 mV with 11.6 mV either
   side, and code 0 lay at -30.6 mV, 0.1 mV beyond it. Fix: a threshold found on its window's edge
   is searched again in a window three times as wide with two more halvings. ff_hot_low then gives
   code 0 at -32.3 mV and the model 70.3 mV and 0.285 UI. The second search does not run at tt or
   ff_cold, so their thresholds are unchanged.
16. **The levels run found no operating point at ss 1.14 V -40 C.** The model bench at the crossed
   corner ss_cold stopped in levels.sp: gmin stepping, source stepping and ngspice's transient
   operating point all failed. Ten fixed gmin decades fail there as four do. An operating point of
   own's first state at ss_cold (a copy of the deck, drv_z 11) was found by ngspice's dynamic gmin
   stepping in 1747 iterations, about ten times what the fixed decades take at tt, and a transient
   operating point with a supply ramp to 100 ns ended 0.25 V from it at the slicer input. Still
   missed (attempt 1): the crossing gives no model figure.

17. **The logic on the model chose branch indices the transistors do not.** On the node-level and
   branch-index banks the logic bench's block cases failed at their worst phases (23.95, 21.83 and
   23.23 dB in the model at tt, ss_hot and ff_cold), and the lane's calibration at ff_cold ended on
   shp 5 where the hybrid bench ends on 7. Cause: the own runs took the replica's share at trim 16
   and scaled it to the searched trim (18 at tt, 26 to 28 at ss_hot) by the static strength table.
   The share's time constant follows the enabled legs, so the scaled share lagged the real one and
   moved the logic's difference d by several DAC codes; the larger branch steps turned that into
   one or two indices. Fix: the own runs take the replica at the trim where its static swing meets
   the pad's, from the rep_gain and levels runs (18, 26 and 17), and the share is scaled to trim
   16's units from there. The block cases then pass (logic bench, 0 failures). The stand-in search
   of model/codes.py still reads its early thresholds half a UI before the logic's (it counts from
   the d_tx edge, the logic from the echo's crossing), so at some phases the logic ends one index
   below it; the model gives 24.5 dB or more at every phase the block cases run.
   A second cause showed at the same time: the two own runs' static steps, from operating points
   at the default reltol, differed by 0.28 mV at tt against the 0.2 mV check. Those two operating
   points now take a reltol of 1e-5.

## Hybrid block benches

Benches fe, replica, hybrid_ac and txdrv, with their post scripts in testbenches/. Runs are
schematic ngspice with the sign-off command's corner headers, by hand or through `signoff sim` on
a private configuration.

1. **The fe bench switched its reference with the pad from one bench source.** Its d_tx_b came from
   an ideal source aligned with the pad's step, so the front-end never saw the reference lead the pad
   (RV-1, RV-6). Cause: pad, rep and reference were all bench sources. Fix: pg, ng and tx_ref come
   from a real txdrv and repdrv, the pad is on the project channel with a driver far end parked mid,
   and the near end sends 1110 0100 through a serialiser-like buffer.
2. **The shaping row scored rep against the pad, not the slicer input.** hybrid_ac took E_rep/E_pad
   from the spectra of isolated edges (RV-6). Fix: the AC deck drives the own step's Norton currents
   into pad and rep, sized so that the low-frequency response of each equals its static step, and
   scores vsp - vsn against the pad's share over 10 MHz to 1.2 GHz with shp searched over its eight
   codes. rep/pad against E(f) is printed beside it as its own figure.
3. **No bench measured the replica node's swing or the main-replica skew.** Fix: the replica bench
   runs the near end on the channel at the matched trim and prints rep's peak-to-peak against the
   pad's, and the crossing of each at its own mid level on isolated rising and falling edges (RV-2,
   DR-2).
4. **A slicer held in evaluation resolved 1 ns into the run.** The operating point left the latch of
   the evaluating slicer half-way (xp = xn = 0.58 V at tt); it decided about 1 ns later and kicked
   the front-end's outputs, which the CM copy read as 5.7 mV pp of conversion (0.02 mV without the
   kick). `.nodeset` on the latch nodes did not hold, because the operating point falls back to gmin
   stepping, which drops node sets. Fix: both slicers are in reset at DC and in the AC runs, one is
   clocked into evaluation by a real edge at 50 ps, and the pattern starts 0.75 ns later. The CM
   copy's inputs are exactly equal, so its evaluating slicer sits at offset code 17.
5. **Whole-code trim steps did not converge at ss_hot (replica bench 122 CPU-s).** Every point of the
   trim sweep fell back to gmin stepping. The strength copies (rep held at vdd/2 by a source) did so
   even alone, and with gmin stepping turned off the run stopped on a NaN at the replica's antenna
   junction xjn; enabled, they also made the ss_hot transient three times slower. mos_ss at 125 C
   shows it, mos_tt at 125 C does not. Cause: not found beyond that. Fix: the trim bits move linearly
   between neighbouring codes and the sweep walks quarter codes; the strength copies are enabled only
   in their part of the sweep. 37 to 44 CPU-s at every corner.
6. **rep_en = 0 compressed the front-end in the AC reference.** The first hybrid_ac took the
   replica-off response with rep_en = 0. rep then sits near 0.63 V while the pad sits at 0.19 V, the
   front-end's input is 0.15 V off balance and its gain drops, so the reference read 30 % low at
   1.2 GHz and the rejection about 3 dB low (18.7 against 22.1 dB at tt, near 0, shp 0). Fix: the
   reference is the pad's Norton current alone, the replica's set to zero and rep_en held on, so the
   front-end stays at its calibrated operating point.
7. **The txdrv bench took 121 CPU-s at tt.** The 5 ns edge run at a 1 ps step limit took 58 CPU-s,
   sixteen separate operating points about 30. Fix: R_out from one DC sweep of all sixteen codes,
   `noopiter`, and edges, tx_ref and power from one eight-UI run at a 10 ps step limit: 22 to 36
   CPU-s.

8. **The replica bench read the skew at shp 4, a code the search never picks at these corners.** It
   gave 2.6 / 2.6 / 4.8 ps (tt / ss_hot / ff_cold), while the searched codes are 3, 1 and 6 and the
   skew is what the shape trim removes. Fix: the bench searches trim and shape as the hybrid bench does
   (c1 - c0 at the slicer input to a sign change between neighbouring trim codes, then shp bisected on
   the logic's offset-free difference from pattern runs of static 1, 0^6, 1^6), and the post script
   reads the probe at the final codes: rep's crossing of its own mid level against the pad's on the
   falling and the rising edge, each after six UI or more of one state. Swing and power come from the
   same run, over the twelve UI of 0^6 1^6.

9. **hybrid_ac scored the code that was best in AC, not the code the search finds, and its trim was
   three codes low at ss_hot.** Its shp scan picked 0 at tt, where the hybrid bench's search lands on
   3. Its trim came from c1 - c0 at trims 16 and 8 interpolated to zero, and the front-end compresses
   c1 - c0 of 60 to 120 mV, so ss_hot landed on 25 against 28: rep/pad was -24.5 dB against E(f) there,
   mostly the static step. Fix: the trim search of entry 8, then the shape bisection on pattern runs,
   and the AC runs at those codes. hybrid_transfer then reads -31.2, -33.0 and -37.4 dB (tt, ss_hot,
   ff_cold) on the bench's first runs with the fix (no node-bank change yet).

10. **The searches cost transient runs, and both benches exceed 60 CPU-s a corner.** An operating
   point after a transient starts from a wrong state in hybrid_ac, as in the hybrid bench, so it
   reloads the circuit once before its AC runs (about 15 CPU-s); the replica bench needs no reload,
   because its transients follow each other and its operating points come first. The strength
   sweep walks half codes (quarter codes before); it converges at ss_hot. On this machine, loaded by
   other runs (load average 6 to 8 on 8 cores), the replica bench took 140 to 270 CPU-s and hybrid_ac
   100 to 220 CPU-s a corner; the earlier versions took 109 and 72 CPU-s at tt under the same load.
   Open: about half of each run is three or four pattern transients of the whole near end.

11. **hybrid_ac's shape search lands one code from the hybrid bench's at tt.** The logic's difference
   sits near zero between codes 2 and 4 at tt on the present node bank, and the benches differ in the
   slicers' state: with both slicers in reset the search gives -0.9 mV at code 2 and +1.8 mV at code 3
   and keeps 2; the hybrid bench, with slicer E held in evaluation, keeps 3. Holding E in evaluation
   in hybrid_ac as well (every probe after a reload, because a transient after a transient then started
   with the pad at 2.07 V) gave -3.6 mV at code 3 and kept 4: the evaluating latch resolves from a
   balanced operating point, and its state moves the difference by a few mV. hybrid_ac keeps both
   slicers in reset, which has a defined operating point; its AC figures at codes 2, 3 and 4 at tt are
   29.3 / -28.3, 28.7 / -27.8 and 27.8 / -27.0 dB (shaping / transfer; the code-3 figures from a
   development copy).

12. **A mismatch sample of the hybrid bench lost its operating point.** With 16 samples at tt on the
   present revision, sample 15's operating point at trim 16, near 0, failed ("timestep too small" on
   the replica's junction xjn) and the row had no value; the other 15 gave 28.27 to 31.34 dB. Cause:
   the bench ran with gminsteps=0, so a point where Newton's first try failed went to source stepping,
   which failed there. Fix: gmin stepping back on. The same sample then gives 28.19 dB (trim 17, shp 2)
   in 156 CPU-s run alone, against 152 CPU-s a sample on average with gminsteps=0. The rerun of all 16
   samples (two at a time, machine load about 8) gives 28.31 to 30.83 dB, every sample measured, at
   about 300 CPU-s a run, over the bench's 120 CPU-s budget; how much of that is the gmin stepping
   and how much the load was not separated. Run alone at tt the bench took 270 CPU-s with gmin stepping and 105 CPU-s
   without, because every operating point of this netlist first meets a singular matrix (on the
   front-end's reference branch) and goes to a stepping method. Fix: operating points and
   transients start with gminsteps=0 and an analysis that leaves no plot is run again with gmin
   stepping. `signoff sim` of bench hybrid (a copy of signoff/lane.toml) with `--corner tt
   --samples 16 -j 4`: all 16 samples measured without a retry, 28.31 to 30.85 dB, 2219 CPU-s for
   the 17 runs (about 130 CPU-s a run, four at a time).

13. **The replica bench's probes ran one trim code high, with rep_en at 6 V.** The deck's index
   tables were B sources with pwl, which ngspice carries on along the end segments. At sc = -1, the
   transients' index, the trim offset read +1 and rep_en 5 x vdd, and in the strength copies' part of
   the sweep the bench circuit's data input went to -40 V and its trim to code 50. So the shape search
   and the probe that the post script reads ran one code above the searched trim: 20 at tt, where the
   trim search had ended on 19, 29 at ss_hot and 19 at ff_cold. Fix: the trim bits are plain sources
   set by alter, every table ends flat where the index can reach, and the copies are loaded apart
   from the bench circuit (entry 15). At the searched codes (same trim and shp as before at every corner), tt / ss_hot /
   ff_cold: skew 1.92 / 0.61 / 1.93 ps (0.94 / 0.96 / 1.47 before), swing error 1.19 / 1.04 /
   2.34 % (1.52 / 1.39 / 1.92), power 1.478 / 1.351 / 1.862 mW (1.483 / 1.354 / 1.869), rep off
   25.07 / 21.03 / 25.80 mV (unchanged). The skew row (2 ps) is met with less room than the earlier
   runs showed.

14. **hybrid_ac's shape probes ran one trim code high, and every probe after the first started from a
   wrong state.** The same pwl carried its trim offset to +1 at sc = -1, so the shape search ran at
   trim 20 at tt while the AC runs used 19. And a transient after a transient on the three-line
   channel starts from a wrong operating point there as in the hybrid bench (pad at 2.09 V, vsp - vsn
   at 636 mV at the second probe's start; transmit side, entry 21), which the deck had taken as right.
   Fix: flat tables, trim bits as plain sources, and a reload before every probe after the first
   with the codes set again. The search still ends on the same codes (19 and 2 at tt, 28 and 1 at
   ss_hot, 18 and 6 at ff_cold), and the AC figures stay within 0.003 dB: 29.31 / -28.34 dB at tt,
   29.85 / -29.46 dB at ss_hot, 37.59 / -37.59 dB at ff_cold (shaping / transfer). At tt code 3 reads
   +2.50 mV and code 2 -1.58 mV.

15. **The three benches took 42 CPU-min of the sign-off run (hybrid, 19 runs), and the replica and
   hybrid_ac about 190 and 146 CPU-s a corner.** Measured by hand (a copy of each deck with the CPU
   time printed around every analysis, tt): in the replica bench the copies' 64 operating points took
   114 s inside the bench circuit and the three pattern runs 27 s each; every fresh operating point
   of the replica and hybrid_ac benches took 5 to 18 s, because their trim bits were expressions of a
   swept source, so source stepping walked the codes (800 iterations against 150 with plain sources),
   and gmin stepping took 1800. In the hybrid bench the pattern runs take 1.9 CPU-s a ns, 87 % of it
   in the devices' load, with a step of 20 ps nearly throughout. Fixes, which leave the measurements
   as they were:
   - the trim and shape searches go to the code below the zero of the line through the last two
     probes (the first with a set slope), inside the codes still open, and keep the better of the
     two codes around the sign change as before. On 20 000 random monotonic curves they end on the
     same codes as the bisection, with 2.7 shape probes on average against 3.25; two at tt against
     three;
   - the replica's strength copies are loaded alone (.if on a parameter, alterparam and reset), with
     reltol 1e-6 for them, and the bench circuit without them. Alone at reltol 1e-3 they read the
     trim step 0.4 % high; at 1e-6 every step is one leg of 45 (2.22222 %) at all three corners, where
     the sign-off run had 2.2236 % at ff_cold;
   - plain trim sources, gminsteps = 0 with the retry with gmin stepping, and KLU, in the replica and
     hybrid_ac benches; hybrid_ac's Norton part at reltol 1e-6, because at 1e-3 its operating points
     moved both AC figures by 0.035 dB;
   - operating points one by one where a DC sweep through the near state fell back to stepping twice
     (2.6 against 4.9 CPU-s a trim probe in hybrid_ac);
   - in the hybrid bench, the first shp probe without a reload and no operating point only to read
     vdd.
   `signoff sim` on a private copy of signoff/lane.toml, `-j 1`, load average 5 to 7 on 8 cores, in
   CPU-s a run:

   | Bench | before, tt | after, tt | after, ss_hot | after, ff_cold |
   |---|---|---|---|---|
   | hybrid | 136 | 86 | 123 | 119 |
   | hybrid, tt and samples 1 and 2 | 121 | 88 | | |
   | hybrid, tt and 16 samples, two at a time | about 130 (last sign-off run) | 97 | | |
   | replica | 257 | 47 | 63 | 75 |
   | hybrid_ac | 127 | 54 | 73 | 88 |

   The hybrid figures and codes are unchanged at the three corners and in 15 of the 16 samples;
   sample 8 reads 30.22 dB against 30.21 dB, because its calibrated run now starts from the operating
   points' solution instead of a reload. The replica's figures moved with entry 13. Still
   over the 70 CPU-s aimed at: the hybrid bench, whose three pattern runs of 9.2 ns and kick run of
   5.6 ns take about 70 CPU-s at tt. A step limit of 40 ps (trtol 2) saved nothing measurable in a
   whole run and moved the residual by up to 0.6 mV at single phases.

16. **The fe bench took 92 to 122 CPU-s a run.** Every Newton iteration of its 6750-equation netlist
   cost about 20 ms at tt, and the DC and AC runs, five operating points with gmin stepping among
   them, also solved the CM copy, which only the own-edge run reads. Source stepping in place of
   gmin stepping (gminsteps = 0) found no operating point in 640 CPU-s, and KLU left the DC runs
   without a solution. Fix: the CM copy and its data buffer sit under `.if (cmcopy == 1)`; the DC
   and AC runs go without them (3802 equations), and alterparam with a reset brings them in for
   the own-edge run, with the far end's drv_z and the matched trim set again. Every figure is
   unchanged at tt and ss_hot. `signoff sim` on private copies of signoff/lane.toml, load average
   3: 100 to 72 CPU-s at tt, 92 to 72 CPU-s at ss_hot. Still over 60 CPU-s (attempt 1): the
   own-edge run, with its reset and operating point, takes about 41 CPU-s, and 30 or 40 ps step
   limits moved cm_out_swing_mv from 41.77 to 42.25 and 45.34 mV while saving at most 5 CPU-s.
17. **The txdrv bench took 57 to 70 CPU-s a run.** The 16-code DC sweep solved the near end, the
   channel and the far end, and the pattern run the two R_out copies. Fix: the copies and the
   near end are two parts of the netlist (alterparam and reset), and the pattern run ends at 5.8
   ns, since the power window ends by 5.53 ns at ss_hot. Every figure is unchanged at tt and
   ss_hot; 57 to 30 CPU-s at tt and 64 to 34 CPU-s at ss_hot (as entry 16).

## Planted faults (tests/faults/)

1. **A replica load of twice the leg ratio crashed the model bench.** The first slip tried for fault
   replica_load gave each half of the replica's load divider in circuits/repdrv.sp about 3.4 kohm
   (w=12u l=29.4u), the pad's load divided by the replica's scale twice. The model bench at tt
   (`signoff sim` of a patched copy of ea9a70b) stopped in its far_next_0 run with a timestep too
   small at the far end's replica diode (xfar.xrep.xjn), 35.5 ns in and after the far end's falling
   step, and printed no margin. Cause: the partner's end in the block runs carries a replica of the
   same cell with no front-end on rep, so the slip leaves that node on the divider alone, and the
   transient lost its step there (not followed further). A crash is no catch. Fix: the fault sizes
   the divider for the main driver's own pad load without the leg ratio (about 220 ohm a half). The
   model's search then ends on trim 31 at every corner, and voltage_margin gives -70.8, -81.2 and
   -76.5 mV at tt, ss_hot and ff_cold against 132.4, 109.9 and 138.4 clean (model, README,
   Sign-off).
2. **The wake count voided the faulted model run.** With the wake count in the model bench, the
   replica_load copy (tt, `signoff sim` of a patched copy of 4af50b6) exited with 1 because its
   closed eye gave no error-free word after a wake, so voltage_margin was "not measured" and the
   fault would count as a crash. Cause: the bench treated a wake that finds no clean word like a
   failed simulation. Fix: such a wake leaves only the two wake counts unprinted, which fails
   their rows, and the margins stand (tests/test_model_bench.py). The same copy then gave
   voltage_margin -70.775 mV and timing_margin -0.0516 UI at tt, both missed.

## Flow

Figures are from the kit's stock OpenROAD flow run by `flow/run` (doc/flow.md), from its own
logs and reports at the stage named, with the slow and fast libraries in one session.

1. **Setup slack -1.68 ns after the tree's timing repair, -2.89 ns in global routing.** The first
   run (commit ea9a70b's RTL, host budgets of 3 ns) missed on three kinds of path at the slow
   corner: the shape sums through the residual, its two products and the total variation into
   the sequencer's state (about 12 ns of logic on a 10 ns path), the raw word from its
   mid-period ck200_tx flops into the own-bit search and the threshold sums (half a word
   period), and reg_rdata (-0.29 ns from reg_addr, -0.44 ns from the tx-side status flops).
   Hold repair had also put up to 0.8 ns of delay cells on the raw word, for a hold check against
   the ckw edge on which the raw flops never load. The run was stopped in global routing. Fix:
   the residual and the variation are registered (exact, since the sums stand still for a cycle
   before either is read), the mid-loaded flops' hold check against ckw moves back by one
   ck200_tx period, and the host's flops and wires get 2 ns on either side.
2. **Setup slack -0.98 ns after the tree, -1.70 ns in global routing, on the raw word's half
   word period into the own-bit search.** The popcount of the raw word against the own bits,
   the sum with the held count and the compare with the best count took about 5 ns with the
   wires at the slow corner. Detailed routing of this run gave 4891 violations after its first
   pass in 9 CPU-min, and the run was stopped there. Rewriting the compares as bounds on the
   word's own count (exact) left -0.44 ns after the tree in a run stopped at that stage, and was
   not kept. Fix: the own-bit search and the threshold sums take the raw word from a ckw register
   of their own, a word later, with a 17-word own history so that DELAY keeps its meaning and a
   word more in each settle count of the threshold sweep. The logic bench (`signoff sim
   signoff/lane.toml logic`) gave 0 failures on it. The next run met every row (doc/flow.md).
3. **The flow takes about 28 CPU-min, 22 of them in detailed routing** (budget: a few CPU-min).
   Its first pass leaves about 4000 violations and the second 1353, which a probe of the
   second pass on the same global route (`detailed_route -droute_end_iter 1`) put at 713 metal
   spacing and 640 shorts, 1332 of them on Metal2, where every pin of the cells is reached. Global
   routing loads Metal2 to 35 % and Metal4 and Metal5 to 3.4 and 1.1 %. The router is clean after its
   fifth pass. A site of padding on either side of every cell and a lower density (40 % and 0.60
   from 45 % and 0.62) took the first pass from 4891 to 3970 violations and from 9.0 to 6.1
   CPU-min. Not fixed: the block has 11851 cells, and the platform's layer adjustment was kept
   at the 0.3 that the flow notes give.
4. **Attempt on the routing time: global routing's Metal2 share.** On the sources of 8fee97a,
   three runs of `flow/run` side by side on two threads each (load about 6): the layer adjustment
   of 0.3 on every layer took 1670 CPU-s (detailed routing 1342), 0.5 on Metal2 with 0.3 above
   took 1254 CPU-s (detailed routing 927; 3124 violations after the first pass, none after the
   fifth), and that with a placement density of 0.45 in place of 0.60 took 1364 CPU-s. All three
   met the rows (setup 0.599, 0.578 and 0.513 ns). Kept: 0.5 on Metal2. The flow is still far over
   the few CPU-min it was meant to take.

