# Slicer

The slicer is a StrongARM latch with a driven output latch and a 5-bit offset trim. Two of them
(E on ck_rx, O on ck_rx_b) share the front-end's outputs vsp and vsn, so each one samples while
the other resets. This note gives the reasons behind the choices that need more than a line.

## Ports

| port | direction | function |
|---|---|---|
| vsp, vsn | in | differential input from fe, common mode about vdd - 0.32 V at tt |
| ck | in | sampling clock: decides on the rising edge, resets while low |
| os4..os0 | in | offset code, offset binary: 16 = no trim, a higher code raises the threshold |
| ibias | in | gate net of fe's bias diode (32 unit fingers w=1u l=2u take 50 uA) |
| q | out | decision, held until the next decision settles: q = 1 when vsp - vsn is above the threshold |
| qb | out | complement of q from the keeper, weak; des28 does not use it |
| vdd, vss | supply | |

## Latch and reset

The latch is a plain StrongARM: a clocked tail, the input pair and the trim pair on the tail
node, an NMOS and a PMOS cross-coupled pair. While ck is low, the input drains (dp, dn) and the
latch nodes (xp, xn) are reset to vdd, so every decision starts with the input pair in
saturation and the latch's own mismatch is divided by the gain of the integration phase.

The reset must not reach vsp - vsn while the partner samples. At the start of a reset the
winning latch node is at 0 V and the other at vdd, and the input drains rise at different rates
through the NMOS pair, which couples into vsp - vsn. We therefore start the reset late: each
reset device is two PMOS in series, the one at vdd on ck and the one at the node on ckd (ck
through two inverters, about 65 ps at tt). The reset begins when ckd falls, after the partner's
instant, and ends the moment ck rises, so it never overlaps the tail. The xp and xn resets are
twice as wide as those of dp and dn, because only they start from opposite rails and must be
equal again (within 0.3 mV at ss_hot) by the next instant.

The first pass isolated the input drains with switches and held them at 0 V in reset. The
input pair then started every decision in triode, the switches set the early current split,
and the slicer's own offset grew to about 30 mV sigma. The present latch brings that back to
about 6 mV (doc/failures.md, Slicer).

## Output

des28 captures q_e on the first edge of its divided clock k4t after ck_rx falls, and q_o in its
retimer on rdt, ck_rx rising delayed by four inverters. Both come later than the ck_rx edge
itself, by 290 to 470 ps for q_e and 140 to 200 ps for q_o (tt to ss_hot). q_o therefore sets
the timing, and at ss_hot the StrongARM alone takes about 150 ps to bring the losing node to
mid-rail with 23 mV at its input.

Each of xp and xn drives one inverter that is low at the start of every decision, so the output
latch's state never loads the latch. The inverters are skewed (0.35 um NMOS, 1.2 um PMOS) to
trip early on a falling node, and the second inverter on the xp side is skewed the other way.
Only q is driven: up by a 1.6 um PMOS three stages from xp, down by an NMOS two stages from xn.
A weak keeper holds q through the reset and gives qb. Taking the PMOS gate straight from xp
saved one more stage but gave 1.7 mV of memory of the own previous decision at tt (the PMOS's
gate capacitance follows q), so it was not kept.

## Trim

The trim pair (3.2u/0.3u) shares the input drains and the tail. Its gates tp and tn come from a
current DAC into kit resistors: 32 units of ibias/64 always flow, each steered to tp or tn, and
RB (14 of fe's load units) hangs each node from vdd with RD (4.5 units) across them. With 16 units
through RB the nodes sit near fe's output common mode. The step at the input is

    step = 2 Iu (RB || RD/2) gm_trim / gm_in

os4 and os3 drive three thermometer elements of 8 units (t1 = os3 or os4, t2 = os4,
t3 = os3 and os4), so no carry exchanges more than 15 units for 16. A unit is four series
fingers of the bias unit twice in parallel: half the current of a finger on eight times its
area. Halving the unit current from the first pass saved 63 uW at ff_cold (both slicers).

The trim nodes are not quiet. The trim pair's drains swing rail to rail, and at the sampling
instant tp and tn sit about 0.12 V above their DC level. The step therefore depends on the
capacitance on tp and tn as well as on the resistor ratio. Units of four times the area, whose sink
drains the steering switches put on tp and tn, halved the carries' scatter in operating points
(no clock) but raised the step by 9 % and made the carries measured in the bench scatter more,
so they were not kept (doc/failures.md, Slicer).

The steering switches set the carries in the same way. Moving an element from tn to tp also
moves its switch and sink capacitance, and in the bench a wider switch gives a smaller step at that
element's carry, although in operating points (no clock) it gives a slightly larger one. A carry
also takes the elements below it off tp, so a wider os2 switch lowers the os2 carries (3/4, 11/12,
19/20, 27/28) and raises 7/8, 15/16 and 23/24. Any switch acts about twice as strongly at ff_cold
as at tt, and at ss_hot the switches move no carry beyond the bench's spread. os0 and os1 have
0.5 um, os2 0.8 um, and t1, t2 and t3 1.2, 1.3 and 1.45 um. At tt this puts the os2 carries at
1.02 to 1.10 times the mean step of their slicer and near state (codes 3 to 28) and 7/8, 15/16
and 23/24 at 0.97 to 1.02. At near static 1 those three keep within 0.04 mV the size they had
with 0.5 um on os2 and 0.9, 1 and 1.15 um on the elements, which the smallest step of the
mismatch run needs (doc/failures.md, Slicer 38 to 40).

The trim's weight against the input pair also follows the input common mode, which the fe moves
by about 41 mV between the near states (840 and 881 mV at tt). The mean step is 3.64 mV at near
static 0 and 3.13 mV at near static 1 at tt, 3.90 and 3.09 mV at ss_hot, and 3.54 and 3.33 mV at
ff_cold (carry run), so the difference between the near states' thresholds changes by 0.3 to 0.6
mV for every code away from 16, and grows above code 16 (mismatch run). At ss_hot and near static
0 a carry only 2.6 % above the mean step already exceeds 4 mV.

## Bench

testbenches/slicer.sp measures each threshold as the pad - rep at which a slicer's decision
flips, with the fe and both slicers running at 800 MHz. A threshold is a bracket of two tests,
one below and one above, that must decide 0 and 1; inside it the latch state (xn - xp, at the
latest read after the instant at which both tests are below 0.3 V) interpolates the threshold.
The reads run from 40 to 300 ps, because at ss_hot the zero of the latch state settles on the
decision threshold only late. Brackets that decide alike move and widen, overlapping the old
bracket by a quarter of their new half-width, and a bracket is narrowed until it is 2 mV wide
(6 mV at codes 0 and 31). Before every test the partner decides at its own instant as the
search requires:

- Codes of the transfer (near static 1, and code 16 at near static 0): the partner decides 1,
  forced by code 0 and an x 4 mV above the next test's, or further where its code-0 threshold
  needs it. The free slot just before a slicer's first test in a chunk already takes that test's
  code, because the DAC leaves 0.3 mV (tt, 16 codes) of a code change at the next instant.
- Trimmed codes: the partner keeps its trimmed code and decides 1 or 0 with x 2.5 mV beyond its
  own threshold, in a fixed order of ten slots in which a test with the partner at 1 and its twin
  with the partner at 0 also share the slicer's own previous decision. Both twins start from one
  seed, so they share their levels too.

A slicer's threshold also moves with its own previous decision (about 0.3 mV x at tt, up to
1 mV at ss_hot). Every low test therefore follows a 1 of its own slicer (the high test of the
bracket before it, or the forced free slot before a slicer's first test) and every high test
its own low test. A single test placed before a low test once moved the 15/16 step by 0.25 mV x
at tt.

The searches run in three transients, one for each stretch at one near state: near static 1
(ladder, transfer, trimmed codes), near static 0 (code 16, trimmed codes), and near static 1
again only if the measured near-state shift changes a trimmed code. Within a transient the
searches go in chunks. The transient pauses (ngspice's stop and resume) after a chunk's last
test has been read, the results plan the next chunk, its slots are appended to the x and code
sources, and the run resumes. Only the first chunk of a transient starts from an operating
point, so only it carries the untested first pairs (two, three before the trimmed codes) that
a slicer needs while its trim nodes settle from their DC values. The log's line
"doAnalyses: Too many iterations without convergence" at each transient's first pause comes from
that operating point's failed direct attempt, not from the transient.

The chunks at near static 1:

1. A code-16 ladder of five levels 12 mV apart, both slicers deciding each level together,
   centred on the fe's own offset from the operating point.
2. Codes 15 and 16 in 2 mV brackets from the ladder, and one probe each at codes 0 and 31 from
   kest (2.85 mV x a code). A probe's threshold is its latch state at the latest small read over
   the latch state's slope at that read in the same slicer's code-16 bracket of the same chunk.
3. Codes 0 and 31 in 6 mV brackets around the probes, and codes 7, 8, 23 and 24 in 2 mV
   brackets on the lines from code 16 to codes 0 and 31 (within 0.8 mV x in the 27 runs of the
   previous sign-off run).
4. Brackets that missed. Where one code of a carry (7/8, 15/16, 23/24) still needs a round, its
   done partner is searched again beside it, so that a step is always taken within one chunk: at
   ss_hot a threshold searched alone in a later chunk came out 0.6 mV x off the other slicer's.
5. The trimmed codes, from the near-state shift estimated from the operating points.

At near static 0 the code-16 searches start from near static 1 shifted by the fe's own offset
move, and the trimmed codes from code 16 plus their distance from code 16 at near static 1
scaled by 1.1, because the trim weighs more at the lower input common mode. On the thresholds of
the previous sign-off run (27 runs, both slicers) that seed lands within 1 mV of the partner-1
threshold 53 times in 54, the plain shift 30 times. Thresholds at the slicer input are pad - rep times fe's gain at that near state
(from two operating points at each). Every round prints its brackets ("bracket phase round
search ...").

A carry run (deck parameter carries=1, row slicer_trim_step_carries) reads every os2 carry (3/4,
11/12, 19/20, 27/28) beside 7/8, 15/16 and 23/24, at both near states. Its transfer at near static
1 holds codes 0, 3, 4, 7, 8, 11, 12, 15, 16, 19, 20, 23, 24, 27, 28 and 31, searched as above, and
a second transient repeats them at near static 0. There the code-16 brackets come first. Once
both have their final brackets, the other codes start from code 16 plus their distance from code
16 at near static 1 times rnear, and code 16 is searched again beside code 15. Codes 0 and 31 at
near static 0 are not read. They only take the ends of each slicer's run of tests, because
without them the last search (code 28) came out 0.2 to 0.4 mV x apart in E and O. The forced
partner's floor at near static 0 is 8 mV above that state's code-0 estimate. The run stops
before the trimmed codes and prints trim_step_carries_mv and trim_step_carries_min_mv, and
slicer_post.py writes every step to its log.

A carry run takes about twice a plain one, so only the three corners run it. The 24 mismatch
samples read 7/8, 15/16 and 23/24 at near static 1 only, because reading all seven carries at
both near states in every sample would add about 50 CPU-min to a CI run that is already over its
budget (signoff/pending, slicer-carries-mismatch). E and O are equal at a corner, so their steps
show the bench's resolution. In the carry runs of this sizing and the one before, they agreed
within 0.08 mV at tt and differed by up to 0.23 mV at ff_cold and 0.5 mV at ss_hot, and once by
0.7 mV (3/4 at near static 0, ff_cold).

Kickback, power and q timing are the bench slicer_timing (testbenches/slicer_timing.py). It runs
the same deck with timing_run=1: the same ladder, transfer and code-16 searches, so the same
trimmed codes, then kickback in a transient of its own, and a last run that puts des28 on q_e,
q_o and ck as in the lane (the deck's part 2, through `alterparam` and `reset`; the searches load
q with 5 fF instead). Both slicers sit at their trimmed codes at near static 1, 23 mV at the input
beyond their thresholds on the measured transfer, deciding opposite values that toggle every
cycle. The run writes ck, ckb, q_e, q_o, k4t and rdt to q_timing.txt, and the script times each q
against the des28 edge that captures it. A q that still holds the other value at that edge fails
the run. With a 20 ps step limit the margin agrees within 2 ps with a 4 ps limit (tt). No row of
slicer_timing has samples, so the mismatch run does not repeat it.

| figure | meaning |
|---|---|
| offset_raw_mv, offset_raw_o_mv | E's and O's threshold at code 16, the mean of near static 0 and 1, signed |
| offset_trimmed_mv | largest threshold magnitude at the trimmed codes, both slicers, near states and partner decisions |
| trim_range_mv | the smaller of code 16 - code 0 and code 31 - code 16, both slicers, near static 1 |
| trim_step_mv, trim_step_min_mv | largest and smallest step at the carries 7/8, 15/16 and 23/24, near static 1 |
| trim_step_carries_mv, trim_step_carries_min_mv | carry run: largest and smallest step at the seven carries, both slicers and near states (no row reads the smallest) |
| partner_shift_mv | the threshold with the partner deciding 1 less that with 0, at the trimmed codes |
| kickback_mv | vsp - vsn at the sampling instants against its value with the clocks stopped, E and O at codes 31 and 0 then swapped |
| power_mw | both slicers' supply at 800 MHz in the timing run |
| q_settle_e_ps, q_settle_o_ps, q_settle_ps | longest time from the slicer's clock at vdd/2 to q at vdd/2 |
| q_valid_margin_e_ps, q_valid_margin_o_ps, q_valid_margin_ps | shortest time from q at vdd/2 to des28's capturing edge at vdd/2 (k4t either way after ck falls for q_e, rdt rising after ck rises for q_o), less 500 ps |

The trimmed code is the rounded midpoint of the fractional codes at which the near-static-1 and
near-static-0 thresholds cross zero on the measured transfer. By the DAC's unit counts (worked
out, not simulated here), a leg on the wrong side turns one of the three carry steps negative or
makes it at least twice as large: every leg (os0, os1, os2 and the three elements) changes the
7/8, 15/16 or 23/24 step by at least one step.

The 23 mV of the timing run is half the 70 mV inner eye less the 12 mV offset limit. The setup
time of des28's capturing latches lies inside the 500 ps.

## Figures

`signoff sim` of benches slicer and slicer_timing on the schematic, slicer of commit 37f3f73:
`signoff sim signoff/lane.toml slicer --corner C --samples 0 -j 1` with `--at carries=0` (plain
run) and `--at carries=1` (carry run) at each corner, `signoff sim CONFIG slicer --corner tt
--samples 24 -j 3` for the mismatch samples (CONFIG a copy of signoff/lane.toml), and `signoff sim
signoff/lane.toml slicer_timing --corner C -j 1` (no row of slicer_timing has samples). Steps,
ranges and offsets are at the slicer input.

| figure | tt | ss_hot | ff_cold | tt, 24 mismatch samples |
|---|---|---|---|---|
| offset_raw_mv (E) | 6.9 | 4.3 | 9.8 | -25 to +55, sigma 17.2 |
| offset_trimmed_mv | 6.2 | 5.7 | 9.2 | 4.5 to 13.4 (4 above 12) |
| trim_range_mv | 47.0 | 47.2 | 50.2 | 44.6 to 51.6 |
| trim_step_mv | 3.22 | 3.05 | 3.66 | 3.01 to 3.91 |
| trim_step_min_mv | 3.16 | 2.88 | 3.53 | 2.70 to 3.18 |
| trim_step_carries_mv | 4.00 | 4.09 | 4.01 | not run |
| trim_step_carries_min_mv | 3.08 | 2.88 | 3.15 | not run |
| partner_shift_mv | 0.12 | 0.49 | 0.80 | 0.06 to 0.46 |
| kickback_mv | 0.21 | 0.69 | 0.77 | |
| power_mw | 0.349 | 0.310 | 0.398 | |
| q_settle_ps | 211 | 292 | 156 | |
| q_valid_margin_e_ps | 207 | 242 | 183 | |
| q_valid_margin_o_ps | 60 | 35 | 79 | |
| trimmed codes (E, O) | 14, 14 | 15, 15 | 13, 13 | 0 to 24 |

A plain run takes the same CPU time as with the earlier switch sizes: 64 and 65 CPU-s at tt,
both run side by side. At a load of about 9 the plain runs took 67, 79 and 89 CPU-s (tt, ss_hot,
ff_cold) and the carry runs 119, 160 and 134 CPU-s, so the carry row adds three runs to CI's 27
(about 7 CPU-min). A run's CPU time follows the machine's load by about 20 %. The lane and the
model bench were not run on these switch sizes.

Over the 24 samples 7/8, 15/16 and 23/24 come out 1.01, 1.02 and 1.03 times the binary step on
average (the mean step within codes 0 to 7, 8 to 15, 16 to 23 and 24 to 31), each with a standard
deviation of 6 to 7.5 %. The corners move all three together: 0.93 to 0.98 at ss_hot and 1.07 to
1.11 at ff_cold.

The bench before the chunked searches gave (same circuit as the chunked bench, 1 um switches;
kickback, power and q timing then in bench slicer) 7.2 / 4.5 / 10.1 mV raw offset, 6.8 / 5.9 /
8.6 mV trimmed, 47.1 / 47.1 / 49.3 mV range, 3.28 / 3.19 / 3.75 and 3.03 / 2.76 / 3.56 mV
largest and smallest step and 0.21 / 0.51 / 0.57 mV partner shift (tt / ss_hot / ff_cold), and
99 to 153 CPU-s a run. In the mismatch samples the two benches agreed within 0.12 mV on the raw
offsets and within 0.5 mV on every step. Single thresholds move by up to 0.5 mV x between the two
benches, because a slicer's threshold follows its own history (most at ss_hot) and a bracket's
interpolation its placement; the ends at codes 0 and 31, from 6 mV brackets, move by up to
1.3 mV x. The same spread appears when only the time step or the tolerances change (doc/failures.md,
Slicer 36), so a figure within 0.3 mV of a limit can cross it between runs of one circuit.

E - O over the mismatch samples gives 6.5 mV sigma for one slicer's own offset; the rest of the
raw offset is common to both slicers, so it is the fe's.

## Open items

- The carry run's largest step is 4.00, 4.09 and 4.01 mV at tt, ss_hot and ff_cold (row
  slicer_trim_step_carries, at most 4), at near static 0 each time: 19/20 at tt, 27/28 at ss_hot,
  7/8 at ff_cold. The switch widths can't take it further. At ss_hot they hardly move a carry and
  the mean step is 3.90 mV, and at ff_cold 7/8 can only come down with tt's 7/8, which sets the
  smallest step of the mismatch run (2.70 mV against 2.67). The near-state dependence of the
  trim's weight is what needs to shrink. A tail of its own for the trim pair removes only the
  trim pair's part of it; the input pair's transconductance still follows the common mode, most
  at ss_hot (doc/failures.md, Slicer 40 and 41).
- The mismatch samples read 7/8, 15/16 and 23/24 at near static 1 only (Bench).
- The offset after trim exceeds 12 mV in samples 4, 8, 17 and 18 (12.8, 13.4, 13.2 and 12.4 mV,
  all O at near static 0). Their near-state differences at the trimmed code are the fe's own
  difference (13 mV at nominal) with its mismatch, widened by the trim's common-mode dependence,
  since all four trim above code 16 (codes 20 to 24).
- The largest step of the mismatch run is 3.91 mV in sample 17 (row at most 4), and the smallest
  2.70 mV in sample 4 (row at least 2.67). Both margins are about the bench's own spread: with
  the earlier switch sizes, sample 17's deck run by hand with a 100 ps step limit instead of 50 ps
  gave 3.68 mV against 3.90.
- The bench takes about 50 to 90 CPU-s a plain run and 120 to 160 a carry run, slicer_timing about
  70 to 80, against a budget of 45 for bench slicer (doc/failures.md, Slicer 30 and 36).
- At ss_hot a slicer's threshold still moves by about 1 mV x with its own previous decision
  (probe), and the partner shift is 0.49 mV.
