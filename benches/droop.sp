bandtag-sar droop: conversions while the supply droops from 1.32 to 1.08 V and returns

* SUPPLIES AND BENCH SOURCES
* The supplies ramp up from zero and the run skips the operating point, which does not converge
* at ss_cold with the logic's bridges in place.
* The supply falls in cycles 3 to 5 of the second conversion and rises in the same cycles of the fourth.
vdd vdd 0 pwl(0 0 400n 1.32 16.5u 1.32 18.5u 1.08 36.5u 1.08 38.5u 1.32)
vref_source vref_source 0 pwl(0 0 400n {vref})
rref vref_source vref 20
ven en 0 pwl(0 0 1u 0 1.002u 1.32)
vtest test 0 0
vscan scan_in 0 0
vclk clk 0 pulse(0 1.2 500n 2n 2n 498n 1u)

vlevel vin_source 0 pwl(0 {0.138672*vref}
+ 13.505u {0.138672*vref} 13.515u {0.861328*vref}
+ 23.505u {0.861328*vref} 23.515u {0.466797*vref}
+ 33.505u {0.466797*vref} 33.515u {0.533203*vref}
+ 43.505u {0.533203*vref} 43.515u {0.205078*vref})
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* LOGIC
.include benches/logic.inc


* A current tolerance of 10 pA instead of 1 pA. With the preamplifier's sink loads and the Vcm
* buffer's boost, the run at ss_cold stopped on "timestep too small" at vref at 6.85 us in a whole
* CI run. With 10 pA every code is exact at tt, ss_cold and ff_hot.
.option abstol=1e-11
.control
set num_threads=1
save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
* Steps are held to 5 ns, as in the Vcm buffer's own wake-up bench. The buffer's wake-up latch
* releases whenever its stage balances, not at a clock edge, and a release inside a step of 100 ns,
* and once of 20 ns (the droop deck at ff_hot), stopped runs on "timestep too small".
tran 0.5u 54.5u 0 5n uic
linearize v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata droop.dat v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
rusage all
.endc
.end
