bias generator loop gain
xdut vdd 0 en ibias ibias_vcm bias_vgsr

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* LOADS
* the comparator's receiving stack, two diodes
xload ibias ibias load_mid 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_diode load_mid load_mid 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CURRENT INJECTION AT THE LOOP BREAK
iinject 0 xdut.zg dc 0 ac 0

* the zero-current state is also a DC solution, so the operating point is seeded
.nodeset v(xdut.z)=0.6 v(xdut.x)=0.3

.control
set num_threads=1
save v(xdut.z) v(xdut.zg) i(v.xdut.vloop)
op
alter @v.xdut.vloop[acmag] = 1
ac dec 20 0.1 100meg
wrdata voltage.dat real(v(xdut.z)) imag(v(xdut.z)) real(v(xdut.zg)) imag(v(xdut.zg))
alter @v.xdut.vloop[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 0.1 100meg
wrdata current.dat real(i(v.xdut.vloop)) imag(i(v.xdut.vloop))
.endc
.end
