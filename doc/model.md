# Peak-distortion model

The model gives both slicers' voltage and timing margins at 1e-12, worst over the relative phase
of own edges to the sampling instants (model/margins.py). Its pulses, gains, thresholds and
delays come from ngspice block runs of the project's cells at the corner (model/runs.py, decks
in model/decks/). The model bench runs them, and the lane bench runs them again before it
calibrates, because benches share no results. Each corner therefore pays for the block runs
twice, and every CPU second saved in them counts six times in CI.

## Block runs

The runs start as soon as the runs they need have finished, two ngspice processes at a time.

| run | deck | gives | analyses |
|---|---|---|---|
| drvz | drvz.sp | drv_z code, pad metal | one AC point, six operating points of two drivers |
| rep_gain | rep_gain.sp | replica swing at every trim code | one DC sweep over the 32 codes in quarter steps |
| levels | levels.sp | pad, rep, tx_ref and slicer-input levels at near static 0 and 1 | two operating points |
| thresholds | thresholds.sp | slicer E's threshold at codes 16, 17, 18, 20, 24, 0 and 15 | 57 transients of 0.7 ns in bisections, nine operating points |
| clock | clock.sp | delay and duty error at codes 0, 8, ..., 120, 127, the clock's flight | one transient, 97.5 ns at tt |
| far_next_0 | far_next.sp | the four neighbour ends' and the far end's pulses, near static 0 | 40.75 ns, two operating points |
| far_next_1 | far_next.sp | the far end's pulse, near static 1 | 13.75 ns, two operating points |
| own_0, own_4 | own.sp | own echo with the replica off and on, shp 0 to 3 and 4 to 7 (node level 0, then 1), the replica at the trim where its static swing meets the pad's (from rep_gain and levels) | four transients of 13.75 ns, two operating points |
| fe_wake | fe_wake.sp | the front-end's settling after fe_en rises (doc/wake.md) | one operating point, one transient of 60 ns |
| ck_wake | ck_wake.sp | ck200_rx's settling after ck_en rises (doc/wake.md) | one transient of 26 ns |

Pulses are read from steps 6.75 ns apart, each recorded for 10 UI, with the final value taken
from an operating point (model/params.py). The replica's share is scaled to trim 16's strength by
rep_gain and back to any other trim by the same table. The own runs take it at the trim the search
will end near, because the share's time constant follows the enabled legs, and a share scaled from
a code two or more away leads or lags the pad's. Its static steps come from operating points at
a reltol of 1e-5, so that the two runs agree within 0.2 mV.

## Run settings

- The pulse runs (own, far_next) take steps of at most 50 ps, the clock run 10 ps, as the lane
  bench does, and the threshold trials 10 ps.
- Operating points skip the plain Newton start. In own, far_next and levels four fixed gmin
  decades fail within a few iterations at tt and ff_cold and source stepping then finds the
  point. rep_gain's first point steps gmin in ten decades, thresholds, drvz and clock use
  ngspice's dynamic gmin stepping.
- far_next and levels solve their static points to a relative tolerance of 1e-5, because at the
  default two gmin schemes gave the far end's whole step at ff_cold 0.28 mV apart.
- The pulse runs start their first step 0.25 ns in. The circuit rests at its operating point
  until then, and the own run reads its near-static-0 level from its first transient's
  operating point.
- rep_gain sweeps one code source in quarter codes and reads the whole ones. Behavioural sources
  set the trim bits, each straight between its levels at two neighbouring codes, so every point
  starts from a near solution.
- The clock run stops after code 0's window, sizes every later window from code 0's delay as the
  delay bench does (doc/ckrx.md) and prints the window starts for the clock table. Windows are
  whole periods, so every code's edge is read at the same phase. At tt the windows are 6 periods
  for code 0, 4 up to code 96 and 5 after, so the run ends at 97.5 ns instead of 132.5 ns.
- The threshold trials raise the clock 0.1 ns in and read the decision 0.6 ns after the edge. A
  threshold found on the edge of its search window is searched again in a window three times as
  wide with two more halvings.

## Calibration on the model

The model bench calibrates each phase with `model.codes.codes_by_search`, which runs the
logic's loops on the model without noise. The lane bench runs the RTL's turn instead
(doc/lane.md). The search starts from the register reset codes (TRIM 16, SHP 0x2) and takes
the same steps as the RTL:

- strength steps the trim until c1 - c0 changes sign, and keeps the code of the smaller
  magnitude, with a reading of exactly zero taken as the datasheet's STRENGTH row says, so that
  every run gives the logic's echo budget a step;
- the node level shp[2] is set from that trim and drv_z by the rule of the datasheet's SHP row,
  with drv_z from the block runs' `drv_z_code` (the reset value 8 where there is none);
- the shape loop measures every branch index shp[1:0] at the held node level and keeps the one
  whose four residual swings around the echo's crossing (rising less falling threshold at the
  last instant before the crossing and the three after it, in time order) have the least total
  variation, counted with zero before and after them;
- strength runs again from the held trim, and the node level is set again from its result;
- each slicer's offset is the midpoint of its static thresholds.

The echo's crossing is where the replica-off level of the pattern 1^8 0^8 changes sign after
an own edge, as the RTL's edge alignment learns it. The total variation of the swings is the
calibrated residual's worst-case span over data at that phase, read on four instants, so the
index it keeps is the one with the best echo rejection at that phase in nearly every case.

Two points differ from the RTL. A shape loop that keeps branch index 0 or 3 flags when the
model's echo rejection there is under 24 dB, where the RTL reads the residual's swing in trim
steps. A strength run that flags still goes on to the shape loop, where the RTL goes to the
offsets. Without noise the search's first strength run can end one trim code from the RTL's,
and the branch index kept can then differ by one. On the lane's parameter files of the sign-off
run of `.ci/run` on 34af7cc, the RTL's turn (Verilator, seed 1) and this search gave the same
codes at all 16 phases at tt and ff_cold. At ss_hot the RTL's first strength run ended on trim
27 where the search ends on 26, and at 6 of the 16 phases it kept branch index 2 where the
search keeps 1, which gives 30.9 against 33.8 dB in the model at the worse of them.
The logic bench picks each block-run case's worst phase with this search, and the tests keep
the level rule's constants equal to those of `rtl/lane_pkg.sv`.

## CPU

We reran each changed deck of the tt model run before and after these settings side by side,
two ngspice processes at once, so that both saw the same load (copies of the decks that
`signoff sim` wrote for commit 7e41e5f and for the present decks, sign-off headers, load 3 to 6
on 8 cores). own_5 was not rerun, and drvz did not change.

| run | CPU-s before | CPU-s after | Newton iterations before / after | time points before / after |
|---|---|---|---|---|
| clock | 66.9 | 46.7 | 52457 / 38749 | 14476 / 10627 |
| thresholds | 99.1 | 84.8 | 27876 / 25710 | 5928 / 4845 |
| own_0 | 105.6 | 87.4 | 4241 / 3386 | 1068 / 1023 |
| far_next_0 | 49.0 | 47.5 | | |
| far_next_1 | 30.4 | 25.8 | | |
| rep_gain | 25.7 | 7.9 | 4548 / 1179 | |
| levels | 7.8 | 5.5 | 539 / 301 | |

With own_5 taken as own_0 and drvz at 8 CPU-s, the nine runs come to about 400 CPU-s at tt
against about 500 before. The model bench (`signoff sim` of a copy of signoff/lane.toml, bench
model) printed 505 CPU-s of block runs at tt on 7e41e5f (load 1 to 3) and 384 CPU-s on the present
decks (load 2 to 4). Earlier revisions of this round printed 389 and 485 CPU-s (load about 7, and 6
to 11 with two lane benches beside it). At ff_cold it printed
526 CPU-s before (load 4 to 5) and 374 CPU-s on the present decks (load 2 to 4), and 539 CPU-s on
an earlier revision under a load of 8 or more, so these bench figures say as much about the
machine as about the decks. At ss_hot the decks took 327 CPU-s (load 3 to 4),
with rep_gain then sweeping whole codes. There it took 33.9 CPU-s, as long as separate operating
points, because each code's point fell back to gmin stepping after the 50 iterations that ngspice
allows a sweep point (with 200 allowed the points converged but took as long). Quarter codes mend
it: the sweep took 7.7 CPU-s at ss_hot and 9.8 at tt and ff_cold (copies of the deck run alone),
and every swing came out within 1 uV of the whole-code sweep's and the separate operating points'.
The block runs still miss their 300 CPU-s a corner (doc/failures.md, model, entry 14).

The printed figures moved little. At tt the voltage margin went from 133.567 to 133.585 mV, the
timing margin from 0.356405 to 0.356266 UI and the eyes by at most 0.04 mV. At ff_cold the margins
went from 129.502 to 129.524 mV and from 0.325588 to 0.325449 UI. No code, phase or threshold
changed. At ss_hot, not run before these changes, the model gave 99.30 mV and 0.3242 UI with
trim 28, shp 0 and dly 22, against 99.3 mV and 0.324 UI on commit f85d9c4 (doc/lane.md). The timing margin moved with the clock table, whose per-code delays came out up to
0.17 ps apart (duty errors 0.03 ps, delay_range_ps 995.978 against 996.004 ps at tt), because the
bit sources now step at other absolute times.

Tried and not taken (tt):

- A 100 ps step limit in own and far_next saved about 10 % of their CPU but moved the voltage
  margin by -0.22 mV and far_pad_pulse_near_diff_mv by +7 mV. A 20 ps limit in own alone moved
  the margin by +0.28 mV, so the 50 ps pulses are not converged to better than that.
- A 20 or 40 ps step limit in the threshold trials moved code 0's threshold by 0.3 mV.
- Source stepping alone in the thresholds deck took 88 iterations for its first point at tt
  against 182 with dynamic gmin stepping, but more at ss_cold, ff_hot_low and ff_cold.
- Without noopiter, or with four gmin decades, drvz took about as long or longer.

## Crossed corners

We ran the model bench once at each crossed corner of doc/corners.md on these decks, with
`signoff sim xc.toml model --corner C -j 1 --out FOLDER`, xc.toml being a copy of
signoff/lane.toml under another name with the four crossed corners appended. These are schematic
runs.

| corner | voltage_margin_mv | timing_margin_ui | eye E / O (mV) | echo_residual_mv | trim / shp / dly | echo_timeout phases | CPU-s of block runs |
|---|---|---|---|---|---|---|---|
| ss_cold | none | none | none | none | none | none | stopped after 33 s |
| ff_hot_low | 70.29 | 0.2853 | 163.0 / 163.4 | 73.2 | 31 / 7 / 32 | 64 of 64 | 392 |
| tt_rc_wcs | 127.22 | 0.3317 | 277.5 / 277.2 | 57.5 | 12 / 0 / 60 | 0 | 478 |
| tt_rc_bcs | 105.28 | 0.3377 | 232.8 / 233.7 | 53.8 | 29 / 4 / 105 | 0 | 475 |

Both margin rows are met at the three corners that gave figures. At ff_hot_low the replica's trims
end on both codes (trim 31, shp 7), and the echo loop times out at every phase, as in the hybrid
bench at that crossing (doc/corners.md). The passive crossings agree with the earlier runs on
3123861 within 0.2 mV.

At ss_cold the levels run found no operating point. Gmin stepping and source stepping both fail
there, and so does ngspice's transient operating point that follows. The decks failed the same
way with gmin stepping off (doc/corners.md). Dynamic gmin stepping (doc/failures.md, model,
entry 12) reached the crossing in a diagnostic run, but the fixed decades that replaced it fail
there, ten as four: an operating point of own's first state at ss_cold (drv_z 11) failed with
both, and dynamic stepping found it in 1747 iterations, about ten times what the fixed decades
take at tt. A transient operating point with a 20 ns supply ramp and 100 ps steps to 100 ns did
find a point, but its slicer input lay 0.25 V from the dynamic stepping's, so the run had not
settled.

The ss_cold and tt_rc_wcs runs came before the thresholds deck's second search was added. The
ss_cold run stopped before its thresholds run, and at tt_rc_wcs no threshold lay on its window's
edge, so the second search would not have run there.
