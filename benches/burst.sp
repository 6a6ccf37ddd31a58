PECFA burst bench
* ------------------------------------------------------------------
* burst.sp : wake, then a burst of input steps
* ------------------------------------------------------------------

.param tup   = 100n
.param tmove = 600n
.param tpd   = 1.1u
.param thold = 700n
.param tsamp = 30n
.csparam vdd   = {vdd}
.csparam tmove = {tmove}
.csparam tpd   = {tpd}
.csparam thold = {thold}
.csparam tsamp = {tsamp}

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

* The transient starts powered up, and pd is high from tup to tpd.
vpd    pdin   0      dc 0 pwl(0 0 {tup} 0 {tup+1n} {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd    pdin   pd     100

* The input steps are written into vin by the control block. vbase holds
* the level of each plain op, and the hold level during the transient.
vbase  base   0      dc 1.15
vin    in     base   dc 0 pwl(0 0 1u 0)
rin    in     inp    100

xdut   vdd    0      ibias  pd     inp    out    out    pecfa

cl     out    0      2p

.control
set num_threads=1

save v(pd) v(inp) v(out) v(xdut.xpd.preb)
set levelsok = 1
let worst_mv = 0
let precharge_ns = 0

* ==================================================================
* Burst cases
* ==================================================================
* Case 1 holds at 1.15 V and steps every 50 ns through full, half and
* small steps. Case 2 holds at 1.65 V and steps every 100 ns, with full
* steps from 2.15 V first, where the QFG gates hold no charge of an
* earlier full step. The case's own vectors live in the const plot, so
* that every op and tran plot after them still finds them.
foreach case 1 2
  setplot const
  if $case = 1
    compose lev values 1.15 2.15 1.15 1.65 1.60 2.10 2.15 2.14 1.64 1.74 1.72 1.22 1.15 2.15 2.05 2.15 1.15
    let tstep = 50n
  else
    compose lev values 1.65 2.15 1.15 2.15 1.15 1.65 1.15 2.15 1.65
    let tstep = 100n
  end

  * Start level at the far end of the range from the hold level
  let vstart = 2.15
  if lev[0] gt 1.65
    let vstart = 1.15
  end

  * Edge list: level after each edge, edge start
  let nedge = length(lev) - 1
  let lv = lev
  let te = vector(nedge + 1) * 0
  let j = 1
  while j le nedge
    let te[j] = tpd + thold + (j - 1) * tstep
    let j = j + 1
  end
  let tstop = te[nedge] + tstep

  * Final values, powered up, from a plain op at each level
  let vfin = vector(nedge + 1) * 0
  let j = 1
  while j le nedge
    let level = lv[j]
    alter vbase dc = $&level
    op
    if (abs(v(inp) - level) gt 1u) or (abs(v(out) - level) gt 20m)
      echo "burst: output does not follow $&level V when powered up"
      set levelsok = 0
    end
    let vfin[j] = v(out)
    let j = j + 1
  end

  * Input waveform, 1 ns edges, after the move to the hold level
  let pw = vector(6 + 4 * nedge) * 0
  let pw[1] = vstart - lv[0]
  let pw[2] = tmove
  let pw[3] = vstart - lv[0]
  let pw[4] = tmove + 1n
  let j = 1
  while j le nedge
    let pw[4*j+2] = te[j]
    let pw[4*j+3] = lv[j-1] - lv[0]
    let pw[4*j+4] = te[j] + 1n
    let pw[4*j+5] = lv[j] - lv[0]
    let j = j + 1
  end
  alter @vin[pwl] = pw

  * Powered up at the start level, then power-down, wake and burst
  let vl = lv[0]
  alter vbase dc = $&vl
  set hold = "$&vl"
  tran 0.1n $&tstop 0 0.1n

  let index = vector(length(time))
  let kpd = vecmax((time le tpd) * index)
  if (abs(v(pd)[0]) gt 1m) or (abs(v(inp)[0] - vstart) gt 1m) or (abs(v(out)[0] - vstart) gt 20m)
    echo "burst: transient does not start powered up at $&vstart V"
    set levelsok = 0
  end
  if (abs(v(pd)[kpd] - vdd) gt 1m) or (abs(v(inp)[kpd] - lv[0]) gt 1m)
    echo "burst: pd or the input not at its level when pd falls"
    set levelsok = 0
  end

  * Error 30 ns after each edge start
  let vo  = v(out)
  let err = vector(nedge + 1) * 0
  let j = 1
  while j le nedge
    let ts = te[j] + tsamp
    let k  = vecmax((time le ts) * index)
    let vs = vo[k] + (vo[k+1] - vo[k]) * (ts - time[k]) / (time[k+1] - time[k])
    let err[j] = (vs - vfin[j]) / 1m
    let vi = v(inp)[k]
    if abs(vi - lv[j]) gt 100u
      set levelsok = 0
    end
    let j = j + 1
  end
  let case_mv = vecmax(abs(err))
  if case_mv gt const.worst_mv
    let const.worst_mv = case_mv
  end

  * Precharge release, preb rising through vdd/2
  let pre = v(xdut.xpd.preb)
  let up  = (time ge tpd) and (pre gt vdd / 2)
  let release_ns = 1e4
  if vecmax(up) gt 0
    let k = vecmin(index + 1e4 * length(time) * (1 - up))
    let release_ns = (time[k] - tpd) / 1n
  end
  if release_ns gt const.precharge_ns
    let const.precharge_ns = release_ns
  end

  if $levelsok
    echo "case $case, hold $hold V, worst_mv $&case_mv"
    if release_ns gt thold / 1n
      echo "case $case: the QFG precharge opened after the first edge"
    end
    let j = 1
    while j le nedge
      let e = err[j]
      let l = lv[j]
      echo "case $case, edge $&j to $&l V, error_mv $&e"
      let j = j + 1
    end
  end
end

* Results
if $levelsok
  echo "worst_mv = $&const.worst_mv"
  echo "precharge_ns = $&const.precharge_ns"
else
  echo "burst: pin levels wrong at an op or a sample, no figures"
end
.endc

.end
