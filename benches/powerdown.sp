bandtag-sar powerdown: supply and reference current with en low

* SUPPLIES AND BENCH SOURCES
* The supplies ramp up from zero and the run skips the operating point, which does not converge
* at ss_cold with the logic's bridges in place.
vdd vdd 0 pwl(0 0 400n {vdd})
vref_source vref_source 0 pwl(0 0 400n {vref})
rref vref_source vref 20
ven en 0 0
vtest test 0 0
vscan scan_in 0 0
vclk clk 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
vlevel vin_source 0 {0.5*vref}
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* LOGIC
.include benches/logic.inc

.control
set num_threads=1
save i(vdd) i(vref_source)
tran 0.5u 20u uic
meas tran supply_current avg i(vdd) from=10u to=20u
meas tran reference_current avg i(vref_source) from=10u to=20u
let supply_na = -(supply_current + reference_current)*1e9
echo "supply_na = $&supply_na"
.endc
.end
