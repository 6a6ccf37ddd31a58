# PECFA verification outside CI

The runs below are made by make targets from `verify/pecfa_verify.toml`, a
configuration with no rows that holds the four sign-off corners and the
crossings of the ranges. Every run simulates the netlist extracted from
`build/gds/pecfa.gds` (`make layout` first). The figures were read from the
logs of the runs named in each section, made at commit 2114862. Misses are
given as they came.

## 1 Crossings of the ranges

The sign-off corners pair slow devices with wcs passives and fast devices
with bcs passives. `make crossings` runs each block's shortest bench at the
crossings that the ranges allow. ss at -40 C and 3.0 V with wcs passives is
the slow_cold corner itself, so it is not repeated.

| Corner      | Process | vdd   | Temp   | Passives |
|-------------|---------|-------|--------|----------|
| ff_hot_low  | ff      | 3.0 V | 125 C  | bcs      |
| tt_wcs      | tt      | 3.3 V | 27 C   | wcs      |
| tt_bcs      | tt      | 3.3 V | 27 C   | bcs      |
| ss_hot_bcs  | ss      | 3.0 V | 125 C  | bcs      |
| ff_cold_wcs | ff      | 3.6 V | -40 C  | wcs      |

The figures at each crossing are as follows. Gain and saturation margin
are the worst of 1.15, 1.65 and 2.15 V, pm_1p and pm_2p the worst of the
same levels with 1 and 2 pF, and wake the slowest of the three levels.

| Figure                      | Limit     | ff_hot_low | tt_wcs | tt_bcs | ss_hot_bcs | ff_cold_wcs |
|-----------------------------|-----------|------------|--------|--------|------------|-------------|
| quiescent iq_ma             | 1.5       | 1.007      | 0.990  | 1.006  | 1.006      | 0.996       |
| standby ipd_ua              | 2         | 0.011      | 0.006  | 0.006  | 0.005      | 0.003       |
| settle rise_ns              | 30        | 15.9       | 21.9   | 18.0   | 19.5       | 20.8        |
| settle fall_ns              | 30        | 28.7       | 23.8   | 22.7   | 24.8       | 22.4        |
| settle fall_rest_ns         |           | 28.7       | 23.8   | 22.0   | 24.8       | 21.4        |
| settle fall_after_ns        |           | 20.3       | 17.8   | 22.7   | 24.4       | 22.4        |
| settle boost                | 3         | 3.40       | 3.71   | 3.34   | 3.25       | 3.69        |
| psrr_db                     | 40        | 63.3       | 63.3   | 66.6   | 63.0       | 68.5        |
| gain_db                     | 66        | 68.8       | 81.5   | 79.1   | 67.4       | 83.2        |
| gain margin_min_v           | 0.1       | 0.122      | 0.173  | 0.174  | 0.106      | 0.138       |
| loop pm_deg, 1 pF           | 50        | **45.0**   | 71.6   | 61.3   | **45.7**   | 76.7        |
| loop pm_deg, 2 pF           | 55        | 55.7       | 77.3   | 69.4   | 56.6       | 81.8        |
| wake_ns                     | 1000      | 257        | 237    | 497    | 295        | 215         |
| wake precharge_ns           |           | 477        | 521    | 492    | 495        | 510         |
| replica_pm_deg              |           | 70.3       | 63.7   | 66.5   | 71.6       | 59.2        |
| refkick_out_mv              | 0.2       | 0.154      | 0.068  | 0.104  | **0.215**  | 0.113       |

The 1 pF phase margin misses at 125 C with bcs passives, at both ff and ss,
and the reference kick leaves 0.215 mV at ss, 125 C and bcs. Both stay open
in `signoff/pending`. At these crossings the QFG idle rises to about 10 uA
(settle iq_idle_ua). The rhigh part of the set-back string falls by 25 %
with bcs passives, against 10 % for rppd, and the idle QFG path adds
transconductance beyond the sense pole. The gain, headroom and boost misses that the same
crossings showed on the schematic at commit e402f8d (gain 62.1 dB,
headroom 0.03 V, boost 2.86) were mended by the vcp string (doc/failures.rst,
F13).

The QFG gate time constant at ff, 125 C and bcs is checked by the error
left 2 us after each edge (settle err2u_mv and err2u_fall_mv), which holds
the charge that leaks through the 4.6 MOhm (typical) gate resistors while the gates
are displaced. It is -0.13 and +0.16 mV at ff, 125 C and bcs and -0.15 and
+0.14 mV at ss, 125 C and bcs (rising and falling, the worse of the two
starts), where the idle is largest (11.1 and 10.5 uA), against 0.08 mV or
less at the other crossings.

A falling step from rest at ff, 125 C, 3.0 V and bcs takes 28.7 ns against
20.3 ns 2.2 us after a rise, and at tt with wcs passives 23.8 against
17.8 ns. The PMOS sense nodes t1 and t2 still follow the input level at
these corners, so the QFG gates keep a share of the last full step
(doc/failures.rst, F18). The same bench on commit 8da190c, before the NMOS
sense dumps were scaled, gave 21.0 and 21.6 ns at ff, 125 C, 3.0 V and bcs
and 18.2 and 19.9 ns at tt with wcs passives, because the shifts of s1/s2
and t1/t2 then partly cancelled on the gates (``signoff sim
verify/pecfa_verify.toml settle`` on a scratch copy with the present settle
bench). The case is open in `signoff/pending`.

Commands: `make crossings JOBS=3` (logs in build/crossings).

## 2 Replica loop and reference kick at the sign-off corners

The QFG idle replica (xmz1 and xmz2) is a feedback loop. `make verify`
prints its phase margin, with the loop kept closed, and the output error
that the crossover references leave from 20 ns after each edge of a 1 V
step (the difference between the free run and a run with both references
held by 1 uF).

| Figure          | Limit | typical | slow | fast | slow_cold |
|-----------------|-------|---------|------|------|-----------|
| replica_pm_deg  |       | 65.0    | 69.0 | 62.0 | 61.6      |
| refkick_out_mv  | 0.2   | 0.088   | 0.113| 0.091| 0.104     |

Commands: `make verify JOBS=2` (logs in build/verify).

## 3 Mismatch

`make mismatch` runs the settle bench and the wake bench at three levels
with 30 seeded mismatch samples at the typical corner. The figures below
come from `make mismatch JOBS=7` at commit fe1a626, whose circuit is that
of 2114862. The table gives the least, the median and the greatest value
over the 30 samples. rise_ns and fall_ns are the worse of a step from rest
and a step 2.2 us after one in the other direction.

| Figure                    | Limit | Least  | Median | Greatest | Samples over the limit |
|---------------------------|-------|--------|--------|----------|------------------------|
| settle rise_ns            | 30    | 19.1   | 23.2   | 10000    | **12**                 |
| settle fall_ns            | 30    | 20.1   | 10000  | 10000    | **23**                 |
| settle rise_rest_ns       |       | 18.8   | 23.2   | 10000    | 12                     |
| settle rise_after_ns      |       | 17.2   | 19.1   | 27.2     | 0                      |
| settle fall_rest_ns       |       | 17.8   | 10000  | 10000    | 23                     |
| settle fall_after_ns      |       | 17.3   | 28.7   | 10000    | 15                     |
| settle boost              | 3     | 3.03   | 3.43   | 3.79     | 0                      |
| settle err2u_mv           |       | -1.35  | -0.18  | 1.47     |                        |
| settle err2u_fall_mv      |       | -2.91  | 0.47   | 3.82     |                        |
| settle overshoot_rise_mv  |       | 56.1   | 91.5   | 144      |                        |
| settle overshoot_fall_mv  |       | 104    | 126    | 148      |                        |
| wake_ns, 1.15 V           | 1000  | 193    | 230    | 269      | 0                      |
| wake_ns, 1.65 V           | 1000  | 205    | 512    | 568      | 0                      |
| wake_ns, 2.15 V           | 1000  | 190    | 207    | 248      | 0                      |
| wake precharge_ns         | 700   | 445    | 508    | 560      | 0                      |

A settling time of 10000 ns is the bench's mark for a step that is not
within 1 mV of its final value by the end of the 2.2 us window. The
settling misses come from a slow tail, not from the boost. The output 2 us
after the edge is up to 1.47 mV from the operating point's final value
rising and 3.82 mV falling, and a scratch run of the worst sample of an
earlier circuit with a 20 us hold showed the tail decaying with the 5 to
6 us time constant of the QFG gates (doc/failures.rst, F14). Steps from rest
miss most often, and more than half of the falls from rest are still more
than 1 mV away 2.2 us after the edge. The case is open in `signoff/pending`.

The same settle run on scratch copies of two other circuits gave these
counts of samples over 30 ns (doc/failures.rst, F18).

| Circuit                                        | rise_rest | rise_after | fall_rest | fall_after | rise_ns | fall_ns |
|------------------------------------------------|-----------|------------|-----------|------------|---------|---------|
| f2e3303, sense dumps xds 11u                   | 17        | 1          | 21        | 8          | 17      | 21      |
| 2114862 (as above), xds 13u                    | 12        | 0          | 23        | 15         | 12      | 23      |
| b8a9c39, xdt a copy of xme, xcrp larger        | 15        | 2          | 18        | 4          | 15      | 18      |

The wake bench starts from precharged gates, and it stays within 568 ns in
every sample. The input hold of 700 ns after pd falls covers the latest
release of the precharge switches, 560 ns.

Commands: `make mismatch JOBS=7` (logs in build/mismatch), and for the
other circuits `signoff sim signoff/pecfa.toml settle --corner typical
--samples 30 -j 4` on a scratch copy of each.
