* LEAF CELLS
.subckt des28_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u      $ set per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u      $ P/N = 2 gives equal rise and fall in this kit
.ends

* tri-state inverter, enable devices at the output
.subckt des28_tinv a y en enb vdd vss wn=0.5u wp=1u
xn1 y en n1 vss sg13_lv_nmos w={wn} l=0.13u     $ set per instance
xn2 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u    $ as xn1
xp1 y enb p1 vdd sg13_lv_pmos w={wp} l=0.13u    $ set per instance
xp2 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ as xp1
.ends

.subckt des28_nor2 a b y vdd vss wn=0.5u wp=1.5u
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u     $ parallel pull-down
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u     $ as xn1
xp1 y a p1 vdd sg13_lv_pmos w={wp} l=0.13u      $ widened against the stack
xp2 p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ as xp1
.ends

* DIVIDER FLOP
* Rising-edge toggle flop, q = 0 while rst = 1, with a static slave and a clocked-NOR master
* that reset pulls low whatever the clock does, as in ser8.
.subckt des28_div q c cb rst vdd vss s=1
xmp1 p1 rst vdd vdd sg13_lv_pmos w={1u*s} l=0.13u       $ three in series: one width for all, m has half a period to settle
xmp2 p2 q p1 vdd sg13_lv_pmos w={1u*s} l=0.13u          $ as xmp1
xmp3 m c p2 vdd sg13_lv_pmos w={1u*s} l=0.13u           $ clock next to m, as xmp1
xmn1 m cb n1 vss sg13_lv_nmos w={0.5u*s} l=0.13u        $ clock next to m
xmn2 n1 q vss vss sg13_lv_nmos w={0.5u*s} l=0.13u       $ as xmn1
xmn3 m rst vss vss sg13_lv_nmos w=0.3u l=0.13u          $ reset only holds m low
xin m x c cb vdd vss des28_tinv wn={0.5u*s} wp={1u*s}   $ slave input, 0.5u/1u per unit of s
xo x rst q vdd vss des28_nor2 wn={0.5u*s} wp={1.5u*s}   $ forces q = 0 in reset; 1.5u series PMOS per unit of s
xfb q x cb c vdd vss des28_tinv wn=0.3u wp=0.3u         $ keeper: holds x = 1 in reset and while closed
.ends

* DATA LATCHES
* The data latches are clocked inverters with no keeper. A held bit sits on the next gate for at
* most 2.5 ns while ck_rx runs. ck_rx stands still only while the receiver is off, and the logic
* realigns the words on the marker after every wake, so no data bit has to outlive a stopped clock.
* In reset the 400 and 200 MHz clocks stand still, so every node that a closed latch then holds
* has a minimum NMOS to vss on rst, as in ser8; so have both of the retimer's nodes, whose clock runs.

* rising-edge flop, non-inverting; only the slave's node is held while c stands low
.subckt des28_ff d q c cb rst vdd vss
xm d qm cb c vdd vss des28_tinv                 $ master, open while c = 0
xs qm q c cb vdd vss des28_tinv                 $ slave, open while c = 1
xr q rst vss vss sg13_lv_nmos w=0.15u l=0.13u    $ reset of the held node: minimum; a longer one leaked more at 125 C
.ends

* 1:2 on both edges of c: on c rising, qa takes d sampled at this rise and qb not d sampled at
* the fall before
.subckt des28_dm d qa qb c cb rst vdd vss
xa d qa c cb rst vdd vss des28_ff               $ newer sample: rising-edge flop
xl d dl c cb vdd vss des28_tinv                 $ older sample: closes on c falling
xr dl rst vss vss sg13_lv_nmos w=0.15u l=0.13u   $ as in des28_ff
xb dl qb c cb rst vdd vss des28_ff              $ released with the newer one on c rising
.ends

* 2:4 on both edges of c: qo takes d sampled on c rising and holds it for a period, qn not d
* sampled on the fall after; both hold across the fall after that, where they are read
.subckt des28_dm2 d qo qn c cb rst vdd vss
xo d qo c cb rst vdd vss des28_ff               $ older sample: rising-edge flop
xn d qn c cb vdd vss des28_tinv                 $ newer sample: closes on c falling
xr qn rst vss vss sg13_lv_nmos w=0.15u l=0.13u   $ as in des28_ff
.ends

* TOP
.subckt des28 q_e q_o ck_rx rst rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck200_rx vdd vss

* CK_RX BUFFERS
xc1 ck_rx r8c vdd vss des28_inv wn=1u wp=2u     $ complement: /2 and xc2 (~8 fF)
xc2 r8c r8t vdd vss des28_inv wn=1u wp=2u       $ true 800 MHz clock, ~4 fF
cwr8c r8c vss 3f                                $ wire load (estimate)
cwr8t r8t vss 3f                                $ wire load (estimate)

* RESET
xr1 rst rstb vdd vss des28_inv wn=0.5u wp=1u    $ static control
xr2 rstb rsti vdd vss des28_inv wn=1u wp=2u     $ drives two reset NORs, two masters and sixteen held nodes

* Q_O RETIMER
* q_o is valid from ~150 ps to 1250 ps after the ck_rx fall that decided it. The retimer runs on
* ck_rx rising delayed by ~50 ps, so it samples ~700 ps after that fall, mid-window.
xdl1 r8t rd1 vdd vss des28_inv wn=0.3u wp=0.6u      $ delay stage, narrow: rdt keeps the delay the slicers' q timing was set against
xdl2 rd1 rdt vdd vss des28_inv wn=0.5u wp=1u    $ delayed true clock: one flop and xdl3
xdl3 rdt rdc vdd vss des28_inv wn=0.5u wp=1u    $ delayed complement: one flop
xrm q_o rqm rdc rdt vdd vss des28_tinv          $ retimer master, open while rdt is low
xrs rqm qo1 rdt rdc vdd vss des28_tinv          $ retimer slave
xrr1 rqm rsti vss vss sg13_lv_nmos w=0.15u l=0.13u   $ as in des28_ff; loses to its latch while that is open
xrr2 qo1 rsti vss vss sg13_lv_nmos w=0.15u l=0.13u   $ as xrr1

* DIVIDERS
xd4 k4 r8c r8t rsti vdd vss des28_div s=1.5     $ /2 on ck_rx falling; 1.5 times the width for its buffer
xb4a k4 k4c vdd vss des28_inv wn=0.7u wp=1.4u   $ 400 MHz complement: two 1:2 stages, the /4 and xb4b (~12 fF); narrow for k4t's delay, as xdl1
xb4b k4c k4t vdd vss des28_inv wn=1u wp=2u      $ 400 MHz true: two 1:2 stages and the /4 (~10 fF)
xd2 k2 k4c k4t rsti vdd vss des28_div           $ /4 on ck400 falling, mid-way between the 1:2 stages' changes
xb2a k2 k2c vdd vss des28_inv wn=1u wp=2u       $ 200 MHz complement: xb2b and the ck200_rx buffer
xb2b k2c k2t vdd vss des28_inv wn=1u wp=2u      $ 200 MHz true: four 2:4 stages (~12 fF)
xo2a k2c o2 vdd vss des28_inv wn=0.5u wp=1u     $ light load on k2c
xo2b o2 ck200_rx vdd vss des28_inv wn=1.5u wp=3u    $ ~20 fF of logic clock and wire at ~40 ps edges
cwk4c k4c vss 3f                                $ wire load (estimate)
cwk4t k4t vss 3f                                $ wire load (estimate)
cwk2c k2c vss 3f                                $ wire load (estimate)
cwk2t k2t vss 5f                                $ wire load (estimate)

* 1:2 ON CK400 RISING, 2:4 ON CK200
* q_e is sampled on ck_rx falling (the ck400 edges follow it), mid-way through its window. e_o
* and o_o carry their bits inverted.
xdme q_e e_n e_o k4t k4c rsti vdd vss des28_dm
xdmo qo1 o_n o_o k4t k4c rsti vdd vss des28_dm
xdmen e_n en0 en1 k2t k2c rsti vdd vss des28_dm2
xdmeo e_o eo0 eo1 k2t k2c rsti vdd vss des28_dm2
xdmon o_n on0 on1 k2t k2c rsti vdd vss des28_dm2
xdmoo o_o oo0 oo1 k2t k2c rsti vdd vss des28_dm2

* OUTPUTS
* rxd0 is the oldest decision. rxd is read on ck200_rx rising, just after k2t falls: the older
* half of the word changed on k2t's rise before and the newer half mid-way through its high.
* Lines that arrive inverted get one inverter, the others two.
xq0 oo0 rxd0 vdd vss des28_inv                  $ output buffers: ~50 ps edges into ~10 fF at 200 MHz
xq1 eo0 rxd1 vdd vss des28_inv                  $ as xq0
xq2a on0 q2 vdd vss des28_inv                   $ as xq0
xq2b q2 rxd2 vdd vss des28_inv                  $ as xq0
xq3a en0 q3 vdd vss des28_inv                   $ as xq0
xq3b q3 rxd3 vdd vss des28_inv                  $ as xq0
xq4a oo1 q4 vdd vss des28_inv                   $ as xq0
xq4b q4 rxd4 vdd vss des28_inv                  $ as xq0
xq5a eo1 q5 vdd vss des28_inv                   $ as xq0
xq5b q5 rxd5 vdd vss des28_inv                  $ as xq0
xq6 on1 rxd6 vdd vss des28_inv                  $ as xq0
xq7 en1 rxd7 vdd vss des28_inv                  $ as xq0
.ends
