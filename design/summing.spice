* ------------------------------------------------------------------
* summing.spice : PECFA class-AB folded-cascode summing stage
* ------------------------------------------------------------------

.subckt pecfa_summing vdd vss vbq vbz vcp vcn1 vcn2 fp1 fp2 fn1 fn2 s1 s2 t1 t2 qp1 qp2 out

* ==================================================================
* Top folded sources
* ==================================================================
* The fixed devices carry the NMOS main tail plus the PMOS main tail, so
* neither folding node nor the mirror is starved during a full step.
xmf1   fp1   vbq   vdd   vdd  sg13_hv_pmos w=250u   l=1.5u ng=20  ; 280 uA
xmf2   fp2   vbq   vdd   vdd  sg13_hv_pmos w=250u   l=1.5u ng=20
xmq1   fp1   qp1   vdd   vdd  sg13_hv_pmos w=99u    l=0.4u ng=9   ; QFG, idle set by the vbz replica
xmq2   fp2   qp2   vdd   vdd  sg13_hv_pmos w=99u    l=0.4u ng=9

* ==================================================================
* Quasi-floating gates
* ==================================================================
* qp2 falls when inp takes more current (s1 and t1 fall), qp1 when inn
* does. Top plates on the gates keep the bottom-plate load on the sense
* nodes.
xca1   qp1   s2    cap_cmim w=14.75u l=14.75u                     ; 330 fF
xca2   qp2   s1    cap_cmim w=14.75u l=14.75u
xcb1   qp1   t2    cap_cmim w=14.75u l=14.75u
xcb2   qp2   t1    cap_cmim w=14.75u l=14.75u

* Gate resistors sit over an n-well at vdd, so their body capacitance
* returns to vdd with the gate. Ten segments of 0.46 MOhm each (typical):
* the model lumps half of a resistor's body at each end, and one 1700 um
* resistor would put 81 fF on the gate that the drawn line does not.
xrz1a  qp1   z11   vdd  rhigh w=0.5u l=170u
xrz1b  z11   z12   vdd  rhigh w=0.5u l=170u
xrz1c  z12   z13   vdd  rhigh w=0.5u l=170u
xrz1d  z13   z14   vdd  rhigh w=0.5u l=170u
xrz1e  z14   z15   vdd  rhigh w=0.5u l=170u
xrz1f  z15   z16   vdd  rhigh w=0.5u l=170u
xrz1g  z16   z17   vdd  rhigh w=0.5u l=170u
xrz1h  z17   z18   vdd  rhigh w=0.5u l=170u
xrz1i  z18   z19   vdd  rhigh w=0.5u l=170u
xrz1j  z19   vbz   vdd  rhigh w=0.5u l=170u

xrz2a  qp2   z21   vdd  rhigh w=0.5u l=170u
xrz2b  z21   z22   vdd  rhigh w=0.5u l=170u
xrz2c  z22   z23   vdd  rhigh w=0.5u l=170u
xrz2d  z23   z24   vdd  rhigh w=0.5u l=170u
xrz2e  z24   z25   vdd  rhigh w=0.5u l=170u
xrz2f  z25   z26   vdd  rhigh w=0.5u l=170u
xrz2g  z26   z27   vdd  rhigh w=0.5u l=170u
xrz2h  z27   z28   vdd  rhigh w=0.5u l=170u
xrz2i  z28   z29   vdd  rhigh w=0.5u l=170u
xrz2j  z29   vbz   vdd  rhigh w=0.5u l=170u

* ==================================================================
* Cascodes
* ==================================================================
xmc1   d1    vcp   fp1   vdd  sg13_hv_pmos w=300u   l=0.6u ng=20  ; low Vdsat for 0.85 V of headroom at 2.15 V
xmc2   out   vcp   fp2   vdd  sg13_hv_pmos w=300u   l=0.6u ng=20
xmnc1  d1    vcn1  fn1   vss  sg13_hv_nmos w=90u    l=1u ng=6     ; gates driven by the boosters
xmnc2  out   vcn2  fn2   vss  sg13_hv_nmos w=90u    l=1u ng=6

* ==================================================================
* Mirror and clamps
* ==================================================================
xmb1   fn1   d1    vss   vss  sg13_hv_nmos w=20u    l=1u ng=5   ; Vgs 0.2 V above the booster's, so xmnc1 saturates
xmb2   fn2   d1    vss   vss  sg13_hv_nmos w=20u    l=1u ng=5

* The clamps hold fn1 and fn2 below about 1 V if the mirror starves.
* Their wells sit at vdd so that the body effect keeps them off at the
* boosters' 0.7 to 0.8 V over the whole temperature range.
xmk1   vss   vss   fn1   vdd  sg13_hv_pmos w=10u    l=0.4u ng=2
xmk2   vss   vss   fn2   vdd  sg13_hv_pmos w=10u    l=0.4u ng=2

.ends pecfa_summing
