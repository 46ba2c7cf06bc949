bandtag-sar power in the asynchronous mode: analog supply and reference power over two conversions

* SUPPLIES AND CLOCK
.include benches/supplies.inc
vasync async_en vdd 0
* a mid-scale input that toggles most bits
vlevel vin_source 0 pwl(0 {0.333984*vref} 23.505u {0.333984*vref} 23.515u {0.666016*vref})
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn
+ wake_in go_in done settled sar_adc

* LOGIC
.include benches/logic.inc

.control
set num_threads=1
save i(vdd) i(vref_source) v(vdd) v(vref_source)
* Steps are held to 2 ns. With the 5 ns of the ten-clock deck this deck once stopped at tt on
* "timestep too small", less than a nanosecond after done of its last decision, while the lines
* that done clears were still ramping. The stop came from the logic's co-simulation, not from the
* circuit, which ran on through the same edges without the logic's bridges.
tran 0.5u 34u 0 2n uic
meas tran supply_current avg i(vdd) from=13.5u to=33.5u
meas tran reference_current avg i(vref_source) from=13.5u to=33.5u
meas tran supply_voltage avg v(vdd) from=13.5u to=33.5u
meas tran reference_voltage avg v(vref_source) from=13.5u to=33.5u
let analog_power = -(supply_current*supply_voltage + reference_current*reference_voltage)*1e6
let supply_ua = -supply_current*1e6
let reference_ua = -reference_current*1e6
echo "analog_uw = $&analog_power"
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"
rusage all
.endc
.end
