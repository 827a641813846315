# Pudrin

Pudrin is a 28 GHz phase-and-gain element for the transmit side of a 5G phased-array chip on IHP
SG13G2. A reflection-type phase shifter (a lumped quadrature hybrid and two Pi reflective loads of
sg13_lv MOS varactors and cap_cmim) covers 360 degrees in 32 states, and a two-stage npn13G2 driver
follows it. Two 7-bit rppd string DACs set the varactors, a constant-gm bias with power-down feeds the
driver, and a SystemVerilog table loaded by scan maps the 5-bit phase word to the two codes. Every
part is trimmed: a Python procedure picks the 32 code pairs from a simulated 128 x 128 grid, so that
each state sits on its 11.25 degree step and the gain holds within 1 dB across the states.

## Block diagram

```
 phase[4:0], update ─┐
 scan frames ───────► pudrin_ctrl ──c1[6:0]──► dac7 ──t1──┐  (2 kohm to each C1 node)
                                   ──c2[6:0]──► dac7 ──t2──┤  (2 kohm to each C2 node)
 en ──► vmid ─────────────────────────────────────vm─────┤  (far terminal of every varactor)
                         ┌─ thru ─► pi_load A (C1 ─ L1 + Cs ─ C2) ◄┤
 rfin ─ Cin ─► hybrid ───┤                                          │
                         └─ cpl ──► pi_load B (C1 ─ L1 + Cs ─ C2) ◄┘
               hybrid iso ─ Cc ─► input match ─► Q1 ─► Q2 ─► L match ─► rfout
 en ──► bias (beta multiplier) ── i1 (constant gm), i2 (flat) ──► Qr1, Qr2 ──► 250 ohm base feeds
```

## Results

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Icarus
Verilog 13 and Python 3.11. `signoff run signoff/pudrin.toml` judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending`, the verdict is SIGNOFF OPEN.

## Set-up and use

Two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make run` | The element at typical: tap sweep, the 128 x 128 load grid, the trim, and the 32 states printed and written as Touchstone files in `build/run/tt/` |
| `make test` | pytest, then `signoff run signoff/pudrin.toml` whole, then the list of open items |

`.ci/run` installs what the project uses (a Python venv from `requirements.txt`) and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: the leaves `pi_core`, `drv_core`, `dac7`, `bias`, `vmid`, the parents `pi_load`, `rtps`, `driver`, `pudrin`, and the lumped `ind_q15` and `hybrid` |
| `rtl/` | `pudrin_ctrl.sv`, the phase table and its scan loader |
| `benches/` | Plain ngspice decks `idd`, `startup`, `stability`, and the element netlist with its code sources |
| `pudrin/` | Trim, measurements, load sizing, scan stimulus and the command benches `element`, `function`, `p1db` |
| `signoff/` | The configuration, the locked limits and the open items |
| `tests/` | pytest tests of the trim, the measurements, the sizing and the scan stimulus |
| `doc/` | Design notes, the review table and the run times |
