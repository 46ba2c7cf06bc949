comparator preamplifier tail current over the supply sweep

* SUPPLIES
* The tail current is the sum of the six tail units' drain currents, read from the devices, so
* that neither the mirror's diode nor the latch's leakage enters it. The latch is held in reset
* after one decision.
vdd vdd 0 {vdd}
vcompsense vdd vddcomp 0
vlogic vlogic 0 {vdd}
venable enable 0 1
ben en 0 v = v(vdd) * v(enable)
vclk clkpulse 0 pwl(0 0 0.2u 0 0.202u 1 0.7u 1 0.702u 0)
bclk clk 0 v = v(vdd) * v(clkpulse)

* BIAS
xbias vdd 0 en ibias ibias_vcm bias_vgsr
xwire_ibias ibias 0 cparasitic c=20f
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUTS
vtopsrc topsrc 0 0.45
rtop topsrc vtop 10k
vcmhsrc cmhsrc 0 0.45
rcmh cmhsrc vcmh 10k

* DEVICE AND LOAD
xdut vddcomp 0 vtop vcmh ibias clk dp dn comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1

.control
set num_threads=1
save @n.xdut.xmt1.nsg13_lv_pmos[ids] @n.xdut.xmt2.nsg13_lv_pmos[ids] @n.xdut.xmt3.nsg13_lv_pmos[ids] @n.xdut.xmt4.nsg13_lv_pmos[ids] @n.xdut.xmt5.nsg13_lv_pmos[ids] @n.xdut.xmt6.nsg13_lv_pmos[ids] @n.xdut.xmbp.nsg13_lv_pmos[ids]

* SUPPLY STEPS
* A DC sweep leaves the SR latch at its metastable point, where it draws crowbar current, so
* each supply gets a transient with one decision and the current is read with the latch at rest.
let supply = 1.08
while supply lt 1.3201
  alter vdd dc = $&supply
  alter vlogic dc = $&supply
  tran 5n 3u
  let tail_i = @n.xdut.xmt1.nsg13_lv_pmos[ids] + @n.xdut.xmt2.nsg13_lv_pmos[ids] + @n.xdut.xmt3.nsg13_lv_pmos[ids] + @n.xdut.xmt4.nsg13_lv_pmos[ids] + @n.xdut.xmt5.nsg13_lv_pmos[ids] + @n.xdut.xmt6.nsg13_lv_pmos[ids]
  let tail_a = -1
  let diode_a = -1
  meas tran tail_a avg tail_i from=2u to=3u
  meas tran diode_a avg @n.xdut.xmbp.nsg13_lv_pmos[ids] from=2u to=3u
  echo "point $&supply $&tail_a $&diode_a"
  destroy $curplot
  let supply = supply + 0.02
end
.endc
.end
