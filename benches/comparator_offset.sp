comparator input offset from a slow ramp

* BIAS FEED
* ibias comes from 3 V through a resistor that follows the rhigh sheet of the corner and its
* temperature coefficients, as the VGS/R generator's output does (250 nA at tt). A kit rhigh or a
* current-controlled copy of one in this place made transients stall at ibias at clk edges.
vbiasref biasref 0 3.0
rbiasfeed biasref ibias r={10.92e6 * rsh_rhigh / 1360} tc1=-2.3e-3 tc2=2.1e-6
xcbiaswire ibias 0 cparasitic c=20f

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)

* INPUTS
* vtop ramps from 4 mV below vcmh to 4 mV above and back, 0.1 mV per decision.
vtopsrc topsrc 0 pwl(0 0.446 1u 0.446 81u 0.454 161u 0.446)
rtop topsrc vtop 10k
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 0.45
rcmh cmhsrc vcmh 40k
ccmh vcmh 0 0.4p

* DEVICE AND LOAD
xdut vdd 0 vtop vcmh ibias clk dp dn comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1

* Runs with a largest step of 2 ns stalled with a too-small timestep at fixed clk edges in some
* mismatch samples. The 0.5 ns step of the timing deck and a 1 Gohm shunt on every node let them
* finish, and the shunt moves the gain and ibias by about 0.1%.
.option rshunt=1e9

.control
set num_threads=1
save v(clk) v(dp) v(dn) v(vtop) v(vcmh)
tran 0.1n 161.5u 0 0.5n
wrdata comparator_offset.dat v(clk) v(dp) v(dn) v(vtop) v(vcmh)
.endc
.end
