* rep_gain: the replica's swing per trim code
* Each copy holds the replica's legs on static pre-driver levels (near 1: pg = ng = 0; near 0:
* pg = ng = vdd), loaded by the front-end's replica network as in the lane. The model's block
* runs put .param shp in front of this deck.
vdd vdd 0 {vdd}
vm1 mode1 0 0
vm0 mode0 0 0
vren rep_en 0 {vdd}
* trim bits from one swept code: between two codes each bit moves straight from its level at
* one to its level at the next, so every point of the sweep starts from a near neighbour
vcode code 0 0
bt4 t4 0 v={vdd}*((1 - (v(code) - floor(v(code) + 1e-9)))*(floor((floor(v(code) + 1e-9))/16) - 2*floor((floor(v(code) + 1e-9))/32)) + (v(code) - floor(v(code) + 1e-9))*(floor((floor(v(code) + 1e-9) + 1)/16) - 2*floor((floor(v(code) + 1e-9) + 1)/32)))
bt3 t3 0 v={vdd}*((1 - (v(code) - floor(v(code) + 1e-9)))*(floor((floor(v(code) + 1e-9))/8) - 2*floor((floor(v(code) + 1e-9))/16)) + (v(code) - floor(v(code) + 1e-9))*(floor((floor(v(code) + 1e-9) + 1)/8) - 2*floor((floor(v(code) + 1e-9) + 1)/16)))
bt2 t2 0 v={vdd}*((1 - (v(code) - floor(v(code) + 1e-9)))*(floor((floor(v(code) + 1e-9))/4) - 2*floor((floor(v(code) + 1e-9))/8)) + (v(code) - floor(v(code) + 1e-9))*(floor((floor(v(code) + 1e-9) + 1)/4) - 2*floor((floor(v(code) + 1e-9) + 1)/8)))
bt1 t1 0 v={vdd}*((1 - (v(code) - floor(v(code) + 1e-9)))*(floor((floor(v(code) + 1e-9))/2) - 2*floor((floor(v(code) + 1e-9))/4)) + (v(code) - floor(v(code) + 1e-9))*(floor((floor(v(code) + 1e-9) + 1)/2) - 2*floor((floor(v(code) + 1e-9) + 1)/4)))
bt0 t0 0 v={vdd}*((1 - (v(code) - floor(v(code) + 1e-9)))*(floor((floor(v(code) + 1e-9))/1) - 2*floor((floor(v(code) + 1e-9))/2)) + (v(code) - floor(v(code) + 1e-9))*(floor((floor(v(code) + 1e-9) + 1)/1) - 2*floor((floor(v(code) + 1e-9) + 1)/2)))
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

* The sweep's first point skips the plain Newton start, which fails here after about a hundred
* iterations, and steps gmin in ten fixed decades.
.options noopiter klu gminsteps=10
.control
set noaskquit
* one DC sweep over the 32 codes in quarter steps, read at whole codes: at ss_hot a whole code's
* step took about 200 Newton iterations from its neighbour, a quarter step a few
dc vcode 0 31 0.25
let swept = v(rep1) - v(rep0)
let sw = vector(32)
let k = 0
while k < 32
  let sw[k] = swept[4*k]
  let k = k + 1
end
* figures are echoed after the last analysis: ngspice's notes go to stderr unbuffered and
* would otherwise split a line of the buffered stdout
let k = 0
while k < 32
  let x = sw[k]
  echo "rep_swing_t$&k = $&x"
  let k = k + 1
end
.endc
