# Wake from idle

In idle (MODE bit 1) the driver is parked low, fe_en and ck_en are low and every trained code
is held. The serialiser keeps clocking the logic, so the word clock and the transmit PRBS7 state
survive idle. The wake brings the receive side back on those codes with no calibration turn, at
1.6 Gb/s or, with MODE bit 0 written in the same word, at 0.8 Gb/s (each bit sent twice).

## Sequence

The host clears the idle bit on both ends in the same word clock. Counted from that edge, each
end (`rtl/lane_logic.sv`, constant `WAKE_WORDS` in `rtl/lane_pkg.sv`) goes through these steps:

| word clock | step |
|---|---|
| 1 | fe_en and ck_en rise, the driver leaves park low for data mode and sends zeros, STATUS.waking stays set from idle |
| 1 to 8 | the elastic buffer's pointers stay in reset while the front-end and the clock receiver settle |
| 9 | the buffer is released and restarts at half depth once ck200_rx is seen to run, the word aligner drops its lock and hunts, the marker burst (16 source words) starts, STATUS.waking clears |
| later | after the line's and the buffer's latency, two sightings of the partner's marker at one slip lock the aligner, and the rest of the burst is hidden |
| 35 (full rate), 51 (half rate) | the first PRBS7 word, error-free |

Both ends count the same wait, so each sends its marker while the other hunts. An end that wakes
while its partner stays in data gets no marker, and its aligner then stays unlocked and delivers
no word (logic case `wake_no_marker`). Ends that leave idle a few word clocks apart
still lock, and the end that left first counts the skew on top (logic cases
`wake_ends_skewed` and `wake_ends_skewed_half`).

We chose 8 word clocks (80 ns) as the wait. The slowest settling in the block runs is the
front-end's, 24.1 ns at ss_hot, so the wait is more than three times it. That leaves room for
the crossed corners of doc/corners.md, at which no wake run was made. The wait costs 8 of the
64 word clocks that the rows allow, and the half-rate marker burst costs 32 more.

## Settling times

Two block runs of the model bench measure the settling (`model/runs.py`, decks
`model/decks/fe_wake.sp` and `model/decks/ck_wake.sp`). The lane bench, which wakes no end,
leaves them out of its block runs.

- fe_wake: the front-end at the near-static-0 levels of the levels run, with 100 mV added at the
  pad, both slicers as its load with their clocks low. fe_en rises 1 ns in and the run lasts
  60 ns. The settling time is the later of the differential output and the output common mode
  entering, for good, a band of 2 % of their move around the final value, which an operating
  point with fe_en high gives.
- ck_wake: the partner's clock runs over the line into the clock pad from the start. ck_en
  rises 2 ns in, the delay code is DLY's reset code 64, des28 divides ck_rx, and the run lasts
  26 ns at a 10 ps step. The settling time runs to the first ck200_rx rise after the first
  ck_rx edge from which every later edge lies within 5 ps of the final phase, one period
  after the one before.

Both are schematic runs of `signoff sim signoff/lane.toml model --corner C --samples 0 -j 2`
(ff_cold at -j 1), ss_hot and ff_cold on commit 25d1016 and tt on fe4b2cd, which changed
documents only. A tt run on fee317f, before the logic bench's cases, gave the same figures.

| corner | fe_settle_ns | ck_settle_ns | CPU-s fe_wake | CPU-s ck_wake |
|---|---|---|---|---|
| tt | 21.14 | 9.22 | 3.7 | 15.7 |
| ss_hot | 24.15 | 11.40 | 3.8 | 16.0 |
| ff_cold | 18.52 | 8.53 | 3.9 | 18.7 |

The front-end's output does not move for about 7 ns after fe_en rises, while its bias mirror
charges, and then settles with the common mode last. The clock receiver gives its first ck_rx
edge about 4 ns after ck_en and is on its final phase within a few edges more.

## Count

The model bench runs both RTL ends in Verilator on the decision-level model at the corner's
parameters (`rtl/tb/wake.py`, one Verilator build a corner). End A samples at the model's
worst phase with the codes of the model's search there, and end B half a UI away with its own.
That search takes the logic's calibration steps at full rate (doc/model.md), and the logic case
`wake_ends_half_trained` trains with both RTL turns instead. The codes are written once and held
through every wake. Both ends link at full rate, then go through eight wakes at 1.6 Gb/s and
eight at 0.8 Gb/s with no turn between them. The half-rate bit is written with the idle bit
that starts the first half-rate idle. Each receiver's bytes are random until fe_settle_ns after fe_en rises, and its
ck200_rx stays stopped until ck_settle_ns after ck_en rises.

A wake is counted from the word clock in which the idle bit falls to the first word of the
aligner from which every word up to the end of the record equals the partner's source words
in order, with at least 32 of them. A wake with no such word within 128 word clocks fails the
bench, which then prints no figure and exits non-zero. With a front-end taking 300 ns to settle
the run on tt's logic-bench parameters failed that way. The figures are the worst over both
ends and all eight wakes of a rate.

The idle lengths are 40, 40, 41, 41, 42, 42, 43 and 43 word clocks, and every second wake
returns the receive clock one ck200 cycle later. The stopped ck200_rx cycles then run from 84 to
91, so a buffer whose pointers ran on through idle would start at each of its 8 positions once.
The run checks that they do.

| corner | wake_words_full | wake_words_half | CPU-s of the count, build included |
|---|---|---|---|
| tt | 35 | 51 | 18.3 |
| ss_hot | 35 | 51 | 20.3 |
| ff_cold | 35 | 51 | 19.2 |

The worst counts are the same at every corner, because they follow from the wait, the burst
and the pipeline once the receiver is valid before the buffer is released. Both rows (64 word clocks at most) are met with 29 and 13 word clocks to
spare.

## Not run

- No transistor lane run wakes. A lane run that wakes once at tt was too long for this round
  (pending `wake-lane`).
- No wake at the crossed corners, and none after a change of die temperature, where the held
  echo codes drift (DR-10).
- Ends that leave idle more than 6 word clocks apart.
- The settling in mismatch samples.
