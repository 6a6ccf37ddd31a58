# PECFA

PECFA is a unity-gain buffer hard macro for IHP SG13G2 on the kit's sg13_hv
devices. It drives the sampling capacitors of a switched-capacitor sensor
interface from a 3.0 to 3.6 V supply over -40 to 125 C, and it is powered down
between conversions. The amplifier is one class-AB folded-cascode stage,
compensated by its load, with no Miller capacitor. Its top folded current
sources are a fixed PMOS in parallel with a quasi-floating-gate (QFG) PMOS,
whose gate is held at its bias by a 4.6 MOhm rhigh string and coupled by MIM
capacitors to sense nodes of the opposite branch. During a large step the QFG
devices are driven hard in opposite directions and add to the output current.

The amplifier is drawn as one cell by a KLayout script from the kit's PCells,
and every bench simulates the netlist extracted from it. It meets every
binding row of the specification but the model's at every corner on the
extracted netlist.
The behavioural model, its row, the planted faults, the two layout rule
measurements and the datasheet are not built yet. The 1 pF margin and the
reference kick miss at two crossings of the ranges, and the settling keeps
a slow tail under mismatch. All of these are open in `signoff/pending`.

## 1 Block diagram

```
                 vdd
        ┌─────────┴──────────────────────────────────────┐
ibias ─>│ bias.spice     vbn vbp vbq vbz vrefn vrefp     │
pd ────>│ powerdown.spice  clamps, ibias switch,         │
        │                  QFG precharge, wake timer     │
        │ cascode.spice  vcp, NMOS cascode boosters      │
        │                                                │
inp ───>│ pairs.spice    NMOS pair ──> fp1 fp2           │
inn ───>│                PMOS pair ──> fn1 fn2           │
        │                sense nodes s1 s2 t1 t2 ──┐     │
        │                                          v     │
        │ summing.spice  fixed + QFG top sources,  │     │
        │                couplers, PMOS cascodes,  ├────>│─> out
        │                boosted NMOS cascodes,    │     │
        │                mirror, fn clamps               │
        └─────────┬──────────────────────────────────────┘
                 vss
```

The buffer is made by joining inn to out at the macro edge. Each block is one
hand-written subcircuit in `design/`, and `design/pecfa.spice` joins them.

## 2 Pins

| Pin   | Direction | Range          | Function                                     |
|-------|-----------|----------------|----------------------------------------------|
| vdd   | supply    | 3.0 to 3.6 V   | analog supply                                |
| vss   | supply    | 0 V            | ground and substrate                         |
| ibias | input     | 10 uA into pin | bench current                                |
| pd    | input     | 0 / vdd        | power-down when high                         |
| inp   | input     | 1.15 to 2.15 V | non-inverting input                          |
| inn   | input     | 1.15 to 2.15 V | inverting input, joined to out               |
| out   | output    | 1.15 to 2.15 V | 1 to 2 pF load, high impedance in power-down |

The input must stay still for 700 ns after pd falls, because the wake timer
releases the QFG gates up to 524 ns after pd falls at the sign-off corners
and 560 ns over 30 mismatch samples at typical (extracted), and a step at
that moment would leave the gates displaced.

## 3 Results

The table gives each row's worst value over the corners and output levels
that the row names, on the schematic with estimated wire loads and on the
netlist extracted from the drawn cell, side by side. The extracted figures
come from `signoff run signoff/pecfa.toml -j 3` at commit 2a312e3, the
schematic figures from the same command at commit 1598267, the last
netlist with estimated wire loads. The corners are typical, slow, fast and
slow_cold of `signoff/pecfa.limits.toml`.

| Row                                      | Limit      | Schematic | Extracted | Where (extracted)    | Status  |
|------------------------------------------|------------|-----------|-----------|----------------------|---------|
| DC open-loop gain                        | >= 66 dB   | 68.3 dB   | 68.3 dB   | slow, 2.15 V         | met     |
| Phase margin, 2 pF                       | >= 55 deg  | 60.3 deg  | 61.3 deg  | slow, 1.65 V         | met     |
| Phase margin, 1 pF                       | >= 50 deg  | 51.9 deg  | 52.5 deg  | slow, 1.65 V         | met     |
| Settling to 1 mV, rising step            | <= 30 ns   | 28.9 ns   | 27.5 ns   | slow                 | met     |
| Settling to 1 mV, falling step           | <= 30 ns   | 29.1 ns   | 28.8 ns   | slow_cold            | met     |
| Peak output current over larger tail     | >= 3       | 3.28      | 3.56      | typical              | met     |
| Rejection of 1 MHz ripple on vdd         | >= 40 dB   | 62.1 dB   | 63.7 dB   | slow                 | met     |
| Wake-up to 1 mV                          | <= 1000 ns | 299 ns    | 512 ns    | typical, 1.65 V      | met     |
| Supply current in power-down             | <= 2 uA    | 0.011 uA  | 0.012 uA  | fast, 125 C          | met     |
| Quiescent supply current                 | <= 1.5 mA  | 0.994 mA  | 0.994 mA  | typical              | met     |
| Whole macro, two wake cycles of 16 steps | <= 1 mV    | 0.497 mV  | 0.465 mV  | typical              | met     |
| Whole macro, wake and a burst of steps   | <= 1 mV    | 0.855 mV  | 0.775 mV  | slow_cold            | met     |
| Model against transistor settling time   | <= 15 %    | none      | none      | model not built      | open    |
| Offset sigma, 30 samples (stretch)       | <= 3 mV    | 4.22 mV   | 4.29 mV   | typical              | missed  |
| Output noise, 1 kHz to 100 MHz (stretch) | <= 100 uV  | 125 uV    | 119 uV    | typical              | missed  |

The drawn amplifier, `signoff run signoff/pecfa_drawn.toml -j 3` at commit
2a312e3, ends in SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS
match, and the 1 pF margin on the extracted netlist at least 52.5 deg. The
cell is 177 um by 200 um, 35 432 um2 (0.035 mm2). `doc/layout.png` shows it.

The boost is 3.56, 3.84, 3.64 and 4.00 at the typical, slow, fast and
slow_cold corners on the extracted netlist, above the schematic's 3.28 to
3.76. The cause was not isolated. The extracted wiring is larger than the
estimates on the folding nodes (92 fF against 25 fF) and the QFG gates
(30 fF against 10 fF), and close to them on the sense nodes (10 to 20 fF).

The wake time at 1.65 V is set by the release of the QFG precharge switches
(precharge_ns 473 to 524 ns), which moves the output by more than 1 mV on
the extracted netlist at the typical and fast corners.

The output noise was 104 to 146 uV in the first circuit and is 93 to 119 uV
now. On the schematic its five largest contributors are the fixed top
sources (xmf1, xmf2) and the mirror (xmb1, xmb2), 40 to 56 uV each over the
corners (commit 1598267), then one input device. The extracted netlist
splits every device into fingers with Magic's numbers, so the noise bench
ranks single fingers there. The kit's rhigh resistor makes 1.000 times 4kTR
of thermal noise in .noise (`make rhigh-noise`), so the QFG gate resistors
are counted in the noise figure.

At the crossings of the ranges (doc/verification.md), the 1 pF margin is
44.9 deg at ff, 125 C, 3.0 V with bcs passives and 45.7 deg at ss, 125 C,
3.0 V with bcs passives, and the reference kick leaves 0.28 mV at the
latter. With 30 mismatch samples at typical the boost holds (3.13 at
least), but the 1 V step keeps a tail of up to 2 mV that decays with the
5 to 6 us time constant of the QFG gates, so it settles to 1 mV later than
30 ns in 17 samples rising and 8 falling (`doc/failures.rst`, F14). These
are open in `signoff/pending`.

## 4 Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners of
  `signoff/pecfa.limits.toml` and holds each figure to its row. Its last line
  is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  all that failed is listed in `signoff/pending`.
- ngspice 45 with the kit's OSDI models.
- KLayout with the kit's PCells (library SG13_dev), for `make layout`.
- The IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).
- GNU make and awk.

## 5 Use

Two commands do all the set-up and runs on a fresh machine:

```
make sim     # main benches at the typical corner, with their figures
make test    # what CI runs
```

`make layout` writes `build/gds/pecfa.gds` from `layout/pecfa.py`, and both
configurations in `signoff/` simulate the netlist extracted from it.
`make test` draws the layout, checks the rhigh noise deck, runs `signoff run`
whole on each configuration and prints `signoff/pending`. It fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`. `.ci/run` installs what is missing and
calls `make test`. On a clean clone with 8 cores `.ci/run` took 11 min 43 s
at commit c85685a, against an aim of 30 minutes.

One bench at one corner runs as, for example:

```
signoff sim signoff/pecfa.toml settle --corner typical
signoff sim signoff/pecfa.toml loop --corner fast --at vout=1.65 --at cload=1p
```

`make verify`, `make crossings` and `make mismatch` run the checks outside
CI that `doc/verification.md` records.

## 6 Documents

- `doc/design_review.rst`: the review findings and the figure that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/verification.md`: crossings of the ranges, replica loop, reference
  kick and mismatch.
- `signoff/pending`: every row not met and every part not built yet.
