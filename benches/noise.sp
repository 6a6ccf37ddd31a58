PECFA output noise
* ------------------------------------------------------------------
* noise.sp : PECFA integrated output noise in unity gain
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
vin    in     0      dc 1.65 ac 1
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

op
let follow_error = v(out) - v(inp)
set follow_text = $&follow_error

noise v(out) vin dec 20 1k 100meg
setplot noise2
let vn_uv = onoise_total * 1e6
if abs($follow_text) > 20m
  echo "noise: output does not follow the input, no figure"
else if vn_uv <= 0
  echo "noise: no integrated noise, no figure"
else
  echo "vn_uv = $&vn_uv"
end
.endc

.end
