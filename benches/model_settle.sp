bandtag-sar model_settle: MSB settling time constant for the model

* SUPPLIES AND BENCH SOURCES
* The supplies ramp from zero and the run skips the operating point, which did not converge at
* ss_cold once the preamplifier had its sink loads (NaN from the rhigh loads' thermal nodes). The
* trial starts 10 us after en, when the bias and the Vcm buffer have woken, and only the last
* 3.5 us are kept, so the record is the one that an operating point would have given.
vdd vdd 0 pwl(0 0 100n {vdd})
vref_source vref_source 0 pwl(0 0 100n {vref})
rref vref_source vref 20
ven en 0 pwl(0 0 200n 0 202n {vdd})

* One frame as the logic drives it: two cycles of sampling from 0.5 us, then sample and top_rst
* fall and the MSB code rises at 2.5 us. The latch clock stays low, so the preamplifier loads
* vtop and vcmh as it does before the first decision.
vsample sample_in 0 pwl(0 0 10.5u 0 10.502u {vdd} 12.5u {vdd} 12.502u 0)
vtop_rst top_rst_in 0 pwl(0 0 10.5u 0 10.502u {vdd} 12.5u {vdd} 12.502u 0)
vlatch latch_in 0 0
vcode7 code7_in 0 pwl(0 0 12.5u 0 12.502u {vdd})
vcode6 code6_in 0 0
vcode5 code5_in 0 0
vcode4 code4_in 0 0
vcode3 code3_in 0 0
vcode2 code2_in 0 0
vcode1 code1_in 0 0
vcode0 code0_in 0 0

* INPUT
* Every bottom plate samples 0 V, so the MSB trial moves vtop by the full MSB step.
vin_source vin_source 0 0
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* The same 1 Tohm shunt as the offset bench, for the operating point at ss_cold.
.option rshunt=1e12


.control
set num_threads=1
save v(xadc.vtop) v(xadc.sample) v(xadc.bp7)
* Steps of up to 1 ns, where the settling row's deck takes 0.1 ns, because the model needs only
* the time constant, and the run costs a fraction of the CPU.
tran 1n 13.5u 10u uic
wrdata settle.dat v(xadc.vtop) v(xadc.sample)
meas tran holdoff trig v(xadc.sample) val=0.5 fall=1 targ v(xadc.bp7) val=0.3 rise=1
let holdoff_ns = holdoff * 1e9
echo "holdoff_ns = $&holdoff_ns"
rusage all
.endc
.end
