PECFA wake bench
* ------------------------------------------------------------------
* wake.sp : wake from power-down to 1 mV
* ------------------------------------------------------------------

.param tpd   = 100n
.param tstop = {tpd+3u}
.csparam vout  = {vout}
.csparam vdd   = {vdd}
.csparam tpd   = {tpd}
.csparam tstop = {tstop}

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

* The pd edge rides on a plain dc source, because an operating point that
* falls back to a transient op takes a pwl source at its t=0 value.
vpdset pdset  0      dc {vdd}
vpd    pdin   pdset  dc 0 pwl(0 0 {tpd} 0 {tpd+1n} {-vdd})
rpd    pdin   pd     100

vin    in     0      dc {vout}
rin    in     inp    100

xdut   vdd    0      ibias  pd     inp    out    out    pecfa

cl     out    0      2p

.control
set num_threads=1

* A transient-op fallback inside tran otherwise takes the 0.1 ns step and
* can stop on a too small timestep, so it gets its own 10 ns step.
optran 0 1 1 10n 200u 0

save v(pd) v(inp) v(out) v(xdut.xpd.preb)

* Final value, powered up
* A plain op at 2.15 V does not converge at the fast corner, so the final
* value comes from a dc sweep that walks the input from 1.15 V to vout.
* It starts at least a step away from vout, so that the final value is a
* continuation point, and stops half a step beyond vout so that rounding
* keeps that point.
alter vpdset dc = 0
let vstart = 1.15
if abs(vout - vstart) lt 10m
  let vstart = vout + 20m
end
let nsw   = ceil(abs(vout - vstart) / 10m)
let dvs   = (vout - vstart) / nsw
let vstop = vout + dvs / 2
dc vin $&vstart $&vstop $&dvs

let onfin = (abs(v(inp) - vout) lt 1u) and (abs(v(pd)) lt 1u)
let pts   = vector(length(onfin))
set levelsok = 1
if vecmax(onfin) eq 0
  set levelsok = 0
end
let vfin = v(out)[vecmax(onfin * pts)]
set vfin = "$&vfin"

* Powered down, then wake
alter vpdset dc = $&vdd
alter vin dc = $&vout
tran 0.1n $&tstop 0 0.1n

let vfin  = $vfin
let big   = 1e4
let npt   = length(time)
let index = vector(npt)
let vo    = v(out)
let after = time ge tpd

* The transient must start powered down with the input at its level
if (abs(v(pd)[0] - vdd) gt 1u) or (abs(v(inp)[0] - vout) gt 1u)
  set levelsok = 0
end

* Last sample outside the 1 mV band
let err  = abs(vo - vfin)
let bad  = after and (err gt 1m)
let last = vecmax(bad * index)
let wake_ns = big
if last eq 0
  echo "out never left the 1 mV band after the pd edge"
end
if (last gt 0) and (last lt npt - 1)
  let k  = last
  let tc = time[k] + (time[k+1] - time[k]) * (err[k] - 1m) / (err[k] - err[k+1])
  let wake_ns = (tc - tpd) / 1n
end

* Precharge release, preb rising through vdd/2
let pre  = v(xdut.xpd.preb)
let high = after and (pre gt vdd / 2)
let precharge_ns = big
if vecmax(high) gt 0
  let k = vecmin(index + big * npt * (1 - high))
  let tc = time[k-1] + (time[k] - time[k-1]) * (vdd / 2 - pre[k-1]) / (pre[k] - pre[k-1])
  let precharge_ns = (tc - tpd) / 1n
end

let vpd_out = vo[vecmax((time le tpd) * index)]

* Results
if $levelsok
  echo "wake_ns = $&wake_ns"
  echo "precharge_ns = $&precharge_ns"
  echo "vfinal_v = $&vfin"
  echo "vout_pd_v = $&vpd_out"
else
  echo "pin levels wrong in the dc sweep or at the start, no figures"
end
.endc

.end
