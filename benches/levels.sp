bandtag-sar levels: 16 conversions on the alternating staircase

* SUPPLIES, CLOCK AND STAIRCASE
.include benches/supplies.inc
.include benches/staircase.inc
vasync async_en 0 0

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn
+ wake_in go_in done settled sar_adc

* LOGIC
.include benches/logic.inc

.control
set num_threads=1
save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
* Steps are held to 5 ns, as in the Vcm buffer's own wake-up bench. The buffer's wake-up latch
* releases whenever its stage balances, not at a clock edge, and a release inside a step of 100 ns,
* and once of 20 ns (the droop deck at ff_hot), stopped runs on "timestep too small".
tran 0.5u 164.5u 0 5n uic
linearize v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels.dat v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
rusage all
.endc
.end
