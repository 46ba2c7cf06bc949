bandtag-sar powerdown: supply and reference current with en low, the logic on transistors

* SUPPLIES AND BENCH SOURCES
* The supplies ramp up from zero in 20 ns pieces and the run skips the operating point, as in the
* decks with the logic in d_cosim. Each corner of a pwl is a breakpoint.
vdd vdd 0 pwl(0 0 20n {0.05*vdd} 40n {0.1*vdd} 60n {0.15*vdd} 80n {0.2*vdd} 100n {0.25*vdd} 120n {0.3*vdd} 140n {0.35*vdd} 160n {0.4*vdd} 180n {0.45*vdd} 200n {0.5*vdd}
+ 220n {0.55*vdd} 240n {0.6*vdd} 260n {0.65*vdd} 280n {0.7*vdd} 300n {0.75*vdd} 320n {0.8*vdd} 340n {0.85*vdd} 360n {0.9*vdd} 380n {0.95*vdd} 400n {vdd})
vref_source vref_source 0 pwl(0 0 20n {0.05*vref} 40n {0.1*vref} 60n {0.15*vref} 80n {0.2*vref} 100n {0.25*vref} 120n {0.3*vref} 140n {0.35*vref} 160n {0.4*vref} 180n {0.45*vref} 200n {0.5*vref}
+ 220n {0.55*vref} 240n {0.6*vref} 260n {0.65*vref} 280n {0.7*vref} 300n {0.75*vref} 320n {0.8*vref} 340n {0.85*vref} 360n {0.9*vref} 380n {0.95*vref} 400n {vref})
rref vref_source vref 20
ven en 0 0
vtest test 0 0
vscan scan_in 0 0
vclk clk_source 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clk_source clk 1k
xwire_clk clk 0 cparasitic c=10f
vlevel vin_source 0 {0.5*vref}
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* LOGIC
* The routed logic on the kit's cell netlists, fed through the logic supply switch. The clock
* keeps running while en is low, as the interface allows, and data, valid and decision load
* 10 fF each.
xswitch vdd 0 en clk vdd_logic en_logic clk_logic logic_switch
.include cells/sar_ctrl_routed.spice
xlogic clk_logic code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ data0 data1 data2 data3 data4 data5 data6 data7 decision dn dp en_logic latch_in sample_in scan_in
+ test top_rst_in valid vdd_logic 0 sar_ctrl
xwire_data0 data0 0 cparasitic c=10f
xwire_data1 data1 0 cparasitic c=10f
xwire_data2 data2 0 cparasitic c=10f
xwire_data3 data3 0 cparasitic c=10f
xwire_data4 data4 0 cparasitic c=10f
xwire_data5 data5 0 cparasitic c=10f
xwire_data6 data6 0 cparasitic c=10f
xwire_data7 data7 0 cparasitic c=10f
xwire_valid valid 0 cparasitic c=10f
xwire_decision decision 0 cparasitic c=10f

.control
set num_threads=1
save i(vdd) i(vref_source)
* Steps are held to 100 ns. The trapezoidal rule stopped on "timestep too small" at ss_cold
* when a fast event came after a longer step, as at the wake-up release of the Vcm buffer with
* vin at full scale.
tran 0.5u 20u 0 100n uic
meas tran supply_current avg i(vdd) from=10u to=20u
meas tran reference_current avg i(vref_source) from=10u to=20u
let supply_na = -(supply_current + reference_current)*1e9
echo "supply_na = $&supply_na"
rusage all
.endc
.end
