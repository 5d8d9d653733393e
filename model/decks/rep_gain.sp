* rep_gain: the replica's swing per trim code
* Each copy holds the replica's legs on static pre-driver levels (near 1: pg = ng = 0; near 0:
* pg = ng = vdd), loaded by the front-end's replica network as in the lane. The model's block
* runs put .param shp in front of this deck.
vdd vdd 0 {vdd}
vm1 mode1 0 0
vm0 mode0 0 0
vren rep_en 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vs2 shp2 0 {vdd*floor(shp/4)}
vs1 shp1 0 {vdd*floor((shp-4*floor(shp/4))/2)}
vs0 shp0 0 {vdd*(shp-2*floor(shp/2))}
vfe fe_en 0 {vdd}
vpm pm 0 {vdd/2}
vg1 g1 0 0
xrp1 g1 g1 rep_en t4 t3 t2 t1 t0 shp2 shp1 shp0 mode1 mode0 rep1 vdd 0 repdrv
ib1 vdd ib1 50u
xfe1 pm rep1 g1 shp2 shp1 shp0 fe_en ib1 sp1 sn1 vdd 0 fe
vg0 g0 0 {vdd}
xrp0 g0 g0 rep_en t4 t3 t2 t1 t0 shp2 shp1 shp0 mode1 mode0 rep0 vdd 0 repdrv
ib0 vdd ib0 50u
xfe0 pm rep0 g0 shp2 shp1 shp0 fe_en ib0 sp0 sn0 vdd 0 fe

* The front-end's operating points need gmin stepping: going to it at once saves about a hundred
* plain Newton iterations a point. Ten fixed decades of gmin (gminsteps=10) take about 300
* iterations for the own run's first point at tt, where ngspice's dynamic stepping took 2100.
* Source stepping alone found no point for the own run at ff_cold.
.options noopiter klu gminsteps=10
.csparam vsupply={vdd}
.control
set noaskquit
setplot const
let vh = vsupply
let swing = vector(32)
let k = 0
while k < 32
  setplot const
  let rr = k
  let bb = floor(rr/16)
  alter vt4 dc = bb*vh
  let rr = rr - 16*bb
  let bb = floor(rr/8)
  alter vt3 dc = bb*vh
  let rr = rr - 8*bb
  let bb = floor(rr/4)
  alter vt2 dc = bb*vh
  let rr = rr - 4*bb
  let bb = floor(rr/2)
  alter vt1 dc = bb*vh
  let rr = rr - 2*bb
  alter vt0 dc = rr*vh
  op
  let sw = v(rep1) - v(rep0)
  set swv = "$&sw"
  destroy all
  setplot const
  let swing[k] = $swv
  let k = k + 1
end
* figures are echoed after the last analysis: ngspice's notes go to stderr unbuffered and
* would otherwise split a line of the buffered stdout
let k = 0
while k < 32
  let x = swing[k]
  echo "rep_swing_t$&k = $&x"
  let k = k + 1
end
.endc
