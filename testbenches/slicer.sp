slicer bench: fe with slicers E and O at 800 MHz, thresholds searched with the partner's decision forced

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
ib vdd ibias 50u
ven fe_en 0 {vdd}
vsh2 shp2 0 0
vsh1 shp1 0 {vdd}
vsh0 shp0 0 0

* NEAR END STATIC, FAR END PARKED MID
* rep = E0 vnear + (1 - E0) vdd/2 with E0 = 0.59, pad = rep + x; tx_ref is 0 at near static 1
vrep repv 0 0.954
rrep repv rep 100
vx padv repv pwl(0 0 1n 0)
rpad padv pad 25
vtr trv 0 0
rtr trv tx_ref 100
xfe pad rep tx_ref shp2 shp1 shp0 fe_en ibias vsp vsn vdd 0 fe
csp vsp 0 5f                 $ wire load (estimate)
csn vsn 0 5f                 $ wire load (estimate)

* CLOCKS
vck cks 0 pulse(0 {vdd} 0.3n 30p 30p 595p 1.25n)
rck cks ck 100
vckb cksb 0 pulse(0 {vdd} 0.925n 30p 30p 595p 1.25n)
rckb cksb ckb 100

* OFFSET CODES
vce0 ce0s 0 pwl(0 0 1n 0)
vce1 ce1s 0 pwl(0 0 1n 0)
vce2 ce2s 0 pwl(0 0 1n 0)
vce3 ce3s 0 pwl(0 0 1n 0)
vce4 ce4s 0 pwl(0 {vdd} 1n {vdd})
vco0 co0s 0 pwl(0 0 1n 0)
vco1 co1s 0 pwl(0 0 1n 0)
vco2 co2s 0 pwl(0 0 1n 0)
vco3 co3s 0 pwl(0 0 1n 0)
vco4 co4s 0 pwl(0 {vdd} 1n {vdd})
rce0 ce0s ce0 100
rce1 ce1s ce1 100
rce2 ce2s ce2 100
rce3 ce3s ce3 100
rce4 ce4s ce4 100
rco0 co0s co0 100
rco1 co1s co1 100
rco2 co2s co2 100
rco3 co3s co3 100
rco4 co4s co4 100

xse vsp vsn ck ce4 ce3 ce2 ce1 ce0 ibias qe qeb vdds 0 slicer
xso vsp vsn ckb co4 co3 co2 co1 co0 ibias qo qob vdds 0 slicer

* RUN KIND
* 0: the threshold searches of bench slicer. 1: the run of bench slicer_timing
* (testbenches/slicer_timing.py), which repeats the same transfer and near-static-0 searches for
* the trimmed codes, then measures kickback, power and q timing instead of the trimmed thresholds.
.param timing_run=0
.csparam timed={timing_run}

* CARRY RUN
* carries=1 (the row slicer_trim_step_carries) searches every os2 carry beside 7/8, 15/16 and
* 23/24, both slicers, at near static 1 and then at near static 0, and ends there without the
* trimmed codes. It costs about twice a plain run, so the mismatch samples leave it out.
.param carries=0
.csparam carried={carries}

* DESERIALISER
* The searches load q with des28's input and wire as capacitors. The timing run (part 2) puts
* des28 itself on q_e, q_o and ck as in the lane, so q is timed against its own capture edges.
.param part=1
.if (part == 1)
cqe qe 0 5f                  $ des28's input and wire
cqo qo 0 5f
.else
cwqe qe 0 2f                 $ wire load (estimate), as in the lane top
cwqo qo 0 2f                 $ wire load (estimate), as in the lane top
vdes vdes 0 {vdd}
vrst rsts 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rsts rst 1k
xdes qe qo ck rst rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck200_rx vdes 0 des28
.endif

.control
set num_threads=1
option noinit
* every operating point of this circuit needs gmin stepping, so the direct attempt is skipped
option noopiter
define bit(zcode, zbit) floor(zcode/2^zbit + 1e-6) - 2*floor(zcode/2^(zbit+1) + 1e-6)
setplot new
set bp = $curplot
let tmode = timed
op
set tp = $curplot
let tmp = v(vdd)
let tmq = v(vsp) - v(vsn)
setplot $bp
let vh = {$tp}.tmp
let vd0 = vector(2)
let vd0[1] = {$tp}.tmq
destroy $tp
let e0 = 0.59
let repl = vector(2)
let trl = vector(2)
let repl[0] = (1 - e0)*vh/2
let repl[1] = e0*vh + (1 - e0)*vh/2
let trl[0] = vh
let trl[1] = 0

* FE GAIN AT EACH NEAR STATE, from x = 0 and x = 5 mV; the deck starts at near static 1, x = 0
let gain = vector(2)
let s = 1
while s >= 0
  let vv = repl[s]
  alter vrep dc = $&vv
  let vv = trl[s]
  alter vtr dc = $&vv
  if s = 0
    alter @vx[pwl] = [ 0 0 1n 0 ]
    op
    set tp = $curplot
    let tmp = v(vsp) - v(vsn)
    setplot $bp
    let vd0[0] = {$tp}.tmp
    destroy $tp
  end
  alter @vx[pwl] = [ 0 0.005 1n 0.005 ]
  op
  set tp = $curplot
  let tmp = v(vsp) - v(vsn)
  setplot $bp
  let gain[s] = ({$tp}.tmp - vd0[s])/0.005
  destroy $tp
  let s = s - 1
end
let v1 = gain[0]
let v2 = gain[1]
echo "fe_gain near0 $&v1 near1 $&v2"

* SEARCHES
* One threshold (pad - rep, volts) each: slicer sl (0 = E, 1 = O), near state st, code cd, with
* the partner deciding pp (+1 = one) at its own instant just before each test. In a plain run,
* searches 0-15 are the codes dcode at near static 1 (E then O), 16-17 code 16 at near static 0
* (dcode0), 18-25 the trimmed codes at near static 1 and 0 with the partner deciding 1 and 0.
* A carry run has the longer dcode and dcode0 and no trimmed codes.
* Codes 0 and 31 at near static 0 of a carry run are not read. They take the ends of each
* slicer's run of tests, where a threshold moved by up to 0.4 mV x. ngspice can't index a vector
* of one element, so the plain run's dcode0 holds code 16 twice.
let cmode = carried
if cmode > 0.5
  compose dcode values 0 3 4 7 8 11 12 15 16 19 20 23 24 27 28 31
  compose dcode0 values 0 3 4 7 8 11 12 15 16 19 20 23 24 27 28 31
  let nd0 = length(dcode0)
  let nchain = 0
else
  compose dcode values 0 7 8 15 16 23 24 31
  compose dcode0 values 16 16
  let nd0 = 1
  let nchain = 8
end
let nd = length(dcode)
let ns = 2*nd + 2*nd0 + nchain
let sl = vector(ns)*0
let st = vector(ns)*0 + 1
let cd = vector(ns)*0 + 16
let pp = vector(ns)*0 + 1
let est = vector(ns)*0
let wd = vector(ns)*0
let th = vector(ns)*0
let done = vector(ns)*0
let active = vector(ns)*0
let probe = vector(ns)*0
let slo = vector(ns)*0 - 1
let shx = vector(ns)*0 - 1
let j = 0
while j < nd
  let sl[j + nd] = 1
  let cd[j] = dcode[j]
  let cd[j + nd] = dcode[j]
  let j = j + 1
end
let j0 = 2*nd
let jc = j0 + 2*nd0
let j = 0
while j < nd0
  let sl[j0 + nd0 + j] = 1
  let st[j0 + j] = 0
  let st[j0 + nd0 + j] = 0
  let cd[j0 + j] = dcode0[j]
  let cd[j0 + nd0 + j] = dcode0[j]
  let j = j + 1
end
let j = jc
while j < ns
  let k = j - jc
  let st[j] = 1 - floor(k/4)
  let sl[j] = floor((k - 4*floor(k/4))/2)
  let pp[j] = 1 - 2*(k - 2*floor(k/2))
  let j = j + 1
end

* code 16 in both lists; k16 holds each slicer's code-16 search at near static 0, and up the
* near-static-1 search of the same slicer and code as a near-static-0 one
let i16 = 0
let j = 0
while j < nd
  if dcode[j] = 16
    let i16 = j
  end
  let j = j + 1
end
let k16 = vector(2)*0
let up = vector(ns)*0 - 1
let j = 0
while j < nd0
  if dcode0[j] = 16
    let k16[0] = j0 + j
    let k16[1] = j0 + nd0 + j
  end
  let i = 0
  while i < nd
    if dcode[i] = dcode0[j]
      let up[j0 + j] = i
      let up[j0 + nd0 + j] = nd + i
    end
    let i = i + 1
  end
  let j = j + 1
end

* pair marks the first search of a carry: the next search is the same slicer and near state one
* code up, so that both are taken in one chunk
let pair = vector(ns)*0
let j = 0
while j < jc - 1
  if sl[j] = sl[j + 1]
    if st[j] = st[j + 1]
      if cd[j + 1] - cd[j] = 1
        let pair[j] = 1
      end
    end
  end
  let j = j + 1
end

* final bracket width: 1 mV where steps and offsets are taken, 3 mV at codes 0 and 31
* (range); located marks a search that has had a bracket
let wf = vector(ns)*0 + 1e-3
let located = vector(ns)*0
let j = 0
while j < jc
  if abs(cd[j] - 15.5) > 15
    let wf[j] = 3e-3
  end
  let j = j + 1
end

* Search settings. kest only places the probes at codes 0 and 31; a bracket moves and widens
* until it holds its threshold.
let kest = 2.85e-3
let wnear = 1e-3
let wend = 6e-3
let wmax = 32e-3
let dpush = 4e-3
let dforce = 2.5e-3
let softmax = 0.3
let maxround = 8

* The trim's weight is larger at near static 0 (input common mode 40 mV lower), so a trimmed
* code's near-static-0 threshold is seeded from near static 1 with its distance from code 16
* scaled by rnear. Seeds only.
let rnear = 1.1

* FRAMES: slot g is E's instant when even and O's when odd, t0 + g tck/2; a slot's decision is
* read tdec after its instant, when its latch is in reset and q is held
let t0 = 0.315e-9
let tck = 1.25e-9
let tdec = 0.6e-9
compose tdl values 40e-12 60e-12 80e-12 100e-12 120e-12 140e-12 160e-12 180e-12 200e-12 220e-12 240e-12 260e-12 280e-12 300e-12
let ntd = length(tdl)

* LADDER: code 16 at near static 1, both slicers deciding each level together, centred on the
* fe's own offset from the operating point
let nl = 5
let lad = vector(nl)*12e-3 - 24e-3 - vd0[1]/gain[1]

* SLOT STORE of the running transient: level gx, code gc, search gj (-1 none), high test ghi,
* partner decision needed greq; decisions gdec and latch states gsoft once read. xw and cw
* (ten code bits, cap entries each) hold the sources' PWL points so far.
let gmax = 600
let cap = 4*gmax + 4
let ncw = vector(10)*0

* CHAIN of the trimmed codes, from an even slot g6: E lo+, O lo-, E hi-, O forced 0, E lo-,
* O hi-, E hi+, O lo+, E forced 1, O hi+, so that the two partner states of a test also share
* the slicer's own previous decision and the partner's level before it. Entries: search offset
* (9 = a forced slot), high test or forced decision, partner decision needed.
compose chj values 0 3 1 9 1 3 0 2 9 2
compose chhi values 0 0 1 0 0 1 1 0 1 1
compose chreq values 1 0 0 9 0 0 1 1 9 1
let tc = vector(2)*0 + 16
let tca = vector(2)*0 + 16
let sh = vector(2)*0
let dnear = vd0[1]/gain[1] - vd0[0]/gain[0]

* TRANSIENTS: near static 1 (ladder, transfer, chain at the trimmed codes found with the
* near-static-0 shift estimated from the operating points), near static 0 (code 16, chain), and
* near static 1 again only if the measured shift changes a trimmed code. The searches of a
* transient run in chunks: the transient pauses after each chunk's last test, the chunk's
* results set the next chunk, whose sources are appended, and the transient resumes. A chunk ends
* with one free slot, and the next one begins with a slot whose code was set before the pause.
let ntran = 2
let redo = 0
let failed = 0
let itr = 0
while itr < ntran
  let near = 1
  let phase = 0
  if itr = 1
    let near = 0
    let phase = 3
  end
  if itr = 2
    let phase = 2
  end
  let vv = repl[near]
  alter vrep dc = $&vv
  let vv = trl[near]
  alter vtr dc = $&vv

* after a paused transient, stop would take the new pause for one in the past until an
* operating point has been run
  if itr > 0
    delete all
    op
    destroy $curplot
    setplot $bp
  end
  let gx = vector(gmax)*0
  let gc = vector(gmax)*0 + 16
  let gj = vector(gmax)*0 - 1
  let ghi = vector(gmax)*0
  let greq = vector(gmax)*0 - 1
  let gdec = vector(gmax)*0
  let gsoft = vector(gmax*ntd)*0
  let xw = vector(cap)*0
  let cw = vector(10*cap)*0
  let nxw = 2
  let ncw = vector(10)*0 + 2
  let gn = 0
  let gpx = 0
  let gpc = 0
  let gr = 0
  let first = 1
  let lastkind = -1
  let round = 0
  let lines = 0
  let going = 1
  while going > 0

* PLAN the chunk from slot gs: tests, then levels and codes of the other slots
    let gs = gn
    let cphase = phase
    let tested = vector(ns)*0
    let pre = 1 - first
    let kind = 0
    if phase = 2
      let kind = 1
    end
    if phase = 4
      let kind = 1
    end

* ladder: a pair at the first level, then one pair a level
    if phase = 0
      let k = 0
      while k <= nl
        let lv = lad[0]
        if k > 0
          let lv = lad[k - 1]
        end
        let gx[2*k] = lv
        let gx[2*k + 1] = lv
        let gc[2*k] = 16
        let gc[2*k + 1] = 16
        let k = k + 1
      end
      let glast = 2*nl + 1
    end

* kind 0: the open searches of the stage, B's tests (B decides at slot gs + npre + 1) each after
* a forced slot of A, then A's, brackets before probes. A forced slot forces 1 with code 0 and x
* at the next slot's level pushed by dpush, and at least 8 mV past its code-0 threshold. The free
* slot just before a slicer's first test takes that test's code, so the test does not carry the
* DAC's settling from code 0 (0.3 mV at the input for 16 codes, tt); it decides 1, as the high
* test before every later low test does, because a slicer's threshold moves by about 0.3 mV x
* with its own previous decision (tt): each low test follows a 1, each high test its low test.
    if kind = 0
      if phase > 0
        let j1 = 0
        let j2 = j0
        if phase = 3
          let j1 = j0
          let j2 = jc
        end
* tf: each slicer's code-0 threshold, at near static 0 from its code 16 there and the distance
* at near static 1 scaled by rnear
        let tf = vector(2)*0
        let sv = 0
        while sv < 2
          let tf[sv] = est[sv*nd]
          if near = 0
            let k = k16[sv]
            let tf[sv] = est[k] + (est[sv*nd] - est[sv*nd + i16])*rnear
          end
          let sv = sv + 1
        end
        let npre = 2
        if first = 1
          let npre = 3
        end
        let sb = gs + npre + 1 - 2*floor((gs + npre + 1)/2)
        let glast = gs + npre
        let pass = 0
        while pass < 2
          let svt = sb
          if pass = 1
            let svt = 1 - sb
          end
          let gq = glast + 1
          if pass = 1
            let gq = glast + 3
            if glast = gs + npre
              let gq = glast + 2
            end
          end
          let kp = 0
          while kp < 2
            let j = j1
            while j < j2
              let take = 0
              if done[j] = 0
                if active[j] = 1
                  if sl[j] = svt
                    if probe[j] = kp
                      let take = 1
                    end
                  end
                end
              end
              if take = 1
                let h = 0
                let hn = 2 - probe[j]
                while h < hn
                  let gj[gq] = j
                  let ghi[gq] = h
                  let greq[gq] = 1
                  let gx[gq] = est[j] - wd[j]*(1 - probe[j]) + 2*wd[j]*h
                  let gc[gq] = cd[j]
                  if h = 0
                    let slo[j] = gq
                  else
                    let shx[j] = gq
                  end
                  let glast = gq
                  let gq = gq + 2
                  let h = h + 1
                end
                let tested[j] = 1
              end
              let j = j + 1
            end
            let kp = kp + 1
          end
          let pass = pass + 1
        end
        let i = glast - 1
        while i >= gs
          if gj[i] < 0
            let sv = i - 2*floor(i/2)
            let gx[i] = gx[i + 1] + dpush
            if gx[i] < tf[sv] + 8e-3
              let gx[i] = tf[sv] + 8e-3
            end
            if i >= gs + pre
              let gc[i] = 0
              if gj[i + 2] >= 0
                if gj[i + 1] < 0
                  let gc[i] = gc[i + 2]
                end
              end
            end
          end
          let i = i - 1
        end
      end
    end

* kind 1: the chain from g6 with both slicers at their trimmed codes; a slot with no test takes
* x 2.5 mV beyond its own threshold (dforce), deciding 0 before the chain's two forced 1s. At
* ss_hot a slicer's threshold moves by up to 1 mV with its history, so a forced slot at a test's
* 1 mV failed the partner check in every round. Three pairs of the codes come before the chain
* where the codes have just changed, none where a chain ran last.
    if kind = 1
      let j1 = jc
      let j2 = jc + 4
      if near = 0
        let j1 = jc + 4
        let j2 = jc + 8
      end
      let lead = 6
      if lastkind = 1
        let lead = 2
      end
      let g6 = gs + lead
      let g6 = g6 + g6 - 2*floor(g6/2)
      let i = gs
      while i < g6 + 10
        let sv = i - 2*floor(i/2)
        let jp = j1 + 2*sv
        let fc = 0
        if i >= g6 - 2
          let fc = 1
        end
        let q = i - g6
        if q >= 0
          let fc = chhi[q]
          if chj[q] < 9
            let j = j1 + chj[q]
            if done[j] = 0
              let gj[i] = j
              let ghi[i] = chhi[q]
              let greq[i] = chreq[q]
              let gx[i] = est[j] - wd[j] + 2*wd[j]*chhi[q]
              let gc[i] = cd[j]
              if chhi[q] = 0
                let slo[j] = i
              else
                let shx[j] = i
              end
              let tested[j] = 1
            end
          end
        end
        if gj[i] < 0
          let gx[i] = est[jp] + dforce*(2*fc - 1)
          if i >= gs + pre
            let gc[i] = cd[jp]
          end
        end
        let i = i + 1
      end
      let glast = g6 + 9
    end

* a chunk with no test left ends the transient
    let ntest = 0
    let i = gs
    while i <= glast
      if gj[i] >= 0
        let ntest = ntest + 1
      end
      let i = i + 1
    end
    if phase = 0
      let ntest = 1
    end
    if glast + 3 > gmax
      echo "slot store full at transient $&itr"
      let ntest = 0
      let failed = 1
    end
    if ntest = 0
      let going = 0
    end

    if going > 0

* free slot after the last test, and the code of the slot after it (its slicer's code before
* a chain, code 0 before a transfer round)
      let gx[glast + 1] = gx[glast]
      let gc[glast + 1] = gc[glast - 1]
      let gc[glast + 2] = 0
      if kind = 1
        let gc[glast + 2] = gc[glast]
      end
      let gn = glast + 2
      let v1 = gs
      let v2 = glast
      echo "chunk $&itr $&phase $&round slots $&v1 to $&v2"

* SOURCES: x moves 120 ps after each instant, a code 200 ps after its own slicer's; the points
* so far stay, new ones are appended, and a last point holds every source until after the pause
      while gpx < glast + 2
        if gpx = 0
          let xw[1] = gx[0]
        else
          if abs(gx[gpx] - gx[gpx - 1]) > 1e-7
            let ti = t0 + (gpx - 1)*tck/2
            let xw[nxw] = ti + 120e-12
            let xw[nxw + 1] = gx[gpx - 1]
            let xw[nxw + 2] = ti + 170e-12
            let xw[nxw + 3] = gx[gpx]
            let nxw = nxw + 4
          end
        end
        let gpx = gpx + 1
      end
      while gpc < glast + 3
        let sv = gpc - 2*floor(gpc/2)
        let bb = 0
        while bb < 5
          let b = 5*sv + bb
          let k = b*cap + ncw[b]
          if gpc < 2
            let cw[b*cap + 1] = bit(gc[gpc], bb)*vh
          else
            let b1 = bit(gc[gpc - 2], bb)
            let b2 = bit(gc[gpc], bb)
            if abs(b1 - b2) > 0.5
              let ti = t0 + (gpc - 2)*tck/2
              let cw[k] = ti + 200e-12
              let cw[k + 1] = b1*vh
              let cw[k + 2] = ti + 250e-12
              let cw[k + 3] = b2*vh
              let ncw[b] = ncw[b] + 4
            end
          end
          let bb = bb + 1
        end
        let gpc = gpc + 1
      end
      let tpause = t0 + glast*tck/2 + tdec + 20e-12
      let ttail = tpause + 60e-12
      let xw[nxw] = ttail
      let xw[nxw + 1] = gx[glast + 1]
      let wx = xw[0, nxw + 1]
      alter @vx[pwl] = wx
      let b = 0
      while b < 10
        let k = b*cap + ncw[b]
        let cw[k] = ttail
        let cw[k + 1] = cw[k - 1]
        set bs = "$&b"
        let wc$bs = cw[b*cap, k + 1]
        let b = b + 1
      end
      alter @vce0[pwl] = wc0
      alter @vce1[pwl] = wc1
      alter @vce2[pwl] = wc2
      alter @vce3[pwl] = wc3
      alter @vce4[pwl] = wc4
      alter @vco0[pwl] = wc5
      alter @vco1[pwl] = wc6
      alter @vco2[pwl] = wc7
      alter @vco3[pwl] = wc8
      alter @vco4[pwl] = wc9

* RUN to the pause
      delete all
      stop when time > $&tpause
      if first = 1
        let tstop = t0 + gmax*tck/2 + 2e-9
        tran 10p $&tstop 0 50p
        set tp = $curplot
        setplot $bp
        let first = 0
      else
        resume
        setplot $bp
      end
      setplot $tp
      let qa = v(qe)
      let qb = v(qo)
      let sa = v(xse.xn) - v(xse.xp)
      let sb = v(xso.xn) - v(xso.xp)
      let tnow = time[length(time) - 1]
      setplot $bp
      let tnow = {$tp}.tnow
      if tnow < tpause
        echo "transient $&itr ended before its pause"
        let going = 0
        let failed = 1
      end
    end

* READ every slot's decision up to the last test, and the latch state xn - xp of every test
* (every ladder slot) at the read delays
    if going > 0
      let nr = glast - gr + 1
      let rtd = vector(nr)*0
      let rsl = vector(nr)*0
      let nst = 0
      let i = 0
      while i < nr
        let g = gr + i
        let rtd[i] = t0 + g*tck/2 + tdec
        if gj[g] >= 0
          let rsl[nst] = g
          let nst = nst + 1
        else
          if cphase = 0
            let rsl[nst] = g
            let nst = nst + 1
          end
        end
        let i = i + 1
      end
      let rts = vector(nst*ntd)*0
      let i = 0
      while i < nst
        let ti = t0 + rsl[i]*tck/2
        let m = 0
        while m < ntd
          let rts[i*ntd + m] = ti + tdl[m]
          let m = m + 1
        end
        let i = i + 1
      end
      setplot new
      set rp = $curplot
      let rt = {$bp}.rtd
      setscale rt
      let ra = interpolate({$tp}.qa)
      let rb = interpolate({$tp}.qb)
      setplot new
      set rs = $curplot
      let rt = {$bp}.rts
      setscale rt
      let ra = interpolate({$tp}.sa)
      let rb = interpolate({$tp}.sb)
      setplot $bp
      let i = 0
      while i < nr
        let g = gr + i
        let gdec[g] = {$rp}.ra[i] gt vh/2
        if g - 2*floor(g/2) = 1
          let gdec[g] = {$rp}.rb[i] gt vh/2
        end
        let i = i + 1
      end
      let i = 0
      while i < nst
        let g = rsl[i]
        let m = 0
        while m < ntd
          let gsoft[g*ntd + m] = {$rs}.ra[i*ntd + m]
          if g - 2*floor(g/2) = 1
            let gsoft[g*ntd + m] = {$rs}.rb[i*ntd + m]
          end
          let m = m + 1
        end
        let i = i + 1
      end
      destroy $rp
      destroy $rs
      let gr = glast + 1
      let lastkind = kind
    end

* LADDER RESULT: each slicer's code-16 threshold from the two levels around its change of
* decision, interpolated on the latch state at the latest read still small at both; the
* transfer starts at codes 15 and 16 from there and at codes 0 and 31 from kest
    if going > 0
      if phase = 0
        let sv = 0
        while sv < 2
          let e16 = lad[nl - 1] + 12e-3
          if gdec[2 + sv] > 0.5
            let e16 = lad[0] - 12e-3
          end
          let found = 0
          let k = 1
          while k < nl
            if found = 0
              let ga = 2*k + sv
              let gb = ga + 2
              if gdec[ga] < 0.5
                if gdec[gb] > 0.5
                  let found = 1
                  let mu = 0
                  let m = 0
                  while m < ntd
                    if abs(gsoft[ga*ntd + m]) < softmax
                      if abs(gsoft[gb*ntd + m]) < softmax
                        let mu = m
                      end
                    end
                    let m = m + 1
                  end
                  let l1 = lad[k - 1]
                  let l2 = lad[k]
                  let e16 = (l1 + l2)/2
                  let ds = gsoft[gb*ntd + mu] - gsoft[ga*ntd + mu]
                  if abs(ds) > 1e-6
                    let e16 = l1 - gsoft[ga*ntd + mu]*(l2 - l1)/ds
                  end
                  if e16 < l1
                    let e16 = (l1 + l2)/2
                  end
                  if e16 > l2
                    let e16 = (l1 + l2)/2
                  end
                end
              end
            end
            let k = k + 1
          end
          let v1 = e16*1000
          echo "ladder slicer $&sv code16_mv $&v1"
          let j = sv*nd
          while j < sv*nd + nd
            let est[j] = e16 + (cd[j] - 16)*kest
            let wd[j] = wnear
            let active[j] = 0
            if abs(cd[j] - 15.5) < 1
              let active[j] = 1
            end
            if abs(cd[j] - 15.5) > 15
              let wd[j] = wf[j]
              let active[j] = 1
              let probe[j] = 1
            end
            let j = j + 1
          end
          let sv = sv + 1
        end
        let phase = 1
      end
    end

* BRACKETS: a pair deciding 0 below and 1 above is interpolated on the latch state at the
* latest read that is still small in both, or halved where both have grown at every read;
* a pair deciding alike moves and widens, whatever its partners did; a bracket whose partner
* decided otherwise is repeated. A moved bracket overlaps the old one by a quarter of its new
* half-width: where it shared the old edge, a threshold within the slicer's memory of that edge
* (0.3 mV x at ff_cold) decided 0 as a high test and 1 as a low one in every round.
    if going > 0
      if cphase > 0
        let j = j1
        while j < j2
          let take = 0
          if tested[j] = 1
            if probe[j] = 0
              let take = 1
            end
          end
          if take = 1
            let nl1 = slo[j]
            let nh1 = shx[j]
            let ok = 0
            if gdec[nl1 - 1] = greq[nl1]
              if gdec[nh1 - 1] = greq[nh1]
                let ok = 1
              end
            end
            let l1 = gx[nl1]
            let l2 = gx[nh1]
            let v1 = l1*1000
            let v2 = l2*1000
            let v3 = gdec[nl1]
            let v4 = gdec[nh1]
            let v5 = gdec[nl1 - 1]
            let v6 = gdec[nh1 - 1]
            echo "bracket $&phase $&round $&j lo_mv $&v1 hi_mv $&v2 decided $&v3 $&v4 partner $&v5 $&v6"
            if ok = 0
              if abs(gdec[nl1] - gdec[nh1]) < 0.5
                let ok = 1
              end
            end
            if ok = 1
              if gdec[nl1] < 0.5
                if gdec[nh1] > 0.5
                  let mu = 0
                  let m = 0
                  while m < ntd
                    if abs(gsoft[nl1*ntd + m]) < softmax
                      if abs(gsoft[nh1*ntd + m]) < softmax
                        let mu = m
                      end
                    end
                    let m = m + 1
                  end
                  let s1 = gsoft[nl1*ntd + mu]
                  let s2 = gsoft[nh1*ntd + mu]
                  let xs = l1 - 1
                  if abs(s1) < softmax
                    if abs(s2) < softmax
                      if abs(s2 - s1) > 1e-6
                        let xs = l1 - s1*(l2 - l1)/(s2 - s1)
                      end
                    end
                  end
                  let located[j] = 1
                  if xs >= l1
                    if xs <= l2
                      if wd[j] < wf[j]*1.01
                        let done[j] = 1
                        let th[j] = xs
                      end
                      let est[j] = xs
                      let wd[j] = wf[j]
                    end
                  end
                  if xs < l1
                    let est[j] = (l1 + l2)/2
                    let wd[j] = wd[j]/2
                  end
                  if xs > l2
                    let est[j] = (l1 + l2)/2
                    let wd[j] = wd[j]/2
                  end
                else
                  let wd[j] = 2*wd[j]
                  if wd[j] > wmax
                    let wd[j] = wmax
                  end
                  let est[j] = l2 + 0.75*wd[j]
                end
              else
                let wd[j] = 2*wd[j]
                if wd[j] > wmax
                  let wd[j] = wmax
                end
                if gdec[nh1] > 0.5
                  let est[j] = l1 - 0.75*wd[j]
                end
              end
            end
          end
          let j = j + 1
        end

* PROBES at codes 0 and 31: the threshold from the probe's latch state at the latest read still
* small, over the latch state's slope at that read in its slicer's code-16 bracket (same chunk,
* same x step before the test); failing that, a wide bracket on the side its decision shows
        let j = j1
        while j < j2
          let take = 0
          if tested[j] = 1
            if probe[j] = 1
              let take = 1
            end
          end
          if take = 1
            let probe[j] = 0
            let gp1 = slo[j]
            let xp = gx[gp1]
            let jr = sl[j]*nd + i16
            let ga = slo[jr]
            let gb = shx[jr]
            let xs = 0
            let usable = 0
            let m = ntd
            if gdec[ga] < 0.5
              if gdec[gb] > 0.5
                let m = 0
              end
            end
            while m < ntd
              if abs(gsoft[gp1*ntd + m]) < softmax
                if abs(gsoft[ga*ntd + m]) < softmax
                  if abs(gsoft[gb*ntd + m]) < softmax
                    let slope = (gsoft[gb*ntd + m] - gsoft[ga*ntd + m])/(gx[gb] - gx[ga])
                    if slope > 0
                      let xs = xp - gsoft[gp1*ntd + m]/slope
                      let usable = 1
                    end
                  end
                end
              end
              let m = m + 1
            end
            let v1 = xp*1000
            let v2 = gdec[gp1]
            let v3 = xs*1000
            echo "probe $&phase $&round $&j x_mv $&v1 decided $&v2 usable $&usable threshold_mv $&v3"
            if usable = 1
              let located[j] = 1
              let est[j] = xs
              let wd[j] = wf[j]
            else
              let wd[j] = wend
              let est[j] = xp + wend*(1 - 2*gdec[gp1])
            end
          end
          let j = j + 1
        end

* a carry's step is taken within one chunk: at ss_hot a threshold moves by up to 1 mV with the
* slicer's history, so where one code of a carry still needs a round, its done partner is
* searched again beside it
        if kind = 0
          let ja = j1
          while ja < j2 - 1
            if pair[ja] = 1
              let jb = ja + 1
              if active[ja] + active[jb] > 1.5
                if abs(done[ja] - done[jb]) > 0.5
                  let done[ja] = 0
                  let done[jb] = 0
                end
              end
            end
            let ja = ja + 1
          end
        end

* the other codes (7, 8, 23 and 24, and in a carry run the os2 carries) start once codes 0, 15,
* 16 and 31 of both slicers have their final brackets, on the lines from code 16 to codes 0 and 31
        if phase = 1
          if lines = 0
            let ready = 1
            let sv = 0
            while sv < 2
              let j = sv*nd
              while j < sv*nd + nd
                if active[j] = 1
                  if done[j] = 0
                    if wd[j] > wf[j]*1.01
                      let ready = 0
                    end
                    if located[j] = 0
                      let ready = 0
                    end
                  end
                end
                let j = j + 1
              end
              let sv = sv + 1
            end
            if ready = 1
              let lines = 1
              let sv = 0
              while sv < 2
                let a0 = est[sv*nd]
                let a16 = est[sv*nd + i16]
                let a31 = est[sv*nd + nd - 1]
                let j = sv*nd
                while j < sv*nd + nd
                  if active[j] = 0
                    let active[j] = 1
                    let wd[j] = wnear
                    let est[j] = a0 + (a16 - a0)*cd[j]/16
                    if cd[j] > 16
                      let est[j] = a16 + (a31 - a16)*(cd[j] - 16)/15
                    end
                  end
                  let j = j + 1
                end
                let sv = sv + 1
              end
            end
          end
        end

* carry run at near static 0: the other codes start once code 16 of both slicers has its final
* bracket, from there with their distance from code 16 at near static 1 scaled by rnear. Code 16
* is searched again beside code 15, so that their step comes from one chunk.
        if phase = 3
          if cmode > 0.5
            if lines = 0
              let ready = 1
              let sv = 0
              while sv < 2
                let k = k16[sv]
                if done[k] = 0
                  if wd[k] > wf[k]*1.01
                    let ready = 0
                  end
                  if located[k] = 0
                    let ready = 0
                  end
                end
                let sv = sv + 1
              end
              if ready = 1
                let lines = 1
                let j = j1
                while j < j2
                  let sv = sl[j]
                  let k = k16[sv]
                  let a16 = est[k]
                  let i = up[j]
                  if abs(j - k) > 0.5
                    let active[j] = 1
                    let wd[j] = wf[j]
                    let est[j] = a16 + (th[i] - th[sv*nd + i16])*rnear
                  end
                  let j = j + 1
                end
                let sv = 0
                while sv < 2
                  let k = k16[sv]
                  let done[k] = 0
                  let sv = sv + 1
                end
              end
            end
          end
        end

* stage complete, or out of rounds
        let open = 0
        let j = j1
        while j < j2
          if done[j] = 0
            let open = 1
          end
          let j = j + 1
        end
        let round = round + 1
        if open = 1
          if round >= maxround
            echo "stage $&phase out of rounds"
            let going = 0
            let failed = 1
          end
        end
        if open = 0
          if phase = 2
            let going = 0
          end
          if phase = 4
            let going = 0
          end

* TRIMMED CODES: the fractional code where each near state's threshold crosses zero on the
* measured transfer (near static 0 shifted by its own code-16 threshold, estimated from the
* operating points until it is measured); the code is their rounded midpoint
          if phase = 1
            let sh[0] = dnear
            let sh[1] = dnear
          end
          if phase = 3
            let k = k16[0]
            let sh[0] = th[k] - th[i16]
            let k = k16[1]
            let sh[1] = th[k] - th[nd + i16]
          end
          if going > 0
            let sv = 0
            while sv < 2
              let ct = vector(2)*0
              let s2 = 0
              while s2 < 2
                let shift = 0
                if s2 = 0
                  let shift = sh[sv]
                end
                let ctv = 31
                if th[sv*nd] + shift > 0
                  let ctv = 0
                end
                let i = 0
                while i < nd - 1
                  let ta = th[sv*nd + i] + shift
                  let tb = th[sv*nd + i + 1] + shift
                  if ta <= 0
                    if tb > 0
                      let ctv = dcode[i] + (0 - ta)/(tb - ta)*(dcode[i + 1] - dcode[i])
                    end
                  end
                  let i = i + 1
                end
                let ct[s2] = ctv
                let s2 = s2 + 1
              end
              let tcv = floor((ct[0] + ct[1])/2 + 0.5)
              if tcv > 31
                let tcv = 31
              end
              let tc[sv] = tcv
              if phase = 3
                let v0 = ct[0]
                let v1 = ct[1]
                echo "trim slicer $&sv threshold_code near0 $&v0 near1 $&v1 code $&tcv"
                if abs(tcv - tca[sv]) > 0.5
                  let redo = 1
                end
              else
                let tca[sv] = tcv
              end
              let sv = sv + 1
            end

* seeds of the chain, one for both partner decisions of a slicer so that the two tests share
* their levels: the transfer at the trimmed code, and at near static 0 its code-16 threshold with
* the distance from code 16 at near static 1 scaled by rnear (from the measured chain at near
* static 1, partner deciding 1, where its code still holds)
            let j = jc
            while j < ns
              let svj = sl[j]
              let cd[j] = tc[svj]
              let wd[j] = wnear
              let ctj = cd[j]
              let i = 0
              while i < nd - 1
                if dcode[i] <= ctj
                  if dcode[i + 1] >= ctj
                    let ta = th[svj*nd + i]
                    let tb = th[svj*nd + i + 1]
                    let est[j] = ta + (ctj - dcode[i])/(dcode[i + 1] - dcode[i])*(tb - ta)
                  end
                end
                let i = i + 1
              end
              if st[j] = 0
                let ref = est[j]
                if redo = 0
                  let ref = th[jc + 2*svj]
                end
                let k = k16[svj]
                let est[j] = th[k] + (ref - th[svj*nd + i16])*rnear
              end
              let j = j + 1
            end
            if tmode + cmode > 0.5
              let going = 0
            end
            if phase = 1
              let phase = 2
            end
            if phase = 3
              let phase = 4
            end
            let round = 0
          end
        end
      end
    end
  end
  destroy $tp
  if failed = 1
    let itr = ntran
  end
  if itr = 0
    let sv = 0
    while sv < 2
      let j = k16[sv]
      let est[j] = th[sv*nd + i16] + dnear
      let wd[j] = wnear
      let active[j] = 1
      let sv = sv + 1
    end
  end
  if itr = 1
    if redo = 1
      if tmode + cmode < 0.5
        let ntran = 3
        let j = jc
        while j < jc + 4
          let done[j] = 0
          let located[j] = 0
          let j = j + 1
        end
      end
    end
  end
  let itr = itr + 1
end

* RESULTS
if tmode < 0.5
  echo "run searches $&ns carries $&cmode"
  let j = 0
  while j < ns
    let v1 = sl[j]
    let v2 = st[j]
    let v3 = cd[j]
    let v4 = pp[j]
    let v5 = th[j]*1000
    if done[j] = 1
      echo "threshold $&j slicer $&v1 near $&v2 code $&v3 partner $&v4 x_mv $&v5"
    else
      echo "unresolved $&j slicer $&v1 near $&v2 code $&v3 partner $&v4"
    end
    let j = j + 1
  end
  quit
end
if failed = 1
  echo "the searches for the trimmed codes failed"
  quit
end

* KICKBACK: x held at zero, the slicers forced to opposite decisions by their codes (E at 31
* and O at 0 for three pairs, then swapped); vsp - vsn at the instants of pairs 1, 2, 4 and 5
* against its value with the clocks stopped (the first operating point)
let vv = repl[1]
alter vrep dc = $&vv
let vv = trl[1]
alter vtr dc = $&vv
alter @vx[pwl] = [ 0 0 1n 0 ]
let np = 6
let tsw = t0 + 2*tck + 200e-12
let tsx = tsw + 50e-12
let tso = tsw + tck/2
let tsy = tso + 50e-12
alter @vce0[pwl] = [ 0 $&vh $&tsw $&vh $&tsx 0 ]
alter @vce1[pwl] = [ 0 $&vh $&tsw $&vh $&tsx 0 ]
alter @vce2[pwl] = [ 0 $&vh $&tsw $&vh $&tsx 0 ]
alter @vce3[pwl] = [ 0 $&vh $&tsw $&vh $&tsx 0 ]
alter @vce4[pwl] = [ 0 $&vh $&tsw $&vh $&tsx 0 ]
alter @vco0[pwl] = [ 0 0 $&tso 0 $&tsy $&vh ]
alter @vco1[pwl] = [ 0 0 $&tso 0 $&tsy $&vh ]
alter @vco2[pwl] = [ 0 0 $&tso 0 $&tsy $&vh ]
alter @vco3[pwl] = [ 0 0 $&tso 0 $&tsy $&vh ]
alter @vco4[pwl] = [ 0 0 $&tso 0 $&tsy $&vh ]
let tend = t0 + np*tck
delete all
tran 10p $&tend 0 50p
set tp = $curplot
let dv = v(vsp) - v(vsn)
setplot $bp
compose kp values 1 2 4 5
let rt = vector(8)
let k = 0
while k < 8
  let rt[k] = t0 + kp[floor(k/2)]*tck + (k - 2*floor(k/2))*tck/2
  let k = k + 1
end
setplot new
set rp = $curplot
let rt = {$bp}.rt
setscale rt
let rdv = interpolate({$tp}.dv)
setplot $bp
let kd = {$rp}.rdv - vd0[1]
let km = 0
let k = 0
while k < 8
  if abs(kd[k]) > km
    let km = abs(kd[k])
  end
  let k = k + 1
end
destroy $rp
destroy $tp
let v1 = km*1000
echo "kickback_max dv_mv $&v1"

* POWER AND Q TIMING: des28 on q_e and q_o (part 2); both slicers at their trimmed codes, near
* static 1, each 23 mV at its input beyond its own threshold there (the transfer's), deciding
* opposite values that toggle every cycle (half the 70 mV inner eye less the 12 mV offset limit). E decides 1 at even
* pairs, O at odd pairs. Three pairs give both polarities of both slicers after the first.
alterparam part=2
reset
option noinit
option noopiter
setplot $bp
let vv = repl[1]
alter vrep dc = $&vv
let vv = trl[1]
alter vtr dc = $&vv
let od = 23e-3/gain[1]
let the = est[jc]
let tho = est[jc + 2]
let v1 = the*1000
let v2 = tho*1000
echo "timing_thresholds e_mv $&v1 o_mv $&v2"
let np = 3
let xv = vector(8*np + 2)
let xv[0] = 0
let xv[1] = the + od
let k = 0
while k < np
  let te = t0 + k*tck
  let sg = 1 - 2*(k - 2*floor(k/2))
  let xv[8*k + 2] = te + 120e-12
  let xv[8*k + 3] = the + od*sg
  let xv[8*k + 4] = te + 170e-12
  let xv[8*k + 5] = tho - od*sg
  let xv[8*k + 6] = te + tck/2 + 120e-12
  let xv[8*k + 7] = tho - od*sg
  let xv[8*k + 8] = te + tck/2 + 170e-12
  let xv[8*k + 9] = the - od*sg
  let k = k + 1
end
alter @vx[pwl] = xv
let c0 = tc[0]
let c1 = tc[1]
let v0 = bit(c0, 0)*vh
let v1 = bit(c0, 1)*vh
let v2 = bit(c0, 2)*vh
let v3 = bit(c0, 3)*vh
let v4 = bit(c0, 4)*vh
alter @vce0[pwl] = [ 0 $&v0 1n $&v0 ]
alter @vce1[pwl] = [ 0 $&v1 1n $&v1 ]
alter @vce2[pwl] = [ 0 $&v2 1n $&v2 ]
alter @vce3[pwl] = [ 0 $&v3 1n $&v3 ]
alter @vce4[pwl] = [ 0 $&v4 1n $&v4 ]
let v0 = bit(c1, 0)*vh
let v1 = bit(c1, 1)*vh
let v2 = bit(c1, 2)*vh
let v3 = bit(c1, 3)*vh
let v4 = bit(c1, 4)*vh
alter @vco0[pwl] = [ 0 $&v0 1n $&v0 ]
alter @vco1[pwl] = [ 0 $&v1 1n $&v1 ]
alter @vco2[pwl] = [ 0 $&v2 1n $&v2 ]
alter @vco3[pwl] = [ 0 $&v3 1n $&v3 ]
alter @vco4[pwl] = [ 0 $&v4 1n $&v4 ]

* the last O decision is captured by des28's retimer about 200 ps after the pairs end (ss_hot)
let tend = t0 + np*tck + 0.4e-9
tran 10p $&tend 0 20p
set tp = $curplot
let idd = -i(vdds)
setplot $bp
let rt = vector(2001)*2*tck/2000 + t0 + tck
setplot new
set rp = $curplot
let rt = {$bp}.rt
setscale rt
let ri = interpolate({$tp}.idd)
setplot $bp
let pwr = mean({$rp}.ri)*vh*1000
destroy $rp
echo "supply_power_mw $&pwr"

* q against des28's capture edges: the post script reads the clocks, both q and the clock
* lines of des28's capturing stages (k4t for q_e, the retimer's rdt for q_o)
setplot $tp
set wr_singlescale
set wr_vecnames
wrdata q_timing.txt v(vdd) v(ck) v(ckb) v(qe) v(qo) v(xdes.k4t) v(xdes.rdt)
setplot $bp
destroy $tp
let v1 = t0*1e12
let v2 = tck*1e12
echo "q_timing_plan t0_ps $&v1 period_ps $&v2 pairs $&np"
.endc
.end
