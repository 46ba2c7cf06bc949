comparator input offset from a slow ramp

.csparam vdd_value={vdd}

* BIAS FEED
* ibias comes from the VGS/R generator, as in the converter. Its second output carries the
* Vcm buffer's receiving diode.
ven en 0 {vdd}
xbias vdd 0 en ibias ibias_vcm bias_vgsr
xcbiaswire ibias 0 cparasitic c=20f
xload_vcm ibias_vcm ibias_vcm 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
* clk comes through a kit buffer and the latch line's wire, as in the converter. The source's
* 5 ns edges are sharpened by the buffer; with 2 ns edges the ff_hot run stopped inside it.
vclk clk_in 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
xbufclk clk clk_in vlogic 0 sg13g2_buf_2
xclkwire clk 0 cparasitic c=15f

* INPUTS
* vtop - vcmh first rises from -4 mV to +4 mV at 0.5 mV per decision, which places the threshold
* within 0.25 mV. The measured ramp, which benches/comparator_offset_post.py reads, then rises
* from 1 mV below that place to 1 mV above and falls back at 0.1 mV per decision. The control
* block below sets it. The source has four points, as many as that ramp gives it.
vtopsrc topsrc 0 pwl(0 0.446 1u 0.446 17u 0.454 41u 0.454)
rtop topsrc vtop 10k
ctop vtop 0 1.6p
vcmhsrc cmhsrc 0 0.45
* 10k on vcmh gives it the time constant of vtop with the comparator's 1.14 pF inside.
rcmh cmhsrc vcmh 10k
ccmh vcmh 0 0.4p

* DEVICE AND LOAD
xdut vdd 0 vtop vcmh ibias clk dp dn comparator
xloadp qp dp vlogic 0 sg13g2_inv_1
xloadn qn dn vlogic 0 sg13g2_inv_1

* Runs with a largest step of 2 ns stalled with a too-small timestep at fixed clk edges in some
* mismatch samples. The 0.5 ns step of the timing deck and a shunt on every node let them finish.
* A 1 Gohm shunt still left one of eight samples stopped at ibias; 1 Tohm ran all eight.
.option rshunt=1e12

* At ff_hot_low_supply the latch's decisions near its threshold came out non-monotonic in the
* input with reltol at 1e-4, while every latch node sat within 1 uV of the same value before each
* edge. reltol at 1e-5, 1e-6 or steps of 0.1 ns agree on one change a ramp, at about the same cost.
.option reltol=1e-5

.control
set num_threads=1
save v(clk) v(dp) v(dn) v(vtop) v(vcmh)
let half = 0.5*vdd_value

* COARSE RAMP
* Decisions are read 400 ns after each rising clk edge and the input 2 ns before it, as
* benches/comparator_offset_post.py reads them. Any edge without a clean pair of logic levels,
* or a ramp without exactly one change of decision, leaves the measured ramp unrun, so the
* post script finds no data and the run fails.
tran 0.1n 17.5u 0 0.5n
let failed = 0
let changes = 0
let coarse = 0
let previous_top = -1
let previous_input = 0
let edge_number = 0
repeat 17
  let edge = 0.5u + 1u*edge_number
  let read_at = edge + 0.4u
  let input_at = edge - 2n
  let dp_read = -1
  let dn_read = -1
  let top_in = -1
  let cmh_in = -1
  meas tran dp_read find v(dp) at=$&read_at
  meas tran dn_read find v(dn) at=$&read_at
  meas tran top_in find v(vtop) at=$&input_at
  meas tran cmh_in find v(vcmh) at=$&input_at
  let top_high = dn_read gt half
  if top_high eq (dp_read gt half)
    echo "Error: dp and dn agree after the coarse ramp's edge at $&edge s"
    let failed = 1
    break
  end
  let input = top_in - cmh_in
  if (previous_top ge 0) & (top_high ne previous_top)
    let changes = changes + 1
    let coarse = (input + previous_input)/2
  end
  let previous_top = top_high
  let previous_input = input
  let edge_number = edge_number + 1
end
if (failed eq 0) & (changes ne 1)
  echo "Error: $&changes changes of decision in the coarse ramp, expected one"
  let failed = 1
end

* MEASURED RAMP
if failed eq 0
  let start_level = 0.45 + coarse - 1m
  let turn_level = 0.45 + coarse + 1m
  alter @vtopsrc[pwl] = [ 0 $&start_level 1u $&start_level 21u $&turn_level 41u $&start_level ]
  tran 0.1n 41.5u 0 0.5n
  wrdata comparator_offset.dat v(clk) v(dp) v(dn) v(vtop) v(vcmh)
end
rusage all
.endc
.end
