PECFA sequence bench
* ------------------------------------------------------------------
* sequence.sp : two wake cycles of mixed input steps
* ------------------------------------------------------------------

.param nstep  = 16
.param tup    = 100n
.param tmove1 = 600n
.param tpd1   = 1.1u
.param thold  = 700n
.param tstep  = 50n
.param tsamp  = 30n
.param tdown  = 1u
.param toff   = {tpd1+thold+nstep*tstep}
.param tmove2 = {toff+100n}
.param tpd2   = {toff+tdown}
.csparam vdd    = {vdd}
.csparam nstep  = {nstep}
.csparam tmove1 = {tmove1}
.csparam tpd1   = {tpd1}
.csparam tpd2   = {tpd2}
.csparam tmove2 = {tmove2}
.csparam thold  = {thold}
.csparam tstep  = {tstep}
.csparam tsamp  = {tsamp}

* ==================================================================
* Bench current
* ==================================================================
vbs    bsup   0      {vdd}
iref   bref   0      10u
xbr    bref   bref   bsup   bsup   sg13_hv_pmos w=4u l=1u
xbm    ibias  bref   bsup   bsup   sg13_hv_pmos w=4u l=1u

* ==================================================================
* Supply, pins and load
* ==================================================================
vdd    vdd    0      {vdd}

* The transient starts powered up, and pd is high from tup to tpd1 and
* from toff to tpd2.
vpd    pdin   0      dc 0 pwl(0 0 {tup} 0 {tup+1n} {vdd} {tpd1} {vdd} {tpd1+1n} 0
+                          {toff} 0 {toff+1n} {vdd} {tpd2} {vdd} {tpd2+1n} 0)
rpd    pdin   pd     100

* The input steps are written into vin by the control block. vbase holds
* the level of each plain op, and the first hold level during the
* transient.
vbase  base   0      dc 1.15
vin    in     base   dc 0 pwl(0 0 1u 0)
rin    in     inp    100

xdut   vdd    0      ibias  pd     inp    out    out    pecfa

cl     out    0      2p

.control
set num_threads=1

save v(pd) v(inp) v(out) v(xdut.xpd.preb)

* Input levels of each cycle, hold level first
compose lev1 values 1.15 2.15 1.15 1.65 1.60 2.10 2.15 2.14 1.64 1.74 1.72 1.22 1.15 2.15 2.05 2.15 1.15
compose lev2 values 2.15 1.15 2.15 1.65 1.75 1.25 1.28 1.27 1.77 1.70 2.15 2.11 1.15 1.17 1.67 1.62 2.15
set levelsok = 1
if (length(lev1) ne nstep + 1) or (length(lev2) ne nstep + 1)
  set levelsok = 0
end

* The transient starts at the far end of the range from the first hold level
let vstart = 2.15
if lev1[0] gt 1.65
  let vstart = 1.15
end

* Edge list: level after each edge, edge start, sampled or not
* The input moves to the second hold level while powered down.
let nedge = 2 * nstep + 1
let lv = vector(nedge + 1) * 0
let te = vector(nedge + 1) * 0
let sm = vector(nedge + 1) * 0
let lv[0] = lev1[0]
let lv[nstep + 1] = lev2[0]
let te[nstep + 1] = tmove2
let j = 1
while j le nstep
  let lv[j] = lev1[j]
  let te[j] = tpd1 + thold + (j - 1) * tstep
  let sm[j] = 1
  let lv[j + nstep + 1] = lev2[j]
  let te[j + nstep + 1] = tpd2 + thold + (j - 1) * tstep
  let sm[j + nstep + 1] = 1
  let j = j + 1
end
let tstop = te[nedge] + tstep

* Final values, powered up, from a plain op at each sampled level
let vfin = vector(nedge + 1) * 0
let j = 1
while j le nedge
  if sm[j] gt 0
    let level = lv[j]
    alter vbase dc = $&level
    op
    if (abs(v(inp) - level) gt 1u) or (abs(v(out) - level) gt 20m)
      echo "sequence: output does not follow $&level V when powered up"
      set levelsok = 0
    end
    let vfin[j] = v(out)
  end
  let j = j + 1
end

* Input waveform, 1 ns edges, after the move to the first hold level
let pw = vector(6 + 4 * nedge) * 0
let pw[1] = vstart - lv[0]
let pw[2] = tmove1
let pw[3] = vstart - lv[0]
let pw[4] = tmove1 + 1n
let j = 1
while j le nedge
  let pw[4*j+2] = te[j]
  let pw[4*j+3] = lv[j-1] - lv[0]
  let pw[4*j+4] = te[j] + 1n
  let pw[4*j+5] = lv[j] - lv[0]
  let j = j + 1
end
alter @vin[pwl] = pw

* Powered up at the start level, then two wake cycles
let vl = lv[0]
alter vbase dc = $&vl
tran 0.1n $&tstop 0 0.1n

let index = vector(length(time))
let kpd1 = vecmax((time le tpd1) * index)
let kpd2 = vecmax((time le tpd2) * index)
if (abs(v(pd)[0]) gt 1m) or (abs(v(inp)[0] - vstart) gt 1m) or (abs(v(out)[0] - vstart) gt 20m)
  echo "sequence: transient does not start powered up at $&vstart V"
  set levelsok = 0
end
if (abs(v(pd)[kpd1] - vdd) gt 1m) or (abs(v(inp)[kpd1] - lv[0]) gt 1m)
  echo "sequence: pd or the input not at its level when pd falls first"
  set levelsok = 0
end
if (abs(v(pd)[kpd2] - vdd) gt 1m) or (abs(v(inp)[kpd2] - lv[nstep+1]) gt 1m)
  echo "sequence: pd or the input not at its level when pd falls again"
  set levelsok = 0
end

* Error 30 ns after each sampled edge start
let vo    = v(out)
let err   = vector(nedge + 1) * 0
let j = 1
while j le nedge
  if sm[j] gt 0
    let ts = te[j] + tsamp
    let k  = vecmax((time le ts) * index)
    let vs = vo[k] + (vo[k+1] - vo[k]) * (ts - time[k]) / (time[k+1] - time[k])
    let err[j] = (vs - vfin[j]) / 1m
    let vi = v(inp)[k]
    if abs(vi - lv[j]) gt 100u
      set levelsok = 0
    end
  end
  let j = j + 1
end
let worst_mv = vecmax(abs(err))
let worst1_mv = vecmax(abs(err[0,nstep]))
let worst2_mv = vecmax(abs(err[nstep+1,nedge]))

* Precharge release in each cycle, preb rising through vdd/2
let pre = v(xdut.xpd.preb)
let up1 = (time ge tpd1) and (time lt tmove2) and (pre gt vdd / 2)
let up2 = (time ge tpd2) and (pre gt vdd / 2)
let precharge1_ns = 1e4
let precharge2_ns = 1e4
if vecmax(up1) gt 0
  let k = vecmin(index + 1e4 * length(time) * (1 - up1))
  let precharge1_ns = (time[k] - tpd1) / 1n
end
if vecmax(up2) gt 0
  let k = vecmin(index + 1e4 * length(time) * (1 - up2))
  let precharge2_ns = (time[k] - tpd2) / 1n
end

* Results
if $levelsok
  echo "worst_mv = $&worst_mv"
  echo "worst1_mv = $&worst1_mv"
  echo "worst2_mv = $&worst2_mv"
  echo "precharge1_ns = $&precharge1_ns"
  echo "precharge2_ns = $&precharge2_ns"
  if (precharge1_ns gt thold / 1n) or (precharge2_ns gt thold / 1n)
    echo "the QFG precharge opened after the first edge of a cycle"
  end
  let j = 1
  while j le nedge
    if sm[j] gt 0
      let e = err[j]
      let l = lv[j]
      echo "edge $&j to $&l V, error_mv $&e"
    end
    let j = j + 1
  end
else
  echo "sequence: pin levels wrong at an op or a sample, no figures"
end
.endc

.end
