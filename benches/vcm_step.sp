bandtag-sar vcm_step: Vcm recovery after a full-scale step on the array

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
* The buffer has a supply source of its own, so that its current is read without the drivers.
vdd_buffer vdd_buffer 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20
ven en 0 pwl(0 {vdd} 21u {vdd} 21.002u 0)
vsample sample 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 10u 0 10.002u {vdd} 12u {vdd} 12.002u 0 18u 0 18.002u {vdd} 20u {vdd} 20.002u 0)
vtop_rst top_rst 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 10u 0 10.002u {vdd} 12u {vdd} 12.002u 0 18u 0 18.002u {vdd} 20u {vdd} 20.002u 0)
vin_source vin_source 0 pwl(0 0 9u 0 9.002u {vref} 17u {vref} 17.002u 0)
rin vin_source vin 1k

* CODES
* The first conversion ends at code 0 (every line at vss), the second at code 255.
vcode code 0 pwl(0 0 11.9u 0 11.902u {vdd} 19.9u {vdd} 19.902u 0)

* BIAS GENERATOR AND COMPARATOR
.include benches/vcm_neighbours.inc

* VCM BUFFER, SAMPLER AND ARRAY
xdut vdd_buffer 0 vref en ibias_vcm top_rst vcm vcm_buffer
xsampler vdd 0 vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh vcm sample top_rst sampler
xcdac vdd 0 vref bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh code code code code code code code code sample cdac

* The run starts in a sampling phase, where the sink's gate floats. This 1 Gohm resistor gives it
* its bias in the operating point, as the reset phase does in the converter.
rhold xdut.gn xdut.vbs 1g

* WIRING
xwire_vtop vtop 0 cparasitic c=20f
xwire_vcmh vcmh 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=10f
xwire_ibias_vcm ibias_vcm 0 cparasitic c=20f
xwire_sample sample 0 cparasitic c=30f
xwire_top_rst top_rst 0 cparasitic c=30f
xwire_vin vin 0 cparasitic c=30f

.control
set num_threads=1
save v(vcm) i(vdd_buffer) i(vref_source)
tran 2n 25u 0 5n
meas tran vcm_before_rise find v(vcm) at=9.99u
meas tran vcm_after_rise find v(vcm) at=11u
meas tran vcm_before_fall find v(vcm) at=17.99u
meas tran vcm_after_fall find v(vcm) at=19u
meas tran vdd_quiet avg i(vdd_buffer) from=7u to=9.9u
meas tran vref_quiet avg i(vref_source) from=7u to=9.9u
meas tran vdd_off avg i(vdd_buffer) from=24u to=25u
meas tran vref_off avg i(vref_source) from=24u to=25u
let rise_error = abs(vcm_after_rise - vcm_before_rise)*1e3
let fall_error = abs(vcm_after_fall - vcm_before_fall)*1e3
let vcm_error_mv = max(rise_error, fall_error)
let vcm_v = vcm_before_rise
let buffer_ua = -vdd_quiet*1e6
let divider_ua = -vref_quiet*1e6
let powerdown_na = -(vdd_off + vref_off)*1e9
echo "vcm_rise_error_mv = $&rise_error"
echo "vcm_fall_error_mv = $&fall_error"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vcm_v = $&vcm_v"
echo "buffer_ua = $&buffer_ua"
echo "divider_ua = $&divider_ua"
echo "powerdown_na = $&powerdown_na"
.endc
.end
