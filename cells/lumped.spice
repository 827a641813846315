* ============================================================================
* lumped.spice  Lumped inductor and hybrid models, Q 15 at 28 GHz
* ============================================================================

* ---------------------------------------------------------------------------
* ind_q15: inductor with series loss for Q = 15 at 28 GHz
* ---------------------------------------------------------------------------
.subckt ind_q15 a b l=200p
.param rser = {2*3.14159265358979*28e9*l/15}
lind a m {l}
rser m b {rser}
.ends ind_q15

* ---------------------------------------------------------------------------
* hybrid: transformer quadrature hybrid, 50 ohm at 28 GHz
* ---------------------------------------------------------------------------
* Z0e 120.7 ohm and Z0o 20.7 ohm for 3 dB coupling, sized by equations
* (4.3) to (4.6) of "Design of 28 GHz Low-Power Phased-Array Receiver
* Frontend in CMOS" (R. Garg, 2016). Both windings pass DC, so the
* reflective loads bias their own port.
.subckt hybrid in thru cpl iso vss
.param lwind = 401.9p
.param mutual = 284.2p
.param rwind = {2*3.14159265358979*28e9*lwind/15}

* windings, dotted at in and cpl
lpri in  mpri {lwind}
rpri mpri thru {rwind}
lsec cpl msec {lwind}
rsec msec iso  {rwind}
kwind lpri lsec {mutual/lwind}

* port capacitors, CY 47.1 fF
xcyin   in   vss cap_cmim w=5.6u l=5.6u
xcythru thru vss cap_cmim w=5.6u l=5.6u
xcycpl  cpl  vss cap_cmim w=5.6u l=5.6u
xcyiso  iso  vss cap_cmim w=5.6u l=5.6u

* coupling capacitors, CX 113.7 fF
xcxin   in   cpl cap_cmim w=8.7u l=8.7u
xcxthru thru iso cap_cmim w=8.7u l=8.7u
.ends hybrid
