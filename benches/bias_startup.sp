bias generator start-up from enable
xdut vdd 0 en ibias ibias_vcm bias_vgsr

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
venable enable 0 pulse(0 1 1u 2n 2n 1 2)
ben en 0 v = v(vdd) * v(enable)

* LOADS
vsense ibias ibias_load 0
* the comparator's receiving stack, two diodes
xload ibias_load ibias_load load_mid 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_diode load_mid load_mid 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* KICK ON Z
* 20 fC pushed into the compensation node at 10 us must die away if the loop is negative
ikick 0 xdut.z pulse(0 200n 10u 2n 2n 100n 1)

.control
set num_threads=1
save i(vsense) v(en)
tran 1n 14u
wrdata startup.dat i(vsense) v(en)
.endc
.end
