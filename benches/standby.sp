PECFA power-down supply current
* ------------------------------------------------------------------
* standby.sp : PECFA supply current with pd asserted
* ------------------------------------------------------------------

* ==================================================================
* Bench current and supply
* ==================================================================
* vib reads the current that the bench pushes into the ibias pin.
vbs    bsup   0      {vdd}
iref   bref   0      10u
xbr    bref   bref   bsup   bsup   sg13_hv_pmos w=4u l=1u
xbm    bout   bref   bsup   bsup   sg13_hv_pmos w=4u l=1u
vib    bout   ibias  dc 0

vdd    vdd    0      {vdd}

* ==================================================================
* Input and power-down
* ==================================================================
vin    in     0      dc 1.65
rin    in     inp    100
vpd    pdin   0      dc {vdd}
rpd    pdin   pd     100

* ==================================================================
* Buffer and load
* ==================================================================
xdut   vdd    0      ibias  pd     inp    out    out    pecfa
cl     out    0      2p

.control
set num_threads=1

* ==================================================================
* Power-down state
* ==================================================================
* Every bias must sit on its clamp, within 50 mV of its rail, and the
* bench current must be cut off at the pin (under 1 % of 10 uA).
op
set stateok = 1
foreach net vbn vcn1 vcn2 vrefn vrefp za ib
  let level = v(xdut.$net)
  if abs(level) > 50m
    echo "standby: $net at $&level V, not clamped to vss"
    set stateok = 0
  end
end
foreach net vbp vbq vbz vcp vcs
  let level = v(xdut.$net) - v(vdd)
  if abs(level) > 50m
    echo "standby: $net $&level V from vdd, not clamped to vdd"
    set stateok = 0
  end
end
let ibias_na = i(vib) * 1e9
if abs(ibias_na) > 100
  echo "standby: $&ibias_na nA still flows into ibias"
  set stateok = 0
end

* ==================================================================
* Supply current
* ==================================================================
* A transient from the operating point, in two windows, so a point that
* is not settled shows as a difference. A start value of 1 A marks a
* failed measure.
save i(vdd) v(out) v(xdut.ib)
tran 1n 2u

let ipd_first = 1
let ipd_last = 1
meas tran ipd_first avg i(vdd) from=1u to=1.5u
meas tran ipd_last  avg i(vdd) from=1.5u to=2u
meas tran vout_end  find v(out) at=2u
meas tran vib_end   find v(xdut.ib) at=2u

if ipd_first = 1 or ipd_last = 1
  echo "standby: no supply current measured, no figure"
  set stateok = 0
end
if abs(ipd_last - ipd_first) > 1e-2 * abs(ipd_last)
  echo "standby: supply current still moving, no figure"
  set stateok = 0
end
if $stateok
  let ipd_ua = -ipd_last * 1e6
  echo "ipd_ua = $&ipd_ua"
else
  echo "standby: no figure"
end
.endc

.end
