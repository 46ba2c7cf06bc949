* TOP LEVEL
* Digital controls arrive from the logic and are redriven by kit buffers at the macro's edge.
.subckt sar_adc vdd vss vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn

* INTERFACE DRIVERS
xbuf_en en_buf en vdd vss sg13g2_buf_1
xbuf_sample sample sample_in vdd vss sg13g2_buf_2
xbuf_top_rst top_rst top_rst_in vdd vss sg13g2_buf_2
xbuf_latch latch latch_in vdd vss sg13g2_buf_2
xbuf_code0 code0 code0_in vdd vss sg13g2_buf_1
xbuf_code1 code1 code1_in vdd vss sg13g2_buf_1
xbuf_code2 code2 code2_in vdd vss sg13g2_buf_1
xbuf_code3 code3 code3_in vdd vss sg13g2_buf_1
xbuf_code4 code4 code4_in vdd vss sg13g2_buf_1
xbuf_code5 code5 code5_in vdd vss sg13g2_buf_1
xbuf_code6 code6 code6_in vdd vss sg13g2_buf_1
xbuf_code7 code7 code7_in vdd vss sg13g2_buf_1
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
.ends sar_adc
