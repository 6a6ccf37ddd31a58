PECFA supply rejection
* ------------------------------------------------------------------
* psrr.sp : PECFA rejection of a 1 MHz vdd ripple
* ------------------------------------------------------------------

* input level, stepped by the control block
.param level=1.65

* ==================================================================
* Bench current and supply
* ==================================================================
vbs    bsup   0      {vdd}
iref   bref   0      10u
xbr    bref   bref   bsup   bsup   sg13_hv_pmos w=4u l=1u
xbm    ibias  bref   bsup   bsup   sg13_hv_pmos w=4u l=1u

vdd    vdd    0      dc {vdd} ac 1

* ==================================================================
* Input and power-down
* ==================================================================
vin    in     0      dc {level}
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

set worst_text = 1000
set failed = 0

foreach level 1.15 1.65 2.15
  alterparam level = $level
  reset

  * the buffer must follow before its rejection means anything
  op
  let follow_error = v(out) - v(inp)
  set follow_text = $&follow_error
  ac lin 1 1meg 1meg
  let rejection_db = -db(v(out))
  set rejection_text = $&rejection_db

  if abs($follow_text) > 20m
    echo "psrr: output does not follow $level V input, no figure"
    set failed = 1
  else
    if $level = 1.15
      echo "psrr_115_db = $rejection_text"
    end
    if $level = 1.65
      echo "psrr_165_db = $rejection_text"
    end
    if $level = 2.15
      echo "psrr_215_db = $rejection_text"
    end
    if $rejection_text < $worst_text
      set worst_text = $rejection_text
    end
  end
end

if $failed = 0
  echo "psrr_db = $worst_text"
end

* Rejection against frequency at mid-range, kept for the datasheet plot
alterparam level = 1.65
reset
ac dec 10 1k 100meg
set wr_singlescale
set wr_vecnames
let freq = real(frequency)
let psrr_curve_db = -db(v(out))
wrdata psrr_sweep.dat freq psrr_curve_db
.endc

.end
