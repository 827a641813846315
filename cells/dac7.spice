* ============================================================================
* dac7.spice  Seven-bit rppd string DAC, generated file
* ============================================================================
* Written by cells/gen_dac7.py. Do not edit by hand, rerun the generator.

.subckt dac7 d0 d1 d2 d3 d4 d5 d6 en out top vdd vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
xi0n     d0b    d0     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xi0p     d0b    d0     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xt0n     d0t    d0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few predecoder gates
xt0p     d0t    d0b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xi1n     d1b    d1     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xi1p     d1b    d1     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xt1n     d1t    d1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few predecoder gates
xt1p     d1t    d1b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xi2n     d2b    d2     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xi2p     d2b    d2     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xt2n     d2t    d2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few predecoder gates
xt2p     d2t    d2b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xi3n     d3b    d3     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xi3p     d3b    d3     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xt3n     d3t    d3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few predecoder gates
xt3p     d3t    d3b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xi4n     d4b    d4     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xi4p     d4b    d4     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xt4n     d4t    d4b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few predecoder gates
xt4p     d4t    d4b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xi5n     d5b    d5     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xi5p     d5b    d5     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xt5n     d5t    d5b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few predecoder gates
xt5p     d5t    d5b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xi6n     d6b    d6     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xi6p     d6b    d6     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xt6n     d6t    d6b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few predecoder gates
xt6p     d6t    d6b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges
xien     enb    en     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the input wiring
xiep     enb    en     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges

* ----------------------------------------------------------------------------
* Predecoders, active low
* ----------------------------------------------------------------------------
xa0n     a0b    d0b    a0s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa0m     a0s    d1b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa0p     a0b    d0b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xa0q     a0b    d1b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xa1n     a1b    d0t    a1s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa1m     a1s    d1b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa1p     a1b    d0t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xa1q     a1b    d1b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xa2n     a2b    d0b    a2s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa2m     a2s    d1t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa2p     a2b    d0b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xa2q     a2b    d1t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xa3n     a3b    d0t    a3s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa3m     a3s    d1t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xa3p     a3b    d0t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xa3q     a3b    d1t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb0n     b0b    d3b    b0s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb0m     b0s    d4b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb0p     b0b    d3b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb0q     b0b    d4b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb1n     b1b    d3t    b1s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb1m     b1s    d4b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb1p     b1b    d3t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb1q     b1b    d4b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb2n     b2b    d3b    b2s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb2m     b2s    d4t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb2p     b2b    d3b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb2q     b2b    d4t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb3n     b3b    d3t    b3s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb3m     b3s    d4t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xb3p     b3b    d3t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xb3q     b3b    d4t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc0n     c0b    d5b    c0s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc0m     c0s    d6b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc0p     c0b    d5b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc0q     c0b    d6b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc1n     c1b    d5t    c1s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc1m     c1s    d6b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc1p     c1b    d5t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc1q     c1b    d6b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc2n     c2b    d5b    c2s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc2m     c2s    d6t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc2p     c2b    d5b    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc2q     c2b    d6t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc3n     c3b    d5t    c3s    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc3m     c3s    d6t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the width
xc3p     c3b    d5t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs
xc3q     c3b    d6t    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives two small NOR inputs

* ----------------------------------------------------------------------------
* Tap lines, one of eight
* ----------------------------------------------------------------------------
* Each line drives 16 tap gates, about 0.4 pF.
xf0n     f0     a0b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf0m     f0     d2t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf0p     f0s    a0b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf0q     f0     d2t    f0s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf1n     f1     a1b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf1m     f1     d2t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf1p     f1s    a1b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf1q     f1     d2t    f1s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf2n     f2     a2b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf2m     f2     d2t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf2p     f2s    a2b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf2q     f2     d2t    f2s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf3n     f3     a3b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf3m     f3     d2t    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf3p     f3s    a3b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf3q     f3     d2t    f3s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf4n     f4     a0b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf4m     f4     d2b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf4p     f4s    a0b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf4q     f4     d2b    f4s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf5n     f5     a1b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf5m     f5     d2b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf5p     f5s    a1b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf5q     f5     d2b    f5s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf6n     f6     a2b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf6m     f6     d2b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf6p     f6s    a2b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf6q     f6     d2b    f6s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf7n     f7     a3b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf7m     f7     d2b    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; edges of 3 ns into 16 tap gates
xf7p     f7s    a3b    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS
xf7q     f7     d2b    f7s    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; series pair, twice the nMOS

* ----------------------------------------------------------------------------
* Group lines, one of sixteen
* ----------------------------------------------------------------------------
xg0n     g0     b0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg0m     g0     c0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg0p     g0s    b0b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg0q     g0     c0b    g0s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg1n     g1     b1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg1m     g1     c0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg1p     g1s    b1b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg1q     g1     c0b    g1s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg2n     g2     b2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg2m     g2     c0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg2p     g2s    b2b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg2q     g2     c0b    g2s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg3n     g3     b3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg3m     g3     c0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg3p     g3s    b3b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg3q     g3     c0b    g3s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg4n     g4     b0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg4m     g4     c1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg4p     g4s    b0b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg4q     g4     c1b    g4s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg5n     g5     b1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg5m     g5     c1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg5p     g5s    b1b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg5q     g5     c1b    g5s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg6n     g6     b2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg6m     g6     c1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg6p     g6s    b2b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg6q     g6     c1b    g6s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg7n     g7     b3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg7m     g7     c1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg7p     g7s    b3b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg7q     g7     c1b    g7s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg8n     g8     b0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg8m     g8     c2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg8p     g8s    b0b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg8q     g8     c2b    g8s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg9n     g9     b1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg9m     g9     c2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg9p     g9s    b1b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg9q     g9     c2b    g9s    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg10n    g10    b2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg10m    g10    c2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg10p    g10s   b2b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg10q    g10    c2b    g10s   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg11n    g11    b3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg11m    g11    c2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg11p    g11s   b3b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg11q    g11    c2b    g11s   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg12n    g12    b0b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg12m    g12    c3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg12p    g12s   b0b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg12q    g12    c3b    g12s   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg13n    g13    b1b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg13m    g13    c3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg13p    g13s   b1b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg13q    g13    c3b    g13s   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg14n    g14    b2b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg14m    g14    c3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg14p    g14s   b2b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg14q    g14    c3b    g14s   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg15n    g15    b3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg15m    g15    c3b    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one group gate
xg15p    g15s   b3b    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS
xg15q    g15    c3b    g15s   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series pair, twice the nMOS

* ----------------------------------------------------------------------------
* Off clamp
* ----------------------------------------------------------------------------
* bias stops the string's current while en is low, so the string needs no gate
xclamp   out    enb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds out at vss while off

* ----------------------------------------------------------------------------
* String, 128 units from vss (tap 0) to top
* ----------------------------------------------------------------------------
* Units of 22.3 ohm; top takes the current from bias.
xr0     vss   t1    vss rppd w=14.78u l=1u b=0
xr1     t1    t2    vss rppd w=14.78u l=1u b=0
xr2     t2    t3    vss rppd w=14.78u l=1u b=0
xr3     t3    t4    vss rppd w=14.78u l=1u b=0
xr4     t4    t5    vss rppd w=14.78u l=1u b=0
xr5     t5    t6    vss rppd w=14.78u l=1u b=0
xr6     t6    t7    vss rppd w=14.78u l=1u b=0
xr7     t7    t8    vss rppd w=14.78u l=1u b=0
xr8     t8    t9    vss rppd w=14.78u l=1u b=0
xr9     t9    t10   vss rppd w=14.78u l=1u b=0
xr10    t10   t11   vss rppd w=14.78u l=1u b=0
xr11    t11   t12   vss rppd w=14.78u l=1u b=0
xr12    t12   t13   vss rppd w=14.78u l=1u b=0
xr13    t13   t14   vss rppd w=14.78u l=1u b=0
xr14    t14   t15   vss rppd w=14.78u l=1u b=0
xr15    t15   t16   vss rppd w=14.78u l=1u b=0
xr16    t16   t17   vss rppd w=14.78u l=1u b=0
xr17    t17   t18   vss rppd w=14.78u l=1u b=0
xr18    t18   t19   vss rppd w=14.78u l=1u b=0
xr19    t19   t20   vss rppd w=14.78u l=1u b=0
xr20    t20   t21   vss rppd w=14.78u l=1u b=0
xr21    t21   t22   vss rppd w=14.78u l=1u b=0
xr22    t22   t23   vss rppd w=14.78u l=1u b=0
xr23    t23   t24   vss rppd w=14.78u l=1u b=0
xr24    t24   t25   vss rppd w=14.78u l=1u b=0
xr25    t25   t26   vss rppd w=14.78u l=1u b=0
xr26    t26   t27   vss rppd w=14.78u l=1u b=0
xr27    t27   t28   vss rppd w=14.78u l=1u b=0
xr28    t28   t29   vss rppd w=14.78u l=1u b=0
xr29    t29   t30   vss rppd w=14.78u l=1u b=0
xr30    t30   t31   vss rppd w=14.78u l=1u b=0
xr31    t31   t32   vss rppd w=14.78u l=1u b=0
xr32    t32   t33   vss rppd w=14.78u l=1u b=0
xr33    t33   t34   vss rppd w=14.78u l=1u b=0
xr34    t34   t35   vss rppd w=14.78u l=1u b=0
xr35    t35   t36   vss rppd w=14.78u l=1u b=0
xr36    t36   t37   vss rppd w=14.78u l=1u b=0
xr37    t37   t38   vss rppd w=14.78u l=1u b=0
xr38    t38   t39   vss rppd w=14.78u l=1u b=0
xr39    t39   t40   vss rppd w=14.78u l=1u b=0
xr40    t40   t41   vss rppd w=14.78u l=1u b=0
xr41    t41   t42   vss rppd w=14.78u l=1u b=0
xr42    t42   t43   vss rppd w=14.78u l=1u b=0
xr43    t43   t44   vss rppd w=14.78u l=1u b=0
xr44    t44   t45   vss rppd w=14.78u l=1u b=0
xr45    t45   t46   vss rppd w=14.78u l=1u b=0
xr46    t46   t47   vss rppd w=14.78u l=1u b=0
xr47    t47   t48   vss rppd w=14.78u l=1u b=0
xr48    t48   t49   vss rppd w=14.78u l=1u b=0
xr49    t49   t50   vss rppd w=14.78u l=1u b=0
xr50    t50   t51   vss rppd w=14.78u l=1u b=0
xr51    t51   t52   vss rppd w=14.78u l=1u b=0
xr52    t52   t53   vss rppd w=14.78u l=1u b=0
xr53    t53   t54   vss rppd w=14.78u l=1u b=0
xr54    t54   t55   vss rppd w=14.78u l=1u b=0
xr55    t55   t56   vss rppd w=14.78u l=1u b=0
xr56    t56   t57   vss rppd w=14.78u l=1u b=0
xr57    t57   t58   vss rppd w=14.78u l=1u b=0
xr58    t58   t59   vss rppd w=14.78u l=1u b=0
xr59    t59   t60   vss rppd w=14.78u l=1u b=0
xr60    t60   t61   vss rppd w=14.78u l=1u b=0
xr61    t61   t62   vss rppd w=14.78u l=1u b=0
xr62    t62   t63   vss rppd w=14.78u l=1u b=0
xr63    t63   t64   vss rppd w=14.78u l=1u b=0
xr64    t64   t65   vss rppd w=14.78u l=1u b=0
xr65    t65   t66   vss rppd w=14.78u l=1u b=0
xr66    t66   t67   vss rppd w=14.78u l=1u b=0
xr67    t67   t68   vss rppd w=14.78u l=1u b=0
xr68    t68   t69   vss rppd w=14.78u l=1u b=0
xr69    t69   t70   vss rppd w=14.78u l=1u b=0
xr70    t70   t71   vss rppd w=14.78u l=1u b=0
xr71    t71   t72   vss rppd w=14.78u l=1u b=0
xr72    t72   t73   vss rppd w=14.78u l=1u b=0
xr73    t73   t74   vss rppd w=14.78u l=1u b=0
xr74    t74   t75   vss rppd w=14.78u l=1u b=0
xr75    t75   t76   vss rppd w=14.78u l=1u b=0
xr76    t76   t77   vss rppd w=14.78u l=1u b=0
xr77    t77   t78   vss rppd w=14.78u l=1u b=0
xr78    t78   t79   vss rppd w=14.78u l=1u b=0
xr79    t79   t80   vss rppd w=14.78u l=1u b=0
xr80    t80   t81   vss rppd w=14.78u l=1u b=0
xr81    t81   t82   vss rppd w=14.78u l=1u b=0
xr82    t82   t83   vss rppd w=14.78u l=1u b=0
xr83    t83   t84   vss rppd w=14.78u l=1u b=0
xr84    t84   t85   vss rppd w=14.78u l=1u b=0
xr85    t85   t86   vss rppd w=14.78u l=1u b=0
xr86    t86   t87   vss rppd w=14.78u l=1u b=0
xr87    t87   t88   vss rppd w=14.78u l=1u b=0
xr88    t88   t89   vss rppd w=14.78u l=1u b=0
xr89    t89   t90   vss rppd w=14.78u l=1u b=0
xr90    t90   t91   vss rppd w=14.78u l=1u b=0
xr91    t91   t92   vss rppd w=14.78u l=1u b=0
xr92    t92   t93   vss rppd w=14.78u l=1u b=0
xr93    t93   t94   vss rppd w=14.78u l=1u b=0
xr94    t94   t95   vss rppd w=14.78u l=1u b=0
xr95    t95   t96   vss rppd w=14.78u l=1u b=0
xr96    t96   t97   vss rppd w=14.78u l=1u b=0
xr97    t97   t98   vss rppd w=14.78u l=1u b=0
xr98    t98   t99   vss rppd w=14.78u l=1u b=0
xr99    t99   t100  vss rppd w=14.78u l=1u b=0
xr100   t100  t101  vss rppd w=14.78u l=1u b=0
xr101   t101  t102  vss rppd w=14.78u l=1u b=0
xr102   t102  t103  vss rppd w=14.78u l=1u b=0
xr103   t103  t104  vss rppd w=14.78u l=1u b=0
xr104   t104  t105  vss rppd w=14.78u l=1u b=0
xr105   t105  t106  vss rppd w=14.78u l=1u b=0
xr106   t106  t107  vss rppd w=14.78u l=1u b=0
xr107   t107  t108  vss rppd w=14.78u l=1u b=0
xr108   t108  t109  vss rppd w=14.78u l=1u b=0
xr109   t109  t110  vss rppd w=14.78u l=1u b=0
xr110   t110  t111  vss rppd w=14.78u l=1u b=0
xr111   t111  t112  vss rppd w=14.78u l=1u b=0
xr112   t112  t113  vss rppd w=14.78u l=1u b=0
xr113   t113  t114  vss rppd w=14.78u l=1u b=0
xr114   t114  t115  vss rppd w=14.78u l=1u b=0
xr115   t115  t116  vss rppd w=14.78u l=1u b=0
xr116   t116  t117  vss rppd w=14.78u l=1u b=0
xr117   t117  t118  vss rppd w=14.78u l=1u b=0
xr118   t118  t119  vss rppd w=14.78u l=1u b=0
xr119   t119  t120  vss rppd w=14.78u l=1u b=0
xr120   t120  t121  vss rppd w=14.78u l=1u b=0
xr121   t121  t122  vss rppd w=14.78u l=1u b=0
xr122   t122  t123  vss rppd w=14.78u l=1u b=0
xr123   t123  t124  vss rppd w=14.78u l=1u b=0
xr124   t124  t125  vss rppd w=14.78u l=1u b=0
xr125   t125  t126  vss rppd w=14.78u l=1u b=0
xr126   t126  t127  vss rppd w=14.78u l=1u b=0
xr127   t127  top   vss rppd w=14.78u l=1u b=0

* ----------------------------------------------------------------------------
* Tap switches onto 16 group buses
* ----------------------------------------------------------------------------
* Every bus holds one tap for every code, so no bus floats.
* nMOS with gates at vdd pass every tap, because the top tap stays under 0.7 V.
* 18u sets the on-resistance at the top tap at slow_cold, where body
* effect leaves the least overdrive.
xs0      bus0   f0     vss    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs1      bus0   f1     t1     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs2      bus0   f2     t2     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs3      bus0   f3     t3     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs4      bus0   f4     t4     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs5      bus0   f5     t5     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs6      bus0   f6     t6     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs7      bus0   f7     t7     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs8      bus1   f0     t8     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs9      bus1   f1     t9     vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs10     bus1   f2     t10    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs11     bus1   f3     t11    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs12     bus1   f4     t12    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs13     bus1   f5     t13    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs14     bus1   f6     t14    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs15     bus1   f7     t15    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs16     bus2   f0     t16    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs17     bus2   f1     t17    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs18     bus2   f2     t18    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs19     bus2   f3     t19    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs20     bus2   f4     t20    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs21     bus2   f5     t21    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs22     bus2   f6     t22    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs23     bus2   f7     t23    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs24     bus3   f0     t24    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs25     bus3   f1     t25    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs26     bus3   f2     t26    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs27     bus3   f3     t27    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs28     bus3   f4     t28    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs29     bus3   f5     t29    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs30     bus3   f6     t30    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs31     bus3   f7     t31    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs32     bus4   f0     t32    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs33     bus4   f1     t33    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs34     bus4   f2     t34    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs35     bus4   f3     t35    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs36     bus4   f4     t36    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs37     bus4   f5     t37    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs38     bus4   f6     t38    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs39     bus4   f7     t39    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs40     bus5   f0     t40    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs41     bus5   f1     t41    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs42     bus5   f2     t42    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs43     bus5   f3     t43    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs44     bus5   f4     t44    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs45     bus5   f5     t45    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs46     bus5   f6     t46    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs47     bus5   f7     t47    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs48     bus6   f0     t48    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs49     bus6   f1     t49    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs50     bus6   f2     t50    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs51     bus6   f3     t51    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs52     bus6   f4     t52    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs53     bus6   f5     t53    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs54     bus6   f6     t54    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs55     bus6   f7     t55    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs56     bus7   f0     t56    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs57     bus7   f1     t57    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs58     bus7   f2     t58    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs59     bus7   f3     t59    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs60     bus7   f4     t60    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs61     bus7   f5     t61    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs62     bus7   f6     t62    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs63     bus7   f7     t63    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs64     bus8   f0     t64    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs65     bus8   f1     t65    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs66     bus8   f2     t66    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs67     bus8   f3     t67    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs68     bus8   f4     t68    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs69     bus8   f5     t69    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs70     bus8   f6     t70    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs71     bus8   f7     t71    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs72     bus9   f0     t72    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs73     bus9   f1     t73    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs74     bus9   f2     t74    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs75     bus9   f3     t75    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs76     bus9   f4     t76    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs77     bus9   f5     t77    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs78     bus9   f6     t78    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs79     bus9   f7     t79    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs80     bus10  f0     t80    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs81     bus10  f1     t81    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs82     bus10  f2     t82    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs83     bus10  f3     t83    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs84     bus10  f4     t84    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs85     bus10  f5     t85    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs86     bus10  f6     t86    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs87     bus10  f7     t87    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs88     bus11  f0     t88    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs89     bus11  f1     t89    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs90     bus11  f2     t90    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs91     bus11  f3     t91    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs92     bus11  f4     t92    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs93     bus11  f5     t93    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs94     bus11  f6     t94    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs95     bus11  f7     t95    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs96     bus12  f0     t96    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs97     bus12  f1     t97    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs98     bus12  f2     t98    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs99     bus12  f3     t99    vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs100    bus12  f4     t100   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs101    bus12  f5     t101   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs102    bus12  f6     t102   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs103    bus12  f7     t103   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs104    bus13  f0     t104   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs105    bus13  f1     t105   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs106    bus13  f2     t106   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs107    bus13  f3     t107   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs108    bus13  f4     t108   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs109    bus13  f5     t109   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs110    bus13  f6     t110   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs111    bus13  f7     t111   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs112    bus14  f0     t112   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs113    bus14  f1     t113   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs114    bus14  f2     t114   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs115    bus14  f3     t115   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs116    bus14  f4     t116   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs117    bus14  f5     t117   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs118    bus14  f6     t118   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs119    bus14  f7     t119   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs120    bus15  f0     t120   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs121    bus15  f1     t121   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs122    bus15  f2     t122   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs123    bus15  f3     t123   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs124    bus15  f4     t124   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs125    bus15  f5     t125   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs126    bus15  f6     t126   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xs127    bus15  f7     t127   vss  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u

* ----------------------------------------------------------------------------
* Group switches onto out
* ----------------------------------------------------------------------------
* 54u nMOS, three times the tap switch for the least resistance per area.
xw0      out    g0     bus0   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw1      out    g1     bus1   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw2      out    g2     bus2   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw3      out    g3     bus3   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw4      out    g4     bus4   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw5      out    g5     bus5   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw6      out    g6     bus6   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw7      out    g7     bus7   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw8      out    g8     bus8   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw9      out    g9     bus9   vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw10     out    g10    bus10  vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw11     out    g11    bus11  vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw12     out    g12    bus12  vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw13     out    g13    bus13  vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw14     out    g14    bus14  vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u
xw15     out    g15    bus15  vss  sg13_lv_nmos w=54u l=0.13u ng=12 as=11.61p ad=10.26p ps=68.16u pd=58.56u

.ends dac7
