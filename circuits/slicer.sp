* slicer: StrongARM latch with NAND SR latch and a 5-bit offset trim (current DAC into kit resistors)
*
* Ports
*   vsp vsn   differential input from fe (CM about vdd - 0.4 V)
*   ck        sampling clock: resets while low, decides on the rising edge
*   os4..os0  offset trim code, offset binary: code 16 = no trim; each code step moves the
*             threshold (the vsp - vsn at which q flips) by about +3.3 mV
*   ibias     gate net of fe's bias diode (32 unit fingers w=1u l=2u take 50 uA)
*   q qb      decision, held for the whole clock period: q = 1 when vsp > vsn + threshold
*   vdd vss   supplies
*
* Offset trim. An auxiliary input pair (half the width of the main pair, same L, same source
* node) sits beside the main pair; its gates tp and tn carry a static trim voltage. The DAC is
* 31 unit sinks (1,2,4,8,16 fingers of fe's bias unit, 1.5625 uA each), each steered to tp or tn
* by its bit, plus one fixed unit on tn, so 32 units always flow and the trim nodes' common mode
* stays put. tp and tn hang from vdd by RB (8 series copies of fe's load resistor unit), and RD
* (copies of the same unit) bridges them. The unit current is fe's tail current / 256 and RB is
* 8 fe loads, so the trim nodes sit at the FE output's common mode (same I x R drop) and the
* aux pair works at the main pair's bias; the step, 2 Iu (RB || RD/2) x gm_aux/gm_main, is a fixed
* fraction of fe's own load drop times a width ratio: a ratio of like quantities, not a current
* into an integrating node. Code up (more units on tp) lowers tp, so the aux pair favours the
* vsn side and the threshold rises.
.subckt slicer vsp vsn ck os4 os3 os2 os1 os0 ibias q qb vdd vss
* ---- StrongARM ----
xmck tl ck vss vss sg13_lv_nmos w=6e-6 l=0.13e-6      $ clocked tail: sized for a fast integration at ss_hot
xm1 dp vsp tl vss sg13_lv_nmos w=4e-6 l=0.2e-6          $ main input device: area set by the offset budget, width by kickback and FE load
xm2 dn vsn tl vss sg13_lv_nmos w=4e-6 l=0.2e-6          $ main input device, identical
xm1a dp tp tl vss sg13_lv_nmos w=3e-6 l=0.2e-6          $ aux trim device on the vsp side: 3/4 of the main width, same L (gm ratio about 0.55 once its gates take the CM kick)
xm2a dn tn tl vss sg13_lv_nmos w=3e-6 l=0.2e-6          $ aux trim device on the vsn side, identical
xm3 xp xn dp vss sg13_lv_nmos w=2e-6 l=0.13e-6        $ NMOS latch half: fast regeneration
xm4 xn xp dn vss sg13_lv_nmos w=2e-6 l=0.13e-6        $ NMOS latch half
xm5 xp xn vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6       $ PMOS latch half: restores the winning side to vdd
xm6 xn xp vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6       $ PMOS latch half
xmr1 xp ck vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6      $ reset of xp while ck is low
xmr2 xn ck vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6      $ reset of xn
xmr3 dp ck vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6      $ reset of the integrating node dp (no memory between decisions)
xmr4 dn ck vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6      $ reset of dn
* ---- buffers: xp and xn each see one inverter whose state is the same at every decision start
*      (both high in reset), so the SR latch's state does not load them unequally (no memory) ----
xbp1n xpi xp vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6  $ first buffer inverter on xp: small, light load on the latch
xbp1p xpi xp vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xbp2n xpd xpi vss vss sg13_lv_nmos w=1e-6 l=0.13e-6   $ second inverter: drives the SR latch
xbp2p xpd xpi vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6
xbn1n xni xn vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6  $ the same on xn
xbn1p xni xn vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xbn2n xnd xni vss vss sg13_lv_nmos w=1e-6 l=0.13e-6
xbn2p xnd xni vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6
* ---- NAND SR latch: xpd falls when vsp wins -> q = 1; both high in reset -> hold ----
xna1 q xpd vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6      $ NAND(xpd, qb) pull-up, drives the deserialiser flop and wire
xna2 q qb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6       $ pull-up
xna3 q xpd na vss sg13_lv_nmos w=1e-6 l=0.13e-6       $ series pull-down (2 in series, 1u each)
xna4 na qb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6      $ series pull-down
xnb1 qb xnd vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6     $ NAND(xnd, q), mirror of the above
xnb2 qb q vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6       $ pull-up
xnb3 qb xnd nb vss sg13_lv_nmos w=1e-6 l=0.13e-6      $ series pull-down
xnb4 nb q vss vss sg13_lv_nmos w=1e-6 l=0.13e-6       $ series pull-down
* ---- trim code inverters (minimum logic) ----
xi0n os0b os0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 $ inverter for bit 0
xi0p os0b os0 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xi1n os1b os1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 $ inverter for bit 1
xi1p os1b os1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xi2n os2b os2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 $ inverter for bit 2
xi2p os2b os2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xi3n os3b os3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 $ inverter for bit 3
xi3p os3b os3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xi4n os4b os4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 $ inverter for bit 4
xi4p os4b os4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
* ---- DAC: unit sinks mirrored from ibias (fe's unit finger w=1u l=2u) ----
xu0 s0 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=1   $ bit 0: 1 unit finger
xu1 s1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=2   $ bit 1: 2 unit fingers
xu2 s2 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=4   $ bit 2: 4 unit fingers
xu3 s3 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=8   $ bit 3: 8 unit fingers
xu4 s4 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=16  $ bit 4: 16 unit fingers
xuh tn ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=1   $ fixed unit on tn: puts the zero at code 16 and keeps 32 units flowing
xs0p tp os0 s0 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6    $ steering switch, bit 0 to tp (few uA: minimum)
xs0n tn os0b s0 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6   $ steering switch, bit 0 to tn
xs1p tp os1 s1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6    $ bit 1
xs1n tn os1b s1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xs2p tp os2 s2 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6    $ bit 2
xs2n tn os2b s2 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xs3p tp os3 s3 vss sg13_lv_nmos w=1e-6 l=0.13e-6      $ bit 3: wider so its drop stays small at 12.5 uA
xs3n tn os3b s3 vss sg13_lv_nmos w=1e-6 l=0.13e-6
xs4p tp os4 s4 vss sg13_lv_nmos w=2e-6 l=0.13e-6      $ bit 4: 25 uA
xs4n tn os4b s4 vss sg13_lv_nmos w=2e-6 l=0.13e-6
* ---- trim resistors: every one is fe's load unit (rppd w=1u l=7.5u, about 1.95 kohm) ----
xrbp1 vdd tp1 vss rppd w=1e-6 l=7.5e-6   $ RB = 7 fe load units from vdd: with 16 units of current it sits near the FE output CM
xrbp2 tp1 tp2 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbp3 tp2 tp3 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbp4 tp3 tp4 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbp5 tp4 tp5 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbp6 tp5 tp6 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbp7 tp6 tp vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbn1 vdd tn1 vss rppd w=1e-6 l=7.5e-6   $ RB = 7 fe load units from vdd: with 16 units of current it sits near the FE output CM
xrbn2 tn1 tn2 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbn3 tn2 tn3 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbn4 tn3 tn4 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbn5 tn4 tn5 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbn6 tn5 tn6 vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrbn7 tn6 tn vss rppd w=1e-6 l=7.5e-6   $ RB unit
xrd1 tp td vss rppd w=1e-6 l=7.5e-6     $ RD = 2 fe load units bridging tp and tn: sets the step (RB || RD/2)
xrd2 td tn vss rppd w=1e-6 l=7.5e-6     $ RD unit
xct tp tn cap_cmim w=5e-6 l=5e-6         $ 37 fF across tp-tn: holds the trim difference against the aux pair's kickback; no cap to vss,
*                                          so the common-mode kick recovers within a cycle (RB x parasitics) and every decision sees the same trim
.ends slicer
