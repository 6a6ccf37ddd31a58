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

* ==================================================================
* Operating point guess
* ==================================================================
* At -40 C gmin and source stepping can fail. A guess on the output
* helps them converge.
.nodeset v(out)=1.65

.control
set num_threads=1

* The transient fallback for the operating point runs for 200 us in
* 10 ns steps. The default stops at 10 us, before the QFG gates settle.
optran 1 1 1 10n 200u 0
save i(vdd) v(out) v(inp)

* transient from the operating point
tran 1n 2u

* Two windows, so an unsettled start shows as a difference. i(vdd) is
* negative while the supply draws, so a start value of 1 marks a failed measure.
let iq_first = 1
let iq_last = 1
meas tran iq_first avg i(vdd) from=1u to=1.5u
meas tran iq_last  avg i(vdd) from=1.5u to=2u
meas tran vout_end find v(out) at=2u

if iq_first >= 0 or iq_last >= 0
  echo "quiescent: no supply current measured, no figure"
else if abs(iq_last - iq_first) > 1e-3 * abs(iq_last)
  echo "quiescent: supply current still moving, no figure"
else
  let iq_ma = -iq_last * 1e3
  echo "iq_ma = $&iq_ma"
end
.endc

.end
