PECFA input offset
* ------------------------------------------------------------------
* offset.sp : PECFA unity-gain offset at mid range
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

op
let offset_op = v(out) - v(inp)
set offset_text = $&offset_op

* A true operating point holds still. The run covers many QFG gate time
* constants, so a false one shows as drift. The limit sits below the
* node tolerance that reltol gives at 1.65 V.
save v(out) v(inp)
tran 100n 100u
let offset_tran = v(out)[length(v(out)) - 1] - v(inp)[length(v(inp)) - 1]
let drift = offset_tran - $offset_text
let drift_uv = drift * 1e6
echo "drift_uv = $&drift_uv"

if abs(drift) > 100u
  echo "offset: operating point not settled, no figure"
else
  let vos_mv = $offset_text * 1e3
  echo "vos_mv = $&vos_mv"
end
.endc

.end
