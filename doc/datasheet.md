# Pudrin 28 GHz phase-and-gain element

## 1 Description

Pudrin is the transmit phase-and-gain element of a 5G phased-array chip on IHP SG13G2. A
reflection-type phase shifter covers 360 degrees in 32 states of 11.25 degrees at 28 GHz, and a
two-stage npn13G2 driver follows it. The phase shifter is a lumped quadrature hybrid closed by two
Pi reflective loads, each an L1 of 500 pH between two arrays of 18 rfnmos varactor units and a
0.82 pF series cap_cmim. Two 7-bit rppd string DACs set the two varactors of both loads, a
replica of the varactor unit holds their far terminals near mid-rail, and a constant-gm bias with
power-down feeds the driver. The bias also feeds each string and the replica with currents
weighted to widen with temperature as the varactor's C(V) transition widens, so the Vgs of every
code follows the varactor and ignores vdd. A table of 32 code pairs, loaded by scan, maps the
5-bit phase word to the DAC codes.

Every part is trimmed once, at final test (27 C, 1.2 V). The trim picks, for each state, the code
pair that puts the state on its 11.25 degree step at one common gain, so the gain holds within
1 dB across the states, and that table holds the rows from -40 to 85 C and from 1.14 to 1.26 V.
The element runs from 1.2 V plus or minus 5 % and draws about 10 mA when enabled.

```
 phase[4:0], update ─┐
 scan in and out ───► pudrin_ctrl ──c1[6:0]──► dac7 ──t1──┐  (2 kohm to each C1 node)
                                   ──c2[6:0]──► dac7 ──t2──┤  (2 kohm to each C2 node)
 en ──► vmid (replica of the varactor unit) ──────vm─────┤  (far terminal of every varactor)
                         ┌─ thru ─► pi_load A (C1 ─ L1 + Cs ─ C2) ◄┤
 rfin ─ Cin ─► hybrid ───┤                                          │
                         └─ cpl ──► pi_load B (C1 ─ L1 + Cs ─ C2) ◄┘
               hybrid iso ─ Cc ─► input match ─► Q1 ─► Q2 ─► L match ─► rfout
 en ──► bias (beta multiplier) ── i1 (constant gm), i2 (flat) ──► Qr1, Qr2 ──► base feeds under 300 ohm
                               └─ it1, it2 ──► top of each dac7 string, iv ──► vmid (weighted PTAT)
```

## 2 Ports

The analog element is the subcircuit `pudrin` in `cells/pudrin.spice`. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| `rfin` | input | RF input, 50 ohm, AC-coupled by a 2 pF cap_cmim |
| `rfout` | output | RF output, 50 ohm, AC-coupled |
| `en` | input | Enable, active high. Low opens every supply path and clamps the bases |
| `d1_0` to `d1_6` | input | C1 code, from `c1[6:0]` of the logic |
| `d2_0` to `d2_6` | input | C2 code, from `c2[6:0]` of the logic |
| `vdd` | supply | 1.2 V plus or minus 5 % |
| `vss` | supply | Ground |

The control logic is the module `pudrin_ctrl` in `rtl/pudrin_ctrl.sv`, with the parameter
`ELEMENT` (3 bits) that gives the element its address on a shared loader. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 100 MHz clock, whose rising edge samples every input |
| `rst_n` | input | Asynchronous reset, active low, which clears the table, the frame and the codes |
| `scan_en` | input | Shifts `scan_in` into the frame, one bit a clock, MSB first |
| `scan_in` | input | Serial frame data |
| `load` | input | One-clock strobe: writes the frame's codes into the entry of its state |
| `read` | input | One-clock strobe: replaces the frame's codes with the entry of its state |
| `update` | input | One-clock strobe: takes `phase` and drives its entry onto `c1` and `c2` |
| `phase[4:0]` | input | Phase word, state k gives -k x 11.25 degrees |
| `scan_out` | output | Serial frame data out, the frame's MSB |
| `c1[6:0]`, `c2[6:0]` | output | Registered DAC codes |

## 3 Register map and scan frame

The table holds 32 entries of two 7-bit codes. It is written and read through one 22-bit frame,
shifted in MSB first, whose fields are given below.

| Bits | Field | Description |
|---|---|---|
| 21 to 19 | element | Must equal `ELEMENT`, else the frame passes unchanged |
| 18 to 14 | state | Table entry, 0 to 31 |
| 13 to 7 | C1 | Code of the C1 DAC |
| 6 to 0 | C2 | Code of the C2 DAC |

A write is 22 clocks with `scan_en` high and a clock with `load` high. A read-back is a frame with
the element and state fields (its codes are ignored), a clock with `read` high, and 22 clocks with
`scan_en` high that shift the frame out on `scan_out` with the entry's codes in its code fields.
The next frame can be shifted in during the same 22 clocks. The frame does not shift while `load`
or `read` is high. A frame for another element leaves the table alone and is not changed by a read,
so eight elements can share one scan line and one loader, each answering only its own address. The
codes on `c1` and `c2` change only on `update`, so an entry can be rewritten while it is applied.

## 4 Operating conditions and corners

The element is judged at three corners of process, supply and temperature, and at four mismatch
samples with fixed seeds at typical. The corners are listed below.

| Corner | MOS | vdd (V) | Temperature (C) | rppd, cap_cmim, npn13G2 |
|---|---|---|---|---|
| `tt` | tt | 1.20 | 27 | typical |
| `slow_cold` | ss | 1.14 | -40 | wcs |
| `fast_hot` | ff | 1.26 | 85 | bcs |

## 5 Electrical characteristics

The figures below come from the clean-clone run of `.ci/run` on commit 4d58c86 of 2026-12-21,
which ended in SIGNOFF PASS. The sections that follow quote the run of cf40a29 where their plots
come from it, with the same circuits and the same row figures within 0.002 dB. Every
figure of the element was simulated with the drawn core extracted (`pi_core` on its merged
extraction, `drv_core` as Magic extracts it) and with the DACs, vmid and the bias on their
schematics. The column "Worst" gives the worst corner or sample, and the limits are the
specification's.

| Parameter | Limit | Worst | Where | Least to greatest | View |
|---|---|---|---|---|---|
| RMS phase error over 32 states after trim | at most 3 deg | 0.98 deg | slow_cold | 0.49 to 0.98 | extracted |
| RMS phase error after trim, 4 mismatch samples | at most 3 deg | 0.54 deg | tt sample 2 | 0.44 to 0.54 | extracted |
| Gain spread over 32 states after trim (half of peak to peak) | within 1 dB | 0.74 dB | tt | 0.69 to 0.74 | extracted |
| Gain spread after trim, 4 mismatch samples | within 1 dB | 0.74 dB | tt sample 3 | 0.72 to 0.74 | extracted |
| S21 in every state | at least 3 dB | 4.10 dB | slow_cold | 4.10 to 14.53 | extracted |
| Output 1 dB compression | at least -3 dBm | -2.52 dBm | slow_cold | -2.52 to 1.16 | extracted |
| Enable to output within 1 dB and 3 deg | at most 200 ns | 90 ns | slow_cold | 70 to 90 | extracted |
| Enabled supply current | at most 15 mA | 10.23 mA | tt | | extracted |
| Power-down supply current | at most 10 uA | 2.56 uA | fast_hot | | extracted |
| Wake-up (stretch) | at most 50 ns | 90 ns | slow_cold | 70 to 90, missed | extracted |
| S11 in every state (stretch) | at most -10 dB | -14.39 dB | slow_cold | -15.04 to -14.39 | extracted |
| Stepped states applied by the whole circuit with its logic | 8 of 8 | 8 | every corner | | extracted |
| Edwards-Sinsky mu, 0.1 to 100 GHz | at least 1 | 1.057 | slow_cold | 1.057 to 1.068 | extracted |
| Phase margin of the bias loop | at least 45 deg | 67.0 deg | fast_hot | 67.0 to 87.8 | schematic (bias) |
| Stage 1 collector current after a supply ramp | at least 1 mA | 1.80 mA | slow_cold | 1.80 to 4.52 | extracted |
| Stage 2 collector current after a supply ramp | at least 2 mA | 4.13 mA | slow_cold | 4.13 to 4.90 | extracted |
| Model against transistors, gain, 32 states at 28 GHz | at most 0.5 dB | 0.07 dB | tt | | model against extracted |
| Model against transistors, phase, 32 states at 28 GHz | at most 2 deg | 0.78 deg | tt | | model against extracted |
| Logic testbench failures | 0 | 0 | | | RTL |
| Output bits unknown after reset | 0 | 0 | | | RTL |
| Setup slack, slow and fast, 5 % derate | at least 0 | 3.74 ns | slow | | routed logic |
| Hold slack, slow and fast, 5 % derate | at least 0 | 0.068 ns | slow | | routed logic |
| Routing violations | 0 | 0 | | | routed logic |

Before trim, with the nominal table (the trim of the typical part), the rms phase error is 0.47
degrees at tt, 75 degrees at slow_cold and 90 degrees at fast_hot, and the spread 0.74, 4.7 and
4.1 dB, so every part must be trimmed at its own supply and temperature. On the four mismatch
samples the nominal table gives 0.77 to 2.72 degrees and 0.80 to 0.99 dB.

## 6 Trim

The trim (`pudrin/trim.py`) works on the element's S21 at 28 GHz over the 128 x 128 code pairs. It
refuses a grid that is not 128 x 128, holds values that are not finite or repeated rows, or fits
equation (3.3) of "Design of 28 GHz Low-Power Phased-Array Receiver Frontend in CMOS" (R. Garg,
2016) better with C1 and C2 swapped. It keeps the pairs whose |S21| lies within a 1.5 dB window
above a floor, gives state k the pair nearest to -k x 11.25 degrees plus a common offset, and raises
the floor as far as all 32 states stay within 1.5 degrees of their steps.

In simulation the grid comes from the element itself at each corner and sample. The tap voltage of
every code is read from one transient of the whole element, the element's own pair of loads is
simulated at all 16,384 code pairs on its shared tap and vmid nets, and the four-port of the element
without its loads composes S21. The element bench then simulates the whole element at the 32 chosen
pairs and at 8 others, and fails where the composition is off by more than 0.1 dB or 0.5 degrees.

At final test the same procedure runs on a measured grid, as follows.

1. The part is enabled and each code pair is applied by writing entry 0 with the pair and
   strobing `update` with the phase word 0, which takes 24 clocks a pair.
2. S21 is measured at 28 GHz for every pair, and `pudrin.trim` picks the 32 pairs.
3. The 32 entries are written, and each is read back by its read frame and compared.
4. The 32 states are measured, and the part passes if the rms phase error and the gain spread meet
   the rows of section 5.

This sequence has not been simulated as a whole. The loader and its read-back are verified by the
logic testbench (section 11), and the pick by the element bench at every corner and sample.

### 6.1 What one trim holds

A part is trimmed once, at final test, and carries its table over temperature and supply. The
varactor bias makes that possible: vmid is the Vgs of ten varactor units in a diode plus an rppd
drop, and each DAC string hangs from vss on a current from the bias, so the Vgs of every code
(vmid less its tap) follows the middle of the varactor's C(V), which falls about 0.35 mV/K, and
widens with its transition, about 0.85 times at -40 C and 1.15 times at 85 C, and moves little
with vdd. The `hold` bench trims each corner's process at 27 C and 1.2 V, applies the table at the
corner's own temperature and supply, and again with vdd 10 mV higher. Its figures are given below
(`signoff sim` on commit ec28115, extracted core with dac7, bias and vmid on their schematics).

| Corner | RMS phase error | Gain spread | S21 min | Supply pushing |
|---|---|---|---|---|
| slow_cold (trimmed at ss, 27 C, 1.2 V) | 0.93 deg | 0.77 dB | 6.47 dB | 0.34 deg / 10 mV |
| fast_hot (trimmed at ff, 27 C, 1.2 V) | 1.74 deg | 0.88 dB | 13.70 dB | 0.28 deg / 10 mV |

With the ratiometric DAC and divider that came before, the same bench gave 51.5 and 30.9 degrees
rms. The window of temperature and supply over which one trim holds the rows at tt is given by
the crossings in `doc/crossings.md`.

## 7 Phase states

The trimmed states at 28 GHz at each corner are plotted below and listed in the table that
follows, from the element bench of the clean-clone run of cf40a29 (extracted core). The lag is the
phase of state 0 less that of the state, and each corner takes its own pairs.

![States at 28 GHz](states_28ghz.png)

| State | Step (deg) | tt C1, C2 | tt dB | tt lag (deg) | slow_cold C1, C2 | slow_cold dB | slow_cold lag (deg) | fast_hot C1, C2 | fast_hot dB | fast_hot lag (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.00 | 42, 13 | 11.54 | 0.0 | 22, 17 | 5.47 | 0.0 | 57, 33 | 14.56 | 0.0 |
| 1 | 11.25 | 39, 15 | 11.53 | 11.3 | 20, 16 | 5.46 | 12.9 | 52, 36 | 15.21 | 11.9 |
| 2 | 22.50 | 36, 28 | 10.94 | 22.3 | 18, 17 | 5.19 | 25.0 | 47, 52 | 15.04 | 23.1 |
| 3 | 33.75 | 32, 33 | 11.18 | 33.7 | 16, 18 | 5.26 | 36.0 | 38, 59 | 15.79 | 34.1 |
| 4 | 45.00 | 27, 39 | 11.41 | 44.8 | 14, 20 | 5.17 | 46.5 | 29, 69 | 15.40 | 45.6 |
| 5 | 56.25 | 22, 46 | 11.05 | 55.8 | 12, 23 | 4.72 | 57.8 | 5, 75 | 15.99 | 56.2 |
| 6 | 67.50 | 11, 51 | 11.54 | 67.4 | 9, 25 | 5.16 | 69.0 | 11, 80 | 14.58 | 67.5 |
| 7 | 78.75 | 0, 56 | 11.26 | 79.2 | 8, 28 | 4.11 | 80.5 | 0, 84 | 14.56 | 78.8 |
| 8 | 90.00 | 2, 59 | 10.30 | 89.7 | 5, 30 | 4.49 | 91.2 | 0, 88 | 14.58 | 92.0 |
| 9 | 101.25 | 0, 62 | 10.07 | 101.9 | 4, 32 | 4.10 | 102.7 | 5, 91 | 14.90 | 101.8 |
| 10 | 112.50 | 1, 64 | 10.07 | 111.1 | 2, 34 | 4.36 | 114.8 | 12, 96 | 15.84 | 113.0 |
| 11 | 123.75 | 3, 67 | 10.56 | 123.5 | 0, 36 | 4.91 | 126.6 | 43, 95 | 15.53 | 124.4 |
| 12 | 135.00 | 17, 68 | 10.51 | 135.0 | 3, 37 | 4.69 | 137.7 | 57, 94 | 15.37 | 135.5 |
| 13 | 146.25 | 27, 69 | 10.82 | 146.2 | 5, 38 | 4.95 | 147.3 | 66, 92 | 14.92 | 147.1 |
| 14 | 157.50 | 36, 69 | 10.97 | 157.5 | 9, 39 | 5.35 | 160.2 | 75, 93 | 15.99 | 158.3 |
| 15 | 168.75 | 43, 69 | 11.35 | 168.6 | 14, 38 | 4.24 | 170.3 | 79, 90 | 15.35 | 169.2 |
| 16 | 180.00 | 48, 67 | 10.83 | 179.9 | 17, 39 | 5.38 | 181.7 | 84, 88 | 15.36 | 180.7 |
| 17 | 191.25 | 51, 65 | 10.17 | 190.8 | 20, 38 | 4.65 | 192.2 | 89, 86 | 15.57 | 192.0 |
| 18 | 202.50 | 57, 65 | 11.51 | 202.2 | 23, 38 | 5.31 | 203.5 | 95, 84 | 15.99 | 202.8 |
| 19 | 213.75 | 59, 63 | 11.27 | 213.4 | 25, 37 | 4.94 | 214.6 | 88, 81 | 14.83 | 214.2 |
| 20 | 225.00 | 60, 61 | 11.02 | 224.7 | 27, 36 | 4.94 | 227.5 | 93, 79 | 15.90 | 224.3 |
| 21 | 236.25 | 60, 59 | 10.73 | 235.7 | 28, 35 | 4.78 | 237.7 | 86, 76 | 14.83 | 236.4 |
| 22 | 247.50 | 61, 57 | 11.14 | 247.4 | 29, 34 | 4.92 | 248.4 | 84, 73 | 14.83 | 248.0 |
| 23 | 258.75 | 60, 55 | 11.00 | 257.5 | 30, 33 | 5.36 | 258.6 | 83, 69 | 15.50 | 259.7 |
| 24 | 270.00 | 59, 52 | 11.26 | 271.1 | 29, 31 | 4.37 | 274.0 | 79, 66 | 14.56 | 270.7 |
| 25 | 281.25 | 56, 50 | 10.21 | 281.4 | 29, 30 | 4.53 | 282.1 | 77, 61 | 14.81 | 281.7 |
| 26 | 292.50 | 55, 47 | 10.62 | 292.2 | 29, 28 | 5.21 | 295.8 | 75, 52 | 15.45 | 293.1 |
| 27 | 303.75 | 53, 44 | 10.40 | 303.4 | 28, 27 | 4.68 | 303.6 | 72, 46 | 14.95 | 304.4 |
| 28 | 315.00 | 51, 41 | 10.18 | 314.3 | 27, 25 | 4.76 | 316.3 | 69, 40 | 14.53 | 316.2 |
| 29 | 326.25 | 49, 37 | 10.23 | 325.8 | 26, 23 | 4.97 | 327.5 | 67, 0 | 15.58 | 325.7 |
| 30 | 337.50 | 47, 30 | 10.79 | 337.4 | 25, 21 | 5.24 | 337.3 | 64, 0 | 15.21 | 336.6 |
| 31 | 348.75 | 45, 18 | 11.54 | 347.5 | 23, 20 | 4.55 | 351.1 | 60, 0 | 15.20 | 350.1 |

## 8 Frequency response

The element holds its trim only near 28 GHz. The L1-C2 series resonance that gives each load its
360 degrees also gives each state its own phase slope, so a state table trimmed at 28 GHz keeps
the rms phase error within 3 degrees only from 27.75 to 28.25 GHz. The plot below is the 32
trimmed states at tt on transistors, from the Touchstone files of the element bench (S11, S21,
S12 and S22 from 24 to 32 GHz, clean-clone run of cf40a29, extracted core).

![States over the band at tt](states_band_tt.png)

The 26 to 30 GHz sweep of all 32 states on the model (`make sweep`, `doc/sweep.md`) gives the
figures below at tt with the nominal table. They are the model's, and the last column gives the
model's largest difference from the transistors over the 32 states at that frequency, from the
same model bench.

| Frequency (GHz) | RMS phase error (deg) | Gain spread (dB) | S21 min (dB) | S11 max (dB) | Model against transistors (dB, deg) |
|---|---|---|---|---|---|
| 26.0 | 21.91 | 5.39 | 6.08 | -14.82 | 0.54, 3.26 |
| 27.0 | 11.22 | 2.75 | 8.85 | -15.10 | 0.20, 1.81 |
| 27.5 | 5.82 | 1.60 | 9.71 | -15.16 | |
| 28.0 | 0.65 | 0.76 | 10.02 | -14.90 | 0.07, 0.78 |
| 28.5 | 5.17 | 1.43 | 8.78 | -14.38 | |
| 29.0 | 10.59 | 2.56 | 6.75 | -13.77 | 0.24, 2.42 |
| 30.0 | 21.07 | 5.03 | 2.17 | -12.53 | 0.69, 6.34 |

Outside 28.00 to 28.25 GHz the states miss the rms phase error and gain spread rows, and at
30 GHz the least S21 falls below 3 dB. A channel away from 28 GHz needs its own trimmed table.

![Sweep on the model](sweep.png)

## 9 Compression

The output 1 dB compression point is read from a stepped 28 GHz tone on transistors at six states:
the four corners of the code plane and the nominal states of least and greatest gain. The figures
below come from the p1db bench of the clean-clone run of cf40a29 (extracted core), and the peak
collector voltage of Q2 is read at the compression point.

| Corner | Least OP1dB (dBm) | State | Peak Vce of Q2 (V) | State |
|---|---|---|---|---|
| tt | 1.16 | (0, 0) | 2.05 | (41, 13) |
| slow_cold | -2.52 | (41, 13) | 1.81 | (96, 32) |
| fast_hot | -0.20 | (32, 96) | 1.78 | (127, 127) |

The bench holds each level for 0.4 ns, and the HBT's self-heating settles in about 5 ns, so it
reads the compression point of the driver up to about 1 dB low. With four times the dwell, peak
Vce at fast_hot is 1.794 V (design run, section 14). In the states (41, 13) and (48, 36) at tt, and
(96, 32) at slow_cold, the varactors sit on the steep part of their C(V), and the loads' gain rises
as the driver compresses, so 1 dB of compression comes only at +4.6 to +6.3 dBm out, where the
collector of Q2 peaks at 1.81 to 2.05 V. The model's compression point is the driver's alone (0.73
dBm at tt in the state (44, 16), against 0.66 dBm for the driver alone).

![Compression](compression.png)

## 10 Enable, wake-up and power-down

The element is enabled by `en`. While `en` is low, the DAC strings, vmid and the bias are opened,
the references and bases are clamped to vss, and the supply current at fast_hot is 2.56 uA
(0.08 uA at tt). Enabled, it draws 10.23 mA at tt and 12.77 mA at fast_hot (`idd` bench,
clean-clone run of cf40a29). The table and the codes are held while disabled, so the radio can
gate the element between TDD slots and change its state meanwhile.

The `function` bench runs the whole circuit with its logic in ngspice, the RTL in Icarus through
d_cosim. It loads two entries by scan, changes the state twice while disabled, enables the
element, and reads a gated 28 GHz tone every 10 ns from 10 to 200 ns after enable and once at
490 ns. The wake-up is the first window from which every later one stays within 1 dB and 3
degrees of the last. A second set of runs loads the eight stepped states and steps through them
with `update`, and each must come within 1 dB and 3 degrees of the small-signal S21 of its codes.
The figures are given below.

| Corner | Wake-up (ns) | Stepped states within 1 dB and 3 deg | Run |
|---|---|---|---|
| tt | 70 | 8 of 8 | clean-clone run of 4d58c86 |
| slow_cold | 90 | 8 of 8 | clean-clone run of 4d58c86 |
| fast_hot | 70 | 8 of 8 | clean-clone run of 4d58c86 |

The windows read every 10 ns, so a figure is an upper bound to within 10 ns. At tt the window
60 ns after the enable to state 0 reads 3.0 degrees from the last one, at the edge of the
tolerance.

## 11 Control logic

`pudrin_ctrl` holds 484 flip-flops with asynchronous reset: 448 for the table, 22 for the frame
and 14 for the codes. Yosys (`read_slang`, `synth`) finds no latch in it. Its testbench
(`benches/pudrin_ctrl_tb.sv`) carries its own reference model of the table. It writes all 32
entries by scan with codes from a fixed seed, reads every entry back, applies every phase word with
`update`, checks that the codes hold without `update` and while an applied entry is rewritten,
sends frames for another element with `scan_en` high during their strobes, and asserts reset in the
middle of a frame. It makes 286 checks. A second testbench (`benches/pudrin_ctrl_reset_tb.sv`)
starts with every register unknown and counts the output bits that are still unknown in reset and
four clocks after it. The `logic` bench runs both in Icarus Verilog.

The logic goes through the stock OpenROAD flow on ihp-sg13g2 (`flow/`, `pudrin/flow.py`) at
100 MHz, with both Liberty corners in the flow, and is then timed at the slow (1.08 V, 125 C) and
the fast (1.32 V, -40 C) corner, each alone, on parasitics that OpenRCX extracts from the routed
design with R and C scaled by 1.11 at slow and 0.89 at fast, and with a 5 % derate. The inputs
carry 3.0 ns of the 10 ns period before the clock edge and the outputs 3.0 ns after it. The
results of the `logic` and `flow` benches are given below.

| Figure | Value | Run |
|---|---|---|
| Testbench checks, failures | 286, 0 | `logic` bench, clean-clone run of cf40a29 |
| Output bits unknown after reset | 0 of 15 | `logic` bench, same run |
| Cells after the flow, flip-flops | 2,061, 484 | `flow` bench, same run |
| Core area | 118,879 um2 | `flow` bench, same run |
| Setup slack, slow and fast | 3.74 ns, 5.64 ns | `flow` bench, same run |
| Hold slack, slow and fast | 0.068 ns, 0.139 ns | `flow` bench, same run |
| Detailed-routing and antenna violations | 0, 0 | `flow` bench, same run |

## 12 Behavioural model

`model/pudrin.va` is a Verilog-A two-port of the element, compiled by OpenVAF, for system
simulation. Its instance parameters `code1` and `code2` (0 to 127) select the DAC codes, so a
state is simulated with the codes of its table entry. Inside, it holds the same lumped hybrid, L1
and input block as the netlist (Q of 15 at 28 GHz), the four varactor arrays on a shared vmid node,
each as a gate branch to vmid and a junction branch to ground interpolated by a spline through 17
tap points, and the driver as S11, S21 and S22 written as pole-residue sums, with the forward wave
limited by a tanh at the driver's compression point.

The `model` bench builds it at the corner of the run. It reads the DAC step and vmid from the
operating point of `dac7` and `vmid`, characterises `pi_core` (extracted) at 17 taps from 24 to
32 GHz, fits the driver's S-parameters from 0.5 to 150 GHz, measures the MIM and wire-load
capacitors of the hybrid and the input block, and takes the driver's compression point from a
stepped tone. It writes the model card `pudrin_model.spice`, compiles the model, and compares it
with the whole extracted element on transistors at the 32 states of the nominal table. A part's
model is used as follows.

```
* pudrin_model.spice is written by the model bench, one for each corner
* pudrin.osdi comes from: openvaf model/pudrin.va -o pudrin.osdi
.include pudrin_model.spice
n1 rfin rfout pudrin_card code1=44 code2=16
.control
pre_osdi pudrin.osdi
.endc
```

The model leaves out the driver's reverse transmission (S12 is -38 dB on transistors), the
compression of stage 1 and the loads' own expansion under a large tone (so its compression point
is the driver's, not the element's, see section 9), noise, the supply and enable pins, and the
settling after enable. Its agreement with the transistors is given below.

| Corner | 26 GHz (dB, deg) | 27 GHz | 28 GHz | 29 GHz | 30 GHz | Run |
|---|---|---|---|---|---|---|
| tt | 0.54, 3.26 | 0.20, 1.81 | 0.07, 0.78 | 0.24, 2.42 | 0.69, 6.34 | clean-clone run of cf40a29 |
| slow_cold | 0.24, 1.63 | 0.14, 0.92 | 0.13, 0.78 | 0.29, 1.83 | 0.65, 4.69 | `signoff sim`, commit cf40a29 |
| fast_hot | 0.91, 5.82 | 0.25, 1.79 | 0.03, 0.24 | 0.10, 1.51 | 0.15, 2.49 | `signoff sim`, commit cf40a29 |

The model meets its rows (0.5 dB and 2 degrees) at 28 GHz at every corner, and holds within
about 0.3 dB and 2.5 degrees from 27 to 29 GHz. Only its gate branches are fitted over
the band. The junction branches, Cs and the RF returns are taken at 28 GHz, so its errors grow
towards 26 and 30 GHz.

## 13 Layout

The drawn core is `pi_core` (90.0 x 70.7 um), placed once for each load, and `drv_core`
(42.6 x 7.1 um). Both are drawn by klayout.db scripts from the kit's PCells (`layout/`), pass the
kit's DRC and LVS, and are signed off on their extracted netlists. In `pi_core` the C1 and C2
arrays are each two rows of 9 rfnmos units mirrored about the RF strap, the two 40 um RF-return
MIMs sit above them, the tap returns below and Cs at the edge where L1 attaches. `drv_core` is one
row QR1, Q1, Q2, QR2, each reference beside its amplifier device. The DACs, vmid and the bias are
not drawn, and L1 and the hybrid are lumped models.

![pi_core](pi_core.png)

![drv_core](drv_core.png)

## 14 Open items

The items below stay open, and `signoff/pending` lists the first.

| Item | Figure | Where it stands |
|---|---|---|
| Peak Vce of Q2 at P1dB | 2.05 V at tt in the state (41, 13) and 2.02 V in (48, 36), 1.794 V at fast_hot with four times the dwell | The load line is chosen for 1.8 V at fast_hot, which the third load line meets. In the states whose loads expand, the swing is set by the loads, and no load line of the driver moves it (three load lines recorded in the design notes) |
| Wake-up within 50 ns (stretch) | 90 ns at slow_cold | Missed. The tap nodes and the bias set 70 to 90 ns |
| Band | 27.75 to 28.25 GHz within 3 degrees rms | A channel away from 28 GHz needs its own trimmed table |
| Wire resistance | not extracted | The extraction holds capacitance only, so the vmid mesh and the RF straps add series resistance that no figure holds |
| Crossings | schematic of cdd0a0e | The shortest benches at the crossings of the specification's ranges (`doc/crossings.md`) were run on the schematic before the core was drawn, and not again since |
| Final-test trim | not simulated | The sequence of section 6 was not simulated as a whole |
