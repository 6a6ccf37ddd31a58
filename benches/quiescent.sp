PECFA quiescent supply current
* ------------------------------------------------------------------
* quiescent.sp : PECFA supply current in unity gain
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
* Buffer and load
* ==================================================================
xdut   vdd    0      ibias  pd     inp    out    out    pecfa
cl     out    0      2p

.control
set num_threads=1

* ==================================================================
* Operating point
* ==================================================================
op
let follow_error = v(out) - v(inp)
set follow_text = $&follow_error

* ==================================================================
* Supply current
* ==================================================================
* A transient from the operating point, in two windows, so a point that
* is not settled shows as a difference. i(vdd) is negative while the
* supply draws, so a start value of 1 marks a failed measure.
save i(vdd) v(out) v(inp)
tran 1n 2u

let iq_first = 1
let iq_last = 1
meas tran iq_first avg i(vdd) from=1u to=1.5u
meas tran iq_last  avg i(vdd) from=1.5u to=2u
meas tran vout_end find v(out) at=2u

set currentok = 1
if abs($follow_text) > 20m
  echo "quiescent: output does not follow the input, no figure"
  set currentok = 0
end
if iq_first >= 0 or iq_last >= 0
  echo "quiescent: no supply current measured, no figure"
  set currentok = 0
end
if abs(iq_last - iq_first) > 1e-3 * abs(iq_last)
  echo "quiescent: supply current still moving, no figure"
  set currentok = 0
end
if $currentok
  let iq_ma = -iq_last * 1e3
  echo "iq_ma = $&iq_ma"
end
.endc

.end
