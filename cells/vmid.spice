* ============================================================================
* vmid.spice  Gated mid-rail divider for the varactor far terminals
* ============================================================================

.subckt vmid en vmid vdd vss

* Enable inverter
xinvn  enb  en   vss vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; gate load only
xinvp  enb  en   vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; balanced edges

* Gated divider
* The header and footer are sized for about 25 ohm each at tt, so that their
* drift over corners moves vmid by a few mV only.
xhead  top  enb  vdd vdd sg13_lv_pmos w=96u l=0.13u ng=8 as=21.84p ad=18.24p ps=123.64u pd=99.04u ; 25 ohm, matches the footer
xrtop  top  vmid vss rppd w=4u l=8.6u b=0                                                        ; 580 ohm, 1 mA string, 4u for current density
xrbot  vmid foot vss rppd w=4u l=8.6u b=0                                                        ; same as the top half
xfoot  foot en   vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p  ad=4.56p  ps=38.12u  pd=25.52u  ; 25 ohm, matches the header

* Off clamp
xclamp vmid enb  vss vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; holds vmid at vss while off

.ends vmid
