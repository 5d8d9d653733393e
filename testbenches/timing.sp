* timing: ser8 input retiming and des28 output window

* The netlist holds one block at a time: part 1 is ser8, part 2 des28 (alterparam and reset
* switch them), so that neither run pays for the other block's devices.
.param part=1

vlogic vlogic 0 {vdd}

.if (part == 1)

* SER8 CLOCK, RESET AND ENABLE
vser vdd 0 {vdd}
vck ckx 0 pulse(0 {vdd} 0.5n 30p 30p 595p 1.25n)
rck ckx ck_tx 100
vrst rstx 0 pwl(0 {vdd} 1.125n {vdd} 1.155n 0)
rrst rstx rst 1k
ven enx 0 {vdd}
ren enx ser_en 1k

* TXD FROM THE LOGIC'S OUTPUT STAGES
* Each source stands for a flop's internal node; the control block writes its waveform.
vt0 g0 0 pwl(0 0 1 0)
vt1 g1 0 pwl(0 0 1 0)
vt2 g2 0 pwl(0 0 1 0)
vt3 g3 0 pwl(0 0 1 0)
vt4 g4 0 pwl(0 0 1 0)
vt5 g5 0 pwl(0 0 1 0)
vt6 g6 0 pwl(0 0 1 0)
vt7 g7 0 pwl(0 0 1 0)
xn0 txd0 g0 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ output stage of the kit's sg13g2_dfrbp_1
xp0 txd0 g0 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u      $ the same cell's pull-up
xn1 txd1 g1 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ as txd0
xp1 txd1 g1 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
xn2 txd2 g2 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ as txd0
xp2 txd2 g2 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
xn3 txd3 g3 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ as txd0
xp3 txd3 g3 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
xn4 txd4 g4 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ as txd0
xp4 txd4 g4 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
xn5 txd5 g5 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ as txd0
xp5 txd5 g5 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
xn6 txd6 g6 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ as txd0
xp6 txd6 g6 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
xn7 txd7 g7 0 0 sg13_lv_nmos w=0.74u l=0.13u                $ as txd0
xp7 txd7 g7 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
cw0 txd0 0 10f                                              $ wire load (estimate), ~100 um from the logic
cw1 txd1 0 10f                                              $ wire load (estimate)
cw2 txd2 0 10f                                              $ wire load (estimate)
cw3 txd3 0 10f                                              $ wire load (estimate)
cw4 txd4 0 10f                                              $ wire load (estimate)
cw5 txd5 0 10f                                              $ wire load (estimate)
cw6 txd6 0 10f                                              $ wire load (estimate)
cw7 txd7 0 10f                                              $ wire load (estimate)

xdut txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx ser_en rst d_tx d_tx_b ck200_tx ckw vdd 0 ser8

* SER8 LOADS
* d_tx drives txdrv's first NAND and NOR (3 um NMOS and 6 um PMOS of gate); d_tx_b has no load
* in the lane.
xln d_tx_l d_tx 0 0 sg13_lv_nmos w=3u l=0.13u               $ txdrv's input gates, NMOS share
xlp d_tx_l d_tx vlogic vlogic sg13_lv_pmos w=6u l=0.13u     $ txdrv's input gates, PMOS share
cdl d_tx_l 0 5f                                             $ the gates' own next stage
cwd d_tx 0 4f                                               $ wire load (estimate), ~40 um to the driver
cck200 ck200_tx 0 20f                                       $ logic clock root and wire (estimate)
cckw ckw 0 20f                                              $ logic clock root and wire (estimate)

.else

* DES28 CLOCK AND RESET
vdes vdd 0 {vdd}
vck ckx 0 pulse(0 {vdd} 0.5n 30p 30p 595p 1.25n)
rck ckx ck_rx 100
vrst rstx 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
rrst rstx rst 1k

* SLICER OUTPUTS
* The sources stand for the slicers' latch nodes; the control block writes their waveforms.
vqe ge 0 pwl(0 0 1 0)
vqo go 0 pwl(0 0 1 0)
xne q_e ge 0 0 sg13_lv_nmos w=0.5u l=0.13u                  $ slicer SR latch: two 1u NMOS in series
xpe q_e ge vlogic vlogic sg13_lv_pmos w=1u l=0.13u          $ slicer SR latch pull-up
xno q_o go 0 0 sg13_lv_nmos w=0.5u l=0.13u                  $ as q_e
xpo q_o go vlogic vlogic sg13_lv_pmos w=1u l=0.13u
cwe q_e 0 2f                                                $ wire load (estimate), ~20 um
cwo q_o 0 2f                                                $ wire load (estimate), ~20 um

xdut q_e q_o ck_rx rst rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck200_rx vdd 0 des28

* DES28 LOADS
cslk ck_rx 0 15f                                            $ slicer E's clock input
cwck ck_rx 0 5f                                             $ wire load (estimate), ~50 um
cd0 rxd0 0 2f                                               $ flop D input (sg13g2_dfrbp_1, 0.42u/0.42u)
cd1 rxd1 0 2f                                               $ flop D input
cd2 rxd2 0 2f                                               $ flop D input
cd3 rxd3 0 2f                                               $ flop D input
cd4 rxd4 0 2f                                               $ flop D input
cd5 rxd5 0 2f                                               $ flop D input
cd6 rxd6 0 2f                                               $ flop D input
cd7 rxd7 0 2f                                               $ flop D input
cw0 rxd0 0 5f                                               $ wire load (estimate), ~50 um to the buffer
cw1 rxd1 0 5f                                               $ wire load (estimate)
cw2 rxd2 0 5f                                               $ wire load (estimate)
cw3 rxd3 0 5f                                               $ wire load (estimate)
cw4 rxd4 0 5f                                               $ wire load (estimate)
cw5 rxd5 0 5f                                               $ wire load (estimate)
cw6 rxd6 0 5f                                               $ wire load (estimate)
cw7 rxd7 0 5f                                               $ wire load (estimate)
cck200 ck200_rx 0 20f                                       $ elastic buffer clock root and wire (estimate)

.endif

.control
set wr_singlescale
set wr_vecnames

* SER8 INPUT RETIMING
* ck_tx rising edges cross mid-supply at E(m) = 0.515 ns + m*1.25 ns; rst falls between E0 and
* E1. Byte j (j >= 1) is sampled on the internal 200 MHz fall after E(4j-1). Bytes 1, 2 and the
* last are labels; bytes 3 .. nprobe+2 carry the probes.
let tck = 1.25e-9
let tedge = 60e-12
let nprobe = 6
let nbyte = nprobe + 4
let last = nprobe + 2
let far = 500e-12

* BYTES AND BITS
let value = vector(nbyte)*0
let value[0] = 240
let value[1] = 15
let value[2] = 102
let j = 3
while j < nbyte
  let value[j] = 170
  if j - 2*floor(j/2) = 1
    let value[j] = 85
  end
  let j = j + 1
end
let bit = vector(8*nbyte)*0
let j = 0
while j < nbyte
  let rest = value[j]
  let k = 0
  while k < 8
    let bit[8*j + k] = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let k = k + 1
  end
  let j = j + 1
end

* NORMAL CHANGE TIMES
* A byte that is not probed changes 1 ns after the ck_tx edge that raises ck200_tx, well inside
* its window at every corner. change[8j+k] is bit k's change from byte j-1 to byte j.
let change = vector(8*nbyte)*0
let j = 1
while j < nbyte
  let k = 0
  while k < 8
    let change[8*j + k] = 0.515e-9 + (4*j - 3)*tck + 1e-9
    let k = k + 1
  end
  let j = j + 1
end

* SEARCHES
* Bits 0, 1 (latch inputs) and 4, 5 (flop inputs) probe setup: their change into the byte is
* moved to u after the internal sampling edge. Bits 2, 3 and 6, 7 probe hold: their change out
* of the byte is moved to u before it. Search s = 4*flop + 2*hold + falling; a bisection on u,
* a pass (the byte's own bit sampled) moving the lower end up.
let low = vector(8)*0
let high = vector(8)*0
let s = 0
while s < 8
  let low[s] = -far
  let high[s] = 0
  if s - 4*floor(s/4) >= 2
    let low[s] = 0
    let high[s] = far
  end
  let s = s + 1
end
echo "nprobe $&nprobe" > ser8_plan.txt
let j = 0
while j < nbyte
  let vj = value[j]
  echo "byte $&j $&vj" >> ser8_plan.txt
  let j = j + 1
end
echo "" > ser8_reads.txt

* STOPS
* One stop a byte, 1.75 ns after the ck_tx edge that starts its sampling: every sampling edge
* has passed and no probe of the next byte has started.
let j = 1
while j <= last
  let tstop = 0.515e-9 + (4*j - 1)*tck + 1.75e-9
  stop when time = $&tstop
  let j = j + 1
end

save v(vdd) v(ck200_tx) v(d_tx) v(d_tx_b) v(txd0) v(txd1) v(txd2) v(txd3) v(txd4) v(txd5) v(txd6)
+ v(txd7) v(xdut.k2t) v(xdut.xs3a.ai) v(xdut.xs3b.ai) v(xdut.xs3c.ai) v(xdut.xs3d.ai) v(xdut.xs3a.bs)
+ v(xdut.xs3b.bs) v(xdut.xs3c.bs) v(xdut.xs3d.bs) i(vser)
let vs = @vser[dc]
let tstop = 0.515e-9 + (4*nbyte - 3)*tck + 0.625e-9 + 8*tck/2 + 0.7e-9
let placed = vector(8)*0
let j = 1
while j <= last

* waveforms of the eight sources (each drives an inverter, so it carries the inverted bit)
  let k = 0
  while k < 8
    let count = 2
    let i = 1
    while i < nbyte
      if bit[8*i + k] <> bit[8*(i - 1) + k]
        let count = count + 4
      end
      let i = i + 1
    end
    let wave = vector(count)*0
    let wave[1] = (1 - bit[k])*vs
    let n = 2
    let i = 1
    while i < nbyte
      if bit[8*i + k] <> bit[8*(i - 1) + k]
        let wave[n] = change[8*i + k] - tedge/2
        let wave[n + 1] = (1 - bit[8*(i - 1) + k])*vs
        let wave[n + 2] = change[8*i + k] + tedge/2
        let wave[n + 3] = (1 - bit[8*i + k])*vs
        let n = n + 4
      end
      let i = i + 1
    end
    if k = 0
      alter @vt0[pwl] = wave
    end
    if k = 1
      alter @vt1[pwl] = wave
    end
    if k = 2
      alter @vt2[pwl] = wave
    end
    if k = 3
      alter @vt3[pwl] = wave
    end
    if k = 4
      alter @vt4[pwl] = wave
    end
    if k = 5
      alter @vt5[pwl] = wave
    end
    if k = 6
      alter @vt6[pwl] = wave
    end
    if k = 7
      alter @vt7[pwl] = wave
    end
    let k = k + 1
  end

  if j = 1
    tran 20p $&tstop
  else
    resume
  end
  let vh = vs/2
  if j = 1
    meas tran fone when v(xdut.k2t)=$&vh fall=1 > /dev/null
    let fall1 = fone
  end

* read the probes of byte j from the first stage's latches and flops, with their levels: a
* latch that closed on its input's edge can hold a level near mid-supply, which the stages after
* it resolve
  if j >= 3
    let sampled = vector(8)*0
    let qq = v(xdut.xs3a.ai)
    let sampled[0] = qq[length(qq)-1]
    let qq = v(xdut.xs3c.ai)
    let sampled[1] = qq[length(qq)-1]
    let qq = v(xdut.xs3b.ai)
    let sampled[2] = qq[length(qq)-1]
    let qq = v(xdut.xs3d.ai)
    let sampled[3] = qq[length(qq)-1]
    let qq = v(xdut.xs3a.bs)
    let sampled[4] = qq[length(qq)-1]
    let qq = v(xdut.xs3c.bs)
    let sampled[5] = qq[length(qq)-1]
    let qq = v(xdut.xs3b.bs)
    let sampled[6] = qq[length(qq)-1]
    let qq = v(xdut.xs3d.bs)
    let sampled[7] = qq[length(qq)-1]
    let k = 0
    while k < 8
      let got = 0
      if sampled[k] > vh
        let got = 1
      end
      let s = search[k]
      let u = placed[k]
      if got = bit[8*j + k]
        let low[s] = u
      else
        let high[s] = u
      end
      let level = sampled[k]/vs
      echo "read $&j $&k $&s $&u $&got $&level" >> ser8_reads.txt
      let k = k + 1
    end
  end

* place the probes of byte j+1
  let jn = j + 1
  if jn >= 3
    if jn <= last
      let fnext = fall1 + (jn - 1)*4*tck
      let search = vector(8)*0
      let k = 0
      while k < 8
        let hold = floor((k - 4*floor(k/4))/2)
        let flop = floor(k/4)
        let fell = 1 - bit[8*jn + k]
        if hold = 1
          let fell = bit[8*jn + k]
        end
        let s = 4*flop + 2*hold + fell
        let u = (low[s] + high[s])/2
        let search[k] = s
        let placed[k] = u
        if hold = 1
          let change[8*(jn + 1) + k] = fnext - u
        else
          let change[8*jn + k] = fnext + u
        end
        let k = k + 1
      end
    end
  end
  let j = j + 1
end
resume

meas tran iser avg i(vser) from=10.515e-9 to=30.515e-9 > /dev/null
let pser = -iser*vs*1000
echo "ser8_power_mw = $&pser"
wrdata ser8_wave.txt v(vdd) v(ck200_tx) v(d_tx) v(d_tx_b) v(txd0) v(txd1) v(txd2) v(txd3) v(txd4) v(txd5) v(txd6) v(txd7)

* DES28 OUTPUT WINDOW
* Decision m (m >= 0) falls on a ck_rx edge at T(m) = 1.14 ns + m*0.625 ns, q_o on falling and
* q_e on rising edges, and reaches its line 200 ps later. Word k holds decisions 8k-4 .. 8k+3
* (rxd0 first); words 1 to 4 are checked and word 5 frames the last hold.
delete all
alterparam part=2
reset
save v(vdd) v(ck200_rx) v(rxd0) v(rxd1) v(rxd2) v(rxd3) v(rxd4) v(rxd5) v(rxd6) v(rxd7) i(vdes)
let vs = @vdes[dc]
let words = vector(6)*0
let words[0] = 165
let words[1] = 15
let words[2] = 51
let words[3] = 85
let words[4] = 170
let words[5] = 85
let nbit = 8*6 - 4
let serial = vector(nbit)*0
let m = 0
while m < nbit
  let k = floor((m + 4)/8)
  let i = m + 4 - 8*k
  let rest = floor(words[k]/2^i)
  let serial[m] = rest - 2*floor(rest/2)
  let m = m + 1
end
echo "nword 6" > des28_plan.txt
let k = 0
while k < 6
  let wk = words[k]
  echo "word $&k $&wk" >> des28_plan.txt
  let k = k + 1
end

* waveforms of the two sources (each drives an inverter, so it carries the inverted decision);
* line 0 is q_o (even m), line 1 q_e (odd m)
let line = 0
while line < 2
  let count = 2
  let m = line + 2
  while m < nbit
    if serial[m] <> serial[m - 2]
      let count = count + 4
    end
    let m = m + 2
  end
  let wave = vector(count)*0
  let wave[1] = (1 - serial[line])*vs
  let n = 2
  let m = line + 2
  while m < nbit
    if serial[m] <> serial[m - 2]
      let tm = 1.14e-9 + m*0.625e-9 + 0.2e-9
      let wave[n] = tm - tedge/2
      let wave[n + 1] = serial[m]*vs
      let wave[n + 2] = tm + tedge/2
      let wave[n + 3] = (1 - serial[m])*vs
      let n = n + 4
    end
    let m = m + 2
  end
  if line = 0
    alter @vqo[pwl] = wave
  else
    alter @vqe[pwl] = wave
  end
  let line = line + 1
end

tran 20p 32n
meas tran ides avg i(vdes) from=10.515e-9 to=30.515e-9 > /dev/null
let pdes = -ides*vs*1000
echo "des28_power_mw = $&pdes"
wrdata des28_wave.txt v(vdd) v(ck200_rx) v(rxd0) v(rxd1) v(rxd2) v(rxd3) v(rxd4) v(rxd5) v(rxd6) v(rxd7)
.endc

.end
