* ============================================================================
* driver.spice  Two-stage npn13G2 driver with lumped matching
* ============================================================================

* Each base is fed from its reference through at most 300 ohm DC (feed
* resistor, inductor loss and series base resistor added, wcs included). The
* feed inductors return to cap_cmim decoupling, so they double as the shunt
* arms of the matches.

.subckt driver in out r1 r2 vdd vss

* transistors and references
xcore  b1   c1   b2   c2   r1   r2   vss  drv_core

* input match
xcc    in   m1   cap_cmim w=7u l=7u              $ 74 fF series arm, blocks the DC of the hybrid port
xlin   m1   f1   ind_q15 l=350p                  $ shunt arm, tunes out the base capacitance of Q1
xcf1   f1   vss  cap_cmim w=25u l=25u            $ 0.94 pF RF return for xlin
xrf1   r1   f1   vss rppd w=1u l=0.45u           $ 185 ohm feed, 274 ohm to b1 at wcs
xrs1   m1   b1   vss rppd w=4u l=0.53u           $ 52 ohm series base resistor, holds mu above 1 at fast_hot

* stage 1 load and interstage
xl1    vdd  c1   ind_q15 l=365p                  $ resonates the collector node of Q1 with the smaller xc12
xrp1   vdd  c1   vss rppd w=1u l=2.7u            $ 770 ohm shunt load, trades gain for mu and stage-1 swing
xc12   c1   m2   cap_cmim w=4.9u l=4.9u          $ 36 fF series arm to Q2, less drive into Q2 at fast_hot for a lower peak Vce
xlb2   m2   f2   ind_q15 l=285p                  $ shunt arm at the base of Q2
xcf2   f2   vss  cap_cmim w=25u l=25u            $ 0.94 pF RF return for xlb2
xrf2   r2   f2   vss rppd w=1u l=0.55u           $ 211 ohm feed, 280 ohm to b2 at wcs
xrs2   m2   b2   vss rppd w=4u l=0.31u           $ 38 ohm series base resistor damps stage 2

* stage 2 load and output match
xl2    vdd  c2   ind_q15 l=220p                  $ with xco sets the load line, P1dB at slow_cold against peak Vce at fast_hot
xco    c2   out  cap_cmim w=21.6u l=21.6u        $ 0.7 pF, mainly the DC block, out sits at 0 V
xro    out  vss  vss rppd w=0.5u l=3u            $ 1.6 kohm keeps |S22| below 1 where the caps block

* supply return
xcdd   vdd  vss  cap_cmim w=30u l=30u            $ 1.35 pF local return for the loads

.ends driver
