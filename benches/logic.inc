* LOGIC IN D_COSIM
* The logic is compiled by make into build/sar_ctrl.vvp. Its clock and reset come through the
* logic supply switch of the macro, and AND gates inside sar_adc hold its outputs low with en.
xlogic_switch vdd 0 en clk vdd_logic en_logic clk_logic logic_switch
* The logic draws nothing from vdd_logic in d_cosim. 44 Mohm stands in for the routed logic's
* leakage at 27 C (about 27 nA), so that a header left off cannot float vdd_logic up on its own
* leakage. The logic's switching current is not drawn here; the flow gives its power.
rlogic_leakage vdd_logic 0 44meg

* ngspice cuts trtol to 1 once XSPICE devices are present, which more than doubles the time
* points of a conversion, so the truncation tolerance is set back to the ngspice default. The
* trapezoidal rule is about 45% faster, but it stopped on "timestep too small" at vref near the
* first sample in three of eight mismatch samples and in the power deck at tt, so gear is used.
.option trtol=7 xtrtol=7 method=gear
* One sample of eight still stopped with gear, at vref late in the run. A 1 Tohm shunt on every
* node, as in the offset deck, moves no node by more than microvolts over a conversion.
.option rshunt=1e12
abridge_in [clk_logic en_logic test scan_in dp dn] [clk_d en_d test_d scan_in_d dp_d dn_d] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* Each edge of the logic's clock and enable is made a breakpoint, so that an analog step ends
* exactly where the logic answers it. d_cosim cuts a step back to 3.3 ps past the instant that the
* logic answered, and when the truncation error shortened that retried step again, XSPICE accepted
* a time a few ps before the logic's, and the Icarus shim printed "time reversal".
abridge_edges [clk_d en_d] [clk_edge en_edge] to_edge
.model to_edge dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p

acontrol [clk_d en_d test_d scan_in_d dp_d dn_d]
+ [sample_d top_rst_d latch_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d decision_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay=10p

abridge_out [sample_d top_rst_d latch_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d decision_d]
+ [sample_in top_rst_in latch_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in code0_in
+ data7 data6 data5 data4 data3 data2 data1 data0 valid decision] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
