* levels: the front-end's input and output levels with the near end static 0 and 1
* The near end as in the lane at trim 16, the far end's driver parked mid at the same code. The
* model's block runs put .param drvz, cpm and shp in front of this deck.
.include channel/channel.sp
.include model/decks/far_end.sp
vdd vdd 0 {vdd}
.csparam vsupply={vdd}
iib vdd ibias 50u
vdtx dtxs 0 0
rdtx dtxs d_tx 1k
vm1 mode1 0 0
vm0 mode0 0 0
vz3 drv_z3 0 {vdd*floor(drvz/8)}
vz2 drv_z2 0 {vdd*floor((drvz-8*floor(drvz/8))/4)}
vz1 drv_z1 0 {vdd*floor((drvz-4*floor(drvz/4))/2)}
vz0 drv_z0 0 {vdd*(drvz-2*floor(drvz/2))}
vren rep_en 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vs2 shp2 0 {vdd*floor(shp/4)}
vs1 shp1 0 {vdd*floor((shp-4*floor(shp/4))/2)}
vs0 shp0 0 {vdd*(shp-2*floor(shp/2))}
xtx d_tx mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pad pg ng tx_ref vdd 0 txdrv
xrep pg ng rep_en hi lo lo lo lo shp2 shp1 shp0 mode1 mode0 rep vdd 0 repdrv
xesd pad vdd 0 pad_esd
cpm pad 0 {cpm}
xfe pad rep tx_ref shp2 shp1 shp0 hi ibias vsp vsn vdd 0 fe
xse vsp vsn lo hi lo lo lo lo ibias qe qbe vdd 0 slicer
xso vsp vsn lo hi lo lo lo lo ibias qo qbo vdd 0 slicer
xch nb1 pad nb3 fb1 fpad fb3 chan3
xfar 0 vdd 0 drv_z3 drv_z2 drv_z1 drv_z0 fpad fpg fng vdd 0 far_pad cpm={cpm}
rn1 nb1 0 50
cn1 nb1 0 150f
rn3 nb3 0 50
cn3 nb3 0 150f
rf1 fb1 0 50
cf1 fb1 0 150f
rf3 fb3 0 50
cf3 fb3 0 150f

* Operating points skip the plain Newton start, which fails here after about a hundred iterations.
* At tt and ff_cold gmin stepping ends on a singular matrix and source stepping finds the point.
* Four fixed gmin decades fail within a few iterations, so the own run's first point at tt takes
* about 180 iterations, against 300 with ten decades and 2100 with ngspice's dynamic stepping.
.options noopiter klu gminsteps=4
.control
set noaskquit
* static points to a relative tolerance of 1e-5, as in far_next
option reltol=1e-5
setplot const
let vh = vsupply
let lv = vector(10)
foreach s 0 1
  setplot const
  let vs = $s*vh
  alter vdtx dc = vs
  op
  let a0 = v(pad)
  let a1 = v(rep)
  let a2 = v(tx_ref)
  let a3 = v(vsp) - v(vsn)
  let a4 = 0.5*(v(vsp) + v(vsn))
  set a0v = "$&a0"
  set a1v = "$&a1"
  set a2v = "$&a2"
  set a3v = "$&a3"
  set a4v = "$&a4"
  destroy all
  setplot const
  let lv[5*$s] = $a0v
  let lv[5*$s+1] = $a1v
  let lv[5*$s+2] = $a2v
  let lv[5*$s+3] = $a3v
  let lv[5*$s+4] = $a4v
end
* figures are echoed after the last analysis: ngspice's notes go to stderr unbuffered and
* would otherwise split a line of the buffered stdout
setplot const
foreach s 0 1
  let x = lv[5*$s]
  echo "level_pad_$s = $&x"
  let x = lv[5*$s+1]
  echo "level_rep_$s = $&x"
  let x = lv[5*$s+2]
  echo "level_tx_ref_$s = $&x"
  let x = lv[5*$s+3]
  echo "level_vin_$s = $&x"
  let x = lv[5*$s+4]
  echo "level_cm_$s = $&x"
end
.endc
