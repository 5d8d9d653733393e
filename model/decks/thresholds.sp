* thresholds: each slicer's threshold at the slicer input per offset code
* The front-end is held at its levels with the near end static 0 and the far end at mid (pad,
* rep, tx_ref from bench sources with the drivers' resistances); the far end's share x is added
* at the pad. Slicer E is searched while slicer O loads the front-end held in reset, so the
* partner's decision (a shift held to 1 mV by the slicer bench) is left out. Both slicers are
* the same cell under the same conditions here, so O takes E's thresholds; their mismatch is
* the slicer bench's. Each decision is read just before its clock falls, because the latch
* resolves slowly near its threshold. For each code, halvings of x find the flip and an
* operating point there gives vsp - vsn. The codes are 16, each bit toggled from 16, and 15 as
* a check of the bits' superposition. The model's block runs put .param lpad, lrep, lref and shp
* in front of this deck.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vs2 shp2 0 {vdd*floor(shp/4)}
vs1 shp1 0 {vdd*floor((shp-4*floor(shp/4))/2)}
vs0 shp0 0 {vdd*(shp-2*floor(shp/2))}
* the clock rises 0.1 ns in: the circuit sits at its operating point until then, and each 10 ps
* step of that wait costs as much as one of the decision
vck cks 0 pulse(0 {vdd} 0.1n 30p 30p 595p 1.25n)
rck cks ck 100
vckr ckrs 0 0
rckr ckrs ckr 100

vp ps 0 {lpad}
vx px ps 0
rp px pad 30
vr rs 0 {lrep}
rr rs rep 200
vt ts 0 {lref}
rt ts tref 500
ib vdd ib 50u
xfe pad rep tref shp2 shp1 shp0 hi ib vsp vsn vdd 0 fe
ve4 e4 0 {vdd}
ve3 e3 0 0
ve2 e2 0 0
ve1 e1 0 0
ve0 e0 0 0
xse vsp vsn ck e4 e3 e2 e1 e0 ib qe qbe vdd 0 slicer
xso vsp vsn ckr hi lo lo lo lo ib q2 qb2 vdd 0 slicer

* the deserialiser's flop and wire on each latch output, the front-end's routes (estimates)
cwr tref 0 8f
cwp vsp 0 3f
cwn vsn 0 3f
cqe qe 0 5f
cqbe qbe 0 5f
cq2 q2 0 5f
cqb2 qb2 0 5f

* The front-end's operating points need gmin stepping: going to it at once saves about a hundred
* plain Newton iterations a point. Source stepping alone is four times faster but found no point
* for the own run at ff_cold.
.options noopiter klu
.control
set noaskquit
op
let vv = v(vdd)
let v0 = v(vsp) - v(vsn)
setplot const
let vh = op1.vv
let vin0 = op1.v0
alter vx dc = 0.02
op
let v1 = v(vsp) - v(vsn)
setplot const
let gain = (op2.v1 - vin0)/0.02
* code 16: nine halvings of +-75 mV at the slicer input around x where vsp - vsn is zero; each
* other code: eight halvings around x16 + (code - 16) * step, within 3 mV plus 0.4 of the
* expected move either side, because the step from 16 to 17 can be 30 % below the DAC's average
* (its upper bits are thermometer-coded); the step is guessed at 3.4 mV, then taken from code 17
let xc = -vin0/gain
let span = 0.075/abs(gain)
let step = 0.0034/gain
let x16 = xc
let codes = vector(7)
let found = vector(7)
let outside = 0
let n = 0
destroy all
foreach c 16 17 18 20 24 0 15
  setplot const
  let rr = $c
  let bb = floor(rr/16)
  alter ve4 dc = bb*vh
  let rr = rr - 16*bb
  let bb = floor(rr/8)
  alter ve3 dc = bb*vh
  let rr = rr - 8*bb
  let bb = floor(rr/4)
  alter ve2 dc = bb*vh
  let rr = rr - 4*bb
  let bb = floor(rr/2)
  alter ve1 dc = bb*vh
  let rr = rr - 2*bb
  alter ve0 dc = rr*vh
  let centre = x16 + ($c - 16)*step
  let half = 0.003/abs(gain) + 0.4*abs(($c - 16)*step)
  let halvings = 8
  if $c = 16
    let centre = xc
    let half = span
    let halvings = 9
  end
  if $c = 17
    let half = 0.006/abs(gain)
  end
* a threshold found on the window's edge is searched again in a window three times as wide,
* with two more halvings: at ff 1.14 V 125 C code 0's lay 0.1 mV beyond the first window
  let tries = 0
  while tries < 2
    let lo = centre - half
    let hi = centre + half
    let k = 0
    while k < halvings
      setplot const
      let x = (lo + hi)/2
      alter vx dc = x
      tran 10p 0.7n
      let de = v(qe)[length(v(qe)) - 1]
      set dev = "$&de"
      destroy all
      setplot const
* a decision of 1 puts the threshold below x
      if $dev > vh/2
        let hi = x
      else
        let lo = x
      end
      let k = k + 1
    end
    let x = (lo + hi)/2
    let tries = tries + 1
    if abs(x - centre) > 0.99*half
      if tries = 1
        let half = 3*half
        let halvings = halvings + 2
      end
    else
      let tries = 2
    end
  end
  alter vx dc = x
  op
  let te = v(vsp) - v(vsn)
  set tev = "$&te"
  destroy all
  setplot const
  if abs(x - centre) > 0.99*half
    let outside = outside + 1
  end
  if $c = 16
    let x16 = x
  end
  if $c = 17
    let step = x - x16
  end
  let codes[n] = $c
  let found[n] = $tev
  let n = n + 1
end
* figures are echoed after the last analysis: ngspice's notes go to stderr unbuffered and
* would otherwise split a line of the buffered stdout
echo "fe_gain_near0 = $&gain"
if outside > 0
  echo "error: $&outside thresholds lie outside the search window"
end
let n = 0
while n < 7
  let c = codes[n]
  let x = found[n]
  echo "threshold_c$&c = $&x"
  let n = n + 1
end
.endc
