* ============================================================================
* bias.spice  Constant-gm and flat-current bias for the driver
* ============================================================================

* Output i1 follows the beta-multiplier core, so stage 1 keeps a constant gm.
* Output i2 copies the loop current (VBE + I_core * Rre) / Rrc, less a copy of
* the core current, which holds stage 2 near 5 mA at every corner.
* Fingers are kept to 5 um or less, because wider single fingers of the lv
* models return wrong drain currents.

.subckt bias en i1 i2 it1 it2 iv vdd vss

* enable inverter
xmpi   enb  en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ minimum logic
xmni   enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ minimum logic

* beta-multiplier core
* The pg branch carries twice the core current, through the two diodes xmp2 and xmp3, so each
* diode carries what xmp1 does. Most of the 4 pF on pg is xmpo1's gate, and the doubled diode
* conductance halves the settling of the core after enable. iv comes within 1 % in 93 to
* 149 ns over the corners, against 192 to 236 ns with one diode.
xmp1   n1   pg   vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u               $ 25 uA branch, L 1 um for mirror accuracy
xmp2   pg   pg   vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u               $ matches xmp1
xmp3   pg   pg   vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u               $ second pg diode, as xmp2
xmn1   n1   n1   vss  vss  sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u             $ wide for near weak inversion, current close to PTAT
xmn2   d2   n1   s2   vss  sg13_lv_nmos w=160u l=0.5u ng=32 as=28.9p ad=27.2p ps=181.56u pd=170.88u       $ K = 4 at twice xmn1's current
xrs    s2   vss  vss  rppd w=2u l=7.5u                                                                    $ 1.0 kohm sets 25 uA a diode at tt

* cascode of xmn2
* Without it xmn2's drain follows vdd and its DIBL moves the core current 0.56 % per 10 mV;
* with it 0.16 %, which the varactor taps and stage 1 both see.
xmnc2  pg   vb   d2   vss  sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u              $ wide, holds d2 near 0.2 V
xmpb   vb   pg   vdd  vdd  sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 6 uA for the cascode gate
xmnb   vb   vb   vss  vss  sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ narrow and long, one Vdsat above xmnc2's Vgs

* start-up
xmps   st   enb  vdd  vdd  sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          $ long pull-up, under 1 uA
xmns   st   n1   vss  vss  sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u              $ quarter copy of xmn1 overrides the pull-up once started
xmnsd  st   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ holds the kick off while disabled
xmst   pg   st   vss  vss  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ kick into the mirror gate

* vbe over r loop
xmpy   y    pg   vdd  vdd  sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 5 uA PTAT pull-up
xqb    y    x    eb   vss  npn13G2 Nx=1                                                                   $ smallest device
xre    eb   vss  vss  rppd w=0.5u l=8u                                                                    $ 4.2 kohm lowers the loop gain and adds the PTAT share
xrc    x    vss  vss  rppd w=0.5u l=66u                                                                   $ 34 kohm gives 22 uA
xmnc   pc   y    sn   vss  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ long for low gm
xrn    sn   se   vss  rppd w=0.5u l=20u                                                                   $ 10 kohm degeneration
xmnce  se   en   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ opens the loop while disabled
xmpc0  pc   pc   vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u               $ 22 uA loop branch
xmpc1  x    pc   vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u               $ feeds xrc
xcy    yc   vss  cap_cmim w=14u l=14u                                                                     $ 294 fF dominant pole
xrz    y    yc   vss  rppd w=0.5u l=16u                                                                   $ 8.5 kohm, zero near the unity-gain frequency for phase margin

* vbe over r copy
xmpc2  no   pc   vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                $ half copy, keeps the output gate off the loop
xmno1  no   no   vss  vss  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ 11 uA
xmno2  po   no   vss  vss  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ matches xmno1
xmpo   po   po   vdd  vdd  sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ short for a light output gate

* outputs
xmpo1  i1   pg   vdd  vdd  sg13_lv_pmos w=280u l=1u ng=56 as=52.36p ad=47.6p ps=328.7u pd=299u           $ 35 x core for 0.74 mA into Qr1
xmpo2  i2   po   vdd  vdd  sg13_lv_pmos w=160u l=0.5u ng=32 as=28.9p ad=27.2p ps=181.56u pd=170.88u       $ 80 x copy, 0.85 mA at tt before the sink

* stage 2 current held flat
* The sink takes a PTAT share out of i2, so Ic2 is 5.2 mA at slow_cold (4.1 mA before),
* where stage 2 limited OP1dB, and no more than before at fast_hot, where peak Vce is set.
xmpk   nk   pg   vdd  vdd  sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u              $ core copy
xmnk   nk   nk   vss  vss  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u               $ sink reference
xmnks  i2   nk   vss  vss  sg13_lv_nmos w=48u l=0.5u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u           $ 6 x sink, 0.20 mA out of i2 at tt

* varactor tuning currents
* Each string takes 70 % core copy (super-PTAT once cascoded) and 30 % VBE/R copy (slightly
* CTAT), so its span widens with temperature as the varactor's C(V) transition widens, 0.82
* times at -40 C and 1.22 times at 85 C. vmid takes a larger CTAT share, which sets the slope
* of its rppd offset. Neither depends much on vdd.
xmpt1  it1  pg   vdd  vdd  sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u           $ 5 x core, 127 uA
xmqt1  it1  po   vdd  vdd  sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u         $ 5 x VBE/R copy, 55 uA
xmpt2  it2  pg   vdd  vdd  sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u           $ matches xmpt1, dac 2
xmqt2  it2  po   vdd  vdd  sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u         $ matches xmqt1
xmpv   iv   pg   vdd  vdd  sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u           $ vmid, 127 uA of core copy
xmqv   iv   po   vdd  vdd  sg13_lv_pmos w=12.5u l=0.5u ng=3 as=3p ad=3p ps=18.107u pd=18.107u        $ and 68 uA of VBE/R copy, a larger share than the strings'

* power-down
xmpdg  pg   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ minimum switch
xmpdc  pc   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ minimum switch
xmpdo  po   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ minimum switch
xmndn  n1   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ minimum switch
xmndo  no   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ minimum switch
xmpdy  y    en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ presets y high for a fast wake-up
xmcl1  i1   enb  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ clamps Qr1 against mirror leakage
xmcl2  i2   enb  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ clamps Qr2 against mirror leakage

.ends bias
