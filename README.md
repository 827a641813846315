# Pudrin

Pudrin is a 28 GHz phase-and-gain element for the transmit side of a 5G phased-array chip on IHP
SG13G2. A reflection-type phase shifter (a lumped quadrature hybrid and two Pi reflective loads of
sg13_lv MOS varactors and cap_cmim) covers 360 degrees in 32 states, and a two-stage npn13G2 driver
follows it. The varactors are arrays of the kit's rfnmos units, simulated in the kit's RF mode
(rfmode=1), whose channel and substrate loss hold their Q at 28 GHz to 2 to 9. Two 7-bit rppd
string DACs set the varactors, and a constant-gm bias with power-down feeds the driver. The
varactor bias follows the varactor: vmid is a replica of the varactor unit, and the bias feeds each
string and the replica with currents weighted to widen with temperature as the varactor's C(V)
transition widens, so the Vgs of each code ignores vdd. A SystemVerilog table loaded by scan maps
the 5-bit phase word to the two codes. Every part is trimmed once, at final test (27 C, 1.2 V): a
Python procedure picks the 32 code pairs from a simulated 128 x 128 grid, so that each state sits
on its 11.25 degree step and the gain holds within 1 dB across the states, and that table holds
from -40 to 85 C and from 1.14 to 1.26 V. A
Verilog-A model of the element, built from block runs at each corner, serves system simulation,
and the datasheet is `doc/datasheet.md`.

## Block diagram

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

## Results

The table below is the specification table that `signoff run signoff/pudrin.toml` wrote in the
clean-clone run of `.ci/run` on commit a161624 of 2026-12-22 (8 cores, 22 minutes in all, the six
configurations one after the other). Every figure of the element comes from the extracted core
(`pi_core` on its merged extraction, `drv_core` as Magic extracts it) and the drawn vmid, with the
DACs and the bias on their schematics. The sign-off tool marks the rows "on the schematic" for
those. The status of the compression row is the project's, since the tool judges only the three
states of the `p1db` bench. Every binding row is met but the output compression point. The three
judged states meet it, but it is missed at tt and at slow_cold in trimmed states whose C2 code lies
near 70 to 75 (`signoff/pending`, and section 9 of the datasheet). That run ended in SIGNOFF FAIL
only because `signoff/pending` still held a row for the compression check at tt, under which
nothing failed, and that row was then removed. The rms phase error is taken over the 32 states with
their mean error removed (section 5 of the datasheet). The wake-up and the switching time are read
from tone windows 20 ns apart. The datasheet, `doc/datasheet.md`, gives every figure with its
conditions.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Core |
|---|---|---|---|---|---|---|---|---|
| RMS phase error over 32 states after trim, extracted core | at most 3 | 0.50439 | deg | fast_hot | 0.45202 | 0.50439 | met on the schematic | extracted |
| RMS phase error after trim, fixed-seed mismatch samples at typical | at most 3 | 0.5801 | deg | tt sample 2 | 0.42309 | 0.5801 | met on the schematic | extracted |
| Gain spread over 32 states after trim, half of peak to peak | at most 1 | 0.74066 | dB | tt | 0.70416 | 0.74066 | met on the schematic | extracted |
| Gain spread after trim, fixed-seed mismatch samples at typical | at most 1 | 0.74864 | dB | tt sample 1 | 0.71054 | 0.74864 | met on the schematic | extracted |
| S21 in every state, extracted core | at least 3 | 6.8246 | dB | slow_cold | 6.8246 | 14.066 | met on the schematic | extracted |
| Output 1 dB compression, transient tone on transistors | at least -3 | 1.2144 | dBm | slow_cold | 1.2144 | 3.5095 | met on the schematic in the three judged states, missed over the 32 trimmed states | extracted |
| Enable to output within 1 dB and 3 degrees of final | at most 200 | 140 | ns | slow_cold | 100 | 140 | met on the schematic | extracted |
| Enabled supply current | at most 15 | 11.098 | mA | tt | 11.098 | 11.098 | met on the schematic | extracted |
| Power-down supply current | at most 10 | 1.3315 | uA | fast_hot | 1.3315 | 1.3315 | met on the schematic | extracted |
| Wake-up within 50 ns | at most 50 | 140 | ns | slow_cold | 100 | 140 | missed on the schematic (stretch) | extracted |
| S11 in every state after extraction | at most -10 | -14.126 | dB | slow_cold | -14.936 | -14.126 | met on the schematic (stretch) | extracted |
| RMS phase error with the nominal table, before trim | no limit | 0.71181 | deg | tt | 0.71181 | 6.9075 | measured on the schematic (stretch) | extracted |
| Gain spread with the nominal table, before trim | no limit | 0.83038 | dB | tt | 0.83038 | 1.555 | measured on the schematic (stretch) | extracted |
| Stepped states that the whole circuit applies, typical | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic | extracted |
| Stepped states that the whole circuit applies, every corner | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic | extracted |
| Least Edwards-Sinsky mu from 0.1 to 100 GHz | at least 1 | 1.0569 |  | slow_cold | 1.0569 | 1.0681 | met on the schematic | extracted |
| Phase margin of the VBE/R feedback loop of the bias | at least 45 | 60.998 | deg | fast_hot | 60.998 | 88.027 | met on the schematic | extracted |
| Stage 1 collector current after a supply ramp, from a transient | at least 1 | 1.7784 | mA | slow_cold | 1.7784 | 5.9727 | met on the schematic | extracted |
| Stage 2 collector current after a supply ramp, from a transient | at least 2 | 4.989 | mA | fast_hot | 4.989 | 5.2362 | met on the schematic | extracted |
| Model against extracted transistors, largest gain difference over 32 states | at most 0.5 | 0.078526 | dB | tt | 0.078526 | 0.078526 | met on the schematic | model against extracted |
| Model against extracted transistors, largest phase difference over 32 states | at most 2 | 0.73258 | deg | tt | 0.73258 | 0.73258 | met on the schematic | model against extracted |
| Self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Output bits unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 3.7432 | ns | tt | 3.7432 | 3.7432 | met | routed logic |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.0683 | ns | tt | 0.0683 | 0.0683 | met | routed logic |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed logic |
| RMS phase error over 32 states, trimmed at 27 C and 1.2 V, at the corner's temperature and supply | at most 3 | 1.6934 | deg | fast_hot | 0.84044 | 1.6934 | met on the schematic | extracted |
| Gain spread over 32 states, trimmed at 27 C and 1.2 V, at the corner's temperature and supply | at most 1 | 0.87406 | dB | fast_hot | 0.80149 | 0.87406 | met on the schematic | extracted |
| S21 in every state, trimmed at 27 C and 1.2 V, at the corner's temperature and supply | at least 3 | 6.5135 | dB | slow_cold | 6.5135 | 13.676 | met on the schematic | extracted |
| Largest phase change of a state for 10 mV more supply, trimmed at 27 C and 1.2 V | at most 0.5 | 0.36719 | deg | slow_cold | 0.31245 | 0.36719 | met on the schematic | extracted |
| Update strobe to output within 1 dB and 3 degrees of the new state, worst step | at most 200 | 80 | ns | tt | 60 | 80 | met on the schematic | extracted |

The five drawn leaves are judged alone in the same run, on their extracted netlists, and each
ended in SIGNOFF PASS (zero DRC errors, LVS match, and the planted layout faults caught by LVS).

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| `pi_core` | RMS phase error of the RTPS alone after its own trim | at most 3 deg | 1.03 deg | slow_cold |
| `drv_core` | Output 1 dB compression of the driver alone | at least -3 dBm | -0.06 dBm | slow_cold |
| `dac7` | Largest DNL over 128 codes, one DAC alone, string fed by an ideal source at the schematic bias's current | at most 0.5 LSB | 0.041 LSB | fast_hot |
| `bias` | Phase margin of the VBE/R loop, drawn bias | at least 45 deg | 57.9 deg | fast_hot |
| `vmid` | Enable to vmid within 2 mV, iv replayed from the schematic bias | at most 200 ns | 158.4 ns | slow_cold |

The five planted faults were all caught in that run: the two layout faults by LVS, the bias without
its start-up by `startup_stage1`, the crossed DAC bits at the top level by the model's phase
agreement (`model_phase`), and a read addressed by the phase word by the logic testbench.

Every part is trimmed at final test, 27 C and 1.2 V, with its own process. The element rows trim
each corner at the corner itself, and the four rows that follow the routing rows apply the
final-test trim at the corner's own temperature and supply. The nominal table is the trim of the
typical element on the circuits of commit 179976f, so the figures before trim read close to the
trimmed ones at tt (0.47 degrees rms) and show what a trim of each part's own process buys:
7.3 degrees rms and 1.6 dB of spread at the worst corner. The drawn core, the model and the
design runs behind each change are in `doc/design-notes.md`, and the crossings of the
specification's ranges are in `doc/crossings.md`.

## Layout

All five leaves are drawn by klayout.db scripts from the kit's PCells, and the GDS is built in CI.
`pi_core` (90.0 x 70.7 um) holds C1 and C2 as two rows of 9 rfnmos units each, mirrored about
their RF strap, the two 40 um RF-return MIMs above them, the tap returns below and Cs at the
right edge, where L1 attaches. It is one cell that both loads instance, so the two loads
match. `drv_core` (42.6 x 7.1 um) is one row QR1, Q1, Q2, QR2, each reference beside its
amplifier device. `bias` (72.8 x 70.2 um) places its matched groups with a dummy at both ends:
the beta multiplier's pair and its mirror, the loop mirror and the VBE/R copies in common
centroid, and the tuning and output copies interdigitated. `vmid` (38.2 x 12.0 um) holds its ten
replica units in two rows with dummies at the ends, beside its rppd resistor of four strips
between two dummy strips. `dac7` (511.9 x 50.0 um) is one row: the 128-unit rppd string with a
dummy at each end along the top, each tap's switch below it, and under every eight taps their
group switch and NOR gate, with the inverters, predecoders, tap-line NORs and the off clamp at
the left end. The element simulates vmid on its extraction and dac7 and the bias on their
schematics (`signoff/pending`). The pictures below are written by `doc/plot_layout.py` from the
GDS.

![pi_core](doc/pi_core.png)

![drv_core](doc/drv_core.png)

![bias](doc/bias.png)

![vmid](doc/vmid.png)

![dac7](doc/dac7.png)

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Icarus
Verilog 13, OpenVAF, KLayout with its Python module, Yosys, OpenROAD with the OpenROAD flow scripts
(`FLOW_HOME`, by default `/opt/orfs/flow`) and Python 3.11 with numpy, scipy, scikit-rf and
matplotlib. There are six configurations:
`signoff/pudrin.toml` judges every row of the element, and `signoff/pi_core.toml`,
`signoff/drv_core.toml`, `signoff/dac7.toml`, `signoff/bias.toml` and `signoff/vmid.toml` judge
the five drawn leaves alone (DRC, LVS, extraction and one row each).
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. A row of
`signoff/pending` keyed `NAME:CHECK:ITEM` turns that check's failure into SIGNOFF OPEN. A row with
no colon is a part or a figure of the plan that is not built or not met yet; the tool does not
judge it, so a run can end in SIGNOFF PASS while such rows stand, and they are printed after the
run.

## Set-up and use

Two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make run` | The element at typical through `signoff sim`: tap sweep, the 128 x 128 load grid, the trim, and the 32 states printed and written as Touchstone files (S11, S21, S12 and S22 from 24 to 32 GHz) in `build/run/spec/element/tt/`, with one progress line a step |
| `make test` | Draws the leaves (`make gds`) and extracts them (`make extract`), runs pytest, then `signoff run` whole on the six configurations, then prints the list of open items |

`.ci/run` installs what the project uses (a Python venv from `requirements.txt`), checks the tools
above and calls `make test`.
Two more targets are run by hand, outside CI, and their results are committed.

| Command | What it does |
|---|---|
| `make nominal COMMIT=<hash>` | Runs the element at typical and writes `pudrin/nominal_table.csv`, the nominal code table that the figures before trim and the model use |
| `make crossings COMMIT=<hash>` | Runs the shortest bench of every block at the crossings of the specification's ranges and writes `doc/crossings.md` |
| `make plots` | Draws the leaves and writes their pictures `doc/pi_core.png`, `doc/drv_core.png`, `doc/dac7.png`, `doc/bias.png` and `doc/vmid.png` |
| `make datasheet-plots` | Writes the datasheet's plots of the states, the band and the compression from the last `signoff run signoff/pudrin.toml` |
| `make sweep COMMIT=<hash>` | Builds the model at typical and runs the 32 states from 26 to 30 GHz on it, into `doc/sweep.md` and `doc/sweep.png` |
| `make flow` | Runs `pudrin_ctrl` through the stock OpenROAD flow into `build/flow` and times it at slow and fast |

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: the leaves `pi_core`, `drv_core`, `dac7`, `bias`, `vmid`, the parents `pi_load`, `rtps`, `driver`, `pudrin`, and the lumped `ind_q15` and `hybrid` |
| `layout/` | One klayout.db script a drawn leaf, `pi_core.py`, `drv_core.py`, `dac7.py`, `bias.py` and `vmid.py`, run by `make gds` into `build/gds/` |
| `rtl/` | `pudrin_ctrl.sv`, the phase table and its scan loader with read-back |
| `model/` | `pudrin.va`, the Verilog-A model of the element, compiled by OpenVAF |
| `flow/` | The OpenROAD flow's design configuration, constraints and timing script of `pudrin_ctrl` |
| `benches/` | Plain ngspice decks `varactor`, `idd`, `startup`, `stability`, the element netlist with its code sources, and the SystemVerilog testbenches of the logic |
| `pudrin/` | Trim, the Pi-load equations, measurements, load sizing, scan stimulus, the nominal table and its generator, the crossings runner, the merge of the extracted varactor fingers and of the parallel fingers of the drawn bias and vmid, the model's sweep, the datasheet curves, a part's trim at the final-test condition, and the command benches `element`, `hold`, `function`, `p1db`, `bias_loop`, `vmid_wake`, `dac_dnl`, `rtps`, `driver_p1db`, `model`, `logic`, `flow` |
| `signoff/` | The six configurations, their locked limits and the open items |
| `tests/` | pytest tests of the trim, the Pi-load equations, the measurements, the tap reads, the Touchstone files, the sizing, the scan stimulus, the probe splice, the crossings, the varactor finger merge and the parallel finger merge, the vmid wake-up, bias loop and DAC DNL readers, the extracted pi_core's unit, the driver's compression bench, the model's reductions, the sweep, the logic and flow benches' readers and the datasheet curves, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet, design notes, the review table, the crossings, the sweep, the run times, and the plots with their scripts |
