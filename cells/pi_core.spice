* ============================================================================
* pi_core.spice  Pi load varactors, bias feeds and RF return
* ============================================================================
* The varactors are inversion-mode nMOS with source and drain on the tuned
* node, gate on vmid and bulk on vss. The bulk stays at or below every
* terminal, so the channel never accumulates and C falls monotonically as
* the tap rises (Vgs = vmid - tap runs from vdd/2 down to 0.04 vdd).
*
* Each varactor is an array of rfnmos units of 2 fingers of 1u x 0.3u, in the
* kit's RF mode. The RF mode adds its gate offset and bulk resistance once an
* instance, so the array is simulated as units of the drawn size. With m the
* array takes one mismatch draw, which the kit scales by 1/sqrt(m w l), so the
* draw is the array's average over its 18 units.
*
* Unit at 28 GHz over taps 0 to 0.46 vdd (benches/varactor.sp):
*   tt        C 10.8 to 3.4 fF, Q 2.2 to 8.6
*   slow_cold C  9.6 to 3.4 fF, Q 2.1 to 8.0
*   fast_hot  C 11.5 to 3.5 fF, Q 2.1 to 9.4
* L 0.2u keeps Q above 3.0 but leaves a ratio of 2.2 at slow_cold, too little
* for 360 degrees with the wire loads. Wider fingers or more of them lower Q.
* Junction areas and perimeters are those that the kit's LVS writes for the
* drawn unit. The perimeters include the gate edges, as the model's own
* defaults count them.
.subckt pi_core p q l t1 t2 vmid vss

* C1 varactor, 18 units (62 to 195 fF at tt)
xc1 p vmid p vss sg13_lv_nmos w=2u l=0.3u ng=2 m=18 rfmode=1 pre_layout=1
+ as=0.535p ad=0.535p ps=4.07u pd=4.07u

* C2 varactor, 18 units (62 to 195 fF at tt)
xc2 q vmid q vss sg13_lv_nmos w=2u l=0.3u ng=2 m=18 rfmode=1 pre_layout=1
+ as=0.535p ad=0.535p ps=4.07u pd=4.07u

* tap feeds, 2 kohm
* Shunt Q of each feed at 28 GHz (tt, with the estimated wire loads) is 24 at
* C1,min and 23 at C2,min, 72 and 70 at C1,max and C2,max, against a
* varactor Q of 2 to 11. A larger feed would slow the wake-up of q, whose
* charge path runs through Cs.
xr1 t1 p vss rppd w=0.5u l=3.66u
xr2 t2 q vss rppd w=0.5u l=3.66u

* tap returns, 0.49 pF each: the tap stays an RF ground, so the two loads
* on one tap do not couple through their feeds (5.8 ohm against 4 kohm)
xd1 t1 vss cap_cmim w=18u l=18u
xd2 t2 vss cap_cmim w=18u l=18u

* Cs, 0.82 pF, four times C2,max at fast_hot
xcs q l cap_cmim w=23.4u l=23.4u

* RF return, 4.8 pF in two MIMs, 11.6 times C1,max plus C2,max at fast_hot
xret1 vmid vss cap_cmim w=40u l=40u
xret2 vmid vss cap_cmim w=40u l=40u
.ends pi_core
