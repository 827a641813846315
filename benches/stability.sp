stability: element S-parameters 0.1 to 100 GHz at four states
* ============================================================================
* stability.sp  Element S-parameters for mu, four states
* ============================================================================
.include benches/element_top.spice
.param c1code=0 c2code=0

vdd vdd 0 {vdd}
ven en_drv 0 dc {vdd}
ren en_drv en 200

v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set appendwrite
shell rm -f sparams.txt
* four states spread over the code plane
alterparam c1code = 0
alterparam c2code = 0
reset
sp dec 40 0.1g 100g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
destroy all
alterparam c1code = 127
alterparam c2code = 127
reset
sp dec 40 0.1g 100g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
destroy all
alterparam c1code = 32
alterparam c2code = 96
reset
sp dec 40 0.1g 100g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
destroy all
alterparam c1code = 96
alterparam c2code = 32
reset
sp dec 40 0.1g 100g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
destroy all
.endc
.end
