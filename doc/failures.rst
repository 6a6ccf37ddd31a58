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

F9  Boost, first attempt: the best trial sizing reproduced
-----------------------------------------------------------

The trial sizing of the plan was built on the project's netlist: 30u/1u and
58u/1u tails, rppd sense loads of 27 and 40 kOhm, NMOS sense cascodes at
vcs, 66u/0.4u QFG devices, 14.75 um couplers, gate resistors in ten segments,
a 1x replica with a resistor set-back for vbz, and 3.7 pF on each crossover
reference. The boost was 3.52, 3.34, 3.19 and 3.70 at the typical, slow,
fast and slow_cold corners, but the rising step at slow overshot by 209 mV
and settled in 35.8 ns (settle bench, 4 corners, on a scratch copy of that
netlist, *exploration*).

Cause: at slow the QFG idle was 8.3 uA, and the idle QFG path, lagged by the
sense nodes, rang against the main loop at about 13 ns. The same idle put
pm_2p at 53.1 deg at slow and 1.65 V once the tails were made equal
(*exploration*). The tails were wider per finger than their references, so
the NMOS tail read 118 uA cold and 142 uA hot, and the ratio was divided by
the larger PMOS tail at fast.

Fix: next attempt.

F10  Boost, second attempt: equal tails and a larger QFG device
----------------------------------------------------------------

Both tails were built from fingers equal to their references (28u and 56u
at 14 fingers, 140 uA at every corner), the QFG devices and their replica
were widened to 99u/0.4u and the set-back raised (rppd 2u x 8u), which
lowered the slow idle to 5.7 uA. The boost was 3.68, 3.47, 3.36 and 3.90
and the settling at most 29.8 ns, but ``signoff run signoff/pecfa.toml`` on
that netlist (scratch copy, *exploration*) missed three rows: pm_1p 48.8
deg at slow and 1.65 V, function_tt 1.23 mV and function 5.92 mV at slow.

Cause: the idle QFG path still carried about 40 % of the loop's
transconductance at slow, and its sense pole took 25 deg from the 1 pF
margin (with the idle removed the margin was 73 to 78 deg and the unity-gain
frequency fell from 70 to 46 MHz, *exploration*). The whole-macro rows
missed on the first steps after a wake: the 3.7 pF bypass sat on the 155 to
170 kOhm reference string, about 0.6 us, so the crossovers were still moving
700 ns after pd fell.

Fix: next attempt.

F11  Boost, third attempt: reference followers, smaller mirror, faster sense nodes
-------------------------------------------------------------------------------------

The crossover references are now driven by followers at 40 uA each from an
rppd string with two diodes, with 0.94 pF of bypass. The mirror was cut to
50u/1u, which moved its pole out and gained 3.3 deg at slow with 1 pF. The
set-back was raised once more (rppd 2u x 8.5u, 5.3 uA idle at slow) and the
sense loads were made 20 % lower (22 and 33 kOhm), which sped up the sense
nodes at the cost of some boost. ``signoff run signoff/pecfa.toml`` at commit
a152d20 (on a scratch copy with the committed benches) met every binding row
on the schematic: boost 3.16, 3.36, 3.24 and 3.65, settling at most 28.7 ns
rising (slow) and 29.1 ns falling (slow_cold), pm_1p 51.2 deg at worst (slow, 1.65 V), pm_2p
60.1 deg, gain 67.0 dB (slow, 2.15 V), function 0.86 mV and function_tt
0.48 mV.

What limits the boost: the lowest figure is now at the typical corner, and
every step of it was bought against the slow corner's margin and settling.
The idle QFG path remains about half of the loop's transconductance at slow,
against a tenth in the plan, because the main pairs give only about 0.4 mS
at 125 C with their share of a 140 uA tail. Raising the main devices' width
took current share from the sense devices and cut the rising boost to 2.2
to 2.8, and degenerating the sense pair removed the overshoot but slowed the
linear settling to 35 ns (*exploration*). The margins for extraction are
thin: 0.9 ns of settling at slow_cold, 1.2 deg of pm_1p at slow, and a fast boost
of 3.24 against the 3.3 that the plan asked for.

F12  Mirror-side NMOS cascode below saturation
-----------------------------------------------

With the gain bench's saturation margins in place (``signoff sim
signoff/pecfa.toml gain --corner typical,slow,fast,slow_cold --at
vout=1.15,1.65,2.15``), xmnc1 sat 6 to 13 mV below saturation at every
corner and level, and the top sources xmf1 and xmf2 kept 0.09 V at slow
against the 0.1 V asked for.

Cause: the drain-source voltage of xmnc1 is the mirror's gate-source voltage
(0.94 V at typical) less the booster's (fn1 at 0.73 V), which leaves 0.21 V
against 0.22 V of saturation voltage. The booster device is in weak
inversion, so fn1 cannot be lowered by width or current by more than a few
tens of mV.

The mirror cut to 25u/1u raised its gate-source voltage by 0.13 V, but the
plain operating point at 1.15 V then failed at typical, fast and slow_cold,
and nodesets on out, d1, fn1, fn2, vcn1 and vcn2 did not cure it. Source
degeneration of 600 Ohm under both mirror devices also failed the operating
point and took pm_1p at slow to 47.7 deg (*exploration*, scratch copies).
The same failure showed in one mismatch sample of the offset bench on the
unchanged netlist (sample 26 at typical, after the vcp change below).

Fix: every simulation runs with ``rshunt=1e12``, which let gmin or source
stepping converge in every case tried. The mirror is now 20u/1u, 0.2 V of
gate-source voltage above the booster, and the vcp string was lengthened
from 110 to 116 um (0.6 V), which gives the top sources 0.02 V more. On
scratch copies with the committed benches every margin was at least 0.11 V
(xmf2 at slow and 2.15 V), pm_1p 52.2 deg at slow and the boost 3.14 at
typical (*exploration*). F13 lengthened the vcp string once more.

F13  Hot crossings with bcs passives
-------------------------------------

``make crossings`` at commit e402f8d (scratch copy) found the design weakest
at 125 C with bcs passives, at ff and 3.0 V and at ss and 3.0 V. The gain
fell to 64.2 and 62.1 dB at 2.15 V, the top sources kept 0.03 to 0.05 V of
headroom, the boost fell to 2.91 and 2.86, pm_1p to 44.7 and 45.6 deg and
pm_2p to 55.0 deg, and the reference kick left 0.21 and 0.28 mV at the
output from 20 ns on.

Cause: vcp sits a fixed 10 uA times an rppd string below the PMOS cascode
replica. With bcs passives the drop shrinks by 10 %, and at 125 C the top
sources need more saturation voltage, so the fixed top sources left
saturation. The QFG idle rises to 10 to 11 uA there. The rhigh part of
the set-back string falls by 25 % with bcs, while its rppd parts and the
replica's rppd fall by 10 %, and the idle QFG path then takes the margin
with 1 pF.

Fix: the vcp string was lengthened from 116 to 140 um (0.73 V at typical).
On scratch copies (*exploration*) every saturation margin was at least
0.106 V at the four corners and five crossings, the gain at least 67.4 dB,
and the boost rose to 3.14 and 3.19 at the hot bcs crossings and to 3.28
at typical. The cause of that rise was not isolated. An all-rppd set-back
string lowered the hot idle to about 8 uA. With the 116 um vcp string it
took the hot boost to 2.83 and 2.78, and with the 140 um string it raised
pm_1p only to 49.2 deg at ff and 125 C and cost 0.6 deg at slow, so it was
not kept. The phase margins and the reference
kick at the hot bcs crossings stay open in signoff/pending.


F14  Slow tail of the settling under mismatch
----------------------------------------------

``make mismatch`` at commit 2a312e3 (clean clone, extracted netlist, 30
seeded samples at typical) kept the boost between 3.13 and 3.84, but the
rising step settled to 1 mV later than 30 ns in 17 samples and the falling
step in 8. The output 2 us after the rising edge was up to 1.97 mV from its
final value, against 0.02 mV without mismatch. In the worst sample
(sample 26) a run with a 20 us hold (scratch deck from that sample's run
folder, *exploration*) gave -1.81, -1.10, -0.45 and -0.18 mV at 2, 5, 10 and
15 us: a tail with the 5 to 6 us time constant of the QFG gates.

Cause: a sense node carries the input pair's offset and its own device
mismatch amplified by its gm times its load, but only while its pair is
active. In sample 26, t1 less t2 was -168 mV with the input at 1.15 V and
-36 mV at 2.15 V, where the dump devices carry the PMOS tail. A step across
the handover therefore moves the two QFG gates apart through the couplers
by tens of mV, and that difference leaks away through the gate resistors
over microseconds while it unbalances the QFG currents.

Fix: none yet. Levers are a lower DC gain from the sense devices to their
nodes (a load that is stiff at DC and high at the boost's frequencies), a
differential clamp between the sense nodes of a pair, or better matching
of the PMOS sense devices (40u/0.4u now). The case stays open in
signoff/pending. Since commit f2e3303 the settle bench also steps from
rest and gives the worse of the two starts. On that bench the step misses
30 ns in 12 samples rising and 23 falling at commit 2114862
(doc/verification.md), and the falls from rest miss most often.


F15  Behavioural model misses the transistors' settling time
-------------------------------------------------------------

The model row asks the behavioural model to settle the 1 V step into 2 pF
within 15 % of the extracted transistors at every corner. Five structures
were tried. Each took its parameters from block runs of the extracted
netlist at the same corner (commit 94338fc with the model bench added);
attempts 2, 4 and 5 were run offline on the saved block data (*exploration*),
attempt 3 is what the model bench computes now.

1. Two poles and a tanh current limit at the peak currents of a 1 V step
   into 10 pF, with the loop gain at 1.65 V (the equations as first
   planned): error 17.6 to 46.9 %, worst at slow_cold. The model settled
   in 11 to 18 ns against 17 to 29 ns.
2. The same with the loop gain taken at the level each step ends on
   (2.15 V for a rising step, 1.15 V for a falling one), because the
   unity-gain frequency is 30 to 42 MHz at 1.15 V and 46 to 68 MHz at
   1.65 V: 12.0 to 38.0 %.
3. Attempt 2 with the class-AB characteristic in place of the tanh limit.
   The characteristic is the load current against the error while the
   output is held and the input ramps by 1 V in 100 ns; it grows faster
   than gm times the error and ends at 1.13 to 1.45 mA. ``signoff sim
   signoff/pecfa.toml model --corner typical,slow,fast,slow_cold`` gives
   error_pct 16.9, 31.0, 25.7 and 29.5 %.
4. Attempt 3 with the class-AB drive passed through an internal slew
   limit, taken from a held-output 1 V step with a 1 ns edge (the error at
   which the characteristic gives the measured current, between 10 and 50 %
   of the peak): 2.6 % at typical but 28.1 % worst. The figure moved from
   28 to 46 % with the choice of that window, so the limit was not kept.
5. Attempt 3 with the current above gm times the error passed through a
   first-order lag equal to the sense nodes' time constant, taken from the
   small-signal transfer from the input to s1 less s2 (a -3 dB frequency
   of 112 to 251 MHz, so 0.63 to 1.42 ns): 9.9 to 25.3 %, worst at typical.
   With the slower t nodes' time constant (3.0 to 5.7 ns) the worst was
   106 %. A scan of that lag from 0.5 to 4 ns showed that the model's
   settling time jumps by several ns between neighbouring values, as the
   1 mV crossing moves from one lobe of the ring to the next, and no one
   value met 15 % at all four corners.

Cause: the transistors overshoot a 1 V step by 37 to 170 mV and then ring
or decay for 10 to 20 ns, because the boost current lags the error by the
time that the sense nodes and QFG gates take to slew. With the output held
and a 1 V input step, the current took 2.6 to 3.8 ns to reach 63 % of its
peak (*exploration*), against a small-signal second pole of 0.5 to 1.6 ns.
The models slew about 1 ns early,
overshoot less, and cross 1 mV sooner. At slow the transistors also carry a
ring with a 1.5 to 6 mV lobe 18 to 28 ns after the edge, and at slow_cold a
falling step decays with about 4.5 ns, slower than the loop at 1.15 V
predicts. Settling to 1 mV falls on those late lobes, so a few mV of
missing tail moves it by 5 to 10 ns.

Fix: none yet. The model row stays open in signoff/pending. Its best
figure was 31.0 % at slow (attempt 3). After the sense-dump change of F18
the same model gives 31.9 % at slow_cold (``signoff run`` at commit
2114862).


F16  Planted vcp fault does not reach the supply rejection
-----------------------------------------------------------

The vcp fault returns the source of the vcp replica diode to vss, so vcp is
referred to vss, and it was meant to fail the psrr row. It does not. In
signoff's fault run on the extracted netlist (``.ci/run`` at commit 751abf3)
psrr was 48.5, 44.1, 50.5 and 43.9 dB at typical, slow, fast and slow_cold.
On the schematic (``signoff sim signoff/pecfa.toml psrr --schematic``, scratch copy
with the patch) psrr is 47.4, 43.2, 49.3 and 43.6 dB at typical, slow, fast
and slow_cold against at least 40. On scratch copies of the schematic at
typical, a 135 pF capacitor from vcp to vss left psrr at 66.8 dB, a 1.35 pF
one from vbq to vss 61.4 dB, and the gate resistors' wells on vss instead
of vdd 65.6 dB, against 65.7 dB with none of these.

Cause: reasoned from those runs and not isolated further. vcp, vbq and the
QFG gates feed both branches alike, so a ripple on any of them reaches the
folding nodes as common mode, which the mirror rejects. With the replica
diode on vss the output PMOS cascode xmc2 leaves saturation (margin
-0.32 V on the schematic at typical, 1.65 V), which the gain row shows
(37.4 dB) rather than psrr.

Fix: none in the design, which is not made weaker so that a fault is
caught. The fault stays in signoff/pecfa.toml aimed at psrr and is listed
as a miss in signoff/pending.


F17  Schematic without wiring misses wake and burst at slow
------------------------------------------------------------

Since the layout landed the schematic carries no wire loads, and every
sign-off figure is taken on the extracted netlist. Run on the schematic
(``signoff sim signoff/pecfa.toml ... --schematic`` at commit e05b697), the
wake bench at slow with the output at 1.15 V never came within 1 mV of its
final value in the window, and the burst bench at slow read 2.41 mV 30 ns
after its first edge, against 294 ns and 0.775 mV (slow_cold) extracted.

Cause: not isolated. The wake timer's capacitor (xct, 30 fF) is sized to
count about 26 fF of its own wiring, so on the schematic the precharge
switches open at 234 to 272 ns instead of 473 to 524 ns.

Fix: none. The schematic is kept as the layout's source and LVS reference,
and this difference is stated in the datasheet. At commit 2114862 the same
schematic runs give a wake that never reaches 1 mV and 2.03 mV.


F18  Falling step from rest slower than after a rising step
------------------------------------------------------------

At slow a falling 1 V step that starts from rest at 2.15 V settled to
1 mV in 30.47 ns, against 28.59 ns when it came 2.2 us after a rising step
as the settle bench then ran it (``signoff sim signoff/pecfa.toml settle
--corner slow`` at commit f2e3303, which adds the steps from rest). A burst
held at 1.65 V with steps 100 ns apart read 1.023 mV 30 ns after its first
full fall (burst bench, same commit).

Cause: the level of the sense nodes followed the input level. The NMOS
sense dumps (xds, 11u) took a smaller share of the tail than the sense
devices (xms), so on the schematic's operating points s1 and s2 rose 61 mV
from the 2.15 V to the 1.15 V output at slow. The couplers carry that
common-mode shift onto both QFG gates, which return to vbz with the 5 us
time constant of the gate resistors. Each step therefore settles on a QFG
idle that the last full step left, and a fall from rest met none of the
help that a preceding rise gave it.

Fix: xds is 13u, so the sense dumps split the tail with the main dumps in
the ratio that the sense devices split it with the input devices. On the
schematic's operating points s1 and s2 hold within 16 mV from 1.15 to
2.15 V at the four sign-off corners, against 47 to 61 mV before (commit
2114862).

Four changes were run on the extracted netlist, each on a scratch copy
first, and the second was kept. The first, third and fourth also held the
PMOS sense nodes t1 and t2, which follow the input level by 4 mV at slow but
65 mV at typical and 117 mV at fast, because xdt (8u/0.4u) does not track
xme (20u/0.8u) over the corners.

1. xds 13u and xdt a copy of xme (20u/0.8u), so t1 and t2 held within
   8 mV. Steps from rest and after the opposite step agreed within 0.6 ns
   at every corner (``signoff sim ... settle``), but the reference kick at
   ss, 125 C, 3.0 V and bcs rose from 0.279 to 0.364 mV (``signoff sim
   verify/pecfa_verify.toml refkick``), a listed miss made worse by 30 %.
   Not kept.
2. xds 13u alone, the fix above. In ``signoff run signoff/pecfa.toml``
   at commit 2114862 the two starts differ by at most 0.4 ns at slow and
   slow_cold, and the fall at slow takes 27.1 ns. At typical, where t1 and
   t2 move and s1 and s2 no longer offset them on the gates, the step got
   slower: rise 20.5 and fall 23.1 ns from rest, 19.2 and 22.2 ns after
   the opposite step, against 18.4, 17.4, 17.6 and 18.4 ns at commit
   f2e3303. At ff, 125 C, 3.0 V and bcs a fall from rest takes 28.7 ns
   (doc/verification.md). With 30 mismatch samples at typical the step
   settled later than 30 ns in 12 samples rising and 23 falling, the worse
   of the two starts, against 17 and 21 for the circuit of f2e3303 on the
   same bench (``signoff sim signoff/pecfa.toml settle --corner typical
   --samples 30`` on a scratch copy of f2e3303). The fall after a rise
   alone, the only fall that the bench ran before, missed in 15 samples
   against 8 there, and the fall from rest in 23 against 21. No listed
   miss got worse by more than a tenth (model 31.9 %, offset sigma
   4.35 mV, noise 120 uV, reference kick 0.215 mV, 1 pF margins 45.0 and
   45.7 deg, mismatch 12 and 23 against 17 and 21). Kept, and the
   remaining memory of a step is open in signoff/pending.
3. xds 13u, and xme and xdt both 10u/0.4u, so t1 and t2 held within 9 mV
   with less gate on vrefp. Steps from rest and after the opposite step
   agreed within 0.6 ns except the rise at slow (18.5 and 16.1 ns), and the
   reference kick fell to 0.095 mV, but a whole ``signoff run`` gave a
   model error of 58.7 % at fast and an offset sigma of 5.17 mV, against
   31.0 % and 4.29 mV, and the operating points at slow_cold converged only
   by ngspice's transient fallback. Not kept.
4. The first change with the vrefp capacitor xcrp grown from 25 x 25 to
   30 x 34 um (1.55 pF) against the kick of the four dump gates (commit
   b8a9c39). The two starts agreed within 0.5 ns at the four sign-off
   corners and at ff, 125 C, 3.0 V and bcs, where a fall from rest took
   22.8 ns, the worst fall was 28.6 ns at slow_cold, and the reference
   kick at ss, 125 C, 3.0 V and bcs was 0.234 mV. With 30 mismatch
   samples at typical it missed 30 ns in 15 samples rising and 18
   falling. But the model error rose to 34.5 % at slow_cold, where the
   transistors' rise took 20.9 ns against 13.7 ns for the model
   (``signoff run signoff/pecfa.toml -j 4`` at b8a9c39, stopped after its
   spec stage), a listed miss made worse by 11 %. Not kept, and reverted
   in fe1a626.
