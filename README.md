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
binding row of the specification at every corner on the extracted netlist
except the behavioural model's, which settles 20 to 32 % sooner than the
transistors against a 15 % limit. Of the three planted faults, the vcp fault
is not caught by the supply rejection it was aimed at. The 1 pF margin and
the reference kick miss at two crossings of the ranges, a falling step from
rest is up to 8.4 ns slower than one after a rise at one of them, and the
settling keeps a slow tail under mismatch. All of these are open in `signoff/pending`.
The datasheet is `doc/datasheet.md`.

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
| pd    | input     | 0 / vdd        | power-down when high, high during power-up   |
| inp   | input     | 1.15 to 2.15 V | non-inverting input                          |
| inn   | input     | 1.15 to 2.15 V | inverting input, joined to out               |
| out   | output    | 1.15 to 2.15 V | 1 to 2 pF load, high impedance in power-down |

The input must stay still for 700 ns after pd falls, because the wake timer
releases the QFG gates up to 524 ns after pd falls at the sign-off corners
and 560 ns over 30 mismatch samples at typical (extracted), and a step at
that moment would leave the gates displaced.

Hold pd high while vdd ramps up and release it once vdd is within its
range. The wake figures apply from that release. With pd low during a fast
ramp the output can stay more than 1 mV from its final value for
microseconds, because the ramp couples the wake timer's node up and the
precharge lets the QFG gates go while the loop is still slewing. No bench
of the project ramps vdd, so no figure here covers that case.

## 3 Results

The table gives each row's worst value over the corners and output levels
that the row names, on the schematic and on the netlist extracted from the
drawn cell, side by side. The extracted figures come from `signoff run
signoff/pecfa.toml -j 6` at commit 2114862, the schematic figures from
`signoff sim signoff/pecfa.toml BENCHES --schematic -j 3` with every bench
at the same commit. The schematic has carried no wire loads since the
layout landed. The corners are typical, slow, fast and slow_cold of
`signoff/pecfa.limits.toml`. `doc/datasheet.md` gives min, typ and max.

| Row                                      | Limit      | Schematic | Extracted | Where (extracted)    | Status  |
|------------------------------------------|------------|-----------|-----------|----------------------|---------|
| DC open-loop gain                        | >= 66 dB   | 68.3 dB   | 68.3 dB   | slow, 2.15 V         | met     |
| Phase margin, 2 pF                       | >= 55 deg  | 60.6 deg  | 61.3 deg  | slow, 1.65 V         | met     |
| Phase margin, 1 pF                       | >= 50 deg  | 50.8 deg  | 52.6 deg  | slow, 1.65 V         | met     |
| Settling to 1 mV, rise, 100 Ohm source   | <= 30 ns   | 20.0 ns   | 20.5 ns   | typical              | met     |
| Settling to 1 mV, fall, 100 Ohm source   | <= 30 ns   | 27.1 ns   | 28.3 ns   | slow_cold            | met     |
| Peak output current over larger tail     | >= 3       | 3.50      | 3.50      | typical              | met     |
| Rejection of 1 MHz ripple on vdd         | >= 40 dB   | 62.2 dB   | 63.7 dB   | slow                 | met     |
| Wake-up to 1 mV                          | <= 1000 ns | never     | 512 ns    | typical, 1.65 V      | met     |
| Supply current in power-down             | <= 2 uA    | 0.011 uA  | 0.012 uA  | fast, 125 C          | met     |
| Quiescent supply current                 | <= 1.5 mA  | 0.997 mA  | 0.997 mA  | typical              | met     |
| Whole macro, two wake cycles of 16 steps | <= 1 mV    | 0.583 mV  | 0.389 mV  | typical              | met     |
| Whole macro, wake and bursts of steps    | <= 1 mV    | 2.03 mV   | 0.785 mV  | slow_cold            | met     |
| Model against transistor settling time   | <= 15 %    | 23.5 %    | 31.9 %    | slow_cold            | open    |
| Offset sigma, 30 samples (stretch)       | <= 3 mV    | 4.27 mV   | 4.35 mV   | typical              | missed  |
| Output noise at 1.65 V (stretch)         | <= 100 uV  | 125 uV    | 120 uV    | typical              | missed  |

The settling rows drive the input through 100 Ohm with a 1 ns edge, and
each figure is the worse of a step from rest and a step that comes
2.2 us after one in the other direction, while the QFG gates still hold part
of its charge. The two starts differ by up to 4.6 ns (fast, falling: 19.8 ns
from rest, 15.2 ns after a rise), because the PMOS sense nodes still follow
the input level at typical and fast (`doc/failures.rst`, F18). The burst row
covers a burst held at 1.15 V with steps 50 ns apart and one held at 1.65 V
with steps 100 ns apart, whose first full fall starts from 2.15 V. The
benches drive the input through 100 Ohm alone, and a source of higher
impedance can lengthen the falling tail, which lingers near 1 mV.

On the schematic without wiring, the wake never reaches 1 mV at slow with
the output at 1.15 V and the burst row reaches 2.03 mV at slow. The wake
timer counts on about 26 fF of its own wiring, so the precharge switches
open at 234 to 272 ns there against 473 to 524 ns extracted. That cause was
not isolated further, and the sign-off is taken on the extracted netlist.

The drawn amplifier, `signoff run signoff/pecfa_drawn.toml -j 3` at commit
2114862, ends in SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS
match, the 1 pF margin on the extracted netlist at least 52.6 deg, and the
planted QFG gate via fault caught by LVS. The cell is 177 um by 200 um,
35 432 um2 (0.035 mm2). `doc/layout.png` shows it, and `make rules`
measures LU.b (16.5 um worst against 20 um) and the space beside wide lines
on it.

The behavioural model (`model/`) takes its parameters from block runs of
the extracted netlist at each corner: the loop gain at three output levels,
the class-AB drive with the output held, the offset and the input noise.
Its settling error is 25.3, 19.7, 23.2 and 31.9 % at typical, slow, fast and
slow_cold. The transistors overshoot a 1 V step by 42 to 169 mV (settle
bench) and ring on a boost that lags the error, which the model does not carry
(`doc/failures.rst`, F15). `doc/model_records.rst` holds the model's sweeps
of settling time against step and load.

The output noise with the output at 1.65 V, integrated from 1 kHz to
100 MHz, is 93 to 120 uV. It is higher at the ends of the range, 137 to
165 uV at 1.15 V and 109 to 147 uV at 2.15 V (the noise bench with its input
level changed, on a scratch copy of commit fe1a626, whose circuit is that
of 2114862), which the
noise row does not run. On the schematic its five largest
contributors are the fixed top sources (xmf1, xmf2) and the mirror (xmb1,
xmb2), 40 to 56 uV each over the corners (commit 1598267), then one input
device. The extracted netlist splits every device into fingers with Magic's
numbers, so the noise bench ranks single fingers there. The kit's rhigh
resistor makes 1.000 times 4kTR of thermal noise in .noise (`make
rhigh-noise`), so the QFG gate resistors are counted in the noise figure.

At the crossings of the ranges (doc/verification.md), the 1 pF margin is
45.0 deg at ff, 125 C, 3.0 V with bcs passives and 45.7 deg at ss, 125 C,
3.0 V with bcs passives, and the reference kick leaves 0.215 mV at the
latter. At the former a falling step from rest takes 28.7 ns against 20.3 ns
after a rise. With 30 mismatch samples at typical the boost holds (3.03 at
least), but the 1 V step keeps a tail, up to 3.8 mV 2 us after the edge,
that decays with the 5 to 6 us time constant of the QFG gates, so it
settles to 1 mV later than 30 ns in 12 samples rising and 23 falling, the
worse of the two starts (`doc/failures.rst`, F14). These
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
- python3 with numpy, for the behavioural model and its bench.
- KLayout's Python (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), for
  the rule script, the tests and the plots. `make venv` puts pytest and
  matplotlib from PyPI beside it in `build/venv`.

## 5 Use

Two commands do all the set-up and runs on a fresh machine:

```
make sim     # main benches at the typical corner, with their figures
make test    # what CI runs
```

`make layout` writes `build/gds/pecfa.gds` from `layout/pecfa.py`, and both
configurations in `signoff/` simulate the netlist extracted from it.
`make test` draws the layout, checks the rhigh noise deck, runs the pytest
tests in `tests/` (model measurements and rule script), measures the layout
rules, runs `signoff run` whole on each configuration and prints
`signoff/pending`. It fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`. `.ci/run` installs what is missing, makes
the pytest environment and calls `make test`. On a clean clone with 8
cores `.ci/run` took 22 min 52 s at commit 3a2536d, against an aim of 30
minutes.

One bench at one corner runs as, for example:

```
signoff sim signoff/pecfa.toml settle --corner typical
signoff sim signoff/pecfa.toml loop --corner fast --at vout=1.65 --at cload=1p
```

`make verify`, `make crossings` and `make mismatch` run the checks outside
CI that `doc/verification.md` records. `make records` runs the model bench
at the four corners and writes the model's sweeps to
`doc/model_records.rst`, and `make plots` draws the datasheet's curves from
the last whole run of `signoff/pecfa.toml`.

## 6 Documents

- `doc/datasheet.md`: the datasheet.
- `doc/model_records.rst`: the model's settling sweeps (generated by `make records`).
- `doc/design_review.rst`: the review findings and the figure that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/verification.md`: crossings of the ranges, replica loop, reference
  kick and mismatch.
- `signoff/pending`: every row not met and every part not built yet.
