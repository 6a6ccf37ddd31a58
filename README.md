# PECFA

PECFA is a unity-gain buffer hard macro for IHP SG13G2 on the kit's sg13_hv
devices. It drives the sampling capacitors of a switched-capacitor sensor
interface from a 3.0 to 3.6 V supply over -40 to 125 C, and it is powered down
between conversions. The amplifier is one class-AB folded-cascode stage,
compensated by its load, with no Miller capacitor. Its top folded current
sources are a fixed PMOS in parallel with a quasi-floating-gate (QFG) PMOS,
whose gate is held at its bias by a 5.5 MOhm rhigh resistor and coupled by MIM
capacitors to sense nodes of the opposite branch. During a large step the QFG
devices are driven hard in opposite directions and add to the output current.

The first circuit is built and simulated as a schematic with estimated wire
loads. It meets every binding row of the specification except the class-AB
boost and the model agreement, whose model is not built yet. Both are open
in `signoff/pending`. The layout, the behavioural model,
the datasheet and the planted faults are not built yet.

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
releases the QFG gates up to 480 ns after pd falls and a step at that moment
would leave the gates displaced.

## 3 Results

The figures below come from `signoff run signoff/pecfa.toml -j 8` at commit
8ea8b36, on the schematic with estimated wire loads. Each row gives the worst
value over the corners and output levels that the row names; the typical,
slow, fast and slow_cold corners are those of `signoff/pecfa.limits.toml`.

| Row                                        | Limit        | Worst    | Where                | Status |
|--------------------------------------------|--------------|----------|----------------------|--------|
| DC open-loop gain                          | >= 66 dB     | 73.4 dB  | slow, 2.15 V         | met    |
| Phase margin, 2 pF                         | >= 55 deg    | 71.4 deg | fast, 1.65 V         | met    |
| Phase margin, 1 pF                         | >= 50 deg    | 60.2 deg | fast, 1.65 V         | met    |
| Settling to 1 mV, rising step              | <= 30 ns     | 24.5 ns  | fast                 | met    |
| Settling to 1 mV, falling step             | <= 30 ns     | 23.4 ns  | slow                 | met    |
| Peak output current over larger tail       | >= 3         | 0.88     | slow                 | open   |
| Rejection of 1 MHz ripple on vdd           | >= 40 dB     | 65.0 dB  | slow, worst of 3 levels | met |
| Wake-up to 1 mV                            | <= 1000 ns   | 308 ns   | slow, 1.15 V         | met    |
| Supply current in power-down               | <= 2 uA      | 0.011 uA | fast, 125 C          | met    |
| Quiescent supply current                   | <= 1.5 mA    | 0.953 mA | typical              | met    |
| Whole macro, two wake cycles of 16 steps   | <= 1 mV      | 0.942 mV | typical              | met    |
| Whole macro, wake and a burst of steps     | <= 1 mV      | 0.877 mV | typical              | met    |
| Model against transistor settling time     | <= 15 %      | none     | model not built      | open   |
| Offset sigma, 30 samples (stretch)         | <= 3 mV      | 2.72 mV  | typical              | met    |
| Output noise, 1 kHz to 100 MHz (stretch)   | <= 100 uV    | 146 uV   | slow                 | missed |

The boost is 1.00, 0.88, 0.97 and 1.49 at the typical, slow, fast and
slow_cold corners. Stronger coupling reached a ratio above 1.5 but overshot a
1 V step by more than 100 mV (`doc/failures.rst`, F6). The output noise is
104 uV at the typical corner and 146 uV at the slow corner. The kit's rhigh resistor makes 1.000 times 4kTR of thermal noise
in .noise (`make rhigh-noise`), so the QFG gate resistors are counted in the
noise figure.

## 4 Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs the benches at the corners of
  `signoff/pecfa.limits.toml` and holds each figure to its row. Its last line
  is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  all that failed is listed in `signoff/pending`.
- ngspice 45 with the kit's OSDI models.
- The IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).
- GNU make and awk.

## 5 Use

Two commands do all the set-up and runs on a fresh machine:

```
make sim     # main benches at the typical corner, with their figures
make test    # what CI runs
```

`make test` checks the rhigh noise deck, runs `signoff run` whole on each
configuration in `signoff/` and prints `signoff/pending`. It fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`. `.ci/run` installs what is missing and
calls `make test`. On a clean clone with 8 cores `.ci/run` took 3 min 16 s
at commit 3206b93.

One bench at one corner runs as, for example:

```
signoff sim signoff/pecfa.toml settle --corner typical
signoff sim signoff/pecfa.toml loop --corner fast --at vout=1.65 --at cload=1p
```

## 6 Documents

- `doc/design_review.rst`: the review findings and the figure that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet.
