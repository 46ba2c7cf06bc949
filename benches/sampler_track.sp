bandtag-sar sampler_track: tracking delay of the bottom-plate lines over the input range

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20
ven en 0 {vdd}
vsample sample 0 {vdd}
vtop_rst top_rst 0 {vdd}
* A staircase of 25 mV steps, each held 1.2 us so that the Vcm loop settles.
vin_source vin_source 0 pwl(0 0
+ 1.2u {0*vref} 1.201u {0.025*vref}
+ 2.4u {0.025*vref} 2.401u {0.05*vref}
+ 3.6u {0.05*vref} 3.601u {0.075*vref}
+ 4.8u {0.075*vref} 4.801u {0.1*vref}
+ 6u {0.1*vref} 6.001u {0.125*vref}
+ 7.2u {0.125*vref} 7.201u {0.15*vref}
+ 8.4u {0.15*vref} 8.401u {0.175*vref}
+ 9.6u {0.175*vref} 9.601u {0.2*vref}
+ 10.8u {0.2*vref} 10.801u {0.225*vref}
+ 12u {0.225*vref} 12.001u {0.25*vref}
+ 13.2u {0.25*vref} 13.201u {0.275*vref}
+ 14.4u {0.275*vref} 14.401u {0.3*vref}
+ 15.6u {0.3*vref} 15.601u {0.325*vref}
+ 16.8u {0.325*vref} 16.801u {0.35*vref}
+ 18u {0.35*vref} 18.001u {0.375*vref}
+ 19.2u {0.375*vref} 19.201u {0.4*vref}
+ 20.4u {0.4*vref} 20.401u {0.425*vref}
+ 21.6u {0.425*vref} 21.601u {0.45*vref}
+ 22.8u {0.45*vref} 22.801u {0.475*vref}
+ 24u {0.475*vref} 24.001u {0.5*vref}
+ 25.2u {0.5*vref} 25.201u {0.525*vref}
+ 26.4u {0.525*vref} 26.401u {0.55*vref}
+ 27.6u {0.55*vref} 27.601u {0.575*vref}
+ 28.8u {0.575*vref} 28.801u {0.6*vref}
+ 30u {0.6*vref} 30.001u {0.625*vref}
+ 31.2u {0.625*vref} 31.201u {0.65*vref}
+ 32.4u {0.65*vref} 32.401u {0.675*vref}
+ 33.6u {0.675*vref} 33.601u {0.7*vref}
+ 34.8u {0.7*vref} 34.801u {0.725*vref}
+ 36u {0.725*vref} 36.001u {0.75*vref}
+ 37.2u {0.75*vref} 37.201u {0.775*vref}
+ 38.4u {0.775*vref} 38.401u {0.8*vref}
+ 39.6u {0.8*vref} 39.601u {0.825*vref}
+ 40.8u {0.825*vref} 40.801u {0.85*vref}
+ 42u {0.85*vref} 42.001u {0.875*vref}
+ 43.2u {0.875*vref} 43.201u {0.9*vref}
+ 44.4u {0.9*vref} 44.401u {0.925*vref}
+ 45.6u {0.925*vref} 45.601u {0.95*vref}
+ 46.8u {0.95*vref} 46.801u {0.975*vref}
+ 48u {0.975*vref} 48.001u {1*vref} 49.2u {1*vref})
rin vin_source vin 1k

* BIAS GENERATOR AND COMPARATOR
.include benches/vcm_neighbours.inc

* VCM BUFFER, SAMPLER AND ARRAY
* sample stays high, so the array's switches stay off.
xvcm vdd 0 vref en ibias_vcm top_rst vcm vcm_buffer
xdut vdd 0 vin bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh vcm sample top_rst sampler
xcdac vdd 0 vref bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh 0 0 0 0 0 0 0 0 sample cdac

* The run stays in a sampling phase, where the sink's gate floats. This 1 Gohm resistor gives it
* its bias in the operating point, as the reset phase does in the converter.
rhold xvcm.gn xvcm.vbs 1g

* WIRING
xwire_vtop vtop 0 cparasitic c=20f
xwire_vcmh vcmh 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=10f
xwire_ibias_vcm ibias_vcm 0 cparasitic c=20f
xwire_vin vin 0 cparasitic c=30f

.control
set num_threads=1
save v(vin_source) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8)
tran 0.5n 49.2u 0 2n
wrdata track.dat v(vin_source) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8)
.endc
.end
