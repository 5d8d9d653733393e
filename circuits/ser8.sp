* ser8: 8:1 CMOS serialiser tree (8:4 on ck200, 4:2 on ck400, 2:1 on both phases of ck_tx) with flop dividers
*
* Ports
*   txd0..txd7  byte to send, txd0 first; sampled on the FALLING edge of ck200_tx (change it on the rising edge)
*   ck_tx       800 MHz half-rate clock in (1.6 Gb/s out, UI 625 ps)
*   ser_en      1 = send; 0 = d_tx held low, d_tx_b high (gated before the last stage: takes
*               effect within ~3 UI; static control)
*   rst         active high, ASYNCHRONOUS: holds all three dividers at 0 (ck400, ck200_tx, ckw low).
*               Release it while ck_tx is low (e.g. at a ck_tx falling edge): the first ck_tx rising
*               edge after release (E1) raises ck400, ck200_tx and ckw together.
*   d_tx        serial data to the driver's pre-driver (~10 fF)
*   d_tx_b      complement of d_tx, to the front-end's dividers (~3.2 kOhm to ~0.75 V plus ~20 fF)
*   ck200_tx    200 MHz byte clock out (rises at E1, E5, E9, ...; falls at E3, E7, ...)
*   ckw         100 MHz word clock out (rises at E1, E9, ...)
*   vdd vss     supply
*
* Timing (counting ck_tx rising edges E1, E2, ... from the release of rst):
*   ck200_tx rises after E1, E5, E9, ... and falls after E3, E7, ... (ripple dividers: ~0.7 ns
*   after the ck_tx edge at tt); ckw rises after E1, E9, ...
*   txd is sampled inside on the 200 MHz clock's fall caused by E(4k+3), ~0.1 ns before ck200_tx
*   falls at the port: change txd just after ck200_tx rises (2.5 ns of setup and of hold).
*   That byte leaves as txd0, txd1, ..., txd7 in eight consecutive UIs, txd0 in the UI that starts
*   at the ck_tx falling edge after E(4k+5) = E(4k+3) + 3.125 ns (5 UI), plus the delay from a
*   ck_tx edge to d_tx (~0.23 ns at tt). Even bits (txd0, 2, 4, 6) go out while ck_tx is low,
*   odd bits while it is high.
*
* Structure: the 8:4 and 4:2 stages sample both inputs on the falling edge of their own clock
* (input A in a latch transparent while the clock is high, input B in a falling-edge flop) and
* select A while the clock is low and B while it is high; their inputs change just after that
* clock's rising edge (the dividers toggle on rising edges), so they sample half a period later.
* The last stage samples both inputs on a delayed copy of ck_tx rising (its inputs arrive
* ~0.4 ns after ck_tx rises, through the /2 and the 4:2 mux), and holds the second bit in a latch
* open while ck_tx is low; two identical transmission-gate muxes (true and complement data)
* switch on both ck_tx edges, so d_tx and d_tx_b change on the same edge.
* All MOS at L = 0.13 um (minimum; speed) unless noted.

* ---------------------------------------------------------------- leaf cells
.subckt ser8_inv a y vdd vss wn=0.5u wp=1u
* sizes set per instance; P/N = 2 equalises rise and fall delay in this process
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt ser8_tinv a y en enb vdd vss wn=0.5u wp=1u
* tri-state inverter; the enable devices sit next to the output so the clock sets the edge
xn1 y en n1 vss sg13_lv_nmos w={wn} l=0.13u
xn2 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y enb p1 vdd sg13_lv_pmos w={wp} l=0.13u
xp2 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt ser8_tg a y c cb vdd vss wn=1u wp=2u
* transmission gate, on while c = 1; no floating internal node, so its switching does not depend
* on what passed through it before
xn a c y vss sg13_lv_nmos w={wn} l=0.13u
xp a cb y vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt ser8_nand2 a b y vdd vss wn=0.6u wp=0.8u
* series NMOS doubled-ish against the stack; parallel PMOS
xn1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xn2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt ser8_nor2 a b y vdd vss wn=0.4u wp=1.2u
* series PMOS widened against the stack
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y a p1 vdd sg13_lv_pmos w={wp} l=0.13u
xp2 p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* static latch, transparent while c = 1 (cb its complement)
.subckt ser8_lat d q c cb vdd vss
xin d x c cb vdd vss ser8_tinv wn=0.5u wp=1u
* input stage: small, one latch load at these rates
xo x q vdd vss ser8_inv wn=0.5u wp=1u
* output inverter: drives one or two gates
xfb q x cb c vdd vss ser8_tinv wn=0.3u wp=0.3u
* feedback keeper: minimum-ish, only holds the node while c = 0
.ends

* static latch with asynchronous reset (q = 0 while rst = 1), transparent while c = 1;
* s scales every width (divider flops drive clock buffers)
.subckt ser8_latr d q c cb rst vdd vss s=1
xin d x c cb vdd vss ser8_tinv wn={0.5u*s} wp={1u*s}
* input stage: 0.5u/1u per unit of s
xo x rst q vdd vss ser8_nor2 wn={0.5u*s} wp={1.5u*s}
* NOR forces q = 0 in reset; series PMOS 1.5u per unit of s for a rise close to the fall
xfb q x cb c vdd vss ser8_tinv wn=0.3u wp=0.3u
* feedback keeper (holds x = 1 while reset and closed): small, only holds the node
.ends

* rising-edge D flop with asynchronous reset (master transparent while c = 0)
.subckt ser8_dffr d q c cb rst vdd vss s=1
xm d qm cb c rst vdd vss ser8_latr s={s}
xs qm q c cb rst vdd vss ser8_latr s={s}
.ends

* one 2:1 stage: samples a and b on the falling edge of c; y = a while c = 0, y = b while c = 1
.subckt ser8_st a b y c cb vdd vss
xla a qa c cb vdd vss ser8_lat
* a: latch closes on c falling, holds while c = 0 (when it is selected)
xlb1 b bm c cb vdd vss ser8_lat
xlb2 bm qb cb c vdd vss ser8_lat
* b: falling-edge flop, holds from c falling to the next c falling (selected while c = 1)
xma qa yn cb c vdd vss ser8_tinv wn=0.5u wp=1u
xmb qb yn c cb vdd vss ser8_tinv wn=0.5u wp=1u
* mux: clocked inverters into one node, exactly one enabled
xo yn y vdd vss ser8_inv wn=0.5u wp=1u
* output: drives the next stage's latch input and a gate
cw yn vss 1f
* wire load (estimate)
.ends

* ---------------------------------------------------------------- top
.subckt ser8 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx ser_en rst d_tx d_tx_b ck200_tx ckw vdd vss

* --- ck_tx phase splitter: k8 = ck_tx (2 inversions), k8b = not ck_tx (3 inversions),
*     cross-coupled pairs pull the two together so both mux phases switch at the same instant
xt1 ck_tx t1 vdd vss ser8_inv wn=1u wp=2u
* first inverter of the true path: small input load on the 100 ohm clock source
xt2 t1 k8 vdd vss ser8_inv wn=2u wp=4u
* drives ~20 fF of mux, flop and divider clock gates at ~20 ps edges
xc1 ck_tx c1 vdd vss ser8_inv wn=1u wp=2u
* complement path made of three faster small stages so its delay meets the two-stage path
xc2 c1 c2 vdd vss ser8_inv wn=1.3u wp=2.6u
* second stage of the complement path
xc3 c2 k8b vdd vss ser8_inv wn=2u wp=4u
* same drive as xt2
xx1 t1 c2 vdd vss ser8_inv wn=0.5u wp=1u
xx2 c2 t1 vdd vss ser8_inv wn=0.5u wp=1u
* cross-coupled pair on the intermediate nodes: about a third of the path drive
xx3 k8 k8b vdd vss ser8_inv wn=0.7u wp=1.4u
xx4 k8b k8 vdd vss ser8_inv wn=0.7u wp=1.4u
* cross-coupled pair on the outputs: a third of the output drive, aligns k8 with k8b
cwk8 k8 vss 5f
* wire load (estimate)
cwk8b k8b vss 5f
* wire load (estimate)

* --- reset and enable buffers
xr1 rst rstb vdd vss ser8_inv wn=0.5u wp=1u
* static control, minimum-ish
xr2 rstb rsti vdd vss ser8_inv wn=1u wp=2u
* drives six reset NOR inputs
xe1 ser_en enb vdd vss ser8_inv wn=0.5u wp=1u
* static control
xe2 enb eni vdd vss ser8_inv wn=0.5u wp=1u
* drives two NAND inputs

* --- dividers (rising-edge toggle flops with asynchronous reset, ripple)
xd4 k4n k4 k8 k8b rsti vdd vss ser8_dffr s=2
* /2: 400 MHz, toggles on ck_tx rising; double width: it drives the 400 MHz clock buffer
xd4i k4 k4n vdd vss ser8_inv wn=0.5u wp=1u
* feedback inverter of the /2
xb4a k4 k4c vdd vss ser8_inv wn=1.5u wp=3u
* clock buffer: k4c drives the 4:2 stage, the /4 and xb4b (about 20 fF)
xb4b k4c k4t vdd vss ser8_inv wn=1.5u wp=3u
* buffered true 400 MHz clock, about 15 fF
xd2 k2n k2 k4t k4c rsti vdd vss ser8_dffr s=1.5
* /4: 200 MHz, toggles on the buffered 400 MHz rising edge; 1.5x width for its clock buffer
xd2i k2 k2n vdd vss ser8_inv wn=0.5u wp=1u
* feedback inverter of the /4
xb2a k2 k2c vdd vss ser8_inv wn=1.5u wp=3u
* clock buffer: 8:4 stage and the /8 (about 25 fF)
xb2b k2c k2t vdd vss ser8_inv wn=1.5u wp=3u
* buffered true 200 MHz clock, 8:4 stage and ck200_tx buffer
xd1 k1n k1 k2t k2c rsti vdd vss ser8_dffr
* /8: 100 MHz word clock
xd1i k1 k1n vdd vss ser8_inv wn=0.5u wp=1u
* feedback inverter of the /8
xo200a k2t o200 vdd vss ser8_inv wn=0.5u wp=1u
xo200b o200 ck200_tx vdd vss ser8_inv wn=1.5u wp=3u
* ck200_tx output buffer: ~20 fF of logic input and wire, ~40 ps edges
xowa k1 owa vdd vss ser8_inv wn=0.5u wp=1u
xowb owa ckw vdd vss ser8_inv wn=1.5u wp=3u
* ckw output buffer: ~20 fF of logic input and wire
cwk4 k4c vss 3f
* wire load (estimate)
cwk4t k4t vss 3f
* wire load (estimate)
cwk2 k2c vss 5f
* wire load (estimate)
cwk2t k2t vss 5f
* wire load (estimate)

* --- 8:4 on the 200 MHz clock: txd sampled on its falling edge
xs3a txd0 txd4 y30 k2t k2c vdd vss ser8_st
xs3b txd2 txd6 y32 k2t k2c vdd vss ser8_st
xs3c txd1 txd5 y31 k2t k2c vdd vss ser8_st
xs3d txd3 txd7 y33 k2t k2c vdd vss ser8_st
* --- 4:2 on the 400 MHz clock: y2a = bits 0,2,4,6, y2b = bits 1,3,5,7
xs2a y30 y32 y2a k4t k4c vdd vss ser8_st
xs2b y31 y33 y2b k4t k4c vdd vss ser8_st

* --- enable gate (before the last stage's sampling, so it adds nothing to the output edges)
xga y2a eni gan vdd vss ser8_nand2
xgai gan ga vdd vss ser8_inv wn=0.5u wp=1u
xgb y2b eni gbn vdd vss ser8_nand2
xgbi gbn gb vdd vss ser8_inv wn=0.5u wp=1u

* --- last 2:1 on ck_tx: ga and gb both sampled on a copy of ck_tx rising delayed by ~100 ps
*     (kd), so that no mux input changes while the mux is switching (an input that changes
*     just as its clocked inverter turns off couples into the mux node: ~10 ps of data jitter).
*     Their inputs change ~0.4 ns after ck_tx rises, so the next rising edge is the centred one.
*     ga is sent while ck_tx is low, gb while it is high.
xkd1 k8 kd1 vdd vss ser8_inv wn=0.5u wp=1u
xkd2 kd1 kd2 vdd vss ser8_inv wn=0.5u wp=1u
xkd3 kd2 kd3 vdd vss ser8_inv wn=0.5u wp=1u
* delay chain, ~25 ps a stage: small devices, light loads
xkd4 kd3 kd vdd vss ser8_inv wn=1u wp=2u
* kd (= ck_tx, delayed): five latches of clock gates (~6 fF)
xkd5 kd kdb vdd vss ser8_inv wn=1u wp=2u
* kdb: the same five latches
xla1 ga am kdb kd vdd vss ser8_lat
xla2 am qa kd kdb vdd vss ser8_lat
* ga: rising-edge flop, changes ~170 ps after ck_tx rises (after the mux has switched),
* selected from the fall
xlb1 gb bm kdb kd vdd vss ser8_lat
xlb2 bm bs kd kdb vdd vss ser8_lat
xlb3 bs qb kdb kd vdd vss ser8_lat
* gb: rising-edge flop then a latch open while ck_tx is low: changes ~170 ps after the fall,
* selected from the next rise
xqai qa qan vdd vss ser8_inv wn=0.5u wp=1u
xqbi qb qbn vdd vss ser8_inv wn=0.5u wp=1u
* complements (settle ~0.5 ns before the clock edge that selects them)
* Two identical muxes (static inverters driving transmission gates), each followed by two
* inverters (only the last one differs, scaled to its load), so d_tx and d_tx_b switch on the
* same ck_tx edge through like paths. A clocked-inverter mux was tried first: the charge left on
* its stack nodes by the bit before last moved the edges by ~8 ps.
xdta qan dta vdd vss ser8_inv wn=1u wp=2u
xdtb qbn dtb vdd vss ser8_inv wn=1u wp=2u
* true-mux drivers (dta = first bit, dtb = second): switch ~0.4 ns before they are selected
xmta dta mtn k8b k8 vdd vss ser8_tg wn=1u wp=2u
xmtb dtb mtn k8 k8b vdd vss ser8_tg wn=1u wp=2u
* true mux (mtn = data): first bit passed while ck_tx is low, second while high; as wide as the
* driver so the gate adds about one driver resistance
xot1 mtn mt vdd vss ser8_inv wn=1.1u wp=2u
* fanout ~3 to the output stage; NMOS-heavy (its fall makes the d_tx rise, through a PMOS mux path)
xot2 mt d_tx vdd vss ser8_inv wn=1.9u wp=4.6u
* d_tx: ~10 fF pre-driver input, ~20 ps edges; P/N 2.4 sets the d_tx rise delay = fall delay (tuned at tt and ss_hot)
xdca qa dca vdd vss ser8_inv wn=1.5u wp=3u
xdcb qb dcb vdd vss ser8_inv wn=1.5u wp=3u
* complement-mux drivers: 1.5x the true ones, as the complement path's load is 1.5x
xmca dca mcn k8b k8 vdd vss ser8_tg wn=1.5u wp=3u
xmcb dcb mcn k8 k8b vdd vss ser8_tg wn=1.5u wp=3u
* complement mux (mcn = not data), 1.5x the true one
xoc1 mcn mc vdd vss ser8_inv wn=1.4u wp=2.6u
* ~1.3x the true path's: sets the d_tx_b delay equal to d_tx's (its resistive load speeds it up)
xoc2 mc d_tx_b vdd vss ser8_inv wn=3.3u wp=7.2u
* d_tx_b: ~20 fF plus the 3.2 kOhm dividers (DC ~0.2 mA): ~1.75x d_tx's stage for ~2x its load,
* levels within ~55 mV of the rails (a smaller PMOS unloads mc and makes d_tx_b earlier, not later)
cwmt mtn vss 1f
* wire load (estimate)
cwmc mcn vss 1f
* wire load (estimate)
.ends
