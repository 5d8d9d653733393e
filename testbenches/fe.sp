fe bench: gains at near static 0 and 1, bandwidth, tail node, output common mode and CM-to-differential through own edges
.include channel/channel.sp
.param ui=625p t0=0.8n dfar=40m cmcopy=0

* SUPPLIES: the front-end and the far end each on their own
vdd vdd 0 {vdd}
vss vss 0 0
vdf vdf 0 {vdd}
vfac vddf vddf0 dc 0 ac 1
vddb vddb 0 {vdd}
ib vddb ibias 50u

* OPERATING POINTS: one swept index sc sets the near state, a small step of the far end's supply and
* the trim, so a DC sweep walks them from one solution to the next (0: transient and AC at near 0;
* 1, 2: far -/+ at near 0; 3, 4: trim 8 at near 0 and 1; 5, 6: far +/- at near 1; 7: AC at near 1)
vsc sc 0 0
bofs din din0 v = {vdd}*pwl(v(sc), 0,0, 3,0, 4,1, 7,1)
bfs vddf0 0 v = {vdd} + {dfar}*pwl(v(sc), 0,0, 1,-1, 2,1, 3,0, 4,0, 5,1, 6,-1, 7,0)
vtrm trm 0 16
btc tc 0 v = v(trm) + pwl(v(sc), 0,0, 2,0, 3,-8, 4,-8, 5,0, 7,0)

* CODES
bt4 trim4 0 v = {vdd}*floor((v(tc) + 0.5)/16)
bt3 trim3 0 v = {vdd}*(floor((v(tc) + 0.5)/8) - 2*floor((v(tc) + 0.5)/16))
bt2 trim2 0 v = {vdd}*(floor((v(tc) + 0.5)/4) - 2*floor((v(tc) + 0.5)/8))
bt1 trim1 0 v = {vdd}*(floor((v(tc) + 0.5)/2) - 2*floor((v(tc) + 0.5)/4))
bt0 trim0 0 v = {vdd}*(floor(v(tc) + 0.5) - 2*floor((v(tc) + 0.5)/2))
vz3 drv_z3 0 0
vz2 drv_z2 0 {vdd}
vz1 drv_z1 0 {vdd}
vz0 drv_z0 0 {vdd}
vs2 shp2 0 0
vs1 shp1 0 {vdd}
vs0 shp0 0 0
vm1 mode1 0 0
vm0 mode0 0 0
vfm1 fmode1 0 {vdd}
vren rep_en 0 {vdd}
vfe fe_en 0 {vdd}
vos4 os4 0 {vdd}
vos0 os0 0 {vdd}

* NEAR DATA: 1110 0100 from t0, then 0
vsrc din0 0 pwl(0 0 {t0} 0 {t0+30p} {vdd} {t0+3*ui} {vdd} {t0+3*ui+30p} 0 {t0+5*ui} 0 {t0+5*ui+30p} {vdd}
+ {t0+6*ui} {vdd} {t0+6*ui+30p} 0)
rsrc din din2 100
xbp1 db1 din2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn1 db1 din2 vss vss sg13_lv_nmos w=1u l=0.13u
xbp2 d_tx db1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xbn2 d_tx db1 vss vss sg13_lv_nmos w=2u l=0.13u
cw_dtx d_tx 0 4f

* SLICER CLOCKS: both slicers in reset for the operating points and AC runs (an evaluating latch has
* no defined DC state); one of them is clocked into evaluation before the own edges and stays there
vckh ckhs 0 pwl(0 0 50p 0 80p {vdd})
rckh ckhs ckh 100
vckl ckls 0 0
rckl ckls ckl 100

* HYBRID: the front-end on the pad and the replica
xtx d_tx mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pad pg ng tx_ref vdd vss txdrv
xesd pad vdd vss pad_esd
cpm pad 0 98f
xrep pg ng rep_en trim4 trim3 trim2 trim1 trim0 shp2 shp1 shp0 mode1 mode0 rep vdd vss repdrv
xfe pad rep tx_ref shp2 shp1 shp0 fe_en ibias vsp vsn vdf vss fe
xse vsp vsn ckh os4 vss vss vss vss ibias qe qeb vdd vss slicer
xso vsp vsn ckl os4 vss vss vss vss ibias qo qob vdd vss slicer
cqe qe 0 5f
cqeb qeb 0 5f
cqo qo 0 5f
cqob qob 0 5f
xch pad fpad chan1
itest 0 fpad dc 0
vfi fpad fpadd 0
xfar vss fmode1 vss drv_z3 drv_z2 drv_z1 drv_z0 fpadd fpg fng ftr vddf vss txdrv
xfesd fpad vdd vss pad_esd
cfpm fpad 0 98f

* COMMON-MODE COPY: a second near end whose front-end has both inputs on its pad, so the two inputs
* carry one waveform and vsp - vsn is the front-end's own conversion; its far end is 50 ohm to vdd/2.
* The evaluating slicer is at offset code 17: with equal inputs at code 16 it would hang half-way.
* The copy bears on the own-edge run only, so the operating points and AC runs leave it out.
.if (cmcopy == 1)
ibb vddb ibiasb 50u
xbp3 dbb1 din2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn3 dbb1 din2 vss vss sg13_lv_nmos w=1u l=0.13u
xbp4 d_txb dbb1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xbn4 d_txb dbb1 vss vss sg13_lv_nmos w=2u l=0.13u
cw_dtxb d_txb 0 4f
xtxb d_txb mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 padb pgb ngb tx_refb vdd vss txdrv
xesdb padb vdd vss pad_esd
cpmb padb 0 98f
xrepb pgb ngb rep_en trim4 trim3 trim2 trim1 trim0 shp2 shp1 shp0 mode1 mode0 repb vdd vss repdrv
xfeb padb padb tx_refb shp2 shp1 shp0 fe_en ibiasb vspb vsnb vdd vss fe
xseb vspb vsnb ckh os4 vss vss vss os0 ibiasb qeb2 qebb vdd vss slicer
xsob vspb vsnb ckl os4 vss vss vss vss ibiasb qob2 qobb vdd vss slicer
cqeb2 qeb2 0 5f
cqebb qebb 0 5f
cqob2 qob2 0 5f
cqobb qobb 0 5f
xchb padb fpadb chan1
rfarb fpadb fmid 50
vfmid fmid 0 {vdd/2}
xfesdb fpadb vdd vss pad_esd
cfpmb fpadb 0 98f
.endif

.control
set num_threads=1
option noinit
option noopiter

* FAR END CODE: its park-mid resistance at drv_z 7 from a test current at its pad, then legs counted
dc itest 0 1m 1m
let vh = v(vdd)[0]
let rfar7 = abs((v(fpad)[1] - v(fpad)[0])/(i(vfi)[1] - i(vfi)[0]))
let zc = floor(((148 + 5*7)*rfar7/50 - 148)/5 + 0.5)
if zc < 0
  let zc = 0
end
if zc > 15
  let zc = 15
end
let b3 = floor(zc/8 + 1e-6)
let b2 = floor(zc/4 + 1e-6) - 2*b3
let b1 = floor(zc/2 + 1e-6) - 4*b3 - 2*b2
let b0 = zc - 8*b3 - 4*b2 - 2*b1
let z3 = b3*vh
let z2 = b2*vh
let z1 = b1*vh
let z0 = b0*vh
set z3 = "$&z3"
set z2 = "$&z2"
set z1 = "$&z1"
set z0 = "$&z0"
alter vz3 dc = $z3
alter vz2 dc = $z2
alter vz1 dc = $z1
alter vz0 dc = $z0
echo "far end park-mid resistance at drv_z 7: $&rfar7 ohm; drv_z $&zc"

* GAINS, TAIL AT DC, MATCHED TRIM
dc vsc 1 6 1
let x = v(pad) - v(rep)
let y = v(vsp) - v(vsn)
let gain0 = (y[1] - y[0])/(x[1] - x[0])
let gain1 = (y[4] - y[5])/(x[4] - x[5])
let gain_ratio_pct = 100*abs(gain1/gain0 - 1)
let tail0 = 1000*(v(xfe.tail)[0] + v(xfe.tail)[1])/2
let tail1 = 1000*(v(xfe.tail)[4] + v(xfe.tail)[5])/2
let tail_dc_mv = min(tail0, tail1)
let d16 = (x[4] + x[5])/2 - (x[0] + x[1])/2
let d8 = x[3] - x[2]
let trim = floor(16 - 8*d16/(d16 - d8) + 0.5)
if trim < 0
  let trim = 0
end
if trim > 31
  let trim = 31
end
echo "c1 - c0 at trim 16: $&d16 V, at trim 8: $&d8 V; trim $&trim"
echo "tail node at DC: $&tail0 mV (near 0), $&tail1 mV (near 1)"
echo "gain0 = $&gain0"
echo "gain1 = $&gain1"
echo "gain_ratio_pct = $&gain_ratio_pct"
echo "tail_dc_mv = $&tail_dc_mv"
set trims = "$&trim"
alter vtrm dc = $trims

* BANDWIDTH: a small signal on the far end's supply, vsp - vsn against pad - rep
ac dec 20 10e6 10e9
let hdb = db((v(vsp) - v(vsn))/(v(pad) - v(rep)))
let hdb = hdb - hdb[0]
meas ac f30 when hdb=-3 fall=1
set f30s = "$&f30"
alter vsc dc = 7
ac dec 20 10e6 10e9
let hdb = db((v(vsp) - v(vsn))/(v(pad) - v(rep)))
let hdb = hdb - hdb[0]
meas ac f31 when hdb=-3 fall=1
let bw_ghz = min(f31, $f30s)/1e9
echo "bandwidth: $f30s Hz (near 0), $&f31 Hz (near 1)"
echo "bw_ghz = $&bw_ghz"

* OWN EDGES
* The reset brings in the CM copy and drops every alter, so the codes are set again.
alterparam cmcopy=1
reset
option noinit
option noopiter
alter vz3 dc = $z3
alter vz2 dc = $z2
alter vz1 dc = $z1
alter vz0 dc = $z0
alter vtrm dc = $trims
tran 5p 6.1n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fe_tran.txt v(pad) v(vsp) v(vsn) v(xfe.tail) v(vspb) v(vsnb) v(vdf) i(vdf)
quit
.endc
.end
