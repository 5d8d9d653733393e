# Crossed corners

The sign-off runs every bench at three locked corners: tt (1.2 V, 25 C), ss_hot (ss, 1.14 V,
125 C, res/cap/hbt wcs) and ff_cold (ff, 1.26 V, -40 C, bcs). The specification's supply and
temperature ranges (1.2 V ±5 %, -40 to 125 C) also allow process corners at the other end of
those ranges, and passives at one extreme with typical transistors. We run the shortest bench
of a block once at four such crossings, outside CI, and keep a crossing as a row of the
project's configuration where the bench is cheap and the case has bitten.

| crossing | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| tt_rc_wcs | tt | 1.2 V | 25 C | wcs |
| tt_rc_bcs | tt | 1.2 V | 25 C | bcs |

Every figure here is from schematic runs. A crossed run uses a copy of signoff/lane.toml with
these four `[[corner]]` entries appended (called xc.toml below), for example

    signoff sim xc.toml delay --corner ss_cold

Each concurrent run had its own copy under its own name, because runs of one configuration name
and bench share a folder. The copies differ from signoff/lane.toml only in their name and
corners. Locked-corner runs read `signoff sim signoff/lane.toml BENCH --corner C` or the same
command on a copy. The block benches and the model below were run from a clean export of one
commit, one bench at a time with `-j 1` and each run with its own `--out` folder, so the copy's
name did not matter there. CPU-s is user and system time of the whole command.

## Clock receiver: delay bench

The current design (ckrx of revision bc5329b, delay bench with its window slack):

| corner | step_ps | range_ps | duty_err_ps | pair_err_ps | delay c0 / c127 (ps) | window_slack_ps | CPU-s | command |
|---|---|---|---|---|---|---|---|---|
| tt | 9.0 | 995.1 | 2.3 | 1.9 | 1722 / 2717 | 1443 | 145 | `signoff sim signoff/lane.toml delay --corner tt` |
| ss_hot | 14.1 | 1319.8 | 4.9 | 5.7 | 2221 / 3541 | 626 | 140 | `signoff sim xc.toml delay --corner ss_hot` |
| ff_cold | 6.7 | 722.8 | 1.2 | 1.6 | 1352 / 2075 | 2077 | 149 | `signoff sim xc.toml delay --corner ff_cold` |
| ss_cold | 13.8 | 1415.1 | 11.5 | 14.6 | 2357 / 3772 | 380 | 158 | `signoff sim xc.toml delay --corner ss_cold` |
| ff_hot_low | 7.1 | 780.9 | 2.6 | 2.8 | 1508 / 2289 | 1863 | 140 | `signoff sim xc.toml delay --corner ff_hot_low` |
| tt_rc_wcs | 10.8 | 1144.2 | 5.7 | 4.5 | 1811 / 2955 | 1213 | 138 | `signoff sim xc.toml delay --corner tt_rc_wcs` |
| tt_rc_bcs | 7.6 | 845.9 | 1.7 | 2.8 | 1633 / 2479 | 1673 | 143 | `signoff sim xc.toml delay --corner tt_rc_bcs` |

Rows delay_step (at most 20 ps) and delay_range (at least 625 ps) are met at all seven, and so
is the duty budget of 15 ps (row ckrx_duty). The least range is at ff_cold and the largest step
at ss_hot, so the locked corners still bound both rows.

The first design (ckrx of revision f398c35, with rhigh stage resistors) at the same corners:

| corner | step_ps | range_ps | duty_err_ps | pair_err_ps | rows |
|---|---|---|---|---|---|
| tt | 10.0 | 1049.5 | 1.7 | 2.3 | met |
| ss_hot | 14.4 | 1369.9 | 9.3 | 11.1 | met |
| ff_cold | 7.7 | 737.6 | 2.9 | 3.0 | met |
| ss_cold | none | none | none | none | no figures: 51 windows failed their checks |
| ff_hot_low | 6.5 | 682.8 | 0.95 | 1.2 | met |
| tt_rc_wcs | 12.2 | 1271.5 | 6.0 | 4.6 | met |
| tt_rc_bcs | 8.2 | 830.1 | 2.7 | 3.8 | met |

At ss_cold the first design's ck_rx fell outside the bench's window at high codes. Runs at
fixed codes (ckrx with the delay bench's pad, source and loads, codes 0 and 127 for 30 ns, read
after 20 ns, a working deck run with the same headers) showed why: delay 2726 and 4278 ps,
duty error 20 and 193 ps, pair error 24 and 197 ps. The design was mended rather than the
window widened (doc/failures.md, clock receiver, entry 11).

Stage resistor alone, by an operating-point run of each resistor at 0.1 V:

| corner | rhigh 1/2 um (ohm) | rppd 0.5/6.6 um (ohm) |
|---|---|---|
| tt | 3131 | 3491 |
| ss_hot | 3064 | 3889 |
| ff_cold | 2766 | 3136 |
| ss_cold | 4486 | 3800 |
| ff_hot_low | 1890 | 3205 |
| tt_rc_wcs | 3873 | 3826 |
| tt_rc_bcs | 2388 | 3156 |

## Serialiser and deserialiser: timing bench

The current design (ser8 and des28 of revision 5c9082b, keeperless latches, doc/serdes.md), run
with `-j 1`; each command also runs the case at 1.14 V and 125 C, so its CPU-s are for two runs:

| corner | ser8 setup / hold (ps) | ser8_jitter_pp_ps | d_tx_b jitter (ps) | des28 setup / hold (ps) | ser8 / des28 power (mW) | CPU-s | command |
|---|---|---|---|---|---|---|---|
| tt | 2171 / 2734 | 4.00 | 4.30 | 1415 / 2450 | 0.451 / 0.152 | 133 | `signoff sim dev.toml timing --corner tt` |
| ss_hot | 2030 / 2835 | 4.00 | 6.82 | 1478 / 2429 | 0.342 / 0.135 | 159 | `signoff sim dev.toml timing --corner ss_hot -j 1` |
| ff_cold | 2261 / 2670 | 3.77 | 3.13 | 1368 / 2464 | 0.481 / 0.172 | 170 | `signoff sim dev.toml timing --corner ff_cold -j 1` |
| ss_cold | 2042 / 2827 | 6.15 | 7.35 | 1476 / 2436 | 0.335 / 0.134 | 149 | `signoff sim xc.toml timing --corner ss_cold` |
| ff_hot_low | 2198 / 2718 | 6.66 | 6.75 | 1393 / 2451 | 0.446 / 0.142 | 159 | `signoff sim xc.toml timing --corner ff_hot_low -j 1` |
| tt_rc_wcs | 2171 / 2734 | 4.00 | 4.30 | 1415 / 2450 | 0.451 / 0.152 | 144 | `signoff sim xc.toml timing --corner tt_rc_wcs -j 1` |
| tt_rc_bcs | 2171 / 2734 | 4.00 | 4.30 | 1415 / 2450 | 0.451 / 0.152 | 171 | `signoff sim xc.toml timing --corner tt_rc_bcs -j 1` |
| tt at 1.14 V, 125 C | 2126 / 2770 | 3.18 | 3.40 | 1432 / 2441 | 0.415 / 0.139 | with tt | `signoff sim dev.toml timing --corner tt` (row ser8_jitter_hot_low) |

Every timing row is met at every corner above. dev.toml is a copy of signoff/lane.toml under
another name. The tt and ss_cold commands ran their two cases side by side.

The static-latch design (ser8 of revision bc5329b, des28 of b8e9024), one run a command:

| corner | ser8 setup / hold (ps) | ser8_jitter_pp_ps | d_tx_b jitter (ps) | des28 setup / hold (ps) | ser8 / des28 power (mW) | CPU-s | command |
|---|---|---|---|---|---|---|---|
| tt | 2130 / 2783 | 3.87 | 4.75 | 2366 / 2504 | 0.517 / 0.216 | 67 | `signoff sim signoff/lane.toml timing --corner tt` |
| ss_hot | 1983 / 2897 | 3.59 | 6.79 | 2311 / 2505 | 0.421 / 0.191 | 74 | `signoff sim xc.toml timing --corner ss_hot` |
| ff_cold | 2228 / 2706 | 3.22 | 2.47 | 2406 / 2503 | 0.622 / 0.248 | 73 | `signoff sim xc.toml timing --corner ff_cold` |
| ss_cold | 1989 / 2893 | 5.90 | 7.10 | 2315 / 2506 | 0.415 / 0.189 | 104 | `signoff sim xc.toml timing --corner ss_cold` |
| ff_hot_low | 2165 / 2762 | 6.23 | 5.67 | 2380 / 2501 | 0.494 / 0.205 | 69 | `signoff sim xc.toml timing --corner ff_hot_low` |
| tt_rc_wcs | 2130 / 2783 | 3.87 | 4.75 | 2366 / 2504 | 0.517 / 0.216 | 72 | `signoff sim xc.toml timing --corner tt_rc_wcs` |
| tt_rc_bcs | 2130 / 2783 | 3.87 | 4.75 | 2366 / 2504 | 0.517 / 0.216 | 77 | `signoff sim xc.toml timing --corner tt_rc_bcs` |
| tt at 1.14 V, 125 C | 2071 / 2765 | 2.56 | 2.93 | 2349 / 2504 | 0.406 / 0.197 | 67 | `signoff sim signoff/lane.toml timing --corner tt` (row ser8_jitter_hot_low) |

Every timing row (setup and hold at least 50 ps, jitter at most 10 ps, power at most 1.5 and
0.6 mW) is met at every corner above too. The blocks hold no kit resistor or capacitor, so the two
passive crossings equal tt. The ss_cold run shared the machine with more work than the others,
which shows in its CPU time.

The first design (ser8 of revision f398c35):

| corner | ser8_jitter_pp_ps | other rows |
|---|---|---|
| tt | 2.15 | met |
| ss_hot | 2.35 | met |
| ff_cold | 4.21 | met |
| ss_cold | 3.74 | met |
| ff_hot_low | 11.11 | met; jitter row missed |
| tt_rc_wcs, tt_rc_bcs | 2.15 | met |

The 11.11 ps at ff_hot_low came from d_tx's rise and fall drifting apart and from the splitter's
duty, not from the measure (doc/failures.md, serialiser and deserialiser, entries 10 and 11).
The test `test_jitter_adds_duty_distortion_and_half_period_error` in tests/test_serdes_meas.py
holds the figure to those two parts on a known stream.

## Revisions of the block and model runs

The benches of the hybrid's blocks (fe, hybrid_ac, txdrv, replica, hybrid) were last run on commit
852cf4b, and the slicer bench and the model on commit 3123861. Every bench was first run on commit
38df519. The circuits of those runs:

| block | 3123861 | 852cf4b | 38df519 |
|---|---|---|---|
| txdrv | 852cf4b | 852cf4b | 14b20b6 |
| repdrv | 852cf4b | 852cf4b | c8bd4a7 |
| fe | 86cd98e | 86cd98e | 86cd98e |
| pad_esd | 84cb1e7 | 84cb1e7 | 84cb1e7 |
| slicer | 3123861 | c230c9c | c230c9c |
| ser8, ckrx | bc5329b | bc5329b | bc5329b |
| des28 | b8e9024 | b8e9024 | b8e9024 |

The fe, hybrid_ac, replica and hybrid benches load the front-end with two slicers of c230c9c.
The hybrid_ac, replica and hybrid benches were run again, at every corner and crossing, on
5047ed8 (repdrv's banks, the shape search on total variation), and their sections give those runs.
Commit 3123861 changed only the slicer's buffers and output latch, so we did not run them again on
it.

Commit 852cf4b also changed the replica and hybrid_ac benches, which now search trim and shape as
the hybrid bench does. Figures of the earlier runs are given below only where a verdict differs.
Where a bench's locked corners were run on the same commit, its table gives them too. Several rows
are missed at locked corners as well (driver_power, slicer_q_valid, main_replica_skew,
hybrid_shaping), and the notes say where a crossing makes a row miss that the locked corners meet.

## Model

Model bench of commit e5ecc8f, the block-run decks of doc/model.md (clock windows from code 0's
delay, four fixed gmin decades before source stepping, a threshold found on its window's edge
searched again in a window three times as wide). tt_rc_wcs ran on 5056594, before the second
threshold search existed; none of its thresholds lay on a window edge.

| corner | voltage_margin_mv | timing_margin_ui | trim / shp / dly | echo_timeout phases | rows | block-run CPU-s | command |
|---|---|---|---|---|---|---|---|
| ss_cold | none | none | none | none | not measured: the levels deck's operating point failed | 33 | `signoff sim xc.toml model --corner ss_cold -j 1` |
| ff_hot_low | 70.29 | 0.2853 | 31 / 7 / 32 | 64 of 64 | met | 392 | `signoff sim xc.toml model --corner ff_hot_low -j 1` |
| tt_rc_wcs | 127.22 | 0.3317 | 12 / 0 / 60 | 0 | met | 478 | `signoff sim xc.toml model --corner tt_rc_wcs -j 1` |
| tt_rc_bcs | 105.28 | 0.3377 | 29 / 4 / 105 | 0 | met | 475 | `signoff sim xc.toml model --corner tt_rc_bcs -j 1` |

The rows wake_full_rate and wake_half_rate have no figure at any corner yet, so they are left out
here. At ff_hot_low both replica trims end at their ends and echo calibration times out at every
phase; the margins still meet their rows there, because the residual is about 70 mV against an
eye of about 230 mV.

At ss_cold the levels deck finds no operating point. Four or ten fixed gmin decades, source
stepping and ngspice's transient operating point all fail there. Dynamic gmin stepping found own's
first point in 1747 Newton iterations, about ten times what the fixed decades take at tt, so the
fixed decades of 00416d6, taken for CPU, broke ss_cold again (doc/failures.md, Model 16). An earlier
diagnostic copy with gmin stepping left on (c389404 on the circuits of 38df519, not committed)
gave 99.0 mV and 0.299 UI at ss_cold, trim 7, shp 0, dly 63, with echo_timeout at 38 of 64 phases.

## Slicer

Slicer bench and slicer_timing bench of commit 4392c41 (the DAC's steering switches of 37f3f73, os2
0.8 um and the elements 1.2, 1.3 and 1.45 um), mismatch left out, each run with its own `--out`
folder. Bench slicer makes its plain run and its carry run (row slicer_trim_step_carries) at each
crossing:

| corner | offset_raw_mv | offset_trimmed_mv | trim_range_mv | trim_step_mv | trim_step_min_mv | trim_step_carries_mv | partner_shift_mv | kickback_mv | power_mw | q_valid_margin_ps | rows missed | command |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 5.02 | 5.64 | 39.79 | 2.91 | 2.507 | 3.60 | 0.36 | 0.87 | 0.299 | 48.3 | slicer_trim_range, slicer_trim_step_min | `signoff sim xc.toml slicer --corner ss_cold --samples 0 -j 1` |
| ff_hot_low | 6.14 | 5.28 | 42.47 | 3.01 | 2.799 | 3.77 | 0.21 | 0.57 | 0.339 | 59.2 | none | `signoff sim xc.toml slicer --corner ff_hot_low --samples 0 -j 1` |
| tt_rc_wcs | 6.63 | 7.02 | 53.84 | 3.68 | 3.539 | 4.52 | 0.08 | 0.27 | 0.345 | 57.3 | slicer_trim_step_carries | `signoff sim xc.toml slicer --corner tt_rc_wcs --samples 0 -j 1` |
| tt_rc_bcs | 7.08 | 7.42 | 40.65 | 2.84 | 2.732 | 3.48 | 0.31 | 0.14 | 0.353 | 62.2 | none | `signoff sim xc.toml slicer --corner tt_rc_bcs --samples 0 -j 1` |

The kickback, power and q_valid columns come from `signoff sim xc.toml slicer_timing --corner C -j
1`. Bench slicer took 198 to 261 CPU-s a crossing for both runs, slicer_timing 74 to 79 CPU-s. The
carry run misses at tt_rc_wcs, where RD is highest: every carry at near static 0 but 23/24 lies
above 4 mV (4.10 to 4.52 mV, the largest at 11/12), and the carry run of the switches of 225d5ae
there gave 4.81 mV. The smallest step of the carry run, which no row reads, is 2.49 mV at ss_cold
(7/8), 2.55 at ff_hot_low (27/28) and 2.65 at tt_rc_bcs (23/24), all at near static 1 (O's
27/28 at ff_hot_low reads 0.34 mV under E's, the bench's spread). Against the switches of 225d5ae
below, the trim range rose by 0.3 to 1 mV at every crossing, so tt_rc_bcs meets its 40 mV row
again, and the smallest step at ss_cold fell from 2.54 to 2.51 mV.

With the switches of 225d5ae (os2 0.5 um, the elements 0.9, 1 and 1.15 um), slicer of commit
732974e, before the carry run existed:

| corner | offset_raw_mv | offset_trimmed_mv | trim_range_mv | trim_step_mv | trim_step_min_mv | partner_shift_mv | kickback_mv | power_mw | q_valid_margin_ps | rows missed | command |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 5.26 | 5.45 | 39.51 | 2.87 | 2.542 | 0.38 | 0.94 | 0.299 | 48.3 | slicer_trim_range, slicer_trim_step_min | `signoff sim xc.toml slicer --corner ss_cold --samples 0 -j 1` |
| ff_hot_low | 6.57 | 5.38 | 41.46 | 2.96 | 2.838 | 0.24 | 0.57 | 0.339 | 59.1 | none | `signoff sim xc.toml slicer --corner ff_hot_low --samples 0 -j 1` |
| tt_rc_wcs | 7.04 | 6.59 | 53.01 | 3.84 | 3.556 | 0.15 | 0.28 | 0.345 | 57.2 | none | `signoff sim xc.toml slicer --corner tt_rc_wcs --samples 0 -j 1` |
| tt_rc_bcs | 7.48 | 7.38 | 39.96 | 2.83 | 2.726 | 0.19 | 0.14 | 0.353 | 62.2 | slicer_trim_range | `signoff sim xc.toml slicer --corner tt_rc_bcs --samples 0 -j 1` |

The kickback, power and q_valid columns come from `signoff sim xc.toml slicer_timing --corner C -j 1`.
Each run took 51 to 57 CPU-s (slicer at ss_cold and ff_hot_low not timed). Against the slicer of
3123861 (1 um switches), the smallest step rose at ss_cold from 2.29 to 2.54 mV and stays under
2.67, and tt_rc_bcs's range fell from 40.15 to 39.96 mV, under the 40 mV row.

Before the switches were sized (slicer of 3123861, kickback and timing then in the slicer bench):

| corner | offset_raw_mv | offset_trimmed_mv | trim_range_mv | trim_step_mv | trim_step_min_mv | partner_shift_mv | kickback_mv | power_mw | q_valid_margin_ps | rows missed | CPU-s | command |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 5.18 | 5.47 | 39.50 | 2.71 | 2.287 | 0.40 | 0.94 | 0.299 | 50.0 | slicer_trim_range, slicer_trim_step_min | 155 | `signoff sim xc.toml slicer --corner ss_cold --samples 0` |
| ff_hot_low | 6.42 | 5.30 | 40.99 | 3.03 | 2.718 | 0.24 | 0.57 | 0.339 | 59.5 | none | 110 | `signoff sim xc.toml slicer --corner ff_hot_low --samples 0` |
| tt_rc_wcs | 6.96 | 6.68 | 53.38 | 3.97 | 3.281 | 0.13 | 0.28 | 0.345 | 58.5 | none | 112 | `signoff sim xc.toml slicer --corner tt_rc_wcs --samples 0` |
| tt_rc_bcs | 7.39 | 7.47 | 40.15 | 2.88 | 2.747 | 0.26 | 0.140 | 0.353 | 63.2 | slicer_kickback not judged | 118 | `signoff sim xc.toml slicer --corner tt_rc_bcs --samples 0` |

The trim shrinks at ss_cold. Its thresholds run from -38.4 mV at code 0 to 37.5 mV at code 31, so
trim_range falls to 39.5 mV (the locked row asks 40) and the smallest step to 2.29 mV, against 47.1
and 2.77 mV at ss_hot (doc/slicer.md). RD is rppd, which moves little with temperature
(stage-resistor table above), so the DAC's voltage is close to ss_hot's and the loss must lie in
the trim pair's gm against the input pair's at -40 C. We did not run that down further. The passive
corners move the range with RD, from 53.4 mV (wcs) to 40.2 mV (bcs).

The slicer of 38df519 (c230c9c) gave nearly the same trim figures (ss_cold 39.42 mV and 2.198 mV,
ff_hot_low 41.03 mV and 2.669 mV, so ff_hot_low missed trim_step_min by 0.001 mV), and missed
slicer_q_valid at every crossing (-110 to -178 ps). Commit 3123861 meets q_valid at all four.

At tt_rc_bcs signoff did not judge kickback_mv = 0.140 mV of the slicer of 3123861, since it is so
far under the 5 mV bound that it reads as a missing unit prefix. The slicer_timing bench now has
`as_printed = ["kickback_mv"]`, and its 0.139 mV there is judged.

## Front-end

| corner | gain0 / gain1 | gain_ratio_pct | bw_ghz | tail_dc_mv | tail_min_mv | cm_out_swing_mv | cm_to_diff_mv | power_mw | rows missed | CPU-s | command |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.219 / 1.214 | 0.41 | 1.51 | 223.2 | 221.0 | 41.8 | 0.090 | 0.626 | none | 107 | `signoff sim xc.toml fe --corner tt` |
| ss_hot | 1.088 / 1.086 | 0.15 | 1.39 | 182.7 | 181.6 | 44.9 | 0.147 | 0.544 | none | 96 | `signoff sim xc.toml fe --corner ss_hot` |
| ff_cold | 1.308 / 1.302 | 0.44 | 1.63 | 273.7 | 272.5 | 39.5 | 0.061 | 0.748 | fe_cm_to_diff not judged | 94 | `signoff sim xc.toml fe --corner ff_cold` |
| ss_cold | 1.203 / 1.195 | 0.68 | 1.40 | 138.5 | 128.3 | 66.6 | 0.093 | 0.461 | fe_tail_dc, fe_cm_out_swing | 87 | `signoff sim xc.toml fe --corner ss_cold` |
| ff_hot_low | 1.016 / 1.019 | 0.31 | 1.58 | 254.8 | 262.0 | 24.4 | 0.103 | 0.696 | none | 93 | `signoff sim xc.toml fe --corner ff_hot_low` |
| tt_rc_wcs | 1.331 / 1.325 | 0.50 | 1.37 | 225.0 | 222.8 | 32.7 | 0.091 | 0.612 | none | 102 | `signoff sim xc.toml fe --corner tt_rc_wcs` |
| tt_rc_bcs | 1.103 / 1.100 | 0.29 | 1.67 | 220.8 | 219.6 | 51.9 | 0.095 | 0.642 | fe_cm_out_swing | 110 | `signoff sim xc.toml fe --corner tt_rc_bcs` |

At ss_cold the tail node sits at 138.5 mV against the row's 150 mV, and the output common mode
swings 66.6 mV against 50. ss_hot gives 182.7 mV and 44.9 mV, so ss_cold and not ss_hot is the
front-end's worst case. The gates np and nr are set by rppd dividers from vdd, while the input
pair's threshold is highest at ss and -40 C, so the tail falls and the tail device works nearer its
knee. At tt_rc_bcs the common mode swings 51.9 mV. Both swings grew with the faster pad fall of
852cf4b (56.0 and 41.9 mV on 38df519), probably because tx_ref's crossing moved away from the pad's
(Driver, below) and e feeds both gates. The gain at ff_hot_low is 1.016, close to the row's floor
of 1.

At ff_cold signoff did not judge cm_to_diff_mv = 0.061 mV, since it is so far under the 2 mV bound
that it reads as a missing unit prefix. That corner is a locked one, so the fe bench needs
`as_printed = ["cm_to_diff_mv"]`.

## Hybrid in AC

Node-level and branch-index banks with the shape search on total variation (doc/hybrid.md). The
locked corners come from the sign-off run of `.ci/run` on 5047ed8, and the crossings were run on
the same commit. CPU was not recorded for these runs.

| corner | trim / shp | shaping_rejection_db | transfer_error_db | rows missed | command |
|---|---|---|---|---|---|
| tt | 19 / 1 | 35.73 | -33.72 | hybrid_shaping | `signoff sim signoff/lane.toml hybrid_ac --corner tt` |
| ss_hot | 28 / 0 | 31.66 | -31.25 | none (shaping is held at tt only) | `signoff sim signoff/lane.toml hybrid_ac --corner ss_hot` |
| ff_cold | 18 / 4 | 30.80 | -30.80 | none | `signoff sim signoff/lane.toml hybrid_ac --corner ff_cold` |
| ss_cold | none | none | none | not measured: operating points failed | `signoff sim xc.toml hybrid_ac --corner ss_cold -j 1` |
| ff_hot_low | 31 / 7 | 21.39 | -21.46 | hybrid_shaping, hybrid_transfer | `signoff sim xc.toml hybrid_ac --corner ff_hot_low -j 1` |
| tt_rc_wcs | 13 / 1 | 17.25 | -17.05 | hybrid_shaping, hybrid_transfer | `signoff sim xc.toml hybrid_ac --corner tt_rc_wcs -j 1` |
| tt_rc_bcs | 28 / 4 | 22.58 | -22.69 | hybrid_shaping, hybrid_transfer | `signoff sim xc.toml hybrid_ac --corner tt_rc_bcs -j 1` |

Row hybrid_shaping holds at tt alone in the configuration, but a run by hand with `--corner` judges
it at the corner named. The single-code banks gave 13.3, 22.3, 17.7 and 24.0 dB of shaping at
ss_cold, ff_hot_low, tt_rc_wcs and tt_rc_bcs. The passive crossings put the replica's scale at 0.21
(wcs) and 0.33 (bcs), outside the 0.255 to 0.29 that the two node levels cover. At ff_hot_low the
trim ends at 31.

## Driver

| corner | drv_z_code | rout_best_error_pct | pu_pd_mismatch_pct | edge rise / fall (ps) | tx_ref_error_ps | power_mw | rows missed | CPU-s | command |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 0.03 | 0.88 | 61.0 / 73.7 | 8.9 | 4.87 | driver_power | 46 | `signoff sim xc.toml txdrv --corner tt` |
| ss_hot | 13 | 0.27 | 0.42 | 67.1 / 77.3 | 3.2 | 4.28 | driver_power | 61 | `signoff sim xc.toml txdrv --corner ss_hot` |
| ff_cold | 2 | 1.27 | 1.48 | 58.6 / 74.0 | 14.7 | 5.47 | driver_power | 67 | `signoff sim xc.toml txdrv --corner ff_cold` |
| ss_cold | 11 | 1.23 | 1.77 | 63.2 / 73.4 | 8.4 | 4.29 | driver_power | 44 | `signoff sim xc.toml txdrv --corner ss_cold` |
| ff_hot_low | 5 | 0.11 | 4.80 | 61.4 / 77.3 | 15.5 | 4.46 | driver_pu_pd, txref_crossing, driver_power | 43 | `signoff sim xc.toml txdrv --corner ff_hot_low` |
| tt_rc_wcs | 10 | 0.10 | 0.82 | 60.9 / 74.3 | 4.1 | 4.90 | driver_power | 49 | `signoff sim xc.toml txdrv --corner tt_rc_wcs` |
| tt_rc_bcs | 4 | 0.05 | 0.94 | 60.8 / 73.1 | 19.3 | 4.87 | txref_crossing, driver_power | 49 | `signoff sim xc.toml txdrv --corner tt_rc_bcs` |

At ff_hot_low the pull-down is the weaker side, 51.1 ohm against 48.7 ohm for the pull-up at code
5, so PU-PD reaches 4.8 % against 3 %. The pull-down is also the weaker side at ff_cold (1.5 %),
and 125 C with 1.14 V widens the gap. tx_ref crosses 19.3 ps from the pad at tt_rc_bcs and 15.5 ps
at ff_hot_low, against 15 ps. Its delay is rppd and MIM, which follow the passives, while drv_z
holds the pad's edge to the MOS corner. With the faster pad fall of 852cf4b, tx_ref's error grew
at most corners (tt 6.0 to 8.9 ps, ff_cold 11.8 to 14.7 ps,
tt_rc_bcs 15.7 to 19.3 ps, ff_hot_low 11.4 to 15.5 ps). On 38df519 the fall edge missed at ss_hot
(80.7 ps) and ff_hot_low (81.2 ps), and 852cf4b mends both.

## Replica

Node-level and branch-index banks with the shape search on total variation. The locked corners
come from the sign-off run of `.ci/run` on 5047ed8, and the crossings were run on the same commit.

| corner | trim / shp | trim range / step (%) | x_swing_error_pct | main_replica_skew_ps | rep_off_error_mv | power_mw | rows missed | command |
|---|---|---|---|---|---|---|---|---|
| tt | 19 / 0 | 33.3 / 2.22 | 1.43 | 0.97 | 25.1 | 1.47 | none | `signoff sim signoff/lane.toml replica --corner tt` |
| ss_hot | 28 / 0 | 33.3 / 2.22 | 1.09 | 0.96 | 21.0 | 1.34 | none | `signoff sim signoff/lane.toml replica --corner ss_hot` |
| ff_cold | 18 / 4 | 33.3 / 2.22 | 2.31 | 1.89 | 25.8 | 1.85 | none | `signoff sim signoff/lane.toml replica --corner ff_cold` |
| ss_cold | none | none | none | none | none | none | every row: the first operating point failed | `signoff sim xc.toml replica --corner ss_cold -j 1` |
| ff_hot_low | 31 / 7 | 33.3 / 2.22 | 9.77 | 9.59 | 15.7 | 2.13 | replica_swing, main_replica_skew | `signoff sim xc.toml replica --corner ff_hot_low -j 1` |
| tt_rc_wcs | 13 / 1 | 33.3 / 2.22 | 4.81 | 12.63 | 28.3 | 1.20 | replica_swing, main_replica_skew | `signoff sim xc.toml replica --corner tt_rc_wcs -j 1` |
| tt_rc_bcs | 28 / 4 | 33.3 / 2.22 | 4.24 | 5.43 | 21.1 | 1.93 | replica_swing, main_replica_skew | `signoff sim xc.toml replica --corner tt_rc_bcs -j 1` |

R_x is rhigh, which is 40 % low at ff_hot_low and 43 % high at ss_cold against tt (stage-resistor
table above), while the legs are mostly rppd. Every crossing that runs misses replica_swing and
main_replica_skew, as with the single-code banks (9.89 % and 8.55 ps at ff_hot_low, 5.35 % and
10.19 ps at tt_rc_wcs, 4.31 % and 4.80 ps at tt_rc_bcs, 6.65 % and 19.87 ps at ss_cold). At
ff_hot_low the trim ends at code 31 and the shape at 7. These are the cases HR-1, HR-3 and HR-4 of
the design review predicted. The bench steps gmin from the start below 0 C, but at ss_cold its
transient operating point now fails (on the first branch steps of 0074360 the same crossing ran and
gave 5.60 % and 25.48 ps).

## Hybrid bench

Node-level and branch-index banks with the shape search on total variation and the post's choice of
the branch index at each phase, mismatch left out (`--samples 0`). The locked corners come from the
sign-off run of `.ci/run` on 5047ed8, and the crossings were run on the same commit. Each run gives
both rows: the driver far end at the code nearest 50 ohm (hybrid_echo_rejection) and the
specification's far end at drv_z 8 (hybrid_echo_spec_far_end).

| corner | driver far end: dB, trim / shp / drv_z | specification's far end: dB, trim / shp | rows missed | command |
|---|---|---|---|---|
| tt | 30.52, 19 / 1 / 8 | 28.77, 19 / 0 | none | `signoff sim signoff/lane.toml hybrid --corner tt --samples 0` |
| ss_hot | 32.05, 28 / 0 / 15 | 29.20, 19 / 0 | none | `signoff sim signoff/lane.toml hybrid --corner ss_hot --samples 0` |
| ff_cold | 30.73, 18 / 4 / 3 | 28.48, 25 / 4 | none | `signoff sim signoff/lane.toml hybrid --corner ff_cold --samples 0` |
| ss_cold | 15.82, 8 / 1 / 12 | 15.87, 5 / 1 | both | `signoff sim xc.toml hybrid --corner ss_cold --samples 0 -j 1` |
| ff_hot_low | 17.58, 31 / 6 / 6 | 17.64, 31 / 4 | both | `signoff sim xc.toml hybrid --corner ff_hot_low --samples 0 -j 1` |
| tt_rc_wcs | 20.32, 13 / 1 / 11 | 20.26, 10 / 1 | both | `signoff sim xc.toml hybrid --corner tt_rc_wcs --samples 0 -j 1` |
| tt_rc_bcs | 20.93, 28 / 4 / 5 | 22.02, 31 / 4 | both | `signoff sim xc.toml hybrid --corner tt_rc_bcs --samples 0 -j 1` |

Every crossing misses the 24 dB rows. The single-code banks gave 18.07, 22.10 and 22.08 dB with the
driver far end at ff_hot_low, tt_rc_wcs and tt_rc_bcs, so the passive crossings lost 1.2 to 1.8 dB:
their scale lies outside the two node levels (above). At ff_hot_low the trim ends at 31, and at
ss_cold the trim falls to 5 to 8 and the residual reaches 150 mV.

## Rows for crossed cases

| row | bench | corners | condition | CPU in CI |
|---|---|---|---|---|
| ser8_jitter_hot_low | timing | ff_cold | temp 125 C, vdd 1.14 V (that is ff_hot_low) | one more timing run, ~70 CPU-s |
| ckrx_duty | delay | every locked corner | none | none (same runs) |

Note that `signoff sim ... --corner C` replaces a row's own corners, so a timing run by hand at
tt or ss_hot also runs the 1.14 V, 125 C case, which doubles its CPU.

The delay bench at ss_cold is not a row: one more delay run costs about 160 CPU-s in CI. A row
`at = {temp = [-40]}` on corners = ["ss_hot"] would hold delay_step, delay_range and ckrx_duty
there.

The slicer, front-end, driver, replica and hybrid cases above bite, but the present circuits miss
them, so no row is added for them until the blocks are mended. Each would be a row with `at` on
a locked corner (ss_cold is ss_hot at -40 C, ff_hot_low is ff_cold at 125 C and 1.14 V), except
the passive crossings, which no `at` can reach.

## Benches not run at the crossings

The lane is not a block bench. It takes about 23 CPU-min a corner and was not run at the
crossings. The logic bench has no corners. Mismatch rows (slicer, hybrid) were left out of the
crossed runs.

## CPU

The delay bench costs the same as before: run in pairs on the same load, the first and the
current ckrx with the first and current bench took 149 and 146 CPU-s at tt, 142 and 137 CPU-s at
ss_hot. The timing bench took 67 to 74 CPU-s a locked corner with the ser8 of bc5329b, against
76 to 78 CPU-s (tt, ss_hot) with the first. With the keeperless latches of 5c9082b the deck at tt
took 64.7 CPU-s against 107.1 CPU-s for the static-latch circuits, the two run at once by ngspice
alone.

The block benches took 43 to 164 CPU-s a crossing, within the spread of their locked corners, and
the replica bench of 852cf4b 195 to 276 CPU-s against 180 to 191 at the locked corners. The model
took 452 to 511 CPU-s at the passive crossings, and 803 CPU-s at ss_cold with gmin stepping left
on. Its failed runs stopped after 62 to 64 CPU-s (ss_cold) and 178 to 185 CPU-s (ff_hot_low).

## Summary

At the crossings the hybrid fails. Echo rejection with the driver far end is 17.4 to 20.8 dB
against 24 dB at ff_hot_low and the passive crossings, and with the specification's far end 15.3 to
23.0 dB at all four, because the rhigh load leaves the strength trim at its end (ff_hot_low) or the
replica's scale outside the two node levels (the passive crossings). With it the replica's swing and skew miss
wherever the bench runs, the driver's PU-PD at ff_hot_low, and tx_ref's crossing at ff_hot_low and
tt_rc_bcs. At ss_cold the slicer's trim range falls to 39.8 mV and its smallest step to 2.51 mV,
and the front-end's tail to 138.5 mV with 66.6 mV of output common mode (51.9 mV at tt_rc_bcs).
The hybrid and model benches do not reach a figure at ss_cold; the replica bench does since
746f6a9 and misses its swing and skew rows there too. Mended so far are the clock receiver at
ss_cold, ser8's jitter at ff_hot_low, the model's clock table at ss_cold and its threshold window at
ff_hot_low, the slicer's q timing (met at every crossing now), the driver's fall edge at
ff_hot_low, and the replica bench's operating point at ss_cold. The serialiser and deserialiser of
5c9082b meet every timing figure at the four crossings. With the slicer's sized steering switches
of 37f3f73, the slicer's trim range is 39.8 mV at ss_cold and its carry run reads 4.52 mV at
tt_rc_wcs.
