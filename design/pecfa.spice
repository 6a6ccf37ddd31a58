* ------------------------------------------------------------------
* pecfa.spice : PECFA unity-gain buffer macro, top level
* ------------------------------------------------------------------
.include bias.spice
.include pairs.spice
.include summing.spice
.include cascode.spice
.include powerdown.spice

.subckt pecfa vdd vss ibias pd inp inn out

xbias  vdd vss ib vbn vbp vbq vbz vrefn vrefp za gn pecfa_bias
xcasc  vdd vss ib vbn vbp vcp vcs fn1 fn2 vcn1 vcn2 pecfa_cascode
xpairs vdd vss inp inn vbn vbp vcs vrefn vrefp fp1 fp2 fn1 fn2 s1 s2 t1 t2 pecfa_pairs
xsum   vdd vss vbq vbz vcp vcn1 vcn2 fp1 fp2 fn1 fn2 s1 s2 t1 t2 qp1 qp2 out pecfa_summing
xpd    vdd vss pd ibias ib vbn vbp vbq vbz vcp vcn1 vcn2 vrefn vrefp za gn qp1 qp2 pecfa_powerdown

.ends pecfa
