* ck_wake: the clock receiver and deserialiser from ck_en rising to ck200_rx running
* The partner's clock (800 MHz, 0 / vdd, 60 ps edges, 50 ohm, 150 fF at its pad) runs over the
* project's line into the clock pad from the start, as in idle, with ck_en low until ten. The
* delay code is DLY's reset code 64, and des28 divides ck_rx with its data inputs held low. The
* model's block runs put .param cpm, ten and tend in front of this deck and read the edges from
* the waveforms.
.include channel/channel.sp
vdd vdd 0 {vdd}
.param tper=1.25n

vfck fcks 0 pulse(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
rfck fcks fckp 50
cfck fckp 0 150f
xchc ckpad fckp chan1
xesd ckpad vdd 0 pad_esd
cckm ckpad 0 {cpm}

ven enx 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren enx ck_en 1k
vhi hi 0 {vdd}
vlo lo 0 0
xdut ckpad ck_en hi lo lo lo lo lo lo ck_rx ck_rx_b vdd 0 ckrx
csle ck_rx 0 15f      $ slicer E clock input (estimate)
cwck ck_rx 0 5f       $ wire load (estimate)
cslo ck_rx_b 0 15f    $ slicer O clock input (estimate)
cwckb ck_rx_b 0 4f    $ wire load (estimate)
xdes lo lo ck_rx lo r0 r1 r2 r3 r4 r5 r6 r7 ck200_rx vdd 0 des28
ck2 ck200_rx 0 20f    $ the logic's clock tree (estimate)

* a 10 ps step limit, as in the clock run, whose delays moved by up to 26 ps at 50 ps
.csparam tend={tend}
.options noopiter klu
.control
set noaskquit
tran 10p $&tend 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ck_wake.txt v(fcks) v(ck_rx) v(ck200_rx) v(ck_en)
echo "ck_wake_done = 1"
.endc
