bandtag-sar levels: 16 conversions on the alternating staircase

* SUPPLIES AND BENCH SOURCES
* The supplies ramp up from zero and the run skips the operating point, which does not converge
* at ss_cold with the logic's bridges in place. Each ramp is cut into 20 ns pieces, because the
* trapezoidal rule took steps of 50 ns on a whole ramp while every device was off and then stopped
* on "timestep too small" at ss_cold for some input levels. Each corner of a pwl is a breakpoint.
vdd vdd 0 pwl(0 0 20n {0.05*vdd} 40n {0.1*vdd} 60n {0.15*vdd} 80n {0.2*vdd} 100n {0.25*vdd} 120n {0.3*vdd} 140n {0.35*vdd} 160n {0.4*vdd} 180n {0.45*vdd} 200n {0.5*vdd}
+ 220n {0.55*vdd} 240n {0.6*vdd} 260n {0.65*vdd} 280n {0.7*vdd} 300n {0.75*vdd} 320n {0.8*vdd} 340n {0.85*vdd} 360n {0.9*vdd} 380n {0.95*vdd} 400n {vdd})
vref_source vref_source 0 pwl(0 0 20n {0.05*vref} 40n {0.1*vref} 60n {0.15*vref} 80n {0.2*vref} 100n {0.25*vref} 120n {0.3*vref} 140n {0.35*vref} 160n {0.4*vref} 180n {0.45*vref} 200n {0.5*vref}
+ 220n {0.55*vref} 240n {0.6*vref} 260n {0.65*vref} 280n {0.7*vref} 300n {0.75*vref} 320n {0.8*vref} 340n {0.85*vref} 360n {0.9*vref} 380n {0.95*vref} 400n {vref})
rref vref_source vref 20
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vtest test 0 0
vscan scan_in 0 0
vclk clk 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)

* Each level sits at the centre of its code; the input moves just after sampling starts.
vlevel vin_source 0 pwl(0 {0.005859*vref}
+ 13.505u {0.005859*vref} 13.515u {0.994141*vref}
+ 23.505u {0.994141*vref} 23.515u {0.072266*vref}
+ 33.505u {0.072266*vref} 33.515u {0.927734*vref}
+ 43.505u {0.927734*vref} 43.515u {0.138672*vref}
+ 53.505u {0.138672*vref} 53.515u {0.861328*vref}
+ 63.505u {0.861328*vref} 63.515u {0.205078*vref}
+ 73.505u {0.205078*vref} 73.515u {0.794922*vref}
+ 83.505u {0.794922*vref} 83.515u {0.267578*vref}
+ 93.505u {0.267578*vref} 93.515u {0.732422*vref}
+ 103.505u {0.732422*vref} 103.515u {0.333984*vref}
+ 113.505u {0.333984*vref} 113.515u {0.666016*vref}
+ 123.505u {0.666016*vref} 123.515u {0.400391*vref}
+ 133.505u {0.400391*vref} 133.515u {0.599609*vref}
+ 143.505u {0.599609*vref} 143.515u {0.466797*vref}
+ 153.505u {0.466797*vref} 153.515u {0.533203*vref})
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
* Steps are held to 5 ns, as in the Vcm buffer's own wake-up bench. The buffer's wake-up latch
* releases whenever its stage balances, not at a clock edge, and a release inside a step of 100 ns,
* and once of 20 ns (the droop deck at ff_hot), stopped runs on "timestep too small".
tran 0.5u 164.5u 0 5n uic
linearize v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels.dat v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
rusage all
.endc
.end
