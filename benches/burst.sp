PECFA burst bench
* ------------------------------------------------------------------
* burst.sp : wake, then a burst of input steps
* ------------------------------------------------------------------

.param tpd   = 100n
.param thold = 700n
.param tstep = 50n
.param tsamp = 30n
.csparam vdd   = {vdd}
.csparam tpd   = {tpd}
.csparam thold = {thold}
.csparam tstep = {tstep}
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

* Edges ride on plain dc sources, because an operating point that falls
* back to a transient op takes a pwl source at its t=0 value.
vpdset pdset  0      dc {vdd}
vpd    pdin   pdset  dc 0 pwl(0 0 {tpd} 0 {tpd+1n} {-vdd})
rpd    pdin   pd     100

* The input steps are written into vin by the control block.
vbase  base   0      dc 1.15
vin    in     base   dc 0 pwl(0 0 1u 0)
rin    in     inp    100

xdut   vdd    0      ibias  pd     inp    out    out    pecfa

cl     out    0      2p

.control
set num_threads=1

* A transient-op fallback inside tran otherwise takes the 0.1 ns step and
* can stop on a too small timestep, so it gets its own 10 ns step.
optran 0 1 1 10n 200u 0

save v(pd) v(inp) v(out) v(xdut.xpd.preb)

* Input levels, hold level first
compose lev values 1.15 2.15 1.15 1.65 1.60 2.10 2.15 2.14 1.64 1.74 1.72 1.22 1.15 2.15 2.05 2.15 1.15
set levelsok = 1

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

* Final values, powered up
* A plain op at 2.15 V does not converge at the fast corner, so the final
* values come from one dc sweep of the input range in 10 mV steps. It
* starts a step below 1.15 V, so that every level used is a continuation
* point, and stops half a step beyond 2.15 V so that rounding keeps it.
let vfin = vector(nedge + 1) * 0
alter vpdset dc = 0
dc vbase 1.14 2.155 10m

let vi   = v(inp)
let vs   = v(out)
let pts  = vector(length(vi))
let j = 1
while j le nedge
  let on = (abs(vi - lv[j]) lt 1u) and (abs(v(pd)) lt 1u)
  if vecmax(on) eq 0
    set levelsok = 0
  end
  let vfin[j] = vs[vecmax(on * pts)]
  let j = j + 1
end

* Input waveform, 1 ns edges
let pw = vector(2 + 4 * nedge) * 0
let j = 1
while j le nedge
  let pw[4*j-2] = te[j]
  let pw[4*j-1] = lv[j-1] - lv[0]
  let pw[4*j]   = te[j] + 1n
  let pw[4*j+1] = lv[j] - lv[0]
  let j = j + 1
end
alter @vin[pwl] = pw

* Powered down, then wake and burst
let vl = lv[0]
alter vbase dc = $&vl
alter vpdset dc = $&vdd
tran 0.1n $&tstop 0 0.1n

if (abs(v(pd)[0] - vdd) gt 1u) or (abs(v(inp)[0] - lv[0]) gt 1u)
  set levelsok = 0
end

* Error 30 ns after each edge start
let index = vector(length(time))
let vo    = v(out)
let err   = vector(nedge + 1) * 0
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
let worst_mv = vecmax(abs(err))

* Precharge release, preb rising through vdd/2
let pre = v(xdut.xpd.preb)
let up  = (time ge tpd) and (pre gt vdd / 2)
let precharge_ns = 1e4
if vecmax(up) gt 0
  let k = vecmin(index + 1e4 * length(time) * (1 - up))
  let precharge_ns = (time[k] - tpd) / 1n
end

* Results
if $levelsok
  echo "worst_mv = $&worst_mv"
  echo "precharge_ns = $&precharge_ns"
  if precharge_ns gt thold / 1n
    echo "the QFG precharge opened after the first edge"
  end
  let j = 1
  while j le nedge
    let e = err[j]
    let l = lv[j]
    echo "edge $&j to $&l V, error_mv $&e"
    let j = j + 1
  end
else
  echo "pin levels wrong in the dc sweep or at a sample, no figures"
end
.endc

.end
