PECFA unity-gain loop stability
* ------------------------------------------------------------------
* loop.sp : PECFA loop margins, cascode boosters, step overshoot
* ------------------------------------------------------------------

.param vout=1.65 cload=2p

* ==================================================================
* Bench current and supply
* ==================================================================
vbs    bsup   0      {vdd}
iref   bref   0      10u
xbr    bref   bref   bsup   bsup   sg13_hv_pmos w=4u l=1u
xbm    ibias  bref   bsup   bsup   sg13_hv_pmos w=4u l=1u

vdd    vdd    0      {vdd}

* ==================================================================
* Input and power-down
* ==================================================================
* The step source sits in series with a plain DC one, so the end level
* can be set for an operating point.
vin    in     step   dc {vout}
vstep  step   0      dc 0 pwl(0 0 20n 0 21n 10m)
rin    in     inp    100
vpd    pdin   0      dc 0
rpd    pdin   pd     100

* ==================================================================
* Loop probe
* ==================================================================
* Both injections sit between out and inn and are 0 at DC, so the loop
* stays closed at every frequency and in the step.
vprobe inn    out    dc 0 ac 0
iprobe 0      inn    dc 0 ac 0

* The booster probes are currents into the cascode gates, read at the
* folding nodes. They add no element in series, so each booster loop
* stays closed.
iboost1 0     xdut.vcn1  dc 0 ac 0
iboost2 0     xdut.vcn2  dc 0 ac 0

* ==================================================================
* Buffer and load
* ==================================================================
xdut   vdd    0      ibias  pd     inp    inn    out    pecfa
cl     out    0      {cload}

.control
set num_threads=1

* ==================================================================
* Operating point
* ==================================================================
* start level and step target, and a check that the buffer follows
op
let follow_error = v(out) - v(in)
let start_level = v(out)
let end_input = v(in) + 10m
set follow_text = $&follow_error
set start_text = $&start_level
set end_input_text = $&end_input

if abs($follow_text) > 20m
  echo "loop: output does not follow the input, no figure"
else

* ==================================================================
* Loop gain
* ==================================================================
* voltage injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 10g
let tv = -v(out) / v(inn)
set voltage_plot = $curplot

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 10g
let ti = i(vprobe) / (1 - i(vprobe))

* combined return ratio, phase referred to zero at low frequency
let tv_copy = {$voltage_plot}.tv
let loop_gain = (tv_copy * ti - 1) / (tv_copy + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let loop_phase = loop_phase - 360 * floor(loop_phase[0] / 360 + 0.5)

let ugf = -1
let phase_ugf = 1000
meas ac ugf       when loop_db=0 cross=last
meas ac phase_ugf find loop_phase at=ugf
if ugf <= 0 or phase_ugf > 360
  echo "loop: no unity crossing, no figure"
else
  let pm_deg = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
end

* ==================================================================
* NMOS cascode boosters
* ==================================================================
* Normalised at 1 Hz, v(fn)/i(vcn) is T/(1+T) for the return ratio T of
* the booster device. T crosses unity where its real part is 1/2, and the
* margin is 180 + 2 arg there. A scratch copy with a series probe in the
* cascode gate gave within 4 deg of this, the series probe lower.
alter vprobe acmag = 0
alter iprobe acmag = 0
foreach side 1 2
  alter iboost1 acmag = 0
  alter iboost2 acmag = 0
  alter iboost{$side} acmag = 1
  ac dec 40 1 10g
  let closed = v(xdut.fn{$side}) / v(xdut.fn{$side})[0]
  let closed_re = real(closed)
  let closed_phase = cph(closed) * 180 / pi
  let npt = length(closed_re)
  let index = vector(npt)
  let above = closed_re gt 0.5
  let change = (above[0,npt-2] ne above[1,npt-1])
  if vecmax(change) eq 0
    echo "loop: booster $side has no unity crossing, no figure"
  else
    let k = vecmax(change * index[0,npt-2])
    let fraction = (0.5 - closed_re[k]) / (closed_re[k+1] - closed_re[k])
    let phase_cross = closed_phase[k] + fraction * (closed_phase[k+1] - closed_phase[k])
    let freq = real(frequency)
    let boost_pm = 180 + 2 * phase_cross
    let boost_ugf = (freq[k] + fraction * (freq[k+1] - freq[k])) / 1e6
    let boost_peak = vecmax(db(closed))
    echo "boost{$side}_pm_deg = $&boost_pm"
    echo "boost{$side}_ugf_mhz = $&boost_ugf"
    echo "boost{$side}_peak_db = $&boost_peak"
  end
end
alter iboost1 acmag = 0
alter iboost2 acmag = 0

* ==================================================================
* Step response
* ==================================================================
alter vprobe acmag = 0
alter iprobe acmag = 0
save v(out)
tran 0.01n 220n 0 0.05n
let peak = -1
meas tran peak max v(out) from=20n to=220n
set peak_text = $&peak

* end level from an operating point, not from the transient
alter vin dc = $end_input_text
op
let step_size = v(out) - $start_text
if $peak_text < 0 or step_size < 5m
  echo "loop: step not measured, no overshoot"
else
  let overshoot_pct = 100 * ($peak_text - v(out)) / step_size
  echo "overshoot_pct = $&overshoot_pct"
end

end
.endc

.end
