Design review of the lane plan
==============================

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases by hand and reported faults they could
show. The first round gave DR-1 to DR-10, and a second round, also by reading alone, gave SR-1 to
SR-4. The first transistor lane was then read as at a design review, with short probe runs of
single blocks, which gave RV-1 to RV-10. RV-1 to RV-3 changed the architecture, so the revised
plan had its own review by reading (RR-1 to RR-5).

The hybrid was then built in a way that departs from the revised plan. There is no series
equaliser from a leg node x to rep. The replica's leg node is rep itself, loaded by two rhigh
halves, an RC branch with a switched capacitor bank and a switched node bank, both on shp. We
read that build (txdrv's tx_ref, repdrv and the reference path of fe) against the plan, with hand
arithmetic on the kit's model cards and the figures recorded in doc/hybrid.md, doc/failures.md,
doc/corners.md and doc/lane.md. That reading gave HR-1 to HR-11. Nothing was simulated for those
rows, and a figure marked as an estimate comes from that arithmetic.

Each row names what covers it: a bench and row of signoff/lane.toml, a pytest test, or a case of
the logic bench (tests/cases/logic/cases.toml, run by bench ``logic``). Bench figures are
schematic ngspice runs at the corner named, as recorded in the note given. A logic case's
result is the logic bench's own (row ``logic_failures``) and is not restated here. "Open" means
that no run covers the finding yet.

First and second round (the plan)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - The lossy line's input impedance changes across the band, so a flat replica load trimmed
       on static levels leaves about 140 mV pp of echo (about 12 dB).
     - blocks echo and eye rows
     - rep carries the pad's load scaled to the replica's strength: R_x (two rhigh halves), an
       RC branch (R2 and a MIM bank on the branch index shp1 shp0) and a node bank on the node
       level shp2, fitted with both far ends. On the refitted channel the line's DC resistance is 55 ohm, Zin is 105 ohm at DC and
       E(0) is 0.678. E(f) falls with frequency because the far driver has about 1.5 pF of
       output capacitance (doc/hybrid.md).
     - Bench ``hybrid``, row ``hybrid_echo_rejection``: 30.52, 32.05 and 30.73 dB at tt, ss_hot
       and ff_cold in the sign-off run on 5047ed8, met. Bench ``hybrid_ac``, row
       ``hybrid_shaping``: 35.73 dB at tt against 36, missed; row ``hybrid_transfer``: -33.72,
       -31.25 and -30.80 dB, met (doc/hybrid.md). The lane's own row ``echo_rejection``.
   * - DR-2
     - Sampling at an unknown phase to the near end's own edges. 10 ps of main-to-replica skew
       gives 45 to 90 mV near an edge.
     - blocks echo and eye rows at some phases
     - Main and replica legs hang on one pre-driver net (pg, ng). The ESD junction is copied on
       rep by dantenna and dpantenna at a quarter of the pad's diodes. Hybrid figures are the
       worst over 16 phases of own edges to sampling instants, the model's over 64.
     - Bench ``hybrid``, row ``hybrid_echo_rejection`` (worst of 16 phases, each at its own
       branch index), with ``tests/test_hybrid_meas.py``. Model:
       ``tests/test_model_margins.py::test_worst_phase_follows_the_echo``. Bench ``replica``, row
       ``main_replica_skew`` at the searched codes (HR-9): 0.97, 0.96 and 1.89 ps in the sign-off
       run on 5047ed8, after index 0's extra node was cut to 6 fF (failures, transmit side, 39).
       The lane prints
       ``model_worst_phase_ui`` and ``own_edge_to_sample_ui``.
   * - DR-3
     - The near end's own common mode (0.3 V or 0.9 V) passes to the slicer and halves an NMOS
       pair's gain in one state.
     - blocks margin at ss_hot
     - fe is a tailed, cascoded NMOS pair. Its input dividers return to tx_ref (RV-1), with
       weights that hold the gate common mode within 10 mV between near states at tt.
     - Bench ``fe`` (real txdrv and repdrv, project channel, driver far end), rows
       ``fe_gain_ratio`` (gains within 1 %), ``fe_cm_out_swing`` (33.4, 49.1 and 31.6 mV pp) and
       ``fe_cm_to_diff`` (0.08, 0.13 and 0.06 mV pp) at tt, ss_hot and ff_cold, all met
       (doc/hybrid.md).
   * - DR-4
     - Neighbours running while the far end is parked put about 60 mV pp of NEXT into the
       echo figure.
     - blocks the echo figure
     - Far end and neighbours hold still for the first 32 UI of the lane run's calibrated part
       and the replica-off window before it. NEXT counts from then on.
     - ``tests/test_measure.py::test_echo_rejection_known_ratio_and_order``. The lane prints
       ``neighbours_still_ui``.
   * - DR-5
     - Echo-calibration exit conditions: false time-outs, a parked partner passing as a match,
       a 64-iteration flag that never sets.
     - blocks logic rows
     - rtl/cal_sequencer.sv and rtl/cal_measure.sv. A threshold is the ones density summed over
       a sweep of the offset DAC, finer than a code. The strength loop stops at the first sign
       change of c1 - c0 and keeps the better code; a reading of exactly zero is no change
       (LR-1). echo_timeout rises at a trim end, with both thresholds saturated at one end, or
       after 32 steps.
     - Logic cases ``partner_parked_low``, ``partner_clock_missing``, ``cal_ff_cold`` (fe gain
       2, 2.67 mV step), ``unmatchable_weak`` and ``unmatchable_strong`` (-45 % and +45 %),
       ``mismatch_16p00`` to ``mismatch_17p00``, ``neighbours_same_pattern``, the ``zero_*``
       cases. Rows
       ``logic_failures`` and ``logic_timeout_flag``.
   * - DR-6
     - Offset calibrated in park mid trims a level that data never has (about 27 mV in the
       lane).
     - degrades voltage margin
     - After the echo loops, each slicer's code is the midpoint of its thresholds at near
       static 1 and static 0 (state OFFSET of rtl/cal_sequencer.sv), also after an echo flag.
     - Logic cases ``cal_tt``, ``cal_ss_hot``, ``cal_ff_cold`` (codes against the ideal) and
       ``offsets_after_shape_flag``. Bench ``slicer``, row ``slicer_offset_trimmed`` (24
       samples): 4.4 to 14.4 mV, missed in one sample (doc/slicer.md). The lane run with
       PU - PD = +5 % is open (pending ``slicer-offset-pupd``).
   * - DR-7
     - Halving the clock for half rate moves the sampling point onto transitions.
     - blocks wake at half rate
     - Half speed keeps the 800 MHz clocks. rtl/tx_source.sv sends each bit twice and
       rtl/word_align.sv takes one of each received pair.
     - Logic cases ``half_speed``, ``half_speed_wake`` and ``wake_ends_half_trained`` (both
       turns at 1.6 Gb/s, every wake at 0.8 Gb/s on those codes). Bench ``model``, row
       ``wake_half_rate``: 51 word clocks at tt, ss_hot and ff_cold, met (doc/wake.md).
   * - DR-8
     - A 4-deep Gray FIFO drops 20 to 43 % of words.
     - blocks the data path
     - An 8-entry mesochronous elastic buffer (rtl/elastic_buffer.sv) with an over and underflow
       flag.
     - Logic cases ``buffer_phases`` (ck200_rx at 8 phases, 1000 words each) and
       ``buffer_flag_on_slip``.
   * - DR-9
     - A far driver at +15 % R_out reflects 7 %, 16 to 17 dB of echo rejection.
     - blocks echo in the product
     - txdrv has drv_z segments of 5 legs (2.8 %). The hybrid bench's far end is a txdrv parked
       mid at the code nearest 50 ohm, read in the run (49.5 to 49.8 ohm). At ss_hot that is
       code 15, the last one.
     - Bench ``txdrv``, rows ``driver_rout`` and ``driver_pu_pd``. Bench ``hybrid`` with the
       far driver at both trim ends (``make hybrid-dr9``, tt): 22.37 dB at code 0 (63.2 ohm)
       and 22.54 dB at code 15 (41.9 ohm), below 24 dB (doc/hybrid.md).
   * - DR-10
     - Codes held from 25 C and woken at 125 C drift (0.11 UI of clock path, 21 to 36 mV of a
       replica whose legs differ from the main legs).
     - degrades margin
     - Replica legs are the main leg's unit (same MOS and poly). The replica's load is rhigh,
       which drifts against the legs (HR-2).
     - Open (pending ``held-code-temperature``).
   * - SR-1
     - Elastic-buffer pointers are not re-centred after idle, so data stay corrupt until reset.
     - blocks wake rows in the product
     - Both pointers are held in reset while ck200_rx is stopped and released at half depth once
       it runs, at start-up and at every wake. After idle they are also held for the 8 word
       clocks in which the front-end and the clock receiver settle.
     - Logic cases ``idle_spacings`` (the partner's clock back 0 to 7 ck200 cycles after the
       wake) and ``wake_ends_full`` (two RTL ends, the stopped ck200_rx cycles at all eight
       buffer positions). Bench ``model``, rows ``wake_full_rate`` and ``wake_half_rate`` over
       the same eight positions (doc/wake.md).
   * - SR-2
     - Echo calibration exits on a DAC end although the trim could still match.
     - blocks the trim range in mismatch
     - A saturated threshold counts as its end code (0 or 512) and stepping goes on while
       c1 - c0 keeps its sign. The flag rises only when both saturate at one end, at a trim
       end, or at the step limit.
     - Logic cases ``saturated_start`` and ``offsets_held_when_saturated``.
   * - SR-3
     - Nothing aligns received words, so the word boundary moves at each wake.
     - blocks the 16-bit data path
     - rtl/word_align.sv: a 16-position bit slip that locks on a word marker sent after
       calibration and at each wake, once the waking end's settling wait is over.
     - Logic cases ``rotation_across_wake`` (all 16 rotations), ``half_speed_wake``,
       ``wake_ends_skewed`` and ``wake_ends_skewed_half`` (ends 6 word clocks apart) and
       ``wake_no_marker`` (no marker, no lock and no word). Bench ``model``, row
       ``wake_full_rate``: 35 word clocks at tt, ss_hot and ff_cold, met (doc/wake.md).
   * - SR-4
     - No agreed hand-over between the two ends during calibration.
     - blocks calibration between two dies
     - Each role gets one turn, started by register, with the other end parked mid and a done
       bit for the host.
     - Logic case ``two_ends_take_turns``.

Review of the first transistor lane
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - RV-1
     - fe's level shift returned to d_tx_b, which switches 310 to 420 ps before the pad, so the
       pair cut off on every own edge (vsp - vsn -31 to +106 mV at ss_hot).
     - blocks echo at ss_hot and most phases
     - txdrv gives tx_ref from a 1/16 copy of the pg driver, fed from p2, with an rppd and MIM
       delay of about 55 ps. fe's dividers return to node e, which is tx_ref through 0.5 kohm
       loaded by a copy of the replica's branch.
     - Bench ``txdrv``, row ``txref_crossing``: 6.0, 3.1 and 11.8 ps against 15 ps, met. Bench
       ``fe``, rows ``fe_tail_min`` and ``fe_cm_to_diff`` with tx_ref, pg and ng from a real
       txdrv and repdrv, met. Bench ``hybrid``, row ``hybrid_echo_rejection``.
   * - RV-2
     - The replica legs drove 1441 ohm instead of four times the pad's load, so their node
       swung 0.08 to 1.13 V against the pad's 0.25 to 0.97 V and the replica led the pad by 10
       to 15 ps.
     - blocks echo rejection
     - Built otherwise than planned. The leg node is rep and carries the load at about 3.9
       times the pad's impedance (417 ohm to vdd/2 with fe at tt). A series equaliser lost a
       quarter of the swing into fe's input (doc/failures.md, transmit side, entry 11).
     - Bench ``replica``, rows ``replica_swing`` and ``main_replica_skew`` (HR-9), with
       ``tests/test_block_posts.py::test_replica_known_answers``.
   * - RV-3
     - The shaping time constants move x1.23 at ss_hot and x0.80 at ff_cold while the channel
       does not. A 20 % shift alone leaves about 20 mV pp.
     - blocks echo at ss_hot and ff_cold
     - shp1 shp0 index the branch bank (114 to 344 fF), and shp2, set by the logic from the
       replica's scale, the node bank (HR-12). The logic's shape step runs between two strength
       steps on the 1^8 0^8 pattern: it measures every branch index and keeps the least total
       variation of the four offset-free swings around the echo's crossing. The plan's step to
       the sign change of d landed low (failures, transmit side, 38).
     - Bench ``hybrid`` at every corner, each phase at its own index (doc/hybrid.md). Logic cases
       ``cal_ss_hot``, ``cal_ff_cold``, ``shape_beyond_trim``, ``shape_on_last_code`` and
       ``block_tt``, ``block_ss_hot``, ``block_ff_cold`` (at tt and ff_cold the index must be the
       model's search's). ``tests/test_decision.py::test_block_run_difference_rises_with_the_branch_index``.
   * - RV-4
     - The two slicers share vsp and vsn, and E's reset moved O's threshold by 2.6 mV.
     - threatens slicer_offset_trimmed
     - A plain StrongARM whose reset starts on ckd, after the partner's instant. The bench
       searches one slicer at a time with the partner's decision forced.
     - Bench ``slicer``, rows ``slicer_partner_shift`` (0.14, 0.50 and 0.75 mV at tt, ss_hot
       and ff_cold) and ``slicer_partner_shift_mismatch`` (0.12 to 0.47 mV in 24 samples), met
       in the sign-off run of 949e708 (doc/results.md).
   * - RV-5
     - The ground return had no low-frequency limit, so the line's group delay at 100 MHz was
       237 ps against 125 ps and the replica was fitted to a wrong echo.
     - distorts the echo target and the ISI
     - The return is a copper plane 3 um thick over the image current's width and the strip a
       round wire of equal area, refitted to 4 dB and -26 dB (55.1 ohm of DC resistance).
     - ``tests/test_channel.py``: ``test_inductance_at_10mhz_is_bounded``,
       ``test_series_impedance_per_length_follows_the_law`` (within 6 %),
       ``test_input_impedance_against_telegrapher_and_header``,
       ``test_group_delay_at_100mhz_is_as_the_header_states``.
   * - RV-6
     - Every echo and eye figure came from one phase, and three benches measured something
       easier than their rows.
     - blocks echo in the product
     - The hybrid bench scores the worst of 16 phases with the near end sending. The fe bench
       takes pg, ng and tx_ref from real drivers. hybrid_ac scores the slicer-input residual.
       The lane runs at the model's worst phase after the logic calibrated there.
     - Bench ``hybrid``, rows ``hybrid_echo_rejection`` and ``echo_rejection_mismatch`` (16
       samples at tt). The post chooses the branch index at each phase as the logic does
       (HR-7).
   * - RV-7
     - The slicer's trim step exceeded 4 mV in 8 of 24 mismatch samples.
     - misses slicer_trim_step in mismatch
     - The two MSBs drive three thermometer elements of 8 units, each unit four bias fingers,
       and the steering switches of os2 and the elements are sized 0.8, 1.2, 1.3 and 1.45 um.
       Thresholds are measured across the carries in every sample.
     - Bench ``slicer``, rows ``slicer_trim_step_mismatch`` (3.01 to 3.91 mV over 24 samples,
       met) and ``slicer_trim_step_min_mismatch`` (2.70 to 3.18 mV, met), raw offset sigma
       17.2 mV. Row ``slicer_trim_step_carries`` (every os2 carry, both near states): 4.00 to
       4.09 mV, missed (doc/slicer.md).
   * - RV-8
     - fe's weights were set for E = 0.52, so the gate common mode moved 84 mV between near
       states and the tail current moved 27 % with own data at ss_hot.
     - degrades gain ratio and offset at ss_hot
     - Pad weight 0.34 (E(0)/2 on the refitted channel), reference arms weighing e's swing as
       the pad's, a local diode and a 0.3 um tail.
     - Bench ``fe``, rows ``fe_gain_ratio``, ``fe_tail_dc`` (223, 183 and 274 mV) and
       ``fe_tail_min`` (221, 179 and 273 mV), met.
   * - RV-9
     - The clock path's delay moves 4.8 ps per mV of supply at ss_hot, and the lane runs from
       an ideal supply.
     - threatens timing margin in the product
     - Not built. The lane still takes vdd from a plain source.
     - Open.
   * - RV-10
     - ser8's input retiming and des28's outputs had decks that nothing ran, and half of the
       lane's errors came from the bench's ideal far receiver.
     - hides timing faults
     - Bench ``timing`` in sign-off, and the lane prints both error counts apart.
     - Bench ``timing``, rows ``ser8_setup``, ``ser8_hold``, ``des28_setup``, ``des28_hold``,
       met at the locked and crossed corners (doc/corners.md). The lane prints
       ``errors_near_to_far`` and ``errors_far_to_near``.
   * - RR-1
     - With the pattern 11110000 a slicer on an own edge compares thresholds at 0 and 2 UI, and
       d points away from the match at some phases.
     - blocks echo at some phases
     - Pattern 1^8 0^8, whose own edges 8 UI apart leave the four positions that the shape
       loop reads around each crossing (rtl/cal_measure.sv) free of the next edge.
     - Logic cases ``phase_0p00_tau_low`` to ``phase_0p90_tau_high`` (five phases, both
       signs). The shape loop no longer uses d (HR-7).
   * - RR-2
     - The logic cannot tell the pattern's positions before the word marker.
     - blocks the shape step
     - rtl/own_align.sv learns them from the own echo with rep_en = 0, again after every buffer
       reset.
     - Logic cases ``rotation_0`` to ``rotation_7`` and ``relearn_after_buffer_reset``.
   * - RR-3
     - Neighbours calibrating together send the same pattern and bias d by 60 mV.
     - blocks calibration of neighbouring lanes
     - Periods inverted by a seeded PRBS7 (rtl/tx_source.sv). The seed is a register whose
       reset value is the parameter LANE_SEED (0x5B), so neighbours need their own values.
     - Logic case ``neighbours_same_pattern`` (seeds 0x11 and 0x6C).
   * - RR-4
     - A flat tx_ref weight cancels E(0), not the edge, and at ss_hot the tail node falls to
       about 0.03 V after own edges.
     - blocks echo and eye at ss_hot
     - e is tx_ref loaded by the replica's branch at 6.75 times its impedance (rhigh and the
       bank / 6.75 on the same shp code).
     - Bench ``fe``, rows ``fe_tail_dc`` and ``fe_tail_min`` at every corner, met.
   * - RR-5
     - A centred shape trim puts ff_cold on its last code, so noise sets d's sign and half of
       the mismatch samples flag a working replica.
     - false echo_timeout at ff_cold
     - The branch index covers 114 to 294 fF at level 0 and 164 to 344 fF at level 1. The
       shape step keeps the least total variation, so a near tie costs little either way.
       A branch end flags only when the residual's swing around the echo's crossing, read in
       steps of c1 - c0 over one trim code, exceeds the echo budget.
     - Logic cases ``shape_on_last_code``, ``shape_beyond_trim_within_budget`` and
       ``shape_end_residual_at_crossing``. The hybrid mismatch run at ff_cold is open (HR-6).

The hybrid as built
-------------------

We take the leg count that the strength trim needs as proportional to the legs' resistance
over R_x in parallel with fe's input, since drv_z holds the main's R_out at 50 ohm. From tt's
48 legs this gives trim 27.8 at ss_hot and 18.3 at ff_cold, where the hybrid bench found 28 and
18. Resistor ratios come from the stage-resistor table of doc/corners.md and from the kit's
temperature coefficients (rhigh -2300 ppm/K, rppd +170 ppm/K).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - HR-1
     - R_x is rhigh and the legs are 82 % rppd. rhigh's sheet corner (+-25 %) and its
       temperature coefficient cancel only at the locked corners (-2 % at ss_hot, -12 % at
       ff_cold), and ss_hot already lands on trim 28 of 31. At ff 1.14 V 125 C rhigh is 40 %
       low, and the trim needs about 75 legs against 60 at code 31, so the replica's share is
       about 8 % short, some 80 mV pp at the slicer input. At tt 125 C it needs about 64, which
       leaves about 2 % and echo_timeout at the trim end (estimates).
     - blocks echo at 125 C with typical or fast passives
     - Proposed, not built: the replica's segments follow drv_z (a 1/5 copy, 30 base legs and
       1, 2, 4 and 8 legs), so its enabled and disabled legs follow the main's, and R_x is rppd
       like the legs' poly. The trim then covers only the echo share and mismatch. The same
       property of rhigh broke ckrx at ss -40 C (doc/failures.md, clock receiver, entry 11).
     - Benches ``replica`` and ``hybrid`` at ff 1.14 V 125 C (doc/corners.md): trim 31 and
       shp 7 at their ends, swing error 9.9 % and 18.1 dB. Open (pending ``corner-replica``
       and ``corner-hybrid``). tt at 125 C has not been run.
   * - HR-2
     - Codes held from 25 C and woken at 125 C: R_x falls 20 % while the legs and the main's
       R_out rise about 8 %. The replica's share then moves about 8 % against the pad's, some
       70 mV pp at tt, about 22 dB (estimate). DR-10 expected 21 to 36 mV.
     - degrades echo on held codes
     - HR-1's fix. With R_x in rppd the same case moves the share under 1 %.
     - Open (pending ``held-code-temperature``).
   * - HR-3
     - The branch time constant is rhigh times MIM. It moves x1.08 at ss_hot and x0.80 at
       ff_cold, but x1.58 at ss 1.14 V -40 C, x0.54 at ff 1.14 V 125 C and x1.36 and x0.69 at
       tt with wcs and bcs passives. From tt's code 3 that puts the needed code near -2.4,
       10.3, -0.7 and 7.5, outside 0 to 7 (estimate). The same arithmetic gives 2.1 and 5.7 at
       ss_hot and ff_cold, where the bench found 1 and 6.
     - blocks echo at the crossed corners
     - R2 in rppd: rppd times MIM moves x0.81 to x1.23 at all seven corners of doc/corners.md,
       the spread the plan sized the range for.
     - Bench ``hybrid`` at the four crossings of doc/corners.md: 18.1 to 22.1 dB at ff_hot_low
       and the passive crossings with a trim at its end, and no figure at ss_cold. Open
       (pending ``corner-hybrid``).
   * - HR-4
     - One shp code sets both banks, and d sees the branch only (doc/failures.md, transmit
       side, entry 19). The node capacitance that rep needs follows the main's disabled legs
       and the replica's scale, which moves with R_x. We scaled the pad side's capacitance
       (about 3.5 fF an enabled leg, 9 fF a disabled one, 150 fF of pad) by the legs' ratio
       and took off the replica's own legs. That gives the 75 fF that ff_cold needs above tt,
       as built, and is about 10 fF off at ss_hot. At tt with bcs passives it asks about
       170 fF more than tt (code 7 gives 81 fF more), and with wcs passives about 110 fF less,
       which no code gives (estimates). A search that stopped one node step short at ff_cold
       left 49 to 75 mV pp (entry 19).
     - blocks echo at tt with wcs or bcs passives
     - The logic sets the node level shp2 from the replica's scale, and shp1 shp0 switch the
       branch alone (HR-12). Two levels fit scales near 0.255 and 0.29 only (NL-1); HR-1's fix would hold it.
     - Bench ``hybrid`` at tt with wcs and bcs passives on the first branch steps of 0074360
       (doc/corners.md): 18.8 and 20.8 dB, scale 0.21 and 0.33. Open (pending ``corner-hybrid``).
   * - HR-5
     - The far driver's drv_z follows its own die, and with it its disabled legs: 0 at ss_hot
       and 60 at ff_cold, about 0.35 pF of output capacitance apart (per-leg figures of
       doc/hybrid.md at tt). The hybrid bench pairs equal corners only. Its far codes 0 and 15
       at tt drove shp to 7 and 0 (R_out moved as well).
     - threatens echo with dies at different corners or temperatures
     - None until HR-4 is fixed. The branch range must then also cover the far end's spread.
     - Open until bench ``hybrid`` runs at tt with the far pad's capacitance moved by about
       0.35 pF at R_out near 50 ohm.
   * - HR-6
     - Both banks rise monotonically with shp (the two decoders give the same thermometer
       code), but the node bank (33, 38, 43, 47, 53, 80, 121 and 128 fF) steps 27 and 41 fF on
       either side of code 5, next to ff_cold's code 6. At tt, 16 mismatch samples moved shp
       between 2 and 3, and a sample at ff_cold that lands on 5 leaves the node about 41 fF
       short.
     - threatens echo_rejection_mismatch at ff_cold
     - The node level replaces the steps (HR-12); a sample changes level only where its scale
       crosses 0.272.
     - Open. The locked mismatch row holds at tt only, and no mismatch run of bench
       ``hybrid`` at ff_cold is recorded.
   * - HR-7
     - The hybrid bench reads d at 1.25 and 5.25 UI after the pad's crossing and calibrates
       once for all 16 phases. The logic's early position lies 1 to 3 UI after the crossing
       with the phase and the slicer. The residual rings with a 300 to 400 ps period for
       700 ps and has a 5 mV bump near 1 ns. At some phases the early position falls on them,
       which the bench's d never sees, so the logic can end on another code.
     - degrades echo, blocks it at ff_cold (HR-6)
     - The logic now keeps the branch index of least total variation of four swings around
       the crossing. The decks search with the same rule, and the hybrid post applies it at
       each of its 16 phases, so each phase is scored at its own branch index. The kick is
       read at the deck's index only.
     - Bench ``hybrid``, rows ``hybrid_echo_rejection``, ``hybrid_echo_spec_far_end`` and
       ``echo_rejection_mismatch``; ``tests/test_hybrid_meas.py``.
   * - HR-8
     - The replica was fitted with a parked txdrv as far end. The lane and the model's decks
       park it as 50 ohm and 150 fF. With that far end the shape search ends on code 0 with d
       at +24 mV (about 24 dB at tt). The tt lane gave 21.1 dB with echo_timeout at all 16
       phases (doc/lane.md).
     - blocks echo_rejection (missed at tt)
     - One far end in every bench, with the driver's output admittance (a parked txdrv, or the
       bench source with the driver's measured capacitance).
     - The model's decks and the lane now use the partner's txdrv as far end
       (``model/decks/far_end.sp``). Lane development runs gave 30.4, 30.1 and 29.0 dB at tt,
       ss_hot and ff_cold (doc/lane.md), and the logic's ``block_*`` cases run on parameters
       from those decks. Covered by bench ``lane`` (row ``echo_rejection``) and logic cases
       ``block_tt``, ``block_ss_hot`` and ``block_ff_cold``. The specification's far end is
       judged in bench ``hybrid``, row ``hybrid_echo_spec_far_end`` (HR-12).
   * - HR-9
     - The replica bench holds shp at 4, a code the search lands on at no corner, and reads
       2.6, 2.6 and 4.8 ps of skew. At the searched codes the hybrid bench gives 0.4, 1.8 and
       2.8 ps, so ff_cold's rising edge misses 2 ps either way.
     - misses main_replica_skew
     - The bench at each corner's searched code. At ff_cold the node bank also copies the
       pad's slower part (doc/hybrid.md), which HR-4's fix would free.
     - The replica bench now searches trim and shape as the hybrid bench does and reads the
       skew at those codes: 0.94, 0.96 and 1.47 ps in development runs (doc/hybrid.md). Bench
       ``replica``, row ``main_replica_skew``.
   * - HR-10
     - tx_ref's delay is about 55 ps of rppd and MIM, which moves about 20 % with the passive
       corner, while drv_z holds the pad's edge. The locked corners use 6.0, 3.1 and 11.8 ps of
       the 15 ps allowed. tt with wcs or bcs passives shifts tx_ref about 10 ps (estimate).
     - threatens txref_crossing, degrades fe's common mode
     - None needed while the row holds. e feeds both gates, so an error acts mostly on the tail
       and output common mode.
     - Bench ``txdrv`` at the four crossings of doc/corners.md: txref_crossing 15.5 ps at
       ff_hot_low and 19.3 ps at tt_rc_bcs against 15. Open (pending ``corner-txdrv``).
   * - HR-11
     - R_x's halves sit across the supply with no switch: 0.83 mW at tt and about 1.0 mW at
       ff_cold, also with rep_en = 0 and in idle. fe's arms keep about 0.2 mW with fe_en = 0
       (pad low, e high). The plan's idle draws no current.
     - degrades idle power (no row)
     - Series switches at the supply ends of R_x's halves, driven by idle and not by rep_en,
       because rep_en = 0 relies on R_x to hold rep at vdd/2. fe's arms to vdd and to e need
       the same in idle.
     - Open, because no bench prints idle power.
   * - HR-12
     - Specification's far end, DRV_Z at reset: 19 to 24 dB, because one shp code tied node to
       branch.
     - blocks echo
     - The logic sets shp2 (node level) from the replica's scale; shp1 shp0 index the branch.
     - Bench ``hybrid``, row ``hybrid_echo_spec_far_end``.

The node level and branch index
-------------------------------

The shape code's split into a node level set from the replica's scale and a branch index searched
by the shape loop (HR-12) changes the plan's RV-3. A reviewer who had no part in it read the
revision (circuits, logic, benches, notes) and worked cases by hand, with the kit's rhigh
coefficients and the figures of doc/hybrid.md; nothing was simulated for these rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - NL-1
     - The scale s = (29 + trim) / (148 + 5 drv_z) equals Zin over R_x, and R_x is rhigh
       (-2300 ppm/K). A typical die gives s = 0.222 at -40 C and 0.319 at 125 C, and ss and ff
       dies with their passives 0.207 and 0.336 at 25 C. The two levels fit s near 0.255 and
       0.29, so at tt -40 C the node is 70 to 80 fF too large, with no flag (estimates).
     - blocks echo at temperatures inside the range
     - HR-1's R_x in rppd (s then 0.229 to 0.284), or a node code of two or three bits set from
       s. Not built.
     - Open (pending ``node-level-temperature``). The crossings with passives at one end give
       18.8 and 20.8 dB (doc/corners.md).
   * - NL-2
     - A write to DRV_Z on either end after the turns leaves the echo codes for the old code:
       own drv_z 8 to 13 at ss_hot leaves the replica about 6 trim codes short, about 22 dB
       (estimate).
     - blocks echo under a host sequence
     - The datasheet has the host set DRV_Z on both ends before either turn and repeat both
       turns after a later write. The logic keeps DRV_Z a host register.
     - Datasheet, register notes.
   * - NL-3
     - Between two slices at the reset DRV_Z the partner's driver is 43 to 59 ohm: s moves by
       about 0.02 and the far reflection is not copied.
     - threatens echo between dies left at reset
     - The datasheet gives the host the 50 ohm code and quotes the reset-code figures.
     - Bench ``hybrid`` with ``--at farz=8 --at nearz=8``: 26.01 dB at ss_hot and 28.21 dB at
       ff_cold (doc/hybrid.md). Dies at different corners: open (pending ``far-die-corner``).
   * - NL-4
     - With the driver far end d changed sign near 290 fF at ff_cold, above the top index of
       the first branch steps (278 fF), and with the specification's far end below index 0 at
       tt and ss_hot, so half the locked cases ended at a branch end.
     - degrades margin
     - The top index is now 344 fF at level 1 (doc/failures.md, transmit side, entries 36
       and 37). The specification's far end still ends on index 0, where the residual check
       passes.
     - Bench ``hybrid``: ff_cold ends on index 2 with the driver far end.
   * - NL-5
     - model/codes.py counts the logic's early position from the d_tx edge, the logic from the
       echo's crossing, half a UI apart; with the coarser branch steps the stand-in and the
       logic can end an index apart (doc/failures.md, Model 17).
     - degrades the logic bench's coverage
     - The shape loop now keeps the index of least total variation of four swings around the
       crossing, and the stand-in counts them from the crossing as the logic does.
     - Logic cases ``block_tt``, ``block_ss_hot``, ``block_ff_cold``; stand-in against the RTL's
       turn at 16 phases (doc/model.md).
   * - NL-6
     - The logic bench accepts a branch index within one of the match, so a turn that kept
       the worse neighbour passes, and its synthetic branch law steps x1.22 where the bank
       steps x1.83, x1.81 and x1.40.
     - threatens fault coverage
     - Accept the nearest index only and follow the bank's steps. Not done for the synthetic
       cases; the block cases at tt and ff_cold now hold the index to the model's search.
     - Open (pending ``logic-branch-cases``).

Findings of later runs
----------------------

Found by simulation after the reviews above, each with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - LR-1
     - Strength runs ending on an exact zero gave the budget no step; a matched replica then
       flagged at branch ends.
     - false echo_timeout
     - A run ends only on a sign change.
     - Logic cases ``zero_*``.
