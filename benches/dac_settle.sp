DAC MSB settling with the sampler, the Vcm buffer and the comparator attached

* SUPPLIES AND BENCH SOURCES
* The supplies ramp from zero and the run skips the operating point, which did not converge at
* ss_cold once the preamplifier had its sink loads (NaN from the rhigh loads' thermal nodes). The
* first frame starts 10 us after en, when the bias and the Vcm buffer have woken, and the record
* is kept from there, so it is the one that an operating point would have given.
vdd vdd 0 pwl(0 0 100n {vdd})
vref_source vref_source 0 pwl(0 0 100n {vref})
rref vref_source vref 20
ven en 0 pwl(0 0 200n 0 202n {vdd})

* Four frames as the logic drives them: two cycles of sampling, then sample and top_rst fall and
* the MSB code rises, and 1.2 us later the next frame starts. The latch clock stays low, so the
* preamplifier loads vtop and vcmh as it does before the first decision.
vsample sample_in 0 pwl(0 0 10.5u 0 10.502u {vdd} 12.5u {vdd} 12.502u 0
+ 13.7u 0 13.702u {vdd} 15.7u {vdd} 15.702u 0
+ 16.9u 0 16.902u {vdd} 18.9u {vdd} 18.902u 0
+ 20.1u 0 20.102u {vdd} 22.1u {vdd} 22.102u 0)
vtop_rst top_rst_in 0 pwl(0 0 10.5u 0 10.502u {vdd} 12.5u {vdd} 12.502u 0
+ 13.7u 0 13.702u {vdd} 15.7u {vdd} 15.702u 0
+ 16.9u 0 16.902u {vdd} 18.9u {vdd} 18.902u 0
+ 20.1u 0 20.102u {vdd} 22.1u {vdd} 22.102u 0)
vlatch latch_in 0 0
vcode7 code7_in 0 pwl(0 0 12.5u 0 12.502u {vdd} 13.7u {vdd} 13.702u 0
+ 15.7u 0 15.702u {vdd} 16.9u {vdd} 16.902u 0
+ 18.9u 0 18.902u {vdd} 20.1u {vdd} 20.102u 0
+ 22.1u 0 22.102u {vdd})
vcode6 code6_in 0 0
vcode5 code5_in 0 0
vcode4 code4_in 0 0
vcode3 code3_in 0 0
vcode2 code2_in 0 0
vcode1 code1_in 0 0
vcode0 code0_in 0 0

* INPUT
* The frames sample 0 V and full scale, where the MSB trial throws vtop up and down by the whole
* MSB step, then 2 LSB below and above vref/2, which leave vtop near vcmh 4 LSB apart. Each level
* is set 10 ns after its frame starts sampling.
vin_source vin_source 0 pwl(0 0 13.71u 0 13.712u {vref}
+ 16.91u {vref} 16.912u {vref/2 - 2*vref/256}
+ 20.11u {vref/2 - 2*vref/256} 20.112u {vref/2 + 2*vref/256})
rin vin_source vin 1k

* CONVERTER
.include cells/sar_adc.spice
xadc vdd 0 vref vin en sample_in top_rst_in latch_in
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in dp dn sar_adc

* The same 1 Tohm shunt as the offset bench, for the operating point at ss_cold.
.option rshunt=1e12


.control
set num_threads=1
save v(xadc.vtop) v(xadc.sample) v(xadc.bp7) v(xadc.vcmh)
* Steps are held to 1 ns, not to the 0.1 ns print step that ngspice takes as the limit when none
* is given: at 0.1 ns over 13.5 us the run took about 1770 s at ss_cold and 85 C in a loaded CI
* run, and did not finish in 30 minutes at any of the six crossings.
tran 0.1n 23.2u 10u 1n uic
wrdata settle.dat v(xadc.vtop) v(xadc.sample) v(xadc.vcmh)
meas tran holdoff trig v(xadc.sample) val=0.5 fall=1 targ v(xadc.bp7) val=0.3 rise=1
let holdoff_ns = holdoff * 1e9
echo "holdoff_ns = $&holdoff_ns"
rusage all
.endc
.end
