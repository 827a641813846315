* ============================================================================
* rtps.spice  Reflection-type phase shifter with two Pi loads
* ============================================================================
.subckt rtps in iso t1 t2 vmid vss

* input DC block, 2 pF (-j2.8 ohm at 28 GHz)
xcin in hin cap_cmim w=36.5u l=36.5u

xhyb hin thru cpl iso vss hybrid
xla thru t1 t2 vmid vss pi_load
xlb cpl  t1 t2 vmid vss pi_load
.ends rtps
