# Serialiser and deserialiser

ser8 turns the logic's bytes at 200 MHz into the 1.6 Gb/s stream on d_tx, and des28 turns the two
slicers' decisions back into bytes. Both are trees of 2:1 stages on clocks divided from their
own 800 MHz clock (ck_tx from the PLL, ck_rx from the clock receiver). Every data latch is a
clocked inverter with no keeper, so the held bit sits on the next gate. Only the dividers are
static, because they must keep their state while reset holds their clocks still.

## Ports

| block | port | direction | function |
|---|---|---|---|
| ser8 | txd0..txd7 | in | byte from the logic, changed after ck200_tx rises; txd0 is sent first |
| ser8 | ck_tx | in | 800 MHz from the PLL; d_tx sends one bit on each edge |
| ser8 | ser_en | in | 0 holds d_tx low from the last stage's input on |
| ser8 | rst | in | 1 holds the dividers at 0 and pulls the held data nodes low |
| ser8 | d_tx, d_tx_b | out | data and its complement through equal paths (d_tx_b is not used in the lane) |
| ser8 | ck200_tx, ckw | out | 200 MHz byte clock and 100 MHz word clock for the logic |
| des28 | q_e, q_o | in | decisions of slicer E (on ck_rx rising) and slicer O (on ck_rx falling) |
| des28 | ck_rx | in | forwarded clock after the delay line |
| des28 | rst | in | 1 holds the dividers at 0 and pulls the held data nodes low |
| des28 | rxd0..rxd7 | out | byte, read on ck200_rx rising; rxd0 is the oldest decision |
| des28 | ck200_rx | out | 200 MHz byte clock of the received data |

## ser8

A splitter makes k8 and k8b from ck_tx with cross-coupled pairs, so both phases of the last mux
switch at one instant. Three toggle flops ripple from it: /2 on k8 (k4, 400 MHz), /4 on k4t (k2,
200 MHz, buffered to ck200_tx) and /8 on k2t (k1, buffered to ckw).

The logic changes txd just after ck200_tx rises, and the 8:4 stage samples every bit on k2t
falling, in the middle of the 5 ns byte. Each 8:4 cell holds its first bit in one latch and its
second in a flop, and a clocked-inverter mux passes them in turn. The 4:2 stage runs on k4t. Its
inputs change some 200 ps after k4t rises, so it samples the first bit on k4t falling and the
second on the next rise with one latch each; the divider's delay is the second latch's hold
time.

The last 2:1 stage runs on ck_tx. Its inputs ga and gb change about 0.4 ns after ck_tx rises,
too late to be sent in the same period, so both are retimed on kd, ck_tx delayed by about 200
ps. ga goes through a flop and is sent while ck_tx is low, gb through a flop and a latch open
while kd is low and is sent while ck_tx is high. A mux input then settles at least 170 ps before
its gate opens (ss_hot) and changes at least 300 ps after its gate closes. The output muxes are
static inverters into transmission gates, followed by two inverters, one mux for d_tx and an
equal one for d_tx_b. The enable is a NOR on each half of the 4:2 output, ahead of the last
stage's sampling, so it adds nothing to the output edges.

## des28

q_e is valid from about 300 ps after ck_rx rises to the same point one period later, and q_o the
same after ck_rx falls. q_o is retimed first by a flop on rdt, ck_rx rising delayed by four
inverters, so both streams then change after ck_rx rises. The /2 toggles on ck_rx falling, and
both 1:2 stages sample on both edges of k4t, mid-way through each decision: the newer bit on k4t
rising in a flop, the older one in a latch that closes on k4t falling and then a flop, so the
pair changes together on k4t rising.

The /4 toggles on k4t falling. Each 2:4 cell takes its line's older value in a flop on k2t
rising and the newer value in a latch that closes on k2t falling. The older half of a byte
therefore changes on k2t rising and the newer half about 1.25 ns later, and both hold until the
next k2t rise. ck200_rx is k2c buffered, so rxd is read just after k2t falls, about 1.4 ns after
the newer half changed and 2.4 ns before the older half changes again. Lines that arrive inverted
get one output inverter, the others two.

slicer_timing times q against des28's own capture edges (k4t for q_e, rdt for q_o). Without the
keepers' load those edges came 25 ps and 8 ps earlier at ss_hot, so xb4a and xdl1 are narrower
than their loads alone would need: k4t and rdt now fall within 2 ps of the earlier design's
edges at tt, ss_hot and ff_cold. slicer_timing (`signoff sim dev.toml slicer_timing --corner C
-j 1`) then gives q_valid_margin_ps of 34.47 ps at ss_hot and 79.1 ps at ff_cold, against 34.97
and 81.19 ps in the sign-off run of e5717b5.

## Latches, reset and stopped clocks

A clocked-inverter latch is four transistors against ten for a static latch with a keeper.
Its held node leaks through the off clock device and through its reset device (below). The
longest hold in either block is 2.5 ns (the 200 MHz stages). We held a node of a minimum latch
(0.5u/1u, with its reset device, loaded by a clocked inverter and 1 fF), flipped its input so
that the data device next to the off clock device was on, and timed how long the node took to
move by a tenth of the supply from its level 2 ns after the flip:

| corner | held high | held low |
|---|---|---|
| ss, 1.14 V, 125 C | more than 300 ns (62 mV moved) | more than 300 ns (11 mV moved) |
| ss, 1.14 V, -40 C | more than 300 ns (9 mV moved) | more than 300 ns (2 mV moved) |
| ff, 1.14 V, 125 C | 52 ns | 47 ns |
| ff, 1.26 V, 125 C | 61 ns | 47 ns |

The shortest of these is 19 times the longest hold. These come from a development deck of one
latch with the sign-off command's MOS models, which is not one of the benches. A reset device
of 0.15u/0.5u let the held high fall in 20 ns at ff, 1.14 V, 125 C, so the reset devices are
minimum length.

The clocks stop in two cases. In reset the /4 and /8 clocks stand still, since the /2 output is
held at 0. Every node that a closed latch then holds has a minimum NMOS to vss on rst, so no
gate sits near mid-supply for as long as reset lasts. It also gives those nodes a level at the
operating point, which ngspice could not find otherwise at -40 C (doc/failures.md). The latches
on kd in ser8 and the retimer in des28 run in reset if their clock does, and their nodes have the
same device, which only loses to its latch while that is open. The divider flop has a static slave with a reset NOR and a keeper, and a master that
is a clocked NOR which reset pulls low whatever its clock does. Each master is transparent at
the level its clock stands at in reset, so release needs no clock edge to settle, and the first
toggle comes on the first rising edge after release. In idle the clock receiver holds ck_rx
still. No data bit in des28 has to outlive that, because the logic resets the elastic buffer and
realigns the words on the marker after every wake. Its held data nodes drift while ck_rx stands
still outside reset, and the gates they drive may draw some current until it runs again.

A keeperless latch that closes right on its input's edge keeps a level near mid-supply, and the
stages after it decide the bit. The timing bench's searches place probes exactly there, so the
deck writes each first-stage level beside its read. A read within a quarter of the supply of
mid-supply counts as undecided, and the bit that d_tx sent decides that probe (the margins were
always taken from d_tx).

## Size

| block | MOS before | MOS now |
|---|---|---|
| ser8 | 456 | 295 |
| des28 | 430 | 198 |

Of these, 15 in ser8 and 16 in des28 are the reset devices of held nodes.

## Timing bench

Figures from schematic runs of `signoff sim dev.toml timing --corner C`, where dev.toml is a copy
of signoff/lane.toml under another name, and from the crossed corners of doc/corners.md, run the
same way on its xc.toml. A run at one corner also runs the row ser8_jitter_hot_low's case at 1.14
V and 125 C. The earlier figures are those of the sign-off run of commit e5717b5, which had the
same ser8 and des28 as before this change, and for ss_cold those of doc/corners.md.

| corner | ser8 setup / hold (ps) | ser8_jitter_pp_ps | d_tx_b jitter (ps) | ser8_skew_ps | des28 setup / hold (ps) | ser8 / des28 power (mW) | CPU-s of the command |
|---|---|---|---|---|---|---|---|
| tt | 2171 / 2734 | 4.00 | 4.30 | 22.0 | 1415 / 2450 | 0.451 / 0.152 | 133 (two runs) |
| ss_hot | 2030 / 2835 | 4.00 | 6.82 | 30.7 | 1478 / 2429 | 0.342 / 0.135 | 159 (two runs) |
| ff_cold | 2261 / 2670 | 3.77 | 3.13 | 17.0 | 1368 / 2464 | 0.481 / 0.172 | 170 (two runs) |
| ss_cold | 2042 / 2827 | 6.15 | 7.35 | 28.2 | 1476 / 2436 | 0.335 / 0.134 | 149 (two runs) |
| ff_hot_low | 2198 / 2718 | 6.66 | 6.75 | 21.8 | 1393 / 2451 | 0.446 / 0.142 | 159 (two runs) |
| tt_rc_wcs, tt_rc_bcs | as tt | | | | | | 144, 171 (two runs each) |
| tt at 1.14 V, 125 C | 2126 / 2770 | 3.18 | 3.40 | 23.8 | 1432 / 2441 | 0.415 / 0.139 | in tt's command |

The ff_hot_low case is also the one of row ser8_jitter_hot_low, which a run at ff_cold makes. The
blocks hold no kit resistor or capacitor, so the passive crossings equal tt.

Before, on the same rows:

| corner | ser8 setup / hold (ps) | ser8_jitter_pp_ps | d_tx_b jitter (ps) | ser8_skew_ps | des28 setup / hold (ps) | ser8 / des28 power (mW) |
|---|---|---|---|---|---|---|
| tt | 2130 / 2783 | 3.87 | 4.75 | 21.6 | 2366 / 2504 | 0.517 / 0.216 |
| ss_hot | 1983 / 2897 | 3.59 | 6.79 | 29.6 | 2311 / 2505 | 0.421 / 0.191 |
| ff_cold | 2228 / 2706 | 3.22 | 2.47 | 16.4 | 2406 / 2503 | 0.622 / 0.248 |
| ss_cold | 1989 / 2893 | 5.90 | 7.10 | not kept | 2315 / 2506 | 0.415 / 0.189 |
| ff_hot_low | 2165 / 2762 | 6.23 | 5.67 | 21.2 | 2380 / 2501 | 0.494 / 0.205 |

Every timing row is met at every corner above (setup and hold at least 50 ps, d_tx jitter at
most 10 ps, power at most 1.5 and 0.6 mW). des28's setup is about 0.9 ns shorter than before,
because rxd is now read 1.2 ns after the newer half changes rather than 2.5 ns after the whole
byte. d_tx_b has no load in the bench, as in the lane, so its edges lead d_tx's by 17 to 31 ps
(ser8_skew_ps, no row), much as before.

## Lane run

One lane run at tt on these circuits (`signoff sim dev.toml lane --corner tt`, schematic, 141
bits each way) gave no error either way, echo_rejection_db 32.87, eye_height_mv 356.6,
energy_pj_per_bit 5.72 and eye_model_error_pct 0.13. The sign-off run of e5717b5 gave no error,
30.18 dB, 354.4 mV and 5.82 pJ/bit at tt. The lane's own CPU figures were 1495 CPU-s for the
lane transient, 325 for the replica-off run, 43.6 for the timing run, 476 for the block runs and
268 for the calibration, 2626 CPU-s for the whole command (1980 s of wall time), with the
machine's load average between 5 and 11 on 8 cores.

## CPU

The timing bench's deck at tt, run by ngspice alone with the sign-off command's models, took 64.7
CPU-s against 107.1 CPU-s for the static-latch circuits, the two run at once on the same load.

The lane's transient does not fall with the device count alone. We ran the first 40 ns of the tt
lane deck above, once with these circuits and once with the static-latch ones, side by side:

| | static latches | keeperless latches |
|---|---|---|
| MOS in the lane with the far end | 1969 | 1576 |
| transient, 4092 and 4088 time points | 357.8 s | 289.4 s |
| operating point | 15.9 s | 35.7 s |
| whole run | 379.6 CPU-s | 329.7 CPU-s |

The transient falls by 19 %, close to the share of devices taken out. The operating point takes
about twice as many Newton iterations (2416 against 867 in a 5 ns run), so the whole 40 ns run
falls by 13 %. Over the lane's 131 ns the transient should fall by about 220 CPU-s at tt.

