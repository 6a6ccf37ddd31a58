PECFA design review
===================

1. Scope
--------

The plan of PECFA was reviewed before design work by reading and hand
calculation, and the design then answered each finding. The table below keeps
every finding with its severity, the fix or the reason for none, and the
bench figure that covers it. DR20 to DR23 were raised by the design itself,
DR24 to DR28 come from a second reading of the plan, DR29 to DR42 from
a review of the first circuit's waveforms, DR43 from the mismatch run
of the drawn amplifier, DR44 and DR45 from the behavioural model and
the planted faults, DR46 from steps started from rest, and DR47 from a
reading of the datasheet. The values of DR1 to DR28 come
from ``signoff run signoff/pecfa.toml -j 8`` on commit 8ea8b36, the first
circuit on the schematic with estimated wire loads, and are kept as that
circuit's record. The values of DR29 to DR43 come from ``signoff run
signoff/pecfa.toml -j 3`` at commit 2a312e3, on the netlist extracted from
the drawn amplifier, unless another run is named. A value of the form a / b
/ c / d is given at the typical, slow, fast and slow_cold corners in that
order.

2. Design choices that answer several findings
----------------------------------------------

Both drives of the plan were built. Drive A, with a resistor between each
NMOS input device and its folding node, gave a boost ratio above 3 but put a
pole of 110 to 250 MHz in the main signal path and missed the 1 pF margin
(doc/failures.rst, F2). Drive B was kept: sense devices split off both input
pairs, loaded by rhigh resistors, couple to the QFG gate of the opposite side.
Its sense nodes carry neither the main signal nor the output swing, so it has
no ring and no output feed-through, and it meets every binding row except the
boost. Dump devices on the main and sense devices of each pair take the tail
outside that pair's half of the input range. The sense and folding nodes then
keep their currents at every input level, and one pair sets the
transconductance away from mid-range.

3. Class-AB boost chain
-----------------------

The boost is planned as a chain of budgets. The table below gives each link
computed by hand for the final sizing, at the slow and slow_cold corners,
beside the simulated figure from ``signoff run signoff/pecfa.toml`` at
commit a152d20 (schematic, estimated wire loads). The hand figures use
n = 1.3, Cox = 4.65 fF/um2 (tox 7.43 nm), wcs passives (MIM 1.65 fF/um2,
rppd 286 Ohm/sq, rhigh 1700 Ohm/sq) and mobilities scaled from 27 C. They
were computed after the third attempt, not before the first, and the table
is written as slow / slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Link
     - Hand calculation
     - Simulated
   * - 1 Denominator
     - 14 unit fingers of the 10 uA reference, 140 uA for each tail with its
       sense and dump devices
     - itail_n_ua 137.5 / 135.6, itail_p_ua 138.8 / 138.1
   * - 2 Main tails
     - NMOS main share 52/83 of the tail, 88 uA; gm/I about 9.5 /V at
       125 C, so 0.42 mS and 32 MHz into 2.1 pF from the main pair alone.
       The 60 MHz of the settling budget needs the idle QFG path (link 9)
     - loop ugf_mhz with 2 pF: 40, 65, 44 at slow and 29, 59, 42 at
       slow_cold (1.15, 1.65, 2.15 V)
   * - 3 QFG share
     - target 3 x 140 = 420 uA at slow and 4 x 140 = 560 uA at slow_cold;
       class-A current of both main pairs about 158 uA, so 262 and 402 uA
       from the QFG device
     - QFG peak iq2_rise_pk_ua / iq1_fall_pk_ua 441 / 498 at slow, 475 /
       505 at slow_cold; output peak 466 / 485 and 516 / 505 uA
   * - 4 QFG device
     - 99u/0.4u, beta 6.9 mA/V2 at 125 C: 262 uA needs 0.28 V of overdrive
       from an idle 0.05 V below threshold, a swing of 0.33 V. At -40 C
       beta 17 mA/V2 and the idle 0.14 V below threshold: 0.36 V
     - gate swing qp2_rise_swing_v / qp1_fall_swing_v 0.50 / 0.50 V at
       both corners
   * - 5 Coupling
     - two 359 fF couplers against about 170 fF of dead capacitance (gate
       150, segment end 8, switch 2, wire 10 fF), coupling 0.81. Sense
       swings 0.62 V (s, 26 uA into 24 kOhm) and about 0.8 V (t, RC-limited
       within the boost), so 0.58 V at the gate
     - 0.50 V (link 4)
   * - 6 Gate leak
     - 0.5 V held 3 ns on 5.8 MOhm leaks 0.26 fC, 0.29 mV on 0.89 pF,
       0.04 mV at the output through 0.12 mS of idle gm into 0.9 mS; the
       gate time constant is 5 us. Negligible at slow_cold (3 uS idle gm)
     - err2u_mv -0.071 / -0.005 mV
   * - 7 Drive return
     - reflected 69 fF on each sense node; s: 24 kOhm x 92 fF = 2.2 ns, t:
       36 kOhm x 115 fF = 4.1 ns, against a budget of about 1 ns. Missed
     - shown by the overshoot (link 8)
   * - 8 Overshoot
     - 466 uA into 2.1 pF is 0.22 V/ns; a boost that ends 0.5 to 1 ns after
       the error closes gives 110 to 220 mV, against 100 mV at slow_cold
     - overshoot_rise_mv / overshoot_fall_mv 121 / 181 at slow, 65 / 129
       at slow_cold
   * - 9 Idle QFG path
     - 5.3 uA gives 0.12 mS, times 0.81, 24 kOhm and 0.25 mS of sense gm,
       0.58 mS at slow, comparable to the main pair rather than a tenth of
       it. 3.4 uS at slow_cold, negligible
     - with the idle removed the 1 pF unity-gain frequency at slow and
       1.65 V fell from 70 to 46 MHz and the margin rose to 76 deg
       (*exploration*, doc/failures.rst F10)

Links 7 and 9 are missed by hand, and the design meets its rows with them
missed. The idle path that link 9 limits to a tenth is what makes the slow
corner's unity-gain frequency, and the lag of link 7 is paid for in
overshoot and in the settling margin at slow.

4. Findings
-----------

The findings and their cover are as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by, value
   * - DR1
     - The output-side folding node follows the output, and a gate coupled to
       it passes the output swing to the mirror (1 V step ending 11 mV off,
       decaying over 10 us).
     - serious
     - Drive B: the gates couple to sense nodes that see no output swing.
     - settle err2u_mv: -0.035 / -0.045 / -0.030 / -0.058 mV
   * - DR2
     - Crosswise coupled folding nodes form a positive-feedback ring of gain
       near 1.
     - serious
     - Drive B has no ring: a sense node is driven by its input device alone.
     - pm_1p 60.2 deg at worst (fast, 1.65 V); loop overshoot_pct at most
       7.7 %, in line with the margin
   * - DR3
     - A collapsed folding node recovered slowly and the boost outlived the
       step (0.2 V of overshoot).
     - serious
     - The folding nodes no longer collapse (fixed top sources carry both
       main tails). The sense-node lag still overshoots: the plan's 10 mV
       budget is not met at slow_cold. The settling rows are met.
     - settle overshoot_rise_mv: 21.7 / 0 / 15.0 / 68.4 mV
   * - DR4
     - A starved mirror let the PMOS pair pull fn2 up to its tail node, and
       the NMOS cascode turned off.
     - serious
     - Fixed top sources of 280 uA cover the NMOS main tail (175 uA) and the
       PMOS main tail (100 uA), and PMOS clamps hold fn1 and fn2 near 1 V.
     - settle fn2_rise_max_v: 0.82 / 0.80 / 0.80 / 0.88 V
   * - DR5
     - Three times the sum of both tails could not be reached at slow_cold.
     - serious
     - The row reads one pair's tail, as the reference paper counts it. The
       row is still missed and stays open.
     - boost 1.00 / 0.88 / 0.97 / 1.49 (first circuit; met since, DR29)
   * - DR6
     - A margin summed pole by pole missed the mirror path poles.
     - serious
     - The margin is computed from the whole loop by double injection.
     - pm_1p 60.2 to 74.7 deg, pm_2p 71.4 to 81.0 deg over all corners and
       levels
   * - DR7
     - A 10 uA bias branch precharged both gates too slowly at wake.
     - serious
     - A 20 uA vbz branch and a 600 um replica, matched PMOS precharge
       switches.
     - wake_ns 308 ns at worst (slow, 1.15 V)
   * - DR8
     - A 10 us gate time constant lost 0.6 to 1.4 mV of gate charge at ff,
       125 C and bcs.
     - serious
     - The boost is short and the gate resistor is 5.5 MOhm. The crossing at
       ff, 125 C and bcs is not run yet.
     - settle err2u_mv as in DR1; the crossing is listed in signoff/pending
   * - DR9
     - The noise budget left out the gate noise referred to the output.
     - moderate
     - The rhigh resistor's thermal noise is checked in .noise. The noise
       stretch row is missed.
     - rhigh_noise_ratio 1.000 (``make rhigh-noise``); noise vn_uv 104 /
       146 / 86 / 109 uV (stretch, missed)
   * - DR10
     - A probe that opened the loop at AC showed right-half-plane poles.
     - moderate
     - Double injection keeps the loop closed, and a 10 mV step checks the
       margin.
     - loop overshoot_pct 0 to 7.7 % against margins of 60 to 81 deg
   * - DR11
     - Fixed bottom sinks needed a negative mirror current at 2.15 V.
     - serious
     - The bottom is a plain mirror.
     - gain at 2.15 V: 81.7 / 73.4 / 83.9 / 81.7 dB
   * - DR12
     - Sense current adds to the tail, so the boost ratio falls.
     - serious
     - The bench divides by the whole tail source current, sense devices
       included. The boost stays open.
     - settle itail_n_ua 279 / 301 / 255 / 251 uA
   * - DR13
     - A 50 kOhm sense load gave a 14 MHz pole and a slow doublet.
     - serious
     - 15 kOhm loads and 54 fF couplers. The sense path is not in the main
       signal path.
     - pm rows as in DR6; settle rise_ns and fall_ns at most 24.5 ns
   * - DR14
     - As DR6, with fp2 and fn2 left out.
     - serious
     - As DR6.
     - pm rows at the fast corner: 60.2 deg at worst
   * - DR15
     - Steering current times lag must match the gate charge, and a near-full
       fixed source let the drive node fall too slowly.
     - serious
     - Both drives were simulated against the boost and overshoot (F1, F2,
       F6). Neither meets boost and margin together.
     - boost as in DR5 (first circuit; met since, DR29)
   * - DR16
     - As DR3, with ringing between the crossed sources.
     - serious
     - As DR3. No ringing is seen.
     - settle overshoot as in DR3
   * - DR17
     - A near-threshold QFG device gives little current at 125 C.
     - serious
     - Confirmed: the boost is weakest at the slow corner.
     - boost 0.88 at the slow corner (first circuit; 3.84 since, DR29)
   * - DR18
     - At 1 % idle the QFG device still passes the output swing.
     - serious
     - Drive B: the gates see no output swing.
     - settle err2u_mv as in DR1
   * - DR19
     - Large QFG devices and couplers load the folding nodes.
     - serious
     - The couplers load only the sense nodes.
     - pm rows as in DR6
   * - DR20
     - Drive A's resistor and coupler form a pole in the main signal path.
     - serious
     - Drive A dropped (F2).
     - pm rows as in DR6
   * - DR21
     - Boosted NMOS cascodes saturate when the mirror starves, and the output
       loses its pull-down for several ns.
     - serious
     - As DR4 (F4).
     - settle fn2_rise_min_v: 0.60 / 0.64 / 0.62 / 0.73 V
   * - DR22
     - Operating points of several benches converge only through ngspice's
       transient fallback.
     - moderate
     - Benches seed the output, lengthen the fallback and check every pin
       level and final value. The cause in the netlist is not found yet.
     - signoff notes on gain, loop, psrr, wake, burst and noise
   * - DR23
     - The wake timer releases the gates later than planned (about 300 ns).
     - minor
     - The output is within 1 mV before the release, and the hold time is
       set to 700 ns.
     - wake precharge_ns 412 to 480 ns; wake_ns 219 to 308 ns
   * - DR24
     - A change of input level leaves both QFG gates displaced for
       microseconds.
     - serious
     - Dump devices on the sense devices keep each sense node's current at
       every input level (F7).
     - settle err2u_mv as in DR1; burst worst_mv 0.88 / 0.82 / 0.88 / 0.45
       mV after a wake at 1.15 V
   * - DR25
     - An input step as the wake timer expires strands the gates boosted.
     - serious
     - The input must stay still for 700 ns after pd falls, above the latest
       release seen (480 ns). The burst's first step comes right after it.
     - burst worst_mv as in DR24
   * - DR26
     - The supply rejection can pass at mid-range and miss at the ends.
     - moderate
     - The psrr bench runs 1.15, 1.65 and 2.15 V and prints the worst.
     - psrr_db 68.6 / 65.0 / 69.9 / 68.5 dB
   * - DR27
     - A bench dividing by the planned tail would overstate the boost.
     - serious
     - As DR12: the denominator is the tail source current with the pair
       fully on at 1.65 V.
     - boost as in DR5 (first circuit; met since, DR29)
   * - DR28
     - Fixed top sources of half the tail plus the cascode current starve
       d1 in a rising step.
     - serious
     - As DR4.
     - settle fn1_rise_min_v: 0.70 / 0.67 / 0.68 / 0.77 V
   * - DR29
     - Each QFG gate swung only 0.30 V at slow against about 150 fF of dead
       capacitance, so the QFG devices added almost nothing.
     - serious
     - The boost chain of section 3, with 99u/0.4u QFG devices, 359 fF
       couplers, segmented gate resistors and cascoded NMOS sense devices.
     - settle boost 3.56 / 3.84 / 3.64 / 4.00; qp2_rise_swing_v 0.49 /
       0.52 / 0.44 / 0.53 V; iq2_rise_pk_ua 574 / 542 / 548 / 575 uA
   * - DR30
     - Lagging sense nodes held the boost after the error had closed and the
       step overshot by 140 to 220 mV.
     - serious
     - Faster sense nodes (22 and 33 kOhm loads, cascoded NMOS sense
       devices). The lag rule of link 7 is still missed by hand, and the
       overshoot is paid for inside the settling rows.
     - settle overshoot_fall_mv 112 / 170 / 102 / 113 mV; err30 at most
       0.80 mV (slow, falling)
   * - DR31
     - A 1 V step kicked both crossover references by 0.45 V and left 0.4
       to 0.97 mV at the output from 20 to 60 ns.
     - serious
     - PMOS sense dumps cut from 20u/0.8u to 8u/0.4u, followers of 40 uA
       on each reference and 0.94 pF of bypass on each.
     - kick_vrefn_mv 17 / 18 / 19 / 16, kick_vrefp_mv 42 / 37 / 42 / 34;
       refkick_out_mv 0.066 / 0.178 / 0.078 / 0.076 mV (``make verify``).
       0.28 mV at ss, 125 C and bcs, open (doc/verification.md)
   * - DR32
     - Six benches reached their operating point only through the
       transient fallback.
     - moderate
     - Every simulation runs with rshunt = 1 TOhm (F12). The benches use
       plain operating points and check each level that they set.
     - no "Transient op" in any run log of ``signoff run
       signoff/pecfa.toml`` (every corner, level and offset sample)
   * - DR33
     - The NMOS cascodes sat 1 to 20 mV below saturation.
     - serious
     - Mirror 20u/1u, 0.2 V of gate-source voltage above the booster, and a
       0.73 V vcp string (F12, F13).
     - gain margin_min_v at least 0.137 V (slow, 2.15 V) over every corner
       and level; 0.106 V at the crossings
   * - DR34
     - The PMOS tail kept 4 mV of headroom at slow and 2.15 V.
     - moderate
     - As DR33, with the 8u dump devices and followed references.
     - gain margin_xmpt_v at 2.15 V: 0.457 / 0.191 / 0.894 / 0.145 V
   * - DR35
     - The wake bench started from whatever state the solver picked.
     - serious
     - The wake bench starts powered up at the far end of the range, raises
       pd with a 1 ns edge, holds it for 1 us and then wakes.
     - wake row 181 to 512 ns at three levels and every corner
   * - DR36
     - The quiescent and standby benches never checked the output state.
     - moderate
     - quiescent checks that out follows inp, and standby that every bias
       sits on its clamp and that ibias carries under 100 nA. Neither
       prints a figure otherwise.
     - quiescent 0.994 mA; standby 0.012 uA
   * - DR37
     - At ff, 125 C and bcs the QFG gates leak charge during a step.
     - serious
     - Gate resistors of 4.6 to 5.8 MOhm (typical to wcs) on about 0.9 pF
       of gate capacitance, a time constant near 5 us, with 0.1 to 11 uA
       of idle.
     - settle err2u_mv -0.13 mV at ff, 125 C, bcs and -0.15 mV at ss,
       125 C, bcs (``make crossings``, doc/verification.md)
   * - DR38
     - In a rising step the class-A current is the fixed source alone.
     - serious
     - The QFG share is sized per direction.
     - ipk_rise_ua 608 / 569 / 591 / 611, ipk_fall_ua 498 / 533 / 514 /
       552 uA
   * - DR39
     - A stiff reference driver would cost about 1.2 mA.
     - serious
     - Followers of 40 uA each, 80 uA for both references.
     - quiescent 0.994 mA; refkick as DR31
   * - DR40
     - The QFG current doubles from 125 C to -40 C and overshoots cold.
     - moderate
     - The idle falls cold (0.09 uA at slow_cold from the replica).
     - overshoot at slow_cold 70 / 113 mV (rising / falling); iq_idle_ua
       1.84 / 5.42 / 0.85 / 0.09 uA
   * - DR41
     - The sense pole and the idle QFG path cost margin at fast with 1 pF.
     - moderate
     - Idle 0.85 uA at fast from the replica, cascoded sense devices.
     - pm_1p at fast 71.3 to 75.4 deg; lowest pm_1p 52.5 deg (slow,
       1.65 V); pm_1p_drawn as pm_1p. At 125 C with bcs passives 44.9
       deg, open (doc/verification.md)
   * - DR42
     - 10 fF more on each sense node, QFG gate, folding node and out cut
       the boost below 3.
     - serious
     - Cascoded NMOS sense devices, and a layout that keeps the sense nodes
       at about 10 fF (s1, s2) and 19 fF (t1, t2). The QFG gates came to
       about 30 fF.
     - extracted boost 3.56 / 3.84 / 3.64 / 4.00 against 3.28 / 3.60 /
       3.35 / 3.76 on the schematic with estimated wire loads (commit
       1598267), settling at most 27.5 ns rising and 28.8 ns falling
   * - DR43
     - With mismatch, a step across the handover between the pairs moves
       the two QFG gates apart through the sense nodes, and the output
       keeps a tail of up to 2 mV with the gate time constant.
     - serious
     - None yet (F14). Raised by the design itself in ``make mismatch``.
     - settle over 30 samples at typical: rise_ns above 30 ns in 17, fall_ns
       in 8; err2u_mv -1.81 to 1.97 mV (open, doc/verification.md)
   * - DR44
     - A vcp referred to vss was planned to fail the supply rejection, but
       the rejection hardly depends on vcp. vcp, vbq and the QFG gates feed
       both branches alike, so their ripple is likely common mode to the
       mirror (reasoned, not isolated).
     - minor
     - None in the design (F16). The planted fault stays aimed at psrr and
       is listed as a miss.
     - psrr with the fault 48.5 / 44.1 / 50.5 / 43.9 dB (extracted, the
       fault run of ``.ci/run`` at 751abf3);
       with vcp held to vss by 135 pF, 66.8 dB at typical against 65.7 dB
   * - DR45
     - A behavioural model of two poles and a current limit settles 1 V
       too early. The transistors overshoot by 37 to 170 mV, and with the
       output held their boost current took 2.6 to 3.8 ns to reach 63 % of
       its peak (exploration), longer than the second pole.
     - moderate
     - The model takes the loop at the level each step ends on and the
       class-AB characteristic from a held-output ramp (F15). The row stays
       open.
     - model error_pct 16.9 / 31.0 / 25.7 / 29.5 % (``signoff sim
       signoff/pecfa.toml model``, open in signoff/pending)
   * - DR46
     - A falling step from rest took 30.5 ns at slow. Sense-node level
       shifts stayed on the QFG gates for microseconds.
     - moderate
     - NMOS sense dumps rescaled (F18). The PMOS sense nodes still follow
       the input level, open in signoff/pending.
     - settle fall_rest_ns, 27.1 ns at slow
   * - DR47
     - The documents left out pd during power-up, the noise row's output
       level, and the start and source of each settling step.
     - minor
     - Stated in the pin tables, section 5 and the rows.
     - datasheet sections 2, 3, 5 and 6.1
