* ============================================================================
* pi_load.spice  Pi reflective load with its series inductor
* ============================================================================
.subckt pi_load p t1 t2 vmid vss
xcore p q l t1 t2 vmid vss pi_core

* L1, 500 pH with Q 15: w^2 L1 C2,max is 3.2 at fast_hot and 2.6 at slow_cold,
* so the series resonance lies inside the C2 range
xl1 l p ind_q15 l=500p

.ends pi_load
