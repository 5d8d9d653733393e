# Clock receiver and delay line

The partner's forwarded 800 MHz clock arrives at the clock pad through its own copy of the line.
The pad is terminated by 50 ohm of rppd to a node vt, which a cap_cmim holds and a high-ohmic
divider sets, so the termination carries no DC current. The pad is AC-coupled through a cap_cmim
into a self-biased inverter (rppd feedback), followed by a second, matched inverter. The edge
then runs through 18 delay stages (an inverter and a series rppd each), a sharpening inverter
and a phase splitter that gives ck_rx (rising edge after the pad's rising edge) and ck_rx_b.

## Delay line

The line holds 127 identical load units, each a minimum cap_cmim with a bottom-plate NMOS
switch, on 16 identical nodes of 8 units (one node holds 7 units and a dummy); the end nodes
carry dummies only. Nodes are used in pairs:

| nodes | bits |
|---|---|
| n1 n2, n7 n8 | dly5 |
| n3 n4 | dly4 |
| n5 n6 | dly3 (4 + 4), dly2 (2 + 2), dly1 (1 + 1), dly0 (1, on n6) |
| n9 .. n16 | dly6 (8 units each) |

Every carry trades whole nodes of 8 units for whole nodes of the same kind, so a carry steps by
about one unit at any corner. A loaded node after a loaded node adds a little delay, because its
driver sees a slow edge; of the 840 pair orders we use the one that keeps the number and kind of
such neighbours the same across every carry (largest step about 1.4 units at ss_hot in a fitted
model, against 2.0 units for the groups in bit order). Pairs span nodes of opposite edge
polarity, so unequal rise and fall drive cancels in the duty.

The series rppd carries most of the RC. Its sheet moves by 10 % either way and its temperature
coefficient is small, so a stage resistor lies between 3.1 and 3.9 kohm at every corner and at
every crossing of process with the supply and temperature ranges (doc/corners.md). The rhigh
used first offsets its sheet corner by its temperature coefficient at ss_hot and ff_cold, but
at ss -40 C the two add (4.5 kohm), and the slow nodes then amplified the line's duty error
(doc/failures.md, clock receiver, entry 11). The stage inverters (1.6/2.8 um) and the first
input inverter, twice the second, are sized for ss at 1.14 V and -40 C, where the MOS devices
are weakest: there the input inverters sit close to threshold at their trip point, and the
stages' P/N ratio must keep the high time of each node close to its input's.

A code change while the clock runs disturbs the edges then in the line for about one period (the
switched bottom plates' charge) and can swallow a pulse. The logic changes dly with ck_en low or
allows a word for it.

## Delay bench

`testbenches/delay.sp` counts the code through 0..127 in one transient, one code a window.
Because a code change disturbs the line for a period, the delay in window c is read from the
first rising pad edge at least 1.4 ns after the change (its crossing of the pad's mid level) to
the ck_rx rising edge it launches, the first after the previous code's delay less T/4. A window
gives no figure unless that edge and the falling edge after it lie inside the window, the delay
moved by less than T/8 from the previous code, and the high time is within T/8 of T/2. At code 0
the whole delay is read in three hops, each shorter than a period (pad to n4 to n12 to ck_rx),
so no whole period can be lost.

A window is a whole number of clock periods (T = 1.25 ns) and must hold the settling after its
change (about 1.47 ns to the edge read), the delay and the 0.75 ns of high time and ck_rx_b edge
after it. The first window, code 0, is 5 periods long. The run stops at its end, and the deck
sizes every later window from code 0's delay d0: the delay of code c is taken to be at most
d0 (1 + 0.75 c/127) + 50 ps, since the range is 0.52 to 0.63 of d0 at the seven corners of
doc/corners.md and the delay lies within 9 ps of a straight line between its ends (schematic, the
last sign-off run's three corners). A window is the fewest periods that hold the settling, that
bound and the 0.75 ns, but never more than 5. The register bits are then written as
piecewise-linear sources with 100 ps edges, and the run resumes. At tt the windows are 4 periods
up to code 99 and 5 after, so the sweep ends at 681 ns instead of 805 ns (225 against 255 CPU-s);
at ss_hot 4 periods reach code 39 (756 ns, 267 against 298 CPU-s). These runs are `signoff sim` of
the schematic on private copies of signoff/lane.toml. The bound only sizes the windows: a delay
beyond it puts an edge outside its window, and the run prints no figures. window_slack_ps shows
how close the slowest code came. The model's clock run sizes its windows for codes 0, 8, ..., 120
and 127 the same way (doc/model.md).

The bench's CPU follows the simulated time: at tt the run takes 43624 time points at 3.8 Newton
iterations each, and the devices' load takes 90 % of it. KLU, a looser tolerance and a clock
source without breakpoints were measured on the first 25 codes and not taken (doc/failures.md,
clock receiver, entry 13). `signoff sim` on a private copy of signoff/lane.toml gave 199.5 CPU-s
at tt and 160.0 CPU-s at ff_cold on a machine shared with other runs.

The supply current is averaged over each window, so power_mw, the mean over codes, gives a
little more weight to the code changes than with equal windows (0.7344 mW against 0.73406 mW at
tt in the same runs).

| figure | meaning |
|---|---|
| step_ps | largest delay(c+1) - delay(c) in magnitude (a step backwards counts by its size) |
| range_ps | delay(127) - delay(0) |
| duty_err_ps | largest ck_rx high time less T/2, in magnitude, over all codes |
| pair_err_ps | largest ck_rx rise to ck_rx_b rise less T/2 (the spacing of the two slicers' instants) |
| skew_ps | largest ck_rx_b fall to ck_rx rise |
| window_slack_ps | least time from a read ck_rx or ck_rx_b edge to the window's end |
| sweep_ns | end of the last window, the simulated time of the sweep |
