comparator decision time, kickback and latch memory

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
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)

* INPUTS
* vtop alternates 1 mV either side of vcmh, with 0.95 V and -0.05 V before the 0.5 mV memory trials.
* It changes as clk falls, as the DAC code does. Both nodes share a 16 ns time constant.
vtopsrc topsrc 0 pwl(0 0.4510 1002n 0.4510 1004n 0.4490 2002n 0.4490 2004n 0.4510 3002n 0.4510
+ 3004n 0.4490 4002n 0.4490 4004n 0.4510 5002n 0.4510 5004n 0.4490 6002n 0.4490 6004n 0.9500
+ 7002n 0.9500 7004n 0.4495 8002n 0.4495 8004n 0.4510 9002n 0.4510 9004n -0.0500 10002n -0.0500
+ 10004n 0.4505 11002n 0.4505 11004n 0.4490)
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

* A 1 Gohm shunt on every node, because runs stalled with a too-small timestep at clk edges
* (naming ibias, vtop or vcmh). 1 Tohm was not enough. The shunt moves the gain and ibias by 0.1%.
.option rshunt=1e9

.control
set num_threads=1
save v(clk) v(dp) v(dn) v(vtop) v(vcmh)
tran 0.1n 12.2u 0 0.5n
wrdata comparator_timing.dat v(clk) v(dp) v(dn) v(vtop) v(vcmh)
.endc
.end
