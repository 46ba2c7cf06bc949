bandtag-sar power: analog supply and reference power over two conversions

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
* a mid-scale input that toggles most bits
vlevel vin_source 0 pwl(0 {0.333984*vref} 23.505u {0.333984*vref} 23.515u {0.666016*vref})
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* LOGIC
.include benches/logic.inc

.control
set num_threads=1
save i(vdd) i(vref_source) v(vdd) v(vref_source)
* Steps are held to 5 ns, as in the Vcm buffer's own wake-up bench. The buffer's wake-up latch
* releases whenever its stage balances, not at a clock edge, and a release inside a step of 100 ns,
* and once of 20 ns (the droop deck at ff_hot), stopped runs on "timestep too small".
tran 0.5u 34u 0 5n uic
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
