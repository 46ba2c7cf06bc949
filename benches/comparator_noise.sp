comparator noise, an estimate from .noise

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
vclk clk 0 0

* INPUTS
* The source resistors are noiseless, because the held top plate and vcmh carry no source noise
* of their own; their sampled kT/C is budgeted apart.
vtopsrc topsrc 0 dc 0.45 ac 1
rtop topsrc vtop 10k noisy=0
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 0.45
* 10k on vcmh gives it the time constant of vtop with the comparator's 1.14 pF inside.
rcmh cmhsrc vcmh 10k noisy=0
ccmh vcmh 0 0.4p

* DEVICE AND LOAD
xdut vdd 0 vtop vcmh ibias clk dp dn comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1
.nodeset v(dp)={vdd} v(dn)=0

* LATCH NOISE
* ngspice has no periodic noise analysis, so the latch is frozen as its integration starts. A
* second comparator holds clk high, its preamplifier outputs forced to the first one's output
* level and xa, xb forced to vdd by noiseless sources, so that its input pair carries its full
* current into dia and dib. vlatchin carries the .noise input on outa. The input noise is taken
* to 1 GHz, a window of 0.5 ns that is no longer than the latch's decision time.
ven2 en2 0 {vdd}
xbias2 vdd 0 en2 ibias2 ibias_vcm2 bias_vgsr
xload_vcm2 ibias_vcm2 ibias_vcm2 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vclkhigh clkhigh 0 {vdd}
xlatch vdd 0 vcmh vcmh ibias2 clkhigh dp2 dn2 comparator
xloadp2 qp2 dp2 vlogic 0 sg13g2_inv_1
xloadn2 qn2 dn2 vlogic 0 sg13g2_inv_1
.nodeset v(dp2)={vdd} v(dn2)=0
elevel level 0 xdut.cm 0 1
vlatchin xlatch.outa level dc 0 ac 1
vlatchref xlatch.outb level 0
vholda xlatch.xa vdd 0
vholdb xlatch.xb vdd 0

* RESISTOR NOISE CHECK
* One copy of the load resistor is measured for its value, the other for its noise.
vcheckdc checkdc 0 0.5
xrcheckdc checkdc checksense 0 rhigh w=0.5u l=53.8u b=9
vchecksense checksense 0 0
vchecknoise checknoise 0 dc 0 ac 1
xrchecknoise checknoise checkopen 0 rhigh w=0.5u l=53.8u b=9
rcheckopen checkopen 0 1e10 noisy=0

.control
set num_threads=1
noise v(checkopen) vchecknoise dec 1 1k 10k
setplot noise1
wrdata comparator_noise_check.dat onoise_spectrum
op
let check_ohm = 0.5 / i(vchecksense)
wrdata comparator_noise_check_ohm.dat check_ohm
let latch_balance = v(xlatch.dia) - v(xlatch.dib)
let latch_drop = v(vdd) - v(xlatch.dia)
wrdata comparator_noise_latch_op.dat latch_balance latch_drop
ac dec 1 10 10
let gain = mag(v(xdut.outa) - v(xdut.outb))
wrdata comparator_noise_gain.dat gain
noise v(xdut.outa, xdut.outb) vtopsrc dec 20 10 1G
setplot noise3
wrdata comparator_noise_spectrum.dat onoise_spectrum
noise v(xlatch.dia, xlatch.dib) vlatchin dec 20 10 1G
setplot noise5
wrdata comparator_noise_latch.dat inoise_spectrum
.endc
.end
