PECFA settling bench
* ------------------------------------------------------------------
* settle.sp : 1 V step settling into 2 pF
* ------------------------------------------------------------------

.param vlo   = 1.15
.param vhi   = 2.15
.param vmid  = 1.65
.param t0    = 100n
.param thold = 2.2u
.param t1    = {t0+thold}
.param tstop = {t1+thold}
.csparam vlo   = {vlo}
.csparam vhi   = {vhi}
.csparam vmid  = {vmid}
.csparam t0    = {t0}
.csparam t1    = {t1}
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
vpd    pdin   0      dc 0
rpd    pdin   pd     100

* The steps ride on a plain dc source, which also sets the level of each
* operating point. The control block writes the step pair into vin.
vbase  base   0      dc {vlo}
vin    in     base   dc 0 pwl(0 0 1u 0)
rin    in     inp    100

xdut   vdd    0      ibias  pd     inp    out    out    pecfa

vcl    out    load   0
cl     load   0      2p

* ==================================================================
* Current replicas
* ==================================================================
* Devices inside the buffer are renumbered on the extracted netlist, so
* the tail and QFG currents are read from copies at the bench level.
* Each copy sees its original's terminal voltages through voltage
* followers, which load nothing. The sizes must follow the design.
* Under --samples the copies draw their own mismatch, so their figures
* differ from the originals' by that draw.
ecvbn  cvbn   0      xdut.vbn        0  1
ecvbp  cvbp   0      xdut.vbp        0  1
ectn   ctn    0      xdut.xpairs.tn  0  1
ectp   ctp    0      xdut.xpairs.tp  0  1
ecfp1  cfp1   0      xdut.fp1        0  1
ecfp2  cfp2   0      xdut.fp2        0  1
ecqp1  cqp1   0      xdut.qp1        0  1
ecqp2  cqp2   0      xdut.qp2        0  1

xrmnt  ctn    cvbn   0      0      sg13_hv_nmos w=28u  l=1u   ng=14
xrmpt  ctp    cvbp   vdd    vdd    sg13_hv_pmos w=56u  l=1u   ng=14
xrmq1  cfp1   cqp1   vdd    vdd    sg13_hv_pmos w=99u  l=0.4u ng=9
xrmq2  cfp2   cqp2   vdd    vdd    sg13_hv_pmos w=99u  l=0.4u ng=9

.control
set num_threads=1

* Inner nets for the range report. A name missing from the design voids
* the run, so this list must follow the design's folding and drive nodes.
set probes = ( fp1 fp2 fn1 fn2 s1 s2 t1 t2 qp1 qp2 vrefn vrefp )

save v(inp) v(out) i(vcl)
save @n.xrmnt.nsg13_hv_nmos[ids] @n.xrmpt.nsg13_hv_pmos[ids]
save @n.xrmq1.nsg13_hv_pmos[ids] @n.xrmq2.nsg13_hv_pmos[ids]
foreach net $probes
  save v(xdut.$net)
end

* ==================================================================
* Final values and tails, plain operating points
* ==================================================================
set levelsok = 1
compose levels values $&vlo $&vmid $&vhi
foreach j 0 1 2
  let level = levels[$j]
  alter vbase dc = $&level
  op
  if $j = 0
    set vflo = "$&v(out)"
  end
  if $j = 2
    set vfhi = "$&v(out)"
  end
  if abs(v(out) - level) gt 20m
    echo "settle: output does not follow the $&level V input, no figures"
    set levelsok = 0
  end
  if $j = 1
    let itn_op = @n.xrmnt.nsg13_hv_nmos[ids]
    let itp_op = @n.xrmpt.nsg13_hv_pmos[ids]
    set itn = "$&itn_op"
    set itp = "$&itp_op"
  end
end

* ==================================================================
* Step pairs
* ==================================================================
* Each step is taken from rest and 2.2 us after the opposite step, while
* the QFG gates still hold part of that step's charge. Run 1 starts at
* rest at vlo and rises at t0, run 2 at rest at vhi and falls at t0.
foreach run 1 2
  if $run = 1
    alter vbase dc = $&vlo
    let dv = vhi - vlo
  else
    alter vbase dc = $&vhi
    let dv = vlo - vhi
  end
  let pw = vector(10) * 0
  let pw[2] = t0
  let pw[4] = t0 + 1n
  let pw[5] = dv
  let pw[6] = t1
  let pw[7] = dv
  let pw[8] = t1 + 1n
  alter @vin[pwl] = pw
  tran 0.1n $&tstop 0 0.1n
  set plot$run = $curplot

  let vfhi  = $vfhi
  let vflo  = $vflo
  let big   = 1e4
  let npt   = length(time)
  let index = vector(npt)
  let vo    = v(out)
  let il    = i(vcl)

  * Rising and falling windows
  let w1 = (time ge t0) and (time le t1)
  let w2 = (time ge t1) and (time le tstop)
  if $run = 1
    let wr = w1
    let wf = w2
    let tr = t0
    let tf = t1
  else
    let wr = w2
    let wf = w1
    let tr = t1
    let tf = t0
  end

  * Settling to 1 mV, last sample outside the band in each window
  let er   = abs(vo - vfhi)
  let ef   = abs(vo - vflo)
  let badr = wr and (er gt 1m)
  let badf = wf and (ef gt 1m)
  let lastr = vecmax(badr * index)
  let lastf = vecmax(badf * index)
  let endr  = vecmax(wr * index)
  let endf  = vecmax(wf * index)
  let startr = vecmin(index + big * npt * (1 - wr))
  let startf = vecmin(index + big * npt * (1 - wf))

  let rise_ns = big
  if (badr[startr] gt 0) and (lastr lt endr)
    let k  = lastr
    let tc = time[k] + (time[k+1] - time[k]) * (er[k] - 1m) / (er[k] - er[k+1])
    let rise_ns = (tc - tr) / 1n
  end
  let fall_ns = big
  if (badf[startf] gt 0) and (lastf lt endf)
    let k  = lastf
    let tc = time[k] + (time[k+1] - time[k]) * (ef[k] - 1m) / (ef[k] - ef[k+1])
    let fall_ns = (tc - tf) / 1n
  end

  * Overshoot and errors
  let overshoot_rise_mv = (vecmax(vo * wr - big * (1 - wr)) - vfhi) / 1m
  let overshoot_fall_mv = (vflo - vecmin(vo * wf + big * (1 - wf))) / 1m

  * Output at fixed times, interpolated between samples
  let tq = vector(6)
  let tq[0] = tr + 30n
  let tq[1] = tf + 30n
  let tq[2] = tr + 2u
  let tq[3] = tf + 2u
  let tq[4] = tr + 20n
  let tq[5] = tf + 20n
  let vq = vector(6)
  foreach j 0 1 2 3 4 5
    let k = vecmax((time le tq[$j]) * index)
    let vq[$j] = vo[k] + (vo[k+1] - vo[k]) * (tq[$j] - time[k]) / (time[k+1] - time[k])
  end
  let err20_rise_mv = (vq[4] - vfhi) / 1m
  let err20_fall_mv = (vq[5] - vflo) / 1m
  let err30_rise_mv = (vq[0] - vfhi) / 1m
  let err30_fall_mv = (vq[1] - vflo) / 1m
  let err2u_mv      = (vq[2] - vfhi) / 1m
  let err2u_fall_mv = (vq[3] - vflo) / 1m

  * QFG devices, peak current and gate swing in each window
  let iq1 = abs(@n.xrmq1.nsg13_hv_pmos[ids])
  let iq2 = abs(@n.xrmq2.nsg13_hv_pmos[ids])
  let k0r = vecmax((time le tr) * index)
  let k0f = vecmax((time le tf) * index)
  let iq_idle_ua     = iq2[k0r] / 1u
  let iq2_rise_pk_ua = vecmax(iq2 * wr) / 1u
  let iq1_fall_pk_ua = vecmax(iq1 * wf) / 1u
  let q1 = v(xdut.qp1)
  let q2 = v(xdut.qp2)
  let qp2_rise_swing_v = q2[k0r] - vecmin(q2 * wr + big * (1 - wr))
  let qp1_fall_swing_v = q1[k0f] - vecmin(q1 * wf + big * (1 - wf))

  * Reference kicks, largest departure from the level before each edge
  let rn = v(xdut.vrefn)
  let rp = v(xdut.vrefp)
  let kick_vrefn_mv = vecmax(abs(rn - rn[k0r]) * wr) / 1m
  let kick_vrefp_mv = vecmax(abs(rp - rp[k0r]) * wr) / 1m
  let kick_fall_n   = vecmax(abs(rn - rn[k0f]) * wf) / 1m
  let kick_fall_p   = vecmax(abs(rp - rp[k0f]) * wf) / 1m
  if kick_fall_n gt kick_vrefn_mv
    let kick_vrefn_mv = kick_fall_n
  end
  if kick_fall_p gt kick_vrefp_mv
    let kick_vrefp_mv = kick_fall_p
  end

  * What is left of each kick 20 ns after the edge
  let k20r = vecmax((time le tr + 20n) * index)
  let k20f = vecmax((time le tf + 20n) * index)
  let ref_err20_mv = abs(rn[k20r] - rn[k0r]) / 1m
  if abs(rn[k20f] - rn[k0f]) / 1m gt ref_err20_mv
    let ref_err20_mv = abs(rn[k20f] - rn[k0f]) / 1m
  end
  if abs(rp[k20r] - rp[k0r]) / 1m gt ref_err20_mv
    let ref_err20_mv = abs(rp[k20r] - rp[k0r]) / 1m
  end
  if abs(rp[k20f] - rp[k0f]) / 1m gt ref_err20_mv
    let ref_err20_mv = abs(rp[k20f] - rp[k0f]) / 1m
  end

  * Output current peaks
  let ipk_rise_ua = vecmax(il * wr) / 1u
  let ipk_fall_ua = -vecmin(il * wf) / 1u

  * Inner net ranges in each window
  let nprobe = 0
  foreach net $probes
    let nprobe = nprobe + 1
  end
  let rise_lo = vector(nprobe)
  let rise_hi = vector(nprobe)
  let fall_lo = vector(nprobe)
  let fall_hi = vector(nprobe)
  let j = 0
  foreach net $probes
    let vn = v(xdut.$net)
    let rise_lo[j] = vecmin(vn * wr + big * (1 - wr))
    let rise_hi[j] = vecmax(vn * wr - big * (1 - wr))
    let fall_lo[j] = vecmin(vn * wf + big * (1 - wf))
    let fall_hi[j] = vecmax(vn * wf - big * (1 - wf))
    let j = j + 1
  end
end

* ==================================================================
* Worse of the two starts
* ==================================================================
* Run 1 holds the rise from rest and the fall after a rise, run 2 the
* fall from rest and the rise after a fall.
let rise_rest_ns  = {$plot1}.rise_ns
let rise_after_ns = {$plot2}.rise_ns
let fall_rest_ns  = {$plot2}.fall_ns
let fall_after_ns = {$plot1}.fall_ns

* Larger of each pair
foreach fig rise_ns fall_ns overshoot_rise_mv overshoot_fall_mv kick_vrefn_mv kick_vrefp_mv ref_err20_mv rise_hi fall_hi
  let a = {$plot1}.$fig
  let b = {$plot2}.$fig
  let $fig = a + (b gt a) * (b - a)
end

* Smaller of each pair, the weaker drive
foreach fig ipk_rise_ua ipk_fall_ua iq2_rise_pk_ua iq1_fall_pk_ua qp2_rise_swing_v qp1_fall_swing_v rise_lo fall_lo
  let a = {$plot1}.$fig
  let b = {$plot2}.$fig
  let $fig = a + (b lt a) * (b - a)
end

* Larger error of each pair, with its sign
foreach fig err20_rise_mv err20_fall_mv err30_rise_mv err30_fall_mv err2u_mv err2u_fall_mv
  let a = {$plot1}.$fig
  let b = {$plot2}.$fig
  let $fig = a + (abs(b) gt abs(a)) * (b - a)
end

* Output current boost, weaker direction
let itn  = abs($itn) / 1u
let itp  = abs($itp) / 1u
let ipk = ipk_rise_ua
if ipk_fall_ua lt ipk
  let ipk = ipk_fall_ua
end
let itail = itn
if itp gt itn
  let itail = itp
end
let boost = ipk / itail
let iq_idle_ua = {$plot1}.iq_idle_ua

* Results
if $levelsok
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "rise_rest_ns = $&rise_rest_ns"
  echo "rise_after_ns = $&rise_after_ns"
  echo "fall_rest_ns = $&fall_rest_ns"
  echo "fall_after_ns = $&fall_after_ns"
  echo "boost = $&boost"
  echo "overshoot_rise_mv = $&overshoot_rise_mv"
  echo "overshoot_fall_mv = $&overshoot_fall_mv"
  echo "err20_rise_mv = $&err20_rise_mv"
  echo "err20_fall_mv = $&err20_fall_mv"
  echo "err30_rise_mv = $&err30_rise_mv"
  echo "err30_fall_mv = $&err30_fall_mv"
  echo "err2u_mv = $&err2u_mv"
  echo "err2u_fall_mv = $&err2u_fall_mv"
  echo "ipk_rise_ua = $&ipk_rise_ua"
  echo "ipk_fall_ua = $&ipk_fall_ua"
  echo "itail_n_ua = $&itn"
  echo "itail_p_ua = $&itp"
  echo "iq_idle_ua = $&iq_idle_ua"
  echo "iq2_rise_pk_ua = $&iq2_rise_pk_ua"
  echo "iq1_fall_pk_ua = $&iq1_fall_pk_ua"
  echo "qp2_rise_swing_v = $&qp2_rise_swing_v"
  echo "qp1_fall_swing_v = $&qp1_fall_swing_v"
  echo "kick_vrefn_mv = $&kick_vrefn_mv"
  echo "kick_vrefp_mv = $&kick_vrefp_mv"
  echo "ref_err20_mv = $&ref_err20_mv"

  let j = 0
  foreach net $probes
    let lo = rise_lo[j]
    let hi = rise_hi[j]
    echo {$net}_rise_min_v = $&lo
    echo {$net}_rise_max_v = $&hi
    let lo = fall_lo[j]
    let hi = fall_hi[j]
    echo {$net}_fall_min_v = $&lo
    echo {$net}_fall_max_v = $&hi
    let j = j + 1
  end
else
  echo "settle: an operating point missed its level, no figures"
end
.endc

.end
