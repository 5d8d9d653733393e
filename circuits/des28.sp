* des28: 2:8 CMOS deserialiser, two 1:4 chains (q_e, q_o) on ck_rx dividers (/2, /4 -> ck200_rx)
*
* Ports
*   q_e       decision of the slicer clocked on ck_rx rising (valid ~150 ps after that edge
*             until the next rising edge)
*   q_o       decision of the slicer clocked on ck_rx falling (valid ~150 ps after that edge
*             until the next falling edge)
*   ck_rx     800 MHz receive clock
*   rst       active high, ASYNCHRONOUS: holds both dividers at 0 (ck200_rx low). Release it while
*             ck_rx is high (e.g. at a ck_rx rising edge).
*   rxd0..7   received byte, rxd0 first in time; changes just after each ck200_rx FALLING edge,
*             so it is stable around (sample it at) the ck200_rx RISING edge
*   ck200_rx  200 MHz byte clock out
*   vdd vss   supply
*
* Timing (counting ck_rx falling edges F1, F2, ... from the release of rst, and calling R(n) the
* ck_rx rising edge 625 ps before F(n)):
*   the /2 (ck400) rises at F1; ck200_rx rises after F2, F6, F10, ... and falls after F4, F8, ...
*   rxd changes just after the ck200_rx fall at F(4k+4) and holds until the one at F(4k+8); it is
*   read at the ck200_rx rise after F(4k+6). Its bits, in time order:
*     rxd0 = q_o decided at F(4k-1)   rxd1 = q_e decided at R(4k)
*     rxd2 = q_o decided at F(4k)     rxd3 = q_e decided at R(4k+1)
*     rxd4 = q_o decided at F(4k+1)   rxd5 = q_e decided at R(4k+2)
*     rxd6 = q_o decided at F(4k+2)   rxd7 = q_e decided at R(4k+3)
*   (the first word with every bit valid is the one after F8).
*
* Structure: q_e is sampled on ck_rx falling (by the ck400 edges, which follow ck_rx falling),
* mid-way through its valid window; q_o is first retimed by a flop on ck_rx rising (delayed
* ~50 ps, again mid-way through its window), then sampled
* on the same ck400 edges. Each 1:2 stage keeps the sample taken on its clock's rising edge and
* the one taken on the falling edge before it, both released on the rising edge. The 2:4 stages
* do the same on ck200 falling, half a ck400 period after their inputs change.
* All MOS at L = 0.13 um (minimum; speed) unless noted.

* ---------------------------------------------------------------- leaf cells
.subckt des28_inv a y vdd vss wn=0.5u wp=1u
* sizes set per instance; P/N = 2 equalises rise and fall delay in this process
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt des28_tinv a y en enb vdd vss wn=0.5u wp=1u
* tri-state inverter, enable devices next to the output
xn1 y en n1 vss sg13_lv_nmos w={wn} l=0.13u
xn2 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y enb p1 vdd sg13_lv_pmos w={wp} l=0.13u
xp2 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt des28_nor2 a b y vdd vss wn=0.5u wp=1.5u
* series PMOS widened against the stack
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y a p1 vdd sg13_lv_pmos w={wp} l=0.13u
xp2 p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* static latch, transparent while c = 1
.subckt des28_lat d q c cb vdd vss
xin d x c cb vdd vss des28_tinv wn=0.5u wp=1u
* input stage: small, drives one inverter and the keeper
xo x q vdd vss des28_inv wn=0.5u wp=1u
* output inverter: one or two gate loads
xfb q x cb c vdd vss des28_tinv wn=0.3u wp=0.3u
* feedback keeper, only holds the node while c = 0
.ends

* static latch with asynchronous reset (q = 0 while rst = 1), transparent while c = 1
.subckt des28_latr d q c cb rst vdd vss s=1
xin d x c cb vdd vss des28_tinv wn={0.5u*s} wp={1u*s}
* input stage: 0.5u/1u per unit of s
xo x rst q vdd vss des28_nor2 wn={0.5u*s} wp={1.5u*s}
* NOR forces q = 0 in reset; series PMOS 1.5u per unit of s
xfb q x cb c vdd vss des28_tinv wn=0.3u wp=0.3u
* feedback keeper
.ends

* rising-edge flop (master transparent while c = 0)
.subckt des28_dff d q c cb vdd vss
xm d qm cb c vdd vss des28_lat
xs qm q c cb vdd vss des28_lat
.ends

* rising-edge flop with asynchronous reset
.subckt des28_dffr d q c cb rst vdd vss s=1
xm d qm cb c rst vdd vss des28_latr s={s}
xs qm q c cb rst vdd vss des28_latr s={s}
.ends

* 1:2 demux: on c rising, qa <= d sampled at this c rising, qb <= d sampled at the c falling before
.subckt des28_dm d qa qb c cb vdd vss
xa d qa c cb vdd vss des28_dff
* newer sample: rising-edge flop
xl d dl c cb vdd vss des28_lat
* older sample: latch transparent while c = 1, closes on c falling
xb dl qb c cb vdd vss des28_dff
* and released with the newer one on c rising
.ends

* ---------------------------------------------------------------- top
.subckt des28 q_e q_o ck_rx rst rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck200_rx vdd vss

* --- ck_rx buffers
xc1 ck_rx r8c vdd vss des28_inv wn=1u wp=2u
* complement 800 MHz clock: retimer and /2 clock gates plus xc2 (about 10 fF)
xc2 r8c r8t vdd vss des28_inv wn=1u wp=2u
* true 800 MHz clock, about 6 fF
cwr8c r8c vss 3f
* wire load (estimate)
cwr8t r8t vss 3f
* wire load (estimate)

* --- reset buffer
xr1 rst rstb vdd vss des28_inv wn=0.5u wp=1u
* static control
xr2 rstb rsti vdd vss des28_inv wn=1u wp=2u
* drives four reset NOR inputs

* --- q_o retimer on ck_rx rising, delayed by two small inverters (~50 ps) so that it samples q_o
*     ~700 ps after the falling edge that decided it (q_o valid from ~150 ps to 1250 ps after it)
xdl1 r8t rd1 vdd vss des28_inv wn=0.5u wp=1u
* delay stage: small, one inverter load
xdl2 rd1 rdt vdd vss des28_inv wn=0.5u wp=1u
* delayed true clock: one flop's clock gates and xdl3
xdl3 rdt rdc vdd vss des28_inv wn=0.5u wp=1u
* delayed complement: one flop's clock gates
xro q_o qo1 rdt rdc vdd vss des28_dff

* --- dividers
xd4 k4n k4 r8c r8t rsti vdd vss des28_dffr s=1.5
* /2: 400 MHz toggling on ck_rx falling; 1.5x width for its clock buffer
xd4i k4 k4n vdd vss des28_inv wn=0.5u wp=1u
* feedback inverter of the /2
xb4a k4 k4c vdd vss des28_inv wn=1u wp=2u
* 400 MHz complement: two 1:2 stages, the /4, xb4b (about 15 fF)
xb4b k4c k4t vdd vss des28_inv wn=1u wp=2u
* 400 MHz true: two 1:2 stages, the /4 (about 12 fF)
xd2 k2n k2 k4c k4t rsti vdd vss des28_dffr
* /4: 200 MHz toggling on ck400 falling (mid-way between the 1:2 stages' output changes)
xd2i k2 k2n vdd vss des28_inv wn=0.5u wp=1u
* feedback inverter of the /4
xb2a k2 k2c vdd vss des28_inv wn=1u wp=2u
* 200 MHz complement: four 2:4 stages (about 20 fF)
xb2b k2c k2t vdd vss des28_inv wn=1u wp=2u
* 200 MHz true: four 2:4 stages and the ck200_rx buffer
xo2a k2t o2 vdd vss des28_inv wn=0.5u wp=1u
xo2b o2 ck200_rx vdd vss des28_inv wn=1.5u wp=3u
* ck200_rx output buffer: ~20 fF of logic input and wire, ~40 ps edges
cwk4c k4c vss 3f
* wire load (estimate)
cwk4t k4t vss 3f
* wire load (estimate)
cwk2c k2c vss 5f
* wire load (estimate)
cwk2t k2t vss 5f
* wire load (estimate)

* --- 1:2 on ck400 rising: new = sample at ck400 rising, old = sample at the ck400 fall before
xdme q_e e_n e_o k4t k4c vdd vss des28_dm
xdmo qo1 o_n o_o k4t k4c vdd vss des28_dm

* --- 2:4 on ck200 falling (c = k2c)
xdmen e_n ena enb k2c k2t vdd vss des28_dm
xdmeo e_o eoa eob k2c k2t vdd vss des28_dm
xdmon o_n ona onb k2c k2t vdd vss des28_dm
xdmoo o_o ooa oob k2c k2t vdd vss des28_dm

* --- outputs in time order (see header): each through a small buffer for ~10 fF of logic load
xq0a oob q0 vdd vss des28_inv wn=0.5u wp=1u
xq0b q0 rxd0 vdd vss des28_inv wn=0.5u wp=1u
xq1a eob q1 vdd vss des28_inv wn=0.5u wp=1u
xq1b q1 rxd1 vdd vss des28_inv wn=0.5u wp=1u
xq2a onb q2 vdd vss des28_inv wn=0.5u wp=1u
xq2b q2 rxd2 vdd vss des28_inv wn=0.5u wp=1u
xq3a enb q3 vdd vss des28_inv wn=0.5u wp=1u
xq3b q3 rxd3 vdd vss des28_inv wn=0.5u wp=1u
xq4a ooa q4 vdd vss des28_inv wn=0.5u wp=1u
xq4b q4 rxd4 vdd vss des28_inv wn=0.5u wp=1u
xq5a eoa q5 vdd vss des28_inv wn=0.5u wp=1u
xq5b q5 rxd5 vdd vss des28_inv wn=0.5u wp=1u
xq6a ona q6 vdd vss des28_inv wn=0.5u wp=1u
xq6b q6 rxd6 vdd vss des28_inv wn=0.5u wp=1u
xq7a ena q7 vdd vss des28_inv wn=0.5u wp=1u
xq7b q7 rxd7 vdd vss des28_inv wn=0.5u wp=1u
* output buffers: 0.5u/1u edges of ~50 ps into 10 fF at 200 MHz are ample
.ends
