.subckt comparator vdd vss vtop vcmh ibias clk dp dn

* BIAS MIRROR
* The copy into the PMOS diode is cascoded, so its drain sits at the level of its diode's drain
* whatever vdd does. An NMOS copy without it moves 2.6% over 1.08 to 1.32 V.
XMBCD ibias ibias bd vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; cascode bias, ibias at two VGS
XMBD bd bd vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; receiving diode of the 240 nA feed
XMBN bm bd vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; 1:1 copy into the PMOS diode
XMBC pbias ibias bm vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP pbias pbias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; diode of the tail mirror, gm/ID near 20

* PREAMPLIFIER TAIL
* Six repeated units instead of m=6, so that each unit takes its own mismatch draw. The units
* are 8 um long because their drain swings with vdd and their diode's does not.
XMT1 tail pbias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT2 tail pbias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT3 tail pbias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT4 tail pbias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT5 tail pbias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT6 tail pbias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PREAMPLIFIER
* The pair's well goes to vdd: the body effect lifts the tail, which leaves the pair room to saturate.
XMIT outa vtop tail vdd sg13_lv_pmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u    ; weak inversion, gm/ID 29 at tt
XMIC outb vcmh tail vdd sg13_lv_pmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* LOADS
* The loads meet at cm, which gates both sinks. Each sink then carries half the tail, so the
* output level is the sinks' VGS and no longer the generator's VGS scaled by a resistor ratio.
XRA outa cm vss rhigh w=0.5u l=53.8u b=9                                                    ; 1.76 Mohm, longest that keeps the 0.5 mV memory trial at ff_hot_low_supply
XRB outb cm vss rhigh w=0.5u l=53.8u b=9
XMSA outa cm vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; gm/ID near 7, offset under 0.5 mV at the input
XMSB outb cm vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCWA outa vss cparasitic c=2f                                                                ; wire to the latch
XCWB outb vss cparasitic c=2f

* INPUT BALANCE
* vcmh is brought up to the capacitance of the top plate, so that charge reaching both inputs
* alike moves them alike: the pair's gate-to-well charge as vdd moves, the tail's swing and
* the latch kick. With vcmh at a third of vtop a 240 mV supply step left about 5 LSB between them.
XCBAL vcmh vss cap_cmim w=27.5u l=27.5u                                                      ; 1.14 pF, vcmh near 1.8 pF in all

* STRONGARM LATCH
XMLT latchtail clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLA dia outa latchtail vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NMOS pair, its gates at 0.32 to 0.64 V
XMLB dib outb latchtail vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA xa xb dia vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB xb xa dib vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET SWITCHES
XMRA xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRB xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC dia clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRD dib clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT BUFFERS
* Both latch outputs see an inverter that starts low after every reset. A NAND latch placed
* straight on them loads them by its held state and gave the latch a preference for its last decision.
XBFA seta xa vdd vss sg13g2_inv_1
XBFB setb xb vdd vss sg13g2_inv_1

* SR LATCH
XSRP dp setb dn vdd vss sg13g2_nor2_1
XSRN dn seta dp vdd vss sg13g2_nor2_1

.ends comparator
