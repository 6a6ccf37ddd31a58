* ------------------------------------------------------------------
* pairs.spice : PECFA NMOS and PMOS input pairs, sense devices
* ------------------------------------------------------------------

.subckt pecfa_pairs vdd vss inp inn vbn vbp vcs vrefn vrefp fp1 fp2 fn1 fn2 s1 s2 t1 t2

* ==================================================================
* NMOS pair
* ==================================================================
* The tails are plain long-channel sources. A cascode would take the
* headroom that the pair needs near the low end of the input range.
xmnt   tn    vbn   vss   vss  sg13_hv_nmos w=28u    l=1u ng=14    ; 140 uA, unit fingers of the vbn reference
xmn1   fp1   inp   tn    vss  sg13_hv_nmos w=52u    l=1u ng=4     ; long L for drain resistance on fp1
xmn2   fp2   inn   tn    vss  sg13_hv_nmos w=52u    l=1u ng=4

* Dump devices take the tail when both inputs sit below vrefn, so the
* folding and sense nodes keep their currents at any input level and
* only one pair sets the transconductance away from mid-range.
xmd1   fp1   vrefn tn    vss  sg13_hv_nmos w=21u    l=0.8u ng=3
xmd2   fp2   vrefn tn    vss  sg13_hv_nmos w=21u    l=0.8u ng=3

* Sense devices drive the QFG gates of the opposite side. The sense dumps
* split the tail with the main dumps in the ratio that the sense devices
* split it with the input devices, so s1 and s2 keep their level over the
* input range. A shift there reaches both QFG gates through the couplers
* and leaves with the gate resistors' 5 us time constant, which the next
* steps would see.
xms1   u1    inp   tn    vss  sg13_hv_nmos w=31u    l=1u ng=2
xms2   u2    inn   tn    vss  sg13_hv_nmos w=31u    l=1u ng=2
xds1   u1    vrefn tn    vss  sg13_hv_nmos w=13u    l=0.8u ng=2   ; s1 and s2 within 16 mV from 1.15 to 2.15 V
xds2   u2    vrefn tn    vss  sg13_hv_nmos w=13u    l=0.8u ng=2

* The cascodes hide the sense devices' drain capacitance from s1 and s2,
* where every femtofarad costs coupling to the QFG gates.
xmsc1  s1    vcs   u1    vss  sg13_hv_nmos w=12u    l=0.45u ng=2
xmsc2  s2    vcs   u2    vss  sg13_hv_nmos w=12u    l=0.45u ng=2
xrs1   vdd   s1    vss  rppd w=0.5u l=42u                         ; 22 kOhm
xrs2   vdd   s2    vss  rppd w=0.5u l=42u

* ==================================================================
* PMOS pair
* ==================================================================
* The PMOS main devices carry 100 uA, so the mirror never starves in a
* rising step: the fixed top sources less the NMOS main tail exceed it.
xmpt   tp    vbp   vdd   vdd  sg13_hv_pmos w=56u    l=1u ng=14    ; 140 uA, unit fingers of the vbp reference
xmp1   fn1   inp   tp    tp   sg13_hv_pmos w=40u    l=0.4u ng=4   ; own well at tp for headroom at 2.15 V
xmp2   fn2   inn   tp    tp   sg13_hv_pmos w=40u    l=0.4u ng=4
xme1   fn1   vrefp tp    tp   sg13_hv_pmos w=20u    l=0.8u ng=2   ; dump above vrefp
xme2   fn2   vrefp tp    tp   sg13_hv_pmos w=20u    l=0.8u ng=2
xmt1   t1    inp   tp    tp   sg13_hv_pmos w=40u    l=0.4u ng=4
xmt2   t2    inn   tp    tp   sg13_hv_pmos w=40u    l=0.4u ng=4
xdt1   t1    vrefp tp    tp   sg13_hv_pmos w=8u     l=0.4u        ; t1 and t2 still follow the input level at typical and fast
xdt2   t2    vrefp tp    tp   sg13_hv_pmos w=8u     l=0.4u
xrt1   t1    vss   vss  rppd w=0.5u l=63u                         ; 33 kOhm
xrt2   t2    vss   vss  rppd w=0.5u l=63u

.ends pecfa_pairs
