* ============================================================================
* pi_core.spice  Pi load varactors, bias feeds and RF return
* ============================================================================
* The varactors are inversion-mode nMOS with source and drain on the tuned
* node, gate on vmid and bulk on vss. The bulk stays at or below every
* terminal, so the channel never accumulates and C falls monotonically as
* the tap rises (Vgs = vmid - tap runs from vdd/2 down to 0.04 vdd). Tying the
* bulk to source and drain instead gives a C(V) with a dip near threshold.
* A pMOS would need its well on vdd, which this cell does not have.
.subckt pi_core p l t1 t2 vmid vss

* C1 varactor, 160 fingers of 1u x 0.3u (about 170 to 630 fF at tt)
xc1 p vmid p vss sg13_lv_nmos w=160u l=0.3u ng=160
+ as=30.9p ad=30.4p ps=225.0u pd=220.8u

* C2 varactor, 70 fingers of 1u x 0.3u (about 76 to 283 fF at tt)
xc2 q vmid q vss sg13_lv_nmos w=70u l=0.3u ng=70
+ as=13.76p ad=13.30p ps=100.6u pd=96.6u

* tap feeds, 2 kohm
xr1 t1 p vss rppd w=0.5u l=3.66u
xr2 t2 q vss rppd w=0.5u l=3.66u

* tap returns, 0.49 pF each: the tap stays an RF ground, so the two loads
* on one tap do not couple through their feeds (5.8 ohm against 4 kohm)
xd1 t1 vss cap_cmim w=18u l=18u
xd2 t2 vss cap_cmim w=18u l=18u

* Cs, 2.3 pF, eight times C2,max so L1 loses only 22 pH
xcs q l cap_cmim w=39u l=39u

* RF return, 9.1 pF, ten times C1,max plus C2,max
xret vmid vss cap_cmim w=78u l=78u
.ends pi_core
