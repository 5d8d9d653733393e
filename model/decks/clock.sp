* clock: the forwarded clock through its line into the clock receiver, codes 0, 8, ..., 120, 127
* The partner's clock (800 MHz, 0 / vdd, 60 ps edges, 50 ohm, 150 fF at its pad) reaches the
* clock pad (pad_esd and pad metal) over the project's line. The code moves to the next
* measured one at the start of each window, the first at t0; the model's block runs put .param
* t0 and tw (the longest window) in front of this deck, read the window starts that it prints
* and read the crossings from the waveforms, the line nodes n4 .. n16 included so that the
* first window's edge can be followed through the line. Bits 3..6 count over windows 0..15
* (codes 0, 8, ..., 120), and in window 16 every bit is set (code 127).
.include channel/channel.sp
vdd vdd 0 {vdd}
.param tper=1.25n

vfck fcks 0 pulse(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
rfck fcks fckp 50
cfck fckp 0 150f
xchc ckpad fckp chan1
xesd ckpad vdd 0 pad_esd
cckm ckpad 0 98f
* an ESD cell at mid-supply sets the pad metal (ac below)
vcp cp 0 dc {vdd/2} ac 1
xesdc cp vdd 0 pad_esd

ven enx 0 {vdd}
ren enx ck_en 1k
vd0 d0x 0 pwl(0 0 1 0)
vd1 d1x 0 pwl(0 0 1 0)
vd2 d2x 0 pwl(0 0 1 0)
vd3 d3x 0 pwl(0 0 1 0)
vd4 d4x 0 pwl(0 0 1 0)
vd5 d5x 0 pwl(0 0 1 0)
vd6 d6x 0 pwl(0 0 1 0)
rd0 d0x dly0 1k
rd1 d1x dly1 1k
rd2 d2x dly2 1k
rd3 d3x dly3 1k
rd4 d4x dly4 1k
rd5 d5x dly5 1k
rd6 d6x dly6 1k

xdut ckpad ck_en dly6 dly5 dly4 dly3 dly2 dly1 dly0 ck_rx ck_rx_b vdd 0 ckrx
csle ck_rx 0 15f      $ slicer E clock input (estimate)
cdiv ck_rx 0 10f      $ des28 divider clock input (estimate)
cwck ck_rx 0 5f       $ wire load (estimate)
cslo ck_rx_b 0 15f    $ slicer O clock input (estimate)
cwckb ck_rx_b 0 4f    $ wire load (estimate)

* a 10 ps step limit: at 50 ps the clock path came out 15 to 26 ps long and the duty error moved by
* up to 8 ps (ss_hot)
.csparam t0={t0}
.csparam tw={tw}
.csparam tper={tper}
.control
set noaskquit
ac lin 1 100meg 100meg
let cesd = imag(-i(vcp))/(2*pi*100e6)
let cpm = 150e-15 - cesd
alter cckm c = $&cpm

* CODE 0
* The run stops at the end of the first window, to size the later ones from code 0's delay. A
* stop set on a multiple of the 10 ps step was passed over, so each stop lies between two.
let tstop = t0 + tw - 15e-12
stop when time = $&tstop
let tend = t0 + 17*tw
tran 10p $&tend 0 10p
let tp = tper
let ws = vector(18)*0
let ws[0] = t0
let ws[1] = t0 + tw
let vh = v(vdd)[0]/2
meas tran pmax max v(ckpad) from=3.5e-9 to=4.75e-9
meas tran pmin min v(ckpad) from=3.5e-9 to=4.75e-9
let pmid = (pmax + pmin)/2
let tl0 = t0 + 1.4e-9
let tl = -1
let h1 = -1
let h2 = -1
let h3 = -1
meas tran tl when v(ckpad)=$&pmid rise=1 td=$&tl0
meas tran h1 when v(xdut.n4)=$&vh rise=1 td=$&tl
meas tran h2 when v(xdut.n12)=$&vh rise=1 td=$&h1
meas tran h3 when v(ck_rx)=$&vh rise=1 td=$&h2
let d0 = h3 - tl
let settle = tl - t0

* WINDOWS
* Every later window is a whole number of periods, so each code's edge is read at the phase of the
* first. It holds the settling after its change, the delay and 0.75 ns for the high time and
* ck_rx_b's edge. The delay is bounded by code 0's, scaled by 1.75 at code 127 (the range is 0.52
* to 0.63 of code 0's delay at the seven corners of the delay bench), plus 50 ps, and no window
* is longer than the first. A delay beyond the bound puts an edge outside its window, and the
* clock table then stops the model.
let far = tw - settle
if d0 <= 0
  let d0 = far
end
if d0 >= far
  echo "error: no code 0 delay in the first window of the clock run to size the others"
  quit
end
let w = 1
while w < 17
  let code = 8*w
  if w = 16
    let code = 127
  end
  let bound = d0*(1 + 0.75*code/127) + 50e-12
  let np = ceil((settle + bound + 0.75e-9)/tp - 1e-6)
  if np*tp > tw
    let np = tw/tp
  end
  let ws[w+1] = ws[w] + np*tp
  let w = w + 1
end

* each bit steps at every window start, 100 ps from one level to the other: bits 3..6 hold the
* window's number up to window 15, and every bit is set in window 16
let b = 0
while b < 7
  let wave = vector(66)*0
  let w = 1
  while w < 17
    let old = 0
    let new = 0
    if b >= 3
      let old = floor((w - 1)/2^(b - 3)) - 2*floor((w - 1)/2^(b - 2))
      let new = floor(w/2^(b - 3)) - 2*floor(w/2^(b - 2))
    end
    if w = 16
      let new = 1
    end
    let wave[4*w - 2] = ws[w]
    let wave[4*w - 1] = old*2*vh
    let wave[4*w] = ws[w] + 100e-12
    let wave[4*w + 1] = new*2*vh
    let w = w + 1
  end
  if b = 0
    alter @vd0[pwl] = wave
  end
  if b = 1
    alter @vd1[pwl] = wave
  end
  if b = 2
    alter @vd2[pwl] = wave
  end
  if b = 3
    alter @vd3[pwl] = wave
  end
  if b = 4
    alter @vd4[pwl] = wave
  end
  if b = 5
    alter @vd5[pwl] = wave
  end
  if b = 6
    alter @vd6[pwl] = wave
  end
  let b = b + 1
end
let tstop = ws[17] + 5e-12
stop when time = $&tstop
resume

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock.txt v(fcks) v(ckpad) v(ck_rx) v(ck_rx_b) v(xdut.n4) v(xdut.n8) v(xdut.n12) v(xdut.n16)
* figures are echoed after the last analysis: ngspice's notes go to stderr unbuffered and
* would otherwise split a line of the buffered stdout
let w = 0
while w < 18
  let x = ws[w]
  echo "clock_window_$&w = $&x"
  let w = w + 1
end
.endc
