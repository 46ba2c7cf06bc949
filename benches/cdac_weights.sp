cdac bit weights and top-plate parasitics from the top-plate steps

.csparam vref_value={vref}

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20

* TOP PLATES
* vtop floats on a 1 Gohm bleed to the Vcm level, which moves it by under 1 uV within a step.
* vcmh is held through 1 kohm, as the sampler's buffer holds it, and steps by 100 mV at 9 us.
vcm_source vcm_source 0 0.45
rbleed vtop vcm_source 1g
vcmh_source vcmh_source 0 pwl(0 0.45 9u 0.45 9.002u 0.55)
rcmh vcmh_source vcmh 1k

* CONTROLS THROUGH KIT BUFFERS
* sample stays low, so the switches follow the codes. Each bit is set alone for 0.5 us in turn.
vsample sample_in 0 0
xsample sample sample_in vdd 0 sg13g2_buf_1
vcode0 code_in0 0 pwl(0 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0)
vcode1 code_in1 0 pwl(0 0 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0)
vcode2 code_in2 0 pwl(0 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0)
vcode3 code_in3 0 pwl(0 0 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0)
vcode4 code_in4 0 pwl(0 0 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0)
vcode5 code_in5 0 pwl(0 0 6u 0 6.002u {vdd} 6.5u {vdd} 6.502u 0)
vcode6 code_in6 0 pwl(0 0 7u 0 7.002u {vdd} 7.5u {vdd} 7.502u 0)
vcode7 code_in7 0 pwl(0 0 8u 0 8.002u {vdd} 8.5u {vdd} 8.502u 0)
xcode0 code0 code_in0 vdd 0 sg13g2_buf_1
xcode1 code1 code_in1 vdd 0 sg13g2_buf_1
xcode2 code2 code_in2 vdd 0 sg13g2_buf_1
xcode3 code3 code_in3 vdd 0 sg13g2_buf_1
xcode4 code4 code_in4 vdd 0 sg13g2_buf_1
xcode5 code5 code_in5 vdd 0 sg13g2_buf_1
xcode6 code6 code_in6 vdd 0 sg13g2_buf_1
xcode7 code7 code_in7 vdd 0 sg13g2_buf_1

* ARRAY
xdut vdd 0 vref bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vtop vcmh
+ code0 code1 code2 code3 code4 code5 code6 code7 sample cdac

.control
set num_threads=1
set unit = "_mv"
save v(vtop) v(vcmh)
tran 1n 9.5u

* STEPS
* Each step is read 50 ns before its edge and 400 ns after it.
let bit = 0
while bit lt 8
  let edge = 1u + bit*1u
  let before = edge - 50n
  let after = edge + 400n
  meas tran top_before find v(vtop) at=$&before
  meas tran top_after find v(vtop) at=$&after
  let step_mv = (top_after - top_before)*1e3
  echo "step$&bit$unit = $&step_mv"
  let bit = bit + 1
end
meas tran top_before find v(vtop) at=8.95u
meas tran top_after find v(vtop) at=9.4u
meas tran cmh_before find v(vcmh) at=8.95u
meas tran cmh_after find v(vcmh) at=9.4u
let vtop_step_mv = (top_after - top_before)*1e3
let vcmh_step_mv = (cmh_after - cmh_before)*1e3
echo "vcmh_coupling_mv = $&vtop_step_mv"
echo "vcmh_step_mv = $&vcmh_step_mv"
echo "vref_v = $&vref_value"
rusage all
.endc
.end
