comparator input offset from a slow ramp

* BIAS FEED
* ibias comes from the VGS/R generator, as in the converter. Its second output carries the
* Vcm buffer's receiving diode.
ven en 0 {vdd}
xbias vdd 0 en ibias ibias_vcm bias_vgsr
xcbiaswire ibias 0 cparasitic c=20f
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
* clk comes through a kit buffer and the latch line's wire, as in the converter. The source's
* 5 ns edges are sharpened by the buffer; with 2 ns edges the ff_hot run stopped inside it.
vclk clk_in 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
xbufclk clk clk_in vlogic 0 sg13g2_buf_2
xclkwire clk 0 cparasitic c=15f

* INPUTS
* vtop ramps from 4 mV below vcmh to 4 mV above and back, 0.1 mV per decision.
vtopsrc topsrc 0 pwl(0 0.446 1u 0.446 81u 0.454 161u 0.446)
rtop topsrc vtop 10k
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 0.45
* 10k on vcmh gives it the time constant of vtop with the comparator's 1.14 pF inside.
rcmh cmhsrc vcmh 10k
ccmh vcmh 0 0.4p

* DEVICE AND LOAD
xdut vdd 0 vtop vcmh ibias clk dp dn comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1

* Runs with a largest step of 2 ns stalled with a too-small timestep at fixed clk edges in some
* mismatch samples. The 0.5 ns step of the timing deck and a shunt on every node let them finish.
* A 1 Gohm shunt still left one of eight samples stopped at ibias; 1 Tohm ran all eight.
.option rshunt=1e12

* At ff_hot_low_supply the latch's decisions near its threshold came out non-monotonic in the
* input with reltol at 1e-4, while every latch node sat within 1 uV of the same value before each
* edge. reltol at 1e-5, 1e-6 or steps of 0.1 ns agree on one change a ramp, at about the same cost.
.option reltol=1e-5

.control
set num_threads=1
save v(clk) v(dp) v(dn) v(vtop) v(vcmh)
tran 0.1n 161.5u 0 0.5n
wrdata comparator_offset.dat v(clk) v(dp) v(dn) v(vtop) v(vcmh)
rusage all
.endc
.end
