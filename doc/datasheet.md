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
The element runs from 1.2 V plus or minus 5 % and draws about 11 mA when enabled.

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

The figures below come from the clean-clone run of `.ci/run` on commit dfcc08f of 2026-12-22,
which ended in SIGNOFF OPEN: every row is met but the output compression point, listed in
`signoff/pending` (section 14). Every figure of the element was simulated with the drawn core
extracted (`pi_core` on its merged extraction, `drv_core` as Magic extracts it) and with the
DACs, vmid and the bias on their schematics. Each corner's part is trimmed at its own process at
27 C and 1.2 V. The element rows are trimmed at the corner itself, while the rows marked "one
trim" apply the final-test trim at the corner's own temperature and supply (section 6.1). The
column "Worst" gives the worst corner or sample, and the limits are the specification's.

The clean-clone run of a161624 followed with vmid drawn and the bias core's pg branch doubled
(design notes, section 8), and the README gives its table. Its trims picked other pairs, and its
figures differ from those below in these rows: output compression +1.21 dBm at worst (slow_cold,
+3.51 dBm at tt), and the three judged states meet the row, which is missed over the 32 trimmed
states at tt and at slow_cold (section 14); wake-up 100 to 140 ns; one trim 0.84 and 1.69 degrees
rms, 0.80 and 0.87 dB of spread and S21 down to 6.51 dB at slow_cold and fast_hot; power-down
current 1.33 uA; bias-loop margin 61.0 degrees at fast_hot.

The rms phase error is taken over the 32 states with their mean error removed. The error of state
k is its phase lag from state 0 less k x 11.25 degrees, wrapped to within 180 degrees. The table
below gives the figures of the run of dfcc08f.

| Parameter | Limit | Worst | Where | Least to greatest | View |
|---|---|---|---|---|---|
| RMS phase error over 32 states after trim | at most 3 deg | 0.52 deg | slow_cold | 0.47 to 0.52 | extracted |
| RMS phase error after trim, 4 mismatch samples | at most 3 deg | 0.54 deg | tt sample 2 | 0.45 to 0.54 | extracted |
| Gain spread over 32 states after trim (half of peak to peak) | within 1 dB | 0.74 dB | slow_cold | 0.73 to 0.74 | extracted |
| Gain spread after trim, 4 mismatch samples | within 1 dB | 0.74 dB | tt sample 2 | 0.72 to 0.74 | extracted |
| S21 in every state | at least 3 dB | 6.89 dB | slow_cold | 6.89 to 14.05 | extracted |
| RMS phase error, one trim | at most 3 deg | 1.72 deg | fast_hot | 0.76 to 1.72 | extracted |
| Gain spread, one trim | within 1 dB | 0.90 dB | slow_cold | 0.88 to 0.90 | extracted |
| S21 in every state, one trim | at least 3 dB | 6.60 dB | slow_cold | 6.60 to 13.67 | extracted |
| Phase change of a state for 10 mV more supply, one trim | at most 0.5 deg | 0.37 deg | slow_cold | 0.31 to 0.37 | extracted |
| Output 1 dB compression, three judged states | at least -3 dBm | -4.08 dBm | tt | -4.08 to 1.70, missed | extracted |
| Enable to output within 1 dB and 3 deg | at most 200 ns | 180 ns | fast_hot | 120 to 180 | extracted |
| Update to output within 1 dB and 3 deg of the new state | at most 200 ns | 80 ns | tt, slow_cold | 60 to 80 | extracted |
| Enabled supply current | at most 15 mA | 11.10 mA | tt | | extracted |
| Power-down supply current | at most 10 uA | 1.09 uA | fast_hot | | extracted |
| Wake-up (stretch) | at most 50 ns | 180 ns | fast_hot | 120 to 180, missed | extracted |
| S11 in every state (stretch) | at most -10 dB | -14.10 dB | slow_cold | -15.21 to -14.10 | extracted |
| Stepped states applied by the whole circuit with its logic | 8 of 8 | 8 | every corner | | extracted |
| Edwards-Sinsky mu, 0.1 to 100 GHz | at least 1 | 1.057 | slow_cold | 1.057 to 1.068 | extracted |
| Phase margin of the bias loop | at least 45 deg | 60.8 deg | fast_hot | 60.8 to 87.9 | schematic (bias) |
| Stage 1 collector current after a supply ramp | at least 1 mA | 1.79 mA | slow_cold | 1.79 to 6.02 | extracted |
| Stage 2 collector current after a supply ramp | at least 2 mA | 4.98 mA | fast_hot | 4.98 to 5.23 | extracted |
| Model against transistors, gain, 32 states at 28 GHz | at most 0.5 dB | 0.08 dB | tt | | model against extracted |
| Model against transistors, phase, 32 states at 28 GHz | at most 2 deg | 0.75 deg | tt | | model against extracted |
| Logic testbench failures | 0 | 0 | | | RTL |
| Output bits unknown after reset | 0 | 0 | | | RTL |
| Setup slack, slow and fast, 5 % derate | at least 0 | 3.74 ns | slow | | routed logic |
| Hold slack, slow and fast, 5 % derate | at least 0 | 0.068 ns | slow | | routed logic |
| Routing violations | 0 | 0 | | | routed logic |

Before trim, with the nominal table (the trim of the typical part), the rms phase error is 0.47
degrees at tt, 5.7 degrees at slow_cold and 7.3 degrees at fast_hot, and the spread 0.74, 1.47
and 1.59 dB. The corners here differ in process as well as in temperature and supply, and the
varactor bias follows only the latter, so every part is still trimmed at final test. On the four
mismatch samples the nominal table gives 1.08 to 1.55 degrees and 0.87 to 1.05 dB.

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
(clean-clone run of commit dfcc08f, extracted core with dac7, bias and vmid on their schematics).

| Corner | RMS phase error | Gain spread | S21 min | Supply pushing |
|---|---|---|---|---|
| slow_cold (trimmed at ss, 27 C, 1.2 V) | 0.76 deg | 0.90 dB | 6.60 dB | 0.37 deg / 10 mV |
| fast_hot (trimmed at ff, 27 C, 1.2 V) | 1.72 deg | 0.88 dB | 13.67 dB | 0.31 deg / 10 mV |

With the ratiometric DAC and divider that came before, the same bench gave 51.5 and 30.9 degrees
rms. The crossings in `doc/crossings.md` take a typical part, trimmed at 27 C and 1.2 V, to each
end of the temperature and supply ranges alone (every block on its schematic, `make crossings`
on commit a794de3). The table below gives their hold figures.

| Crossing | RMS phase error | Gain spread | S21 min | Supply pushing |
|---|---|---|---|---|
| tt, -40 C, 1.2 V | 0.88 deg | 0.81 dB | 12.31 dB | 0.27 deg / 10 mV |
| tt, 85 C, 1.2 V | 1.68 deg | 0.94 dB | 8.31 dB | 0.24 deg / 10 mV |
| tt, 27 C, 1.14 V | 0.53 deg | 0.75 dB | 10.18 dB | 0.32 deg / 10 mV |
| tt, 27 C, 1.26 V | 0.60 deg | 0.76 dB | 10.63 dB | 0.18 deg / 10 mV |

One trim therefore holds every hold row at tt over the whole range, -40 to 85 C and 1.14 to
1.26 V. Of the crossings that pair the process with the passives and the HBT the other way,
ff_hot_low (ff, 1.14 V, 85 C, bcs passives and HBT) misses two rows by a small margin: 1.01 dB of
gain spread and 0.56 degrees per 10 mV of pushing (section 14).

## 7 Phase states

The trimmed states at 28 GHz at each corner are plotted below and listed in the table that
follows, from the element bench of the clean-clone run of dfcc08f (extracted core). The lag is the
phase of state 0 less that of the state, and each corner takes its own pairs. The rms phase
error of section 5 is taken from these lags with their mean error removed.

![States at 28 GHz](states_28ghz.png)

| State | Step (deg) | tt C1, C2 | tt dB | tt lag (deg) | slow_cold C1, C2 | slow_cold dB | slow_cold lag (deg) | fast_hot C1, C2 | fast_hot dB | fast_hot lag (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.00 | 49, 28 | 11.23 | 0.0 | 49, 37 | 7.09 | 0.0 | 47, 21 | 14.05 | 0.0 |
| 1 | 11.25 | 46, 21 | 11.50 | 12.4 | 47, 25 | 8.30 | 10.1 | 43, 0 | 15.19 | 13.4 |
| 2 | 22.50 | 43, 15 | 11.89 | 23.0 | 44, 28 | 7.63 | 21.3 | 40, 30 | 14.54 | 23.9 |
| 3 | 33.75 | 40, 30 | 11.19 | 33.8 | 41, 33 | 6.99 | 32.8 | 35, 37 | 15.02 | 35.4 |
| 4 | 45.00 | 36, 35 | 11.40 | 45.0 | 37, 31 | 7.74 | 45.0 | 29, 46 | 15.13 | 46.5 |
| 5 | 56.25 | 32, 44 | 10.94 | 56.4 | 33, 36 | 7.84 | 56.1 | 24, 54 | 14.44 | 57.8 |
| 6 | 67.50 | 26, 49 | 11.22 | 67.3 | 28, 42 | 7.98 | 67.5 | 17, 59 | 14.15 | 69.2 |
| 7 | 78.75 | 15, 54 | 11.86 | 78.7 | 23, 49 | 7.64 | 78.8 | 5, 63 | 14.31 | 80.3 |
| 8 | 90.00 | 15, 59 | 10.45 | 89.3 | 13, 54 | 8.21 | 90.1 | 1, 66 | 14.06 | 90.7 |
| 9 | 101.25 | 6, 63 | 10.49 | 101.2 | 11, 59 | 7.12 | 101.2 | 0, 69 | 14.06 | 102.6 |
| 10 | 112.50 | 0, 66 | 10.48 | 111.3 | 3, 63 | 7.12 | 112.6 | 3, 72 | 14.43 | 114.1 |
| 11 | 123.75 | 0, 69 | 10.44 | 123.6 | 0, 66 | 6.92 | 123.2 | 13, 75 | 15.04 | 125.3 |
| 12 | 135.00 | 1, 72 | 10.86 | 134.9 | 0, 69 | 6.89 | 135.5 | 32, 75 | 14.90 | 136.5 |
| 13 | 146.25 | 13, 74 | 11.10 | 146.3 | 5, 71 | 6.95 | 146.0 | 43, 75 | 15.02 | 147.7 |
| 14 | 157.50 | 28, 74 | 10.91 | 157.6 | 0, 76 | 8.31 | 157.6 | 51, 74 | 14.91 | 159.3 |
| 15 | 168.75 | 37, 75 | 11.43 | 168.6 | 21, 75 | 7.87 | 168.8 | 58, 74 | 15.51 | 170.4 |
| 16 | 180.00 | 45, 73 | 10.80 | 179.9 | 32, 75 | 7.99 | 180.2 | 61, 71 | 14.56 | 182.0 |
| 17 | 191.25 | 52, 74 | 11.91 | 191.2 | 40, 75 | 8.31 | 190.8 | 66, 70 | 15.01 | 192.8 |
| 18 | 202.50 | 55, 71 | 10.86 | 201.9 | 46, 72 | 7.24 | 202.3 | 68, 68 | 14.73 | 203.8 |
| 19 | 213.75 | 58, 69 | 10.44 | 213.9 | 52, 72 | 8.06 | 214.0 | 69, 66 | 14.50 | 215.2 |
| 20 | 225.00 | 62, 68 | 11.07 | 224.9 | 55, 70 | 7.64 | 224.6 | 69, 64 | 14.31 | 226.5 |
| 21 | 236.25 | 63, 66 | 10.74 | 235.8 | 57, 68 | 7.21 | 235.4 | 69, 62 | 14.42 | 237.7 |
| 22 | 247.50 | 64, 64 | 10.73 | 247.5 | 62, 67 | 8.37 | 247.5 | 68, 60 | 14.42 | 247.9 |
| 23 | 258.75 | 65, 62 | 11.07 | 258.9 | 60, 64 | 6.99 | 259.2 | 68, 57 | 15.23 | 260.7 |
| 24 | 270.00 | 66, 60 | 11.68 | 268.9 | 61, 62 | 7.23 | 270.6 | 66, 54 | 15.32 | 271.5 |
| 25 | 281.25 | 64, 57 | 11.48 | 282.0 | 63, 60 | 8.23 | 281.2 | 63, 51 | 14.77 | 282.6 |
| 26 | 292.50 | 63, 54 | 11.84 | 292.9 | 62, 57 | 8.26 | 293.6 | 61, 47 | 14.79 | 293.3 |
| 27 | 303.75 | 61, 51 | 11.71 | 303.2 | 59, 55 | 7.15 | 302.6 | 59, 40 | 15.17 | 305.2 |
| 28 | 315.00 | 58, 48 | 10.98 | 315.1 | 59, 51 | 8.25 | 314.4 | 56, 38 | 14.05 | 317.1 |
| 29 | 326.25 | 56, 44 | 11.01 | 326.1 | 56, 48 | 7.48 | 326.1 | 54, 31 | 14.19 | 327.7 |
| 30 | 337.50 | 54, 38 | 11.35 | 337.4 | 54, 44 | 7.53 | 337.2 | 52, 0 | 15.24 | 338.7 |
| 31 | 348.75 | 52, 29 | 11.85 | 347.8 | 52, 38 | 7.96 | 348.5 | 49, 16 | 14.31 | 351.4 |

## 8 Frequency response

The element holds its trim only near 28 GHz. The L1-C2 series resonance that gives each load its
360 degrees also gives each state its own phase slope, so a state table trimmed at 28 GHz keeps
the rms phase error within 3 degrees only from 27.75 to 28.25 GHz. The plot below is the 32
trimmed states at tt on transistors, from the Touchstone files of the element bench (S11, S21,
S12 and S22 from 24 to 32 GHz, clean-clone run of dfcc08f, extracted core).

![States over the band at tt](states_band_tt.png)

The 26 to 30 GHz sweep of all 32 states on the model (`make sweep`, `doc/sweep.md`, on the model
of commit f9704fc, before the tracking bias and the held stage 2 current, not run again since)
gives the figures below at tt with the nominal table of that commit. They are the model's, and the last column gives the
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

The output 1 dB compression point is read from a stepped 28 GHz tone on transistors. At each
corner the p1db bench trims that corner's process at final test (27 C, 1.2 V) and judges three
of the part's trimmed states: the states of least and greatest gain at the corner, and the state
whose phase moves fastest with the tap voltages. Each state is swept once in steps of 2 dB from
-21 to +1 dBm in. The figures below come from the clean-clone run of dfcc08f (extracted core),
and the peak collector voltage of Q2 is read at the compression point.

| Corner | State (C1, C2) | Judged for | Gain (dB) | OP1dB (dBm) | Peak Vce of Q2 (V) |
|---|---|---|---|---|---|
| tt | (58, 69) | least gain | 10.10 | -2.72 | 1.437 |
| tt | (52, 74) | greatest gain | 11.47 | -4.08 | 1.400 |
| tt | (64, 64) | steepest phase | 10.62 | 3.67 | 1.763 |
| slow_cold | (44, 35) | least gain | 6.57 | 5.54 | 1.938 |
| slow_cold | (3, 58) | greatest gain | 8.54 | -2.37 | 1.386 |
| slow_cold | (60, 60) | steepest phase | 6.70 | 3.99 | 1.751 |
| fast_hot | (66, 66) | least gain | 13.54 | 3.25 | 1.782 |
| fast_hot | (10, 57) | greatest gain | 15.53 | 1.70 | 1.685 |
| fast_hot | (67, 64) | steepest phase | 13.61 | 4.61 | 1.887 |

In the run of dfcc08f the row of -3 dBm is missed at tt, in the state (52, 74). In the run of
a161624, whose trims picked other pairs, the three judged states meet it at every corner. The row
is missed at tt and at slow_cold in trimmed states whose C2 code lies near 70 to 75. In those
states the loads compress first. A varactor biased near the foot of its C(V) sees its capacitance
averaged over the curvature of C(V) as the swing grows, and the gain of (52, 74) falls by 1 dB at
-14.6 dBm in. In other states, such as (64, 64) and (44, 35), the curvature has the other sign, the
loads' gain rises as the driver compresses, and 1 dB of compression comes only at +4 to +5.5 dBm
out, where Q2 peaks at up to 1.938 V. The bench judges three states a corner, and the states that
compress first need not be among them. The last run of the same sweep over all 32 trimmed states at
tt, a scratch run on the extracted core and circuits of a418dc6 (design notes, section 7), read the
least OP1dB at -5.39 dBm in (45, 73), five states below -3 dBm, and Q2 peaking at up to 2.055 V in
(49, 28). The bench holds each level for 0.4 ns, and the HBT's self-heating settles in about 5 ns,
so it reads the compression point of the driver up to about 1 dB low. The model's compression point
is the driver's alone (1.83 dBm at tt, against 1.76 dBm for the driver alone, model bench of the
same run).

![Compression](compression.png)

## 10 Enable, wake-up and power-down

The element is enabled by `en`. While `en` is low, the DAC strings, vmid and the bias are opened,
the references and bases are clamped to vss, and the supply current at fast_hot is 1.09 uA
(0.05 uA at tt). Enabled, it draws 11.10 mA at tt and 14.28 mA at fast_hot (`idd` bench,
clean-clone run of 597d356). The table and the codes are held while disabled, so the radio can
gate the element between TDD slots and change its state meanwhile.

The `function` bench runs the whole circuit with its logic in ngspice, the RTL in Icarus through
d_cosim, on the eight stepped states of the part's own final-test trim. Two runs each load two
entries by scan, change the state twice while disabled and enable the element, and read a gated
28 GHz tone at 50 ns and every 20 ns from 100 to 200 ns after enable. Three more runs are
enabled from the start and step through two states each with `update`, with tone windows at 20,
40, 60, 80 and 120 ns after each strobe. Every read is compared with the
small-signal S21 of its state at the frequency that the simulator's time steps carry, from an AC
run in the same bench. The wake-up and the switching time are the first window from which every
later one stays within 1 dB and 3 degrees of it, and the last window of every state must be
within that tolerance. The figures are given below (clean-clone run of dfcc08f).

| Corner | Wake-up to state 0, 16 (ns) | Slowest step (ns) | Stepped states within 1 dB and 3 deg |
|---|---|---|---|
| tt | 120, 100 | 80 (to state 28) | 8 of 8 |
| slow_cold | 120, 140 | 80 (to states 24 and 28) | 8 of 8 |
| fast_hot | 120, 180 | 60 (to states 24, 12 and 28) | 8 of 8 |

The wake-up is set by the bias core, which settles slowly at its 25 uA a branch, and by the tap
currents that it feeds (design notes, section 7), so the 50 ns stretch row is missed. The step
from state 8 to state 24 at slow_cold moves C1 from code 14 to 63 and is still 5.5 degrees from
its final value at 60 ns and 2.1 degrees at 80 ns.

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
| Testbench checks, failures | 286, 0 | `logic` bench, clean-clone run of 597d356 |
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
compression of stage 1 and the loads' own compression and expansion under a large tone (so its
compression point is the driver's, not the element's, see section 9), noise, the supply and enable
pins, and the settling after enable. Its agreement with the transistors is given below.

| Corner | 26 GHz (dB, deg) | 27 GHz | 28 GHz | 29 GHz | 30 GHz | Run |
|---|---|---|---|---|---|---|
| tt | 0.47, 2.82 | 0.18, 1.52 | 0.08, 0.75 | 0.28, 2.29 | 0.77, 6.71 | clean-clone run of 597d356 |
| slow_cold | 0.24, 1.63 | 0.14, 0.92 | 0.13, 0.78 | 0.29, 1.83 | 0.65, 4.69 | `signoff sim`, commit cf40a29 |
| fast_hot | 0.91, 5.82 | 0.25, 1.79 | 0.03, 0.24 | 0.10, 1.51 | 0.15, 2.49 | `signoff sim`, commit cf40a29 |

The slow_cold and fast_hot rows come from the circuits before the tracking bias and the held
stage 2 current, and have not been run again. The model meets its rows (0.5 dB and 2 degrees) at
28 GHz at every corner, and holds within
about 0.3 dB and 2.5 degrees from 27 to 29 GHz. Only its gate branches are fitted over
the band. The junction branches, Cs and the RF returns are taken at 28 GHz, so its errors grow
towards 26 and 30 GHz.

## 13 Layout

Every leaf is drawn by a klayout.db script from the kit's PCells (`layout/`), passes the kit's
DRC and LVS, and is signed off alone on its extracted netlist, each by its own configuration.
The drawn core is `pi_core` (90.0 x 70.7 um), placed once for each load, and `drv_core`
(42.6 x 7.1 um). In `pi_core` the C1 and C2 arrays are each two rows of 9 rfnmos units mirrored
about the RF strap, the two 40 um RF-return MIMs sit above them, the tap returns below and Cs at
the edge where L1 attaches. `drv_core` is one row QR1, Q1, Q2, QR2, each reference beside its
amplifier device. `bias` (72.8 x 70.2 um) holds the beta multiplier's pair and mirror, the loop
mirror and the VBE/R copies in common centroid and the tuning and output copies interdigitated,
each group with a dummy at both ends. `vmid` (38.2 x 12.0 um) holds its ten replica units in two
rows with dummies at the ends beside its rppd resistor of four strips between two dummies.
`dac7` (511.9 x 50.0 um) is one row: the 128-unit rppd string with a dummy at each end, each
tap's switch below it, and under every eight taps their group switch and NOR gate. L1 and the
hybrid are lumped models.

The element simulates `pi_core`, `drv_core` and `vmid` on their extractions, the last two with
each group of parallel fingers merged into one instance, and the bias and both DACs on their
schematics (section 14). The leaves alone give the figures below (clean-clone run of 3e587e5,
extracted layouts).

| Leaf | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| `dac7` | Largest DNL over 128 codes, one DAC alone, string fed by an ideal source at the schematic bias's current | at most 0.5 LSB | 0.041 LSB | fast_hot |
| `vmid` | Enable to vmid within 2 mV, on both Pi loads, iv replayed from the schematic bias | at most 200 ns | 158 ns | slow_cold |
| `bias` | Phase margin of the VBE/R loop, the driver's transistors on their schematic | at least 45 deg | 57.9 deg | fast_hot |

![pi_core](pi_core.png)

![drv_core](drv_core.png)

![bias](bias.png)

![vmid](vmid.png)

![dac7](dac7.png)

## 14 Open items

The items below stay open. `signoff/pending` lists the first six, the wire resistance and the
crossings on the drawn element.

| Item | Figure | Where it stands |
|---|---|---|
| Output 1 dB compression | Met in the three judged states of the run of a161624 (+1.21 dBm at slow_cold at worst); -4.08 dBm at tt in (52, 74) in the run of dfcc08f, and -5.39 dBm in (45, 73) over all 32 states at tt on the circuits of a418dc6 | Missed at tt and at slow_cold. The loads compress first in states whose varactors sit near the foot of their C(V). Three attempts on the driver's bias (design notes, section 7) took slow_cold from -4.07 to -2.46 dBm, and no trim rule can leave such states out. The loads must change |
| Peak Vce of Q2 at P1dB | 2.061 V at tt in (46, 32), 2.023 V at fast_hot in (55, 38), 1.928 V at slow_cold in (42, 35) (run of a161624); 2.055 V in (49, 28) over all 32 states at tt on the circuits of a418dc6 | The load line is chosen for 1.8 V at fast_hot. In the states whose loads expand, the swing is set by the loads, and no load line of the driver moves it (three load lines recorded in the design notes) |
| Hold at ff_hot_low | 1.01 dB of gain spread, 0.56 deg / 10 mV of pushing | A crossing outside the sign-off corners (ff, 1.14 V, 85 C, bcs passives and HBT), from `make crossings` on commit a794de3. Both rows are met at fast_hot |
| The element on the drawn bias and dac7 | schematic | With the drawn bias the whole element found no operating point at slow_cold (design notes, section 8), and the drawn dac7 (879 MOS against 319) is not yet merged for the element's run times |
| SOA of the HBTs | not built | The rated maximum input, the SOA count over all 32 trimmed states, and Q2 on npn13G2v or a cascode |
| Emitter and ground bar of drv_core | not extracted | One Metal2 strip with vss at one end. Its resistance and inductance are in no figure |
| Wake-up within 50 ns (stretch) | 140 ns at slow_cold (run of a161624) | Missed. The bias core and the tap currents set 100 to 140 ns |
| Band | 27.75 to 28.25 GHz within 3 degrees rms | A channel away from 28 GHz needs its own trimmed table |
| Wire resistance | not extracted | The extraction holds capacitance only, so the vmid mesh and the RF straps add series resistance that no figure holds |
| Final-test trim | not simulated | The sequence of section 6 was not simulated as a whole |
