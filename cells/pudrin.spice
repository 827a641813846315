* ============================================================================
* pudrin.spice  Phase-and-gain element, RTPS and driver
* ============================================================================
.subckt pudrin rfin rfout en d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdd vss

* ---------------------------------------------------------------------------
* RF path
* ---------------------------------------------------------------------------
* xrtps stays the first instance: the element bench simulates its loads alone, and a
* mismatch sample draws per instance in netlist order
xrtps rfin iso t1 t2 vm vss rtps
xdrv  iso rfout r1 r2 vdd vss driver

* ---------------------------------------------------------------------------
* Tuning and bias
* ---------------------------------------------------------------------------
xdac1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 en t1 top1 vdd vss dac7
xdac2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 en t2 top2 vdd vss dac7
xvm   en vm vdd vss vmid
xbias en r1 r2 top1 top2 vm vdd vss bias

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Tap and vmid routes run about 300 um to both loads, at 0.1 fF/um.
xwt1  t1    vss cparasitic c=30f
xwt2  t2    vss cparasitic c=30f
xwvm  vm    vss cparasitic c=30f
* bias to the string tops, about 150 um each
xwtop1 top1 vss cparasitic c=15f
xwtop2 top2 vss cparasitic c=15f
* short RF and reference routes beside the driver
xwiso iso   vss cparasitic c=8f
xwr1  r1    vss cparasitic c=10f
xwr2  r2    vss cparasitic c=10f
xwin  rfin  vss cparasitic c=10f
xwout rfout vss cparasitic c=10f
* enable fans out to five blocks, the code bits to one DAC each
xwen  en    vss cparasitic c=40f
xw10  d1_0  vss cparasitic c=10f
xw11  d1_1  vss cparasitic c=10f
xw12  d1_2  vss cparasitic c=10f
xw13  d1_3  vss cparasitic c=10f
xw14  d1_4  vss cparasitic c=10f
xw15  d1_5  vss cparasitic c=10f
xw16  d1_6  vss cparasitic c=10f
xw20  d2_0  vss cparasitic c=10f
xw21  d2_1  vss cparasitic c=10f
xw22  d2_2  vss cparasitic c=10f
xw23  d2_3  vss cparasitic c=10f
xw24  d2_4  vss cparasitic c=10f
xw25  d2_5  vss cparasitic c=10f
xw26  d2_6  vss cparasitic c=10f
.ends pudrin
