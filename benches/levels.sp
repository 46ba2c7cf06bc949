bandtag-sar levels: 16 conversions on the alternating staircase

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20
ven en 0 pwl(0 0 200n 0 202n {vdd})
vtest test 0 0
vscan scan_in 0 0
vclk clk 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)

* Each level sits at the centre of its code; the input moves just after sampling starts.
vlevel vin_source 0 pwl(0 {0.005859*vref}
+ 12.505u {0.005859*vref} 12.515u {0.994141*vref}
+ 22.505u {0.994141*vref} 22.515u {0.072266*vref}
+ 32.505u {0.072266*vref} 32.515u {0.927734*vref}
+ 42.505u {0.927734*vref} 42.515u {0.138672*vref}
+ 52.505u {0.138672*vref} 52.515u {0.861328*vref}
+ 62.505u {0.861328*vref} 62.515u {0.205078*vref}
+ 72.505u {0.205078*vref} 72.515u {0.794922*vref}
+ 82.505u {0.794922*vref} 82.515u {0.267578*vref}
+ 92.505u {0.267578*vref} 92.515u {0.732422*vref}
+ 102.505u {0.732422*vref} 102.515u {0.333984*vref}
+ 112.505u {0.333984*vref} 112.515u {0.666016*vref}
+ 122.505u {0.666016*vref} 122.515u {0.400391*vref}
+ 132.505u {0.400391*vref} 132.515u {0.599609*vref}
+ 142.505u {0.599609*vref} 142.515u {0.466797*vref}
+ 152.505u {0.466797*vref} 152.515u {0.533203*vref})
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* LOGIC
.include benches/logic.inc

.control
set num_threads=1
save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 0.5u 163.5u
linearize v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels.dat v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
rusage all
.endc
.end
