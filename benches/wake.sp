PECFA wake bench
* ------------------------------------------------------------------
* wake.sp : wake from power-down to 1 mV
* ------------------------------------------------------------------

.param vout   = 1.65
.param vlow   = 1.15
.param vhigh  = 2.15
.param tup    = 100n
.param tmove  = 600n
.param tpd    = 1.1u
.param tstop  = {tpd+3u}
.param vstart = {vout-vlow < vhigh-vout ? vhigh : vlow}
.csparam vout   = {vout}
.csparam vstart = {vstart}
.csparam vdd    = {vdd}
.csparam tpd    = {tpd}
.csparam tstop  = {tstop}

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

* The transient starts powered up with the input at the end of the range
* farther from vout, and the input moves to vout while pd is high.
vpd    pdin   0      dc 0 pwl(0 0 {tup} 0 {tup+1n} {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd    pdin   pd     100

vin    in     0      dc {vstart} pwl(0 {vstart} {tmove} {vstart} {tmove+1n} {vout})
rin    in     inp    100

xdut   vdd    0      ibias  pd     inp    out    out    pecfa

cl     out    0      2p

.control
set num_threads=1

* ==================================================================
* Final value, powered up at vout
* ==================================================================
* A plain op takes the dc value of vin, which is set to vout for it alone.
alter vin dc = $&vout
op
let final_error = v(out) - v(inp)
let vfin = v(out)
set final_error_text = "$&final_error"
set vfin_text = "$&vfin"
alter vin dc = $&vstart

* ==================================================================
* Power-down and wake
* ==================================================================
save v(pd) v(inp) v(out) v(xdut.xpd.preb)
tran 0.1n $&tstop 0 0.1n

let vfin  = $vfin_text
let big   = 1e4
let npt   = length(time)
let index = vector(npt)
let vo    = v(out)
let vi    = v(inp)
let vp    = v(pd)
let after = time ge tpd
let kpd   = vecmax((time le tpd) * index)

* Start powered up at vstart, and powered down at vout when pd falls
set levelsok = 1
if abs($final_error_text) gt 20m
  echo "wake: output does not follow vout when powered up"
  set levelsok = 0
end
if (abs(vp[0]) gt 1m) or (abs(vi[0] - vstart) gt 1m) or (abs(vo[0] - vstart) gt 20m)
  echo "wake: transient does not start powered up at $&vstart V"
  set levelsok = 0
end
if (abs(vp[kpd] - vdd) gt 1m) or (abs(vi[kpd] - vout) gt 1m)
  echo "wake: pd or the input not at its level when pd falls"
  set levelsok = 0
end

* Last sample outside the 1 mV band
let err  = abs(vo - vfin)
let bad  = after and (err gt 1m)
let last = vecmax(bad * index)
let wake_ns = big
if last eq 0
  echo "wake: out never left the 1 mV band after the pd edge"
  set levelsok = 0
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

let vpd_out = vo[kpd]

* ==================================================================
* Results
* ==================================================================
if $levelsok
  echo "wake_ns = $&wake_ns"
  echo "precharge_ns = $&precharge_ns"
  echo "vfinal_v = $&vfin"
  echo "vout_pd_v = $&vpd_out"
else
  echo "wake: no figures"
end
.endc

.end
