*==============================================================================
* fixture.sp  equalizer with its supply, currents, source and load
*==============================================================================
* Each bench places xdut on these nets and drives sip/sin (50 Ohm per side) and
* sb0..sb2 (1 kOhm per pin). With powerup = 1 the circuit starts dead, the
* supply and the input level ramp from zero in t_ramp, and each current
* arrives at its own time; otherwise all are on. With resume = 1 a transient
* starts from itune_was, and itune moves to its value in t_ramp from t_itune
* (benches/powerup.sp).

.param sup_ac=0 powerup=0 t_ramp=100n t_itune=1n t_iref=1n
.param resume=0 itune_was=50u

* supply, with its ac and its ramp
vsup  sup 0 dc {vdd*(1-powerup)} ac {sup_ac} pwl(0 {vdd*(1-powerup)} {t_ramp} {vdd})
rsup  sup vdd 1

* currents into itune and iref, with a 1 MOhm source resistance
iitune sup itune dc {itune*(1-powerup)}
+      pwl(0 {(itune+resume*(itune_was-itune))*(1-powerup)} {t_itune} {(itune+resume*(itune_was-itune))*(1-powerup)} {t_itune+t_ramp} {itune})
ritune sup itune 1meg
iiref  sup iref dc {50u*(1-powerup)} pwl(0 {50u*(1-powerup)} {t_iref} {50u*(1-powerup)} {t_iref+t_ramp} 50u)
riref  sup iref 1meg

* sources, whose dc ramps with the supply during a power-up
vrip  sipr sip dc {-1.45*powerup} pwl(0 {-1.45*powerup} {t_ramp} 0)
vrin  sinr sin dc {-1.45*powerup} pwl(0 {-1.45*powerup} {t_ramp} 0)
rsp   sipr inp 50
rsn   sinr inn 50
rb0   sb0 b0 1k
rb1   sb1 b1 1k
rb2   sb2 b2 1k

* load, next stage
clp   outp 0 100f
cln   outn 0 100f

* 1 pS from every node to ground. At -20 C the dead state that starts each
* power-up has every junction and channel cut off, and its matrix is singular
* without it; against node conductances of 5 uS and more it changes nothing.
.option rshunt=1e12 itl4=50

.include nodesets.sp
