PECFA crossover reference disturbance
* ------------------------------------------------------------------
* refkick.sp : output error left by the reference kick
* ------------------------------------------------------------------

.param vlo   = 1.15
.param vhi   = 2.15
.param t0    = 100n
.param thold = 1u
.param t1    = {t0+thold}
.param tstop = {t1+thold}
.csparam vlo   = {vlo}
.csparam vhi   = {vhi}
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

vbase  base   0      dc {vlo}
vin    in     base   dc 0 pwl(0 0 {t0} 0 {t0+1n} {vhi-vlo} {t1} {vhi-vlo} {t1+1n} 0)
rin    in     inp    100

xdut   vdd    0      ibias  pd     inp    out    out    pecfa
cl     out    0      2p

* ==================================================================
* Reference holds
* ==================================================================
* The second run holds both references still with 1 uF, so the
* difference between the two outputs is what the kick leaves.
chn    xdut.vrefn 0  1f
chp    xdut.vrefp 0  1f

.control
set num_threads=1
save v(out)

* ==================================================================
* Free references, then held references
* ==================================================================
op
set free_op_out = "$&v(out)"
tran 0.1n $&tstop 0 0.1n
linearize v(out)
set free_plot = $curplot

alter chn = 1u
alter chp = 1u
op
tran 0.1n $&tstop 0 0.1n
linearize v(out)
set held_plot = $curplot

* ==================================================================
* Error left from 20 ns after each edge
* ==================================================================
let outfree = {$free_plot}.v(out)
let outheld = {$held_plot}.v(out)
let tlin    = {$held_plot}.time
set kickok = 1
if length(outfree) ne length(outheld)
  echo "refkick: the two runs have different grids, no figure"
  set kickok = 0
end
if $kickok
  let diff = abs(outfree - outheld)
  let late = ((tlin ge t0 + 20n) and (tlin le t1)) or (tlin ge t1 + 20n)
  let refkick_out_mv = vecmax(diff * late) / 1m
  let rise = (tlin ge t0 + 20n) and (tlin le t1)
  let fall = tlin ge t1 + 20n
  let refkick_rise_mv = vecmax(diff * rise) / 1m
  let refkick_fall_mv = vecmax(diff * fall) / 1m
  echo "refkick_out_mv = $&refkick_out_mv"
  echo "refkick_rise_mv = $&refkick_rise_mv"
  echo "refkick_fall_mv = $&refkick_fall_mv"
end
.endc

.end
