* ------------------------------------------------------------------
* powerdown.spice : PECFA power-down clamps, precharge and wake timer
* ------------------------------------------------------------------

.subckt pecfa_powerdown vdd vss pd ibias ib vbn vbp vbq vbz vcp vcn1 vcn2 vrefn vrefp za gn qp1 qp2

* ==================================================================
* pd buffer
* ==================================================================
xi1n   pdb   pd    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xi1p   pdb   pd    vdd   vdd  sg13_hv_pmos w=2u    l=0.4u
xi2n   pdi   pdb   vss   vss  sg13_hv_nmos w=1u    l=0.45u
xi2p   pdi   pdb   vdd   vdd  sg13_hv_pmos w=2u    l=0.4u

* ==================================================================
* Bench current switch
* ==================================================================
* Transmission gate: ib sits near 1.8 V, too high for an NMOS alone at slow_cold.
xsn    ibias pdb   ib    vss  sg13_hv_nmos w=2u    l=0.45u
xsp    ibias pdi   ib    vdd  sg13_hv_pmos w=4u    l=0.4u

* ==================================================================
* Bias clamps
* ==================================================================
xkn1   ib    pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u
xkn2   vbn   pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u
xkn3   vcn1  pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u
xkn4   vcn2  pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u
xkn5   vrefn pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u
xkn6   vrefp pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u
xkn7   za    pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u       ; replica follower off
xkn8   gn    pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u       ; vrefn follower off
xkp1   vbp   pdb   vdd   vdd  sg13_hv_pmos w=2u    l=0.4u
xkp2   vbq   pdb   vdd   vdd  sg13_hv_pmos w=2u    l=0.4u
xkp3   vbz   pdb   vdd   vdd  sg13_hv_pmos w=4u    l=0.4u        ; also holds both QFG gates through the precharge switches
xkp4   vcp   pdb   vdd   vdd  sg13_hv_pmos w=2u    l=0.4u

* ==================================================================
* Wake timer
* ==================================================================
* The timer charges from a copy of the bench current, so from a fall of pd
* with vdd already up it cannot expire before the biases have started.
* About 500 ns at the typical corner. A fast vdd ramp with pd low couples
* tc up and shortens it, so pd is held high through power-up.
xmt    tc    vbp   vdd   vdd  sg13_hv_pmos w=0.4u  l=4u          ; 1/40 of the vbp reference
xct    tc    vss   cap_cmim w=4.5u l=4.5u                        ; 30 fF, with about 26 fF of wiring
xrst   tc    pdi   vss   vss  sg13_hv_nmos w=1u    l=0.45u       ; reset in power-down
xt1n   t1    tc    vss   vss  sg13_hv_nmos w=0.3u  l=2u          ; long L limits the crossbar current of the slow ramp
xt1p   t1    tc    vdd   vdd  sg13_hv_pmos w=0.3u  l=2u
xt2n   t2    t1    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xt2p   t2    t1    vdd   vdd  sg13_hv_pmos w=2u    l=0.4u
xt3n   t3    t2    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xt3p   t3    t2    vdd   vdd  sg13_hv_pmos w=2u    l=0.4u
xt4n   preb  t3    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xt4p   preb  t3    vdd   vdd  sg13_hv_pmos w=2u    l=0.4u

* ==================================================================
* QFG precharge
* ==================================================================
* Matched switches, so the charge that they release on opening reaches
* the output only through their mismatch.
xpc1   qp1   preb  vbz   vdd  sg13_hv_pmos w=1u    l=0.4u
xpc2   qp2   preb  vbz   vdd  sg13_hv_pmos w=1u    l=0.4u

.ends pecfa_powerdown
