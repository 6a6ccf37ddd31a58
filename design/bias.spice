* ------------------------------------------------------------------
* bias.spice : PECFA bias generator from the bench current
* ------------------------------------------------------------------

.subckt pecfa_bias vdd vss ib vbn vbp vbq vbz vrefn vrefp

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
xmo3   n3    vbn   vss   vss  sg13_hv_nmos w=4u     l=1u ng=2     ; 20 uA for vbz, charges both QFG gates at wake
xmc3   vbz   ib    n3    vss  sg13_hv_nmos w=4u     l=1u ng=2

* ==================================================================
* PMOS references, referred to vdd
* ==================================================================
xmpb   vbp   vbp   vdd   vdd  sg13_hv_pmos w=4u     l=1u          ; PMOS tail and mirror reference, 10 uA
xmpq   vbq   vbq   vdd   vdd  sg13_hv_pmos w=8.92u  l=1.5u        ; fixed top sources are 28x: 280 uA each
xmpz   vbz   vbz   vdd   vdd  sg13_hv_pmos w=600u   l=0.4u ng=30  ; QFG replica at 10x its width: 2 uA idle in 60u

* ==================================================================
* Crossover references of the input pairs
* ==================================================================
* 10 uA into an rppd string sets the level at which each pair hands its
* tail to the dump devices. rppd holds it within about 10 % over corners.
xmsr   vrefn vbp   vdd   vdd  sg13_hv_pmos w=4u     l=1u          ; 10 uA from the vbp mirror
xrrt   vrefn vrefp vss  rppd w=0.5u l=29u                         ; 15 kOhm, vrefn near 1.7 V
xrref  vrefp vss   vss  rppd w=0.5u l=298u                        ; 155 kOhm, vrefp near 1.55 V

* ==================================================================
* Estimated wire loads (schematic only)
* ==================================================================
cw1    ib    vss   10f
cw2    vbn   vss   10f
cw3    vbp   vss   10f
cw4    vbq   vss   10f
cw5    vbz   vss   10f
cw6    vrefn vss   10f
cw7    vrefp vss   10f
cw8    n1    vss   10f
cw9    n2    vss   10f
cw10   n3    vss   10f

.ends pecfa_bias
