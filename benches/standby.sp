PECFA power-down supply current
* ------------------------------------------------------------------
* standby.sp : PECFA supply current with pd asserted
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
vpd    pdin   0      dc {vdd}
rpd    pdin   pd     100

* ==================================================================
* Buffer and load
* ==================================================================
xdut   vdd    0      ibias  pd     inp    out    out    pecfa
cl     out    0      2p

.control
set num_threads=1

* The transient fallback for the operating point runs for 200 us in
* 10 ns steps. The default stops at 10 us, before the QFG gates settle.
optran 1 1 1 10n 200u 0
save i(vdd) v(out) v(xdut.ib)

* transient from the operating point
tran 1n 2u

* Two windows, so an unsettled start shows as a difference. A start
* value of 1 A marks a failed measure.
let ipd_first = 1
let ipd_last = 1
meas tran ipd_first avg i(vdd) from=1u to=1.5u
meas tran ipd_last  avg i(vdd) from=1.5u to=2u
meas tran vout_end  find v(out) at=2u
meas tran vib_end   find v(xdut.ib) at=2u

if ipd_first = 1 or ipd_last = 1
  echo "standby: no supply current measured, no figure"
else if abs(ipd_last - ipd_first) > 1e-2 * abs(ipd_last)
  echo "standby: supply current still moving, no figure"
else
  let ipd_ua = -ipd_last * 1e6
  echo "ipd_ua = $&ipd_ua"
end
.endc

.end
