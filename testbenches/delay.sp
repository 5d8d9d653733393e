* delay: ckrx, delay from the clock pad to ck_rx at every code of dly[6:0]; step, range, duty

.include channel/channel.sp

.param tper=1.25n

vdd vdd 0 {vdd}

* the partner's forwarded clock and its pad, over its own copy of the line
vfck fcks 0 pulse(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
rfck fcks fckp 50
cfck fckp 0 150f
xchc ckpad fckp chan1
* near clock pad: the kit's ESD diodes (cell) and the pad metal (a bench capacitor, 150 fF in all)
xckesd ckpad vdd 0 pad_esd
cckm ckpad 0 98f

* register bits through 1 kohm: ck_en high, dly[6:0] a binary counter, one code a window; the
* control block writes the sources' waveforms once code 0 is read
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

* loads (estimates): ck_rx drives slicer E's clock and des28's divider; ck_rx_b drives slicer O's clock
csle ck_rx 0 15f      $ slicer E clock input (estimate)
cdiv ck_rx 0 10f      $ des28 divider clock input (estimate)
cwck ck_rx 0 5f       $ wire load (estimate), ~50 um as the lane's
cslo ck_rx_b 0 15f    $ slicer O clock input (estimate)
cwckb ck_rx_b 0 4f    $ wire load (estimate), ~40 um as the lane's

.control
set noaskquit
let tp = 1.25e-9
let tw = 5*tp
let t0 = 5e-9
let bad = 0
let slack = tw
save v(ckpad) v(ck_rx) v(ck_rx_b) v(xdut.n4) v(xdut.n12) v(vdd) i(vdd)

* CODE 0
* The run stops just before the first window ends, to size the later ones from code 0's delay.
let tstop = t0 + tw - 20e-12
stop when time = $&tstop
tran 20p 805n
let vs = mean(v(vdd))
let vh = vs/2

* the pad's mid level, from one settled period before the sweep
meas tran pmax max v(ckpad) from=3.5e-9 to=4.75e-9
meas tran pmin min v(ckpad) from=3.5e-9 to=4.75e-9
let pmid = (pmax + pmin)/2
let dl = vector(128)*0
let hi = vector(128)*0
let pr = vector(128)*0
let sk = vector(128)*0
let ia = vector(128)*0
let ws = vector(129)*0
let ws[0] = t0
let ws[1] = t0 + tw
let cend = 1
let c = 0
let pass = 0
while pass < 2
  while c < cend
    let we = ws[c+1]
    let tl0 = ws[c] + 1.4e-9
    let tl = -1
    meas tran tl when v(ckpad)=$&pmid rise=1 td=$&tl0
    if c = 0
*     code 0: the whole delay in three hops, each shorter than one period
      let h1 = -1
      let h2 = -1
      let h3 = -1
      meas tran h1 when v(xdut.n4)=$&vh rise=1 td=$&tl
      meas tran h2 when v(xdut.n12)=$&vh rise=1 td=$&h1
      meas tran h3 when v(ck_rx)=$&vh rise=1 td=$&h2
      if h1 < tl
        let bad = bad + 1
      end
      if h2 < h1
        let bad = bad + 1
      end
      let dprev = h3 - tl
    else
      let dprev = dl[c-1]
    end
    let tx = tl + dprev - tp/4
    let tck = -1
    let tcf = -1
    let tbr = -1
    let tbf = -1
    meas tran tck when v(ck_rx)=$&vh rise=1 td=$&tx
    meas tran tcf when v(ck_rx)=$&vh fall=1 td=$&tck
    meas tran tbr when v(ck_rx_b)=$&vh rise=1 td=$&tck
    let tbx = tck - tp/4
    meas tran tbf when v(ck_rx_b)=$&vh fall=1 td=$&tbx
    let dl[c] = tck - tl
*   each edge read belongs to this code's window and follows its own launch
    if tl < tl0
      let bad = bad + 1
    end
    if tck < tx
      let bad = bad + 1
    end
    if tcf < tck
      let bad = bad + 1
    end
    if tbr < tck
      let bad = bad + 1
    end
    if tcf > we
      let bad = bad + 1
    end
    if tbr > we
      let bad = bad + 1
    end
    if we - tcf < slack
      let slack = we - tcf
    end
    if we - tbr < slack
      let slack = we - tbr
    end
    if abs(dl[c] - dprev) > tp/8
      let bad = bad + 1
    end
*   no runt: the high time must be near half a period
    if abs(tcf - tck - tp/2) > tp/8
      let bad = bad + 1
    end
    let hi[c] = tcf - tck - tp/2
    let pr[c] = tbr - tck - tp/2
    let sk[c] = tbf - tck
    let c = c + 1
  end

  if pass = 0
    if bad = 0
*     WINDOWS
*     A window holds the settling after its code change (1.4 ns to the next pad edge), the delay and
*     the high time that follows. The delay is bounded by code 0's, scaled by 1.75 at code 127 (the
*     range is 0.52 to 0.63 of code 0's delay at the seven corners run), plus 50 ps; a
*     window longer than 5 periods is not needed, and an edge read outside its window stops the run.
      if dl[0] <= 0
        let bad = bad + 1
      end
      if dl[0] > 4*tp
        let bad = bad + 1
      end
      let settle = tl - t0
      let k = 1
      while k < 128
        let bound = dl[0]*(1 + 0.75*k/127) + 50e-12
        let np = ceil((settle + bound + 0.75e-9)/tp - 1e-6)
        if np > 5
          let np = 5
        end
        let ws[k+1] = ws[k] + np*tp
        let k = k + 1
      end

*     bit k of the counter changes at every multiple of 2^k, 100 ps from one level to the other
      let b = 0
      while b < 7
        let step = 2^b
        let count = 2 + 4*(128/step - 1)
        let wave = vector(count)*0
        let n = 2
        let k = step
        while k < 128
          let old = floor((k - 1)/step) - 2*floor((k - 1)/(2*step))
          let wave[n] = ws[k]
          let wave[n+1] = old*vs
          let wave[n+2] = ws[k] + 100e-12
          let wave[n+3] = (1 - old)*vs
          let n = n + 4
          let k = k + step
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
      let tstop = ws[128] + 20e-12
      stop when time = $&tstop
      resume
      let cend = 128
    end
  end
  let pass = pass + 1
end

* supply current of each window
let c = 0
while c < cend
  let wsc = ws[c]
  let we = ws[c+1]
  meas tran iav avg i(vdd) from=$&wsc to=$&we
  let ia[c] = -iav
  let c = c + 1
end

* FIGURES
let stp = 0
let sneg = 1
let c = 1
while c < 128
  let dd = dl[c] - dl[c-1]
  if abs(dd) > stp
    let stp = abs(dd)
  end
  if dd < sneg
    let sneg = dd
  end
  let c = c + 1
end
let step_ps = stp*1e12
let min_step_ps = sneg*1e12
let range_ps = (dl[127] - dl[0])*1e12
let duty_err_ps = vecmax(abs(hi))*1e12
let pair_err_ps = vecmax(abs(pr))*1e12
let skew_ps = vecmax(abs(sk))*1e12
let delay_c0_ps = dl[0]*1e12
let delay_c127_ps = dl[127]*1e12
let power_c0_mw = ia[0]*vs*1e3
let power_c127_mw = ia[127]*vs*1e3
let power_mw = mean(ia)*vs*1e3
let window_slack_ps = slack*1e12
let sweep_ns = ws[128]*1e9
if bad = 0
  echo "step_ps = $&step_ps"
  echo "range_ps = $&range_ps"
  echo "duty_err_ps = $&duty_err_ps"
  echo "pair_err_ps = $&pair_err_ps"
  echo "skew_ps = $&skew_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "delay_c0_ps = $&delay_c0_ps"
  echo "delay_c127_ps = $&delay_c127_ps"
  echo "power_c0_mw = $&power_c0_mw"
  echo "power_c127_mw = $&power_c127_mw"
  echo "power_mw = $&power_mw"
  echo "window_slack_ps = $&window_slack_ps"
  echo "sweep_ns = $&sweep_ns"
else
  echo "delay bench: $&bad measurements failed or fell outside their window; no figures"
end
quit
.endc
.end
