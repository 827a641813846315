* two units of the drawn varactor, as the schematic holds them
.subckt core p vmid vss t
xc1 p vmid p vss sg13_lv_nmos w=2u l=0.3u ng=2 m=2 rfmode=1 pre_layout=1
+ as=0.535p ad=0.535p ps=4.07u pd=4.07u
xr1 t p vss rppd w=0.5u l=3.66u
.ends core
