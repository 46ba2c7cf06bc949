bandtag-sar levels in the asynchronous mode: 16 conversions on the alternating staircase

* SUPPLIES, CLOCK AND STAIRCASE
.include benches/supplies.inc
.include benches/staircase.inc
vasync async_en vdd 0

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
* The same 5 ns step limit as the ten-clock deck.
tran 0.5u 164.5u 0 5n uic
wrdata window.dat v(xadc.sample) v(wake_in)
linearize v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels.dat v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
rusage all
.endc
.end
