* ============================================================================
* drv_core.spice  Driver transistors and their reference diodes
* ============================================================================

* The 1:4 and 1:8 ratios are set by Nx on single devices rather than by unit
* instances. One kit cell holds all emitters in one collector, so the mirror
* needs no wiring between unit devices and each collector carries the
* capacitance of one cell. The saturation current scales exactly with Nx.

.subckt drv_core b1 c1 b2 c2 r1 r2 vss

* stage 1
xq1    c1   b1   vss  vss  npn13G2 Nx=4      $ 3 mA at 0.75 mA per emitter, higher ft than Nx=8 for gain
xqr1   r1   r1   vss  vss  npn13G2 Nx=1      $ 1/4 of Q1, 0.74 mA reference

* stage 2
xq2    c2   b2   vss  vss  npn13G2 Nx=8      $ 5.2 mA, class AB headroom under drive
xqr2   r2   r2   vss  vss  npn13G2 Nx=1      $ 1/8 of Q2, 0.63 mA reference

.ends drv_core
