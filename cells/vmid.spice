* ============================================================================
* vmid.spice  Varactor gate bias from a replica of the varactor unit
* ============================================================================
* vmid is the replica's Vgs at a PTAT current plus that current through rppd. The replica
* follows the varactors' threshold over process and temperature, and the rppd drop adds the
* PTAT part, so vmid minus a tap (the string's own PTAT drop) tracks the varactor's C(V).
* Neither term depends on vdd. The current comes from bias (port iv) on the vmid net itself.
* The replica is drawn as ten of the kit's rfnmos units and simulated without the RF mode,
* because it carries DC only, and its Vgs at 20 uA is the same in both modes.

.subckt vmid en vmid vdd vss

* Enable inverter
xinvn  enb  en   vss vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; gate load only
xinvp  enb  en   vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; balanced edges

* Replica, ten units of the varactor's rfnmos unit, diode connected
xrep   vmid vmid src vss sg13_lv_nmos w=2u l=0.3u ng=2 m=10 as=0.535p ad=0.535p ps=4.07u pd=4.07u ; 20 uA a unit, Vgs 0.48 V at tt
xrx    src  vss  vss rppd w=4u l=10u b=0                                                  ; 670 ohm, 0.13 V

* Off clamp
xclamp vmid enb  vss vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; holds vmid at vss while off

.ends vmid
