PECFA open-loop gain
* ------------------------------------------------------------------
* gain.sp : PECFA open-loop gain, loop closed at DC only
* ------------------------------------------------------------------

.param vout=1.65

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
vin    in     0      dc {vout} ac 1
rin    in     inp    100
vpd    pdin   0      dc 0
rpd    pdin   pd     100

* ==================================================================
* DC feedback
* ==================================================================
* The inductor closes the loop at DC and opens it above a few uHz,
* and the capacitor holds inn at AC ground from there up.
lfb    out    inn    1e12
cfb    inn    hold   1
vhold  hold   0      dc {vout}

* ==================================================================
* Buffer and load
* ==================================================================
xdut   vdd    0      ibias  pd     inp    inn    out    pecfa
cl     out    0      2p

* ==================================================================
* Operating point guess
* ==================================================================
* At -40 C and near a 2.15 V input gmin and source stepping can fail.
* A guess on the output helps them converge.
.nodeset v(out)={vout} v(inn)={vout}

.control
set num_threads=1

* ==================================================================
* Operating point
* ==================================================================
* The transient fallback for the operating point cannot settle the loop
* through the inductor and ends far from vout. Such a point is retried
* with other stepping options.
op
let first_error = v(out) - v(hold)
set first_text = $&first_error
if abs($first_text) > 50m
  option noopiter
  op
  let first_error = v(out) - v(hold)
  set first_text = $&first_error
end
if abs($first_text) > 50m
  option gminfactor=3
  op
end

* trim the input so that out sits at vout, which vhold carries
let vin_trim = 2 * v(hold) - v(out)
alter vin dc = $&vin_trim
op
let out_error_mv = (v(out) - v(hold)) * 1e3
echo "out_error_mv = $&out_error_mv"

* ==================================================================
* Open-loop gain
* ==================================================================
if abs(out_error_mv) > 1
  echo "gain: output not at vout, no figure"
else
  ac dec 10 0.1 1meg
  let open_loop = v(out) / (v(inp) - v(inn))
  let gain_all = db(open_loop)
  let gain_db = -1000
  let gain_mid_db = -1000
  meas ac gain_db     find gain_all at=0.1
  meas ac gain_mid_db find gain_all at=100k
end
.endc

.end
