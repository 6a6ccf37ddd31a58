PECFA design failures
=====================

Each note gives the failure, its cause and the fix. Figures marked
*exploration* come from short decks run on a scratch copy of the netlist of
that attempt (bias references partly ideal in F1 and F2); those netlists are
not kept in the repository. All other figures name their ``signoff sim`` run.

F1  Drive B with resistive sense loads, first cut
--------------------------------------------------

The first drive split a sense device off each NMOS input device, loaded it
with an rhigh resistor to vdd and coupled the sense node to the QFG gate of
the opposite side. At the typical corner the peak output current was 285 uA
rising and 433 uA falling against a 230 uA NMOS tail (*exploration*, 1.15 to
2.15 V step into 2 pF), so the boost ratio was 1.2 in the weaker direction.

Cause: the 10 MOhm gate resistor put 76 fF of body capacitance on each gate,
returned to vss, and the coupling ratio fell to 0.36. The gate swing of
0.36 V could not turn on the QFG device.

Fix: the gate resistors were shortened to 5 MOhm and placed over an n-well at
vdd, and drive A (next note) was tried.

F2  Drive A, resistor in the input device drain
------------------------------------------------

The second drive put an rppd resistor between each NMOS input device and its
folding node and coupled the resistor's lower end, which the input device
pulls down when it takes more current, to the opposite QFG gate. A second
resistor in each PMOS input device drain drove the same gates from the PMOS
pair. The boost reached 720 uA rising and 640 uA falling against 200 uA tails
at the typical corner (*exploration*), a ratio above 3, with 44 mV of
overshoot.

The first full netlist built on this drive missed the 1 pF margin row. At the
typical corner with 1 pF at 1.65 V the margin was 42.8 degrees (``signoff sim
signoff/pecfa.toml loop --corner typical --at vout=1.65 --at cload=1p`` on
that netlist). A run that added 100 fF to one node at a time (*exploration*)
showed the drive nodes as the most sensitive (2 to 3.5 degrees per 100 fF, against 0 to 0.8 on
the folding nodes and the mirror).

Cause: the drive resistor is in series with the main signal current, and with
the coupler and the input device drain it forms a pole at 110 to 250 MHz
(*exploration*, open-loop AC phase of the drive nodes),
inside the loop at a unity-gain frequency of 110 to 220 MHz. The charge that
the gate needs sets the product of that resistor and capacitance, so the pole
cannot be moved without losing the boost.

Fix: drive B again, with separate sense devices whose nodes carry no main
signal current (notes F6 and F8).

F3  Open-loop gain of 35 to 56 dB
-----------------------------------

The first netlist gave 35 to 56 dB against the 66 dB row (``signoff sim
signoff/pecfa.toml gain`` at all corners on that netlist).

Cause: the mirror devices (L = 0.45 um) sat at 0.27 V of drain voltage, near
triode, with 119 uS of output conductance, and the NMOS cascode gain was 41.
At the slow corner a single-diode vcp put vcp 1.77 V below vdd, so the output
cascode was in triode at 2.15 V.

Fix: longer mirror and cascode devices, a vcp generator made of a cascode
replica and an rppd drop, and boosters on the NMOS cascodes. The gain is now
73.4 dB at worst (slow corner, 2.15 V) in ``signoff run signoff/pecfa.toml``
at commit 8ea8b36.

F4  Starved mirror with boosted cascodes
-----------------------------------------

With boosters on the NMOS cascodes, a rising step overshot by 313 mV at the
typical corner and 361 mV at slow_cold, settling in 27 and 33 ns
(*exploration*).

Cause: during the rise the mirror carried the fixed top current less the NMOS
tail (about 75 uA), while the PMOS input device on the output side pumped
170 uA into fn2. fn2 rose, the booster drove vcn2 to ground, and once fn2
came back the cascode stayed off until the 20 uA booster load recharged its
gate. Nothing pulled the output down in that time.

Fix: the PMOS main devices carry 100 uA, and the fixed top sources carry
280 uA, which covers the NMOS main tail (175 uA) and the PMOS main tail
together. fn2 now stays between 0.59 and 0.89 V in the rising step at the
four corners (settle bench in ``signoff run signoff/pecfa.toml`` at commit
8ea8b36).

F5  fn clamps that conducted
-----------------------------

A diode-connected NMOS clamp on fn1 and fn2 conducted once the boosters held
these nodes at 0.65 V, and the output resistance fell to 342 kOhm
(*exploration*, AC current into out). Two stacked NMOS diodes were too weak:
fn2 reached 2.44 V in a rising step. A PMOS clamp with its well at its source
conducted at 125 C.

Fix: a PMOS clamp to vss with its gate at vss and its well at vdd. The body
effect keeps it off at 0.65 V and it holds fn2 near 1 V.

F6  Strong coupling, large overshoot
-------------------------------------

With 11 to 16 um couplers the sense drive gave up to 650 uA of peak output
current, but a 1 V step overshot by 140 to 220 mV and settled in 20 to 44 ns
at slow_cold (*exploration*).

Cause: the sense node time constant (load resistor times the coupler in
series with the gate, 2 to 3 ns) holds the boost after the input difference
has closed.

Fix: 6 um couplers and 15 kOhm loads. In ``signoff run signoff/pecfa.toml``
at commit 8ea8b36 the overshoot is 68 mV at worst (slow_cold, rising) and the
settling time 24.5 ns at worst (fast, rising). The boost ratio fell to 0.88 to
1.49, and the boost row stays open (signoff/pending).

F7  Output error after a change of input level
-----------------------------------------------

With dumps only on the main devices, a step from a level where the NMOS pair
was off left both QFG gates displaced for microseconds.

Cause: the sense currents vanish when the NMOS pair is starved at the low end
of the range, so the sense nodes rose to vdd, and the next step pulled both
gates down together.

Fix: dump devices on the sense devices too, gated by the same crossover
reference, so each sense node carries its share of the tail at every input
level. The remaining common displacement of the gates is about 12 mV at the
typical corner (*exploration*, wake and step deck).

F8  Phase margin at mid-range
------------------------------

With both pairs fully on at mid-range the unity-gain frequency was about
twice that at the ends of the range, and the 1 pF margin was lowest there.

Fix: dump devices take each pair's tail outside its half of the range
(vrefn near 1.7 V for the NMOS pair, vrefp near 1.55 V for the PMOS pair), so
one pair sets the transconductance away from mid-range.
