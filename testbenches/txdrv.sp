txdrv bench: output resistance per drv_z code, edges, tx_ref crossing and power into the line
.include channel/channel.sp
.param ui=625p t0=0.3n part=1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdt vdt 0 {vdd}
vddb vddb 0 {vdd}

* CODES: drv_z from one swept voltage, so a DC sweep walks all 16 codes
vzc zc 0 0
bz3 drv_z3 0 v = {vdd}*floor((v(zc) + 0.5)/8)
bz2 drv_z2 0 v = {vdd}*(floor((v(zc) + 0.5)/4) - 2*floor((v(zc) + 0.5)/8))
bz1 drv_z1 0 v = {vdd}*(floor((v(zc) + 0.5)/2) - 2*floor((v(zc) + 0.5)/4))
bz0 drv_z0 0 v = {vdd}*(floor(v(zc) + 0.5) - 2*floor((v(zc) + 0.5)/2))
vm1 mode1 0 0
vm0 mode0 0 0
vfm1 fmode1 0 {vdd}
vren rep_en 0 {vdd}
vfe fe_en 0 {vdd}

* The netlist holds one part at a time: part 1 the two R_OUT copies for the DC sweep, part 2 the
* near end on the line for the pattern (alterparam and reset switch them).
.if (part == 1)

* R_OUT: copy a sends 1, copy b sends 0, each into 50 ohm to vdd/2
vda da 0 {vdd}
xtxa da mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pada pga nga trefa vdd vss txdrv
rla pada mid 50
vdb db 0 0
xtxb db mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 padb pgb ngb trefb vdd vss txdrv
rlb padb mid 50
vmid mid 0 {vdd/2}

.else

ib vddb ibias 50u

* NEAR DATA: 1110 0100 from t0, then 0; 30 ps source edges through a serialiser-like buffer
vsrc din 0 pwl(0 0 {t0} 0 {t0+30p} {vdd} {t0+3*ui} {vdd} {t0+3*ui+30p} 0 {t0+5*ui} 0 {t0+5*ui+30p} {vdd}
+ {t0+6*ui} {vdd} {t0+6*ui+30p} 0)
rsrc din din2 100
xbp1 db1 din2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn1 db1 din2 vss vss sg13_lv_nmos w=1u l=0.13u
xbp2 d_tx db1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xbn2 d_tx db1 vss vss sg13_lv_nmos w=2u l=0.13u
cw_dtx d_tx 0 4f

* NEAR END: copy c on its own supply, with the replica and front-end loading pg, ng, pad and tx_ref
xtx d_tx mode1 mode0 drv_z3 drv_z2 drv_z1 drv_z0 pad pg ng tx_ref vdt vss txdrv
xesd pad vdd vss pad_esd
cpm pad 0 98f
xrep pg ng rep_en vdd vss vss vss vss vdd vss vss mode1 mode0 rep vdd vss repdrv
xfe pad rep tx_ref vdd vss vss fe_en ibias vsp vsn vdd vss fe

* CHANNEL AND FAR END: a driver parked mid at the same code, with its pad
xch pad fpad chan1
xfar vss fmode1 vss drv_z3 drv_z2 drv_z1 drv_z0 fpad fpg fng ftr vdd vss txdrv
xfesd fpad vdd vss pad_esd
cfpm fpad 0 98f

.endif

.control
set num_threads=1
option noinit
option noopiter
let vv = 1.2

* R_OUT PER CODE: one DC sweep of the code
dc vzc 0 15 1
let vh = v(vdd)[0]
let rpu = (v(vdd) - v(pada))/((v(pada) - v(mid))/50)
let rpd = v(padb)/((v(mid) - v(padb))/50)
let rmean = (rpu + rpd)/2
let dev = abs(rmean - 50)
let best = 0
let kk = 0
while kk < 16
  let ru = rpu[kk]
  let rd = rpd[kk]
  echo "drv_z $&kk: R_pu $&ru ohm, R_pd $&rd ohm"
  if dev[kk] < dev[best]
    let best = kk
  end
  let kk = kk + 1
end
let drv_z_code = best
let rout_pu_ohm = rpu[best]
let rout_pd_ohm = rpd[best]
let rout_ohm = rmean[best]
let rout_best_error_pct = 100*dev[best]/50
let pu_pd_mismatch_pct = 100*abs(rout_pu_ohm - rout_pd_ohm)/rout_ohm
echo "drv_z_code = $&drv_z_code"
echo "rout_ohm = $&rout_ohm"
echo "rout_best_error_pct = $&rout_best_error_pct"
echo "pu_pd_mismatch_pct = $&pu_pd_mismatch_pct"

* PATTERN AT THAT CODE
set bests = "$&best"
alterparam part=2
reset
option noinit
option noopiter
alter vzc dc = $bests
tran 5p 5.8n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata txdrv_tran.txt v(pad) v(tx_ref) v(vdt) i(vdt)
quit
.endc
.end
