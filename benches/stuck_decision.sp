bandtag-sar stuck decision: the logic loses done from the fourth trial of the second conversion

* SUPPLIES AND CLOCK
.include benches/supplies.inc
vasync async_en vdd 0

* INPUT
* Codes 220, 138 and 75 at their centres. The stuck trial is bit 4 of 138, whose bits above it
* lie at least 10 LSB from their trial levels.
vlevel vin_source 0 pwl(0 {0.861328*vref}
+ 13.505u {0.861328*vref} 13.515u {0.541016*vref}
+ 23.505u {0.541016*vref} 23.515u {0.294922*vref})
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn
+ wake_in go_in done_comparator settled sar_adc

* STUCK DONE
* The window opens after the first word and closes after the second. Inside it, three falls of the
* comparator's done (the decisions of bits 7, 6 and 5) set the chain, and from then on done into
* the logic is held low, so the trial of bit 4 never completes. The gate opens and closes while
* done is low, so it makes no edge of its own.
vstuck stuck_window 0 pwl(0 0 14u 0 14.01u {vdd} 24u {vdd} 24.01u 0)
abridge_stuck [stuck_window done_comparator] [window_d done_comparator_d] stuck_digital
.model stuck_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
ainvert_window window_d clear_d stuck_inverter
ainvert_done done_comparator_d done_fall_d stuck_inverter
.model stuck_inverter d_inverter rise_delay=10p fall_delay=10p
acount_first window_d done_fall_d NULL clear_d counted_one_d NULL stuck_flop
acount_second counted_one_d done_fall_d NULL clear_d counted_two_d NULL stuck_flop
acount_third counted_two_d done_fall_d NULL clear_d stuck_d pass_d stuck_flop
.model stuck_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p
abridge_pass [pass_d] [pass] pass_analog
.model pass_analog dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
bdone done 0 v=v(done_comparator)*v(pass)

* LOGIC
.include benches/logic.inc

.control
set num_threads=1
save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(done) v(done_comparator)
* The same 5 ns step limit as the levels decks.
tran 0.5u 34.5u 0 5n uic
wrdata handshake.dat v(done) v(done_comparator) v(valid)
linearize v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata levels.dat v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
rusage all
.endc
.end
