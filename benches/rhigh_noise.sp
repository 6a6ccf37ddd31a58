PECFA rhigh thermal noise check
* ------------------------------------------------------------------
* rhigh_noise.sp : rhigh noise against 4kTR in .noise
* ------------------------------------------------------------------

.lib cornerRES.lib res_typ
.temp 27

* ==================================================================
* Resistor under test
* ==================================================================
* The QFG gate resistor with its body 0.5 V above it, as in the macro.
* It carries no DC current, so no flicker term adds to the thermal one.
iac    0      top    dc 0 ac 1
xr     top    0      body   rhigh w=0.5u l=1700u
vbody  body   0      dc 0.5

.control
set num_threads=1

* impedance at the test frequency
ac lin 1 1k 1k
let resistance = real(v(top))
set resistance_text = $&resistance
echo "rhigh_ohm = $resistance_text"

noise v(top) iac lin 1 1k 1k
setplot noise1
let density = onoise_spectrum
let thermal = 4 * boltz * (27 + 273.15) * $resistance_text
let rhigh_noise_ratio = density * density / thermal
print rhigh_noise_ratio
.endc

.end
