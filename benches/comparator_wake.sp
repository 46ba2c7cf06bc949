comparator preamplifier wake-up and sleep current

* BIAS FEED
* ibias comes from the VGS/R generator, as in the converter. Its second output carries the
* Vcm buffer's receiving diode.
ven en 0 {vdd}
xbias vdd 0 en ibias ibias_vcm bias_vgsr
xcbiaswire ibias 0 cparasitic c=20f
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUPPLY, CLOCK AND WAKE
* One decision first, so that the SR latch holds a state through sleep and draws no crowbar
* current. wake then falls at 2 us and rises at 7 us with the latch in reset, as in sampling.
vdd vdd 0 {vdd}
vcompsense vdd vddcomp 0
vlogic vlogic 0 {vdd}
vclk clk 0 pwl(0 0 0.3u 0 0.302u {vdd} 0.6u {vdd} 0.602u 0)
vwake wake 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 7u 0 7.002u {vdd})

* INPUTS
* 2 LSB of 1.0 V/256 about 0.45 V, vcmh above vtop. Both nodes share a 16 ns time constant.
vtopsrc topsrc 0 0.446094
rtop topsrc vtop 10k
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 0.453906
rcmh cmhsrc vcmh 10k
ccmh vcmh 0 0.4p

* DEVICE AND LOAD
xdut vddcomp 0 vtop vcmh ibias clk wake dp dn done comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1
xloaddone qdone done vlogic 0 sg13g2_inv_1

.option rshunt=1e9

.control
set num_threads=1
save v(wake) v(xdut.outa) v(xdut.outb) v(vtop) v(vcmh) v(xdut.pbias) i(vcompsense) @n.xdut.xmbp.nsg13_lv_pmos[ids]
tran 1n 12u 0 2n
wrdata comparator_wake.dat v(wake) v(xdut.outa)-v(xdut.outb) v(vcmh)-v(vtop) v(xdut.pbias)
wrdata comparator_sleep.dat i(vcompsense) @n.xdut.xmbp.nsg13_lv_pmos[ids]
.endc
.end
