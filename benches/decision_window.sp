bandtag-sar decision window in the asynchronous mode: three conversions

* SUPPLIES AND CLOCK
.include benches/supplies.inc
vasync async_en vdd 0

* Zero scale and full scale saturate the preamplifier on most trials, and the centre of code 127
* leaves half an LSB on the MSB and on every later trial, the slowest decisions of the range.
vlevel vin_source 0 pwl(0 {0.005859*vref}
+ 13.505u {0.005859*vref} 13.515u {0.994141*vref}
+ 23.505u {0.994141*vref} 23.515u {0.498047*vref})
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
save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xadc.sample) v(wake_in)
* The same 5 ns step limit as the levels decks.
tran 0.5u 34.5u 0 5n uic
wrdata window.dat v(xadc.sample) v(wake_in)
linearize v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels.dat v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
rusage all
.endc
.end
