* two drawn units of two fingers on p and one resistor, as Magic writes them
.subckt core p vmid vss t
X0 p vmid p vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.756p ps=7.08u w=1u l=0.3u pre_layout=0 rfmode=1
X1 p vmid p vss sg13_lv_nmos ad=0.345p pd=2.69u as=0 ps=0 w=1u l=0.3u pre_layout=0 rfmode=1
R0 t p rppd w=0.5u l=3.66u
X2 p vmid p vss sg13_lv_nmos ad=0.21p pd=1.40u as=0.744p ps=7.00u w=1u l=0.3u pre_layout=0 rfmode=1
X3 p vmid p vss sg13_lv_nmos ad=0.355p pd=2.71u as=0 ps=0 w=1u l=0.3u pre_layout=0 rfmode=1
Cw0 p vmid 1.6e-15
Cw1 p vss 3.6e-16
.ends core
