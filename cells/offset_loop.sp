*==============================================================================
* offset_loop.sp  output offset integrator driving a trim pair into V1
*==============================================================================
* A PMOS pair senses outp - outn, a Miller integrator follows, and an NMOS
* trim pair steers a differential current into v1p and v1n, which OTA11 turns
* into a VO shift of i/gm, up to 16 mV at tt. The loop crosses near 5 kHz.
* What is left at the output is the offset of the sense pair and its mirror.

.subckt offset_loop outp outn v1p v1n vcm vnb vdd vss
* bias
xmref  pbias vnb   vss vss  sg13_hv_nmos w=2u l=1u ng=1
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ one vnb unit, about 11 uA
xmpb   pbias pbias vdd vdd  sg13_hv_pmos w=8u l=2u ng=2
+      as=2.72p ad=1.52p ps=17.36u pd=8.76u     $ diode, W/L 4 at 11 uA

* sense inputs
* The resistors keep the pair's gate capacitance off the outputs; no DC flows.
xrip   outp  sp    vss  rhigh w=0.5u l=36.75u   $ 100 kOhm, 0.4 us with the gates, 2 fF on the output
xrin   outn  sn    vss  rhigh w=0.5u l=36.75u

* sense pair, the loop's own offset
xmt1   tail1 pbias vdd   vdd   sg13_hv_pmos w=2u l=10u ng=1
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 0.55 uA, weak inversion in the pair
xmsp   dio   sp    tail1 vdd   sg13_hv_pmos w=160u l=8u ng=16
+      as=33.4p ad=30.4p ps=186.7u pd=166.1u    $ 1280 um2, 0.18 mV sigma a pair
xmsn   n1    sn    tail1 vdd   sg13_hv_pmos w=160u l=8u ng=16
+      as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmd    dio   dio   vss   vss   sg13_hv_nmos w=4u l=80u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ long and weak, gm a fifth of the pair's
xmm    n1    dio   vss   vss   sg13_hv_nmos w=4u l=80u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up kick
* At 0.27 uA the mirror gates need about 7 us to charge, and Newton iteration
* fails from a mirror still off at the end of the 600 ns power-up ramp. The
* supply ramp lifts dio to about 0.9 V through this capacitor instead.
xck    vdd   dio   cap_cmim w=21.6u l=21.6u     $ 0.7 pF, dio near 0.9 V at the end of the ramp

* integrator
xmcs   n2    n1    vss  vss  sg13_hv_nmos w=4u l=10u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ density of xmd, no systematic offset
xml2   n2    pbias vdd  vdd  sg13_hv_pmos w=4u l=5u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 2.2 uA
xrz    n2    nz    vss  rhigh w=0.5u l=36u      $ 100 kOhm near 1/gm of xmcs, no right-half-plane zero
xcc    nz    n1    cap_cmim w=57u l=57u         $ 5 pF, sets the loop crossing

* equal filters on both trim gates
* The sense pair's drains carry the supply at 100 MHz (2 V/V on n2 at tt), so
* each gate has two RC sections, 1000 times down there and 0.1 us at power-up.
xrft1  n2    tgm   vss  rhigh w=0.5u l=36.75u   $ 100 kOhm
xcft1  tgm   vss   cap_cmim w=18.2u l=18.2u     $ 0.5 pF, 3 MHz
xrft2  tgm   tg    vss  rhigh w=0.5u l=36.75u
xcft2  tg    vss   cap_cmim w=18.2u l=18.2u
xrfr1  vcm   rgm   vss  rhigh w=0.5u l=36.75u
xcfr1  rgm   vss   cap_cmim w=18.2u l=18.2u
xrfr2  rgm   rg    vss  rhigh w=0.5u l=36.75u
xcfr2  rg    vss   cap_cmim w=18.2u l=18.2u

* trim pair
* Each side has its own tail and the degeneration lies between the sources,
* so no DC flows in it and the tails keep 0.5 V of VDS.
xmtp   v1n   tg    tsp  vss  sg13_hv_nmos w=4u l=1u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ Vov near 0.35 V at 22 uA, little drain on V1
xmtn   v1p   rg    tsn  vss  sg13_hv_nmos w=4u l=1u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrts   tsp   tsn   vss  rppd w=1u l=57.5u       $ 16 kOhm, full steering at 0.6 V
xmttp  tsp   vnb   vss  vss  sg13_hv_nmos w=4u l=1u ng=2
+      as=1.36p ad=0.76p ps=9.36u pd=4.76u      $ two vnb units, 22 uA
xmttn  tsn   vnb   vss  vss  sg13_hv_nmos w=4u l=1u ng=2
+      as=1.36p ad=0.76p ps=9.36u pd=4.76u

* trim pair current, fed back from the supply side
xmsrp  v1p   pbias vdd  vdd  sg13_hv_pmos w=16u l=2u ng=4
+      as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ two diodes, one tail
xmsrn  v1n   pbias vdd  vdd  sg13_hv_pmos w=16u l=2u ng=4
+      as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends offset_loop
