# Hybrid: replica load, reference and trims

This note gives the reasons behind `circuits/repdrv.sp`, `circuits/fe.sp`, txdrv's edges and
tx_ref, and the hybrid bench that judges them. Figures are schematic ngspice runs. Those from the bench name its
command (`signoff sim CONFIG hybrid --corner X`, with CONFIG a copy of signoff/lane.toml); the others
are development decks built from the bench's circuit.

## Echo share on the refitted channel

The pad sees its ESD and metal (150 fF), the line and, at the far end, a driver parked mid with its
own pad. The line's DC resistance is 55 ohm, so Zin is 105 ohm at DC and E(0) = 105 / 155 = 0.678.
Two things make E(f) fall with frequency:

- the lossy line's input impedance falls toward Z0 (97 ohm at -15 deg at 800 MHz with an ideal
  50 ohm far end);
- the far driver is not a resistor. Its legs give it about 1.5 pF of output capacitance, so it
  measures 51 ohm at DC and 41.6 ohm at -21 deg at 800 MHz.

The specification's far end is a bench model, a source through 50 ohm with 150 fF of pad. It has
no driver's output capacitance, so the echo after the round trip differs from the driver's, and a
lumped replica cannot copy both with one load. The replica must match either far end after its
calibration, at any drv_z the host leaves, and the shape trim carries that difference (below).

## Replica load

The replica's legs are main legs (one leg is 2.2 % of code 16). Their node is rep, and it carries
the pad's load scaled to the replica's strength, so every replica leg sees a main leg's Vds and
edge. Matching E_rep to E_pad then needs Y_rep(f) = Y_pad(f) x N_rep / N_main at every frequency,
where the admittances include every disabled leg hanging on the node.

The disabled legs set most of the design. A disabled leg loads its node with its poly and the
junctions behind it, 10.5 fF (near end sending 1) or 8.1 fF (sending 0) at 1 GHz, against 3.1 to
3.8 fF for an enabled leg (tt). The main driver has 223 legs and enables 188 at tt, 223 at ss_hot
and 163 at ff_cold, so its disabled-leg capacitance swings from 0 to 600 fF with the corner. The
replica has 60 legs, of which 12 to 14 are disabled at tt and ff_cold and 3 at ss_hot. The capacitance that rep needs
on top of its own legs therefore moves by about 100 fF from ss_hot to ff_cold, which no fixed
network and no branch-only trim can follow. Moving the enable device next to the poly lowered the
disabled leg to 7.3 fF but slowed the leg by 25 ps (failures, transmit side), so the legs stay as
they are and the node capacitance has its own level in the shape code.

The load has these parts:

| Part | Devices | Value | Reason |
|---|---|---|---|
| R_x | two rhigh halves to vdd and vss | 873 ohm each, 417 ohm to vdd/2 with the front-end | rhigh moves -1 % at ss_hot and -13 % at ff_cold; rppd's +12 % at ss_hot would change the replica's scale there and leave 11 excess disabled legs |
| junctions | dantenna, dpantenna | diodevss_2kv / 4, diodevdd_2kv / 4 | the ESD diodes' law |
| branch | R2 (rhigh, 1.6 kohm) and the branch bank on the shape code | 114 to 344 fF, table below | the line's slow fall of Zin and the far end |
| node bank | MIM steps to vss on the shape code | 45 to 160 fF, table below | the disabled legs and pad metal, scaled by the replica's scale |
| keepers | 0.5/2 um PMOS per open step to a 130 kohm mid-rail divider | | an open step's floating plate otherwise clamps on its switch's junction on every falling edge, so the step acts as connected on falling edges only |

R_x sets the scale: trim lands on 19 at tt (48 legs), 28 at ss_hot and 18 at ff_cold. The scale
(188 / 48, about 3.9, at tt) was chosen so that the replica's 60 legs nearly match the main's 223
scaled, which is why typical trims above code 16. At ss_hot the legs' poly and MOS rise 16 % while
rhigh does not, so the trim climbs to 28 of 31 there.

## Shape trim

The shape code has two fields. shp2 is the node level, which the logic sets from the strength
result, and shp1 shp0 are the branch index, which the shape loop searches. The values below are
the effective capacitance at 1 GHz with the open steps' series parasitics included
(`tools/fit_replica.py banks` at tt). The front-end's reference copy follows the branch at a 6.75th
of it.

| shp | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| node level, branch index | 0, 0 | 0, 1 | 0, 2 | 0, 3 | 1, 0 | 1, 1 | 1, 2 | 1, 3 |
| node, fF | 47.7 | 42.9 | 42.9 | 42.9 | 121.5 | 117.0 | 117.0 | 117.0 |
| branch, fF | 114.3 | 189.2 | 239.2 | 293.9 | 164.3 | 239.3 | 289.2 | 343.9 |
| front-end copy x 6.75, fF | 119.4 | 201.1 | 249.9 | 303.9 | 168.2 | 249.9 | 298.4 | 352.1 |

A match needs every capacitance on rep to be the replica's scale s times its counterpart on the
pad, where s = (29 + trim) / (148 + 5 drv_z) is the ratio of enabled replica legs to enabled main
legs. Most of the pad's capacitance sits in the main driver's 223 legs, and the replica's own 60
legs do not follow s, so the node capacitance that rep needs grows by about 90 fF from s = 0.255
to 0.29. When both drivers sit near 50 ohm, s is about 0.255 at tt and ss_hot and 0.287 to 0.291 at
ff_cold, because R_x is rhigh, which falls 13 % at ff_cold while the line does not. The near driver's
drv_z does not move s, since the trim follows it, but the far driver's resistance does, through Zin:
with the partner at drv_z 8 (58.7 ohm at ss_hot, 43.1 ohm at ff_cold) s is 0.277 and 0.271. The logic therefore sets shp2 after
each strength loop, to 1 when (29 + trim) x 125 > (148 + 5 drv_z) x 34, that is s above 0.272.

The branch copies the line's slow fall of Zin and the far end. The specification's far end needs
about 60 fF, and the partner's driver parked mid, whose legs put about 1.5 pF on its pad, 200 to
290 fF. The shape loop keeps the node level that the strength loop set and measures every branch
index. At each it reads four offset-free swings (the slicer input after rising own edges less that
after falling ones) at the last sampling instant before the echo's crossing and the three after
it, and it keeps the index whose swings, with zero on either side, have the least total
variation. That sum is the calibrated residual's worst-case span over data at the logic's phase,
read on four instants, so the index kept is the best one at that phase in nearly every case
(doc/model.md). Index 0 serves the specification's far end and indices 1 to 3 the driver far end,
and level 1 adds 50 fF to every index, because the fast corner's driver far end needs the most
branch. The small branch of index 0 leaves more of the pad's fast part to the node, so it carries
6 fF more node at either level. More helps the specification's far end, but it slows rep's fast
edge: at level 1 rep then crosses more than 2 ps after the pad, and at level 0 rep/pad against
E(f) rises above -30 dB at ss_hot (failures, transmit side, entries 39 and 40).

We found the values with plain capacitors in place of both banks and of the front-end's copy, on
a grid of node and branch at each corner and with both far ends (`tools/fit_replica.py search`
and development copies of it, worst-phase residual at the slicer input). The node that gives the
smallest residual is about 40 to 70 fF at tt and ss_hot and 110 to 170 fF at ff_cold, with either
far end. Those runs hold s near 0.255 or near 0.29 only, so they show the node's step between the
two scales, not its course between or beyond them. The best branch is about 35 to 65 fF with the
specification's far end and 180 to 290 fF with the driver far end. shp switches capacitance only,
so the static levels and the trim do not depend on it.

## Driver edges and power

The pad falls more slowly than it rises, so ng's last stage has an 80 um PMOS and p2's stage a
34 um NMOS: ng rises fast and pg rises a little ahead of it, and the legs' PMOS are off before their
NMOS take the pad down. The txdrv bench (`signoff sim CONFIG txdrv --corner tt,ss_hot,ff_cold`,
schematic) gives:

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| drv_z code, R_out error, % | 7, 0.03 | 13, 0.27 | 2, 1.27 | 3 |
| PU - PD, % | 0.88 | 0.42 | 1.48 | 3 |
| edge 20-80 % rise / fall, ps | 61.0 / 73.7 | 67.1 / 77.3 | 58.6 / 74.0 | 40 to 80 |
| tx_ref crossing against the pad's, ps | 8.9 | 3.2 | 14.7 | 15 |
| power, mW | 4.87 | 4.28 | 5.47 | 3.6 |

The power row is missed at every corner. In a development copy of the bench with the near driver's
legs, the last three stages of its pg chain and those of its ng chain on their own supplies, the
legs alone take 3.04, 2.69 and 3.38 mW (tt, ss_hot, ff_cold). Sending 1 they drive the parked far end's vdd/2 through 50 + 55 +
50 ohm, about 4 mA for half the window, and after each rising edge they charge the line and the
pad. The pg chain takes 1.13 / 0.99 / 1.30 mW and the ng chain 0.48 / 0.42 / 0.55 mW, mostly the
1.45 pF of leg gates on pg and ng. Trimming the chains saved at most 0.1 mW (failures, transmit
side, entries 25 to 27).

## Reference path in the front-end

The gate of each input device sees pad (or rep), the reference node e and vdd:

    np = (pad / 6k + e / 5.9k + vdd / 6.5k) / (1/6k + 1/5.9k + 1/6.5k)

e is tx_ref through 0.5 kohm, loaded by the two 5.9 kohm arms and by a copy of the replica's branch
at 6.75 times its impedance (rhigh 10.9 kohm and the branch bank / 6.75 with the same code). e
swings opposite to the pad (0.26 to 1.07 V against 0.15 to 1.04 V at tt), and the 5.9 kohm arms
weigh that swing as the pad's, so np stays within 10 mV with the near end sending 1 or 0 (the previous
4.3 kohm arms moved it by 83 mV, and the tail with it from 154 to 209 mV at tt). The pad's weight is
0.34.

The tail device and its local diode are 0.3 um long. The tail node carries the pair's sources and
the tail's drain, and every common-mode move of np charges it; with 1 um devices that capacitance
(about 0.9 pF) turned np's transients into 74 mV pp of output common mode at ss_hot. The fe bench
(`signoff sim CONFIG fe --corner tt,ss_hot,ff_cold`, schematic, present revision) then gives:

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| gain near 0 / 1 | 1.219 / 1.214 | 1.088 / 1.086 | 1.308 / 1.302 | 1 to 2, equal within 15 % |
| bandwidth, GHz | 1.51 | 1.39 | 1.63 | at least 1.2 |
| tail node at DC / lowest through edges, mV | 223 / 221 | 183 / 182 | 274 / 273 | 150 / 80 |
| output CM swing, mV pp | 41.8 | 44.9 | 39.5 | at most 50 |
| CM to differential, mV pp | 0.09 | 0.15 | 0.06 | at most 2 |
| power, mW | 0.63 | 0.54 | 0.75 | at most 0.8 |

tx_ref comes from a 1/16 copy of the pg driver, driven from p2, and an rppd/MIM delay of about
55 ps. It leads the pad by 6 to 9 ps at tt, 0.5 to 5 ps at ss_hot and 8 to 15 ps at ff_cold (txdrv
bench, every edge). The output CM swing depends on that lead: re-delaying tx_ref to cross 1.9, 7.7
and 9.0 ps from the pad (after it at ss_hot) raised the swing at ss_hot to 63.9 mV pp, so tx_ref stays
ahead of the pad, at the cost of a 14.7 ps crossing at ff_cold against the 15 ps row.

## Nodes for other benches

These internal names are kept stable for probing:

| Probe | Meaning |
|---|---|
| `v(xfe.tail)` | the front-end's tail node |
| `v(xfe.np)`, `v(xfe.nr)` | the input devices' gates (pad side, replica side) |
| `v(xfe.e)` | the front-end's reference node |
| rep | the replica's leg node, which is its output port |
| `v(xrep.me)` | the replica's branch node |

xfe and xrep stand for the instance names in the deck.

## The hybrid bench

`testbenches/hybrid.sp` runs the near txdrv, repdrv, pad_esd and fe with two slicers on the
project channel, with a txdrv parked mid as far end, or with `farm = 1` the specification's far
end (vdd/2 through 50 ohm with 150 fF). The neighbouring lines are terminated and quiet. The control
block:

1. reads the far end's resistance at drv_z 7 from the near end's static 1 and 0 (one DC analysis of
   two points) and sets both drivers to the code nearest 50 ohm (`farz = N` gives the far driver its
   own code, `nearz = N` the near driver);
2. searches trim on c1 - c0 from the static levels to a sign change between neighbouring codes,
   keeping the better;
3. sets the node level from trim and the near drv_z as the logic does, then probes the four branch
   indices in the order 2, 3, 1, 0, one pattern run each. A probe reads four offset-free swings, the
   slicer input after the rising edge less that after the falling edge at -0.75, 0.25, 1.25 and
   2.25 UI from the pad's crossings. The index whose swings, with zero on either side, have the
   least total variation is kept, the lower one on a tie, and its probe is the calibrated run;
4. runs the calibrated codes once more with both slicers clocked at 800 MHz, and the replica off.

The trim search starts at code 18, where tt and its mismatch samples land within a code. Each next
probe is the code below the zero of the line through the last two probes, kept inside the codes
still open, and the first line takes 6 mV a code. Where the difference is monotonic in the code,
this ends on the same pair of codes as the logic's stepping and as a bisection, with fewer probes,
two at tt. The branch probes start at index 2, the reset code's, because that run follows operating
points only. `tests/test_hybrid_search.py` runs each deck's rules in ngspice on synthetic values.

The logic calibrates at the phase it runs at, so the post script chooses the branch index at each
of 16 phases in the same way from the four probes, at that phase's instants, each probe at its own
crossings. It reads the chosen probe's worst-case peak-to-peak from the step responses, adds the
slicers' kick and prints the code kept at the worst phase as `worst_phase_shp`. The kick is the
change of the slicer input at each slicer's own sampling instants with the clocks running, against
the calibrated run with them held. A kick equal at every instant only moves a threshold, so its
spread (max - min, the worse slicer) is added to the residual. The kick run is made at the deck's
index only, and its bound is added at every phase.

An operating point after a transient is wrong on the three-line channel (pad at 2.18 V). ngspice
stamps each inductor coupling with the integration coefficient of the last transient step, in DC
as well, and only the three-line channel has couplings (failures, transmit side, entries 21 and 32).
So every transient after the first follows alterparam and reset, and the first branch probe, which
follows only operating points, runs without one. The held slicer clocks are plain sources, abstol
and vntol are 1 nA and 10 uV, and the replica-off run has an 80 ps step limit (failures, transmit
side, entry 32).

Row `hybrid_echo_rejection` runs the driver far end at the codes nearest 50 ohm, and row
`hybrid_echo_spec_far_end` the specification's far end with the near driver at drv_z 8, the
register's reset code, which nothing in the slice changes. Schematic, from the sign-off run of
`.ci/run` on 5047ed8 (the bench with `--samples 0` and the `--at` settings given runs the same
cases):

| Far end, near drv_z | Corner | echo_rejection_db | residual, mV pp | kick, mV | echo off, mV pp | trim | shp, deck / worst phase |
|---|---|---|---|---|---|---|---|
| driver, nearest 50 ohm (8, 15, 3) | tt | 30.52 | 26.94 | 0.09 | 907.6 | 19 | 1 / 1 |
| | ss_hot | 32.05 | 18.51 | 0.94 | 778.9 | 28 | 0 / 0 |
| | ff_cold | 30.73 | 27.72 | 0.97 | 987.1 | 18 | 4 / 7 |
| specification's, 8 | tt | 28.77 | 33.03 | 0.06 | 907.9 | 19 | 0 / 0 |
| | ss_hot | 29.20 | 25.60 | 0.17 | 743.1 | 19 | 0 / 0 |
| | ff_cold | 28.48 | 38.14 | 0.30 | 1020 | 25 | 4 / 4 |

The deck's code is the one its own search keeps at its single phase, and the code at the worst
phase is the one the post kept there. With both drivers at drv_z 8 (`--at farz=8 --at nearz=8`,
a development run of 847a5c0, whose circuits are those of 5047ed8) the bench gives 26.01 dB at
ss_hot (trim 23, shp 5) and 28.21 dB at ff_cold (trim 22, shp 0).

With both drivers at drv_z 8 the far driver is 58.7 ohm at ss_hot and 43.1 ohm at ff_cold. Its
reflection after the round trip is a delayed path that the replica has no copy of, so those two
cases stay below the others. At ss_hot the larger Zin also raises the trim to 23, s to 0.277 and
the node to level 1, which is what the scale asks for.

With 16 mismatch samples at tt (row echo_rejection_mismatch, driver far end) the samples give 28.46
to 32.13 dB in the same sign-off run.

## What is left

With the specification's far end the search keeps the lowest branch index at each corner, so the
shape this far end asks for lies at or below index 0. With the driver far end most of the residual is a
ringing of 300 to 400 ps period in the first 700 ps after each own edge, the line's round trip
against the far driver's capacitance, which a lumped replica cannot copy.

## Other benches on these cells

The replica and hybrid_ac benches search trim and shape as the hybrid bench does, with the same
rules: c1 - c0 at the slicer input from the static levels to a sign change between neighbouring trim
codes, the node level from trim and drv_z, then the branch index with the least total variation of
the swings in pattern runs of static 1, 0^6, 1^6. Both hold the slicers in reset, and both take
the driver far end. The replica bench reads rep's swing, skew and power from the probe at the final
codes, on the single-line channel. hybrid_ac drives the own step's Norton currents into pad and rep
at those codes and both near states, on the three-line channel, so it reloads the circuit before
every pattern run after the first and before its operating points and AC runs. The replica bench
measures the strength copies (rep held at vdd/2) alone, before the bench circuit is loaded, because
in the circuit they made every transient a third slower. Schematic, from the sign-off run of
`.ci/run` on 5047ed8:

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| searched trim, shp (replica bench and hybrid_ac) | 19, 0 and 19, 1 | 28, 0 | 18, 4 | |
| replica trim range / step, % of code 16 | 33.3 / 2.22 | 33.3 / 2.22 | 33.3 / 2.22 | at least 30 / 2.0 to 2.5 |
| replica power, mW | 1.47 | 1.34 | 1.85 | at most 3.2 |
| rep swing against the pad's, % | 1.43 | 1.09 | 2.31 | at most 3 |
| rep off, mV from vdd/2 | 25.1 | 21.0 | 25.8 | at most 50 |
| rep's crossing against the pad's, worse edge, ps | 0.97 | 0.96 | 1.89 | within 2 |
| slicer-input residual under the pad's share, dB, worse near state | 35.73 | 31.66 | 30.80 | at least 36 (tt only) |
| rep/pad against E(f), dB, worse near state | -33.72 | -31.25 | -30.80 | at most -30 |

At tt the replica bench keeps index 0 and hybrid_ac index 1, on their own channels. Index 0, where
the search lands at ss_hot and ff_cold, carries the least branch, and rep/pad's error then rises
towards 1.2 GHz, so hybrid_transfer has less than 1.3 dB to spare there.

The fe bench holds shp at 2 and the txdrv bench, whose front-end loads tx_ref, at 4. The smallest
branch copy loads tx_ref least, so tx_ref leads the pad most there: 14.82 ps at ff_cold against
the 15 ps row.

The three benches find their operating points without gmin stepping, and an analysis that leaves no
data runs again with it, for runs by hand (signoff voids a run on any ngspice error). Below 0 C
source stepping finds no operating point of the replica bench's circuit at ff_cold and of the
hybrid and replica benches' circuits at ss -40 C (a crossing outside CI), so there those benches
use gmin stepping from the start (failures, transmit side, entries 33 and 35).

## The lane

The lane (kusk/lane.py) and the model's block runs use the partner's driver parked mid as far end
(doc/lane.md), and take drv_z from the model, as a host that sets DRV_Z to the code nearest 50 ohm
would. The specification's far end and the reset DRV_Z are judged in the hybrid bench, row
`hybrid_echo_spec_far_end`.
