* hybrid: echo rejection at the slicer input, trim and shape searched in the run, worst over the phase
.include channel/channel.sp
.param ui=625p t1=1n farz=-1 nearz=-1 farm=0
.param cz=7 cf=7 ct=16 cs=3 cren=1 ckick=0
* abstol and vntol at 1 nA and 10 uV take a fifth fewer Newton iterations than the defaults, with
* the residual at every phase within 0.1 mV
.options klu reltol=2e-3 gminsteps=0 abstol=1e-9 vntol=1e-5

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
ib vddb ibias 50u

* NEAR DATA: static 1, then 0^6 1^6 on the UI grid; vofs sets the static level of the operating points
vsrc din0 0 pwl(0 {vdd} {t1} {vdd} {t1+30p} 0 {t1+6*ui} 0 {t1+6*ui+30p} {vdd})
vofs din din0 0
rsrc din din2 100
xbp1 db1 din2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn1 db1 din2 vss vss sg13_lv_nmos w=1u l=0.13u
xbp2 d_tx db1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xbn2 d_tx db1 vss vss sg13_lv_nmos w=2u l=0.13u
cw_dtx d_tx 0 4f

* CODES (bench sources from parameters; the control block sets them with alterparam and reset)
vm1 mode1 0 0
vm0 mode0 0 0
vz3 drv_z3 0 {vdd*floor(cz/8)}
vz2 drv_z2 0 {vdd*floor((cz-8*floor(cz/8))/4)}
vz1 drv_z1 0 {vdd*floor((cz-4*floor(cz/4))/2)}
vz0 drv_z0 0 {vdd*(cz-2*floor(cz/2))}
vf3 fz3 0 {vdd*floor(cf/8)}
vf2 fz2 0 {vdd*floor((cf-8*floor(cf/8))/4)}
vf1 fz1 0 {vdd*floor((cf-4*floor(cf/4))/2)}
vf0 fz0 0 {vdd*(cf-2*floor(cf/2))}
vt4 trim4 0 {vdd*floor(ct/16)}
vt3 trim3 0 {vdd*floor((ct-16*floor(ct/16))/8)}
vt2 trim2 0 {vdd*floor((ct-8*floor(ct/8))/4)}
vt1 trim1 0 {vdd*floor((ct-4*floor(ct/4))/2)}
vt0 trim0 0 {vdd*(ct-2*floor(ct/2))}
vs2 shp2 0 {vdd*floor(cs/4)}
vs1 shp1 0 {vdd*floor((cs-4*floor(cs/4))/2)}
vs0 shp0 0 {vdd*(cs-2*floor(cs/2))}
vren rep_en 0 {vdd*cren}
vfe fe_en 0 {vdd}

* NEAR END
xtx d_tx mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pad pg ng tx_ref vdd vss txdrv
xrep pg ng rep_en trim4 trim3 trim2 trim1 trim0 shp2 shp1 shp0 mode1 mode0 rep vdd vss repdrv
xesd pad vdd vss pad_esd
cpm pad 0 98f
xfe pad rep tx_ref shp2 shp1 shp0 fe_en ibias vsp vsn vdd vss fe
cw_txref tx_ref 0 8f

* SLICERS: E evaluating and O in reset, as at a sampling instant; one run clocks both at 800 MHz.
* The held clocks are plain sources, because a pulse source cuts the time step at its corners
.if (ckick == 1)
vcke ckes 0 pulse(0 {vdd} {t1+0.25*ui} 30p 30p 595p 1.25n)
vcko ckos 0 pulse({vdd} 0 {t1+0.25*ui} 30p 30p 595p 1.25n)
.else
vcke ckes 0 {vdd}
vcko ckos 0 0
.endif
rcke ckes cke 100
rcko ckos cko 100
xse vsp vsn cke vdd 0 0 0 0 ibias qe qeb vdd vss slicer
xso vsp vsn cko vdd 0 0 0 0 ibias qo qob vdd vss slicer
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

* FAR END: a driver parked mid at the near driver's code (farz >= 0 sets its own), with its pad,
* or with farm = 1 the specification's far end, vdd/2 through 50 ohm with 150 fF
vfi fpad fpadd 0
vfm1 fm1 0 {vdd}
vfz fzs 0 {farz}
rfz fzs 0 1meg
vnz nzs 0 {nearz}
rnz nzs 0 1meg
vfmd fmds 0 {farm}
rfmd fmds 0 1meg
.if (farm == 1)
vfmid fmid 0 {vdd/2}
rfar fpadd fmid 50
cfar fpad 0 150f
.else
xfar 0 fm1 vss fz3 fz2 fz1 fz0 fpadd fpg fng ftr vdd vss txdrv
xfesd fpad vdd vss pad_esd
cfpm fpad 0 98f
.endif

.control
set num_threads=1

* An operating point after a transient is wrong on this channel (ngspice keeps the coupled lines'
* last integration coefficient in their DC load), so every analysis that follows a transient comes
* after alterparam and reset, which keep the mismatch draw. Options are set in the netlist because
* reset drops those set here. Operating points start without gmin stepping, which costs about 60 %
* of the run; an analysis that leaves no data is run again with it, because one mismatch sample's
* operating point failed on the replica's junction without it. An aborted analysis still leaves a
* plot, so each check counts its points. Below 0 C at the low supply (ss at -40 C, a crossing outside
* CI) source stepping finds no operating point, and a failed try voids the run, so there gmin
* stepping is on from the start (gs = 1)
setplot const
let vv = @vdd[dc]
let gs = 0
if $temp < 0
  if vv < 1.2
    let gs = 1
  end
end
option gminsteps=$&gs
let nvv = -vv
let half = vv/2
let ui = 625e-12
let farz = @vfz[dc]
let dtr = vector(32)

* FAR DRIVER: R_out at drv_z 7 from the near end's static 1 and 0, then the code nearest 50 ohm
setplot const
dc vofs 0 $&nvv $&nvv
set runplot = $curplot
setplot const
let npts = 0
let npts = length({$runplot}.vsp)
if npts < 2
  echo "retrying with gmin stepping"
  option gminsteps=1
  dc vofs 0 $&nvv $&nvv
  set runplot = $curplot
  setplot const
  option gminsteps=$&gs
end
setplot $runplot
let tmp = (v(fpad)[0] - v(fpad)[1])/(i(vfi)[0] - i(vfi)[1])
set rfs = "$&tmp"
destroy all
setplot const
let rfar7 = abs($rfs)
let zc = floor(((148 + 5*7)*rfar7/50 - 148)/5 + 0.5)
if zc < 0
  let zc = 0
end
if zc > 15
  let zc = 15
end
let nearz = @vnz[dc]
if nearz >= 0
  let zc = nearz
end
let fc = zc
if farz >= 0
  let fc = farz
end
let b3 = floor(zc/8)
let b2 = floor((zc - 8*b3)/4)
let b1 = floor((zc - 8*b3 - 4*b2)/2)
alter vz3 dc = b3*vv
alter vz2 dc = b2*vv
alter vz1 dc = b1*vv
alter vz0 dc = (zc - 8*b3 - 4*b2 - 2*b1)*vv
let b3 = floor(fc/8)
let b2 = floor((fc - 8*b3)/4)
let b1 = floor((fc - 8*b3 - 4*b2)/2)
alter vf3 dc = b3*vv
alter vf2 dc = b2*vv
alter vf1 dc = b1*vv
alter vf0 dc = (fc - 8*b3 - 4*b2 - 2*b1)*vv
alterparam cz = $&zc
alterparam cf = $&fc

* STRENGTH: c1 - c0 from the static levels near 1 and near 0, to a sign change between neighbouring
* codes, keeping the better. The first probe is code 18, where tt and its mismatch samples land
* within a code. Each next probe goes to the code below the zero of the line through the last two
* (the first with 6 mV a code), inside the codes still open
let lo = -1
let hi = 32
let cc = 18
let prev = -1
let probes = 0
while hi - lo > 1
  setplot const
  let b4 = floor(cc/16)
  let b3 = floor((cc - 16*b4)/8)
  let b2 = floor((cc - 16*b4 - 8*b3)/4)
  let b1 = floor((cc - 16*b4 - 8*b3 - 4*b2)/2)
  alter vt4 dc = b4*vv
  alter vt3 dc = b3*vv
  alter vt2 dc = b2*vv
  alter vt1 dc = b1*vv
  alter vt0 dc = (cc - 16*b4 - 8*b3 - 4*b2 - 2*b1)*vv
  dc vofs 0 $&nvv $&nvv
  set runplot = $curplot
  setplot const
  let npts = 0
  let npts = length({$runplot}.vsp)
  if npts < 2
    echo "retrying with gmin stepping"
    option gminsteps=1
    dc vofs 0 $&nvv $&nvv
    set runplot = $curplot
    setplot const
    option gminsteps=$&gs
  end
  setplot $runplot
  let y = v(vsp) - v(vsn)
  let tmpd = 1000*(y[0] - y[1])
  let tmpr = (v(fpad)[0] - v(fpad)[1])/(i(vfi)[0] - i(vfi)[1])
  set dds = "$&tmpd"
  set rcs = "$&tmpr"
  destroy all
  setplot const
  let rfar = abs($rcs)
  let dtr[cc] = $dds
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
let b4 = floor(trim/16)
let b3 = floor((trim - 16*b4)/8)
let b2 = floor((trim - 16*b4 - 8*b3)/4)
let b1 = floor((trim - 16*b4 - 8*b3 - 4*b2)/2)
alter vt4 dc = b4*vv
alter vt3 dc = b3*vv
alter vt2 dc = b2*vv
alter vt1 dc = b1*vv
alter vt0 dc = (trim - 16*b4 - 8*b3 - 4*b2 - 2*b1)*vv
alterparam ct = $&trim
echo "trim_probes = $&probes"

* SHAPE: the node level from the replica's scale, as the logic sets shp2: (29 + trim) enabled replica
* legs against (148 + 5 drv_z) main legs above 34/125. Then the logic probes every branch index and
* keeps the one whose four swings around the echo's crossing, with zero on either side, have the least
* total variation, the lower index on a tie. A swing is the slicer-input difference after the rising
* edge less that after the falling edge, at -0.75, 0.25, 1.25 and 2.25 UI from the pad's crossing.
* Index 2 goes first because its probe follows operating points only and needs no reload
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
  alterparam cs = $&ss
  if probes > 0
    reset
    setplot const
    option gminsteps=$&gs
  else
    let s1 = floor(bi/2)
    alter vs2 dc = lev*vv
    alter vs1 dc = s1*vv
    alter vs0 dc = (bi - 2*s1)*vv
  end
  setplot const
  tran 5p 9.2n 0 20p
  set runplot = $curplot
  setplot const
  let npts = 0
  let npts = length({$runplot}.vsp)
  if npts < 2
    echo "retrying with gmin stepping"
    option gminsteps=1
    tran 5p 9.2n 0 20p
    set runplot = $curplot
    setplot const
    option gminsteps=$&gs
  end
  setplot $runplot
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  set sfx = "$&ss"
  set fname = "hybrid_shp{$sfx}.txt"
  wrdata $fname v(vsp) v(vsn) v(pad) v(rep) v(xfe.tail)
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
alterparam cs = $&shp

* CALIBRATED RUN: the shape probe at the final codes. The logic's second strength step is not
* run because shp switches capacitance only, so the static levels and the trim stay as they are
set sfx = "$&shp"
set calname = "hybrid_shp{$sfx}.txt"
echo "cal_file = $calname" > hybrid_codes.txt

* SLICERS CLOCKED at the final codes, against the calibrated run, for their kick. It keeps the 20 ps
* step limit: the kick is read where a clock crosses mid-rail, and with 40 ps its spread read 1.2 mV
alterparam ckick = 1
reset
setplot const
option gminsteps=$&gs
tran 5p 5.6n 0 20p
set runplot = $curplot
setplot const
let npts = 0
let npts = length({$runplot}.vsp)
if npts < 2
  echo "retrying with gmin stepping"
  option gminsteps=1
  tran 5p 5.6n 0 20p
  set runplot = $curplot
  setplot const
  option gminsteps=$&gs
end
setplot $runplot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hybrid_kick.txt v(vsp) v(vsn) v(cke) v(cko)
destroy all
setplot const

* REPLICA OFF: the echo itself. An 80 ps step limit gives its span within 0.1 % of a 5 ps one
alterparam ckick = 0
alterparam cren = 0
reset
setplot const
option gminsteps=$&gs
tran 5p 9.2n 0 80p
set runplot = $curplot
setplot const
let npts = 0
let npts = length({$runplot}.vsp)
if npts < 2
  echo "retrying with gmin stepping"
  option gminsteps=1
  tran 5p 9.2n 0 80p
  set runplot = $curplot
  setplot const
  option gminsteps=$&gs
end
setplot $runplot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hybrid_off.txt v(vsp) v(vsn) v(pad) v(rep) v(xfe.tail)
destroy all
setplot const
echo "trim_code = $&trim"
echo "shp_code = $&shp"
echo "shape_probes = $&probes"
echo "drv_z_code = $&zc"
echo "far_drv_z_code = $&fc"
echo "rout_far_ohm = $&rfar"
let farm = @vfmd[dc]
echo "far_model = $&farm"
quit
.endc
.end
