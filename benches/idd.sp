idd: supply current disabled, then enabled
* ============================================================================
* idd.sp  Supply current with en low, then high
* ============================================================================
.include benches/element_top.spice
.param c1code=64 c2code=64

vdd vdd 0 {vdd}
ven en_drv 0 pwl(0 0 1u 0 1.0001u {vdd})
ren en_drv en 200

* 50 ohm source and load, no tone
rsrc rfin 0 50
rload rfout 0 50

.tran 2n 2u
.meas tran pd_ua avg par('-i(vdd)*1e6') from=0.7u to=0.99u
.meas tran on_ma avg par('-i(vdd)*1e3') from=1.7u to=1.99u
.end
