replica bench: strength per trim code, trim and shape searched at the slicer input, swing and skew against the pad, rep_en off, power
.include channel/channel.sp
* The pattern starts 0.6 ns in, so that the shape search's first reading, 0.75 UI before the pad's
* falling crossing, lies inside the run
.param ui=625p t1=0.6n
.param copies=1

* The strength copies and the bench circuit are loaded in turn (.if on copies, alterparam and
* reset), because the copies made every transient a third slower
.options klu gminsteps=0

* Trim bits of a copy's code c = n + f (0 <= f < 1): each bit moves linearly from its value at n to
* its value at n + 1, so a DC sweep in half codes reaches every code in small steps. Whole-code
* jumps of several bits do not converge at ss_hot and fall back to gmin stepping at every point.
.func tbit(n, f, w) {(floor(n/w + 1e-6) - 2*floor(n/(2*w) + 1e-6))*(1 - f) + (floor((n + 1)/w + 1e-6) - 2*floor((n + 1)/(2*w) + 1e-6))*f}

* SUPPLIES AND SHARED CODES
vdd vdd 0 {vdd}
vss vss 0 0
vsc sc 0 -1
vs2 shp2 0 0
vs1 shp1 0 {vdd}
vs0 shp0 0 {vdd}
vm1 mode1 0 0
vm0 mode0 0 0

.if (copies == 1)

* STRENGTH: legs alone with rep held at vdd/2, copy a sending 1 and copy b sending 0, at trim
* code 2*sc in half codes
btc tc 0 v = pwl(v(sc), 0,0, 31,31)
bcl cl 0 v = floor(v(tc))
bcf cf 0 v = v(tc) - floor(v(tc))
bc0 ctrim0 0 v = {vdd}*tbit(v(cl), v(cf), 1)
bc1 ctrim1 0 v = {vdd}*tbit(v(cl), v(cf), 2)
bc2 ctrim2 0 v = {vdd}*tbit(v(cl), v(cf), 4)
bc3 ctrim3 0 v = {vdd}*tbit(v(cl), v(cf), 8)
bc4 ctrim4 0 v = {vdd}*tbit(v(cl), v(cf), 16)
vrenc renc 0 {vdd}
vpga pga 0 0
vnga nga 0 0
xrepa pga nga renc ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 shp2 shp1 shp0 mode1 mode0 repa vdd vss repdrv
vra repa 0 {vdd/2}
vpgb pgb 0 {vdd}
vngb ngb 0 {vdd}
xrepb pgb ngb renc ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 shp2 shp1 shp0 mode1 mode0 repb vdd vss repdrv
vrb repb 0 {vdd/2}

.else

* SUPPLIES OF THE BENCH CIRCUIT
vdr vdr 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias 50u

* NEAR STATE AND REPLICA ENABLE from one swept index sc (-1: transients; 0, 1: near 0 and 1;
* 2, 3: rep_en off at near 1 and 0). The trim bits are plain sources set by alter: bits from
* expressions of a swept source made every operating point's source stepping walk the codes
bofs din din0 v = {vdd}*pwl(v(sc), -1,0, 0,-1, 1,0, 2,0, 3,-1)
bren rep_en 0 v = {vdd}*pwl(v(sc), -1,1, 1,1, 2,0, 3,0)
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* CODES
vz3 drv_z3 0 0
vz2 drv_z2 0 {vdd}
vz1 drv_z1 0 {vdd}
vz0 drv_z0 0 {vdd}
vfm1 fmode1 0 {vdd}
vfe fe_en 0 {vdd}
vos4 os4 0 {vdd}

* NEAR DATA: static 1, then 0^6 1^6 on the UI grid, as in the hybrid bench
vsrc din0 0 pwl(0 {vdd} {t1} {vdd} {t1+30p} 0 {t1+6*ui} 0 {t1+6*ui+30p} {vdd})
rsrc din din2 100
xbp1 db1 din2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn1 db1 din2 vss vss sg13_lv_nmos w=1u l=0.13u
xbp2 d_tx db1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xbn2 d_tx db1 vss vss sg13_lv_nmos w=2u l=0.13u
cw_dtx d_tx 0 4f

* NEAR END: the replica on its own supply, the front-end loaded by both slicers in reset
xtx d_tx mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pad pg ng tx_ref vdd vss txdrv
xesd pad vdd vss pad_esd
cpm pad 0 98f
xrep pg ng rep_en trim4 trim3 trim2 trim1 trim0 shp2 shp1 shp0 mode1 mode0 rep vdr vss repdrv
xfe pad rep tx_ref shp2 shp1 shp0 fe_en ibias vsp vsn vdd vss fe
cw_txref tx_ref 0 8f
vck cks 0 0
rck cks ck 100
xse vsp vsn ck os4 vss vss vss vss ibias qe qeb vdd vss slicer
xso vsp vsn ck os4 vss vss vss vss ibias qo qob vdd vss slicer
cqe qe 0 5f
cqeb qeb 0 5f
cqo qo 0 5f
cqob qob 0 5f

* CHANNEL AND FAR END: a driver parked mid, with its pad and a test current for its resistance
xch pad fpad chan1
itf 0 fpad dc 0
vfi fpad fpadd 0
xfar vss fmode1 vss drv_z3 drv_z2 drv_z1 drv_z0 fpadd fpg fng ftr vdd vss txdrv
xfesd fpad vdd vss pad_esd
cfpm fpad 0 98f

.endif

.control
set num_threads=1

* STRENGTH: output conductance of the legs as a share of code 16's, from the copies alone. They keep
* gmin stepping, since alone at ss_hot they stop on a NaN at the replica's junction without it. The
* tight reltol is for the half-code walk, which otherwise leaves the whole codes 0.4 % of a step off
option gminsteps=1 reltol=1e-6
dc vsc 0 31 0.5
let vh = v(vdd)[0]
let gpu = vector(32)
let gpd = vector(32)
let kk = 0
while kk < 32
  let gpu[kk] = abs(i(vra)[2*kk]/(v(vdd)[2*kk] - v(repa)[2*kk]))
  let gpd[kk] = abs(i(vrb)[2*kk]/v(repb)[2*kk])
  let kk = kk + 1
end
let npu = gpu/gpu[16]
let npd = gpd/gpd[16]
let rng_pu = 100*(npu[31] - 1)
let rng_pu0 = 100*(1 - npu[0])
let rng_pd = 100*(npd[31] - 1)
let rng_pd0 = 100*(1 - npd[0])
let trim_range_pct = min(min(rng_pu, rng_pu0), min(rng_pd, rng_pd0))
let spu = 100*(npu[1,31] - npu[0,30])
let spd = 100*(npd[1,31] - npd[0,30])
let trim_step_pct = max(vecmax(spu), vecmax(spd))
let step_min_pct = min(vecmin(spu), vecmin(spd))
let g16pu = gpu[16]
let g16pd = gpd[16]
echo "replica strength at code 16: PU $&g16pu S, PD $&g16pd S"
echo "ends: PU +$&rng_pu / -$&rng_pu0 %, PD +$&rng_pd / -$&rng_pd0 %; smallest step $&step_min_pct %"
echo "trim_range_pct = $&trim_range_pct"
echo "trim_step_pct = $&trim_step_pct"
set vhs = "$&vh"
destroy all

* BENCH CIRCUIT. An analysis that leaves no data is run again with gmin stepping; an aborted
* analysis still leaves a plot, so the check counts its points. Below 0 C (ff_cold, and ss at -40 C,
* a crossing outside CI) source stepping finds no operating point of this circuit, and a failed try
* voids the run, so there gmin stepping is on from the start (gs = 1)
alterparam copies = 0
reset
setplot const
let vh = $vhs
let gs = 0
if $temp < 0
  let gs = 1
end
option gminsteps=$&gs reltol=1e-3
let half = vh/2
let ui = 625e-12

* FAR END CODE: its park-mid resistance at drv_z 7 from a test current at its pad, then legs counted
dc itf 0 1m 1m
set runplot = $curplot
setplot const
let npts = 0
let npts = length({$runplot}.fpad)
if npts < 2
  echo "retrying with gmin stepping"
  option gminsteps=1
  dc itf 0 1m 1m
  set runplot = $curplot
  setplot const
  option gminsteps=$&gs
end
setplot $runplot
let rfar7 = abs((v(fpad)[1] - v(fpad)[0])/(i(vfi)[1] - i(vfi)[0]))
set rfs = "$&rfar7"
destroy all
setplot const
let rfar7 = $rfs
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
alter vz3 dc = b3*vh
alter vz2 dc = b2*vh
alter vz1 dc = b1*vh
alter vz0 dc = (zc - 8*b3 - 4*b2 - 2*b1)*vh
echo "far end park-mid resistance at drv_z 7: $&rfar7 ohm; drv_z $&zc"

* MATCHED TRIM: c1 - c0 at the slicer input from the static levels, to a sign change between
* neighbouring codes, keeping the better, as the hybrid bench's search ends. Each probe goes to the
* code below the zero of the line through the last two (the first with 6 mV a code), inside the
* codes still open. The first probe, at code 16, also reads rep with rep_en off. Separate operating
* points cost half of a sweep through them, whose steps of the near state fall back to stepping
let dtr = vector(32)
let yv = vector(4)
let rv = vector(4)
let lo = -1
let hi = 32
let cc = 16
let prev = -1
let probes = 0
while hi - lo > 1
  setplot const
  let b4 = floor(cc/16 + 1e-6)
  let b3 = floor(cc/8 + 1e-6) - 2*b4
  let b2 = floor(cc/4 + 1e-6) - 4*b4 - 2*b3
  let b1 = floor(cc/2 + 1e-6) - 8*b4 - 4*b3 - 2*b2
  alter vt4 dc = b4*vh
  alter vt3 dc = b3*vh
  alter vt2 dc = b2*vh
  alter vt1 dc = b1*vh
  alter vt0 dc = (cc - 16*b4 - 8*b3 - 4*b2 - 2*b1)*vh
  let last = 1
  if probes = 0
    let last = 3
  end
  let pt = 0
  while pt <= last
    alter vsc dc = pt
    setplot const
    op
    set runplot = $curplot
    setplot const
    let npts = 0
    let npts = length({$runplot}.rep)
    if npts < 1
      echo "retrying with gmin stepping"
      option gminsteps=1
      op
      set runplot = $curplot
      setplot const
      option gminsteps=$&gs
      setplot $runplot
    else
      setplot $runplot
    end
    let tmp = v(vsp) - v(vsn)
    set ys = "$&tmp"
    let tmp = v(rep)
    set rs = "$&tmp"
    destroy all
    setplot const
    let yv[pt] = $ys
    let rv[pt] = $rs
    let pt = pt + 1
  end
  let dds = 1000*(yv[1] - yv[0])
  if probes = 0
    let offs = 1000*max(abs(rv[2] - vh/2), abs(rv[3] - vh/2))
  end
  let dtr[cc] = dds
  let dshow = dtr[cc]
  echo "trim $&cc: c1 - c0 = $&dshow mV"
  if dtr[cc] < 0
    let hi = cc
  else
    let lo = cc
  end
  let probes = probes + 1
  let slope = 6
  if prev >= 0
    if (dtr[prev] - dtr[cc])/(cc - prev) > 0
      let slope = (dtr[prev] - dtr[cc])/(cc - prev)
    end
  end
  let zero = cc + dtr[cc]/slope
  if lo >= 0
    if hi <= 31
      let zero = lo + dtr[lo]*(hi - lo)/(dtr[lo] - dtr[hi])
    end
  end
  let prev = cc
  let cc = floor(zero)
  if cc <= lo
    let cc = lo + 1
  end
  if cc >= hi
    let cc = hi - 1
  end
end
let trim = hi
if hi > 31
  let trim = lo
end
if lo >= 0
  if hi <= 31
    if abs(dtr[lo]) < abs(dtr[hi])
      let trim = lo
    end
  end
end
let rep_off_error_mv = offs
echo "rep_off_error_mv = $&rep_off_error_mv"
echo "trim_probes = $&probes"
let b4 = floor(trim/16 + 1e-6)
let b3 = floor(trim/8 + 1e-6) - 2*b4
let b2 = floor(trim/4 + 1e-6) - 4*b4 - 2*b3
let b1 = floor(trim/2 + 1e-6) - 8*b4 - 4*b3 - 2*b2
alter vt4 dc = b4*vh
alter vt3 dc = b3*vh
alter vt2 dc = b2*vh
alter vt1 dc = b1*vh
alter vt0 dc = (trim - 16*b4 - 8*b3 - 4*b2 - 2*b1)*vh
alter vsc dc = -1

* SHAPE: the node level from the replica's scale and the branch index as the hybrid bench takes it. The
* logic probes every branch index and keeps the one whose four swings around the echo's crossing, with
* zero on either side, have the least total variation, the lower index on a tie. The chosen probe is
* the one the post script reads. A transient after a transient starts from the right state on this
* single line, so the codes are set by alter without a reset
let lev = 0
if (29 + trim)*125 > (148 + 5*zc)*34
  let lev = 1
end
compose order values 2 3 1 0
let tv = vector(4)
let sw = vector(4)
let probes = 0
while probes < 4
  setplot const
  let bi = order[probes]
  let ss = 4*lev + bi
  let s2 = floor(ss/4 + 1e-6)
  let s1 = floor(ss/2 + 1e-6) - 2*s2
  alter vs2 dc = s2*vh
  alter vs1 dc = s1*vh
  alter vs0 dc = (ss - 4*s2 - 2*s1)*vh
  tran 5p 8.4n 0 20p
  set runplot = $curplot
  setplot const
  let npts = 0
  let npts = length({$runplot}.rep)
  if npts < 2
    echo "retrying with gmin stepping"
    option gminsteps=1
    tran 5p 8.4n 0 20p
    set runplot = $curplot
    setplot const
    option gminsteps=$&gs
    setplot $runplot
  else
    setplot $runplot
  end
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  set sfx = "$&ss"
  set fname = "replica_shp{$sfx}.txt"
  wrdata $fname v(pad) v(rep) v(vdr) i(vdr)
  meas tran tfall when v(pad)=$&half fall=1
  meas tran trise when v(pad)=$&half rise=1
  let vdiff = v(vsp) - v(vsn)
  set swings = ( )
  let k = 0
  while k < 4
    let at_fall = tfall + (k - 0.75)*ui
    let at_rise = trise + (k - 0.75)*ui
    meas tran vfall find vdiff at=$&at_fall
    meas tran vrise find vdiff at=$&at_rise
    let swing = 1000*(vrise - vfall)
    set swings = ( $swings "$&swing" )
    let k = k + 1
  end
  destroy all
  setplot const
  let sw[0] = $swings[1]
  let sw[1] = $swings[2]
  let sw[2] = $swings[3]
  let sw[3] = $swings[4]
  let tv[bi] = abs(sw[0]) + abs(sw[1] - sw[0]) + abs(sw[2] - sw[1]) + abs(sw[3] - sw[2]) + abs(sw[3])
  let tvshow = tv[bi]
  echo "shp $&ss: total variation $&tvshow mV at trim $&trim"
  let probes = probes + 1
end
let bi = 0
let k = 1
while k < 4
  if tv[k] < tv[bi]
    let bi = k
  end
  let k = k + 1
end
let shp = 4*lev + bi
set sfx = "$&shp"
set calname = "replica_shp{$sfx}.txt"
echo "cal_file = $calname" > replica_codes.txt
echo "trim_code = $&trim"
echo "shp_code = $&shp"
echo "shape_probes = $&probes"
echo "drv_z_code = $&zc"
quit
.endc
.end
