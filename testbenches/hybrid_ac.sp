hybrid_ac bench: slicer-input residual against the replica-off response in AC, 10 MHz to 1.2 GHz, at the searched codes
.include channel/channel.sp
* The pattern starts 0.6 ns in, so that the shape search's first reading, 0.75 UI before the pad's
* falling crossing, lies inside the run
.param ui=625p t1=0.6n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
ib vddb ibias 50u
.options klu gminsteps=0

* OPERATING POINTS: one swept index sc sets the near state and DC test currents into pad and rep, so
* a DC sweep walks them from one solution to the next (0: near 0; 1: near 1; 2, 3: pad and rep
* currents at near 1; 4, 5: rep and pad currents at near 0; 6: near 0 again). At sc = -1 the near end
* sends the shape search's pattern. A B source's pwl goes on along its end segments, and two in one
* expression read wrong, so each table has one source and ends flat where the index can reach
vsc sc 0 -1
vpat pat 0 pwl(0 {vdd} {t1} {vdd} {t1+30p} 0 {t1+6*ui} 0 {t1+6*ui+30p} {vdd})
bsend send 0 v = pwl(v(sc), -2,1, -1,1, 0,0, 1,0)
blev lev 0 v = {vdd}*pwl(v(sc), -1,0, 0,0, 1,1, 3,1, 4,0, 6,0, 7,0)
bdin din 0 v = v(send)*v(pat) + (1 - v(send))*v(lev)
vdip dip 0 1m                $ test current into pad in A, as a voltage the control block can read
vdir dir 0 0.25m             $ test current into rep
bip 0 pad i = v(dip)*pwl(v(sc), -1,0, 1,0, 2,1, 3,0, 4,0, 5,1, 6,0)
bir 0 rep i = v(dir)*pwl(v(sc), -1,0, 2,0, 3,1, 4,1, 5,0, 6,0)

* AC EXCITATION: Norton currents of the own step into pad and rep, set from the operating points
iacp 0 pad dc 0 ac 0
iacr 0 rep dc 0 ac 0

* CODES (the trim bits are plain sources set by alter: bits from expressions of a swept source made
* every operating point's source stepping walk the codes)
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vz3 drv_z3 0 0
vz2 drv_z2 0 {vdd}
vz1 drv_z1 0 {vdd}
vz0 drv_z0 0 {vdd}
vs2 shp2 0 0
vs1 shp1 0 {vdd}
vs0 shp0 0 {vdd}
vm1 mode1 0 0
vm0 mode0 0 0
vfm1 fmode1 0 {vdd}
vren rep_en 0 {vdd}
vfe fe_en 0 {vdd}
vos4 os4 0 {vdd}

* NEAR DATA: static, or the search's pattern, through a serialiser-like buffer
rsrc din din2 100
xbp1 db1 din2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn1 db1 din2 vss vss sg13_lv_nmos w=1u l=0.13u
xbp2 d_tx db1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xbn2 d_tx db1 vss vss sg13_lv_nmos w=2u l=0.13u
cw_dtx d_tx 0 4f

* NEAR END: both slicers in reset (an evaluating latch has no defined DC state)
xtx d_tx mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pad pg ng tx_ref vdd vss txdrv
xesd pad vdd vss pad_esd
cpm pad 0 98f
xrep pg ng rep_en trim4 trim3 trim2 trim1 trim0 shp2 shp1 shp0 mode1 mode0 rep vdd vss repdrv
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

* CHANNEL: the lane on line 2, quiet neighbours terminated at both ends
xch nb1 pad nb3 fb1 fpad fb3 chan3
rn1 nb1 0 50
cn1 nb1 0 150f
rn3 nb3 0 50
cn3 nb3 0 150f
rf1 fb1 0 50
cf1 fb1 0 150f
rf3 fb3 0 50
cf3 fb3 0 150f

* FAR END: a driver parked mid, with its pad and a test current for its resistance
itf 0 fpad dc 0
vfi fpad fpadd 0
xfar vss fmode1 vss drv_z3 drv_z2 drv_z1 drv_z0 fpadd fpg fng ftr vdd vss txdrv
xfesd fpad vdd vss pad_esd
cfpm fpad 0 98f

.control
set num_threads=1

* FAR END CODE: its park-mid resistance at drv_z 7 from a test current at its pad, then legs counted.
* An analysis that leaves no data is run again with gmin stepping; an aborted analysis still leaves
* a plot, so each check counts its points
setplot const
let gs = 0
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
let vh = v(vdd)[0]
let rfar7 = abs((v(fpad)[1] - v(fpad)[0])/(i(vfi)[1] - i(vfi)[0]))
set vhs = "$&vh"
set rfs = "$&rfar7"
destroy all
setplot const
let vh = $vhs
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

* STRENGTH: c1 - c0 at the slicer input from the static levels, to a sign change between
* neighbouring codes, keeping the better, as the hybrid bench's search ends. Each probe goes to the
* code below the zero of the line through the last two (the first with 6 mV a code), inside the
* codes still open. Separate operating points cost half of a sweep through them, whose steps of the
* near state fall back to stepping
let dtr = vector(32)
let yv = vector(2)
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
  let pt = 0
  while pt <= 1
    alter vsc dc = pt
    setplot const
    op
    set runplot = $curplot
    setplot const
    let npts = 0
    let npts = length({$runplot}.vsp)
    if npts < 1
      echo "retrying with gmin stepping"
      option gminsteps=1
      op
      set runplot = $curplot
      setplot const
      option gminsteps=$&gs
    end
    setplot $runplot
    let tmp = v(vsp) - v(vsn)
    set ys = "$&tmp"
    destroy all
    setplot const
    let yv[pt] = $ys
    let pt = pt + 1
  end
  let dtr[cc] = 1000*(yv[1] - yv[0])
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
echo "trim_code = $&trim"
echo "trim_probes = $&probes"
let b4 = floor(trim/16 + 1e-6)
let b3 = floor(trim/8 + 1e-6) - 2*b4
let b2 = floor(trim/4 + 1e-6) - 4*b4 - 2*b3
let b1 = floor(trim/2 + 1e-6) - 8*b4 - 4*b3 - 2*b2
let b0 = trim - 16*b4 - 8*b3 - 4*b2 - 2*b1
alter vt4 dc = b4*vh
alter vt3 dc = b3*vh
alter vt2 dc = b2*vh
alter vt1 dc = b1*vh
alter vt0 dc = b0*vh
set tbs = ( "$&b4" "$&b3" "$&b2" "$&b1" "$&b0" )
alter vsc dc = -1

* SHAPE: the hybrid bench's search, the node level from the replica's scale and then every branch
* index probed on pattern runs, keeping the one whose four swings around the echo's crossing, with zero
* on either side, have the least total variation, the lower index on a tie. An operating point after a
* transient is wrong on this channel (pad at 2.09 V; its coupled lines seem to keep the last
* transient's state), so every probe after the first follows a reload and the codes are set again
let half = vh/2
let ui = 625e-12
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
  if probes > 0
    reset
    setplot const
    option gminsteps=$&gs
    let b3 = floor(zc/8 + 1e-6)
    let b2 = floor(zc/4 + 1e-6) - 2*b3
    let b1 = floor(zc/2 + 1e-6) - 4*b3 - 2*b2
    alter vz3 dc = b3*vh
    alter vz2 dc = b2*vh
    alter vz1 dc = b1*vh
    alter vz0 dc = (zc - 8*b3 - 4*b2 - 2*b1)*vh
    alter vt4 dc = $tbs[1]*vh
    alter vt3 dc = $tbs[2]*vh
    alter vt2 dc = $tbs[3]*vh
    alter vt1 dc = $tbs[4]*vh
    alter vt0 dc = $tbs[5]*vh
    alter vsc dc = -1
  end
  let s2 = floor(ss/4 + 1e-6)
  let s1 = floor(ss/2 + 1e-6) - 2*s2
  alter vs2 dc = s2*vh
  alter vs1 dc = s1*vh
  alter vs0 dc = (ss - 4*s2 - 2*s1)*vh
  setplot const
  tran 5p 7.2n 0 20p
  set runplot = $curplot
  setplot const
  let npts = 0
  let npts = length({$runplot}.vsp)
  if npts < 2
    echo "retrying with gmin stepping"
    option gminsteps=1
    tran 5p 7.2n 0 20p
    set runplot = $curplot
    setplot const
    option gminsteps=$&gs
  end
  setplot $runplot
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
echo "shp_code = $&shp"
echo "shape_probes = $&probes"

* The circuit is reloaded and the codes set again before the operating points and AC runs. Their
* reltol is tight because the Norton currents come from differences of operating points, which at
* 1e-3 moved both AC figures by 0.035 dB
reset
setplot const
option reltol=1e-6 gminsteps=$&gs
let b3 = floor(zc/8 + 1e-6)
let b2 = floor(zc/4 + 1e-6) - 2*b3
let b1 = floor(zc/2 + 1e-6) - 4*b3 - 2*b2
alter vz3 dc = b3*vh
alter vz2 dc = b2*vh
alter vz1 dc = b1*vh
alter vz0 dc = (zc - 8*b3 - 4*b2 - 2*b1)*vh
alter vt4 dc = $tbs[1]*vh
alter vt3 dc = $tbs[2]*vh
alter vt2 dc = $tbs[3]*vh
alter vt1 dc = $tbs[4]*vh
alter vt0 dc = $tbs[5]*vh
let s2 = floor(shp/4 + 1e-6)
let s1 = floor(shp/2 + 1e-6) - 2*s2
alter vs2 dc = s2*vh
alter vs1 dc = s1*vh
alter vs0 dc = (shp - 4*s2 - 2*s1)*vh

* NORTON CURRENTS: the step's levels and the DC impedances at each near state, so that the AC
* response at low frequency equals the static step of pad and of rep
dc vsc 1 6 1
set runplot = $curplot
setplot const
let npts = 0
let npts = length({$runplot}.pad)
if npts < 6
  echo "retrying with gmin stepping"
  option gminsteps=1
  dc vsc 1 6 1
  set runplot = $curplot
  setplot const
  option gminsteps=$&gs
end
setplot $runplot
let vp = v(pad)
let vr = v(rep)
let dip = v(dip)[0]
let dir = v(dir)[0]
let stp = vp[0] - vp[5]
let str = vr[0] - vr[5]
let zpp1 = (vp[1] - vp[0])/dip
let zrp1 = (vr[1] - vr[0])/dip
let zpr1 = (vp[2] - vp[0])/dir
let zrr1 = (vr[2] - vr[0])/dir
let zpr0 = (vp[3] - vp[5])/dir
let zrr0 = (vr[3] - vr[5])/dir
let zpp0 = (vp[4] - vp[5])/dip
let zrp0 = (vr[4] - vr[5])/dip
let det0 = zpp0*zrr0 - zpr0*zrp0
let det1 = zpp1*zrr1 - zpr1*zrp1
let ip0 = (stp*zrr0 - zpr0*str)/det0
let ir0 = (zpp0*str - zrp0*stp)/det0
let ip1 = (stp*zrr1 - zpr1*str)/det1
let ir1 = (zpp1*str - zrp1*stp)/det1
echo "static step: pad $&stp V, rep $&str V; Norton near 0: $&ip0 A, $&ir0 A; near 1: $&ip1 A, $&ir1 A"
set ip0s = "$&ip0"
set ir0s = "$&ir0"
set ip1s = "$&ip1"
set ir1s = "$&ir1"

* AC RUNS at the searched codes: the residual at the slicer input against the pad's share alone (the
* replica's current set to zero, so the front-end stays at its calibrated operating point; rep_en = 0
* would shift its input by some 0.15 V and compress its gain), and rep/pad against E(f), at both near
* states. Results cross from the analysis plots to the constant plot as strings.
setplot const
let rejn = vector(2)
let terrn = vector(2)
let kk = 0
while kk < 2
  if kk = 0
    set ips = $ip0s
    set irs = $ir0s
  else
    set ips = $ip1s
    set irs = $ir1s
  end
  alter vsc dc = kk
  let sgp = 90*(1 - $ips/abs($ips))
  let sgr = 90*(1 - $irs/abs($irs))
  alter @iacp[acmag] = abs($ips)
  alter @iacp[acphase] = $&sgp
  alter @iacr[acphase] = $&sgr
  alter @iacr[acmag] = 0
  ac lin 120 10e6 1.2e9
  let share = mag(v(vsp) - v(vsn))
  set shareplot = $curplot
  alter @iacr[acmag] = abs($irs)
  ac lin 120 10e6 1.2e9
  let rej = vecmin(db({$shareplot}.share/mag(v(vsp) - v(vsn))))
  let tre = vecmax(db(mag(v(rep)/v(pad) - 1)))
  set rejs = "$&rej"
  set tres = "$&tre"
  setplot const
  let rejn[kk] = $rejs
  let terrn[kk] = $tres
  echo "near $&kk at shp $&shp: residual $rejs dB under the pad's share, rep/pad against E(f) $tres dB"
  let kk = kk + 1
end
let shaping_rejection_db = min(rejn[0], rejn[1])
let transfer_error_db = max(terrn[0], terrn[1])
echo "shaping_rejection_db = $&shaping_rejection_db"
echo "transfer_error_db = $&transfer_error_db"
quit
.endc
.end
