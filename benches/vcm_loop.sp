bandtag-sar vcm_loop: loop gain of the Vcm buffer with top_rst high and low

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20
ven en 0 {vdd}
vsample sample 0 {vdd}
vtop_rst top_rst 0 {vdd}
vin_source vin_source 0 {0.5*vref}
rin vin_source vin 1k

* BIAS GENERATOR AND COMPARATOR
.include benches/vcm_neighbours.inc

* VCM BUFFER, SAMPLER AND ARRAY
* Every code input is low, so the array's lines go to vss once sample falls.
xdut vdd 0 vref en ibias_vcm top_rst vcm vcm_buffer
xsampler vdd 0 vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh vcm sample top_rst sampler
xcdac vdd 0 vref bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh 0 0 0 0 0 0 0 0 sample cdac

* The sink's gate floats while top_rst is high, and both top plates float while it is low.
* Each holds the level it had before; these 1 Gohm resistors give it that level in the
* operating point, with corners below 2 kHz, far under the crossover.
rhold xdut.gn xdut.vbs 1g
rhold_top vtop vcm 1g
rhold_cmh vcmh vcm 1g

* WIRING
xwire_vtop vtop 0 cparasitic c=20f
xwire_vcmh vcmh 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=10f
xwire_ibias_vcm ibias_vcm 0 cparasitic c=20f
xwire_vin vin 0 cparasitic c=30f

.control
set num_threads=1
alter @v.xdut.vprobe[acmag] = 1
save v(vcm) v(xdut.vcm_fb)

* TOP_RST HIGH
ac dec 40 0.1 1g
let loop = -v(vcm)/v(xdut.vcm_fb)
wrdata loop_high.dat real(loop) imag(loop)

* TOP_RST LOW
alter vtop_rst dc = 0
alter vsample dc = 0
ac dec 40 0.1 1g
let loop = -v(vcm)/v(xdut.vcm_fb)
wrdata loop_low.dat real(loop) imag(loop)
.endc
.end
