* ------------------------------------------------------------------
* bias.spice : PECFA bias generator from the bench current
* ------------------------------------------------------------------

.subckt pecfa_bias vdd vss ib vbn vbp vbq vbz vrefn vrefp za gn

* ==================================================================
* Reference stack
* ==================================================================
* ib carries the 10 uA bench current once the power-down switch is closed.
xmrc   ib    ib    vbn   vss  sg13_hv_nmos w=2u     l=1u          ; cascode diode, sets the bank's cascode gate
xmr    vbn   vbn   vss   vss  sg13_hv_nmos w=2u     l=1u          ; 10 uA reference, same L as the NMOS tail

* ==================================================================
* Cascoded NMOS sinks
* ==================================================================
xmo1   n1    vbn   vss   vss  sg13_hv_nmos w=2u     l=1u          ; 10 uA for vbp
xmc1   vbp   ib    n1    vss  sg13_hv_nmos w=2u     l=1u
xmo2   n2    vbn   vss   vss  sg13_hv_nmos w=2u     l=1u          ; 10 uA for vbq
xmc2   vbq   ib    n2    vss  sg13_hv_nmos w=2u     l=1u

* ==================================================================
* PMOS references, referred to vdd
* ==================================================================
xmpb   vbp   vbp   vdd   vdd  sg13_hv_pmos w=4u     l=1u          ; PMOS tail and mirror reference, 10 uA
xmpq   vbq   vbq   vdd   vdd  sg13_hv_pmos w=8.92u  l=1.5u        ; fixed top sources are 28x: 280 uA each

* ==================================================================
* QFG idle replica
* ==================================================================
* The replica carries Vgs(xmz1)/R (56 to 74 uA) at the QFG device's size,
* and its gate sits below vbz by that current times the set-back string.
* The QFG gates at vbz therefore idle 0.1 to 5.4 uA over the sign-off
* corners, and up to 11 uA hot with bcs passives. In subthreshold terms
* the set-back shrinks as the slope widens with temperature, so the idle
* rises hot, where the boost is weakest, and falls cold, where the idle
* path costs phase margin. The same current charges both QFG gates at wake.
xmzs   za    vbp   vdd   vdd  sg13_hv_pmos w=4u     l=1u          ; 10 uA into the Vgs reference
xmz1   za    zg    vss   vss  sg13_hv_nmos w=20u    l=1u
xmz2   zr    za    zg    vss  sg13_hv_nmos w=10u    l=1u          ; follower, carries Vgs/R
xrzg   zg    vss   vss  rppd w=0.5u l=20u                         ; 10 kOhm
xrz1   vbz   zm    vss  rhigh w=1u l=1.1u                         ; set-back, rhigh and rppd in series
xrz2   zm    zr    vss  rppd w=2u l=8.5u
xmpz   vbz   zr    vdd   vdd  sg13_hv_pmos w=99u    l=0.4u ng=9   ; 1x QFG replica

* ==================================================================
* Crossover references of the input pairs
* ==================================================================
* 10 uA through an rppd string and two diodes sets the level at which
* each pair hands its tail to the dump devices. Followers at four times
* the diodes' current density drive the dump gates and bypass. A 1 V
* step still kicks the references by tens of mV, but what is left at the
* output from 20 ns after the edge stays below 0.2 mV at the sign-off
* corners (refkick bench).
xmsr   gn    vbp   vdd   vdd  sg13_hv_pmos w=4u     l=1u          ; 10 uA from the vbp mirror
xmrn   gn    gn    rn    vss  sg13_hv_nmos w=2u     l=1u
xrrt   rn    rp    vss  rppd w=0.5u l=29u                         ; 15 kOhm between the crossovers
xmrp   gp    gp    rp    rp   sg13_hv_pmos w=4u     l=1u
xrref  gp    vss   vss  rppd w=0.5u l=125u                        ; 65 kOhm

xmfn   vdd   gn    vrefn vss  sg13_hv_nmos w=8u     l=1u ng=4     ; vrefn follows rn
xmsn   vrefn vbn   vss   vss  sg13_hv_nmos w=8u     l=1u ng=4     ; 40 uA
xmfp   vss   gp    vrefp vrefp sg13_hv_pmos w=16u   l=1u ng=4     ; vrefp follows rp
xmsp   vrefp vbp   vdd   vdd  sg13_hv_pmos w=16u    l=1u ng=4     ; 40 uA

xcrn   vrefn vss   cap_cmim w=25u l=25u
xcrp   vrefp vss   cap_cmim w=25u l=25u

.ends pecfa_bias
