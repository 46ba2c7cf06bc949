comparator preamplifier gain and static current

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
vclk clk 0 pwl(0 0 0.2u 0 0.202u {vdd} 0.7u {vdd} 0.702u 0)

* INPUTS
* vtop steps from 1 mV above to 1 mV below vcmh at 3 us.
vtopsrc topsrc 0 pwl(0 0.451 3u 0.451 3.1u 0.449)
rtop topsrc vtop 10k
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 0.45
rcmh cmhsrc vcmh 40k
ccmh vcmh 0 0.4p

* DEVICE AND LOAD
xdut vdd 0 vtop vcmh ibias clk dp dn comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1

.control
set num_threads=1
save v(xdut.outa) v(xdut.outb) v(xdut.tail) v(vdd) v(vtop) v(vcmh) i(vdd)
tran 5n 6u
meas tran above find v(xdut.outa) at=2.9u
meas tran above_ref find v(xdut.outb) at=2.9u
meas tran below find v(xdut.outa) at=5.9u
meas tran below_ref find v(xdut.outb) at=5.9u
meas tran in_above find v(vtop) at=2.9u
meas tran in_below find v(vtop) at=5.9u
meas tran supply avg i(vdd) from=1u to=2.9u
meas tran tail find v(xdut.tail) at=2.9u
meas tran supply_v find v(vdd) at=2.9u
let preamp_gain = ((below - below_ref) - (above - above_ref)) / (in_above - in_below)
let supply_ua = -supply * 1e6
let output_level = (above + above_ref) / 2
echo "preamp_gain = $&preamp_gain"
echo "supply_ua = $&supply_ua"
let tail_headroom_mv = (supply_v - tail) * 1e3
echo "output_level_v = $&output_level"
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
