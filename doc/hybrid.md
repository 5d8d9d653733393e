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

The replica copies the echo with a driver far end, as in the product.

## Replica load

The replica's legs are main legs (one leg is 2.2 % of code 16). Their node is rep, and it carries
the pad's load scaled to the replica's strength, so every replica leg sees a main leg's Vds and
edge. Matching E_rep to E_pad then needs Y_rep(f) = Y_pad(f) x N_rep / N_main at every frequency,
where the admittances include every disabled leg hanging on the node.

The disabled legs set most of the design. A disabled leg loads its node with its poly and the
junctions behind it, 10.5 fF (near end sending 1) or 8.1 fF (sending 0) at 1 GHz, against 3.1 to
3.8 fF for an enabled leg (tt). The main driver has 223 legs and enables 188 at tt, 223 at ss_hot
and 163 at ff_cold, so its disabled-leg capacitance swings from 0 to 600 fF with the corner. The
replica has 60 legs, of which 11 to 13 are disabled at every corner. The capacitance that rep needs
on top of its own legs therefore moves by about 100 fF from ss_hot to ff_cold, which no fixed
network and no branch-only trim can follow. Moving the enable device next to the poly lowered the
disabled leg to 7.3 fF but slowed the leg by 25 ps (failures, transmit side), so the legs stay as
they are and the shape trim switches node capacitance as well.

The load has these parts:

| Part | Devices | Value | Reason |
|---|---|---|---|
| R_x | two rhigh halves to vdd and vss | 873 ohm each, 417 ohm to vdd/2 with the front-end | rhigh moves -1 % at ss_hot and -13 % at ff_cold; rppd's +12 % at ss_hot would change the replica's scale there and leave 11 excess disabled legs |
| junctions | dantenna, dpantenna | diodevss_2kv / 4, diodevdd_2kv / 4 | the ESD diodes' law |
| branch | R2 (rhigh, 1.6 kohm) and the branch bank | 174 fF x 1.0876^shp | the line's slow fall of Zin |
| node bank | MIM steps to vss | table below | the disabled legs and pad metal |
| keepers | 0.5/2 um PMOS per open step to a 130 kohm mid-rail divider | | an open step's floating plate otherwise clamps on its switch's junction on every falling edge, so the step acts as connected on falling edges only |

R_x sets the scale: trim lands on 19 at tt (48 legs), 28 at ss_hot and 18 at ff_cold. The scale
(188 / 48, about 3.9, at tt) was chosen so that the replica's 60 legs nearly match the main's 223
scaled, which is why typical trims above code 16. At ss_hot the legs' poly and MOS rise 16 % while
rhigh does not, so the trim climbs to 28 of 31 there.

## Shape trim

shp[2:0] drives a thermometer decoder shared by both banks. The values below are the effective
capacitance at 1 GHz with the open steps' series parasitics included (`tools/fit_replica.py banks`
at tt).

| shp | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| node, fF | 32.5 | 56.4 | 61.9 | 65.5 | 72.0 | 79.9 | 121.1 | 127.6 |
| branch, fF | 174.0 | 187.7 | 202.7 | 218.8 | 236.5 | 255.9 | 277.3 | 300.6 |

The branch follows the plan's eight geometric codes (x0.80 to x1.37 of the code-3 value). The node
steps at codes 5 and 6 are large because the fast corner needs 75 fF more node capacitance than tt.
We fitted the two capacitances with plain capacitors by a transient search on the worst-phase
residual at the slicer input (`tools/fit_replica.py search`), at each corner, and then placed the
codes where the bench's search lands: 3 at tt, 1 at ss_hot, 6 at ff_cold. Each corner keeps one
code of range at either side. shp switches capacitance only, so the static levels and the trim do
not depend on it (c1 - c0 at trim 19 equal within 2 uV at shp 2 and 3).

The node step of code 1 was then raised from 7 to 28 fF, and that of code 5 lowered from 32 to
11 fF, so codes 1 to 4 carry about 19 fF more and codes 5 to 7 keep their totals. With the fitted
steps rep crossed 1.8 ps (falling) and 2.5 ps (rising) ahead of the pad at ss_hot, on code 1, in the
replica bench; the transient fit had weighed the residual, not the crossing. The same change moved
tt from 0.4 / 0.6 ps ahead to 0.9 / 0.3 ps behind.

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
project channel, with a txdrv parked mid as far end. The control block:

1. reads the far driver's R_out at drv_z 7 from the near end's static 1 and 0 (one DC analysis of
   two points) and sets both drivers to the code nearest 50 ohm (`--at farz=N` gives the far end its
   own code);
2. searches trim on c1 - c0 from the static levels to a sign change between neighbouring codes,
   keeping the better;
3. searches shp in the same way on the logic's offset-free difference (thresholds 1.25 UI and
   5.25 UI after rising and falling edges), one pattern run a probe; the probe at the final code is
   the calibrated run;
4. runs the calibrated codes once more with both slicers clocked at 800 MHz, and the replica off.

The trim search starts at code 18, where tt and its mismatch samples land within a code, and the
shape search in the middle (shp 3). Each next probe is the code below the zero of the line through
the last two probes, kept inside the codes still open; the first line takes 6 mV a trim code and
4 mV a shp code. Where the difference is monotonic in the code, this ends on the same pair of codes
as the logic's stepping from its reset codes (trim 16, shp 3) and as a bisection, with fewer probes:
two trim probes and two shp probes at tt. `tests/test_hybrid_search.py` runs each deck's rule in
ngspice on synthetic differences.

The post script reads the residual's worst-case peak-to-peak from the step responses at 16 phases
and adds the slicers' kick. The kick is the change of the slicer input at each slicer's own sampling
instants with the clocks running, against the calibrated run with them held. A kick equal at every
instant only moves a threshold, so its spread (max - min, the worse slicer) is added to the
residual.

An operating point after a transient is wrong on the three-line channel (pad at 2.18 V). ngspice
stamps each inductor coupling with the integration coefficient of the last transient step, in DC
as well, and only the three-line channel has couplings (failures, transmit side, entries 21 and 32).
So every transient after the first follows alterparam and reset, and the first shp probe, which
follows only operating points, runs without one.

| Corner | echo_rejection_db | residual, mV pp | kick, mV | echo off, mV pp | trim | shp | drv_z | far R_out, ohm |
|---|---|---|---|---|---|---|---|---|
| tt | 30.56 | 26.73 | 0.15 | 907 | 19 | 3 | 8 | 49.7 |
| ss_hot | 32.39 | 18.55 | 0.15 | 779 | 28 | 1 | 15 | 49.5 |
| ff_cold | 30.55 | 29.15 | 0.14 | 987 | 18 | 6 | 3 | 49.8 |

These are `signoff sim CONFIG hybrid --corner X --samples 0` on the present revision (schematic).
With 16 mismatch samples at tt (`--corner tt --samples 16 -j 1`) the figure runs from 28.27 to
30.83 dB (residual 25.2 to 34.8 mV pp, trim 17 to 19, shp 2 or 3, kick spread at most 1.0 mV).

### Run time

A run took 60.7, 79.3 and 81.7 CPU-s at tt, ss_hot and ff_cold (two, three and three shp probes),
and the 17 runs with samples 1175 CPU-s, 69 CPU-s a run, while other work loaded the machine (load
average 4 to 8 on 8 cores). The bench before this revision took 93.0 CPU-s at tt and 128.3 CPU-s at
ss_hot, run just before under the same load, and 84.5 CPU-s at tt run alone. A second pair at tt,
later and under more load, took 105.6 CPU-s before and 85.0 after. By Newton iterations, which do
not depend on the load, a tt run went from about 7000 to 4700, so a run alone should take about 61
CPU-s against the 60 that CI leaves it; we did not get the machine quiet enough to measure that.
Most of the saving is in the transients: the held slicer clocks are plain sources, so no pulse
corner cuts the time step, abstol and vntol are 1 nA and 10 uV, and the replica-off run has an 80 ps
step limit. The trim search's start at 18 saves one DC analysis. Four netlist loads (about 3.2 CPU-s
each, mostly the kit's MOS subcircuits) and the operating points, which fall back to source
stepping, are left as they were. The failures list (transmit side, entry 32) gives what was tried
and dropped.

We held the change to the same codes, the same worst phase, 0.3 dB and 1 mV of residual. In all 19
runs (tt, ss_hot, ff_cold and 16 samples) the codes and the worst phase are unchanged, the echo
rejection moved by at most 0.11 dB and the residual by at most 0.36 mV, and the kick spread rose by
up to 0.14 mV, which only widens the residual:

| Run | echo_rejection_db before / after | residual, mV pp, before / after |
|---|---|---|
| tt | 30.55 / 30.56 | 26.85 / 26.73 |
| ss_hot | 32.46 / 32.39 | 18.41 / 18.55 |
| ff_cold | 30.56 / 30.55 | 29.12 / 29.15 |
| 16 samples at tt | 28.31 to 30.85 / 28.27 to 30.83 | 25.2 to 34.6 / 25.2 to 34.8 |

The figures before are those of the sign-off run of commit e5717b5 on the same circuits, and tt and
ss_hot were run again before the change with the same result. For scale, the bench before the change
with a 5 ps step limit in place of 20 ps gives 30.45 dB and 27.21 mV at tt (development run), so the
20 ps bench reads the tt residual 0.36 mV low before the change and 0.48 mV low after it.

With the far driver at its drv_z ends (DR-9, `--at farz=0,15 --samples 0`, tt, on the revision
before the driver's edge change and the node step) the echo rejection falls to
22.37 dB at code 0 (63.2 ohm; trim 25, shp 7) and 22.54 dB at code 15 (41.9 ohm; trim 15, shp 0). A far
R_out 26 % or 16 % off 50 ohm reflects part of the echo back after the round trip; the replica has
no delayed path to copy it, and the shape search runs to its ends. At the code nearest 50 ohm the
far driver is within 1.1 % of it at all three corners.

## What is left

The residual at the slicer input splits as follows (bench waveforms of the revision before the
driver's edge change and the node step of code 1, with a linear fit of the front-end's response to
pad - rep; not repeated on the present revision):

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| pad - rep through the front-end's linear response, mV pp | 21.9 | 26.1 | 27.9 |
| the front-end's own part (common mode, gain with state), mV pp | 2.8 | 3.0 | 3.0 |
| static step c1 - c0 after trim, mV | 2.3 | 0.9 | 1.2 |
| rep's crossing against the pad's, ps (falling / rising) | 0.4 / -0.4 | -1.1 / -1.8 | 0.2 / 2.8 |

Most of pad - rep is a ringing of 300 to 400 ps period in the first 700 ps after each own edge,
the line's round trip against the far driver's capacitance, which a lumped replica cannot copy, and
a bump of about 5 mV near 1 ns.

## Other benches on these cells

The replica and hybrid_ac benches search trim and shape as the hybrid bench does, with the same
rule: c1 - c0 at the slicer input from the static levels to a sign change between neighbouring trim
codes, then shp on the logic's offset-free difference from pattern runs of static 1, 0^6, 1^6. Both
hold the slicers in reset. The replica bench reads rep's swing, skew and power from the probe at the
final codes, on the single-line channel. hybrid_ac drives the own step's Norton currents into pad
and rep at those codes and both near states, on the three-line channel, so it reloads the circuit
before every pattern run after the first and before its operating points and AC runs. The replica
bench measures the strength copies (rep held at vdd/2) alone, before the bench circuit is loaded,
because in the circuit they made every transient a third slower. Schematic, `signoff sim CONFIG
BENCH --corner X -j 1`, present revision:

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| searched trim, shp (replica bench) | 19, 2 | 28, 1 | 18, 6 | |
| replica trim range / step, % of code 16 | 33.3 / 2.22 | 33.3 / 2.22 | 33.3 / 2.22 | at least 30 / 2.0 to 2.5 |
| replica power, mW | 1.48 | 1.35 | 1.86 | at most 3.2 |
| rep swing against the pad's, % | 1.2 | 1.0 | 2.3 | at most 3 |
| rep off, mV from vdd/2 | 25.1 | 21.0 | 25.8 | at most 50 |
| rep's crossing against the pad's, falling / rising, ps | 1.92 / 0.72 | 0.61 / -0.54 | 0.92 / 1.93 | within 2 |
| searched trim, shp (hybrid_ac) | 19, 2 | 28, 1 | 18, 6 | |
| slicer-input residual under the pad's share, dB, worse near state | 29.3 | 29.9 | 37.6 | at least 36 (tt only) |
| rep/pad against E(f), dB, worse near state | -28.3 | -29.5 | -37.6 | at most -30 |

Until this revision both benches ran their pattern probes one trim code above the searched one,
and hybrid_ac's probes after the first from a wrong operating point (failures, block benches,
entries 13 and 14). The fix moved the replica's skew at tt from 0.94 to 1.92 ps and at ff_cold from
1.47 to 1.93 ps, close to the 2 ps row, and left hybrid_ac's codes and AC figures as they were.

hybrid_ac holds both slicers in reset, and at tt its search keeps code 2 where the hybrid bench,
with slicer E evaluating, keeps 3; the logic's difference is within 2.6 mV of zero on both codes
(failures, block benches, entry 11). In both AC figures the near-1 state is the worse by 4 to
6 dB: above 700 MHz rep/pad droops more with the near end sending 1 (failures, transmit side,
entry 30). The node step of code 1 (Shape
trim) cost the AC figures at ss_hot: before it, hybrid_ac gave 33.5 dB and -33.0 dB there, and
-31.2 dB against E(f) at tt, while rep crossed 2.5 ps ahead of the pad at ss_hot. We think the
crossing and the echo residual weigh the large-signal edge, where the replica's junctions and
disabled legs sweep their whole voltage range, while the AC figures weigh the static states only.
The two disagree at ss_hot, and the crossing and echo rows were given the preference.

A replica run took 47, 63 and 75 CPU-s and a hybrid_ac run 54, 73 and 88 CPU-s (tt, ss_hot,
ff_cold) on this machine under a load average of 5 to 7; before this revision they took 257 and
127 CPU-s at tt in the same conditions (failures, block benches, entry 15).

The three benches find their operating points without gmin stepping, and an analysis that leaves no
data runs again with it, for runs by hand (signoff voids a run on any ngspice error). At ss and
-40 C, a crossing outside CI, source stepping finds no operating point of the replica bench's
circuit, so below 0 C at the low supply the hybrid and replica benches use gmin stepping from the
start (failures, transmit side, entry 33). The replica bench then measures at ss_cold: trim 8, shp
0, swing error 6.65 %, skew 19.87 ps. The hybrid bench there still stops on the near-0 point of its
first trim probe.

## The lane

The lane (kusk/lane.py) parks its far end as 50 ohm and 150 fF, without a driver's output
capacitance, and the model's block runs (model/decks/own.sp) use the same far end. With that far
end the bench's circuit reaches only about 24 dB at tt and its shape search ends on code 0 with
the logic's difference still at +24 mV (rep_trim.sp, development run, schematic). In the tt lane
run (`signoff sim CONFIG lane --corner tt`, schematic, 142 bits each way, no errors) the logic on
the model ended on shp 7 with echo_timeout at every phase, trim 18, and the lane's echo rejection
was 21.2 dB (77 mV pp against 884 mV pp); its eye height was 325 mV.
