* ============================================================================
* buffer.sp  VO followers with cascoded collectors and VO clamp
* ============================================================================

.subckt buffer vop von outp outn vcm vnb vdd vss

* ---- PMOS bias -------------------------------------------------------------
XMref   pbias vnb   vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, about 11 uA
XMpbias pbias pbias vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit diode

* ---- cascode gate ----------------------------------------------------------
* The replica stack sets casc_gate one cascode VGS above a copy of vcm, so
* the follower collectors sit near vcm. At slow corners casc_gate runs into
* vdd, and the wide cascodes keep VBC of the followers under 0.4 V.
XMgate casc_gate pbias     vdd      vdd sg13_hv_pmos w=2u  l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ one unit
XMrep  casc_gate casc_gate rep_mid  vss sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ follower cascode density
XQrepd rep_mid   rep_mid   rep_emit vss npn13G2      Nx=1 selft=0   $ diode, matches XQrepf
XQrepf rep_coll  vcm       rep_emit vss npn13G2      Nx=1 selft=0   $ vcm follower
XMrepc vdd       casc_gate rep_coll vss sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ limits XQrepf VCE
XMrepe rep_emit  vnb       vss      vss sg13_hv_nmos w=4u  l=1u   ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ two units
XCgate casc_gate vss cap_cmim w=11.5u l=11.5u  $ about 0.2 pF, fast start

* ---- clamp rails -----------------------------------------------------------
* Each clamp pair drives its output device against a half-tail current, so
* the device stays hard off until the pair passes balance. The upper pair
* watches the emitter to stay in range, so rail_high sits one VBE down.
XQrailf rail_coll vcm       rail_emit vss npn13G2      Nx=1 selft=0   $ vcm follower
XMrailc vdd       casc_gate rail_coll vss sg13_hv_nmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u  pd=87.6u   $ limits XQrailf VCE
XMraile rail_emit vnb       vss       vss sg13_hv_nmos w=10u l=1u   ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  $ vnb unit, near follower density
XMrailr rail_emit vnb       vss       vss sg13_hv_nmos w=4u  l=1u   ng=2  as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ returns the two rail units
XQraild rail_mid  rail_mid  rail_emit vss npn13G2      Nx=1 selft=0   $ diode, back near vcm
XMmid   rail_mid  pbias     vdd       vdd sg13_hv_pmos w=4u  l=1u   ng=2  as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ two units
XMhigh  rail_high pbias     vdd       vdd sg13_hv_pmos w=2u  l=1u   ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ one unit
XMlow   rail_low  vnb       vss       vss sg13_hv_nmos w=2u  l=1u   ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ one unit
XRhigh rail_high rail_emit vss rppd w=0.5u l=16u  $ upper rail, emitter level
XRlow  rail_mid  rail_low  vss rppd w=0.5u l=12u  $ lower rail, VO level

* ---- follower outp ---------------------------------------------------------
XQfp    coll_p vop       outp   vss npn13G2      Nx=1 selft=0    $ smallest, light VO load
XMcasp  vdd    casc_gate coll_p vss sg13_hv_nmos w=240u l=0.5u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u  $ wide, VGS near VT
XMsinkp outp   vnb       vss    vss sg13_hv_nmos w=30u  l=1u   ng=6  as=7.2p  ad=5.7p  ps=42.88u pd=32.28u  $ three vnb units, 5 GHz

* ---- upper clamp vop -------------------------------------------------------
XMutailp utail_p pbias     vdd     vdd     sg13_hv_pmos w=8u  l=1u   ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ four units
XMuinp   vss     outp      utail_p utail_p sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ weak inversion, sharp
XMurefp  ugate_p rail_high utail_p utail_p sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ matches Muin
XMuoffp  ugate_p vnb       vss     vss     sg13_hv_nmos w=4u  l=1u   ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ half the tail
XMdownp  vop     ugate_p   vss     vss     sg13_hv_nmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ 1 mA, small drain
XRup ugate_p vss vss rppd w=0.5u l=700u  $ gain, about 360 kOhm

* ---- lower clamp vop -------------------------------------------------------
XMltailp ltail_p vnb      vss     vss sg13_hv_nmos w=8u  l=1u   ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ four units
XMlinp   vdd     vop      ltail_p vss sg13_hv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ small gate on VO
XMlrefp  lgate_p rail_low ltail_p vss sg13_hv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches Mlin
XMloffp  lgate_p pbias    vdd     vdd sg13_hv_pmos w=4u  l=1u   ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ half the tail
XMupp    vop     lgate_p  vdd     vdd sg13_hv_pmos w=40u l=0.5u ng=8 as=9.1p  ad=7.6p  ps=53.64u pd=43.04u  $ 1 mA at slow_hot
XRlp vdd lgate_p vss rppd w=0.5u l=700u  $ gain, about 360 kOhm

* ---- follower outn ---------------------------------------------------------
XQfn    coll_n von       outn   vss npn13G2      Nx=1 selft=0    $ smallest, light VO load
XMcasn  vdd    casc_gate coll_n vss sg13_hv_nmos w=240u l=0.5u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u  $ wide, VGS near VT
XMsinkn outn   vnb       vss    vss sg13_hv_nmos w=30u  l=1u   ng=6  as=7.2p  ad=5.7p  ps=42.88u pd=32.28u  $ three vnb units, 5 GHz

* ---- upper clamp von -------------------------------------------------------
XMutailn utail_n pbias     vdd     vdd     sg13_hv_pmos w=8u  l=1u   ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ four units
XMuinn   vss     outn      utail_n utail_n sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ weak inversion, sharp
XMurefn  ugate_n rail_high utail_n utail_n sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ matches Muin
XMuoffn  ugate_n vnb       vss     vss     sg13_hv_nmos w=4u  l=1u   ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ half the tail
XMdownn  von     ugate_n   vss     vss     sg13_hv_nmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ 1 mA, small drain
XRun ugate_n vss vss rppd w=0.5u l=700u  $ gain, about 360 kOhm

* ---- lower clamp von -------------------------------------------------------
XMltailn ltail_n vnb      vss     vss sg13_hv_nmos w=8u  l=1u   ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ four units
XMlinn   vdd     von      ltail_n vss sg13_hv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ small gate on VO
XMlrefn  lgate_n rail_low ltail_n vss sg13_hv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches Mlin
XMloffn  lgate_n pbias    vdd     vdd sg13_hv_pmos w=4u  l=1u   ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ half the tail
XMupn    von     lgate_n  vdd     vdd sg13_hv_pmos w=40u l=0.5u ng=8 as=9.1p  ad=7.6p  ps=53.64u pd=43.04u  $ 1 mA at slow_hot
XRln vdd lgate_n vss rppd w=0.5u l=700u  $ gain, about 360 kOhm
.ends buffer
