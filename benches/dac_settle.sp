DAC MSB settling
xdut vdd 0 vref bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh 0 0 0 0 0 0 0 code7 sample cdac

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 20

* CONTROLS THROUGH KIT BUFFERS
* sample and top_rst fall and the MSB code rises together at 1 us
vsample sample_in 0 pulse({vdd} 0 1u 2n 2n 2 4)
vcode code_in 0 pulse(0 {vdd} 1u 2n 2n 2 4)
xsample sample sample_in vdd 0 sg13g2_buf_1
xtop_rst top_rst sample_in vdd 0 sg13g2_buf_1
xcode code7 code_in vdd 0 sg13g2_buf_1

* SAMPLER STAND-IN
* every bottom plate tracks vin = 0 V, so the MSB trial gives the full top-plate step
vinput input_source 0 0
rinput input_source input 1k
xs0 bp0 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 bp1 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 bp2 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 bp3 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 bp4 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5 bp5 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6 bp6 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs7 bp7 sample input 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs8 bp8 sample input 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TOP-PLATE SWITCHES TO VCM
vcommon vcm_source 0 0.45
rcommon vcm_source vcm 1k
xtop vtop top_rst vcm 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtop_h vcmh top_rst vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMPARATOR INPUT
* stand-in for the preamp pair: PMOS gates on vtop and vcmh with source, drain and bulk on the 0.9 V tail node
vtail tail 0 0.9
xinput_p tail vtop tail tail sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xinput_n tail vcmh tail tail sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xwire_p vtop 0 cparasitic c=20f
xwire_n vcmh 0 cparasitic c=20f

.control
set num_threads=1
save v(vtop) v(sample) v(bp7)
tran 0.1n 2u
wrdata settle.dat v(vtop) v(sample)
meas tran holdoff trig v(sample) val=0.5 fall=1 targ v(bp7) val=0.3 rise=1
let holdoff_ns = holdoff * 1e9
echo "holdoff_ns = $&holdoff_ns"
.endc
.end
