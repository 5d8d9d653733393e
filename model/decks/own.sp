* own: the near end's own step at the slicer input, replica off (copy a) and on (copy b)
* The far end is the partner's driver parked mid at the same code. The line is chan1 (the lane's
* line with quiet neighbours): the neighbours' reaction on it is second order, and ngspice runs
* without the coupled inductors' stale state between the runs of the loop. The model's block runs
* put .param lines in front: drvz, cpm, trimref (copy b's trim), t0 (the rising step), tgap (time
* to the falling step), edge, and first, step and count: this run takes the shaping codes first,
* first + step, ... in turn.
.include channel/channel.sp
.include model/decks/far_end.sp
vdd vdd 0 {vdd}
vm1 mode1 0 0
vm0 mode0 0 0
vz3 drv_z3 0 {vdd*floor(drvz/8)}
vz2 drv_z2 0 {vdd*floor((drvz-8*floor(drvz/8))/4)}
vz1 drv_z1 0 {vdd*floor((drvz-4*floor(drvz/4))/2)}
vz0 drv_z0 0 {vdd*(drvz-2*floor(drvz/2))}
vhi hi 0 {vdd}
vlo lo 0 0
vs2 shp2 0 0
vs1 shp1 0 0
vs0 shp0 0 0
vtb4 tb4 0 {vdd*floor(trimref/16)}
vtb3 tb3 0 {vdd*floor((trimref-16*floor(trimref/16))/8)}
vtb2 tb2 0 {vdd*floor((trimref-8*floor(trimref/8))/4)}
vtb1 tb1 0 {vdd*floor((trimref-4*floor(trimref/4))/2)}
vtb0 tb0 0 {vdd*(trimref-2*floor(trimref/2))}

* the serialiser's output stage stands behind d_tx: 200 ohm and a 60 ps edge
vdtx dtxs 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+tgap} {vdd} {t0+tgap+edge} 0)
rdta dtxs dtxa 200
rdtb dtxs dtxb 200

* copy a: replica off (rep rests at mid through its termination)
iiba vdd iba 50u
xtxa dtxa mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pada pga nga trefa vdd 0 txdrv
xrepa pga nga lo hi lo lo lo lo shp2 shp1 shp0 mode1 mode0 repa vdd 0 repdrv
xesda pada vdd 0 pad_esd
cpma pada 0 {cpm}
xfea pada repa trefa shp2 shp1 shp0 hi iba vspa vsna vdd 0 fe
xsea vspa vsna lo hi lo lo lo lo iba q1a q2a vdd 0 slicer
xsoa vspa vsna lo hi lo lo lo lo iba q3a q4a vdd 0 slicer
xcha pada fpada chan1

* copy b: replica on at trim trimref, the strength the calibration will find
iibb vdd ibb 50u
xtxb dtxb mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 padb pgb ngb trefb vdd 0 txdrv
xrepb pgb ngb hi tb4 tb3 tb2 tb1 tb0 shp2 shp1 shp0 mode1 mode0 repb vdd 0 repdrv
xesdb padb vdd 0 pad_esd
cpmb padb 0 {cpm}
xfeb padb repb trefb shp2 shp1 shp0 hi ibb vspb vsnb vdd 0 fe
xseb vspb vsnb lo hi lo lo lo lo ibb q1b q2b vdd 0 slicer
xsob vspb vsnb lo hi lo lo lo lo ibb q3b q4b vdd 0 slicer
xchb padb fpadb chan1

* far ends: the partner's drivers parked mid
xfara 0 vdd 0 drv_z3 drv_z2 drv_z1 drv_z0 fpada fpga fnga vdd 0 far_pad cpm={cpm}
xfarb 0 vdd 0 drv_z3 drv_z2 drv_z1 drv_z0 fpadb fpgb fngb vdd 0 far_pad cpm={cpm}
* the lane's routes (estimates, as in the lane top) and the slicers' output loads
cwda dtxa 0 4f
cwra trefa 0 8f
cwpa vspa 0 3f
cwna vsna 0 3f
cwdb dtxb 0 4f
cwrb trefb 0 8f
cwpb vspb 0 3f
cwnb vsnb 0 3f
cq1a q1a 0 5f
cq2a q2a 0 5f
cq3a q3a 0 5f
cq4a q4a 0 5f
cq1b q1b 0 5f
cq2b q2b 0 5f
cq3b q3b 0 5f
cq4b q4b 0 5f

.csparam first={first}
.csparam count={count}
.csparam step={step}
.csparam tstop={t0+2*tgap}
.csparam t0={t0}
.csparam t1={t0+edge}
.csparam t2={t0+tgap}
.csparam t3={t0+tgap+edge}
* Operating points skip the plain Newton start, which fails here after about a hundred iterations.
* At tt and ff_cold gmin stepping ends on a singular matrix and source stepping finds the point.
* Four fixed gmin decades fail within a few iterations, so the own run's first point at tt takes
* about 180 iterations, against 300 with ten decades and 2100 with ngspice's dynamic stepping.
.options noopiter klu gminsteps=4
.csparam vsupply={vdd}
.control
set noaskquit
setplot const
let vh = vsupply

* whole steps from operating points at near static 1 and 0, at the first code only: shp switches
* capacitance, so the static levels do not depend on it. The two runs' steps must agree within
* 0.2 mV, finer than an operating point at the default reltol settles, so these two take 1e-5
let rr = first
let bb = floor(rr/4)
alter vs2 dc = bb*vh
let rr = rr - 4*bb
let bb = floor(rr/2)
alter vs1 dc = bb*vh
let rr = rr - 2*bb
alter vs0 dc = rr*vh
option reltol=1e-5
alter @vdtx[pwl] = [ 0 $&vh 1 $&vh ]
op
let a1 = v(vspa) - v(vsna)
let b1 = v(vspb) - v(vsnb)
set a1v = "$&a1"
set b1v = "$&b1"
destroy all
setplot const
alter @vdtx[pwl] = [ 0 0 1 0 ]
op
let a0 = v(vspa) - v(vsna)
let b0 = v(vspb) - v(vsnb)
set a0v = "$&a0"
set b0v = "$&b0"
destroy all
setplot const
option reltol=1e-3
alter @vdtx[pwl] = [ 0 0 $&t0 0 $&t1 $&vh $&t2 $&vh $&t3 0 ]

* one transient a code
let k = 0
while k < count
  setplot const
  let code = first + k*step
  let rr = code
  let bb = floor(rr/4)
  alter vs2 dc = bb*vh
  let rr = rr - 4*bb
  let bb = floor(rr/2)
  alter vs1 dc = bb*vh
  let rr = rr - 2*bb
  alter vs0 dc = rr*vh
  tran 10p $&tstop 0 50p
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  set out = "own_{$&code}.txt"
  wrdata $out v(vspa) v(vsna) v(vspb) v(vsnb) v(padb) v(repb)
  destroy all
  let k = k + 1
end

* figures are echoed after the last analysis: ngspice's notes go to stderr unbuffered and
* would otherwise split a line of the buffered stdout
setplot const
let stepoff = $a1v - $a0v
let stepon = $b1v - $b0v
echo "own_dc_step_off = $&stepoff"
echo "own_dc_step_on = $&stepon"
.endc
