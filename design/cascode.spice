* ------------------------------------------------------------------
* cascode.spice : PECFA cascode bias, vcp and NMOS boosters
* ------------------------------------------------------------------

.subckt pecfa_cascode vdd vss ib vbn vbp vcp vcs fn1 fn2 vcn1 vcn2

* ==================================================================
* vcp, referred to vdd
* ==================================================================
* A cascode replica at its own current density, plus a resistor drop that
* gives the top sources their headroom, so fp1 and fp2 sit near vdd-0.5 V
* whatever the thresholds do.
xmo    n1    vbn   vss   vss  sg13_hv_nmos w=2u     l=1u          ; 10 uA sink, cascoded like the bias bank
xmc    vcp   ib    n1    vss  sg13_hv_nmos w=2u     l=1u
xmp    xp    xp    vdd   vdd  sg13_hv_pmos w=19.4u  l=0.6u ng=2   ; 1/15.5 of the output cascode
xrp    xp    vcp   vss  rppd w=0.5u l=140u                        ; 73 kOhm, 0.73 V at 10 uA

* ==================================================================
* vcs, NMOS sense cascode gate
* ==================================================================
* About 0.4 V below vdd, so the sense nodes keep their full swing. With
* pd high the sink is off and vcs rests at vdd, drawing nothing.
xms    n2    vbn   vss   vss  sg13_hv_nmos w=2u     l=1u          ; 10 uA sink
xmsk   vcs   ib    n2    vss  sg13_hv_nmos w=2u     l=1u
xrs    vdd   vcs   vss  rppd w=0.5u l=70u                         ; 36 kOhm

* ==================================================================
* NMOS cascode boosters (vcn1, vcn2)
* ==================================================================
* Each booster holds its bottom folding node at its own Vgs and drives
* the cascode gate, which raises the output resistance of the mirror
* side by the booster gain. Both sides are boosted so that fn1 and fn2
* stay equal and the mirror keeps its ratio.
xmr1   vcn1  fn1   vss   vss  sg13_hv_nmos w=20u    l=1u ng=4     ; weak inversion, fn1 at 0.7 to 0.8 V
xml1   vcn1  vbp   vdd   vdd  sg13_hv_pmos w=8u     l=1u          ; 20 uA load
xmr2   vcn2  fn2   vss   vss  sg13_hv_nmos w=20u    l=1u ng=4
xml2   vcn2  vbp   vdd   vdd  sg13_hv_pmos w=8u     l=1u

.ends pecfa_cascode
