startup: collector currents after a supply ramp with en high
* ============================================================================
* startup.sp  Supply ramp with en high, driver and bias currents
* ============================================================================
.include benches/element_top.spice
.param c1code=64 c2code=64

* 1 us supply ramp; en follows the supply through its driver
vdd vdd 0 pwl(0 0 1u {vdd})
ren vdd en 200

rsrc rfin 0 50
rload rfout 0 50

.save @q.xdut.xdrv.xcore.xq1.qnpn13g2[ic] @q.xdut.xdrv.xcore.xq2.qnpn13g2[ic]
.save @q.xdut.xdrv.xcore.xqr1.qnpn13g2[ic] @q.xdut.xdrv.xcore.xqr2.qnpn13g2[ic]
.tran 2n 3u uic

.control
run
meas tran ic1 avg @q.xdut.xdrv.xcore.xq1.qnpn13g2[ic] from=2.5u to=3u
meas tran ic2 avg @q.xdut.xdrv.xcore.xq2.qnpn13g2[ic] from=2.5u to=3u
meas tran iref1 avg @q.xdut.xdrv.xcore.xqr1.qnpn13g2[ic] from=2.5u to=3u
meas tran iref2 avg @q.xdut.xdrv.xcore.xqr2.qnpn13g2[ic] from=2.5u to=3u
let ic1_ma = ic1*1e3
let ic2_ma = ic2*1e3
let iref1_ua = iref1*1e6
let iref2_ua = iref2*1e6
print ic1_ma ic2_ma iref1_ua iref2_ua
.endc
.end
