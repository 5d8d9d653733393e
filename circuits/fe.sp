.subckt fe pad rep tx_ref shp2 shp1 shp0 fe_en ibias vsp vsn vdd vss

* INPUT NETWORKS (both sides identical)
xra1 pad np vss rppd w=2u l=46.4u      $ 6 kohm: pad weight 0.34, gate pole near 3 GHz
xrc1 np vdd vss rppd w=1u l=25.1u      $ 6.5 kohm: gate common mode about 0.80 V
xrb1 e np vss rppd w=2u l=45.4u        $ 5.9 kohm: e's swing weighs as the pad's, so np holds with own data
xra2 rep nr vss rppd w=2u l=46.4u      $ as xra1
xrc2 nr vdd vss rppd w=1u l=25.1u      $ as xrc1
xrb2 e nr vss rppd w=2u l=45.4u        $ as xrb1
cw_np np vss 3f                        $ wire load (estimate)
cw_nr nr vss 3f                        $ wire load (estimate)

* REFERENCE: e is tx_ref loaded by a copy of the replica's branch at 6.75x its impedance
xrs tx_ref e vss rppd w=2u l=3.6u      $ 0.5 kohm: with tx_ref's source, the legs' share
xr2e e me vss rhigh w=2u l=15.2u       $ 6.75 x the replica's R2, same resistor
xbank me shp2 shp1 shp0 vdd vss fe_shpbank    $ the replica's branch bank / 6.75, same shape code
cw_e e vss 3f                          $ wire load (estimate)

* BIAS: a local diode at the tail's current density keeps the tail's Vdsat low
xmd ibias ibias vss vss sg13_lv_nmos w=1u l=2u m=32      $ takes the 50 uA reference; the slicers mirror this unit
xmn1 b1 ibias s1 vss sg13_lv_nmos w=1u l=2u m=16          $ 25 uA into the local branch
xmn1e s1 fe_en vss vss sg13_lv_nmos w=4u l=0.13u          $ branch off when fe_en = 0
xmp1 b1 b1 vdd vdd sg13_lv_pmos w=4u l=1u m=4             $ PMOS diode
xmp2 bt b1 vdd vdd sg13_lv_pmos w=4u l=1u m=4             $ mirror 1:1
xmdt bt bt vss vss sg13_lv_nmos w=2u l=0.3u m=7            $ local diode, 0.54 uA a square, same length as the tail
xmen fe_en_b fe_en vss vss sg13_lv_nmos w=0.5u l=0.13u    $ enable inverter, minimum
xmep fe_en_b fe_en vdd vdd sg13_lv_pmos w=1u l=0.13u      $ enable inverter, minimum
xmtn bt fe_en tg vss sg13_lv_nmos w=1u l=0.13u            $ pass gate to the tail gate (no DC current)
xmtp bt fe_en_b tg vdd sg13_lv_pmos w=1u l=0.13u          $ pass gate, PMOS half
xmoff tg fe_en_b vss vss sg13_lv_nmos w=1u l=0.13u        $ fe_en = 0: tail off
xmt tail tg vss vss sg13_lv_nmos w=2u l=0.3u m=108        $ tail: 15.4 x the local diode, 385 uA in weak inversion; short, so its drain loads the tail node little

* PAIR, CASCODES, LOADS
xma dna np tail vss sg13_lv_nmos w=12u l=0.15u ng=4     $ input on np: wide for a low Vgs (tail headroom)
xmb dnb nr tail vss sg13_lv_nmos w=12u l=0.15u ng=4     $ input on nr, identical
xmca vsn vdd dna vss sg13_lv_nmos w=8u l=0.13u ng=2          $ cascode: keeps the slicers' kick and the output swing off np/nr
xmcb vsp vdd dnb vss sg13_lv_nmos w=8u l=0.13u ng=2          $ cascode, identical
xrla vdd vsn vss rppd w=1u l=7.5u                            $ about 1.95 kohm: output CM near vdd - 0.36 V
xrlb vdd vsp vss rppd w=1u l=7.5u                            $ load, identical
.ends fe

* the replica's branch bank / 6.75, on the branch index shp1 shp0 and the node level shp2
.subckt fe_shpbank me s2 s1 s0 vdd vss
xo10 s1 s0 t1b vdd vss fe_nor2
xt1 t1b t1 vdd vss fe_inv
xb2 s1 t2b vdd vss fe_inv
xt2 t2b t2 vdd vss fe_inv
xa10 s1 s0 t3b vdd vss fe_nand2
xt3 t3b t3 vdd vss fe_inv
xl2 s2 l2b vdd vss fe_inv
xl3 l2b ln vdd vss fe_inv
xbu vdd bm vss rhigh w=0.5u l=120u     $ 390 kohm: mid-rail bias for the open steps, 1.6 uA
xbd bm vss vss rhigh w=0.5u l=120u     $ lower half
xc0 me vss cap_cmim w=2.46u l=2.46u      $ index 0, always on
xc1 me m1 cap_cmim w=3.11u l=3.11u       $ 12 fF
xc2 me m2 cap_cmim w=2.45u l=2.45u       $ 7.4 fF
xc3 me m3 cap_cmim w=2.57u l=2.57u       $ 8.1 fF
xcl me ml cap_cmim w=2.45u l=2.45u       $ 7.4 fF at level 1
xs1 m1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum switch: R x C about 10 ps
xk1 m1 t1 bm vdd sg13_lv_pmos w=0.3u l=2u      $ keeper: an open plate left floating would clamp on the switch's junction
xs2 m2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xk2 m2 t2 bm vdd sg13_lv_pmos w=0.3u l=2u
xs3 m3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xk3 m3 t3 bm vdd sg13_lv_pmos w=0.3u l=2u
xsl ml ln vss vss sg13_lv_nmos w=0.3u l=0.13u
xkl ml ln bm vdd sg13_lv_pmos w=0.3u l=2u
.ends fe_shpbank

.subckt fe_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends fe_inv

.subckt fe_nand2 a b y vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 y a s vss sg13_lv_nmos w=0.6u l=0.13u
xn2 s b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends fe_nand2

.subckt fe_nor2 a b y vdd vss
xp1 s a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 y b s vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends fe_nor2
