bandtag-sar testmode: code-128 threshold by conversions and by the test-mode frame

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
vclk clk 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)

* TESTER
* The tester runs with the logic in one co-simulation and bisects the input in steps of 1/256 LSB.
* ngspice cuts trtol to 1 once XSPICE devices are present; it is set back to its default, and
* gear is used as in the levels deck.
.option trtol=7 xtrtol=7 method=gear
abridge_in [clk en dp dn] [clk_d en_d dp_d dn_d] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* Each edge of the logic's clock and enable is a breakpoint, as in benches/logic.inc.
abridge_edges [clk_d en_d] [clk_edge en_edge] to_edge
.model to_edge dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
acontrol [clk_d en_d dp_d dn_d]
+ [sample_d top_rst_d latch_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d decision_d
+ level15_d level14_d level13_d level12_d level11_d level10_d level9_d level8_d
+ level7_d level6_d level5_d level4_d level3_d level2_d level1_d level0_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/testmode_cosim.vvp"] delay=10p
abridge_out [sample_d top_rst_d latch_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d decision_d
+ level15_d level14_d level13_d level12_d level11_d level10_d level9_d level8_d
+ level7_d level6_d level5_d level4_d level3_d level2_d level1_d level0_d]
+ [sample_in top_rst_in latch_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in code0_in
+ valid decision
+ level15 level14 level13 level12 level11 level10 level9 level8
+ level7 level6 level5 level4 level3 level2 level1 level0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
bvin vin_source 0 v={vref/(256*256*vdd)}*(32768*v(level15) + 16384*v(level14) + 8192*v(level13) + 4096*v(level12) + 2048*v(level11) + 1024*v(level10) + 512*v(level9) + 256*v(level8) + 128*v(level7) + 64*v(level6) + 32*v(level5) + 16*v(level4) + 8*v(level3) + 4*v(level2) + 2*v(level1) + 1*v(level0))
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

.control
set num_threads=1
save v(valid) v(decision)
* Steps are held to 5 ns, as in the Vcm buffer's own wake-up bench. The buffer's wake-up latch
* releases whenever its stage balances, not at a clock edge, and a release inside a step of 100 ns,
* and once of 20 ns (the droop deck at ff_hot), stopped runs on "timestep too small".
tran 0.5u 187u 0 5n uic
rusage all
.endc
.end
