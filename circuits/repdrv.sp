.subckt repdrv pg ng rep_en trim4 trim3 trim2 trim1 trim0 shp2 shp1 shp0 mode1 mode0 rep vdd vss

* ENABLE DECODE: rde = rep_en and data mode
xdat mode1 mode0 dat vdd vss repdrv_nor2 wn=0.5u wp=2u       $ static, small
xrdb rep_en dat rde_b vdd vss repdrv_nand2 wn=1u wp=1u      $ static, small
xrde rde_b rde vdd vss repdrv_inv wn=1u wp=2u                $ drives five enable groups
xbp rde bp_b vdd vss repdrv_inv wn=2u wp=4u                  $ PMOS enable gate of 29 base legs (~120 fF), static
xbn rde_b bn vdd vss repdrv_inv wn=1u wp=2u                  $ NMOS enable gate of 29 base legs (~50 fF), static
xt0 trim0 rde t0p_b t0n vdd vss repdrv_segen
xt1 trim1 rde t1p_b t1n vdd vss repdrv_segen
xt2 trim2 rde t2p_b t2n vdd vss repdrv_segen
xt3 trim3 rde t3p_b t3n vdd vss repdrv_segen
xt4 trim4 rde t4p_b t4n vdd vss repdrv_segen

* LEGS
xlb rep pg ng bp_b bn vdd vss repdrv_leg m=29     $ code 0: 29 legs, -36 % of code 16
xl0 rep pg ng t0p_b t0n vdd vss repdrv_leg m=1    $ one leg, 2.2 % of code 16
xl1 rep pg ng t1p_b t1n vdd vss repdrv_leg m=2
xl2 rep pg ng t2p_b t2n vdd vss repdrv_leg m=4
xl3 rep pg ng t3p_b t3n vdd vss repdrv_leg m=8
xl4 rep pg ng t4p_b t4n vdd vss repdrv_leg m=16   $ code 16: 45 legs; typical trims to about 48

cw_x rep vss 4f                                    $ wire load (estimate): a quarter of the main output bus

* LOAD: the pad's load scaled to the replica's legs. rhigh keeps the scale at ss_hot, where rppd would
* drift 12 % from the line. The node bank follows the replica's scale (shp2, set by the logic from the
* strength result) and the branch bank follows the line and the far end (shp1, shp0, and shp2)
xrxu vdd rep vss rhigh w=12u l=7.5u         $ 873 ohm; with xrxd and the front-end 417 ohm to vdd/2, trim near 19 at tt
xrxd rep vss vss rhigh w=12u l=7.5u         $ lower half
xjn vss rep dantenna w=2.95u l=2.95u        $ diodevss_2kv / 4, same junction law
xjp rep vdd dpantenna w=2.9u l=2.9u         $ diodevdd_2kv / 4
xr2 rep me vss rhigh w=4u l=4.5u            $ 1.6 kohm: with the banks, fitted to the slicer-input residual at three corners
xdec shp2 shp1 shp0 t1 t2 t3 ln la lb vdd vss repdrv_decode
xbmu vdd bm vss rhigh w=0.5u l=40u          $ 130 kohm: mid-rail bias for the banks' open steps
xbmd bm vss vss rhigh w=0.5u l=40u          $ lower half
xbank me t1 t2 t3 ln bm vdd vss repdrv_bank
xnode rep ln la lb bm vdd vss repdrv_nodebank
.ends repdrv

* branch capacitance over the index shp1 shp0 and the node level, open steps included
.subckt repdrv_bank me t1 t2 t3 ln bm vdd vss
xc0 me vss cap_cmim w=7.95u l=7.95u        $ index 0: the specification's far end (50 ohm, 150 fF)
xc1 me m1 cap_cmim w=7.82u l=7.82u       $ 80 fF: index 1, the partner's driver parked mid
xc2 me m2 cap_cmim w=6.17u l=6.17u       $ 50 fF: index 2
xc3 me m3 cap_cmim w=6.48u l=6.48u       $ 55 fF: index 3
xcl me ml cap_cmim w=6.17u l=6.17u       $ 50 fF at level 1: a landing on index 0 or 1 keeps the driver far end above 24 dB at ff_cold
xs1 m1 t1 vss vss sg13_lv_nmos w=1u l=0.13u      $ switch: small against R2, so little junction when open
xk1 m1 t1 bm vdd sg13_lv_pmos w=0.5u l=2u        $ keeper: an open plate left floating would clamp on the switch's junction
xs2 m2 t2 vss vss sg13_lv_nmos w=1u l=0.13u
xk2 m2 t2 bm vdd sg13_lv_pmos w=0.5u l=2u
xs3 m3 t3 vss vss sg13_lv_nmos w=1u l=0.13u
xk3 m3 t3 bm vdd sg13_lv_pmos w=0.5u l=2u
xsl ml ln vss vss sg13_lv_nmos w=1u l=0.13u
xkl ml ln bm vdd sg13_lv_pmos w=0.5u l=2u
.ends repdrv_bank

* node capacitance, open steps included. The level step follows the disabled legs' share, which
* grows with the replica's scale; the small branch of index 0 wants a little more node
.subckt repdrv_nodebank rep ln la lb bm vdd vss
xc0 rep vss cap_cmim w=4.34u l=4.34u       $ level 0, index 1 to 3
xcl rep nl cap_cmim w=7.34u l=7.34u      $ 73 fF: level 1
xca rep na cap_cmim w=2.24u l=2.24u      $ 6 fF: level 0 with index 0, where 12 fF put rep/pad over -30 dB at ss_hot
xcb rep nb cap_cmim w=2.24u l=2.24u      $ 6 fF: level 1 with index 0, where more puts rep's crossing over 2 ps late
xsl nl ln vss vss sg13_lv_nmos w=5u l=0.13u      $ switch: R x C under 20 ps
xkl nl ln bm vdd sg13_lv_pmos w=0.5u l=2u        $ keeper, as in the branch bank
xsa na la vss vss sg13_lv_nmos w=1u l=0.13u
xka na la bm vdd sg13_lv_pmos w=0.5u l=2u
xsb nb lb vss vss sg13_lv_nmos w=2u l=0.13u
xkb nb lb bm vdd sg13_lv_pmos w=0.5u l=2u
.ends repdrv_nodebank

* branch thermometer and node steps, static
.subckt repdrv_decode s2 s1 s0 t1 t2 t3 ln la lb vdd vss
xo10 s1 s0 t1b vdd vss repdrv_nor2 wn=0.3u wp=1.2u
xt1 t1b t1 vdd vss repdrv_inv wn=0.3u wp=0.6u
xb2 s1 t2b vdd vss repdrv_inv wn=0.3u wp=0.6u
xt2 t2b t2 vdd vss repdrv_inv wn=0.3u wp=0.6u
xa10 s1 s0 t3b vdd vss repdrv_nand2 wn=0.6u wp=0.6u
xt3 t3b t3 vdd vss repdrv_inv wn=0.3u wp=0.6u
xl2 s2 l2b vdd vss repdrv_inv wn=0.3u wp=0.6u
xln l2b ln vdd vss repdrv_inv wn=0.5u wp=1u
xla ln t1 la vdd vss repdrv_nor2 wn=0.3u wp=1.2u
xlb l2b t1 lb vdd vss repdrv_nor2 wn=0.3u wp=1.2u
.ends repdrv_decode

.subckt repdrv_leg out pg ng enp_b enn vdd vss
xpe a1 enp_b vdd vdd sg13_lv_pmos w=4.0u l=0.13u     $ static enable, as in txdrv's leg
xpd a2 pg a1 vdd sg13_lv_pmos w=2.2u l=0.13u         $ data PMOS, as in txdrv's leg
xrp a2 out vss rppd w=0.5u l=15u                    $ poly, as in txdrv's leg
xrn out b1 vss rppd w=0.5u l=15u                    $ poly, as in txdrv's leg
xnd b1 ng b2 vss sg13_lv_nmos w=0.8u l=0.13u         $ data NMOS, as in txdrv's leg
xne b2 enn vss vss sg13_lv_nmos w=1.6u l=0.13u       $ static enable, as in txdrv's leg
.ends repdrv_leg

* trim group enable: PU enable gate = NAND(t, rde), PD enable gate = AND(t, rde)
.subckt repdrv_segen t rde p_b n vdd vss
xp t rde p_b vdd vss repdrv_nand2 wn=1u wp=1u        $ drives up to 16 PMOS enables (~70 fF), static
xn t rde n_b vdd vss repdrv_nand2 wn=1u wp=1u        $ first stage of the AND
xn2 n_b n vdd vss repdrv_inv wn=1u wp=2u             $ drives up to 16 NMOS enables (~30 fF), static
.ends repdrv_segen

.subckt repdrv_inv a y vdd vss wn=1u wp=2u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u     $ width from the instance
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u     $ width from the instance
.ends repdrv_inv

.subckt repdrv_nand2 a b y vdd vss wn=1u wp=1u
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ parallel PMOS
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ parallel PMOS
xn1 y a s vss sg13_lv_nmos w={wn} l=0.13u      $ stacked NMOS
xn2 s b vss vss sg13_lv_nmos w={wn} l=0.13u    $ stacked NMOS
.ends repdrv_nand2

.subckt repdrv_nor2 a b y vdd vss wn=1u wp=2u
xp1 s a vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ stacked PMOS
xp2 y b s vdd sg13_lv_pmos w={wp} l=0.13u      $ stacked PMOS
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u    $ parallel NMOS
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u    $ parallel NMOS
.ends repdrv_nor2
