.subckt slicer vsp vsn ck os4 os3 os2 os1 os0 ibias q qb vdd vss
* LOCAL CLOCK
xcd1n ckb ck vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6   $ light load on ck
xcd1p ckb ck vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xcd2n ckd ckb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6  $ ckd: about 65 ps behind ck at tt into the four reset gates
xcd2p ckd ckb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
cw_ckd ckd vss 2f                                      $ wire load (estimate)

* STRONGARM
* The reset of every node is two PMOS in series, ck at vdd and ckd at the node. It starts only
* when ckd falls, after the partner has sampled, and it ends the moment ck rises.
xmt tl ck vss vss sg13_lv_nmos w=4e-6 l=0.13e-6        $ tail switch: sets the integration speed
xm1 dp vsp tl vss sg13_lv_nmos w=6e-6 l=0.2e-6         $ input: 1.2 um2 for the offset budget, 6 um for gm over the latch's offset
xm2 dn vsn tl vss sg13_lv_nmos w=6e-6 l=0.2e-6         $ input, identical
xm1a dp tp tl vss sg13_lv_nmos w=3.2e-6 l=0.3e-6       $ trim on the vsp side: gm about 0.45 of the input's sets the step; 0.3 um for area
xm2a dn tn tl vss sg13_lv_nmos w=3.2e-6 l=0.3e-6       $ trim on the vsn side, identical
xm3 xp xn dp vss sg13_lv_nmos w=3e-6 l=0.15e-6         $ latch NMOS: 0.45 um2, its mismatch was a third of the offset at 2u/0.13u
xm4 xn xp dn vss sg13_lv_nmos w=3e-6 l=0.15e-6
xm5 xp xn vdd vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6      $ latch PMOS: restores the losing side, small mismatch share
xm6 xn xp vdd vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6
xmr1a r1 ck vdd vdd sg13_lv_pmos w=3e-6 l=0.13e-6      $ reset of xp: xp - xn within 0.3 mV of equal by the next instant at ss_hot
xmr1b xp ckd r1 vdd sg13_lv_pmos w=3e-6 l=0.13e-6
xmr2a r2 ck vdd vdd sg13_lv_pmos w=3e-6 l=0.13e-6      $ reset of xn, identical
xmr2b xn ckd r2 vdd sg13_lv_pmos w=3e-6 l=0.13e-6
xmr3a r3 ck vdd vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6    $ reset of dp: both drains start from 0 V, so half the width of xp's
xmr3b dp ckd r3 vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6
xmr4a r4 ck vdd vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6    $ reset of dn, identical
xmr4b dn ckd r4 vdd sg13_lv_pmos w=1.5e-6 l=0.13e-6

* BUFFERS
* xp and xn each see one inverter that is low at every decision start, so the output latch's
* state does not load the latch unequally. Both are skewed to switch early on a falling node.
xbp1n xpi xp vss vss sg13_lv_nmos w=0.35e-6 l=0.13e-6  $ weak pull-down, strong pull-up: trips near 0.6 V
xbp1p xpi xp vdd vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6
xbp2n xpd xpi vss vss sg13_lv_nmos w=1e-6 l=0.13e-6    $ skewed the other way: falls early on a rising xpi
xbp2p xpd xpi vdd vdd sg13_lv_pmos w=0.4e-6 l=0.13e-6
xbn1n xni xn vss vss sg13_lv_nmos w=0.35e-6 l=0.13e-6  $ as xbp1
xbn1p xni xn vdd vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6

* OUTPUT LATCH
* Only q is driven (des28 takes q alone): up in three stages from xp, down in two from xn. qb
* comes from the keeper and is weak.
xqu q xpd vdd vdd sg13_lv_pmos w=1.6e-6 l=0.13e-6        $ q_o rising sets the margin to des28's retimer at ss_hot
xqd q xni vss vss sg13_lv_nmos w=0.8e-6 l=0.13e-6        $ into des28's input and wire, about 6 fF
xk1n q qb vss vss sg13_lv_nmos w=0.3e-6 l=0.3e-6       $ keeper: long and narrow, loses to the drivers
xk1p q qb vdd vdd sg13_lv_pmos w=0.3e-6 l=0.3e-6
xk2n qb q vss vss sg13_lv_nmos w=0.3e-6 l=0.3e-6
xk2p qb q vdd vdd sg13_lv_pmos w=0.3e-6 l=0.3e-6

* CODE DECODE
* os4 and os3 become three thermometer lines of 8 units each (t1 = os3 or os4, t2 = os4,
* t3 = os3 and os4), so no carry swaps more than 15 units.
xi0n os0b os0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6  $ minimum logic, static
xi0p os0b os0 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xi1n os1b os1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xi1p os1b os1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xi2n os2b os2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xi2p os2b os2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xo1p1 o1m os3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6    $ NOR(os3, os4) = t1b
xo1p2 t1b os4 o1m vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xo1n1 t1b os3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xo1n2 t1b os4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xt1n t1 t1b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xt1p t1 t1b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xt2an t2b os4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xt2ap t2b os4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xt2bn t2 t2b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xt2bp t2 t2b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xa3p1 t3b os3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6    $ NAND(os3, os4) = t3b
xa3p2 t3b os4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
xa3n1 t3b os3 a3m vss sg13_lv_nmos w=1e-6 l=0.13e-6
xa3n2 a3m os4 vss vss sg13_lv_nmos w=1e-6 l=0.13e-6
xt3n t3 t3b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xt3p t3 t3b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6

* DAC SINKS
* A unit is four series fingers of fe's bias unit (w=1u l=2u) twice in parallel: half the W/L
* of the bias diode's finger, so it takes ibias/64, on eight times the finger's area.
xu0a s0m1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=2     $ os0: 1 unit
xu0b s0m2 ibias s0m1 vss sg13_lv_nmos w=1e-6 l=2e-6 m=2
xu0c s0m3 ibias s0m2 vss sg13_lv_nmos w=1e-6 l=2e-6 m=2
xu0d s0 ibias s0m3 vss sg13_lv_nmos w=1e-6 l=2e-6 m=2
xu1a s1m1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=4     $ os1: 2 units
xu1b s1m2 ibias s1m1 vss sg13_lv_nmos w=1e-6 l=2e-6 m=4
xu1c s1m3 ibias s1m2 vss sg13_lv_nmos w=1e-6 l=2e-6 m=4
xu1d s1 ibias s1m3 vss sg13_lv_nmos w=1e-6 l=2e-6 m=4
xu2a s2m1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=8     $ os2: 4 units
xu2b s2m2 ibias s2m1 vss sg13_lv_nmos w=1e-6 l=2e-6 m=8
xu2c s2m3 ibias s2m2 vss sg13_lv_nmos w=1e-6 l=2e-6 m=8
xu2d s2 ibias s2m3 vss sg13_lv_nmos w=1e-6 l=2e-6 m=8
xu3a s3m1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=16    $ t1: 8 units
xu3b s3m2 ibias s3m1 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu3c s3m3 ibias s3m2 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu3d s3 ibias s3m3 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu4a s4m1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=16    $ t2: 8 units
xu4b s4m2 ibias s4m1 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu4c s4m3 ibias s4m2 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu4d s4 ibias s4m3 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu5a s5m1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=16    $ t3: 8 units
xu5b s5m2 ibias s5m1 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu5c s5m3 ibias s5m2 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xu5d s5 ibias s5m3 vss sg13_lv_nmos w=1e-6 l=2e-6 m=16
xuha shm1 ibias vss vss sg13_lv_nmos w=1e-6 l=2e-6 m=2     $ fixed unit on tn: zero at code 16, 32 units always flow
xuhb shm2 ibias shm1 vss sg13_lv_nmos w=1e-6 l=2e-6 m=2
xuhc shm3 ibias shm2 vss sg13_lv_nmos w=1e-6 l=2e-6 m=2
xuhd tn ibias shm3 vss sg13_lv_nmos w=1e-6 l=2e-6 m=2
cw_ibias ibias vss 3f                                       $ wire load (estimate)

* DAC STEERING
* In the clocked bench each element's switch width sets its own carry, a wider switch giving a
* smaller step (in operating points it is the other way round, and slight). Every carry also
* loses the elements that leave tp, so a wider os2 switch raises 7/8, 15/16 and 23/24, about
* twice as much at ff_cold as at tt and hardly at all at ss_hot.
xs0p tp os0 s0 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6     $ 0.8 uA: minimum
xs0n tn os0b s0 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xs1p tp os1 s1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6     $ 1.6 uA: minimum
xs1n tn os1b s1 vss sg13_lv_nmos w=0.5e-6 l=0.13e-6
xs2p tp os2 s2 vss sg13_lv_nmos w=0.8e-6 l=0.13e-6     $ 3 uA; 0.8 um sets the os2 carries 3/4, 11/12, 19/20 and 27/28
xs2n tn os2b s2 vss sg13_lv_nmos w=0.8e-6 l=0.13e-6
xs3p tp t1 s3 vss sg13_lv_nmos w=1.2e-6 l=0.13e-6      $ 6 uA; 1.2 um sets the 7/8 carry
xs3n tn t1b s3 vss sg13_lv_nmos w=1.2e-6 l=0.13e-6
xs4p tp t2 s4 vss sg13_lv_nmos w=1.3e-6 l=0.13e-6      $ 1.3 um sets the 15/16 carry
xs4n tn t2b s4 vss sg13_lv_nmos w=1.3e-6 l=0.13e-6
xs5p tp t3 s5 vss sg13_lv_nmos w=1.45e-6 l=0.13e-6     $ 1.45 um sets the 23/24 carry
xs5n tn t3b s5 vss sg13_lv_nmos w=1.45e-6 l=0.13e-6

* TRIM LOADS
* Strips of two of fe's load units in series (w=1u l=15u), so that 16 units of ibias/64
* through RB put tp and tn near the fe output's common mode.
xrbp1 vdd rp1 vss rppd w=1e-6 l=15e-6                  $ RB: 14 load units from vdd
xrbp2 rp1 rp2 vss rppd w=1e-6 l=15e-6
xrbp3 rp2 rp3 vss rppd w=1e-6 l=15e-6
xrbp4 rp3 rp4 vss rppd w=1e-6 l=15e-6
xrbp5 rp4 rp5 vss rppd w=1e-6 l=15e-6
xrbp6 rp5 rp6 vss rppd w=1e-6 l=15e-6
xrbp7 rp6 tp vss rppd w=1e-6 l=15e-6
xrbn1 vdd rn1 vss rppd w=1e-6 l=15e-6                  $ RB on tn, identical
xrbn2 rn1 rn2 vss rppd w=1e-6 l=15e-6
xrbn3 rn2 rn3 vss rppd w=1e-6 l=15e-6
xrbn4 rn3 rn4 vss rppd w=1e-6 l=15e-6
xrbn5 rn4 rn5 vss rppd w=1e-6 l=15e-6
xrbn6 rn5 rn6 vss rppd w=1e-6 l=15e-6
xrbn7 rn6 tn vss rppd w=1e-6 l=15e-6
xrd1 tp rd1 vss rppd w=1e-6 l=16.9e-6                  $ RD: 4.5 load units across tp and tn, sets the step
xrd2 rd1 tn vss rppd w=1e-6 l=16.9e-6
xct tp tn cap_cmim w=2.3e-6 l=2.3e-6                   $ about 8 fF across: filters the latch's kick, settles a new code in 1 ns
cw_tp tp vss 2f                                        $ wire load (estimate)
cw_tn tn vss 2f                                        $ wire load (estimate)
.ends slicer
