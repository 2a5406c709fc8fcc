*==============================================================================
* fixture.sp  equalizer with its supply, currents, source and load
*==============================================================================
* Each bench places xdut on these nets and drives sip/sin (50 Ohm per side) and sb0..sb2 (1 kOhm per pin).
* By default the supply and both currents are present from the start.

.param sup_ac=0 sup_at0=1 t_sup=1n bias_at0=1 t_itune=1n t_iref=1n

* supply, with its ac and its ramp
vsup  sup 0 dc {vdd*sup_at0} ac {sup_ac} pwl(0 {vdd*sup_at0} {t_sup} {vdd*sup_at0} {t_sup+100n} {vdd})
rsup  sup vdd 1

* currents into itune and iref, each with its arrival
iitune sup itune dc {itune*bias_at0} pwl(0 {itune*bias_at0} {t_itune} {itune*bias_at0} {t_itune+100n} {itune})
ritune sup itune 1meg
iiref  sup iref dc {50u*bias_at0} pwl(0 {50u*bias_at0} {t_iref} {50u*bias_at0} {t_iref+100n} 50u)
riref  sup iref 1meg

* sources
rsp   sip inp 50
rsn   sin inn 50
rb0   sb0 b0 1k
rb1   sb1 b1 1k
rb2   sb2 b2 1k

* load, next stage
clp   outp 0 100f
cln   outn 0 100f

* convergence aid: 1 nS from every node to ground, negligible against the
* node conductances (2.6 mS differential, 10 uS common mode). Without it the
* operating point at full supply fails at some codes.
.option rshunt=1e9
.include hints.sp
