* fe_wake: the front-end from fe_en rising to its output settled
* The front-end is held at its levels with the near end static 0 and the far end at mid (pad,
* rep and tx_ref from bench sources with the drivers' resistances, as in the thresholds deck),
* and dpad is added at the pad so that vsp - vsn has a final value well clear of zero. Both
* slicers load the outputs with their clocks low, as in idle. The final levels come from an
* operating point with fe_en high; the transient starts from fe_en low and raises it at ten.
* The model's block runs put .param lpad, lrep, lref, shp, dpad, ten and tend in front of this
* deck.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vs2 shp2 0 {vdd*floor(shp/4)}
vs1 shp1 0 {vdd*floor((shp-4*floor(shp/4))/2)}
vs0 shp0 0 {vdd*(shp-2*floor(shp/2))}

vp ps 0 {lpad+dpad}
rp ps pad 30
vr rs 0 {lrep}
rr rs rep 200
vt ts 0 {lref}
rt ts tref 500
ib vdd ib 50u

* fe_en: the step plus a level that only the first operating point sets
ven enp 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vex fe_en enp 0
xfe pad rep tref shp2 shp1 shp0 fe_en ib vsp vsn vdd 0 fe
xse vsp vsn lo hi lo lo lo lo ib qe qbe vdd 0 slicer
xso vsp vsn lo hi lo lo lo lo ib qo qbo vdd 0 slicer

* the deserialiser's flop and wire on each latch output, the front-end's routes (estimates)
cwr tref 0 8f
cwp vsp 0 3f
cwn vsn 0 3f
cqe qe 0 5f
cqbe qbe 0 5f
cqo qo 0 5f
cqbo qbo 0 5f

.csparam vsupply={vdd}
.csparam tend={tend}
.options noopiter klu
.control
set noaskquit
alter vex dc = $&vsupply
op
let vd = v(vsp) - v(vsn)
let vc = 0.5*(v(vsp) + v(vsn))
setplot const
let final_vd = op1.vd
let final_cm = op1.vc
destroy op1
alter vex dc = 0
tran 50p $&tend 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fe_wake.txt v(vsp) v(vsn) v(fe_en)
* figures are echoed after the last analysis: ngspice's notes go to stderr unbuffered and
* would otherwise split a line of the buffered stdout
echo "fe_final_vd = $&const.final_vd"
echo "fe_final_cm = $&const.final_cm"
.endc
