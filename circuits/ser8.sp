* LEAF CELLS
.subckt ser8_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u      $ set per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u      $ P/N = 2 gives equal rise and fall in this kit
.ends

* tri-state inverter; the enable devices sit at the output so that the clock sets the edge and a
* closed gate leaves no inner node on its output
.subckt ser8_tinv a y en enb vdd vss wn=0.5u wp=1u
xn1 y en n1 vss sg13_lv_nmos w={wn} l=0.13u     $ set per instance
xn2 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u    $ as xn1
xp1 y enb p1 vdd sg13_lv_pmos w={wp} l=0.13u    $ set per instance
xp2 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ as xp1
.ends

* transmission gate, on while c = 1; it has no floating inner node to remember earlier data
.subckt ser8_tg a y c cb vdd vss wn=1u wp=2u
xn a c y vss sg13_lv_nmos w={wn} l=0.13u        $ set per instance
xp a cb y vdd sg13_lv_pmos w={wp} l=0.13u       $ twice the NMOS for a flat on-resistance
.ends

.subckt ser8_nor2 a b y vdd vss wn=0.4u wp=1.2u
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u     $ parallel pull-down
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u     $ as xn1
xp1 y a p1 vdd sg13_lv_pmos w={wp} l=0.13u      $ widened against the stack
xp2 p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ as xp1
.ends

* DIVIDER FLOP
* Rising-edge toggle flop, q = 0 while rst = 1. Its state must survive a stopped clock, because
* the /4 and /8 clocks stand still for as long as rst is held, so the slave is static. The master
* is a clocked NOR that reset pulls low whatever the clock does; every master is transparent at
* the level its clock stands at in reset, so the first toggle comes on the first rising edge
* after release. s scales the data path.
.subckt ser8_div q c cb rst vdd vss s=1
xmp1 p1 rst vdd vdd sg13_lv_pmos w={1u*s} l=0.13u       $ three in series: one width for all, m has half a period to settle
xmp2 p2 q p1 vdd sg13_lv_pmos w={1u*s} l=0.13u          $ as xmp1
xmp3 m c p2 vdd sg13_lv_pmos w={1u*s} l=0.13u           $ clock next to m, as xmp1
xmn1 m cb n1 vss sg13_lv_nmos w={0.5u*s} l=0.13u        $ clock next to m
xmn2 n1 q vss vss sg13_lv_nmos w={0.5u*s} l=0.13u       $ as xmn1
xmn3 m rst vss vss sg13_lv_nmos w=0.3u l=0.13u          $ reset only holds m low
xin m x c cb vdd vss ser8_tinv wn={0.5u*s} wp={1u*s}    $ slave input, 0.5u/1u per unit of s
xo x rst q vdd vss ser8_nor2 wn={0.5u*s} wp={1.5u*s}    $ forces q = 0 in reset; 1.5u series PMOS for a rise close to the fall
xfb q x cb c vdd vss ser8_tinv wn=0.3u wp=0.3u          $ keeper: holds x = 1 in reset and while closed
.ends

* DATA LATCHES
* The data latches are clocked inverters with no keeper: the held bit sits on the next gate for
* at most 2.5 ns, and the clocks run whenever the data matter. In reset the 200 and 400 MHz clocks
* stand still, so every node that a closed latch holds then has a minimum NMOS to vss on rst. It keeps
* the next gate off mid-supply for as long as reset lasts, and gives the node a level at the
* operating point. A node whose clock runs in reset gets the same device, which only loses to the
* latch while it is open.

* 8:4 stage on the 200 MHz clock: a and b sampled on c falling; yn = not a while c = 0 and
* not b while c = 1
.subckt ser8_st3 a b yn c cb rst vdd vss
xla a an c cb vdd vss ser8_tinv                 $ a: closes on c falling
xra an rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ reset of the held node: minimum; a longer one leaked more at 125 C
xai an ai vdd vss ser8_inv                      $ a's path gets b's count of inversions
xlb1 b bm c cb vdd vss ser8_tinv                $ b: falling-edge flop, master
xrb bm rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xra
xlb2 bm bs cb c vdd vss ser8_tinv               $ b: slave, holds while c = 1
xma ai yn cb c vdd vss ser8_tinv                $ mux input: one latch and a wire to drive
xmb bs yn c cb vdd vss ser8_tinv                $ as xma
cw yn vss 1f                                    $ wire load (estimate)
.ends

* 4:2 stage on the 400 MHz clock: y = a while c = 0, b while c = 1. a is sampled on c falling and
* b on the next rise; both inputs change some 200 ps after c rises, which is their hold time
* for b.
.subckt ser8_st2 a b y c cb rst vdd vss
xla a an c cb vdd vss ser8_tinv                 $ a: closes on c falling, held while selected
xra an rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ as in ser8_st3
xlb b bn cb c vdd vss ser8_tinv                 $ b: closes on c rising, held while selected
xma an y cb c vdd vss ser8_tinv                 $ mux input: one gate to drive
xmb bn y c cb vdd vss ser8_tinv                 $ as xma
cw y vss 1f                                     $ wire load (estimate)
.ends

* TOP
.subckt ser8 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx ser_en rst d_tx d_tx_b ck200_tx ckw vdd vss

* CK_TX PHASE SPLITTER
* k8 = ck_tx through two inverters, k8b through three; the cross-coupled pairs pull the two
* together so that both mux phases switch at one instant.
xt1 ck_tx t1 vdd vss ser8_inv wn=1u wp=2u       $ small load on the 100 ohm clock source
xt2 t1 k8 vdd vss ser8_inv wn=2u wp=4u          $ ~20 fF of mux, flop and divider clocks at ~20 ps edges
xc1 ck_tx c1 vdd vss ser8_inv wn=1u wp=2u       $ complement path, three faster small stages
xc2 c1 c2 vdd vss ser8_inv wn=1.3u wp=2.6u      $ sized so the three stages meet xt1-xt2's delay
xc3 c2 k8b vdd vss ser8_inv wn=2u wp=4u         $ as xt2
xx1 t1 c2 vdd vss ser8_inv wn=0.5u wp=1u        $ inner cross-coupled pair, a third of the path drive
xx2 c2 t1 vdd vss ser8_inv wn=0.5u wp=1u        $ as xx1
xx3 k8 k8b vdd vss ser8_inv wn=0.7u wp=1.4u     $ output cross-coupled pair, a third of xt2
xx4 k8b k8 vdd vss ser8_inv wn=0.7u wp=1.4u     $ as xx3
cwk8 k8 vss 5f                                  $ wire load (estimate)
cwk8b k8b vss 5f                                $ wire load (estimate)

* RESET AND ENABLE
xr1 rst rstb vdd vss ser8_inv wn=0.5u wp=1u     $ static control
xr2 rstb rsti vdd vss ser8_inv wn=1u wp=2u      $ drives three reset NORs, three masters and fifteen held nodes
xe1 ser_en enb vdd vss ser8_inv wn=0.5u wp=1u   $ static control, two NOR inputs

* DIVIDERS
* Toggle flops on rising edges, rippling: /2 on ck_tx, /4 on the buffered 400 MHz clock, /8 on
* the buffered 200 MHz clock.
xd4 k4 k8 k8b rsti vdd vss ser8_div s=2         $ /2, twice the width: it drives the 400 MHz buffer
xb4a k4 k4c vdd vss ser8_inv wn=1.5u wp=3u      $ 4:2 stage, /4 and xb4b (~15 fF)
xb4b k4c k4t vdd vss ser8_inv wn=1.5u wp=3u     $ true 400 MHz clock, ~12 fF
xd2 k2 k4t k4c rsti vdd vss ser8_div s=1.5      $ /4, 1.5 times the width for its clock buffer
xb2a k2 k2c vdd vss ser8_inv wn=1.5u wp=3u      $ 8:4 stage and the /8 (~20 fF)
xb2b k2c k2t vdd vss ser8_inv wn=1.5u wp=3u     $ true 200 MHz clock: 8:4 stage and ck200_tx buffer
xd1 k1 k2t k2c rsti vdd vss ser8_div            $ /8, the 100 MHz word clock
xo200a k2t o200 vdd vss ser8_inv wn=0.5u wp=1u  $ light load on k2t
xo200b o200 ck200_tx vdd vss ser8_inv wn=1.5u wp=3u   $ ~20 fF of logic clock and wire at ~40 ps edges
xowa k1 owa vdd vss ser8_inv wn=0.5u wp=1u      $ light load on k1
xowb owa ckw vdd vss ser8_inv wn=1.5u wp=3u     $ ~20 fF of logic clock and wire
cwk4 k4c vss 3f                                 $ wire load (estimate)
cwk4t k4t vss 3f                                $ wire load (estimate)
cwk2 k2c vss 5f                                 $ wire load (estimate)
cwk2t k2t vss 5f                                $ wire load (estimate)

* 8:4 ON THE 200 MHZ CLOCK, 4:2 ON THE 400 MHZ CLOCK
* txd is sampled on k2t falling. y2a carries bits 0, 2, 4, 6 and y2b bits 1, 3, 5, 7, inverted.
xs3a txd0 txd4 y30 k2t k2c rsti vdd vss ser8_st3
xs3b txd2 txd6 y32 k2t k2c rsti vdd vss ser8_st3
xs3c txd1 txd5 y31 k2t k2c rsti vdd vss ser8_st3
xs3d txd3 txd7 y33 k2t k2c rsti vdd vss ser8_st3
xs2a y30 y32 y2a k4t k4c rsti vdd vss ser8_st2
xs2b y31 y33 y2b k4t k4c rsti vdd vss ser8_st2

* ENABLE GATE
* It sits before the last stage's sampling, so it adds nothing to the output edges.
xga y2a enb ga vdd vss ser8_nor2                $ ga = bit while enabled, 0 otherwise
xgb y2b enb gb vdd vss ser8_nor2                $ as xga

* LAST 2:1 ON CK_TX
* ga and gb change ~0.4 ns after ck_tx rises, so both are sampled on the next rise of a copy of
* ck_tx delayed by ~200 ps (kd): no mux input may change while the mux switches, because an
* input that changes as its gate turns off couples into the mux node (~10 ps of data jitter).
* ga is sent while ck_tx is low, from a flop on kd rising. gb is sent while ck_tx is high, from the
* same flop followed by a latch open while kd is low.
xkd1 k8 kd1 vdd vss ser8_inv wn=0.5u wp=1u      $ delay chain, light load on k8
xkd4 kd1 kd vdd vss ser8_inv wn=1u wp=2u        $ kd: clock gates of five latches
xkd5 kd kdb vdd vss ser8_inv wn=1u wp=2u        $ kdb: the same five latches
xla1 ga am kdb kd vdd vss ser8_tinv             $ ga: rising-edge flop, master
xla2 am as kd kdb vdd vss ser8_tinv             $ ga: slave, ~300 ps after ck_tx rises (tt)
xra1 am rsti vss vss sg13_lv_nmos w=0.15u l=0.13u    $ reset of a held node, as in ser8_st3
xra2 as rsti vss vss sg13_lv_nmos w=0.15u l=0.13u    $ as xra1
xqa as qa vdd vss ser8_inv wn=1u wp=2u          $ static drive for xdta and xqai
xlb1 gb bm kdb kd vdd vss ser8_tinv             $ gb: rising-edge flop, master
xlb2 bm bf kd kdb vdd vss ser8_tinv             $ gb: slave
xlb3 bf bs kdb kd vdd vss ser8_tinv             $ gb: open while kd is low, changes ~300 ps after ck_tx falls (tt)
xrb1 bm rsti vss vss sg13_lv_nmos w=0.15u l=0.13u    $ as xra1
xrb2 bf rsti vss vss sg13_lv_nmos w=0.15u l=0.13u    $ as xra1
xrb3 bs rsti vss vss sg13_lv_nmos w=0.15u l=0.13u    $ as xra1
xqb bs qb vdd vss ser8_inv wn=1u wp=2u          $ static drive for xdcb and xqbi
xqai qa qan vdd vss ser8_inv wn=1u wp=2u        $ drives xdca, half its width
xqbi qb qbn vdd vss ser8_inv wn=1u wp=2u        $ drives xdtb, half its width

* OUTPUT MUXES
* Two equal muxes of static inverters into transmission gates, each followed by two inverters,
* so that d_tx and d_tx_b switch on the same ck_tx edge through equal paths. A clocked-inverter
* mux was tried first: the charge left on its stack by the bit before last moved the edges ~8 ps.
* The mux node's rising edge (a high passed by the gate) is the slow one, and how slow moves with
* the corner; a strong mux keeps that edge short, so d_tx's rise and fall stay within 4 ps of
* each other from ss at -40 C to ff at 1.14 V and 125 C.
xdta qa dta vdd vss ser8_inv wn=2u wp=4u        $ first bit: drives the mux gate, as wide as it
xdtb qbn dtb vdd vss ser8_inv wn=2u wp=4u       $ second bit: as xdta
xmta dta mtn k8b k8 vdd vss ser8_tg wn=2u wp=4u $ passes the first bit while ck_tx is low; twice xot1's input for a short mtn edge
xmtb dtb mtn k8 k8b vdd vss ser8_tg wn=2u wp=4u $ second bit while ck_tx is high
xot1 mtn mt vdd vss ser8_inv wn=1.1u wp=2u      $ fanout ~3; NMOS-heavy since its fall makes d_tx rise through a PMOS path
xot2 mt d_tx vdd vss ser8_inv wn=1.9u wp=4.3u   $ ~20 fF of driver gates and wire at ~20 ps edges; P/N 2.3 sets d_tx's rise against its fall mid-way between the corners
xdca qan dca vdd vss ser8_inv wn=2u wp=4u       $ as xdta
xdcb qb dcb vdd vss ser8_inv wn=2u wp=4u        $ as xdtb
xmca dca mcn k8b k8 vdd vss ser8_tg wn=2u wp=4u $ as xmta
xmcb dcb mcn k8 k8b vdd vss ser8_tg wn=2u wp=4u $ as xmtb
xoc1 mcn mc vdd vss ser8_inv wn=1.1u wp=2u      $ as xot1
xoc2 mc d_tx_b vdd vss ser8_inv wn=1.9u wp=4.3u $ as xot2: d_tx_b matches d_tx under the same load
cwmt mtn vss 1f                                 $ wire load (estimate)
cwmc mcn vss 1f                                 $ wire load (estimate)
.ends
