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
* Saturation replicas
* ==================================================================
* Devices inside the buffer are renumbered on the extracted netlist, so
* their margins are read from copies at the bench level. Each copy sees
* the terminal voltages of its original through voltage followers, which
* load nothing. The sizes must follow the design.
* Under --samples the copies draw their own mismatch, so their figures
* differ from the originals' by that draw.
ecvbn  cvbn   0      xdut.vbn        0  1
ecvbp  cvbp   0      xdut.vbp        0  1
ecvbq  cvbq   0      xdut.vbq        0  1
ecvcp  cvcp   0      xdut.vcp        0  1
ecvcn1 cvcn1  0      xdut.vcn1       0  1
ecvcn2 cvcn2  0      xdut.vcn2       0  1
ectn   ctn    0      xdut.xpairs.tn  0  1
ectp   ctp    0      xdut.xpairs.tp  0  1
ecfp1  cfp1   0      xdut.fp1        0  1
ecfp2  cfp2   0      xdut.fp2        0  1
ecfn1  cfn1   0      xdut.fn1        0  1
ecfn2  cfn2   0      xdut.fn2        0  1
ecd1   cd1    0      xdut.xsum.d1    0  1
ecout  cout   0      out             0  1
ecqp1  cqp1   0      xdut.qp1        0  1
ecqp2  cqp2   0      xdut.qp2        0  1

xrmnt  ctn    cvbn   0      0      sg13_hv_nmos w=28u  l=1u   ng=14
xrmpt  ctp    cvbp   vdd    vdd    sg13_hv_pmos w=56u  l=1u   ng=14
xrmf1  cfp1   cvbq   vdd    vdd    sg13_hv_pmos w=250u l=1.5u ng=20
xrmf2  cfp2   cvbq   vdd    vdd    sg13_hv_pmos w=250u l=1.5u ng=20
xrmq1  cfp1   cqp1   vdd    vdd    sg13_hv_pmos w=99u  l=0.4u ng=9
xrmq2  cfp2   cqp2   vdd    vdd    sg13_hv_pmos w=99u  l=0.4u ng=9
xrmc1  cd1    cvcp   cfp1   vdd    sg13_hv_pmos w=300u l=0.6u ng=20
xrmc2  cout   cvcp   cfp2   vdd    sg13_hv_pmos w=300u l=0.6u ng=20
xrmnc1 cd1    cvcn1  cfn1   0      sg13_hv_nmos w=90u  l=1u   ng=6
xrmnc2 cout   cvcn2  cfn2   0      sg13_hv_nmos w=90u  l=1u   ng=6
xrmb1  cfn1   cd1    0      0      sg13_hv_nmos w=20u  l=1u   ng=5
xrmb2  cfn2   cd1    0      0      sg13_hv_nmos w=20u  l=1u   ng=5

.control
set num_threads=1

* ==================================================================
* Operating point
* ==================================================================
op

* trim the input so that out sits at vout, which vhold carries
let vin_trim = 2 * v(hold) - v(out)
alter vin dc = $&vin_trim
op
let out_error_mv = (v(out) - v(hold)) * 1e3
echo "out_error_mv = $&out_error_mv"

* ==================================================================
* Margins above saturation, Vds less Vdsat
* ==================================================================
if abs(out_error_mv) > 1
  echo "gain: output not at vout, no margins"
else
  let margin_min_v = 10
  foreach name mnt mnc1 mnc2 mb1 mb2
    let margin = @n.xr{$name}.nsg13_hv_nmos[vds] - @n.xr{$name}.nsg13_hv_nmos[vdss]
    echo "margin_x{$name}_v = $&margin"
    if margin < margin_min_v
      let margin_min_v = margin
    end
  end
  foreach name mpt mf1 mf2 mq1 mq2 mc1 mc2
    let margin = @n.xr{$name}.nsg13_hv_pmos[vds] - @n.xr{$name}.nsg13_hv_pmos[vdss]
    echo "margin_x{$name}_v = $&margin"
    if margin < margin_min_v
      let margin_min_v = margin
    end
  end
  echo "margin_min_v = $&margin_min_v"
end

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
