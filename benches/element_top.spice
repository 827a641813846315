* ============================================================================
* element_top.spice  Whole element with its code sources
* ============================================================================
* The deck sets c1code and c2code, the supply vdd and the enable en.
.include cells/pi_load.spice
.include cells/rtps.spice
.include cells/driver.spice
.include cells/pudrin.spice

xdut rfin rfout en d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdd 0 pudrin

* code bits from logic drivers of 200 ohm
vd1_0 d1_0_drv 0 dc {vdd*(floor(c1code/1)-2*floor(c1code/2))}
rd1_0 d1_0_drv d1_0 200
vd1_1 d1_1_drv 0 dc {vdd*(floor(c1code/2)-2*floor(c1code/4))}
rd1_1 d1_1_drv d1_1 200
vd1_2 d1_2_drv 0 dc {vdd*(floor(c1code/4)-2*floor(c1code/8))}
rd1_2 d1_2_drv d1_2 200
vd1_3 d1_3_drv 0 dc {vdd*(floor(c1code/8)-2*floor(c1code/16))}
rd1_3 d1_3_drv d1_3 200
vd1_4 d1_4_drv 0 dc {vdd*(floor(c1code/16)-2*floor(c1code/32))}
rd1_4 d1_4_drv d1_4 200
vd1_5 d1_5_drv 0 dc {vdd*(floor(c1code/32)-2*floor(c1code/64))}
rd1_5 d1_5_drv d1_5 200
vd1_6 d1_6_drv 0 dc {vdd*(floor(c1code/64)-2*floor(c1code/128))}
rd1_6 d1_6_drv d1_6 200
vd2_0 d2_0_drv 0 dc {vdd*(floor(c2code/1)-2*floor(c2code/2))}
rd2_0 d2_0_drv d2_0 200
vd2_1 d2_1_drv 0 dc {vdd*(floor(c2code/2)-2*floor(c2code/4))}
rd2_1 d2_1_drv d2_1 200
vd2_2 d2_2_drv 0 dc {vdd*(floor(c2code/4)-2*floor(c2code/8))}
rd2_2 d2_2_drv d2_2 200
vd2_3 d2_3_drv 0 dc {vdd*(floor(c2code/8)-2*floor(c2code/16))}
rd2_3 d2_3_drv d2_3 200
vd2_4 d2_4_drv 0 dc {vdd*(floor(c2code/16)-2*floor(c2code/32))}
rd2_4 d2_4_drv d2_4 200
vd2_5 d2_5_drv 0 dc {vdd*(floor(c2code/32)-2*floor(c2code/64))}
rd2_5 d2_5_drv d2_5 200
vd2_6 d2_6_drv 0 dc {vdd*(floor(c2code/64)-2*floor(c2code/128))}
rd2_6 d2_6_drv d2_6 200
