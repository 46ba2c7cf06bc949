comparator preamplifier gain and static current

* BIAS FEED
* ibias comes from the VGS/R generator, as in the converter. Its second output carries the
* Vcm buffer's receiving diode.
ven en 0 {vdd}
xbias vdd 0 en ibias ibias_vcm bias_vgsr
xcbiaswire ibias 0 cparasitic c=20f
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUPPLY AND CLOCK
* The comparator draws through vcompsense, so that the generator's own current stays out of
* the static figure.
vdd vdd 0 {vdd}
vcompsense vdd vddcomp 0
vlogic vlogic 0 {vdd}
vclk clk 0 pwl(0 0 0.2u 0 0.202u {vdd} 0.7u {vdd} 0.702u 0)

* INPUTS
* vtop steps from 1 mV above to 1 mV below vcmh at 3 us.
vtopsrc topsrc 0 pwl(0 0.451 3u 0.451 3.1u 0.449)
rtop topsrc vtop 10k
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 0.45
* 10k on vcmh gives it the time constant of vtop with the comparator's 1.14 pF inside.
rcmh cmhsrc vcmh 10k
ccmh vcmh 0 0.4p

* DEVICE AND LOAD
xdut vddcomp 0 vtop vcmh ibias clk dp dn comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1

.control
set num_threads=1
save v(xdut.outa) v(xdut.outb) v(xdut.tail) v(vdd) v(vtop) v(vcmh) i(vcompsense)
tran 5n 6u
meas tran above find v(xdut.outa) at=2.9u
meas tran above_ref find v(xdut.outb) at=2.9u
meas tran below find v(xdut.outa) at=5.9u
meas tran below_ref find v(xdut.outb) at=5.9u
meas tran in_above find v(vtop) at=2.9u
meas tran in_below find v(vtop) at=5.9u
meas tran supply avg i(vcompsense) from=1u to=2.9u
meas tran tail find v(xdut.tail) at=2.9u
meas tran supply_v find v(vdd) at=2.9u
let preamp_gain = ((below - below_ref) - (above - above_ref)) / (in_above - in_below)
let supply_ua = supply * 1e6
let output_level = (above + above_ref) / 2
echo "preamp_gain = $&preamp_gain"
echo "supply_ua = $&supply_ua"
let tail_headroom_mv = (supply_v - tail) * 1e3
* The pair's own drain-source voltage, which collapses while the tail's still looks healthy.
let pair_headroom_mv = (tail - output_level) * 1e3
echo "output_level_v = $&output_level"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "pair_headroom_mv = $&pair_headroom_mv"
.endc
.end
