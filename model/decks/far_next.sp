* far_next: the far end's and the neighbours' steps at the slicer input, the near end static
* The model's block runs put .param lines in front: drvz, cpm (pad metal), near (0 or 1), shp,
* trim, t0 (first step), tgap (time between steps), edge (the bench sources' 0-100 % edge) and
* nnext (how many neighbour ends step before the far end: 4, or 0 for the far end alone).
.include channel/channel.sp
.include model/decks/far_end.sp
vdd vdd 0 {vdd}
iib vdd ibias 50u

* near end held: txdrv in data mode at drvz, replica at trim, both shaping networks at shp
vdtx dtxs 0 {vdd*near}
rdtx dtxs d_tx 1k
vm1 mode1 0 0
vm0 mode0 0 0
vz3 drv_z3 0 {vdd*floor(drvz/8)}
vz2 drv_z2 0 {vdd*floor((drvz-8*floor(drvz/8))/4)}
vz1 drv_z1 0 {vdd*floor((drvz-4*floor(drvz/4))/2)}
vz0 drv_z0 0 {vdd*(drvz-2*floor(drvz/2))}
vren rep_en 0 {vdd}
vt4 trim4 0 {vdd*floor(trim/16)}
vt3 trim3 0 {vdd*floor((trim-16*floor(trim/16))/8)}
vt2 trim2 0 {vdd*floor((trim-8*floor(trim/8))/4)}
vt1 trim1 0 {vdd*floor((trim-4*floor(trim/4))/2)}
vt0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vs2 shp2 0 {vdd*floor(shp/4)}
vs1 shp1 0 {vdd*floor((shp-4*floor(shp/4))/2)}
vs0 shp0 0 {vdd*(shp-2*floor(shp/2))}
vfe fe_en 0 {vdd}
xtx d_tx mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pad pg ng tx_ref vdd 0 txdrv
xrep pg ng rep_en trim4 trim3 trim2 trim1 trim0 shp2 shp1 shp0 mode1 mode0 rep vdd 0 repdrv
xesd pad vdd 0 pad_esd
cpm pad 0 {cpm}
xfe pad rep tx_ref shp2 shp1 shp0 fe_en ibias vsp vsn vdd 0 fe

* both slicers load vsp and vsn, held in reset (clock low through its driver's resistance)
vck cks 0 0
rck cks ck 100
vos4 os4 0 {vdd}
vos3 os3 0 0
vos2 os2 0 0
vos1 os1 0 0
vos0 os0 0 0
xse vsp vsn ck os4 os3 os2 os1 os0 ibias qe qbe vdd 0 slicer
xso vsp vsn ck os4 os3 os2 os1 os0 ibias qo qbo vdd 0 slicer
cqe qe 0 5f             $ deserialiser flop and wire (estimate)
cqbe qbe 0 5f           $ the latch's other side: wire (estimate)
cqo qo 0 5f
cqbo qbo 0 5f
cwd d_tx 0 4f           $ wire load (estimate): serialiser to driver, as in the lane
cwr tx_ref 0 8f         $ wire load (estimate): driver to the front-end's reference networks
cwp vsp 0 3f            $ wire load (estimate): front-end to two slicers
cwn vsn 0 3f            $ wire load (estimate): front-end to two slicers

* the channel: the lane on line 2, a neighbour on lines 1 and 3 with a source at each end
xch nb1 pad nb3 fb1 fpad fb3 chan3

* neighbour ends first (their steps leave almost no tail), each rising once: nb1, nb3, fb1, fb3
vn1 n1s 0 pwl(0 0 {t0} 0 {t0+edge} {vdd*min(nnext,1)})
rn1 n1s nb1 50
cn1 nb1 0 150f
vn3 n3s 0 pwl(0 0 {t0+tgap} 0 {t0+tgap+edge} {vdd*min(nnext,1)})
rn3 n3s nb3 50
cn3 nb3 0 150f
vf1 f1s 0 pwl(0 0 {t0+2*tgap} 0 {t0+2*tgap+edge} {vdd*min(nnext,1)})
rf1 f1s fb1 50
cf1 fb1 0 150f
vf3 f3s 0 pwl(0 0 {t0+3*tgap} 0 {t0+3*tgap+edge} {vdd*min(nnext,1)})
rf3 f3s fb3 50
cf3 fb3 0 150f

* far end: the partner's driver in data mode at drvz; its d_tx rises, then falls one gap later,
* from the serialiser's output stage (200 ohm and the bench edge)
vfd fds 0 pwl(0 0 {t0+nnext*tgap} 0 {t0+nnext*tgap+edge} {vdd} {t0+(nnext+1)*tgap} {vdd} {t0+(nnext+1)*tgap+edge} 0)
rfd fds fdtx 200
xfar fdtx 0 0 drv_z3 drv_z2 drv_z1 drv_z0 fpad vdd 0 far_end cpm={cpm}

* the largest time step is 50 ps away from edges: pulses move by under 3 mV against a 10 ps limit
.tran 10p {t0+(nnext+2)*tgap} 0 50p
.csparam near={near}
* Operating points skip the plain Newton start, which fails here after about a hundred iterations.
* At tt and ff_cold gmin stepping ends on a singular matrix and source stepping finds the point.
* Four fixed gmin decades fail within a few iterations, so the own run's first point at tt takes
* about 180 iterations, against 300 with ten decades and 2100 with ngspice's dynamic stepping.
.options noopiter klu gminsteps=4
.control
set noaskquit
run
set wr_singlescale
set wr_vecnames
option numdgt=7
set out = "far_next_{$&near}.txt"
wrdata $out v(vsp) v(vsn) v(pad) v(rep) v(fpad)
* the far end's whole step from two operating points (no neighbour couples at DC); an op after
* a tran keeps the coupled inductors' transient state and is wrong here, hence the reset
let vv = v(vdd)
setplot const
let vh = tran1.vv[0]
reset
* static points to a relative tolerance of 1e-5: at the default 1e-3 the far end's whole step at
* ff_cold came out 0.28 mV apart between two gmin schemes
option reltol=1e-5
alter @vfd[pwl] = [ 0 0 1 0 ]
op
let dlo = v(vsp) - v(vsn)
let plo = v(pad) - v(rep)
let flo = v(fpad)
alter @vfd[pwl] = [ 0 $&vh 1 $&vh ]
op
let dhi = v(vsp) - v(vsn)
let phi = v(pad) - v(rep)
let fhi = v(fpad)
let step = op2.dhi - op1.dlo
let pstep = op2.phi - op1.plo
let fstep = op2.fhi - op1.flo
echo "far_dc_step = $&step"
echo "far_dc_pad_step = $&pstep"
echo "far_dc_own_pad_step = $&fstep"
.endc
