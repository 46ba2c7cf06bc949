bandtag-sar vcm_wake: Vcm at the end of the first sampling phase after en rises

* SUPPLIES AND BENCH SOURCES
* The supplies ramp from zero, because the power-down operating point does not converge at
* ss_cold with every node of the bias generator and the array floating.
vdd vdd 0 pwl(0 0 100n {vdd})
vref_source vref_source 0 pwl(0 0 100n {vref})
rref vref_source vref 20
ven en 0 pwl(0 0 200n 0 202n {vdd})
* The logic leaves reset two clocks after en and samples for the next two.
vsample sample 0 pwl(0 0 2.5u 0 2.502u {vdd} 4.5u {vdd} 4.502u 0)
vtop_rst top_rst 0 pwl(0 0 2.5u 0 2.502u {vdd} 4.5u {vdd} 4.502u 0)
* The input sits at full scale, where the first sample takes the most charge from vcm.
vin_source vin_source 0 {vref}
rin vin_source vin 1k

* BIAS AND THE COMPARATOR'S RECEIVING DIODE
xbias vdd 0 en ibias ibias_vcm bias_vgsr
xdiode ibias ibias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCM BUFFER, SAMPLER AND ARRAY
xdut vdd 0 vref en ibias_vcm top_rst vcm vcm_buffer
xsampler vdd 0 vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh vcm sample top_rst sampler
xcdac vdd 0 vref bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh 0 0 0 0 0 0 0 0 sample cdac

* WIRING
xwire_vtop vtop 0 cparasitic c=20f
xwire_vcmh vcmh 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=10f
xwire_ibias ibias 0 cparasitic c=20f
xwire_ibias_vcm ibias_vcm 0 cparasitic c=20f
xwire_sample sample 0 cparasitic c=30f
xwire_top_rst top_rst 0 cparasitic c=30f
xwire_vin vin 0 cparasitic c=30f

.control
set num_threads=1
save v(vcm) v(xdut.s)

* FIRST CONVERSION
* The wake-up hold must have let go by the end, or the loop is still open and Vcm only looks right.
tran 2n 20u 0 5n
wrdata vcm_wake.dat v(vcm)
wrdata wake_hold.dat v(xdut.s)

* ARRAY IDLE
alter @vsample[pwl] = [ 0 0 20u 0 ]
alter @vtop_rst[pwl] = [ 0 0 20u 0 ]
tran 2n 20u 0 5n
wrdata vcm_idle.dat v(vcm)
.endc
.end
