# PECFA unity-gain buffer, IHP SG13G2

## 1 Description

PECFA is a unity-gain buffer hard macro on the sg13_hv devices of IHP SG13G2.
It drives the 1 to 2 pF sampling capacitors of a switched-capacitor sensor
interface and settles a 1 V step to within 1 mV in 30 ns into 2 pF, from a
3.0 to 3.6 V supply over -40 to 125 C. It is powered down between
conversions and wakes in about half a microsecond.

The amplifier is a single class-AB folded-cascode stage, compensated by its
load. Parallel NMOS and PMOS input pairs cover inputs from 1.15 to 2.15 V.
Each top folded source is a fixed PMOS in parallel with a quasi-floating-gate
(QFG) PMOS, whose gate is held at its bias by a 4.6 MOhm (typical) rhigh
string and coupled by MIM capacitors to sense nodes of the opposite branch.
During a large step the QFG devices are driven hard in opposite directions
and add to the output current, so the peak output current is 3.50 to 3.87
times the tail current of an input pair.

```
                 vdd
        ┌─────────┴──────────────────────────────────────┐
ibias ─>│ bias           vbn vbp vbq vbz vrefn vrefp     │
pd ────>│ power-down     clamps, ibias switch,           │
        │                QFG precharge, wake timer       │
        │ cascode bias   vcp, NMOS cascode boosters      │
        │                                                │
inp ───>│ input pairs    NMOS pair ──> fp1 fp2           │
inn ───>│                PMOS pair ──> fn1 fn2           │
        │                sense nodes s1 s2 t1 t2 ──┐     │
        │                                          v     │
        │ summing stage  fixed + QFG top sources,  │     │
        │                couplers, PMOS cascodes,  ├────>│─> out
        │                boosted NMOS cascodes,    │     │
        │                mirror, fn clamps               │
        └─────────┬──────────────────────────────────────┘
                 vss
```

## 2 Pins

The macro has seven pins, all on metal at the edge of the cell.

| Pin   | Direction | Range          | Function                                             |
|-------|-----------|----------------|------------------------------------------------------|
| vdd   | supply    | 3.0 to 3.6 V   | analog supply                                        |
| vss   | supply    | 0 V            | ground and substrate                                 |
| ibias | input     | 10 uA into pin | bias current from the chip's reference               |
| pd    | input     | 0 / vdd        | power-down when high; hold high while vdd ramps up   |
| inp   | input     | 1.15 to 2.15 V | non-inverting input, still for 700 ns after pd falls |
| inn   | input     | 1.15 to 2.15 V | inverting input, joined to out for the buffer        |
| out   | output    | 1.15 to 2.15 V | 1 to 2 pF load, high impedance in power-down         |

## 3 Electrical characteristics

The characteristics hold at the four sign-off corners below, each with the
kit's corner models for devices and passives.

| Corner    | MOS | Passives | vdd   | Temperature |
|-----------|-----|----------|-------|-------------|
| typical   | tt  | typ      | 3.3 V | 27 C        |
| slow      | ss  | wcs      | 3.0 V | 125 C       |
| fast      | ff  | bcs      | 3.6 V | -40 C       |
| slow_cold | ss  | wcs      | 3.0 V | -40 C       |

The table gives every row of the specification. Min and max are taken over
the four corners and every output level and load that the row names, and typ
is the worst value at the typical corner. The source of every figure is the
netlist extracted from the drawn cell, except the model row, which compares
the behavioural model with that netlist. The schematic column gives the same
row's worst value on the schematic, which since the layout landed carries no
wire loads, so the difference between the two columns is the cost of the
layout's parasitics. The extracted figures come from `signoff run
signoff/pecfa.toml -j 6` at commit 2114862, the schematic figures from
`signoff sim signoff/pecfa.toml gain loop settle psrr wake standby quiescent
offset noise burst sequence model --schematic -j 3` at the same commit.
Each settling figure is to 1 mV, with the input driven through 100 Ohm
with a 1 ns edge, and is the worse of a step from rest and a step that
comes 2.2 us after one in the other direction. The noise row holds the
output at 1.65 V. With the output at 1.15 V the same integral is 137 to
165 uV and at 2.15 V 109 to 147 uV over the four corners (the noise bench
with its input level changed, on a scratch copy of commit fe1a626, whose
circuit is that of 2114862).

| Parameter                                              | Limit      | Min    | Typ    | Max    | Worst at (extracted) | Schematic, worst |
|--------------------------------------------------------|------------|--------|--------|--------|----------------------|------------------|
| DC open-loop gain, out at 1.15, 1.65, 2.15 V (dB)      | >= 66      | 68.3   | 80.6   | 88.2   | slow, 2.15 V         | 68.3             |
| Phase margin, unity gain, 2 pF (deg)                   | >= 55      | 61.3   | 74.2   | 85.0   | slow, 1.65 V         | 60.6             |
| Phase margin, unity gain, 1 pF (deg)                   | >= 50      | 52.6   | 67.5   | 81.9   | slow, 1.65 V         | 50.8             |
| Settling to 1 mV, 1.15 to 2.15 V, 2 pF, 100 Ohm (ns)   | <= 30      | 17.8   | 20.5   | 20.5   | typical              | 20.0             |
| Settling to 1 mV, 2.15 to 1.15 V, 2 pF, 100 Ohm (ns)   | <= 30      | 19.8   | 23.1   | 28.3   | slow_cold            | 27.1             |
| Peak output current over one pair's tail               | >= 3       | 3.50   | 3.50   | 3.87   | typical              | 3.50             |
| Rejection of 1 MHz ripple on vdd (dB)                  | >= 40      | 63.7   | 65.2   | 70.0   | slow                 | 62.2             |
| Wake-up to 1 mV of the final output (ns)               | <= 1000    | 181    | 512    | 512    | typical, 1.65 V      | never, slow, 1.15 V |
| Supply current in power-down, fast, 125 C (uA)         | <= 2       | 0.012  |        | 0.012  | fast, 125 C          | 0.011            |
| Quiescent supply current, typical (mA)                 | <= 1.5     |        | 0.997  |        | typical              | 0.997            |
| Whole macro, two wake cycles of 16 steps (mV)          | <= 1       |        | 0.389  |        | typical              | 0.583            |
| Whole macro, wake and bursts of steps (mV)             | <= 1       | 0.241  | 0.380  | 0.785  | slow_cold            | 2.03, slow       |
| Behavioural model against transistors (%)              | <= 15      | 19.7   | 25.3   | 31.9   | slow_cold            | 23.5             |
| Input offset sigma, 30 samples (mV), stretch           | <= 3       |        | 4.35   |        | typical              | 4.27             |
| Output noise at 1.65 V, 1 kHz to 100 MHz (uV), stretch | <= 100     | 93.4   | 120    | 120    | typical              | 125              |
| Phase margin, 1 pF, drawn amplifier (deg)              | >= 50      | 52.6   | 67.5   | 81.9   | slow, 1.65 V         |                  |
| Area of the drawn amplifier (um2)                      |            |        | 35 432 |        | 177 um x 200 um      |                  |

Three rows miss. The model row is open (section 7). The two stretch rows,
offset and noise, gate nothing and are missed. The whole-macro rows read the
output 30 ns after each edge of a sequence that starts with a wake from
power-down. The last row but one is the drawn configuration's own row,
`signoff run signoff/pecfa_drawn.toml`, the same loop bench on the same
extracted netlist.

On the schematic, without the layout's wiring, the wake row never reaches
1 mV at slow with the output at 1.15 V and the burst row reaches 2.03 mV at
slow. The wake timer's capacitor is sized to count about 26 fF of its own
wiring, which only the extracted netlist carries, and the precharge switches
open at 234 to 272 ns on the schematic against 473 to 524 ns extracted. The
cause of the schematic's misses was not isolated further. Every sign-off
figure is taken on the extracted netlist.

## 4 Typical curves

The curves come from the same extracted run as section 3 and were drawn by
`make plots` (`doc/plot_curves.py`). The settling curves are the model
bench's transistor step, the settle bench's set-up with the rise from rest
and the fall 2.2 us after it.

![Settling of a 1 V step into 2 pF at the four corners](settling.png)

![Loop gain and phase in unity gain, 1.65 V, 2 pF](loop.png)

![Rejection of a ripple on vdd against frequency, 1.65 V](psrr.png)

![Output noise density in unity gain, 2 pF](noise.png)

At 1.65 V the supply rejection is above 60 dB up to 1 MHz at every corner and falls
to about 35 dB between 30 and 100 MHz. Flicker noise dominates the output
noise below about 1 MHz, and the density falls to 10 to 13 nV/rtHz by 10 MHz. A 1 V step
overshoots by 42 to 169 mV once and then settles (settle bench). The rising
step at slow rings once more, 1.3 mV below its final value 18 ns after the
edge and 0.5 mV above it at 30 ns. The falling steps swing back above their
final value at slow, typical and fast (8 mV at slow, 17 ns after the edge),
and 0.3 to 0.6 mV is left 30 ns after the edge, which closes to about
0.1 mV by 60 ns. The falling step at slow_cold approaches from below, with
0.66 mV left at 30 ns, and sets the worst settling time.

## 5 Power-down and wake-up

With pd high every bias node is clamped to its off rail, the series switch
in the ibias path opens, the precharge switches hold both QFG gates at
their bias, and out floats. The supply current is then 0.012 uA at the fast
corner and 125 C.

Hold pd high while vdd ramps up and release it once vdd is within its
range. The wake figures below apply from that release. With pd low during
a fast ramp the output can stay more than 1 mV from its final value for
microseconds: the ramp couples the wake timer's node up, so the precharge
lets the QFG gates go while the loop is still slewing, and the charge left
on them decays with their 5 us time constant. No bench of the project
ramps vdd, so no figure in this datasheet covers that case.

When pd falls the biases settle while the precharge switches still hold the
QFG gates. A timer charged by a copy of the bias current opens them, and the
output then settles to its final value. The wake bench starts powered up
with the output at the far end of the range, raises pd with a 1 ns edge,
holds it, and lowers it again. The times below are measured from the
falling pd edge, at the worst output level of each corner.

| Figure                                | typical | slow | fast | slow_cold |
|---------------------------------------|---------|------|------|-----------|
| Precharge switches open (ns)          | 507     | 524  | 481  | 473       |
| Output within 1 mV of its final (ns)  | 512     | 294  | 488  | 227       |

At 1.65 V the release of the precharge switches moves the output by more
than 1 mV at the typical and fast corners, so the wake time there is set by
the release. With 30 mismatch samples at typical the switches opened by
560 ns at the latest and the output was within 1 mV by 568 ns
(doc/verification.md).

## 6 Application notes

### 6.1 Driving sampling capacitors

PECFA is specified for loads from 1 to 2 pF. With 2 pF and the input driven
through 100 Ohm with a 1 ns edge, a 1 V step settles to 1 mV in at most
28.3 ns at the sign-off corners, from rest or 2.2 us after a step in the
other direction. In the model the full step is the slowest except at
slow_cold, where a 0.2 V rise takes 16.1 ns against 13.7 ns and a 0.5 V
fall 21.7 ns against 21.3 ns. The behavioural model's sweeps of settling
time against step size and load (0.5 to 3 pF) at every corner are in
doc/model_records.rst. The model settles 20 to 32 % sooner than the
transistors (section 7), so those sweeps show trends and are optimistic by
about that much. The phase margin is at least 52.6 deg with 1 pF at the
sign-off corners, but falls to 45.0 deg at ff, 125 C, 3.0 V with bcs
passives (doc/verification.md). Loads below 1 pF are not verified. The benches
drive the input through 100 Ohm alone, and a source of higher impedance can
lengthen the falling tail, which lingers near 1 mV.

A sample should be taken 30 ns or more after an input edge. The whole-macro
benches sample 30 ns after each edge and see at most 0.785 mV of error at
any corner. Under mismatch a slow tail can remain after a step that crosses
mid-range, up to 3.8 mV 2 us after the edge over 30 samples at typical,
and it decays with the 5 to 6 us time constant of the QFG gates
(section 9).

### 6.2 Input hold after pd falls

The input must stay still for 700 ns after pd falls. The precharge switches
open up to 524 ns after pd falls at the sign-off corners and up to 560 ns
over 30 mismatch samples. Until then the switches hold the QFG gates at
their bias. Every bench keeps the input still over that time, and a step
during the precharge or at the release is not simulated.

### 6.3 The inn pin

inn is the inverting input. The buffer is made by joining inn to out at the
macro's edge, and every bench does so with a direct connection. The loop
bench injects its probe at that joint. The stage can serve as an OTA with
inn driven by another network, but only the unity-gain connection is
verified.

## 7 Behavioural model

The Python model in model/ integrates the buffer's large-signal equations
(model/equations.py). The error between input and output drives the load
through the class-AB characteristic, which is gm times the error for small
errors, grows faster as the QFG devices boost, and ends at the peak source
and sink currents. A second pole lags that current, and an output
conductance sets the DC gain. The loop is taken at the level each step ends
on. Input offset and input noise (white density and flicker corner) are
parameters too.

The model bench (`signoff sim signoff/pecfa.toml model`) extracts every
parameter from block runs of the extracted netlist at the same corner: the
loop gain with the loop kept closed at 1.15, 1.65 and 2.15 V, the output
current while the output is held and the input ramps by 1 V in 100 ns, the
systematic offset from an operating point, and the input-referred noise
from .noise. It then compares the model's settling with the transistors'
1 V step into 2 pF, driven through 100 Ohm with a 1 ns edge, rising from
rest and falling 2.2 us after the rise. The
parameters from the run of section 3 are these.

| Parameter                                      | typical | slow  | fast  | slow_cold |
|------------------------------------------------|---------|-------|-------|-----------|
| DC loop gain at 1.65 V (dB)                    | 83.6    | 82.8  | 85.6  | 88.2      |
| Unity-gain frequency at 1.65 V (MHz)           | 51.4    | 68.2  | 55.6  | 60.6      |
| Phase margin at 1.65 V (deg)                   | 74.2    | 61.3  | 77.6  | 80.2      |
| Gain-bandwidth at 2.15 V (MHz)                 | 48.7    | 49.4  | 50.9  | 42.8      |
| Gain-bandwidth at 1.15 V (MHz)                 | 39.0    | 45.6  | 38.3  | 29.9      |
| Second pole at 2.15 V (MHz)                    | 202     | 129   | 267   | 324       |
| Second pole at 1.15 V (MHz)                    | 156     | 102   | 216   | 343       |
| Peak sourced current (uA)                      | 1201    | 1172  | 1151  | 1392      |
| Peak sunk current (uA)                         | 1236    | 1127  | 1257  | 1366      |
| Systematic offset (mV)                         | -0.034  | -0.029| -0.031| -0.018    |
| Input noise, white (nV/rtHz)                   | 11.5    | 8.8   | 10.6  | 10.3      |
| Flicker corner (kHz)                           | 1145    | 1194  | 964   | 754       |
| Transistor settling, 100 Ohm, rise / fall (ns) | 20.5 / 22.2 | 19.1 / 26.9 | 17.1 / 15.3 | 20.1 / 28.3 |
| Model settling, rise / fall (ns)               | 15.3 / 17.7 | 19.0 / 21.6 | 13.1 / 14.9 | 13.7 / 21.3 |
| error_pct                                      | 25.3    | 19.7  | 23.2  | 31.9      |

The offset sigma from mismatch, 4.35 mV at typical over 30 samples, comes
from the offset bench and is not a model parameter.

The model misses its 15 % row at every corner. The transistors overshoot a
1 V step by 42 to 169 mV and ring on a boost that lags the error, and the
model, which slews earlier and overshoots less, crosses 1 mV sooner. Five
model structures were tried (doc/failures.rst, F15), and the row stays open
in signoff/pending with 31.9 % at slow_cold.

The planted coupler fault (section 9) moves the model's parameters too. It
returns the coupler of qp1 to the sense node of its own side, so the falling
step loses most of its boost. The model bench, run on a copy with the fault
applied to the schematic and the layout script (`signoff sim
signoff/pecfa.toml model`, commit 2114862 with the patch), gives the figures
below against the clean design of the table above.

| Figure, clean / with the fault | typical     | slow        | fast        | slow_cold   |
|--------------------------------|-------------|-------------|-------------|-------------|
| Peak sunk current (uA)         | 1236 / 338  | 1127 / 335  | 1257 / 346  | 1366 / 282  |
| Peak sourced current (uA)      | 1201 / 1197 | 1172 / 1169 | 1151 / 1154 | 1392 / 1395 |
| Falling slew rate, 2 pF (V/us) | 618 / 169   | 564 / 168   | 628 / 173   | 683 / 141   |
| Transistor settling, fall (ns) | 22.2 / 42.7 | 26.9 / 46.9 | 15.3 / 37.8 | 28.3 / 38.6 |

## 8 Layout and area

The amplifier is drawn as one cell, 177 um by 200 um (35 432 um2, 0.035 mm2),
by a KLayout script from the kit's PCells (layout/pecfa.py, `make layout`).
The main and sense devices of each input pair are in common-centroid
placement with end dummies. The two sides' fixed and QFG top sources,
cascodes, mirror devices, couplers and sense resistors have equal sizes and
are placed side by side, and the QFG gates run on TopMetal1 to keep their
capacitance low. The drawn configuration
(`signoff run signoff/pecfa_drawn.toml`) finds zero DRC errors in the kit's
deck and an LVS match, and every bench simulates the netlist extracted from
this layout.

![Layout of the amplifier](layout.png)

Two of the kit's rules are also measured by the project's own script
(layout/rules.py, `make rules`) on the same GDS. LU.b is read as written in
the specification, so every point of an N+ area outside an n-well counts,
which is stricter than the kit's deck.

The figures below are the script's output at commit 2114862. A space rule
with no figure found no line of its class, or no neighbour within ten times
its limit.

| Rule                                        | Limit     | Worst     | Margin    | Place (um)      |
|---------------------------------------------|-----------|-----------|-----------|-----------------|
| LU.b, N+ area to a substrate tie            | <= 20 um  | 16.500 um | 3.500 um  | 79.3, 81.5      |
| Metal1 beside a line wider than 0.3 um      | >= 0.22 um| 0.670 um  | 0.450 um  | 63.8, 68.1      |
| Metal2 beside a line wider than 0.39 um     | >= 0.24 um| 0.370 um  | 0.130 um  | 15.2, 128.6     |
| Metal3 beside a line wider than 0.39 um     | >= 0.24 um| 0.550 um  | 0.310 um  | 11.0, 95.0      |
| Metal4 beside a line wider than 0.39 um     | >= 0.24 um| 0.350 um  | 0.110 um  | 142.5, 94.7     |
| Metal5 beside a line wider than 0.39 um     | >= 0.24 um| none within 2.4 um |  |                 |
| Metal1 to Metal5, width and run above 10 um | >= 0.6 um | no line wider than 10 um on Metal1 to Metal4, none within 6 um on Metal5 | | |
| TopMetal2, wider than 5 um, run above 50 um | >= 5 um   | no TopMetal2 line wider than 5 um | | |

## 9 Verification status

`signoff run signoff/pecfa.toml` ends in SIGNOFF OPEN: every binding row is
met at every corner on the extracted netlist except the model row, and the
open items are listed in signoff/pending. `signoff run
signoff/pecfa_drawn.toml` ends in SIGNOFF PASS. CI runs both, the 92
pytest tests of the model's measurements and the rule script, and `make
rules`. On a clean clone at commit 3a2536d, `.ci/run` passed in 22 min 52 s
on 8 cores with those verdicts.

Three faults are planted by patches that signoff applies to a copy.

| Fault                                              | Patch                              | Must fail   | Result |
|----------------------------------------------------|------------------------------------|-------------|--------|
| Coupler of qp1 returned to s1, its own side       | tests/faults/coupler_own_side.patch | spec:boost  | caught: boost 1.29 to 2.21 |
| Replica diode of vcp on vss, so vcp follows vss    | tests/faults/vcp_to_vss.patch      | spec:psrr   | missed: psrr 43.9 dB at worst (F16), listed in signoff/pending |
| Via on the gate of the QFG device xmq1 left out    | tests/faults/qfg_gate_via.patch    | lvs         | caught: qp1 and qp2 unmatched |

The first two patch the schematic and the layout script alike, because
every bench simulates the extracted layout. The results of the first two
are those of `signoff run signoff/pecfa.toml -j 6` at commit 2114862, whose
fault runs simulate the extracted netlist of each patched copy, and the
third that of `signoff run signoff/pecfa_drawn.toml -j 3` at commit 2114862.

Items still open in signoff/pending:

- the model row (section 7);
- the vcp fault, which the supply rejection does not catch (doc/failures.rst, F16);
- the 1 pF phase margin at 125 C with bcs passives, 45.0 and 45.7 deg;
- the reference kick at ss, 125 C and bcs, 0.215 mV against 0.2 mV;
- the memory of the last input level in the PMOS sense nodes, which makes a
  falling step from rest up to 8.4 ns slower than one after a rise at ff,
  125 C, 3.0 V with bcs passives (28.7 ns, within the row; doc/failures.rst, F18);
- settling under mismatch, where 12 of 30 samples rising and 23 falling
  settle later than 30 ns, the worse of the two starts, from a tail of up
  to 3.8 mV (doc/failures.rst, F14).

The crossings of the ranges, the replica loop and reference kick, and the
mismatch runs are recorded in doc/verification.md.
