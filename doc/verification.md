# PECFA verification outside CI

The runs below are made by make targets from `verify/pecfa_verify.toml`, a
configuration with no rows that holds the four sign-off corners and the
crossings of the ranges. Every run simulates the netlist extracted from
`build/gds/pecfa.gds` (`make layout` first). The figures were read from the
logs of the runs named in each section, made on a clean clone of commit
2a312e3. Misses are given as they came.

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
| quiescent iq_ma             | 1.5       | 1.006      | 0.987  | 1.004  | 1.006      | 0.991       |
| standby ipd_ua              | 2         | 0.011      | 0.006  | 0.006  | 0.005      | 0.003       |
| settle rise_ns              | 30        | 18.8       | 19.6   | 16.0   | 19.0       | 21.1        |
| settle fall_ns              | 30        | 21.6       | 19.9   | 22.4   | 26.1       | 23.8        |
| settle boost                | 3         | 3.46       | 3.78   | 3.40   | 3.30       | 3.73        |
| psrr_db                     | 40        | 63.3       | 63.5   | 66.6   | 63.0       | 68.5        |
| gain_db                     | 66        | 68.8       | 81.4   | 79.0   | 67.4       | 83.1        |
| gain margin_min_v           | 0.1       | 0.122      | 0.173  | 0.174  | 0.106      | 0.138       |
| loop pm_deg, 1 pF           | 50        | **44.9**   | 71.4   | 61.1   | **45.7**   | 76.7        |
| loop pm_deg, 2 pF           | 55        | 55.7       | 77.2   | 69.2   | 56.5       | 81.8        |
| wake_ns                     | 1000      | 257        | 237    | 497    | 295        | 215         |
| wake precharge_ns           |           | 477        | 521    | 492    | 495        | 510         |
| replica_pm_deg              |           | 70.3       | 63.7   | 66.5   | 71.6       | 59.2        |
| refkick_out_mv              | 0.2       | 0.196      | 0.060  | 0.109  | **0.279**  | 0.091       |

The 1 pF phase margin misses at 125 C with bcs passives, at both ff and ss,
and the reference kick leaves 0.28 mV at ss, 125 C and bcs. Both stay open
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
are displaced. It is -0.13 and +0.04 mV at ff, 125 C and bcs and -0.15 and
+0.05 mV at ss, 125 C and bcs (rising and falling), where the idle is
largest (11.1 and 10.5 uA), against 0.01 mV or less at the cold crossings.

Commands: `make crossings JOBS=5` (logs in build/crossings).

## 2 Replica loop and reference kick at the sign-off corners

The QFG idle replica (xmz1 and xmz2) is a feedback loop. `make verify`
prints its phase margin, with the loop kept closed, and the output error
that the crossover references leave from 20 ns after each edge of a 1 V
step (the difference between the free run and a run with both references
held by 1 uF).

| Figure          | Limit | typical | slow | fast | slow_cold |
|-----------------|-------|---------|------|------|-----------|
| replica_pm_deg  |       | 65.0    | 69.0 | 62.0 | 61.6      |
| refkick_out_mv  | 0.2   | 0.066   | 0.178| 0.078| 0.076     |

Commands: `make verify JOBS=5` (logs in build/verify).

## 3 Mismatch

`make mismatch` runs the settle bench and the wake bench at three levels
with 30 seeded mismatch samples at the typical corner. The table gives the
least, the median and the greatest value over the 30 samples.

| Figure                    | Limit | Least  | Median | Greatest | Samples over the limit |
|---------------------------|-------|--------|--------|----------|------------------------|
| settle rise_ns            | 30    | 17.0   | 39.7   | 10000    | **17**                 |
| settle fall_ns            | 30    | 16.7   | 19.9   | 1672     | **8**                  |
| settle boost              | 3     | 3.13   | 3.48   | 3.84     | 0                      |
| settle err2u_mv           |       | -1.81  | -0.24  | 1.97     |                        |
| settle err2u_fall_mv      |       | -0.77  | 0.12   | 0.95     |                        |
| settle overshoot_rise_mv  |       | 69.9   | 92.1   | 152      |                        |
| settle overshoot_fall_mv  |       | 69.4   | 106    | 130      |                        |
| wake_ns, 1.15 V           | 1000  | 192    | 230    | 269      | 0                      |
| wake_ns, 1.65 V           | 1000  | 206    | 510    | 568      | 0                      |
| wake_ns, 2.15 V           | 1000  | 190    | 207    | 248      | 0                      |
| wake precharge_ns         | 700   | 445    |        | 560      | 0                      |

A settling time of 10000 ns is the bench's mark for a step that is not
within 1 mV of its final value by the end of the 2.2 us window. The
settling misses come from a slow tail, not from the boost. The output 2 us
after the rising edge is up to 2 mV from the operating point's final value,
and a scratch run of the worst sample with a 20 us hold showed the tail
decaying with the 5 to 6 us time constant of the QFG gates
(doc/failures.rst, F14). The case is open in `signoff/pending`. The wake
bench starts from precharged gates, and it stays within 568 ns in every
sample. The input hold of 700 ns after pd falls covers the latest release
of the precharge switches, 560 ns.

Commands: `make mismatch JOBS=5` (logs in build/mismatch).
