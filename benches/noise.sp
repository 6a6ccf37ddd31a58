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

.control
set num_threads=1

* ==================================================================
* Integrated output noise
* ==================================================================
op
let follow_error = v(out) - v(inp)
set follow_text = $&follow_error

* The last argument keeps each generator's share in the noise plots.
noise v(out) vin dec 20 1k 100meg 1

* Output density, kept for the datasheet plot
setplot noise1
set wr_singlescale
set wr_vecnames
let freq = real(frequency)
let density = onoise_spectrum
wrdata noise_density.dat freq density

setplot noise2
let vn_uv = onoise_total * 1e6
set noiseok = 1
if abs($follow_text) > 20m
  echo "noise: output does not follow the input, no figure"
  set noiseok = 0
end
if vn_uv <= 0
  echo "noise: no integrated noise, no figure"
  set noiseok = 0
end

* ==================================================================
* Largest contributors
* ==================================================================
* ngspice cannot loop over the names in a plot, so the plot is written
* out and ranked by awk. The names are the simulated netlist's, so an
* extracted netlist gives its own.
if $noiseok
  echo "vn_uv = $&vn_uv"
  print all > noise_totals.txt
  shell awk -f $ROOT/benches/noise_rank.awk noise_totals.txt
end
.endc

.end
