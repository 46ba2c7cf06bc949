* TOP LEVEL
* Digital controls arrive from the logic and are redriven at the macro's edge by kit AND gates
* that hold them low while en is low, when the logic's supply is switched off.
.subckt sar_adc vdd vss vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn

* INTERFACE DRIVERS AND OUTPUT HOLD
xbuf_en en_buf en vdd vss sg13g2_buf_1
xhold_sample sample sample_in en_buf vdd vss sg13g2_and2_2
xhold_top_rst top_rst top_rst_in en_buf vdd vss sg13g2_and2_2
xhold_latch latch latch_in en_buf vdd vss sg13g2_and2_2
xhold_code0 code0 code0_in en_buf vdd vss sg13g2_and2_1
xhold_code1 code1 code1_in en_buf vdd vss sg13g2_and2_1
xhold_code2 code2 code2_in en_buf vdd vss sg13g2_and2_1
xhold_code3 code3 code3_in en_buf vdd vss sg13g2_and2_1
xhold_code4 code4 code4_in en_buf vdd vss sg13g2_and2_1
xhold_code5 code5 code5_in en_buf vdd vss sg13g2_and2_1
xhold_code6 code6 code6_in en_buf vdd vss sg13g2_and2_1
xhold_code7 code7 code7_in en_buf vdd vss sg13g2_and2_1
xbuf_dp dp dp_core vdd vss sg13g2_buf_1
xbuf_dn dn dn_core vdd vss sg13g2_buf_1

* BLOCKS
xbias vdd vss en_buf ibias ibias_vcm bias_vgsr
xvcm vdd vss vref en_buf ibias_vcm top_rst vcm vcm_buffer
xsampler vdd vss vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh vcm sample top_rst sampler
xcdac vdd vss vref bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh
+ code0 code1 code2 code3 code4 code5 code6 code7 sample cdac
xcomparator vdd vss vtop vcmh ibias latch dp_core dn_core comparator

* ESTIMATED WIRE LOADS
* Routing between the blocks, about 0.2 fF/um on Metal2 over the lengths of the floorplan.
xwire_vtop vtop vss cparasitic c=20f
xwire_vcmh vcmh vss cparasitic c=10f
xwire_vcm vcm vss cparasitic c=10f
xwire_ibias ibias vss cparasitic c=20f
xwire_ibias_vcm ibias_vcm vss cparasitic c=20f
xwire_sample sample vss cparasitic c=30f
xwire_top_rst top_rst vss cparasitic c=30f
xwire_latch latch vss cparasitic c=15f
xwire_vin vin vss cparasitic c=30f
xwire_code0 code0 vss cparasitic c=10f
xwire_code1 code1 vss cparasitic c=10f
xwire_code2 code2 vss cparasitic c=10f
xwire_code3 code3 vss cparasitic c=10f
xwire_code4 code4 vss cparasitic c=10f
xwire_code5 code5 vss cparasitic c=10f
xwire_code6 code6 vss cparasitic c=10f
xwire_code7 code7 vss cparasitic c=10f
xwire_dp dp_core vss cparasitic c=5f
xwire_dn dn_core vss cparasitic c=5f
xwire_vref vref vss cparasitic c=50f  ; about 250 um of reference line to the nine drivers and the divider
xwire_en_buf en_buf vss cparasitic c=10f
.ends sar_adc

* LOGIC SUPPLY SWITCH
* The logic's supply is switched off while en is low. A header switch feeds vdd_logic from vdd,
* and the clock into the logic is gated by en at the macro's edge.
.subckt logic_switch vdd vss en clk vdd_logic en_logic clk_logic

* HEADER
xinv_en en_n en vdd vss sg13g2_inv_1
XMHEAD vdd_logic en_n vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* DECOUPLING
* Gate capacitors hold the switched supply up over the clock edges, and leak nothing while it is off.
XMDEC1 vss vdd_logic vss vss sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMDEC2 vss vdd_logic vss vss sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMDEC3 vss vdd_logic vss vss sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMDEC4 vss vdd_logic vss vss sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* RESET AND CLOCK
* The logic's reset follows en, but is released only once vdd_logic has risen past the gate's
* threshold, because its flip-flops come up in any state.
xready en_logic en vdd_logic vdd vss sg13g2_and2_1
xclock clk_logic clk en vdd vss sg13g2_and2_1

* ESTIMATED WIRE LOADS
xwire_en_n en_n vss cparasitic c=5f
xwire_en_logic en_logic vss cparasitic c=10f
xwire_clk_logic clk_logic vss cparasitic c=10f
xwire_vdd_logic vdd_logic vss cparasitic c=20f
.ends logic_switch
