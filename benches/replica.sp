PECFA QFG idle replica loop
* ------------------------------------------------------------------
* replica.sp : PECFA QFG idle replica loop margin
* ------------------------------------------------------------------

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
vin    in     0      dc 1.65
rin    in     inp    100
vpd    pdin   0      dc 0
rpd    pdin   pd     100

* ==================================================================
* Buffer, load and loop probe
* ==================================================================
xdut   vdd    0      ibias  pd     inp    out    out    pecfa
cl     out    0      2p

* The probe is a current into za, the drain of xmz1, read at zg, its gate.
* It adds no element in series, so the loop stays closed, and zg is an
* inner net, so this bench runs on the schematic only.
iprobe 0      xdut.za  dc 0 ac 1

.control
set num_threads=1

op
let follow_error = v(out) - v(inp)
set follow_text = $&follow_error

* ==================================================================
* Closed-loop transfer
* ==================================================================
* Normalised at 1 Hz, v(zg)/i(za) is T/(1+T) for the return ratio T of
* xmz1. T crosses unity where its real part is 1/2, and the margin is
* 180 + 2 arg there. A scratch copy with a series probe in the gate gave
* within 5 deg of this, the series probe lower.
ac dec 40 1 10g
let closed = v(xdut.xbias.zg) / v(xdut.xbias.zg)[0]
let closed_re = real(closed)
let closed_phase = cph(closed) * 180 / pi
let closed_db = db(closed)

let npt = length(closed_re)
let index = vector(npt)
let above = closed_re gt 0.5
let change = (above[0,npt-2] ne above[1,npt-1])
let last = vecmax(change * index[0,npt-2])

set loopok = 1
if abs($follow_text) > 20m
  echo "replica: output does not follow the input, no figure"
  set loopok = 0
end
if vecmax(change) eq 0
  echo "replica: no unity crossing, no figure"
  set loopok = 0
end
if $loopok
  let k = last
  let fraction = (0.5 - closed_re[k]) / (closed_re[k+1] - closed_re[k])
  let phase_cross = closed_phase[k] + fraction * (closed_phase[k+1] - closed_phase[k])
  let freq = real(frequency)
  let replica_pm_deg = 180 + 2 * phase_cross
  let replica_ugf_mhz = (freq[k] + fraction * (freq[k+1] - freq[k])) / 1e6
  let replica_peak_db = vecmax(closed_db)
  echo "replica_pm_deg = $&replica_pm_deg"
  echo "replica_ugf_mhz = $&replica_ugf_mhz"
  echo "replica_peak_db = $&replica_peak_db"
end
.endc

.end
