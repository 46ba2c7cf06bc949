bias generator supply sweep
xdut vdd 0 en ibias ibias_vcm bias_vgsr

* SUPPLY AND ENABLE
* en follows vdd in the sweep and rises at 1 us in the transients
vdd vdd 0 {vdd}
venable enable 0 dc 1 pulse(0 1 1u 2n 2n 1 2)
ben en 0 v = v(vdd) * v(enable)

* LOADS
vsense ibias ibias_load 0
* the comparator's receiving stack, two diodes
xload ibias_load ibias_load load_mid 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_diode load_mid load_mid 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vsense) i(vdd)
dc vdd 1.08 1.32 0.02
wrdata sweep.dat i(vsense)

* generator's own supply current with both outputs loaded, for the datasheet's power by block
alter vdd dc = 1.2
op
let supply_na = -i(vdd)*1e9
echo "supply_na = $&supply_na"

* transients at the ends confirm the operating point of the sweep
alter vdd dc = 1.08
tran 2n 5u
wrdata low.dat i(vsense)
alter vdd dc = 1.32
tran 2n 5u
wrdata high.dat i(vsense)
.endc
.end
